* the always-on domain around the macro: supply, reference, enable, trim and load
.include spice/core.spice
.include spice/bacora_top.spice
.param code=36 ton=5u toff=1 tlow=1u
.param b0='code-2*floor(code/2)' b1='floor(code/2)-2*floor(code/4)' b2='floor(code/4)-2*floor(code/8)'
.param b3='floor(code/8)-2*floor(code/16)' b4='floor(code/16)-2*floor(code/32)' b5='floor(code/32)-2*floor(code/64)'
* a second code that the trim inputs step to at tcode2, for runs that take two codes in one transient
.param code2=code tcode2=1
.param n0='code2-2*floor(code2/2)' n1='floor(code2/2)-2*floor(code2/4)' n2='floor(code2/4)-2*floor(code2/8)'
.param n3='floor(code2/8)-2*floor(code2/16)' n4='floor(code2/16)-2*floor(code2/32)' n5='floor(code2/32)-2*floor(code2/64)'
V_vdd VDD 0 {vdd}

* 1 uA reference with 9.7 Mohm of output resistance, from its own rail so that V_vdd carries the macro alone
.param vref=10
V_ref REF 0 {vref}
R_ref REF IREF 9.7meg

* enable and trim from cmos drivers, 1 kohm source resistance, 10 ns edges
V_en en_s 0 pwl(0 0 {ton} 0 {ton+10n} {vdd} {toff} {vdd} {toff+10n} 0 {toff+tlow} 0 {toff+tlow+10n} {vdd})
R_en en_s EN 1k
V_t0 t0_s 0 pwl(0 {vdd*b0} {tcode2} {vdd*b0} {tcode2+10n} {vdd*n0})
R_t0 t0_s TRIM0 1k
V_t1 t1_s 0 pwl(0 {vdd*b1} {tcode2} {vdd*b1} {tcode2+10n} {vdd*n1})
R_t1 t1_s TRIM1 1k
V_t2 t2_s 0 pwl(0 {vdd*b2} {tcode2} {vdd*b2} {tcode2+10n} {vdd*n2})
R_t2 t2_s TRIM2 1k
V_t3 t3_s 0 pwl(0 {vdd*b3} {tcode2} {vdd*b3} {tcode2+10n} {vdd*n3})
R_t3 t3_s TRIM3 1k
V_t4 t4_s 0 pwl(0 {vdd*b4} {tcode2} {vdd*b4} {tcode2+10n} {vdd*n4})
R_t4 t4_s TRIM4 1k
V_t5 t5_s 0 pwl(0 {vdd*b5} {tcode2} {vdd*b5} {tcode2+10n} {vdd*n5})
R_t5 t5_s TRIM5 1k

XDUT VDD 0 IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK bacora_top

* a few standard-cell inputs and wire
C_clk CLK 0 20f
