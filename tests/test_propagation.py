# ------------------------------------------------------------------------------------------
# test_propagation.py  Propagated-noise columns on synthetic curves
# ------------------------------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import immunity, propagation
from stray_pulse.immunity import Case, SearchError
from stray_pulse.liberty import _table, propagation_template_name
from stray_pulse.propagation import (Anchor, Column, ContinuationError, LoadRuns, anchor_height,
                                     hkey, make_anchor, place_axis, point_ratio, step_change)
from stray_pulse.table import Table

VDD = 1.6
STEP8192 = VDD / 8192            # 1.953125e-4 V, the anchor's grid
PS = 1e-12


def runs_of(P, W):
    """A stand-in for immunity.measure_peak(..., width=True): one transient per height."""
    def measure_peak(ctx, session, case, h, w, load, load_last, width=False):
        assert width, "the propagated columns read the width with every run"
        return max(P(h), 0.0), 1, W(h)
    return measure_peak


def column(monkeypatch, P, W, w=0.32):
    """LoadRuns.column on the analytic curve, the real search (immunity.find) on a stand-in
    measure_peak returning (P(h), 1, W(h)): the h = 0 run (P = 0) first, then the sweep, the
    search and the anchors, as the build runs a column."""
    monkeypatch.setattr(immunity, "measure_peak", runs_of(P, W))
    monkeypatch.setattr(immunity, "quiet_check", lambda *a: 0.0)
    lr = LoadRuns(SimpleNamespace(vdd=VDD), None, None, 0.05, 0.05, None)
    return lr, lr.column(w)


def build_form(monkeypatch, mode):
    """The build's width continuation set to `mode` (the methods read WIDTH_CONTINUATION when
    called)."""
    monkeypatch.setattr(propagation, "WIDTH_CONTINUATION", mode)


# The quadratic column: P = h^2 / (2 c), dP/dh = h / c is 1 at c = 0.77 V, exactly linear in h,
# so the central difference is exact and false position lands on c; c / (vdd/8192) = 3942.4
# rounds to 3942: h_a = 3942 * 1.6 / 8192 = 0.769921875 V.
C = 0.77
H_A = 0.769921875


def p_quad(h):
    return h * h / (2 * C)


def w_lin(h):
    return 50 * PS * (1 + h)


# the anchor
def test_anchor_height_false_position_rounded_to_vdd_over_8192():
    """Bracket [500, 501] of the vdd/1024 grid (h_lo = 0.78125 V): slopes 0.9 and 1.2 put the
    crossing 1/3 of a step up, 500.333 steps = 4002.67 / 8192 of vdd, rounded to 4003: 0.7818359375
    V; slopes 0.9 and 1.0 + 1/90 put it 0.9 up, 4007.2 -> 4007: 0.78261718750 V. The rounding is
    to vdd/8192 (not to the bracket's ends): 0.78125 and 0.7828125 V are both wrong."""
    assert anchor_height(500, 501, 0.9, 1.2, VDD) == pytest.approx(0.7818359375, abs=1e-12)
    assert anchor_height(500, 501, 0.9, 1.0 + 1 / 90, VDD) == pytest.approx(0.7826171875,
                                                                             abs=1e-12)


def test_anchor_height_at_the_upper_end_without_a_lower_slope():
    """k_lo = 0 (no slope measured at h = 0): the upper end, 1 step = 0.0015625 V; also where
    the lower slope is missing or does not lie below 1, or the bracket is not one step."""
    assert anchor_height(0, 1, None, 1.5, VDD) == pytest.approx(0.0015625, abs=1e-15)
    assert anchor_height(0, 1, 0.5, 1.5, VDD) == pytest.approx(0.0015625, abs=1e-15)
    assert anchor_height(500, 501, None, 1.2, VDD) == pytest.approx(0.7828125, abs=1e-12)
    assert anchor_height(500, 501, 1.0, 1.2, VDD) == pytest.approx(0.7828125, abs=1e-12)
    assert anchor_height(500, 502, 0.9, 1.2, VDD) == pytest.approx(0.784375, abs=1e-12)


def test_column_anchor_and_continued_peak(monkeypatch):
    """The quadratic column: the search brackets the crossing between grid steps 492 and 493
    (0.76875 and 0.7703125 V), the anchor is 0.769921875 V with P(h_a) = h_a^2 / 1.54, and the
    peak above it is P(h_a) + (h - h_a): at 1.2 V 0.38492188 + 0.43007813 = 0.81500000 V (a
    slope of 2 would give 1.245 V, the direct run 0.935 V). Below the anchor an entry is the
    direct run: at 0.5 V (a sweep height) P = 0.25 / 1.54 = 0.16233766 V, W = 75 ps."""
    _, col = column(monkeypatch, p_quad, w_lin)
    s = col.search
    assert (s.k_lo, s.k_hi, s.clipped) == (492, 493, False)
    a = col.anchor
    assert a.crossing and a.s == 1.0 and col.failure is None
    assert a.h == pytest.approx(H_A, abs=1e-12)
    assert a.p == pytest.approx(0.769921875 ** 2 / 1.54, abs=1e-12)
    p, w = col.value(1.2)
    assert p == pytest.approx(0.38492188 + 0.43007813, abs=1e-7)
    assert p == pytest.approx(0.815, abs=1e-7)
    assert col.value(0.5) == (pytest.approx(0.16233766, abs=1e-8), pytest.approx(75 * PS))
    # the second anchor, one vdd/8192 step higher
    assert col.anchor2.h == pytest.approx(H_A + STEP8192, abs=1e-12)


