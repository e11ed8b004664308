.subckt start V1 V2 VG EN HOLD IB VDD VSS
* bias: 100 nA sink at IB, 20 nA copy charges the delay capacitor
XMPB IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=5 $ diode of five 0.2 um units
XMPE IB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ pulls IB to VDD when disabled
XMPC RAMP IB VDD VDD sg13_lv_pmos w=0.2u l=4u ng=1 $ one unit: 20 nA
XCD RAMP VSS cap_cmim w=24.5u l=24.5u $ 0.9 pF: 18 us to the trip point at 20 nA
XMNR RAMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ resets the delay within 1 us of EN low
* trip detector: a plain long-L inverter; the ramp goes on to VDD after the trip
XMD1P HOLD_EARLY RAMP VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 $ long L limits crowbar on the slow ramp
XMD1N HOLD_EARLY RAMP VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 $ long L limits crowbar on the slow ramp
XMD2P REL HOLD_EARLY VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ buffer
XMD2N REL HOLD_EARLY VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ buffer
XMD3P HOLD REL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ buffer
XMD3N HOLD REL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ buffer
* kick only after the hold switches have opened
XMK1P DELAY1 REL VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ long L: delay stage
XMK1N DELAY1 REL VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ long L: delay stage
XMK2P DELAY2 DELAY1 VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 $ long L: delay stage
XMK2N DELAY2 DELAY1 VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ long L: delay stage
XMK3P KICKB REL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ nand: kick ends with REL at once
XMK4P KICKB DELAY2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ nand
XMK3N KICKB REL STACK_KICK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nand
XMK4N STACK_KICK DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ nand
XMK5P KICK KICKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ buffer
XMK5N KICK KICKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ buffer
* hold switches: channel near VG, full-rail gate drive
XMH1N V1 HOLD VG VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ 9 kohm at ss_cold with the pmos: V2 and V1 stay near VG while it comes up; the gate area of the 0.5/1 switch, so the same charge
XMH1P V1 REL VG VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ equal area: charge injection cancels in part
XMH2N V2 HOLD VG VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ as for V1
XMH2P V2 REL VG VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ as for V1
* kick capacitor, held at VSS until the release
XCK KICK_PLATE VSS cap_cmim w=9.90u l=9.90u $ 0.15 pF: a tenth of c1, as in the first release
XMG1 KICK_PLATE HOLD STACK_GROUND VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked short devices: low leakage from V1 later
XMG2 STACK_GROUND HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked short devices: low leakage from V1 later
XMKN V1 KICK KICK_PLATE VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ kick switch
XMKP V1 KICKB KICK_PLATE VDD sg13_lv_pmos w=0.5u l=1u ng=1 $ kick switch
XMNK STACK_KICK ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: the nand's stack node to vss; short: least leakage
* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ enable inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ enable inverter
.ends
