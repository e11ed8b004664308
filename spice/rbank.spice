.subckt rbank A B T0 T1 T2 T3 T4 T5 VDD VSS
* fixed part at the signal end, 320 kohm
XRF A N6 VSS rppd w=0.5u l=38.71u b=15
* 0.5 um wide: least distributed capacitance at the conveyor's X node

* binary segments at the vg end, each its weight of 2.866 kohm plus one switch's typical 144 ohm
XR5 N6 N5 VSS rppd w=0.5u l=180.6u
XR4 N5 N4 VSS rppd w=0.5u l=90.03u
XR3 N4 N3 VSS rppd w=0.5u l=45.16u
XR2 N3 N2 VSS rppd w=0.5u l=22.58u
XR1 N2 N1 VSS rppd w=0.5u l=11.30u
XR0 N1 B VSS rppd w=0.5u l=5.65u

* shunt switches: channel near vg gets vdd/2 of drive, 260 ohm at ss_cold
XS5 N6 G5 N5 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XS4 N5 G4 N4 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XS3 N4 G3 N3 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XS2 N3 G2 N2 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XS1 N2 G1 N1 VSS sg13_lv_nmos w=40u l=0.5u ng=8
XS0 N1 G0 B VSS sg13_lv_nmos w=40u l=0.5u ng=8

* local buffers: a set bit closes its switch
XP5A H5 T5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5A H5 T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP5B G5 H5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN5B G5 H5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4A H4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4A H4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP4B G4 H4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN4B G4 H4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3A H3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3A H3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP3B G3 H3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3B G3 H3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2A H2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2A H2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP2B G2 H2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN2B G2 H2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1A H1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1A H1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP1B G1 H1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN1B G1 H1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0A H0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0A H0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XP0B G0 H0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XN0B G0 H0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends rbank
