.subckt elaramp_bias vdda vss iref vbn vbnc vbp vbpc ibias clear
* clear reaches no device, because the start-up devices that it gated disturbed the bias after every reset

* reference stack
* iref (0.5 uA) sets vbn across 45.45 n units for 11.0 nA each, and vbnc across 45.45 n cascodes,
* so every cascoded n unit sits at vds = vbn like this diode
XMref vbn vbn vss vss sg13_lv_nmos w=45.45u l=70u ng=45 as=15.45p ad=15.45p ps=121.5u pd=121.5u
XMrefc iref iref vbn vss sg13_lv_nmos w=45.45u l=20u ng=45 as=15.45p ad=15.45p ps=121.5u pd=121.5u
* keeps pad noise on iref off the cascode gate line
XRnc iref vbnc vss rppd w=0.5u l=40u b=0

* p chain: 176 n units into 176 p units
* 176 units each side keep this extra mirror and the vbp diode near 0.07% (one sigma)
XMmir mirror vbn vss vss sg13_lv_nmos w=176u l=70u ng=176 as=59.84p ad=59.84p ps=471.7u pd=471.7u
XMmirc mirror_cascode vbnc mirror vss sg13_lv_nmos w=176u l=20u ng=176 as=59.84p ad=59.84p ps=471.7u pd=471.7u
* second cascode, because a drain at vbp pulled the mirror 0.06% to 0.08% over the supply range
* and left it above the n units' vds. It is short and its matching does not matter. A unit-sized
* gate held its line and the mirror's drain moving for tens of microseconds after clear.
XMmirc2 vbp vbnc2 mirror_cascode vss sg13_lv_nmos w=22u l=2u ng=4 as=7.48p ad=7.48p ps=46.72u pd=46.72u
XPdio diode vbp vdda vdda sg13_lv_pmos w=440u l=14u ng=176 as=149.6p ad=149.6p ps=999.7u pd=999.7u
XPdioc vbp vbpc diode vdda sg13_lv_pmos w=440u l=15u ng=176 as=149.6p ad=149.6p ps=999.7u pd=999.7u

* second cascode gate, about 90 nA
* one cascode drop over a p diode to ground puts the first cascode's drain near the n nodes.
* The branch hangs on vbpc rather than vbp, to avoid a zero-current state with the p chain.
XPlev vbnc2 vbpc vdda vdda sg13_lv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlev vbnc2 vbnc2 level vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* own well
XPlevd level vss vss level sg13_lv_pmos w=4u l=30u ng=8 as=1.36p ad=1.36p ps=13.44u pd=13.44u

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
Cvbnc2 vbnc2 vss 20f
Cvbp vbp vdda 20f
Cvbpc vbpc vdda 20f
Cibias ibias vss 20f

.ends
