# stray-pulse ss_125C_1v60

Made by `stray-pulse build ss_125C_1v60` at commit af354ae, 2026-12-20 11:53 UTC; own checks by `stray-pulse check ss_125C_1v60`; sign-off by `signoff run signoff/stray-pulse.toml`. Header, thresholds and starting grids from the kit's ss_100C_1v60 Liberty.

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
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/A1-Y/rise: table 404 ps, ngspice 410.6 ps (1.60%, 6.57 ps)
- sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/delay/A2-Y/rise/between: table 1092 ps, ngspice 1105 ps (1.09%, 12.1 ps)
- sky130_fd_sc_hd__inv_8/ss_125C_1v60/delay/A-Y/fall: table 138.8 ps, ngspice 137.5 ps (0.95%, 1.31 ps)

## Build counts

decks 46 (cached 0), model loads 46, transients 3896, dc sweeps 12, retried entries 0, ngspice CPU 1054 s, wall 587 s, 2 cores.
