bias block: output currents, supply current, enable off
.include spice/bias.spice
V_vdd VDD 0 {vdd}
* 1 uA reference, 9.7 Mohm of output resistance, from its own rail so that V_vdd carries the block alone
V_vref VREF 0 10
R_ref VREF IREF 9.7meg
* enable through 1 kohm: high at 10 us, low at 60 us
V_en ENS 0 pulse(0 {vdd} 10u 10n 10n 50u 200u)
R_en ENS EN 1k
* outputs 1 to 6 held at 0.8 V, as the pmos diodes of the loads, and output 7 at 0.2 V for compliance
V_o1 VO IB1 0
V_o2 VO IB2 0
V_o3 VO IB3 0
V_o4 VO IB4 0
V_o5 VO IB5 0
V_o6 VO IB6 0
V_o7 VLOW IB7 0
V_low VLOW 0 0.2
V_out VO 0 0.8
X_dut IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD 0 bias
.control
tran 20n 100u
meas tran io1 avg i(V_o1) from=40u to=55u
meas tran io2 avg i(V_o2) from=40u to=55u
meas tran io3 avg i(V_o3) from=40u to=55u
meas tran io4 avg i(V_o4) from=40u to=55u
meas tran io5 avg i(V_o5) from=40u to=55u
meas tran io6 avg i(V_o6) from=40u to=55u
meas tran io7 avg i(V_o7) from=40u to=55u
meas tran idd avg i(V_vdd) from=40u to=55u
meas tran iref_pin avg v(IREF) from=40u to=55u
* the conveyors' lines start through the multiplier's start-up: time from EN to 90% of the line's current
let on1 = 0.9*io1
meas tran t_on1 when i(V_o1)=$&on1 rise=1
meas tran ioff avg i(V_o1) from=90u to=100u
meas tran vref_off avg v(IREF) from=90u to=100u
meas tran idd_off avg i(V_vdd) from=90u to=100u
let x = io1*1e9
echo "iout1_na = $&x"
let x = io2*1e9
echo "iout2_na = $&x"
let x = io3*1e9
echo "iout3_na = $&x"
let x = io4*1e9
echo "iout4_na = $&x"
let x = io5*1e9
echo "iout5_na = $&x"
let x = io6*1e9
echo "iout6_na = $&x"
let x = io7*1e9
echo "iout7_at_0v2_na = $&x"
let x = -idd*1e9
echo "idd_na = $&x"
let x = (t_on1-10u)*1e6
echo "iout1_start_us = $&x"
echo "vref_on_v = $&iref_pin"
let x = ioff*1e9
echo "iout_off_na = $&x"
let x = -idd_off*1e9
echo "idd_off_na = $&x"
echo "vref_off_v = $&vref_off"
.endc
.end
