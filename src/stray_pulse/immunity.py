"""Noise immunity tables (requirement 4; architecture, Noise immunity; Shepard and Narayanan, §2.3).

Per pin (design review F1): the triangle is on the related pin alone, the other inputs quiet at
the preconditioned levels of topology.py (Shepard and Narayanan, §3.2.2). The pulse is a
symmetric PWL triangle from the quiet rail: height h is its departure from the rail, width w its
width at half height, so its base lasts 2w. `noise_immunity_low` is the VL case (input quiet low,
pulse rising), `noise_immunity_high` the VH case (quiet high, pulse falling). A run fails when the
output departs past the header's output threshold at any time; an entry's value is the lowest
height seen to fail, found by bisection on the grid k * vdd / 1024.

One deck per table (glitch_bisect.sp): load columns in rising order, widths rising inside each,
and every entry starts from the bracket its neighbours give. The failing height falls with width
(a wider triangle of the same height holds a time-shifted copy of the narrower one) and rises
with load, so a height that failed at the narrower width fails here and one that passed at the
lighter load passes here. Each column first runs h = 0 alone, which must keep the output within
1% of vdd of its rail, else every entry of the column fails (F5). An entry that does not fail at
full swing is written as vdd and listed as clipped: "no failure within the rails" (R4).

Width axis (F10): a doubling sequence from the cell's smallest NLDM slew, ended where successive
failing heights of every load column differ by less than the resolution; the report compares
that height with the input level at which a `.dc` sweep puts the output on the same threshold.
Between grid points the axes gain points where the bilinear interpolant misses half the bound
(2.5% or 10 mV) at interval centres, a counted number of passes.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from . import bench, topology
from .bench import Context, fmt, node
from .deck import DeckSpec, Entry, EntryFailed
from .kit import CellInfo
from .logic import parse_function, state_name
from .table import Table

GROUPS = {"VL": "noise_immunity_low", "VH": "noise_immunity_high"}
STEPS = 1024                 # height resolution vdd / 1024
ABOVE = STEPS + 1            # bracket end that stands for "above the rails"
MAX_RUNS = 10                # bisection runs of an entry after its column's h = 0 run
WIDTH_DOUBLINGS = 28         # widths w0 * 2**i, i < 28 (0.01 ns to 1.34 ms for these cells)
QUIET_TOL = 0.01             # h = 0: the output within 1% of vdd of its rail
END_SHARE = 0.5              # a passing run must end below half its peak departure (peak seen)
HALF_BOUND_PCT = 2.5
HALF_BOUND_V = 0.010
BOUND_PCT = 5.0
BOUND_V = 0.020
MAX_PASSES = 3
TAIL_STEPS = 1               # F10: last width's bracket against the .dc limit, in steps
PRE_S = 50e-12
# Window after the triangle's base: a base plus a share growing with the load (a quarter of the
# NLDM decks' allowance: the glitch departs less than a full edge). A passing run whose output
# has not come back below half its peak departure by then fails and is retried with windows
# four times as long (a counted retry).
SETTLE_BASE_S = 0.5e-9
SETTLE_SPAN_S = 3e-9


class ReplayError(ValueError):
    """A search whose ROW records do not follow the deck's rule or do not reach the resolution."""


@dataclass
class Case:
    """One table: a related pin and a noise type, with the preconditioned side-input levels."""
    pin: str
    output: str
    noise: str                       # "VL" or "VH"
    state: dict[str, int]
    quiet_in: float                  # volts
    quiet_out: float                 # volts
    sign: str                        # "+" (pulse rises) or "-"

    @property
    def group(self) -> str:
        return GROUPS[self.noise]


@dataclass
class Search:
    k_lo: int
    k_hi: int                        # lowest failing k; ABOVE when clipped
    runs: int
    contradicted: int = 0            # runs whose result broke the neighbours' bracket

    @property
    def clipped(self) -> bool:
        return self.k_hi >= ABOVE


@dataclass
class ImmunityTable:
    case: Case
    table: Table                     # widths (time unit) x loads (cap unit) -> volts
    clipped: list[tuple[float, float]]
    settle_widths: dict[float, float]          # load -> width where the column settled
    passes: int = 0
    centre_checks: list[dict] = field(default_factory=list)
    worst_centre_ratio: float = 0.0
    entries: int = 0                 # points kept: grid points and centres
    searches: int = 0                # searches run, widths past the axis end included
    runs: int = 0                    # transients of all searches and of the h = 0 runs
    decks: int = 0
    contradicted: int = 0


