# Fuse programming logic

The digital block, `rtl/bacora_logic.sv`, joins the trim search (`rtl/trim_search.sv`) and the fuse
programming sequence (`rtl/fuse_prog.sv`) on one 1 MHz reference clock, clk_ref. The search finds the
code nearest 100 kHz on the TRIM pins; the sequence burns it into the macro's one-time-programmable
store (VPP, PROG0..6, FSEL, MREAD0..1, FCODE0..5, FLOCK) and reads it back at both margins.

## Ports of bacora_logic

| port | dir | function |
|---|---|---|
| clk_ref | in | 1 MHz reference |
| rst_n | in | asynchronous reset, released in step with clk_ref |
| start | in | rising edge: a trim search |
| osc_clk | in | the macro's CLK, sampled through a two-flop synchroniser |
| burn | in | rising edge: burn the finished search's code (an error without one) |
| enable | in | the macro's EN when no sequence runs |
| fcode[5:0], flock | in | the store's outputs |
| trim[5:0] | out | the search's code, to TRIM0..5 (36 from reset) |
| search_done, count[11:0] | out | the search's end and its last window's count |
| en | out | the macro's EN: the sequence's while it runs, else enable, one clk_ref cycle later |
| prog[6:0] | out | one-hot program strobes to PROG0..6 |
| mread[1:0] | out | the read reference, to MREAD1..0 |
| vpp_on | out | asks the tester for VPP |
| fsel | out | to FSEL: high after a sequence that ended without error |
| prog_busy, prog_done, prog_error | out | the sequence runs; it has ended; it ended on a read that differed |

## The sequence

