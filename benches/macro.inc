* the always-on domain around the macro: supply, reference, enable, trim and load
.include spice/core.spice
.include spice/bacora_top.spice
.param code=36 ton=5u toff=1 tlow=1u
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)' b4='floor(code/16)-2*floor(code/32)' b5='floor(code/32)-2*floor(code/64)'
V_vdd VDD 0 {vdd}

* 1 uA reference with 9.7 Mohm of output resistance, from its own rail so that V_vdd carries the macro alone
V_ref REF 0 10
R_ref REF IREF 9.7meg

* enable and trim from cmos drivers, 1 kohm source resistance, 10 ns edges
V_en en_s 0 pwl(0 0 {ton} 0 {ton+10n} {vdd} {toff} {vdd} {toff+10n} 0 {toff+tlow} 0 {toff+tlow+10n} {vdd})
R_en en_s EN 1k
V_t0 t0_s 0 {vdd*b0}
R_t0 t0_s TRIM0 1k
V_t1 t1_s 0 {vdd*b1}
R_t1 t1_s TRIM1 1k
V_t2 t2_s 0 {vdd*b2}
R_t2 t2_s TRIM2 1k
V_t3 t3_s 0 {vdd*b3}
R_t3 t3_s TRIM3 1k
V_t4 t4_s 0 {vdd*b4}
R_t4 t4_s TRIM4 1k
V_t5 t5_s 0 {vdd*b5}
R_t5 t5_s TRIM5 1k

XDUT VDD 0 IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK bacora_top

* a few standard-cell inputs and wire
C_clk CLK 0 20f