def cases(cell: CellInfo, pin: str, vdd: float) -> list[Case]:
    """The VL and VH cases of a pin, with topology.py's preconditioned levels."""
    out = cell.outputs[0]
    topo = topology.derive(cell.netlist, cell.function[out], cell.inputs, out)
    f = parse_function(cell.function[out])
    res = []
    for noise in ("VL", "VH"):
        nc = topo.case(pin, noise)   # raises TopologyError with its reason where not derived
        q = 0 if noise == "VL" else 1
        qo = f({**nc.state, pin: q})
        res.append(Case(pin, out, noise, dict(nc.state), q * vdd, qo * vdd,
                        "+" if noise == "VL" else "-"))
    return res


def threshold(ctx: Context, case: Case) -> tuple[str, str, float]:
    """(extreme measure, failing comparison, threshold volts) for the output's quiet level."""
    if case.quiet_out > 0.5 * ctx.vdd:
        return "min", "<", ctx.level("output_threshold_pct_fall")
    return "max", ">", ctx.level("output_threshold_pct_rise")


def timing(ctx: Context, w_lib: float, load_lib: float, load_last: float, settle_mult: float):
    """Pulse times and the run's window: tmax from the pulse edge (F12), never below 1 ps, and a
    settling allowance after the base that grows with the load."""
    w = ctx.t_si(w_lib)
    t0 = PRE_S
    t2 = t0 + 2 * w
    tstop = t2 + (SETTLE_BASE_S + SETTLE_SPAN_S * load_lib / load_last) * settle_mult
    tmax = bench.tmax_for(w)
    return {"T0": fmt(t0), "TP": fmt(t0 + w), "T2": fmt(t2), "TSTOP": fmt(tstop),
            "TSTEP": fmt(tmax), "TMAX": fmt(tmax), "T_END": fmt(tstop - tmax)}, tstop


def _key(j: int, i: int | None) -> str:
    return f"L{j}q" if i is None else f"L{j}W{i}"


def base_entries(ctx: Context, case: Case, widths, loads, settle_mult: float = 1.0):
    """The base deck's entries: per load column its h = 0 run, then every width, each with the
    in-deck bracket of its neighbours (the lighter column at this width, the narrower width)."""
    ents, declare = [], []
    for j, load in enumerate(loads):
        vals, tstop = timing(ctx, widths[0], load, loads[-1], settle_mult)
        ents.append(Entry(_key(j, None), {**vals, "LOAD": fmt(ctx.c_si(load)),
                                          "BRACKET": "let lo = -1\nlet hi = 0", "MAXRUNS": "1",
                                          "STORE": "* h = 0 alone"},
                          ["k_lo", "k_hi", "runs"], "tran", tstop))
        for i, w in enumerate(widths):
            declare.append(f"let kp_{j}_{i} = -1\nlet kf_{j}_{i} = {ABOVE}")
            b = ["let lo = 0", f"let hi = {ABOVE}"]
            if j > 0:
                b += [f"if kp_{j - 1}_{i} > lo", f"  let lo = kp_{j - 1}_{i}", "end"]
            if i > 0:
                b += [f"if kf_{j}_{i - 1} < hi", f"  let hi = kf_{j}_{i - 1}", "end"]
            vals, tstop = timing(ctx, w, load, loads[-1], settle_mult)
            ents.append(Entry(_key(j, i), {**vals, "LOAD": fmt(ctx.c_si(load)),
                                           "BRACKET": "\n".join(b), "MAXRUNS": str(MAX_RUNS + 1),
                                           "STORE": f"let kp_{j}_{i} = lo\nlet kf_{j}_{i} = hi"},
                              ["k_lo", "k_hi", "runs"], "tran", tstop))
    return ents, "\n".join(declare)


def literal_entry(ctx: Context, key: str, w: float, load: float, load_last: float, lo: int,
                  hi: int, settle_mult: float = 1.0) -> Entry:
    vals, tstop = timing(ctx, w, load, load_last, settle_mult)
    return Entry(key, {**vals, "LOAD": fmt(ctx.c_si(load)),
                       "BRACKET": f"let lo = {lo}\nlet hi = {hi}", "MAXRUNS": str(MAX_RUNS + 1),
                       "STORE": "* bracket given by the build"},
                 ["k_lo", "k_hi", "runs"], "tran", tstop)


