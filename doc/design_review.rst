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
       3 to 10 nA of systematic Iz + Ix at the corners.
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
     - ``cell`` (vx_vy, vx_vy_peak, vx_vy_trough). Tail mismatch at full swing is not yet run.
   * - R2
     - serious
     - Conveyor lag acts as negative damping that Mp across 0.35 R4 cannot cancel. The amplitude
       then grows until the conveyors clip.
     - Measured on transistors at tt, the core oscillates with R3 down to 0.84 R4 at the reset code.
       R3 is split into 0.5 R4 and 0.8 R4, so Mp with 100 kohm in series reaches 0.66 R4. That holds
       the amplitude at the reset code, but at the high codes the lag grows with 1/R and Mp runs out of
       reach, so the case still holds there and stays open.
     - ``startup`` (amplitude_mv, envelope_spread_pct), ``loops`` (crossing of each X loop)
   * - R3
     - serious
     - Conveyor gain error can use up the trim range's spare. With R linear in code, codes 2 to 61
       span at most 1.52.
     - Not changed. The cell bench gives Iz/Ix within 0.3% of -1. The MSB on C1 and C2 is not
       built.
     - ``range`` (spare_pct, ten seeds, every corner)