def test_continuity_in_height_of_value_and_first_derivative(monkeypatch):
    """At the anchor the entry's value and first derivative are continuous in h. Runs below it
    at h_a - d (d = 1 mV and 0.5 mV, run by LoadRuns.fill as the build runs axis heights) give the
    left difference (P(h_a) - P(h_a - d)) / d = (2 h_a - d) / 1.54: 0.999249 and 0.999574; the
    right one (value(h_a + d) - value(h_a)) / d is 1. By hand |left - right| = d / (2c) +
    (c - h_a) / c = d / 1.54 + 0.000101, which goes to the anchor's rounding as d -> 0: bounds
    0.00076 and 0.00043 (a continuation slope of 2 would leave 1.0)."""
    lr, col = column(monkeypatch, p_quad, w_lin)
    h_a = col.anchor.h
    assert lr.fill(col, [h_a - 1e-3, h_a - 0.5e-3]) == 2
    p0 = col.value(h_a)[0]
    for d, want, bound in ((1e-3, 0.999249, 0.00076), (0.5e-3, 0.999574, 0.00043)):
        left = (p0 - col.value(h_a - d)[0]) / d
        right = (col.value(h_a + d)[0] - p0) / d
        assert left == pytest.approx(want, abs=1e-6)
        assert right == pytest.approx(1.0, abs=1e-9)
        assert abs(left - right) < bound
    # the value itself: 0.1 uV above the anchor, within 0.1 uV of P(h_a), and the width at W(h_a)
    pu, wu = col.value(h_a + 1e-7)
    assert abs(pu - p0) <= 1.0000001e-7 and pu > p0
    assert abs(wu - col.value(h_a)[1]) < 1e-6 * wu


def test_continued_peak_moves_to_second_order_with_the_anchor(monkeypatch):
    """Continuity along the width axis: P_t(h) = h^2 / (2c) + t (h - c) has its unity-gain point
    at c (1 - t), so t = 0.01 moves the anchor 7.7 mV down. The continued value at 1.2 V is
    P_t(h_t) + 1.2 - h_t = 1.2 - c/2 - c t^2 / 2 (by hand, h_t the exact crossing): it moves by
    c t^2 / 2 = 3.85e-5 V, second order in the anchor's shift (Delta^2 / (2c)); the rounding of
    each anchor to vdd/8192 adds at most (vdd/16384)^2 / (2c) = 6.2e-9 V. Bound 4e-5 V; a
    continuation slope s != 1 would move it by |s - 1| x 7.7 mV (2: 7.7 mV)."""
    vals, anchors = {}, {}
    for t in (0.0, 0.01):
        _, col = column(monkeypatch, lambda h, t=t: p_quad(h) + t * (h - C), w_lin)
        vals[t], anchors[t] = col.value(1.2)[0], col.anchor.h
    assert anchors[0.0] - anchors[0.01] == pytest.approx(0.0077, abs=2 * STEP8192)
    assert vals[0.0] == pytest.approx(1.2 - 0.385, abs=1e-8)
    assert vals[0.01] == pytest.approx(1.2 - 0.385 - 0.77 * 0.01 ** 2 / 2, abs=1e-8)
    assert abs(vals[0.01] - vals[0.0]) < 4e-5


# the fold
def p_fold(m):
    """dP/dh = m (1 - ((h - 0.8) / 0.8)^2): 0 at both rails, largest (m) at 0.8 V;
    P(h) = m [h - ((h - 0.8)^3 + 0.512) / 1.92], P(0) = 0."""
    return lambda h: m * (h - ((h - 0.8) ** 3 + 0.512) / 1.92)


