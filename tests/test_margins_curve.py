# ------------------------------------------------------------------------------------------
# test_margins_curve.py  DC margins from synthetic transfer curves
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from stray_pulse import bench
from stray_pulse.margins import CurveError, Margins, from_curve, per_input, unity_at_delta

VDD, K = 1.8, 10.0
X = np.linspace(0.0, VDD, 1801)                      # 1 mV steps


def tanh_inv(x):
    return VDD / 2 * (1 - np.tanh(K * (x - VDD / 2)))


# dvout/dvin = -VDD*K/2 * sech^2(K(x - VDD/2)); |g| = 1 where cosh(z) = sqrt(VDD*K/2) = 3
Z = math.acosh(math.sqrt(VDD * K / 2))               # acosh(3)
VIL, VIH = VDD / 2 - Z / K, VDD / 2 + Z / K
VOH, VOL = float(tanh_inv(VIL)), float(tanh_inv(VIH))   # inverting: VOH = Vout(VIL)


def test_inverting_tanh_against_analytic():
    """Two unity-gain points; VIL, VIH, VOL, VOH, NML and NMH within 1 mV of the analytic ones."""
    m = from_curve(X, tanh_inv(X))
    assert m.inverting and len(m.unity_gain) == 2
    assert m.vil == pytest.approx(VIL, abs=1e-3)
    assert m.vih == pytest.approx(VIH, abs=1e-3)
    assert m.voh == pytest.approx(VOH, abs=1e-3)
    assert m.vol == pytest.approx(VOL, abs=1e-3)
    assert m.nml == pytest.approx(VIL - VOL, abs=1e-3)
    assert m.nmh == pytest.approx(VOH - VIH, abs=1e-3)


def test_falling_sweep_order_same_margins():
    """The same samples in falling order give the same margins within 1 uV."""
    a = from_curve(X, tanh_inv(X))
    b = from_curve(X[::-1], tanh_inv(X)[::-1], sweep="falling")
    for f in ("vil", "vih", "vol", "voh", "nml", "nmh"):
        assert getattr(b, f) == pytest.approx(getattr(a, f), abs=1e-6)


def test_non_inverting_curve():
    """vdd minus the inverter curve is non-inverting: VOL = Vout(VIL), VOH = Vout(VIH)."""
    m = from_curve(X, VDD - tanh_inv(X))
    assert not m.inverting
    assert m.vol == pytest.approx(VDD - VOH, abs=1e-3)
    assert m.voh == pytest.approx(VDD - VOL, abs=1e-3)
    assert m.nml == pytest.approx(VIL - (VDD - VOH), abs=1e-3)


def test_no_unity_gain_point_raises():
    """A straight line of slope 0.5 has no unity-gain point."""
    with pytest.raises(CurveError):
        from_curve(X, VDD - 0.5 * X)


def test_three_unity_gain_points_raise():
    """A step cut by the sweep start plus a full step has exactly three |gain| = 1 points."""
    y = 0.45 * (1 - np.tanh(K * X)) + 0.45 * (1 - np.tanh(K * (X - 1.2)))
    # Each step's peak gain is 0.45*K = 4.5; |g| = 1 at cosh(z) = sqrt(4.5) -> z = 1.3826:
    # the first step (centred at 0) crosses once inside the sweep, at 0.138 V; the second at
    # 1.2 -/+ 0.138 V. Between them the shelf's gain is far below 1.
    z = math.acosh(math.sqrt(0.45 * K))
    analytic = [z / K, 1.2 - z / K, 1.2 + z / K]
    assert all(0 < p < VDD for p in analytic) and len(analytic) == 3
    g = np.gradient(y, X)
    assert abs(g[0]) > 1 and abs(g[600]) < 1 and abs(g[-1]) < 1
    with pytest.raises(CurveError, match="3 unity-gain points"):
        from_curve(X, y)


def test_nan_and_short_curves_raise():
    """A curve holding NaN, or one of four samples, raises CurveError."""
    y = tanh_inv(X)
    y[900] = math.nan
    with pytest.raises(CurveError):
        from_curve(X, y)
    with pytest.raises(CurveError):
        from_curve(X[:4], tanh_inv(X[:4]))


def test_per_input_picks_minimum_naming_state():
    """per_input takes the smaller NML and NMH over states, each naming its state, in any order."""
    # a: NML 0.70 - 0.05 = 0.65, NMH 1.75 - 1.20 = 0.55; b: NML 0.60 - 0.05 = 0.55, NMH 0.75
    a = Margins("A1", "A2=1,B1=0", "rising", True, [0.7, 1.2], 0.70, 1.20, 0.05, 1.75)
    b = Margins("A1", "A2=0,B1=0", "rising", True, [0.6, 1.0], 0.60, 1.00, 0.05, 1.75)
    for order in ([a, b], [b, a]):
        d = per_input(order)["A1"]
        assert d["nml"] == (pytest.approx(0.55), "A2=0,B1=0")
        assert d["nmh"] == (pytest.approx(0.55), "A2=1,B1=0")


