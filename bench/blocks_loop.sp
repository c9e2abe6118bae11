elaramp integrator loop: transimpedance from a current into sum to out and sum

.param trim_code=16 leak_on=1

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

* 1 A of small-signal current into sum
Iinject 0 sum dc 0 ac 1

.control
ac dec 20 100 100meg
wrdata loop.txt v(out) v(sum)
.endc
.end