def test_fold_continuous_across_a_largest_slope_of_one(monkeypatch):
    """m = 0.99 has no crossing; the anchor is the largest slope's height 0.8 V with slope
    0.99 (the central difference over 4 mV reads m (1 - 0.004^2 / 7.68), 2e-6 low), and at vdd
    the entry is P(0.8) + 0.99 x 0.8 = 0.99 x 0.533333 + 0.792 = 1.32 V. m = 1.01 crosses at
    0.8 - 0.8 sqrt(1 - 1/1.01) = 0.720397 V, rounded to 3688 / 8192 of vdd = 0.7203125 V; at vdd
    1.01 (0.7203125 - (0.512 - 0.0796875^3) / 1.92) + 0.8796875 = 0.4584485 + 0.8796875 =
    1.338136 V. Both tend to 4/3 V as m -> 1: the two differ by 0.0181 V, while a column written
    direct up to vdd at m = 0.99 would read P(vdd) = 0.99 x 1.066667 = 1.056 V, 0.28 V away."""
    _, under = column(monkeypatch, p_fold(0.99), w_lin)
    _, over = column(monkeypatch, p_fold(1.01), w_lin)
    a, b = under.anchor, over.anchor
    assert not a.crossing and a.h == pytest.approx(0.8, abs=1e-12)
    assert a.s == pytest.approx(0.99, abs=1e-5)
    assert b.crossing and b.s == 1.0 and b.h == pytest.approx(0.7203125, abs=1e-12)
    assert under.value(VDD)[0] == pytest.approx(1.32, abs=1e-5)
    assert over.value(VDD)[0] == pytest.approx(0.4584485 + 0.8796875, abs=2e-6)
    assert abs(over.value(VDD)[0] - under.value(VDD)[0]) == pytest.approx(0.0181, abs=5e-4)
    assert under.failure is None and over.failure is None


def test_no_continuation_where_the_slope_rises_to_the_end_or_falls_from_zero(monkeypatch):
    """dP/dh = 0.5 + 0.3 h / 1.6 rises to vdd without reaching 1, and 0.8 - 0.3 h / 1.6
    falls from h = 0: no anchor, every entry direct; at vdd P = 0.8 + 0.24 = 1.04 V and
    1.28 - 0.24 = 1.04 V, the run at vdd."""
    _, rise = column(monkeypatch, lambda h: 0.5 * h + 0.15 * h * h / 1.6, w_lin)
    _, fall = column(monkeypatch, lambda h: 0.8 * h - 0.15 * h * h / 1.6, w_lin)
    for col in (rise, fall):
        assert col.anchor is None and col.failure is None and col.search.clipped
        assert col.value(VDD)[0] == pytest.approx(1.04, abs=1e-12)
        assert col.direct_limit() == math.inf


# the width continuation
def fit_runs(h_a, w_a, ws, ps=(0.3, 0.3, 0.3, 0.3)):
    """Runs at the anchor and at its four fit heights h_a - j vdd/64 (j = 1..4), widths in ps."""
    r = {hkey(h_a): (0.4, w_a * PS)}
    for j, (w, p) in enumerate(zip(ws, ps), start=1):
        r[hkey(h_a - j * VDD / 64)] = (p, w * PS)
    return r


def test_width_linear_form_by_hand_least_squares():
    """Fit heights 0.775, 0.75, 0.725, 0.7 V with W 60, 56, 53, 49 ps: about the means (0.7375
    V, 54.5 ps) sum dx dy = 2 (0.0375 x 5.5 + 0.0125 x 1.5) = 0.45 ps V and sum dx^2 = 0.003125
    V^2: b = 144 ps/V (not the end secant 146.7, nor the nearest pair's 160). W(h_a) = 63 ps,
    so W(1.0 V) = 63 + 144 x 0.2 = 91.8 ps."""
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 63, (60, 56, 53, 49)), VDD)
    assert [h for h, _ in a.fit] == pytest.approx([0.775, 0.75, 0.725, 0.7], abs=1e-12)
    assert a.b["linear"] == pytest.approx(144 * PS, rel=1e-9)
    assert a.width(1.0, "linear") == pytest.approx(91.8 * PS, rel=1e-9)


def test_width_log_form_by_hand_least_squares():
    """ln W at 0.7, 0.725, 0.75, 0.775 V = ln 50 ps + 0, 0.1, 0.18, 0.3: about the mean 0.145,
    sum dx dy = 0.0375 (0.145 + 0.155) + 0.0125 (0.045 + 0.035) = 0.01225, sum dx^2 = 0.003125:
    b = 3.92 / V. W(h_a) = 70 ps, so W(1.0 V) = 70 exp(3.92 x 0.2) = 70 x 2.190218 = 153.315 ps."""
    ws = [50 * math.exp(x) for x in (0.3, 0.18, 0.1, 0.0)]        # j = 1..4, 0.775 V down
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 70, ws), VDD)
    assert a.b["log"] == pytest.approx(3.92, rel=1e-9)
    assert a.width(1.0, "log") == pytest.approx(153.315 * PS, rel=1e-5)
    assert a.width(1.0) == a.width(1.0, propagation.WIDTH_CONTINUATION)


