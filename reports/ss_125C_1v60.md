# stray-pulse ss_125C_1v60

Made by `stray-pulse build ss_125C_1v60` at commit 8bb4156, 2026-12-20 11:28 UTC; own checks by `stray-pulse check ss_125C_1v60`; sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's ss_100C_1v60 Liberty.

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

## Own checks

- capacitance: 8 figures, all within the limit; worst sky130_fd_sc_hd__a21oi_1 A2 fall_capacitance: 0.673 % (limit 5)
- margins: 12 figures, all within the limit; worst inv_8 A - nml: 6.26e-07 V (limit 0.005)

## Sign-off

Verdict of the whole run: OPEN.
Kit median error: none reported for this corner (the kit does not ship it).
Worst of signoff's 38 delay and slew comparisons at this corner (its own ngspice runs, on and between grid points):
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/B1-Y/rise: table 2401 ps, ngspice 1773 ps (35.42%, 628 ps)
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/slew/B1-Y/rise: table 3105 ps, ngspice 2298 ps (35.10%, 807 ps)
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/B1-Y/rise/between: table 1153 ps, ngspice 1004 ps (14.82%, 149 ps)

## Build counts

decks 14 (cached 32), model loads 14, transients 2113, dc sweeps 0, retried entries 0, ngspice CPU 543 s, wall 295 s, 6 cores.