def replay(rows: list[list[float]], lo: int, hi: int, fails, vdd: float, tstop: float,
           quiet_out: float) -> Search:
    """Replays an entry's ROW records (k, extreme, end value, last time) under the deck's rule
    from its starting bracket; any step that differs, an unfinished run, a passing run whose
    output had not come back below half its peak departure at the end, or a search short of the
    resolution raises ReplayError."""
    lo0, hi0, contradicted = lo, hi, 0
    for n, row in enumerate(rows):
        if len(row) != 4:
            raise ReplayError(f"ROW record {row} has {len(row)} values, not 4")
        k, ext, vend, tend = row
        if tend < tstop * (1 - 2e-5):
            raise ReplayError(f"run at k={k:g} ended at {tend:g} s before {tstop:g} s")
        want = (lo + hi) // 2 if hi - lo > 1 else (hi if hi <= STEPS else lo)
        if n > 0 and hi - lo <= 1:
            raise ReplayError(f"run {n} after the bracket [{lo}, {hi}] had closed")
        if int(k) != want or k != int(k):
            raise ReplayError(f"run {n} at k={k:g}, the rule gives {want} from [{lo}, {hi}]")
        k = int(k)
        if fails(ext):
            hi = k
            if k <= lo:
                lo, contradicted = 0, contradicted + 1
        else:
            peak = abs(ext - quiet_out)
            if abs(vend - quiet_out) > max(END_SHARE * peak, QUIET_TOL * vdd):
                raise ReplayError(f"passing run at k={k}: output {vend:.4g} V at the end is not "
                                  f"back below half its peak departure ({peak:.4g} V)")
            lo = k
            if k >= hi:
                hi, contradicted = ABOVE, contradicted + 1
    if not rows:
        raise ReplayError("no runs")
    if hi - lo > 1:
        raise ReplayError(f"search ended at [{lo}, {hi}] after {len(rows)} runs, short of "
                          f"the resolution (started from [{lo0}, {hi0}])")
    if len(rows) > MAX_RUNS + 1:
        raise ReplayError(f"{len(rows)} runs, more than the deck's count of {MAX_RUNS + 1}")
    return Search(lo, hi, len(rows), contradicted)


def quiet(rows: list[list[float]], vdd: float, tstop: float, quiet_out: float) -> int:
    """The h = 0 run of a load column (F5): one finished run at k = 0 whose output stays within
    1% of vdd of its rail. Returns the run count (1) or raises ReplayError."""
    if len(rows) != 1 or len(rows[0]) != 4:
        raise ReplayError(f"h = 0: {len(rows)} ROW records, not one of four values")
    k, ext, vend, tend = rows[0]
    if k != 0:
        raise ReplayError(f"h = 0 run at k={k:g}")
    if tend < tstop * (1 - 2e-5):
        raise ReplayError(f"h = 0 run ended at {tend:g} s before {tstop:g} s")
    for name, v in (("extreme", ext), ("end value", vend)):
        if abs(v - quiet_out) > QUIET_TOL * vdd:
            raise ReplayError(f"h = 0: output {name} {v:.4g} V, not within 1% of vdd of "
                              f"{quiet_out:g} V")
    return 1


def _spec(ctx: Context, cell: CellInfo, case: Case, name: str, entries, declare: str) -> DeckSpec:
    g = ctx.globals(cell, f"{cell.name} {case.group} of {case.pin} at {ctx.corner.name}", case.output)
    ext, cmp, vth = threshold(ctx, case)
    g.update({
        "STATIC": "\n".join(bench.level_alters(cell, case.state, ctx.vdd, skip=case.pin))
        or "* no side inputs",
        "DECLARE": declare or "* none", "QUIET": f"{case.quiet_in:g}", "SIGN": case.sign,
        "PINL": case.pin.lower(), "EXTREME": ext, "FAILS": cmp, "VTH": f"{vth:.6g}",
        "OUT": node(case.output)})
    return DeckSpec(name, "glitch_bisect.sp", g, entries, ctx.includes(cell))


def _fails(ctx: Context, case: Case):
    _, cmp, vth = threshold(ctx, case)
    return (lambda e: e < vth) if cmp == "<" else (lambda e: e > vth)


