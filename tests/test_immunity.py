# ------------------------------------------------------------------------------------------
# test_immunity.py  Noise-immunity search and tables on synthetic curves
# ------------------------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq, minimize_scalar

from stray_pulse import immunity
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import EntryFailed, Runner
from stray_pulse.immunity import ABOVE, STEPS, Search, SearchError
from stray_pulse.kit import Kit
from stray_pulse.margins import Margins
from stray_pulse.pipe import TranFailed
from stray_pulse.table import Table

VDD = 1.6
STEP = VDD / STEPS                       # 1.5625 mV


def test_criterion_constants():
    """The slope's delta is 4 mV and the grid vdd/1024: the analytic answers below assume them."""
    assert immunity.DELTA_V == 0.004 and STEPS == 1024


# The search sees only P, quad's integral of s to 1e-14 V, through its 4 mV central difference, as
# it sees ngspice runs; each answer is judged against the analytic one within a grid step.
def synthetic(s, kinks=()):
    """A Curve whose P(h) is the integral of s from 0 to h; each height one 'run'."""
    def peak(h):
        pts = [p for p in kinks if min(0.0, h) < p < max(0.0, h)]
        v, _ = quad(s, 0.0, h, points=pts or None, epsabs=1e-14, epsrel=1e-13, limit=400)
        return v, 1
    return immunity.Curve(peak, VDD)


def gauss(h, centre, sigma):
    return math.exp(-((h - centre) / sigma) ** 2)


def assert_crossing(res, h_star):
    """The written height is the first grid point at or above the analytic crossing h_star: the
    bracket (k_lo, k_hi] holds it and is one grid step wide."""
    assert not res.clipped and res.k_w is None
    assert res.k_hi - res.k_lo == 1
    assert res.k_lo * STEP < h_star <= res.k_hi * STEP, (res, h_star / STEP)


def linear(k_at_one, per_step):
    """A slope that rises linearly by per_step each grid step and is 1 at grid k_at_one."""
    return lambda h: 1.0 + per_step * (h / STEP - k_at_one)


# the neighbours' bracket
def test_bracket_used_where_its_ends_hold_just_inside():
    """Bracket [500, 521] with slope 0.999 at 500 and 1.001 at 521 (a linear slope, crossing at
    510.5): the bracket is used as given (not swept, contradicted 0), the entry is 511, and it
    takes at most two probes for the ends plus three for every halving of the bracket."""
    check = synthetic(linear(510.5, 0.002 / 21))
    assert check.slope(500) == pytest.approx(0.999, abs=1e-9)
    assert check.slope(521) == pytest.approx(1.001, abs=1e-9)
    c = synthetic(linear(510.5, 0.002 / 21))
    res = immunity.find(c, 500, 521)
    assert (res.k_lo, res.k_hi) == (510, 511)
    assert not res.swept and res.contradicted == 0
    assert res.bisections <= 2 + 3 * math.ceil(math.log2(21))
    assert c.runs == 2 * res.bisections        # each probe two transients, none measured twice


def test_bracket_lower_end_just_past_the_limit_is_swept_from_zero():
    """The same bracket with slope 1.001 at its lower end (crossing at 489.5, below the bracket):
    the bracket does not hold, the entry is swept from 0 (contradicted 1) and is 490."""
    c = synthetic(linear(489.5, 0.002 / 21))
    assert c.slope(500) == pytest.approx(1.001, abs=1e-9)
    res = immunity.find(c, 500, 521)
    assert res.swept and res.contradicted == 1
    assert_crossing(res, 489.5 * STEP)
    assert res.k_hi == 490


@pytest.mark.parametrize("k_star, per_step, s_hi", [(531.5, 0.002 / 21, 0.999),
                                                     (700.5, 0.001, 0.8205)],
                         ids=["just-past", "far-past"])
def test_bracket_upper_end_past_the_limit_is_swept_from_zero(k_star, per_step, s_hi):
    """The bracket [500, 521] with slope 0.999 at its upper end (crossing at 531.5, just above
    it), or 0.82 (crossing at 700.5): the written height's slope must reach 1, so the entry is
    swept from 0 (contradicted 1) and written at the crossing."""
    check = synthetic(linear(k_star, per_step))
    assert check.slope(521) == pytest.approx(s_hi, abs=1e-9)
    c = synthetic(linear(k_star, per_step))
    res = immunity.find(c, 500, 521)
    assert c.slope(res.k) >= 1.0, res
    assert res.swept and res.contradicted == 1
    assert_crossing(res, k_star * STEP)


def test_bracket_whose_lower_end_is_well_past_one_is_swept():
    """A bracket [500, 521] on a curve whose slope is already 1 at 300.5 (and 1.4 at 500): swept
    from 0, contradicted 1, written 301, not anywhere in the bracket."""
    c = synthetic(linear(300.5, 0.002))
    res = immunity.find(c, 500, 521)
    assert res.swept and res.contradicted == 1
    assert res.k_hi == 301


def test_bracket_from_known_points_takes_the_tightest_in_both_orders():
    """A crossing-free height at a wider pulse on a lighter load bounds the entry from below, a
    crossing at a narrower pulse on a heavier load from above; the largest lower and the smallest
    upper bound win whatever the order of the known points; a point that is neither wider and
    lighter nor narrower and heavier gives nothing."""
    a = {(2.0, 0.1): Search(500, 501, 5), (4.0, 0.05): Search(520, 521, 5),    # wider, lighter
         (0.5, 0.3): Search(700, 701, 5), (1.0, 0.2): Search(650, 651, 5),     # narrower, heavier
         (0.5, 0.05): Search(10, 11, 5), (4.0, 0.3): Search(900, 901, 5)}      # neither
    for known in (a, dict(reversed(list(a.items())))):
        assert immunity.bracket(known, 1.0, 0.1) == (520, 651)
    assert immunity.bracket({}, 1.0, 0.1) == (0, ABOVE)


