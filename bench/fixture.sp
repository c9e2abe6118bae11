* bench fixture around the elaramp macro; the deck sets trim_code and leak_on

.include $ROOT/bench/sources.sp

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

* loads
Cload out 0 10p
Covf ovf 0 5f

Xdac vdda vddd 0 clk rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ trim0 trim1 trim2 trim3 trim4 leak_en iref vcm vdump out ovf elaramp
