# ------------------------------------------------------------------------------------------
# test_verify_prop.py  Own check of the propagated-noise tables
# ------------------------------------------------------------------------------------------
import json
import math
import re
from contextlib import contextmanager
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import check_immunity as ci, check_propagated as cp, checkrun, verify
from stray_pulse.bench import level_alters, node, sources
from stray_pulse.check_immunity import Unity
from stray_pulse.check_propagated import Anchor, PropRef, PropRun, PropTable
from stray_pulse.checkrun import NOT_CHECKABLE, TWO_SIDED, CheckError, LibUnits, NoiseArc
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Entry, Runner
from stray_pulse.kit import Kit
from stray_pulse.pipe import Session
from stray_pulse.table import Table

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"   # the committed side-input levels
PROP_LIB = CASES / "prop_inv_8_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "ss_125C_1v60"
VDD = 1.6
UNITS = LibUnits(1e-9, 1e-12, 1.0, VDD, 50.0, 50.0)


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """The kit, the corner and one runner (two workers, its own cache) for the ngspice tests."""
    kit = Kit()
    runner = Runner(tmp_path_factory.mktemp("build"), kit.model_hash(), workers=2)
    return SimpleNamespace(kit=kit, corner=Corner.parse(CORNER), runner=runner)


def arc(noise="VL"):
    """inv_8 A->Y: VL (A quiet low) has Y quiet high, VH has Y quiet low."""
    return NoiseArc(CELL, "A", "Y", noise, {}, ["A"], 1 if noise == "VL" else 0)


def const_table(peak, width, noise="VL"):
    """A 2x2x2 pair holding one peak (V) and one width (ns) everywhere: its interpolant is that
    value at every point, so a finding's table side is known exactly."""
    axes = [[0.01, 1.0], [0.0, 1.6], [0.0005, 0.05]]
    return PropTable(arc(noise), Table(axes, np.full((2, 2, 2), peak)),
                     Table(axes, np.full((2, 2, 2), width)), UNITS)


def findings(pt, peak_v, width_s, how="direct run"):
    return cp.prop_findings(pt, 0.5, 0.8, 0.01, "test point", PropRef(peak_v, width_s, how))


# the unseen-point walk and its columns
@pytest.mark.parametrize("shape", [(10, 40, 3), (3, 4, 2), (2, 2, 2), (12, 7, 5), (40, 10, 3)])
def test_unseen_walk(shape):
    """Every point at 1/3 or 2/3 of its interval on all three axes (never a centre), every
    interval of each axis visited, the last interval of all three axes at all 8 fraction triples,
    no point twice. A 10x40x3 table: the walk of 39 points, none in the last cell, plus 8."""
    n1, n2, n3 = shape
    pts = cp.prop_unseen_points(*shape)
    assert all(f in (1, 2) for p in pts for f in p[1::2])
    for axis, n in enumerate(shape):
        assert {p[2 * axis] for p in pts} == set(range(n - 1))
    last = {(a, b, c) for i, a, j, b, k, c in pts if (i, j, k) == (n1 - 2, n2 - 2, n3 - 2)}
    assert last == {(a, b, c) for a in (1, 2) for b in (1, 2) for c in (1, 2)}
    assert len(pts) == len(set(pts))
    if shape == (10, 40, 3):
        assert len(pts) == 47
        assert pts[:2] == [(0, 1, 0, 2, 0, 1), (1, 2, 1, 1, 1, 2)]
    with pytest.raises(CheckError, match="has no interval"):
        cp.prop_unseen_points(n1, 1, n3)


def test_planned_points_are_off_centre_and_grouped_by_column():
    """On the case tables (3x4x2) the 11 planned widths, heights and loads (library units, and
    the SI values the runs get) sit at 1/3 or 2/3 of their intervals. They fall in 5 columns
    (width, load): the walk's first and third points share (0.04 ns, 0.017 pF); its second,
    (0.7 ns, 0.0335 pF), is also a column of the last cell, whose four width-load pairs hold
    two heights each: columns of 2, 2, 2, 2 and 3 points, each searched once for all of them."""
    _, tables = cp.read_prop_tables(PROP_LIB, Corner.parse(CORNER), CLASSES)
    for pt in tables:
        plan = cp.prop_plan(pt)
        assert len(plan) == 11
        for p in plan:
            assert (p.w_s, p.h_v, p.c_f) == pytest.approx((p.w_lib * 1e-9, p.h_lib,
                                                           p.c_lib * 1e-12))
            for x, ax in zip((p.w_lib, p.h_lib, p.c_lib), pt.height.axes):
                i = max(k for k in range(len(ax) - 1) if ax[k] <= x)
                frac = (x - ax[i]) / (ax[i + 1] - ax[i])
                assert min(abs(frac - 1 / 3), abs(frac - 2 / 3)) < 1e-9, p.position
        cols = cp.columns(plan)
        assert sorted(len(v) for v in cols.values()) == [2, 2, 2, 2, 3]
        assert (plan[0].w_lib, plan[0].c_lib) == pytest.approx((0.04, 0.017))
        assert cols[(plan[0].w_s, plan[0].c_f)] == [0, 2]
        assert (plan[1].w_lib, plan[1].c_lib) == pytest.approx((0.7, 0.0335))
        assert len(cols[(plan[1].w_s, plan[1].c_f)]) == 3


# limits: peak max(5%, 20 mV), width max(5%, 2 ps)
@pytest.mark.parametrize("ref, table_v, ok", [
    (0.6, 0.6301, False), (0.6, 0.6299, True),      # 5% binds: 30 mV
    (0.6, 0.5699, False), (0.6, 0.5701, True),
    (0.2, 0.2201, False), (0.2, 0.2199, True),      # 20 mV binds (5% is 10 mV)
    (0.2, 0.1799, False), (0.2, 0.1801, True),
])
def test_peak_limit_edges(ref, table_v, ok):
    peak, _ = findings(const_table(table_v, 0.1), ref, 0.1e-9)
    assert peak.limit == pytest.approx(max(0.05 * ref, 0.020))
    assert peak.kind == TWO_SIDED and peak.ok is ok, peak.line()
    assert peak.where.startswith("propagated_noise_height_low inv_8 A->Y")
    assert peak.where.endswith("(test point), direct run")