def test_bracket_from_contradicting_points_keeps_no_lower_end():
    """Known points that contradict monotony (the lower bound at or above the upper one) leave
    the lower end at 0, in both orders."""
    a = {(2.0, 0.05): Search(700, 701, 5), (0.5, 0.2): Search(599, 600, 5)}
    for known in (a, dict(reversed(list(a.items())))):
        assert immunity.bracket(known, 1.0, 0.1) == (0, 600)


# no crossing within the rails
def assert_plateau_start(res, s, h_top):
    """Beside a fold (FOLD_NEAR <= largest slope < 1) the entry is the start of the run of slope
    >= s_hi - FOLD_EPS below h_top, within one grid step of brentq's."""
    assert res.clipped and res.k_w is not None and immunity.FOLD_NEAR <= res.s_hi < 1.0
    t = res.s_hi - immunity.FOLD_EPS
    h_star = brentq(lambda h: s(h) - t, max(h_top - 0.5, 1e-6), h_top)
    assert abs(res.k * STEP - h_star) <= STEP, (res.k * STEP, h_star)
    return h_star


@pytest.mark.parametrize("m", [0.899, 0.9, 0.999, 1.001])
def test_slope_rising_to_vdd_just_below_one(m):
    """s = m (h/vdd)^2 rises to the end. Below FOLD_NEAR (0.899): no unity-gain point, far
    from the fold: written vdd, clipped. At FOLD_NEAR and just below 1 (0.9, 0.999): beside the
    fold, written at the lowest height of its run of slope >= m - 0.005 (vdd sqrt((m -
    0.005)/m), 1.5960 V at 0.999). Just past 1 (1.001): it reaches 1 at vdd / sqrt(1.001) =
    grid 1023.49, written 1024, not clipped."""
    def s(h):
        return m * (h / VDD) ** 2
    res = immunity.find(synthetic(s))
    if m < immunity.FOLD_NEAR:
        assert res.clipped and res.k == STEPS and (res.k_lo, res.k_hi) == (STEPS, ABOVE)
        assert res.s_hi == pytest.approx(m, abs=1e-4)
    elif m < 1.0:
        assert (res.k_lo, res.k_hi) == (STEPS, ABOVE)
        h = assert_plateau_start(res, s, VDD)
        assert h == pytest.approx(VDD * math.sqrt((m - 0.005) / m), abs=2e-5)
        assert res.k < STEPS
    else:
        assert_crossing(res, VDD / math.sqrt(1.001))
        assert res.k_hi == STEPS


def test_known_clipped_neighbour_far_and_beside_the_fold():
    """A wider pulse on a lighter load with no unity-gain point, far from the fold: where the
    slope here is 0.899 at vdd the entry is written vdd from the slope at vdd alone (two
    transients), without a sweep; at 0.999 it lies beside the fold and is swept from 0 and
    written at its run's start (not contradicted: no crossing); at 1.001 the neighbour does not
    hold (contradicted 1) and the crossing at grid 1023.49 is written 1024."""
    c = synthetic(lambda h: 0.899 * (h / VDD) ** 2)
    res = immunity.find(c, end_known=True)
    assert res.clipped and res.k == STEPS and not res.swept and c.runs == 2
    assert immunity.far_from_fold(res)

    def s(h):
        return 0.999 * (h / VDD) ** 2
    res = immunity.find(synthetic(s), end_known=True)
    assert res.swept and res.contradicted == 0 and not immunity.far_from_fold(res)
    assert_plateau_start(res, s, VDD)
    res = immunity.find(synthetic(lambda h: 1.001 * (h / VDD) ** 2), end_known=True)
    assert res.contradicted == 1
    assert_crossing(res, VDD / math.sqrt(1.001))


@pytest.mark.parametrize("m", [0.85, 0.99, 1.01])
def test_interior_maximum_below_and_beside_the_fold_and_past_1(m):
    """s = m exp(-((h - 0.9 V) / 0.2 V)^2). With m = 0.85 (below FOLD_NEAR) the entry is
    written at its largest slope's height (0.9 V) within one grid step, clipped. With m = 0.99
    (beside the fold) at the lowest height of its run of slope >= 0.985: 0.9 - 0.2 sqrt(ln(0.99
    / 0.985)) = 0.8858 V, below the maximum. With m = 1.01 the first crossing is at 0.9 - 0.2
    sqrt(ln 1.01) = 0.88005 V: the entry beside the fold (0.8858 V) lies within 6 mV of it,
    where the largest slope's height (0.9 V) lay 20 mV above it."""
    def s(h):
        return m * gauss(h, 0.9, 0.2)
    res = immunity.find(synthetic(s))
    if m < immunity.FOLD_NEAR:
        assert res.clipped and res.k_w is not None
        assert abs(res.k * STEP - 0.9) <= STEP
    elif m < 1.0:
        h = assert_plateau_start(res, s, 0.9)
        assert h == pytest.approx(0.9 - 0.2 * math.sqrt(math.log(0.99 / 0.985)), abs=2e-4)
        assert abs(h - (0.9 - 0.2 * math.sqrt(math.log(1.01)))) < 0.006
    else:
        assert_crossing(res, 0.9 - 0.2 * math.sqrt(math.log(1.01)))


