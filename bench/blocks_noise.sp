elaramp noise: noise into sum from the cells, op-amp, leak and bias lines, closed integrator

.param trim_code=16 leak_on=1 n_code=0 p_code=0

.include $ROOT/bench/sources.sp
.include $ROOT/spice/elaramp_array.sp

* clear low, the chosen units of each side steered to sum, through kit buffers
Vlow low 0 0
Xclear clear low vddd 0 sg13g2_buf_1
Vn0 n_src0 0 {vdd*(floor(n_code/1) - 2*floor(n_code/2))}
Vn1 n_src1 0 {vdd*(floor(n_code/2) - 2*floor(n_code/4))}
Vn2 n_src2 0 {vdd*(floor(n_code/4) - 2*floor(n_code/8))}
Vn3 n_src3 0 {vdd*(floor(n_code/8) - 2*floor(n_code/16))}
Vn4 n_src4 0 {vdd*(floor(n_code/16) - 2*floor(n_code/32))}
Vn5 n_src5 0 {vdd*(floor(n_code/32) - 2*floor(n_code/64))}
Vp0 p_src0 0 {vdd*(floor(p_code/1) - 2*floor(p_code/2))}
Vp1 p_src1 0 {vdd*(floor(p_code/2) - 2*floor(p_code/4))}
Vp2 p_src2 0 {vdd*(floor(p_code/4) - 2*floor(p_code/8))}
Vp3 p_src3 0 {vdd*(floor(p_code/8) - 2*floor(p_code/16))}
Vp4 p_src4 0 {vdd*(floor(p_code/16) - 2*floor(p_code/32))}
Vp5 p_src5 0 {vdd*(floor(p_code/32) - 2*floor(p_code/64))}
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

* the macro's analog core with its load
Xbias vdda 0 iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
Xarray vdda 0 vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array
Xopamp vdda 0 vcm sum out ibias elaramp_opamp
Xcapbank vdda 0 sum out clear trim0 trim1 trim2 trim3 trim4 elaramp_capbank
Xleak vdda 0 sum out leak_en elaramp_leak
Cwire_sum sum 0 30f
Cwire_out out 0 50f
Cwire_ibias ibias 0 20f
Cload out 0 10p

* The steered units' DC current would rail out through the leak, so a noiseless
* 1 TH inductor from out to sum carries it. It is open above 1 Hz.
Lhold out sum 1e12

* reference for input-referred noise, a current into sum
Iinject 0 sum dc 0 ac 1

.control
* idle, then each side with 7 and 21 units steered to sum
noise v(out) Iinject dec 10 10 10meg
setplot noise1
wrdata noise_idle.txt inoise_spectrum onoise_spectrum
setplot noise2
print all
alterparam n_code = 7
reset
noise v(out) Iinject dec 10 10 10meg
setplot noise3
wrdata noise_n7.txt inoise_spectrum onoise_spectrum
alterparam n_code = 21
reset
noise v(out) Iinject dec 10 10 10meg
setplot noise5
wrdata noise_n21.txt inoise_spectrum onoise_spectrum
setplot noise6
print all
alterparam n_code = 0
alterparam p_code = 7
reset
noise v(out) Iinject dec 10 10 10meg
setplot noise7
wrdata noise_p7.txt inoise_spectrum onoise_spectrum
alterparam p_code = 21
reset
noise v(out) Iinject dec 10 10 10meg
setplot noise9
wrdata noise_p21.txt inoise_spectrum onoise_spectrum
setplot noise10
print all
* idle again on a coarse grid, listing every device's share so that a negative one shows
alterparam p_code = 0
reset
noise v(out) Iinject dec 1 10 10meg 1
setplot noise12
print all
.endc
.end
