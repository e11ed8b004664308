start cell: release delay and kick after enable, and after a 1 us EN-low pulse
.include spice/start.spice
.include spice/core.spice
V_vdd VDD 0 {vdd}
* enable through a source resistance: high at 2 us, low from 60 to 61 us
V_en ens 0 PWL(0 0 2u 0 2.01u {vdd} 60u {vdd} 60.01u 0 61u 0 61.01u {vdd})
R_en ens EN 1k
* bias from the bias block and its 1 uA reference, 9.7 Mohm of output resistance
.include spice/bias.spice
V_ref REF 0 10
R_ref REF IREF 9.7meg
XBIAS IREF EN IBX1 IBX2 IBX3 IBX4 IBX5 IB IBX7 VDD 0 bias
* the outputs into the pmos diodes of their blocks
XLOAD1 IBX1 IBX1 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD2 IBX2 IBX2 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD3 IBX3 IBX3 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD4 IBX4 IBX4 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD5 IBX5 IBX5 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD7 IBX7 IBX7 VDD VDD sg13_lv_pmos w=1u l=6u
* signal ground: off while EN is low, ramps to VDD/2 in 2 us
V_vg vgs 0 PWL(0 0 2u 0 4u {vdd/2} 60u {vdd/2} 62u 0)
V_vg2 vgt vgs PWL(0 0 61u 0 63u {vdd/2})
R_vg vgt VG 1k
* the core loads V1 and V2 with its own leads, capacitors and resistors; its conveyors stay off
* (EN low and bias lines high, as the bias block leaves them when disabled), so that the kick and the
* drift are the start block's alone. Trim at the reset code
R_ib1 T_HIGH CORE_IB1 1k
R_ib2 T_HIGH CORE_IB2 1k
R_ib3 T_HIGH CORE_IB3 1k
V_core_en core_en_s 0 0
R_core_en core_en_s CORE_EN 1k
V_high T_HIGH 0 {vdd}
R_t2 T_HIGH TRIM2 1k
R_t5 T_HIGH TRIM5 1k
R_t0 TRIM0 0 1k
R_t1 TRIM1 0 1k
R_t3 TRIM3 0 1k
R_t4 TRIM4 0 1k
XCORE V1 V2 N1 N1 X2 X2 X3 X3 T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CORE_IB1 CORE_IB2 CORE_IB3 CORE_EN VDD 0 core
XDUT V1 V2 VG EN HOLD IB VDD 0 start
* hold drives the amplitude loop's two preset switches
XLH1 0 HOLD 0 0 sg13_lv_nmos w=1u l=0.5u
XLH2 0 HOLD 0 0 sg13_lv_nmos w=1u l=0.5u
* and the comparator's two gate switches, its hold inverter and its output hold
XLH3 0 HOLD 0 0 sg13_lv_nmos w=1u l=2u
XLH4 0 HOLD 0 0 sg13_lv_nmos w=1u l=2u
XLH5 0 HOLD 0 0 sg13_lv_nmos w=0.3u l=0.13u
XLH6 VDD HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.control
save v(v1) v(v2) v(vg) v(en) v(vdd) i(V_vdd) v(hold) v(xdut.kick) v(xdut.ramp)
tran 10n 120u 0 50n
let vm = v(vdd)[0]/2
let idd = -i(V_vdd)
* first enable
meas tran e1 when v(en)=$&vm rise=1
meas tran h1 when v(hold)=$&vm fall=1
meas tran k1 when v(xdut.kick)=$&vm rise=1
let rel = 1e6*(h1 - e1)
let kdel = 1e9*(k1 - h1)
echo "release_us = $&rel"
echo "kick_delay_ns = $&kdel"
let hb = h1 - 0.5e-6
meas tran v1a find v(v1) at=$&hb
meas tran vga find v(vg) at=$&hb
let kb = k1 + 1e-6
meas tran v1b find v(v1) at=$&kb
let kick = 1000*(v1a - v1b)
let trk = 1000*(v1a - vga)
echo "kick_mv = $&kick"
echo "track_mv = $&trk"
* drift of the released nodes until EN falls
meas tran v1c find v(v1) at=59u
meas tran v2b find v(v2) at=$&kb
meas tran v2c find v(v2) at=59u
let d1 = 1000*(v1c - v1b)
let d2 = 1000*(v2c - v2b)
echo "v1_drift_mv = $&d1"
echo "v2_drift_mv = $&d2"
* 1 us of EN low re-arms the delay
meas tran ramp_low min v(xdut.ramp) from=60.5u to=61u
meas tran hold_low min v(hold) from=60.5u to=61u
let rampl = 1000*ramp_low
let hl = hold_low/v(vdd)[0]
echo "rearm_ramp_mv = $&rampl"
echo "rearm_hold_frac = $&hl"
meas tran e2 when v(en)=$&vm rise=2
meas tran h2 when v(hold)=$&vm fall=2
meas tran k2 when v(xdut.kick)=$&vm rise=2
let rel2 = 1e6*(h2 - e2)
echo "release2_us = $&rel2"
let hb2 = h2 - 0.5e-6
meas tran v1e find v(v1) at=$&hb2
meas tran vge find v(vg) at=$&hb2
let kb2 = k2 + 1e-6
meas tran v1f find v(v1) at=$&kb2
let kick2 = 1000*(v1e - v1f)
let trk2 = 1000*(v1e - vge)
echo "kick2_mv = $&kick2"
echo "track2_mv = $&trk2"
* current with the bias block: disabled, during the delay, released
meas tran i_off avg idd from=0.5u to=1.9u
meas tran i_dly avg idd from=3u to=$&hb
meas tran i_run avg idd from=30u to=59u
let ioff = 1e9*i_off
let idly = 1e6*i_dly
let irun = 1e6*i_run
echo "idd_off_na = $&ioff"
echo "idd_delay_ua = $&idly"
echo "idd_ua = $&irun"
.endc
.end
