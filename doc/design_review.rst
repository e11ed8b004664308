Design review
=============

The plan was reviewed twice before and during the first cut. Each finding below was worked as a
concrete case by hand, and the plan or the circuit was changed where the case held. The last column
names the bench or run that covers the finding; a bench listed here runs in ``signoff run
signoff/bacora.toml`` unless it says otherwise. Rows of the second review that are not closed also
stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1, B1
     - blocker
     - The bank's span R(2)/R(61) was 1.4922 against the 1.4938 that the kit's passive corners need,
       so codes 2 and 61 had no spare at ff and ss passives.
     - dR = 0.0072 Rt and Rmax = 1.258 Rt on both banks (R1 and R2 on one code, f ~ 1/R).
       The bank bench gives a span of 1.515 to 1.517 over the corners.
     - ``range`` (spare_pct, ten seeds, every corner), ``trim``, ``bank`` (span_2_61)
   * - L2
     - blocker
     - A plain flipped-voltage follower clamps VG near 0.47 V at tt with M1 in triode.
     - Level shifter between M1's drain and M2's gate, input from a replica-shifted divider.
     - ``loops`` (vgnd margin and phase margin), ``cell``
   * - B2, L5
     - blocker
     - Short bank switches see VDD/2 of gate drive and are nearly off at ss_cold.
     - Equal switches of 40/0.5 um, 260 ohm at ss_cold; each segment is its weight plus one
       switch's typical resistance.
     - ``bank`` (each step, largest step), ``drift``
   * - O1, L3
     - serious
     - Holding V1 at a rail while disabled gives a 0.6 V start transient and a length-dependent
       state after a short disable.
     - V1 and V2 held at VG until a bias-derived release, then a cmim charge-share kick. The
       amplitude device's gate is preset during the hold to where it just conducts.
     - ``startup`` (settle_us after enable and after 1 us of enable low)
   * - L4
     - serious
     - A PMOS across the whole of R3 acts as an exponential element at ss_cold.
     - The PMOS sits across R3b, at the VG end, with 100 kohm in series. Its n-well is at VG.
     - ``drift``, ``startup`` (envelope_spread_pct)
   * - B3
     - serious
     - An rhigh section in R1 and R2 widens the span needed beyond what 0.9% steps give.
     - No rhigh in the banks.
     - ``drift``, ``range``
   * - B4
     - serious
     - Small weak-inversion Z mirrors give about 23 mV of comparator offset sigma.
     - Z current copied through PMOS cascodes and stacked-diode NMOS cascodes. The cell bench gives
       3 to 10 nA of systematic Iz + Ix at the corners. On the extracted core the conveyors' dc
       offsets still reached the comparator (61.31% duty at ss_cold, seed 10), so its inputs are now
       coupled through 2 pF of cmim to gates held at VG, and it takes V2 against VG: 47.24 to
       52.03% over ten seeds at each corner (duty bench on commit 01d3f72).
     - ``duty`` (ten seeds at every corner), ``cell`` (offset_na)
   * - B5
     - serious
     - Amplitude plus offsets take N1 below the pair's floor at ss_cold.
     - The amplitude loop is set near 100 mV. The DDA pairs are degenerated.
     - ``startup`` (lowest_signal_v), ``duty`` at ss_cold
   * - O2
     - minor
     - A same-type Z copy gives an ICCII+, not the specified ICCII-.
     - The copy is mirrored once more. Iz/Ix = -1.001 to -1.003 at the three corners.
     - ``cell`` (iz_ix)
   * - O3
     - minor
     - 2 um wide rppd adds about 235 fF at N1 and X2.
     - All core resistors are 0.5 um wide.
     - ``startup`` at ss_cold, ``loops``
   * - O4
     - minor
     - Reset code 32 gave 97.4 kHz at tt.
     - Reset code 36. C1 and C2 were resized so that code 36 gives 100 kHz at tt with the
       conveyors' gain and node capacitance.
     - ``clock``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Each DDA pair sees the whole signal. In weak inversion a pair is 95% steered at 115 mV, so a
       2% tail mismatch moves X from 115 to 132 mV.
     - Each input device has its own 100 nA tail, and the two sources of a pair are joined by
       1 Mohm of rhigh. The linear range is about +-170 mV. Over +-100 mV at Y the cell's
       incremental gain stays within 0.94 to 0.99 at the three corners.
     - ``cell`` (vx_vy, vx_vy_peak, vx_vy_trough); ``duty`` (ten seeds at every corner). In the
       ss_cold sample with the widest duty (sample 9, schematic core), V2 and X3 differ by 19.7 mV of
       dc at the comparator, of which CC3's own X offset is -7.8 mV, with a 2A of 260 mV.
   * - R2
     - serious
     - Conveyor lag acts as negative damping that Mp across 0.35 R4 cannot cancel. The amplitude
       then grows until the conveyors clip.
     - Measured on transistors at tt, the core oscillates with R3 down to 0.84 R4 at the reset code.
       R3 is split into 0.5 R4 and 0.8 R4, so Mp with 100 kohm in series reaches 0.66 R4. At the high
       codes the lag grows with 1/R; rppd lead resistors in series with C1 and C2 (R2-1 below) cancel
       it there, and the amplitude is held from code 2 to code 61.
     - ``startup`` (amplitude_mv, envelope_spread_pct), ``loops`` (crossing of each X loop),
       ``amploop`` (amplitude at codes 2, 36 and 61), ``range``
   * - R3
     - serious
     - Conveyor gain error can use up the trim range's spare. With R linear in code, codes 2 to 61
       span at most 1.52.
     - The cell bench gives Iz/Ix within 0.3% of -1, so the spare goes to the conveyors' compression
       at the high codes instead. The banks' step is 4.2 kohm on a fixed 301 kohm, so R(2)/R(61) is
       1.80. The MSB on C1 and C2 is not built.
     - ``range`` (spare_pct, ten seeds, every corner)

