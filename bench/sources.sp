* supplies, reference, common levels and static pins of the elaramp benches;
* the deck sets trim_code and leak_on

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vref_supply ref_supply 0 {vdd}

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
Xleak_en leak_en leak_src vddd 0 sg13g2_buf_1
