.subckt fusebit VPP PROG VDDDOWN GO NEXT IS REFS Q QB VDD VSS blown=0 link=1
* the kit has no fuse model: blown > 0 stands a blown link in as a plain resistor of that many ohm,
* the rsil then cut off by 1 Gohm, and link scales an intact link's resistance (benches only; the
* drawn bit is the rsil alone, and the 10 mohm in series with it is 0.01% of the link)
XLINK VPP LINK VSS rsil w=0.5u l=5.6u m={1/link}  $ 11 squares and two heads: 93 ohm at tt, 95 at wcs and 0 C, 98 at bcs and 85 C
RCUT LINK D {blown > 0 ? 1e9 : 10m}
RBLOWN VPP D {blown > 0 ? blown : 1e12}

* program device and its level shifter
XMP D PG VSS VSS sg13_hv_nmos w=96u l=0.45u ng=16  $ about 26 ohm at 19.5 mA with its gate at vpp 2.375 V, ss_cold (the fuse bench: 121 ohm in all with the 95 ohm link)
XIP1 PROGB PROG VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ input inverter
XIN1 PROGB PROG VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ input inverter
XIP2 PROGD PROGB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ input inverter
XIN2 PROGD PROGB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ input inverter
XLN1 PGB PROGD VSS VSS sg13_hv_nmos w=4u l=0.45u  $ gate at vdd 1.08 V overpowers the 3 um cross pmos at sf_cold
XLN2 PG PROGB VSS VSS sg13_hv_nmos w=4u l=0.45u  $ as XLN1
XLP1 PGB PG VPP VPP sg13_hv_pmos w=0.5u l=3u  $ long: weak against the pull-downs
XLP2 PG PGB ENABLED VPP sg13_hv_pmos w=0.5u l=3u  $ as XLP1, 300 fF of program gate in about 20 ns
* held off while vdd is down: vdddown follows vpp then, so PG has no pull-up and is held at vss
XLPE ENABLED VDDDOWN VPP VPP sg13_hv_pmos w=0.5u l=1u  $ open while vdddown is low
XLH PG VDDDOWN VSS VSS sg13_hv_nmos w=1u l=0.45u  $ holds the program gate at vss while vdd is down

* isolation: the drain sits at vpp through an intact link while another bit programs
XMI D RD SF VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ four 5 um fingers, the reference path's one finger times four: about 230 ohm at tt

* read current: the shared source steered into this bit while it reads
XMS IS RD SF VSS sg13_lv_nmos w=2u l=0.13u  $ steering switch: an nmos, since the sense node sits near vss
XMZ SF GOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ holds the sense node at vss until this bit reads; after it the node keeps its sample, so the latch's inputs do not move while it completes
XMZ2 SF NEXT VSS VSS sg13_lv_nmos w=0.15u l=4u  $ then holds it near vss against the input's gate leakage, too slowly (about 17 ns) to move it while the latch completes

* sense delay: the strobe fires one rc after this bit's read starts
XGI1P GOB GO VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XGI1N GOB GO VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter
XGI2P GOD GOB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ drives the rc
XGI2N GOD GOB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ drives the rc
XRD GOD RAMP VSS rhigh w=0.5u l=68u b=0  $ 200 kohm
XCD RAMP VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF: 100 ns, the sense nodes settle in about 20
XRZ RAMP GOB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ resets the ramp at once when the read is cut short
XT1P SAEB0 RAMP VDD VDD sg13_lv_pmos w=0.15u l=4u  $ long: little crowbar on the slow ramp
XT1N SAEB0 RAMP VSS VSS sg13_lv_nmos w=0.15u l=4u  $ long: little crowbar on the slow ramp
XT2P SAE SAEB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ buffer
XT2N SAE SAEB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ buffer
XT3P SAEB SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ drives the latch's tail and resets
XT3N SAEB SAE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives the latch's tail and resets

* sense latch: pmos inputs, since both inputs sit within 60 mV of vss; the resets hold A1, A2 and the
* outputs at vss until the strobe, and the tail stays on until EN falls, so the decision holds
XSTL TAIL GOB VDD VDD sg13_lv_pmos w=0.3u l=6u  $ tail, about 2 uA: on from the start of this bit's read, so the inputs' channels are formed before the strobe
XSTS TAIL NEXTB VDD VDD sg13_lv_pmos w=1u l=0.13u  $ strong tail once an output has crossed: completes the decision within 1 ns at sf_cold
XSA1 A1 SF TAIL VDD sg13_lv_pmos w=10u l=2u ng=2  $ 20 um2: 0.5 mV of offset sigma a device
XSA2 A2 REFS TAIL VDD sg13_lv_pmos w=10u l=2u ng=2  $ as XSA1
XSC1 OUTF OUTR A1 VDD sg13_lv_pmos w=4u l=1u  $ cross-coupled pair, 4 um2: at 1 um2 its mismatch alone flipped 6.5 mV of signal (seed 6)
XSC2 OUTR OUTF A2 VDD sg13_lv_pmos w=4u l=1u  $ as XSC1
XSN1 OUTF OUTR VSS VSS sg13_lv_nmos w=4u l=1u  $ as XSC1
XSN2 OUTR OUTF VSS VSS sg13_lv_nmos w=4u l=1u  $ as XSC1
XSR1 OUTF SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ reset
XSR2 OUTR SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ reset
XSR3 A1 SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ reset
XSR4 A2 SAEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ reset
* outf rises: the fuse side is below the reference, the link is intact

* completion: the next bit reads once this latch has decided
XDN1 NEXTB OUTF DN VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XDN2 DN OUTR VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XDN3 NEXTB OUTF VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XDN4 NEXTB OUTR VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XDI1 NEXT NEXTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XDI2 NEXT NEXTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter

* read enable: from go until the decision
XRN1 RDB GO VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XRN2 RDB NEXTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XRN3 RDB GO RN VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XRN4 RN NEXTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XRI1 RD RDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ drives the isolation gate
XRI2 RD RDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ drives the isolation gate

* data latch: set by a blown decision, reset by an intact one, holds through EN low
XQ1 Q QB QN1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XQ2 QN1 OUTF VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XQ3 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XQ4 Q OUTF VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XQ5 QB Q QN2 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XQ6 QN2 OUTR VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XQ7 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XQ8 QB OUTR VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
.ends fusebit
