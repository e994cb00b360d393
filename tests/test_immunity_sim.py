# ------------------------------------------------------------------------------------------
# test_immunity_sim.py  Noise-immunity tables of inv_8 against ngspice
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from stray_pulse import immunity, margins
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.immunity import STEPS
from stray_pulse.kit import Kit
from stray_pulse.pipe import Session
from stray_pulse.table import Table

from own_vl_deck import vl_waveforms

CELL = "sky130_fd_sc_hd__inv_8"
W, LOAD = 0.2, 0.05                   # ns, pF: the header's units at this corner
OWN_HALF = 0.003                      # the test's own runs at h -/+ 3 mV
TOL = 0.05                            # the own slope at the failing height: 1 -/+ 0.05


@pytest.fixture(scope="module")
def inv8(tmp_path_factory):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    runner = Runner(tmp_path_factory.mktemp("imm") / "build", kit.model_hash(), workers=1)
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    assert ctx.header.time_scale == 1e-9 and ctx.header.cap_scale == 1e-12
    cell = kit.cell(shipped, CELL)
    vl, vh = immunity.cases(cell, "A", corner.vdd)
    return ctx, cell, vl, vh


def session(ctx, cell, case):
    """The table's one ngspice session (its models loaded once), as build_table opens it."""
    g, inc = immunity.circuit(ctx, cell, case)
    return Session(ctx.runner, f"test {case.pin} {case.group}", "glitch_circuit.sp", g, inc)


def tool_search(ctx, s, case, w, load, load_last, known=None):
    """One entry as the build runs it, h = 0 first; returns the search and its transients."""
    p0 = immunity.quiet_check(ctx, s, case, w, load, load_last)
    curve = immunity.Curve(lambda h: immunity.measure_peak(ctx, s, case, h, w, load, load_last),
                           ctx.vdd)
    curve.memo[0.0] = p0
    lo, hi = immunity.bracket(known or {}, w, load)
    return immunity.find(curve, lo, hi), curve.runs + 1


def own_peaks(ctx, cell, folder, heights):
    """P(h) of the VL case at W and LOAD from the test's own deck (0.5 ps steps to 3 ns, reltol
    1e-5, each run back within 1% of vdd by its end), read at the written waveform's minimum."""
    runs = vl_waveforms(ctx, cell, folder, heights, W, LOAD, 3e-9,
                        "triangle heights for a second simulation of the failing height")
    return {h: ctx.vdd - y.min() for h, (t, y) in runs.items()}


def test_failing_height_against_own_deck_and_the_other_noise_type(inv8, tmp_path):
    """VL at 0.2 ns, 0.05 pF: the own slope (P(h_f + 3 mV) - P(h_f - 3 mV)) / 6 mV is within
    1 -/+ 0.05 at the tool's h_f and below 1 a grid step lower (a slope off by a factor 2 would
    put h_f at 0.5 or 2); at the VH height it lies outside, so high and low exchanged fail.
    Cost: 46 tool transients (two model loads) and 6 of the test's own."""
    ctx, cell, vl, vh = inv8
    before = ctx.runner.counts.transients
    with session(ctx, cell, vl) as s:
        res_l, runs_l = tool_search(ctx, s, vl, W, LOAD, LOAD)
    with session(ctx, cell, vh) as s:
        res_h, runs_h = tool_search(ctx, s, vh, W, LOAD, LOAD)
    assert ctx.runner.counts.transients - before == runs_l + runs_h
    assert not res_l.clipped and not res_h.clipped
    step = ctx.vdd / STEPS
    h_f, h_vh = immunity.height(ctx, res_l), immunity.height(ctx, res_h)
    assert 0.1 * ctx.vdd < h_f < ctx.vdd

    hs = [h_f - OWN_HALF, h_f + OWN_HALF, h_f - step - OWN_HALF, h_f - step + OWN_HALF,
          h_vh - OWN_HALF, h_vh + OWN_HALF]
    p = own_peaks(ctx, cell, tmp_path, hs)

    def own_slope(h):
        return (p[h + OWN_HALF] - p[h - OWN_HALF]) / (2 * OWN_HALF)
    s_f, s_below, s_vh = own_slope(h_f), own_slope(h_f - step), own_slope(h_vh)
    assert abs(s_f - 1.0) <= TOL, (h_f, s_f)
    assert s_below < 1.0, (h_f - step, s_below)
    assert abs(s_vh - 1.0) > TOL, (h_vh, s_vh)


def test_f10_width_axis_ends_on_the_dc_limit(inv8):
    """At load 0.5 fF the written heights at two successive wide widths (VL 20.48 and
    40.96 ns, VH 10.24 and 20.48 ns) are equal on the vdd/1024 grid (the width axis ends there),
    and the last width's heights at 0.5 fF and 5 fF lie within tail_tolerance (two grid steps and
    the .dc step, 4.125 mV) of the unity-gain input at the slope's delta: VIL of the rising .dc
    curve for VL, vdd - VIH of the falling one for VH. The VL table compared as a VH table (VIL
    and VIH exchanged) fails. Cost: 116 transients (two model loads) and two .dc sweeps."""
    ctx, cell, vl, vh = inv8
    curves = margins.measure(ctx, cell)
    loads = [0.0005, 0.005]
    tails = {}
    for case, (w1, w2) in ((vl, (20.48, 40.96)), (vh, (10.24, 20.48))):
        before = ctx.runner.counts.transients
        known, runs = {}, 0
        with session(ctx, cell, case) as s:
            for w, load in ((w1, loads[0]), (w2, loads[0]), (w2, loads[1])):
                known[(w, load)], n = tool_search(ctx, s, case, w, load, loads[-1], known)
                runs += n
        assert ctx.runner.counts.transients - before == runs
        assert immunity.settle_index([known[(w1, loads[0])], known[(w2, loads[0])]]) == 1
        vals = np.array([[immunity.height(ctx, known[(w1, loads[0])])] * 2,
                         [immunity.height(ctx, known[(w2, l)]) for l in loads]])
        it = immunity.ImmunityTable(case, Table([[w1, w2], loads], vals), [], {})
        t = immunity.tail_against_dc(ctx, it, curves)
        assert t["ok"], t["line"]
        assert abs(t["worst_diff_v"]) <= immunity.tail_tolerance(ctx.vdd)
        tails[case.noise] = (t, it)
    assert tails["VL"][0]["dc_limit"] == "VIL" and tails["VH"][0]["dc_limit"] == "vdd - VIH"
    assert abs(tails["VL"][0]["dc_limit_v"] - tails["VH"][0]["dc_limit_v"]) > 0.05
    swapped = immunity.ImmunityTable(vh, tails["VL"][1].table, [], {})
    assert not immunity.tail_against_dc(ctx, swapped, curves)["ok"]
