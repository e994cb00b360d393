"""Propagated noise tables (requirement 5; architecture, Propagated noise; design review F2, F14,
S1; Shepard and Narayanan, §2.3).

Per pin, as the immunity tables (design review F1): the triangle is on the related pin alone, the
other inputs quiet at their preconditioned levels; the same triangle and width convention (height
h from the quiet rail, width w at half height, base 2w). `_low` is the VL case (input quiet low,
pulse rising), `_high` the VH case, as noise_immunity_low/high.

The quantity (design review S1): the output's peak departure from its quiet rail, clipped at the
departure of the header's output threshold, the level that defines failure and also the peak
exactly at the failure front, so the table is continuous across each (width, load)'s front; an
entry at the threshold means "fails: see noise_immunity". The propagated width is the time
between the output's first crossing away from its rail and its last crossing back at half the
clipped peak. At height 0 no glitch propagates: peak 0 and width 0. A departure under
DEP_FLOOR x vdd (the decks' relative tolerance on a node voltage) has no crossings to resolve
and is written with width 0.

Axes (design review F2, F14): index_1 the widths, a doubling sequence from the cell's smallest
NLDM slew up to the first at or past its largest; index_3 the loads, the shipped load axis to
start with; index_2 the heights, from 0 to vdd, at least the largest
noise_immunity of the arc over any width and load. One deck per (table, load) sweeps the heights
k * vdd / UNIFORM at every width and then bisects that width's failure front, FRONT_STEPS steps.
The height axis is placed from those curves: starting from {0, vdd}, the candidate height
(k * vdd / AXIS_GRID) nearest the worst point is added while any measured point of any grid
column is off the axis' interpolant by more than half the bound (2.5% or 10 mV on the peak; 2.5%
or 1 ps on the width where the peak is at least 20 mV), so heights gather where the curves bend
and toward the fronts; heights of the axis not yet run are then run at every column (a fill
pass) and the test repeats, a counted number of times. Width and load are refined by centre
checks: at the geometric centre of every (width, load) cell a column runs at the axis heights,
and a cell whose interpolant misses half the bound there at any height gains its geometric
midpoints in both axes, whose columns run at the axis heights with the front bisection; a
counted number of passes. A table whose last centre check misses the full bound leaves its cell
out (build.py). The first table of a build is its pilot, built first and alone (design review
F14); the pilot of the method document's section 10 did not reach the bound in its passes.
"""
from __future__ import annotations

import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import bench, immunity
from .bench import Context, fmt
from .deck import DeckSpec, Entry, EntryFailed, Retry
from .immunity import Case
from .kit import CellInfo
from .logic import state_name
from .table import Table

GROUPS = {"VL": ("propagated_noise_height_low", "propagated_noise_width_low"),
          "VH": ("propagated_noise_height_high", "propagated_noise_width_high")}
MULTS = (1, 4, 16, 64)
VARIABLES = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
UNIFORM = 32                 # sweep heights k * vdd / 32
FRONT_STEPS = 6              # front bisection after the sweep: (vdd / 32) / 64
AXIS_GRID = 512              # candidate axis heights k * vdd / 512
MAX_AXIS = 96                # counted: the height axis never grows past this
MAX_FILLS = 3                # counted fill passes after each sweep
MAX_PASSES = 3               # counted centre-check passes in width and load
HALF_BOUND_PCT = 2.5
HALF_BOUND_V = 0.010
HALF_WIDTH_PCT = 2.5
HALF_WIDTH_S = 1e-12
JUDGE_WIDTH_V = 0.020        # widths are judged where the peak is at least the peak bound's floor
DEP_FLOOR = 1e-4             # of vdd: a departure below has no resolvable crossings
ECHO_V = 2e-5                # a deck's echo of a node voltage: six significant digits
QUIET_TOL = 0.01             # h = 0: the output within 1% of vdd of its rail (F5)
# Window after the triangle's base: a base plus a share growing with the load; a run whose output
# is not back inside half its clipped departure by then runs again in the deck with the allowance
# four times as long, up to MAX_MULT times (counted); an entry that still fails runs again with
# method=gear.
SETTLE_BASE_S = 0.2e-9
SETTLE_SPAN_S = 3e-9
MAX_MULT = MULTS[-1]         # allowance multiples 1, 4, 16, 64


