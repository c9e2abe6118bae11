.subckt elaramp_capbank_unit vdda vss sum out select select_n k=1
* k units of one trim bit; m shares one mismatch draw only within the bit

* 96.8 fF with the perimeter term
XC1 top out cap_cmim w=7.98u l=7.98u m={k}

* top plate to sum, 72 kohm at the slow corner puts the zero near 20 MHz
* the small pmos keeps the gate leakage into sum within a few pA at the trimmed code
XM1 top select sum vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 top select_n sum vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 m={k} as=0.17p ad=0.17p ps=1.68u pd=1.68u

* top plate to out, only discharges an idle unit
XM3 top select_n out vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 top select out vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 m={k} as=0.102p ad=0.102p ps=1.28u pd=1.28u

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

* clear switch, 31 kohm worst case at the slow corner
XM13 out clear sum vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 out clear_n sum vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim bit 0
XU0 vdda vss sum out trim0 trim_n0 elaramp_capbank_unit k=1

* trim bit 1
XU1 vdda vss sum out trim1 trim_n1 elaramp_capbank_unit k=2

* trim bit 2
XU2 vdda vss sum out trim2 trim_n2 elaramp_capbank_unit k=4

* trim bit 3
XU3 vdda vss sum out trim3 trim_n3 elaramp_capbank_unit k=8

* trim bit 4
XU4 vdda vss sum out trim4 trim_n4 elaramp_capbank_unit k=16

* wire load estimates
C1 sum vss 20f
C2 out vss 20f

.ends elaramp_capbank