class _Counter:
    def __init__(self):
        self.decks = 0
        self.runs = 0
        self.searches = 0
        self.contradicted = 0


def run_base(ctx: Context, cell: CellInfo, case: Case, widths, loads, counter: _Counter):
    """The base table in one deck. An entry whose search failed, or whose neighbour's did, runs
    again with literal brackets and the counted retries of run_points."""
    fails = _fails(ctx, case)
    results: dict[tuple[int, int], Search] = {}
    ents, declare = base_entries(ctx, case, widths, loads)
    spec = _spec(ctx, cell, case, f"{ctx.corner.name}/{cell.short}/{case.pin}/{case.group}",
                 ents, declare)
    res = ctx.runner.run(spec)
    counter.decks += 1
    by_key = {e.key: e for e in ents}
    for j in range(len(loads)):
        q = res[_key(j, None)]
        try:
            if not q.ok:
                raise ReplayError(q.reason)
            counter.runs += quiet(q.rows.get("run", []), ctx.vdd, by_key[_key(j, None)].tstop,
                                  case.quiet_out)
        except ReplayError as exc:
            # F5: h = 0 must pass first, else the column's entries fail
            raise EntryFailed(f"{cell.name} {case.group} {case.pin} at {ctx.corner.name}, load "
                              f"{loads[j]:g}: h = 0 fails: {exc}") from exc
    retry = []
    for j in range(len(loads)):
        for i in range(len(widths)):
            r = res[_key(j, i)]
            # the deck started from its stored neighbours; replay only where both stood
            if (j > 0 and (j - 1, i) not in results) or (i > 0 and (j, i - 1) not in results):
                retry.append((j, i))
                continue
            lo = results[(j - 1, i)].k_lo if j > 0 else 0
            hi = results[(j, i - 1)].k_hi if i > 0 else ABOVE
            try:
                if not r.ok:
                    raise ReplayError(r.reason)
                s = replay(r.rows.get("run", []), lo, hi, fails, ctx.vdd,
                           by_key[_key(j, i)].tstop, case.quiet_out)
            except ReplayError:
                retry.append((j, i))
                continue
            results[(j, i)] = s
            counter.runs += s.runs
            counter.searches += 1
            counter.contradicted += s.contradicted
    if retry:
        points = [(widths[i], loads[j]) for j, i in retry]
        got = run_points(ctx, cell, case, points, loads[-1], _known(results, widths, loads),
                         counter, "retry of the base table")
        for (j, i), p in zip(retry, points):
            results[(j, i)] = got[p]
    return results


def _known(results, widths, loads) -> dict[tuple[float, float], Search]:
    return {(widths[i], loads[j]): s for (j, i), s in results.items()}


def bracket(known: dict[tuple[float, float], Search], w: float, load: float) -> tuple[int, int]:
    """The bracket the known points give by monotonicity: a height that passed at a wider pulse
    on a lighter load passes here; one that failed at a narrower pulse on a heavier load fails."""
    lo, hi = 0, ABOVE
    for (w2, l2), s in known.items():
        if w2 >= w and l2 <= load:
            lo = max(lo, s.k_lo)
        if w2 <= w and l2 >= load:
            hi = min(hi, s.k_hi)
    if lo >= hi:
        lo = 0
    return lo, hi


