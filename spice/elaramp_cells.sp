.subckt elaramp_cells_nunit vss vbn vbnc drain
* 1 um by 70 um, 1% matching, moderate inversion
XMunit middle vbn vss vss sg13_lv_nmos w=1u l=70u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long cascode, same density as the bias mirror cascodes
XMcas drain vbnc middle vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends elaramp_cells_nunit

.subckt elaramp_cells_punit vdda vbp vbpc drain
* 2.5 um by 22 um: at 14 um long, bit 4's P to N ratio missed 1.06% in one of 30 mismatch samples;
* more area and a higher inversion level cut the unit's current scatter. 22 um is the longest
* stack whose middle stays within 20 um of a well tie (latch-up rule) with ties under each row
XPunit middle vbp vdda vdda sg13_lv_pmos w=2.5u l=22u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* long cascode, same density as the vbp diode cascode
XPcas drain vbpc middle vdda sg13_lv_pmos w=2.5u l=15u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends elaramp_cells_punit

.subckt elaramp_cells vdda vss vbn vbnc vbp vbpc sum vdump nswitch_on pswitch_on
+ n_sum_gate0 n_sum_gate1 n_sum_gate2 n_sum_gate3 n_sum_gate4 n_sum_gate5
+ n_dump_gate0 n_dump_gate1 n_dump_gate2 n_dump_gate3 n_dump_gate4 n_dump_gate5
+ p_sum_gate0 p_sum_gate1 p_sum_gate2 p_sum_gate3 p_sum_gate4 p_sum_gate5
+ p_dump_gate0 p_dump_gate1 p_dump_gate2 p_dump_gate3 p_dump_gate4 p_dump_gate5

* n units, sink from sum, one instance a unit
Xn0_0 vss vbn vbnc n_node0 elaramp_cells_nunit
Xn1_0 vss vbn vbnc n_node1 elaramp_cells_nunit
Xn1_1 vss vbn vbnc n_node1 elaramp_cells_nunit
Xn2_0 vss vbn vbnc n_node2 elaramp_cells_nunit
Xn2_1 vss vbn vbnc n_node2 elaramp_cells_nunit
Xn2_2 vss vbn vbnc n_node2 elaramp_cells_nunit
Xn2_3 vss vbn vbnc n_node2 elaramp_cells_nunit
Xn3_0 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_1 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_2 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_3 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_4 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_5 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_6 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn3_7 vss vbn vbnc n_node3 elaramp_cells_nunit
Xn4_0 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_1 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_2 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_3 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_4 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_5 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_6 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_7 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_8 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_9 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_10 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_11 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_12 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_13 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_14 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn4_15 vss vbn vbnc n_node4 elaramp_cells_nunit
Xn5_0 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_1 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_2 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_3 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_4 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_5 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_6 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_7 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_8 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_9 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_10 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_11 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_12 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_13 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_14 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_15 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_16 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_17 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_18 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_19 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_20 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_21 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_22 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_23 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_24 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_25 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_26 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_27 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_28 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_29 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_30 vss vbn vbnc n_node5 elaramp_cells_nunit
Xn5_31 vss vbn vbnc n_node5 elaramp_cells_nunit
Xnspare vss vbn vbnc n_node_spare elaramp_cells_nunit

* p units, source into sum, one instance a unit
Xp0_0 vdda vbp vbpc p_node0 elaramp_cells_punit
Xp1_0 vdda vbp vbpc p_node1 elaramp_cells_punit
Xp1_1 vdda vbp vbpc p_node1 elaramp_cells_punit
Xp2_0 vdda vbp vbpc p_node2 elaramp_cells_punit
Xp2_1 vdda vbp vbpc p_node2 elaramp_cells_punit
Xp2_2 vdda vbp vbpc p_node2 elaramp_cells_punit
Xp2_3 vdda vbp vbpc p_node2 elaramp_cells_punit
Xp3_0 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_1 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_2 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_3 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_4 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_5 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_6 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp3_7 vdda vbp vbpc p_node3 elaramp_cells_punit
Xp4_0 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_1 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_2 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_3 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_4 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_5 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_6 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_7 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_8 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_9 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_10 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_11 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_12 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_13 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_14 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp4_15 vdda vbp vbpc p_node4 elaramp_cells_punit
Xp5_0 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_1 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_2 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_3 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_4 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_5 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_6 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_7 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_8 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_9 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_10 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_11 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_12 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_13 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_14 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_15 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_16 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_17 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_18 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_19 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_20 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_21 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_22 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_23 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_24 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_25 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_26 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_27 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_28 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_29 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_30 vdda vbp vbpc p_node5 elaramp_cells_punit
Xp5_31 vdda vbp vbpc p_node5 elaramp_cells_punit
Xpspare vdda vbp vbpc p_node_spare elaramp_cells_punit

