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
* outputs to vgnd, ampctl, start and comp: one composite unit each, the same as the diode's, so
* drain voltage barely moves them
XO4 S4 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ as the diode's bottom
XOC4 IB4 NG S4 VSS sg13_lv_nmos w=10u l=2u ng=1  $ as the diode's top: cascodes the output
XO5 S5 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC5 IB5 NG S5 VSS sg13_lv_nmos w=10u l=2u ng=1
XO6 S6 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC6 IB6 NG S6 VSS sg13_lv_nmos w=10u l=2u ng=1
XO7 S7 NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XOC7 IB7 NG S7 VSS sg13_lv_nmos w=10u l=2u ng=1
* the conveyors' lines come from a beta multiplier in weak inversion on rppd, not from IREF: its
* current, n UT ln 6 / R, gives each conveyor's pairs a gm that holds against R over the reference,
* the corners and temperature, as the lead resistors in the core need
XMB1 NA GP VDD VDD sg13_lv_pmos w=2u l=10u ng=1  $ mirror into the diode side; long: little vds error
XMB2 GP GP VDD VDD sg13_lv_pmos w=2u l=10u ng=1  $ pmos diode, as XMB1
XMN1 NAS NA VSS VSS sg13_lv_nmos w=4u l=8u ng=1  $ unit bottom: weak inversion at 115 nA
XMN1C NA NA NAS VSS sg13_lv_nmos w=20u l=2u ng=1  $ unit top: 20 times the bottom's W/L, holds it near 0.09 V
XMN2 NBS NA NR VSS sg13_lv_nmos w=24u l=8u ng=6  $ six units: n UT ln 6, about 52 mV, across R: 115 nA, so that the lines keep 100 nA at ss and wcs passives
XMN2C GP NA NBS VSS sg13_lv_nmos w=120u l=2u ng=6  $ six unit tops
XRB1 NR NR1 VSS rppd w=0.5u l=98.2u b=0  $ R: ten of the core's R3 and R4 unit, 506 kohm, so that it tracks them
XRB2 NR1 NR2 VSS rppd w=0.5u l=98.2u b=0
XRB3 NR2 NR3 VSS rppd w=0.5u l=98.2u b=0
XRB4 NR3 NR4 VSS rppd w=0.5u l=98.2u b=0
XRB5 NR4 NR5 VSS rppd w=0.5u l=98.2u b=0
XRB6 NR5 NR6 VSS rppd w=0.5u l=98.2u b=0
XRB7 NR6 NR7 VSS rppd w=0.5u l=98.2u b=0
XRB8 NR7 NR8 VSS rppd w=0.5u l=98.2u b=0
XRB9 NR8 NR9 VSS rppd w=0.5u l=98.2u b=0
XRB10 NR9 VSS VSS rppd w=0.5u l=98.2u b=0
XCNA NA VSS cap_cmim w=18u l=18u  $ 0.5 pF: one conveyor's line does not reach the others through NA
XG1 SG1 NA VSS VSS sg13_lv_nmos w=4u l=8u ng=1  $ conveyor outputs: one unit each, as XMN1
XGC1 IB1 NA SG1 VSS sg13_lv_nmos w=20u l=2u ng=1  $ as XMN1C
XG2 SG2 NA VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XGC2 IB2 NA SG2 VSS sg13_lv_nmos w=20u l=2u ng=1
XG3 SG3 NA VSS VSS sg13_lv_nmos w=4u l=8u ng=1
XGC3 IB3 NA SG3 VSS sg13_lv_nmos w=20u l=2u ng=1
* start-up: with the multiplier off, a sink on IREF's line pulls STG low and draws its current out
* of GP through XST; once it runs, its copy XSC outruns the sink and holds STG at vdd, so XST is off
XSS STG NG VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ start sink, about 100 nA at IREF's 1 uA: the lines settle within the start block's hold at ss_cold
XSC STG GP VDD VDD sg13_lv_pmos w=6u l=10u ng=1  $ copy of the multiplier, three units: three times the sink once it runs
XST GP STG STG VDD sg13_lv_pmos w=0.5u l=2u ng=1  $ start device: off once STG is above GP
* disabled: the multiplier and its start-up held off
XPDA NA ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ off: NA to vss; short: least leakage on NA
XPUG GP EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: GP to vdd; narrow, long: little leakage
XPUS STG EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: STG to vdd, so XST is off
* the stacks' middle nodes to vdd, not vss: left on leakage alone they kept the disabled operating
* point from converging at ss with mismatch, and at vss the wide tops would leak into GP and the lines
XPUN NBS EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: XMN2's stack middle to vdd; narrow, long: little leakage
XPUS1 SG1 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPUN, the conveyor outputs' middles
XPUS2 SG2 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XPUS3 SG3 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
* disabled: the bias lines of the blocks without a pull-up of their own go to vdd, so their pmos
* mirrors are off; the output stacks float, since a source node pulled to vss lets the short
* cascode leak about 150 nA at ff_hot
XPU1 IB1 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: conveyor's bias line to vdd; narrow, long: 30 pA of leakage at ff_hot
XPU2 IB2 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1
XPU3 IB3 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1
XPU5 IB5 EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ as XPU1, the amplitude loop's line
.ends bias
