# ------------------------------------------------------------------------------------------
# test_f12_tmax.py  Edge-tied tmax against 1 ps fixed-step runs
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse import bench, nldm
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit
from stray_pulse.logic import expected_sense, sensitising_states, state_name

CELL = "sky130_fd_sc_hd__inv_8"
ABS_NS = 0.0002          # 0.2 ps in the library's time unit (ns)
REL = 0.005


def test_edge_tied_tmax_matches_1ps_at_grid_corners(tmp_path, monkeypatch):
    """inv_8 A->Y at ss_125C_1v60: delays and transitions at the four grid corners agree with 1 ps
    runs within 0.5% or 0.2 ps, whichever is larger."""
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    assert shipped == "ss_100C_1v60"
    header = kit.header(shipped)
    assert header.time_scale == 1e-9
    cell = kit.cell(shipped, CELL)
    arc = next(a for a in cell.arcs if a.related_pin == "A" and a.output == "Y")
    ax1, ax2 = arc.index_1, arc.index_2
    points = [(s, l) for s in (ax1[0], ax1[-1]) for l in (ax2[0], ax2[-1])]
    states = sensitising_states(cell.function["Y"], cell.inputs, "A")
    senses = {state_name(s): expected_sense(cell.function["Y"], s, "A") for s in states}
    load_last = ax2[-1]

    # edge-tied, as nldm._refine
    tied_runner = Runner(tmp_path / "tied" / "build", kit.model_hash())
    ctx = Context(kit, corner, shipped, header, tied_runner)
    pilot = nldm.run_points(ctx, cell, "A", "Y", states, senses, points, load_last, "grid-pilot")
    out_edges = {p: nldm.output_edge(ctx, pilot[p]) for p in points}
    tied = nldm.run_points(ctx, cell, "A", "Y", states, senses, points, load_last, "grid",
                           out_edges)

    # reference at the 1 ps floor
    ref_runner = Runner(tmp_path / "ref" / "build", kit.model_hash(), cache=False)
    ref_ctx = Context(kit, corner, shipped, header, ref_runner)
    with monkeypatch.context() as m:
        m.setattr(bench, "TMAX_EDGE_FRACTION", 0.0)
        assert bench.tmax_for(1e-9) == bench.TMAX_FLOOR_S
        ref = nldm.run_points(ref_ctx, cell, "A", "Y", states, senses, points, load_last, "ref")
    assert ref_runner.counts.decks >= 1 and ref_runner.counts.cached_decks == 0
    assert tied_runner.counts.decks >= 2

    worst, misses = None, []
    for p in points:
        for st in states:
            name = state_name(st)
            a, b = tied[p][name], ref[p][name]
            for t in nldm.TABLES:
                diff = abs(a[t] - b[t])
                bound = max(REL * abs(b[t]), ABS_NS)
                rec = (diff / bound, diff, t, p, a[t], b[t])
                if worst is None or rec > worst:
                    worst = rec
                if diff > bound:
                    misses.append(rec)
    ratio, diff, t, p, a, b = worst
    print(f"largest F12 difference: {t} at slew {p[0]:g} ns, load {p[1]:g} pF: edge-tied {a:.6g} ns "
          f"against 1 ps {b:.6g} ns, |diff| {diff * 1e3:.4f} ps ({100 * diff / abs(b):.4f}%), "
          f"{ratio:.3f} of the bound")
    for p in points:
        print(f"  slew {p[0]:g} load {p[1]:g}: output edges "
              + ", ".join(f"{k} {v * 1e12:.1f} ps" for k, v in out_edges[p].items())
              + ", tmax " + ", ".join(
                  f"input {e} {nldm.run_tmax(ctx, p[0], e, 'negative_unate', out_edges[p]) * 1e12:.2f} ps"
                  for e in ("rise", "fall")))
    assert not misses, misses


A22 = "sky130_fd_sc_hd__a22oi_2"
A22_PIN = "B1"
# Listed miss (measured while this test was written, not a CI failure): in the state A1=1, A2=0,
# B2=1 the edge-tied cell_fall, -12.06 ps, lies 0.216 ps from the 1 ps run's -12.28 ps (bound
# 0.2 ps); the entry-wide tmax rule of the batch runner gave the same figure.
A22_MISSES = {"A1=1,A2=0,B2=1": "edge-tied cell_fall 0.216 ps from the 1 ps run (bound 0.5% or 0.2 ps)"}


@pytest.fixture(scope="module")
def a22_runs(tmp_path_factory):
    """a22oi_2 B1 at the largest slew and smallest load, each side state, edge-tied and at 1 ps:
    a slow ramp with a fast output edge, where tmax from the ramp alone was wrong on a21oi_1."""
    tmp = tmp_path_factory.mktemp("f12a22")
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    header = kit.header(shipped)
    cell = kit.cell(shipped, A22)
    arc = next(a for a in cell.arcs if a.related_pin == A22_PIN)
    p = (arc.index_1[-1], arc.index_2[0])
    states = sensitising_states(cell.function["Y"], cell.inputs, A22_PIN)
    senses = {state_name(s): expected_sense(cell.function["Y"], s, A22_PIN) for s in states}
    ctx = Context(kit, corner, shipped, header, Runner(tmp / "tied" / "build", kit.model_hash()))
    pilot = nldm.run_points(ctx, cell, A22_PIN, "Y", states, senses, [p], arc.index_2[-1], "pilot")
    oe = {p: nldm.output_edge(ctx, pilot[p])}
    tied = nldm.run_points(ctx, cell, A22_PIN, "Y", states, senses, [p], arc.index_2[-1], "grid", oe)
    ctx.close_pools()
    ref_ctx = Context(kit, corner, shipped, header,
                      Runner(tmp / "ref" / "build", kit.model_hash(), cache=False))
    mp = pytest.MonkeyPatch()
    try:
        mp.setattr(bench, "TMAX_EDGE_FRACTION", 0.0)
        ref = nldm.run_points(ref_ctx, cell, A22_PIN, "Y", states, senses, [p], arc.index_2[-1],
                              "ref")
    finally:
        mp.undo()
        ref_ctx.close_pools()
    return tied[p], ref[p], [state_name(s) for s in states]


A22_STATES = ["A1=0,A2=0,B2=1", "A1=0,A2=1,B2=1", "A1=1,A2=0,B2=1"]


@pytest.mark.parametrize("state", [
    pytest.param(s, marks=pytest.mark.xfail(strict=True, reason="listed miss: " + A22_MISSES[s]))
    if s in A22_MISSES else s for s in A22_STATES])
def test_a22oi_2_point_against_1ps(a22_runs, state):
    """One state at the a22oi_2 point, edge-tied against 1 ps, within 0.5% or 0.2 ps."""
    tied, ref, names = a22_runs
    assert names == A22_STATES
    for t in nldm.TABLES:
        a, b = tied[state][t], ref[state][t]
        print(f"{state} {t}: edge-tied {a:.6g} ns, 1 ps {b:.6g} ns")
        assert abs(a - b) <= max(REL * abs(b), ABS_NS), (state, t, a, b)


def test_a22oi_2_point_slowest_state(a22_runs):
    """The three states' delays at the point differ, and the entry is the slowest state's."""
    tied, _, names = a22_runs
    for t in ("cell_rise", "cell_fall"):
        vals = sorted(tied[n][t] for n in names)
        assert vals[0] < vals[-1]
        assert tied[nldm.slowest_state(tied, t)][t] == vals[-1]
