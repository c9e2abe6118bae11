.subckt elaramp_leak vdda vss sum out leak_en

* 4.8 Mohm, 3530 squares in 20 legs
* l is fitted on the kit model, which adds the bends and a width bias to the drawn legs
XR1 out joint vss rhigh w=0.5u l=73.39u b=19

* complement, static level, minimum size
XM1 leak_en_n leak_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 leak_en_n leak_en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* switch on the sum side, where it always sits at vcm, 23 kohm at the slow corner
XM3 joint leak_en sum vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 joint leak_en_n sum vdda sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimates
C1 sum vss 10f
C2 out vss 10f

.ends elaramp_leak
