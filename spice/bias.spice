.subckt bias IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD VSS
XPI ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  $ enable inverter, static cmos; least leakage of the sizes tried
XNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ short: least leakage when off
* reference diode: ten composite units for the 1/10 ratio, as fingers of one device; it stays on, so IREF never floats
XD DS IREF VSS VSS sg13_lv_nmos w=10u l=20u ng=10  $ bottom: ten units of the outputs' bottom, long L, matching, sets the current
XDC IREF IREF DS VSS sg13_lv_nmos w=100u l=2u ng=10  $ top: ten units, about 20x the bottom's W/L, holds the bottom at 0.15 V
* gate line switch and pull-down
XSW NG EN IREF VSS sg13_lv_nmos w=1u l=1u ng=1  $ passes the diode's gate, no dc current
XPD NG ENB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1  $ holds the mirror gates at vss when off
XCNG NG VSS cap_cmim w=26u l=26u  $ 1 pF on the gate line: steps at the outputs' drains do not reach every block's current
* outputs: one composite unit each, the same as the diode's, so drain voltage barely moves them
XO1 S1 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ as the diode's bottom
XOC1 IB1 NG S1 VSS sg13_lv_nmos w=10u l=2u ng=1  $ as the diode's top: cascodes the output
XO2 S2 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC2 IB2 NG S2 VSS sg13_lv_nmos w=10u l=2u ng=1
XO3 S3 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC3 IB3 NG S3 VSS sg13_lv_nmos w=10u l=2u ng=1
XO4 S4 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC4 IB4 NG S4 VSS sg13_lv_nmos w=10u l=2u ng=1
XO5 S5 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC5 IB5 NG S5 VSS sg13_lv_nmos w=10u l=2u ng=1
XO6 S6 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC6 IB6 NG S6 VSS sg13_lv_nmos w=10u l=2u ng=1
XO7 S7 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC7 IB7 NG S7 VSS sg13_lv_nmos w=10u l=2u ng=1
* disabled: the bias lines of the blocks without a pull-up of their own go to vdd, so their pmos
* mirrors are off; the output stacks float, since a source node pulled to vss lets the short
* cascode leak about 150 nA at ff_hot
XPU1 IB1 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: conveyor's bias line to vdd; narrow, long: 30 pA of leakage at ff_hot
XPU2 IB2 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1
XPU3 IB3 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1
XPU5 IB5 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1, the amplitude loop's line
.ends bias
