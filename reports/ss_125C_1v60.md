# stray-pulse ss_125C_1v60

Made by `stray-pulse build ss_125C_1v60` at commit 8b61831, 2026-12-22 01:00 UTC; own checks by `stray-pulse check ss_125C_1v60` (checks run: capacitance, margins, immunity-unseen, immunity-width); sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's ss_100C_1v60 Liberty.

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

Per pin: a symmetric triangle from the related pin's quiet rail, height = departure from the rail, width = width at half height (base twice that); the other inputs at the state above. Criterion (design review R8): P(h) is the output's peak departure from its quiet rail; the value is the first unity-gain point of P, the lowest height on the grid vdd/1024 at which dP/dh, a central difference of two transients 4 mV apart, reaches 1, the height one step lower having a slope below 1. Neighbouring entries bracket a search where the slope at the bracket's ends says the bracket holds; otherwise the entry is swept from 0 every vdd/16 (with a finer sweep where a secant peak may hide a band of slope >= 1, design review R11). Where the slope never reaches 1 within the rails the entry is the height of the largest slope (vdd where it rises to the end), and beside the fold (a largest slope of 0.9 or more) the lowest height of its run of slope within 0.005 of the largest, where the first crossing on the fold's other side meets it (R9 as revised): "no unity-gain point", one-sided in every check where written as vdd (R4, R9), two-sided like any other height where written below it. Centre checks: every cell's centre is searched and compared with the bilinear interpolant; a cell missing half the bound splits its axis (or both) at the midpoint; passes stop when no centre misses half the bound, at most 16, and a table stopped by the count fails the run. The width axis doubles from the cell's smallest NLDM slew until successive failing heights of every load are equal on the grid; its last heights are compared with the unity-gain input of the .dc curve of the same state at the same delta (VIL for noise_immunity_low, vdd - VIH for noise_immunity_high), within the sum of the resolutions (F10, R12).

| cell | table | pin | state | grid | widths (ns) | no unity-gain point | last width - .dc unity point (mV, tolerance) | centre passes | passes stopped by | worst centre (of 5% or 20 mV) | points kept | searches | swept from 0 | transients per search | slope probes per search | transients per written entry | ngspice CPU (s) | sessions (model loads) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | - | 41x21 | 0.01..5242.88 | 244 | +1.93 (4.125) | 5 | no centre past half the bound | 0.49 | 2067 | 2067 | 141 | 6.9 | 2.3 | 16.6 | 212 | 8 |
| inv_8 | noise_immunity_high | A | - | 26x7 | 0.01..5242.88 | 41 | +2.07 (4.125) | 2 | no centre past half the bound | 0.28 | 380 | 380 | 43 | 7.9 | 2.6 | 16.5 | 48 | 2 |
| a21oi_1 | noise_immunity_low | A1 | A2=1,B1=0 | 45x25 | 0.01..10485.8 | 362 | +0.89 (4.125) | 6 | no centre past half the bound | 0.35 | 2742 | 2742 | 185 | 6.8 | 2.0 | 16.5 | 154 | 10 |
| a21oi_1 | noise_immunity_high | A1 | A2=1,B1=0 | 29x13 | 0.01..2621.44 | 116 | +2.96 (4.125) | 5 | no centre past half the bound | 0.15 | 895 | 895 | 94 | 8.1 | 2.2 | 19.3 | 63 | 4 |
| a21oi_1 | noise_immunity_low | A2 | A1=1,B1=0 | 35x16 | 0.01..5242.88 | 181 | +1.78 (4.125) | 5 | no centre past half the bound | 0.43 | 1351 | 1351 | 104 | 8.5 | 2.1 | 20.5 | 103 | 6 |
| a21oi_1 | noise_immunity_high | A2 | A1=1,B1=0 | 34x13 | 0.01..10485.8 | 137 | +0.78 (4.125) | 6 | no centre past half the bound | 0.30 | 1068 | 1068 | 102 | 8.1 | 2.1 | 19.6 | 73 | 5 |
| a21oi_1 | noise_immunity_low | B1 | A1=0,A2=1 | 34x15 | 0.01..5242.88 | 131 | +1.68 (4.125) | 5 | no centre past half the bound | 0.41 | 1219 | 1219 | 103 | 8.6 | 2.4 | 20.7 | 95 | 6 |
| a21oi_1 | noise_immunity_high | B1 | A1=0,A2=0 | 32x11 | 0.01..5242.88 | 98 | +1.47 (4.125) | 4 | no centre past half the bound | 0.37 | 792 | 792 | 97 | 7.6 | 2.4 | 17.2 | 53 | 4 |

`make reports` draws one table's curves (height against width, one curve per load) with reports/immunity_curves.py: reports/immunity_a21oi_1_ss_125C_1v60.png.

