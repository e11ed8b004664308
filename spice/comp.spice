.subckt comp INP INN VG CLK EN HOLD IB VDD VSS
* inputs coupled through cmim (behind a series rhigh) and biased at VG through rhigh: the dc of V2,
* which the conveyors' offset currents move by tens of mV, no longer sets the crossing; the pair sees
* only the swing. The macro ties INN to VG, so each gate sees the same network
XRSP INP SP VSS rhigh w=0.5u l=73.52u b=3  $ 800 kohm: keeps the 1 pF off the core's node above 200 kHz (on X3 it took CC3's X loop, crossing near 1 MHz, to 47.5 deg at ff_hot with a quarter of it); twice the first release's with the core's R
XRSN INN SN VSS rhigh w=0.5u l=73.52u b=3  $ as XRSP
XCCP SP GP cap_cmim w=25.81u l=25.81u  $ 1 pF: half the first release's with the core's C; 90% of the swing reaches the pair's 0.1 pF gate
XCCN SN GN cap_cmim w=25.81u l=25.81u  $ as XCCP
XRBP GP VG VSS rhigh w=0.5u l=36.76u b=99  $ 10 Mohm: 16 kHz corner with 1 pF, V2 loaded by 3% of R3's conductance
XRBN GN VG VSS rhigh w=0.5u l=36.76u b=99  $ as XRBP
* bias from the 100 nA sink at IB
XMPB IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ diode for 100 nA, long L for matching
XMPE IB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ pulls IB to VDD when disabled
XMPM NBIAS IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ 1:1 copy into the NMOS diode
XMNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ NMOS diode, 100 nA
XMNE NBIAS ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds the tail off when disabled
XMNT TAIL NBIAS TAIL_SWITCH VSS sg13_lv_nmos w=2u l=4u ng=2 $ 2x: 200 nA tail
XMNS TAIL_SWITCH EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ short L: cuts the tail's leakage when disabled
* input pair and hysteretic load
XM1 LOAD_P GP TAIL VSS sg13_lv_nmos w=4u l=4u ng=1 $ 16 um2: 1.4 mV pair sigma, weak inversion
XM2 LOAD_N GN TAIL VSS sg13_lv_nmos w=4u l=4u ng=1 $ matched to XM1
XM3 LOAD_P LOAD_P VDD VDD sg13_lv_pmos w=0.6u l=4u ng=3 $ diode load, three units
XM4 LOAD_N LOAD_N VDD VDD sg13_lv_pmos w=0.6u l=4u ng=3 $ diode load, three units
XM6 LOAD_P LOAD_N VDD VDD sg13_lv_pmos w=0.8u l=4u ng=4 $ four units: ratio 4/3 sets the hysteresis
XM7 LOAD_N LOAD_P VDD VDD sg13_lv_pmos w=0.8u l=4u ng=4 $ four units: ratio 4/3 sets the hysteresis
* differential to single ended
XM5 OUT LOAD_P VDD VDD sg13_lv_pmos w=0.6u l=4u ng=3 $ copies the INP-side current to OUT
XM8 MIRROR LOAD_N VDD VDD sg13_lv_pmos w=0.6u l=4u ng=3 $ copies the INN-side current to the NMOS mirror
XM10 MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ small mirror: little delay
XM11 OUT MIRROR VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ matched to XM10
XMNO OUT ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds OUT low when disabled
* buffer; CLK from a nor of LOW, OUT's restored complement, and ARMB (below)
XMI1P BUFFER OUT VDD VDD sg13_lv_pmos w=0.45u l=0.5u ng=1 $ longer L limits crowbar on the slow OUT edge
XMI1N BUFFER OUT VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ threshold near mid-rail
XMI2P CLK_STACK LOW VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ two in series: each twice the old 0.6 um, drives 20 fF
XMI2N CLK LOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives 20 fF
* disabled: both latch loads to vdd and the mirror to vss, so the latch starts open
XMPL LOAD_P EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ off: load to vdd; narrow, long: least leakage
XMPR LOAD_N EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ as XMPL, so both sides see the same
XMNM MIRROR ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: mirror to vss; short: least leakage
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ enable inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ enable inverter
* held: gates at VG, so the coupling capacitors carry no charge from the hold into the release
XMGP GP HOLD VG VSS sg13_lv_nmos w=1u l=2u ng=1 $ long L: low threshold near VG at 1.08 V; 2.1 pF in well under 1 us
XMGN GN HOLD VG VSS sg13_lv_nmos w=1u l=2u ng=1 $ as XMGP: equal leakage and charge on both gates
* held: OUT low, and the INP-side load to vdd, so the latch leaves the hold on the OUT-low side
XMNH OUT HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds OUT low while held
XMPH LOAD_P HOLDB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ as XMPL: some uA against the 200 nA tail
XMHP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ hold inverter
XMHN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ hold inverter
* OUT restored for the arming and the output nor
XMI3P HIGH BUFFER VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ the old output stage's size: BUFFER's load and edges as before
XMI3N HIGH BUFFER VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ the old output stage's size
XMI7P LOW HIGH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the output nor and the set switch
XMI7N LOW HIGH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the output nor and the set switch
* arming after the release: SEEN at the first OUT high, ARM in the OUT low after it, so that CLK's
* first edge is the rise of a whole cycle. Each state is charge on 96 fF moved by bias currents of
* 20 to 100 nA, reset while held: latches of full-size devices flipped inside one time step (trtol=15)
* before their set input moved; a node that a step can move by at most 0.1 V cannot
XCS SEEN VSS cap_cmim w=8u l=8u $ 96 fF: 0.6 V in about 0.8 us at the 70 nA left from the set path
XMSS SEEN_SOURCE IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ copy of the diode: 100 nA set current
XMSW SEEN LOW SEEN_SOURCE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets while OUT is high
XMSU SEEN_UP IB VDD VDD sg13_lv_pmos w=0.2u l=4u ng=1 $ keeper: 20 nA against leakage
XMSV SEEN SEENB SEEN_UP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper switch
XMSD SEEN SEENB SEEN_DOWN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper switch
XMSE SEEN_DOWN NBIAS VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ keeper: 30 nA, under the set current
XMSR SEEN HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset while held
XMSIP SEENB SEEN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ longer L limits crowbar on the slow ramp
XMSIN SEENB SEEN VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ longer L limits crowbar on the slow ramp
XCA ARM VSS cap_cmim w=8u l=8u $ as XCS
XMAS ARM_SOURCE IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ as XMSS
XMAW ARM_SEEN HIGH ARM_SOURCE VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ sets while OUT is low
XMAX ARM SEENB ARM_SEEN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ and once seen
XMAU ARM_UP IB VDD VDD sg13_lv_pmos w=0.2u l=4u ng=1 $ as XMSU
XMAV ARM ARMB ARM_UP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper switch
XMAD ARM ARMB ARM_DOWN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper switch
XMAE ARM_DOWN NBIAS VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 $ as XMSE
XMAR ARM HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ reset while held
XMAIP ARMB ARM VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 $ as XMSIP
XMAIN ARMB ARM VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ as XMSIN
* output nor, second input: CLK follows OUT once armed
XMI4P CLK ARMB CLK_STACK VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ two in series: each twice the old 0.6 um, drives 20 fF
XMI4N CLK ARMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ switches only while OUT is low
.ends
