* the fuse store in the always-on domain: supplies, strobes and enable from cmos drivers, the two
* trim banks and cmos inputs as loads
.include spice/fuse.spice
* pattern: bit k set means link k is to be blown (bits 0..5 the stored code, bit 6 FLOCK)
* phase 0 programs: intact links at the kit's value, vpp from the tester, EN low, one 0.2 us strobe a set bit (the logic strobes for 10 us; the link current settles within 30 ns)
* phase 1 reads: set links blown (2 kohm / 1.5), intact ones at 1.5 times the kit's value, vpp open
.param pattern=0 phase=0 code=36 vppopen=1
.param s0='pattern-2*floor(pattern/2)' s1='floor(pattern/2)-2*floor(pattern/4)' s2='floor(pattern/4)-2*floor(pattern/8)'
.param s3='floor(pattern/8)-2*floor(pattern/16)' s4='floor(pattern/16)-2*floor(pattern/32)'
.param s5='floor(pattern/32)-2*floor(pattern/64)' s6='floor(pattern/64)-2*floor(pattern/128)'
.param rblown='2000/1.5'
* strobe k starts at 2 us plus 12 us for every set bit below it
.param tstrobe=0.2u tslot=0.3u tfirst=0.4u
.param t0=tfirst t1='t0+s0*tslot' t2='t1+s1*tslot' t3='t2+s2*tslot' t4='t3+s3*tslot' t5='t4+s4*tslot' t6='t5+s5*tslot'
.param tprog='t6+s6*tslot+1u'
.param c0='code-2*floor(code/2)' c1='floor(code/2)-2*floor(code/4)' c2='floor(code/4)-2*floor(code/8)'
.param c3='floor(code/8)-2*floor(code/16)' c4='floor(code/16)-2*floor(code/32)' c5='floor(code/32)-2*floor(code/64)'

* the store's supply alone, and the loads' own; vdd0=0 ramps both up from 0 at tvdd in tramp
.param vdd0=1 tvdd=0.5u tramp=10u fselon=1
V_vdd VDD 0 pwl(0 {vdd*vdd0} {tvdd} {vdd*vdd0} {tvdd+tramp} {vdd})
V_load VLOAD 0 pwl(0 {vdd*vdd0} {tvdd} {vdd*vdd0} {tvdd+tramp} {vdd})

