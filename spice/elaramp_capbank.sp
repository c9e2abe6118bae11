.subckt elaramp_capbank_unit vss sum out well select select_n k=1
* k units of one trim bit; m shares one mismatch draw only within the bit

* 96.8 fF with the perimeter term
XC1 top out cap_cmim w=7.98u l=7.98u m={k}

* top plate to sum, minimum width, 68 kohm at the slow corner puts the zero near 22 MHz
* no nmos here, because at vcm it adds almost no conductance at the slow corner but pushes gate current into sum
XM1 top select_n sum well sg13_lv_pmos w=0.15u l=0.13u ng=1 m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* top plate to out while the unit is idle, minimum size
* nmos only, because a pmos in the half-supply well leaks from out into sum when out is high and the supply low
XM2 top select_n out vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={k} as=0.051p ad=0.051p ps=0.98u pd=0.98u

* while the unit is on, its gate overlaps return the current that the channel of xm1 draws from sum
* source and drain both sit on the top plate, so it has no path to out
XM3 top select top well sg13_lv_pmos w=0.28u l=0.13u ng=1 m={k} as=0.0952p ad=0.0952p ps=1.24u pd=1.24u

.ends elaramp_capbank_unit

.subckt elaramp_capbank vdda vss sum out clear trim0 trim1 trim2 trim3 trim4

* fixed part, 4 x 2.125 pF
XC1 sum out cap_cmim w=37.585u l=37.585u
XC2 sum out cap_cmim w=37.585u l=37.585u
XC3 sum out cap_cmim w=37.585u l=37.585u
XC4 sum out cap_cmim w=37.585u l=37.585u

* complements, static levels, minimum size
XM1 trim_n0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 trim_n0 trim0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3 trim_n1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 trim_n1 trim1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM5 trim_n2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6 trim_n2 trim2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM7 trim_n3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 trim_n3 trim3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM9 trim_n4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM10 trim_n4 trim4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clear complement
XM11 clear_n clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 clear_n clear vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clear switch, 32 kohm worst case at the slow corner, about 0.25 fC into sum on release
XM13 out clear sum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 out clear_n sum well sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate current compensation on sum
* its overlaps draw about what the gate overlaps of the idle pmos switches push into sum
XM15 sum vss sum vss sg13_lv_nmos w=5.9u l=0.13u ng=1 m=1 as=2.006p ad=2.006p ps=12.48u pd=12.48u

* well of the pmos switches at half supply, 2 nA at typical
* a well at vdda would reverse bias the junctions on sum by 0.72 V at the fast corner, where they leak 1.2 pA/um, and its body effect would need three times the switch width
* each diode sits in its own well so the four split the supply equally
XM16 tap_high tap_high vdda vdda sg13_lv_pmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM17 well well tap_high tap_high sg13_lv_pmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM18 tap_low tap_low well well sg13_lv_pmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM19 vss vss tap_low tap_low sg13_lv_pmos w=0.15u l=2u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trim bit 0
XU0 vss sum out well trim0 trim_n0 elaramp_capbank_unit k=1

* trim bit 1
XU1 vss sum out well trim1 trim_n1 elaramp_capbank_unit k=2

* trim bit 2
XU2 vss sum out well trim2 trim_n2 elaramp_capbank_unit k=4

* trim bit 3
XU3 vss sum out well trim3 trim_n3 elaramp_capbank_unit k=8

* trim bit 4
XU4 vss sum out well trim4 trim_n4 elaramp_capbank_unit k=16

* wire load estimates
C1 sum vss 20f
C2 out vss 20f
C3 well vss 10f

.ends elaramp_capbank