class PropagationError(ValueError):
    """A sweep whose ROW records do not follow the deck's rule, or a run that did not finish."""


@dataclass
class Run:
    h: float                  # volts, departure of the input triangle
    dep: float                # output peak departure from its quiet rail, volts (unclipped)
    clipped: float            # dep clipped at the threshold departure
    width: float              # seconds, at half the clipped departure (0: no glitch)


@dataclass
class Column:
    w: float                  # library time units
    load: float               # library capacitance units
    runs: dict[float, Run] = field(default_factory=dict)     # by height key
    front: tuple[float, float] | None = None                  # (passed, failed) heights

    def curve(self):
        hs = sorted(self.runs)
        return (np.array(hs), np.array([self.runs[h].clipped for h in hs]),
                np.array([self.runs[h].width for h in hs]), np.array([self.runs[h].dep for h in hs]))


def hkey(h: float) -> float:
    """Heights asked for are keys on a 1 uV grid (every height the build asks for is a multiple
    of vdd / AXIS_GRID or a bisection midpoint of two keys)."""
    return round(h, 6)


def _heights_text(hs) -> str:
    return " ".join(f"{h:.6f}" for h in hs)


def threshold_departure(ctx: Context, case: Case) -> float:
    _, _, vth = immunity.threshold(ctx, case)
    return abs(vth - case.quiet_out)


def window(ctx: Context, w_lib: float, load_lib: float, load_last: float):
    """Pulse times, the settling allowance after the triangle's base (a base plus a share that
    grows with the load) and tmax from the pulse edge (F12), never below 1 ps. The deck runs a
    height again with the allowance four times as long while the output is not back (counted,
    up to MAX_MULT)."""
    w = ctx.t_si(w_lib)
    t0 = immunity.PRE_S
    t2 = t0 + 2 * w
    settle = SETTLE_BASE_S + SETTLE_SPAN_S * load_lib / load_last
    tmax = bench.tmax_for(w)
    return {"T0": fmt(t0), "TP": fmt(t0 + w), "T2": fmt(t2), "SETTLE": fmt(settle),
            "TSTEP": fmt(tmax), "TMAX": fmt(tmax), "MAX_MULT": str(MAX_MULT)}, t2, settle