On a rising edge of burn with a finished search (fuse_prog's start and code_valid):

1. blank read: FCODE must read 36 and FLOCK 0;
2. the code fuses: a 10 us strobe of each fuse to be blown, code XOR 100100b, lowest first;
3. read at the high margin (MREAD = 01), then the low margin (10): FCODE the code, FLOCK 0;
4. FLOCK: one 10 us strobe of PROG6;
5. read at 01, 10 and 00: FCODE the code, FLOCK 1; then done with fsel high.

A read that differs in any bit stops the sequence at once: prog_error and prog_done rise, nothing more
is strobed, FLOCK is never blown after a bad code, and fsel stays low.

Timing, at clk_ref = 1 MHz (parameters in whole microseconds, scaled by REF_HZ):

| step | time |
|---|---|
| each read | EN low 10 us with MREAD set, EN high, FCODE and FLOCK sampled 40 us later (the store's read takes at most 2 us) |
| each programming phase | EN low; vpp_on high, 20 us for VPP to settle, strobes of 10 us with 2 us between, vpp_on low 2 us after the last, then 20 us before EN rises |
| the whole sequence | 6 reads and 2 programming phases: about 0.46 ms with 6 code fuses |

Protocol for the tester: VPP must be open or at VSS whenever EN is high, since the macro pulls VPP to
VSS while EN is high and no PROG is asserted. The tester raises VPP (2.5 V +-5%) when vpp_on rises,
within 20 us, and removes it (open or VSS) when vpp_on falls, within 20 us; EN is low throughout.
FCODE and FLOCK are sampled without a synchroniser: they have been still for 38 us when sampled.

## The model's fuses

`model/bacora.va` carries the store as simple state, not as a circuit (the kit has no fuse model,
and the store's circuit is not modelled):

- a fuse's link heats while its PROG is high and VPP is above 2.2 V, and is blown after 8 us of it,
  so a 10 us strobe blows it and a 5 us one does not; its link is 100 ohm intact (the store's budget at
  wcs and 0 C) and 2 kohm blown (the store's assumption);
- at each rising EN a read window of about 0.35 us latches each link against the reference that
  MREAD selects (550, 1000 or 300 ohm); the latches hold until the next rising EN;
- FCODE is the code fuses' latches XOR 100100b, FLOCK the seventh's; FSEL puts FCODE on the banks;
- VPP draws VPP / (link + 80 ohm) through a strobed link, and is pulled to VSS through 100 ohm while
  EN is high and no PROG is asserted.

Its limits: no read current, no supply current of the store, no level shifters or isolation devices,
no mismatch or corners of the links, no partial blow (a link is blown or not), and no check that EN is
low while a strobe runs (the logic bench checks that from the logic's record). The states relax by
0.1% a second, so that the operating point is defined.

## Figures

From the runs below on commit 0448839 (the RTL and model of this document; the logic bench's strobe
check as of 2c1ba9b), on this machine's cores 4 and 5 beside other work. All are on the
Verilog-A model, none on a schematic or a layout of the store.

Flow (`signoff sim signoff/bacora.toml flow`, the stock OpenROAD flow through detailed routing,
RCX parasitics, slow and fast Liberty corners with a 5% derate):

| figure | value |
|---|---|
| cells after synthesis | 1063 (14,943 um2); 1155 after clock tree (16,839 um2), 123 registers |
| die, core | 52,114 um2 (about 228 um square), 36,469 um2 core at 41% utilisation |
| route_violations | 0 |
| slack_ns (least of setup and hold over both corners) | 0.1213 ns (fast hold); setup 19.74 ns slow, 19.89 ns fast (the 20 ns bound on osc_clk) |
| slew, capacitance and fanout violators | 0 at both corners |
| flow to detailed route | 7.8 min on two cores |

Reset (`signoff sim signoff/bacora.toml reset`): unknown_outputs = 0 over the block's 34 output bits.

Logic bench (`signoff sim signoff/bacora.toml logic`, commit 2c1ba9b): failures = 0 over ten cases
in 840 s on two cores (two cases at once, about 140 to 170 s each). The sequence ends 0.39 to 0.44 ms
after the search, and the two cases that must fail stop 0.16 and 0.21 ms after it; the clock after the
sequence lies within 0.0021% of the model's equation at the code (with FSEL set in the eight cases
that pass, on the TRIM pins in the two that fail).

Model (`signoff sim signoff/bacora.toml model model_bank --corner tt`, before the store's ports on
25d2c88, after them on the working tree of 0448839): every figure equal in every printed digit
(model.freq_error_pct -0.1704, bend_error_pct -0.1263, code_error 0, largest_step_pct 0.9501,
smallest_step_pct 0.6678, amplitude_error_pct 19.574, model_bank.error_pct -0.0136), and the model's
frequency at each checked code (2, 35, 36, 37, 52, 58, 61) equal to 0.0001 kHz.

Production (`python3 -m bacora.production --corner C`, commit 2c1ba9b):

| corner | reset code, kHz | searched code | its clock, kHz (TRIM pins) | fuses read | FLOCK | clock with FSEL set, kHz (error) | sequence |
|---|---|---|---|---|---|---|---|
| tt | 100.8827 | 35 | 100.0336 | 35 | 1 | 100.0350 (+0.0350%) | fuses 0, 1, 2, FLOCK; 429 us |
| ss_cold | 83.3605 | 55 | 99.7630 | 55 | 1 | 99.7631 (-0.2369%) | fuses 0, 1, 4, FLOCK; 429 us |
| ff_hot | 120.7122 | 13 | 100.2357 | 13 | 1 | 100.2356 (+0.2356%) | fuses 0, 3, 5, FLOCK; 429 us |

The same command at tt with `--vpp 0` stops with `production: error: VPP missing: below 2.375 V during
the strobe of fuse 0 at 73.2330 ms`, exit 1 and no figure. The failures without a long run (a search
that never ends, a read-back that differs, a missing VPP, a sequence that never ends, FSEL not set)
are pytest cases in `tests/test_production.py` on hand-written records.

The planted fault `tests/faults/fuse_prog_strobes_not_reset.patch` (PROG left out of fuse_prog's reset
branch) was applied to a copy of commit 2c1ba9b: `python3 benches/reset.py` there gives
unknown_outputs = 14 against 0 without it. `signoff run --only` takes whole checks only, so the
faults check was not run on its own.

## Not done

- The datasheet does not yet describe the programming step.
- The sequence does not check VPP itself; the tester's supply is checked by production from the
  record (VPP at the pin at least 2.375 V through each strobe).
- A part whose blank read is not 36 with FLOCK low (a part already programmed, or a fuse blown
  before) is refused; there is no path to complete a partly programmed part.
