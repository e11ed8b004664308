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
fifth of R at the reset code in both banks takes up, with its -2300 ppm/K, most of the drift that the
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
    V1 --- Rc --- C1 --- VSS    V2 --- Rc --- C2 --- VSS    V2 --- R3a --- T3 --- R3b --- VG ;  Mp + 100k from T3 to VG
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

Figures from `signoff sim` runs of the benches on commit 18a55cd, the core being the extracted layout
in every bench (the bias, signal ground, amplitude loop, start block and comparator are schematics):
`signoff sim signoff/bacora.toml BENCH --corner tt,ss_cold,ff_hot` for clock, current, startup, loops,
duty, trim, drift and model, `--corner ss_cold,ff_hot` and then `--corner tt` for range, and
`--corner tt` for jitter, logic and reset. The flow row is from `signoff sim signoff/bacora.toml flow
--corner tt` on commit 6bf4da6, whose RTL and flow files are those of 18a55cd. The verdict of the
sign-off is the last line of `.ci/run`.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| clock_typ: clock at the reset code | 75 to 130 kHz | 101.03 kHz | tt | met |
| clock_all: the same at every corner | 75 to 130 kHz | 83.42 kHz (121.02 kHz at ff_hot) | ss_cold | met |
| supply_current | at most 12 uA | 10.55 uA | ff_hot | met |
| startup_time | at most 200 us | 122.6 us | ff_hot | met |
| envelope_spread | at most 2% | 0.045% | ff_hot | met |
| loop_phase_margin | at least 45 deg | 51.7 deg (signal ground) | ff_hot | met |
| duty_cycle, 10 seeds a corner | 45 to 55% | 45.97% (range 45.97 to 52.83%) | ss_cold, seed 3 | met |
| trim_error | -0.8 to 0.8% | +0.148% (code 35) | tt | met (ss -0.112% at code 55, ff -0.104% at code 10) |
| trim_neighbours | at least 0% | 0.556% | ff_hot | met |
| untrimmed_range, 10 seeds a corner | at least 0% | +1.15% (f(2) 98.85 kHz) | ff_hot, seed 9 | met (ss_cold +1.61%, tt +12.35% at least) |
| drift | -4 to 4% | -2.98% (code 55) | ss_cold, 85 C, 1.08 V | met (tt -2.35%, ff_hot -2.70% at 85 C, 1.08 V) |
| model_freq | -1 to 1% | -0.252% | ff_hot, code 36 | met |
| model_code | -1 to 1 code | 0 | every corner | met |
| logic_bench | 0 failures | 0 | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.117 ns | slow and fast, 5% derate | met |
| jitter (stretch) | at most 0.1% | 0.0679% (an estimate from .noise) | tt | met (gates nothing) |

