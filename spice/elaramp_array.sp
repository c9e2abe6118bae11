.subckt elaramp_array_ncell vdda vss vbn vbnc sum vdump on k=1
* k units in one instance, one unit per finger
* 1 um by 70 um unit, 1% matching, moderate inversion
XMunit unit vbn vss vss sg13_lv_nmos w={k*1u} l=70u ng={k} as={k*0.34p} ad={k*0.34p} ps={k*2.68u} pd={k*2.68u}
* long cascode, same density as the bias mirror cascodes
XMcas node vbnc unit vss sg13_lv_nmos w={k*1u} l=20u ng={k} as={k*0.34p} ad={k*0.34p} ps={k*2.68u} pd={k*2.68u}
* minimum switches, small charge into sum
XMsum sum on_sum node vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump vdump on_dump node vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drivers
* the first inverter falls slowly and the second trips high, so the dump switch is still on when the sum switch closes
XPinv1 on_dump on vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNinv1 on_dump on vss vss sg13_lv_nmos w=0.15u l=0.5u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPinv2 on_sum on_dump vdda vdda sg13_lv_pmos w=0.6u l=0.13u m={k} as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNinv2 on_sum on_dump vss vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends

.subckt elaramp_array_pcell vdda vss vbp vbpc sum vdump on k=1
* 2.5 um by 14 um unit, 1% matching; the short gate keeps gate leakage on vbp small
XPunit unit vbp vdda vdda sg13_lv_pmos w={k*2.5u} l=14u ng={k} as={k*0.85p} ad={k*0.85p} ps={k*5.68u} pd={k*5.68u}
* long cascode, same density as the vbp diode cascode
XPcas node vbpc unit vdda sg13_lv_pmos w={k*2.5u} l=15u ng={k} as={k*0.85p} ad={k*0.85p} ps={k*5.68u} pd={k*5.68u}
* minimum switches, small charge into sum
XPsum sum on_sum node vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump vdump on_dump node vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drivers
* the input inverter puts the sum switch last in the chain, as on the n side
XPinv0 on_bar on vdda vdda sg13_lv_pmos w=0.3u l=0.13u m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNinv0 on_bar on vss vss sg13_lv_nmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the second inverter rises slowly and the third trips low, so the dump switch is still on when the sum switch closes
XPinv1 on_dump on_bar vdda vdda sg13_lv_pmos w=0.15u l=0.5u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNinv1 on_dump on_bar vss vss sg13_lv_nmos w=0.3u l=0.13u m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPinv2 on_sum on_dump vdda vdda sg13_lv_pmos w=0.15u l=0.13u m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNinv2 on_sum on_dump vss vss sg13_lv_nmos w=0.6u l=0.13u m={k} as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

.subckt elaramp_array vdda vss vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5 p_on0 p_on1 p_on2 p_on3 p_on4 p_on5

* n bits, sink from sum
Xn0 vdda vss vbn vbnc sum vdump n_on0 elaramp_array_ncell k=1
Xn1 vdda vss vbn vbnc sum vdump n_on1 elaramp_array_ncell k=2
Xn2 vdda vss vbn vbnc sum vdump n_on2 elaramp_array_ncell k=4
Xn3 vdda vss vbn vbnc sum vdump n_on3 elaramp_array_ncell k=8
Xn4 vdda vss vbn vbnc sum vdump n_on4 elaramp_array_ncell k=16
Xn5 vdda vss vbn vbnc sum vdump n_on5 elaramp_array_ncell k=32
* dummy, always into vdump
Xndummy vdda vss vbn vbnc sum vdump vss elaramp_array_ncell k=1

* p bits, source into sum
Xp0 vdda vss vbp vbpc sum vdump p_on0 elaramp_array_pcell k=1
Xp1 vdda vss vbp vbpc sum vdump p_on1 elaramp_array_pcell k=2
Xp2 vdda vss vbp vbpc sum vdump p_on2 elaramp_array_pcell k=4
Xp3 vdda vss vbp vbpc sum vdump p_on3 elaramp_array_pcell k=8
Xp4 vdda vss vbp vbpc sum vdump p_on4 elaramp_array_pcell k=16
Xp5 vdda vss vbp vbpc sum vdump p_on5 elaramp_array_pcell k=32
* dummy, always into vdump
Xpdummy vdda vss vbp vbpc sum vdump vss elaramp_array_pcell k=1

* wire load estimates
Csum sum vss 100f
Cvdump vdump vss 100f
Cvbn vbn vss 100f
Cvbnc vbnc vss 100f
Cvbp vbp vdda 100f
Cvbpc vbpc vdda 100f

.ends