# unity_at_delta: slope over the criterion's delta
# A piecewise-linear inverting curve: flat at VDD, then falling with slope -A from X0 to X1, then
# flat. Written out in the test: between X0 - d/2 and X0 + d/2 the central difference over d is
# A * (x + d/2 - X0) / d, which is 1 at x = X0 - d/2 + d/A; symmetrically the last point is
# X1 + d/2 - d/A. With d = 4 mV and A = 4: 0.699 V and 0.901 V. A delta taken as 8 mV gives
# 0.698 V, one of 2 mV 0.6995 V, and a slope off by a factor 2 (the difference divided by d/2)
# 0.6985 V: each at least 0.5 mV from the answer.
A_RAMP, X0, X1 = 4.0, 0.7, 0.9


def ramp_inv(x):
    return VDD - A_RAMP * np.clip(x - X0, 0.0, X1 - X0)


def test_unity_at_delta_piecewise_linear_against_written_out_answer():
    """The first and last unity-gain inputs at a delta of 4 mV are X0 - d/2 + d/A and
    X1 + d/2 - d/A (0.699 V and 0.901 V) within 1 uV; at 2 mV they are 0.6995 V and 0.9005 V, so
    the delta is used as the full spacing of the two samples, not as the step on each side."""
    first, last = unity_at_delta(X, ramp_inv(X), 0.004)
    assert first == pytest.approx(0.699, abs=1e-6)
    assert last == pytest.approx(0.901, abs=1e-6)
    first, last = unity_at_delta(X, ramp_inv(X), 0.002)
    assert first == pytest.approx(0.6995, abs=1e-6)
    assert last == pytest.approx(0.9005, abs=1e-6)


def test_unity_at_delta_tanh_against_closed_form():
    """On the tanh inverter the central difference over d at u = x - VDD/2 is
    VDD sinh(Kd) / (d (cosh(2Ku) + cosh(Kd))) (tanh a - tanh b = sinh(a - b) / (cosh a cosh b)),
    so |slope| = 1 where cosh(2Ku) = VDD sinh(Kd) / d - cosh(Kd): the first and last points are
    VDD/2 -/+ u within 10 uV."""
    d = 0.004
    u = math.acosh(VDD * math.sinh(K * d) / d - math.cosh(K * d)) / (2 * K)
    first, last = unity_at_delta(X, tanh_inv(X), d)
    assert first == pytest.approx(VDD / 2 - u, abs=1e-5)
    assert last == pytest.approx(VDD / 2 + u, abs=1e-5)


def test_from_curve_keeps_unity_at_the_slope_delta_in_either_order():
    """Margins.unity_delta is unity_at_delta at bench.SLOPE_DELTA_V (4 mV), the same from rising
    and falling samples: (0.699, 0.901) V on the piecewise-linear curve."""
    assert bench.SLOPE_DELTA_V == 0.004
    for xs in (X, X[::-1]):
        m = from_curve(xs, ramp_inv(xs))
        assert m.unity_delta == pytest.approx((0.699, 0.901), abs=1e-6)


def test_unity_at_delta_needs_an_even_number_of_steps():
    """The delta must be an even number of the curve's steps: 2 and 4 mV on 1 mV steps are taken;
    1, 3 and 4.1 mV fail, and so does a curve too short to hold one difference."""
    y = ramp_inv(X)
    unity_at_delta(X, y, 0.002)
    unity_at_delta(X, y, 0.004)
    for d in (0.001, 0.003, 0.0041):
        with pytest.raises(CurveError, match="not an even number"):
            unity_at_delta(X, y, d)
    with pytest.raises(CurveError):
        unity_at_delta(X[:5], y[:5], 0.004)


def test_unity_at_delta_none_where_the_slope_stays_below_one():
    """A curve whose slope is -c (1 - ((x - 0.9) / 0.9)^2), largest c at 0.9 V: with c = 0.999
    |slope| never reaches 1 (None); with c = 1.001 it does, at 0.9 -/+ 0.9 sqrt(1 - 1/c) =
    0.9 -/+ 0.02845 V (within 50 uV)."""
    def y(c):
        return VDD - c * (X - (X - 0.9) ** 3 / (3 * 0.81))
    assert unity_at_delta(X, y(0.999), 0.004) is None
    u = 0.9 * math.sqrt(1 - 1 / 1.001)
    assert unity_at_delta(X, y(1.001), 0.004) == pytest.approx((0.9 - u, 0.9 + u), abs=5e-5)


def test_unity_at_delta_unevenly_stepped_curve_fails():
    """A curve that is not evenly stepped fails rather than giving a point: one sample moved by
    0.4 mV next to the first unity-gain point (a sweep that lost or moved a sample)."""
    x = X.copy()
    x[699] += 0.0004
    with pytest.raises(CurveError):
        unity_at_delta(x, ramp_inv(x), 0.004)


def test_unity_at_delta_value_not_a_number_fails():
    """A curve holding an output value that is not a number (at the knee X0) fails rather than
    giving a point."""
    y = ramp_inv(X)
    y[700] = math.nan
    with pytest.raises(CurveError):
        unity_at_delta(X, y, 0.004)
