.subckt fuse VPP PROG0 PROG1 PROG2 PROG3 PROG4 PROG5 PROG6 FSEL MREAD0 MREAD1 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK VDD VSS blown0=0 blown1=0 blown2=0 blown3=0 blown4=0 blown5=0 blown6=0 link=1
* blown0..6 and link pass each bit's stand-in link state down (benches only, see fusebit)

* enable: each rising EN starts a read, EN low resets it
XEI1P ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ input inverter
XEI1N ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ input inverter
XEI2P GO0 ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ starts bit 0
XEI2N GO0 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ starts bit 0

* seven bits read one after another, each starting when the one before has decided
X0 VPP PROG0 VDDDOWN GO0 NEXT0 IS REFS Q0 QB0 VDD VSS fusebit blown={blown0} link={link}
X1 VPP PROG1 VDDDOWN NEXT0 NEXT1 IS REFS Q1 QB1 VDD VSS fusebit blown={blown1} link={link}
X2 VPP PROG2 VDDDOWN NEXT1 NEXT2 IS REFS Q2 QB2 VDD VSS fusebit blown={blown2} link={link}
X3 VPP PROG3 VDDDOWN NEXT2 NEXT3 IS REFS Q3 QB3 VDD VSS fusebit blown={blown3} link={link}
X4 VPP PROG4 VDDDOWN NEXT3 NEXT4 IS REFS Q4 QB4 VDD VSS fusebit blown={blown4} link={link}
X5 VPP PROG5 VDDDOWN NEXT4 NEXT5 IS REFS Q5 QB5 VDD VSS fusebit blown={blown5} link={link}
X6 VPP PROG6 VDDDOWN NEXT5 NEXT6 IS REFS Q6 QB6 VDD VSS fusebit blown={blown6} link={link}

* read window: from EN until the last bit has decided
XWI1P DONEB NEXT6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XWI1N DONEB NEXT6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter
XWN1 READB GO0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XWN2 READB DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XWN3 READB GO0 WN VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XWN4 WN DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand

* read current: vdd over 76 kohm of rppd into the bit that reads, a quarter of it into four times the
* reference, so both track vdd and the sheet resistance (16 uA at tt)
XFSW IST READB VDD VDD sg13_lv_pmos w=2u l=0.13u  $ read switch
XFR1 IST FR1 VSS rppd w=0.5u l=98.2u b=0  $ one 50.6 kohm unit
XFR2 FR1 IS VSS rppd w=0.5u l=49.1u b=0  $ half a unit: 75.9 kohm in all
XRSW1 RST1 READB VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ a quarter of XFSW
XRR1 RST1 RR1 VSS rppd w=0.5u l=98.2u b=0  $ six units: 304 kohm, four times XFR1 and XFR2
XRR2 RR1 RR2 VSS rppd w=0.5u l=98.2u b=0
XRR3 RR2 RR3 VSS rppd w=0.5u l=98.2u b=0
XRR4 RR3 RR4 VSS rppd w=0.5u l=98.2u b=0
XRR5 RR4 RR5 VSS rppd w=0.5u l=98.2u b=0
XRR6 RR5 RR6 VSS rppd w=0.5u l=98.2u b=0
XRSW2 RR6 VDD REFS VSS sg13_lv_nmos w=0.5u l=0.13u  $ a quarter of a bit's steering switch, always on
XRZ REFS READB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ holds the reference node at vss outside the read window

* references, four times 550, 1000 and 300 ohm, each behind a quarter of a bit's isolation device
XGN REFS GATEN REFN VSS sg13_hv_nmos w=5u l=0.45u  $ one finger of the bit's four
XGH REFS GATEH REFH VSS sg13_hv_nmos w=5u l=0.45u  $ one finger of the bit's four
XGL REFS GATEL REFL VSS sg13_hv_nmos w=5u l=0.45u  $ one finger of the bit's four
XREFN REFN VPP VSS rppd w=1u l=8.34u b=0  $ 2200 ohm: 550 ohm at the bit's current
XREFH REFH VPP VSS rppd w=1u l=15.4u b=0  $ 4000 ohm: 1000 ohm, a blown link must still read blown
XREFL REFL VPP VSS rppd w=1u l=4.4u b=0  $ 1200 ohm: 300 ohm, an intact link must still read intact