def replay(rows: list[list[float]], heights: list[float], front_steps: int, vdd: float,
           t2: float, settle: float, quiet_out: float, vthdep: float
           ) -> tuple[dict[float, Run], tuple | None, int]:
    """An entry's ROW records (h, extreme, crossing away, crossing back, end value, last time,
    verdict, allowance multiple, tstop) checked against the deck's rule: the heights given, in
    order, then the front bisection between the last height that passed and the first that failed,
    front_steps steps. Every run must reach its tstop, t2 + settle x m with m a power of 4 up to
    MAX_MULT; the h = 0 run must keep the output within 1% of vdd of its rail; every run's output
    must be back inside half its clipped departure at the end. Returns the runs by height, the
    front bracket (None when no height failed or none passed) and the transients run (a height
    run again with a longer allowance counts each time)."""
    runs: dict[float, Run] = {}
    hp = hf = None
    transients = 0
    n_sweep = len(heights)
    want_total = n_sweep
    for n, row in enumerate(rows):
        if len(row) != 9:
            raise PropagationError(f"ROW record {row} has {len(row)} values, not 9")
        h, ext, ta, tb, vend, tend, fl, mult, tstop = row
        m = int(round(mult))
        if m != mult or m not in MULTS:
            raise PropagationError(f"run at h = {h:g} V: allowance multiple {mult:g} is not one of "
                                   f"{MULTS}")
        if abs(tstop - (t2 + settle * m)) > 2e-5 * tstop:
            raise PropagationError(f"run at h = {h:g} V: tstop {tstop:g} s, the rule gives "
                                   f"{t2 + settle * m:g} s")
        transients += MULTS.index(m) + 1
        if n < n_sweep:
            want = heights[n]
        else:
            if hp is None or hf is None:
                raise PropagationError(f"run {n} after a sweep with no front")
            want = (hp + hf) / 2
        # the echo prints six significant digits; the run is keyed by the height asked for
        if abs(h - want) > 5e-6 * max(1.0, abs(want)):
            raise PropagationError(f"run {n} at h = {h:g} V, the rule gives {want:g} V")
        h = want
        if tend < tstop * (1 - 2e-5):
            raise PropagationError(f"run at h = {h:g} V ended at {tend:g} s before {tstop:g} s")
        dep = abs(ext - quiet_out)
        clipped = min(dep, vthdep)
        if n == 0 and h == 0.0:
            if dep > QUIET_TOL * vdd or abs(vend - quiet_out) > QUIET_TOL * vdd:
                raise PropagationError(f"h = 0: output departs {dep:.4g} V from its rail (F5)")
        # the deck measures crossings where its unrounded departure reaches the floor, and
        # echoes 0 0 where it does not; the echo carries six significant digits (1e-5 V at vdd)
        measured = not (ta == 0.0 and tb == 0.0)
        if measured != (dep >= DEP_FLOOR * vdd) and abs(dep - DEP_FLOOR * vdd) > ECHO_V:
            raise PropagationError(f"run at h = {h:g} V: crossings {'' if measured else 'not '}"
                                   f"measured at a departure of {dep:.4g} V (floor "
                                   f"{DEP_FLOOR * vdd:.4g} V)")
        if measured:
            if not ta > 0 or not tb > ta:
                raise PropagationError(f"run at h = {h:g} V: crossings {ta:g} s, {tb:g} s out of order")
            if abs(vend - quiet_out) >= clipped / 2:
                raise PropagationError(f"run at h = {h:g} V: output {vend:.4g} V at the end is not "
                                       f"back inside half its clipped departure ({clipped:.4g} V)")
            width = tb - ta
        else:
            width = 0.0
        if fl not in (0.0, 1.0):
            raise PropagationError(f"run at h = {h:g} V: verdict {fl:g} is not 0 or 1")
        fails = bool(fl)
        # the deck judged the unrounded extreme; its echo carries six significant digits
        if fails != (dep >= vthdep) and abs(dep - vthdep) > ECHO_V:
            raise PropagationError(f"run at h = {h:g} V: verdict {fl:g} does not follow from the "
                                   f"departure {dep:.6g} V against {vthdep:.6g} V")
        if n < n_sweep:
            if hf is None:
                if fails:
                    hf = h
                else:
                    hp = h
        else:
            if fails:
                hf = h
            else:
                hp = h
        runs[hkey(h)] = Run(h, dep, clipped, width)
        if n == n_sweep - 1 and hp is not None and hf is not None:
            want_total = n_sweep + front_steps
    if len(rows) != want_total:
        raise PropagationError(f"{len(rows)} runs, the rule gives {want_total}")
    return runs, ((hp, hf) if hp is not None and hf is not None else None), transients


def _spec(ctx: Context, cell: CellInfo, case: Case, name: str, entries) -> DeckSpec:
    g = ctx.globals(cell, f"{cell.name} {GROUPS[case.noise][0]} of {case.pin} at "
                          f"{ctx.corner.name}", case.output)
    ext, _, _ = immunity.threshold(ctx, case)
    high_out = case.quiet_out > 0.5 * ctx.vdd
    g.update({
        "STATIC": "\n".join(bench.level_alters(cell, case.state, ctx.vdd, skip=case.pin))
        or "* no side inputs",
        "QUIET": f"{case.quiet_in:g}", "SIGN": case.sign, "PINL": case.pin.lower(),
        "EXTREME": ext, "QOUT": f"{case.quiet_out:g}",
        "VTHDEP": f"{threshold_departure(ctx, case):.6g}",
        "DEP_FLOOR": f"{DEP_FLOOR * ctx.vdd:.6g}",
        "AWAY_SIGN": "-" if high_out else "+", "AWAY": "fall" if high_out else "rise",
        "BACK": "rise" if high_out else "fall"})
    return DeckSpec(name, "prop_sweep.sp", g, entries, ctx.includes(cell))


