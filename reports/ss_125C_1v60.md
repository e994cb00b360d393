# stray-pulse ss_125C_1v60

Made by `stray-pulse build ss_125C_1v60` at commit b235b0e, 2026-12-21 00:19 UTC; own checks by `stray-pulse check ss_125C_1v60` (checks run: capacitance, margins, immunity-unseen, immunity-width); sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's ss_100C_1v60 Liberty.

Extrapolation: none (temperature within -40..125 C, vdd within the kit's shipped range)

## DC noise margins (requirement 3)

Per input, the minimum over its sensitising side states (rising .dc sweep, 1 mV step).

| cell | input | NML (V) | state | NMH (V) | state | VIL..VIH (V) of that state |
|---|---|---|---|---|---|---|
| inv_8 | A | 0.613 | - | 0.739 | - | 0.659..0.813 |
| a21oi_1 | A1 | 0.613 | A2=1,B1=0 | 0.743 | A2=1,B1=0 | 0.658..0.803 |
| a21oi_1 | A2 | 0.628 | A1=1,B1=0 | 0.751 | A1=1,B1=0 | 0.675..0.799 |
| a21oi_1 | B1 | 0.602 | A1=1,A2=0 | 0.743 | A1=0,A2=0 | 0.648..0.803 |

## NLDM grids and centre checks

| cell | pin | sense | states | grid | passes | worst centre error (last check) |
|---|---|---|---|---|---|---|
| inv_8 | A | negative_unate | 1 | 24x23 | 3 | cell_fall at slew 4.798, load 0.04614: 1.94% (0.39 of 5% or 2 ps) |
| a21oi_1 | A1 | negative_unate | 1 | 16x14 | 2 | rise_transition at slew 0.1154, load 0.0009008: 1.92% (0.38 of 5% or 2 ps) |
| a21oi_1 | A2 | negative_unate | 1 | 14x13 | 2 | cell_fall at slew 4.597, load 0.1077: 2.17% (0.43 of 5% or 2 ps) |
| a21oi_1 | B1 | negative_unate | 3 | 17x21 | 3 | cell_fall at slew 2.178, load 0.0006002: 2.15% (0.43 of 5% or 2 ps) |

## Design rules

max_transition 1.5 x 1ns (the header's default_max_transition, on every input); max_capacitance: the largest load at which both output transitions of every timing group, at every input slew up to max_transition, stay within max_transition, read in the cell's own written tables and capped at the last load index. The kit's value is shown for comparison only; it is not a limit of this project.

| cell | output | max_capacitance (x 1pf) | set by | kit | kit corner | difference |
|---|---|---|---|---|---|---|
| inv_8 | Y | 0.8568 | A rise_transition at slew 1.5 | 0.661021 | ss_100C_1v60 | +29.6% |
| a21oi_1 | Y | 0.05024 | B1 rise_transition at slew 1.5 | 0.044871 | ss_100C_1v60 | +12.0% |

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

## Noise immunity (requirement 4)

Per pin: a symmetric triangle from the related pin's quiet rail, height = departure from the rail, width = width at half height (base twice that); the other inputs at the state above. The value is the lowest height (V) at which the output departs past the header's output threshold, by bisection to vdd/1024; vdd means no failure within the rails (clipped). The width axis doubles from the cell's smallest NLDM slew until successive failing heights of every load differ by less than vdd/1024; its last height is compared with the .dc limit (the input level at which the .dc curve of the same state puts the output on the threshold).

| cell | table | pin | state | grid | widths (ns) | clipped | last width - .dc limit (mV) | centre checks | worst centre (of 5% or 20 mV) | points kept | searches | transients per search | decks (model loads) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | noise_immunity_low | A | - | 24x7 | 0.01..83886.1 | 25 | +1.72 | 1 | 0.39 | 306 | 334 | 4.0 | 2 |
| inv_8 | noise_immunity_high | A | - | 24x7 | 0.01..83886.1 | 32 | +1.41 | 1 | 0.36 | 306 | 334 | 3.9 | 2 |
| a21oi_1 | noise_immunity_low | A1 | A2=1,B1=0 | 25x8 | 0.01..83886.1 | 44 | +1.09 | 2 | 0.42 | 395 | 423 | 3.6 | 4 |
| a21oi_1 | noise_immunity_high | A1 | A2=1,B1=0 | 24x7 | 0.01..83886.1 | 44 | +2.03 | 1 | 0.42 | 306 | 334 | 3.8 | 2 |
| a21oi_1 | noise_immunity_low | A2 | A1=1,B1=0 | 25x8 | 0.01..83886.1 | 43 | +2.60 | 2 | 0.38 | 395 | 423 | 3.6 | 4 |
| a21oi_1 | noise_immunity_high | A2 | A1=1,B1=0 | 25x8 | 0.01..83886.1 | 54 | +2.08 | 2 | 0.36 | 395 | 423 | 3.4 | 4 |
| a21oi_1 | noise_immunity_low | B1 | A1=0,A2=1 | 23x7 | 0.01..41943 | 29 | +2.17 | 1 | 0.38 | 293 | 328 | 4.1 | 2 |
| a21oi_1 | noise_immunity_high | B1 | A1=0,A2=0 | 24x7 | 0.01..83886.1 | 41 | +0.92 | 1 | 0.40 | 306 | 334 | 3.8 | 2 |

`make reports` draws one table's curves (height against width, one curve per load) with reports/immunity_curves.py: reports/immunity_a21oi_1_ss_125C_1v60.png.

All tables: 2933 searches, 10999 transients (3.75 per search, goal 6 or fewer; the h = 0 runs included), 22 decks, each one model load (2.8 per table, goal 1: the base table is one deck, each pass of centre checks and its new grid points one more).

Own checks per table: the worst two-sided error and where; points beside a clipped entry (one-sided: one run at the table's height must not fail) with the largest output departure they showed against the threshold; points named not checkable.

- immunity-unseen, a21oi_1 A1->Y noise_immunity_high: 21 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=0.85333 ns load=0.0010344 pf (1/3 of width interval 6, 2/3 of load interval 0): 0.0115 V (limit 0.0522); 6 one-sided, largest departure 0.133 V of 0.8 V
- immunity-unseen, a21oi_1 A1->Y noise_immunity_low: 21 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=1.0667 ns load=0.00063361 pf (2/3 of width interval 7, 1/3 of load interval 0): 0.00781 V (limit 0.0447); 7 one-sided, largest departure 0.543 V of 0.8 V
- immunity-unseen, a21oi_1 A2->Y noise_immunity_high: 21 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=1.7067 ns load=0.0011681 pf (1/3 of width interval 8, 2/3 of load interval 1): 0.0099 V (limit 0.0505); 7 one-sided, largest departure 0.276 V of 0.8 V
- immunity-unseen, a21oi_1 A2->Y noise_immunity_low: 21 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=1.0667 ns load=0.00063361 pf (2/3 of width interval 7, 1/3 of load interval 0): 0.00729 V (limit 0.045); 7 one-sided, largest departure 0.574 V of 0.8 V
- immunity-unseen, a21oi_1 B1->Y noise_immunity_high: 21 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=0.85333 ns load=0.0010344 pf (1/3 of width interval 6, 2/3 of load interval 0): 0.00781 V (limit 0.0505); 6 one-sided, largest departure 0.205 V of 0.8 V
- immunity-unseen, a21oi_1 B1->Y noise_immunity_low: 20 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=13.653 ns load=0.047514 pf (1/3 of width interval 10, 2/3 of load interval 4): 0.00451 V (limit 0.0439); 6 one-sided, largest departure 0.634 V of 0.8 V
- immunity-unseen, inv_8 A->Y noise_immunity_high: 21 two-sided, worst inv_8 A->Y noise_immunity_high w=0.85333 ns load=0.001519 pf (1/3 of width interval 6, 2/3 of load interval 0): 0.00434 V (limit 0.0466); 6 one-sided, largest departure 0.754 V of 0.8 V
- immunity-unseen, inv_8 A->Y noise_immunity_low: 23 two-sided, worst inv_8 A->Y noise_immunity_low w=0.013333 ns load=0.001519 pf (1/3 of width interval 0, 2/3 of load interval 0): 0.0286 V (limit 0.0718); 4 one-sided, largest departure 0.698 V of 0.8 V
- immunity-width, a21oi_1 A1->Y noise_immunity_high: 13 two-sided, worst a21oi_1 A1->Y noise_immunity_high w=5.12 ns load=0.0088218 pf (grid 9,3): 1.34 % (limit 5); 72 not checkable
- immunity-width, a21oi_1 A1->Y noise_immunity_low: 20 two-sided, worst a21oi_1 A1->Y noise_immunity_low w=1.28 ns load=0.0005 pf (grid 8,0): 1.88 % (limit 5); 81 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_high: 17 two-sided, worst a21oi_1 A2->Y noise_immunity_high w=2.56 ns load=0.00090084 pf (grid 9,1): 1.88 % (limit 5); 84 not checkable
- immunity-width, a21oi_1 A2->Y noise_immunity_low: 20 two-sided, worst a21oi_1 A2->Y noise_immunity_low w=20.48 ns load=0.059789 pf (grid 12,6): 1.88 % (limit 5); 81 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_high: 14 two-sided, worst a21oi_1 B1->Y noise_immunity_high w=10.24 ns load=0.022966 pf (grid 10,4): 1.34 % (limit 5); 71 not checkable
- immunity-width, a21oi_1 B1->Y noise_immunity_low: 16 two-sided, worst a21oi_1 B1->Y noise_immunity_low w=20.48 ns load=0.059789 pf (grid 11,5): 1.88 % (limit 5); 66 not checkable
- immunity-width, inv_8 A->Y noise_immunity_high: 15 two-sided, worst inv_8 A->Y noise_immunity_high w=10.24 ns load=0.13545 pf (grid 10,4): 1.88 % (limit 5); 70 not checkable
- immunity-width, inv_8 A->Y noise_immunity_low: 18 two-sided, worst inv_8 A->Y noise_immunity_low w=0.16 ns load=0.0005 pf (grid 4,0): 1.34 % (limit 5); 67 not checkable

## Propagated noise (requirement 5)

None in this build: propagated-noise tables are built with `stray-pulse build --propagation`, and no table meets its bound yet (the pilot's report, reports/propagation_pilot_ss_125C_1v60.md; signoff/pending, req5-propagated-noise).

## Own checks

- capacitance: 8 figures (8 two-sided), all within the limit; worst sky130_fd_sc_hd__a21oi_1 A2 fall_capacitance: 0.673 % (limit 5)
- margins: 12 figures (12 two-sided), all within the limit; worst a21oi_1 A2 A1=1,B1=0 nml: 4.51e-07 V (limit 0.005)
- immunity-unseen: 218 figures (169 two-sided, 49 one-sided), all within the limit; worst inv_8 A->Y noise_immunity_high w=0.033333 ns load=0.0040955 pf (2/3 of width interval 1, 1/3 of load interval 1): 0.754 V output departure (limit 0.8)
- immunity-width: 725 figures (133 two-sided, 592 not checkable), all within the limit; worst inv_8 A->Y noise_immunity_high w=10.24 ns load=0.13545 pf (grid 10,4): 1.88 % (limit 5)

## Sign-off

Verdict of the whole run: OPEN.
Kit median error: none reported for this corner (the kit does not ship it).
Worst of signoff's 38 delay and slew comparisons at this corner (its own ngspice runs, on and between grid points):
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/A1-Y/rise/between: table 363.7 ps, ngspice 377.3 ps (3.60%, 13.6 ps)
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/slew/A1-Y/rise/between: table 219.5 ps, ngspice 212.6 ps (3.22%, 6.84 ps)
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/A1-Y/rise: table 404 ps, ngspice 410.6 ps (1.60%, 6.57 ps)

## Build counts

decks 68 (cached 0), model loads 68, transients 14895, dc sweeps 12, retried entries 0, ngspice CPU 1396 s, wall 746 s, 2 cores.
