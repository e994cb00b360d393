# stray-pulse tt_025C_1v80 (validation run)

Made by `stray-pulse build --validate --no-noise tt_025C_1v80` at commit 8b61831, 2026-12-22 01:02 UTC; own checks by `stray-pulse check --validate tt_025C_1v80` (checks run: capacitance, margins); sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's tt_025C_1v80 Liberty.

Extrapolation: none (temperature within -40..125 C, vdd within the kit's shipped range)

## DC noise margins (requirement 3)

Per input, the minimum over its sensitising side states (rising .dc sweep, 1 mV step).

| cell | input | NML (V) | state | NMH (V) | state | VIL..VIH (V) of that state |
|---|---|---|---|---|---|---|
| inv_8 | A | 0.651 | - | 0.881 | - | 0.696..0.876 |
| a21oi_1 | A1 | 0.650 | A2=1,B1=0 | 0.894 | A2=1,B1=0 | 0.694..0.858 |
| a21oi_1 | A2 | 0.667 | A1=1,B1=0 | 0.899 | A1=1,B1=0 | 0.712..0.854 |
| a21oi_1 | B1 | 0.638 | A1=1,A2=0 | 0.887 | A1=0,A2=0 | 0.684..0.862 |
| a22oi_2 | A1 | 0.650 | A2=1,B1=1,B2=0 | 0.894 | A2=1,B1=0,B2=0 | 0.694..0.858 |
| a22oi_2 | A2 | 0.667 | A1=1,B1=1,B2=0 | 0.899 | A1=1,B1=1,B2=0 | 0.712..0.854 |
| a22oi_2 | B1 | 0.641 | A1=1,A2=0,B2=1 | 0.879 | A1=0,A2=0,B2=1 | 0.690..0.869 |
| a22oi_2 | B2 | 0.657 | A1=1,A2=0,B1=1 | 0.885 | A1=0,A2=0,B1=1 | 0.708..0.864 |

## NLDM grids and centre checks

| cell | pin | sense | states | grid | passes | worst centre error (last check) |
|---|---|---|---|---|---|---|
| inv_8 | A | negative_unate | 1 | 18x18 | 3 | cell_fall at slew 0.5586, load 0.008421: 2.67% (0.31 of 5% or 2 ps) |
| a21oi_1 | A1 | negative_unate | 1 | 11x13 | 1 | cell_fall at slew 0.8631, load 0.0006626: 2.06% (0.41 of 5% or 2 ps) |
| a21oi_1 | A2 | negative_unate | 1 | 12x11 | 2 | fall_transition at slew 0.0878, load 0.003507: 1.89% (0.38 of 5% or 2 ps) |
| a21oi_1 | B1 | negative_unate | 3 | 13x16 | 2 | cell_fall at slew 0.3744, load 0.00807: 1.94% (0.39 of 5% or 2 ps) |
| a22oi_2 | A1 | negative_unate | 3 | 11x10 | 1 | cell_fall at slew 0.8631, load 0.00636: 2.20% (0.44 of 5% or 2 ps) |
| a22oi_2 | A2 | negative_unate | 3 | 10x10 | 2 | cell_fall at slew 0.2024, load 0.0009107: 2.47% (0.49 of 5% or 2 ps) |
| a22oi_2 | B1 | negative_unate | 3 | 13x15 | 2 | cell_fall at slew 0.3744, load 0.0344: 1.99% (0.40 of 5% or 2 ps) |
| a22oi_2 | B2 | negative_unate | 3 | 11x13 | 2 | cell_fall at slew 1.288, load 0.001864: 2.80% (0.50 of 5% or 2 ps) |

## Design rules

max_transition 1.5 x 1ns (the header's default_max_transition, on every input); max_capacitance: the largest load at which both output transitions of every timing group, at every input slew up to max_transition, stay within max_transition, read in the cell's own written tables and capped at the last load index. The kit's value is shown for comparison only; it is not a limit of this project.

| cell | output | max_capacitance (x 1pf) | set by | kit | kit corner | difference |
|---|---|---|---|---|---|---|
| inv_8 | Y | 1.035 | last load index | 1.035471 | tt_025C_1v80 | -0.0% |
| a21oi_1 | Y | 0.0695 | B1 rise_transition at slew 1.5 | 0.074168 | tt_025C_1v80 | -6.3% |
| a22oi_2 | Y | 0.1369 | B2 rise_transition at slew 1.5 | 0.170298 | tt_025C_1v80 | -19.6% |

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

Not built at this corner: the build ran with --no-noise (CI builds the noise tables of its sample at the missing corner only, for its time budget; signoff/pending, req4-noise-tolerance).

## Propagated noise (requirement 5)

Not built at this corner: the build ran with --no-noise (CI builds the noise tables of its sample at the missing corner only, for its time budget).

## Own checks

- capacitance: 16 figures (16 two-sided), all within the limit; worst sky130_fd_sc_hd__a22oi_2 A2 fall_capacitance: 0.642 % (limit 5)
- margins: 38 figures (38 two-sided), all within the limit; worst a22oi_2 B2 nml (report; least at A1=1,A2=0,B1=1): 0.000254 V (limit 0.005)

## Sign-off

Verdict of the whole run: OPEN.
signoff's figures for this corner: kit_median_error_tt_025C_1v80_plain_pct = 8.42554841477118.

signoff's checks and their items at this corner (statuses as signoff gives them):

| check | status | items at this corner | by status |
|---|---|---|---|
| lock | pass | 0 | - |
| logic | pass | 3 | pass 3 |
| liberty | open | 12 | fail 3, pass 9 |
| arcs | pass | 72 | pass 72 |
| reference | pass | 0 | - |
| spec | n/a | 0 | - |
| rebuilt | n/a | 0 | - |
| goals | n/a | 0 | - |
| faults | pass | 0 | - |

Its items at this corner that do not pass, quoted:
- sky130_fd_sc_hd__nand3_2/tt_025C_1v80/present (fail): sky130_fd_sc_hd__nand3_2 is not in the lib of corner tt_025C_1v80
- sky130_fd_sc_hd__mux2i_1/tt_025C_1v80/present (fail): sky130_fd_sc_hd__mux2i_1 is not in the lib of corner tt_025C_1v80
- sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/present (fail): sky130_fd_sc_hd__ebufn_2 is not in the lib of corner tt_025C_1v80

## Build counts

decks 14 (cached 0), model loads 14, transients 10264, dc sweeps 36, retried entries 0, ngspice CPU 214 s, wall 115 s, 2 cores.
