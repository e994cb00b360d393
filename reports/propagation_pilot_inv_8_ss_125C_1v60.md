# stray-pulse ss_125C_1v60: propagated-noise pilot

Made by `stray-pulse build ss_125C_1v60 --cells inv_8 --propagation inv_8:A:VL inv_8:A:VH` at commit bb77b4a, 2026-12-21 22:34 UTC, from the build's results.json alone (`stray-pulse report --pilot`). Propagated tables asked for: inv_8:A:VH, inv_8:A:VL; written to the build's Liberty: inv_8:A:VH, inv_8:A:VL (a table whose last centre check misses the bound, or one of whose columns fails, leaves its cell out). This report reads no own-check findings: the own check (propagated-unseen) runs on a written Liberty with `stray-pulse check ss_125C_1v60`, and its figures are in that run's report, not here.


## Propagated noise (requirement 5)

Per pin, the triangle of the noise-immunity tables on the related pin alone (height h from its quiet rail, width w at half height), the other inputs at their preconditioned levels. At one (w, load): P(h), the output's peak departure from its quiet rail (at least 0), and W(h), its width at half that peak. The failing height h_a is the first unity-gain point of P, as noise_immunity's (design review R8), resolved inside its one-step bracket by false position on the two measured slopes and rounded to vdd/8192. At and below h_a every entry is direct. Above h_a the entry is a continuation where the cell fails (as noise_immunity says), not the switched output's peak: the peak P(h_a) + (h - h_a), slope 1, so that it has a continuous first derivative across the front (the paper holds the output flat at the unity-gain point; a flat cap leaves a ridge where the front moves with width: a stated deviation, architecture, Propagated noise); the width held at W(h_a), the output's width at the unity-gain point (Shepard and Narayanan, §3.2.2: for a violating class the output at the unity-gain point is what propagates). Where P has no unity-gain point within the rails (R9) h_a is the height of the largest slope and the peak continues with that slope; where the slope rises to vdd (or falls from 0) every entry is direct. A continuation that leaves the physical range (a peak past vdd, a width at or below 0) is a measured failure of its column, listed below, never floored. The fitted width forms (ln W or W linear in h, least-squares slope over the fit heights h_a - j vdd/64, j = 1..4; R10) are measured beside the written one at every centre check of the pilot table. The bound: 5% or 20 mV on the peak, 5% or 2 ps on the width where the peak is at least 20 mV. Axes: widths double from the smallest NLDM slew until, at every load, the failing height settles or the column repeats the previous width's within half the bound; heights from 0 to vdd, placed from the measured curves (and the continuations above the fronts) so that every point of every grid column is within half the bound; loads from the shipped load axis; widths and loads refined by centre checks at the axis heights, counted passes.

Centre checks (the last pass): the worst centre point as a share of the bound, the centre points past half the bound and past the bound itself; the R10 gate, the worst change of the written width continuation for one vdd/8192 step of h_a, as a share of half the width bound (a column past 1 fails); each width form's worst width error at the centre points above their fronts, as a share of the bound.

| cell | pin | groups | state | grid (w x h x load) | width written | fronts in grid | centre passes | missed centres | worst centre (of the bound) | centre points past half the bound | past the bound | R10 gate (of half the width bound) | held | log | linear |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 | A | propagated_noise_height_low, propagated_noise_width_low | - | 73x32x59 | held | 3316 | 6 | 1 of 4176 | 0.50 | 1 of 133632 | 0 | 0.04 | 0.48 | 10.20 | no table (3572 columns out of range) |
| inv_8 | A | propagated_noise_height_high, propagated_noise_width_high | - | 80x25x60 | held | 3189 | 6 | 0 of 4661 | 0.50 | 0 of 116525 | 0 | 0.06 | not measured | not measured | not measured |

Where each table's worst centre point lies (last pass):