def run_points(ctx: Context, cell: CellInfo, case: Case, points, load_last: float,
               known: dict, counter: _Counter, label: str) -> dict[tuple[float, float], Search]:
    """Searches at the given (width, load) points in one deck, brackets from `known`; failed
    entries get the counted retries (settling windows four times as long, then method=gear).
    Raises EntryFailed naming every point that still fails."""
    fails = _fails(ctx, case)
    out: dict[tuple[float, float], Search] = {}
    todo = list(points)
    reasons: dict[tuple[float, float], str] = {}
    attempts = [(1.0, bench.OPTIONS, "first run"),
                (4.0, bench.OPTIONS, "retry 1 of 2: settling windows four times as long"),
                (4.0, bench.OPTIONS + " method=gear", "retry 2 of 2: method=gear")]
    for mult, options, note in attempts:
        if not todo:
            break
        ents, brackets = [], {}
        for n, (w, l) in enumerate(todo):
            lo, hi = bracket({**known, **out}, w, l)
            brackets[f"p{n}"] = (lo, hi, (w, l))
            ents.append(literal_entry(ctx, f"p{n}", w, l, load_last, lo, hi, mult))
        spec = _spec(ctx, cell, case, f"{ctx.corner.name}/{cell.short}/{case.pin}/{case.group}/"
                     f"{label}", ents, "")
        spec.globals["OPTIONS"] = options
        spec.globals["RETRY_NOTE"] = note
        res = ctx.runner.run(spec)
        counter.decks += 1
        by_key = {e.key: e for e in ents}
        left = []
        for key, (lo, hi, p) in brackets.items():
            r = res[key]
            try:
                if not r.ok:
                    raise ReplayError(r.reason)
                s = replay(r.rows.get("run", []), lo, hi, fails, ctx.vdd, by_key[key].tstop,
                           case.quiet_out)
                out[p] = s
                counter.runs += s.runs
                counter.searches += 1
                counter.contradicted += s.contradicted
            except ReplayError as exc:
                reasons[p] = f"{note}: {exc}"
                left.append(p)
        todo = left
    if todo:
        raise EntryFailed(f"{cell.name} {case.group} {case.pin} at {ctx.corner.name} ({label}):\n  "
                          + "\n  ".join(f"width {w:g} load {l:g}: {reasons[(w, l)]}" for w, l in todo))
    return out


def settle_index(col: list[Search]) -> int | None:
    """First width index whose failing height equals the previous one on the k grid (they differ
    by less than the resolution), both within the rails (F10)."""
    for i in range(1, len(col)):
        a, b = col[i - 1], col[i]
        if not a.clipped and not b.clipped and a.k_hi == b.k_hi:
            return i
    return None


def height(ctx: Context, s: Search) -> float:
    """The written value: the lowest height seen to fail, or vdd for a clipped entry."""
    return ctx.vdd if s.clipped else s.k_hi * ctx.vdd / STEPS


def _table(ctx, known, widths, loads) -> Table:
    vals = np.array([[height(ctx, known[(w, l)]) for l in loads] for w in widths])
    return Table([list(widths), list(loads)], vals, ["input_noise_width",
                                                      "total_output_net_capacitance"], "V")


def centre_error(ctx: Context, interp: float, direct: Search, corners_clipped: bool) -> float:
    """Error of the interpolant at a centre as a share of half the bound (2.5% or 10 mV). Where
    the centre or a corner of its cell is clipped only an optimistic table counts (R4)."""
    d = height(ctx, direct)
    half = max(HALF_BOUND_PCT / 100 * d, HALF_BOUND_V)
    if direct.clipped or corners_clipped:
        return max(0.0, interp - d) / half
    return abs(interp - d) / half