* edge dummies, every terminal on its rail
Xndummy0 vss vss vss vss elaramp_cells_nunit
Xndummy1 vss vss vss vss elaramp_cells_nunit
Xndummy2 vss vss vss vss elaramp_cells_nunit
Xpdummy0 vdda vdda vdda vdda elaramp_cells_punit
Xpdummy1 vdda vdda vdda vdda elaramp_cells_punit
Xpdummy2 vdda vdda vdda vdda elaramp_cells_punit
Xpdummy3 vdda vdda vdda vdda elaramp_cells_punit
Xpdummy4 vdda vdda vdda vdda elaramp_cells_punit

* n steering, minimum switches, saturated when on
* the node sits one gate-source drop under nswitch_on and does not follow sum, so it
* carries no charge from sum to vdump when the bit turns off
XMsum0 sum n_sum_gate0 n_node0 vss sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump0 vdump n_dump_gate0 n_node0 vss sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsum1 sum n_sum_gate1 n_node1 vss sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump1 vdump n_dump_gate1 n_node1 vss sg13_lv_nmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsum2 sum n_sum_gate2 n_node2 vss sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump2 vdump n_dump_gate2 n_node2 vss sg13_lv_nmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsum3 sum n_sum_gate3 n_node3 vss sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump3 vdump n_dump_gate3 n_node3 vss sg13_lv_nmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsum4 sum n_sum_gate4 n_node4 vss sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump4 vdump n_dump_gate4 n_node4 vss sg13_lv_nmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsum5 sum n_sum_gate5 n_node5 vss sg13_lv_nmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump5 vdump n_dump_gate5 n_node5 vss sg13_lv_nmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the 64th unit always into vdump, so the idle p and n currents cancel there
XMsum_spare sum vss n_node_spare vss sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMdump_spare vdump nswitch_on n_node_spare vss sg13_lv_nmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* p steering, node one source-gate drop over pswitch_on
XPsum0 sum p_sum_gate0 p_node0 vdda sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump0 vdump p_dump_gate0 p_node0 vdda sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum1 sum p_sum_gate1 p_node1 vdda sg13_lv_pmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump1 vdump p_dump_gate1 p_node1 vdda sg13_lv_pmos w=0.15u l=0.13u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum2 sum p_sum_gate2 p_node2 vdda sg13_lv_pmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump2 vdump p_dump_gate2 p_node2 vdda sg13_lv_pmos w=0.15u l=0.13u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum3 sum p_sum_gate3 p_node3 vdda sg13_lv_pmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump3 vdump p_dump_gate3 p_node3 vdda sg13_lv_pmos w=0.15u l=0.13u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum4 sum p_sum_gate4 p_node4 vdda sg13_lv_pmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump4 vdump p_dump_gate4 p_node4 vdda sg13_lv_pmos w=0.15u l=0.13u m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum5 sum p_sum_gate5 p_node5 vdda sg13_lv_pmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump5 vdump p_dump_gate5 p_node5 vdda sg13_lv_pmos w=0.15u l=0.13u m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPsum_spare sum vdda p_node_spare vdda sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPdump_spare vdump pswitch_on p_node_spare vdda sg13_lv_pmos w=0.15u l=0.13u m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends elaramp_cells
