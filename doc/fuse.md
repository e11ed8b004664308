# Fuse-backed code store

The store keeps the trimmed code in seven one-time-programmable links: six hold the code xor
100100b, so that an unprogrammed part reads the reset code 36, and one is FLOCK. It is a schematic
(`spice/fuse.spice` around seven `spice/fusebit.spice`); no layout is drawn yet.

## Ports

`.subckt fuse VPP PROG0 PROG1 PROG2 PROG3 PROG4 PROG5 PROG6 FSEL MREAD0 MREAD1 EN TRIM0 TRIM1 TRIM2
TRIM3 TRIM4 TRIM5 BANK0 BANK1 BANK2 BANK3 BANK4 BANK5 FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FLOCK
VDD VSS`, the agreed port order. Its parameters blown0..blown6 and link stand the links in for
benches only (below); the macro leaves them at their defaults.

| port | dir | function |
|---|---|---|
| VPP | supply | programming supply, 2.5 V +-5% while programming; open or at VSS otherwise |
| PROG0..PROG6 | in | one-hot program strobes, CMOS; PROG6 is FLOCK's |
| FSEL | in | 0: TRIM0..5 drive BANK0..5; 1: the fuses do |
| MREAD0, MREAD1 | in | 00 and 11 normal (550 ohm), 01 high margin (1000 ohm), 10 low margin (300 ohm) |
| EN | in | each rising edge starts a read |
| TRIM0..TRIM5 | in | the trim pins |
| BANK0..BANK5 | out | to the two trim banks' TRIM inputs |
| FCODE0..FCODE5, FLOCK | out | the code read from the fuses, and the programmed flag |
| VDD, VSS | supply | 1.08 to 1.32 V |

`.subckt fusebit VPP PROG VDDDOWN GO NEXT IS REFS Q QB VDD VSS`: one link, its program device and
level shifter, its isolation device, its share of the read (steering switch, sense delay, sense
latch, completion) and its data latch.

## Circuit

- Link: the kit's rsil, 0.5 by 5.6 um (11 squares and two heads): 93 ohm at tt, 95 ohm at wcs and
  0 C, 98 ohm at bcs and 85 C (dc runs of the device).
- Program device: sg13_hv_nmos 96/0.45 um, its gate at VPP through a cross-coupled sg13_hv level
  shifter from the CMOS strobe. VDDDOWN, from an sg13_hv pmos and nmos on VDD, follows VPP while VDD
  is down: it opens the level shifter's pull-up and holds the program gate at VSS.
- Isolation: sg13_hv_nmos 20/0.45 um between the drain and the sense node, its gate at VDD only while
  its bit reads; the drain sits at VPP through an intact link while another bit programs.
- VPP clamp: sg13_hv_nmos 40/0.45 um from VPP to VSS while EN is high and no strobe is asserted, so
  the read current returns to VSS whatever the pin does.
- Read: the bits read one after another, each starting when the one before has decided. VDD over
  76 kohm of rppd is steered into the bit that reads (16 uA at tt), and a quarter of it into four
  times the reference: 2200, 4000 or 1200 ohm of rppd, each behind a quarter of a bit's isolation
  device (the MREAD selection), so the comparison is the link against 550, 1000 or 300 ohm. A pmos
  sense latch compares the sense node with the reference node one RC (rhigh 200 kohm, cmim 0.5 pF)
  after the bit starts; its tail is on from the start, so the input devices' channels exist before
  the strobe, and a strong tail completes the decision once an output has crossed. A NOR latch per
  bit holds the result through EN low, until the next read.
- Trim selection: BANK = FSEL.FCODE + /FSEL.TRIM + FCODE.TRIM, the consensus term keeping the output
  still when FSEL moves between equal values.

## Programming

EN low; VPP at 2.5 V; one 10 us strobe a bit to be blown, one strobe at a time; then read at both
margins (MREAD 01 and 10) and blow FLOCK. The link's blown resistance is assumed to be at least
2 kohm: the kit has no fuse model and no blown state.

## Bench