def test_width_fit_leaves_out_heights_under_the_floor_and_needs_two():
    """A fit height whose P is under 1e-4 vdd = 0.16 mV has no half level to resolve: left out
    at 0.159 mV, kept at 0.161 mV. With 0.7 V left out the fit is over 0.775, 0.75, 0.725 V
    (60, 56, 53 ps): about (0.75, 56.333) sum dx dy = 0.025 x 7 = 0.175, sum dx^2 = 0.00125: 140
    ps/V. Two heights left is a fit; one left (three under the floor, or an anchor at 0.04 V whose
    only fit height above 0 is 0.015 V) leaves the anchor unfitted: the held width stands, the
    fitted forms raise a ContinuationError with the reason; a missing run is a ContinuationError."""
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 63, (60, 56, 53, 49),
                                             (0.3, 0.3, 0.3, 1.59e-4)), VDD)
    assert len(a.fit) == 3 and a.b["linear"] == pytest.approx(140 * PS, rel=1e-9)
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 63, (60, 56, 53, 49),
                                             (0.3, 0.3, 0.3, 1.61e-4)), VDD)
    assert len(a.fit) == 4 and a.b["linear"] == pytest.approx(144 * PS, rel=1e-9)
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 63, (60, 56, 53, 49),
                                             (0.3, 0.3, 1e-5, 1e-5)), VDD)
    assert len(a.fit) == 2 and a.b["linear"] == pytest.approx(4 / 0.025 * PS, rel=1e-9)
    a = make_anchor(0.8, 1.0, True, fit_runs(0.8, 63, (60, 56, 53, 49),
                                             (0.3, 1e-5, 1e-5, 1e-5)), VDD)
    assert a.b == {} and "1 fit heights" in a.unfitted
    assert a.width(1.2, "held") == pytest.approx(63 * PS)
    for m in ("log", "linear"):
        with pytest.raises(ContinuationError, match="1 fit heights"):
            a.width(1.2, m)
        assert "1 fit heights" in a.out_of_range(VDD, m)
    low = {hkey(0.04): (0.01, 20 * PS), hkey(0.015): (0.005, 18 * PS)}
    a = make_anchor(0.04, 1.0, True, low, VDD)
    assert a.b == {} and "1 fit heights" in a.unfitted
    two = {hkey(0.06): (0.01, 20 * PS), hkey(0.035): (0.005, 18 * PS), hkey(0.01): (0.004, 17 * PS)}
    assert len(make_anchor(0.06, 1.0, True, two, VDD).fit) == 2
    r = fit_runs(0.8, 63, (60, 56, 53, 49))
    del r[hkey(0.75)]
    with pytest.raises(ContinuationError, match="no run at the fit height 0.750000"):
        make_anchor(0.8, 1.0, True, r, VDD)
    r = fit_runs(0.8, 63, (60, 56, 53, 49))
    del r[hkey(0.8)]
    with pytest.raises(ContinuationError, match="no run at the anchor"):
        make_anchor(0.8, 1.0, True, r, VDD)


def test_column_with_too_few_fit_heights_carries_the_failure(monkeypatch):
    """P = h^2 / 0.06 crosses unity gain at 0.03 V (anchor 154 / 8192 of vdd = 0.030078125 V):
    its only fit height above 0 is 0.005078 V, so the column has no fitted width continuation.
    Written in a fitted form (log) it carries the reason as its failure (the build lists it and
    leaves the cell out), never a continuation from one run; written held (the build's form) it
    has no failure and its width above the anchor is W(h_a)."""
    build_form(monkeypatch, "log")
    _, col = column(monkeypatch, lambda h: h * h / 0.06, w_lin)
    assert not col.search.clipped
    assert col.anchor.h == pytest.approx(0.030078125)
    assert "1 fit heights with a width below 0.03008 V" in col.failure
    build_form(monkeypatch, "held")
    _, col = column(monkeypatch, lambda h: h * h / 0.06, w_lin)
    assert col.failure is None
    assert col.value(0.5)[1] == col.anchor.w == col.runs[hkey(col.anchor.h)][1]


def anchor(h=0.8, p=0.4, w=20.0, s=1.0, b_lin=0.0, b_log=0.0):
    return Anchor(h, p, w * PS, s, [], {"linear": b_lin * PS, "log": b_log}, True)


def test_linear_width_reaching_zero_below_vdd_is_a_failure():
    """W(h_a) = 20 ps at 0.8 V with dW/dh = -25 ps/V reaches 0 at vdd exactly (20 - 25 x 0.8):
    a failure ("at or below 0"); -24.9 ps/V leaves 0.08 ps at vdd: inside. -200 ps/V reaches 0
    at 0.9 V, named in the reason; the log form of the same anchor stays in range (never 0)."""
    assert anchor(b_lin=-25.0).out_of_range(VDD, "linear") is not None
    assert anchor(b_lin=-24.9).out_of_range(VDD, "linear") is None
    why = anchor(b_lin=-200.0).out_of_range(VDD, "linear")
    assert "linear width continuation reaches 0 at 0.9000 V, below vdd" in why
    assert anchor(b_lin=-200.0, b_log=-5.0).out_of_range(VDD, "log") is None
    # reported, never floored: the continued width itself is negative at vdd
    assert anchor(b_lin=-200.0).width(VDD, "linear") == pytest.approx(-140 * PS)


def test_peak_continued_past_vdd_is_a_failure():
    """P(h_a) = 0.8 V at 0.8 V with slope 1 reaches vdd exactly at vdd: inside; 0.800001 V
    reaches 1.600001 V: past vdd, named. A slope of 0.99 from 0.81 V reaches 1.602 V: past."""
    assert anchor(p=0.8).out_of_range(VDD, "log") is None
    assert "past vdd" in anchor(p=0.800001).out_of_range(VDD, "log")
    assert "past vdd" in anchor(p=0.81, s=0.99).out_of_range(VDD, "linear")
    assert anchor(p=0.8, s=0.99).out_of_range(VDD, "linear") is None


