Bacora loop gain of the three conveyors' X loops and of the signal ground, in the whole macro, over the trim codes
.include spice/core.spice
V_vdd VDD 0 {vdd}
V_ref REF 0 10
R_ref REF IREF 9.7meg
V_en en_s 0 {vdd}
R_en en_s EN 1k
* each trim bit from its own driver through a buffer's 1 kohm; the control block sets the code
V_trim0 trim0_s 0 0
R_trim0 trim0_s TRIM0 1k
V_trim1 trim1_s 0 0
R_trim1 trim1_s TRIM1 1k
V_trim2 trim2_s 0 0
R_trim2 trim2_s TRIM2 1k
V_trim3 trim3_s 0 0
R_trim3 trim3_s TRIM3 1k
V_trim4 trim4_s 0 0
R_trim4 trim4_s TRIM4 1k
V_trim5 trim5_s 0 0
R_trim5 trim5_s TRIM5 1k

* bacora_top, each loop opened between its force and sense pins for an injection
XBIAS IREF EN IB1 IB2 IB3 IB4 IB5 IB6 IB7 VDD 0 bias
XVGND VG SHIFT GATE EN IB4 VDD 0 vgnd
XCORE V1 V2 N1 N1S X2 X2S X3 X3S T3 VG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB1 IB2 IB3 EN VDD 0 core
XAMP V2 X3 T3 VG HOLD IB5 VDD 0 ampctl
* the start block's enable: low, it holds V1 and V2 on VG through its switches (the release delay);
* high, it has released them, as while the clock runs, and C1 and C2 no longer hang on VG
V_hold_en hold_en_s 0 0
R_hold_en hold_en_s HOLD_EN 1k
XSTART V1 V2 VG HOLD_EN HOLD IB6 VDD 0 start
XCOMP V2 VG VG CLK EN HOLD IB7 VDD 0 comp  $ as in bacora_top: V2's swing against VG
C_clk CLK 0 20f
* breaks: a voltage source from the sense side (x) to the driven side (y), and a current into the
* sense side; middlebrook's combination of the two runs is the loop gain whatever the two sides' impedances
V_t1 N1S N1 0 ac 0
V_t2 X2S X2 0 ac 0
V_t3 X3S X3 0 ac 0
V_loop GATE SHIFT 0 ac 0
I_t1 0 N1S dc 0 ac 0
I_t2 0 X2S dc 0 ac 0
I_t3 0 X3S dc 0 ac 0
I_loop 0 GATE dc 0 ac 0
* released, the oscillator's balance point is the operating point: V1 and V2 have no dc path of their
* own, the comparator's latch sits on equal inputs, and the solver's fallback, a 10 us transient, ends
* with the signal ground's start-up latch unset. It starts at the running state, and a 10 Gohm shunt at
* every node (at most 0.13 nA, 0.1 nS against the femtofarads of each node at 1 kHz) makes the
* balance found at every code and corner; the held state converges from here too. A case whose ac
* runs solved to another balance prints -360 deg
.option rshunt=1e10
.nodeset v(V1)={vdd / 2} v(V2)={vdd / 2} v(VG)={vdd / 2} v(GATE)={vdd / 2} v(xvgnd.VI)={vdd - 0.25}
+ v(xvgnd.OK)={vdd} v(xvgnd.OKB)=0 v(xstart.RAMP)={vdd} v(xstart.REL)={vdd} v(HOLD)=0
+ v(xamp.G)={vdd / 2 + 0.25} v(xcomp.LOAD_P)={vdd - 0.005} v(xcomp.LOAD_N)={vdd - 0.45} v(xcomp.OUT)=0
+ v(xcomp.BUFFER)={vdd} v(CLK)=0

