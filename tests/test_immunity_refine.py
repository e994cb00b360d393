# ------------------------------------------------------------------------------------------
# test_immunity_refine.py  Immunity refinement on a synthetic fold surface
# ------------------------------------------------------------------------------------------
import math
import re

import pytest
from scipy.special import erf

from stray_pulse import immunity
from stray_pulse.deck import Runner

from test_immunity import SyntheticSession, _inv8

VDD = 1.6
LOADS = [0.0005, 0.0017, 0.0059, 0.0204, 0.0705, 0.2437]
HM, HINF, SIG = 1.25, 0.70, 0.3
COUNT = immunity.MAX_PASSES             # the product's count, before any test changes it


# Fold surface: slope s_max exp(-((h - 1.25 V) / 0.3 V)^2), first unity-gain point 1.25 V - 0.3 V
# sqrt(ln s_max), falling from 1.25 V at the front w_c = 0.15 ns + 4 ns/pF x load toward
# 0.70 V + 0.1 V/pF x load (0.55 V exp(-sqrt(u)), u = (w - w_c) / 0.3 ns), its slope in width
# unbounded at the front; below the front s_max < 1, no unity-gain point. The a22oi_2 tables at
# ss_125C_1v60 showed this knee, their misses optimistic beside the front.
def s_max(w, load):
    u = (w - (0.15 + 4.0 * load)) / 0.3
    if u <= 0:
        return math.exp(2.0 * u)
    hf = HINF + (HM - HINF) * math.exp(-math.sqrt(u)) + 0.1 * load
    return math.exp(((HM - hf) / SIG) ** 2)


class FoldSession(SyntheticSession):
    def run(self, tran):
        load = float(re.fullmatch(r"alter cload = (\S+)", tran.alters[0]).group(1)) / 1e-12
        pts = [float(x) for x in re.search(r"= \[([^\]]*)\]", tran.alters[1]).group(1).split()]
        w, h = (pts[4] - pts[2]) / 1e-9, abs(pts[5] - pts[1])
        s = s_max(w, load)
        p = min(s * SIG * math.sqrt(math.pi) / 2 * (erf((h - HM) / SIG) + erf(HM / SIG)), VDD)
        return {"ext": self.quiet_out - p, "vend": self.quiet_out, "tend": tran.tstop}


def _fold(monkeypatch, tmp_path, passes=COUNT):
    monkeypatch.setattr(immunity, "Session", FoldSession)
    monkeypatch.setattr(immunity, "MAX_PASSES", passes)
    ctx, cell, (vl, _) = _inv8()
    ctx.runner = Runner(tmp_path / "build", "synthetic", workers=1, log=lambda s: None)
    return immunity.build_table(ctx, cell, vl, [0.01], LOADS)


def test_old_count_leaves_a_centre_past_half_the_bound_and_the_new_one_converges(
        monkeypatch, tmp_path):
    """Three passes (the old count) stop on the count with the worst centre past half the bound
    (a miss the build now fails the run on); the new count stops because no centre misses half
    the bound, within it."""
    old = _fold(monkeypatch, tmp_path / "old", passes=3)
    assert old.stopped == "count" and old.worst_centre_ratio > 0.5
    new = _fold(monkeypatch, tmp_path / "new")
    assert new.stopped == "converged" and new.worst_centre_ratio <= 0.5
    assert new.passes < COUNT
    assert new.centre_checks[-1]["missed"] == 0
    assert all(k["missed"] > 0 for k in new.centre_checks[:-1])


def test_pass_count_just_past(monkeypatch, tmp_path):
    """The count one pass short of what the surface needs stops on the count (the table is not
    written as converged: the build names it and fails, as the left-out tests show); the count
    equal to it converges."""
    need = _fold(monkeypatch, tmp_path / "a").passes
    short = _fold(monkeypatch, tmp_path / "b", passes=need - 1)
    assert short.stopped == "count" and short.passes == need - 1
    assert short.centre_checks[-1]["missed"] > 0
    just = _fold(monkeypatch, tmp_path / "c", passes=need)
    assert just.stopped == "converged" and just.passes == need


def test_pass_records_name_where_the_worst_centre_is(monkeypatch, tmp_path):
    """Each pass records its grid, its centres and misses, the worst centres (worst first) with
    the distance in width to the nearest entry with no unity-gain point, and the axis each
    missed worst centre's cell split."""
    it = _fold(monkeypatch, tmp_path)
    for k in it.centre_checks:
        ratios = [t["ratio_of_half_bound"] for t in k["worst_points"]]
        assert ratios == sorted(ratios, reverse=True) and ratios[0] == k["ratio_of_half_bound"]
        assert k["widths"] >= 2 and k["loads"] == len(LOADS) or k["loads"] > len(LOADS)
    first = it.centre_checks[0]
    assert first["split"] in ("width", "load", "both")
    assert first["clip_distance"] is not None and first["clip_distance"] >= 0
    assert "split" not in it.centre_checks[-1]