* mread: 00 and 11 normal, 01 high margin, 10 low margin
XM0BP M0B MREAD0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XM0BN M0B MREAD0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter
XM1BP M1B MREAD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XM1BN M1B MREAD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter
XSNP0 SNM0 MREAD0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSNP1 BOTH0 MREAD1 SNM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSNN0 BOTH0 MREAD0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSNN1 BOTH0 MREAD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSAP0 SAM0 M0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSAP1 BOTH1 M1B SAM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSAN0 BOTH1 M0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSAN1 BOTH1 M1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSDP0 SDM0 BOTH0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSDP1 DIFFER BOTH1 SDM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSDN0 DIFFER BOTH0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSDN1 DIFFER BOTH1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGNP0 SGNM0 READB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGNP1 GATEN DIFFER SGNM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGNN0 GATEN READB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGNN1 GATEN DIFFER VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGHP0 SGHM0 READB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGHP1 SGHM1 M0B SGHM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGHP2 GATEH MREAD1 SGHM1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGHN0 GATEH READB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGHN1 GATEH M0B VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGHN2 GATEH MREAD1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGLP0 SGLM0 READB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGLP1 SGLM1 MREAD0 SGLM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGLP2 GATEL M1B SGLM1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XSGLN0 GATEL READB VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGLN1 GATEL MREAD0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XSGLN2 GATEL M1B VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor

* vdd up: vdddown follows vpp while vdd is down and holds every program gate at vss
XVD1 VDDDOWN VDD VPP VPP sg13_hv_pmos w=0.5u l=4u  $ long: under 1 uA from vpp while programming
XVD2 VDDDOWN VDD VSS VSS sg13_hv_nmos w=2u l=0.45u  $ overpowers XVD1 from vdd 0.6 V

* vpp clamp: while EN is high and no strobe is asserted the read current returns to vss whatever the pin does
XPAP0 PAM0 PROG0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPAP1 PAM1 PROG1 PAM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPAP2 PAM2 PROG2 PAM1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPAP3 NOPROGA PROG3 PAM2 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPAN0 NOPROGA PROG0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPAN1 NOPROGA PROG1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPAN2 NOPROGA PROG2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPAN3 NOPROGA PROG3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPBP0 PBM0 PROG4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPBP1 PBM1 PROG5 PBM0 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPBP2 NOPROGB PROG6 PBM1 VDD sg13_lv_pmos w=0.6u l=0.13u  $ nor
XPBN0 NOPROGB PROG4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPBN1 NOPROGB PROG5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XPBN2 NOPROGB PROG6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ nor
XCNP0 CLAMPB GO0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XCNP1 CLAMPB NOPROGA VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XCNP2 CLAMPB NOPROGB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XCNN0 CLAMPB GO0 CNM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XCNN1 CNM0 NOPROGA CNM1 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XCNN2 CNM1 NOPROGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XCIP CLAMP CLAMPB VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ inverter
XCIN CLAMP CLAMPB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ inverter
XMCL VPP CLAMP VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8  $ about 160 ohm at tt: 3 mV at the read current

* outputs: six bits hold the code xor 100100b, so bits 2 and 5 take the latch's other side
XO0P FCODE0 QB0 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO0N FCODE0 QB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO1P FCODE1 QB1 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO1N FCODE1 QB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO2P FCODE2 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO2N FCODE2 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO3P FCODE3 QB3 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO3N FCODE3 QB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO4P FCODE4 QB4 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO4N FCODE4 QB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO5P FCODE5 Q5 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO5N FCODE5 Q5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer
XO6P FLOCK QB6 VDD VDD sg13_lv_pmos w=1u l=0.13u  $ output buffer
XO6N FLOCK QB6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ output buffer

