"""immunity.py against ngspice: the width axis end against the .dc limit (F10), and one height
against a second simulation with a fixed 1 ps step, with the VH height beside it so that a
swapped high/low or a height off by a factor of 2 fails. inv_8 at ss_125C_1v60."""
import pytest

from stray_pulse import bench, immunity, margins
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit

CELL = "sky130_fd_sc_hd__inv_8"


@pytest.fixture(scope="module")
def inv8(tmp_path_factory):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    runner = Runner(tmp_path_factory.mktemp("imm") / "build", kit.model_hash())
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    cell = kit.cell(shipped, CELL)
    vl, vh = immunity.cases(cell, "A", corner.vdd)
    return ctx, cell, vl, vh


def test_f10_width_axis_ends_on_the_dc_limit(inv8):
    """F10: on the lightest load the failing height settles (two successive doublings equal on
    the vdd/1024 grid) within the count, and the settled bracket lies within one resolution step
    of the input level at which the .dc curve puts the output on the same 50% threshold."""
    ctx, cell, vl, _ = inv8
    widths = [0.01 * 2 ** i for i in range(16)]
    loads = [0.0005]
    counter = immunity._Counter()
    base = immunity.run_base(ctx, cell, vl, widths, loads, counter)
    # the runner counts a search's transients from its ROW records, h = 0 runs included
    assert ctx.runner.counts.transients == counter.runs > len(widths)
    col = [base[(0, i)] for i in range(len(widths))]
    end = immunity.settle_index(col)
    assert end is not None and 4 <= end < len(widths) - 1
    assert all(col[i].k_hi >= col[i + 1].k_hi for i in range(len(col) - 1))   # falls with width
    curves = margins.measure(ctx, cell)
    it = immunity.ImmunityTable(vl, immunity._table(ctx, {(w, loads[0]): col[i]
                                for i, w in enumerate(widths[:end + 1])} | {
                                (w, 2 * loads[0]): col[i] for i, w in enumerate(widths[:end + 1])},
                                widths[:end + 1], [loads[0], 2 * loads[0]]), [], {})
    tail = immunity.tail_against_dc(ctx, it, curves)
    res = ctx.vdd / immunity.STEPS
    assert tail["ok"], tail["line"]
    assert tail["worst_distance_v"] <= res
    assert 0.6 < tail["dc_limit_v"] < 0.9     # inv_8 switches near the middle of 1.6 V


def test_height_against_a_1ps_run_and_the_other_noise_type(inv8, monkeypatch):
    """At width 0.16 ns, 33.4 fF: the tool's failing height (tmax from the pulse edge) against
    the same search with tmax fixed at 1 ps agrees within 2 steps of vdd/1024; the VH height at the
    same point differs from the VL height by more than 20 steps (the DC limits are 0.74 V and
    0.86 V), so a swap of the two tables would not pass."""
    ctx, cell, vl, vh = inv8
    p = (0.16, 0.0333865)
    counter = immunity._Counter()
    tool = immunity.run_points(ctx, cell, vl, [p], 2.22932, {}, counter, "tool")[p]
    other = immunity.run_points(ctx, cell, vh, [p], 2.22932, {}, counter, "other type")[p]
    monkeypatch.setattr(bench, "tmax_for", lambda *edges: 1e-12)
    fixed = immunity.run_points(ctx, cell, vl, [p], 2.22932, {}, counter, "fixed 1 ps")[p]
    assert not tool.clipped and not fixed.clipped
    assert abs(tool.k_hi - fixed.k_hi) <= 2
    assert abs(tool.k_hi - other.k_hi) > 20
    assert 0.6 < immunity.height(ctx, tool) < 1.6