@pytest.mark.parametrize("ref_ps, table_ps, ok", [
    (100.0, 105.01, False), (100.0, 104.99, True),  # 5% binds: 5 ps
    (100.0, 94.99, False), (100.0, 95.01, True),
    (20.0, 22.01, False), (20.0, 21.99, True),      # 2 ps binds (5% is 1 ps)
    (20.0, 17.99, False), (20.0, 18.01, True),
])
def test_width_limit_edges(ref_ps, table_ps, ok):
    """Widths in the Liberty's time unit (ns here): the finding's value, reference and limit."""
    _, width = findings(const_table(0.3, table_ps * 1e-3), 0.3, ref_ps * 1e-12)
    assert width.limit == pytest.approx(max(0.05 * ref_ps, 2.0) * 1e-3)
    assert width.unit == "ns" and width.kind == TWO_SIDED and width.ok is ok, width.line()
    assert width.where.startswith("propagated_noise_width_low inv_8 A->Y")


def test_worst_picks_the_larger_error_in_both_orders():
    """A width 1.5 ps off a 20 ps width (0.75 of its limit) against a peak 15 mV off (also
    within, 0.75) and 18 mV off (0.9): the larger ratio wins whichever comes first; a width
    1.9 ps off (0.95) beats the 18 mV peak in both orders."""
    p1, w1 = findings(const_table(0.215, 0.0215), 0.2, 20e-12)
    p2, _ = findings(const_table(0.218, 0.0215), 0.2, 20e-12)
    assert w1.error / w1.limit == pytest.approx(0.75) and p2.error / p2.limit == pytest.approx(0.9)
    assert checkrun.worst([w1, p2]) is p2 and checkrun.worst([p2, w1]) is p2
    w3 = findings(const_table(0.2, 0.0219), 0.2, 20e-12)[1]
    assert w3.error / w3.limit == pytest.approx(0.95)
    assert checkrun.worst([p2, w3]) is w3 and checkrun.worst([w3, p2]) is w3


def test_width_under_20_mV_peak_not_checkable():
    """A check's peak of 19.9 mV: the width finding is named not checkable and never judged
    (worst takes the peak); at 20.0 mV the width is judged, and a 10x wrong width fails. A judged
    peak with no width, or a peak that is no departure, fails the check."""
    pt = const_table(0.02, 0.5)
    peak, width = findings(pt, 0.0199, None)
    assert width.kind == NOT_CHECKABLE and width.ok
    assert "19.9 mV under 20 mV" in width.note and width.line().startswith("n/c")
    assert checkrun.worst([width, peak]) is peak
    _, width = findings(pt, 0.0200, 50e-12)
    assert width.kind == TWO_SIDED and not width.ok
    with pytest.raises(CheckError, match="no width"):
        findings(pt, 0.0200, None)
    with pytest.raises(CheckError, match="not a departure"):
        findings(pt, math.nan, 50e-12)


# the anchor
def test_anchor_by_false_position_and_rounding():
    """The final bracket [0.8, 0.8016] V (one vdd/1000 step) with slopes 0.9 and 1.1: false
    position 0.8 + (1 - 0.9)/(1.1 - 0.9) * 1.6 mV = 0.8008 V, on the vdd/8000 = 0.2 mV grid; with
    1.3 at the top, 0.8 + 0.25 * 1.6 mV = 0.8004 V; with 1.22258 (fraction 0.31, 0.800496 V) it
    rounds down to 0.8004, with 1.21746 (fraction 0.315, 0.800504 V) up to 0.8006. s_a is 1. A
    bracket that starts at 0 gives its top; slopes that do not bracket 1 fail."""
    assert cp.anchor_of(Unity(True, 0.8016, 1.1, 0.9), VDD).h == pytest.approx(0.8008, abs=1e-12)
    a = cp.anchor_of(Unity(True, 0.8016, 1.3, 0.9), VDD)
    assert a.h == pytest.approx(0.8004, abs=1e-12) and a.slope == 1.0
    assert "unity gain from h_a = 0.8004 V" in a.how
    assert cp.anchor_of(Unity(True, 0.8016, 0.9 + 0.1 / 0.31, 0.9), VDD).h == \
        pytest.approx(0.8004, abs=1e-12)
    assert cp.anchor_of(Unity(True, 0.8016, 0.9 + 0.1 / 0.315, 0.9), VDD).h == \
        pytest.approx(0.8006, abs=1e-12)
    assert cp.anchor_of(Unity(True, 0.0016, 1.2, 0.5), VDD).h == pytest.approx(0.0016)
    for s_hi, s_lo in ((1.1, 1.0), (0.99, 0.9), (1.1, None)):
        with pytest.raises(CheckError, match="not one under 1 and one at least 1"):
            cp.anchor_of(Unity(True, 0.8016, s_hi, s_lo), VDD)


def test_anchor_without_a_unity_gain_point():
    """No unity-gain point: an interior largest slope 0.897 at 0.8 V is the anchor with that
    slope; a largest slope at vdd (rising to the end) or at 0 (falling from it) gives no
    continuation: direct up to vdd."""
    a = cp.anchor_of(Unity(False, 0.8, 0.897), VDD)
    assert (a.h, a.slope) == (0.8, 0.897) and "largest slope 0.8970" in a.how
    for h in (VDD, 0.0):
        a = cp.anchor_of(Unity(False, h, 0.96), VDD)
        assert a.h is None and a.how.startswith("direct run (no unity-gain point")


