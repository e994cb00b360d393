# stray-pulse ss_125C_1v60: propagated-noise pilot

Made by `stray-pulse build ss_125C_1v60 --cells a21oi_1 --propagation a21oi_1:A1:VL` (not run from a git commit), 2026-12-20 23:33 UTC, from the build's results.json (`stray-pulse report --pilot`). No own check ran on these tables: a table whose last centre check misses the bound leaves its cell out, so no propagated table was written.

## Left out of the library

- sky130_fd_sc_hd__a21oi_1: A1 propagated_noise_height_low misses the bound at width 0.0733603, height 1.52188, load 0.000563523: peak table 0.7433 V, direct 0.8 V; width table 0.09464, direct 0.09066 (1.42 of the bound)

## Propagated noise (requirement 5)

Per pin, the triangle of the noise-immunity tables on the related pin alone. Height: the output's peak departure from its quiet rail, clipped at the departure of the header's output threshold (the failure level, and the peak exactly at the failure front), so the table is continuous across the front; an entry at that level means "fails: see noise_immunity". Width: from the output's first crossing away from its rail to its last crossing back, at half the clipped peak. Height 0: no glitch (0 and 0); a departure under 1e-4 x vdd is written with width 0. Axes: widths double from the smallest NLDM slew to the first at or past the largest; heights from 0 to vdd (at least the arc's largest noise_immunity), placed from the measured curves so that every measured point of every grid column is within half the bound (2.5% or 10 mV on the peak, 2.5% or 1 ps on the width where the peak is at least 20 mV); loads from the shipped load axis; widths and loads refined by centre checks at the axis heights.

| cell | pin | groups | state | grid (w x h x load) | fronts in grid | fill passes | centre passes | missed centres (last pass) | worst centre (of the bound) | height axis (of half the bound) | transients | decks | wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | propagated_noise_height_low, propagated_noise_width_low | A2=1,B1=0 | 33x93x25 | 436 | 3 | 3 | 415 of 768 | 1.42 | 0.98 | 169252 | 55 | 1113 |

Pilot (design review F14): a21oi_1 A1 propagated_noise_height_low was built first and alone: 169241 transients, 55 decks (each one model load), 5098 s of ngspice CPU, 1113 s wall on 6 cores. The manifest (tests/cases/manifest.toml) asks for 34 such tables a corner (each arc, each noise type); at the pilot's cost that is about 48.1 CPU-hours and 5754194 transients a corner: the full library's target, an estimate from the pilot, not a measurement.

`reports/propagation_curves.py` draws one table's peak against input height, one curve per width: reports/propagation_a21oi_1_ss_125C_1v60.png.

The own check of these tables has not run on this build.

## Centre-check passes

Per pass: the grid (widths x heights x loads) it checked, the cells whose centre missed half the bound at any axis height, and the centre points that missed, by what missed (the peak, at or below the failure front, or the width).

| table | pass | grid | cells missed | points | peak above the front | peak below the front | width | worst (of half the bound) |
|---|---|---|---|---|---|---|---|---|
| a21oi_1 A1 propagated_noise_height_low | 1 | 10x39x7 | 46 of 54 | 2106 | 91 | 419 | 354 | 7.98 |
| a21oi_1 A1 propagated_noise_height_low | 2 | 19x70x13 | 136 of 216 | 15120 | 327 | 895 | 422 | 5.09 |
| a21oi_1 A1 propagated_noise_height_low | 3 | 33x93x25 | 415 of 768 | 71424 | 514 | 411 | 122 | 2.83 |

## Build counts

decks 55 (cached 50), model loads 55, transients 169241, ngspice CPU 5098 s, wall 1115 s, 6 cores (the whole build: the cell's NLDM, capacitance, margins and immunity decks came from the cache).
