# ------------------------------------------------------------------------------------------
# nldm.py  NLDM delay and slew tables, refined grid
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np

from . import bench
from .bench import Context, fmt, node
from .deck import EntryFailed
from .kit import Arc, CellInfo
from .logic import expected_sense, sensitising_states, state_name
from .pipe import RETRIES, Pool, Tran, TranFailed
from .table import Table, interval

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_OF = {"rise_transition": "cell_rise", "fall_transition": "cell_fall"}
MAX_PASSES = 3
HALF_BOUND_PCT = 2.5
HALF_BOUND_S = 1e-12
BOUND_PCT = 5.0
BOUND_S = 2e-12
SETTLE_TOL = 0.01  # share of vdd within which a node counts as settled on its rail


@dataclass
class ArcTables:
    """One timing group: a related pin and the states of one measured sense."""
    pin: str
    output: str
    timing_sense: str
    states: list[dict[str, int]]
    tables: dict[str, Table]
    slowest: dict[str, list[list[str]]]          # table -> per entry the state that set it
    passes: int = 0
    centre_checks: list[dict] = field(default_factory=list)  # per check: worst error record
    worst_centre_ratio: float = 0.0              # last check's worst error / full bound


def _edge_tran(ctx: Context, cell: CellInfo, pin: str, out: str, state: dict[str, int],
               sense: str, edge: str, slew: float, load: float, load_last: float,
               tmax: float) -> Tran:
    """One output edge of one entry, from the DC operating point, the pin ramping at PRE_EDGE_S;
    the run ends at `stop_level` once the input has crossed its threshold, or at the window's
    end."""
    # ramp and window
    vdd = ctx.vdd
    t_ramp = ctx.full_ramp(slew, edge)
    t_a = bench.PRE_EDGE_S
    tstop = t_a + t_ramp + bench.settle(load, load_last)
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    out_edge = out_kind(sense, edge)
    lo = ctx.level(f"slew_lower_threshold_pct_{out_edge}")
    hi = ctx.level(f"slew_upper_threshold_pct_{out_edge}")
    vs1, vs2 = (hi, lo) if out_edge == "fall" else (lo, hi)

    # stop condition, load, levels, ramp
    o, i = node(out), node(pin)
    level = stop_level(ctx, out_edge)
    stop = f"v({o}) lt {level:.6g}" if out_edge == "fall" else f"v({o}) gt {level:.6g}"
    alters = [f"alter cload = {fmt(ctx.c_si(load))}",
              *bench.level_alters(cell, state, vdd, skip=pin),
              f"alter @v_{pin.lower()}[pwl] = [ 0 {v0:g} {fmt(t_a)} {v0:g} {fmt(t_a + t_ramp)} "
              f"{v1:g} ]"]

    # delay and slew measures
    vin = ctx.level(f"input_threshold_pct_{edge}")
    vout = ctx.level(f"output_threshold_pct_{out_edge}")
    measures = (f"meas tran v_start find v({o}) at={fmt(t_a)}",
                f"meas tran d trig v({i}) val={vin:.6g} {edge}=1 targ v({o}) val={vout:.6g} "
                f"{out_edge}=1",
                f"meas tran s trig v({o}) val={vs1:.6g} {out_edge}=1 targ v({o}) val={vs2:.6g} "
                f"{out_edge}=1")
    # A slow ramp with a fast output passes the stop level before the input's threshold (a
    # negative delay), so the stop holds only after the input's crossing.
    return Tran(tuple(alters), tstop, tmax,
                (("v_start", "v_start"), ("d", "d"), ("s", "s"),
                 ("v_end", f"v({o})[length(time)-1]")),
                measures=measures, stop=stop, saves=(f"v({o})", f"v({i})"),
                stop_after=input_crossed(t_a, t_ramp, v0, v1, vin))


def input_crossed(t_a: float, t_ramp: float, v0: float, v1: float, vin: float) -> float:
    """When a straight ramp from v0 at t_a to v1 at t_a + t_ramp crosses vin."""
    if not min(v0, v1) < vin < max(v0, v1):
        raise ValueError(f"input threshold {vin} V is not between the ramp's ends {v0} and {v1} V")
    return t_a + t_ramp * (vin - v0) / (v1 - v0)


def stop_level(ctx: Context, out_edge: str) -> float:
    """Where an edge's run ends: past the output's last slew threshold by half the way from it to
    the final rail."""
    if out_edge == "fall":
        return ctx.level("slew_lower_threshold_pct_fall") / 2
    return (ctx.level("slew_upper_threshold_pct_rise") + ctx.vdd) / 2


