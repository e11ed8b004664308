.subckt fuse VPP PROG0 PROG1 PROG2 PROG3 PROG4 PROG5 PROG6 FSEL MREAD0 MREAD1 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK VDD VSS blown0=0 blown1=0 blown2=0 blown3=0 blown4=0 blown5=0 blown6=0 link=1
* blown0..6 and link pass each bit's stand-in link state down (benches only, see fusebit)

* enable and read timing: while EN is low the latches are precharged and the clamp is off. When
* EN rises a weak pmos charges the VPP clamp's gate (and its replica's); once that gate is near VDD,
* the lag XDR-XDC crosses the threshold of XRB and three inverters raise RD with a sharp edge
XEIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.45u  $ input inverter
XEIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u  $ input inverter
XCLP CLAMP ENB VDD VDD sg13_hv_pmos w=1.2u l=1u  $ weak: spreads the clamp gate's charge over a few hundred ns
XCLN CLAMP ENB VSS VSS sg13_hv_nmos w=2u l=0.45u  $ opens the clamp at once when EN falls
XMCL VPP CLAMP VSS VSS sg13_hv_nmos w=800u l=0.45u ng=80  $ VPP clamp
XDR CLAMP DLY VSS rhigh w=0.5u l=300u b=0  $ lag: RD waits until the clamp's gate is near VDD
XDC DLY VSS cap_cmim w=11.5u l=11.5u  $ with XDR
XDZ DLY ENB VSS VSS sg13_hv_nmos w=1u l=0.45u  $ empties the lag when EN falls, so RD falls at once and the precharge meets no open path
XRBP RDB DLY VDD VDD sg13_hv_pmos w=4u l=0.45u  $ weak pull-down: a high threshold, so RD waits for the lag; drives XR1
XRBN RDB DLY VSS VSS sg13_hv_nmos w=0.3u l=5u  $ as XRBP
XR1P RD1 RDB VDD VDD sg13_hv_pmos w=1u l=0.45u  $ gain stage
XR1N RD1 RDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ gain stage
XR2P RDB2 RD1 VDD VDD sg13_hv_pmos w=3u l=0.45u  $ gain stage
XR2N RDB2 RD1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u  $ gain stage
XRDP RD RDB2 VDD VDD sg13_hv_pmos w=20u l=0.45u  $ drives the fourteen isolation gates: a sharp edge
XRDN RD RDB2 VSS VSS sg13_hv_nmos w=4u l=0.45u  $ closes them when EN falls

* seven bits, read together; the reference sides share SRC
X0 VPP PROG0 RD EN OF0 OR0 SRC VDD VSS fusebit blown={blown0} link={link}
X1 VPP PROG1 RD EN OF1 OR1 SRC VDD VSS fusebit blown={blown1} link={link}
X2 VPP PROG2 RD EN OF2 OR2 SRC VDD VSS fusebit blown={blown2} link={link}
X3 VPP PROG3 RD EN OF3 OR3 SRC VDD VSS fusebit blown={blown3} link={link}
X4 VPP PROG4 RD EN OF4 OR4 SRC VDD VSS fusebit blown={blown4} link={link}
X5 VPP PROG5 RD EN OF5 OR5 SRC VDD VSS fusebit blown={blown5} link={link}
X6 VPP PROG6 RD EN OF6 OR6 SRC VDD VSS fusebit blown={blown6} link={link}

* shared reference: the seven reference sides meet at SRC, then the clamp's replica, then seven
* times the conductance of 1000 ohm (high margin), with a 1222 ohm branch in parallel for the normal
* read (550 ohm) and a 660 ohm branch more for the low margin (300 ohm), each scaled by seven
XRC SRC CLAMP RN VSS sg13_hv_nmos w=800u l=0.45u ng=80  $ the clamp's replica: the seven reference currents meet the clamp's resistance as the seven link currents do
XRH RN VSS VSS rppd w=5u l=2.5u b=0  $ 1000/7 ohm
XRN RN RNS VSS rppd w=5u l=2.87u b=0  $ 1222/7 ohm less the switch
XSN RNS M0B VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40  $ normal and low reads
XRL RN RLS VSS rppd w=5u l=1.32u b=0  $ 660/7 ohm less the switch
XSL RLS MREAD1 VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40  $ low read
XM0P M0B MREAD0 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ inverter
XM0N M0B MREAD0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ inverter

* outputs: six bits hold the code xor 100100b, so bits 2 and 5 are buffered from the fuse side
* (a blown link leaves OUTF high); the other side of each latch carries a capacitor equal to the
* buffer's input, so that both race with the same load
XB0P FCODE0 OR0 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB0N FCODE0 OR0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB0C OF0 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB1P FCODE1 OR1 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB1N FCODE1 OR1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB1C OF1 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB2P FCODE2 OF2 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB2N FCODE2 OF2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB2C OR2 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB3P FCODE3 OR3 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB3N FCODE3 OR3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB3C OF3 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB4P FCODE4 OR4 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB4N FCODE4 OR4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB4C OF4 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB5P FCODE5 OF5 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB5N FCODE5 OF5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB5C OR5 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input
XB6P FLOCK OR6 VDD VDD sg13_hv_pmos w=1u l=0.45u  $ output buffer
XB6N FLOCK OR6 VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ output buffer
XB6C OF6 VSS cap_cmim w=1.1u l=1.1u  $ the buffer's input

* trim selection: FSEL picks the fuses (1) or the pins (0) with transmission gates; when FSEL
* moves between equal values the bank input keeps its charge
XFSP FSELB FSEL VDD VDD sg13_hv_pmos w=1u l=0.45u  $ inverter
XFSN FSELB FSEL VSS VSS sg13_hv_nmos w=0.5u l=0.45u  $ inverter
XT0FN BANK0 FSEL FCODE0 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT0FP BANK0 FSELB FCODE0 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT0TN BANK0 FSELB TRIM0 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT0TP BANK0 FSEL TRIM0 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
XT1FN BANK1 FSEL FCODE1 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT1FP BANK1 FSELB FCODE1 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT1TN BANK1 FSELB TRIM1 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT1TP BANK1 FSEL TRIM1 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
XT2FN BANK2 FSEL FCODE2 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT2FP BANK2 FSELB FCODE2 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT2TN BANK2 FSELB TRIM2 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT2TP BANK2 FSEL TRIM2 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
XT3FN BANK3 FSEL FCODE3 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT3FP BANK3 FSELB FCODE3 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT3TN BANK3 FSELB TRIM3 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT3TP BANK3 FSEL TRIM3 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
XT4FN BANK4 FSEL FCODE4 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT4FP BANK4 FSELB FCODE4 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT4TN BANK4 FSELB TRIM4 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT4TP BANK4 FSEL TRIM4 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
XT5FN BANK5 FSEL FCODE5 VSS sg13_hv_nmos w=1u l=0.45u  $ fuse gate
XT5FP BANK5 FSELB FCODE5 VDD sg13_hv_pmos w=2u l=0.45u  $ fuse gate
XT5TN BANK5 FSELB TRIM5 VSS sg13_hv_nmos w=1u l=0.45u  $ pin gate
XT5TP BANK5 FSEL TRIM5 VDD sg13_hv_pmos w=2u l=0.45u  $ pin gate
.ends fuse