@pytest.mark.parametrize("first, second", [(0.85, 0.87), (0.87, 0.85), (0.95, 0.97),
                                           (0.97, 0.95)])
def test_largest_of_two_maxima_is_written_in_either_order(first, second):
    """Two maxima below 1, at 0.5 V and 1.1 V: the entry is taken at the larger, whichever
    comes first: below FOLD_NEAR at its height, within one grid step of the analytic maximum;
    beside the fold (0.95 and 0.97) at the start of the larger one's run of slope >= its
    largest - 0.005."""
    def s(h):
        return first * gauss(h, 0.5, 0.12) + second * gauss(h, 1.1, 0.12)
    centre = 0.5 if first > second else 1.1
    h_max = minimize_scalar(lambda h: -s(h), bounds=(centre - 0.1, centre + 0.1),
                            method="bounded", options={"xatol": 1e-9}).x
    res = immunity.find(synthetic(s))
    assert res.clipped
    if max(first, second) < immunity.FOLD_NEAR:
        assert abs(res.k * STEP - h_max) <= STEP
    else:
        h = assert_plateau_start(res, s, h_max)
        assert h_max - 0.03 < h < h_max


# the first crossing
def test_second_crossing_above_the_first_is_not_returned():
    """Slope bands reaching 1.2 at 0.5 V and 1.5 at 1.2 V (each 0.1 V wide): the entry is the
    first crossing, 0.5 - 0.1 sqrt(ln 1.2) = 0.4573 V."""
    def s(h):
        return 1.2 * gauss(h, 0.5, 0.1) + 1.5 * gauss(h, 1.2, 0.1)
    h1 = brentq(lambda h: s(h) - 1, 0.3, 0.5)
    assert h1 == pytest.approx(0.5 - 0.1 * math.sqrt(math.log(1.2)), abs=1e-6)
    assert_crossing(immunity.find(synthetic(s)), h1)


def test_narrow_band_below_a_slope_of_0_8_is_found():
    """A logistic slope rising to 0.8 about 0.75 V (0.1 V wide) plus a band of 0.9, about 25 mV
    wide at 1, narrower than a sweep step (vdd/16 = 100 mV): no sweep secant reaches 1, the
    band's is a local maximum of at least BAND_FLOOR, the slope from 0.8 V to vdd is below 1, and
    the band's first crossing is found."""
    def s(h):
        return 0.8 / (1 + math.exp(-(h - 0.75) / 0.1)) + 0.9 * gauss(h, 0.75, 0.02)
    sweep = list(range(0, STEPS + 1, immunity.SWEEP_STEP))
    check = synthetic(s, kinks=(0.75,))
    sec = [check.secant(a, b) for a, b in zip(sweep, sweep[1:])]
    assert max(sec) < 1.0
    j = sweep.index(448)                      # the interval 0.7-0.8 V
    assert sec[j] >= immunity.BAND_FLOOR and sec[j] > sec[j - 1] and sec[j] > sec[j + 1]
    assert max(s(k * STEP) for k in range(round(0.8 / STEP), STEPS + 1)) < 1.0
    assert s(VDD) == pytest.approx(0.8, abs=1e-3)
    h1 = brentq(lambda h: s(h) - 1, 0.7, 0.75)
    assert 0.011 < 0.75 - h1 < 0.014
    assert_crossing(immunity.find(synthetic(s, kinks=(0.75,))), h1)


@pytest.mark.parametrize("name, s, k_star", [
    # steep at the top: false position from [1, 1024] would creep up from the bottom
    ("steep at the top", lambda h: 100.0 * (h / VDD) ** 50, STEPS * 0.01 ** (1 / 50)),
    # concave: the crossing near the bottom, the slope 1.8 at the top
    ("concave", lambda h: (max(h, 0.0) / (50.3 * STEP)) ** 0.2, 50.3),
])
def test_probe_count_is_bounded(monkeypatch, name, s, k_star):
    """On curves that defeat false position a bracket of 1023 grid steps closes within
    3 * ceil(log2 1023) = 30 probes (two that do not halve it are followed by a halving); one
    probe fewer allowed than needed fails."""
    res = immunity.find(synthetic(s), 1, STEPS)
    assert_crossing(res, k_star * STEP)
    assert not res.swept and res.contradicted == 0
    assert immunity.MAX_PROBES <= 3 * math.ceil(math.log2(STEPS - 1))
    need = None
    for p in range(1, immunity.MAX_PROBES + 1):
        monkeypatch.setattr(immunity, "MAX_PROBES", p)
        try:
            immunity.find(synthetic(s), 1, STEPS)
        except SearchError as exc:
            assert "probes" in str(exc)
            continue
        need = p
        break
    assert need is not None and need <= 3 * math.ceil(math.log2(STEPS - 1))
    assert res.bisections <= need + 2


def test_search_from_zero_runs_are_bounded():
    """A search from 0 on a smooth curve (slope 1 at 700.5) takes the sweep (every vdd/16: at most
    17 heights) plus two transients for each probe, and no more than 17 + 2 (MAX_PROBES + 2)."""
    c = synthetic(linear(700.5, 0.003))
    res = immunity.find(c)
    assert res.swept and res.contradicted == 0 and res.k_hi == 701
    assert c.runs <= STEPS // immunity.SWEEP_STEP + 1 + 2 * (immunity.MAX_PROBES + 2)