# the continuation against hand calculations
FIT_H = [0.775, 0.75, 0.725, 0.7]         # h_a = 0.8 less j * vdd/64 = 25 mV


def cont(form, widths_ps, p_a=0.1, w_a_ps=100.0, peaks=(0.05,) * 4, slope=1.0, h_a=0.8):
    base = PropRun(h_a, p_a, w_a_ps * 1e-12)
    fit = [PropRun(h, p, w * 1e-12) for h, p, w in zip(FIT_H, peaks, widths_ps)]
    return cp.continuation_of(Anchor(h_a, slope, "t"), base, fit, VDD, form)


def test_fit_heights():
    """h_a - j * vdd/64 (25 mV at 1.6 V), j = 1..4, those above 0."""
    assert cp.fit_heights(0.8, VDD) == pytest.approx(FIT_H)
    assert cp.fit_heights(0.06, VDD) == pytest.approx([0.035, 0.01])
    assert cp.fit_heights(0.05, VDD) == pytest.approx([0.025])


def test_linear_and_log_continuations_by_hand():
    """Anchor 0.8 V with P = 0.1 V and W = 100 ps; fit widths 90, 88, 85, 84 ps at 0.775, 0.75,
    0.725, 0.7 V. By hand: the heights' mean 0.7375, deviations +-0.0375, +-0.0125, sum of
    squares 0.003125. Linear: deviations of W from 86.75 ps are 3.25, 1.25, -1.75, -2.75, the
    sum of products 0.2625 ps V, b = 84 ps/V, W(1.0) = 100 + 84 * 0.2 = 116.8 ps. Log: ln W
    4.499810, 4.477337, 4.442651, 4.430817 (mean 4.462654), the sum of products 0.0030208,
    b = 0.96666 /V, W(1.0) = 100 exp(0.193332) = 121.328 ps. The peak at 1.0 V: 0.1 + 0.2 =
    0.3 V (slope 1 at a unity-gain point); from a largest slope of 0.5, 0.2 V."""
    lin = cont("linear", [90, 88, 85, 84])
    assert lin.b == pytest.approx(84e-12, rel=1e-9)
    assert lin.width(1.0) == pytest.approx(116.8e-12, rel=1e-9)
    assert lin.peak(1.0) == pytest.approx(0.3, rel=1e-12)
    log = cont("log", [90, 88, 85, 84])
    assert log.b == pytest.approx(0.96666, rel=1e-4)
    assert log.width(1.0) == pytest.approx(121.328e-12, rel=1e-5)
    assert log.peak(1.0) == pytest.approx(0.3, rel=1e-12)
    assert cont("log", [90, 88, 85, 84], slope=0.5).peak(1.0) == pytest.approx(0.2)
    # W = 100 ps * 2^((h - 0.8)/0.1) is log-linear: 84.090, 70.711, 59.460, 50 ps below, so the
    # log form continues it exactly, 400 ps at 1.0 V; the linear form does not
    exact = [100 * 2 ** ((h - 0.8) / 0.1) for h in FIT_H]
    assert cont("log", exact).width(1.0) == pytest.approx(400e-12, rel=1e-9)
    assert cont("linear", exact).width(1.0) != pytest.approx(400e-12, rel=0.05)
    with pytest.raises(CheckError, match="none of held, log, linear"):
        cont("cubic", exact)
    # held (the written form): W(h_a) = 100 ps at every height above the anchor, whatever the fit
    # runs say; its peak as the others'
    held = cont("held", [90, 88, 85, 84])
    assert held.width(1.0) == held.width(1.6) == pytest.approx(100e-12, rel=1e-12)
    assert held.peak(1.0) == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("b_ps, ok", [(-124, True), (-126, False)])
def test_linear_width_reaching_zero_below_vdd_fails(b_ps, ok):
    """A linear width from 100 ps at 0.8 V falling b ps/V: at -124 it is 0.8 ps at vdd (passes);
    at -126 it reaches 0 at 0.8 + 100/126 = 1.5937 V, below vdd: the check fails naming it,
    never a width floored at 0. The log form of the same runs stays positive and passes."""
    widths = [100 + b_ps * (h - 0.8) for h in FIT_H]
    if ok:
        assert cont("linear", widths).width(VDD) == pytest.approx(0.8e-12, rel=1e-6)
    else:
        with pytest.raises(CheckError, match=r"linear width .* reaches 0 at h = 1.5937 V, "
                                             r"below vdd"):
            cont("linear", widths)
    assert cont("log", widths).width(VDD) > 0


@pytest.mark.parametrize("p_a, ok", [(0.7999, True), (0.8001, False)])
def test_peak_continued_past_vdd_fails(p_a, ok):
    """P(h_a = 0.8 V) = 0.7999 V continued at slope 1 is 1.5999 V at vdd (passes); 0.8001 V
    reaches vdd at 1.5999 V, below it: the check fails."""
    if ok:
        assert cont("log", [90, 88, 85, 84], p_a=p_a).peak(VDD) == pytest.approx(1.5999)
    else:
        with pytest.raises(CheckError, match="reaches vdd at h = 1.5999 V"):
            cont("log", [90, 88, 85, 84], p_a=p_a)


def test_fewer_than_two_fit_heights_fails():
    """Fit heights whose peak is under 1e-4 vdd (0.16 mV) are left out: with two at 0.161 mV
    and two at 0.159 mV the fit has two heights and runs; with three at 0.159 mV, one is left:
    no width continuation, the check fails. An anchor with no width fails likewise."""
    c = cont("linear", [90, 88, 85, 84], peaks=(0.161e-3, 0.161e-3, 0.159e-3, 0.159e-3))
    assert c.fit == pytest.approx([0.775, 0.75])
    assert c.b == pytest.approx((90 - 88) / 0.025 * 1e-12)
    with pytest.raises(CheckError, match=r"1 fit height\(s\) of 4 .* not 2"):
        cont("linear", [90, 88, 85, 84], peaks=(0.161e-3, 0.159e-3, 0.159e-3, 0.159e-3))
    base = PropRun(0.8, 0.1, None)
    with pytest.raises(CheckError, match="no width at the anchor"):
        cp.continuation_of(Anchor(0.8, 1.0, "t"), base, [], VDD, "log")