def test_column_with_a_linear_width_reaching_zero_carries_the_failure(monkeypatch):
    """The quadratic column with W = 100 ps (1 - h / 1 V): the fit slope is -100 ps/V exactly,
    W(h_a) = 23.0078 ps, so the linear form reaches 0 at h_a + 0.230078 = 1.0 V, below vdd: in
    the linear form the column carries that failure (its anchor kept, the value not floored);
    in the log form the same column is in range."""
    w = lambda h: 100 * PS * (1 - h)
    build_form(monkeypatch, "linear")
    _, col = column(monkeypatch, p_quad, w)
    assert col.anchor is not None and col.anchor.b["linear"] == pytest.approx(-100 * PS, rel=1e-9)
    assert "reaches 0 at 1.0000 V" in col.failure
    assert col.value(1.2)[1] == pytest.approx(-20 * PS, rel=1e-6)
    build_form(monkeypatch, "log")
    _, col = column(monkeypatch, p_quad, w)
    assert col.failure is None


# the gate on one step of the anchor
def test_step_change_by_hand():
    """Linear form. a: 50 ps at 0.8 V, 100 ps/V; a2 one step up (0.8001953125 V). Same slope,
    W(a2) 1.26 ps above a's line there (a's 50.01953 ps, half its bound 1.25049 ps): 1.0076, the
    end at a2 the larger (at vdd 1.26 / 3.25); 1.24 ps: 0.9916. On a's line at a2 with slope
    104.07 ps/V: at vdd 4.07 x 0.7998047 = 3.25521 ps of 3.25 (a's 130 ps): 1.0016, the end at
    vdd the larger; 104.06: 3.24722 / 3.25 = 0.99914."""
    a = anchor(w=50.0, b_lin=100.0)
    h2 = 0.8 + STEP8192
    on_line = 50.01953125
    for dw, want in ((1.26, 1.26 / 1.2504882812), (1.24, 1.24 / 1.2504882812)):
        a2 = anchor(h=h2, w=on_line + dw, b_lin=100.0)
        assert step_change(a, a2, VDD, "linear") == pytest.approx(want, rel=1e-6)
    assert step_change(a, anchor(h=h2, w=on_line + 1.26, b_lin=100.0), VDD, "linear") > 1.0
    assert step_change(a, anchor(h=h2, w=on_line + 1.24, b_lin=100.0), VDD, "linear") < 1.0
    for db, want in ((4.07, 4.07 * 0.7998046875 / 3.25), (4.06, 4.06 * 0.7998046875 / 3.25)):
        a2 = anchor(h=h2, w=on_line, b_lin=100.0 + db)
        assert step_change(a, a2, VDD, "linear") == pytest.approx(want, rel=1e-6)
    assert step_change(a, anchor(h=h2, w=on_line, b_lin=104.07), VDD, "linear") > 1.0
    assert step_change(a, anchor(h=h2, w=on_line, b_lin=104.06), VDD, "linear") < 1.0


def test_step_change_log_form_by_hand():
    """Log form, 1 / V: a2's width 2.51% (2.49%) above a's continuation at a2, both with the
    same slope, so 2.51% (2.49%) everywhere: 1.004 (0.996) of half the bound (2.5%)."""
    a = anchor(w=50.0, b_log=1.0)
    h2 = 0.8 + STEP8192
    for x in (0.0251, 0.0249):
        a2 = anchor(h=h2, w=50 * math.exp(0.0001953125) * (1 + x), b_log=1.0)
        assert step_change(a, a2, VDD, "log") == pytest.approx(x / 0.025, rel=1e-6)


def test_r10_gate_fails_a_column_whose_width_jumps_in_one_step(monkeypatch):
    """Widths 10% wider on every odd multiple of vdd/8192 (a garbled width record): the anchor
    at 3942 steps and its fit heights (128 steps apart) read 50 ps, the second anchor at 3943
    and its fit heights 55 ps; both fits are flat, so the continuation moves 5 ps, 4.00 times
    half the bound (1.25 ps), at both ends: the column fails the gate on one step of the anchor.
    The same column with a smooth width passes."""
    def w_jump(h):
        return 50 * PS * (1.1 if round(h / STEP8192) % 2 else 1.0)
    _, col = column(monkeypatch, p_quad, w_jump)
    assert col.anchor.h == pytest.approx(H_A, abs=1e-12)
    assert col.anchor.w == pytest.approx(50 * PS) and col.anchor2.w == pytest.approx(55 * PS)
    assert "moves 4.00 times half the width bound" in col.failure and "R10" in col.failure
    _, col = column(monkeypatch, p_quad, w_lin)
    assert col.failure is None
    assert step_change(col.anchor, col.anchor2, VDD) < 0.01


