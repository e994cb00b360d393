# ------------------------------------------------------------------------------------------
# test_propagation_sim.py  Propagated-noise column of inv_8 A against ngspice
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from stray_pulse import immunity, propagation
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit
from stray_pulse.pipe import Session
from stray_pulse.propagation import LoadRuns, hkey

from own_vl_deck import vl_waveforms

CELL = "sky130_fd_sc_hd__inv_8"
W, LOAD = 0.32, 0.05                  # ns, pF: the header's units at this corner
ABOVE, BELOW = 0.2, 0.1               # V from the anchor
TOL_P = 0.002                         # V
TOL_W = 0.02                          # of the own width
T_END = 4e-9


@pytest.fixture(scope="module")
def columns(tmp_path_factory):
    """The VL and VH columns at (W, LOAD), each from its own session: LoadRuns.column (the
    h = 0 run, the sweep every vdd/32, the search, the anchor, its fit heights and the second
    anchor), then LoadRuns.fill at one height, as the build runs an axis height. With the tool's
    count of transients and the runner's: 43 for VL and 42 for VH when written, one model load
    each."""
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    runner = Runner(tmp_path_factory.mktemp("prop") / "build", kit.model_hash(), workers=1)
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    assert ctx.header.time_scale == 1e-9 and ctx.header.cap_scale == 1e-12
    cell = kit.cell(shipped, CELL)
    vl, vh = immunity.cases(cell, "A", corner.vdd)
    cols = {}
    for case in (vl, vh):
        g, inc = immunity.circuit(ctx, cell, case)
        before = runner.counts.transients
        with Session(runner, f"test {case.pin} {case.noise}", "glitch_circuit.sp", g,
                     inc) as s:
            lr = LoadRuns(ctx, cell, case, LOAD, LOAD, s)
            col = lr.column(W)
            # the heights the test reads: 0.1 V below VL's anchor, and VL's h_a + 0.2 V in the
            # VH column (run where it lies at or below VH's own anchor)
            h_a = cols["VL"][0].anchor.h if cols else col.anchor.h
            lr.fill(col, [hkey(h_a - BELOW)] if case.noise == "VL" else [hkey(h_a + ABOVE)])
            cols[case.noise] = (col, lr.transients, runner.counts.transients - before)
    return ctx, cell, cols


def own_runs(ctx, cell, folder, heights):
    """The VL case (input quiet at 0, output quiet at vdd) at W and LOAD from the test's own
    batch deck (own_vl_deck: one transient per height, 0.5 ps steps to 4 ns, the output written
    out, each run back within 1% of vdd of its rail by its end). Returns h -> (P, W): P = vdd -
    min v(y); W from the first crossing of vdd - P/2 downwards to the last one back, each
    linearly interpolated here."""
    vdd = ctx.vdd
    got = {}
    runs = vl_waveforms(ctx, cell, folder, heights, W, LOAD, T_END,
                        "triangles for a second simulation of the propagated peak and width")
    for h, (t, y) in runs.items():
        p = vdd - y.min()
        half = vdd - p / 2
        inside = np.nonzero(y < half)[0]
        a, b = inside[0], inside[-1]
        assert 0 < a and b < len(y) - 1
        ta = t[a - 1] + (y[a - 1] - half) / (y[a - 1] - y[a]) * (t[a] - t[a - 1])
        tb = t[b] + (y[b] - half) / (y[b] - y[b + 1]) * (t[b + 1] - t[b])
        got[h] = (p, tb - ta)
    return got


def test_column_against_a_second_simulation_and_the_other_noise_type(columns, tmp_path):
    """inv_8 A at ss_125C_1v60, 0.32 ns, 0.05 pF, against three runs of the test's own deck
    (0.5 ps steps, reltol 1e-5, 4 ns). VL has a unity-gain point here. Above it, the table's entry
    at h_a + 0.2 V is the test's own P(h_a) + 0.2 V within 2 mV (a continuation slope of 2 would
    be 0.2 V off, the switched output's own peak there is not it); below it, the entry at
    h_a - 0.1 V is the test's own run there within 2 mV and its width within 2%. The VH column
    of the same pin has its anchor elsewhere and its entry at h_a + 0.2 V is more than 4 mV from
    VL's, so VL and VH exchanged fail. Each column's transients equal the runner's count."""
    ctx, cell, cols = columns
    col, n_tool, n_runner = cols["VL"]
    vh_col, n_vh, n_vh_runner = cols["VH"]
    assert n_tool == n_runner and n_vh == n_vh_runner
    assert n_tool + n_vh <= 120, (n_tool, n_vh)
    a = col.anchor
    assert a is not None and a.crossing and a.s == 1.0 and col.failure is None
    assert 0.1 * ctx.vdd < a.h < ctx.vdd - ABOVE
    h_up, h_dn = hkey(a.h + ABOVE), hkey(a.h - BELOW)

    own = own_runs(ctx, cell, tmp_path, [a.h, h_dn, h_up])
    p_up, _ = col.value(h_up)
    assert abs(p_up - (own[a.h][0] + ABOVE)) <= TOL_P, (p_up, own[a.h][0])
    assert abs(own[h_up][0] - p_up) > 10 * TOL_P, (own[h_up][0], p_up)
    p_dn, w_dn = col.value(h_dn)
    assert abs(p_dn - own[h_dn][0]) <= TOL_P, (p_dn, own[h_dn][0])
    assert abs(w_dn - own[h_dn][1]) <= TOL_W * own[h_dn][1], (w_dn, own[h_dn][1])
    assert own[h_dn][0] >= propagation.JUDGE_WIDTH_V

    assert vh_col.anchor is not None
    assert abs(vh_col.anchor.h - a.h) > 2 * ctx.vdd / propagation.ANCHOR_GRID
    p_vh = vh_col.value(h_up)[0]
    assert abs(p_vh - p_up) > 2 * TOL_P, (p_vh, p_up)