@dataclass
class _Counter:
    decks: int = 0
    runs: int = 0
    columns: int = 0
    lock: threading.Lock = field(default_factory=threading.Lock)


def run_columns(ctx: Context, cell: CellInfo, case: Case, jobs, load_last: float,
                counter: _Counter, label: str, per_load: bool = False
                ) -> dict[tuple[float, float], Column]:
    """Runs columns (w, load, heights, front_steps), each column one entry. With per_load (the
    sweep, design review F14) one deck per load; otherwise the columns are dealt round the
    runner's workers, one deck each, so that a pass costs few model loads. The decks run side by
    side; failed entries run again with method=gear (counted). Raises EntryFailed naming every
    column that still fails."""
    if per_load:
        groups: dict = {}
        for j in jobs:
            groups.setdefault(j[1], []).append(j)
        parts_in = [g for _, g in sorted(groups.items())]
    else:
        n = max(1, min(ctx.runner.workers, len(jobs)))
        parts_in = [jobs[k::n] for k in range(n)]
    parts_in = [g for g in parts_in if g]
    with ThreadPoolExecutor(max_workers=max(1, len(parts_in))) as ex:
        parts = list(ex.map(lambda g: _run_group(ctx, cell, case, g[1], load_last, counter,
                                                 f"{label}/{g[0]}"),
                            [(f"load {g[0][1]:g}" if per_load else f"part {k + 1} of "
                              f"{len(parts_in)}", g) for k, g in enumerate(parts_in)]))
    out, failed = {}, []
    for got, left in parts:
        out.update(got)
        failed += left
    if failed:
        raise EntryFailed(f"{cell.name} {GROUPS[case.noise][0]} {case.pin} at "
                          f"{ctx.corner.name} ({label}):\n  " + "\n  ".join(failed))
    return out


def _run_group(ctx: Context, cell: CellInfo, case: Case, cols, load_last: float,
               counter: _Counter, label: str):
    vthdep = threshold_departure(ctx, case)
    out: dict[tuple[float, float], Column] = {}
    reasons = {}
    todo = list(cols)
    for options, note in ((bench.OPTIONS, "first run"),
                          (bench.OPTIONS + " method=gear", "retry 1 of 1: method=gear")):
        if not todo:
            break
        ents, meta = [], {}
        for n, (w, l, hs, fs) in enumerate(todo):
            vals, t2, settle = window(ctx, w, l, load_last)
            key = f"c{n}"
            meta[key] = (w, l, hs, fs, t2, settle)
            ents.append(Entry(key, {**vals, "LOAD": fmt(ctx.c_si(l)),
                                    "HEIGHTS": _heights_text(hs), "FRONT_STEPS": str(fs)},
                              ["runs"], "tran", t2 + settle))
        spec = _spec(ctx, cell, case, f"{ctx.corner.name}/{cell.short}/{case.pin}/"
                     f"{GROUPS[case.noise][0]}/{label}", ents)
        spec.globals["OPTIONS"] = options
        spec.globals["RETRY_NOTE"] = note
        res = ctx.runner.run(spec)
        left = []
        for key, (w, l, hs, fs, t2, settle) in meta.items():
            r = res[key]
            try:
                if not r.ok:
                    raise PropagationError(r.reason)
                runs, front, n_tr = replay(r.rows.get("run", []), hs, fs, ctx.vdd, t2, settle,
                                           case.quiet_out, vthdep)
            except PropagationError as exc:
                reasons[(w, l)] = f"{note}: {exc}"
                ctx.runner.log(f"  {label} width {w:g} load {l:g}: {note}: {exc}")
                left.append((w, l, hs, fs))
                continue
            out[(w, l)] = Column(w, l, runs, front)
            with counter.lock:
                counter.runs += n_tr
                counter.columns += 1
        with counter.lock:
            counter.decks += 1
        todo = left
    return out, [f"width {w:g} load {l:g}: {reasons[(w, l)]}" for w, l, _, _ in todo]


