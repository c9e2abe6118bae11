.subckt elaramp_bias vdda vss iref vbn vbnc vbp vbpc ibias

* reference stack
* iref (0.5 uA) sets vbn across 45.45 n units for 11.0 nA each, and vbnc across 45.45 n cascodes,
* so every cascoded n unit sits at vds = vbn like this diode
XMref vbn vbn vss vss sg13_lv_nmos w=45.45u l=70u ng=45 as=15.45p ad=15.45p ps=121.5u pd=121.5u
XMrefc iref iref vbn vss sg13_lv_nmos w=45.45u l=20u ng=45 as=15.45p ad=15.45p ps=121.5u pd=121.5u
* keeps pad noise on iref off the cascode gate line
XRnc iref vbnc vss rppd w=0.5u l=40u b=0

* p chain: 44 n units into 44 p units
* 44 units each side keep this extra mirror and the vbp diode at 0.15% (one sigma)
XMmir mirror vbn vss vss sg13_lv_nmos w=44u l=70u ng=44 as=14.96p ad=14.96p ps=117.9u pd=117.9u
XMmirc vbp vbnc mirror vss sg13_lv_nmos w=44u l=20u ng=44 as=14.96p ad=14.96p ps=117.9u pd=117.9u
XPdio diode vbp vdda vdda sg13_lv_pmos w=110u l=14u ng=44 as=37.4p ad=37.4p ps=249.9u pd=249.9u
XPdioc vbp vbpc diode vdda sg13_lv_pmos w=110u l=15u ng=44 as=37.4p ad=37.4p ps=249.9u pd=249.9u

* p cascode bias
* two n units sink 22 nA through a two-unit p cascode replica over a long device, which holds the p unit vsd near 0.11 V
XMpc sink vbn vss vss sg13_lv_nmos w=2u l=70u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMpcc vbpc vbnc sink vss sg13_lv_nmos w=2u l=20u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XPpcc vbpc vbpc top vdda sg13_lv_pmos w=5u l=15u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
XPpcr top vbpc vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* op-amp bias, 0.5 uA
* short gate keeps its gate leakage off vbp, which would pull the p units low
XPib ibsrc vbp vdda vdda sg13_lv_pmos w=34.2u l=4u ng=12 as=11.63p ad=11.63p ps=76.56u pd=76.56u
XPibc ibias vbpc ibsrc vdda sg13_lv_pmos w=34.2u l=2u ng=12 as=11.63p ad=11.63p ps=76.56u pd=76.56u

* wire load estimates
Cvbn vbn vss 20f
Cvbnc vbnc vss 20f
Cvbp vbp vdda 20f
Cvbpc vbpc vdda 20f
Cibias ibias vss 20f

.ends
