"""NLDM delay and slew tables (architecture, NLDM), with side states and grid refinement.

For each input pin, every sensitising side state is simulated; each table entry is the slowest
state's (signoff `models`: a delay is that of the slowest side state its `when` allows), and its
transition comes from that same state's run. States of opposite measured sense get separate
timing groups (F9). The grid starts as the cell's shipped index grid; at every interval centre the
bilinear interpolant is compared with a direct run, and where it misses half the bound (2.5% or
1 ps) the midpoints of the interval's edges are run to find which axis misses, and that axis
gains the interval's midpoint, for a counted number of passes.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from . import bench
from .bench import Context, fmt, node
from .deck import DeckSpec, Entry, EntryFailed, Retry
from .kit import Arc, CellInfo
from .logic import expected_sense, sensitising_states, state_name
from .table import Table, interval

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_OF = {"rise_transition": "cell_rise", "fall_transition": "cell_fall"}
MAX_PASSES = 3
HALF_BOUND_PCT = 2.5
HALF_BOUND_S = 1e-12
BOUND_PCT = 5.0
BOUND_S = 2e-12
SETTLE_TOL = 0.01  # share of vdd within which a node counts as settled on its rail
MEASURES = ["v_start", "v_mid", "v_end", "d_a", "s_a", "d_b", "s_b"]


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


def _entry(ctx: Context, cell: CellInfo, pin: str, out: str, state: dict[str, int], sense: str,
           slew: float, load: float, load_last: float, key: str, settle_mult: float = 1.0,
           out_edge: float | None = None) -> Entry:
    vdd = ctx.vdd
    t_r = ctx.full_ramp(slew, "rise")
    t_f = ctx.full_ramp(slew, "fall")
    st = bench.settle(load, load_last) * settle_mult
    t_a = bench.PRE_EDGE_S
    t_b = t_a + t_r + st
    tstop = t_b + t_f + st
    # tmax from the fastest edge of the run: both input ramps and, once known, the output's
    # expected full-swing edge (design review F12).
    tmax = bench.tmax_for(t_r, t_f, *([out_edge] if out_edge else []))
    out_a, out_b = ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")

    def slew_levels(edge):
        lo = ctx.level(f"slew_lower_threshold_pct_{edge}")
        hi = ctx.level(f"slew_upper_threshold_pct_{edge}")
        return (hi, lo) if edge == "fall" else (lo, hi)

    vs1a, vs2a = slew_levels(out_a)
    vs1b, vs2b = slew_levels(out_b)
    pwl = f"0 0 {fmt(t_a)} 0 {fmt(t_a + t_r)} {vdd:g} {fmt(t_b)} {vdd:g} {fmt(t_b + t_f)} 0"
    alters = bench.level_alters(cell, state, vdd, skip=pin)
    alters.append(f"alter @v_{pin.lower()}[pwl] = [ {pwl} ]")
    values = {
        "LOAD": fmt(ctx.c_si(load)), "ALTERS": "\n".join(alters),
        "TSTEP": fmt(tmax), "TSTOP": fmt(tstop), "TMAX": fmt(tmax), "T_END": fmt(tstop - tmax),
        "T_A": fmt(t_a), "T_B": fmt(t_b), "PIN": node(pin),
        "VIN_A": f"{ctx.level('input_threshold_pct_rise'):.6g}",
        "VIN_B": f"{ctx.level('input_threshold_pct_fall'):.6g}",
        "VOUT_A": f"{ctx.level(f'output_threshold_pct_{out_a}'):.6g}",
        "VOUT_B": f"{ctx.level(f'output_threshold_pct_{out_b}'):.6g}",
        "OUT_A": out_a, "OUT_B": out_b,
        "VS1_A": f"{vs1a:.6g}", "VS2_A": f"{vs2a:.6g}",
        "VS1_B": f"{vs1b:.6g}", "VS2_B": f"{vs2b:.6g}",
    }
    return Entry(key, values, list(MEASURES), "tran", tstop)


def _figures(ctx: Context, m: dict[str, float], sense: str) -> dict[str, float]:
    """Measures of one entry -> the four NLDM figures in library time units, after checking that
    the output sat on the expected rails before, between and after the edges."""
    vdd = ctx.vdd
    hi_first = sense == "negative_unate"
    expect = (vdd, 0.0, vdd) if hi_first else (0.0, vdd, 0.0)
    for name, want in zip(("v_start", "v_mid", "v_end"), expect):
        if abs(m[name] - want) > SETTLE_TOL * vdd:
            raise NotSettled(f"output {name} = {m[name]:.4g} V, expected {want:g} V "
                             f"(not settled, or the sense differs from {sense})")
    d = ctx.header.slew_derate
    if hi_first:
        f = {"cell_fall": m["d_a"], "fall_transition": m["s_a"] * d,
             "cell_rise": m["d_b"], "rise_transition": m["s_b"] * d}
    else:
        f = {"cell_rise": m["d_a"], "rise_transition": m["s_a"] * d,
             "cell_fall": m["d_b"], "fall_transition": m["s_b"] * d}
    for k in ("rise_transition", "fall_transition"):
        if f[k] <= 0:
            raise NotSettled(f"{k} = {f[k]} s is not positive")
    return {k: ctx.t_lib(v) for k, v in f.items()}


class NotSettled(ValueError):
    pass


def output_edge(ctx: Context, fig: dict[str, dict[str, float]]) -> float:
    """The fastest full-swing output edge (seconds) over a point's states, from its measured
    transitions: slew / derate / (share of the swing between the slew thresholds)."""
    h = ctx.header
    return min(ctx.t_si(f[f"{e}_transition"]) / h.slew_derate / h.ramp_factor(e)
               for f in fig.values() for e in ("rise", "fall"))


def run_points(ctx: Context, cell: CellInfo, pin: str, out: str, states: list[dict[str, int]],
               senses: dict[str, str], points: list[tuple[float, float]], load_last: float,
               label: str, out_edges: dict | None = None, states_for: dict | None = None):
    """Runs every (slew, load) point at every state (or at the states `states_for` names for
    it) in one deck; returns figures by point and state name. `out_edges` gives each point's
    expected output edge for tmax; without it the deck is a pilot whose tmax follows the input
    ramps only. A failed entry (after its retries) raises EntryFailed naming all failures."""
    entries, index = [], {}
    for p, (s, l) in enumerate(points):
        for k, st in enumerate(states):
            if states_for is not None and state_name(st) not in states_for[(s, l)]:
                continue
            key = f"p{p}s{k}"
            index[key] = ((s, l), st)
            oe = out_edges.get((s, l)) if out_edges else None
            entries.append(_entry(ctx, cell, pin, out, st, senses[state_name(st)], s, l,
                                  load_last, key, out_edge=oe))

    def longer(e: Entry) -> Entry:
        (s, l), st = index[e.key]
        oe = out_edges.get((s, l)) if out_edges else None
        return _entry(ctx, cell, pin, out, st, senses[state_name(st)], s, l, load_last, e.key,
                      settle_mult=4.0, out_edge=oe)

    def check(e: Entry, m: dict[str, float]) -> str | None:
        try:
            _figures(ctx, m, senses[state_name(index[e.key][1])])
        except NotSettled as exc:
            return str(exc)
        return None

    spec = DeckSpec(
        name=f"{ctx.corner.name}/{cell.short}/{pin}/{label}", template="tran_arc.sp",
        globals=ctx.globals(cell, f"{cell.name} {pin}->{out} {label} at {ctx.corner.name}", out),
        entries=entries, include_files=ctx.includes(cell),
        retries=[Retry("settling windows four times as long", entry_update=longer),
                 Retry("integration method gear", {"OPTIONS": bench.OPTIONS + " method=gear"})],
        check=check)
    res = ctx.runner.run(spec)
    out_fig: dict = {}
    failures = []
    for key, r in res.items():
        (pt, st) = index[key]
        if not r.ok:
            failures.append(f"{pin} {state_name(st) or '-'} slew={pt[0]:g} load={pt[1]:g}: {r.reason}")
            continue
        out_fig.setdefault(pt, {})[state_name(st)] = _figures(ctx, r.measures, senses[state_name(st)])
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
    """All timing groups of one related pin: its states, grouped by measured sense."""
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
        """Runs what is not known yet. Grid points need every state; a centre or probe (given
        `which`, the slowest states of the grid) needs only the states that set some table at
        the grid points around it, since the slowest state there is one of them."""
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
                # A pilot with tmax from the input ramps alone gives each point's output edge;
                # the measured run then ties tmax to the fastest edge (F12). Pilot values are
                # never written.
                pil = run_points(ctx, cell, pin, out, states, senses, new, load_last,
                                 label + "-pilot", states_for=need)
                oe = {p: output_edge(ctx, pil[p]) for p in new}
            else:
                # Expected output edge of a new point: the fastest of the already-run grid
                # points around it.
                g1, g2 = grid or (ax1, ax2)
                oe = {p: min(edges[(a, b)] for a in _bracket(g1, p[0]) for b in _bracket(g2, p[1]))
                      for p in new}
            got = run_points(ctx, cell, pin, out, states, senses, new, load_last, label, oe,
                             states_for=need)
            for p in new:
                known.setdefault(p, {}).update(got[p])
                edges[p] = output_edge(ctx, known[p])
        return {p: known[p] for p in points}

    data = run([(s, l) for s in ax1 for l in ax2], "grid", pilot=True)
    passes, checks = 0, []

    def err_at(tables, per, s, l, t, pct, abs_s):
        delay = DELAY_OF.get(t, t)
        direct = per[slowest_state(per, delay)][t]
        return abs(tables[t](s, l) - direct), direct, _bound(direct, ctx, pct, abs_s)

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
        # Which axis to split: run the midpoints of the interval's edges, one along each axis,
        # and split the axis whose one-dimensional interpolation misses; both where both miss
        # or where neither does (the miss is in the cross term).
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