# a column on synthetic P(h)
class SynthColumn:
    """A column whose P(h) and W(h) are closed forms; counts its runs."""

    def __init__(self, peak, width):
        self.peak, self.width = peak, width
        self.runs = []

    def run(self, h, floor):
        self.runs.append(h)
        p = max(0.0, self.peak(h))
        return PropRun(h, p, self.width(h) if p >= floor else None)

    def column(self, form="linear"):
        return cp.PropColumn(self.peak, self.run, VDD, form)


H_Q = 0.80047     # P = h^2 / (2 H_Q): slope h / H_Q, exact under a central difference


def test_column_above_and_below_the_anchor():
    """P(h) = h^2 / (2 * 0.80047), whose slope h / 0.80047 reaches 1 at 0.80047 V: the check's
    search ends in the bracket [0.8, 0.8016] V (slopes 0.99941, 1.00141), false position at
    0.80047 V, rounded to 0.8004 V. A point at 0.6 V is the direct value 0.36 / 1.60094 =
    0.224868 V; one at 1.2 V is P(h_a) + (1.2 - h_a) = 0.8004^2 / 1.60094 + 0.3996 = 0.799765 V
    (the closed form there would be 0.89947 V). W = 100 ps * 2^h: the log form continues it
    exactly, 100 * 2^1.2 = 229.740 ps at 1.2 V; direct at 0.6 V, 151.572 ps."""
    s = SynthColumn(lambda h: h * h / (2 * H_Q), lambda h: 100e-12 * 2 ** h)
    col = s.column("log")
    assert col.anchor().h == pytest.approx(0.8004, abs=1e-12)
    below = col.reference(0.6)
    assert below.peak_v == pytest.approx(0.224868, rel=1e-5)
    assert below.width_s == pytest.approx(151.572e-12, rel=1e-5)
    assert below.how == "direct run, at or below h_a = 0.8004 V"
    above = col.reference(1.2)
    assert above.peak_v == pytest.approx(0.8004 ** 2 / 1.60094 + 0.3996, rel=1e-9)
    assert above.peak_v == pytest.approx(0.799765, rel=1e-5)
    assert above.width_s == pytest.approx(229.740e-12, rel=1e-5)
    assert above.how.startswith("continued at unity gain from h_a = 0.8004 V")
    # the anchor and its four fit heights ran once each, beside the point below
    assert sorted(s.runs) == pytest.approx(sorted([0.6, 0.8004, 0.7754, 0.7504, 0.7254,
                                                   0.7004]))
    col.reference(1.5)
    assert len(s.runs) == 6


def tent(h):
    """P(h) whose slope is max(0.1, 0.9 - 2 |h - 0.8|): largest, 0.9, at 0.8 V, never 1.
    P(0.8) = 0.1 * 0.4 + (0.1 + 0.9) / 2 * 0.4 = 0.24 V."""
    if h <= 0.4:
        return 0.1 * h
    if h <= 0.8:
        return h * h - 0.7 * h + 0.16
    if h <= 1.2:
        return 2.5 * h - h * h - 1.12
    return 0.44 + 0.1 * (h - 1.2)


def test_column_with_an_interior_largest_slope_is_continued_with_it():
    """No unity-gain point, the largest slope inside the rails: the check's 6 mV central
    difference at 0.8 V averages the tent's top, 0.9 - 2 * 0.0015 = 0.897; h_a = 0.8 V with
    P = 0.24 V, and at 1.0 V the peak is 0.24 + 0.897 * 0.2 = 0.4194 V (the closed form 0.38 V).
    A slope of 2 there, or of 1, would give 0.64 or 0.44 V."""
    s = SynthColumn(tent, lambda h: 100e-12 * (1 + h))
    col = s.column("linear")
    a = col.anchor()
    assert a.h == pytest.approx(0.8, abs=1e-12) and a.slope == pytest.approx(0.897, rel=1e-9)
    ref = col.reference(1.0)
    assert ref.peak_v == pytest.approx(0.4194, rel=1e-9)
    assert ref.width_s == pytest.approx(200e-12, rel=1e-9)
    assert "largest slope 0.8970" in ref.how
    assert col.reference(0.6).peak_v == pytest.approx(0.36 - 0.42 + 0.16)


def test_column_whose_slope_rises_to_the_end_is_direct_everywhere():
    """P = 0.3 h^2: slope 0.6 h, largest (0.96) at vdd, never 1: no continuation, so a point at
    1.5 V is its direct value 0.675 V."""
    s = SynthColumn(lambda h: 0.3 * h * h, lambda h: 100e-12)
    col = s.column()
    assert col.anchor().h is None
    ref = col.reference(1.5)
    assert ref.peak_v == pytest.approx(0.675) and ref.width_s == 100e-12
    assert ref.how.startswith("direct run (no unity-gain point within the rails")


# the whole check and verify.main on a model cell
# A model cell, independent of width and load in P: below its kink K the slope s1, above it s2;
# the check's 6 mV central differences on the grid points either side of K (0.8 and 0.8016 V for
# VL) are 0.8667 and 1.1333 (VL; 0.8133 and 1.1867 at 1.0 and 1.0016 V for VH), so false
# position gives K itself. Widths W = w (1 + g h) (linear) or w 2^h (log).
MODEL = {"VL": (0.5, 1.5, 0.8008, 0.5), "VH": (0.3, 1.7, 1.0008, 0.25)}
HEIGHTS = {"VL": [0.0, 0.4, 0.8008, 1.2, 1.6], "VH": [0.0, 0.5, 1.0008, 1.3, 1.6]}
WIDTHS_NS, LOADS_PF = [0.1, 1.0], [0.001, 0.01]


