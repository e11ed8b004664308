.subckt comp INP INN VG CLK EN HOLD IB VDD VSS
* inputs coupled through cmim (behind a series rhigh) and biased at VG through rhigh: the dc of V2,
* which the conveyors' offset currents move by tens of mV, no longer sets the crossing; the pair sees
* only the swing. The macro ties INN to VG, so each gate sees the same network
XRSP INP SP VSS rhigh w=0.5u l=73.52u b=3  $ 800 kohm: keeps the 1 pF off the core's node above 200 kHz (on X3 it took CC3's X loop, crossing near 1 MHz, to 47.5 deg at ff_hot with a quarter of it); twice the first release's with the core's R
XRSN INN SN VSS rhigh w=0.5u l=73.52u b=3  $ as XRSP
XCCP SP GP cap_cmim w=25.81u l=25.81u  $ 1 pF: half the first release's with the core's C; 90% of the swing reaches the pair's 0.1 pF gate
XCCN SN GN cap_cmim w=25.81u l=25.81u  $ as XCCP
XRBP GP VG VSS rhigh w=0.5u l=36.76u b=199  $ 20 Mohm: 8 kHz corner with 1 pF; 10 Mohm loaded V2 by 13% of r3's conductance and left too little excess gain at code 2
XRBN GN VG VSS rhigh w=0.5u l=36.76u b=199  $ as XRBP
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
* buffer
XMI1P BUFFER OUT VDD VDD sg13_lv_pmos w=0.45u l=0.5u ng=1 $ longer L limits crowbar on the slow OUT edge
XMI1N BUFFER OUT VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 $ threshold near mid-rail
XMI2P CLK BUFFER VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives 20 fF
XMI2N CLK BUFFER VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives 20 fF
* disabled: both latch loads to vdd and the mirror to vss, so the latch starts open
XMPL LOAD_P EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ off: load to vdd; narrow, long: least leakage
XMPR LOAD_N EN VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ as XMPL, so both sides see the same
XMNM MIRROR ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: mirror to vss; short: least leakage
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ enable inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ enable inverter
* held: gates at VG, so the coupling capacitors carry no charge from the hold into the release
XMGP GP HOLD VG VSS sg13_lv_nmos w=1u l=2u ng=1 $ long L: low threshold near VG at 1.08 V; 1.1 pF in well under 1 us
XMGN GN HOLD VG VSS sg13_lv_nmos w=1u l=2u ng=1 $ as XMGP: equal leakage and charge on both gates
* held: OUT low, and the INP-side load to vdd, so the latch leaves the hold on the OUT-low side
XMNH OUT HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ holds OUT low while held
XMPH LOAD_P HOLDB VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ as XMPL: some uA against the 200 nA tail
XMHP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ hold inverter
XMHN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ hold inverter
.ends
