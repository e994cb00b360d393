# stray-pulse ss_125C_1v60: propagated-noise pilot

Made by `stray-pulse build ss_125C_1v60 --cells a21oi_1 --propagation a21oi_1:A1:VL` at commit a77cbcb, 2026-12-21 21:52 UTC, from the build's results.json alone (`stray-pulse report --pilot`). Propagated tables asked for: a21oi_1:A1:VL; written to the build's Liberty: a21oi_1:A1:VL (a table whose last centre check misses the bound, or one of whose columns fails, leaves its cell out). This report reads no own-check findings: the own check (propagated-unseen) runs on a written Liberty with `stray-pulse check ss_125C_1v60`, and its figures are in that run's report, not here.


## Propagated noise (requirement 5)

Per pin, the triangle of the noise-immunity tables on the related pin alone (height h from its quiet rail, width w at half height), the other inputs at their preconditioned levels. At one (w, load): P(h), the output's peak departure from its quiet rail (at least 0), and W(h), its width at half that peak. The failing height h_a is the first unity-gain point of P, as noise_immunity's (design review R8), resolved inside its one-step bracket by false position on the two measured slopes and rounded to vdd/8192. At and below h_a every entry is direct. Above h_a the entry is a continuation where the cell fails (as noise_immunity says), not the switched output's peak: the peak P(h_a) + (h - h_a), slope 1, so that it has a continuous first derivative across the front (the paper holds the output flat at the unity-gain point; a flat cap leaves a ridge where the front moves with width: a stated deviation, architecture, Propagated noise); the width held at W(h_a), the output's width at the unity-gain point (Shepard and Narayanan, §3.2.2: for a violating class the output at the unity-gain point is what propagates). Where P has no unity-gain point within the rails (R9) h_a is the height of the largest slope and the peak continues with that slope; where the slope rises to vdd (or falls from 0) every entry is direct. A continuation that leaves the physical range (a peak past vdd, a width at or below 0) is a measured failure of its column, listed below, never floored. The fitted width forms (ln W or W linear in h, least-squares slope over the fit heights h_a - j vdd/64, j = 1..4; R10) are measured beside the written one at every centre check of the pilot table. The bound: 5% or 20 mV on the peak, 5% or 2 ps on the width where the peak is at least 20 mV. Axes: widths double from the smallest NLDM slew until, at every load, the failing height settles or the column repeats the previous width's within half the bound; heights from 0 to vdd, placed from the measured curves (and the continuations above the fronts) so that every point of every grid column is within half the bound; loads from the shipped load axis; widths and loads refined by centre checks at the axis heights, counted passes.

Centre checks (the last pass): the worst centre point as a share of the bound, the centre points past half the bound and past the bound itself; the R10 gate, the worst change of the written width continuation for one vdd/8192 step of h_a, as a share of half the width bound (a column past 1 fails); each width form's worst width error at the centre points above their fronts, as a share of the bound.

| cell | pin | groups | state | grid (w x h x load) | width written | fronts in grid | centre passes | missed centres | worst centre (of the bound) | centre points past half the bound | past the bound | R10 gate (of half the width bound) | held | log | linear |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 | A1 | propagated_noise_height_low, propagated_noise_width_low | A2=1,B1=0 | 61x26x44 | held | 1722 | 6 | 0 of 2580 | 0.49 | 0 of 67080 | 0 | 0.02 | 0.49 | 3.27 | no table (932 columns out of range) |

Where each table's worst centre point lies (last pass):