* vpp: a tester supply behind 1 ohm of probe card and bond while programming, ramped in 0.2 us;
* open while reading (the pad's leakage and 1 pF), or at vss through the tester when vppopen=0
.param vppon='(1-phase)*vpp' rpp='phase*vppopen*100meg+1' tvpp=0.1u
V_pp vpp_s 0 pwl(0 0 {tvpp} 0 {tvpp+0.2u} {vppon})
R_pp vpp_s VPP {rpp}
C_pp VPP 0 1p

* program strobes from the logic: 1 kohm source resistance, 10 ns edges, one strobe a set bit
.param vprog='(1-phase)*vdd'
V_p0 p0_s 0 pwl(0 0 {t0} 0 {t0+10n} {vprog*s0} {t0+tstrobe} {vprog*s0} {t0+tstrobe+10n} 0)
V_p1 p1_s 0 pwl(0 0 {t1} 0 {t1+10n} {vprog*s1} {t1+tstrobe} {vprog*s1} {t1+tstrobe+10n} 0)
V_p2 p2_s 0 pwl(0 0 {t2} 0 {t2+10n} {vprog*s2} {t2+tstrobe} {vprog*s2} {t2+tstrobe+10n} 0)
V_p3 p3_s 0 pwl(0 0 {t3} 0 {t3+10n} {vprog*s3} {t3+tstrobe} {vprog*s3} {t3+tstrobe+10n} 0)
V_p4 p4_s 0 pwl(0 0 {t4} 0 {t4+10n} {vprog*s4} {t4+tstrobe} {vprog*s4} {t4+tstrobe+10n} 0)
V_p5 p5_s 0 pwl(0 0 {t5} 0 {t5+10n} {vprog*s5} {t5+tstrobe} {vprog*s5} {t5+tstrobe+10n} 0)
V_p6 p6_s 0 pwl(0 0 {t6} 0 {t6+10n} {vprog*s6} {t6+tstrobe} {vprog*s6} {t6+tstrobe+10n} 0)
R_p0 p0_s PROG0 1k
R_p1 p1_s PROG1 1k
R_p2 p2_s PROG2 1k
R_p3 p3_s PROG3 1k
R_p4 p4_s PROG4 1k
R_p5 p5_s PROG5 1k
R_p6 p6_s PROG6 1k

* reads: EN from a cmos driver rises at ton1, ton2 and ton3 and falls at toff1 and toff2 (1 kohm, 10 ns
* edges); MREAD is mread1, mread2, mread3 for the three reads, changed 0.3 us after each fall
.param ven='phase*vdd' ton1=0.1u toff1=50u ton2=100 toff2=100 ton3=100 mread1=0 mread2=0 mread3=0
V_en en_s 0 pwl(0 0 {ton1} 0 {ton1+10n} {ven} {toff1} {ven} {toff1+10n} 0 {ton2} 0 {ton2+10n} {ven}
+ {toff2} {ven} {toff2+10n} 0 {ton3} 0 {ton3+10n} {ven})
R_en en_s EN 1k
.param ma1='mread1-2*floor(mread1/2)' ma2='mread2-2*floor(mread2/2)' ma3='mread3-2*floor(mread3/2)'
.param mb1='floor(mread1/2)' mb2='floor(mread2/2)' mb3='floor(mread3/2)'
V_m0 m0_s 0 pwl(0 {vdd*ma1} {toff1+0.3u} {vdd*ma1} {toff1+0.31u} {vdd*ma2} {toff2+0.3u} {vdd*ma2}
+ {toff2+0.31u} {vdd*ma3})
V_m1 m1_s 0 pwl(0 {vdd*mb1} {toff1+0.3u} {vdd*mb1} {toff1+0.31u} {vdd*mb2} {toff2+0.3u} {vdd*mb2}
+ {toff2+0.31u} {vdd*mb3})
R_m0 m0_s MREAD0 1k
R_m1 m1_s MREAD1 1k
V_fsel fsel_s 0 {vdd*fselon}
R_fsel fsel_s FSEL 1k
V_t0 t0_s 0 {vdd*c0}
V_t1 t1_s 0 {vdd*c1}
V_t2 t2_s 0 {vdd*c2}
V_t3 t3_s 0 {vdd*c3}
V_t4 t4_s 0 {vdd*c4}
V_t5 t5_s 0 {vdd*c5}
R_t0 t0_s TRIM0 1k
R_t1 t1_s TRIM1 1k
R_t2 t2_s TRIM2 1k
R_t3 t3_s TRIM3 1k
R_t4 t4_s TRIM4 1k
R_t5 t5_s TRIM5 1k

XDUT VPP PROG0 PROG1 PROG2 PROG3 PROG4 PROG5 PROG6 FSEL MREAD0 MREAD1 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK VDD 0 fuse
+ blown0={phase*s0*rblown} blown1={phase*s1*rblown} blown2={phase*s2*rblown} blown3={phase*s3*rblown}
+ blown4={phase*s4*rblown} blown5={phase*s5*rblown} blown6={phase*s6*rblown} link={1+0.5*phase}

* next stages: the two trim banks' inputs, and a cmos input with its wire on each fuse output
XBANK1 0 0 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 VLOAD 0 rbank
XBANK2 0 0 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 VLOAD 0 rbank
.subckt cmos_input A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C_wire A VSS 10f
.ends
XL0 FCODE0 VLOAD 0 cmos_input
XL1 FCODE1 VLOAD 0 cmos_input
XL2 FCODE2 VLOAD 0 cmos_input
XL3 FCODE3 VLOAD 0 cmos_input
XL4 FCODE4 VLOAD 0 cmos_input
XL5 FCODE5 VLOAD 0 cmos_input
XL6 FLOCK VLOAD 0 cmos_input
