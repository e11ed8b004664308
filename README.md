# Bacora

Bacora is a 100 kHz sleep clock for the always-on domain of a processor on IHP SG13G2. It is a hard
macro of sg13_lv devices that runs from 1.08 to 1.32 V over 0 to 85 C and draws at most 12 uA. Its
core is a current-mode bandpass oscillator of three identical inverting second-generation current
conveyors (ICCII-) with grounded rppd resistors and cap_cmim capacitors, after Soliman, "Generation
of Oscillators from Current Mode Bandpass Filters Using Single Output ICCII", section 3. An amplitude
loop holds the sine near 100 mV, a hysteretic comparator squares it, and a 6-bit code on two
identical resistor banks trims the frequency. The core is drawn in Magic from the kit's device
generators, and every sign-off bench simulates its extraction.

Two additions to the reference's circuit set the frequency by the passives. An rppd lead resistor in
series with C1 and with C2 cancels the conveyors' lag: its lead, omega Rc C, equals Rc / R at the
oscillation, so it tracks the code and the passive corners as the lag does. A series rhigh section of a
third of R at the reset code in both banks takes up, with its -2300 ppm/K, the drift that the
conveyors and the amplitude loop add between 0 and 85 C.

## Block diagram

```
 IREF --> bias --(100 nA sinks)--> every block          EN --> start: hold, delayed release, kick
 vgnd: level-shifted FVF --> VG, the return of R1..R4 and Mp

            +---------- CC1 ----------+
    V1 ---->| Y                     Z |----> V2
            +----------X--------------+
                       N1 --- R1 bank --- VG          TRIM[5:0] --> R1 bank, R2 bank
                       ^ CC3.Z
    V2 ----> CC3.Y ;  CC3.X = X3 --- R4 --- VG
    X3 ----> CC2.Y ;  CC2.X = X2 --- R2 bank --- VG ;  CC2.Z ----> V1
    V1 --- Rc --- C1 --- VSS    V2 --- Rc --- C2 --- VSS    V2 --- R3a --- T3 --- R3b --- VG ;  Mp + 25k from T3 to VG
    ampctl: |V2 - VG| and |X3 - VG| --> integrator --> gate of Mp        comp: V2 against VG --> CLK
```

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |
| IREF | input | 1 uA into the macro | bench reference, not counted in the supply current |
| EN | input | CMOS | low: every block off, V1 and V2 held at VG, CLK low |
| TRIM[5:0] | input | CMOS, static | frequency rises with the code; reset (untrimmed) code 36 |
| CLK | output | rail to rail | drives 20 fF |

## Results