# the sweep over a propagated table's height axis
# An uneven axis on the vdd/512 candidate grid (even k of vdd/1024), sparse at the bottom and
# dense near 0.7 V, as the build's placement leaves it.
AXIS_K = [0, 128, 256, 384, 420, 440, 448, 456, 464, 480, 512, 640, 768, 1024]


def test_axis_sweep_finds_the_crossing_of_the_uniform_sweep():
    """A slope rising linearly to 1 at grid 451.5 (0.7055 V): swept over the axis heights the
    crossing is the same grid step as swept every vdd/32, and the sweep ran the axis heights up
    to the first interval whose secant reaches 1, none above it (464 and up are not run)."""
    s = linear(451.5, 0.004)
    axis = immunity.find(synthetic(s), step=32, pts=AXIS_K)
    uniform = immunity.find(synthetic(s), step=32)
    assert (axis.k_lo, axis.k_hi) == (uniform.k_lo, uniform.k_hi) == (451, 452)
    c = synthetic(s)
    immunity.find(c, pts=AXIS_K)
    run = {round(h / STEP) for h in c.memo}
    assert {0, 128, 256, 384, 420, 440, 448, 456} <= run
    assert not run & {464, 480, 512, 640, 768, 1024}


def test_axis_sweep_band_rule_on_a_wide_interval():
    """The band-rule test's band (about 25 mV wide near 0.74 V) inside the axis interval 384-512
    (0.6-0.8 V) is missed on that axis alone (the next secant, 0.8-1.2 V, is larger) and found,
    swept again every vdd/128, with every vdd/16 added (propagation.sweep_heights)."""
    from stray_pulse.propagation import sweep_heights

    def s(h):
        return 0.8 / (1 + math.exp(-(h - 0.75) / 0.1)) + 0.9 * gauss(h, 0.75, 0.02)
    ks = [0, 128, 256, 384, 512, 768, 1024]
    h1 = brentq(lambda h: s(h) - 1, 0.7, 0.75)
    assert immunity.find(synthetic(s, kinks=(0.75,)), pts=ks).clipped
    merged = sweep_heights([k * STEP for k in ks], VDD)
    assert merged == sorted(set(ks) | set(range(0, STEPS + 1, 64)))
    res = immunity.find(synthetic(s, kinks=(0.75,)), pts=merged)
    assert_crossing(res, h1)
    assert any("band swept again finer" in n for n in res.notes)


@pytest.mark.parametrize("ks", [[0, 128, 512], [128, 1024, 0, -8], [0]])
def test_axis_sweep_refuses_heights_that_do_not_reach_vdd(ks):
    """Axis heights that stop short of vdd, hold one below 0 or hold only 0 are a SearchError:
    a sweep that does not reach vdd cannot say that no crossing lies within the rails."""
    with pytest.raises(SearchError, match="do not rise from above 0 to vdd"):
        immunity.find(synthetic(linear(700.5, 0.003)), pts=ks)


# settle rule and the centre-check rule
def test_settle_index():
    """The first pair of equal written heights with a crossing ends the axis; clipped pairs never
    do (even at equal k), and a column that never settles gives None."""
    S = lambda k: Search(k - 1, k, 5)
    clip = Search(STEPS, ABOVE, 5, clipped=True, k_w=STEPS)
    assert immunity.settle_index([clip, clip, S(900), S(800), S(800), S(800)]) == 4
    assert immunity.settle_index([S(900), S(801), S(800), S(799)]) is None
    assert immunity.settle_index([clip, clip]) is None


def test_centre_error_half_bound_and_one_sided():
    """2.5% of the direct height or 10 mV, whichever is larger, is 1.0 (just past: above 1, just
    inside: below 1, on either side); with a clipped corner only an optimistic table (above the
    direct height) counts; a centre with no unity-gain point gives 0 above and below its written
    height."""
    ctx = _ctx()
    d = Search(767, 768, 5)                      # 1.2 V: 2.5% = 30 mV binds
    h = 768 * STEP
    assert immunity.centre_error(ctx, h + 0.0301, d, False) > 1.0
    assert immunity.centre_error(ctx, h - 0.0301, d, False) > 1.0
    assert immunity.centre_error(ctx, h + 0.0299, d, False) < 1.0
    assert immunity.centre_error(ctx, h - 0.0299, d, False) < 1.0
    small = Search(63, 64, 5)                    # 0.1 V: 10 mV binds
    hs = 64 * STEP
    assert immunity.centre_error(ctx, hs + 0.0101, small, False) > 1.0
    assert immunity.centre_error(ctx, hs - 0.0099, small, False) < 1.0
    assert immunity.centre_error(ctx, h - 0.2, d, True) == 0.0
    assert immunity.centre_error(ctx, h + 0.0301, d, True) > 1.0
    clipped = Search(STEPS, ABOVE, 1, clipped=True, k_w=700)     # written 700 * vdd / 1024
    assert immunity.height(ctx, clipped) == pytest.approx(700 * STEP)
    assert immunity.centre_error(ctx, 700 * STEP - 0.5, clipped, False) == 0.0
    assert immunity.centre_error(ctx, 700 * STEP + 0.0274, clipped, False) == 0.0
    assert immunity.centre_error(ctx, 700 * STEP + 0.0274, clipped, True) == 0.0


def test_one_sided_only_where_a_corner_is_written_vdd():
    """The own check reads the Liberty, where only vdd says "no unity-gain point": an entry with
    none written below vdd (beside the fold, or at a largest slope's height) is two-sided, in
    the build's centre checks as in the check; one written vdd is one-sided."""
    at_vdd = Search(STEPS, ABOVE, 1, clipped=True, k_w=STEPS)
    below = Search(STEPS, ABOVE, 1, clipped=True, k_w=1000, s_hi=0.95)
    crossing = Search(767, 768, 5)
    assert immunity.written_vdd(at_vdd) and not immunity.written_vdd(below)
    assert not immunity.written_vdd(crossing)


