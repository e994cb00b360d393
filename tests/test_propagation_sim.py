"""propagation.py against ngspice: one column of inv_8 at ss_125C_1v60 (the sweep's deck, its
replay and the clipped quantity) against a second simulation of the same point with a finer
time step and a window four times as long, and beside the other noise type, so that a peak off
by a factor of 2 or a swapped high/low fails; and a height above the failure front written as
the threshold's departure (design review S1)."""
import pytest

from stray_pulse import bench, immunity, propagation
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit

CELL = "sky130_fd_sc_hd__inv_8"
W, LOAD = 0.1, 0.005                 # ns, pF
HEIGHTS = [0.0, 0.9, 1.2]            # V; at 0.1 ns and 5 fF the VL front lies between 0.9 and 1.2


@pytest.fixture(scope="module")
def inv8(tmp_path_factory):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    runner = Runner(tmp_path_factory.mktemp("prop") / "build", kit.model_hash(), workers=2)
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    cell = kit.cell(shipped, CELL)
    vl, vh = immunity.cases(cell, "A", corner.vdd)
    return ctx, cell, vl, vh


def column(ctx, cell, case, label):
    counter = propagation._Counter()
    got = propagation.run_columns(ctx, cell, case, [(W, LOAD, HEIGHTS, 0)], 2.22932, counter,
                                  label)
    return got[(W, LOAD)]


def test_peak_and_width_against_a_second_simulation_and_the_other_type(inv8, monkeypatch):
    """At h = 0.9 V (below the front): the tool's peak and width against the same run with tmax
    a quarter as long and a window four times as long agree within 1%; the VH peak at the same
    point differs from the VL peak by more than 20%, so a swap or a factor of 2 fails."""
    ctx, cell, vl, vh = inv8
    tool = column(ctx, cell, vl, "tool")
    other = column(ctx, cell, vh, "other type")
    monkeypatch.setattr(bench, "tmax_for", lambda *edges: max(0.25e-12, min(edges) / 200))
    monkeypatch.setattr(propagation, "SETTLE_BASE_S", 4 * propagation.SETTLE_BASE_S)
    monkeypatch.setattr(propagation, "SETTLE_SPAN_S", 4 * propagation.SETTLE_SPAN_S)
    fine = column(ctx, cell, vl, "second simulation")
    t, f, o = (c.runs[propagation.hkey(0.9)] for c in (tool, fine, other))
    assert 0.05 < t.clipped < t.dep + 1e-12 and t.dep < propagation.threshold_departure(ctx, vl)
    assert t.clipped == pytest.approx(f.clipped, rel=0.01)
    assert t.width == pytest.approx(f.width, rel=0.01) and t.width > 0
    assert abs(o.clipped - t.clipped) > 0.2 * t.clipped


def test_above_the_front_the_entry_is_the_threshold(inv8):
    """S1: at h = 1.2 V the output switches (its departure passes the threshold's) and the entry
    is the threshold's departure, 0.8 V at 50% of 1.6 V; the front bracket lies between the
    two heights; the h = 0 entry is 0 and 0."""
    ctx, cell, vl, _ = inv8
    c = column(ctx, cell, vl, "tool")
    r = c.runs[propagation.hkey(1.2)]
    vthdep = propagation.threshold_departure(ctx, vl)
    assert vthdep == pytest.approx(0.8, abs=1e-6)
    assert r.dep > vthdep and r.clipped == vthdep
    assert c.front == (0.9, 1.2)
    z = c.runs[propagation.hkey(0.0)]
    assert z.clipped < 0.016 and z.width == 0.0