def peak_half_bound(x: float) -> float:
    return max(HALF_BOUND_PCT / 100 * x, HALF_BOUND_V)


def width_half_bound(x_s: float) -> float:
    return max(HALF_WIDTH_PCT / 100 * x_s, HALF_WIDTH_S)


def point_ratio(direct: Run, table_peak: float, table_width: float) -> float:
    """The larger of the peak and width errors as a share of half their bounds; the width counts
    where the direct peak is at least JUDGE_WIDTH_V."""
    r = abs(table_peak - direct.clipped) / peak_half_bound(direct.clipped)
    if direct.clipped >= JUDGE_WIDTH_V:
        r = max(r, abs(table_width - direct.width) / width_half_bound(direct.width))
    return r


def axis_error(cols, axis: list[float]) -> tuple[float, tuple | None]:
    """Worst share of half the bound between a column's measured points and the interpolant of
    its values at the axis heights, over every grid column; the columns must hold every axis
    height. Returns (ratio, (w, load, h))."""
    worst, where = 0.0, None
    for c in cols:
        hs, p, wd, _ = c.curve()
        missing = [h for h in axis if hkey(h) not in c.runs]
        if missing:
            raise PropagationError(f"column w={c.w:g} load={c.load:g} lacks axis heights {missing[:3]}")
        pa = [c.runs[hkey(h)].clipped for h in axis]
        wa = [c.runs[hkey(h)].width for h in axis]
        for h in hs:
            r = point_ratio(c.runs[hkey(h)], float(np.interp(h, axis, pa)),
                            float(np.interp(h, axis, wa)))
            if r > worst:
                worst, where = r, (c.w, c.load, float(h))
    return worst, where


def place_axis(cols, axis: list[float], vdd: float) -> list[float]:
    """Adds candidate heights (k * vdd / AXIS_GRID) to the axis until every measured point of
    every column is within half the bound of the interpolant through the column's piecewise
    linear curve at the axis heights, or the axis holds MAX_AXIS heights. Values at axis heights
    not yet run are read from the curve for this placement only; they are run before any table
    value is taken (fill passes)."""
    grid = np.arange(AXIS_GRID + 1) * vdd / AXIS_GRID
    axis = sorted({hkey(h) for h in axis})
    curves = [c.curve() for c in cols]
    while len(axis) < MAX_AXIS:
        worst, where = 0.0, None
        for c, (hs, p, wd, _) in zip(cols, curves):
            pa = np.interp(axis, hs, p)
            wa = np.interp(axis, hs, wd)
            for h in hs:
                r = point_ratio(c.runs[hkey(h)], float(np.interp(h, axis, pa)),
                                float(np.interp(h, axis, wa)))
                if r > worst:
                    worst, where = r, h
        if worst <= 1.0:
            break
        for g in grid[np.argsort(np.abs(grid - where), kind="stable")]:
            if hkey(g) not in axis:
                axis = sorted(axis + [hkey(g)])
                break
        else:
            break
    return axis


@dataclass
class PropTable:
    case: Case
    height: Table             # widths x heights x loads -> volts (clipped peak)
    width: Table              # widths x heights x loads -> library time units
    vthdep: float
    passes: int = 0
    fills: int = 0
    centre_checks: list[dict] = field(default_factory=list)
    worst_centre_ratio: float = 0.0      # last pass, share of the full bound
    axis_ratio: float = 0.0              # height placement, share of half the bound
    runs: int = 0
    decks: int = 0
    columns: int = 0
    seconds: float = 0.0                 # wall time of the table's build
    fronts: int = 0                      # grid columns with a failure front inside the axis

    @property
    def groups(self) -> tuple[str, str]:
        return GROUPS[self.case.noise]