- inv_8 A propagated_noise_height_low: width 0.335 ns, height 0.7688 V, load 0.07804 pf (at or below the column's front): peak table 0.02821 V, column 0.02806 V (run); width table 0.2992, column 0.307 ns
- inv_8 A propagated_noise_height_high: width 0.0975 ns, height 0.85 V, load 0.02238 pf (at or below the column's front): peak table 0.02657 V, column 0.02652 V (run); width table 0.076, column 0.07795 ns

Height placement and cost per table: the worst point of any grid column against the interpolant through its axis heights (of half the bound), the columns run, fill passes, transients (the h = 0 runs and window retries included), ngspice decks (each one model load), transients per written entry (of the height table), wall.

| table | height axis (of half the bound) | columns run | fill passes | transients | decks | transients per written entry | wall (s) |
|---|---|---|---|---|---|---|---|
| inv_8 A propagated_noise_height_low | 0.92 | 10603 | 6 | 564167 | 180 | 4.1 | 731 |
| inv_8 A propagated_noise_height_high | 0.98 | 11746 | 4 | 457016 | 304 | 3.8 | 1421 |

Columns failed (a continuation out of the physical range, or past the R10 gate): none.

Pilot (design review F14): inv_8 A propagated_noise_height_low was built first and alone: 197911 transients run and 366663 answered from the cache of an earlier run of the same columns (564574 in all), 181 decks (each one model load), 3838 s of ngspice CPU, 732 s wall on 8 cores; cold, at the CPU per transient of those run, about 10948 s (an estimate). The manifest (tests/cases/manifest.toml) asks for 34 such tables a corner (each arc, each noise type); at the pilot's cost that is about 103.4 CPU-hours and 19195516 transients a corner: the full library's target, an estimate from the pilot, not a measurement.

`reports/propagation_curves.py` draws one table's peak and width against input height, one curve per width at one load, each curve's failing height marked, the direct part solid and the continuation dashed: reports/propagation_a21oi_1_ss_125C_1v60.png.

The own check's findings (checks.json) are not read by this report.

## Centre-check passes

Per pass: the grid (widths x heights x loads) it checked, the cells whose centre missed half the bound at any axis height, the centre points checked, those past half the bound by what missed (the peak above its column's front, the peak at or below it, else the width), those past the bound itself, and the worst point (of the bound).

| table | pass | grid | cells missed | points | peak above the front | peak below the front | width | past the bound | worst (of the bound) | where |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_8 A propagated_noise_height_low | 1 | 18x24x7 | 55 of 102 | 2448 | 16 | 141 | 333 | 229 | 5.02 | width 0.48 ns, height 1.6 V, load 1.389 pf (at or below the column's front): peak table 0.3198 V, column 0.2195 V (run); width table 1.112, column 1.135 ns |
| inv_8 A propagated_noise_height_low | 2 | 30x26x12 | 94 of 319 | 8294 | 6 | 131 | 285 | 139 | 3.00 | width 0.56 ns, height 1.6 V, load 0.9695 pf (at or below the column's front): peak table 0.4229 V, column 0.3629 V (run); width table 0.9807, column 1.013 ns |
| inv_8 A propagated_noise_height_low | 3 | 43x28x23 | 99 of 924 | 25872 | 0 | 59 | 126 | 32 | 1.81 | width 0.3 ns, height 0.7312 V, load 0.04614 pf (at or below the column's front): peak table 0.02715 V, column 0.02595 V (run); width table 0.2446, column 0.2689 ns |
| inv_8 A propagated_noise_height_low | 4 | 59x30x36 | 48 of 2030 | 60900 | 0 | 0 | 54 | 2 | 1.06 | width 0.31 ns, height 0.7125 V, load 0.03977 pf (at or below the column's front): peak table 0.02468 V, column 0.02437 V (run); width table 0.2593, column 0.2738 ns |
| inv_8 A propagated_noise_height_low | 5 | 70x31x55 | 6 of 3726 | 115506 | 0 | 0 | 6 | 0 | 0.67 | width 0.185 ns, height 1.6 V, load 0.2131 pf (above the column's front): peak table 0.5169 V, column 0.517 V (continued); width table 0.2794, column 0.289 ns |
| inv_8 A propagated_noise_height_low | 6 | 73x32x59 | 1 of 4176 | 133632 | 0 | 0 | 1 | 0 | 0.50 | width 0.335 ns, height 0.7688 V, load 0.07804 pf (at or below the column's front): peak table 0.02821 V, column 0.02806 V (run); width table 0.2992, column 0.307 ns |
| inv_8 A propagated_noise_height_high | 1 | 16x20x7 | 46 of 90 | 1800 | 15 | 113 | 219 | 141 | 4.32 | width 0.96 ns, height 1.6 V, load 1.389 pf (at or below the column's front): peak table 0.2839 V, column 0.1975 V (run); width table 0.9817, column 1.025 ns |
| inv_8 A propagated_noise_height_high | 2 | 28x23x13 | 98 of 324 | 7452 | 4 | 141 | 197 | 113 | 2.82 | width 0.14 ns, height 0.9281 V, load 0.0589 pf (at or below the column's front): peak table 0.02592 V, column 0.02201 V (run); width table 0.09904, column 0.1153 ns |
| inv_8 A propagated_noise_height_high | 3 | 45x24x23 | 109 of 968 | 23232 | 0 | 65 | 146 | 27 | 1.85 | width 0.13 ns, height 0.9 V, load 0.04614 pf (at or below the column's front): peak table 0.02294 V, column 0.02174 V (run); width table 0.09582, column 0.1056 ns |
| inv_8 A propagated_noise_height_high | 4 | 63x24x38 | 50 of 2294 | 55056 | 0 | 0 | 53 | 0 | 0.98 | width 0.115 ns, height 0.9281 V, load 0.03977 pf (at or below the column's front): peak table 0.02738 V, column 0.02688 V (run); width table 0.08678, column 0.09126 ns |
| inv_8 A propagated_noise_height_high | 5 | 75x25x56 | 6 of 4070 | 101750 | 0 | 0 | 6 | 0 | 0.66 | width 0.17 ns, height 0.9563 V, load 0.09399 pf (at or below the column's front): peak table 0.02089 V, column 0.02083 V (run); width table 0.14, column 0.1448 ns |
| inv_8 A propagated_noise_height_high | 6 | 80x25x60 | 0 of 4661 | 116525 | 0 | 0 | 0 | 0 | 0.50 | width 0.0975 ns, height 0.85 V, load 0.02238 pf (at or below the column's front): peak table 0.02657 V, column 0.02652 V (run); width table 0.076, column 0.07795 ns |

## Width continuations at the centres (design review R10)

Per pass, each width form's worst width error at the centre points above their columns' fronts (peak at least 20 mV), against the table made with that form, as a share of the bound; a form that leaves the physical range at a grid column has no table, and the columns where it does are counted. The written form is marked.

| table | pass | held | log | linear |
|---|---|---|---|---|
| inv_8 A propagated_noise_height_low | 1 | 2.25 (written) | 21.98 | no table (87 columns out of range) |
| inv_8 A propagated_noise_height_low | 2 | 1.16 (written) | 16.75 | no table (234 columns out of range) |
| inv_8 A propagated_noise_height_low | 3 | 1.05 (written) | 16.79 | no table (651 columns out of range) |
| inv_8 A propagated_noise_height_low | 4 | 0.75 (written) | 11.16 | no table (1505 columns out of range) |
| inv_8 A propagated_noise_height_low | 5 | 0.67 (written) | 10.20 | no table (3027 columns out of range) |
| inv_8 A propagated_noise_height_low | 6 | 0.48 (written) | 10.20 | no table (3572 columns out of range) |
| inv_8 A propagated_noise_height_high | 1 | not measured (written) | not measured | not measured |
| inv_8 A propagated_noise_height_high | 2 | not measured (written) | not measured | not measured |
| inv_8 A propagated_noise_height_high | 3 | not measured (written) | not measured | not measured |
| inv_8 A propagated_noise_height_high | 4 | not measured (written) | not measured | not measured |
| inv_8 A propagated_noise_height_high | 5 | not measured (written) | not measured | not measured |
| inv_8 A propagated_noise_height_high | 6 | not measured (written) | not measured | not measured |

## Build counts

decks 486 (cached 2), model loads 486, transients 654927, ngspice CPU 12561 s, wall 2154 s, 8 cores (the whole build; the pilot's own counts are in its paragraph above).

## Beside the first pilot (issue 9, the clipped peak of design review S1)

The first pilot built the same table, a21oi_1 A1 propagated_noise_height_low at ss_125C_1v60, on the withdrawn quantity of design review S1: the output's peak departure clipped at the departure of the header's output threshold (the failure level), an entry at that level meaning "fails: see noise_immunity". In its report (reports/propagation_pilot_ss_125C_1v60.md as committed at 59074e8): 3 centre passes, the last on a 33x93x25 grid; 169241 transients, 55 decks (each one model load), 5098 s of ngspice CPU, 1113 s wall on 6 cores; worst centre 1.42 of the bound; 415 of 768 centre cells missing half the bound in its last pass. 68 of that pass's 71424 centre points were past the bound itself, all at or beside failure fronts (a probe of that run's cache, signoff/pending req5-propagated-noise).

| | first pilot (S1, clipped peak) | this build, inv_8 A propagated_noise_height_low |
|---|---|---|
| quantity | peak clipped at the output threshold's departure | continued at unity gain, width held |
| centre passes | 3 | 6 |
| grid (w x h x load) | 33x93x25 | 73x32x59 |
| transients | 169241 | 564574 (197911 run, 366663 from the cache) |
| ngspice CPU (s) | 5098 | 10948 (an estimate from the 3838 s of those run) |
| worst centre (of the bound) | 1.42 | 0.50 |
| centre points past the bound (last pass) | 68 of 71424 (a probe of that run's cache) | 0 of 133632 |
