Bacora loop gain of the three conveyors' X loops and of the signal ground, in the whole macro
.include spice/core.spice
V_vdd VDD 0 {vdd}
V_ref REF 0 10
R_ref REF IREF 9.7meg
V_en en_s 0 {vdd}
R_en en_s EN 1k
V_trim2 trim2_s 0 {vdd}
R_trim2 trim2_s TRIM2 1k
V_trim5 trim5_s 0 {vdd}
R_trim5 trim5_s TRIM5 1k
V_low low_s 0 0
R_trim0 low_s TRIM0 1k
R_trim1 low_s TRIM1 1k
R_trim3 low_s TRIM3 1k
R_trim4 low_s TRIM4 1k

* bacora_top at the reset code, each loop opened at its sense pin for an injection
XBIAS IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD 0 bias
XVGND VG SHIFT GATE EN IB4 VDD 0 vgnd
XCORE V1 V2 N1 N1S X2 X2S X3 X3S T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD 0 core
XAMP V2 X3 T3 VG HOLD IB5 VDD 0 ampctl
* the start block is kept in its hold state, as during the release delay: V1 and V2 sit at VG, so the
* oscillator has one operating point and the solver needs no transient fallback
V_hold_en hold_en_s 0 0
R_hold_en hold_en_s HOLD_EN 1k
XSTART V1 V2 VG HOLD_EN HOLD IB6 VDD 0 start
XCOMP V2 VG VG CLK EN HOLD IB7 VDD 0 comp  $ as in bacora_top: V2's swing against VG, held with the rest
C_clk CLK 0 20f
V_t1 N1S N1 0 ac 0
V_t2 X2S X2 0 ac 0
V_t3 X3S X3 0 ac 0
V_loop GATE SHIFT 0 ac 0
I_inj 0 GATE dc 0 ac 0

.control
save all
foreach loop 1 2 3
  alter @V_t1[acmag] = 0
  alter @V_t2[acmag] = 0
  alter @V_t3[acmag] = 0
  if $loop = 1
    alter @V_t1[acmag] = 1
  end
  if $loop = 2
    alter @V_t2[acmag] = 1
  end
  if $loop = 3
    alter @V_t3[acmag] = 1
  end
  ac dec 40 1k 1g
  if $loop = 1
    let gain = -v(N1) / v(N1S)
  end
  if $loop = 2
    let gain = -v(X2) / v(X2S)
  end
  if $loop = 3
    let gain = -v(X3) / v(X3S)
  end
  let magnitude = mag(gain)
  let margin = 180 + cph(gain) * 180 / pi
  meas ac crossing when magnitude=1 fall=last
  meas ac pm find margin at=crossing
  * the oscillator's own resonance can wind the phase by a turn below the crossing
  let pm = pm - 360 * floor((pm + 180) / 360)
  meas ac low_gain find magnitude at=1k
  let crossing_mhz = crossing / 1e6
  echo "phase_margin_deg = $&pm"
  echo "phase_margin_cc$loop = $&pm"
  echo "crossing_mhz_cc$loop = $&crossing_mhz"
  echo "gain_1khz_cc$loop = $&low_gain"
end

* signal ground: tian's voltage and current injections at V_loop, combined as middlebrook's
alter @V_t3[acmag] = 0
alter @V_loop[acmag] = 1
ac dec 40 1k 1g
let shift_v = v(SHIFT)
let gate_v = v(GATE)
alter @V_loop[acmag] = 0
alter I_inj acmag = 1
ac dec 40 1k 1g
let current_i = i(V_loop)
let tv = -ac4.shift_v / ac4.gate_v
let ti = current_i / (1 - current_i)
let ground_gain = (tv * ti - 1) / (tv + ti + 2)
let ground_magnitude = mag(ground_gain)
let ground_margin = 180 + cph(ground_gain) * 180 / pi
meas ac ground_crossing when ground_magnitude=1 fall=last
meas ac ground_pm find ground_margin at=ground_crossing
let ground_pm = ground_pm - 360 * floor((ground_pm + 180) / 360)
let ground_mhz = ground_crossing / 1e6
echo "phase_margin_deg = $&ground_pm"
echo "phase_margin_vgnd = $&ground_pm"
echo "crossing_mhz_vgnd = $&ground_mhz"

op
let offset = (v(VG) - v(VDD) / 2) * 1e3
let m1_margin = (v(xvgnd.F) - v(VG) - @n.xvgnd.xm1a.nsg13_lv_nmos[vdss]) * 1e3
echo "vg_offset_mv = $&offset"
echo "m1_margin_mv = $&m1_margin"
.endc
.end