def mid(a: float, b: float) -> float:
    """The geometric midpoint of an interval of a positive axis: widths and loads span decades,
    and the peak falls roughly as 1/load where the output is slower than the pulse, bending most
    at the interval's low end, which a geometric split narrows more than a linear one."""
    return float(np.sqrt(a * b))


def base_axes(nldm_slews: list[float], loads: list[float]) -> tuple[list[float], list[float]]:
    """Widths w0 * 2**i from the smallest NLDM slew to the first at or past the largest; loads
    the shipped load axis."""
    w0, w_end = min(nldm_slews), max(nldm_slews)
    widths = [w0]
    while widths[-1] < w_end * (1 - 1e-9):
        widths.append(widths[-1] * 2)
    return widths, sorted(set(loads))


def _tables(ctx: Context, case: Case, known, widths, axis, loads):
    pv = np.zeros((len(widths), len(axis), len(loads)))
    wv = np.zeros_like(pv)
    for i, w in enumerate(widths):
        for j, l in enumerate(loads):
            c = known[(w, l)]
            for k, h in enumerate(axis):
                r = c.runs[hkey(h)]
                pv[i, k, j] = r.clipped
                wv[i, k, j] = ctx.t_lib(r.width)
    axes = [list(widths), list(axis), list(loads)]
    return Table(axes, pv, list(VARIABLES), "V"), Table(axes, wv, list(VARIABLES), "time")