Revision 2
----------

The first cut on transistors showed where the plan's budgets did not hold. Each item was reworked and
is covered as below.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - blocker
     - The resonator loop lags about 0.15 rad at 100 kHz. The damping that this needs grows as 1/R,
       beyond Mp's reach at the high codes, and the frequency stops rising with the code.
     - A 45 kohm rppd lead resistor in series with C1 and with C2, whose lead equals Rc/R at the
       oscillation and so tracks the code and the passive corners.
     - ``range``, ``trim``, ``amploop`` (amplitude at codes 2, 36, 61), ``oscillation`` (R3/R4 at
       which the core holds against Mp's reach, codes 0, 36, 63, make checks)
   * - R2-2
     - serious
     - Mp's gate ripples 80 to 210 mV in every cycle, so Mp is switched at 2f.
     - Not met. A four-phase square-law detector, a second pole, and a two-phase square-law
       detector with a reference from IREF were tried and not kept (doc/design_failures.md).
     - ``amploop`` (ripple and amplitude at codes 2, 36, 61), ``startup`` (envelope_spread_pct)
   * - R2-3
     - serious
     - Vx/Vy is -0.974 at VG and -0.949 at -100 mV, a loop gain near 38.
     - Not met. Three size variants were tried (doc/design_failures.md); a gain of 200 needs another
       gain stage. Iz/Ix stays within 0.3% of -1.
     - ``cell`` (vx_vy, vx_vy_peak, vx_vy_trough, iz_ix), ``loops``
   * - R2-4
     - serious
     - The clock fell 4.2% from 27 to 85 C at tt, most of it not from the rppd.
     - A drift budget by contributor, each group heated alone with the others held at 27 C. A series
       rhigh section of a fifth of R at code 36 in R1 and R2 takes up most of the active drift.
     - ``drift`` (the box at every corner, extracted core), ``drift_parts`` (make budget)
   * - R2-5
     - serious
     - With EN low, and in the loops bench with EN high, the operating point converged only through
       ngspice's transient fallback, and the CC1 loop gave no crossing at ss_cold.
     - The loops bench starts the solver at the running state with a 10 Gohm shunt at every node,
       and fails a case whose ac runs solved with the signal ground or hold wrong. With EN low, VG
       is pulled to VSS, each conveyor's O to VDD, and the blocks' bias lines, latch loads, divider
       and stack nodes to a rail, so the operating point converges by gmin stepping.
     - ``loops`` (every corner); every oscillator run (signoff notes a transient fallback);
       ``current`` (idle_na, EN low, from the transient)
   * - R2-6
     - serious
     - The trim and drift benches found their code by a prediction and a local descent, which stopped
       on a local maximum at ss_cold.
     - Both predict the code from two runs (the period is linear in the code), then walk to the code
       with the target between it and its neighbour, and keep the nearer (bacora/search.py, with its
       tests). The trim bench then simulates both neighbours; the drift bench runs the box at the
       found code. The model bench runs the production search, MSB first, on the model.
     - ``trim``, ``drift``, ``model`` (code_error)

Review of Revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - One ripple pole at 5 kHz for 5 mV of ripple gives an envelope time constant near 114 us at
       ss_cold.
     - Four-phase rectification was tried and failed on V1's and N1's dc offsets; not met (R2-2).
     - ``amploop``, ``startup``
   * - V2
     - blocker
     - With the lead, f(61) is 99.6 kHz at ss and wcs passives, and f(61)/f(36) is 1.163 against the
       bank's 1.219.
     - Steps of 4.2 kohm, so the bank's span outgrows the compression; f(2) and f(61) simulated at
       every corner before layout and again on the extracted core.
     - ``range`` (ten seeds at every corner), ``trim``
   * - V3
     - serious
     - A model from the corrected expressions alone misses the compression at the high codes by about
       four codes.
     - The model takes the small-signal resonance at codes 0 and 63 for the corrected expression and
       the large-signal shift of the running circuit at codes 0, 16, 32, 48, 56, 60 and 63, linear
       in R between them; it is compared with the transistors at codes 2, 36 and 61, which no fit
       uses. A quadratic shift through three codes failed (doc/design_failures.md).
     - ``model`` (freq_error_pct, code_error at every corner)
   * - V4
     - serious
     - A loop gain of 200 at VG still gives about 1% at -100 mV, and the class-A device keeps little
       bias at the trough at code 61.
     - Not met (R2-3).
     - ``cell``
   * - V5
     - serious
     - The amplitude is 138 mV at ss, and the detector's threshold grows 19% from 27 to 85 C.
     - A reference from IREF and rppd with matched square-law detectors was tried and not kept
       (R2-2). The threshold's drift is measured in the drift budget (amplitude loop -1.1% at 85 C).
     - ``amploop``, ``drift_parts``

Revision 3
----------

The first release stood every row at the nominal corners' trimmed codes. The third review worked the
work beyond it; its findings are covered as below as each part is built.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-D3
     - serious
     - A linear bank with every step at most 0.9% spans R(2)/R(61) of at most 1.52 against the
       passives' 1.494, and the rhigh section's corner raises the need to 1.59 before mismatch; at
       the released R the class-A rule needs about 3 uA more bias.
     - Tried on a branch, not landed: R1 to R4 twice and C1, C2 half, the rhigh section an eighth of
       R(36), a 1.0% bank. It met the class-A rule, the hold, 0.85 to 0.86% steps and a drift within
       -1.82%, but doubled the offsets at V2 and X3 that the amplitude detector reads, and one seed
       in ten stopped oscillating; three attempts are in ``doc/design_failures.md``. The released
       core's steps (0.93%), fold and class-A figures stand in ``signoff/pending``.
     - Rows trim_step, trim_monotonic, model_bend and amplitude_codes (model bench, every corner in
       CI); ``make classa``, ``make drift_codes``, ``make crossings`` (model bench at the
       crossings on commit 25d2c88: largest steps 0.93 to 1.01%, the fold above code 55 at
       ff_hot_low and ss_bcs_cold), untrimmed_range; ``make yield`` (range over 100 seeds: 2.69
       sigma at ss_cold, 2.36 sigma and two misses at ff_hot)
   * - R3-D4
     - serious
     - The comparator takes V2 against VG and sees A, down to 85 mV: 17 mV of offset gives 43.6%
       duty; the budget was written for 2A.
     - Budget at the floor: at most 4.4 mV of offset sigma in total. The comparator is unchanged
       but for its hold; over ten seeds at ss_cold the duty's sigma is 0.79 points at 118 mV of
       amplitude, about 2.9 mV of offset in all (``signoff run`` on commit ec6f89e); over 100 seeds
       1.25 points, about 4.6 mV, above the budget written for the 85 mV floor, while the duty holds
       3.98 sigma at ss_cold and 5.93 sigma at ff_hot at the amplitude the loop sets (duty runs of
       ``make yield`` on commit 25d2c88).
     - duty_cycle row (ten seeds at every corner, extracted core); ``make yield`` (duty over 100
       seeds at ss_cold and ff_hot)
   * - R3-D5
     - serious
     - About 250 oscillator runs of 60 to 110 s each on 8 cores take 31 to 57 minutes of transients
       alone, against the 30 minutes that CI aims at.
     - A disabled state whose operating point converges; klu and trtol=15; the trim and drift
       searches from the reset code and the banks' R(code), then a walk; codes 2 and 61 in one range
       run; a shorter start-up run; the bank fault aimed at a short bench of its own; the logic and
       model benches' runs side by side. The runs whose length or options changed were compared
       with their release forms. Not met: the README gives the time and what the rest would take.
     - The README's run cost (a clean-clone run with its commit, and ``benches/run_cost.py``),
       ``accuracy`` (make accuracy, outside CI)
   * - R3-D7
     - serious
     - Mismatched parts at the box's corners: drift -4.16%, f(61) 91.7 kHz at ss, 85 C, 1.08 V.
     - Mp's series resistor 25 kohm, rhigh a third of R(36), 4.7 kohm step, 11.95 um C unit.
     - ``make parts``
   * - R3-D8
     - serious
     - Away from code 36 margins fell below 45 deg: trim switches load VG (34.0 deg), R1's bank
       moves CC1's X pole (40.3 deg).
     - 34 pF, 12 kohm decoupling; a zero at each O.
     - ``loops`` (five codes, held, released)
   * - R3-D9
     - serious
     - After VDD ramps up from 0 V, the fuse store's SRC floats while EN is low: bits flip above
       the references; 1333 ohm links read intact at MREAD 01.
     - Not mended; doc/fuse.md states it.
     - None yet (signoff/pending, fuse-code-store)
   * - R3-D10
     - minor
     - At ss, 1.08 V a slow mismatch sample's f(61) falls under 100 kHz: 3 of 100 seeds, least -0.71%;
       CI's ten seeds miss it.
     - Not mended; listed pending.
     - ``make range_top`` (100 seeds, 0 and 85 C)
