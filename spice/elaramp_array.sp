.subckt elaramp_array_ncell vdda vss vbn vbnc sum vdump on gate_on k=1 lm=1
* k units in one instance, one unit per finger, and lm copies of the bit logic
* 1 um by 70 um unit, 1% matching, moderate inversion
XMunit unit vbn vss vss sg13_lv_nmos w={k*1u} l=70u ng={k} as={k*0.34p} ad={k*0.34p} ps={k*2.68u} pd={k*2.68u}
* long cascode, same density as the bias mirror cascodes
XMcas node vbnc unit vss sg13_lv_nmos w={k*1u} l=20u ng={k} as={k*0.34p} ad={k*0.34p} ps={k*2.68u} pd={k*2.68u}
* minimum switches, saturated when on
* node then sits one gate-source drop under gate_on and does not follow sum, so it
* carries no charge from sum to vdump when the cell turns off
XMsum sum sum_gate node vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump vdump dump_gate node vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
.ends

.subckt elaramp_array_pcell vdda vss vbp vbpc sum vdump on gate_on k=1 lm=1
* 2.5 um by 14 um unit, 1% matching; the short gate keeps gate leakage on vbp small
XPunit unit vbp vdda vdda sg13_lv_pmos w={k*2.5u} l=14u ng={k} as={k*0.85p} ad={k*0.85p} ps={k*5.68u} pd={k*5.68u}
* long cascode, same density as the vbp diode cascode
XPcas node vbpc unit vdda sg13_lv_pmos w={k*2.5u} l=15u ng={k} as={k*0.85p} ad={k*0.85p} ps={k*5.68u} pd={k*5.68u}
* minimum switches, saturated when on, node one source-gate drop over gate_on
XPsum sum sum_gate node vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump vdump dump_gate node vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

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
.ends

.subckt elaramp_array vdda vss vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5 p_on0 p_on1 p_on2 p_on3 p_on4 p_on5

* n bits, sink from sum
Xn0 vdda vss vbn vbnc sum vdump n_on0 nswitch_on elaramp_array_ncell k=1 lm=1
Xn1 vdda vss vbn vbnc sum vdump n_on1 nswitch_on elaramp_array_ncell k=2 lm=1
Xn2 vdda vss vbn vbnc sum vdump n_on2 nswitch_on elaramp_array_ncell k=4 lm=1
Xn3 vdda vss vbn vbnc sum vdump n_on3 nswitch_on elaramp_array_ncell k=8 lm=1
Xn4 vdda vss vbn vbnc sum vdump n_on4 nswitch_on elaramp_array_ncell k=16 lm=2
Xn5 vdda vss vbn vbnc sum vdump n_on5 nswitch_on elaramp_array_ncell k=32 lm=4
* dummy, always into vdump
Xndummy vdda vss vbn vbnc sum vdump vss nswitch_on elaramp_array_ncell k=1 lm=1

* p bits, source into sum
Xp0 vdda vss vbp vbpc sum vdump p_on0 pswitch_on elaramp_array_pcell k=1 lm=1
Xp1 vdda vss vbp vbpc sum vdump p_on1 pswitch_on elaramp_array_pcell k=2 lm=1
Xp2 vdda vss vbp vbpc sum vdump p_on2 pswitch_on elaramp_array_pcell k=4 lm=1
Xp3 vdda vss vbp vbpc sum vdump p_on3 pswitch_on elaramp_array_pcell k=8 lm=1
Xp4 vdda vss vbp vbpc sum vdump p_on4 pswitch_on elaramp_array_pcell k=16 lm=2
Xp5 vdda vss vbp vbpc sum vdump p_on5 pswitch_on elaramp_array_pcell k=32 lm=4
* dummy, always into vdump
Xpdummy vdda vss vbp vbpc sum vdump vss pswitch_on elaramp_array_pcell k=1 lm=1

* switch gate levels
* four units feed a wide diode on each side of vdump, so the n nodes sit near 0.44 V and
* the p nodes near 0.75 V at every corner and the switches stay saturated over the sum swing
XPfeed nswitch_on vbp vdda vdda sg13_lv_pmos w=10u l=14u ng=4 as=3.4p ad=3.4p ps=22.72u pd=22.72u
XMdiode nswitch_on nswitch_on vdump vss sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XPdiode pswitch_on pswitch_on vdump vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u
XMfeed pswitch_on vbn vss vss sg13_lv_nmos w=4u l=70u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
* 10 pF each, placed over the array
* a full step draws its gate charge from these, and the droop moves every selected node
XCnswitch nswitch_on vss cap_cmim w=81.6u l=81.6u
XCpswitch pswitch_on vss cap_cmim w=81.6u l=81.6u

* wire load estimates
Csum sum vss 100f
Cvdump vdump vss 100f
Cvbn vbn vss 100f
Cvbnc vbnc vss 100f
Cvbp vbp vdda 100f
Cvbpc vbpc vdda 100f
Cnswitch nswitch_on vss 100f
Cpswitch pswitch_on vss 100f

.ends
