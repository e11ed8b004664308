.subckt fusebit VPP PROG RD EN OUTF OUTR SRC VDD VSS blown=0 link=1
* one fuse bit: the link, its program device and level shifter, its isolation device and its
* sense latch, which holds the decision while EN is high. Every device is sg13_hv: its gates see
* VPP, and what stays powered after the read leaks picoamps.
* the kit has no fuse model: blown > 0 stands a blown link in as a plain resistor of that many ohm,
* the rsil then cut off by 1 Gohm, and link scales an intact link's resistance (benches only; the
* drawn bit is the rsil alone, and the 10 mohm in series with it is 0.01% of the link)
XLINK VPP LINK VSS rsil w=0.5u l=5.6u m={1/link}  $ 11 squares and two heads: 93 ohm at tt, 95 at wcs and 0 C, 98 at bcs and 85 C
RCUT LINK D {blown > 0 ? 1e9 : 10m}
RBLOWN VPP D {blown > 0 ? blown : 1e12}

* program device, its gate at VPP through a resistive level shifter: no latch that could settle on
* while VDD is down, since PROG cannot rise above VDD
XMP D PG VSS VSS sg13_hv_nmos w=64u l=0.45u ng=8  $ gate at VPP: 15.4 mA through the link at ss_cold and VPP 2.375 V (fuse bench)
XLN PGB PROG VSS VSS sg13_hv_nmos w=1u l=0.45u  $ 26 uA at ss_cold against the 12 uA of XRU
XRU VPP PGB VSS rhigh w=0.5u l=70u b=0  $ PGB held at VPP unless PROG is high
XLP PG PGB VPP VPP sg13_hv_pmos w=2u l=0.45u  $ PG to VPP
XRD PG VSS VSS rhigh w=0.5u l=70u b=0  $ PG at VSS unless XLP is on

* sense latch: both outputs precharged to VDD while EN is low. Each side pulls its output down
* through an isolation device (XMI, XMR: opened by RD) and a cross-coupled nmos whose source sees
* the link (D) or the shared reference (SRC); the isolation devices sit above the nmos, so the
* nodes between (X, Y) rest at their source's level and no precharged charge is dumped when RD
* rises. The side with less resistance falls first (OUTF for an intact link, OUTR for a blown one);
* the pair holds the result while EN stays high. The drain D sits at VPP through an intact link
* while another bit programs: XMI and XN1 are sg13_hv, and both are off then (RD low, X at VPP)
XMI OUTF RD X VSS sg13_hv_nmos w=10u l=0.45u  $ isolation, fuse side
XMR OUTR RD Y VSS sg13_hv_nmos w=10u l=0.45u  $ isolation, reference side: as XMI
XN1 X OUTR D VSS sg13_hv_nmos w=8u l=1u  $ 8 um2: 2.5 mV of threshold sigma
XN2 Y OUTF SRC VSS sg13_hv_nmos w=8u l=1u  $ as XN1
XP1 OUTF OUTR VDD VDD sg13_hv_pmos w=1u l=4u  $ long: restores the losing side slowly, spreading its charge
XP2 OUTR OUTF VDD VDD sg13_hv_pmos w=1u l=4u  $ as XP1
XQ1 OUTF EN VDD VDD sg13_hv_pmos w=1u l=0.45u  $ precharge while EN is low
XQ2 OUTR EN VDD VDD sg13_hv_pmos w=1u l=0.45u  $ precharge while EN is low
XCF OUTF VSS cap_cmim w=12u l=12u  $ 216 fF: the race outlasts RD's edge (at 96 fF ss_cold seed 10 read an intact link blown)
XCR OUTR VSS cap_cmim w=12u l=12u  $ 216 fF: the race outlasts RD's edge (at 96 fF ss_cold seed 10 read an intact link blown)
.ends fusebit
