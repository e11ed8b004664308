.subckt bacora_top VDD VSS IREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK
XBIAS IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS bias
XVGND VG VGGATE VGGATE EN IB4 VDD VSS vgnd
XCORE V1 V2 N1 N1 X2 X2 X3 X3 T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD VSS core
XAMP V2 X3 T3 VG HOLD IB5 VDD VSS ampctl
XSTART V1 V2 VG EN HOLD IB6 VDD VSS start
* the comparator takes V2's swing against VG, its INN network tied to VG to match INP's: X3 left
* unloaded, since the network's load on X3 (400 kohm, 2 pF and the 10 Mohm rhigh's parasitics)
* beside R4 cost the amplitude loop its hold at code 63 (182 mV and 111.3 kHz at tt, against
* 122 mV and 120.6 kHz with X3 free)
XCOMP V2 VG VG CLK EN HOLD IB7 VDD VSS comp
.ends bacora_top