def model_peak(noise, h):
    """The model cell's own P: the closed form on both sides of K."""
    s1, s2, k, _ = MODEL[noise]
    return s1 * h if h <= k else s1 * k + s2 * (h - k)


def defined_peak(noise, h, slope_above=1.0):
    """The quantity at h: direct below K, continued from K at slope 1 above it."""
    s1, _, k, _ = MODEL[noise]
    return s1 * h if h <= k else s1 * k + slope_above * (h - k)


def model_width(noise, w, h, form):
    """The model cell's width: linear in h for the linear form, w 2^h (log-linear) otherwise."""
    return w * (1 + MODEL[noise][3] * h) if form == "linear" else w * 2 ** h


def written_width(noise, w, h, form):
    """The table's width: the held form keeps the model's width at K above K."""
    if form == "held":
        return model_width(noise, w, min(h, MODEL[noise][2]), form)
    return model_width(noise, w, h, form)


class ModelRuns:
    """Stands in for the check's runs of one table pair: P and W of the model cell; counts the
    searches (the quiet run h = 0 opens each) per column."""

    def __init__(self, noise, form):
        self.noise, self.form = noise, form
        self.searches: dict = {}

    def peak(self, w, c, h):
        if h == 0.0:
            self.searches[(w, c)] = self.searches.get((w, c), 0) + 1
        return model_peak(self.noise, h)

    def run(self, w, c, h, floor):
        p = max(0.0, model_peak(self.noise, h))
        return PropRun(h, p, model_width(self.noise, w, h, self.form) if p >= floor else None)


def model_lib(form="linear", peak=defined_peak, swap=False):
    """A Liberty of the model cell (the case Liberty's header): each group on its own axes,
    values one string per (width, height) over the loads."""
    text = PROP_LIB.read_text()
    head = text[:text.index("    propagation_lut_template")]
    groups = ""
    for noise in ("VH", "VL"):
        g_h, g_w = cp.PROP_GROUPS[noise if not swap else {"VL": "VH", "VH": "VL"}[noise]]
        hs = HEIGHTS[noise]
        for group, f in ((g_h, lambda w, h: peak(noise, h)),
                         (g_w, lambda w, h: written_width(noise, w, h, form))):
            rows = ", \\\n".join('"' + ", ".join(f"{f(w, h):.9g}" for _ in LOADS_PF) + '"'
                                 for w in WIDTHS_NS for h in hs)
            groups += (f'                {group} ("prop_2x5x2") {{\n'
                       f'                    index_1("{", ".join(map(str, WIDTHS_NS))}");\n'
                       f'                    index_2("{", ".join(map(str, hs))}");\n'
                       f'                    index_3("{", ".join(map(str, LOADS_PF))}");\n'
                       f"                    values({rows});\n                }}\n")
    return (head + '    propagation_lut_template ("prop_2x5x2") {\n'
            '        variable_1 : "input_noise_width";\n'
            '        variable_2 : "input_noise_height";\n'
            '        variable_3 : "total_output_net_capacitance";\n    }\n'
            '    cell ("sky130_fd_sc_hd__inv_8") {\n        pin ("A") {\n'
            '            direction : "input";\n        }\n        pin ("Y") {\n'
            '            direction : "output";\n            function : "(!A)";\n'
            '            timing () {\n' + groups +
            '                related_pin : "A";\n                timing_type : "combinational";\n'
            '            }\n        }\n    }\n}\n')


@pytest.fixture
def model(tmp_path, monkeypatch):
    """check_propagated's runs replaced by ModelRuns (one per table pair, kept in `opened`)."""
    opened = []

    @contextmanager
    def fake_open(kit, corner, runner, pt, label):
        r = ModelRuns(pt.arc.noise, cp.WIDTH_CONTINUATION)
        opened.append(r)
        yield r
    monkeypatch.setattr(cp, "open_runs", fake_open)
    runner = Runner(tmp_path / "build", "test", workers=2)
    return SimpleNamespace(opened=opened, runner=runner, kit=None, corner=Corner.parse(CORNER))


def run_model(model, tmp_path, **kw):
    p = tmp_path / "model.lib"
    p.write_text(model_lib(cp.WIDTH_CONTINUATION, **kw))
    return cp.check_propagated_unseen(p, model.kit, model.corner, model.runner, CLASSES)


@pytest.mark.parametrize("form", ["linear", "log", "held"])
def test_check_passes_on_the_model_table(model, tmp_path, monkeypatch, form):
    """Tables written with the quantity at their grid points (K a grid height): 11 points per
    pair (the walk of 4 and the last cell's 8, one shared) in 4 columns, each column searched
    once; 44 findings, all two-sided and within their limits. With linear widths the
    interpolant is exact (P piecewise linear with a node at K, W bilinear in w and h): every
    error under 1e-9. With W = w 2^h interpolated linearly over 0.4 V, widths within 2%; held
    at its value at K above K, likewise (the interval across K bends). At
    1/3 of VL's last height interval (1.3333 V) the check's peak is the continuation 0.5 * 0.8008
    + (1.3333 - 0.8008) = 0.93293 V, not the model's own 1.19920 V."""
    monkeypatch.setattr(cp, "WIDTH_CONTINUATION", form)
    f = run_model(model, tmp_path)
    assert len(f) == 44 and all(x.ok and x.kind == TWO_SIDED for x in f)
    assert [sorted(r.searches.values()) for r in model.opened] == [[1, 1, 1, 1]] * 2
    peaks = [x for x in f if "_height_" in x.where]
    assert max(x.error for x in peaks) < 1e-9
    widths = [x for x in f if "_width_" in x.where]
    if form == "linear":
        assert max(x.error for x in widths) < 1e-9
    else:
        assert max(x.error / x.reference for x in widths) < 0.02
    at = [x for x in peaks if "propagated_noise_height_low" in x.where and "h=1.3333 V" in x.where]
    assert len(at) == 4 and all(x.reference == pytest.approx(0.93293, abs=1e-5) for x in at)
    assert all("continued at unity gain from h_a = 0.8008 V" in x.where for x in at)