def build_table(ctx: Context, cell: CellInfo, case: Case, nldm_slews: list[float],
                shipped_loads: list[float]) -> PropTable:
    t_start = time.time()
    counter = _Counter()
    vdd = ctx.vdd
    widths, loads = base_axes(nldm_slews, shipped_loads)
    load_last = loads[-1]
    sweep = [hkey(k * vdd / UNIFORM) for k in range(UNIFORM + 1)]
    axis = [0.0, hkey(vdd)]
    known: dict[tuple[float, float], Column] = {}

    def run_new(points, hs, label, per_load=False):
        jobs = [(w, l, hs, FRONT_STEPS) for w, l in points if (w, l) not in known]
        if jobs:
            known.update(run_columns(ctx, cell, case, jobs, load_last, counter, label, per_load))

    def fill(label):
        # the placement, then every axis height at every grid column (a fill pass); placement
        # adds heights only while a fill pass remains to run them, so every axis height is run
        # at every grid column when this returns
        nonlocal axis
        fills = 0
        while True:
            grid_cols = [known[(w, l)] for w in widths for l in loads]
            if fills < MAX_FILLS:
                axis = place_axis(grid_cols, axis, vdd)
            jobs = [(c.w, c.load, [h for h in axis if hkey(h) not in c.runs], 0) for c in grid_cols]
            jobs = [j for j in jobs if j[2]]
            if not jobs:
                return fills
            got = run_columns(ctx, cell, case, jobs, load_last, counter, f"{label} fill {fills + 1}")
            for q, c in got.items():
                known[q].runs.update(c.runs)
            fills += 1

    def misses(cols, tab_p, tab_w, record, kinds):
        # columns (w, l) -> whether any axis height misses half the bound; the worst point kept
        # in record, the points that miss counted in kinds by what missed
        out = {}
        for (w, l), c in cols.items():
            bad = False
            for h in axis:
                r = c.runs[hkey(h)]
                tp, tw = tab_p(w, h, l), ctx.t_si(tab_w(w, h, l))
                ratio = point_ratio(r, tp, tw)
                if ratio > record.get("ratio_of_half_bound", -1.0):
                    record.update({"width": w, "height": h, "load": l, "table_peak": tp,
                                   "direct_peak": r.clipped, "table_width": ctx.t_lib(tw),
                                   "direct_width": ctx.t_lib(r.width), "ratio_of_half_bound": ratio})
                kinds["points"] += 1
                if ratio > 1.0:
                    if abs(tp - r.clipped) / peak_half_bound(r.clipped) > 1.0:
                        front = r.dep >= pt.vthdep
                        kinds["peak above the front" if front else "peak below the front"] += 1
                    else:
                        kinds["width"] += 1
                bad |= ratio > 1.0
            out[(w, l)] = bad
        return out

    # the uniform sweep of every base column with its front bisection, then the height axis
    run_new([(w, l) for w in widths for l in loads], sweep, "sweep", per_load=True)
    pt = PropTable(case, None, None, threshold_departure(ctx, case))  # type: ignore[arg-type]
    pt.fills += fill("sweep")
    for p in range(1, MAX_PASSES + 1):
        height, wtab = _tables(ctx, case, known, widths, axis, loads)
        centres = {(mid(widths[a], widths[a + 1]), mid(loads[b], loads[b + 1])): (a, b)
                   for a in range(len(widths) - 1) for b in range(len(loads) - 1)}
        got = run_columns(ctx, cell, case, [(w, l, list(axis), 0) for w, l in centres],
                          load_last, counter, f"centre check {p}")
        worst: dict = {}
        kinds = {"points": 0, "peak above the front": 0, "peak below the front": 0, "width": 0}
        missed = [centres[q] for q, bad in misses(got, height, wtab, worst, kinds).items() if bad]
        pt.centre_checks.append({"pass": p, "centres": len(centres), "missed": len(missed),
                                 "heights": len(axis), "widths": len(widths),
                                 "loads": len(loads), "missed_points": kinds, **worst})
        pt.passes = p
        pt.worst_centre_ratio = worst.get("ratio_of_half_bound", 0.0) / 2
        ctx.runner.log(f"{cell.short} {case.pin} {GROUPS[case.noise][0]}: centre check {p}: "
                       f"{len(missed)} of {len(centres)} cells miss half the bound on "
                       f"{len(widths)}x{len(axis)}x{len(loads)}; points {kinds}; worst {worst}")
        if not missed or p == MAX_PASSES:
            break
        # a cell that missed gains its midpoints in both axes (as the immunity tables)
        add_w = {mid(widths[a], widths[a + 1]) for a, _ in missed}
        add_l = {mid(loads[b], loads[b + 1]) for _, b in missed}
        widths = sorted(set(widths) | add_w)
        loads = sorted(set(loads) | add_l)
        run_new([(w, l) for w in widths for l in loads], sorted(axis), f"grid of pass {p}")
        pt.fills += fill(f"pass {p}")
    grid_cols = [known[(w, l)] for w in widths for l in loads]
    pt.axis_ratio, _ = axis_error(grid_cols, axis)
    pt.height, pt.width = _tables(ctx, case, known, widths, axis, loads)
    pt.fronts = sum(1 for c in grid_cols if c.front is not None)
    pt.runs, pt.decks, pt.columns = counter.runs, counter.decks, counter.columns
    pt.seconds = time.time() - t_start
    return pt


def summary(pt: PropTable) -> dict:
    c = pt.case
    return {"pin": c.pin, "noise": c.noise, "groups": list(pt.groups), "state": state_name(c.state),
            "index_1": list(pt.height.axes[0]), "index_2": list(pt.height.axes[1]),
            "index_3": list(pt.height.axes[2]), "threshold_departure": pt.vthdep,
            "height_values": pt.height.values.tolist(), "width_values": pt.width.values.tolist(),
            "passes": pt.passes, "fills": pt.fills, "centre_checks": pt.centre_checks,
            "worst_centre_ratio": pt.worst_centre_ratio, "axis_ratio": pt.axis_ratio,
            "runs": pt.runs, "decks": pt.decks, "columns": pt.columns, "seconds": pt.seconds,
            "fronts": pt.fronts}
