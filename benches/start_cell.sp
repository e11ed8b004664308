start cell: release delay and kick after enable, and after a 1 us EN-low pulse
.include spice/start.spice
V_vdd VDD 0 {vdd}
* enable through a source resistance: high at 2 us, low from 60 to 61 us
V_en ens 0 PWL(0 0 2u 0 2.01u {vdd} 60u {vdd} 60.01u 0 61u 0 61.01u {vdd})
R_en ens EN 1k
I_ib IB 0 PWL(0 0 2u 0 2.01u 100n 60u 100n 60.01u 0 61u 0 61.01u 100n)
R_ib IB 0 100meg
* signal ground: off while EN is low, ramps to VDD/2 in 2 us
V_vg vgs 0 PWL(0 0 2u 0 4u {vdd/2} 60u {vdd/2} 62u 0)
V_vg2 vgt vgs PWL(0 0 61u 0 63u {vdd/2})
R_vg vgt VG 1k
* the core's nodes
XC1 V1 0 cap_cmim w=51.6u l=51.6u
XC2 V2 0 cap_cmim w=51.6u l=51.6u
XDUT V1 V2 VG EN IB VDD 0 start
.control
save v(v1) v(v2) v(vg) v(en) v(vdd) v(ib) i(V_vdd) v(xdut.hold) v(xdut.kick) v(xdut.ramp)
tran 10n 120u 0 50n
let vm = v(vdd)[0]/2
let idd = -i(V_vdd)
* first enable
meas tran e1 when v(en)=$&vm rise=1
meas tran h1 when v(xdut.hold)=$&vm fall=1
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
meas tran hold_low min v(xdut.hold) from=60.5u to=61u
let rampl = 1000*ramp_low
let hl = hold_low/v(vdd)[0]
echo "rearm_ramp_mv = $&rampl"
echo "rearm_hold_frac = $&hl"
meas tran e2 when v(en)=$&vm rise=2
meas tran h2 when v(xdut.hold)=$&vm fall=2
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
* current: disabled (less the bench's 100 meg at IB), during the delay, released
meas tran i_off avg idd from=0.5u to=1.9u
meas tran i_dly avg idd from=3u to=$&hb
meas tran i_run avg idd from=30u to=59u
meas tran ib_off avg v(ib) from=0.5u to=1.9u
let ioff = 1e9*(i_off - ib_off/100e6)
let idly = 1e6*i_dly
let irun = 1e6*i_run
echo "idd_off_na = $&ioff"
echo "idd_delay_ua = $&idly"
echo "idd_ua = $&irun"
.endc
.end
