"""DC noise margins read from synthetic transfer curves, against the analytic unity-gain points."""
import math

import numpy as np
import pytest

from stray_pulse.margins import CurveError, Margins, from_curve, per_input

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
