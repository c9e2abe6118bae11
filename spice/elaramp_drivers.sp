.subckt elaramp_drivers_n vdda vss on gate_on sum_gate dump_gate k=1 lm=1
* input buffer
* both phases come from local edges, because the slow pin edge would shorten one overlap
XPin1 on_inv on vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin1 on_inv on vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPin2 on_buf on_inv vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin2 on_buf on_inv vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPin3 on_bar on_buf vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin3 on_bar on_buf vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delayed copies, three inverters from each phase, so the second switch moves
* three gate delays after the first at both edges
XPdly1 late_a on_bar vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly1 late_a on_bar vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly2 late_b late_a vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly2 late_b late_a vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly3 late late_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly3 late late_b vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly4 late_bar_a on_buf vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly4 late_bar_a on_buf vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly5 late_bar_b late_bar_a vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly5 late_bar_b late_bar_a vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly6 late_bar late_bar_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly6 late_bar late_bar_b vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sum selected while on or late, dump while on_bar or late_bar, low output selects
XNsel1 sum_drive on_buf vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel2 sum_drive late vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsel1 sum_stack on_buf vdda vdda sg13_lv_pmos w=0.6u l=0.13u m={lm} as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPsel2 sum_drive late sum_stack vdda sg13_lv_pmos w=0.6u l=0.13u m={lm} as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNsel3 dump_drive on_bar vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel4 dump_drive late_bar vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsel3 dump_stack on_bar vdda vdda sg13_lv_pmos w=0.6u l=0.13u m={lm} as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPsel4 dump_drive late_bar dump_stack vdda sg13_lv_pmos w=0.6u l=0.13u m={lm} as=0.204p ad=0.204p ps=1.88u pd=1.88u

* gate drivers, one per unit, swing 0 to gate_on
* minimum size, because their charge is drawn from gate_on
XPdrv1 sum_gate sum_drive gate_on vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdrv1 sum_gate sum_drive vss vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdrv2 dump_gate dump_drive gate_on vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdrv2 dump_gate dump_drive vss vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends elaramp_drivers_n

.subckt elaramp_drivers_p vdda vss on gate_on sum_gate dump_gate k=1 lm=1
* input buffer
* both phases come from local edges, because the slow pin edge would shorten one overlap
XPin1 on_inv on vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin1 on_inv on vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPin2 on_buf on_inv vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin2 on_buf on_inv vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPin3 on_bar on_buf vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNin3 on_bar on_buf vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delayed copies, three inverters from each phase, so the second switch moves
* three gate delays after the first at both edges
XPdly1 late_a on_bar vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly1 late_a on_bar vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly2 late_b late_a vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly2 late_b late_a vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly3 late late_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly3 late late_b vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly4 late_bar_a on_buf vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly4 late_bar_a on_buf vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly5 late_bar_b late_bar_a vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly5 late_bar_b late_bar_a vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdly6 late_bar late_bar_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNdly6 late_bar late_bar_b vss vss sg13_lv_nmos w=0.15u l=0.13u m={lm} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sum selected while on or late, dump while on_bar or late_bar, high output selects
XPsel1 sum_drive on_bar vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsel2 sum_drive late_bar vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel1 sum_drive on_bar sum_stack vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel2 sum_stack late_bar vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsel3 dump_drive on_buf vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsel4 dump_drive late vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel3 dump_drive on_buf dump_stack vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsel4 dump_stack late vss vss sg13_lv_nmos w=0.3u l=0.13u m={lm} as=0.102p ad=0.102p ps=1.28u pd=1.28u

* gate drivers, one per unit, swing gate_on to vdda
XPdrv1 sum_gate sum_drive vdda vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdrv1 sum_gate sum_drive gate_on vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdrv2 dump_gate dump_drive vdda vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNdrv2 dump_gate dump_drive gate_on vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends elaramp_drivers_p

.subckt elaramp_drivers vdda vss vbn vbp vdump nswitch_on pswitch_on
+ n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5
+ n_sum_gate0 n_sum_gate1 n_sum_gate2 n_sum_gate3 n_sum_gate4 n_sum_gate5
+ n_dump_gate0 n_dump_gate1 n_dump_gate2 n_dump_gate3 n_dump_gate4 n_dump_gate5
+ p_sum_gate0 p_sum_gate1 p_sum_gate2 p_sum_gate3 p_sum_gate4 p_sum_gate5
+ p_dump_gate0 p_dump_gate1 p_dump_gate2 p_dump_gate3 p_dump_gate4 p_dump_gate5
+ start
* start is high only at power-up (elaramp_bias); a precharge on clear disturbed the rails after every reset

* n bits
Xn0 vdda vss n_on0 nswitch_on n_sum_gate0 n_dump_gate0 elaramp_drivers_n k=1 lm=1
Xn1 vdda vss n_on1 nswitch_on n_sum_gate1 n_dump_gate1 elaramp_drivers_n k=2 lm=1
Xn2 vdda vss n_on2 nswitch_on n_sum_gate2 n_dump_gate2 elaramp_drivers_n k=4 lm=1
Xn3 vdda vss n_on3 nswitch_on n_sum_gate3 n_dump_gate3 elaramp_drivers_n k=8 lm=1
Xn4 vdda vss n_on4 nswitch_on n_sum_gate4 n_dump_gate4 elaramp_drivers_n k=16 lm=2
Xn5 vdda vss n_on5 nswitch_on n_sum_gate5 n_dump_gate5 elaramp_drivers_n k=32 lm=4

* p bits
Xp0 vdda vss p_on0 pswitch_on p_sum_gate0 p_dump_gate0 elaramp_drivers_p k=1 lm=1
Xp1 vdda vss p_on1 pswitch_on p_sum_gate1 p_dump_gate1 elaramp_drivers_p k=2 lm=1
Xp2 vdda vss p_on2 pswitch_on p_sum_gate2 p_dump_gate2 elaramp_drivers_p k=4 lm=1
Xp3 vdda vss p_on3 pswitch_on p_sum_gate3 p_dump_gate3 elaramp_drivers_p k=8 lm=1
Xp4 vdda vss p_on4 pswitch_on p_sum_gate4 p_dump_gate4 elaramp_drivers_p k=16 lm=2
Xp5 vdda vss p_on5 pswitch_on p_sum_gate5 p_dump_gate5 elaramp_drivers_p k=32 lm=4

* switch gate levels
* four units feed a wide diode on each side of vdump, so the n nodes sit near 0.44 V and
* the p nodes near 0.75 V at every corner and the switches stay saturated over the sum swing
XPfeed nswitch_on vbp vdda vdda sg13_lv_pmos w=10u l=22u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u
XMdiode nswitch_on nswitch_on vdump vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XPdiode pswitch_on pswitch_on vdump vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XMfeed pswitch_on vbn vss vss sg13_lv_nmos w=4u l=70u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
* 10 pF each, placed over the array
* a full step draws its gate charge from these, and the droop moves every selected node
XCnswitch nswitch_on vss cap_cmim w=81.6u l=81.6u
XCpswitch pswitch_on vss cap_cmim w=81.6u l=81.6u

* rail precharge, while start is high
* about 2 uA each, so the rails charge within the power-up; the diodes clamp them near their level
XMstart start_n start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPstart start_n start vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPnpre nswitch_on start_n vdda vdda sg13_lv_pmos w=0.6u l=10u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMppre pswitch_on start vss vss sg13_lv_nmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire load estimates
Cnswitch nswitch_on vss 100f
Cpswitch pswitch_on vss 100f

.ends elaramp_drivers
