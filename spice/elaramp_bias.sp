.subckt elaramp_bias vdda vss iref vbn vbnc vbp vbpc ibias clear start
* start, high only at power-up, drives the start-up devices here and the switch rails' precharge
* in the drivers. Start-up devices on clear disturbed the bias after every reset.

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
XPdio diode vbp vdda vdda sg13_lv_pmos w=440u l=22u ng=176 as=149.6p ad=149.6p ps=999.7u pd=999.7u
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
* width scaled with the p unit's w/l (14 um to 22 um long) for the same 0.5 uA
XPib ibsrc vbp vdda vdda sg13_lv_pmos w=21.76u l=4u ng=6 as=7.4p ad=7.4p ps=48.7u pd=48.7u
XPibc ibias vbpc ibsrc vdda sg13_lv_pmos w=34.2u l=2u ng=12 as=11.63p ad=11.63p ps=76.56u pd=76.56u

* power-up timer
* start is high from the supplies' rise until clear first falls, or for about 15 to 31 us if
* rst_n stays low (a trial deck of the timer alone with a 1 um first inverter, not kept), and never again: a reset after power-up leaves the bias lines alone
* two long devices in series charge armed at a few nA, and set the time with the capacitor
XPtrk armed vss trickle vdda sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPtrk2 trickle vss vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 1.9 pF
XCarm armed vss cap_cmim w=35u l=35u
* the first fall of clear arms the timer at once; armed then stays at vdda through resets
XPrel armed clear vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long inverters keep the crossing current low while armed rises slowly
XMsti start armed vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPsti start armed vdda vdda sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstn start_n start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPstn start_n start vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* vbn feed
* the sense trips a few mV under the vbn level at every corner, so the feed is off once the bias runs
XPsuload start_load vss vdda vdda sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsugate feed start_n start_load vdda sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsusense feed vbn vss vss sg13_lv_nmos w=3.5u l=10u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMsuoff feed start_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsufeed vdda feed vbn vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second cascode gate pull-up
* its own branch is too weak to charge the mirror's cascode gates in time, and a starved mirror
* couples its drain's rise into vbn and vbnc. About 0.3 uA, because the line overshoots its level
* while start is high, and its fall afterwards draws charge from vbp through the mirror's cascode
XPsulev vbnc2 start_n vdda vdda sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* vbpc clamp
* the supply ramp lifts vbpc above its level, from where the 22 nA branch needs about a millisecond,
* so a six-times replica of the p cascode branch against a long load holds it just under its level
XPclr clamp_top vbpc vdda vdda sg13_lv_pmos w=3u l=20u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPclc clamp vbpc clamp_top vdda sg13_lv_pmos w=30u l=15u ng=12 as=10.2p ad=10.2p ps=68.16u pd=68.16u
XMclload clamp start vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the pull-down has its own start switch, because the load's gate edge kicks the clamp node low
XPclpull vbpc clamp pull vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMclsw pull start vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimates
Cvbn vbn vss 20f
Cvbnc vbnc vss 20f
Cvbnc2 vbnc2 vss 20f
Cvbp vbp vdda 20f
Cvbpc vbpc vdda 20f
Cibias ibias vss 20f
Cstart start vss 20f

.ends
