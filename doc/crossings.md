# Corner crossings

The sign-off corners pair slow devices with slow passives at the cold, low-supply end and fast with fast
at the hot, high-supply end. The crossings below are the other combinations that the specification's
ranges allow. Each block's shortest bench ran once at each of them, outside CI, with the drawn core
extracted wherever a bench uses the core.

| crossing | MOS | passives | supply | temperature |
|---|---|---|---|---|
| ff_hot_low | ff | bcs | 1.08 V | 85 C |
| ss_bcs_cold | ss | bcs | 1.08 V | 0 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 85 C |

The corners are defined in `benches/design.toml`, which includes the sign-off configuration, so CI does
not run them. Commands and commits:

- `make crossings` (`signoff sim benches/design.toml cell bank loops comp_cell start_cell bias_cell
  clock --corner ff_hot_low,ss_bcs_cold,ff_wcs_hot`) on commit 18a55cd.
- Earlier runs on commits 54e7fa2 and 3a50e7c found the start block's bench out of step with the block
  (doc/design_failures.md); the bench was repaired there.
- The model bench at the crossings, whose figures give the steps of f(code): `signoff sim
  benches/design.toml model --corner ff_hot_low,ss_bcs_cold,ff_wcs_hot` (the model part of `make
  crossings`) on commit 25d2c88, extracted core.

## Results

| bench | figure | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| clock (extracted core) | clock at code 36, kHz | 119.69 | 122.76 | 83.52 |
| loops | worst phase margin, deg | 51.9 (signal ground) | 58.9 | 58.5 |
| loops | VG - VDD/2, mV | -3.9 | -1.4 | -0.5 |
| loops | M1's Vds - Vdsat, mV | 199 | 257 | 315 |
| cell | Vx/Vy at VG, +100 mV, -100 mV | -0.964, -0.987, -0.928 | -0.972, -1.017, -0.921 | -0.972, -0.980, -0.958 |
| cell | Iz/Ix at VG | -1.0024 | -1.0005 | -1.0033 |
| cell | Z offset, nA / X offset, mV | 6.8 / 0.70 | -3.4 / -0.27 | 9.2 / 0.95 |
| bank | R(2) / R(61) | 1.873 | 1.829 | 1.813 |
| bank | smallest and largest step of R, % | 0.78, 1.51 | 0.74, 1.42 | 0.76, 1.42 |
| comp_cell | hysteresis, mV | 14.8 | 13.0 | 15.7 |
| comp_cell | propagation delay rise / fall, ns | 527 / 517 | 507 / 503 | 529 / 513 |
| start_cell | release after enable, us | 15.3 | 17.9 | 22.8 |
| start_cell | kick at V1, mV | 49.2 | 49.2 | 59.9 |
| bias_cell | output currents, nA | 101.3 | 100.2 | 101.4 |

The model bench at the crossings (commit 25d2c88; the steps from its transistor runs and the bank's R
at every code, as in the sign-off configuration):

| figure | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|
| largest step of f(code), % (code) | 0.931 (31) | 0.963 (31) | 1.012 (47) |
| smallest step of f(code), % (code) | -0.830 (55) | -1.287 (55) | 0.706 (0) |
| model against the transistors, codes 2, 36, 61 and the searched codes, % | -0.308 | -0.818 | -0.071 |
| model at codes 52 and 58, % | -2.465 | +0.184 | -0.077 |
| V2's amplitude over codes 2 to 61, mV | 102.2 to 178.9 | 118.4 to 190.0 | 98.1 to 113.3 |
| best code, model and transistors | 14, 14 | 10, 10 | 55, 55 |

At ff_hot_low and ss_bcs_cold (fast passives, 1.08 V) the clock folds above code 55, where the
amplitude loop loses its hold, as at ff_hot; at ff_wcs_hot the largest step is the bit-4 carry, as at
ss_cold. These stand with the sign-off corners' steps in `signoff/pending`.

No block stopped working at a crossing, and the clock and the loops' margins hold their rows there.
The conveyors' gain error is widest at ss_bcs_cold, where Vx/Vy runs from -1.017 to -0.921 over
+-100 mV; this is the conveyor accuracy that stays open in `signoff/pending`.
