.subckt rbank A B T0 T1 T2 T3 T4 T5 VDD VSS
* fixed part at the signal end, 298 kohm: the step is 4.7 kohm, 1.58% of R at code 63 and 0.79% at
* code 0, so that codes 2 and 61 reach past 100 kHz with mismatch at the box's corners, not only at
* 27 C and 1.2 V; the conveyors compress the span at the high codes
XRF A NH VSS rppd w=0.5u l=26.52u b=11  $ 166 kohm
XRH NH N6 VSS rhigh w=0.5u l=40.74u b=0  $ 132 kohm of rhigh, a third of R at code 36: its -2300 ppm/K takes up the drift of the conveyors and the amplitude loop at 85 C and 1.08 V
* 0.5 um wide: least distributed capacitance at the conveyor's X node

* binary segments at the vg end, each its weight of 4.7 kohm plus one switch's typical 144 ohm
XR5 N6 N5 VSS rppd w=0.5u l=296.13u  $ 32 steps plus a switch
XR4 N5 N4 VSS rppd w=0.5u l=148.07u  $ 16 steps plus a switch
XR3 N4 N3 VSS rppd w=0.5u l=74.04u  $ 8 steps plus a switch
XR2 N3 N2 VSS rppd w=0.5u l=37.02u  $ 4 steps plus a switch
XR1 N2 N1 VSS rppd w=0.5u l=18.52u  $ 2 steps plus a switch
XR0 N1 B VSS rppd w=0.5u l=9.26u  $ 1 step plus a switch

* shunt switches: channel near vg gets vdd/2 of drive, 260 ohm at ss_cold
XS5 N6 G5 N5 VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold
XS4 N5 G4 N4 VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold
XS3 N4 G3 N3 VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold
XS2 N3 G2 N2 VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold
XS1 N2 G1 N1 VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold
XS0 N1 G0 B VSS sg13_lv_nmos w=40u l=0.5u ng=8  $ 260 ohm at ss_cold

* local buffers: a set bit closes its switch
XP5A H5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN5A H5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP5B G5 H5 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN5B G5 H5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP4A H4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN4A H4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP4B G4 H4 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN4B G4 H4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP3A H3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN3A H3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP3B G3 H3 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN3B G3 H3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP2A H2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN2A H2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP2B G2 H2 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN2B G2 H2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP1A H1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN1A H1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP1B G1 H1 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN1B G1 H1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP0A H0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN0A H0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
XP0B G0 H0 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ static cmos buffer, minimum length
XN0B G0 H0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static cmos buffer, minimum length
.ends rbank
