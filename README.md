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

RESULTS

## Use

The project needs the sign-off command `signoff`, installed on the design machine with ngspice, Magic,
netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Its verdict is its last line; only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

| command | what it does |
|---|---|
| `make setup typical` | installs the Python tools, draws the core, then runs the whole circuit at typical: clock frequency, supply current and start-up |
| `make setup test` | the project's tests: the unit tests, the LU.b measure of the drawn core, `signoff run` on `signoff/bacora_core.toml` and `signoff/bacora.toml`, and the pending list |
| `make layout` | draws the core into `build/layout/core.gds` (`layout/core.tcl`, with the bent resistors from the kit's PCells) |
| `make plot` | `doc/core_layout.png` from the drawn core |
| `make checks` | the design checks that no row holds: conveyor cell, banks, growth from 1 mV, comparator, start and bias blocks |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (`doc/crossings.md`) |
| `make budget` | the drift at code 36 by contributor, each group heated alone with the others at 27 C, outside CI |

`.ci/run` runs `make setup` and `make test`. A single bench at a single corner runs with
`signoff sim signoff/bacora.toml BENCH --corner tt`. Note that `--samples 0` also drops a row's
`at` conditions, so add `--at temp=27 --at vdd=1.2` for the frequency rows.

## Files

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a file: `iccii_n`, `rbank`, `vgnd`, `bias`, `ampctl`, `start`, `comp`, `core` and `bacora_top` |
| `layout/` | `core.tcl` (Magic), `pcells.py` (the bent resistors), `fix_gds.py` (EXTBlock and nSD that Magic leaves out), `png.py`, and `latchup.py`, the project's own LU.b measure |
| `benches/` | ngspice decks, their post-processing (`post.py`), the command benches `trim.py` and `drift.py` with `macro.py`, the budget bench `drift_parts.py`, and `design.toml` for the runs outside CI |
| `bacora/` | measurement code: frequency, duty, cycle amplitude, settling and envelope spread from ngspice output |
| `tests/` | unit tests of the measurement code and of the LU.b measure; `tests/cases/` holds hand-written inputs, `tests/faults/` the planted faults |
| `signoff/` | `bacora.toml` (kind models, every row), `bacora_core.toml` (kind analog, the drawn core), the locked limits and the pending list |
| `doc/` | the design review, the design failure notes, the crossings record and the layout plot |
