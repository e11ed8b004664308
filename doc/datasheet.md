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
| reference IREF | 1 uA, constant over temperature and supply; the figures here are taken with it, and the clock follows IREF (Every code) |
| CLK load | 20 fF |
| trim reference clock | 1 MHz, the trim search's REF_HZ (set at synthesis); the reference's error adds to the trimmed frequency's error |

The sign-off corners are tt (tt devices, typical passives, 1.2 V, 27 C), ss_cold (ss, wcs passives,
1.08 V, 0 C) and ff_hot (ff, bcs passives, 1.32 V, 85 C).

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
| untrimmed_range, 10 seeds a corner | at least 0% | +1.56% (sample 3) | ss_cold | met for these samples (ff_hot +3.38%, sample 5); a slow mismatch sample misses the top end at ss and 1.08 V (Drift over temperature and supply; signoff/pending) |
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

Source of every figure above: the extracted core with the other blocks as schematics, except
model_freq and model_code (the model against the extracted core) and the logic and flow rows (the
trim search's RTL and its routed netlist).

## Frequency before and after trim

Before trim, at the reset code 36 (the clock row of the run in Results, extracted core, no
mismatch): 99.78 kHz (-0.22%) at tt, 80.27 kHz (-19.73%) at ss_cold and 123.36 kHz (+23.36%) at
ff_hot.

After trim, as the specification's trim rows take it: each process corner with its passives at 27 C
and 1.2 V, the code nearest 100 kHz found on the transistors (a run at the reset code, a second code
predicted from the bank's R(code), then a walk until the target lies between a code and its
neighbour), then both neighbours of its code (the trim rows of the same run, extracted core, no
mismatch):

| process, passives | trimmed code | frequency | trim_error (limit +-0.8%) | trim_neighbours (limit >= 0%) |
|---|---|---|---|---|
| tt, typical | 36 | 99.782 kHz | -0.218% | 0.556% |
| ss, wcs | 55 | 99.500 kHz | -0.500% | 0.130% |
| ff, bcs | 12 | 99.913 kHz | -0.087% | 0.669% |

The steps beside the trimmed codes in the same runs are 0.98 and 0.99% at tt (codes 35 to 37),
1.10 and 1.14% at ss (54 to 56) and 0.83 and 0.84% at ff (11 to 13). Over codes 0 to 63 the largest
step at the sign-off corners is 1.09% at tt (code 47), 1.19% at ss_cold (code 55) and 1.06% at
ff_hot (code 31) (model bench, Results), against the specification's 0.9%: the bank's step of 4.7
kohm is sized so that codes 2 and 61 reach past 100 kHz with mismatch at the box's corners.

The production procedure on the model at the sign-off corners themselves (0 C and 1.08 V for
ss_cold, 85 C and 1.32 V for ff_hot) is in "Production procedure" below.

## Drift over temperature and supply

The specification's drift row: the frequency at the code trimmed at 27 C and 1.2 V, at each corner of
the box 0 and 85 C by 1.08 and 1.32 V, against the trimmed frequency (limit +-4%). From the drift
row of the run in Results, extracted core, no mismatch:

| process, passives | code | 0 C, 1.08 V | 0 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|---|
| tt, typical | 36 | -0.66% | +0.23% | -0.83% | +0.16% |
| ss, wcs | 55 | -1.41% | -0.12% | -0.61% | +0.76% |
| ff, bcs | 12 | -0.01% | +0.75% | -1.73% | -0.93% |

Parts with mismatch, eight fixed seeds at ss and at ff, each trimmed at 27 C and 1.2 V by the same
search and held over the box (`make parts`, the runs named in Results, on 8171176's circuit and not
run on b94b119's), drift from -2.84% (ff,
sample 4, code 8, 85 C, 1.08 V) to +1.50% (ff, sample 4, 0 C, 1.32 V); the ss samples stay within
-1.59% and +1.15%. The rhigh section, a third of R at code 36, cancels most of the conveyors' and
the amplitude loop's fall at 85 C, so the widest points are fast and hot at the low supply and slow
and cold at the low supply. The trim range at the box, for the same eight seeds on b94b119's circuit
(`signoff sim benches/design.toml parts_range` on commit 7308875, extracted core): f(61) at ss with
wcs passives and 1.08 V lies at least 0.75% above 100 kHz (0 C; 0.92% at 85 C), and f(2) at ff with
bcs passives, 0 C and 1.32 V at least 1.73% below it: met for these samples; a slow mismatch sample
misses the top end at ss and 1.08 V (signoff/pending). Over the yield run's 100 fixed seeds (`make
range_top` on commit 7308875, extracted core) f(61) there is on average 4.46% above 100 kHz with a
sigma of 1.92 points at 0 C and 4.02% with 1.55 at 85 C; samples 39 and 78 at 0 C (-0.47% and
-0.62%) and sample 91 at 85 C (-0.71%) lie under 100 kHz.

The clock at the reset code at tt (`signoff sim benches/design.toml drift_sweep --corner tt` on commit
b94b119's circuit, `make plots`, extracted core): 99.59, 99.78, 99.75 and 99.46 kHz at 0, 27, 55
and 85 C (1.2 V), within -0.33% of its value at 27 C; 99.31 and 100.22 kHz at 1.08 and 1.32 V (27 C),
-0.48% and +0.44%.

![drift](drift.png)

## Start-up, duty and supply current

From the same run (clock, current and startup rows, extracted core, reset code 36, no mismatch):

| corner | clock | start-up (CLK at full swing, envelope settled) | envelope spread | V2 amplitude | CLK edges before the first whole cycle | shortest CLK high | V2 against VG while held |
|---|---|---|---|---|---|---|---|
| tt | 99.78 kHz | 65.2 us | 0.024 to 0.035% | 107.2 mV | 0 | 49.6% | 1.03 mV |
| ss_cold | 80.27 kHz | 63.5 us | 0.13 to 0.15% | 115.9 mV | 0 | 49.3% | 2.40 mV (1.19 mV at the restart) |
| ff_hot | 123.36 kHz | 104.8 us | 0.033 to 0.052% | 107.8 mV | 0 | 49.7% | 0.55 mV |

The two start-up figures at each corner are the first start and the restart after EN has been low
for 1 us; the start-up run ends 300 us after each enable. The comparator is held with CLK low until
the start block releases the core, its latch leaving the hold on the OUT-low side, so no edge comes
inside the hold. The release comes 29.8 us (tt), 31.6 us (ss_cold) and 27.6 us (ff_hot) after EN
rises, when the signal ground is up from its ramp, so the first CLK high is a whole one: no edge
before the first whole cycle, and the shortest high and low are 48.3% of the period or more at
every corner. The signal ground holds its output device off, and its follower's gate at VSS, until
its common-gate bias is up; then VG follows the follower's gate ramp (about 0.1 V/us) with no
overshoot, and V1 and V2 stay within 2.40 mV of it through the hold switches. The supply current is
10.11 uA at tt with the oscillator running and 48.4 nA with EN low, before enable (the current row's
run). Duty over ten mismatch seeds at each corner (the duty row of the same run): 47.91 to 52.99% at
tt, 47.64 to 52.98% at ss_cold, 49.00 to 52.25% at ff_hot (limit 45 to 55%).

V2 - VG and CLK at tt from the startup bench (`make plots` on b94b119's circuit, `doc/plots.py`):

![start-up](startup.png)

## Area

The drawn core (three conveyors, C1, C2 with their lead resistors, R3, R4 and the R1 and R2 banks)
is 204,455 um2 (the GDS's bounding box as `signoff run signoff/bacora_core.toml` on commit b94b119
reports it; reported only). The bias, signal ground,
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
core; `signoff sim signoff/bacora.toml model --corner tt,ss_cold,ff_hot` on commit b94b119, `make
params`):

| corner | C1e | Rx | resonance code 0 | resonance code 63 | running code 0 | running code 63 | shift code 0 | shift code 63 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.448 pF | 54.0 kohm | 71.13 kHz | 130.81 kHz | 73.25 kHz | 131.07 kHz | +3.0% | +0.2% |
| ss_cold | 3.792 pF | 46.8 kohm | 57.55 kHz | 103.46 kHz | 59.38 kHz | 107.36 kHz | +3.2% | +3.8% |
| ff_hot | 3.081 pF | 74.7 kohm | 88.66 kHz | 165.18 kHz | 89.87 kHz | 145.03 kHz | +1.4% | -12.2% |

The large-signal shift is small and flat at the low and middle codes. At ff_hot it turns negative
above code 56: V2's amplitude grows from 118.7 mV at code 56 to 147.0 mV at code 63, so the clock
peaks near code 60 (149.32 kHz) and falls to 145.03 kHz at code 63. The trim search needs codes near
13 at that corner, far below the fold; the fold stands in `signoff/pending` (trim_monotonic,
amplitude_codes).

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
| tt | +0.009% | -0.090% | -0.040% | -0.114% | 36 / 36 | 0 |
| ss_cold | -0.005% | -0.002% | -0.027% | -0.029% | 56 / 56 | 0 |
| ff_hot | +0.002% | -0.239% | -0.111% | -0.239% | 13 / 13 | 0 |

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

`make production` on commit b94b119 with the parameters of `model/params/` that the model bench
fitted on its circuit (`make params`, the runs above; Icarus in ngspice through d_cosim):

| corner | reset code 36 | error | trimmed code | count | trimmed | error | search |
|---|---|---|---|---|---|---|---|
| tt | 99.691 kHz | -0.31% | 36 | 1020 | 99.691 kHz | -0.31% | 62.79 ms |
| ss_cold | 80.260 kHz | -19.74% | 57 | 1027 | 100.357 kHz | +0.36% | 62.83 ms |
| ff_hot | 123.072 kHz | +23.07% | 13 | 1022 | 99.834 kHz | -0.17% | 73.15 ms |

These corners are the sign-off corners of the model (ss_cold at 0 C and 1.08 V, ff_hot at 85 C and
1.32 V); the trim rows of the specification trim at 27 C and 1.2 V (Results).

## Every code

The drift and range rows hold at the codes that the corner parts trim to (36, 55 and 12), and, for
eight fixed mismatch seeds at ss and at ff, at the codes that those parts trim to and at the range's
ends over the box (`make parts`, "Drift over temperature and supply"): met for these samples; a slow
mismatch sample misses the top end at ss and 1.08 V (3 of 100 fixed seeds at 0 and 85 C, least
-0.71%, `make range_top`; signoff/pending). The figures of this section
from 8171176's runs were not made again on b94b119's circuit, whose clock at the reset code is 0.4%
lower. Each feedback loop holds at least 47.9 deg of phase margin at codes 0, 10, 36, 55 and 63,
held and released, at every corner (loops row, Results). At the top codes the core
still runs short of the class-A rule and, at ff_hot, of the amplitude loop's reach. At ss, at the
low and middle codes where no ss part trims, the core's cycles alternate: at code 2, 0 C and 1.08 V
V2's amplitude is 105.8 and 114.8 mV every other cycle and CLK's period 16.49 and 16.60 us (0.35%
rms; scratch run of the extracted core, no mismatch); it is steady at code 36 at ss and at codes 2
to 16 at tt and ff (doc/design_failures.md). The class-A
branches' least current over a settled cycle (`make classa` on commit 8171176, schematic core) is
at least half its mean at code 2 at every corner, 45.1%, 47.0% and 35.4% at code 36 (tt, ss_cold,
ff_hot) and 25.3%, 30.5% and 0.91% at code 61. The untrimmed drift over the box (`make drift_codes`,
same commit, extracted core) is within -2.09% and +1.30% at codes 2 and 36 at every corner, -3.86%
at code 61 at tt and -10.27% at code 61 at ff_hot (85 C, 1.08 V), where V2 reaches 136.7 mV at 85 C
and 1.32 V already (model bench). The clock at the reset code moves -3.29% and +1.81% at tt, -2.05%
and +1.21% at ss_cold and -6.02% and +3.30% at ff_hot for IREF at 0.8 and 1.2 uA (`make iref`, same
commit, extracted core), since every current of the conveyors comes from IREF. Over 100 fixed
mismatch seeds, on the circuit before commit 8171176 and not run since (`make yield`'s range runs
on commit ec7a755, extracted core), the untrimmed range's spare was 4.61% on average with a sigma of
1.72% at ss_cold (2.69 sigma) and 5.32% with 2.26% at ff_hot (2.36 sigma), where seeds 53 and 65
missed it; the duty over 100 seeds (commit 25d2c88) was 50.02% on average with a sigma of 1.25
points at ss_cold (3.98 sigma from 55%) and 50.70% with 0.72 at ff_hot (5.93 sigma). Trial designs
that met the class-A rule and the reference's 1% are described in doc/design_failures.md; they are
not in this release.

## Open items

The rows that the design misses stand in `signoff/pending` with their best figures; see README.md
and doc/design_failures.md.
