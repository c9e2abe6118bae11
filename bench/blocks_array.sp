elaramp array: each bit of one side on for one clock in turn, sum held at vcm

.param trim_code=16 leak_on=0 side_n=1 side_p=0

.include $ROOT/bench/sources.sp
.include $ROOT/spice/elaramp_array.sp

* clear low through a kit buffer, like the logic output cells
Vlow low 0 0
Xclear clear low vddd 0 sg13g2_buf_1

* each bit of the chosen side on for one clock through a kit buffer, 2 us apart
Vn0 n_src0 0 pulse(0 {vdd*side_n} 2u 100p 100p 0.9999u 100u)
Vn1 n_src1 0 pulse(0 {vdd*side_n} 4u 100p 100p 0.9999u 100u)
Vn2 n_src2 0 pulse(0 {vdd*side_n} 6u 100p 100p 0.9999u 100u)
Vn3 n_src3 0 pulse(0 {vdd*side_n} 8u 100p 100p 0.9999u 100u)
Vn4 n_src4 0 pulse(0 {vdd*side_n} 10u 100p 100p 0.9999u 100u)
Vn5 n_src5 0 pulse(0 {vdd*side_n} 12u 100p 100p 0.9999u 100u)
Vp0 p_src0 0 pulse(0 {vdd*side_p} 2u 100p 100p 0.9999u 100u)
Vp1 p_src1 0 pulse(0 {vdd*side_p} 4u 100p 100p 0.9999u 100u)
Vp2 p_src2 0 pulse(0 {vdd*side_p} 6u 100p 100p 0.9999u 100u)
Vp3 p_src3 0 pulse(0 {vdd*side_p} 8u 100p 100p 0.9999u 100u)
Vp4 p_src4 0 pulse(0 {vdd*side_p} 10u 100p 100p 0.9999u 100u)
Vp5 p_src5 0 pulse(0 {vdd*side_p} 12u 100p 100p 0.9999u 100u)
Xn0 n_on0 n_src0 vddd 0 sg13g2_buf_1
Xn1 n_on1 n_src1 vddd 0 sg13g2_buf_1
Xn2 n_on2 n_src2 vddd 0 sg13g2_buf_1
Xn3 n_on3 n_src3 vddd 0 sg13g2_buf_1
Xn4 n_on4 n_src4 vddd 0 sg13g2_buf_1
Xn5 n_on5 n_src5 vddd 0 sg13g2_buf_1
Xp0 p_on0 p_src0 vddd 0 sg13g2_buf_1
Xp1 p_on1 p_src1 vddd 0 sg13g2_buf_1
Xp2 p_on2 p_src2 vddd 0 sg13g2_buf_1
Xp3 p_on3 p_src3 vddd 0 sg13g2_buf_1
Xp4 p_on4 p_src4 vddd 0 sg13g2_buf_1
Xp5 p_on5 p_src5 vddd 0 sg13g2_buf_1

Xbias vdda 0 iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
Xarray vdda 0 vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array

* sum held at vcm, as the op-amp holds it
Vsum sum 0 0.6

.control
tran 20n 14u
wrdata array.txt i(vsum)
.endc
.end