# the last width against the .dc unity-gain input
def _ctx(runner=None):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    return Context(kit, corner, shipped, kit.header(shipped), runner)


VL_CASE = immunity.Case("A", "Y", "VL", {}, 0.0, VDD, "+")
VH_CASE = immunity.Case("A", "Y", "VH", {}, VDD, 0.0, "-")
# unity-gain inputs at the slope's delta: rising (VIL 0.700, VIH 0.860), falling (0.730, 0.880).
# VL is judged against the rising VIL, 0.700 V; VH against vdd - the falling VIH, 0.720 V. The
# wrong choices lie 10 mV or more away: rising vdd - VIH 0.740, falling VIL 0.730 (and vdd - VIH
# 0.720 for VL, VIL 0.700 for VH).
RISING = Margins("A", "", "rising", True, [0.66, 0.81], 0.66, 0.81, 0.05, 1.55, None,
                 (0.700, 0.860))
FALLING = Margins("A", "", "falling", True, [0.66, 0.81], 0.66, 0.81, 0.05, 1.55, None,
                  (0.730, 0.880))


def _tail(case, last_row, margins_list=(RISING, FALLING), clipped=()):
    tab = Table([[0.01, 0.02], [0.001, 0.01]], np.array([[1.3, 1.4], last_row]))
    it = immunity.ImmunityTable(case, tab, list(clipped), {})
    return immunity.tail_against_dc(_ctx(), it, list(margins_list))


def test_tail_tolerance_is_the_sum_of_the_resolutions():
    """Two grid steps (end rule, bisection) and the .dc sweep's 1 mV: 4.125 mV at 1.6 V."""
    assert immunity.tail_tolerance(VDD) == pytest.approx(2 * VDD / 1024 + 0.001)
    assert immunity.tail_tolerance(VDD) == pytest.approx(0.004125)


@pytest.mark.parametrize("case, limit", [(VL_CASE, 0.700), (VH_CASE, 0.720)],
                         ids=["VL-against-VIL", "VH-against-vdd-VIH"])
def test_tail_just_inside_passes_just_past_fails_on_either_side(case, limit):
    """A last-width height 0.01 mV inside the tolerance from the limit passes, 0.01 mV past it
    fails, above and below, and the column past the tolerance decides whichever its place; the
    first width's heights are not judged."""
    tol = immunity.tail_tolerance(VDD)
    for sign in (1, -1):
        inside, past = limit + sign * (tol - 1e-5), limit + sign * (tol + 1e-5)
        for row in ([inside, limit], [limit, inside]):
            t = _tail(case, row)
            assert t["ok"], t["line"]
            assert t["dc_limit_v"] == pytest.approx(limit, abs=1e-12)
        for row in ([past, limit], [limit, past]):
            t = _tail(case, row)
            assert not t["ok"], t["line"]
            assert t["worst_diff_v"] == pytest.approx(sign * (tol + 1e-5), abs=1e-9)


def test_tail_vil_and_vih_exchanged_fails():
    """A VH table whose last heights sit on VIL (of either sweep), or on the rising curve's
    vdd - VIH, fails; so does a VL table on vdd - VIH or on the falling curve's VIL."""
    for row in ([0.730, 0.730], [0.700, 0.700], [0.740, 0.740]):
        assert not _tail(VH_CASE, row)["ok"]
    for row in ([0.720, 0.720], [0.740, 0.740], [0.730, 0.730]):
        assert not _tail(VL_CASE, row)["ok"]


def test_tail_without_its_dc_curve_fails():
    """A VH table with no falling .dc curve, a VL table with no rising one, a curve of another
    pin or state, and a curve without unity-gain points at the slope's delta each fail with the
    reason."""
    t = _tail(VH_CASE, [0.72, 0.72], [RISING])
    assert not t["ok"] and "no falling .dc curve" in t["line"]
    t = _tail(VL_CASE, [0.70, 0.70], [FALLING])
    assert not t["ok"] and "no rising .dc curve" in t["line"]
    other = Margins("B", "", "rising", True, [0.66, 0.81], 0.66, 0.81, 0.05, 1.55, None,
                    (0.700, 0.860))
    assert not _tail(VL_CASE, [0.70, 0.70], [other, FALLING])["ok"]
    state = Margins("A", "B=1", "rising", True, [0.66, 0.81], 0.66, 0.81, 0.05, 1.55, None,
                    (0.700, 0.860))
    assert not _tail(VL_CASE, [0.70, 0.70], [state, FALLING])["ok"]
    none = Margins("A", "", "rising", True, [0.66, 0.81], 0.66, 0.81, 0.05, 1.55, None, None)
    assert not _tail(VL_CASE, [0.70, 0.70], [none, FALLING])["ok"]


def test_tail_clipped_entries_are_not_judged():
    """A last-width entry with no unity-gain point within the rails is left out of the
    comparison; a last width with nothing else fails."""
    t = _tail(VL_CASE, [0.70, VDD], clipped=[(0.02, 0.01)])
    assert t["ok"], t["line"]
    t = _tail(VL_CASE, [VDD, VDD], clipped=[(0.02, 0.001), (0.02, 0.01)])
    assert not t["ok"] and "no unity-gain point" in t["line"]


