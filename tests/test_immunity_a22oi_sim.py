# ------------------------------------------------------------------------------------------
# test_immunity_a22oi_sim.py  a22oi_2 noise entry against a direct ngspice sweep
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse import immunity
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.immunity import STEPS
from stray_pulse.kit import Kit

from own_vl_deck import rising_triangles
from test_immunity_sim import session, tool_search

CELL = "sky130_fd_sc_hd__a22oi_2"
W, LOAD = 1.0, 0.02                     # ns, pF
OWN_HALF = 0.003
TOL = 0.05
T_END = 6e-9


@pytest.fixture(scope="module")
def a22(tmp_path_factory):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    runner = Runner(tmp_path_factory.mktemp("a22") / "build", kit.model_hash(), workers=1)
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    cell = kit.cell(shipped, CELL)
    vl, vh = immunity.cases(cell, "A2", corner.vdd)
    assert vl.state == {"A1": 1, "B1": 0, "B2": 1} and vl.quiet_out == corner.vdd
    return ctx, cell, vl, vh


def own_peaks(ctx, cell, folder, heights):
    """P(h) of A2's VL case from the test's own batch deck (own_vl_deck.rising_triangles):
    h -> vdd - min v(y)."""
    vdd = ctx.vdd
    assert cell.ports == ["A1", "A2", "B1", "B2", "VGND", "VNB", "VPB", "VPWR", "Y"]
    (folder / "a22oi_2.spice").write_text(cell.netlist)
    head = ["* a22oi_2 A2 rising from 0, A1 = 1, B1 = 0, B2 = 1: a direct sweep",
            f'.lib "{ctx.kit.models}" {ctx.corner.process}', f".temp {ctx.corner.temp:g}",
            ".option reltol=1e-5", '.include "a22oi_2.spice"', f"vpwr vpwr 0 {vdd:g}",
            "vgnd vgnd 0 0", f"va1 a1 0 {vdd:g}", "vb1 b1 0 0", f"vb2 b2 0 {vdd:g}",
            "va2 a2 0 pwl(0 0 1 0)",
            f"xdut a1 a2 b1 b2 vgnd vgnd vpwr vpwr y {CELL}", f"cy y 0 {LOAD * 1e-12:g}"]
    runs = rising_triangles(folder, head, "va2", heights, W, T_END, vdd)
    return {h: vdd - y.min() for h, (t, y) in runs.items()}


def test_written_entry_against_a_direct_sweep_from_zero(a22, tmp_path):
    """A2 noise_immunity_low (A1 = 1, B1 = 0, B2 = 1, Y quiet at vdd), 1 ns, 0.02 pF: the tool's
    entry has an own slope (runs 6 mV apart, the tool's 4 mV; 0.5 ps steps, reltol 1e-5) within
    1 -/+ 0.05, below 1 a grid step lower, and none of 1 or more at the vdd/16 sweep heights
    below it; half the entry lies in the swept region (a factor of 2 fails there), and the VH
    entry taken as a VL height has no own slope of 1 (high and low exchanged fail). Cost: 50 tool
    transients (24 VL, 26 VH; two model loads) and 22 of the test's own (one deck)."""
    ctx, cell, vl, vh = a22
    with session(ctx, cell, vl) as s:
        res_l, runs_l = tool_search(ctx, s, vl, W, LOAD, LOAD)
    with session(ctx, cell, vh) as s:
        res_h, runs_h = tool_search(ctx, s, vh, W, LOAD, LOAD)
    assert ctx.runner.counts.transients >= runs_l + runs_h
    assert not res_l.clipped and not res_h.clipped
    step = ctx.vdd / STEPS
    h_f, h_vh = immunity.height(ctx, res_l), immunity.height(ctx, res_h)
    sweep = [j * ctx.vdd / 16 for j in range(1, 16) if j * ctx.vdd / 16 < h_f - step]
    centres = sweep + [h_f, h_f - step, h_vh]
    hs = sorted({round(c + d, 9) for c in centres for d in (-OWN_HALF, OWN_HALF)})
    p = own_peaks(ctx, cell, tmp_path, hs)

    def own_slope(h):
        return (p[round(h + OWN_HALF, 9)] - p[round(h - OWN_HALF, 9)]) / (2 * OWN_HALF)
    assert abs(own_slope(h_f) - 1.0) <= TOL, (h_f, own_slope(h_f))
    assert own_slope(h_f - step) < 1.0
    below = {h: own_slope(h) for h in sweep}
    assert below and max(below.values()) < 1.0, below
    assert any(h <= h_f / 2 for h in sweep)           # half the entry lies in the swept region
    assert abs(own_slope(h_vh) - 1.0) > TOL, (h_vh, own_slope(h_vh))