* trim selection: fsel picks the pins or the fuses; the consensus term fcode.trim keeps the
* output still when fsel moves between two equal values
XFSP FSELB FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ inverter
XFSN FSELB FSEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ inverter
XM0AP0 MA0 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0AP1 MA0 FCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0AN0 MA0 FSEL M0AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0AN1 M0AM0 FCODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0BP0 MB0 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0BP1 MB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0BN0 MB0 FSELB M0BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0BN1 M0BM0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0CP0 MC0 FCODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0CP1 MC0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM0CN0 MC0 FCODE0 M0CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0CN1 M0CM0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM0OP0 BANK0 MA0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM0OP1 BANK0 MB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM0OP2 BANK0 MC0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM0ON0 BANK0 MA0 M0OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM0ON1 M0OM0 MB0 M0OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM0ON2 M0OM1 MC0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM1AP0 MA1 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1AP1 MA1 FCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1AN0 MA1 FSEL M1AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1AN1 M1AM0 FCODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1BP0 MB1 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1BP1 MB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1BN0 MB1 FSELB M1BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1BN1 M1BM0 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1CP0 MC1 FCODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1CP1 MC1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM1CN0 MC1 FCODE1 M1CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1CN1 M1CM0 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM1OP0 BANK1 MA1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM1OP1 BANK1 MB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM1OP2 BANK1 MC1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM1ON0 BANK1 MA1 M1OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM1ON1 M1OM0 MB1 M1OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM1ON2 M1OM1 MC1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM2AP0 MA2 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2AP1 MA2 FCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2AN0 MA2 FSEL M2AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2AN1 M2AM0 FCODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2BP0 MB2 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2BP1 MB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2BN0 MB2 FSELB M2BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2BN1 M2BM0 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2CP0 MC2 FCODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2CP1 MC2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM2CN0 MC2 FCODE2 M2CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2CN1 M2CM0 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM2OP0 BANK2 MA2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM2OP1 BANK2 MB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM2OP2 BANK2 MC2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM2ON0 BANK2 MA2 M2OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM2ON1 M2OM0 MB2 M2OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM2ON2 M2OM1 MC2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM3AP0 MA3 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3AP1 MA3 FCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3AN0 MA3 FSEL M3AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3AN1 M3AM0 FCODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3BP0 MB3 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3BP1 MB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3BN0 MB3 FSELB M3BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3BN1 M3BM0 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3CP0 MC3 FCODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3CP1 MC3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM3CN0 MC3 FCODE3 M3CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3CN1 M3CM0 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM3OP0 BANK3 MA3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM3OP1 BANK3 MB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM3OP2 BANK3 MC3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM3ON0 BANK3 MA3 M3OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM3ON1 M3OM0 MB3 M3OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM3ON2 M3OM1 MC3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM4AP0 MA4 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4AP1 MA4 FCODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4AN0 MA4 FSEL M4AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4AN1 M4AM0 FCODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4BP0 MB4 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4BP1 MB4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4BN0 MB4 FSELB M4BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4BN1 M4BM0 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4CP0 MC4 FCODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4CP1 MC4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM4CN0 MC4 FCODE4 M4CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4CN1 M4CM0 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM4OP0 BANK4 MA4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM4OP1 BANK4 MB4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM4OP2 BANK4 MC4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM4ON0 BANK4 MA4 M4OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM4ON1 M4OM0 MB4 M4OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM4ON2 M4OM1 MC4 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM5AP0 MA5 FSEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5AP1 MA5 FCODE5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5AN0 MA5 FSEL M5AM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5AN1 M5AM0 FCODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5BP0 MB5 FSELB VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5BP1 MB5 TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5BN0 MB5 FSELB M5BM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5BN1 M5BM0 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5CP0 MC5 FCODE5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5CP1 MC5 TRIM5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ nand
XM5CN0 MC5 FCODE5 M5CM0 VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5CN1 M5CM0 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ nand
XM5OP0 BANK5 MA5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM5OP1 BANK5 MB5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM5OP2 BANK5 MC5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ nand, drives two banks' buffers
XM5ON0 BANK5 MA5 M5OM0 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM5ON1 M5OM0 MB5 M5OM1 VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
XM5ON2 M5OM1 MC5 VSS VSS sg13_lv_nmos w=0.45u l=0.13u  $ nand, drives two banks' buffers
.ends fuse
