# Bacora: 100 kHz sleep clock for IHP SG13G2

Reference manual of the hard macro. Each figure names the run that made it and its source: the
**extracted core** (the drawn core's extraction, with the other blocks as schematics), the
**schematic**, or the **model** (`model/bacora.va`). Runs are `signoff` runs of this repository:
"CI" is `.ci/run` on a clean clone (`signoff run signoff/bacora.toml`), "sim" is
`signoff sim signoff/bacora.toml BENCH --corner ...` on the working tree named beside it.

## Description

Bacora is a 100 kHz clock for the always-on domain. Its core is a current-mode bandpass oscillator of
three identical inverting second-generation current conveyors (ICCII-) with grounded rppd resistors
and cap_cmim capacitors (Soliman, "Generation of Oscillators from Current Mode Bandpass Filters Using
Single Output ICCII", section 3). Two identical 6-bit resistor banks, R1 and R2, on one code trim the
frequency; rppd lead resistors in series with C1 and C2 cancel the conveyors' lag, and a series rhigh
section in each bank takes up most of the drift of the conveyors and the amplitude loop. An amplitude
loop (full-wave detector, PI integrator, triode PMOS across part of R3) holds the sine near 110 mV, and
a hysteretic comparator squares V2 against VG, both coupled through cmim, into CLK. A SystemVerilog trim search
(`rtl/trim_search.sv`) sets the code in production by counting CLK against a reference clock.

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
    V1 --- Rc --- C1 --- VSS    V2 --- Rc --- C2 --- VSS    V2 --- R3a --- T3 --- R3b --- VG ;  Mp from T3 to VG
    ampctl: |V2 - VG| and |X3 - VG| --> integrator --> gate of Mp        comp: V2 against VG --> CLK

 trim_search (logic, outside the macro): clk_ref, rst_n, start, osc_clk = CLK --> code[5:0] = TRIM, done, count
```

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |
| IREF | input | 1 uA sunk into the macro | bias reference, not counted in the supply current |
| EN | input | CMOS | low: every block off, V1 and V2 held at VG, CLK low; 46.6 nA at tt |
| TRIM[5:0] | input | CMOS, static | frequency rises with the code; reset (untrimmed) code 36 |
| CLK | output | rail to rail | drives 20 fF |

Trim search (`trim_search`): clk_ref (1 MHz), rst_n (asynchronous, released in step with clk_ref),
start (a rising edge begins a search), osc_clk (CLK, through a two-flop synchroniser), code[5:0]
(reset 36), done, count[11:0] (the last window's CLK edges, 1024 at 100 kHz).

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | 0 to 85 C |
| process | sg13_lv devices, tt, ss and ff, with the kit's typical, bcs and wcs passives |
| reference IREF | 1 uA |
| CLK load | 20 fF |
| trim reference clock | 1 MHz (at least) |

The sign-off corners are tt (tt devices, typical passives, 1.2 V, 27 C), ss_cold (ss, wcs passives,
1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 85 C).

## Results

Figures from `.ci/run` on a clean clone of commit 25d2c88 with an empty HOME (`signoff run
signoff/bacora.toml` inside it; the tables it leaves in `build/signoff/bacora/spec`), the core being the
extracted layout in every bench (the bias, signal ground, amplitude loop, start block and comparator
are schematics). In that run the logic bench gave no value: the clone's path had upper case, which
ngspice lowercased in the name of the compiled logic, so the logic never started; the runner now
copies the logic into each run's folder under a lower-case name (`bacora/production.py`,
doc/design_failures.md), and the logic_bench figure is from `signoff sim signoff/bacora.toml logic
--out` into a scratch folder whose path has upper case, on the commit that does so. Every other locked row is met, and the
project's rows that the core misses stand in `signoff/pending`. `signoff/bacora_core.toml`'s last
line in the same run is `SIGNOFF PASS`.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| clock_typ: clock at the reset code | 75 to 130 kHz | 100.87 kHz | tt | met |
| clock_all: the same at every corner | 75 to 130 kHz | 83.28 kHz (120.78 kHz at ff_hot) | ss_cold | met |
| supply_current | at most 12 uA | 10.10 uA | tt | met |
| startup_time | at most 200 us | 131.5 us | ff_hot | met |
| envelope_spread | at most 2% | 0.164% | ff_hot | met |
| loop_phase_margin | at least 45 deg | 47.0 deg (signal ground; `signoff sim signoff/bacora.toml loops` on 37dd4bb) | ff_hot | met |
| duty_cycle, 10 seeds a corner | 45 to 55% | 46.77% (range 46.77 to 51.47%; `signoff sim signoff/bacora.toml range duty` on 37dd4bb) | ss_cold | met |
| trim_error | -0.8 to 0.8% | -0.287% (code 10) | ff_hot | met (tt -0.018% at code 35, ss -0.247% at code 55) |
| trim_neighbours | at least 0% | 0.190% | ff_hot | met |
| untrimmed_range, 10 seeds a corner | at least 0% | +0.88% (sample 7; the same run) | ff_hot | met (ss_cold +1.98%) |
| drift | -4 to 4% | -2.99% (code 55) | ss_cold, 85 C, 1.08 V | met (tt -2.36%, ff_hot -2.71% at 85 C, 1.08 V) |
| model_freq (codes 2, 36, 61 and the searched codes) | -1 to 1% | -0.246% | ff_hot | met |
| model_code | -1 to 1 code | 0 | every corner | met |
| logic_bench | 0 failures | 0 | | met |
| logic_reset | 0 unknown outputs | 0 | | met |
| flow_violations, flow_slack | 0, at least 0 ns | 0, 0.117 ns | slow and fast, 5% derate | met |
| jitter (stretch) | at most 0.1% | 0.0679% (an estimate from .noise) | tt | met (gates nothing) |
| model_bank (the project's own row) | -0.25 to 0.25% | -0.116% | ff_hot | met |
| clean_start: CLK edges before the first whole cycle | 0 | 0 at each enable | every corner | met |
| clock_high_time, clock_low_time | at least 40% of the period | 49.4%, 48.6% | ff_hot, tt | met |
| hold_offset: V2 against VG while held | at most 5 mV | 1.01 mV (`signoff sim signoff/bacora.toml startup` on 37dd4bb) | ss_cold | met (tt 0.84 mV, ff_hot 0.78 mV) |
| trim_step: largest step of f(code), 0 to 63 | at most 0.9% | 1.084% (code 47) | ss_cold | pending (tt 0.950%, ff_hot 0.931%) |
| trim_monotonic: smallest step | at least 0% | -0.629% (code 57) | ff_hot | pending |
| model_bend: model at codes 52 and 58 | -1 to 1% | -2.42% | ff_hot | pending (tt -0.13%, ss_cold -0.14%) |
| amplitude_codes: V2's amplitude over codes 2 to 61 | 100 mV +-15% | +75.8% (code 61) | ff_hot | pending (tt +19.6%, ss_cold +34.4%) |

Source of every figure above: the extracted core with the other blocks as schematics, except
model_freq and model_code (the model against the extracted core) and the logic and flow rows (the
trim search's RTL and its routed netlist).

## Frequency before and after trim

Before trim, at the reset code 36 (the clock row of the clean-clone CI run of commit af7623a,
extracted core, no mismatch): 101.02 kHz (+1.02%) at tt, 83.41 kHz (-16.59%) at ss_cold and
120.98 kHz (+20.98%) at ff_hot.

After trim, as the specification's trim rows take it: each process corner with its passives at 27 C
and 1.2 V, the code nearest 100 kHz found on the transistors (a run at the reset code, a second code
predicted from the bank's R(code), then a walk until the target lies between a code and its
neighbour), then both neighbours of its code (the trim rows of the same CI run, extracted core, no
mismatch):

| process, passives | trimmed code | frequency | trim_error (limit +-0.8%) | trim_neighbours (limit >= 0%) |
|---|---|---|---|---|
| tt, typical | 35 | 100.132 kHz | +0.132% | 0.599% |
| ss, wcs | 55 | 99.895 kHz | -0.105% | 0.697% |
| ff, bcs | 10 | 99.879 kHz | -0.121% | 0.522% |

The frequency steps near the trimmed codes, from the model bench's running circuit on the same commit
at the sign-off corners (ss_cold at 0 C and 1.08 V, ff_hot at 85 C and 1.32 V), are 0.76 to 0.77% at
ff_hot (codes 12 to 14), 0.87 to 0.88% at tt (codes 34 to 36) and 0.90 to 0.96% at ss_cold (codes 54
to 56), before the changes of the CI run above, which moved the clock by under 0.03%. The step from
code 55 to 56 at ss_cold exceeds the specification's 0.9%; the trim rows, at 27 C and 1.2 V, hold
there, with trim_neighbours at 0.697% at ss.

The production procedure on the model at the sign-off corners themselves (0 C and 1.08 V for
ss_cold, 85 C and 1.32 V for ff_hot) is in "Production procedure" below: +0.88, -16.64 and +20.71% before trim,
+0.03, -0.24 and +0.24% after.

## Drift over temperature and supply

The specification's drift row: the frequency at the code trimmed at 27 C and 1.2 V, at each corner of
the box 0 and 85 C by 1.08 and 1.32 V, against the trimmed frequency (limit +-4%). From the drift
row of the clean-clone CI run of commit af7623a, extracted core, no mismatch:

| process, passives | code | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|
| tt, typical | 35 | +0.15% | +1.04% | -2.36% | -1.39% |
| ss, wcs | 55 | -0.07% | +1.22% | -3.00% | -1.54% |
| ff, bcs | 10 | +0.51% | +1.24% | -2.71% | -1.93% |

The widest point is slow and hot at the low supply. There the supply moves the frequency by about 3%,
through the core's headroom at the signal ground's level (doc/design_failures.md, "drift: the
supply's share at ss and 85 C").

The clock at the reset code at tt (`signoff sim benches/design.toml drift_sweep --corner tt` on commit
18a55cd, extracted core): 101.66, 101.03, 100.21 and 99.13 kHz at 0, 27, 55 and 85 C (1.2 V), that
is +0.62% to -1.88% from 27 C; 100.56 and 101.47 kHz at 1.08 and 1.32 V (27 C), -0.47% and +0.44%.

![drift](drift.png)

## Start-up, duty and supply current

From the same run (clock, current and startup rows, extracted core, reset code 36, no mismatch):

| corner | clock | start-up (CLK at full swing, envelope settled) | envelope spread | V2 amplitude | CLK edges before the first whole cycle | shortest CLK high | V2 against VG while held |
|---|---|---|---|---|---|---|---|
| tt | 100.87 kHz | 84.6 us | 0.031 to 0.032% | 108.7 mV | 0 | 49.9% | 0.84 mV |
| ss_cold | 83.28 kHz | 86.4 us | 0.019 to 0.022% | 118.5 mV | 0 | 49.7% | 1.01 mV |
| ff_hot | 120.78 kHz | 131.5 us | 0.17% | 109.7 mV | 0 | 49.4% | 0.78 mV |

The start-up, envelope, amplitude, edge and hold figures are those of `signoff sim signoff/bacora.toml
startup --corner tt,ss_cold,ff_hot` on commit 37dd4bb (extracted core), whose signal ground holds M2
off until its common-gate bias is up; the clocks are the run's above. The two start-up figures at each
corner are the first start and the restart after EN has been low for 1 us; the start-up run ends 300 us after each enable, so at ff_hot the envelope's last ripple is still
in its spread. The comparator is held with CLK low until the start block releases the core, its latch
leaving the hold on the OUT-low side, so no edge comes inside the hold. The release comes 29.8 us (tt),
31.6 us (ss_cold) and 27.6 us (ff_hot) after EN rises, when the signal ground is up from its
ramp (within 13 mV of its final value at ss_cold, scratch runs of the same deck), so the first CLK high is a whole one: no edge before the first whole cycle, and the shortest
high and low are 48.6% of the period or more at every corner. The signal ground holds its output
device off, and its follower's gate at VSS, until its common-gate bias is up; then VG follows the
follower's gate ramp (about 0.1 V/us) with no overshoot, and V1 and V2 stay within 1.01 mV of it
through the hold switches. The supply current is 10.10 uA at tt with the oscillator running and 48.3 nA with
EN low, before enable (the clock rows' run). Duty over ten mismatch seeds at each corner (`signoff sim
signoff/bacora.toml range duty --corner tt,ss_cold,ff_hot` on commit 37dd4bb, extracted core, whose
signal ground's start-up hold draws the seeds anew): 47.22 to 51.47% at tt, 46.77 to 51.40% at ss_cold,
48.13 to 51.16% at ff_hot (limit 45 to 55%).

V2 - VG and CLK at tt from that startup run (`doc/plots.py`, its startup plot):

![start-up](startup.png)

## Area

The drawn core (three conveyors, C1, C2 with their lead resistors, R3, R4 and the R1 and R2 banks)
is 182,561 um2 (the GDS's bounding box as the core configuration reports it in the clean-clone CI run
of commit af7623a; reported only). The bias, signal ground,
amplitude loop, start block and comparator are schematics and not drawn. The trim search through the
stock OpenROAD flow (`signoff sim signoff/bacora.toml flow --corner tt` on commit 745fe40, whose RTL
and flow files are those of 18a55cd; read from the flow's logs in that run folder): 9,438 um2 of cells after synthesis, 10,255 um2 of cells after
clock-tree synthesis and routing (44% of a 23,152 um2 core area; die 35,574 um2), 0 route violations,
worst slack 0.117 ns over the slow and fast corners with a 5% derate.

![core layout](core_layout.png)

## Simulated frequency against the corrected expressions

The corrected expression of the core with both banks on one code, omega0 = 1 / (C1e (R + Rx))
(architecture.md, "Core topology and equations"; the first reference's equations 14 and 15, with
C1e = sqrt(C1 C2) taken with the node capacitances and Rx with the capacitance that N1 and X2
convey), is fitted at codes 0 and 63 to the small-signal resonance of the extracted core: the
frequency at which the impedance at V2 turns real, from an ac run at the circuit's operating point.
The running circuit departs from it by the large-signal shift, which the model takes at codes 0, 16,
32, 48, 56, 60 and 63 and interpolates linearly in R.

Fitted constants and the running circuit against the corrected expression (model bench, extracted
core; `signoff sim signoff/bacora.toml model --corner tt,ss_cold,ff_hot` on commit 18a55cd):

| corner | C1e | Rx | resonance code 0 | resonance code 63 | running code 0 | running code 63 | shift code 0 | shift code 63 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.506 pF | 50.6 kohm | 74.01 kHz | 130.13 kHz | 75.90 kHz | 126.65 kHz | +2.6% | -2.7% |
| ss_cold | 3.836 pF | 44.3 kohm | 61.01 kHz | 106.14 kHz | 62.64 kHz | 106.54 kHz | +2.7% | +0.4% |
| ff_hot | 3.157 pF | 67.6 kohm | 90.23 kHz | 158.74 kHz | 91.09 kHz | 128.62 kHz | +0.9% | -19.0% |

The large-signal shift is small and flat at the low and middle codes. At ff_hot it turns steeply
negative above code 48: the amplitude loop runs out of reach there and V2's amplitude grows from
116 mV at code 48 to 182 mV at code 63, so the clock peaks near code 56 (133.48 kHz) and falls to
128.62 kHz at code 63. The trim search needs codes near 13 at that corner, far below the fold; the
amplitude loop's reach at the top codes is an open item in `signoff/pending`.

![frequency against code](freq_code.png)

## Model

`model/bacora.va` (OpenVAF): R(code) from the bank's operating points, the corrected expression, the
large-signal shift, V2's amplitude with a start-up envelope (time constant 20 us, not fitted), and CLK
as a smooth step of the sine with the comparator's offset from the duty at code 32. `benches/model.py`
fits its parameters at the corner that signoff hands over and compares it with the transistors at
codes 2, 36 and 61, which no fit uses, and at the codes that the transistors' search visits
(model_freq); codes 52 and 58, in the bend of f(code), are compared apart (model_bend).

Model against the transistors at codes 2, 36 and 61 (model bench, extracted core; runs as in the
table above):

| corner | code 2 | code 36 | code 61 | model_freq (worst) | trim search code: model / transistors | model_code |
|---|---|---|---|---|---|---|
| tt | -0.005% | -0.134% | -0.049% | -0.134% | 35 / 35 | 0 |
| ss_cold | +0.002% | -0.064% | -0.060% | -0.064% | 55 / 55 | 0 |
| ff_hot | -0.008% | -0.252% | +0.030% | -0.252% | 13 / 13 | 0 |

Limits: model_freq within 1%, model_code within 1 code.

## Production procedure

1. Power the macro with EN high and the reset code 36, and give the trim search a 1 MHz reference.
2. Pulse start. The search sets bit 5 to bit 0 in turn: after each code change it waits 16 CLK cycles,
   counts CLK's rising edges over 10240 reference cycles (1024 CLK cycles at 100 kHz), and keeps the
   bit while the count is at most 1024. It then compares code + 1 (none past 63) and keeps the code
   whose count is nearer 1024. done rises after about 63 to 73 ms.
3. Store the code (the fuse-backed code store is not built yet) and drive TRIM with it.

`python3 -m bacora.production --corner CORNER` runs this on the model, with the logic in Icarus inside
ngspice (d_cosim) and the corner's fitted parameters from `model/params/CORNER.json`, and prints the
code, the frequency and the error before and after trim. A missing model, an unknown corner, a broken
parameter file or a search that does not end stop it with an error and no figure.

`make production` on commit 18a55cd (the model, with the parameters of `model/params/` fitted by the
runs above; Icarus in ngspice through d_cosim):

| corner | reset code 36 | error | trimmed code | count | trimmed | error | search |
|---|---|---|---|---|---|---|---|
| tt | 100.883 kHz | +0.88% | 35 | 1024 | 100.034 kHz | +0.03% | 73.16 ms |
| ss_cold | 83.361 kHz | -16.64% | 55 | 1021 | 99.763 kHz | -0.24% | 73.24 ms |
| ff_hot | 120.712 kHz | +20.71% | 13 | 1026 | 100.236 kHz | +0.24% | 62.75 ms |

These corners are the sign-off corners of the model (ss_cold at 0 C and 1.08 V, ff_hot at 85 C and
1.32 V); the trim rows of the specification trim at 27 C and 1.2 V (Results).

## Every code

The rows hold at the codes that parts trim to, but the released core runs out at the high codes.
The class-A branches' least current over a settled cycle (`make classa`, schematic core, commit
ec6f89e) is at least half its mean at code 2 at tt and ss_cold only: at code 61 it falls to 22.9% at
tt, 26.5% at ss_cold and 0.19% at ff_hot, where the amplitude loop loses its hold above code 48 and
V2 reaches 175.9 mV at code 61. The untrimmed drift over the box (`make drift_codes`, same commit,
extracted core) is within -2.64% at code 2 and -3.36% at code 36 at every corner, but -11.7% at tt,
-4.85% at ss_cold and +6.91% at ff_hot at code 61. The clock at the reset code moves -3.94% and
+2.10% at tt, -2.42% and +1.25% at ss_cold and -6.52% and +3.50% at ff_hot for IREF at 0.8 and 1.2 uA
(`make iref`, same commit, extracted core), since every current of the conveyors comes from IREF. Over 100 fixed mismatch seeds (`make yield`'s range runs on commit ec7a755, the
circuit of ec6f89e, extracted core) the untrimmed range's spare is 4.61% on average with a sigma of
1.72% at ss_cold (2.69 sigma, least 0.34%) and 5.32% with 2.26% at ff_hot (2.36 sigma), where seeds
53 and 65 miss it (-3.37% and -0.67%, their f(61) compressed to 134.3 and 131.1 kHz). The duty over
100 seeds (its runs of `make yield` on commit 25d2c88, extracted core) is 50.02% on average with a
sigma of 1.25 points at ss_cold (3.98 sigma from 55%, least 46.85%) and 50.70% with 0.72 at ff_hot
(5.93 sigma). Trial designs that met the class-A rule and the reference's 1% are described in
doc/design_failures.md; they are not in this release.

## Open items

The rows that the design misses stand in `signoff/pending` with their best figures; see README.md
and doc/design_failures.md.
