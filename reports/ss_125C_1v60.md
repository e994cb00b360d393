# stray-pulse ss_125C_1v60

Made by `stray-pulse build ss_125C_1v60` at commit d74096a, 2026-12-21 21:20 UTC; own checks by `stray-pulse check ss_125C_1v60` (checks run: capacitance, margins, immunity-unseen, immunity-width); sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's ss_100C_1v60 Liberty.

Extrapolation: none (temperature within -40..125 C, vdd within the kit's shipped range)

## DC noise margins (requirement 3)

Per input, the minimum over its sensitising side states (rising .dc sweep, 1 mV step).

| cell | input | NML (V) | state | NMH (V) | state | VIL..VIH (V) of that state |
|---|---|---|---|---|---|---|
| inv_8 | A | 0.613 | - | 0.739 | - | 0.659..0.813 |
| a21oi_1 | A1 | 0.613 | A2=1,B1=0 | 0.743 | A2=1,B1=0 | 0.658..0.803 |
| a21oi_1 | A2 | 0.628 | A1=1,B1=0 | 0.751 | A1=1,B1=0 | 0.675..0.799 |
| a21oi_1 | B1 | 0.602 | A1=1,A2=0 | 0.743 | A1=0,A2=0 | 0.648..0.803 |
| a22oi_2 | A1 | 0.613 | A2=1,B1=1,B2=0 | 0.743 | A2=1,B1=1,B2=0 | 0.658..0.803 |
| a22oi_2 | A2 | 0.628 | A1=1,B1=1,B2=0 | 0.751 | A1=1,B1=1,B2=0 | 0.675..0.799 |
| a22oi_2 | B1 | 0.605 | A1=1,A2=0,B2=1 | 0.735 | A1=0,A2=0,B2=1 | 0.654..0.809 |
| a22oi_2 | B2 | 0.620 | A1=1,A2=0,B1=1 | 0.743 | A1=0,A2=0,B1=1 | 0.671..0.805 |

## NLDM grids and centre checks

| cell | pin | sense | states | grid | passes | worst centre error (last check) |
|---|---|---|---|---|---|---|
| inv_8 | A | negative_unate | 1 | 24x23 | 3 | cell_fall at slew 4.798, load 0.04614: 1.94% (0.39 of 5% or 2 ps) |
| a21oi_1 | A1 | negative_unate | 1 | 16x14 | 2 | rise_transition at slew 0.1154, load 0.0009008: 1.98% (0.40 of 5% or 2 ps) |
| a21oi_1 | A2 | negative_unate | 1 | 14x13 | 2 | cell_fall at slew 4.597, load 0.1077: 2.17% (0.43 of 5% or 2 ps) |
| a21oi_1 | B1 | negative_unate | 3 | 18x21 | 3 | cell_fall at slew 4.597, load 0.001563: 2.09% (0.42 of 5% or 2 ps) |
| a22oi_2 | A1 | negative_unate | 3 | 13x13 | 2 | fall_transition at slew 0.1154, load 0.003008: 2.17% (0.43 of 5% or 2 ps) |
| a22oi_2 | A2 | negative_unate | 3 | 11x12 | 2 | fall_transition at slew 0.1515, load 0.003008: 2.42% (0.48 of 5% or 2 ps) |
| a22oi_2 | B1 | negative_unate | 3 | 15x18 | 2 | rise_transition at slew 0.1154, load 0.0007506: 2.06% (0.41 of 5% or 2 ps) |
| a22oi_2 | B2 | negative_unate | 3 | 14x17 | 2 | fall_transition at slew 0.05377, load 0.0007506: 2.50% (0.42 of 5% or 2 ps) |

## Design rules

max_transition 1.5 x 1ns (the header's default_max_transition, on every input); max_capacitance: the largest load at which both output transitions of every timing group, at every input slew up to max_transition, stay within max_transition, read in the cell's own written tables and capped at the last load index. The kit's value is shown for comparison only; it is not a limit of this project.

| cell | output | max_capacitance (x 1pf) | set by | kit | kit corner | difference |
|---|---|---|---|---|---|---|
| inv_8 | Y | 0.8567 | A rise_transition at slew 1.5 | 0.661021 | ss_100C_1v60 | +29.6% |
| a21oi_1 | Y | 0.05023 | B1 rise_transition at slew 1.5 | 0.044871 | ss_100C_1v60 | +12.0% |
| a22oi_2 | Y | 0.09853 | B2 rise_transition at slew 1.5 | 0.105296 | ss_100C_1v60 | -6.4% |

## Sensitising states and their senses

Every sensitising side state (from the function); its sense from the function beside the sense its rising .dc transfer curve showed.

| cell | input | state | sense (function) | sense (.dc curve) |
|---|---|---|---|---|
| inv_8 | A | - | negative_unate | negative_unate |
| a21oi_1 | A1 | A2=1,B1=0 | negative_unate | negative_unate |
| a21oi_1 | A2 | A1=1,B1=0 | negative_unate | negative_unate |
| a21oi_1 | B1 | A1=0,A2=0 | negative_unate | negative_unate |
| a21oi_1 | B1 | A1=0,A2=1 | negative_unate | negative_unate |
| a21oi_1 | B1 | A1=1,A2=0 | negative_unate | negative_unate |
| a22oi_2 | A1 | A2=1,B1=0,B2=0 | negative_unate | negative_unate |
| a22oi_2 | A1 | A2=1,B1=0,B2=1 | negative_unate | negative_unate |
| a22oi_2 | A1 | A2=1,B1=1,B2=0 | negative_unate | negative_unate |
| a22oi_2 | A2 | A1=1,B1=0,B2=0 | negative_unate | negative_unate |
| a22oi_2 | A2 | A1=1,B1=0,B2=1 | negative_unate | negative_unate |
| a22oi_2 | A2 | A1=1,B1=1,B2=0 | negative_unate | negative_unate |
| a22oi_2 | B1 | A1=0,A2=0,B2=1 | negative_unate | negative_unate |
| a22oi_2 | B1 | A1=0,A2=1,B2=1 | negative_unate | negative_unate |
| a22oi_2 | B1 | A1=1,A2=0,B2=1 | negative_unate | negative_unate |
| a22oi_2 | B2 | A1=0,A2=0,B1=1 | negative_unate | negative_unate |
| a22oi_2 | B2 | A1=0,A2=1,B1=1 | negative_unate | negative_unate |
| a22oi_2 | B2 | A1=1,A2=0,B1=1 | negative_unate | negative_unate |

## Noise equivalence classes and preconditioning

Shepard and Narayanan, §3.2.2: for each input and noise type (VL: quiet low, rising pulse; VH: quiet high, falling pulse) the paths through the input's device are held on; each parallel path is held on except its device nearest the output, held off and noise-equivalent to the input. The state is the other inputs' preconditioned levels, used by the noise-immunity decks.

| cell | input | type | state | class | path | parallel paths |
|---|---|---|---|---|---|---|
| inv_8 | A | VL | - | {A} | A | - |
| inv_8 | A | VH | - | {A} | A | - |
| a21oi_1 | A1 | VL | A2=1,B1=0 | {A1, B1} | A1-A2 | B1 |
| a21oi_1 | A1 | VH | A2=1,B1=0 | {A1, A2} | B1-A1 | B1-A2 |
| a21oi_1 | A2 | VL | A1=1,B1=0 | {A2, B1} | A1-A2 | B1 |
| a21oi_1 | A2 | VH | A1=1,B1=0 | {A1, A2} | B1-A2 | B1-A1 |
| a21oi_1 | B1 | VL | A1=0,A2=1 | {A1, B1} | B1 | A1-A2 |
| a21oi_1 | B1 | VH | A1=0,A2=0 | {B1} | B1-A1; B1-A2 | - |
| a22oi_2 | A1 | VL | A2=1,B1=0,B2=1 | {A1, B1} | A1-A2 | B1-B2 |
| a22oi_2 | A1 | VH | A2=1,B1=0,B2=0 | {A1, A2} | B1-A1; B2-A1 | B1-A2; B2-A2 |
| a22oi_2 | A2 | VL | A1=1,B1=0,B2=1 | {A2, B1} | A1-A2 | B1-B2 |
| a22oi_2 | A2 | VH | A1=1,B1=0,B2=0 | {A1, A2} | B1-A2; B2-A2 | B1-A1; B2-A1 |
| a22oi_2 | B1 | VL | A1=0,A2=1,B2=1 | {A1, B1} | B1-B2 | A1-A2 |
| a22oi_2 | B1 | VH | A1=0,A2=0,B2=1 | {B1, B2} | B1-A1; B1-A2 | B2-A1; B2-A2 |
| a22oi_2 | B2 | VL | A1=0,A2=1,B1=1 | {A1, B2} | B1-B2 | A1-A2 |
| a22oi_2 | B2 | VH | A1=0,A2=0,B1=1 | {B1, B2} | B2-A1; B2-A2 | B1-A1; B1-A2 |

## Noise immunity (requirement 4)

Per pin: a symmetric triangle from the related pin's quiet rail, height = departure from the rail, width = width at half height (base twice that); the other inputs at the state above. Criterion (design review R8): P(h) is the output's peak departure from its quiet rail; the value is the first unity-gain point of P, the lowest height on the grid vdd/1024 at which dP/dh, a central difference of two transients 4 mV apart, reaches 1, the height one step lower having a slope below 1. Neighbouring entries bracket a search where the slope at the bracket's ends says the bracket holds; otherwise the entry is swept from 0 every vdd/16 (with a finer sweep where a secant peak may hide a band of slope >= 1, design review R11). Where the slope never reaches 1 within the rails the entry is the height of the largest slope (vdd where it rises to the end): "no unity-gain point", one-sided in every check (R4, R9). The width axis doubles from the cell's smallest NLDM slew until successive failing heights of every load are equal on the grid; its last heights are compared with the unity-gain input of the .dc curve of the same state at the same delta (VIL for noise_immunity_low, vdd - VIH for noise_immunity_high), within the sum of the resolutions (F10, R12).

| cell | table | pin | state | grid | widths (ns) | no unity-gain point | last width - .dc unity point (mV, tolerance) | centre passes | worst centre (of 5% or 20 mV) | points kept | searches | swept from 0 | transients per search | slope probes per search | sessions (model loads) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | - | 32x15 | 0.01..5242.88 | 123 | +1.93 (4.125) | 3 | 0.84 | 1097 | 1097 | 80 | 7.2 | 2.5 | 4 |
| inv_8 | noise_immunity_high | A | - | 26x7 | 0.01..5242.88 | 41 | +2.07 (4.125) | 2 | 0.28 | 380 | 380 | 40 | 7.6 | 2.6 | 2 |
| a21oi_1 | noise_immunity_low | A1 | A2=1,B1=0 | 36x15 | 0.01..10485.8 | 146 | +0.89 (4.125) | 3 | 0.86 | 1231 | 1231 | 87 | 7.0 | 2.3 | 5 |
| a21oi_1 | noise_immunity_high | A1 | A2=1,B1=0 | 28x12 | 0.01..2621.44 | 101 | +2.96 (4.125) | 3 | 0.65 | 767 | 767 | 74 | 7.7 | 2.2 | 3 |
| a21oi_1 | noise_immunity_low | A2 | A1=1,B1=0 | 32x15 | 0.01..5242.88 | 162 | +1.78 (4.125) | 3 | 0.92 | 1085 | 1085 | 83 | 8.2 | 2.1 | 5 |
| a21oi_1 | noise_immunity_high | A2 | A1=1,B1=0 | 31x11 | 0.01..10485.8 | 109 | +0.78 (4.125) | 3 | 0.71 | 769 | 769 | 71 | 7.6 | 2.1 | 3 |
| a21oi_1 | noise_immunity_low | B1 | A1=0,A2=1 | 30x13 | 0.01..5242.88 | 94 | +1.68 (4.125) | 3 | 0.81 | 890 | 890 | 68 | 8.1 | 2.5 | 4 |
| a21oi_1 | noise_immunity_high | B1 | A1=0,A2=0 | 31x10 | 0.01..5242.88 | 89 | +1.47 (4.125) | 3 | 0.67 | 691 | 691 | 73 | 7.3 | 2.4 | 3 |

`make reports` draws one table's curves (height against width, one curve per load) with reports/immunity_curves.py: reports/immunity_a21oi_1_ss_125C_1v60.png.

All tables: 6910 searches, 52225 transients (7.56 per search, the h = 0 runs and window retries included), 16054 slope probes of two transients each (2.32 per search), 29 ngspice starts, each one model load (3.6 per table; a table's runs share one session, started again every 2000 transients).

Own checks per table: the worst two-sided error and where; one-sided points (a corner of the interpolation cell written as vdd, or no unity-gain point in the check's own search), where only an optimistic table counts, with the largest optimism; points named not checkable.

- immunity-unseen, a21oi_1 A1->Y noise_immunity_high: 20 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=3.4133 ns load=0.0083691 pf (1/3 of width interval 16, 2/3 of load interval 5): 0.00495 V (limit 0.0424); 11 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A1->Y noise_immunity_low: 25 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=6.8267 ns load=0.03524 pf (1/3 of width interval 24, 2/3 of load interval 10): 0.00553 V (limit 0.0367); 14 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_high: 23 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=4.2667 ns load=0.020609 pf (2/3 of width interval 17, 1/3 of load interval 7): 0.00746 V (limit 0.0441); 10 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_low: 21 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=3.4133 ns load=0.020609 pf (1/3 of width interval 20, 2/3 of load interval 6): 0.00621 V (limit 0.0382); 14 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_high: 24 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=2.1333 ns load=0.053652 pf (1/3 of width interval 16, 2/3 of load interval 7): 0.0103 V (limit 0.0558); 10 one-sided, largest optimism 0.0209 V (limit 0.057)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_low: 21 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=3.4133 ns load=0.021788 pf (1/3 of width interval 18, 2/3 of load interval 6): 0.00477 V (limit 0.0365); 12 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2: 1 not checkable
- immunity-unseen, inv_8 A->Y noise_immunity_high: 21 two-sided, worst inv_8 A->Y noise_immunity_high w=0.26667 ns load=0.0040955 pf (2/3 of width interval 7, 1/3 of load interval 1): 0.00476 V (limit 0.0428); 8 one-sided, largest optimism 0.0115 V (limit 0.0733)
- immunity-unseen, inv_8 A->Y noise_immunity_low: 23 two-sided, worst inv_8 A->Y noise_immunity_low w=0.013333 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0291 V (limit 0.0602); 12 one-sided, largest optimism 0.0317 V (limit 0.0673)
- immunity-width, a21oi_1 A1->Y noise_immunity_high: 50 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=0.2 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 121 not checkable
- immunity-width, a21oi_1 A1->Y noise_immunity_low: 79 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=0.1 ns load=0.0033887 pf (grid 5,3): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 194 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_high: 46 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=0.1 ns load=0.0005 pf (grid 4,0): 2.59 % (limit 5); 3 one-sided, largest optimism 0 V (limit 0.08); 126 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_low: 69 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=0.4 ns load=0.0005 pf (grid 12,0): 2.59 % (limit 5); 4 one-sided, largest optimism 0 V (limit 0.08); 171 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_high: 35 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=0.1 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 123 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_low: 61 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=0.2 ns load=0.0005 pf (grid 8,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 137 not checkable
- immunity-width, a22oi_2: 1 not checkable
- immunity-width, inv_8 A->Y noise_immunity_high: 20 two-sided, worst inv_8 A->Y noise_immunity_high w=0.03 ns load=0.0020285 pf (grid 3,1): 2.59 % (limit 5); 75 not checkable
- immunity-width, inv_8 A->Y noise_immunity_low: 66 two-sided, worst inv_8 A->Y noise_immunity_low w=0.1 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5); 178 not checkable

## Noise tables built outside CI: a22oi_2

Made once by `stray-pulse build ss_125C_1v60 --cells a22oi_2 --noise-cells a22oi_2` at commit 6c5a62c, 2026-12-21 10:28 UTC, then `stray-pulse check ss_125C_1v60` in that run's own folder, which gave findings of margins; CI builds the fixed noise sample only (inv_8, a21oi_1). That run's Liberty is not the committed sample. Counts: model loads 41, transients 61011, ngspice CPU 4008 s, wall 1839 s, 4 cores.

Left out of that run's library: a22oi_2, so the own checks of its noise tables, which read a written library, could not run on them:
- A1 noise_immunity_low misses the bound at width 1.6, load 0.153069: table 1.144 V, direct 1.083 V (1.13 of 5% or 20 mV)
- A1 noise_immunity_high misses the bound at width 0.28, load 0.0169575: table 1.311 V, direct 1.242 V (1.11 of 5% or 20 mV)
- A2 noise_immunity_low misses the bound at width 0.2, load 0.020355: table 1.221 V, direct 1.141 V (1.40 of 5% or 20 mV)
- A2 noise_immunity_high misses the bound at width 0.8, load 0.0509477: table 1.284 V, direct 1.22 V (1.04 of 5% or 20 mV)
- B1 noise_immunity_low misses the bound at width 0.56, load 0.0611553: table 1.217 V, direct 1.155 V (1.08 of 5% or 20 mV)

Per pin: a symmetric triangle from the related pin's quiet rail, height = departure from the rail, width = width at half height (base twice that); the other inputs at the state above. Criterion (design review R8): P(h) is the output's peak departure from its quiet rail; the value is the first unity-gain point of P, the lowest height on the grid vdd/1024 at which dP/dh, a central difference of two transients 4 mV apart, reaches 1, the height one step lower having a slope below 1. Neighbouring entries bracket a search where the slope at the bracket's ends says the bracket holds; otherwise the entry is swept from 0 every vdd/16 (with a finer sweep where a secant peak may hide a band of slope >= 1, design review R11). Where the slope never reaches 1 within the rails the entry is the height of the largest slope (vdd where it rises to the end): "no unity-gain point", one-sided in every check (R4, R9). The width axis doubles from the cell's smallest NLDM slew until successive failing heights of every load are equal on the grid; its last heights are compared with the unity-gain input of the .dc curve of the same state at the same delta (VIL for noise_immunity_low, vdd - VIH for noise_immunity_high), within the sum of the resolutions (F10, R12).

| cell | table | pin | state | grid | widths (ns) | no unity-gain point | last width - .dc unity point (mV, tolerance) | centre passes | worst centre (of 5% or 20 mV) | points kept | searches | swept from 0 | transients per search | slope probes per search | sessions (model loads) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a22oi_2 | noise_immunity_low | A1 | A2=1,B1=0,B2=1 | 33x15 | 0.01..10485.8 | 149 | +0.89 (4.125) | 3 | 1.13 | 1127 | 1127 | 76 | 6.9 | 2.2 | 4 |
| a22oi_2 | noise_immunity_high | A1 | A2=1,B1=0,B2=0 | 33x16 | 0.01..10485.8 | 159 | +1.01 (4.125) | 3 | 1.11 | 1217 | 1217 | 104 | 6.7 | 2.2 | 5 |
| a22oi_2 | noise_immunity_low | A2 | A1=1,B1=0,B2=1 | 29x10 | 0.01..2621.44 | 87 | +3.34 (4.125) | 3 | 1.40 | 639 | 639 | 55 | 9.1 | 2.3 | 3 |
| a22oi_2 | noise_immunity_high | A2 | A1=1,B1=0,B2=0 | 34x18 | 0.01..5242.88 | 200 | +1.93 (4.125) | 3 | 1.04 | 1395 | 1395 | 94 | 6.1 | 2.1 | 5 |
| a22oi_2 | noise_immunity_low | B1 | A1=0,A2=1,B2=1 | 31x14 | 0.01..5242.88 | 134 | +2.15 (4.125) | 3 | 1.08 | 1000 | 1000 | 73 | 7.3 | 2.3 | 4 |
| a22oi_2 | noise_immunity_high | B1 | A1=0,A2=0,B2=1 | 29x10 | 0.01..2621.44 | 80 | +3.12 (4.125) | 3 | 0.70 | 640 | 640 | 66 | 7.5 | 2.5 | 3 |
| a22oi_2 | noise_immunity_low | B2 | A1=0,A2=1,B1=1 | 30x11 | 0.01..5242.88 | 91 | +2.39 (4.125) | 3 | 0.89 | 731 | 731 | 59 | 8.7 | 2.3 | 4 |
| a22oi_2 | noise_immunity_high | B2 | A1=0,A2=0,B1=1 | 28x9 | 0.01..5242.88 | 67 | +1.85 (4.125) | 3 | 0.73 | 555 | 555 | 55 | 7.5 | 2.5 | 3 |

`make reports` draws one table's curves (height against width, one curve per load) with reports/immunity_curves.py: reports/immunity_a21oi_1_ss_125C_1v60.png.

All tables: 7304 searches, 52942 transients (7.25 per search, the h = 0 runs and window retries included), 16576 slope probes of two transients each (2.27 per search), 31 ngspice starts, each one model load (3.9 per table; a table's runs share one session, started again every 2000 transients).


## Propagated noise (requirement 5)

None in this build: propagated-noise tables are built with `stray-pulse build --propagation` (the pilot's report, reports/propagation_pilot_ss_125C_1v60.md; signoff/pending, req5-propagated-noise).

## Own checks

- capacitance: 16 figures (16 two-sided), all within the limit; worst sky130_fd_sc_hd__a22oi_2 A2 fall_capacitance: 0.794 % (limit 5)
- margins: 38 figures (38 two-sided), all within the limit; worst a22oi_2 B2 nml (report; least at A1=1,A2=0,B1=1): 1.81e-05 V (limit 0.005)
- immunity-unseen: 270 figures (1 not checkable, 178 two-sided, 91 one-sided), all within the limit; worst inv_8 A->Y noise_immunity_low w=0.013333 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0291 V (limit 0.06024)
- immunity-width: 1563 figures (1126 not checkable, 426 two-sided, 11 one-sided), all within the limit; worst inv_8 A->Y noise_immunity_low w=0.1 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5)

## Sign-off

Verdict of the whole run: OPEN.
Kit median error: none reported for this corner (the kit does not ship it).
Worst of signoff's 70 delay and slew comparisons at this corner (its own ngspice runs, on and between grid points):
- sky130_fd_sc_hd__a22oi_2/ss_125C_1v60/slew/A2-Y/fall: table 56.74 ps, ngspice 68.59 ps (17.27%, 11.8 ps)
- sky130_fd_sc_hd__a22oi_2/ss_125C_1v60/slew/A1-Y/fall: table 479 ps, ngspice 500.5 ps (4.30%, 21.5 ps)
- sky130_fd_sc_hd__a22oi_2/ss_125C_1v60/slew/A1-Y/fall/between: table 246.1 ps, ngspice 251.7 ps (2.25%, 5.65 ps)

## Build counts

decks 46 (cached 0), model loads 46, transients 67998, dc sweeps 36, retried entries 0, ngspice CPU 1050 s, wall 612 s, 2 cores.