`signoff sim signoff/bacora_fuse.toml fuse`: two patterns, 73 (code 45 and FLOCK: links 0, 3 and 6)
and 54 (code 18: links 1, 2, 4 and 5). Each is programmed with intact links at the kit's value (VPP
from a tester supply behind 1 ohm, strobes from CMOS drivers behind 1 kohm with 10 ns edges), then
read back at a rising EN with the programmed links standing in as plain 2 kohm / 1.5 resistors and
the intact ones as the rsil at 1.5 times its value (the rsil's m at 1/1.5, heads included); VPP is
open (100 Mohm and 1 pF) for pattern 73 and at VSS through the tester for pattern 54. The outputs
drive two rbank instances and a CMOS input each. It prints errors (bits read wrong, both patterns),
program_ma (the least current through a strobed link: the VPP pin's current over the strobe's second
half less the pin's current before it), other_link_ma (the largest current through any other link:
its voltage over the strobed link's resistance), read_us (EN to the last decision), read_peak_ua
(the largest mean of the store's VDD current over 20 ns), read_mean_ua (the mean from EN to the last
decision) and static_na (the store's VDD current 2.4 to 2.9 us after EN, the read done). The loads
have their own supply.

A run takes about 70 s of one core (two 40 and 52 us programming transients and two 4 us reads):
58.4 core-minutes for the 50 runs of the row on 52d3e71.

## Figures

Schematic, commit 8009aa1, `signoff sim signoff/bacora_fuse.toml fuse --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0` (read_mean_ua was added to the bench after that run):

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 |
| program_ma | at least 12 | 21.23 | 19.46 | 21.34 | 19.80 | 21.08 |
| other_link_ma | at most 0.1 | 2.0e-5 | 1.7e-5 | 1.8e-5 | 2.0e-5 | 1.6e-5 |
| read_us | at most 2 | 0.76 | 1.10 | 0.65 | 1.11 | 0.56 |
| read_peak_ua | at most 50 | 47.2 | 32.8 | 78.2 | 51.5 | 55.9 |
| static_na | at most 20 at ff_hot | 23.6 | 4.2 | 452 | 16.7 | 121 |

The same command with `--samples 10` on 8009aa1 read intact links wrong at seeds 6, 7 and 10 at
every corner and at more seeds at ff_hot, and 15 of its 50 runs stopped on a step too small
(doc/design_failures.md, "fuse: mismatch of the sense latch's cross-coupled pair").

On commit 52d3e71 (4/1 um cross-coupled pairs, the sense node held near vss after the decision,
trapezoidal integration), `signoff sim signoff/bacora_fuse.toml fuse --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 10`, schematic, 29.6 min on two cores, 58.4 core-minutes:
13 of the 50 runs stopped on a step too small at VPP (tt 4, ss_cold 2, ff_hot 1, sf_cold 5, fs_hot
1), so the row fuse_pattern was not measured; of the 37 runs that finished, one read a bit wrong
(ff_hot seed 5: link 2 of pattern 73, intact, read blown). Ranges over the finished runs:

| figure | limit | tt (6 runs) | ss_cold (8) | ff_hot (9) | sf_cold (5) | fs_hot (9) |
|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 to 1 | 0 | 0 |
| program_ma | at least 12 | 20.85 to 21.09 | 19.13 to 19.29 | 20.95 to 21.19 | 19.46 to 19.63 | 20.76 to 20.94 |
| other_link_ma | at most 0.1 | 8.7e-5 | 4.5e-4 | 3.5e-5 | 3.4e-4 | 6.4e-5 |
| read_us | at most 2 | 0.92 to 0.95 | 1.29 to 1.31 | 0.82 to 0.85 | 1.30 to 1.31 | 0.73 to 0.75 |
| read_peak_ua | at most 50 | 47.7 to 65.6 | 35.5 to 36.6 | 75.0 to 100.0 | 41.2 to 45.0 | 63.7 to 69.0 |
| read_mean_ua | | 29.6 to 30.4 | 21.6 to 21.8 | 43.0 to 45.6 | 22.9 to 23.1 | 39.2 to 39.8 |
| static_na | at most 20 at ff_hot | 62.1 to 62.9 | 9.5 to 9.7 | 989 to 1015 | 34.7 to 34.8 | 402 to 412 |

Not met: the row fuse_pattern (runs that stop, and one wrong bit at ff_hot); the static current
after the read (1015 nA at ff_hot against 20 nA: the sg13_lv logic's leakage, doc/design_failures.md);
the read's largest 20 ns mean (100 uA at ff_hot against 50 uA; its mean over the read is 45.6 uA).
Not run yet: the design checks (`make fuse_checks`: power-up with VPP open, VPP before VDD, EN
dropped during a read, the margin reads at 300, 550 and 1000 ohm, the highest voltage on the sg13_lv
nets while programming at fs_hot), and the planted fault's run.
