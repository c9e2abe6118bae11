elaramp stab: integrator loop gain by Tian's method at the op-amp output, leak on

.param trim_code=0 leak_on=1 inject=0

.include $ROOT/bench/sources.sp
.include $ROOT/spice/elaramp_array.sp

* array idle and clear open, through kit buffers
Vlow low 0 0
Xclear clear low vddd 0 sg13g2_buf_1
Xn0 n_on0 low vddd 0 sg13g2_buf_1
Xn1 n_on1 low vddd 0 sg13g2_buf_1
Xn2 n_on2 low vddd 0 sg13g2_buf_1
Xn3 n_on3 low vddd 0 sg13g2_buf_1
Xn4 n_on4 low vddd 0 sg13g2_buf_1
Xn5 n_on5 low vddd 0 sg13g2_buf_1
Xp0 p_on0 low vddd 0 sg13g2_buf_1
Xp1 p_on1 low vddd 0 sg13g2_buf_1
Xp2 p_on2 low vddd 0 sg13g2_buf_1
Xp3 p_on3 low vddd 0 sg13g2_buf_1
Xp4 p_on4 low vddd 0 sg13g2_buf_1
Xp5 p_on5 low vddd 0 sg13g2_buf_1

* the macro's analog core, opened at the op-amp output
Xbias vdda 0 iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
Xarray vdda 0 vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array
Xopamp vdda 0 vcm sum amp_out ibias elaramp_opamp
Xcapbank vdda 0 sum out clear trim0 trim1 trim2 trim3 trim4 elaramp_capbank
Xleak vdda 0 sum out leak_en elaramp_leak
Cwire_sum sum 0 30f
Cwire_out out 0 50f
Cwire_ibias ibias 0 20f
Cload out 0 10p

* probe, voltage or current injection
Vprobe amp_out out dc 0 ac {1-inject}
Iprobe 0 amp_out dc 0 ac {inject}

.control
set units=degrees
let codes = vector(2)
let codes[1] = 31
let margins = vector(2)
let crossings = vector(2)

let index = 0
while index < 2
  let code = codes[index]
  alterparam trim_code = $&code
  alterparam inject = 0
  reset
  ac dec 50 1 1g
  set voltage_run = $curplot
  alterparam inject = 1
  reset
  ac dec 50 1 1g

  let v1 = {$voltage_run}.v(amp_out)
  let i1 = {$voltage_run}.i(vprobe)
  let v2 = v(amp_out)
  let i2 = i(vprobe)
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)
  if index = 0
    wrdata stab_code0.txt loop_mag loop_phase
  else
    wrdata stab_code31.txt loop_mag loop_phase
  end
  meas ac crossover_hz when loop_mag=1 fall=1
  meas ac crossover_phase find loop_phase at=crossover_hz
  let margins[index] = 180 + crossover_phase
  let crossings[index] = crossover_hz
  let index = index + 1
end

let pm = vecmin(margins)
let pm0 = margins[0]
let pm31 = margins[1]
let fc0 = crossings[0] / 1e3
let fc31 = crossings[1] / 1e3
echo "phase_margin_code0_deg = $&pm0"
echo "phase_margin_code31_deg = $&pm31"
echo "crossover_code0_khz = $&fc0"
echo "crossover_code31_khz = $&fc31"
echo "phase_margin_deg = $&pm"
.endc
.end