The drawn core's own configuration, `signoff/bacora_core.toml`, checks its DRC, LVS (220 devices, 21
ports) and the core's clock; its verdict is in the output of `.ci/run`. Its area is 181,111 um2
(the GDS's bounding box, `make layout` on commit 18a55cd; reported only). The project's LU.b measure finds every part of N+
within 6.25 um of a substrate tie (`make latchup`). The planted faults: the swapped replica sink in the
amplitude loop (supply_current), the swapped trim bits of the drawn core (LVS), the bit-3 segment of the
schematic trim bank typed at bit 2's length (model_code), and two faults of the trim search, the
count left out of the reset branch (logic_reset) and a search step that skips a bit (logic_bench); `.ci/run` applies each to a copy
and requires its row to fail.

Design checks that no row holds, from the schematic core unless said otherwise: the drift at code 36
at tt by contributor (before the rhigh section: passives -0.83%, conveyors -2.12%, amplitude loop
-1.11%, switches and the rest -0.06% at 85 C; with a fifth of R as rhigh the total is -1.56% at 85 C
and +0.50% at 0 C), and Vx/Vy of -0.974 at VG and -0.949 at -100 mV at tt (cell bench). The
oscillation bench (`make checks`; `signoff sim signoff/bacora.toml oscillation --corner
tt,ss_cold,ff_hot` on commit 6bf4da6, whose C1 and C2 are 1.7% smaller than on 18a55cd, extracted
core) reads the R3/R4 at which the running core holds
from V2 and T3, and Mp's reach with its gate tied to VSS: the condition is 1.07, 0.95 and 0.68 at codes
0, 36 and 63 at tt, 1.10, 1.00 and 0.78 at ss_cold, and 1.03, 0.86 and 0.67 at ff_hot, against a
reach of 0.66 to 0.67. Mp covers it with 22.6 to 38.8% to spare at codes 0 and 36, but with 2.2% at
tt, 13.9% at ss_cold and 0.4% at ff_hot at code 63, where the amplitude is 128, 138 and 182 mV: at
ff_hot the amplitude loop loses its hold above code 48 (model bench on 18a55cd, 157 mV at code 56). The amplitude
loop's ripple at Mp's gate, 109 to 183 mV peak-to-peak in the runs of doc/design_failures.md, misses its
5 mV target. These stand in `signoff/pending`; `doc/design_failures.md` records each failure, its cause
and what was tried, `doc/crossings.md` the crossing runs, and `doc/design_review.rst` the review cases
with the runs that cover them. The datasheet, `doc/datasheet.md`, gives the figures at each corner, the
frequency before and after trim, the model against the transistors and the production procedure.

## Use

The project needs the sign-off command `signoff`, installed on the design machine with ngspice, Magic,
netgen, KLayout, OpenVAF, Icarus Verilog, Yosys, OpenROAD with the stock OpenROAD flow under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Its verdict is its last line; only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

| command | what it does |
|---|---|
| `make setup typical` | installs the Python tools, draws the core, then runs the whole circuit at typical: clock frequency, supply current and start-up |
| `make setup test` | the project's tests: the unit tests, the LU.b and wide-metal measures of the drawn core, `signoff run` on `signoff/bacora_core.toml` and `signoff/bacora.toml`, and the pending list |
| `make layout` | draws the core into `build/layout/core.gds` (`layout/core.tcl`, with the bent resistors from the kit's PCells) |
| `make plot` | `doc/core_layout.png` from the drawn core |
| `make checks` | the design checks that no row holds: conveyor cell, banks, growth from 1 mV, the oscillation condition against Mp's reach, comparator, start and bias blocks |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (`doc/crossings.md`) |
| `make budget` | the drift at code 36 by contributor, each group heated alone with the others at 27 C, and the supply's share at ss and 85 C, each group on its own rail, outside CI |
| `make accuracy` | the runs that CI makes against their release forms on the same netlist (simulator options, the two-code range run, the shorter start-up run), outside CI |
| `make latchup`, `make widemetal` | the project's own layout measures on the drawn core: LU.b, and the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) |
| `make model` | the model bench at tt: the Verilog-A model's parameters from block runs, the model against the transistors |
| `make logic`, `make reset`, `make flow` | the trim search's benches: around the model in ngspice with d_cosim, the Icarus reset run, the stock OpenROAD flow |
| `make params` | `model/params/*.json`, the model's fitted parameters at tt, ss_cold and ff_hot (generated by `model/params.py` from the model bench), outside CI |
| `make production` | the production procedure on the model at each corner: `python3 -m bacora.production --corner CORNER` |
| `make plots` | the datasheet's plots (`doc/plots.py`) from the model, start-up and drift-sweep runs, outside CI |

`.ci/run` runs `make setup` and `make test`. A single bench at a single corner runs with
`signoff sim signoff/bacora.toml BENCH --corner tt`. Note that `--samples 0` also drops a row's
`at` conditions, so add `--at temp=27 --at vdd=1.2` for the frequency rows.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `iccii_n`, `rbank`, `vgnd`, `bias`, `ampctl`, `start`, `comp`, `core` and `bacora_top` |
| `layout/` | `core.tcl` (Magic), `pcells.py` (the bent resistors), `fix_gds.py` (EXTBlock and nSD that Magic leaves out), `png.py`, and the project's own layout measures, `latchup.py` (LU.b) and `wide_spacing.py` (the space beside wide metal) |
| `benches/` | ngspice decks, their post-processing (`post.py`), the command benches `trim.py`, `drift.py`, `model.py`, `model_bank.py`, `jitter.py`, `logic.py`, `reset.py` and `flow.py` with `macro.py`, the budget, sweep and accuracy benches `drift_parts.py`, `drift_sweep.py` and `accuracy.py`, `design.toml` for the runs outside CI, and `run_cost.py`, which tabulates the runs of a finished `signoff run` |
| `bacora/` | measurement code (frequency, duty, cycle amplitude, settling and envelope spread from ngspice output), `search.py`, the benches' search for the code nearest 100 kHz, and `production.py`, the production procedure |
| `model/` | `bacora.va`, the Verilog-A model for OpenVAF; `params/`, its fitted parameters at each corner (generated) with their generator `params.py` |
| `rtl/`, `tb/` | `trim_search.sv`, the trim search; its Icarus benches (`reset_tb.sv`, `trim_search_tb.sv`) and the d_cosim wrapper |
| `flow/` | `config.mk` and `constraint.sdc` for the stock OpenROAD flow |
| `tests/` | unit tests of the measurement and search code and of the layout measures; `tests/cases/` holds hand-written inputs, `tests/faults/` the planted faults |
| `signoff/` | `bacora.toml` (kind models, every row), `bacora_core.toml` (kind analog, the drawn core), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design failure notes, the crossings record, and the plots with their generator `plots.py` |