# the per-pin circuit, the window rule and h = 0
def test_f1_a21oi_a1_deck_pulses_a1_alone():
    """The a21oi_1 A1 noise_immunity_low circuit pulses A1 alone; A2 sits at vdd and B1 at 0
    (the preconditioned levels of Shepard and Narayanan, §3.2.2). A run's triangle rises from 0
    by h, its half-height width is the table's width in the header's time unit (0.04 ns -> 40 ps,
    base 80 ps), and the load is the table's in the header's capacitance unit."""
    ctx = _ctx()
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__a21oi_1")
    vl, vh = immunity.cases(cell, "A1", VDD)
    assert (vl.noise, vl.state, vl.quiet_in, vl.quiet_out) == ("VL", {"A2": 1, "B1": 0}, 0.0, VDD)
    assert (vh.noise, vh.state, vh.quiet_in, vh.quiet_out) == ("VH", {"A2": 1, "B1": 0}, VDD, 0.0)
    g, _ = immunity.circuit(ctx, cell, vl)
    src = dict(re.findall(r"^v_(\w+) \w+ 0 pwl\(([^)]*)\)", g["SOURCES"], re.M))
    assert src == {"a1": "0 0 1 0", "a2": "0 1.6 1 1.6", "b1": "0 0 1 0"}
    t = immunity.tran(ctx, vl, 0.5, 0.04, 0.0005, 0.002, 1)
    assert t.alters[0] == "alter cload = 5.000000000e-16"
    pts = [float(x) for x in re.fullmatch(r"alter @v_a1\[pwl\] = \[([^\]]*)\]",
                                          t.alters[1]).group(1).split()]
    assert len(pts) == 8 and pts[1] == pts[3] == pts[7] == 0.0
    assert pts[5] == pytest.approx(0.5)
    assert pts[4] - pts[2] == pytest.approx(40e-12) and pts[6] - pts[2] == pytest.approx(80e-12)
    assert t.tmax == pytest.approx(1e-12)           # 40 ps / 50 is under the 1 ps floor
    assert dict(t.values)["ext"] == "vecmin(v(y))"


def test_vh_case_falls_from_vdd():
    """noise_immunity_high is the VH case: the pulse falls from vdd by h, and an inverting output
    is quiet low, so its peak departure is read from its maximum."""
    ctx = _ctx()
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__inv_8")
    vl, vh = immunity.cases(cell, "A", VDD)
    assert (vl.group, vh.group) == ("noise_immunity_low", "noise_immunity_high")
    t = immunity.tran(ctx, vh, 0.3, 0.2, 0.05, 0.05, 1)
    pts = [float(x) for x in re.search(r"= \[([^\]]*)\]", t.alters[1]).group(1).split()]
    assert pts[1] == pts[3] == pts[7] == pytest.approx(VDD)
    assert pts[5] == pytest.approx(VDD - 0.3)
    assert dict(t.values)["ext"] == "vecmax(v(y))"
    assert immunity.departure(vh, 0.25) == pytest.approx(0.25)
    assert immunity.departure(vl, 1.35) == pytest.approx(0.25)


class Answers:
    """Stands in for a pipe session: answers each transient with the next programmed values (or
    raises the programmed failure) and keeps the transients it was given."""

    def __init__(self, *answers):
        self.answers = list(answers)
        self.trans = []

    def run(self, tran):
        self.trans.append(tran)
        a = self.answers.pop(0)
        if isinstance(a, Exception):
            raise a
        return {**a, "tend": tran.tstop}


def _inv8():
    ctx = _ctx()
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__inv_8")
    return ctx, cell, immunity.cases(cell, "A", VDD)


def test_quiet_run_rule():
    """h = 0: the output within 1% of vdd (16 mV) of its rail at its extreme and at the end,
    for VL (quiet high) and VH (quiet low); 16.1 mV fails, and so does a failed transient."""
    ctx, cell, (vl, vh) = _inv8()
    ok = immunity.quiet_check(ctx, Answers({"ext": VDD - 0.0159, "vend": VDD}), vl, 0.2, 0.05,
                              0.05)
    assert ok == pytest.approx(0.0159)
    for a in ({"ext": VDD - 0.0161, "vend": VDD}, {"ext": VDD, "vend": VDD - 0.0161}):
        with pytest.raises(SearchError, match="not within 1%"):
            immunity.quiet_check(ctx, Answers(a), vl, 0.2, 0.05, 0.05)
    immunity.quiet_check(ctx, Answers({"ext": 0.0159, "vend": 0.0}), vh, 0.2, 0.05, 0.05)
    with pytest.raises(SearchError, match="not within 1%"):
        immunity.quiet_check(ctx, Answers({"ext": 0.0161, "vend": 0.0}), vh, 0.2, 0.05, 0.05)
    with pytest.raises(SearchError, match="h = 0"):
        immunity.quiet_check(ctx, Answers(TranFailed("no convergence")), vl, 0.2, 0.05, 0.05)