@pytest.mark.parametrize("what, kw", [
    ("slope 2 above K, capped at vdd", {"peak": lambda n, h: min(VDD, defined_peak(n, h, 2.0))}),
    ("the switched output's own peak above K", {"peak": model_peak}),
    ("VL and VH exchanged", {"swap": True}),
])
def test_wrong_tables_fail(model, tmp_path, monkeypatch, what, kw):
    """Tables whose peaks above the front are continued at slope 2 (capped at vdd: past it the
    reader refuses them), or hold the model's own
    closed form (the output's peak past unity gain), or whose _low and _high pairs are
    exchanged: each misses two-sided at some unseen point, and the worst finding fails."""
    monkeypatch.setattr(cp, "WIDTH_CONTINUATION", "linear")
    f = run_model(model, tmp_path, **kw)
    bad = [x for x in f if not x.ok]
    assert bad and all(x.kind == TWO_SIDED for x in bad), what
    assert not checkrun.worst(f).ok
    if what == "VL and VH exchanged":
        assert {x.where.split()[0] for x in bad} >= {"propagated_noise_height_low",
                                                     "propagated_noise_height_high"}


def test_main_prints_the_summary_and_a_miss(model, tmp_path, capsys, monkeypatch):
    """verify.main runs propagated-unseen after immunity-width and prints its summary with its
    counts; a table continued at slope 2 (capped at vdd) fails with a MISS line naming the
    point, its intervals and the continuation."""
    from stray_pulse import build
    monkeypatch.setattr(cp, "WIDTH_CONTINUATION", "linear")
    assert verify.CHECKS.index("propagated-unseen") == verify.CHECKS.index("immunity-width") + 1
    corner = Corner.parse(CORNER)
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / checkrun.NOISE_CLASSES).write_text(CLASSES.read_text())
    lib = od / f"{build.library_name(corner)}.lib"
    lib.write_text(model_lib("linear"))
    monkeypatch.setattr(verify, "Runner", lambda build_dir, h: model.runner)
    assert verify.main(tmp_path, Kit(), CORNER, False, ["propagated-unseen"]) == 0
    out = capsys.readouterr().out
    assert f"PASS propagated-unseen at {CORNER}: 44 figures, 0 one-sided, 0 not checkable" in out
    lib.write_text(model_lib("linear", peak=lambda n, h: min(VDD, defined_peak(n, h, 2.0))))
    assert verify.main(tmp_path, Kit(), CORNER, False, ["propagated-unseen"]) == 1
    out = capsys.readouterr().out
    assert "FAIL propagated-unseen" in out
    # 2/3 of VL's last width, height and load intervals, 1.4667 V: the check's peak 0.4004 +
    # 0.6659 = 1.0663 V; the table's between 0.4004 + 2 * 0.3992 = 1.1988 V at 1.2 V and vdd at
    # 1.6 V, 1.1988 + 0.4012 * 2/3 = 1.4663 V
    assert re.search(r"MISS propagated-unseen propagated_noise_height_low inv_8 A->Y w=0.7 ns "
                     r"h=1.4667 V load=0.007 pf \(2/3 of width interval 0, 2/3 of height interval "
                     r"3, 2/3 of load interval 0\), continued at unity gain from h_a = 0.8008 V, "
                     r"linear width: 1.4663 against 1.0663, error 0.4 V", out), out


# reading the written groups
def _read(path):
    return cp.read_prop_tables(path, Corner.parse(CORNER), CLASSES)


def _variant(tmp_path, old, new, count=1):
    text = PROP_LIB.read_text()
    assert text.count(old) >= count
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new, count))
    return p


def test_read_case_tables():
    """Two pairs (VL, VH), values reshaped with index_2 fastest: the string for (index_1 = 2,
    index_2 = 3) of height_low is its 12th, "0.8, 0.485"; height_high (1, 2) is "0.0716, 0.0458"."""
    units, tables = _read(PROP_LIB)
    assert [pt.groups for pt in tables] == [cp.PROP_GROUPS["VL"], cp.PROP_GROUPS["VH"]]
    low, high = tables
    assert low.arc.out_quiet == 1 and high.arc.out_quiet == 0
    assert low.height.values.shape == (3, 4, 2)
    assert list(low.height.values[2, 3]) == [0.8, 0.485]
    assert list(high.height.values[1, 2]) == [0.0716, 0.0458]
    assert list(high.width.values[2, 1]) == [0.7385, 1.4034]
    assert low.at(1.0, 1.4, 0.05) == pytest.approx((0.485, 2.5637e-9))


def test_interpolant_in_the_last_cell_against_a_hand_calculation():
    """The last cell of height_low and width_low (index_1 0.1..1 ns, index_2 1..1.4 V, index_3
    0.0005..0.05 pF; all 8 corners differ) at w = 0.7 ns, h = 1 + 0.4/3 V, load 0.0335 pF, off
    the grid on all three axes at fractions 2/3, 1/3, 2/3. Height by hand: along the load,
    0.154/3 + 0.0952*2/3 = 0.1148, 0.642/3 + 0.388*2/3 = 0.472667, 0.193/3 + 0.119*2/3 =
    0.143667, 0.8/3 + 0.485*2/3 = 0.59; along the height, 0.1148*2/3 + 0.472667/3 = 0.234089 and
    0.143667*2/3 + 0.59/3 = 0.292444; along the width, 0.234089/3 + 0.292444*2/3 = 0.272993 V
    (18427/67500). Width likewise: 1.364970 ns (184271/135000)."""
    _, (low, _) = _read(PROP_LIB)
    w, h, c = 0.1 + 0.9 * 2 / 3, 1.0 + 0.4 / 3, 0.0005 + 0.0495 * 2 / 3
    assert low.at(w, h, c) == pytest.approx((18427 / 67500, 184271 / 135000 * 1e-9), rel=1e-12)