# garbled or missing records
def test_value_below_the_anchor_without_a_run_fails(monkeypatch):
    """An entry at or below the anchor is a run: a height never run is a KeyError naming the
    column and the height, never an interpolation; above the anchor the continuation needs none."""
    _, col = column(monkeypatch, p_quad, w_lin)
    with pytest.raises(KeyError, match="has no run at 0.512345 V"):
        col.value(0.512345)
    assert col.missing([0.512345, 1.2]) == [0.512345]
    col.value(1.2)


CASE_VL = Case("A", "Y", "VL", {}, 0.0, VDD, "+")
CTX = SimpleNamespace(vdd=VDD, t_si=lambda t: t * 1e-9, c_si=lambda c: c * 1e-12)


class FakeSession:
    """Answers each run with the values a width run prints (immunity.tran), made up here:
    extreme 1.0 V (P = 0.6 V), half-level crossing indices j1, j2 of n samples, i1, i2 clamped as
    the deck's expressions clamp them, and dd at the end (positive: still past the half level)."""

    def __init__(self, j1, j2, dend, n=100):
        self.j1, self.j2, self.dend, self.n = j1, j2, dend, n
        self.trans = []

    def run(self, tran):
        self.trans.append(tran)
        n, j1, j2 = self.n, self.j1, self.j2
        i1 = j1 - (j1 > n - 1) * (j1 - n + 1) + (j1 < 1) * (1 - j1)
        i2 = j2 - (j2 > n - 2) * (j2 - n + 2)
        return {"ext": 1.0, "vend": VDD - 0.001, "n": n, "j1": j1, "j2": j2, "i1": i1, "i2": i2,
                "tw1": 100e-12, "tw2": 180e-12, "dend": self.dend}


def test_measure_peak_reads_a_width_and_refuses_clamped_crossings():
    """A good record gives (0.6 V, 1 run, 80 ps). Crossings clamped at the run's ends (the first
    at sample 0, or the last at the final sample) are a SearchError, not a width."""
    got = immunity.measure_peak(CTX, FakeSession(10, 50, -0.1), CASE_VL, 0.9, 0.32, 0.05, 0.05,
                                width=True)
    assert got == (pytest.approx(0.6), 1, pytest.approx(80e-12))
    for j1, j2 in ((0, 50), (10, 99)):
        with pytest.raises(SearchError, match="half-level crossings not inside the run"):
            immunity.measure_peak(CTX, FakeSession(j1, j2, -0.1), CASE_VL, 0.9, 0.32, 0.05, 0.05,
                                  width=True)


def test_width_run_never_back_inside_the_half_level_fails():
    """An output still past its half level at the end of every window (1, 4, 16, 64 times) is a
    SearchError after the fourth run, each window longer than the one before."""
    s = FakeSession(10, 99, 0.05)
    with pytest.raises(SearchError, match="not back inside its half level"):
        immunity.measure_peak(CTX, s, CASE_VL, 0.9, 0.32, 0.05, 0.05, width=True)
    assert len(s.trans) == len(immunity.WINDOW_MULTS) == 4
    stops = [t.tstop for t in s.trans]
    assert all(b > a for a, b in zip(stops, stops[1:]))


# the height axis and the error rule
def test_place_axis_holds_every_truth_point_and_gathers_at_a_bend(monkeypatch):
    """Two columns: the quadratic one (runs and its continuation above 0.769921875 V) and a bend,
    P = 0.9 max(0, h - 0.61) on runs every vdd/512, W = 40 ps where P is past the floor. The
    placed axis (the same with the columns in either order) has a height within vdd/512 of the
    bend, and every truth point of each column lies within half the bound (point_ratio <= 1) of
    the interpolant through the axis heights: read from the truth's piecewise-linear curve as
    placed, and, for the quadratic column, again from its own runs once LoadRuns.fill has run
    the axis heights it lacked (the bend column's axis heights are among its runs already)."""
    lr, quad = column(monkeypatch, p_quad, w_lin)
    hs = [hkey(k * VDD / 512) for k in range(513)]
    bend = Column(0.64, 0.05, None, {h: (0.9 * max(0.0, h - 0.61),
                                         40 * PS if 0.9 * (h - 0.61) >= 1.6e-4 else 0.0)
                                     for h in hs}, None, None)
    axis = place_axis([quad, bend], [0.0, VDD], VDD)
    assert place_axis([bend, quad], [0.0, VDD], VDD) == axis
    assert axis[0] == 0.0 and axis[-1] == VDD and all(b > a for a, b in zip(axis, axis[1:]))
    assert min(abs(h - 0.61) for h in axis) <= VDD / 512
    assert len(axis) < propagation.MAX_AXIS

    def worst(col, read):
        t = np.array(col.truth(VDD))
        pa = [read(col, h, t)[0] for h in axis]
        wa = [read(col, h, t)[1] for h in axis]
        return max(point_ratio(p, w, np.interp(h, axis, pa), np.interp(h, axis, wa))
                   for h, p, w in t)

    def placed(col, h, t):
        return np.interp(h, t[:, 0], t[:, 1]), np.interp(h, t[:, 0], t[:, 2])
    assert worst(quad, placed) <= 1.0 and worst(bend, placed) <= 1.0
    lr.fill(quad, axis)
    assert quad.missing(axis) == []
    assert worst(quad, lambda col, h, t: col.value(h)) <= 1.0


