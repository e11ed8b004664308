.subckt core V1 V2 N1 N1S X2 X2S X3 X3S T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 VDD VSS
* each X node has its force (N1, X2, X3) and sense (N1S, X2S, X3S) pin, joined at the top level
* cc1: y = v1, x = n1, z -> v2
XCC1 V1 N1 N1S V2 VG IB1 VDD VSS iccii_n
XR1 N1 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS rbank

* cc2: y = x3, x = x2, z -> v1
XCC2 X3 X2 X2S V1 VG IB2 VDD VSS iccii_n
XR2 X2 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS rbank

* cc3: y = v2, x = x3, z -> n1
XCC3 V2 X3 X3S N1 VG IB3 VDD VSS iccii_n
XR4 X3 VG VSS rppd w=0.5u l=38.68u b=24
* r4 500 kohm

* r3 = 1.3 r4, tapped for the amplitude device
XR3A V2 T3 VSS rppd w=0.5u l=30.07u b=15
XR3B T3 VG VSS rppd w=0.5u l=38.68u b=19
* r3a 250 kohm, r3b 400 kohm: r3 = 1.3 r4 starts it where the conveyors lag least, mp takes r3 down to 0.66 r4

* integrating capacitors
XC1 V1 VSS cap_cmim w=46.8u l=46.8u
* 3.29 pF: with the 0.3 pF kick capacitor of the start block, 3.58 pF
XC2 V2 VSS cap_cmim w=48.9u l=48.9u
* 3.58 pF: 100 kHz at code 36 with the conveyors' gain and node capacitance
.ends core