def test_window_grows_until_the_output_has_come_back():
    """A run counts where the output at the end has come back from its extreme by a quarter of the
    peak departure (0.4 V: 0.1 V), or sits within 16 mV of its rail. Just short of either, the run
    is repeated with a window four times as long after the base (counted); after the fourth
    window it fails; a failed transient fails the height."""
    ctx, cell, (vl, vh) = _inv8()
    s = Answers({"ext": 1.2, "vend": 1.3001})
    assert immunity.measure_peak(ctx, s, vl, 0.9, 0.2, 0.05, 0.05) == (pytest.approx(0.4), 1)
    s = Answers({"ext": 1.2, "vend": 1.2999}, {"ext": 1.2, "vend": 1.3001})
    assert immunity.measure_peak(ctx, s, vl, 0.9, 0.2, 0.05, 0.05) == (pytest.approx(0.4), 2)
    t2 = 50e-12 + 2 * 0.2e-9
    assert s.trans[1].tstop - t2 == pytest.approx(4 * (s.trans[0].tstop - t2))
    # within 1% of vdd of the rail although still moving away from the extreme
    s = Answers({"ext": 1.585, "vend": 1.5845})
    assert immunity.measure_peak(ctx, s, vl, 0.3, 0.2, 0.05, 0.05)[1] == 1
    s = Answers({"ext": 1.585, "vend": 1.5838}, {"ext": 1.585, "vend": 1.5845})
    assert immunity.measure_peak(ctx, s, vl, 0.3, 0.2, 0.05, 0.05)[1] == 2
    s = Answers(*[{"ext": 1.2, "vend": 1.25}] * 4)
    with pytest.raises(SearchError, match="not come back"):
        immunity.measure_peak(ctx, s, vl, 0.9, 0.2, 0.05, 0.05)
    assert len(s.trans) == len(immunity.WINDOW_MULTS) == 4
    with pytest.raises(SearchError):
        immunity.measure_peak(ctx, Answers(TranFailed("timestep too small")), vl, 0.9, 0.2,
                              0.05, 0.05)


# the table's width axis and h = 0, on a synthetic cell
class SyntheticSession:
    """Stands in for pipe.Session in build_table, answering from a slope 2 / (1 + exp(-(h - hc) /
    20 mV)): 1 at hc, as is the central difference (slope - 1 is odd about hc), so the first grid
    point at or above hc is written; hc(w, load) from each test's grid k."""
    hc = None              # (w_lib, load_lib) -> volts, set by each test
    p0 = 0.0               # the output's departure at h = 0
    quiet_out = VDD

    def __init__(self, runner, label, template, globals_, includes, store=None):
        self.cached, self.starts, self.cpu_s = 0, 1, 0.0

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def run(self, tran):
        load = float(re.fullmatch(r"alter cload = (\S+)", tran.alters[0]).group(1)) / 1e-12
        pts = [float(x) for x in re.search(r"= \[([^\]]*)\]", tran.alters[1]).group(1).split()]
        w = (pts[4] - pts[2]) / 1e-9
        h = abs(pts[5] - pts[1])
        hc, a = type(self).hc(w, load), 0.02
        p = 2 * a * (np.logaddexp(0, (h - hc) / a) - np.logaddexp(0, -hc / a)) + type(self).p0
        return {"ext": self.quiet_out - p, "vend": self.quiet_out, "tend": tran.tstop}


LOADS = [0.0005, 0.002]


def _hc_from_columns(cols, w0=0.01):
    """hc between the grid points: the k of each column at w0 * 2**i, linear in log2 width (held
    past the last) and in load; half a grid step below the k, so that k is written."""
    def hc(w, load):
        x = min(max(math.log2(w / w0), 0.0), len(cols[0]) - 1)
        i = min(int(x), len(cols[0]) - 2)
        f = x - i
        ks = [c[i] + f * (c[i + 1] - c[i]) for c in cols]
        g = (load - LOADS[0]) / (LOADS[1] - LOADS[0])
        return ((1 - g) * ks[0] + g * ks[1] - 0.5) * STEP
    return hc


def _build(monkeypatch, tmp_path, cols, p0=0.0):
    monkeypatch.setattr(immunity, "Session", SyntheticSession)
    monkeypatch.setattr(SyntheticSession, "hc", staticmethod(_hc_from_columns(cols)))
    monkeypatch.setattr(SyntheticSession, "p0", p0)
    ctx, cell, (vl, _) = _inv8()
    ctx.runner = Runner(tmp_path / "build", "synthetic", workers=1)
    return immunity.build_table(ctx, cell, vl, [0.01], LOADS)


def test_width_axis_ends_at_the_last_column_to_settle(monkeypatch, tmp_path):
    """The light column's written heights settle at width index 5 (450, 450), the heavy
    column's at index 8 (495, 495): the axis ends at 0.01 * 2**8, each column's settle width is
    kept, and the grid entries are the columns' k (the first grid point at or above hc)."""
    light = [640, 560, 500, 470, 450, 450, 450, 450, 450, 450]
    heavy = [700, 650, 600, 560, 530, 510, 500, 495, 495, 495]
    it = _build(monkeypatch, tmp_path, [light, heavy])
    assert it.table.axes[0][-1] == pytest.approx(0.01 * 2 ** 8)
    assert it.settle_widths[0.0005] == pytest.approx(0.01 * 2 ** 5)
    assert it.settle_widths[0.002] == pytest.approx(0.01 * 2 ** 8)
    assert it.clipped == []
    for j, col in enumerate((light, heavy)):
        for i in range(9):
            w = 0.01 * 2 ** i
            assert it.table(w, LOADS[j]) == pytest.approx(col[i] * STEP), (i, j)


def test_width_axis_that_never_settles_fails(monkeypatch, tmp_path):
    """A column still falling by two grid steps at every doubling fails the table."""
    col = [900 - 2 * i for i in range(immunity.WIDTH_DOUBLINGS)]
    with pytest.raises(EntryFailed, match="did not settle"):
        _build(monkeypatch, tmp_path, [col, [k + 10 for k in col]])


