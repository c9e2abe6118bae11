elaramp array: each bit of one side on for one clock in turn through the macro's logic path, sum held at vcm

.param trim_code=16 leak_on=0

.include $ROOT/bench/sources.sp
.include $ROOT/spice/elaramp_array.sp

* clock as the bench fixture drives it, 2 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 1k

* code and reset pins through 1 kohm, their sources given with the run
Rrst rst_src rst_n 1k
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Rcode7 code7_src code7 1k

* the macro's logic path from its pins to its output cells
Cin_clk clk 0 5f
Cin_rst rst_n 0 5f
Cin_code0 code0 0 5f
Cin_code1 code1 0 5f
Cin_code2 code2 0 5f
Cin_code3 code3 0 5f
Cin_code4 code4 0 5f
Cin_code5 code5 0 5f
Cin_code6 code6 0 5f
Cin_code7 code7 0 5f
Alogic_in [code7 code6 code5 code4 code3 code2 code1 code0 rst_n clk] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d clk_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
Adiff [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d clk_d] [clear_n_d ovf_d p_on5_d p_on4_d p_on3_d p_on2_d p_on1_d p_on0_d n_on5_d n_on4_d n_on3_d n_on2_d n_on1_d n_on0_d] diff_logic
.model diff_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/elaramp_diff.vvp"])
Aclear_inv clear_n_d clear_d clear_inv
.model clear_inv d_inverter(rise_delay=100p fall_delay=100p)
Aclear_out [clear_d] [clear_a] clear_out
.model clear_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
Alogic_out [ovf_d p_on5_d p_on4_d p_on3_d p_on2_d p_on1_d p_on0_d n_on5_d n_on4_d n_on3_d n_on2_d n_on1_d n_on0_d] [ovf_a p_on5_a p_on4_a p_on3_a p_on2_a p_on1_a p_on0_a n_on5_a n_on4_a n_on3_a n_on2_a n_on1_a n_on0_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
Xout_clear clear clear_a vddd 0 sg13g2_buf_1
Xout_ovf ovf ovf_a vddd 0 sg13g2_buf_1
Xout_p_on0 p_on0 p_on0_a vddd 0 sg13g2_buf_1
Xout_p_on1 p_on1 p_on1_a vddd 0 sg13g2_buf_1
Xout_p_on2 p_on2 p_on2_a vddd 0 sg13g2_buf_1
Xout_p_on3 p_on3 p_on3_a vddd 0 sg13g2_buf_1
Xout_p_on4 p_on4 p_on4_a vddd 0 sg13g2_buf_1
Xout_p_on5 p_on5 p_on5_a vddd 0 sg13g2_buf_1
Xout_n_on0 n_on0 n_on0_a vddd 0 sg13g2_buf_1
Xout_n_on1 n_on1 n_on1_a vddd 0 sg13g2_buf_1
Xout_n_on2 n_on2 n_on2_a vddd 0 sg13g2_buf_1
Xout_n_on3 n_on3 n_on3_a vddd 0 sg13g2_buf_1
Xout_n_on4 n_on4 n_on4_a vddd 0 sg13g2_buf_1
Xout_n_on5 n_on5 n_on5_a vddd 0 sg13g2_buf_1
Covf ovf 0 5f

Xbias vdda 0 iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
Xarray vdda 0 vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5
+ p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array

* sum held at vcm, as the op-amp holds it
Vsum sum 0 0.6

.control
tran 20n 24.5u
wrdata array.txt i(vsum)
.endc
.end
