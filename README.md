# Bacora

Bacora is a 100 kHz sleep clock for the always-on domain of a processor on IHP SG13G2. It is a hard
macro of sg13_lv devices that runs from 1.08 to 1.32 V over 0 to 85 C and draws at most 12 uA. Its
core is a current-mode bandpass oscillator of three identical inverting second-generation current
conveyors (ICCII-) with grounded rppd resistors and cap_cmim capacitors, after Soliman, "Generation
of Oscillators from Current Mode Bandpass Filters Using Single Output ICCII", section 3. An amplitude
loop holds the sine near 100 mV, a hysteretic comparator squares it, and a 6-bit code on two
identical resistor banks trims the frequency.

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
    V1 --- C1 --- VSS      V2 --- C2 --- VSS      V2 --- R3a --- T3 --- R3b --- VG ;  Mp + 100k from T3 to VG
    ampctl: |V2 - VG| and |X3 - VG| --> integrator --> gate of Mp        comp: V2 against X3 --> CLK
```

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | VSS is the substrate |
| IREF | input | 1 uA into the macro | bench reference, not counted in the supply current |
| EN | input | CMOS | low: every block off, V1 and V2 held at VG, CLK low |
| TRIM[5:0] | input | CMOS, static | frequency rises with the code; reset (untrimmed) code 36 |
| CLK | output | rail to rail | drives 20 fF |

## Results

All figures are from the schematic (the core is not drawn yet), from `signoff run signoff/bacora.toml`
run by `.ci/run` on a clean clone of commit eff36ac (36 minutes on 8 cores). The loop margins come from
the loops bench as changed after that run (`signoff sim signoff/bacora.toml loops --corner
tt,ss_cold,ff_hot`), and the trim figures at tt and ff_hot from the same run's trim bench. A pending row
is listed in `signoff/pending` with its reason.

| row | limit | worst value | where | status |
|---|---|---|---|---|
| clock_typ: clock at the reset code | 75 to 130 kHz | 99.26 kHz | tt | met |
| clock_all: the same at every corner | 75 to 130 kHz | 85.25 kHz | ss_cold | met |
| supply_current | at most 12 uA | 10.12 uA | tt | met |
| startup_time | at most 200 us | 120.3 us | ff_hot | met |
| envelope_spread | at most 2% | 0.046% | ff_hot | met |
| duty_cycle, 10 seeds a corner | 45 to 55% | 54.61% | ss_cold, seed 9 | met |
| trim_error | -0.8 to 0.8% | no code found | ss_cold | pending (tt -0.244%, ff_hot -0.142%) |
| trim_neighbours | at least 0% | no value | ss_cold | pending (tt 0.015%, ff_hot 0.205%) |
| untrimmed_range, 10 seeds a corner | at least 0% | -15.7% | ss_cold, seed 3 | pending |
| drift | -4 to 4% | -4.98% | ss_cold, 85 C, 1.08 V | pending |
| loop_phase_margin | at least 45 deg | no crossing of the CC1 loop | ss_cold | pending (50.9 deg at ff_hot, 59.4 deg at tt) |
| model_freq, model_code | -1 to 1% and -1 to 1 code | not built | | pending |
| logic_bench, logic_reset, flow_violations, flow_slack | 0, 0, 0, at least 0 ns | not built | | pending |
| jitter (stretch) | at most 0.1% | not built | | gates nothing |

The frequency stops rising with the code at the high codes, because the amplitude loop runs out of
reach there and the conveyors clip; this costs the range and the trim at ss_cold. `doc/design_failures.md`
records the cause and the variant that was tried. The design review and its covering runs
are in `doc/design_review.rst`.

## Use

The project needs the sign-off command `signoff`, installed on the design machine with ngspice and
the IHP SG13G2 kit under `$PDK_ROOT`. Its verdict is its last line; only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| command | what it does |
|---|---|
| `make setup typical` | installs the Python test tools, then runs the whole circuit at typical: clock frequency, supply current and start-up |
| `make setup test` | the project's tests: the measurement code's unit tests, `signoff run signoff/bacora.toml` and the pending list |

`.ci/run` runs `make setup` and `make test`. A single bench at a single corner runs with
`signoff sim signoff/bacora.toml BENCH --corner tt`.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `iccii_n`, `rbank`, `vgnd`, `bias`, `ampctl`, `start`, `comp` (the leaf blocks), `core` and `bacora_top` |
| `benches/` | ngspice decks, their post-processing (`post.py`) and the command benches `trim.py` and `drift.py` |
| `bacora/` | measurement code: frequency, duty, cycle amplitude, settling and envelope spread from ngspice output |
| `tests/` | unit tests of the measurement code on synthetic waveforms; `tests/cases/` holds hand-written inputs |
| `signoff/` | `bacora.toml`, the locked limits `bacora.limits.toml` and the pending list |
| `doc/` | the design review table and the design failure notes |
