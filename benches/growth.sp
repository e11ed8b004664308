Bacora growth of the oscillation from 1 mV, amplitude device at its preset
.include spice/core.spice
V_vdd VDD 0 {vdd}
V_ref REF 0 10
R_ref REF IREF 9.7meg
V_en en_s 0 {vdd}
R_en en_s EN 1k
V_trim2 trim2_s 0 {vdd}
R_trim2 trim2_s TRIM2 1k
V_trim5 trim5_s 0 {vdd}
R_trim5 trim5_s TRIM5 1k
V_trim0 TRIM0 0 0
V_trim1 TRIM1 0 0
V_trim3 TRIM3 0 0
V_trim4 TRIM4 0 0

* the core without the start block; HOLD stays high, so mp's gate stays at its preset
XBIAS IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD 0 bias
XVGND VG VGGATE VGGATE EN IB4 VDD 0 vgnd
XCORE V1 V2 N1 N1 X2 X2 X3 X3 T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD 0 core
XAMP V2 X3 T3 VG HOLD IB5 VDD 0 ampctl
XCOMP V2 VG VG CLK EN 0 IB7 VDD 0 comp  $ as in bacora_top: V2's swing against VG, its own hold off as once released
C_clk CLK 0 20f
V_hold hold_s 0 {vdd}
R_hold hold_s HOLD 1k
XKICK V1 0 cap_cmim w=14u l=14u
R_ib6 IB6 VDD 10meg
.ic v(V1)={vdd/2+1m} v(V2)={vdd/2}

.control
save v(V2) v(VG)
tran 0.1u 150u 0 0.1u
wrdata growth.txt v(V2) v(VG)
.endc
.end