def test_point_ratio_just_inside_and_past_half_the_bound():
    """Half the bound: peaks 2.5% or 10 mV, widths 2.5% or 1 ps, widths judged only where the
    direct peak is at least 20 mV; table values above and below the direct one."""
    for sgn in (1, -1):
        assert point_ratio(1.0, 100 * PS, 1.0 + sgn * 0.0249, 100 * PS) < 1.0
        assert point_ratio(1.0, 100 * PS, 1.0 + sgn * 0.0251, 100 * PS) > 1.0
        assert point_ratio(0.1, 100 * PS, 0.1 + sgn * 0.0099, 100 * PS) < 1.0
        assert point_ratio(0.1, 100 * PS, 0.1 + sgn * 0.0101, 100 * PS) > 1.0
        assert point_ratio(1.0, 100 * PS, 1.0, (100 + sgn * 2.49) * PS) < 1.0
        assert point_ratio(1.0, 100 * PS, 1.0, (100 + sgn * 2.51) * PS) > 1.0
        assert point_ratio(0.1, 20 * PS, 0.1, (20 + sgn * 0.99) * PS) < 1.0
        assert point_ratio(0.1, 20 * PS, 0.1, (20 + sgn * 1.01) * PS) > 1.0
    # the width judged from a direct peak of 20 mV, not below
    assert point_ratio(0.0199, 20 * PS, 0.0199, 60 * PS) == 0.0
    assert point_ratio(0.0201, 20 * PS, 0.0201, 60 * PS) == pytest.approx(40.0)
    assert point_ratio(0.0199, 20 * PS, 0.0299, 20 * PS) == pytest.approx(1.0)


# the written tables
def test_written_3d_table_in_liberty_order():
    """Values: one string per (index_1, index_2) pair, index_2 fastest, each over index_3."""
    v = np.arange(2 * 3 * 2, dtype=float).reshape(2, 3, 2)
    t = Table([[0.01, 0.02], [0.0, 0.5, 1.6], [0.001, 0.1]], v)
    lines = "\n".join(_table("propagated_noise_height_low", propagation_template_name(t), t, ""))
    assert 'propagated_noise_height_low ("propagation_template_2x3x2")' in lines
    assert 'index_3("0.001, 0.1")' in lines
    strings = lines.split("values(")[1]
    assert strings.index('"0, 1"') < strings.index('"2, 3"') < strings.index('"6, 7"')


def test_3d_table_trilinear_interpolation():
    """A 2x3x2 table read between its points: at (0.015, 0.25, 0.0505) the weights are 1/2 in
    each axis over the first cell, so the value is the mean of its eight corners (v = 6 i + 2 j +
    k): (0 + 1 + 2 + 3 + 6 + 7 + 8 + 9) / 8 = 4.5; at (0.0175, 1.05, 0.001) 3/4 of the width
    step, half the second height step, load 0: 6 x 0.75 + 2 x 1.5 + 0 = 7.5."""
    v = np.array([[[6 * i + 2 * j + k for k in range(2)] for j in range(3)] for i in range(2)],
                 dtype=float)
    t = Table([[0.01, 0.02], [0.0, 0.5, 1.6], [0.001, 0.1]], v)
    assert t(0.015, 0.25, 0.0505) == pytest.approx(4.5)
    assert t(0.0175, 1.05, 0.001) == pytest.approx(7.5)


def test_which_tables_a_build_asks_for():
    """None without --propagation; every input and both noise types with it alone; a named
    table only where the cell has that input."""
    from stray_pulse.build import propagation_wanted
    inv, a21 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"
    infos = {inv: SimpleNamespace(inputs=["A"]), a21: SimpleNamespace(inputs=["A1", "A2", "B1"])}
    assert propagation_wanted(None, [inv, a21], infos) == set()
    assert len(propagation_wanted([], [inv, a21], infos)) == 8
    assert propagation_wanted(["A1:VH"], [inv, a21], infos) == {(a21, "A1", "VH")}
    assert propagation_wanted(["inv_8:A:VL"], [inv, a21], infos) == {(inv, "A", "VL")}


# whole table on a synthetic cell
def synthetic_cell(w, load):
    """P = c h^3 with c rising with width and falling with load (a unity-gain point at
    h = 1/sqrt(3c) where that is below vdd, none at narrow widths on heavy loads); W = the input
    width plus a delay growing with load and a dip near 0.7 V that moves with width, so the
    centre checks miss and the passes split cells."""
    c = 0.9 * w / (w + 0.08) / (1 + 8 * load)
    dip = 0.6 + 0.1 * w / (w + 0.1)
    return (lambda h: c * h ** 3,
            lambda h: (w + 0.05 + 0.4 * load) * 1e-9 * (1 - 0.3 * math.exp(-((h - dip) / 0.05) ** 2)))


