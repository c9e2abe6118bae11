* bench sources and load around the elaramp macro; the deck sets trim_code and leak_on

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref_supply ref_supply 0 {vdd}

* clock, 2 ns edges through 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 1k

* code and reset pins through 1 kohm
Rrst rst_src rst_n 1k
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Rcode7 code7_src code7 1k

* reference current from a 1 Gohm source
Iref ref_supply iref 0.5u
Rref ref_supply iref 1G

* common level and dump, each from its own source
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 10k
Vdump vdump_src 0 0.6
Rdump vdump_src vdump 1k

* static pins through kit buffers
Vtrim0 trim0_src 0 {vdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
Vtrim1 trim1_src 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vtrim2 trim2_src 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Vtrim3 trim3_src 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Vtrim4 trim4_src 0 {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Vleak leak_src 0 {vdd*leak_on}
Xtrim0 trim0 trim0_src vddd 0 sg13g2_buf_1
Xtrim1 trim1 trim1_src vddd 0 sg13g2_buf_1
Xtrim2 trim2 trim2_src vddd 0 sg13g2_buf_1
Xtrim3 trim3 trim3_src vddd 0 sg13g2_buf_1
Xtrim4 trim4 trim4_src vddd 0 sg13g2_buf_1
Xleak leak_en leak_src vddd 0 sg13g2_buf_1

* loads
Cload out 0 10p
Covf ovf 0 5f

Xdac vdda vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 leak_en iref vcm vdump out ovf elaramp