All tables: 10514 searches, 79872 transients (7.60 per search, the h = 0 runs and window retries included), 23094 slope probes of two transients each (2.20 per search), 45 ngspice starts, each one model load (5.6 per table; a table's runs share one session, started again every 2000 transients).

Centre-check passes per table (the worst centre of each pass; a split of "-" on the last pass, which splits nothing):

| cell | table | pin | pass | grid (widths x loads) | centres | past half the bound | worst (of the bound) | width, load | table, direct (V) | to no unity-gain point (width) | split |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | 1 | 20x7 | 114 | 8 | 0.77 | 3.84, 1.389 | 0.9574, 0.9219 | 2.56 | both |
| inv_8 | noise_immunity_low | A | 2 | 27x10 | 198 | 5 | 1.48 | 1.92, 0.9695 | 1.074, 1 | 0.96 | both |
| inv_8 | noise_immunity_low | A | 3 | 32x15 | 350 | 6 | 0.84 | 2.24, 1.809 | 1.246, 1.195 | 0.96 | both |
| inv_8 | noise_immunity_low | A | 4 | 38x20 | 478 | 3 | 0.96 | 0.8, 0.6545 | 1.264, 1.206 | 0.16 | width |
| inv_8 | noise_immunity_low | A | 5 | 41x21 | 188 | 0 | 0.49 | 0.18, 0.1613 | 1.321, 1.289 | 0.02 | - |
| inv_8 | noise_immunity_high | A | 1 | 20x7 | 114 | 6 | 0.70 | 0.03, 0.005129 | 1.276, 1.233 | 0.02 | width |
| inv_8 | noise_immunity_high | A | 2 | 26x7 | 72 | 0 | 0.28 | 0.1, 0.02081 | 1.128, 1.113 | 0.06 | - |
| a21oi_1 | noise_immunity_low | A1 | 1 | 21x7 | 120 | 9 | 2.21 | 0.48, 0.01589 | 1.105, 0.9953 | 0.16 | both |
| a21oi_1 | noise_immunity_low | A1 | 2 | 28x11 | 244 | 12 | 1.26 | 0.4, 0.01943 | 1.224, 1.152 | 0.08 | width |
| a21oi_1 | noise_immunity_low | A1 | 3 | 36x16 | 430 | 7 | 0.86 | 0.8, 0.03217 | 1.074, 1.03 | 0.24 | both |
| a21oi_1 | noise_immunity_low | A1 | 4 | 42x22 | 600 | 3 | 0.94 | 0.88, 0.05058 | 1.264, 1.208 | 0.24 | both |
| a21oi_1 | noise_immunity_low | A1 | 5 | 45x24 | 290 | 1 | 0.55 | 0.6, 0.03677 | 1.325, 1.289 | 0.04 | load |
| a21oi_1 | noise_immunity_low | A1 | 6 | 45x25 | 88 | 0 | 0.35 | 0.6, 0.03908 | 1.382, 1.358 | 0.04 | - |
| a21oi_1 | noise_immunity_high | A1 | 1 | 19x7 | 108 | 7 | 1.21 | 0.96, 0.01589 | 1.092, 1.03 | 0.32 | both |
| a21oi_1 | noise_immunity_high | A1 | 2 | 25x9 | 144 | 3 | 0.79 | 0.8, 0.01943 | 1.164, 1.12 | 0.16 | both |
| a21oi_1 | noise_immunity_high | A1 | 3 | 27x11 | 128 | 1 | 0.57 | 0.14, 0.004068 | 1.387, 1.348 | 0 | both |
| a21oi_1 | noise_immunity_high | A1 | 4 | 28x12 | 72 | 1 | 0.64 | 0.13, 0.003728 | 1.406, 1.363 | 0.01 | both |
| a21oi_1 | noise_immunity_high | A1 | 5 | 29x13 | 76 | 0 | 0.15 | 0.125, 0.002345 | 1.294, 1.284 | 0.045 | - |
| a21oi_1 | noise_immunity_low | A2 | 1 | 20x7 | 114 | 7 | 1.86 | 0.06, 0.0009008 | 1.358, 1.242 | 0.02 | width |
| a21oi_1 | noise_immunity_low | A2 | 2 | 26x9 | 148 | 5 | 0.76 | 0.05, 0.0009008 | 1.418, 1.366 | 0.01 | width |
| a21oi_1 | noise_immunity_low | A2 | 3 | 30x11 | 164 | 7 | 0.77 | 1.6, 0.1317 | 1.234, 1.283 | 0.32 | width |
| a21oi_1 | noise_immunity_low | A2 | 4 | 33x14 | 234 | 2 | 1.42 | 0.88, 0.07177 | 1.234, 1.328 | 0.08 | both |
| a21oi_1 | noise_immunity_low | A2 | 5 | 35x16 | 180 | 0 | 0.43 | 0.92, 0.06578 | 1.188, 1.163 | 0.12 | - |
| a21oi_1 | noise_immunity_high | A2 | 1 | 21x7 | 120 | 6 | 1.14 | 0.12, 0.0009008 | 1.351, 1.278 | 0.04 | width |
| a21oi_1 | noise_immunity_high | A2 | 2 | 27x8 | 112 | 5 | 0.72 | 0.4, 0.01236 | 1.302, 1.35 | 0.08 | load |
| a21oi_1 | noise_immunity_high | A2 | 3 | 31x10 | 160 | 2 | 1.45 | 0.26, 0.007464 | 1.335, 1.439 | 0.02 | both |
| a21oi_1 | noise_immunity_high | A2 | 4 | 33x11 | 96 | 1 | 0.54 | 0.27, 0.006784 | 1.289, 1.255 | 0.03 | both |
| a21oi_1 | noise_immunity_high | A2 | 5 | 34x12 | 84 | 1 | 0.63 | 0.25, 0.007124 | 1.388, 1.433 | 0.01 | load |
| a21oi_1 | noise_immunity_high | A2 | 6 | 34x13 | 66 | 0 | 0.30 | 0.265, 0.007294 | 1.34, 1.32 | 0.015 | - |
| a21oi_1 | noise_immunity_low | B1 | 1 | 20x7 | 114 | 6 | 1.85 | 0.24, 0.01589 | 1.137, 1.041 | 0.08 | both |
| a21oi_1 | noise_immunity_low | B1 | 2 | 26x9 | 148 | 5 | 1.00 | 0.2, 0.01943 | 1.259, 1.198 | 0.04 | width |
| a21oi_1 | noise_immunity_low | B1 | 3 | 30x12 | 214 | 3 | 0.81 | 0.4, 0.03217 | 1.138, 1.094 | 0.12 | both |
| a21oi_1 | noise_immunity_low | B1 | 4 | 32x15 | 218 | 3 | 0.79 | 0.1, 0.009706 | 1.291, 1.242 | 0.04 | width |
| a21oi_1 | noise_immunity_low | B1 | 5 | 34x15 | 56 | 0 | 0.41 | 0.09, 0.009706 | 1.339, 1.312 | 0.03 | - |
| a21oi_1 | noise_immunity_high | B1 | 1 | 20x7 | 114 | 10 | 1.28 | 0.12, 0.002345 | 1.224, 1.15 | 0.04 | width |
| a21oi_1 | noise_immunity_high | B1 | 2 | 28x8 | 134 | 4 | 0.72 | 0.1, 0.002345 | 1.272, 1.228 | 0.02 | both |
| a21oi_1 | noise_immunity_high | B1 | 3 | 31x11 | 204 | 1 | 0.64 | 0.4, 0.01236 | 1.272, 1.233 | 0.08 | width |
| a21oi_1 | noise_immunity_high | B1 | 4 | 32x11 | 20 | 0 | 0.37 | 0.36, 0.01236 | 1.318, 1.294 | 0.04 | - |

Own checks per table: the worst two-sided error and where; one-sided points (a corner of the interpolation cell written as vdd, or no unity-gain point in the check's own search), where only an optimistic table counts, with the largest optimism; points named not checkable.

- immunity-unseen, a21oi_1 A1->Y noise_immunity_high: 20 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=4.2667 ns load=0.0051997 pf (2/3 of width interval 17, 1/3 of load interval 5): 0.00353 V (limit 0.0414); 12 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A1->Y noise_immunity_low: 24 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=8.5333 ns load=0.011179 pf (2/3 of width interval 33, 1/3 of load interval 9): 0.00228 V (limit 0.0344); 24 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_high: 25 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=3.4133 ns load=0.014715 pf (1/3 of width interval 20, 2/3 of load interval 8): 0.00771 V (limit 0.0439); 12 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_low: 23 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=6.8267 ns load=0.047514 pf (1/3 of width interval 24, 2/3 of load interval 9): 0.00544 V (limit 0.0384); 15 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_high: 25 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=4.6933 ns load=0.091742 pf (2/3 of width interval 19, 1/3 of load interval 9): 0.0189 V (limit 0.0516); 10 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_low: 24 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=0.086667 ns load=0.011769 pf (1/3 of width interval 4, 2/3 of load interval 4): 0.0541 V (limit 0.0779); 13 one-sided, largest optimism 0.00768 V (limit 0.0688)
- immunity-unseen, a22oi_2: 1 not checkable
- immunity-unseen, inv_8 A->Y noise_immunity_high: 22 two-sided, worst inv_8 A->Y noise_immunity_high w=0.011667 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0108 V (limit 0.0733); 7 one-sided, largest optimism 0 V (limit 0.0702)
- immunity-unseen, inv_8 A->Y noise_immunity_low: 32 two-sided, worst inv_8 A->Y noise_immunity_low w=0.013333 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0291 V (limit 0.0602); 11 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-width, a21oi_1 A1->Y noise_immunity_high: 60 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=0.13 ns load=0.0013017 pf (grid 5,1): 2.59 % (limit 5); 2 one-sided, largest optimism 0 V (limit 0.08); 131 not checkable
- immunity-width, a21oi_1 A1->Y noise_immunity_low: 194 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=0.09 ns load=0.0013017 pf (grid 5,1): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 372 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_high: 71 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=0.26 ns load=0.0033887 pf (grid 8,2): 2.59 % (limit 5); 4 one-sided, largest optimism 0 V (limit 0.08); 150 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_low: 87 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=0.88 ns load=0.00090084 pf (grid 17,1): 2.59 % (limit 5); 5 one-sided, largest optimism 0 V (limit 0.08); 192 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_high: 43 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=0.1 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 136 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_low: 90 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=0.18 ns load=0.0013017 pf (grid 9,1): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 168 not checkable
- immunity-width, a22oi_2: 1 not checkable
- immunity-width, inv_8 A->Y noise_immunity_high: 21 two-sided, worst inv_8 A->Y noise_immunity_high w=0.015 ns load=0.0020285 pf (grid 1,1): 2.59 % (limit 5); 74 not checkable
- immunity-width, inv_8 A->Y noise_immunity_low: 147 two-sided, worst inv_8 A->Y noise_immunity_low w=0.09 ns load=0.0005 pf (grid 8,0): 2.59 % (limit 5); 288 not checkable

## Noise tables built outside CI: inv_8, a21oi_1, a22oi_2

Made once by `stray-pulse build ss_125C_1v60 --noise-cells inv_8 a21oi_1 a22oi_2` at commit 8b61831, 2026-12-22 01:00 UTC, then `stray-pulse check ss_125C_1v60` in that run's own folder, which gave findings of capacitance, margins, immunity-unseen, immunity-width; CI builds the fixed noise sample only (inv_8, a21oi_1). That run's Liberty is not the committed sample. Counts: model loads 119, transients 188000, ngspice CPU 2960 s, wall 698 s, 6 cores.

Per pin: a symmetric triangle from the related pin's quiet rail, height = departure from the rail, width = width at half height (base twice that); the other inputs at the state above. Criterion (design review R8): P(h) is the output's peak departure from its quiet rail; the value is the first unity-gain point of P, the lowest height on the grid vdd/1024 at which dP/dh, a central difference of two transients 4 mV apart, reaches 1, the height one step lower having a slope below 1. Neighbouring entries bracket a search where the slope at the bracket's ends says the bracket holds; otherwise the entry is swept from 0 every vdd/16 (with a finer sweep where a secant peak may hide a band of slope >= 1, design review R11). Where the slope never reaches 1 within the rails the entry is the height of the largest slope (vdd where it rises to the end), and beside the fold (a largest slope of 0.9 or more) the lowest height of its run of slope within 0.005 of the largest, where the first crossing on the fold's other side meets it (R9 as revised): "no unity-gain point", one-sided in every check where written as vdd (R4, R9), two-sided like any other height where written below it. Centre checks: every cell's centre is searched and compared with the bilinear interpolant; a cell missing half the bound splits its axis (or both) at the midpoint; passes stop when no centre misses half the bound, at most 16, and a table stopped by the count fails the run. The width axis doubles from the cell's smallest NLDM slew until successive failing heights of every load are equal on the grid; its last heights are compared with the unity-gain input of the .dc curve of the same state at the same delta (VIL for noise_immunity_low, vdd - VIH for noise_immunity_high), within the sum of the resolutions (F10, R12).

| cell | table | pin | state | grid | widths (ns) | no unity-gain point | last width - .dc unity point (mV, tolerance) | centre passes | passes stopped by | worst centre (of 5% or 20 mV) | points kept | searches | swept from 0 | transients per search | slope probes per search | transients per written entry | ngspice CPU (s) | sessions (model loads) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | - | 41x21 | 0.01..5242.88 | 244 | +1.93 (4.125) | 5 | no centre past half the bound | 0.49 | 2067 | 2067 | 141 | 6.9 | 2.3 | 16.6 | 226 | 8 |
| inv_8 | noise_immunity_high | A | - | 26x7 | 0.01..5242.88 | 41 | +2.07 (4.125) | 2 | no centre past half the bound | 0.28 | 380 | 380 | 43 | 7.9 | 2.6 | 16.5 | 48 | 2 |
| a21oi_1 | noise_immunity_low | A1 | A2=1,B1=0 | 45x25 | 0.01..10485.8 | 362 | +0.89 (4.125) | 6 | no centre past half the bound | 0.35 | 2742 | 2742 | 185 | 6.8 | 2.0 | 16.5 | 163 | 10 |
| a21oi_1 | noise_immunity_high | A1 | A2=1,B1=0 | 29x13 | 0.01..2621.44 | 116 | +2.96 (4.125) | 5 | no centre past half the bound | 0.15 | 895 | 895 | 94 | 8.1 | 2.2 | 19.3 | 67 | 4 |
| a21oi_1 | noise_immunity_low | A2 | A1=1,B1=0 | 35x16 | 0.01..5242.88 | 181 | +1.78 (4.125) | 5 | no centre past half the bound | 0.43 | 1351 | 1351 | 104 | 8.5 | 2.1 | 20.5 | 110 | 6 |
| a21oi_1 | noise_immunity_high | A2 | A1=1,B1=0 | 34x13 | 0.01..10485.8 | 137 | +0.78 (4.125) | 6 | no centre past half the bound | 0.30 | 1068 | 1068 | 102 | 8.1 | 2.1 | 19.6 | 79 | 5 |
| a21oi_1 | noise_immunity_low | B1 | A1=0,A2=1 | 34x15 | 0.01..5242.88 | 131 | +1.68 (4.125) | 5 | no centre past half the bound | 0.41 | 1219 | 1219 | 103 | 8.6 | 2.4 | 20.7 | 103 | 6 |
| a21oi_1 | noise_immunity_high | B1 | A1=0,A2=0 | 32x11 | 0.01..5242.88 | 98 | +1.47 (4.125) | 4 | no centre past half the bound | 0.37 | 792 | 792 | 97 | 7.6 | 2.4 | 17.2 | 56 | 4 |
| a22oi_2 | noise_immunity_low | A1 | A2=1,B1=0,B2=1 | 43x23 | 0.01..10485.8 | 326 | +0.89 (4.125) | 7 | no centre past half the bound | 0.29 | 2460 | 2460 | 163 | 7.0 | 2.0 | 17.5 | 276 | 9 |
| a22oi_2 | noise_immunity_high | A1 | A2=1,B1=0,B2=0 | 38x20 | 0.01..10485.8 | 249 | +1.01 (4.125) | 5 | no centre past half the bound | 0.40 | 1838 | 1838 | 165 | 6.8 | 2.1 | 16.3 | 196 | 7 |
| a22oi_2 | noise_immunity_low | A2 | A1=1,B1=0,B2=1 | 31x12 | 0.01..2621.44 | 111 | +3.34 (4.125) | 4 | no centre past half the bound | 0.42 | 850 | 850 | 79 | 9.8 | 2.2 | 22.5 | 154 | 5 |
| a22oi_2 | noise_immunity_high | A2 | A1=1,B1=0,B2=0 | 35x17 | 0.01..5242.88 | 191 | +1.93 (4.125) | 4 | no centre past half the bound | 0.39 | 1361 | 1361 | 119 | 6.8 | 2.1 | 15.5 | 150 | 5 |
| a22oi_2 | noise_immunity_low | B1 | A1=0,A2=1,B2=1 | 44x27 | 0.01..5242.88 | 405 | +2.15 (4.125) | 7 | no centre past half the bound | 0.37 | 2994 | 2994 | 194 | 7.1 | 2.0 | 18.0 | 352 | 11 |
| a22oi_2 | noise_immunity_high | B1 | A1=0,A2=0,B2=1 | 31x11 | 0.01..2621.44 | 102 | +3.12 (4.125) | 5 | no centre past half the bound | 0.47 | 776 | 776 | 83 | 7.7 | 2.5 | 17.4 | 100 | 3 |
| a22oi_2 | noise_immunity_low | B2 | A1=0,A2=1,B1=1 | 35x16 | 0.01..5242.88 | 168 | +2.39 (4.125) | 7 | no centre past half the bound | 0.29 | 1368 | 1368 | 99 | 8.9 | 2.1 | 21.8 | 218 | 7 |
| a22oi_2 | noise_immunity_high | B2 | A1=0,A2=0,B1=1 | 30x11 | 0.01..5242.88 | 101 | +1.85 (4.125) | 5 | no centre past half the bound | 0.46 | 767 | 767 | 73 | 7.2 | 2.4 | 16.8 | 91 | 3 |

`make reports` draws one table's curves (height against width, one curve per load) with reports/immunity_curves.py: reports/immunity_a21oi_1_ss_125C_1v60.png.

All tables: 22928 searches, 172227 transients (7.51 per search, the h = 0 runs and window retries included), 49337 slope probes of two transients each (2.15 per search), 95 ngspice starts, each one model load (5.9 per table; a table's runs share one session, started again every 2000 transients).

Centre-check passes per table (the worst centre of each pass; a split of "-" on the last pass, which splits nothing):

| cell | table | pin | pass | grid (widths x loads) | centres | past half the bound | worst (of the bound) | width, load | table, direct (V) | to no unity-gain point (width) | split |
|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | 1 | 20x7 | 114 | 8 | 0.77 | 3.84, 1.389 | 0.9574, 0.9219 | 2.56 | both |
| inv_8 | noise_immunity_low | A | 2 | 27x10 | 198 | 5 | 1.48 | 1.92, 0.9695 | 1.074, 1 | 0.96 | both |
| inv_8 | noise_immunity_low | A | 3 | 32x15 | 350 | 6 | 0.84 | 2.24, 1.809 | 1.246, 1.195 | 0.96 | both |
| inv_8 | noise_immunity_low | A | 4 | 38x20 | 478 | 3 | 0.96 | 0.8, 0.6545 | 1.264, 1.206 | 0.16 | width |
| inv_8 | noise_immunity_low | A | 5 | 41x21 | 188 | 0 | 0.49 | 0.18, 0.1613 | 1.321, 1.289 | 0.02 | - |
| inv_8 | noise_immunity_high | A | 1 | 20x7 | 114 | 6 | 0.70 | 0.03, 0.005129 | 1.276, 1.233 | 0.02 | width |
| inv_8 | noise_immunity_high | A | 2 | 26x7 | 72 | 0 | 0.28 | 0.1, 0.02081 | 1.128, 1.113 | 0.06 | - |
| a21oi_1 | noise_immunity_low | A1 | 1 | 21x7 | 120 | 9 | 2.21 | 0.48, 0.01589 | 1.105, 0.9953 | 0.16 | both |
| a21oi_1 | noise_immunity_low | A1 | 2 | 28x11 | 244 | 12 | 1.26 | 0.4, 0.01943 | 1.224, 1.152 | 0.08 | width |
| a21oi_1 | noise_immunity_low | A1 | 3 | 36x16 | 430 | 7 | 0.86 | 0.8, 0.03217 | 1.074, 1.03 | 0.24 | both |
| a21oi_1 | noise_immunity_low | A1 | 4 | 42x22 | 600 | 3 | 0.94 | 0.88, 0.05058 | 1.264, 1.208 | 0.24 | both |
| a21oi_1 | noise_immunity_low | A1 | 5 | 45x24 | 290 | 1 | 0.55 | 0.6, 0.03677 | 1.325, 1.289 | 0.04 | load |
| a21oi_1 | noise_immunity_low | A1 | 6 | 45x25 | 88 | 0 | 0.35 | 0.6, 0.03908 | 1.382, 1.358 | 0.04 | - |
| a21oi_1 | noise_immunity_high | A1 | 1 | 19x7 | 108 | 7 | 1.21 | 0.96, 0.01589 | 1.092, 1.03 | 0.32 | both |
| a21oi_1 | noise_immunity_high | A1 | 2 | 25x9 | 144 | 3 | 0.79 | 0.8, 0.01943 | 1.164, 1.12 | 0.16 | both |
| a21oi_1 | noise_immunity_high | A1 | 3 | 27x11 | 128 | 1 | 0.57 | 0.14, 0.004068 | 1.387, 1.348 | 0 | both |
| a21oi_1 | noise_immunity_high | A1 | 4 | 28x12 | 72 | 1 | 0.64 | 0.13, 0.003728 | 1.406, 1.363 | 0.01 | both |
| a21oi_1 | noise_immunity_high | A1 | 5 | 29x13 | 76 | 0 | 0.15 | 0.125, 0.002345 | 1.294, 1.284 | 0.045 | - |
| a21oi_1 | noise_immunity_low | A2 | 1 | 20x7 | 114 | 7 | 1.86 | 0.06, 0.0009008 | 1.358, 1.242 | 0.02 | width |
| a21oi_1 | noise_immunity_low | A2 | 2 | 26x9 | 148 | 5 | 0.76 | 0.05, 0.0009008 | 1.418, 1.366 | 0.01 | width |
| a21oi_1 | noise_immunity_low | A2 | 3 | 30x11 | 164 | 7 | 0.77 | 1.6, 0.1317 | 1.234, 1.283 | 0.32 | width |
| a21oi_1 | noise_immunity_low | A2 | 4 | 33x14 | 234 | 2 | 1.42 | 0.88, 0.07177 | 1.234, 1.328 | 0.08 | both |
| a21oi_1 | noise_immunity_low | A2 | 5 | 35x16 | 180 | 0 | 0.43 | 0.92, 0.06578 | 1.188, 1.163 | 0.12 | - |
| a21oi_1 | noise_immunity_high | A2 | 1 | 21x7 | 120 | 6 | 1.14 | 0.12, 0.0009008 | 1.351, 1.278 | 0.04 | width |
| a21oi_1 | noise_immunity_high | A2 | 2 | 27x8 | 112 | 5 | 0.72 | 0.4, 0.01236 | 1.302, 1.35 | 0.08 | load |
| a21oi_1 | noise_immunity_high | A2 | 3 | 31x10 | 160 | 2 | 1.45 | 0.26, 0.007464 | 1.335, 1.439 | 0.02 | both |
| a21oi_1 | noise_immunity_high | A2 | 4 | 33x11 | 96 | 1 | 0.54 | 0.27, 0.006784 | 1.289, 1.255 | 0.03 | both |
| a21oi_1 | noise_immunity_high | A2 | 5 | 34x12 | 84 | 1 | 0.63 | 0.25, 0.007124 | 1.388, 1.433 | 0.01 | load |
| a21oi_1 | noise_immunity_high | A2 | 6 | 34x13 | 66 | 0 | 0.30 | 0.265, 0.007294 | 1.34, 1.32 | 0.015 | - |
| a21oi_1 | noise_immunity_low | B1 | 1 | 20x7 | 114 | 6 | 1.85 | 0.24, 0.01589 | 1.137, 1.041 | 0.08 | both |
| a21oi_1 | noise_immunity_low | B1 | 2 | 26x9 | 148 | 5 | 1.00 | 0.2, 0.01943 | 1.259, 1.198 | 0.04 | width |
| a21oi_1 | noise_immunity_low | B1 | 3 | 30x12 | 214 | 3 | 0.81 | 0.4, 0.03217 | 1.138, 1.094 | 0.12 | both |
| a21oi_1 | noise_immunity_low | B1 | 4 | 32x15 | 218 | 3 | 0.79 | 0.1, 0.009706 | 1.291, 1.242 | 0.04 | width |
| a21oi_1 | noise_immunity_low | B1 | 5 | 34x15 | 56 | 0 | 0.41 | 0.09, 0.009706 | 1.339, 1.312 | 0.03 | - |
| a21oi_1 | noise_immunity_high | B1 | 1 | 20x7 | 114 | 10 | 1.28 | 0.12, 0.002345 | 1.224, 1.15 | 0.04 | width |
| a21oi_1 | noise_immunity_high | B1 | 2 | 28x8 | 134 | 4 | 0.72 | 0.1, 0.002345 | 1.272, 1.228 | 0.02 | both |
| a21oi_1 | noise_immunity_high | B1 | 3 | 31x11 | 204 | 1 | 0.64 | 0.4, 0.01236 | 1.272, 1.233 | 0.08 | width |
| a21oi_1 | noise_immunity_high | B1 | 4 | 32x11 | 20 | 0 | 0.37 | 0.36, 0.01236 | 1.318, 1.294 | 0.04 | - |
| a22oi_2 | noise_immunity_low | A1 | 1 | 21x7 | 120 | 7 | 1.80 | 0.48, 0.02715 | 1.057, 0.9703 | 0.32 | both |
| a22oi_2 | noise_immunity_low | A1 | 2 | 27x9 | 152 | 10 | 1.07 | 0.4, 0.03395 | 1.162, 1.103 | 0.16 | both |
| a22oi_2 | noise_immunity_low | A1 | 3 | 34x15 | 424 | 6 | 1.13 | 1.6, 0.1531 | 1.144, 1.083 | 0.48 | both |
| a22oi_2 | noise_immunity_low | A1 | 4 | 38x18 | 310 | 4 | 0.77 | 0.88, 0.102 | 1.271, 1.223 | 0.08 | load |
| a22oi_2 | noise_immunity_low | A1 | 5 | 41x20 | 250 | 2 | 0.83 | 1.52, 0.2297 | 1.509, 1.575 | 0.08 | both |
| a22oi_2 | noise_immunity_low | A1 | 6 | 42x22 | 198 | 1 | 0.62 | 1.56, 0.2374 | 1.546, 1.595 | 0.04 | both |
| a22oi_2 | noise_immunity_low | A1 | 7 | 43x23 | 124 | 0 | 0.29 | 7.68, 0.2412 | 0.834, 0.8219 | 6.08 | - |
| a22oi_2 | noise_immunity_high | A1 | 1 | 21x7 | 120 | 8 | 1.21 | 1.92, 0.08157 | 1.127, 1.062 | 0.64 | both |
| a22oi_2 | noise_immunity_high | A1 | 2 | 28x11 | 244 | 6 | 0.79 | 0.4, 0.02036 | 1.21, 1.164 | 0.16 | both |
| a22oi_2 | noise_immunity_high | A1 | 3 | 33x15 | 316 | 5 | 0.70 | 0.28, 0.01696 | 1.286, 1.242 | 0.04 | both |
| a22oi_2 | noise_immunity_high | A1 | 4 | 37x19 | 368 | 1 | 0.53 | 0.3, 0.02375 | 1.402, 1.366 | 0.02 | both |
| a22oi_2 | noise_immunity_high | A1 | 5 | 38x20 | 108 | 0 | 0.40 | 0.36, 0.02545 | 1.305, 1.28 | 0.06 | - |
| a22oi_2 | noise_immunity_low | A2 | 1 | 19x7 | 108 | 8 | 1.69 | 0.06, 0.001001 | 1.366, 1.259 | 0.02 | width |
| a22oi_2 | noise_immunity_low | A2 | 2 | 25x7 | 72 | 4 | 0.94 | 0.07, 0.003008 | 1.318, 1.259 | 0.01 | width |
| a22oi_2 | noise_immunity_low | A2 | 3 | 29x10 | 192 | 2 | 0.75 | 0.065, 0.003008 | 1.363, 1.314 | 0.005 | both |
| a22oi_2 | noise_immunity_low | A2 | 4 | 31x12 | 148 | 0 | 0.42 | 0.09, 0.005644 | 1.241, 1.216 | 0.01 | - |
| a22oi_2 | noise_immunity_high | A2 | 1 | 20x7 | 114 | 8 | 1.26 | 0.24, 0.009037 | 1.286, 1.209 | 0.08 | both |
| a22oi_2 | noise_immunity_high | A2 | 2 | 27x11 | 236 | 7 | 0.82 | 0.4, 0.02036 | 1.243, 1.194 | 0.08 | both |
| a22oi_2 | noise_immunity_high | A2 | 3 | 34x17 | 452 | 1 | 0.61 | 0.8, 0.05095 | 1.257, 1.22 | 0.16 | width |
| a22oi_2 | noise_immunity_high | A2 | 4 | 35x17 | 32 | 0 | 0.39 | 0.88, 0.07136 | 1.383, 1.356 | 0.08 | - |
| a22oi_2 | noise_immunity_low | B1 | 1 | 20x7 | 114 | 10 | 1.71 | 0.96, 0.08157 | 1.113, 1.025 | 0.32 | width |
| a22oi_2 | noise_immunity_low | B1 | 2 | 27x9 | 160 | 8 | 1.16 | 0.8, 0.08157 | 1.172, 1.108 | 0.16 | load |
| a22oi_2 | noise_immunity_low | B1 | 3 | 31x14 | 324 | 6 | 1.03 | 1.6, 0.1531 | 1.122, 1.067 | 0.48 | both |
| a22oi_2 | noise_immunity_low | B1 | 4 | 36x18 | 370 | 6 | 1.03 | 0.88, 0.102 | 1.247, 1.186 | 0.24 | both |
| a22oi_2 | noise_immunity_low | B1 | 5 | 40x22 | 416 | 4 | 0.56 | 0.44, 0.05605 | 1.325, 1.289 | 0.04 | both |
| a22oi_2 | noise_immunity_low | B1 | 6 | 43x26 | 438 | 1 | 0.82 | 0.135, 0.01866 | 1.484, 1.547 | 0.005 | both |
| a22oi_2 | noise_immunity_low | B1 | 7 | 44x27 | 134 | 0 | 0.37 | 0.18, 0.01951 | 1.234, 1.211 | 0.04 | - |
| a22oi_2 | noise_immunity_high | B1 | 1 | 19x7 | 108 | 7 | 1.36 | 1.92, 0.08157 | 1.135, 1.062 | 1.28 | both |
| a22oi_2 | noise_immunity_high | B1 | 2 | 26x9 | 156 | 4 | 0.66 | 1.6, 0.102 | 1.264, 1.223 | 0.64 | width |
| a22oi_2 | noise_immunity_high | B1 | 3 | 29x10 | 98 | 2 | 0.70 | 4.48, 0.2451 | 1.186, 1.145 | 1.92 | load |
| a22oi_2 | noise_immunity_high | B1 | 4 | 30x11 | 74 | 1 | 0.72 | 3.2, 0.1837 | 1.209, 1.167 | 0.96 | width |
| a22oi_2 | noise_immunity_high | B1 | 5 | 31x11 | 20 | 0 | 0.47 | 2.88, 0.1837 | 1.248, 1.219 | 0.64 | - |
| a22oi_2 | noise_immunity_low | B2 | 1 | 20x7 | 114 | 5 | 1.20 | 0.12, 0.009037 | 1.171, 1.105 | 0.04 | width |
| a22oi_2 | noise_immunity_low | B2 | 2 | 25x8 | 98 | 4 | 0.71 | 0.1, 0.009037 | 1.215, 1.173 | 0.02 | width |
| a22oi_2 | noise_immunity_low | B2 | 3 | 28x11 | 186 | 3 | 0.58 | 0.2, 0.02036 | 1.116, 1.084 | 0.04 | width |
| a22oi_2 | noise_immunity_low | B2 | 4 | 31x12 | 114 | 3 | 0.64 | 0.07, 0.006775 | 1.339, 1.297 | 0.01 | both |
| a22oi_2 | noise_immunity_low | B2 | 5 | 33x14 | 164 | 1 | 0.55 | 0.4, 0.05095 | 1.14, 1.109 | 0.08 | both |
| a22oi_2 | noise_immunity_low | B2 | 6 | 34x15 | 90 | 1 | 0.53 | 0.44, 0.07136 | 1.238, 1.272 | 0.04 | both |
| a22oi_2 | noise_immunity_low | B2 | 7 | 35x16 | 94 | 0 | 0.29 | 1.92, 0.07647 | 0.8688, 0.8563 | 1.44 | - |
| a22oi_2 | noise_immunity_high | B2 | 1 | 20x7 | 114 | 8 | 1.41 | 1.92, 0.08157 | 1.149, 1.073 | 1.28 | both |
| a22oi_2 | noise_immunity_high | B2 | 2 | 26x8 | 110 | 3 | 0.72 | 1.6, 0.102 | 1.28, 1.236 | 0.64 | width |
| a22oi_2 | noise_immunity_high | B2 | 3 | 28x9 | 78 | 2 | 0.73 | 0.4, 0.02036 | 1.254, 1.209 | 0.12 | width |
| a22oi_2 | noise_immunity_high | B2 | 4 | 29x10 | 70 | 1 | 0.72 | 3.2, 0.1837 | 1.218, 1.175 | 0.96 | both |
| a22oi_2 | noise_immunity_high | B2 | 5 | 30x11 | 74 | 0 | 0.46 | 2.24, 0.1531 | 1.296, 1.267 | 0.48 | - |

Own checks per table: the worst two-sided error and where; one-sided points (a corner of the interpolation cell written as vdd, or no unity-gain point in the check's own search), where only an optimistic table counts, with the largest optimism; points named not checkable.

- immunity-unseen, a21oi_1 A1->Y noise_immunity_high: 20 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=4.2667 ns load=0.0051997 pf (2/3 of width interval 17, 1/3 of load interval 5): 0.00353 V (limit 0.0414); 12 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A1->Y noise_immunity_low: 24 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=8.5333 ns load=0.011179 pf (2/3 of width interval 33, 1/3 of load interval 9): 0.00228 V (limit 0.0344); 24 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_high: 25 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=3.4133 ns load=0.014715 pf (1/3 of width interval 20, 2/3 of load interval 8): 0.00771 V (limit 0.0439); 12 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 A2->Y noise_immunity_low: 23 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=6.8267 ns load=0.047514 pf (1/3 of width interval 24, 2/3 of load interval 9): 0.00544 V (limit 0.0384); 15 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_high: 25 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=4.6933 ns load=0.091742 pf (2/3 of width interval 19, 1/3 of load interval 9): 0.0189 V (limit 0.0516); 10 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a21oi_1 B1->Y noise_immunity_low: 24 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=0.086667 ns load=0.011769 pf (1/3 of width interval 4, 2/3 of load interval 4): 0.0541 V (limit 0.0779); 13 one-sided, largest optimism 0.00768 V (limit 0.0688)
- immunity-unseen, a22oi_2 A1->Y noise_immunity_high: 22 two-sided, worst a22oi_2 A1->Y noise_immunity_high w=2.9867 ns load=0.0060211 pf (2/3 of width interval 21, 1/3 of load interval 2): 0.00318 V (limit 0.0414); 19 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 A1->Y noise_immunity_low: 24 two-sided, worst a22oi_2 A1->Y noise_immunity_low w=13.653 ns load=0.06796 pf (1/3 of width interval 32, 2/3 of load interval 10): 0.0035 V (limit 0.0351); 22 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 A2->Y noise_immunity_high: 22 two-sided, worst a22oi_2 A2->Y noise_immunity_high w=17.067 ns load=0.047545 pf (2/3 of width interval 25, 1/3 of load interval 9): 0.00193 V (limit 0.0414); 16 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 A2->Y noise_immunity_low: 23 two-sided, worst a22oi_2 A2->Y noise_immunity_low w=1.7067 ns load=0.03621 pf (1/3 of width interval 18, 2/3 of load interval 7): 0.00664 V (limit 0.0406); 11 one-sided, largest optimism 0 V (limit 0.08)
- immunity-unseen, a22oi_2 B1->Y noise_immunity_high: 23 two-sided, worst a22oi_2 B1->Y noise_immunity_high w=4.6933 ns load=0.28596 pf (2/3 of width interval 19, 1/3 of load interval 9): 0.0187 V (limit 0.0597); 10 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 B1->Y noise_immunity_low: 23 two-sided, worst a22oi_2 B1->Y noise_immunity_low w=0.12667 ns load=0.017524 pf (2/3 of width interval 7, 1/3 of load interval 7): 0.0509 V (limit 0.0785); 24 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 B2->Y noise_immunity_high: 23 two-sided, worst a22oi_2 B2->Y noise_immunity_high w=5.9733 ns load=0.22463 pf (1/3 of width interval 18, 2/3 of load interval 8): 0.0112 V (limit 0.0514); 10 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-unseen, a22oi_2 B2->Y noise_immunity_low: 23 two-sided, worst a22oi_2 B2->Y noise_immunity_low w=2.1333 ns load=0.01809 pf (2/3 of width interval 21, 1/3 of load interval 6): 0.00346 V (limit 0.0374); 15 one-sided, largest optimism 0.01 V (limit 0.069)
- immunity-unseen, inv_8 A->Y noise_immunity_high: 22 two-sided, worst inv_8 A->Y noise_immunity_high w=0.011667 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0108 V (limit 0.0733); 7 one-sided, largest optimism 0 V (limit 0.0702)
- immunity-unseen, inv_8 A->Y noise_immunity_low: 32 two-sided, worst inv_8 A->Y noise_immunity_low w=0.013333 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0291 V (limit 0.0602); 11 one-sided, largest optimism 2.22e-16 V (limit 0.08)
- immunity-width, a21oi_1 A1->Y noise_immunity_high: 60 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=0.13 ns load=0.0013017 pf (grid 5,1): 2.59 % (limit 5); 2 one-sided, largest optimism 0 V (limit 0.08); 131 not checkable
- immunity-width, a21oi_1 A1->Y noise_immunity_low: 194 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=0.09 ns load=0.0013017 pf (grid 5,1): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 372 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_high: 71 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=0.26 ns load=0.0033887 pf (grid 8,2): 2.59 % (limit 5); 4 one-sided, largest optimism 0 V (limit 0.08); 150 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_low: 87 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=0.88 ns load=0.00090084 pf (grid 17,1): 2.59 % (limit 5); 5 one-sided, largest optimism 0 V (limit 0.08); 192 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_high: 43 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=0.1 ns load=0.0005 pf (grid 6,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 136 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_low: 90 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=0.18 ns load=0.0013017 pf (grid 9,1): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 168 not checkable
- immunity-width, a22oi_2 A1->Y noise_immunity_high: 120 two-sided, worst a22oi_2 A1->Y noise_immunity_high w=0.44 ns load=0.0005 pf (grid 12,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 263 not checkable
- immunity-width, a22oi_2 A1->Y noise_immunity_low: 172 two-sided, worst a22oi_2 A1->Y noise_immunity_low w=0.36 ns load=0.0005 pf (grid 12,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 326 not checkable
- immunity-width, a22oi_2 A2->Y noise_immunity_high: 97 two-sided, worst a22oi_2 A2->Y noise_immunity_high w=0.2 ns load=0.0045133 pf (grid 6,2): 2.59 % (limit 5); 2 one-sided, largest optimism 0 V (limit 0.08); 203 not checkable
- immunity-width, a22oi_2 A2->Y noise_immunity_low: 65 two-sided, worst a22oi_2 A2->Y noise_immunity_low w=0.065 ns load=0.0005 pf (grid 4,0): 2.59 % (limit 5); 2 one-sided, largest optimism 0 V (limit 0.08); 123 not checkable
- immunity-width, a22oi_2 B1->Y noise_immunity_high: 43 two-sided, worst a22oi_2 B1->Y noise_immunity_high w=0.2 ns load=0.0015022 pf (grid 7,1): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 131 not checkable
- immunity-width, a22oi_2 B1->Y noise_immunity_low: 201 two-sided, worst a22oi_2 B1->Y noise_immunity_low w=0.72 ns load=0.015259 pf (grid 20,6): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 396 not checkable
- immunity-width, a22oi_2 B2->Y noise_immunity_high: 39 two-sided, worst a22oi_2 B2->Y noise_immunity_high w=0.4 ns load=0.0005 pf (grid 8,0): 2.59 % (limit 5); 1 one-sided, largest optimism 0 V (limit 0.08); 129 not checkable
- immunity-width, a22oi_2 B2->Y noise_immunity_low: 93 two-sided, worst a22oi_2 B2->Y noise_immunity_low w=0.09 ns load=0.0015022 pf (grid 7,1): 2.59 % (limit 5); 3 one-sided, largest optimism 0 V (limit 0.08); 188 not checkable
- immunity-width, inv_8 A->Y noise_immunity_high: 21 two-sided, worst inv_8 A->Y noise_immunity_high w=0.015 ns load=0.0020285 pf (grid 1,1): 2.59 % (limit 5); 74 not checkable
- immunity-width, inv_8 A->Y noise_immunity_low: 147 two-sided, worst inv_8 A->Y noise_immunity_low w=0.09 ns load=0.0005 pf (grid 8,0): 2.59 % (limit 5); 288 not checkable

## Propagated noise (requirement 5)

None in this build: propagated-noise tables are built with `stray-pulse build --propagation` (the pilot's report, reports/propagation_pilot_ss_125C_1v60.md; signoff/pending, req5-propagated-noise).

## Own checks

- capacitance: 16 figures (16 two-sided), all within the limit; worst sky130_fd_sc_hd__a22oi_2 A2 fall_capacitance: 0.794 % (limit 5)
- margins: 38 figures (38 two-sided), all within the limit; worst a22oi_2 B2 nml (report; least at A1=1,A2=0,B1=1): 1.81e-05 V (limit 0.005)
- immunity-unseen: 300 figures (1 not checkable, 195 two-sided, 104 one-sided), all within the limit; worst a21oi_1 B1->Y noise_immunity_low w=0.086667 ns load=0.011769 pf (1/3 of width interval 4, 2/3 of load interval 4): 0.0541 V (limit 0.07792)
- immunity-width: 2239 figures (1512 not checkable, 713 two-sided, 14 one-sided), all within the limit; worst inv_8 A->Y noise_immunity_low w=0.09 ns load=0.0005 pf (grid 8,0): 2.59 % (limit 5)

## Sign-off

Verdict of the whole run: OPEN.
signoff's figures for this corner: none (the kit does not ship it).

signoff's checks and their items at this corner (statuses as signoff gives them):

| check | status | items at this corner | by status |
|---|---|---|---|
| lock | pass | 0 | - |
| logic | pass | 3 | pass 3 |
| liberty | open | 12 | fail 3, pass 9 |
| arcs | pass | 78 | pass 78 |
| reference | pass | 0 | - |
| spec | n/a | 0 | - |
| rebuilt | n/a | 0 | - |
| goals | n/a | 0 | - |
| faults | pass | 0 | - |

Its items at this corner that do not pass, quoted:
- sky130_fd_sc_hd__nand3_2/ss_125C_1v60/present (fail): sky130_fd_sc_hd__nand3_2 is not in the lib of corner ss_125C_1v60
- sky130_fd_sc_hd__mux2i_1/ss_125C_1v60/present (fail): sky130_fd_sc_hd__mux2i_1 is not in the lib of corner ss_125C_1v60
- sky130_fd_sc_hd__ebufn_2/ss_125C_1v60/present (fail): sky130_fd_sc_hd__ebufn_2 is not in the lib of corner ss_125C_1v60

## Build counts

decks 62 (cached 0), model loads 62, transients 95645, dc sweeps 36, retried entries 0, ngspice CPU 1304 s, wall 735 s, 2 cores.