def test_f5_failing_h0_fails_the_table(monkeypatch, tmp_path):
    """An output 16.1 mV off its rail at h = 0 fails the table, 15.9 mV does not."""
    light = [640, 560, 500, 470, 450, 450]
    heavy = [700, 650, 600, 560, 560, 560]
    with pytest.raises(EntryFailed, match="h = 0"):
        _build(monkeypatch, tmp_path, [light, heavy], p0=0.0161)
    it = _build(monkeypatch, tmp_path, [light, heavy], p0=0.0159)
    assert it.table.axes[0][-1] == pytest.approx(0.01 * 2 ** 5)


def test_peak_vertex_against_a_parabola_written_out():
    """The extreme between samples: y = 1.5 - 4e18 (t - 0.31 ns)^2 sampled at 0.25, 0.30 and
    0.35 ns has its vertex at 0.31 ns, 1.5 V (the sampled extreme is 1.4996 V); an end sample
    and three samples on a line give None, and peak_value then keeps the sampled extreme."""
    f = lambda t: 1.5 - 4e18 * (t - 0.31e-9) ** 2
    ts = (0.25e-9, 0.30e-9, 0.35e-9)
    got = immunity.vertex(ts, tuple(f(t) for t in ts))
    assert got == pytest.approx(1.5, abs=1e-12)
    assert immunity.vertex(ts, (0.1, 0.2, 0.3)) is None
    v = {"ext": f(0.35e-9), "ix": 2, "ia": 1, "ib": 2, "ta": 0.25e-9, "tx": 0.35e-9,
         "tb": 0.35e-9, "ya": f(0.25e-9), "yb": f(0.35e-9)}
    assert immunity.peak_value(v) == v["ext"]
    v.update(ix=1, ia=0, ib=2, ta=ts[0], tx=ts[1], tb=ts[2], ya=f(ts[0]), ext=f(ts[1]),
             yb=f(ts[2]))
    assert immunity.peak_value(v) == pytest.approx(1.5, abs=1e-12)


# one sweep, both tables
def test_seeded_search_is_taken_as_it_is_and_runs_nothing():
    """A seeded point is the same Search object, no run, one seeded entry counted; an unseeded
    one is searched (and fails here for want of a session)."""
    seed = Search(600, 601, runs=37, swept=True, s_lo=0.98, s_hi=1.02)
    tb = immunity._Table(None, None, None, 0.5, None, seeds={(0.32, 0.05): seed})
    tb.where = lambda w, load: f"width {w:g}, load {load:g}"
    assert tb.search(0.32, 0.05, {}) is seed
    assert tb.seeded == 1 and tb.searches == [] and tb.runs == 0
    with pytest.raises(AttributeError):
        tb.search(0.64, 0.05, {})


@pytest.mark.parametrize("s_top, replaced", [(0.95, True), (0.899, False)])
def test_seed_beside_the_fold_is_written_at_its_runs_start(monkeypatch, s_top, replaced):
    """A propagated column's search with no unity-gain point anchors at its largest slope's
    height (0.9 V here); beside the fold (largest slope 0.95) the immunity table writes the
    start of its run of slope >= 0.945 instead, 0.9 - 0.2 sqrt(ln(0.95 / 0.945)) = 0.8854 V to
    a grid step, from runs of its own session (counted); just below FOLD_NEAR (0.899) the seed
    is taken as it is."""
    def slope(h):
        return s_top * gauss(h, 0.9, 0.2)
    curve = synthetic(slope)
    monkeypatch.setattr(immunity, "measure_peak", lambda ctx, session, case, h, w, load, last:
                        (curve.peak(h)[0], 1))
    k_top = round(0.9 / STEP)
    seed = Search(STEPS, ABOVE, runs=40, clipped=True, k_w=k_top, swept=True,
                  s_hi=curve.slope(k_top))
    ctx = type("Ctx", (), {"vdd": VDD})()
    tb = immunity._Table(ctx, None, None, 0.5, None, seeds={(0.32, 0.05): seed})
    tb.where = lambda w, load: f"width {w:g}, load {load:g}"
    got = tb.search(0.32, 0.05, {})
    assert tb.seeded == 1 and tb.searches == []
    if not replaced:
        assert got is seed and tb.runs == 0
        return
    h = 0.9 - 0.2 * math.sqrt(math.log(seed.s_hi / (seed.s_hi - immunity.FOLD_EPS)))
    assert got.clipped and abs(got.k * STEP - h) <= STEP and got.k < k_top
    assert tb.runs > 0 and seed.k == k_top                 # the seed itself is not changed


def test_noise_and_propagation_hands_the_columns_searches_to_the_immunity_table(monkeypatch):
    """The immunity table follows the propagated one, seeded with its searches and sharing its
    cache store; the pilot flag reaches the propagated build as compare."""
    from types import SimpleNamespace
    from stray_pulse import build, propagation
    seeds = {(0.01, 0.0005): Search(700, 701, runs=40)}
    calls = []
    monkeypatch.setattr(propagation, "build_table", lambda ctx, info, case, slews, loads,
                        compare=False: calls.append(("prop", compare)) or
                        SimpleNamespace(immunity_seeds=seeds, store="the columns' store"))
    monkeypatch.setattr(immunity, "build_table", lambda ctx, info, case, slews, loads,
                        seeds=None, store=None: calls.append(("imm", seeds, store))
                        or "immunity table")
    it, pt = build.noise_and_propagation(None, None, None, [0.01], [0.0005], pilot=True)
    assert it == "immunity table" and pt.immunity_seeds is seeds
    assert calls == [("prop", True), ("imm", seeds, "the columns' store")]