Figures from `signoff run signoff/bacora.toml` on a working copy of commit b94b119 before its model
bench's retry of a stopped transient and its comment edits, with an empty build folder (the tables it
leaves in `build/signoff/bacora/spec`), the core being the extracted layout in every bench (the bias,
signal ground, amplitude loop, start block and comparator are schematics). In that run the model
bench's transient at ss_cold, code 52, stopped on 'Timestep too small', so the model rows (model_freq,
model_code, trim_step, trim_monotonic, model_bend, amplitude_codes) are from `signoff sim
signoff/bacora.toml model --corner tt,ss_cold,ff_hot` on b94b119 (`make params`), where that run was
made again with a largest step of 0.09 us. Every locked row is met, and the project's rows that the
core misses stand in `signoff/pending`. `signoff run signoff/bacora_core.toml` on b94b119's drawn
core ends in `SIGNOFF PASS`.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| clock_typ: clock at the reset code | 75 to 130 kHz | 99.78 kHz | tt | met |
| clock_all: the same at every corner | 75 to 130 kHz | 80.27 kHz (123.36 kHz at ff_hot) | ss_cold | met |
| supply_current | at most 12 uA | 10.11 uA | tt | met |
| startup_time | at most 200 us | 104.8 us | ff_hot | met |
| envelope_spread | at most 2% | 0.149% | ss_cold | met |
| loop_phase_margin: four loops, codes 0, 10, 36, 55, 63, held and released | at least 45 deg | 47.9 deg (CC1's X loop, code 0, released) | ff_hot | met (tt 49.8 deg, ss_cold 51.6 deg; signal ground at least 55.2 deg) |
| duty_cycle, 10 seeds a corner | 45 to 55% | 52.99% (range 47.64 to 52.99%) | tt | met |
| trim_error | -0.8 to 0.8% | -0.500% (code 55) | ss_cold | met (tt -0.218% at code 36, ff -0.087% at code 12) |
| trim_neighbours | at least 0% | 0.130% | ss_cold | met |
| untrimmed_range, 10 seeds a corner | at least 0% | +1.56% (sample 3) | ss_cold | met for these samples (ff_hot +3.38%, sample 5); a slow mismatch sample misses the top end at ss and 1.08 V (below; signoff/pending) |
| drift | -4 to 4% | -1.73% (code 12) | ff_hot, 85 C, 1.08 V | met (tt -0.83% at 85 C, 1.08 V, ss_cold -1.41% at 0 C, 1.08 V) |
| model_freq (codes 2, 36, 61 and the searched codes) | -1 to 1% | -0.272% | ff_hot | met |
| model_code | -1 to 1 code | 0 | every corner | met |
| logic_bench | 0 failures | 0 | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.117 ns | slow and fast, 5% derate | met |
| jitter (stretch) | at most 0.1% | 0.0662% (an estimate from .noise) | tt | met (gates nothing) |
| model_bank (the project's own row) | -0.25 to 0.25% | -0.150% | ff_hot | met |
| clean_start: CLK edges before the first whole cycle | 0 | 0 at each enable | every corner | met |
| clock_high_time, clock_low_time | at least 40% of the period | 49.3% (ss_cold), 48.4% (tt) | ss_cold, tt | met |
| hold_offset: V2 against VG while held | at most 5 mV | 2.40 mV | ss_cold | met (tt 1.03 mV, ff_hot 0.55 mV) |
| model_bend: model at codes 52 and 58 | -1 to 1% | -0.378% | ff_hot | met (tt -0.12%, ss_cold -0.06%) |
| trim_step: largest step of f(code), 0 to 63 | at most 0.9% | 1.191% (code 55) | ss_cold | pending (tt 1.091%, ff_hot 1.058%) |
| trim_monotonic: smallest step | at least 0% | -1.132% (code 62) | ff_hot | pending (tt +0.75%, ss_cold +0.73%) |
| amplitude_codes: V2's amplitude over codes 2 to 61 | 100 mV +-15% | +34.8% (code 61) | ff_hot | pending (tt +15.6%, ss_cold +25.3%) |

The untrimmed_range and drift rows hold the three corner parts and the range row's ten seeds at 27 C
and 1.2 V. Parts with mismatch away from that point are a design run outside CI, `make parts` (rows
in `benches/design.toml`, eight fixed seeds at ss and at ff, extracted core): each sample trimmed at
27 C and 1.2 V by the search and held over the box, and the range's binding end where the clock is
slowest and fastest. parts_range on commit 7308875 (b94b119's circuit; `signoff sim
benches/design.toml parts_range`); parts_drift on commit 8171176's circuit (a working copy of it
before the model bench's nodeset, which that bench does not use), not run on b94b119's circuit,
whose signal ground and conveyors' compensation moved the clock at the reset code 0.4% lower. The
range's top end over the yield run's 100 fixed samples is `make range_top` (row range_top_tail, on
commit 7308875):

| row | limit | worst value | where | status |
|---|---|---|---|---|
| parts_drift: each sample trimmed at 27 C, 1.2 V and held over the box | -4 to 4% | -2.84% (sample 4, code 8) | ff, bcs, 85 C, 1.08 V | met (64 values, -2.84 to +1.50%) |
| parts_range_top: f(61) above 100 kHz at ss, wcs, 1.08 V, 0 and 85 C | at least 0% | +0.75% (sample 3) | ss, 0 C | met for these samples (+0.92% at 85 C); a slow mismatch sample misses the top end at ss and 1.08 V (signoff/pending) |
| parts_range_bottom: f(2) below 100 kHz at ff, bcs, 0 C, 1.32 V | at least 0% | +1.73% (sample 5) | ff | met |
| range_top_tail: f(61) above 100 kHz at ss, wcs, 1.08 V, 0 and 85 C, 100 seeds | at least 0% | -0.71% (sample 91) | ss, 85 C | not met, pending: 3 of 200 values under 100 kHz (0 C: samples 39 and 78, least -0.62%, mean +4.46%, sigma 1.92; 85 C: mean +4.02%, sigma 1.55) |

The model bench prints the steps of f(code) at its corner's own temperature and supply, from its
transistor runs (codes 0, 2, 16, 32, 36, 48, 52, 56, 58, 60, 61, 63 and the searched codes) and the
schematic bank's R at every code (`bacora/steps.py`: log f linear in log R between run codes, the bank
carrying the carries). The class-A rule, the drift at codes 2, 36 and 61 and the clock's move with
IREF are design runs outside CI (`make classa`, `make drift_codes`, `make iref`, each run on commit
8171176 and not since b94b119's compensation), as is `make yield`, whose range runs over 100 seeds gave 2.69 sigma of spare at ss_cold and
2.36 sigma at ff_hot, where two seeds missed, and whose duty runs over 100 seeds gave 3.98 sigma at
ss_cold and 5.93 sigma at ff_hot (commit 25d2c88, the circuit before 8171176; not run since); their
figures stand in `signoff/pending`. A trial core
with R1 to R4 twice and C1, C2 half met the class-A rule, the hold, 0.85 to 0.86% steps and a drift
within -1.82%, but one mismatch seed in ten stopped oscillating, and a trial bias for the conveyors
held the clock within 0.38% over IREF but left the range and drift unproven: neither is landed
(`doc/design_failures.md`).

model_bank holds the model's trim bank, which the model takes from the schematic, against the drawn
banks of the extracted core at the model's fit and check codes. With EN low the macro draws 48.4 nA at
tt, from the same run's transient before enable (`current.idle_na`), and its operating point
converges without ngspice's transient fallback at every corner without mismatch; of the mismatch
runs, one (range, ss_cold, sample 6) fell back to it, as the run notes.

The fuse-backed code store is built as a block of its own, not yet in the macro: seven one-time-programmable
links (the kit's rsil), each with an sg13_hv program device, a resistive level shifter and a sense latch
that races the link against a shared rppd reference at each rising EN (`spice/fuse.spice`,
`spice/fusebit.spice`, 136 sg13_hv transistors, schematic). Its configuration,
`signoff/bacora_fuse.toml`, judges the locked row fuse_pattern (bits read wrong after a pattern is
written and read back, ten seeds; signoff runs it at tt, as the lock names no corners for it); at the
five corners, `signoff sim signoff/bacora_fuse.toml fuse --corner tt,ss_cold,ff_hot,sf_cold,fs_hot
--samples 10` on commit cf11664 read all 50 runs right,
from a DC start with VDD present; after VDD ramps up from 0 V, pattern 127 with links of 2 kohm / 1.5
reads wrong at ss_cold. `doc/fuse.md` has its ports, circuit, bench and
figures; what it lacks (the macro's ports, its design checks, a planted fault, the programming logic)
is on the pending list.

The drawn core's own configuration, `signoff/bacora_core.toml`, checks its DRC, LVS (224 devices, 22
ports) and the core's clock; its last line on the drawn core of b94b119 is `SIGNOFF PASS`. Its area is 204,455 um2
(the GDS's bounding box, as that configuration reports it; reported only). The project's layout
measures of the drawn core, both in `make test`, find every part of N+ within 6.25 um of a substrate
tie (LU.b, `make latchup`), and no space under the wide-metal limits (`make widemetal`): Metal5 is
the only layer with a wide line beside a qualifying run, its least space 0.70 um against 0.24 um and,
beside its lines over 10 um, 0.6 um; the widest Metal1 lines are exactly 0.3 um, so none is wider;
Metal2 to Metal4 have wide shapes only as 0.4 um squares, which run beside nothing over 1 um; and the
core has no TopMetal2. The planted faults: the swapped replica sink in the amplitude loop
(supply_current), the swapped trim bits of the drawn core (LVS), the bit-3 segment of the schematic
trim bank typed at bit 2's length (model_bank), and two faults of the trim search, the count left
out of the reset branch (logic_reset) and a search step that skips a bit (logic_bench); `.ci/run`
applies each to a copy and requires its row to fail.

Design checks that no row holds, from the schematic core unless said otherwise: the drift at code 36
at tt by contributor (before the rhigh section: passives -0.83%, conveyors -2.12%, amplitude loop
-1.11%, switches and the rest -0.06% at 85 C; with a fifth of R as rhigh, the section before commit
8171176, the total was -1.56% at 85 C and +0.50% at 0 C), and Vx/Vy of -0.974 at VG and -0.949 at
-100 mV at tt (cell bench). The oscillation bench (`make checks`; `signoff sim signoff/bacora.toml
oscillation amploop --corner tt,ss_cold,ff_hot` on 8171176's circuit, extracted core) reads the
R3/R4 at which the running core holds from V2 and T3, and Mp's reach with its gate tied to VSS: at
ff_hot the condition is 1.05, 0.86 and 0.56 at codes 0, 36 and 63 against a reach of 0.55, and V2
is 145 mV at code 63; at tt and ss_cold it gives no figure, since with Mp behind 25 kohm the
oscillation at code 0 dies within two cycles once the gate is tied. The amplitude loop's ripple at
Mp's gate is 125, 98 and 74 mV peak-to-peak at codes 2, 36 and 61 at tt and 67, 52 and 41 mV at
ff_hot (amploop bench, same run) against its 5 mV target; at ss_cold the bench gives no figure,
since the core's cycles alternate at code 2 (105.8 and 114.8 mV every other cycle, and CLK's period
16.49 and 16.60 us in a scratch run), which they do at ss's low and middle codes, where no ss part
trims (`doc/design_failures.md`). These stand in `signoff/pending`; `doc/design_failures.md` records each failure, its cause
and what was tried, `doc/crossings.md` the crossing runs, and `doc/design_review.rst` the review cases
with the runs that cover them. The datasheet, `doc/datasheet.md`, gives the figures at each corner, the
frequency before and after trim, the model against the transistors and the production procedure.

## Run cost

`.ci/run` on a clean clone of commit af7623a, with an empty HOME, on this machine's 8 cores took 32.4
min and 230 min of user CPU: 0.3 min for the set-up and the unit tests, 0.1 min for the layout and
its measures, 1.1 min for the drawn core's configuration, 29.4 min for the rows of
`signoff/bacora.toml` and 1.6 min for its planted faults. The same run on a clean clone of commit
fc43059, whose circuit and benches are those of af7623a, took 31.9 min and 226 min of user CPU. On a clean clone of commit 9dc0f83, with the same circuit and benches, it took 31.6 min and 223
min of user CPU. On a clean clone of commit ed9f3a2 (the comparator's hold, the model bench at 64 bank
codes and codes 52 and 58, the rows of every code) it took 36.9 min and 267 min of user CPU, with
`SIGNOFF PASS` for the drawn core and `SIGNOFF OPEN` for `signoff/bacora.toml`, whose open rows
are all on the pending list. Since then the drift bench's four box points at a corner share one trim
search: a run whose deck, included files and models match a finished run of the same bench takes its
files (`benches/macro.py`, run_deck with reuse; benches share no runs), which takes 30 of the
bench's 64 runs. On a clean clone of commit 9fac230 (that, the start block's later release and the
logic's file name in lower case), with an empty HOME and nothing else running on the machine, it took
34.9 min and 230.5 min of user CPU: `SIGNOFF PASS` for the drawn core, `SIGNOFF OPEN` for
`signoff/bacora.toml` (21 of 26 rows met, the 5 open ones on the pending list, 4 of 4 faults caught),
31.4 min for the rows and 1.6 min for the faults. An earlier clean clone of f3da19b took 44.9 min
with other simulations on the machine and its logic bench failing (the path's upper case,
doc/design_failures.md). The specification aims at 30 min; the miss stands in `signoff/pending`. The
runs of its rows in the run of 9fac230 (`python3 benches/run_cost.py build/signoff/bacora` on that
run's folder; a run's time is from its deck to its log, with up to eight runs at once, and more while
the model bench runs five of its own; a run taken from a finished run of the same bench is counted
apart and costs nothing):

| bench | jobs | runs a job | runs | taken from a finished run | transient, us | mean run, s (slowest corner) | total, min |
|---|---|---|---|---|---|---|---|
| clock | 3 | 1 | 3 | 0 | 280 | 273 (ff_hot) | 10.4 |
| current | 1 | 1 | 1 | 0 | 280 | 168 (tt) | 2.8 |
| drift | 12 | 2 to 6 | 34 | 30 | 280 | 43 (ff_hot) | 23.1 |
| duty | 30 | 1 | 30 | 0 | 280 | 113 (ff_hot) | 39.9 |
| jitter | 3 | 2 | 6 | 0 | 280 | 109 (ss_cold) | 10.6 |
| loops | 3 | 1 | 3 | 0 | - | 151 (ss_cold) | 5.3 |
| model | 3 | 17 to 18 | 53 | 0 | 280 | 155 (ff_hot) | 130.6 |
| model_bank | 3 | 2 | 6 | 0 | - | 1 (ss_cold) | 0.1 |
| range | 30 | 1 | 30 | 0 | 520 | 146 (ff_hot) | 65.2 |
| startup | 3 | 1 | 3 | 0 | 606 | 162 (ff_hot) | 7.7 |
| trim | 3 | 4 to 6 | 16 | 0 | 280 | 54 (ff_hot) | 13.4 |
| all | | | | | | | 309.0 |

A command bench's runs count its operating-point and ac runs (bank, resonance) beside its
transients, and a drift job's box run. The times count the time a run waited for a core, so the
benches that ran beside the model bench (clock, current, duty, jitter, model) read high: the
oscillator run's own cost is the drift bench's, about 43 s at ff_hot, against the 35 s aimed at. The
logic bench (eight cases side by side), the reset run and the flow (on four threads, global and
detailed routing most of it) are not in the table. Since b94b119 the loops bench runs its four loops at five codes, held and
released, by two ac runs each: 8.1 min and 18.4 min of user CPU for its three corners side by side on a
working copy of b94b119 (`signoff sim signoff/bacora.toml loops --corner tt,ss_cold,ff_hot`). The model bench, whose rows come late in the
order, ran with only the jitter bench and then the flow beside it from 23 min on (the process list at
23 and at 32 min), so its transients set the run's last ten minutes.

On another day's machine (8 cores of an AMD EPYC at 2.0 GHz with 8 MB of shared L3 cache), a clean
clone of commit b268f77, whose circuit and benches are those of 9fac230, with an empty HOME and
nothing else running, took 63.3 min and 431.6 min of user CPU, exit 0, with the same verdicts
(`SIGNOFF PASS` for the drawn core; `SIGNOFF OPEN` for `signoff/bacora.toml`, 21 of 26 rows met, 4 of
4 faults caught): each run costs about twice the CPU time there (a 280 us clock run alone, 99 s at tt).
A count of the running processes every 10 s found 70 of its 510 core-minutes idle, most of them in
the first 15 min, while the trim and drift searches ran one run at a time, and in the last 10 min.
Since then (commit b18708b) the searches run the predicted code and its neighbours side by side and
the model bench runs its first fifteen runs in one round; a drawn core with fewer fingers is the lever
left (369 of the 540 transistors are the core's fingers, each extracted as a device; with those in
parallel merged, a scratch copy of the clock run took 64.8 s in place of 99.3 s). The steps are in
`doc/design_failures.md` ("sim: run cost"). On the same machine a clean clone of commit f92c754 (the
fifth attempt, the signal ground's start-up hold and the fuse store's configuration), empty HOME,
nothing else running, took 61.5 min and 404.2 min of user CPU, exit 0: `SIGNOFF PASS` for the drawn
core, `SIGNOFF OPEN` for `signoff/bacora.toml` (22 of 26 rows met, the 4 open ones on the pending
list, 4 of 4 faults caught) and `SIGNOFF PASS` for `signoff/bacora_fuse.toml`. On this day's
machine (8 cores), a clean clone of commit 780322c (the loops over five codes, held and released,
and their compensation), empty HOME, nothing else running, took 37.4 min and 234.0 min of user CPU,
with no make error, 350 tests passed: `SIGNOFF PASS` for the drawn core, `SIGNOFF OPEN` for
`signoff/bacora.toml` (23 of 26 rows met, the 3 open ones on the pending list, 4 of 4 faults caught)
and `SIGNOFF PASS` for `signoff/bacora_fuse.toml` (38.8 min and 239.0 min on d8e5352, 42.8 min and
249.9 min on 7b35dc0, the same circuit). The commit after it changes only this paragraph and the
pending list's ci-time row; its own run is the last one made.

The release (f5cedfc) took 80 min. The changes, and the three clean-clone runs that recorded them,
are in `doc/design_failures.md` ("sim: run cost"). Every run whose options or length changed was
compared with its release form on the same netlist (`make accuracy`, that is `signoff sim
benches/design.toml accuracy --corner tt,ss_cold,ff_hot` on commit d4e3a28, extracted core; the
differences in frequency, duty points and V2's amplitude, against bars of 0.01%, 0.05 points and 1%):

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| code 36, 280 us: klu and trtol=15 against the sparse solver and trtol=7 | -0.0074%, +0.035, -0.011% | -0.0003%, +0.003, -0.005% | -0.0010%, +0.005, -0.013% |
| code 2: the range run's first 280 us against its own run | -0.0003%, -0.003, +0.013% | +0.0006%, +0.003, -0.005% | -0.0015%, -0.027, -0.004% |
| code 61: 240 us after the range run's trim step against its own 280 us run | +0.0079%, +0.026, -0.019% | +0.0011%, -0.007, +0.003% | -0.0064%, +0.005, -0.086% |
| start-up settling, first start and restart: 606 us run against 806 us | 88.29, 88.15 us against 88.29, 88.15 us | 43.77, 67.81 us against 43.79, 67.80 us | 122.61, 122.61 us against 122.61, 122.60 us |
| envelope spread, first start and restart | 0.036, 0.022% against 0.033, 0.024% | 0.029, 0.025% against 0.024, 0.021% | 0.176, 0.163% against 0.037, 0.028% |

At code 61 at tt the 280 us run is itself still settling: in a 640 us run its last ten cycles at 280
us lie 0.007% below the settled frequency. At ff_hot the shorter start-up run ends while the
envelope's last ripple is still dying, so its spread reads 0.18% in place of 0.04% (limit 2%).

What the last 2.4 min would take: a cheaper oscillator run. The devices' load is over 80% of its
time (ngspice's `rusage` of the clock deck), and every finger of the drawn core extracts as a device
of its own, 369 of the netlist's 534 transistors, so that the bank switches alone are 96. Two fingers
a switch took 15% off a clock run, but fewer devices draw each seed's mismatch anew, and with four
fingers the range row's margin at ff_hot, about 2.3 sigma, lost sample 8 (-0.36%): the range's yield
comes first (R3-3). The CLK edges
cost about 35 time points a half cycle, and the amplitude loop's envelope at code 61 rings for 280
us, which sets the length of every oscillator run.

## Use

The project needs the sign-off command `signoff`, installed on the design machine with ngspice, Magic,
netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Its verdict is its last line; only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

| command | what it does |
|---|---|
| `make setup typical` | installs the Python tools, draws the core, then runs the whole circuit at typical: clock frequency, supply current and start-up |
| `make setup test` | the project's tests: the unit tests, the LU.b and wide-metal measures of the drawn core, `signoff run` on `signoff/bacora_core.toml`, `signoff/bacora.toml` and `signoff/bacora_fuse.toml`, and the pending list |
| `make layout` | draws the core into `build/layout/core.gds` (`layout/core.tcl`, with the bent resistors from the kit's PCells) |
| `make plot` | `doc/core_layout.png` from the drawn core |
| `make checks` | the design checks that no row holds: conveyor cell, banks, growth from 1 mV, the oscillation condition against Mp's reach, comparator, start and bias blocks |
| `make crossings` | each block's shortest bench, and the model bench for f(code)'s steps, at the corner crossings, outside CI (`doc/crossings.md`) |
| `make budget` | the drift at code 36 by contributor, each group heated alone with the others at 27 C, and the supply's share at ss and 85 C, each group on its own rail, outside CI |
| `make accuracy` | the runs that CI makes against their release forms on the same netlist (simulator options, the two-code range run, the shorter start-up run), outside CI |
| `make classa` | each class-A branch's least current over a settled cycle against its mean (VG's source and fold, each conveyor's X stage, copy and Z mirror) at codes 2, 36 and 61, on the schematic core, outside CI |
| `make drift_codes` | the drift over the box (0 and 85 C, 1.08 and 1.32 V) at codes 2, 36 and 61 at each sign-off corner, outside CI |
| `make iref` | the clock at the reset code with IREF at 0.8, 1.0 and 1.2 uA at each sign-off corner, outside CI (`iref_parts` in `benches/design.toml` feeds one block's bias lines at a time from a second reference) |
| `make parts` | eight fixed mismatch seeds at ss and at ff: each trimmed at 27 C and 1.2 V by the search and held over the box, and f(61) at ss, 1.08 V and f(2) at ff, 0 C, 1.32 V against 100 kHz (rows in `benches/design.toml`), outside CI |
| `make range_top` | f(61) at ss, wcs, 1.08 V, 0 and 85 C over the yield run's 100 fixed seeds (row range_top_tail in `benches/design.toml`), with each point's mean, sigma, least spare and the samples under 100 kHz, outside CI (about 35 min on 8 cores) |
| `make yield` | the range and duty benches over 100 fixed seeds at ss_cold and ff_hot, with each row's mean, sigma and margin in sigma (`bacora/yield_stats.py`); `SAMPLES=` and `CORNERS=` change the run, outside CI |
| `make mismatch` | each device group's share of a range run's frequency: the group's mismatch held at the kit's nominal while every other device keeps its draw of the same seed (`benches/mismatch_groups.py`), outside CI |
| `make latchup`, `make widemetal` | the project's own layout measures on the drawn core: LU.b, and the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) |
| `make model` | the model bench at tt: the Verilog-A model's parameters from block runs, the model against the transistors |
| `make logic`, `make reset`, `make flow` | the trim search's benches: around the model in ngspice with d_cosim, the Icarus reset run, the stock OpenROAD flow |
| `make params` | `model/params/*.json`, the model's fitted parameters at tt, ss_cold and ff_hot (generated by `model/params.py` from the model bench), outside CI |
| `make production` | the production procedure on the model at each corner: `python3 -m bacora.production --corner CORNER` |
| `make plots` | the datasheet's plots (`doc/plots.py`) from the model, start-up and drift-sweep runs, outside CI |

`.ci/run` runs `make setup` and `make test`; its time is in "Run cost" above. A single bench at a single corner runs with
`signoff sim signoff/bacora.toml BENCH --corner tt`. Note that `--samples 0` also drops a row's
`at` conditions, so add `--at temp=27 --at vdd=1.2` for the frequency rows.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `iccii_n`, `rbank`, `vgnd`, `bias`, `ampctl`, `start`, `comp`, `core` and `bacora_top` |
| `layout/` | `core.tcl` (Magic), `pcells.py` (the bent resistors), `fix_gds.py` (EXTBlock and nSD that Magic leaves out), `png.py`, and the project's own layout measures, `latchup.py` (LU.b) and `wide_spacing.py` (the space beside wide metal) |
| `benches/` | ngspice decks, their post-processing (`post.py`), the command benches `trim.py`, `drift.py`, `model.py`, `model_bank.py`, `jitter.py`, `logic.py`, `reset.py` and `flow.py` with `macro.py`, the budget, sweep and accuracy benches `drift_parts.py`, `drift_sweep.py` and `accuracy.py`, the design benches `classa.py`, `drift_codes.py`, `iref.sp`, `iref_parts.py` and `mismatch_groups.py`, `design.toml` for the runs outside CI, and `run_cost.py`, which tabulates the runs of a finished `signoff run` |
| `bacora/` | measurement code (frequency, duty, cycle amplitude, settling and envelope spread from ngspice output), `search.py`, the benches' search for the code nearest 100 kHz, `steps.py`, f(code) at every code from the banks' R and the run codes, `yield_stats.py`, the summary of `make yield`, and `production.py`, the production procedure |
| `model/` | `bacora.va`, the Verilog-A model for OpenVAF; `params/`, its fitted parameters at each corner (generated) with their generator `params.py` |
| `rtl/`, `tb/` | `trim_search.sv`, the trim search; its Icarus benches (`reset_tb.sv`, `trim_search_tb.sv`) and the d_cosim wrapper |
| `flow/` | `config.mk` and `constraint.sdc` for the stock OpenROAD flow |
| `tests/` | unit tests of the measurement and search code and of the layout measures; `tests/cases/` holds hand-written inputs, `tests/faults/` the planted faults |
| `signoff/` | `bacora.toml` (kind models, every row), `bacora_core.toml` (kind analog, the drawn core), `bacora_fuse.toml` (kind models, the fuse store's row), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failure notes, the crossings record, and the plots with their generator `plots.py` |
