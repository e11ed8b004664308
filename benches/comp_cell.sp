comp cell: hysteresis, offset, duty, delay and current of the hysteretic comparator
.include spice/comp.spice
V_vdd VDD 0 {vdd}
.param amp=50m
* signal ground as a buffered source
V_vg vgs 0 {vdd/2}
R_vg vgs VG 1k
C_vg VG 0 1p
* enable through a source resistance, bias sink follows it
V_en ens 0 PWL(0 0 1u 0 1.01u {vdd} 152u {vdd} 152.01u 0)
R_en ens EN 1k
* bias from the bias block and its 1 uA reference, 9.7 Mohm of output resistance
.include spice/bias.spice
V_ref REF 0 10
R_ref REF IREF 9.7meg
XBIAS IREF EN IBX1 IBX2 IBX3 IBX4 IBX5 IBX6 IB VDD 0 bias
* the other outputs into the pmos diodes of their blocks
XLOAD1 IBX1 IBX1 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD2 IBX2 IBX2 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD3 IBX3 IBX3 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD4 IBX4 IBX4 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD5 IBX5 IBX5 VDD VDD sg13_lv_pmos w=1u l=6u
XLOAD6 IBX6 IBX6 VDD VDD sg13_lv_pmos w=1u l=6u
* inputs: a step to -40 mV after the enable (the coupling passes it), a differential ramp for the
* trip points, then a sine; the core's node impedance
V_rp rp VG PWL(0 0 1.5u 0 2u -20m 42u 20m 82u -20m 84u 0)
V_sp sp rp SIN(0 {amp} 100k 90u)
R_p sp INP 100k
C_p INP 0 50f
V_rn rn VG PWL(0 0 1.5u 0 2u 20m 42u -20m 82u 20m 84u 0)
V_sn sn rn SIN(0 {-amp} 100k 90u)
R_n sn INN 100k
C_n INN 0 50f
* hold from the start block's buffer: released 0.5 us after the enable
V_hold holds 0 PWL(0 {vdd} 1.5u {vdd} 1.51u 0 152u 0 152.01u {vdd})
R_hold holds HOLD 1k
XDUT INP INN VG CLK EN HOLD IB VDD 0 comp
C_load CLK 0 20f
.control
save v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(clk) i(V_vdd) v(vdd) v(sp) v(sn) v(xdut.out) v(xdut.buffer)
tran 5n 160u 0 20n
let vm = v(vdd)[0]/2
* trip points and delays at the pair's gates, behind the input coupling (the pins' dc does not reach them)
let vd = v(xdut.gp) - v(xdut.gn)
let vs = v(sp) - v(sn)
let idd = -i(V_vdd)
* trip points on the slow ramp, at OUT's buffer: CLK is armed only by the ramp's first high and low
meas tran t_up when v(xdut.buffer)=$&vm fall=1
meas tran t_dn when v(xdut.buffer)=$&vm rise=1
meas tran v_up find vd at=t_up
meas tran v_dn find vd at=t_dn
let hyst = 1000*(v_up - v_dn)
let offs = 500*(v_up + v_dn)
echo "hysteresis_mv = $&hyst"
echo "offset_mv = $&offs"
* sine: duty over four periods from 95 us
meas tran r1 when v(clk)=$&vm rise=1 td=95u
meas tran r5 when v(clk)=$&vm rise=5 td=95u
meas tran thigh integ v(clk) from=r1 to=r5
let per = (r5 - r1)/4
let duty = 100*thigh/(v(vdd)[0]*(r5 - r1))
let pus = per*1e6
echo "period_us = $&pus"
echo "duty_pct = $&duty"
* delay from the zero crossing at the pins to the clock edge
meas tran z1 when vs=0 rise=1 td=97u
meas tran z2 when vs=0 fall=1 td=z1
meas tran p1 when vd=0 rise=1 td=97u
meas tran p2 when vd=0 fall=1 td=p1
meas tran c1 when v(clk)=$&vm rise=1 td=p1
meas tran c2 when v(clk)=$&vm fall=1 td=p2
let tpr = 1e9*(c1 - p1)
let tpf = 1e9*(c2 - p2)
let skew = tpr - tpf
echo "tpd_rise_ns = $&tpr"
echo "tpd_fall_ns = $&tpf"
echo "delay_skew_ns = $&skew"
* current with the bias block: disabled, and running with the sine
meas tran i_off avg idd from=0.2u to=0.9u
meas tran i_run avg idd from=r1 to=r5
meas tran clk_off max v(clk) from=154u to=160u
meas tran i_dis avg idd from=156u to=160u
let ioff = 1e9*i_off
let irun = 1e6*i_run
let idis = 1e9*i_dis
let clkoff = 1000*clk_off
echo "idd_ua = $&irun"
echo "idd_off_na = $&ioff"
echo "idd_disabled_na = $&idis"
echo "clk_disabled_mv = $&clkoff"
* again with the nominal amplitude, 2A = 200 mV peak
alterparam amp=100m
reset
save v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(clk) v(vdd)
tran 5n 145u 0 20n
let vm = v(vdd)[0]/2
let vd = v(xdut.gp) - v(xdut.gn)
meas tran s1 when v(clk)=$&vm rise=1 td=95u
meas tran s5 when v(clk)=$&vm rise=5 td=95u
meas tran shigh integ v(clk) from=s1 to=s5
let duty2 = 100*shigh/(v(vdd)[0]*(s5 - s1))
echo "duty_a100_pct = $&duty2"
meas tran q1 when vd=0 rise=1 td=97u
meas tran q2 when vd=0 fall=1 td=q1
meas tran d1 when v(clk)=$&vm rise=1 td=q1
meas tran d2 when v(clk)=$&vm fall=1 td=q2
let tpr2 = 1e9*(d1 - q1)
let tpf2 = 1e9*(d2 - q2)
echo "tpd_rise_a100_ns = $&tpr2"
echo "tpd_fall_a100_ns = $&tpf2"
.endc
.end
