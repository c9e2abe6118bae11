.subckt elaramp_array vdda vss vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5 p_on0 p_on1 p_on2 p_on3 p_on4 p_on5
+ start

* matched core, drawn
Xcells vdda vss vbn vbnc vbp vbpc sum vdump nswitch_on pswitch_on
+ n_sum_gate0 n_sum_gate1 n_sum_gate2 n_sum_gate3 n_sum_gate4 n_sum_gate5
+ n_dump_gate0 n_dump_gate1 n_dump_gate2 n_dump_gate3 n_dump_gate4 n_dump_gate5
+ p_sum_gate0 p_sum_gate1 p_sum_gate2 p_sum_gate3 p_sum_gate4 p_sum_gate5
+ p_dump_gate0 p_dump_gate1 p_dump_gate2 p_dump_gate3 p_dump_gate4 p_dump_gate5
+ elaramp_cells

* bit logic, gate drivers and switch rails
Xdrivers vdda vss vbn vbp vdump nswitch_on pswitch_on
+ n_on0 n_on1 n_on2 n_on3 n_on4 n_on5 p_on0 p_on1 p_on2 p_on3 p_on4 p_on5
+ n_sum_gate0 n_sum_gate1 n_sum_gate2 n_sum_gate3 n_sum_gate4 n_sum_gate5
+ n_dump_gate0 n_dump_gate1 n_dump_gate2 n_dump_gate3 n_dump_gate4 n_dump_gate5
+ p_sum_gate0 p_sum_gate1 p_sum_gate2 p_sum_gate3 p_sum_gate4 p_sum_gate5
+ p_dump_gate0 p_dump_gate1 p_dump_gate2 p_dump_gate3 p_dump_gate4 p_dump_gate5
+ start elaramp_drivers

* wire load estimates between the core and its neighbours
Csum sum vss 30f
Cvdump vdump vss 30f
Cvbn vbn vss 30f
Cvbnc vbnc vss 30f
Cvbp vbp vdda 30f
Cvbpc vbpc vdda 30f

.ends elaramp_array
