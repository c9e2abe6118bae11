elaramp passives: integrating capacitance, leak and clear conductance between sum and out

.param trim_code=16 leak_on=0 clear_on=0

.include $ROOT/bench/sources.sp

* clear through a kit buffer
Vclear clear_src 0 {vdd*clear_on}
Xclear clear clear_src vddd 0 sg13g2_buf_1

* both ends held at vcm, out driven by 1 V of small signal
Vsum sum 0 0.6
Vout out 0 dc 0.6 ac 1
Xcapbank vdda 0 sum out clear trim0 trim1 trim2 trim3 trim4 elaramp_capbank
Xleak vdda 0 sum out leak_en elaramp_leak

.control
* admittance from out into sum, open, with the leak, with clear
ac lin 1 1k 1k
let open_real = real(i(vsum))
let open_imag = imag(i(vsum))
alterparam leak_on = 1
reset
ac lin 1 1k 1k
let leak_real = real(i(vsum))
alterparam leak_on = 0
alterparam clear_on = 1
reset
ac lin 1 1k 1k
let clear_real = real(i(vsum))
echo "open_real = $&ac1.open_real"
echo "open_imag = $&ac1.open_imag"
echo "leak_real = $&ac2.leak_real"
echo "clear_real = $&ac3.clear_real"
.endc
.end
