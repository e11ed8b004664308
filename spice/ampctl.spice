.subckt ampctl V2 X3 T3 VG HOLD IB VDD VSS
* references from the 100 nA bias sink
XMPB IB IB VDD VDD sg13_lv_pmos w=1u l=6u  $ diode at the 100 nA sink
XMPN NB IB VDD VDD sg13_lv_pmos w=1u l=6u  $ copy into the nmos reference
XMNB NB NB VSS VSS sg13_lv_nmos w=1u l=6u  $ nmos reference, 100 nA

* full-wave detector: V2 and X3 (about 2 vg - V2) each against vg, so a dc shift of V2 cancels
* each pair is unbalanced 16:1 and turns at about nUT ln16 above vg; small gates, since vg carries them
XMT1 S1 NB VSS VSS sg13_lv_nmos w=2.4u l=30u  $ about 80 nA
XMT2 S2 NB VSS VSS sg13_lv_nmos w=2.4u l=30u  $ as XMT1
* tails about 80 nA: with cg they set the integrator's gain
XMA1 VDD V2 S1 VSS sg13_lv_nmos w=0.5u l=2u  $ one sixteenth of XMB1
XMB1 D VG S1 VSS sg13_lv_nmos w=8u l=2u ng=2  $ 16 times XMA1, small gate on vg
XMA2 VDD X3 S2 VSS sg13_lv_nmos w=0.5u l=2u  $ as XMA1
XMB2 D VG S2 VSS sg13_lv_nmos w=8u l=2u ng=2  $ as XMB1
XMPD D D VDD VDD sg13_lv_pmos w=4u l=6u  $ diode of the summed vg sides
XMPU G D VDD VDD sg13_lv_pmos w=4u l=6u  $ pull-up copy
XMND1 G NB VSS VSS sg13_lv_nmos w=2.12u l=30u  $ 0.88 of a tail
XMND2 G NB VSS VSS sg13_lv_nmos w=2.12u l=30u  $ as XMND1
* pull-down 0.88 of the tails: the loop settles where the signal sides take 12% on average, about 100 mV

* integrator with a zero, so that the envelope loop is not a double integrator
XRG G GC VSS rhigh w=0.5u l=36u b=119  $ 12 Mohm zero resistor
* 12 Mohm: zero near 1.3 kHz, well below the envelope loop's crossing
XCG GC VDD VDD VDD sg13_lv_pmos w=30u l=30u  $ about 10 pF integrator
* pmos gate capacitor, about 10 pF, inverted over the whole range of G
XCR G VDD VDD VDD sg13_lv_pmos w=4u l=8u  $ 0.5 pF ripple capacitor
* 0.5 pF: takes the detector's pulses off G

* while the start block holds the core, G is set near where mp conducts about 2 uS: a replica of mp at 50 nA
XMR R R VG VG sg13_lv_pmos w=12u l=2u  $ half of mp
* half mp's width at 25 nA; its current is drawn from vg, so it is kept small
XMRN R NB VSS VSS sg13_lv_nmos w=1u l=24u  $ 25 nA
XMPC G HOLD R VSS sg13_lv_nmos w=1u l=0.5u  $ preset switch
XMPC2 GC HOLD R VSS sg13_lv_nmos w=1u l=0.5u  $ preset switch
XMCL G G VG VSS sg13_lv_nmos w=1u l=1u
* clamp: G never far above vg

* amplitude device across r3b, n-well at vg
XMP T3 G MS VG sg13_lv_pmos w=24u l=2u  $ wide: at ss and 85 C it holds with G 0.2 V below vg, and G's ripple is smaller
XRS MS VG VSS rppd w=0.5u l=9.69u b=4  $ 25 kohm: bounds mp's reach, and leaves it enough to hold at code 61 at ss, 85 C and 1.08 V
.ends ampctl
