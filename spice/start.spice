.subckt start V1 V2 VG EN HOLD IB VDD VSS
* bias: 100 nA sink at IB, 20 nA copy charges the delay capacitor
XMPB IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=5 $ diode of five 0.2 um units
XMPE IB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 $ pulls IB to VDD when disabled
XMPC RAMP IB VDD VDD sg13_lv_pmos w=0.2u l=4u ng=1 $ one unit: 20 nA
XCD RAMP VSS cap_cmim w=30u l=30u $ 1.35 pF: 27 us to the trip point at 20 nA, so the release comes after VG is down from its power-up overshoot (at 23 us at tt), which slews at the sink's current as this ramps at IB's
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
XMH1N V1 HOLD VG VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ short and wide: V1 and V2 lag VG's power-up edge (1.1 V/us) by at most 26 mV at ss_cold and then stay within 2.4 mV; a 0.5/1 switch's gate area, so the same charge
XMH1P V1 REL VG VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ equal area: charge injection cancels in part
XMH2N V2 HOLD VG VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ as for V1
XMH2P V2 REL VG VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ as for V1
* kick capacitor, held at VSS until the release
XCK KICK_PLATE VSS cap_cmim w=14u l=14u $ 0.3 pF: 38 to 46 mV of step over the corners
XMG1 KICK_PLATE HOLD STACK_GROUND VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked short devices: low leakage from V1 later
XMG2 STACK_GROUND HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ stacked short devices: low leakage from V1 later
XMKN V1 KICK KICK_PLATE VSS sg13_lv_nmos w=0.5u l=1u ng=1 $ kick switch
XMKP V1 KICKB KICK_PLATE VDD sg13_lv_pmos w=0.5u l=1u ng=1 $ kick switch
XMNK STACK_KICK ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ off: the nand's stack node to vss; short: least leakage
* enable inverter
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ enable inverter
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ enable inverter
.ends