- a21oi_1 A1 propagated_noise_height_low: width 0.27 ns, height 0.75 V, load 0.001432 pf (at or below the column's front): peak table 0.03797 V, column 0.03792 V (run); width table 0.24, column 0.246 ns

Height placement and cost per table: the worst point of any grid column against the interpolant through its axis heights (of half the bound), the columns run, fill passes, transients (the h = 0 runs and window retries included), ngspice decks (each one model load), transients per written entry (of the height table), wall.

| table | height axis (of half the bound) | columns run | fill passes | transients | decks | transients per written entry | wall (s) |
|---|---|---|---|---|---|---|---|
| a21oi_1 A1 propagated_noise_height_low | 0.84 | 6493 | 5 | 424400 | 181 | 6.1 | 946 |

Columns failed (a continuation out of the physical range, or past the R10 gate): none.

Pilot (design review F14): a21oi_1 A1 propagated_noise_height_low was built first and alone: 265597 transients run and 159874 answered from the cache of an earlier run of the same columns (425471 in all), 182 decks (each one model load), 3614 s of ngspice CPU, 947 s wall on 5 cores; cold, at the CPU per transient of those run, about 5789 s (an estimate). The manifest (tests/cases/manifest.toml) asks for 34 such tables a corner (each arc, each noise type); at the pilot's cost that is about 54.7 CPU-hours and 14466014 transients a corner: the full library's target, an estimate from the pilot, not a measurement.

`reports/propagation_curves.py` draws one table's peak and width against input height, one curve per width at one load, each curve's failing height marked, the direct part solid and the continuation dashed: reports/propagation_a21oi_1_ss_125C_1v60.png.

The own check's findings (checks.json) are not read by this report.

## Centre-check passes

Per pass: the grid (widths x heights x loads) it checked, the cells whose centre missed half the bound at any axis height, the centre points checked, those past half the bound by what missed (the peak above its column's front, the peak at or below it, else the width), those past the bound itself, and the worst point (of the bound).

| table | pass | grid | cells missed | points | peak above the front | peak below the front | width | past the bound | worst (of the bound) | where |
|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_1 A1 propagated_noise_height_low | 1 | 17x22x7 | 44 of 96 | 2112 | 37 | 51 | 157 | 100 | 4.03 | width 0.24 ns, height 0.75 V, load 0.0009008 pf (at or below the column's front): peak table 0.04207 V, column 0.03929 V (run); width table 0.1755, column 0.2197 ns |
| a21oi_1 A1 propagated_noise_height_low | 2 | 29x22x12 | 56 of 308 | 6776 | 18 | 32 | 79 | 25 | 2.64 | width 0.4 ns, height 0.7 V, load 0.002867 pf (at or below the column's front): peak table 0.02393 V, column 0.02339 V (run); width table 0.3077, column 0.3545 ns |
| a21oi_1 A1 propagated_noise_height_low | 3 | 40x25x21 | 42 of 780 | 19500 | 0 | 0 | 50 | 6 | 1.60 | width 0.36 ns, height 0.7 V, load 0.002084 pf (at or below the column's front): peak table 0.02498 V, column 0.02479 V (run); width table 0.3018, column 0.328 ns |
| a21oi_1 A1 propagated_noise_height_low | 4 | 52x26x33 | 16 of 1632 | 42432 | 0 | 0 | 16 | 0 | 0.87 | width 0.34 ns, height 0.7 V, load 0.001563 pf (at or below the column's front): peak table 0.0263 V, column 0.02621 V (run); width table 0.2952, column 0.3087 ns |
| a21oi_1 A1 propagated_noise_height_low | 5 | 59x26x43 | 2 of 2436 | 63336 | 0 | 0 | 2 | 0 | 0.56 | width 0.07 ns, height 1.6 V, load 0.002736 pf (above the column's front): peak table 0.4903 V, column 0.4982 V (continued); width table 0.1073, column 0.1104 ns |
| a21oi_1 A1 propagated_noise_height_low | 6 | 61x26x44 | 0 of 2580 | 67080 | 0 | 0 | 0 | 0 | 0.49 | width 0.27 ns, height 0.75 V, load 0.001432 pf (at or below the column's front): peak table 0.03797 V, column 0.03792 V (run); width table 0.24, column 0.246 ns |

## Width continuations at the centres (design review R10)

Per pass, each width form's worst width error at the centre points above their columns' fronts (peak at least 20 mV), against the table made with that form, as a share of the bound; a form that leaves the physical range at a grid column has no table, and the columns where it does are counted. The written form is marked.

| table | pass | held | log | linear |
|---|---|---|---|---|
| a21oi_1 A1 propagated_noise_height_low | 1 | 1.43 (written) | 21.90 | no table (32 columns out of range) |
| a21oi_1 A1 propagated_noise_height_low | 2 | 1.55 (written) | 11.46 | no table (85 columns out of range) |
| a21oi_1 A1 propagated_noise_height_low | 3 | 0.63 (written) | 3.31 | no table (201 columns out of range) |
| a21oi_1 A1 propagated_noise_height_low | 4 | 0.70 (written) | 3.29 | no table (475 columns out of range) |
| a21oi_1 A1 propagated_noise_height_low | 5 | 0.56 (written) | 3.27 | no table (845 columns out of range) |
| a21oi_1 A1 propagated_noise_height_low | 6 | 0.49 (written) | 3.27 | no table (932 columns out of range) |

## Build counts

decks 182 (cached 2), model loads 182, transients 265597, ngspice CPU 3614 s, wall 951 s, 5 cores (the whole build; the pilot's own counts are in its paragraph above).

## Beside the first pilot (issue 9, the clipped peak of design review S1)

The first pilot built the same table, a21oi_1 A1 propagated_noise_height_low at ss_125C_1v60, on the withdrawn quantity of design review S1: the output's peak departure clipped at the departure of the header's output threshold (the failure level), an entry at that level meaning "fails: see noise_immunity". In its report (reports/propagation_pilot_ss_125C_1v60.md as committed at 59074e8): 3 centre passes, the last on a 33x93x25 grid; 169241 transients, 55 decks (each one model load), 5098 s of ngspice CPU, 1113 s wall on 6 cores; worst centre 1.42 of the bound; 415 of 768 centre cells missing half the bound in its last pass. 68 of that pass's 71424 centre points were past the bound itself, all at or beside failure fronts (a probe of that run's cache, signoff/pending req5-propagated-noise).

| | first pilot (S1, clipped peak) | this build, a21oi_1 A1 propagated_noise_height_low |
|---|---|---|
| quantity | peak clipped at the output threshold's departure | continued at unity gain, width held |
| centre passes | 3 | 6 |
| grid (w x h x load) | 33x93x25 | 61x26x44 |
| transients | 169241 | 425471 (265597 run, 159874 from the cache) |
| ngspice CPU (s) | 5098 | 5789 (an estimate from the 3614 s of those run) |
| worst centre (of the bound) | 1.42 | 0.49 |
| centre points past the bound (last pass) | 68 of 71424 (a probe of that run's cache) | 0 of 67080 |