def _settled(ctx: Context, sense: str, edge: str):
    """The settle check of one edge's run: the output within SETTLE_TOL of vdd of its expected
    rail where the pin's edge starts, and past the stop level at the run's end (so the measured
    sense agrees with the function's)."""
    vdd = ctx.vdd
    inverting = sense == "negative_unate"
    start_hi = (edge == "rise") == inverting
    start = vdd if start_hi else 0.0
    level = stop_level(ctx, "fall" if start_hi else "rise")

    def check(v: dict[str, float]) -> str | None:
        if abs(v["v_start"] - start) > SETTLE_TOL * vdd:
            return (f"output v_start = {v['v_start']:.4g} V on the input's {edge} edge, "
                    f"expected {start:g} V (not settled, or the sense differs from {sense})")
        if (v["v_end"] > level) if start_hi else (v["v_end"] < level):
            return (f"output v_end = {v['v_end']:.4g} V on the input's {edge} edge has not "
                    f"passed {level:.4g} V by the window's end (a slow edge, or the sense "
                    f"differs from {sense})")
        if v["s"] <= 0:
            return f"the output's slew {v['s']} s on the input's {edge} edge is not positive"
        return None
    return check


def _figures(ctx: Context, rise: dict[str, float], fall: dict[str, float],
             sense: str) -> dict[str, float]:
    """The two edges' measures (the input rising, the input falling) -> the four NLDM figures
    in library time units."""
    d = ctx.header.slew_derate
    if sense == "negative_unate":
        f = {"cell_fall": rise["d"], "fall_transition": rise["s"] * d,
             "cell_rise": fall["d"], "rise_transition": fall["s"] * d}
    else:
        f = {"cell_rise": rise["d"], "rise_transition": rise["s"] * d,
             "cell_fall": fall["d"], "fall_transition": fall["s"] * d}
    return {k: ctx.t_lib(v) for k, v in f.items()}


def output_edge(ctx: Context, fig: dict[str, dict[str, float]]) -> dict[str, float]:
    """The fastest full-swing output edge (seconds) of each kind, rise and fall, over a point's
    states, from its measured transitions: slew / derate / (share of the swing between the slew
    thresholds)."""
    h = ctx.header
    return {e: min(ctx.t_si(f[f"{e}_transition"]) / h.slew_derate / h.ramp_factor(e)
                   for f in fig.values()) for e in ("rise", "fall")}


def out_kind(sense: str, edge: str) -> str:
    """The output edge an input edge makes in a state of this sense."""
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    return edge


def run_tmax(ctx: Context, slew: float, edge: str, sense: str,
             out_edges: dict[str, float] | None) -> float:
    """tmax of one run: 1/50 of the fastest edge in it, its input ramp and, once known, the
    output's expected full-swing edge of the kind this run makes."""
    extra = [out_edges[out_kind(sense, edge)]] if out_edges else []
    return bench.tmax_for(ctx.full_ramp(slew, edge), *extra)


def cell_pool(ctx: Context, cell: CellInfo) -> Pool:
    """The cell's NLDM sessions at this corner (one circuit, up to one ngspice per worker),
    kept until the build closes them."""
    with ctx.lock:
        pool = ctx.pools.get(cell.name)
        if pool is None:
            out = cell.outputs[0]
            g = ctx.globals(cell, f"{cell.name} NLDM at {ctx.corner.name}", out)
            pool = ctx.pools[cell.name] = Pool(ctx.runner, f"{cell.short} NLDM",
                                               "tran_circuit.sp", g, ctx.includes(cell))
        return pool


