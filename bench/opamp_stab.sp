elaramp opamp stab: loop gain of the op-amp alone by Tian's method, 10 pF feedback into 10 pF

* supply and inputs
Vdda vdda 0 {vdd}
Vinp inp 0 0.6

* bias current from a 1 Gohm source with the bias line's capacitance
Iref vdda ibias 0.5u
Rref vdda ibias 1G
Cref ibias 0 100f

Xopamp vdda 0 inp inn amp_out ibias elaramp_opamp

* feedback and load
Cfeedback out inn 10p
Cload out 0 10p
* the inductor only sets the operating point (out at inp), its reactance is far above the
* feedback capacitor's at every frequency that the margin depends on
Lbias out inn 1e9

* probe, voltage or current injection
.param inject=0
Vprobe amp_out out dc 0 ac {1-inject}
Iprobe 0 amp_out dc 0 ac {inject}

.control
set units=degrees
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
wrdata opamp_stab.txt loop_mag loop_phase
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
meas ac dc_gain find loop_mag at=10
let pm = 180 + crossover_phase
let fc = crossover_hz / 1e3
let gain_db = 20*log10(dc_gain)
echo "phase_margin_deg = $&pm"
echo "crossover_khz = $&fc"
echo "loop_gain_10hz_db = $&gain_db"
.endc
.end