def build_table(ctx: Context, cell: CellInfo, case: Case, nldm_slews: list[float],
                loads: list[float]) -> ImmunityTable:
    counter = _Counter()
    w0 = min(nldm_slews)
    widths = [w0 * 2 ** i for i in range(WIDTH_DOUBLINGS)]
    loads = list(loads)
    base = run_base(ctx, cell, case, widths, loads, counter)
    settle = {}
    for j, l in enumerate(loads):
        s = settle_index([base[(j, i)] for i in range(len(widths))])
        if s is None:
            raise EntryFailed(f"{cell.name} {case.group} {case.pin} at {ctx.corner.name}: the "
                              f"failing height at load {l:g} did not settle within "
                              f"{WIDTH_DOUBLINGS} doublings of the width (F10)")
        settle[l] = widths[s]
    end = max(widths.index(w) for w in settle.values())
    known = {p: s for p, s in _known(base, widths, loads).items() if p[0] <= widths[end]}
    widths = widths[:end + 1]
    it = ImmunityTable(case, _table(ctx, known, widths, loads), [], settle)
    # centre checks, a counted number of passes
    for p in range(1, MAX_PASSES + 1):
        centres = {}
        for a in range(len(widths) - 1):
            for b in range(len(loads) - 1):
                c = ((widths[a] + widths[a + 1]) / 2, (loads[b] + loads[b + 1]) / 2)
                if c not in known:
                    centres[c] = (a, b)
        if not centres:
            break
        got = run_points(ctx, cell, case, list(centres), loads[-1], known, counter,
                         f"centre check {p}")
        known.update(got)
        tab = _table(ctx, known, widths, loads)
        worst, add_w, add_l = None, set(), set()
        for c, (a, b) in centres.items():
            corners = [known[(widths[a + x], loads[b + y])] for x in (0, 1) for y in (0, 1)]
            r = centre_error(ctx, tab(*c), got[c], any(s.clipped for s in corners))
            rec = {"width": c[0], "load": c[1], "table": tab(*c), "direct": height(ctx, got[c]),
                   "ratio_of_half_bound": r}
            if worst is None or r > worst["ratio_of_half_bound"]:
                worst = rec
            if r > 1.0:
                add_w.add(c[0])
                add_l.add(c[1])
        it.centre_checks.append({"pass": p, "centres": len(centres), **(worst or {})})
        it.passes = p
        it.worst_centre_ratio = worst["ratio_of_half_bound"] / 2 if worst else 0.0
        if not add_w and not add_l:
            break
        if p == MAX_PASSES:
            break
        # an interval that missed gains its midpoint in both axes; the new grid points run next
        widths = sorted(set(widths) | add_w)
        loads = sorted(set(loads) | add_l)
        new = [(w, l) for w in widths for l in loads if (w, l) not in known]
        if new:
            known.update(run_points(ctx, cell, case, new, loads[-1], known, counter,
                                    f"grid points of pass {p}"))
    it.table = _table(ctx, known, widths, loads)
    it.clipped = [(w, l) for w in widths for l in loads if known[(w, l)].clipped]
    it.entries = len(known)
    it.searches = counter.searches
    it.runs = counter.runs
    it.decks = counter.decks
    it.contradicted = counter.contradicted
    return it


def tail_against_dc(ctx: Context, it: ImmunityTable, margins_list) -> dict:
    """F10: at the last width of every load column the bisection's bracket, (written height -
    vdd/1024, written height], against the DC limit: the input level at which the `.dc` transfer
    curve of the same pin and state puts the output on the same threshold (rising sweep for VL,
    falling for VH). The DC limit must lie within TAIL_STEPS of the resolution of the bracket."""
    c = it.case
    sweep = "rising" if c.noise == "VL" else "falling"
    st = state_name(c.state)
    ms = [m for m in margins_list if m.pin == c.pin and m.state == st and m.sweep == sweep]
    where = f"{c.pin} {c.group} (state {st or '-'})"
    if len(ms) != 1 or ms[0].v_switch is None:
        return {"where": where, "ok": False, "line": f"{where}: no {sweep} .dc curve of that state "
                f"with a switching level to compare the width axis end with (F10)"}
    h_dc = abs(ms[0].v_switch - c.quiet_in)
    res = ctx.vdd / STEPS
    dists = [float(max(0.0, v - res - h_dc, h_dc - v)) for v in it.table.values[-1]]
    diffs = [float(v - h_dc) for v in it.table.values[-1]]
    worst = max(dists)
    ok = bool(worst <= TAIL_STEPS * res)
    return {"where": where, "dc_limit_v": h_dc, "last_width": it.table.axes[0][-1],
            "worst_diff_v": max(diffs, key=abs), "worst_distance_v": worst, "resolution_v": res,
            "ok": ok,
            "line": f"{where}: at the last width {it.table.axes[0][-1]:g} the written heights lie "
                    f"{min(diffs) * 1e3:.2f} to {max(diffs) * 1e3:.2f} mV above the .dc limit "
                    f"{h_dc:.5g} V; the bracket is {worst * 1e3:.2f} mV from it "
                    f"({'within' if ok else 'past'} {TAIL_STEPS} x vdd/1024, F10)"}


def summary(it: ImmunityTable) -> dict:
    c = it.case
    return {"pin": c.pin, "group": c.group, "noise": c.noise, "state": state_name(c.state),
            "index_1": list(it.table.axes[0]), "index_2": list(it.table.axes[1]),
            "values": it.table.values.tolist(), "clipped": [list(p) for p in it.clipped],
            "settle_widths": {f"{k:g}": v for k, v in it.settle_widths.items()},
            "passes": it.passes, "centre_checks": it.centre_checks,
            "worst_centre_ratio": it.worst_centre_ratio, "entries": it.entries,
            "searches": it.searches, "runs": it.runs,
            "decks": it.decks, "contradicted": it.contradicted}
