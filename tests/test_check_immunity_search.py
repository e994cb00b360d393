# ------------------------------------------------------------------------------------------
# test_check_immunity_search.py  Check's unity-gain search on closed-form curves
# ------------------------------------------------------------------------------------------
import math

import pytest

from stray_pulse import check_immunity as ci
from stray_pulse.check_immunity import Curve

VDD = 1.6
STEP = VDD / 1000                        # the check's grid step at this vdd, 1.6 mV
D = 0.006                                # the check's slope delta, CHECK_DELTA_V


# The check sees P only, through its 6 mV central difference: on a bump A exp(-((h - m)/s)^2) that
# lowers the peak slope by A d^2 / (12 s^2) (the second-order term of the mean over
# [h - d/2, h + d/2]), 2.1e-4 for s = 0.12 V.
def bumps(*bs):
    """P(h) = integral from 0 to h of the sum of A exp(-((x - m)/s)^2), bs = (A, m, s), ..."""
    def p(h):
        return sum(a * s * math.sqrt(math.pi) / 2 * (math.erf((h - m) / s) - math.erf(-m / s))
                   for a, m, s in bs)
    return p


@pytest.mark.parametrize("first, second", [(0.95, 0.97), (0.97, 0.95)])
def test_greater_of_two_slope_maxima_in_either_order(first, second):
    """Maxima under 1 at 0.5 and 1.1 V (s = 0.12 V, tails exp(-25) at the other), either order: no
    unity-gain point; the slope named is 0.97 (1 - 0.006^2 / (12 x 0.12^2)) = 0.96980, less at
    most 0.97 (0.8 mV / 0.12 V)^2 = 4.3e-5 for the grid (1.1 V is 687.5 steps), at the greater
    maximum within one grid step."""
    u = ci.unity_point(Curve(bumps((first, 0.5, 0.12), (second, 1.1, 0.12)), VDD))
    centre = 0.5 if first > second else 1.1
    assert not u.found
    assert abs(u.height - centre) <= STEP, u
    assert u.slope == pytest.approx(0.96980, abs=1e-4), u
    assert f"largest slope {u.slope:.4f} at {u.height:.4f} V" in u.why_none()


@pytest.mark.parametrize("first, second, k_first", [
    # slope 1 at 0.5 - 0.1 sqrt(ln 1.2) = 0.457300 V = 285.81 steps: grid point 286
    (1.2, 1.5, 286),
    # slope 1 at 0.5 - 0.1 sqrt(ln 1.5) = 0.436324 V = 272.70 steps: grid point 273
    (1.5, 1.2, 273),
])
def test_first_of_two_crossings_in_either_order(first, second, k_first):
    """Bands reaching `first` at 0.5 V and `second` at 1.2 V (s = 0.1 V): the first grid point at
    or above the first band's crossing, never the second's (1.136 or 1.157 V). The slope rises
    through 1 at 8.5 or 12.7 per volt (2 x 0.0427 or 0.0637 / 0.1^2): the grid point 0.30 or
    0.48 mV above has about 1.0026 or 1.006, the one below 0.989 or 0.986, far from 1 against
    the central difference's 2e-4."""
    assert 0.5 - 0.1 * math.sqrt(math.log(first)) == pytest.approx(
        {286: 0.457300, 273: 0.436324}[k_first], abs=1e-6)
    u = ci.unity_point(Curve(bumps((first, 0.5, 0.1), (second, 1.2, 0.1)), VDD))
    assert u.found and u.height == pytest.approx(k_first * STEP), u
    assert u.below < 1.0 <= u.slope


def piecewise(slope_at):
    """P(h) of slope 0.2 except `slope_at` over [0.320, 0.384] V, the sixth 64 mV sweep
    interval."""
    a, b = 0.320, 0.384

    def p(h):
        return 0.2 * h + (slope_at - 0.2) * (min(max(h, a), b) - a)
    return p


@pytest.mark.parametrize("slope_at, refined", [(0.401, True), (0.399, False)])
def test_band_floor_just_inside_and_just_past(slope_at, refined):
    """BAND_FLOOR 0.4: a secant maximum of 0.401 is swept again every vdd/200 = 8 mV over
    [0.256, 0.448] V (24 intervals plus the other 22: 46), one of 0.399 is not (25); no secant
    reaches 1."""
    sw = ci.sweep(Curve(piecewise(slope_at), VDD), VDD)
    assert sw.first is None
    inside = [s for a, b, s in zip(sw.pts, sw.pts[1:], sw.sec) if 0.320 <= a and b <= 0.384]
    assert inside and all(s == pytest.approx(slope_at, abs=1e-9) for s in inside)
    if refined:
        assert sw.refined == {5}
        assert len(sw.sec) == 22 + 24
        assert [round(h, 6) for h in sw.pts if 0.256 <= h <= 0.448] == [
            round(0.256 + 0.008 * k, 6) for k in range(25)]
    else:
        assert sw.refined == set()
        assert len(sw.sec) == 25 and len(inside) == 1


def _wiggle(slope, at, width, amp):
    """P(h) = slope x h plus a step of amp volts over [at, at + width]: a run's numerical noise,
    slope + amp / width to a short secant, at most slope + amp / 6 mV to the check."""
    def p(h):
        return slope * h + amp * min(max((h - at) / width, 0.0), 1.0)
    return p


def test_last_interval_is_never_shorter_than_the_slope_spacing():
    """Slope 0.95 with a 0.11 mV wiggle over 1 mV just below the height 0.8578 V (secant 1.06):
    the last interval is at least 6 mV, so fails_at is False; 0.856 V (1.8 mV below) is no sweep
    point, 0.848 V (9.8 mV below) is."""
    p = _wiggle(0.95, 0.8565, 0.001, 0.00011)
    top = 0.8578125
    assert (p(top) - p(0.856)) / (top - 0.856) > 1.0       # the short secant would say 1.01
    c = Curve(p, VDD)
    failed, why = ci.fails_at(c, top)
    assert not failed, why
    sw = ci.sweep(c, top)
    assert sw.pts[-1] == top and top - sw.pts[-2] >= D - 1e-12
    assert 0.856 not in [round(x, 6) for x in sw.pts]


@pytest.mark.parametrize("gap, kept", [(D, True), (D - 0.0001, False)])
def test_sweep_point_just_inside_and_past_the_slope_spacing_below_the_top(gap, kept):
    """A grid point exactly 6 mV below the top is kept; 5.9 mV below, dropped; h = 0 always."""
    c = Curve(lambda h: 0.5 * h, VDD)
    k = 500                                            # 0.8 V on the check's grid
    assert ci._below_top(c, k, c.h(k) + gap) is kept
    assert ci._below_top(c, 0, 0.001) is True