def test_missing_group(tmp_path):
    text = PROP_LIB.read_text()
    a = text.index("                propagated_noise_width_high (")
    b = text.index("                propagated_noise_height_low (")
    p = tmp_path / "no_width_high.lib"
    p.write_text(text[:a] + text[b:])
    with pytest.raises(CheckError, match="propagated_noise_height_high without "
                                         "propagated_noise_width_high"):
        _read(p)


def test_one_noise_type_written_is_read_alone(tmp_path):
    """A build asked for one noise type (--propagation inv_8:A:VL) writes only the _low pair:
    the reader takes that pair and judges nothing of the _high one, which is the manifest's to
    count; with the _high pair's groups cut out the case Liberty gives one table pair, VL."""
    text = PROP_LIB.read_text()
    a = text.index("                propagated_noise_height_high (")
    b = text.index("                propagated_noise_height_low (")
    p = tmp_path / "low_only.lib"
    p.write_text(text[:a] + text[b:])
    _, tables = _read(p)
    assert [(t.arc.pin, t.arc.noise) for t in tables] == [("A", "VL")]


def test_garbled_values(tmp_path):
    with pytest.raises(CheckError, match="inv_8 A->Y propagated_noise_height_low"):
        _read(_variant(tmp_path, '"0.642, 0.388"', '"0.642, 0.3x8"'))
    with pytest.raises(CheckError, match="propagated_noise_height_low"):
        _read(_variant(tmp_path, '"0.642, 0.388"', '"0.642"'))        # a short string
    with pytest.raises(CheckError, match="12 strings of 2"):
        _read(_variant(tmp_path, '"0.642, 0.388", \\\n', ""))         # a missing string


def test_wrong_template_variables(tmp_path):
    with pytest.raises(CheckError, match="variables"):
        _read(_variant(tmp_path, 'variable_2 : "input_noise_height";',
                       'variable_2 : "input_net_transition";'))
    with pytest.raises(CheckError, match="no propagation_lut_template named"):
        _read(_variant(tmp_path, 'propagation_lut_template ("propagation_template_3x4x2")',
                       'noise_lut_template ("propagation_template_3x4x2")'))


def test_height_and_width_axes_differ(tmp_path):
    text = PROP_LIB.read_text()
    a = text.index("propagated_noise_width_low (")
    p = tmp_path / "axes.lib"
    p.write_text(text[:a] + text[a:].replace('index_2("0, 0.6, 1, 1.4")',
                                               'index_2("0, 0.6, 1.1, 1.4")', 1))
    with pytest.raises(CheckError, match="not on the same axes"):
        _read(p)


def test_negative_width_and_heights_past_vdd(tmp_path):
    """A negative width, a height of 1.61 V (past vdd 1.6 V; 1.6 V itself reads), a height axis
    that does not start at 0 and an axis not strictly increasing each fail at reading."""
    with pytest.raises(CheckError, match="negative width"):
        _read(_variant(tmp_path, '"0.1106, 0.2104"', '"0.1106, -0.0001"'))
    with pytest.raises(CheckError, match=r"value 1.61 at \(2, 3, 0\) is not a height in \[0, "
                                         r"vdd\]"):
        _read(_variant(tmp_path, '"0.553, 0.335"', '"1.61, 0.335"'))
    assert len(_read(_variant(tmp_path, '"0.553, 0.335"', '"1.6, 0.335"'))[1]) == 2
    with pytest.raises(CheckError, match="starts at 0.1, not 0"):
        _read(_variant(tmp_path, 'index_2("0, 0.6, 1, 1.4")', 'index_2("0.1, 0.6, 1, 1.4")', 4))
    with pytest.raises(CheckError, match="not strictly increasing"):
        _read(_variant(tmp_path, 'index_1("0.01, 0.1, 1")', 'index_1("0.01, 0.1, 0.1")', 4))


def test_missing_group_fails_the_whole_check(model, tmp_path):
    """The check on a Liberty holding propagated_noise_height_low without
    propagated_noise_width_low fails with a CheckError, before any run."""
    text = model_lib()
    a = text.index("                propagated_noise_width_low (")
    b = text.index("                related_pin")
    p = tmp_path / "lacking.lib"
    p.write_text(text[:a] + text[b:])
    with pytest.raises(CheckError, match="propagated_noise_height_low without "
                                         "propagated_noise_width_low"):
        cp.check_propagated_unseen(p, model.kit, model.corner, model.runner, CLASSES)
    assert model.opened == []


