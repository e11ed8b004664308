.subckt vgnd VG SHIFT GATE EN IB VDD VSS
XPI ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  $ enable inverter, static cmos
XNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ short: least leakage when off
* local bias: pmos diode at IB (100 nA), two units
XPB0 IB IB VDD VDD sg13_lv_pmos w=4u l=20u ng=1  $ pmos unit: long L, 50 nA, matching
XPB1 IB IB VDD VDD sg13_lv_pmos w=4u l=20u ng=1
XPU0 IB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  $ off: pmos gate line to vdd
XPN NB IB VDD VDD sg13_lv_pmos w=4u l=20u ng=1  $ one unit into the nmos diode
XND NS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ nmos unit, bottom: long L, 50 nA
XNDC NB NB NS VSS sg13_lv_nmos w=10u l=2u ng=1  $ nmos unit, top: self-cascode, as in bias
XPD0 NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ off: nmos gate line to vss
XPDG VG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ off: VG to vss, so that the core's resistors and held nodes are defined
* divider: two equal pmos diodes, each with bulk at its own source, so VM = VDD/2
XSD DT ENB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1  $ off switch; its drop is well under 1 mV
XP1 VM VM DT DT sg13_lv_pmos w=1u l=60u ng=1  $ long: about 50 nA at tt, enough conductance that the replica's current errors move VM little
XP2 VSS VSS VM VM sg13_lv_pmos w=1u l=60u ng=1  $ as XP1, in its own n-well at VM
* replica level shift: VI = VM + VGS of a quarter of M1 at a quarter of its current
XPR VI IB VDD VDD sg13_lv_pmos w=4u l=20u ng=1  $ one unit, 50 nA
XMR VI VI VM VSS sg13_lv_nmos w=2u l=4u ng=1  $ replica unit of M1
XNR NRS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ takes the replica's current back out of VM
XNRC VM NB NRS VSS sg13_lv_nmos w=10u l=2u ng=1
* follower M1 (source at VG); its drain current is folded through a pmos common-gate level shifter
* (XPC, XNX) to M2's gate, which sits at VDD - VSG2 while M1's drain F sits near VDD - 0.2 V
* the shifter's output SHIFT and M2's gate GATE are separate ports, joined at the top level: the loop bench breaks the loop there
XPX0 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1  $ six units of the diode's W/L, 300 nA: 200 nA for M1, 100 nA folded; short, so a quarter of the drain area at F
XPX1 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XPX2 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XPX3 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XPX4 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XPX5 F IB VDD VDD sg13_lv_pmos w=1u l=5u ng=1
XM1A F VI VG VSS sg13_lv_nmos w=2u l=4u ng=1  $ M1: four replica units
XM1B F VI VG VSS sg13_lv_nmos w=2u l=4u ng=1
XM1C F VI VG VSS sg13_lv_nmos w=2u l=4u ng=1
XM1D F VI VG VSS sg13_lv_nmos w=2u l=4u ng=1
XPC F VCP SHIFT VDD sg13_lv_pmos w=4u l=1u ng=1  $ common gate, 100 nA: small, its pole at F sits above the crossover
* GATE swings a thousand times VG and couples into the gates of its sink: they get their own diode,
* so that this does not reach VM through XNR
XPN2 NB2 IB VDD VDD sg13_lv_pmos w=4u l=20u ng=1  $ one unit into the second nmos diode
XND2 NS2 NB2 VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ as XND
XNDC2 NB2 NB2 NS2 VSS sg13_lv_nmos w=10u l=2u ng=1
XPD2 NB2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ off: to vss
XNX NXS NB2 VSS VSS sg13_lv_nmos w=2u l=20u ng=1  $ self-cascode, 100 nA: high resistance at SHIFT
XNXC SHIFT NB2 NXS VSS sg13_lv_nmos w=10u l=1u ng=1  $ top at the unit's W/L ratio to its bottom, half the width of two units: less drain area at SHIFT
XPU1 GATE EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  $ off: M2 held off
* common-gate bias: a dense pmos diode sits about 0.2 V deeper than XPC, so F stays near VDD - 0.2 V
XPCB VCP VCP VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1  $ narrow, long: strong inversion
XNCB NCS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ one self-cascode unit, 50 nA
XNCBC VCP NB NCS VSS sg13_lv_nmos w=10u l=2u ng=1
* shunt device M2 and the sink: VG sources through M2 without limit and sinks up to the sink's current less M1's
XM2 VG GATE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  $ M2: small, moderate inversion: VSG 0.37 V even at ff_hot keeps XPC saturated; tiny gate
XNS0 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1  $ sink bottom: eighteen units, 0.9 uA, so M2 keeps 0.65 uA and VG sinks 0.5 uA
XNS1 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS2 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS3 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS4 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS5 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS6 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS7 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS8 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS9 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS10 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS11 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS12 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS13 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS14 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS15 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS16 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNS17 NSS NB VSS VSS sg13_lv_nmos w=1u l=20u ng=1
XNSC VG NB NSS VSS sg13_lv_nmos w=25u l=1u ng=1  $ one shared top: a quarter of the units' W/L ratio, small drain at VG
* compensation
XCX GATE CXR cap_cmim w=5u l=5u  $ about 38 fF at M2's gate: sets Zout at 100 kHz, which grows with it
XRX CXR VDD VSS rhigh w=0.5u l=600u b=0  $ about 1.9 Mohm: zero near 2.2 MHz, lead against the pole of VG's load
XCI VI VSS cap_cmim w=16u l=16u  $ about 0.4 pF, six times M1's gate: VI stays put near the crossover; larger slows the start
XCD VG CD cap_cmim w=150u l=150u  $ decoupling, about 34 pF: seven times the up to 4.5 pF that the trim switches hang on VG at code 63, so that with XRD, VG stays resistive about the crossover at every code
XRD CD VSS VSS rppd w=0.5u l=22.5u b=0  $ about 12 kohm: damps VG above 0.4 MHz, and with the switches' 4.5 pF its pole stays near 3 MHz; carries no dc
* disabled: VCP to vdd opens the path from GATE's pull-up through XPC and M1 into VG (90 nA at
* ff_hot); M1's gate and the divider to vss
XPUC VCP EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1  $ off: common-gate bias to vdd; narrow, long: least leakage
XPDI VI ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ off: M1's gate to vss; short: least leakage on VI
XPDT DT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ off: divider top to vss
XPDM VM ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ off: divider tap to vss; short: least leakage on VM
* start-up: M2's gate and M1's gate are held until the common-gate bias is up. NB, under the sink's
* eighteen gates, rises long after NB2, and without the hold XNX pulled GATE down while VCP was still at
* VDD and XPC off: M2 turned fully on and VG ran to VDD at 1 V/us, which V1 and V2 followed 26 mV late
* through the start block's hold switches. OK rises once VCP draws current in a copy of XPCB; then VI
* ramps at XPR's current and VG follows it
XDS OK VCP VDD VDD sg13_lv_pmos w=0.5u l=20u ng=1  $ copy of XPCB: conducts once VCP is down, when XPC can hold GATE up
XDL OK NB2 VSS VSS sg13_lv_nmos w=0.15u l=40u ng=1  $ about 4 nA against it: OK rises once XPCB carries about a tenth of its 50 nA
XDR OK ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ off: OK to vss, so every enable starts held; short: least leakage
XDIP OKB OK VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1  $ inverter on the slow OK: small, little crowbar
XDIN OKB OK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1  $ inverter on the slow OK: small, little crowbar
XDV VI OKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ holds M1's gate at vss until OK; short: least leakage on VI, as XPDI
XDG GATE OK VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  $ holds M2 off until OK, as XPU1
.ends vgnd
