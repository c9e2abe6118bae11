.subckt elaramp_opamp vdda vss inp inn out ibias

* bias mirror
* the kit's nmos keeps a low output resistance even at l = 12u, so tail and sink would run about 10%
* above the diode at their higher drain voltages. the diode is made 8% wider to hold 0.5 uA and 3.0 uA.
XMB ibias ibias vss vss sg13_lv_nmos w=6.5u l=12u ng=1 m=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
* tail 0.5 uA, keeps 0.4 V of drain at the slow corner
XMT tail ibias vss vss sg13_lv_nmos w=6u l=12u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* input pair, weak inversion at 0.25 uA, long for gain
* kept narrow because its gate leakage into sum grows with width, 3 pA at the fast corner
XM1 first inp tail vss sg13_lv_nmos w=20u l=6u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 mirror inn tail vss sg13_lv_nmos w=20u l=6u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load, vsg near 0.4 V leaves the pair 0.3 V of drain at the slow corner
XM3 mirror mirror vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 first mirror vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output stage
* pmos common source because the first stage output sits one vsg below vdda.
* its nmos sink then shares the ibias diode, so no extra bias branch is needed.
* 12 load units at 3.0 uA, same vsg as the mirror for no systematic offset
XM6 out first vdda vdda sg13_lv_pmos w=8u l=2u ng=1 m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* six tail units
XM7 out ibias vss vss sg13_lv_nmos w=6u l=12u ng=1 m=6 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* miller compensation
* 30 kohm, above 1/gm6 so the zero sits in the left half plane
XRZ first miller vss rppd w=0.5u l=58u b=0
* 2.9 pF puts the loop crossing near 350 kHz
XCC miller out cap_cmim w=43.95u l=43.95u

.ends elaramp_opamp
