elaramp cells: bit currents of both signs into a held summing node

.param trim_code=0 leak_on=0

.include $ROOT/bench/sources.sp
.include $ROOT/spice/elaramp_bias.sp
.include $ROOT/spice/elaramp_drivers.sp
.include $ROOT/spice/elaramp_array.sp

* step bits through kit buffers, raised one at a time by the control block
Vn0 n0_src 0 0
Vn1 n1_src 0 0
Vn2 n2_src 0 0
Vn3 n3_src 0 0
Vn4 n4_src 0 0
Vn5 n5_src 0 0
Vp0 p0_src 0 0
Vp1 p1_src 0 0
Vp2 p2_src 0 0
Vp3 p3_src 0 0
Vp4 p4_src 0 0
Vp5 p5_src 0 0
Xn0 n_on0 n0_src vddd 0 sg13g2_buf_1
Xn1 n_on1 n1_src vddd 0 sg13g2_buf_1
Xn2 n_on2 n2_src vddd 0 sg13g2_buf_1
Xn3 n_on3 n3_src vddd 0 sg13g2_buf_1
Xn4 n_on4 n4_src vddd 0 sg13g2_buf_1
Xn5 n_on5 n5_src vddd 0 sg13g2_buf_1
Xp0 p_on0 p0_src vddd 0 sg13g2_buf_1
Xp1 p_on1 p1_src vddd 0 sg13g2_buf_1
Xp2 p_on2 p2_src vddd 0 sg13g2_buf_1
Xp3 p_on3 p3_src vddd 0 sg13g2_buf_1
Xp4 p_on4 p4_src vddd 0 sg13g2_buf_1
Xp5 p_on5 p5_src vddd 0 sg13g2_buf_1

* clear released
Vclear clear_src 0 0
Xclear clear clear_src vddd 0 sg13g2_buf_1

* bias block and array
* ibias ends in a copy of the op-amp's bias diode
Xbias vdda 0 iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
XMibias ibias ibias 0 0 sg13_lv_nmos w=6.5u l=12u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
Xarray vdda 0 vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array

* the integrator's virtual ground, and the ammeter on it
Vsum sum 0 0.6

.control
* every vector that outlives an analysis is made before the first one
let supply = @vdda[dc]
let sum_current = vector(13)
let index = 1
let bit = 0

op
let sum_current[0] = i(vsum)
foreach side n p
  let bit = 0
  while bit < 6
    alter v$side$&bit dc = $&supply
    op
    let sum_current[index] = i(vsum)
    alter v$side$&bit dc = 0
    let bit = bit + 1
    let index = index + 1
  end
end

* bit currents above the idle leakage, n bits sinking from sum
let bit_current = (sum_current[1,12] - sum_current[0]) * 1e9
let n_current = -bit_current[0,5]
let p_current = bit_current[6,11]
let n_full = mean(n_current) * 6
let p_full = mean(p_current) * 6
let full_ratio = p_full / n_full
let bit4_error = abs(p_current[4] / n_current[4] - 1) * 100
let idle_pa = sum_current[0] * 1e12

let bit = 0
while bit < 6
  let n_value = n_current[bit]
  let p_value = p_current[bit]
  echo "n_bit{$&bit}_na = $&n_value"
  echo "p_bit{$&bit}_na = $&p_value"
  let bit = bit + 1
end
echo "n_full_na = $&n_full"
echo "p_full_na = $&p_full"
echo "idle_sum_pa = $&idle_pa"
echo "fullscale_ratio = $&full_ratio"
echo "bit4_ratio_error_pct = $&bit4_error"
.endc
.end