def test_build_table_passes_on_a_synthetic_cell(monkeypatch):
    """build_table end to end on the synthetic cell, its sessions and runs stood in: at least
    two centre passes (the dip makes the first miss); every written entry is its column's value
    (direct at or below the column's anchor, continued above); every centre, edge and grid column
    of every pass holds a run at every axis height at or below its anchor (an earlier pass's
    centre or edge filled with the heights added since: the check of a later pass reads them),
    so nothing raises; the seeds for the immunity table are the columns' searches; one session a
    load, all on the first one's cache store (a store each read the cache file once a load: 14 GB
    in the pilot)."""
    def measure_peak(ctx, session, case, h, w, load, load_last, width=False):
        P, W = synthetic_cell(w, load)
        return max(P(h), 0.0), 1, W(h)
    monkeypatch.setattr(immunity, "measure_peak", measure_peak)
    monkeypatch.setattr(immunity, "quiet_check", lambda *a: 0.0)
    monkeypatch.setattr(immunity, "circuit", lambda ctx, cell, case: ({}, {}))

    opened = []

    class NoSession:
        starts = 0

        def __init__(self, *a, store=None, **k):
            # every load's session after the first is handed the first one's store
            assert store is (opened[0].store if opened else None)
            self.store = object() if store is None else store
            opened.append(self)

        def close(self):
            pass
    monkeypatch.setattr(propagation, "Session", NoSession)
    ctx = SimpleNamespace(vdd=VDD, t_si=lambda t: t * 1e-9, t_lib=lambda t: t / 1e-9,
                          runner=SimpleNamespace(log=lambda s: None),
                          corner=SimpleNamespace(name="ss_125C_1v60"))
    case = SimpleNamespace(pin="A", noise="VL", state={})
    cell = SimpleNamespace(short="syn", name="synthetic")
    pt = propagation.build_table(ctx, cell, case, [0.01, 0.02], [0.0005, 0.005, 0.05, 0.5])
    assert len(opened) >= len(pt.height.axes[2]) and pt.store is opened[0].store
    assert pt.passes >= 2 and len(pt.centre_checks) == pt.passes
    ws, hs, ls = pt.height.axes
    assert hs[0] == 0.0 and hs[-1] == pytest.approx(VDD)
    for (w, l), s in pt.immunity_seeds.items():
        assert isinstance(s, immunity.Search)
    assert {(w, l) for w in ws for l in ls} <= set(pt.immunity_seeds)
    assert pt.columns == len(pt.immunity_seeds) and pt.failures == []
    # spot entries against the columns' own definition
    for i, w in list(enumerate(ws))[::3]:
        for k, l in enumerate(ls):
            P, W = synthetic_cell(w, l)
            a = next(x for x in pt.anchors if x[0] == w and x[1] == l)
            for j, h in list(enumerate(hs))[::4]:
                if h == 0.0:
                    want_p, want_w = 0.0, 0.0          # the quiet run: no glitch, no width
                elif a[2] is None or h <= a[2] + 1e-12:
                    want_p, want_w = P(h), W(h)
                else:
                    want_p, want_w = a[3] + (h - a[2]), a[4]
                assert pt.height.values[i, j, k] == pytest.approx(max(want_p, 0.0), abs=1e-12)
                assert pt.width.values[i, j, k] * 1e-9 == pytest.approx(want_w, rel=1e-9)


@pytest.mark.parametrize("dp, dw_ps, settled", [
    (0.0099, 0.0, True), (0.0101, 0.0, False),      # peak 0.3 V: half the bound is 10 mV
    (0.0, 5.12, True), (0.0, 5.14, False),          # width: d <= 2.5% of (200 + d) ps: 5.128 ps
])
def test_columns_settled_at_half_the_bound(dp, dw_ps, settled):
    """Column b at twice a's width repeats a when, at every vdd/32 height, the peaks differ by at
    most half the bound (max(2.5%, 10 mV) of b's peak: 10 mV for P = 0.3 V) and b's width differs
    from a's scaled by 2 by at most half the width bound of b's width (max(2.5%, 1 ps)): with a's
    100 ps scaled to 200 ps and b at 200 + d ps, d <= 0.025 (200 + d), d <= 5.128 ps. b's peak is
    off by dp, or its width by d, at one height only, 0.8 V; the peak is 0.3 V at every height
    above 0."""
    hs = [k * VDD / 32 for k in range(33)]

    def col(w, p_off, w_ps, w_off):
        runs = {hkey(0.0): (0.0, 0.0)}
        for h in hs[1:]:
            bump = abs(h - 0.8) < 1e-9
            runs[hkey(h)] = (0.3 + (p_off if bump else 0.0), (w_ps + (w_off if bump else 0.0)) * PS)
        return Column(w, 0.05, None, runs, None, None)
    a = col(0.32, 0.0, 100.0, 0.0)
    b = col(0.64, dp, 200.0, dw_ps)
    assert propagation.columns_settled(a, b, VDD) is settled
