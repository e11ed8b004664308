# Design failures

Each entry says what failed, in which run, its cause and its fix. All runs are schematic runs of the
named bench, by `signoff sim signoff/bacora.toml BENCH --corner CORNER` unless it says otherwise.

## iccii_n: 200 nA of Z offset from the nmos mirrors
- Failed: the first cell gave Iz + Ix = 213 nA at tt with X at VG (cell bench, 0.6 uA class-A branches).
- Cause: the kit's nmos loses about 4% of drain current for every 0.1 V of Vds, even at L = 6 to 20 um,
  while its pmos loses 0.2%. The X sink's diode sat at 0.24 V and the sink at VG.
- Fix: every precision nmos mirror is a stacked-diode cascode, and the output device and its copy have
  pmos cascodes from one bias, so both see the same Vds. Iz + Ix is now 3 nA (tt) to 10 nA (ff_hot).

## iccii_n: the output device in triode
- Failed: with the first pmos cascode bias (8x the cascodes' density), Vx/Vy fell to -0.954 and swung
  from -0.85 to -1.04 over +-150 mV.
- Cause: the output pmos kept 88 mV of Vds and lost most of its gm, so the X loop's gain fell to about 20.
- Fix: a denser cascode bias diode (0.3/24 um at 50 nA), which leaves about 0.2 V on the output device.

## iccii_n: node name of the new sense port
- Failed: after X was split into a force port X and a sense port XS, the cell's Z offset rose to 95 nA,
  and the core's dc point moved to V1 = VG + 60 mV, V2 = VG - 39 mV.
- Cause: the X sink's cascode node was also called XS, so the sense port shorted it to X.
- Fix: the internal node is XN. The core's dc point is within 2 mV of VG again.

## ampctl: squegging
- Failed: the first loops settled at 185 mV or squegged between 45 and 265 mV with a period of about
  200 us (scratch runs of the core with the bias block and a bench signal ground, tt).
- Cause: three at once. A one-sided detector read the dc shift of V2 as amplitude. The 2 pF of the
  bootstrap capacitors on Mp's gate, behind 3 Mohm, took the detector's current in place of the 10 pF
  integrator, so the loop was an almost pure double integrator. And the detector saturated at the
  overshoot, so the loop slewed.
- Fix: a full-wave detector (V2 and X3 each against VG), no bootstrap, 100 kohm in series with Mp,
  detector tails of about 40 nA and a 12 Mohm zero resistor. The envelope spread is now 0.04 to 0.09%
  at tt (startup bench).

## ampctl: gate preset floating while disabled
- Failed: Mp's gate was preset from a replica while EN was low, but the replica had no current then,
  so the gate sat near VG and had about 0.3 V to travel before Mp conducted. The start overshot to 0.4 V
  and the conveyors clipped.
- Cause: the bias block is off while EN is low.
- Fix: the preset switch is driven by the start block's HOLD, which is high for the release delay,
  when the bias is on.

## core: no start at ss_cold with R3 = R4
- Failed: with R3 = R4 the core started at tt and ff_hot but not at ss_cold.
- Cause: the conveyors' lag, which adds excess gain, is smallest at ss_cold. At tt the core still
  oscillates with R3 = 0.84 R4.
- Fix: R3 = 1.3 R4, split into 250 and 400 kohm, and Mp with 100 kohm across the 400 kohm part.

## core: 90.9 kHz at the reset code
- Failed: with 4.0 pF capacitors and 398 kohm at code 36 the clock ran at 90.9 kHz at tt.
- Cause: the conveyors' voltage gain is 0.97, the kick capacitor is 0.3 pF and stays on V1, and the
  nodes carry the banks' and devices' capacitance.
- Fix: C2 = 3.64 pF and C1 = 3.34 pF plus the kick capacitor. The clock bench gives 101.0 kHz at tt.

## iccii_n: phase margin of the X3 loop
- Failed: 41.4 deg at tt and 40.2 deg at ff_hot (loops bench), against 45 deg.
- Cause: X3 carries R4, CC2's Y, the comparator's input and the detector, which bring its pole down to
  the loop's crossing.
- Fix: more capacitance at O (now 165 fF of cmim plus the output devices' gates), which moves the
  crossing from about 2.3 to 1.3 MHz. The conveyors' lag at 100 kHz grows with it, and the amplitude
  loop takes it up.

## iccii_n: duty cycle spread with mismatch
- Failed: duty ran from 40.9 to 53.7% at ss_cold and 41.3 to 51.3% at ff_hot over ten seeds (duty
  bench), a sigma of 3.4 to 4.1%.
- Cause: dc offsets of the core reach the comparator, which sees V2 against X3. The DDA's load mirror
  (0.6/3 um) is divided by the degenerated pairs' small gm, and the output device and its copy
  (1.8/3 um) set the Z offset.
- Fix: the output device and its copy at 2.7/4.5 um, and the load mirror as one finger of the output
  device (0.9/4.5 um). Duty is now 47.1 to 54.7% over ten seeds at each corner. The load mirror was
  also tried at 2.4/12 um: its gates put a pole at D near 2 MHz and the X loops lost 15 deg. Tails of
  2/12 um in place of 1/6 um carried more current than the 1/6 um diode (long channels have the lower
  threshold), so D and O parted and the cell gained 2.5 mV of systematic X offset. The tails are back
  at the diode's size.

## rbank: steps that went the wrong way at ff_hot
- Failed: with 10 mV across the bank, the step from code 31 to 32 was -0.97% at ff_hot.
- Cause: the closed switches' gate leakage, about 2 nA at 1.32 V and 85 C, flows through the lower
  segments to VG and reads as resistance at a 26 nA test current.
- Fix: the bank bench drives +-50 mV and takes the difference. Steps are now 0.56 to 0.90% at every
  corner. The leakage is real: it is a dc current into the X node of CC1 and CC2.

## bench: timestep too small at node iref
- Failed: 9 of 60 mismatch runs of the range and duty benches stopped with 'timestep too small,
  trouble with node iref', at random times, also in steady oscillation.
- Cause: the reference was an ideal 1 uA source with 100 Mohm across it, into the bias block's diode.
  Option changes (gmin, abstol, trtol, an added capacitor) moved the failures but did not remove them.
- Fix, partial: the reference is a 10 V source behind 9.7 Mohm, a 1 uA source of finite output
  resistance with no ideal current source in it. The failed runs then finished, and 20 mismatch runs of
  the duty bench gave no failure. The options keep cshunt = 2 fF on every node as an estimate of wire
  load. A full sign-off run still lost 6 of about 60 command-bench runs the same way, some in steady
  oscillation after the simulator had been taking its largest step. With the largest step cut from 0.2
  to 0.1 us the two failing runs that were tried finished. Every transient bench now takes at most
  0.1 us steps.

## vgnd: phase margin in the macro
- Failed: the signal ground's loop had 59 to 65 deg with resistor loads, but 45.2, 48.4 and 39.4 deg
  at tt, ss_cold and ff_hot in the whole macro (loops bench).
- Cause: the macro puts about 1.85 pF and 10.6 uS on VG at 3.2 MHz, which with the decoupling resistor
  makes a pole near 6 MHz, less than twice the crossing. Moving the crossing alone did not help. A
  larger decoupling capacitor (48.4 deg) and a Miller capacitor from M2's gate to VG (39.2 deg) did not
  either.
- Fix: the capacitor at M2's gate in series with 1.1 Mohm of rhigh, a zero near 4 MHz against that
  pole, and 24 kohm in series with the decoupling capacitor. The ground loop now has 50 to 60 deg.

## ampctl: start-up at ff_hot over 200 us
- Failed: 205 to 207 us from enable to a settled amplitude at ff_hot (startup bench).
- Cause: the signal ground is still settling when the core is released at ff_hot, the start overshoots,
  and the integrator took over 100 us to bring the envelope back within 2%.
- Fix: twice the detector's tails and pull-downs (about 80 nA). The startup bench gives 78, 65 and
  121 us at tt, ss_cold and ff_hot, with an envelope spread of 0.04 to 0.17%. The amplitude is now
  119 to 145 mV, above the plan's 100 mV.

## start: timestep too small at the release
- Failed: with the reference fixed, a start-up run at tt still stopped at the release with 'timestep
  too small'.
- Cause: the trip detector's feedback pmos, which snapped the ramp to VDD, made a regenerative loop
  that Newton could not follow at the trip.
- Fix: no feedback device. The ramp goes on to VDD from its 20 nA source after the trip, and the
  long-L inverter's crowbar current flows only during the delay.

## vgnd: units merged into fingers
- Failed: with its repeated unit devices merged into multi-finger devices (to save simulation time),
  the signal ground's loop gave no crossing in the loops bench and the core's amplitude at ss_cold rose
  to 255 mV.
- Cause: not found; the merged block was not equivalent to the units.
- Fix: the units are kept as separate instances.

## core: frequency flat at the high codes
- Failed: the frequency stops rising with the code. At ss_cold (27 C, 1.2 V) codes 56 to 63 gave 90.7
  down to 87.9 kHz (trim bench), and at tt code 61 gave 103.5 kHz against about 124 kHz that the bank's
  ratio predicts (range bench, no mismatch). With mismatch code 61 gave 99 to 112 kHz at tt. The range
  row misses at ss_cold (spare -5 to -16%) and the trim search finds no code at ss_cold.
- Cause: the amplitude loop runs out of reach. The conveyors' lag adds excess gain in proportion to
  1/R, so at the high codes Mp needs more conductance than it has with 100 kohm in series, and the
  amplitude grows until the conveyors clip. The bank alone steps correctly (bank bench, 0.56 to 0.90% a
  step), and a lower detector set point or twice the signal ground's sink current moved f(61) by under
  1%. With the series resistor removed, f(61) rose from 103.5 to 117.7 kHz at tt (range bench, no
  mismatch), but the trim search at ff_hot then stopped at code 0 (100.23 kHz), so the banks would need
  recentring with it. That variant was run once in a clean clone and not kept.
- Fix: rppd lead resistors in series with C1 and C2 (the entry "core: lead resistors against the
  conveyors' lag" below).

## loops: no crossing at ss_cold
- Failed: in the full sign-off run the loops bench gave no unity crossing of the CC1 loop at ss_cold,
  after the start block's feedback device was removed. Its notes say that the whole macro's operating
  point converged only through ngspice's transient fallback.
- Cause: the oscillator has no stable operating point, and the solver's fallback can leave it away from
  the quiescent one. Holding V1 and V2 at VG through the start block gave a crossing, but it changes the
  signal ground's load, whose loop then read 40.5 deg at ff_hot.
- Fix: the loops bench keeps the start block in its hold state (its EN low through 1 kohm, every other
  block enabled), as during the release delay, so V1 and V2 sit at VG and the macro has one operating
  point. The operating point then converges without the transient fallback at every corner, and the
  margins are 53.5 to 74.7 deg (loops bench, tt, ss_cold and ff_hot, schematic core).

## comp: disabled current at ff_hot
- Failed: with EN low the comparator drew 24 nA at ff_hot.
- Cause: the long-L tail leaks about 5 nA at Vgs = 0 and 85 C.
- Fix: a short-L switch in series with the tail's source. 9.7 nA remains, from the inverters' leakage.

## start: release delay under 10 us at ff_hot
- Failed: a 0.6 pF delay capacitor at 20 nA released at 9.8 us at ff_hot.
- Cause: the detector inverter trips near 0.4 V, lower at ff and 85 C.
- Fix: 0.9 pF. The release comes at 12.6 to 23.2 us over the box.

## start: kick before the hold switches opened
- Failed: the kick switch closed 0.6 ns after HOLD fell.
- Cause: the delay stages drove only a gate.
- Fix: L = 10 um in both delay stages, 30 to 38 ns of gap.

## start: crowbar current during the delay
- Failed: 0.27 uA at tt during the release delay, against 0.11 uA settled.
- Cause: the slow ramp keeps both devices of the detector inverter on.
- Fix: L = 8 um in the detector inverter and a feedback pmos that snaps the ramp at the trip.

## start: kick under 30 mV with 0.2 pF
- Failed: 28.7, 25.8 and 31.6 mV at tt, ss_cold and ff_hot.
- Cause: charge sharing gives VG Ck / (C1 + Ck), and VG is 0.54 V at ss_cold.
- Fix: 0.3 pF, 37 to 46 mV. It stays on V1 after the release and is counted in C1.

## ampctl: four-phase square-law detector rippled at f
- Failed: two matched square-law quads on one source (0.3/12 um nmos, 100 nA tail; V1, N1, V2 and X3
  against VG + 70.7 mV twice and VG - 70.7 mV twice, from 100 nA in two 708 kohm rppd strings) left
  114 mV peak-to-peak at Mp's gate, at f rather than 2f or 4f, with V2 at 88 mV and f at 97.5 kHz
  against 101.6 kHz with the present ampctl (scratch runs of the amploop deck's circuit, tt, code 36).
  Driven by ideal sines in quadrature (scratch deck, 0.15 um wide devices, 6 to 30 um long), such
  quads settled within 0.5% of 1.41 vr at every corner, with under 0.5 nA of ripple.
- Cause: V1 sits 11 to 13 mV above VG and N1 11 mV below it (11.3 mV with the present ampctl too), so
  the squares' sum carries 4 d A sin(wt), about 25% of the sum, at f. The four phases cancel only the
  2f and linear terms. Coupling each phase through 1 pF of cmim to a 19.6 Mohm rhigh at VG removed d
  but loaded N1 and X3 in parallel with R1 and R4, and V1 and V2: f fell to 94.7 kHz, and ss_cold
  code 61 ran at 153 mV with 198 mV of ripple.
- Fix: none yet; ampctl stays as it was. Four phases need a quadrature pair free of V1's offset, or a
  coupling network that loads the phases by well under 1% of R1.

## ampctl: a second pole alone rings
- Failed: the present ampctl with a 6.3 Mohm rhigh and a 1 pF pmos gate capacitor (25 kHz) between
  G and Mp's gate rang: the envelope went 75, 86, 124, 116, 103, 116 mV at 40 us steps and had not
  settled by 280 us, and Mp's gate still moved 120 mV over the last ten cycles (scratch run of the
  amploop deck's circuit, tt, code 36).
- Cause, not analysed further: the new pole sits beside the one that XCR and XRG already make near
  26 kHz, so little phase is left at the envelope loop's crossing.
- Fix: none; not kept. Filtering the 2f ripple by 25 times needs the crossing well below 25 kHz,
  which costs settling time, so the detector's ripple has to fall first.

## core: lead resistors against the conveyors' lag
- Failed: the frequency stopped rising at the high codes (the entry "core: frequency flat at the high
  codes" above).
- Cause: the conveyors' X loops cross near 1.3 MHz, so the resonator loop lags about 0.15 rad at
  100 kHz. The lag needs an extra damping conductance of about theta / R, which grows with the code.
- Fix: an rppd lead resistor in series with C1 and with C2. Its lead, omega Rc C, equals Rc / R at the
  oscillation, so it tracks the code and the passive corners as the lag does. With 33 kohm the range
  bench gave f(61) = 117.2 kHz at tt against 103.5 kHz before, and 100.8 kHz at ss_cold (schematic,
  no mismatch). The drawn core needed 43 kohm (the entry on the drawn core below).

## rbank: span compressed by the conveyors
- Failed: with the lead resistors, f(61) / f(2) was 1.41 at tt against the banks' 1.52, and the trim
  bench found code 1 at ff_hot and code 60 at ss_cold. At the top codes a step of 0.88% in R moved the
  frequency by 0.59% (range and trim benches, schematic).
- Cause: at the high codes the class-A stages come near their trough (N1 carries the currents of R1
  and of CC3's Z), and the residual lag grows as 1 / R, so the frequency follows R less than
  inversely.
- Fix: steps of 4.0 kohm in place of 2.866 kohm, with the fixed part at 313 kohm, so R(2) / R(61) is
  1.74. The trim bench's steps near the best codes are 0.6 to 0.8% in frequency.

## drift: conveyors and amplitude loop at 85 C
- Failed: at tt the clock at code 36 fell 4.0% from 27 to 85 C, and 0.47% more at 1.08 V, so the
  drift row was out of reach at 85 C and 1.08 V (drift_parts bench, schematic).
- Cause: the budget bench heats one group at a time and holds the others at 27 C through their trise:
  passives -0.83%, conveyors -2.12%, amplitude loop -1.11%, bank switches -0.03%, bias, signal
  ground, start and comparator together -0.03%. The conveyors' loop gain falls with temperature,
  and the detector's threshold, n UT ln 16, grows by 19%.
- Fix: a series rhigh section in the fixed part of R1 and R2, whose -2300 ppm/K takes up most of
  the active drift. A quarter of R at code 36 gave -1.29% at 85 C and +0.35% at 0 C, a fifth -1.56%
  and +0.50% (drift_parts at tt, schematic). A fifth was kept, because the range runs that seemed to
  show the wider corner spread of a quarter had run at the corners' own temperatures: `signoff sim
  --samples 0` drops the row's 27 C, 1.2 V unless `--at` is given.

## core: amplitude out of reach at code 61 with the drawn core
- Failed: with the extracted core and C1, C2 recentred for its wiring, V2 reached 195 mV at code 61
  at tt, Mp's gate sat at 0.10 V, and f(61) was 110.9 kHz, while f(2) was 80.2 kHz (range bench,
  extracted core, 27 C, 1.2 V).
- Cause: the wiring adds 90 to 115 fF at V1, V2, N1 and X3, and the smaller capacitors raise the
  frequency for a given R, so the lag at the high codes outgrew the 33 kohm leads and Mp's reach.
- Fix: 43 kohm leads. f(61) is 124.3 kHz at tt and the amplitude is held again.

## ampctl: square-law detector on V2 and X3 with an IREF-derived reference
- Failed: the square-law quads of the four-phase attempt (above) on V2 and X3 alone, referenced to 100 nA
  in 708 kohm of rppd, held the amplitude at 94 to 101 mV at tt over codes 2 to 61, but at 20 mV at
  ff_hot and 122 mV at ss_cold, and left 144 to 226 mV of ripple at Mp's gate (amploop and startup
  benches, tt, ss_cold and ff_hot, scratch copy).
- Cause: not found in the time given to it. The two phases leave the full 2f term of the squares.
- Fix: none; not kept. The ripple and amplitude targets of the amplitude loop remain unmet after
  three attempts (this and the two entries above), with the figures of the amploop bench in the
  README.

## iccii_n: X-loop gain of 38
- Failed: Vx / Vy = -0.974 at VG and -0.949 at -100 mV (cell bench, tt), against -1 within 0.5%.
- Cause: at the operating point (tt) the pairs have gm 3.1 uS and gds 0.105 uS, so the degenerated
  pair's Gm is 0.61 uS and O sees about 20 Mohm, while the output device's gm of 7.1 uS works into
  R: the loop gain is 12 times 3.2.
- Tried: a cascode on the load mirror, -0.976 (so O's resistance is not the limit); pairs at
  2/6 um with an output device four times wider, -0.988 but 5.2 mV and 15 nA of systematic offset;
  pairs at 2/6 um alone, -0.980, loop gains 40 to 47; tails at 4/24 um, 1.7 to 4 mV of systematic
  offset (long channels carry more current than the 1/6 um reference) and no less frequency spread
  with mismatch (cell and range benches, scratch copies).
- Fix: none kept. A gain of 200 needs another gain stage in the X loop.

## start: disabled operating point
- Failed: with EN low, the operating point at ss_cold converges only through ngspice's transient
  fallback (clock, range and startup runs), and at tt, 27 C and 1.32 V the fallback itself stopped
  with "timestep too small" at a node inside R4 (drift_parts bench, schematic core).
- Cause: with every block off, VG floats, and with it X3, X2, N1, V1 and V2 and every node of R1 to
  R4; most other nodes are set by leakage alone.
- Fix, partial: an nmos pulls VG to VSS while EN is low, which defines the core's resistors and the
  held nodes. The failed run then completes (scratch operating point of the same deck). The fallback
  is still taken, also with pmos pull-ups on the bias block's outputs, which were tried and not kept.
  The loops bench measures in the hold state, which has a defined operating point.

## bench: the start block's bench out of step with the block
- Failed: the start_cell bench stopped with "too few parameters for subcircuit start" at every
  crossing (`make crossings`).
- Cause: the block gained its HOLD port after the bench was written, and no row runs the bench, so
  the sign-off run never reached it.
- Fix: HOLD is a bench node loaded by the amplitude loop's two preset switches, the core's nodes carry
  the lead resistors and the present C1 and C2, and the bias comes from the bias block, as it does for
  the comparator's bench.

## drift: ss_cold at 85 C and 1.08 V
- Failed: -5.02% from the trimmed 27 C, 1.2 V value at ss process, wcs passives, 85 C and 1.08 V,
  against the specification's 4% (drift bench, extracted core, trimmed code 59). At 85 C and 1.32 V
  the same corner gives -2.05%, and every other box point lies within -2.83 to +1.46%.
- Cause: at slow process and 85 C the supply moves the clock by 3%, against 1% at tt; the rhigh
  section cancels temperature drift, not this supply dependence. Not analysed further.
- Fix: none in this step; the row stayed pending with its figure. The first cut gave -4.98% at the
  same point. The entry "drift: the supply's share at ss and 85 C" below takes it up.

## model: NaN at the first Newton step
- Failed: every ngspice run of the first model stopped with CLK at NaN and no operating point.
- Cause: the trim and enable inputs were thresholded with a width of 2% of VDD, read from the
  VDD port; ngspice's first iterate has every node at 0 V, so the width was 0 and the step divided by it.
- Fix: a fixed 30 mV width about VDD/2.

## model: the oscillator that did not start
- Failed: at some codes (tt code 36, ss_cold code 60 and ff_hot code 61 of the model bench) the model's
  CLK stayed between 0.45 and 0.82 V and never toggled.
- Cause: the first model ran a unit-circle oscillator (two states pulled onto the circle), whose
  operating point is its unstable rest point; a transient that starts exactly there grows only from
  rounding, and a constant kick only moves the rest point.
- Fix: the sine's phase is the integral of 2 pi f while EN is high and is pulled to 0 while EN is low,
  which gives a defined operating point and a start at EN's rise, and CLK is held low until the
  envelope reaches half the amplitude.

## model: large-signal shift as a quadratic in R
- Failed: with the shift fitted as a quadratic in R through codes 0, 32 and 63, the model was within
  +0.17 to -0.42% of the transistors at tt (codes 2, 36, 61), but -19.8% at ss_cold code 2 and
  -1.06% at ff_hot code 36 (model bench, extracted core).
- Cause: the shift is flat over the low codes and falls steeply above code 48, where the amplitude
  loop runs out of reach and V2's amplitude grows (to 182 mV at ff_hot code 61): at ff_hot the clock
  at code 61 is faster than at code 63. A quadratic through three codes can't follow it, and its
  curvature swings far outside the fitted codes.
- Fix: the shift at seven codes (0, 16, 32, 48, 56, 60, 63), linear in R between them.

## comp: duty cycle set by the core's dc offsets on the extracted core
- Failed: duty reached 61.31% at ss_cold sample 10 on the extracted core (CI of 7820187; ss_cold 46.7
  to 61.3%, tt 46.8 to 57.4%, ff_hot 47.1 to 55.8% over ten seeds).
- Cause: the comparator took V2 against X3, so every dc offset of the core reached it: V1 has no
  resistor to VG, so the loop through CC1, CC3 and CC2 sets its dc where CC2's X current cancels the
  conveyors' Z offset currents, and that offset, through R2 and R3, leaves V2 and X3 apart by tens of
  mV. A sine of 2A = 220 mV (V2 against X3) needs about 75 mV of dc between its inputs for 61% duty;
  the comparator's own offset (1.4 mV pair sigma) gives less than 1%. The extraction does not add
  the offset: its mismatch draws fall on other instance names, so sample 10 is another draw of the
  same spread.
- Fix: the comparator's inputs are coupled through 2 pF of cmim to its pair's gates, each held at
  VG through 10 Mohm of rhigh (corner 8 kHz, settling 20 us). Only the swing reaches the pair; the
  coupling loads V2 with about 10 Mohm, 1.5% of R3's conductance, which the amplitude loop takes up.
  Duty at ss_cold went to 47.80 to 51.32% over the same ten seeds (`signoff sim signoff/bacora.toml
  duty --corner ss_cold`, extracted core). That first cut of the fix took the X loop of CC3 to 44.4
  deg at ff_hot (46.3 at tt; 52.2 before): the rhigh's parasitic capacitance and the pair's gate
  through 2 pF load X3, whose loop crosses near 1 MHz. An rhigh of 400 kohm in series with each
  input keeps the network off X3 above 200 kHz (200 kohm gave 47.5 deg at ff_hot): CC3's loop is
  53.8, 57.1 and 50.3 deg at tt, ss_cold and ff_hot, and duty 47.99 to 51.88% at tt, 47.25 to 51.13%
  at ss_cold and 49.41 to 51.40% at ff_hot over ten seeds each (`signoff sim signoff/bacora.toml
  duty --corner tt,ss_cold,ff_hot` and `loops`, extracted core). The comp_cell bench now reads its trip points at the
  gates, behind the coupling, and steps its inputs to -40 mV after the enable so that the first
  trip is the ramp's (hysteresis 14.9 mV, offset -0.05 mV at tt).

## comp: the coupling network on X3 cost the amplitude loop its hold at code 63
- Failed: with the comparator's coupled inputs on V2 and X3 (commit 3799081), the model bench's
  running circuit at tt gave 111.35 kHz and 182 mV at code 63 (122.6 kHz and 126 mV before the
  coupling), so the clock fell back above code 60 (118.73 kHz at code 60); at ss_cold code 63 gave
  100.71 kHz against 100.33 kHz at code 61 (`signoff sim signoff/bacora.toml model --corner
  tt,ss_cold,ff_hot`, extracted core).
- Cause: the network (400 kohm, 2 pF and the 10 Mohm rhigh's parasitic capacitance) loads X3 beside
  R4; at the top codes Mp, the amplitude loop's only control, has no reach left to take up the lag and
  loss that this adds. Runs of the whole circuit at tt, code 63, no mismatch (decks written from the
  range bench's run folder, extracted core): 182.3 mV and 111.34 kHz with the network on X3, 124.4 mV
  and 122.80 kHz with no comparator load at all, 122.1 mV and 120.55 kHz with INN tied to VG.
- Fix: the macro ties the comparator's INN to VG: its pair sees V2's swing against VG through two
  equal networks, and X3 carries no load. The duty's dc-offset fix stands, since V2 still reaches the
  pair only through its coupling capacitor; the slope at the crossing halves (2 pi f A2 in place of
  2 pi f (A2 + A3)).
- Still open: at ff_hot (85 C, 1.32 V) the loop loses its hold above about code 48 with or without
  the comparator: code 63 ran at 125.56 kHz and 187.4 mV with the earlier direct comparator, 125.89
  kHz and 187.1 mV with no comparator load, 126.90 kHz and 175.1 mV with INN on VG (same decks at
  ff_hot). Mp's reach at the top codes is the amplitude-loop-ripple item in signoff/pending.
- Cost: the network on V2 lowers the clock about 2.6% (reset code at tt 99.57 kHz in the CI of 7820187,
  96.98 kHz with INN on VG, `signoff sim signoff/bacora.toml clock --corner tt` on commit 01d3f72), and
  untrimmed_range at ss_cold fell from -2.61% to -4.52% (seed 1, range bench on commit 745fe40). The
  range row was already missed before this change.

## sim: disabled operating point at tt code 32 found no solution
- Failed: after the comparator moved to V2 against VG, the model bench's running circuit at tt code 32
  stopped at its operating point (EN low): gmin and source stepping failed, then the transient
  fallback ("timestep too small, trouble with node iref"); ngspice wrote no waveform (`signoff sim
  signoff/bacora.toml model --corner tt` on commit 01d3f72). Codes 0 to 63 otherwise ran.
- Cause: with EN low most nodes hang on off switches and megohm rhigh and rppd strings with VG pulled
  to VSS; the solver met singular matrices at nodes inside the R3 and R4 strings during gmin stepping.
  Hand runs of that deck with more iterations (itl1=1000, itl6=500), a smaller gmin or without
  method=gear failed the same way.
- Fix: an rshunt of 1e15 ohm in the simulator options, 1e-15 S from every node to ground, a thousandth
  of ngspice's gmin: the transient fallback then finds the point (same deck), and the model bench ran
  at tt with code 32 at 93.80 kHz (commit 745fe40). The disabled state still needs the fallback
  (disabled-operating-point in signoff/pending).

## range: f(61) under 100 kHz at ss_cold with mismatch
- Failed: untrimmed_range reached -4.52% at ss_cold sample 1 (f(61) 95.48 kHz), and 8 of 30 samples
  were below 0, all at ss_cold, while ff_hot kept +6.26% at least (range bench on commit 745fe40,
  extracted core). At ss without mismatch f(61) was 99.91 kHz, so the top of the span had no room
  for the spread.
- Cause: the span sat low. The trim bench found code 40 at tt, 61 at ss_cold and 14 at ff_hot, so
  ss_cold used the whole of the top while ff_hot left 14 codes below it. The comparator's coupling
  network on V2 had lowered the clock about 2.6% (the entry on its coupling network on X3).
- First step: C1 and C2 from a 12.0 um unit in place of 12.36 um (5% less capacitance), with leads of
  45 kohm in place of 43 kohm so that the lead, omega Rc C, still meets the conveyors' lag at the
  higher frequency. Samples 1 and 2 at ss_cold and ff_hot: f(61) at ss_cold 99.63 to 105.59 kHz,
  spare -0.38%; f(2) at ff_hot 93.00 to 98.14 kHz, spare +1.86% (`signoff sim signoff/bacora.toml
  range --corner ss_cold,ff_hot --samples 2`, scratch copy). The shift alone moves both ends, so the
  span had to widen too.
- Fix: the bank's step from 4.0 to 4.2 kohm with the fixed part from 313 to 301 kohm (rppd 217 kohm
  and the same 84 kohm of rhigh), so that R(2) stays and R(61) falls by 3.7%. The same samples gave
  f(61) at ss_cold 104.40 to 106.93 kHz (spare +4.40%) and f(2) at ff_hot 94.66 to 97.07 kHz (spare
  +2.93%) (same command, scratch copy). The step is 1.40% of R at code 63 and 0.74% at code 0.
- Second step: that span, in the full range run with the amplitude device at 24 um, gave tt +12.13 to
  +23.01%, ss_cold +2.74 to +10.12% and ff_hot -0.15 to +6.89% over ten seeds each; sample 9 at
  ff_hot missed by 0.15% with f(2) at 100.15 kHz (`signoff sim signoff/bacora.toml range --corner
  tt,ss_cold,ff_hot` on commit 6bf4da6, extracted core). Sample 9 runs 5 to 7% above the nominal
  circuit at every corner, at code 2 as at code 61; its source was not found. C1 and C2 from a
  12.10 um unit lower the span by 1.2% and share the spare between the two ends: ss_cold +1.61 to
  +8.88% and ff_hot +1.15 to +8.07%, and tt +12.35 to +23.83% (`signoff sim signoff/bacora.toml
  range --corner ss_cold,ff_hot`, then `--corner tt`, on commit 18a55cd, extracted core). The row is
  met.

## drift: the supply's share at ss and 85 C
- Failed: the entry "drift: ss_cold at 85 C and 1.08 V", -5.21% at ss_cold, 85 C and 1.08 V at
  code 61 (drift bench on commit 745fe40, extracted core).
- Cause: runs of the whole circuit at ss with wcs passives, 85 C and code 61, no mismatch, with one
  group at a time fed from a second rail at 1.32 V while the rest ran at 1.08 V (the drift_supply
  bench on a scratch copy of 745fe40, extracted core): 94.70 kHz at 1.08 V and +3.32% at 1.32 V; the
  core alone on the high rail +0.10%, the amplitude loop alone -1.69%, the signal ground alone
  +0.01%, the bias, start and comparator together -0.03%, the core and the signal ground together
  +3.82%. So the shift is the core's at the signal ground's level. VG follows VDD / 2, and at 1.08 V
  both halves of the class-A stages lose headroom. At code 61 the amplitude was 171 mV at 1.08 V and
  151 mV at 1.32 V with R3/R4 at 0.75 (read from V2 and T3 as the oscillation bench does), so the
  stages ran near their trough and the frequency followed the amplitude.
- Fix: the span of the range entry above moves ss_cold's trimmed code to 54 (55 after its last step),
  where R3/R4 is 0.84 and the amplitude 130 to 136 mV. Runs at ss with wcs passives, no mismatch, from 27 C and 1.2 V to
  85 C and 1.08 V (scratch copies, extracted core): -2.99% at code 52 and -3.80% at code 55 with the
  amplitude device at 8 um; with the device at 24 um (its replica at 12 um) -2.67% and -3.08%, and
  G's ripple 109 to 140 mV in place of 145 to 183 mV. Leads of 55 kohm in place of 45 kohm were
  tried as well and did not help: R3/R4 0.74 and 181 mV at code 61, 85 C and 1.08 V (scratch copy).
  The wider device was kept; its start-up at tt, ss_cold and ff_hot settles in 76.5, 78.5 and
  121.4 us (startup bench, scratch copy).
- Result: the drift bench's box at the trimmed codes 35, 55 and 10 ran -2.35 to +1.03% at tt, -2.98
  to +1.22% at ss_cold and -2.70 to +1.24% at ff_hot, so the row is met (`signoff sim
  signoff/bacora.toml drift --corner tt,ss_cold,ff_hot` on commit 18a55cd, extracted core; -2.93% at
  the same point on 6bf4da6). The supply's share there is now +1.50% from 1.08 to 1.32 V at code 55:
  the core alone on the high rail +1.36%, the signal ground alone -1.92%, both +1.82%, the amplitude
  loop alone -0.47%, the bias, start and comparator -0.004% (`make budget`'s `signoff sim
  benches/design.toml drift_supply --corner ss_cold --samples 0 --at temp=85` on commit 18a55cd with
  the bench as committed after it, extracted core).

## sim: disabled operating point converged only through the transient fallback
- Failed: with EN low the operating point of every oscillator run fell back to a transient one at
  tt and ss_cold after dynamic and true gmin stepping and source stepping had failed, which cost
  about 3,900 Newton iterations of the 29,600 of a clock run at tt (op-only decks made from the
  folder of `signoff sim signoff/bacora.toml clock --corner tt` on f5cedfc, codes 0, 36 and 63,
  extracted core; ff_hot converged).
- Cause: with every bias off most nodes sat on leakage alone, too little at ss_cold to set them
  against the solver's gmin. Scratch op decks at ss_cold, code 0, schematic core, with rshunt from
  1e10 to 1e13 ohm showed which nodes move: first each conveyor's load mirror (D, O) and its output
  and copy branches, then the bias lines, the comparator's loads, the signal ground's divider and
  level shift, and the amplitude loop. No pin of a conveyor can set O while VG is at VSS, since its
  pairs' inputs and tails are off: a 1 nA trickle into IB1 to IB3 still fell back at ss_cold.
  Holding VG at VDD instead converged, but VG then has to fall at enable, and at ff, 85 C and 1.08 V
  it was still 82 mV above its level at the release, 15 us after enable (scratch transient). A
  source node of the bias outputs pulled to VSS lets the short cascode leak about 150 nA at ff_hot,
  so those stacks are left to float.
- Fix: a pmos of 0.3/2 um per conveyor pulls O to VDD while EN is low (EN is a new pin of iccii_n
  and of the core), and switches driven by EN in the blocks: IB1, IB2, IB3 and IB5 to VDD (bias), VCP
  to VDD and VI, DT and VM to VSS (vgnd), both latch loads to VDD and the mirror to VSS (comp), and
  the nand's stack node to VSS (start). The amplitude loop has no enable; its nodes need nothing
  more. The rshunt of 1e15 ohm left the simulator options.
- Layout: drawn at the end of the conveyor's pmos row, the new device lengthened O's wire, whose
  wiring capacitance rose from 41.6 to 53.3 fF, and the clock moved -0.21% at tt and -0.40% at
  ff_hot (`signoff sim signoff/bacora.toml clock --corner tt,ss_cold,ff_hot`, extracted core). Drawn
  beside O's load device it adds 2.3 fF (3.0 fF of it to EN, which is quiet while running), and the
  clock is 101.02 kHz at tt and 120.98 kHz at ff_hot, against 101.03 and 121.02 kHz before.
- Result: with EN low the operating point converges by dynamic gmin stepping in 131 to 438
  iterations at tt, ss_cold and ff_hot, codes 0, 32, 36 and 63, with no mismatch and with seed 3,
  without rshunt (op-only decks of the same folder, extracted core). The idle current with EN low,
  from 20 us transients at code 36, is 46.5 nA at tt and 538 nA at ff_hot, against 59 and 679 nA
  before, most of it at ff_hot the trim switches' gate leakage (scratch decks, extracted core, with
  the pull-up added by hand to the extracted netlist).

## sim: run cost
- Failed: `.ci/run` took 80 min on a clean clone of f5cedfc (57 for the rows, 21 for the faults)
  against the 30 min aimed at.
- Cause: a clock run (280 us, 0.1 us step, extracted core) made 29,600 Newton iterations at tt, and
  the device models' load took 73 of its 89 s: 5,300 accepted and 1,300 rejected time points, the
  time points within 0.3 us of a CLK edge 35 a half cycle, and 3,900 iterations for an operating
  point that failed every stepping before the transient fallback (entry above). The drift bench
  repeated the production search (six to eight runs) in each of its twelve jobs, the range bench
  started the oscillator twice a seed, and the planted bank fault reran the whole model bench at every
  corner. Scratch runs of the clock deck on f5cedfc's netlist, each against the same deck with the
  release's options, at tt, ss_cold and ff_hot (frequency, duty points, V2's amplitude):
  - a 0.2 us step: -0.35% at tt and -0.23% at ss_cold, not kept;
  - reltol 2e-4: -0.017% and -0.09 duty points at tt, not kept;
  - chgtol 1e-13: 32% fewer iterations, but -0.015% and -0.085 duty points at ff_hot, not kept;
  - itl4 30: no change; trtol 12, 15 and 20: 8 to 15% fewer iterations, within 0.004% and 0.032
    duty points;
  - klu: 15% less time, within 0.0006%;
  - runs cut to 240 us: within 0.005% at code 36, but -0.067% at code 2 at ss_cold and -0.020% at
    code 61 at tt, whose envelope is still settling, not kept;
  - codes 2 and 61 in one run with the trim step at 240 us, measured 200 us after it: code 61 at tt
    +0.017% and code 2 after code 61 at ss_cold -0.032%. A 640 us run at code 61, tt, shows the
    envelope still ringing: its last ten cycles at 280 us lie 0.007% below the settled frequency.
- Fix: klu and trtol=15; the disabled state's own operating point (entry above); range runs code 2
  for 280 us, as before, then steps the trim inputs to 61 through their 1 kohm drivers and runs
  240 us more; the start-up bench restarts at 306 us and stops at 606 us; the bank fault is caught
  by a bench of its own (model_bank, seconds a corner); the model bench runs the predicted code and
  both its neighbours side by side after its fit runs. The accuracy bench (`make accuracy`) compares
  each changed run with its release form on the same netlist.
- First clean-clone run (commit 3fc0f98): 38.2 min, 257 min of user CPU; the rows took 32.2 min and
  the faults 4.3 min, most of them the logic bench's rerun for its planted fault (three cases at a
  time; 5.2 min among the rows). The trim and drift searches then started from codes 16 and 48: 64 drift runs.
  The runs were 60 to 90 s each (`benches/run_cost.py` on that run), and the model bench, which
  starts late in the row order, ran alone for its last 5 min.
- Second clean-clone run (commit 92f414b): 31.4 min, 214 min of user CPU, but the range row failed
  at ff_hot, sample 8, -0.36%. That commit drew the bank switches as four fingers of 10 um in place
  of eight of 5 um: each finger extracts as a device of its own, so the netlist lost 48 of its 534
  transistors (a clock run at tt took 15% less time with two fingers, 72 fewer devices, scratch runs
  side by side), and the clock moved +0.01 to +0.02% (`signoff sim signoff/bacora.toml clock
  --corner tt,ss_cold,ff_hot`). With fewer devices every seed draws another mismatch sample, and
  the range's margin at ff_hot is about 2.3 sigma (the release's 100 seeds): sample 8 drew f(2) at
  100.36 kHz. Two fingers of 20 um had failed LU.b before that, 12 parts of the switches' N+ up to
  21.24 um from a tie (`make latchup` in `.ci/run` on a clean clone of b6fa74c). The switches are
  back at eight fingers, whose draws the first run passed; the range's yield belongs to the work on
  margins as yield (R3-3).
- Kept from the second run: the searches start from the reset code and predict the second code from
  the schematic bank's R(code) at its operating point, three runs at tt and five at ss_cold and
  ff_hot, where the conveyors' compression moves the best code three codes from the prediction; the
  logic bench runs its eight cases side by side (the faults took 1.7 min in place of 4.3) and the
  model bench its runs five at a time (7.8 min in place of 9.3). The flow, last in the row
  order and 5.4 min long, most of it global and detailed routing, runs on four threads.
- Third clean-clone run (commit af7623a, switches at eight fingers): 32.4 min, 230 min of user CPU,
  every row met; the rows took 29.4 min and the faults 1.6 min, the flow 4.9 min. The miss of the
  30 min aimed at stands in `signoff/pending` with what the rest would take (README, run cost).
- Fourth attempt: the drift bench's box points at a corner share its trim search (a deck with the same
  input as a finished run of the same bench takes that run's files, `benches/macro.py`; benches share
  no runs): 30 of its 64 runs taken. Clean clone of 9fac230, nothing else on the machine: 34.9 min and
  230.5 min of user CPU, against 36.9 min and 267 min on ed9f3a2 (whose model bench had gained codes 52
  and 58 and the bank at 64 codes); the rows took 31.4 min, the faults 1.6 min, and the model bench's
  transients the last ten. Not met.
- The same commit's circuit on another day's machine (8 cores of an AMD EPYC at 2.0 GHz, 8 MB of
  shared L3 cache): a clean clone of b268f77 (9fac230's circuit and benches), empty HOME, nothing else
  running, took 63.3 min and 431.6 min of user CPU, exit 0 (SIGNOFF PASS for the drawn core, OPEN for
  `signoff/bacora.toml` with 21 of 26 rows and 4 of 4 faults); a 280 us clock run alone costs 99 s at
  tt there. A count of the running processes every 10 s found 70 of the run's 510 core-minutes idle:
  21 in the first 5 min (set-up, the drawn core's checks), 20 from 5 to 15 min, while the trim
  bench's three searches ran one run at a time and the drift bench's four box points at a corner
  waited on their one shared search (five ngspice runs on eight cores), and 28 in the last 10 min
  (the model bench's last runs alone, then the flow and the planted faults).
- Fifth attempt (commit b18708b): the searches run the predicted code and its neighbours side by side
  (the trim bench both neighbours, the drift bench the code and the one above it, which the walk
  always reads), and the model bench its bank, ac, fit, check and bend runs in one round. The trim
  bench at ff_hot (`signoff sim signoff/bacora.toml trim --corner ff_hot`) ran the same five codes
  and found the same code 10 in three rounds in place of five; the model bench at tt printed the
  same figures as the clean-clone run. Its clean-clone time is not recorded here.
- What is left is the cost of a run, set by the transistors: the drawn core extracts each finger as a
  device, and 369 of the netlist's 540 transistors are its fingers. In a scratch copy of the tt clock
  run's netlist, the core's fingers that share all four nets and their size merged into one device
  each (144 devices in place of 369, 315 transistors in all) ran in 64.8 s in place of 99.3 s, side by
  side on one machine, at 100.847 against 100.867 kHz. A drawn core with fewer, wider fingers needs the
  conveyors' mirrors, drawn as 1 um units for their ratios, and the bank switches (eight 5 um fingers;
  four changed the range row's draws, two failed LU.b, entries above) drawn anew, and the range and
  duty rows' seeds run again.

## start-up: CLK edges inside the hold
- Failed: on 9dc0f83 at tt, CLK rose at 8.3 and 16.2 us and fell at 12.0 and 29.1 us after EN rose at
  5 us, before the first whole cycle at 34.1 us: four early edges, the shortest high 38% and the longest
  pulse 130% of the period; after the re-enable two early edges and a 115% pulse (startup bench,
  `signoff sim signoff/bacora.toml startup --corner tt`, extracted core).
- Cause: the comparator ran through the hold and followed V2 - VG (-143 to +7 mV while VG came up and
  overshot to 1.18 V), and once released, the kick's first half cycle of V2 was 3 us long.
- Fix, first form (commits 5a34d77 and 554610b): a HOLD input to comp: OUT held low, the INP-side
  load preset to vdd (the latch leaves the hold on the OUT-low side), the pair's gates held at VG, and
  CLK armed only after OUT's first high and the low after it. `signoff sim signoff/bacora.toml
  startup --corner tt` on 554610b: 0 early edges at both enables, shortest high 49.0%, shortest low
  49.4%, longest 51.5%; at ss_cold and ff_hot on 5a34d77: 0 early edges, shortest high and low 48.6%
  and 49.0%, longest 52.2%. Duty at tt, mismatch sample 1: 50.736% with 9dc0f83's comp, 50.747% with
  this one.
- Failed on the way: two cross-coupled nor latches of 0.15 to 0.3 um devices for the arming flipped
  inside one time step before their set input moved (gear, trtol=15 and trtol=7), so the arming
  states were made charge on 96 fF moved by 20 to 100 nA. That form then stopped ngspice:
  `signoff sim signoff/bacora_core.toml core_clock --corner tt,ss_cold,ff_hot` on c387493's comp (with
  the start block's stronger hold switches below) ended in "timestep too small" at node iref at 29.1
  us at tt and 31.9 us at ss_cold, near the arming's first set. With the doubled-R core (below) the
  same bench stopped so at ff_hot at 32.8 us, and its deck ran through with 9dc0f83's comp in place.
- Fix, as built: the hold alone (OUT low, the INP-side load to vdd, the pair's gates at VG), without
  the arming stage, and CLK from the buffer as before. The start block's hold switches are four times
  as strong (1/0.5 um in place of 0.5/1 um, the same gate area and so the same charge). Figures in the
  README and the datasheet (startup bench: early_edges, shortest_high_pct, shortest_low_pct,
  hold_offset_mv, rows clean_start, clock_high_time, clock_low_time and hold_offset).

## sim: the logic bench's Icarus logic not found in a path with upper case
- Failed: in `.ci/run` on a clean clone of 25d2c88 (under $TMPDIR/tmp.7sSBKA1Jw1), three of the logic
  bench's eight runs used no processor time from their start and the bench timed out after 20
  minutes, so logic_bench gave no value; on a clean clone of f3da19b (under $TMPDIR/tmp.6I22kA4v5F) all
  eight ran to 100 ms with no logic in them ("the search did not settle"), and the planted fault
  aimed at logic_bench could catch nothing.
- Cause: ngspice lowercases a d_cosim model's arguments, so sim_args named
  $TMPDIR/tmp.6i22ka4v5f/.../trim_search.vvp, which does not exist ("Unable to open input file",
  "mismatched XSPICE/co-simulator input counts: 4/0"; a five-line deck in a folder named CaseTest does the
  same). gdb on a stopped run of the first clone showed the main thread in pthread_cond_wait under
  ivlng's Cosim_setup and the Icarus thread in pthread_cond_wait under run_vvp: the bridge's
  start-up waiting on an Icarus that had not opened its input. The paths of the earlier clean-clone
  runs, whose logic bench passed, were not recorded.
- Fix: `bacora/production.py` copies the compiled logic into each run's folder as logic.vvp and names
  it there, relative to the folder ngspice runs in; a name with upper case is refused
  (tests/test_production.py). `signoff sim signoff/bacora.toml logic --out` into a scratch folder whose path has upper case: 0
  failures. Kept beside it: run_ngspice ends a run that has used under 0.5 s of processor time in its
  first 60 s, notes it in the run's log, and runs it again, at most three times in all before it
  fails (tests/test_cosim_stall.py with a stand-in ngspice), so that such a stop costs a minute and
  not the bench's 20.

## start-up: the first CLK high cut short, and V2 off VG while held
- Failed: with the comparator's hold (above), at tt and ss_cold the first CLK high after the release
  was 31.5 to 35.2% of the period, 2 edges before the first whole cycle at each enable, and |V2 - VG|
  reached 45 to 53 mV while held (startup bench, `signoff run signoff/bacora.toml` on ec6f89e,
  extracted core); ff_hot was clean.
- Cause: VG overshoots to near VDD at power-up (1.18 V at 14 us at tt, EN at 5 us) and comes down at
  the sink's current into its own and the held core's capacitance, reaching 0.60 V at about 27 us;
  the release came at 25.3 us at tt (26.6 us at ss_cold) while VG still fell 50 mV, so V2 - VG, which
  the comparator sees, rose by it and cut the first high short. The 45 to 53 mV while held is V1 and
  V2 lagging VG's power-up edge (1.1 to 1.25 V/us) through the hold switches.
- Attempt 1 (4/0.13 um hold switches, the same gate area, delay unchanged): hold offset 7.6 mV at tt
  and 26.4 mV at ss_cold, still 2 early edges, shortest high 31.9 to 36.0% (`signoff sim
  signoff/bacora.toml startup --corner tt,ss_cold`).
- Fix: the delay capacitor 1.35 pF in place of 0.9 pF, so the release comes at 29.8 us (tt), 31.6 us
  (ss_cold) and 27.6 us (ff_hot) after enable, when VG is down; the ramp's current and the sink's both
  come from IREF, so the two times track. With it: 0 early edges at every corner at both enables,
  shortest high 49.4 to 49.9%, shortest low 48.6 to 49.3%, start-up 84.6 us (tt), 86.4 us (ss_cold),
  131.5 us (ff_hot) against 200 us (`signoff sim signoff/bacora.toml startup --corner
  tt,ss_cold,ff_hot`, 4/0.13 um switches). With the 1/0.5 um switches and the new delay the edges were
  clean as well (0 early edges, shortest high 49.4%), and the hold offset 45 to 53 mV.
- Left open then, hold offset: with 8/0.13 um switches 3.6 mV at tt and 11.8 mV at ss_cold; with 4/0.13
  um 7.6 and 26.4 mV, and 0.75 mV at ff_hot. Each peak is at VG's power-up edge; after it, V2 stays
  within 0.84 mV (tt) and 2.36 mV (ss_cold). Built with 4/0.13 um, half the junction capacitance on
  V1 and V2 of the 8 um switch; the row stayed pending. What would meet it: VG rising without the
  overshoot (vgnd's M2 sources without limit while its loop comes up), not a larger switch.
- Why VG overshoots (scratch copies of the startup bench's deck at ss_cold on b268f77, 30 us, with
  vgnd's inner nodes saved): vgnd's two nmos bias lines come up at different speeds after EN. NB
  carries the gates of the eighteen sink units and the common-gate bias's copy, about 3.8 pF, and
  rises at 50 nA (0.08 V at 12 us, 0.29 V at 25 us); NB2 carries only its diode and XNX, and is at
  0.26 V by 12 us. So XNX pulls M2's gate down at 11.5 to 12.8 us while VCP, fed from NB, is still at
  VDD and the common-gate device that would hold the gate up is off: M2 turns fully on and VG goes from
  0.26 to 0.78 V in 0.8 us and on to 1.06 V at 15 us, then falls at the sink's current.
- Tried in the scratch copy, not built: a cmim of 30 by 30 um (1.35 pF) on NB2, so that it rises with
  NB. VG no longer overshoots (at most 0.53 V), but the loop now wakes after VI's ramp: VG sits at
  0.27 V until 18 us and then steps to 0.52 V in about 1 us, |V2 - VG| at most 18.7 mV; with 45 by 45
  um the step moves to 25 to 30 us, into the release, 24.3 mV.
- Fix (commit 37dd4bb): M2's gate held at VDD and M1's gate at VSS until the common-gate bias is up
  (OK: a copy of XPCB on VCP against about 4 nA from NB2; seven small devices). Then VI ramps at XPR's
  current, about 0.1 V/us, and VG follows it with no overshoot. `signoff sim signoff/bacora.toml
  startup --corner tt,ss_cold,ff_hot` (extracted core): hold offset 0.84, 1.01 and 0.78 mV at both
  enables, 0 early edges, shortest high 49.9, 49.7 and 49.4%, start-up 84.6, 86.4 and 131.5 us, as
  before. At ss_cold VG is within 13 mV of its final value at the release (scratch run), and still
  rising slowly. The new devices draw every later device's mismatch anew: the range and duty rows'
  seeds were run again (below, "range: the untrimmed frequency's mismatch spread").

## range: the untrimmed frequency's mismatch spread
- Failed: the range row's samples spread more than the passives explain. On the clean-clone run of
  9dc0f83 (`signoff run`, extracted core, the row at 27 C and 1.2 V), tt sample 10 has f(61)
  114.10 kHz against 122.63 to 126.23 kHz for the other nine (spare 14.10%), and ff_hot sample 9 has
  f(2) 91.19 kHz and f(61) 149.06 kHz against 92.28 to 96.78 and 129.33 to 141.24 kHz.
- How a seed acts: signoff's header loads the kit's `_mismatch` sections and sets `.option seed=N`.
  Each kit subcircuit draws when ngspice expands it: the MOS its w and l (4 nm and 2 nm, whatever its
  size), delvto (3.9 mV nmos, 2.2 mV pmos, over sqrt(W L / um2)) and factuo (0.5%, 0.33%, the same
  way); rppd and rhigh three draws each for their r3_cmc sheet resistance, width and length; cap_cmim
  one for its area. mm_ok=0 on an instance makes ngspice skip its draws, so every device after it
  in the netlist takes another value (a three-resistor deck shows it): the draws are one sequence in
  netlist order, and the extracted core's order is Magic's. A layout change deals every seed new
  values, as the four-finger switches of 92f414b did; a seed is not a part.
- Method: `benches/mismatch_groups.py` (`make mismatch`) gives the chosen devices held copies of the
  kit's subcircuits, which draw as often as the kit's and use the nominal (`w + 0*agauss(...)`), so
  every other device keeps its draw of the same seed. It reruns a range run folder's own deck with
  the edited netlist. Unheld, tt sample 10 gave 78.1638 and 114.0999 kHz, as CI did.
- Shift of f(2) and f(61) when a group's mismatch is held, against the run's own figures (commands
  `taskset -c 4,5 python3 benches/mismatch_groups.py --logged RUN --hold GROUP` on the folders of
  that clean-clone run):

  | held | tt 10: f(2) | f(61) | ff_hot 9: f(2) | f(61) | ff_hot 1: f(2) | f(61) |
  |---|---|---|---|---|---|---|
  | banks (rppd, rhigh, switches, buffers) | -0.02% | +0.03% | -0.20% | -0.23% | +0.07% | -0.07% |
  | conveyors | -1.47% | +9.40% | +3.53% | -8.48% | -0.37% | -0.50% |
  | R3 and R4 | +0.01% | +0.40% | | | | |
  | R3, R4, C1, C2, leads, vgnd, ampctl, bias, start, comp | | | -0.19% | -0.97% | | |
  | C1, C2, leads, vgnd, ampctl, bias, start, comp | -0.13% | -0.50% | | | | |
  | CC1 | -2.40% | +7.38% | +1.90% | -6.95% | | |
  | CC2 | +2.10% | +0.20% | +2.45% | -6.16% | | |
  | CC3 | -0.13% | +8.84% | -0.23% | -0.22% | | |
  | CC1's pair, tails, degeneration, load | -0.75% | +1.23% | +0.53% | +0.09% | | |
  | CC1's output and Z copy | -1.47% | +8.32% | +1.13% | -7.05% | | |
  | CC1's output devices (XMO, XMOC, XMX, XMXC, XMSO) | -0.34% | +0.96% | | | | |
  | CC1's copy (XMC, XMCC2, XMCC, XMCM, XMZM, XMZC, XMPZ) | -1.14% | +8.33% | | | | |
  | CC1's XMO and XMC | -0.70% | +8.25% | | | | |
  | CC1's XMX and XMPZ | -0.08% | +0.11% | | | | |
  | CC2's pair, tails, degeneration, load | | | +1.15% | -0.70% | | |
  | CC2's output and Z copy | | | +1.03% | +0.29% | | |
  | CC3's pair, tails, degeneration, load | -0.08% | +4.61% | | | | |
  | CC3's output and Z copy | -0.05% | +1.99% | | | | |

- Cause: the conveyors' draws, not the passives'. In both outliers CC1's output and Z-copy stage
  (XMO, XMOC, XMX, XMXC and the copy XMC to XMPZ, 55 extracted devices) moves f(61) by 7 to 8%: held,
  tt sample 10 rises from 114.10 to 123.60 kHz and ff_hot sample 9 falls from 149.06 to 138.55 kHz.
  In tt sample 10 the device is CC1's XMC, the pmos copy of the output device whose current CC1's Z
  mirror turns into V2's: held with XMO, f(61) rises 8.25%, held with the other copy devices 8.33%,
  while XMO with the other output devices gives 0.96% and XMX with XMPZ 0.11%. Its three fingers of
  0.9/4.5 um at 200 nA each set the gain of the Z current; ff_hot sample 9 was not split below CC1's
  output and copy stage. The banks move f by at most 0.23% and all passives, vgnd, ampctl and the bias block together by
  at most 1%. The typical sample moves by 0.5% at most. The shares do not add: in tt sample 10,
  holding CC1 alone or CC3 alone takes back 7.4% or 8.8% of an 8.6% shift, and in ff_hot sample 9
  CC2 as a whole takes back 6.2% while neither of its halves (its six bias devices were in neither)
  does. Such a shift follows a threshold, for example a class-A branch reaching its bias at code 61
  (R3-1's peak currents), which the conveyors' offsets move; this was not measured.
- Fix: open. The share to reduce is the conveyors' Z copy (XMC against XMO), at the high codes.
- The signal ground's start-up hold (commit 37dd4bb, seven devices in vgnd, entry "start-up: the first
  CLK high cut short") draws every later device's mismatch anew. Its range and duty rows' seeds, run
  again (`signoff sim signoff/bacora.toml range duty --corner tt,ss_cold,ff_hot`, extracted core):
  spare at least 10.21% at tt (mean 20.26%), 1.98% at ss_cold (mean 4.39%, sample 5) and 0.88% at
  ff_hot (mean 5.36%, sample 7: f(2) 99.12 kHz, f(61) 123.73 kHz), against 14.00%, 2.67% and 3.38%
  with the same seeds on b268f77: the row holds, and the new draws put one ff_hot sample within 0.9%
  of it, as the margin of about 2.4 sigma at ff_hot lets a draw do. Duty in the same run: 47.22 to
  51.47% at tt, 46.77 to 51.40% at ss_cold (sample 2), 48.13 to 51.16% at ff_hot.

## bias: the clock followed the reference current
- Failed: with IREF at 0.8, 1.0 and 1.2 uA the clock at the reset code moved -3.76% and +2.03% at tt
  (97.35, 101.16, 103.21 kHz at 0.813, 1.012, 1.210 uA), -2.42% and +1.25% at ss_cold (81.37, 83.39,
  84.44 kHz) and -6.53% and +3.51% at ff_hot (113.03, 120.92, 125.16 kHz), against 1% (`make iref`'s
  `signoff sim benches/design.toml iref --corner tt,ss_cold,ff_hot` on commit 89000f1, extracted
  core; the tt run's source was 0.12 V higher, hence its currents).
- Cause: the conveyors. With one block's lines at a time fed from a second bias cell on its own
  reference (`signoff sim benches/design.toml iref_parts --corner tt` on 89000f1, extracted core):
  conveyors alone at 0.8 and 1.2 uA -3.46% and +1.82%, amplitude loop -0.36% and +0.32%, signal
  ground -0.07% and +0.05%, start and comparator +0.02% and -0.01%. The amplitude moved little:
  108.7 mV at 1.0 uA, 112.7 and 106.1 mV with the conveyors at 0.8 and 1.2 uA, 109.6 and 108.1 mV with
  the amplitude loop's. Every current of a conveyor (pairs, output, copy, Z) comes from its one line,
  so their lag and class-A range both follow IREF, and the lead resistors cancel the lag at one bias.
- First attempt (commit 6f822fd): the conveyors' three lines from a beta multiplier in weak inversion
  in the bias block, five units against one with ten of the core's 50.6 kohm rppd units in the
  source of the five, so the lines carry n UT ln 5 / R (103 nA at tt, 83 nA at ss_cold, 149 nA at
  ff_hot, bias_cell bench) and the pairs' gm times R holds; a start-up from IREF's gate line that
  the multiplier's own copy turns off. The clock moved -0.43% and +0.33% at tt, -0.34% and +0.21%
  at ss_cold, -0.30% and +0.23% at ff_hot (`make iref`'s runs). But the reset code's clock went to
  101.29, 82.17 and 128.12 kHz, against 101.02, 83.41 and 120.98 kHz before (clock bench), and the
  untrimmed range at ss_cold lost its margin: with no mismatch (`signoff sim signoff/bacora.toml range
  --corner ss_cold,ff_hot --samples 0 --at temp=27 --at vdd=1.2`) f(61) at ss_cold fell from 104.98 to
  102.36 kHz (spare 4.98 to 2.36%) and f(2) at ff_hot rose from 94.17 to 95.28 kHz (spare 5.83 to
  4.72%); with 10 seeds at ss_cold samples 7 and 10 missed the row, -9.22% (f(61) 90.78 kHz) and
  -1.15%. The multiplier's current falls about 10% with wcs rppd at 27 C, and f(61) at ss follows
  the conveyors' current steeply there. Not kept.
- Second attempt (working copy of 6f822fd): six units in place of five, n UT ln 6 / R: 115 nA at tt,
  92 nA at ss_cold, 165 nA at ff_hot (bias_cell), about 100 nA at ss with wcs passives and 27 C, as
  from IREF before. Range at ss_cold, 10 seeds: samples 2 to 10 spare 3.20 to 6.92%, but sample 1's
  disabled operating point failed every stepping and the transient fallback. Op-only decks from
  that sample's folder: with the multiplier's stack middles (NBS, SG1 to SG3) left on leakage,
  dynamic gmin failed and source stepping converged; pulled to vdd while disabled, dynamic gmin
  converged at once. At vss those middles would let the wide tops leak into GP and the lines.
- Third attempt (commit ab834ad): the second with NBS and SG1 to SG3 pulled to vdd while disabled.
  IREF at 0.8, 1.0 and 1.2 uA: 102.01, 102.40, 102.70 kHz at tt (-0.38%, +0.29%), 82.79, 83.00,
  83.12 kHz at ss_cold (-0.26%, +0.15%), 128.93, 129.30, 129.56 kHz at ff_hot (-0.29%, +0.20%)
  (`make iref`'s runs). Clock bench: 102.40, 83.00 and 129.29 kHz (0.55% under the 130 kHz row at
  ff_hot). Supply current 11.40 uA at tt (10.10 before), 9.58 at ss_cold, 15.67 at ff_hot; idle
  53.3, 5.8 and 631 nA (46.6, 5.2 and 538 before). Loop phase margin at least 56.8, 62.6 and 46.8
  deg (CC3 at ff_hot, crossing 1.54 MHz). `signoff sim signoff/bacora.toml clock current loops
  --corner tt,ss_cold,ff_hot`. Range at ss_cold, 10 seeds: spare 3.68 to 7.85%, every disabled
  operating point converged without the transient fallback (`signoff sim signoff/bacora.toml range
  --corner ss_cold`). Kept. The rest of the 1% is the amplitude loop's share (about 0.35% at tt).
- Start-up of the third attempt: its lines took 36 us to reach 90% at ss_cold (bias_cell bench,
  `signoff sim signoff/bacora.toml bias_cell --corner tt,ss_cold,ff_hot`), since the stack middles
  now start from vdd, and the start-up bench's lowest signal node fell to 0.206 V at ss_cold (0.358 V
  with the first attempt), settling in 86.4 to 88.3 us. A start sink of 100 nA in place of 30 nA,
  with a copy of three units so that it still outruns the sink: the lines reach 90% in 20.6, 25.6
  and 12.5 us at tt, ss_cold and ff_hot, and at ss_cold the start-up settles in 47.6 to 61.3 us with
  the lowest signal node at 0.413 V (`signoff sim signoff/bacora.toml startup current --corner
  ss_cold`); supply current 11.48 uA at tt (`... current --corner tt`). The start-up bench at tt and
  ff_hot ran before this change: 83.3 to 93.5 us, lowest node 0.469 and 0.541 V.
  The clock after it: 102.40 kHz at tt and 129.28 kHz at ff_hot (`signoff sim signoff/bacora.toml
  clock --corner tt,ff_hot` on commit 2838a9c). Not run after the start-up change: iref, loops,
  range, and the clock at ss_cold; the drift rows were not run on any attempt.
- Not landed: the third attempt stays on its branch (commit 0b55231 records it), and the
  conveyors' lines still come from IREF, so the row stands in `signoff/pending` with the first
  figures above. Its reset-code clock at ff_hot is 0.55% under the clock_all row's 130 kHz, 6.9% above its
  value with the conveyors on IREF, since the multiplier's lines rise to 165 nA there; the untrimmed
  range at ff_hot and the drift with the banks' rhigh section, which was sized against the
  conveyors' drift on IREF, need their runs on this bias, and the architecture's bias block takes
  every current from IREF with no self-biased loop, which this departs from.

## core: the class-A branches and the hold at the high codes (three attempts, not landed)
- Failed: on 9dc0f83 the class-A branches starve at the high codes. Least current over a settled
  cycle against its mean (`signoff sim benches/design.toml classa --corner tt,ff_hot --schematic`,
  make classa, schematic core; the rule is 50%): at tt 43.3% in CC1's X stage at code 36 and 22.9%
  in VG's source at code 61; at ff_hot and code 61 0.19% in VG's source, 0.51% in CC1's X stage and
  2.4% in its Z copy. The model bench at ff_hot (`signoff sim signoff/bacora.toml model --corner
  ff_hot` on e1fcf51, extracted core): V2's amplitude rises from 116.5 mV at code 48 to 175.9 mV at
  code 61, f folds from 136.64 kHz at code 52 to 128.45 kHz at code 63, the model misses code 52 by
  -2.49%, and f(code) steps at most 0.93% (code 31) and at least -0.63% (code 57).
- Cause: the signal currents, the amplitude over the small R of the high codes, against class-A
  branches of 600 nA; at ff_hot the amplitude loop's reach ends where the branches clip.
- First attempt (R1 to R4 and the leads twice, C1 and C2 half; commits b705a4a to ff03932 on the
  trial branch). On the schematic, R 1.5 times left 40.6% (VG's source) and 43.4% (CC1's X stage) at
  ff_hot and code 61, R twice 58.6% and 59.7% (`classa --corner ff_hot --schematic`), and f(61) over
  f(2) rose from 1.52 to 1.84, with no compression. On the extracted core three things followed:
  ss_cold stopped oscillating, since the lead tuned for the first release over-compensated (ss_cold,
  code 36: 90 and 68 kohm decayed, 45 kohm grew slowly, 23 kohm settled at the set point); the X
  loops' phase margin fell to 27.5 deg at ff_hot (CC3), the X node's pole with 800 kohm of bank lying
  below the crossing (CO doubled 34.1 deg, a 500 kohm zero resistor in series with it 46.0 to 48.6
  deg); mp was halved with the doubled R3b. With the rhigh section at an eighth of R(36), a step of
  6.5 kohm (1.0% of R at code 63), the comparator's coupling at 800 kohm and 1 pF, a 0.15 pF kick and
  the hold without arming, `signoff run signoff/bacora.toml` in that branch's worktree on ff03932
  (extracted core, 367,270 um2) gave: steps at most 0.863% (tt, code 55) and 0.847% (ff_hot, code
  31), at least 0.638% and 0.642%; the model within 0.05% at codes 2, 36, 52, 58, 61 and the searched
  codes; amplitude 93.2 to 106.2 mV (tt) and 90.3 to 108.2 mV (ff_hot) over the run codes; the drift
  rows within -1.82 and +0.77% (9dc0f83: -3.00 and +1.24%); trimmed codes 35, 57 and 8; supply current
  10.12 uA; start-up 65.7 to 88.8 us with no early CLK edge at any corner. The drift at codes 2, 36 and
  61 at tt stayed within -1.55% (`signoff sim benches/design.toml drift_codes --corner tt` on
  0460f9e).
- It failed the range and duty rows: mismatch sample 4 stops oscillating at code 2 (range gave no
  value at tt with 7 CLK rises in 280 us, nor at ss_cold and ff_hot; duty none at ss_cold), and the
  model bench's ac run at ss_cold found a railed operating point at code 0 (V2 at 0.81 V, V1 and X3
  at 0.06 V) where the impedance at V2 never turns real. The other samples' range spare was 18.8 to
  22.3% at tt, 1.99 to 5.36% at ss_cold and 1.13 to 5.85% at ff_hot; duty 46.69 to 52.98%. In sample
  4, V2's dc sits 60 mV above VG, the conveyors' Z offset through R3, now twice, and X3 follows V2.
  The amplitude detector compares V2 and X3 with VG, so it reads that offset as amplitude: G stays
  100 mV below VG and mp kills the oscillation. About 27 mV of offset on both stops it with no swing.
- Second attempt (ff03932 with R3 and R4 back to the 50.6 kohm unit and mp as before, a working copy):
  sample 4 oscillates, but f(61) over f(2) at tt falls back to 1.49, f(2) spreads from 73.1 to 79.9
  kHz over ten seeds (`signoff sim signoff/bacora.toml range --corner tt --samples 10`), the reset
  code's clock drops to 91.4 kHz at tt and the signal ground's loop margin to 42.1 deg at ff_hot.
- Third attempt (7c9469e): the detector's reference from V2's own dc through 20 Mohm of rhigh and
  2 pF, preset to VG while held; the comparator's bias resistors at 20 Mohm, since 10 Mohm took 13% of
  R3's conductance at V2; the signal ground's compensation at 150 fF. Sample 4 oscillates at tt, but
  the rhigh bodies on V2 take the reset code's clock from 99.2 to 90.8 kHz, samples 2 and 3 give no
  clock at all, f(2) spreads from 69.9 to 76.2 kHz (range, tt, ten seeds) and the loops' worst margin
  is 45.3 deg (signal ground at ff_hot).
- Not landed: the released core stays, and its misses stand in `signoff/pending` (trim_step,
  trim_monotonic, model_bend, amplitude_codes, and the class-A rule). The doubled-R core needs a
  detector whose reference follows V2's dc without loading V2, or a dc servo of the conveyors' Z
  offset, before the range and duty rows hold at every seed.

## trim: steps against span
- A linear bank with every step at most s spans R(2) / R(61) of (1 + 61 s) / (1 + 2 s), 1.521 at
  0.9%. The released core's compression at the high codes lets its bank step 1.40% of R at code 63
  with frequency steps near 0.9% (0.93% at ff_hot, model bench), and its clock at the reset code is
  83.4 and 121.0 kHz at ss_cold and ff_hot, 1.451 apart, before mismatch. With the compression gone
  (the doubled-R core above), a 1.0% bank gave 0.85 to 0.86% steps at tt and ff_hot, and the range
  row's least spare over ten seeds was 1.99% at ss_cold and 1.13% at ff_hot: a 0.9% bank would
  leave less.

## fuse store, compact cut: a race decided by the isolation devices' edge
- Failed: seven parallel sg13_hv sense latches, precharged high while EN is low, with the isolation
  device between each nmos source and its link, read every bit of pattern 73 blown at tt, and with a
  sharper RD every intact link of pattern 0 blown at ss_cold (a scratch read deck at the corners'
  values, schematic).
- Cause: the nmos sources float up to about VDD - Vt during the precharge; when RD rises, that charge
  is dumped through the isolation devices while they are still in saturation, which screens the
  link's resistance, so the junction capacitance at each source decided (matching the shared
  reference device's fingers to the bit's flipped the result from blown to intact).
- Fix: the isolation devices sit above the nmos (between each output and its nmos's drain), so the
  node between rests at the link's or the reference's level and nothing is dumped; each side's
  isolation device is then source-degenerated by its link or the reference.

## fuse store, compact cut: the clamp's resistance shared by seven links
- Failed: with every link intact and VPP open, all seven read blown at ss_cold; with VPP at VSS
  through the tester they read right (scratch read deck, ss_cold, no mismatch).
- Cause: all seven read currents return through the VPP clamp, whose gate was still rising when RD
  fired: each link met about seven times the clamp's resistance, the reference side nothing.
- Fix: RD waits behind an RC lag until the clamp's gate is near VDD, and the shared reference path
  returns through a replica of the clamp on the same gate, so both sides meet the same shared
  resistance.

## fuse store, compact cut: sharp RD against the read-current limit
- Failed: the largest 20 ns mean of the store's VDD current was 52 to 57 uA at ff_hot with ten seeds
  (limit 50) while ss_cold read right; a weaker RD driver (6 um) brought ff_hot to 48.8 uA but read
  five bits wrong at ss_cold with mismatch (scratch read deck, patterns 0 and 127).
- Cause: in the 20 ns around RD at ff_hot, 0.99 pC: 0.36 pC into the isolation gates, 0.36 pC into the
  latches (the losing side's restore), 0.09 pC of the clamp gate still charging and about 0.19 pC of
  crowbar in the RD chain. At ss_cold the race needs RD's edge to be over before it, or the
  isolation devices' mismatch at low overdrive decides.
- Fix: the latches' pmos 1 by 4 um, so the losing side is restored over more than 20 ns (45.2 uA at
  ff_hot), a 96 fF capacitor on each output so the race outlasts RD's edge (without it nine of ten
  ss_cold seeds read a bit wrong), the clamp's charge finished and XRB's pull-down at 5 um length.

## fuse store, compact cut: read transients stopped on a step too small at VPP
- Failed: with read transients limited to 20 ns steps, 8 to 9 of 20 mismatch reads at tt stopped on
  'timestep too small, trouble with node vpp', just as RD's driver chain switched (RDB through 0.7 V;
  VPP, D and X at about 1 uV). Trapezoidal integration, vntol, abstol, gmin, cshunt, rshunt, itl4, a
  10 ohm or inductive tester path and plain resistors for the links or the level shifters' rhigh
  each moved which seeds stopped but none stopped it (2 to 9 of 20).
- Cause: not found; it comes with the chain's fast edges while the steps are long.
- Fix: read transients take steps of at most 5 ns: 0 of 20 stopped.

## fuse store, compact cut: one intact link read blown at ss_cold, and stops at 5 ns steps
- Failed: `signoff sim signoff/bacora_fuse.toml fuse --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
  --samples 10 -j 4` on 53916b7 (schematic): ss_cold sample 10 read bit 4 of pattern 0 (intact,
  VPP open) blown, and ff_hot sample 9 and sf_cold sample 7 stopped on a step too small at VPP
  with read steps of at most 5 ns (the same row on a50d2cd, one device fewer and so other draws,
  read every bit right).
- Cause: the intact read at ss_cold is the narrowest: the race must end after RD's edge; and the
  step failure of the note above, less often.
- Fix: 216 fF instead of 96 fF on each latch output (seed 10 read right; ten ss_cold seeds of the
  scratch read deck read right, ff_hot's largest 20 ns mean 44.1 uA), and read steps of at most
  3 ns (both stopped runs then completed, 14.6 and 16.1 s of one core).

## range and drift: parts with mismatch at the box's corners
- Failed: the drift and range rows held the three corner parts without mismatch, trimmed to codes
  35, 55 and 10, and the range at 27 C and 1.2 V. `make parts` (`signoff sim benches/design.toml
  parts_drift parts_range` on commit 2a4e8a1, eight fixed seeds at ss and at ff, extracted core): ss
  sample 2, trimmed to code 56, drifted -4.16% at 85 C and 1.08 V; f(61) at ss with wcs passives and
  1.08 V was 91.69 to 100.16 kHz at 85 C, seven samples under 100 kHz (-8.31% at sample 2), and
  100.94 kHz at least at 0 C; f(2) at ff with bcs passives, 0 C and 1.32 V reached 101.54 kHz
  (sample 7, -1.54%).
- Cause: at ss, 85 C and 1.08 V mp, behind 100 kohm, ran out of reach at the top codes, V2 grew to
  150 to 180 mV and f(code) folded (sample 5: 96.65 kHz at code 58 and 98.10 kHz at code 61, 152
  mV). The rhigh section, a fifth of R at code 36, left -2.6 to -4.2% at 85 C and 1.08 V. The
  span held 100 kHz at 27 C and 1.2 V only, while fast parts' f(2) rises about 2.5% from there to 0
  C and 1.32 V.
- Scratch runs (ss, wcs, sample 5, code 61, 85 C, 1.08 V, extracted netlist edited by hand): mp at
  72 um with its replica at 36 um gave 81.2 kHz and 235 mV, worse, since its gate capacitance on T3
  lags R3's path; the series resistor at 50 kohm 100.48 kHz and 140 mV, at 25 kohm 101.33 kHz and
  138 mV, without it 102.16 kHz and 137 mV. At 25 kohm f(2) at ff rose about 1% (99.12 to 100.11
  kHz, sample 7, 27 C, 1.2 V), so the span had to widen as well. The clock moves little with the
  amplitude itself: at tt, codes 2 and 36, it rose 1.1% from 66 to 104 mV and stayed within 0.1%
  up to 156 mV (detector pull-down at 0.80, 0.88 and 0.94 of the tails).
- Attempt 1: the series resistor at 25 kohm; the rhigh section at 132 kohm, a third of R at code
  36; the fixed part 298 kohm and the step 4.7 kohm (1.58% of R at code 63). `make parts` on a
  working copy: drift -2.79 to +1.46%, f(2) at ff, 0 C and 1.32 V at least 4.07% under 100 kHz, but
  f(61) at ss, 0 C and 1.08 V 99.86 kHz for sample 7 (-0.14%): the larger rhigh section moves the
  cold end down.
- Attempt 2, built (commit 8171176): C1 and C2 from an 11.95 um cmim unit in place of 12.10 um,
  which moves the clock up about 2%. `make parts`: drift -2.84 to +1.50% over the 64 box points;
  f(61) at ss and 1.08 V at least 1.80% above 100 kHz (sample 7, 0 C; 2.57% at 85 C); f(2) at ff,
  0 C and 1.32 V at least 2.19% below it (sample 1). `signoff run signoff/bacora.toml` met every
  locked row, and model_bend too (-0.42% at ff_hot), since the fold at ff_hot moved above code 60.
- Failed with it: the amploop bench (`signoff sim signoff/bacora.toml amploop --corner ss_cold`)
  found V2's cycles alternating at code 2 at ss_cold, 105.8 and 114.8 mV every other cycle to the
  end of its 400 us run; a scratch run of the same point gave peaks of 121.6 and 114.6 mV, troughs of
  -114.9 and -89.8 mV and CLK periods of 16.49 and 16.60 us: a period-two oscillation of the core,
  which the released circuit does not show on the same deck. Scratch runs with no mismatch (extracted core unless said): at ss it is there at codes 0 to
  16 at 0 C and 1.08 V and at code 2 at 27 C and 1.2 V, not at code 36; at tt and ff, 0 C, codes 2
  to 16, it is not. It comes with mp's reach, not with its gate's filtering: the ripple capacitor
  three and six times larger left it as it was, the zero resistor halved made it larger, 50 kohm
  gave 113.8 and 107.9 mV, 100 kohm with R3's tap one unit nearer V2 (reach 0.56 of R4) 102.3 and
  115.4 mV (schematic core), and with 100 kohm as released it decays.
- Attempt 3 (commit 7d4c08c): the series resistor back at 100 kohm with attempt 2's banks and
  capacitors. The alternation decays, and every locked row is met (`signoff run`, 22 of 26 rows),
  but `make parts` gave f(61) at ss, 85 C and 1.08 V 6.51% under 100 kHz (sample 4; samples 1 and 2
  -5.19 and -5.71%), the fold at the top codes again; drift -2.74 to +1.44%, f(2) at ff, 0 C and
  1.32 V at least 2.34% under 100 kHz. At ff_hot the clock again folds above code 52 (model_bend
  -2.45%, V2 186.7 mV at code 61).
- Trial, not built: a capacitor from mp's gate to T3 as large as the gate's to VDD (1 pF each), so
  that the gate follows half of T3's swing and mp's conductance holds over the cycle, with 25 kohm:
  no alternation at ss_cold, code 2 (116.4 mV every cycle), but the clock 2.8% lower at tt, code
  36, and at ss, 85 C and 1.08 V, code 61, the envelope wobbling between 131 and 142 mV through a
  500 us run (sample 1).
- Built: attempt 2 (commit e690828, 8171176's circuit). The rows of the specification hold at the
  codes that parts trim to; the alternation at ss's low and middle codes, where no ss part trims
  (52 to 58 in `make parts`), stands in `signoff/pending` (core-alternation). A mp whose conductance
  holds over the cycle without the bootstrap's wobble is the work left.
- Cost: the steps of f(code) grew with the span, to 1.10% at tt, 1.20% at ss_cold and 1.06% at
  ff_hot (trim_step, pending), and the drawn core from 182,561 to 198,405 um2. The fold at ff_hot
  is smaller but not gone: V2 is 136.7 mV at code 61 and f falls 0.78% from code 62 to 63
  (trim_monotonic, pending).
- Also seen: the model bench's ac run at ss_cold, code 0, converged to a second balance of the
  enabled circuit, with the signal ground's start-up hold still set, VG at 0.263 V and the core held,
  so the impedance at V2 never turned real. The earlier netlists converged to the running state on
  the same deck. The deck now sets a nodeset of VDD/2 on VG. The start from EN (startup bench)
  reaches the running state at every corner; whether that balance can hold a part at power-up was
  not analysed.

## loops: margins below 45 deg over the trim codes
- Failed: the loops bench ran code 36 alone, with the start block holding V1 and V2 on VG, and took
  the X loops by voltage injection alone. Over codes 0, 10, 36, 55 and 63, held and released, by
  combined voltage and current injection (the bench of this change on the circuit before it, without
  its shunt option, extracted core): the signal ground 34.0 deg at ff_hot, code 63, released (41.5
  at tt, 43.8 at ss_cold); CC1's X loop 40.3 deg at ff_hot, code 0, released, and 43.0 deg at tt,
  code 0, held; CC2 46.3 and CC3 46.8 deg at ff_hot.
- Cause, signal ground: the trim switches' channels hang on VG. An ac current into the core's VG pin
  (ff_hot, released) reads 1.8 pF at code 0, 2.7 pF at 36 and 4.5 pF at 63 about 1 MHz. With the
  23 kohm decoupling resistor that is a pole at 1.6 MHz, at the crossing, and the 8 pF decoupling
  capacitor was only 1.6 times the load, so VG was resistive over no band about the crossing.
- Cause, X loops: R1's bank is 0.6 Mohm at code 0, which with the X node's devices and CC3's Z
  devices on N1 puts the X node's pole near the crossing at 1 to 1.2 MHz.
- Tried, signal ground (scratch decks on the extracted core): M2's gate capacitor 12 um (216 fF, the
  crossing halved) gave at least 57.6 deg, but the buffer's output impedance at 100 kHz rose from
  0.69 to 0.77 kohm to 2.4 to 2.7 kohm (the buffer alone with a current into VG), against the 1 kohm
  of its budget: not kept. 24 pF and 12 kohm, with 2.6 Mohm at M2's gate: 50.7 deg.
- Tried, X loops (ff_hot, code 0, released): O's capacitor 12 um alone 43.2 deg; a resistor in series
  with O's capacitor: 44.1 deg at 0.24 Mohm, 48.4 at 0.83 Mohm, 47.2 at 1.19 Mohm, 44.7 at 1.55 Mohm.
- Fix: the decoupling capacitor 150 um (34 pF) with 12 kohm (23 before), and M2's gate network's resistor at
  1.9 Mohm (1.3 before); the buffer's output impedance at 100 kHz stays 0.69 to 0.78 kohm. In each conveyor, a
  0.83 Mohm rhigh in series with O's capacitor, a zero near 1.2 MHz; the drawn core grew from 198,405
  to 204,460 um2. Loops bench (extracted core): at least 47.9 deg at ff_hot (CC1, code 0,
  released), 49.8 at tt, 51.6 at ss_cold; the signal ground at least 55.2 deg.
- Cost: the clock at the reset code fell 0.4% (99.78 kHz at tt); hold_offset rose to 2.40 mV at
  ss_cold (1.04 before), VG being larger to settle at the release; the fold at ff_hot's top codes
  deepened, f falling 1.13% from code 62 to 63 (0.78% before; trim_monotonic, pending), while
  trim_step (1.19% at ss_cold) and amplitude_codes (+34.8% at ff_hot) moved a little the other way
  (model bench, make params on b94b119). The untrimmed range's least spare over the row's ten seeds
  is +1.56% at ss_cold (sample 3; +3.16%, sample 7, before); not analysed further.
- Also seen: released, the operating point at ss_cold fell to ngspice's 10 us transient fallback at
  about a third of the codes, which ends with the signal ground's start-up latch unset (VG at 0.2 V);
  tighter tolerances and nodesets alone moved the failures from code to code. The bench starts the
  solver at the running state, adds ngspice's rshunt of 10 Gohm, checks after each ac run that the
  operating point that run solved has the signal ground running (M1's current) and V1's hold switch
  in the state asked for, and prints -360 deg for a case that fails the check.
- Also seen: the model bench's transient at ss_cold, code 52, stopped on 'Timestep too small' at
  36.6 us (node IREF); the same deck with a largest step of 0.09 us runs through. benches/macro.py
  now runs such a deck once more so, and keeps both logs.

## fuse store, compact cut: reads after VDD ramps up from 0 V
- Failed: the bench (benches/fuse.inc, vdd0=1) starts each read from a DC operating point with VDD
  present at time 0. With VDD ramped up from 0 V before EN rises (a scratch read deck of the bench's
  drivers, schematic, not committed and not rerun for this note), at tt with link 0 alone swept a bit
  flips at about 990 ohm (MREAD 00), 1300 ohm (01) and 790 ohm (10), against about 480, 750 and 300
  ohm from a DC start; every link at 1333 ohm reads intact at MREAD 01 at tt; pattern 127 with links
  of 2 kohm / 1.5 reads 5 and 6 bits of 7 wrong at ss_cold (two mismatch samples), none from a DC
  start. EN rising 1 us or 19 us after the ramp, or from another driver, makes no difference.
- Cause: SRC, the node where the seven reference sides meet, returns to VSS through the clamp's
  replica, which is off while EN is low; so SRC floats, and after the ramp it sits about 0.2 V above
  VSS when EN rises (0.004 V from a DC start). The reference side starts the race behind.
- Also: MREAD 11 was written as 750 ohm; its switches give 1000 ohm in parallel with 660 ohm.
- Not mended: doc/fuse.md and the README state that the thresholds, the margin reads and the row
  fuse_pattern hold from a DC start only, and that the margin reads and pattern 127 fail after a
  ramp from 0 V; the store's pending row lists it.

## range: a slow mismatch sample under 100 kHz at the top end at ss and 1.08 V
- Failed: the whole macro on transistors (core extracted, IREF 1 uA with 1 pF on its pin, EN and
  TRIM from the kit's sg13g2_buf_1, 20 fF on CLK; scratch decks, not committed and not rerun for
  this note), eight fixed samples
  of their own, ss devices, wcs passives, code 61: at 0 C and 1.08 V 98.88 to 108.69 kHz, the slowest
  sample 1.12% under 100 kHz (99.90 kHz on the circuit before commit 8171176), and the same sample
  -0.69% at 85 C and 1.08 V, +0.95% at 27 C and 1.2 V. It is slow at every code and at ff too (f(2)
  88.53 kHz at ff, bcs, 0 C, 1.32 V against 93.12 kHz without mismatch).
- Cause: the top end's mean spare at ss and 1.08 V, about 4 to 4.5%, is only 2.3 to 2.6 times the
  sigma of f with mismatch; the shift of such a sample lies in what sets f at every code (the
  conveyors' draws, entry "range: the untrimmed frequency's mismatch spread" above), not in the top
  codes' headroom.
  The larger rhigh section of attempt 1 above lowered the cold end. The project's fixed samples (ten
  in CI's range row, eight in make parts) hold none this slow; the 100-seed yield run, the one that
  reaches that tail, had not been run on the circuit since 8171176.
- Now shown: `make range_top` (row range_top_tail of benches/design.toml; benches/range_top.sp, code
  61 from enable, whose f(61) agrees with benches/range.sp's within 0.009 points over samples 1 to
  8), commit 7308875, b94b119's circuit, extracted core: at 0 C mean +4.46%, sigma 1.92, samples 39
  (-0.47%) and 78 (-0.62%) under 100 kHz; at 85 C mean +4.02%, sigma 1.55, sample 91 (-0.71%) under.
  3 of 200 values; about 35 min on 8 cores. parts_range on the same commit: least +0.75% (sample 3,
  0 C), +0.92% at 85 C, f(2) at ff at least 1.73% under 100 kHz.
- Not mended, no circuit change tried in this entry: three attempts at the range are recorded above.
  A wider span (a larger bank step) raises the largest step of f(code) in proportion (trim_step,
  pending); a smaller spread needs larger conveyor copy devices, whose gates are most of O's
  capacitance, the X loops' compensation. The row stands in signoff/pending (range-top-tail) with the
  figures above.