# ngspice: second simulation, real column
def second_run(sim, noise, w, h, load):
    """The same point in tests/cases/prop_fixed_step.sp: a fixed step of w/500 (at most 0.2 ps),
    reltol 1e-5, the pulse at 50 ps, 3 ns after it; peak and half-level crossings found here from
    the written samples by linear interpolation. Returns (departure V, width s)."""
    a = arc(noise)
    netlist, ports = sim.kit.subckt(CELL)
    t0, step = 50e-12, min(0.2e-12, w / 500)
    q_in, sign = (0.0, 1.0) if noise == "VL" else (1.6, -1.0)
    g = {"MODELS": str(sim.kit.models), "PROCESS": "ss", "TEMP": "125", "NETLIST": f"{CELL}.spice",
         "VDD": "1.6", "SOURCES": sources(SimpleNamespace(inputs=["A"])),
         "PORTS": " ".join(node(x) for x in ports), "CELL": CELL, "OUT": "y",
         "LOAD": f"{load:.9e}", "TSTEP": f"{step:.9e}"}
    tstop = t0 + 2 * w + 3e-9
    key = f"second_{noise}"
    e = Entry(key, {"ALTERS": "\n".join(level_alters(SimpleNamespace(inputs=["A"]), {}, 1.6,
                                                      skip="A")),
                    "SRC": "v_a", "QIN": f"{q_in:g}", "VP": f"{q_in + sign * h:.9e}",
                    "T0": f"{t0:.9e}", "TP": f"{t0 + w:.9e}", "T2": f"{t0 + 2 * w:.9e}",
                    "TSTOP": f"{tstop:.9e}"}, [], "tran", tstop, [f"{key}.txt"])
    r = sim.runner.run(DeckSpec(f"second/{key}", str(CASES / "prop_fixed_step.sp"), g, [e],
                                {f"{CELL}.spice": netlist}))[key]
    assert r.ok, r.reason
    t, v = np.array(r.data[f"{key}.txt"]).T[:2]
    q_out = 1.6 if a.out_quiet else 0.0
    d = (v - q_out) * (-1.0 if a.out_quiet else 1.0)
    dep = d.max()
    above = np.nonzero(d >= dep / 2)[0]
    i, j = above[0], above[-1]
    ta = t[i - 1] + (dep / 2 - d[i - 1]) * (t[i] - t[i - 1]) / (d[i] - d[i - 1])
    tb = t[j] + (d[j] - dep / 2) * (t[j + 1] - t[j]) / (d[j] - d[j + 1])
    return dep, tb - ta


@contextmanager
def real_runs(sim, noise, load):
    g, inc = ci.circuit(sim.kit, sim.corner, arc(noise), VDD, load)
    with Session(sim.runner, f"inv_8 {noise}", "check_glitch_circuit.sp", g, inc) as s:
        yield cp.PropRuns(s, arc(noise), VDD, f"inv_8 {noise}")


def test_direct_run_against_second_simulation(sim):
    """inv_8 at ss_125C_1v60, w = 0.1 ns, h = 0.9 V, 5 fF: the check's VL run (Y quiet high)
    agrees with the fixed-step second simulation within 1% on peak and width; its VH run at the
    same point differs from the VL one by more than 20% in peak, so a swapped _high/_low cannot
    pass."""
    w, h, c = 0.1e-9, 0.9, 5e-15
    with real_runs(sim, "VL", c) as vl_runs:
        vl = vl_runs.run(w, c, h, cp.PROP_WIDTH_FLOOR_V)
    with real_runs(sim, "VH", c) as vh_runs:
        vh = vh_runs.run(w, c, h, cp.PROP_WIDTH_FLOOR_V)
    dep2, width2 = second_run(sim, "VL", w, h, c)
    print(f"check VL {vl.peak_v:.5f} V {vl.width_s * 1e12:.3f} ps; second {dep2:.5f} V "
          f"{width2 * 1e12:.3f} ps; VH {vh.peak_v:.5f} V")
    assert 0.05 < vl.peak_v < 0.8
    assert abs(vl.peak_v - dep2) <= 0.01 * dep2
    assert abs(vl.width_s - width2) <= 0.01 * width2
    assert abs(vh.peak_v - vl.peak_v) > 0.2 * vl.peak_v


def test_one_real_column(sim):
    """One column of inv_8 A VL (w = 0.1 ns, 5 fF) through the check's own search, anchor and fit
    runs in ngspice (measured when written: h_a = 0.8274 V, P(h_a) = 0.1172 V, W(h_a) = 73.7 ps,
    about 35 transients). The anchor lies in (0.8, 0.86) V on the vdd/8000 grid; at h_a - 10 mV
    the check's value is its direct run; 2 mV above h_a the continuation agrees with a direct
    run there within 0.5 mV in peak (the peak's slope is 1 at the anchor, so the two part only
    with the curvature) and within 2% in width. This tests the machinery on real waveforms; the
    agreement above the front is not a property the definition asks for further up."""
    w, c = 0.1e-9, 5e-15
    with real_runs(sim, "VL", c) as runs:
        col = cp.PropColumn(lambda h: runs.peak(w, c, h),
                            lambda h, floor: runs.run(w, c, h, floor), VDD, "log")
        a = col.anchor()
        assert 0.8 < a.h < 0.86 and a.slope == 1.0
        assert abs(a.h / (VDD / 8000) - round(a.h / (VDD / 8000))) < 1e-6
        below = col.reference(a.h - 0.01)
        assert below.how.startswith("direct run")
        up = a.h + 0.002
        cont_ref = col.reference(up)
        direct = runs.run(w, c, up, cp.PROP_WIDTH_FLOOR_V)
    print(a, col.continuation(), cont_ref, direct, sim.runner.counts.transients)
    assert cont_ref.how.startswith("continued at unity gain")
    assert abs(cont_ref.peak_v - direct.peak_v) < 0.5e-3
    assert abs(cont_ref.width_s - direct.width_s) < 0.02 * direct.width_s


def test_default_checks_follow_what_the_build_wrote(tmp_path):
    """Without --checks: every check where the build wrote propagated-noise tables; without
    them, every other check and the reason; a results file that does not say, or says it
    garbled, fails."""
    p = tmp_path / "results.json"
    p.write_text(json.dumps({"propagated_tables": ["a21oi_1:A1:VL"]}))
    assert verify.default_checks(p) == (list(verify.CHECKS), "")
    p.write_text(json.dumps({"propagated_tables": []}))
    checks, note = verify.default_checks(p)
    assert "propagated-unseen" not in checks and len(checks) == len(verify.CHECKS) - 1
    assert "--propagation" in note and "req5-propagated-noise" in note
    for text in ("{}", '{"propagated_tables": "all"}', "not json"):
        p.write_text(text)
        with pytest.raises(CheckError):
            verify.default_checks(p)
    with pytest.raises(CheckError):
        verify.default_checks(tmp_path / "none.json")