def run_points(ctx: Context, cell: CellInfo, pin: str, out: str, states: list[dict[str, int]],
               senses: dict[str, str], points: list[tuple[float, float]], load_last: float,
               label: str, out_edges: dict | None = None, states_for: dict | None = None):
    """Runs every (slew, load) point at every state (or at the states `states_for` names for
    it), the input rising and falling; figures by point and state name. Without `out_edges`
    (each point's expected output edge) tmax follows the input ramps only: a pilot. EntryFailed
    names every entry failed after its retries."""
    # one job per point, state and input edge
    jobs = []
    for p, (s, l) in enumerate(points):
        oe = out_edges.get((s, l)) if out_edges else None
        for st in states:
            if states_for is not None and state_name(st) not in states_for[(s, l)]:
                continue
            sense = senses[state_name(st)]
            for edge in ("rise", "fall"):
                jobs.append(((s, l), st, sense, edge,
                             _edge_tran(ctx, cell, pin, out, st, sense, edge, s, l, load_last,
                                        run_tmax(ctx, s, edge, sense, oe))))

    # run in the pool, one settle check per sense and edge
    pool = cell_pool(ctx, cell)
    by_check: dict = {}
    for j in jobs:
        by_check.setdefault((j[2], j[3]), []).append(j)
    res = {}
    for (sense, edge), js in by_check.items():
        longer = ("retry 1 of 2: settling window four times as long",
                  lambda t: replace(t, tstop=bench.PRE_EDGE_S + 4 * (t.tstop - bench.PRE_EDGE_S)))
        got = pool.map([j[4] for j in js], retries=(longer, RETRIES[1]),
                       check=_settled(ctx, sense, edge))
        for j, g in zip(js, got):
            res[(j[0], state_name(j[1]), j[3])] = g

    # figures per point and state
    out_fig: dict = {}
    failures = []
    ctx.runner.log(f"nldm {cell.short} {pin} {label}: {len(points)} points, {len(jobs)} runs")
    seen = set()
    for (pt, st, sense, edge, _) in jobs:
        name = state_name(st)
        if (pt, name) in seen:
            continue
        seen.add((pt, name))
        r, f = res[(pt, name, "rise")], res[(pt, name, "fall")]
        bad = [f"input {e}: {x}" for e, x in (("rise", r), ("fall", f))
               if isinstance(x, TranFailed)]
        if bad:
            failures.append(f"{pin} {name or '-'} slew={pt[0]:g} load={pt[1]:g}: "
                            + "; ".join(bad))
            continue
        out_fig.setdefault(pt, {})[name] = _figures(ctx, r, f, sense)
    if failures:
        raise EntryFailed(f"{cell.name} at {ctx.corner.name}: {len(failures)} entries failed:\n  "
                          + "\n  ".join(failures))
    return out_fig


def _combine(data, ax1, ax2, states):
    """Per table the slowest state's value at each grid point, and which state it was."""
    tabs, which = {}, {}
    for t in TABLES:
        delay = DELAY_OF.get(t, t)
        vals = np.zeros((len(ax1), len(ax2)))
        w = [[""] * len(ax2) for _ in ax1]
        for i, s in enumerate(ax1):
            for j, l in enumerate(ax2):
                per = data[(s, l)]
                slowest = slowest_state(per, delay)
                vals[i, j] = per[slowest][t]
                w[i][j] = slowest
        tabs[t] = vals
        which[t] = w
    return tabs, which


def slowest_state(per_state: dict[str, dict[str, float]], delay: str) -> str:
    """The state whose `delay` is largest (ties: the larger name, so the pick is fixed)."""
    return max(per_state, key=lambda n: (per_state[n][delay], n))


def _bound(v_lib: float, ctx: Context, pct: float, abs_s: float) -> float:
    return max(pct / 100.0 * abs(v_lib), ctx.t_lib(abs_s))


def build_pin(ctx: Context, cell: CellInfo, arc: Arc) -> list[ArcTables]:
    """All timing groups of one related pin: its states, grouped by sense."""
    pin, out = arc.related_pin, arc.output
    fn = cell.function[out]
    states = sensitising_states(fn, cell.inputs, pin)
    if not states:
        raise EntryFailed(f"{cell.name}: {pin} sensitises {out} in no state of '{fn}'")
    senses = {state_name(s): expected_sense(fn, s, pin) for s in states}
    groups = {}
    for s in states:
        groups.setdefault(senses[state_name(s)], []).append(s)
    load_last = arc.index_2[-1]
    out_groups = []
    for sense, sts in sorted(groups.items()):
        out_groups.append(_refine(ctx, cell, pin, out, sense, sts, senses, arc, load_last))
    return out_groups


def _bracket(ax, x):
    """The grid values around x: x itself where it lies on the last grid value."""
    i = min(max(int(np.searchsorted(ax, x, side="right") - 1), 0), len(ax) - 1)
    return {ax[i], ax[min(i + 1, len(ax) - 1)]}