def _rec(ratio, w, load):
    return {"ratio_of_half_bound": ratio, "width": w, "load": load}


def test_worst_centre_is_the_same_in_either_order():
    a, b = _rec(1.30, 0.2, 0.01), _rec(1.31, 0.4, 0.02)
    assert immunity.worst_centres([a, b])[0] is b
    assert immunity.worst_centres([b, a])[0] is b
    # equal errors: the narrower width first, in either order
    c, d = _rec(0.7, 0.4, 0.01), _rec(0.7, 0.2, 0.02)
    assert immunity.worst_centres([c, d])[0] is d and immunity.worst_centres([d, c])[0] is d


@pytest.mark.parametrize("bad", [{"width": 0.2, "load": 0.01},
                                 _rec(float("nan"), 0.2, 0.01), _rec(-0.1, 0.2, 0.01),
                                 _rec("1.2", 0.2, 0.01)])
def test_garbled_or_missing_centre_record_fails(bad):
    with pytest.raises(ValueError, match="garbled centre record"):
        immunity.worst_centres([_rec(0.5, 0.1, 0.01), bad])
    with pytest.raises(ValueError, match="no centre records"):
        immunity.worst_centres([])


def test_entries_beside_the_fold_meet_the_front(monkeypatch, tmp_path):
    """At the front, an entry with a largest slope of FOLD_NEAR or more is written at the start
    of its run of slope >= largest - FOLD_EPS (1.25 V - 0.3 V sqrt(ln(s / (s - 0.005))), about
    1.228 V, meeting the first crossing as s passes 1), never vdd by the monotony shortcut: no
    jump of vdd - 1.23 V where the front crosses a cell."""
    it = _fold(monkeypatch, tmp_path)
    near = 0
    for w, l in it.clipped:
        s = s_max(w, l)
        if s >= immunity.FOLD_NEAR + 0.01:
            near += 1
            h = HM - SIG * math.sqrt(math.log(s / (s - immunity.FOLD_EPS)))
            assert abs(it.table(w, l) - h) <= 2 * VDD / immunity.STEPS, (w, l, it.table(w, l), h)
    assert near >= 3


def _clipped(k_w, s_hi):
    return immunity.Search(immunity.STEPS, immunity.ABOVE, 1, clipped=True, k_w=k_w, s_hi=s_hi)


@pytest.mark.parametrize("s, far", [
    (_clipped(immunity.STEPS, None), True),          # the slope falls from h = 0: vdd
    (_clipped(600, None), True),                     # the sweep's secants all below 0.5
    (_clipped(immunity.STEPS, 0.899), True),         # rises to vdd, just below FOLD_NEAR
    (_clipped(800, 0.899), True),
    (_clipped(1000, 0.9), False),                    # at FOLD_NEAR: beside the fold
    (_clipped(800, 0.99), False),
    (immunity.Search(700, 701, 1), False),           # a crossing
])
def test_far_from_fold_limits(s, far):
    assert immunity.FOLD_NEAR == 0.9
    assert immunity.far_from_fold(s) is far


def test_every_cell_centre_within_the_bound_as_the_own_check_judges(monkeypatch, tmp_path):
    """Every cell centre with a unity-gain point against the surface's failing height: within
    max(5%, 20 mV) plus one grid step, two-sided unless a corner is written vdd (then only an
    optimistic table counts), as the own check judges from the Liberty alone."""
    it = _fold(monkeypatch, tmp_path)
    ws, ls = it.table.axes
    step = VDD / immunity.STEPS
    judged = worst = 0
    for a in range(len(ws) - 1):
        for b in range(len(ls) - 1):
            w, l = (ws[a] + ws[a + 1]) / 2, (ls[b] + ls[b + 1]) / 2
            s = s_max(w, l)
            if s <= 1.0:
                continue
            truth = HM - SIG * math.sqrt(math.log(s))
            one_sided = any(it.table.values[a + x][b + y] == pytest.approx(VDD)
                            for x in (0, 1) for y in (0, 1))
            err = it.table(w, l) - truth
            err = max(err, 0.0) if one_sided else abs(err)
            ratio = err / (max(0.05 * truth, 0.020) + step)
            worst = max(worst, ratio)
            judged += 1
    assert judged > 100 and worst <= 1.0, (judged, worst)
