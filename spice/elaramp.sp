.include $ROOT/spice/elaramp_array.sp

.subckt elaramp vdda vddd vss clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 trim0 trim1 trim2 trim3 trim4 leak_en iref vcm vdump out ovf

* logic input pins, input capacitance estimate
Cin_clk clk vss 5f
Cin_rst rst_n vss 5f
Cin_code0 code0 vss 5f
Cin_code1 code1 vss 5f
Cin_code2 code2 vss 5f
Cin_code3 code3 vss 5f
Cin_code4 code4 vss 5f
Cin_code5 code5 vss 5f
Cin_code6 code6 vss 5f
Cin_code7 code7 vss 5f

* differentiator, co-simulated from its RTL
Alogic_in [code7 code6 code5 code4 code3 code2 code1 code0 rst_n clk] [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d clk_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
* d_cosim takes each vector most significant bit first
Adiff [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d rst_d clk_d] [clear_n_d ovf_d p_on5_d p_on4_d p_on3_d p_on2_d p_on1_d p_on0_d n_on5_d n_on4_d n_on3_d n_on2_d n_on1_d n_on0_d] diff_logic
.model diff_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/elaramp_diff.vvp"])
* the wrapper gives clear inverted so that the operating point, taken before the
* logic runs, sees the reset state; unknown outputs also read as the reset state
Aclear_inv clear_n_d clear_d clear_inv
.model clear_inv d_inverter(rise_delay=100p fall_delay=100p)
Aclear_out [clear_d] [clear_a] clear_out
.model clear_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p)
Alogic_out [ovf_d p_on5_d p_on4_d p_on3_d p_on2_d p_on1_d p_on0_d n_on5_d n_on4_d n_on3_d n_on2_d n_on1_d n_on0_d] [ovf_a p_on5_a p_on4_a p_on3_a p_on2_a p_on1_a p_on0_a n_on5_a n_on4_a n_on3_a n_on2_a n_on1_a n_on0_a] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)

* logic output cells
Xout_clear clear clear_a vddd vss sg13g2_buf_1
Xout_ovf ovf ovf_a vddd vss sg13g2_buf_1
Xout_p_on0 p_on0 p_on0_a vddd vss sg13g2_buf_1
Xout_p_on1 p_on1 p_on1_a vddd vss sg13g2_buf_1
Xout_p_on2 p_on2 p_on2_a vddd vss sg13g2_buf_1
Xout_p_on3 p_on3 p_on3_a vddd vss sg13g2_buf_1
Xout_p_on4 p_on4 p_on4_a vddd vss sg13g2_buf_1
Xout_p_on5 p_on5 p_on5_a vddd vss sg13g2_buf_1
Xout_n_on0 n_on0 n_on0_a vddd vss sg13g2_buf_1
Xout_n_on1 n_on1 n_on1_a vddd vss sg13g2_buf_1
Xout_n_on2 n_on2 n_on2_a vddd vss sg13g2_buf_1
Xout_n_on3 n_on3 n_on3_a vddd vss sg13g2_buf_1
Xout_n_on4 n_on4 n_on4_a vddd vss sg13g2_buf_1
Xout_n_on5 n_on5 n_on5_a vddd vss sg13g2_buf_1

* analog core
Xbias vdda vss iref vbn vbnc vbp vbpc ibias clear start elaramp_bias
Xarray vdda vss vbn vbnc vbp vbpc sum vdump n_on0 n_on1 n_on2 n_on3 n_on4 n_on5 p_on0 p_on1 p_on2 p_on3 p_on4 p_on5 start elaramp_array
Xopamp vdda vss vcm sum out ibias elaramp_opamp
Xcapbank vdda vss sum out clear trim0 trim1 trim2 trim3 trim4 elaramp_capbank
Xleak vdda vss sum out leak_en elaramp_leak

* wire loads between blocks
Cwire_sum sum vss 30f
Cwire_out out vss 50f
Cwire_ibias ibias vss 20f

.ends elaramp
