.subckt core V1 V2 N1 N1S X2 X2S X3 X3S T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD VSS
* each X node has its force (N1, X2, X3) and sense (N1S, X2S, X3S) pin, joined at the top level
* cc1: y = v1, x = n1, z -> v2
XCC1 V1 N1 N1S V2 VG IB1 EN VDD VSS iccii_n
XR1 N1 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS rbank

* cc2: y = x3, x = x2, z -> v1
XCC2 X3 X2 X2S V1 VG IB2 EN VDD VSS iccii_n
XR2 X2 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDD VSS rbank

* cc3: y = v2, x = x3, z -> n1
XCC3 V2 X3 X3S N1 VG IB3 EN VDD VSS iccii_n

* r3 and r4 from one 50.6 kohm rppd unit, so that the oscillation condition holds across the corners
XR4_1 X3 R4_N1 VSS rppd w=0.5u l=98.2u b=0  $ r4: ten units, 506 kohm
XR4_2 R4_N1 R4_N2 VSS rppd w=0.5u l=98.2u b=0
XR4_3 R4_N2 R4_N3 VSS rppd w=0.5u l=98.2u b=0
XR4_4 R4_N3 R4_N4 VSS rppd w=0.5u l=98.2u b=0
XR4_5 R4_N4 R4_N5 VSS rppd w=0.5u l=98.2u b=0
XR4_6 R4_N5 R4_N6 VSS rppd w=0.5u l=98.2u b=0
XR4_7 R4_N6 R4_N7 VSS rppd w=0.5u l=98.2u b=0
XR4_8 R4_N7 R4_N8 VSS rppd w=0.5u l=98.2u b=0
XR4_9 R4_N8 R4_N9 VSS rppd w=0.5u l=98.2u b=0
XR4_10 R4_N9 VG VSS rppd w=0.5u l=98.2u b=0
XR3A_1 V2 R3A_N1 VSS rppd w=0.5u l=98.2u b=0  $ r3a: five units
XR3A_2 R3A_N1 R3A_N2 VSS rppd w=0.5u l=98.2u b=0
XR3A_3 R3A_N2 R3A_N3 VSS rppd w=0.5u l=98.2u b=0
XR3A_4 R3A_N3 R3A_N4 VSS rppd w=0.5u l=98.2u b=0
XR3A_5 R3A_N4 T3 VSS rppd w=0.5u l=98.2u b=0
XR3B_1 T3 R3B_N1 VSS rppd w=0.5u l=98.2u b=0  $ r3b: eight units
XR3B_2 R3B_N1 R3B_N2 VSS rppd w=0.5u l=98.2u b=0
XR3B_3 R3B_N2 R3B_N3 VSS rppd w=0.5u l=98.2u b=0
XR3B_4 R3B_N3 R3B_N4 VSS rppd w=0.5u l=98.2u b=0
XR3B_5 R3B_N4 R3B_N5 VSS rppd w=0.5u l=98.2u b=0
XR3B_6 R3B_N5 R3B_N6 VSS rppd w=0.5u l=98.2u b=0
XR3B_7 R3B_N6 R3B_N7 VSS rppd w=0.5u l=98.2u b=0
XR3B_8 R3B_N7 VG VSS rppd w=0.5u l=98.2u b=0
* r3 = 1.3 r4 starts it where the conveyors lag least; mp takes r3b down as the amplitude grows

* integrating capacitors from one 11.95 um cmim unit, 0.214 pF each
* the lead resistors cancel the conveyors' lag: omega rc c equals rc / r at the oscillation, so the lead tracks the code
XRC1 V1 P1 VSS rppd w=0.5u l=43.6u b=1  $ 45 kohm lead: the measured lag over 2 omega c, with the drawn core's node capacitance
XRC2 V2 P2 VSS rppd w=0.5u l=43.6u b=1  $ as XRC1
XC1_1 P1 VSS cap_cmim w=11.95u l=11.95u  $ c1: thirteen units, 3.1 pF with the kick capacitor's 0.3 pF on V1
XC1_2 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_3 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_4 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_5 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_6 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_7 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_8 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_9 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_10 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_11 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_12 P1 VSS cap_cmim w=11.95u l=11.95u
XC1_13 P1 VSS cap_cmim w=11.95u l=11.95u
XC2_1 P2 VSS cap_cmim w=11.95u l=11.95u  $ c2: fourteen units, 3.0 pF: codes 2 and 61 both past 100 kHz with mismatch at 0 and 85 C and 1.08 and 1.32 V, with the drawn core's wiring
XC2_2 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_3 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_4 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_5 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_6 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_7 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_8 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_9 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_10 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_11 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_12 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_13 P2 VSS cap_cmim w=11.95u l=11.95u
XC2_14 P2 VSS cap_cmim w=11.95u l=11.95u
.ends core