def _refine(ctx, cell, pin, out, sense, states, senses, arc, load_last) -> ArcTables:
    ax1, ax2 = list(arc.index_1), list(arc.index_2)
    known: dict = {}   # every point run so far (grid, centres, edge midpoints): none runs twice
    edges: dict = {}   # measured fastest output edge of each known point

    all_names = [state_name(st) for st in states]

    def run(points, label, pilot=False, grid=None, which=None):
        """Runs what is not known yet. Given `which` (the grid's slowest states), a centre or
        probe runs only the states that set some table at the grid points around it."""
        # states each new point needs
        need = {}
        for p in dict.fromkeys(points):
            if which is None:
                want = all_names
            else:
                i, j = interval(ax1, p[0]), interval(ax2, p[1])
                want = sorted({which[t][a][b] for t in TABLES for a in (i, i + 1) for b in (j, j + 1)})
            missing = [n for n in want if n not in known.get(p, {})]
            if missing:
                need[p] = missing
        if need:
            new = list(need)
            if pilot:
                # Where the edge-tied tmax equals the pilot's, the measured run would repeat the
                # pilot's exactly and its figures stand; elsewhere pilot values are never written.
                pil = run_points(ctx, cell, pin, out, states, senses, new, load_last,
                                 label + "-pilot", states_for=need)
                oe = {p: output_edge(ctx, pil[p]) for p in new}
                sense = senses[all_names[0]]
                same = [p for p in new
                        if all(run_tmax(ctx, p[0], e, sense, oe[p]) == run_tmax(ctx, p[0], e, sense, None)
                               for e in ("rise", "fall"))]
                got = {p: pil[p] for p in same}
                rest = [p for p in new if p not in got]
                if rest:
                    got.update(run_points(ctx, cell, pin, out, states, senses, rest, load_last,
                                          label, oe, states_for=need))
            else:
                # output edge from the grid around
                g1, g2 = grid or (ax1, ax2)
                oe = {p: {k: min(edges[(a, b)][k] for a in _bracket(g1, p[0])
                                 for b in _bracket(g2, p[1])) for k in ("rise", "fall")}
                      for p in new}
                got = run_points(ctx, cell, pin, out, states, senses, new, load_last, label, oe,
                                 states_for=need)
            for p in new:
                known.setdefault(p, {}).update(got[p])
                edges[p] = output_edge(ctx, known[p])
        return {p: known[p] for p in points}

    # shipped grid, every state
    data = run([(s, l) for s in ax1 for l in ax2], "grid", pilot=True)
    passes, checks = 0, []

    def err_at(tables, per, s, l, t, pct, abs_s):
        delay = DELAY_OF.get(t, t)
        direct = per[slowest_state(per, delay)][t]
        return abs(tables[t](s, l) - direct), direct, _bound(direct, ctx, pct, abs_s)

    # centre checks and refinement passes
    while True:
        tabs, which = _combine(data, ax1, ax2, states)
        tables = {t: Table([ax1, ax2], v, ["input_net_transition", "total_output_net_capacitance"])
                  for t, v in tabs.items()}
        centres = [((ax1[i] + ax1[i + 1]) / 2, (ax2[j] + ax2[j + 1]) / 2, i, j)
                   for i in range(len(ax1) - 1) for j in range(len(ax2) - 1)]
        cdata = run([(c[0], c[1]) for c in centres], f"centres{passes}", which=which)
        worst = {"ratio": 0.0}
        misses = set()
        for (s, l, i, j) in centres:
            for t in TABLES:
                err, direct, full = err_at(tables, cdata[(s, l)], s, l, t, BOUND_PCT, BOUND_S)
                if err / full > worst["ratio"]:
                    worst = {"ratio": err / full, "table": t, "slew": s, "load": l,
                             "direct": direct, "table_value": tables[t](s, l),
                             "error_pct": 100 * err / max(abs(direct), 1e-30)}
                if err > _bound(direct, ctx, HALF_BOUND_PCT, HALF_BOUND_S):
                    misses.add((i, j))
        checks.append(worst)
        if not misses or passes >= MAX_PASSES:
            break
        # Split the axis whose one-dimensional interpolation misses at the edge midpoints; both
        # where both miss or neither does (the miss is in the cross term).
        probes = {}
        for i, j in misses:
            sm, lm = (ax1[i] + ax1[i + 1]) / 2, (ax2[j] + ax2[j + 1]) / 2
            probes[(i, j)] = ([(sm, ax2[j]), (sm, ax2[j + 1])], [(ax1[i], lm), (ax1[i + 1], lm)])
        pts = [p for a, b in probes.values() for p in a + b]
        pdata = run(pts, f"probes{passes}", which=which)
        add1, add2 = set(), set()
        for (i, j), (along1, along2) in probes.items():
            def worst_ratio(ps):
                return max(e / hb for p in ps for t in TABLES
                           for e, _, hb in [err_at(tables, pdata[p], p[0], p[1], t,
                                                   HALF_BOUND_PCT, HALF_BOUND_S)])
            r1, r2 = worst_ratio(along1), worst_ratio(along2)
            if r1 > 1 or r1 <= 1 >= r2:
                add1.add((ax1[i] + ax1[i + 1]) / 2)
            if r2 > 1 or r1 <= 1 >= r2:
                add2.add((ax2[j] + ax2[j + 1]) / 2)
        old = (ax1, ax2)
        ax1 = sorted(set(ax1) | add1)
        ax2 = sorted(set(ax2) | add2)
        passes += 1
        data = run([(s, l) for s in ax1 for l in ax2], f"pass{passes}", grid=old)
    return ArcTables(pin, out, sense, states, tables, which, passes, checks, checks[-1]["ratio"])