.control
save all
op
let vsupply = v(VDD)
set supply = "$&vsupply"
set worst = 1000
* state 0 held, 1 released
foreach state 0 1
  if $state = 0
    set sname = held
    alter @V_hold_en[dc] = 0
  else
    set sname = released
    alter @V_hold_en[dc] = $supply
  end
  foreach code 0 10 36 55 63
    let c = $code
    let b0 = c - 2 * floor(c / 2)
    let b1 = floor(c / 2) - 2 * floor(c / 4)
    let b2 = floor(c / 4) - 2 * floor(c / 8)
    let b3 = floor(c / 8) - 2 * floor(c / 16)
    let b4 = floor(c / 16) - 2 * floor(c / 32)
    let b5 = floor(c / 32) - 2 * floor(c / 64)
    let level = b0 * $supply
    alter @V_trim0[dc] = level
    let level = b1 * $supply
    alter @V_trim1[dc] = level
    let level = b2 * $supply
    alter @V_trim2[dc] = level
    let level = b3 * $supply
    alter @V_trim3[dc] = level
    let level = b4 * $supply
    alter @V_trim4[dc] = level
    let level = b5 * $supply
    alter @V_trim5[dc] = level
    foreach loop 1 2 3 4
      set lname = cc$loop
      if $loop = 4
        set lname = vgnd
      end
      * voltage injection
      if $loop = 1
        alter @V_t1[acmag] = 1
      end
      if $loop = 2
        alter @V_t2[acmag] = 1
      end
      if $loop = 3
        alter @V_t3[acmag] = 1
      end
      if $loop = 4
        alter @V_loop[acmag] = 1
      end
      ac dec 20 1k 1g
      if $loop = 1
        let tv_run = -v(N1) / v(N1S)
      end
      if $loop = 2
        let tv_run = -v(X2) / v(X2S)
      end
      if $loop = 3
        let tv_run = -v(X3) / v(X3S)
      end
      if $loop = 4
        let tv_run = -v(SHIFT) / v(GATE)
      end
      set vplot = $curplot
      * each ac run solves its own operating point: it must have the signal ground running (M1 near
      * its 50 nA a unit) and V1's hold switch on (held) or off (released)
      let hold_sign = 1 - 2 * $state
      let op_good = (@n.xvgnd.xm1a.nsg13_lv_nmos[ids] gt 1e-8) & (hold_sign * @n.xstart.xmh1n.nsg13_lv_nmos[vgs] gt 0.2)
      set good = "$&op_good"
      alter @V_t1[acmag] = 0
      alter @V_t2[acmag] = 0
      alter @V_t3[acmag] = 0
      alter @V_loop[acmag] = 0
      * current injection
      if $loop = 1
        alter @I_t1[acmag] = 1
      end
      if $loop = 2
        alter @I_t2[acmag] = 1
      end
      if $loop = 3
        alter @I_t3[acmag] = 1
      end
      if $loop = 4
        alter @I_loop[acmag] = 1
      end
      ac dec 20 1k 1g
      if $loop = 1
        let iy = i(V_t1)
      end
      if $loop = 2
        let iy = i(V_t2)
      end
      if $loop = 3
        let iy = i(V_t3)
      end
      if $loop = 4
        let iy = i(V_loop)
      end
      let hold_sign = 1 - 2 * $state
      let op_good = $good & (@n.xvgnd.xm1a.nsg13_lv_nmos[ids] gt 1e-8) & (hold_sign * @n.xstart.xmh1n.nsg13_lv_nmos[vgs] gt 0.2)
      set good = "$&op_good"
      alter @I_t1[acmag] = 0
      alter @I_t2[acmag] = 0
      alter @I_t3[acmag] = 0
      alter @I_loop[acmag] = 0
      let tv = {$vplot}.tv_run
      let ti = iy / (1 - iy)
      let gain = (tv * ti - 1) / (tv + ti + 2)
      let magnitude = mag(gain)
      let margin = 180 + cph(gain) * 180 / pi
      * a failed meas keeps the value set here, and so does a wrong operating point: both print -360
      * and fail the row; the turn is taken off a margin that was found only
      let crossing = 0
      let raw_margin = -1000
      let pm = -360
      if $good = 1
        meas ac crossing when magnitude=1 fall=last
        if crossing gt 0
          meas ac raw_margin find margin at=crossing
        end
        if raw_margin gt -1000
          * the oscillator's own resonance can wind the phase by a turn below the crossing
          let pm = raw_margin - 360 * floor((raw_margin + 180) / 360)
        end
      end
      let crossing_mhz = crossing / 1e6
      echo "pm_{$lname}_{$sname}_$code = $&pm"
      echo "crossing_mhz_{$lname}_{$sname}_$code = $&crossing_mhz"
      let least = $worst
      if pm lt least
        set worst = "$&pm"
      end
      destroy $vplot
      destroy $curplot
    end
  end
end
echo "phase_margin_deg = $worst"

* the signal ground's headroom at the reset code, held
alter @V_hold_en[dc] = 0
alter @V_trim0[dc] = 0
alter @V_trim1[dc] = 0
alter @V_trim2[dc] = $supply
alter @V_trim3[dc] = 0
alter @V_trim4[dc] = 0
alter @V_trim5[dc] = $supply
op
* printed only from the running, held state: a fallback that ends elsewhere prints no figure
let op_good = (@n.xvgnd.xm1a.nsg13_lv_nmos[ids] gt 1e-8) & (@n.xstart.xmh1n.nsg13_lv_nmos[vgs] gt 0.2)
if op_good
  let offset = (v(VG) - v(VDD) / 2) * 1e3
  let m1_margin = (v(xvgnd.F) - v(VG) - @n.xvgnd.xm1a.nsg13_lv_nmos[vdss]) * 1e3
  echo "vg_offset_mv = $&offset"
  echo "m1_margin_mv = $&m1_margin"
else
  echo "the signal ground's headroom: the operating point is not the running, held state"
end
.endc
.end
