# ------------------------------------------------------------------------------------------
# test_verify_noise.py  Own checks of the noise-immunity tables
# ------------------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import check_immunity as ci, checkrun, verify
from stray_pulse.bench import node, sources
from stray_pulse.check_immunity import Curve, NoiseTable, Unity
from stray_pulse.checkrun import (NOT_CHECKABLE, ONE_SIDED, TWO_SIDED, CheckError, Finding,
                                  LibUnits, NoiseArc)
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Entry, Runner
from stray_pulse.kit import Kit
from stray_pulse.pipe import Session, TranFailed
from stray_pulse.table import Table

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"   # the committed side-input levels
CHECK_LIB = CASES / "inv_8_noise_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "ss_125C_1v60"
VDD = 1.6
UNITS = LibUnits(1e-9, 1e-12, 1.0, VDD, 50.0, 50.0)
STEP = VDD / 1000                        # the check's grid step at this vdd


def arc(noise="VL"):
    """inv_8 A->Y: VL (A quiet low) has Y quiet high, VH has Y quiet low."""
    return NoiseArc(CELL, "A", "Y", noise, {}, ["A"], 1 if noise == "VL" else 0)


def table(widths, loads, values, noise="VL"):
    return NoiseTable(arc(noise), Table([widths, loads], np.array(values, dtype=float)), UNITS)


# synthetic P(h) in closed form
class Model:
    """P(h) whose slope is a + b h plus Gaussian bumps A exp(-((h - m)/s)^2), in closed form."""

    def __init__(self, a, b, bumps=()):
        self.a, self.b, self.bumps = a, b, list(bumps)
        self.calls = []

    def exact(self, h):
        p = self.a * h + self.b * h * h / 2
        for amp, m, s in self.bumps:
            p += amp * s * math.sqrt(math.pi) / 2 * (math.erf((h - m) / s) - math.erf(-m / s))
        return p

    def __call__(self, h):
        self.calls.append(h)
        return self.exact(h)

    def central(self, h, d=0.006):          # the check's 6 mV central difference
        return (self.exact(h + d / 2) - self.exact(h - d / 2)) / d

    def first_k(self):
        """The definition on the check's grid by brute force over every grid point: the lowest k
        whose central slope reaches 1, or None."""
        return next((k for k in range(1001) if self.central(k * STEP) >= 1.0), None)


def test_rising_slope():
    """Slope 0.1 + 1.2 h reaches 1 at 0.75 V: the lowest grid point at or above it, 469 x 1.6 mV;
    the quiet run h = 0 runs first."""
    m = Model(0.1, 1.2)
    u = ci.unity_point(Curve(m, VDD))
    assert m.first_k() == 469
    assert u.found and u.height == pytest.approx(469 * STEP)
    assert u.below < 1.0 <= u.slope
    assert m.calls[0] == 0.0
    assert len(m.calls) < 60


def test_bisection_ends_at_0999_and_1001():
    """A slope of 0.999 at grid point 600 and 1.001 at 601: the bracket closes on [600, 601] and
    the written height is its upper end, 601 steps, never the lower one or a middle."""
    hc = 600.5 * STEP
    m = Model(1.0 - 1.25 * hc, 1.25)
    assert m.central(600 * STEP) == pytest.approx(0.999) and m.central(601 * STEP) == pytest.approx(1.001)
    u = ci.unity_point(Curve(m, VDD))
    assert u.height == pytest.approx(601 * STEP)
    assert u.slope == pytest.approx(1.001) and u.below == pytest.approx(0.999)


def narrow_band():
    """A band of slope >= 1 about 10 mV wide at 0.5 V under a slope that rises to 0.8 at 1.3 V."""
    return Model(0.0, 0.8 / 1.3, [(1.0, 0.5, 0.008)])


def test_narrow_band_below_a_slope_of_08(monkeypatch):
    """Fails at 1.3 V, where the slope is 0.8: the band rule finds the band at 0.5 V (a slope under
    1 at h never decides); the search writes the band's first grid point. With the band rule off
    (its floor above every secant) the same sweep misses the band."""
    m = narrow_band()
    assert m.central(1.3) == pytest.approx(0.8, abs=1e-3)
    ok, why = ci.fails_at(Curve(m, VDD), 1.3)
    assert ok and "secant" in why
    u = ci.unity_point(Curve(m, VDD))
    assert u.found and u.height == pytest.approx(m.first_k() * STEP) and abs(u.height - 0.5) < 0.006
    monkeypatch.setattr(ci, "BAND_FLOOR", 10.0)
    assert not ci.fails_at(Curve(narrow_band(), VDD), 1.3)[0]


@pytest.mark.parametrize("peak", [0.99, 1.01])
def test_interior_maximum(peak):
    """A slope of 0.2 plus a bump to `peak` at 0.8 V: at 0.99 no unity-gain point within the
    rails, the largest slope named at its height; at 1.01 the crossing just below the maximum,
    the definition's first grid point."""
    m = Model(0.2, 0.0, [(peak - 0.2, 0.8, 0.1)])
    u = ci.unity_point(Curve(m, VDD))
    if peak < 1:
        assert m.first_k() is None
        assert not u.found and abs(u.height - 0.8) <= 3 * STEP
        assert u.slope == pytest.approx(max(m.central(k * STEP) for k in range(1001)), abs=2e-4)
        assert f"largest slope {u.slope:.4f} at {u.height:.4f} V" in u.why_none()
    else:
        assert u.found and u.height == pytest.approx(m.first_k() * STEP)
        assert 0.0 < 0.8 - u.height < 0.02
    assert len(m.calls) < 150


def test_slope_never_reaches_one():
    """Slope 0.5 h / vdd: no unity-gain point within the rails, the largest slope at vdd."""
    u = ci.unity_point(Curve(Model(0.0, 0.5 / VDD), VDD))
    assert not u.found and u.height == pytest.approx(VDD) and u.slope == pytest.approx(0.5)
    assert "rises to the end" in " ".join(u.notes)


def test_fails_at_above_a_saturated_output():
    """A logistic P(h) whose slope passes 1 near 0.93 V and falls back under 1 once the output
    saturates: at 1.55 V (slope 0.3) it fails, found by the sweep; at 0.9 V (below the crossing)
    it does not."""
    def p(h):
        return VDD / (1 + math.exp(-(h - 1.1) / 0.05)) - VDD / (1 + math.exp(1.1 / 0.05))
    c = Curve(p, VDD)
    assert c.slope(1.55) < 0.5
    assert ci.fails_at(c, 1.55)[0]
    assert not ci.fails_at(Curve(p, VDD), 0.9)[0]


def test_counted_limits_fail_the_search(monkeypatch):
    """A bracket that needs more halvings than counted is a CheckError, never a result."""
    monkeypatch.setattr(ci, "MAX_BISECT", 2)
    with pytest.raises(CheckError, match="halvings"):
        ci.unity_point(Curve(Model(0.1, 1.2), VDD))


# findings: limits and sides
def found(h):
    return Unity(True, h, 1.01, 0.99)


@pytest.mark.parametrize("direct, table_v, ok", [
    (1.0, 1.0501, False), (1.0, 1.0499, True),      # 5% binds: 50 mV
    (1.0, 0.9499, False), (1.0, 0.9501, True),
    (0.2, 0.2201, False), (0.2, 0.2199, True),      # 20 mV binds (5% is 10 mV)
    (0.2, 0.1799, False), (0.2, 0.1801, True),
])
def test_height_limit_edges(direct, table_v, ok):
    f = ci.height_finding("immunity-unseen", "p", table_v, found(direct), False, VDD)
    assert f.kind == TWO_SIDED and f.limit == pytest.approx(max(0.05 * direct, 0.020))
    assert f.ok is ok, f.line()


@pytest.mark.parametrize("table_v, ok", [(1.0499, True), (1.0501, False), (0.5, True)])
def test_clipped_corner_is_one_sided(table_v, ok):
    """A corner written as vdd: only an optimistic table counts; 0.5 V under the direct height
    passes, 50.1 mV over it fails."""
    f = ci.height_finding("immunity-unseen", "p", table_v, found(1.0), True, VDD)
    assert f.kind == ONE_SIDED and "written as vdd" in f.note and f.ok is ok, f.line()


def test_no_unity_gain_point_is_one_sided_and_named():
    """No unity-gain point within the rails: any height in the rails passes, one-sided, the note
    saying so with the check's largest slope and its height."""
    u = Unity(False, 0.8123, 0.9901)
    for t in (0.3, 1.2, VDD):
        f = ci.height_finding("immunity-unseen", "p", t, u, False, VDD)
        assert f.kind == ONE_SIDED and f.ok
        assert "no unity-gain point within the rails" in f.note
        assert "largest slope 0.9901 at 0.8123 V" in f.note and "optimistic" in f.note


@pytest.mark.parametrize("w_direct, ok", [(1.0501, False), (1.0499, True), (0.9499, False),
                                          (0.9501, True)])
def test_width_limit_edges(w_direct, ok):
    f = ci.width_finding("p", 1.0, w_direct)
    assert f.limit == 5.0 and f.kind == TWO_SIDED and f.ok is ok, f.line()


def test_tail_finding_edges_and_no_crossing():
    """Twice the last width within max(5%, 20 mV) of the last width's height (20 mV binds at
    0.3 V, 5% at 0.75 V); a tail without a crossing fails."""
    assert ci.tail_finding("t", found(0.3), found(0.3199)).ok
    assert not ci.tail_finding("t", found(0.3), found(0.2799)).ok
    assert ci.tail_finding("t", found(0.75), found(0.7874)).ok
    assert not ci.tail_finding("t", found(0.75), found(0.7876)).ok
    f = ci.tail_finding("t", found(0.75), Unity(False, VDD, 0.6))
    assert not f.ok and "settled tail" in f.note


def test_worst_both_orders_and_not_checkable_never_picked():
    a = ci.height_finding("immunity-unseen", "a", 1.03, found(1.0), False, VDD)     # 0.6
    b = ci.height_finding("immunity-unseen", "b", 1.035, found(1.0), True, VDD)     # 0.7
    n = Finding("immunity-width", "n", 1.0, 1.0, 99.0, 5.0, "%", NOT_CHECKABLE, "flat tail")
    assert a.error / a.limit == pytest.approx(0.6) and b.error / b.limit == pytest.approx(0.7)
    assert checkrun.worst([a, b, n]) is b
    assert checkrun.worst([n, b, a]) is b
    assert checkrun.worst([n, a]) is a
    with pytest.raises(CheckError):
        checkrun.worst([n])


# the width bisection
@pytest.mark.parametrize("w_true, calls, note, rel", [
    (1.03, 3, "", 0.026),                           # inside [0.95, 1.05]: two ends, one halving
    (1.3, 7, "widened to 2w", 0.026),               # past 1.05 w: widened, four halvings
    (0.7, 7, "widened to w/2", 0.026),
])
def test_narrowest_failing_width(w_true, calls, note, rel):
    """The bisection's figure within half its last bracket ratio (1.0513) of the crossing, with
    the counted decisions."""
    seen = []

    def fails(x):
        seen.append(x)
        return x >= w_true
    w2, got = ci.narrowest_failing(fails, 1.0)
    assert w2 == pytest.approx(w_true, rel=rel) and note in got
    assert len(seen) == calls


def test_narrowest_failing_past_the_bracket():
    w2, note = ci.narrowest_failing(lambda x: x >= 0.4, 1.0)
    assert w2 == 0.5 and "lies below" in note
    w2, note = ci.narrowest_failing(lambda x: x >= 3.0, 1.0)
    assert math.isnan(w2) and "up to 2w" in note


# plans: unseen points, clipped corners, flat tails
@pytest.mark.parametrize("n_w, n_l", [(12, 7), (7, 12), (3, 3), (2, 2), (19, 3)])
def test_unseen_points_avoid_centres_and_take_last_intervals(n_w, n_l):
    pts = ci.unseen_points(n_w, n_l)
    assert all(a in (1, 2) and b in (1, 2) for _, a, _, b in pts)
    assert {i for i, _, _, _ in pts} == set(range(n_w - 1))
    assert {j for _, _, j, _ in pts} == set(range(n_l - 1))
    last = {(a, b) for i, a, j, b in pts if i == n_w - 2 and j == n_l - 2}
    assert last == {(1, 1), (1, 2), (2, 1), (2, 2)}
    assert len(pts) == len(set(pts))
    if (n_w, n_l) == (12, 7):
        assert len(pts) == 15


def test_unseen_plan_off_centre_and_clipped_corners():
    """A 3x3 table: unseen_points(3, 3) walks (0, 1/3, 0, 2/3) and (1, 2/3, 1, 1/3), then the
    last cell at all four pairs (one already walked): five points, each at 1/3 or 2/3 of its
    intervals. Only the first point's cell (rows 0-1, loads 0-1) has a corner written as vdd
    (1.6 at (0, 1)). The table side is OpenSTA's bilinear value, worked out by hand: at
    fractions (fw, fc) the corners weigh (1-fw)(1-fc), (1-fw)fc, fw(1-fc), fw fc, in ninths."""
    nt = table([0.04, 0.08, 0.16], [0.005, 0.05, 0.5],
               [[1.2, 1.6, 1.6], [1.0, 1.5, 1.55], [0.9, 1.1, 1.4]])
    want = [  # (width ns, load pF, table V, corner written as vdd)
        (0.04 + 0.04 / 3, 0.005 + 2 * 0.045 / 3, (2 * 1.2 + 4 * 1.6 + 1 * 1.0 + 2 * 1.5) / 9, True),
        (0.08 + 2 * 0.08 / 3, 0.05 + 0.45 / 3, (2 * 1.5 + 1 * 1.55 + 4 * 1.1 + 2 * 1.4) / 9, False),
        (0.08 + 0.08 / 3, 0.05 + 0.45 / 3, (4 * 1.5 + 2 * 1.55 + 2 * 1.1 + 1 * 1.4) / 9, False),
        (0.08 + 0.08 / 3, 0.05 + 2 * 0.45 / 3, (2 * 1.5 + 4 * 1.55 + 1 * 1.1 + 2 * 1.4) / 9, False),
        (0.08 + 2 * 0.08 / 3, 0.05 + 2 * 0.45 / 3, (1 * 1.5 + 2 * 1.55 + 2 * 1.1 + 4 * 1.4) / 9,
         False),
    ]
    assert [w[2] * 9 for w in want] == pytest.approx([12.8, 11.75, 12.7, 13.1, 12.4])
    got = [(p.w_lib, p.c_lib, p.table_v, p.corner_clipped) for p in ci.unseen_plan(nt)]
    assert len(got) == len(want)
    for g, w in zip(got, want):
        assert g[:3] == pytest.approx(w[:3], rel=1e-12) and g[3] is w[3], (g, w)


def test_flat_tail_rule_edges():
    """Checkable when a 5% width change moves the height (slope from the neighbours) by at least
    2 of the check's grid steps: at w = 2 ns over neighbours 1 and 3 ns that is 64 mV; 0.1 mV more
    is checkable, 0.1 mV less a flat tail, named as not checkable."""
    need = 2 * STEP / (0.05 * 2e-9) * 2e-9
    assert need == pytest.approx(0.064)
    for extra, kind in ((1e-4, "checkable"), (-1e-4, "flat tail")):
        nt = table([1.0, 2.0, 3.0], [0.005, 0.05],
                   [[1.0, 1.0], [0.97, 0.97], [1.0 - need - extra, 1.0 - need - extra]])
        assert ci.width_class(nt, 1, 0)[0] == kind
        todo, named = ci.width_plan(nt)
        at_1_1 = [f for f in named if "(grid 1,1)" in f.where]
        if kind == "flat tail":
            assert at_1_1 and at_1_1[0].note.startswith("flat tail, not checkable")
        else:
            assert not at_1_1 and (1, 1) in [(i, j) for i, j, _ in todo]


def test_clipped_head_never_searched():
    """The checkerboard of a 4x2 table is (0,0), (1,1), (2,0), (3,1). (0,0) has itself at vdd,
    (1,1) its neighbour (0,1) and itself: clipped heads, named, never searched. (2,0) over
    1.4 and 1.0 V (0.02 and 0.08 ns) moves 0.4 / 0.06 x 0.05 x 0.04 = 13.3 mV for 5% of its
    width, (3,1) over 1.5 and 1.3 V moves 0.2 / 0.04 x 0.05 x 0.08 = 20 mV: both at least
    2 x 1.6 mV, checkable."""
    nt = table([0.01, 0.02, 0.04, 0.08], [0.005, 0.05],
               [[1.6, 1.6], [1.4, 1.6], [1.2, 1.5], [1.0, 1.3]])
    todo, named = ci.width_plan(nt)
    assert [(f.where.split("(grid ")[1], f.note) for f in named] == [
        ("0,0)", "clipped head, not checkable"), ("1,1)", "clipped head, not checkable")]
    assert all(f.kind == NOT_CHECKABLE and f.ok for f in named)
    assert [(i, j) for i, j, _ in todo] == [(2, 0), (3, 1)]


# each transient's window and rules
@pytest.mark.parametrize("noise", ["VL", "VH"])
def test_transient_window_and_direction(noise):
    """tmax = max(1 ps, w/50), the pulse after 10 steps of it, tstop = start + 2w + allow x w; VL
    rises from 0, VH falls from vdd; the output's extreme is taken towards the other rail."""
    t = ci.tran_of(arc(noise), VDD, 2e-10, 5e-14, 0.9, 16)
    assert t.tmax == pytest.approx(4e-12) and t.tstop == pytest.approx(40e-12 + 0.4e-9 + 3.2e-9)
    vals = dict(t.values)
    if noise == "VL":
        assert "[ 0 0.0 4.000000000e-11 0.0 2.400000000e-10 9.000000000e-01" in t.alters[1]
        assert vals["ext"] == "vecmin(v(y))" and vals["vin"] == "vecmax(v(a))"
    else:
        assert "[ 0 1.6 4.000000000e-11 1.6 2.400000000e-10 7.000000000e-01" in t.alters[1]
        assert vals["ext"] == "vecmax(v(y))" and vals["vin"] == "vecmin(v(a))"
    assert t.alters[0] == "alter cload = 5.000000000e-14"
    # points per run are counted whatever the width read: at most 10 + 50 (2 + 1024)
    for w in (1e-11, 2e-8, 2e-5):
        for allow in (2, 16, 128, 1024):
            t = ci.tran_of(arc(noise), VDD, w, 5e-14, 0.9, allow)
            assert t.tstop / t.tmax <= 10 + 50 * (2 + 1024) + 1e-6


def end_sample(ext):
    """The extreme's sample values of a stand-in run, every one the transient asks for: the
    extreme at the first sample (kx = kl = 0), so the check keeps the sampled extreme."""
    return {"kx": 0.0, "kl": 0.0, "kr": 1.0, "yl": ext, "yr": ext, "tl": 0.0, "tx": 0.0,
            "tr": 1e-12}


def run_values(p, end, h, noise="VL"):
    """What a transient prints for the VL arc (Y quiet high): departure p, end departure end."""
    q_in = 0.0 if noise == "VL" else VDD
    vin = q_in + max(h, 0.0) if noise == "VL" else q_in - max(h, 0.0)
    return {"ext": VDD - p, "vend": VDD - end, "vin": vin, "tend": 1e-9, **end_sample(VDD - p)}


def test_read_run_rules():
    a = arc("VL")
    assert ci.read_run(a, VDD, 0.0, run_values(0.015, 0.0, 0.0))[1]
    with pytest.raises(CheckError, match="quiet run"):
        ci.read_run(a, VDD, 0.0, run_values(0.0161, 0.0, 0.0))        # 1% of vdd is 16 mV
    p, ok, _ = ci.read_run(a, VDD, 0.9, run_values(0.5, 0.25, 0.9))   # back by exactly half
    assert ok and p == pytest.approx(0.5)
    p, ok, why = ci.read_run(a, VDD, 0.9, run_values(0.5, 0.2501 + 0.0, 0.9))
    assert not ok and "back from the peak" in why
    # within 1% of its rail, back by less than half (the 1% rule alone: 16.1 mV is in the
    # noise check runs tests)
    assert ci.read_run(a, VDD, 0.9, run_values(0.03, 0.0159, 0.9))[1]
    with pytest.raises(CheckError, match="input's extreme"):
        ci.read_run(a, VDD, 0.9, run_values(0.5, 0.0, 0.9, noise="VH"))  # pulsed the wrong way
    v = run_values(0.5, 0.0, 0.9)
    del v["vin"]
    with pytest.raises(CheckError, match="printed no"):
        ci.read_run(a, VDD, 0.9, v)


class ScriptedSession:
    """Answers transients from a list of (departure, end departure) for the VL arc, recording
    each window's allowance; an entry "fail" raises TranFailed."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.allows = []

    def run(self, tran):
        _, q, t0, _, tp, vp, t2, _ = (float(x) for x in
                                      re.search(r"\[ (.*) \]", tran.alters[1]).group(1).split())
        self.allows.append(round((tran.tstop - t2) / (tp - t0)))
        a = self.answers.pop(0)
        if a == "fail":
            raise TranFailed("t: ngspice: timestep too small")
        return run_values(a[0], a[1], vp - q)


def test_window_retries_are_counted():
    """A run whose output has not passed its extreme runs again with 16, 128, 1024 widths;
    passed on the second window it counts; never passed after 1024 widths it fails; a transient
    that failed in ngspice fails the check."""
    s = ScriptedSession([(0.5, 0.5), (0.5, 0.1)])
    runs = ci.TableRuns(s, arc("VL"), VDD, "t")
    assert runs.peak(2e-10, 5e-14, 0.9) == pytest.approx(0.5)
    assert s.allows == [2, 16]
    s = ScriptedSession([(0.5, 0.5)] * 4)
    with pytest.raises(CheckError, match="after 1024 widths"):
        ci.TableRuns(s, arc("VL"), VDD, "t").peak(2e-10, 5e-14, 0.9)
    assert s.allows == [2, 16, 128, 1024]
    with pytest.raises(CheckError, match="timestep too small"):
        ci.TableRuns(ScriptedSession(["fail"]), arc("VL"), VDD, "t").peak(2e-10, 5e-14, 0.9)


# reading the written tables
def _variant(tmp_path, old, new, count=1):
    text = CHECK_LIB.read_text()
    assert text.count(old) >= 1
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new, count))
    return p


def _read(path, classes=CLASSES):
    return ci.read_noise_tables(path, Corner.parse(CORNER), classes)


def _drop_groups(text, name):
    """The text without every group `name (...) { ... }` (brace-matched)."""
    while name + " (" in text:
        a = text.index(name + " (")
        b, depth = text.index("{", a), 0
        for k in range(b, len(text)):
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                break
        text = text[:a] + text[k + 1:]
    return text


def test_cell_with_no_noise_tables_is_named_and_one_with_some_is_read_whole(tmp_path):
    """A library with a second cell that holds no noise group (outside the build's noise cells):
    with a list for such cells it is named there and inv_8's two tables are read, and the checks
    name it as not checkable; without the list it fails. A cell that holds one noise group of
    the two its arc needs fails either way."""
    text = CHECK_LIB.read_text()
    a = text.index('    cell ("sky130_fd_sc_hd__inv_8")')
    end = text.rindex("}")
    second = _drop_groups(text[a:end], "noise_immunity_high")
    second = _drop_groups(second, "noise_immunity_low").replace("inv_8", "nand3_2", 1)
    lib = tmp_path / "two_cells.lib"
    lib.write_text(text[:end] + second + text[end:])
    bare = []
    _, tables = ci.read_noise_tables(lib, Corner.parse(CORNER), CLASSES, bare)
    assert bare == ["sky130_fd_sc_hd__nand3_2"] and len(tables) == 2
    f = ci.bare_findings(ci.UNSEEN, bare)
    assert len(f) == 1 and f[0].ok and f[0].kind == checkrun.NOT_CHECKABLE
    assert "nand3_2" in f[0].where and "noise cells" in f[0].note
    with pytest.raises(checkrun.CheckError, match="nand3_2"):
        ci.read_noise_tables(lib, Corner.parse(CORNER), CLASSES)
    partial = tmp_path / "partial.lib"
    partial.write_text(_drop_groups(text, "noise_immunity_high"))
    with pytest.raises(checkrun.CheckError, match="0 noise_immunity_high groups"):
        ci.read_noise_tables(partial, Corner.parse(CORNER), CLASSES, [])


def test_read_case_tables():
    """Both groups, mapped to their noise types: _low is VL (Y quiet high), _high VH."""
    units, tables = _read(CHECK_LIB)
    assert units.time_s == 1e-9 and units.cap_f == 1e-12 and units.vdd == 1.6
    assert [(t.arc.noise, t.arc.group, t.arc.out_quiet) for t in tables] == [
        ("VL", "noise_immunity_low", 1), ("VH", "noise_immunity_high", 0)]


def test_missing_noise_immunity_high(tmp_path):
    text = CHECK_LIB.read_text()
    a = text.index('                noise_immunity_high (')
    b = text.index('                noise_immunity_low (')
    p = tmp_path / "no_high.lib"
    p.write_text(text[:a] + text[b:])
    with pytest.raises(CheckError, match="0 noise_immunity_high"):
        _read(p)


def test_garbled_values_row(tmp_path):
    p = _variant(tmp_path, '"0.9734375, 1.06875, 1.5765625"', '"0.9734375, 1.06875"')
    with pytest.raises(CheckError, match="noise_immunity_low"):
        _read(p)
    p = _variant(tmp_path, '"0.9734375, 1.06875, 1.5765625"', '"0.9734375, 1.0x875, 1.5765625"')
    with pytest.raises(CheckError, match="noise_immunity_low"):
        _read(p)


def test_unclosed_group_fails(tmp_path):
    text = CHECK_LIB.read_text()
    p = tmp_path / "cut.lib"
    p.write_text(text[:text.index("related_pin")])
    with pytest.raises(CheckError):
        _read(p)


def test_value_above_vdd_and_wrong_template(tmp_path):
    with pytest.raises(CheckError, match="not a height"):
        _read(_variant(tmp_path, '"0.9734375, 1.06875, 1.5765625"', '"0.9734375, 1.06875, 1.7"'))
    with pytest.raises(CheckError, match="variables"):
        _read(_variant(tmp_path, 'variable_1 : "input_noise_width";',
                       'variable_1 : "input_net_transition";', count=2))


def test_header_not_the_corner_or_garbled(tmp_path):
    with pytest.raises(CheckError, match="nom_voltage"):
        _read(_variant(tmp_path, "nom_voltage : 1.6;", "nom_voltage : 1.8;"))
    with pytest.raises(CheckError, match="time_unit"):
        _read(_variant(tmp_path, 'time_unit : "1ns";', ""))
    with pytest.raises(CheckError, match="1xs"):
        _read(_variant(tmp_path, 'time_unit : "1ns";', 'time_unit : "1xs";'))
    with pytest.raises(CheckError, match="percentage"):
        _read(_variant(tmp_path, "output_threshold_pct_rise : 50;", "output_threshold_pct_rise : 150;"))


def test_missing_or_garbled_noise_classes(tmp_path):
    p = tmp_path / "classes.toml"
    p.write_text('["sky130_fd_sc_hd__inv_8".A.VL]\nstate = ""\n')
    with pytest.raises(CheckError, match=r'inv_8"\.A\.VH'):
        _read(CHECK_LIB, p)
    with pytest.raises(CheckError, match="no noise classes file"):
        _read(CHECK_LIB, tmp_path / "none.toml")
    p.write_text('["sky130_fd_sc_hd__inv_8".A.VL]\nstate = "\n')
    with pytest.raises(CheckError, match="garbled"):
        _read(CHECK_LIB, p)


def test_side_state_must_set_every_other_input():
    classes = {"c": {"A1": {"VL": {"state": "A2=1"}}}}
    with pytest.raises(CheckError, match="exactly"):
        checkrun.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"])
    classes["c"]["A1"]["VL"]["state"] = "A2=1,B1=2"
    with pytest.raises(CheckError, match="garbled"):
        checkrun.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"])
    classes["c"]["A1"]["VL"]["state"] = "B1=0,A2=1"
    assert checkrun.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"]) == {"A2": 1, "B1": 0}


# both checks on a model cell
S_MODEL = 0.05                           # the model's logistic P(h): steepness in volts
SIG = (1 - math.sqrt(1 - 4 * S_MODEL / VDD)) / 2
OFFSET = -S_MODEL * math.log(SIG / (1 - SIG))   # its unity-gain point lies this far below h0
WIDTHS = [0.02 * 2 ** i for i in range(10)]     # ns
LOADS = [0.0005, 0.01, 0.05]                    # pF


def model_height(noise, w_ns, c_pf):
    """The model cell's first unity-gain point: a settled height plus a head that decays with
    width, slower on a heavier load (above vdd: no unity-gain point within the rails)."""
    settled, head = (0.75, 0.75) if noise == "VL" else (0.86, 0.95)
    return settled + head * math.exp(-w_ns / (0.05 + 3.0 * c_pf))


def model_p(noise, h, w_ns, c_pf):
    h0 = model_height(noise, w_ns, c_pf) + OFFSET
    return VDD * (1 / (1 + math.exp(-(h - h0) / S_MODEL)) - 1 / (1 + math.exp(h0 / S_MODEL)))


def model_lib(widths=WIDTHS) -> str:
    """A Liberty of the model cell: heights at the grid points (vdd where above the rails)."""
    text = CHECK_LIB.read_text()
    head = text[:text.index("    noise_lut_template")]
    groups = ""
    for noise, group in (("VH", "noise_immunity_high"), ("VL", "noise_immunity_low")):
        rows = ", \\\n".join('"' + ", ".join(f"{min(model_height(noise, w, c), VDD):.6f}"
                                             for c in LOADS) + '"' for w in WIDTHS)
        groups += (f"                {group} (\"noise_template_10x3\") {{\n"
                   f"                    index_1(\"{', '.join(f'{w:g}' for w in widths)}\");\n"
                   f"                    index_2(\"{', '.join(f'{c:g}' for c in LOADS)}\");\n"
                   f"                    values({rows});\n                }}\n")
    return (head + '    noise_lut_template ("noise_template_10x3") {\n'
            '        variable_1 : "input_noise_width";\n'
            '        variable_2 : "total_output_net_capacitance";\n    }\n'
            '    cell ("sky130_fd_sc_hd__inv_8") {\n        pin ("A") {\n'
            '            direction : "input";\n        }\n        pin ("Y") {\n'
            '            direction : "output";\n            function : "(!A)";\n'
            '            timing () {\n' + groups +
            '                related_pin : "A";\n                timing_type : "combinational";\n'
            '            }\n        }\n    }\n}\n')


class ModelSession:
    """Stands in for pipe.Session: answers each transient from the model cell, reading the
    height, width and load back from the transient's own alters, and testing its window."""
    labels: list[str] = []

    def __init__(self, runner, label, template, globals_, includes):
        assert template == "check_glitch_circuit.sp" and "v_a a 0 pwl" in globals_["SOURCES"]
        self.runner = runner
        self.noise = "VL" if "noise_immunity_low" in label else "VH"
        ModelSession.labels.append(label)
        runner.counts.decks += 1

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def run(self, tran):
        c = float(re.fullmatch(r"alter cload = (\S+)", tran.alters[0]).group(1))
        _, q, t0, _, tp, vp, t2, _ = (float(x) for x in
                                      re.search(r"\[ (.*) \]", tran.alters[1]).group(1).split())
        w = tp - t0
        assert tran.tmax == pytest.approx(max(1e-12, w / 50)) and t0 == pytest.approx(10 * tran.tmax)
        assert any(tran.tstop == pytest.approx(t2 + a * w) for a in (2, 16, 128, 1024))
        h = vp - q if self.noise == "VL" else q - vp
        p = model_p(self.noise, h, w / 1e-9, c / 1e-12)
        self.runner.counts.transients += 1
        rail = VDD if self.noise == "VL" else 0.0          # Y quiet high under VL
        ext = rail - p if self.noise == "VL" else p
        return {"ext": ext, "vend": rail, "vin": max(vp, q) if self.noise == "VL" else min(vp, q),
                "tend": tran.tstop, **end_sample(ext)}


@pytest.fixture
def model(tmp_path, monkeypatch):
    monkeypatch.setattr(ci, "Session", ModelSession)
    ModelSession.labels = []
    lib = tmp_path / "model.lib"
    lib.write_text(model_lib())
    runner = Runner(tmp_path / "build", "test", workers=2)
    return SimpleNamespace(lib=lib, runner=runner, kit=Kit(), corner=Corner.parse(CORNER))


def test_both_checks_pass_on_the_model_table(model):
    """Heights written at the model's unity-gain points: every unseen point within its limit
    (VH's clipped corner one-sided), the pre-check on value passes, every checkable width within
    5%; one session per table and phase."""
    unseen = ci.check_immunity_unseen(model.lib, model.kit, model.corner, model.runner, CLASSES)
    for f in unseen:
        print(f.line())
    # a 10x3 table: a walk of 9 points (intervals 0..8 of width) and the last cell's four
    # pairs, none a repeat (the walk's last point is on load interval 0): 13 per table
    assert len(unseen) == 2 * 13 and all(f.ok for f in unseen)
    assert sum(f.kind == ONE_SIDED for f in unseen) >= 1
    assert all("written as vdd" in f.note for f in unseen if f.kind == ONE_SIDED)
    assert model.runner.counts.decks == 2
    width = ci.check_immunity_width(model.lib, model.kit, model.corner, model.runner, CLASSES)
    for f in width:
        print(f.line())
    pre = [f for f in width if "F8 pre-check" in f.where]
    measured = [f for f in width if f.kind == TWO_SIDED and f not in pre]
    named = [f for f in width if f.kind == NOT_CHECKABLE]
    assert len(pre) == 8 and all(f.ok for f in pre)
    assert len(measured) >= 6 and all(f.ok for f in measured)
    assert any(f.note == "clipped head, not checkable" for f in named)
    assert any(f.note.startswith("flat tail") for f in named)
    # the checkerboard of 10x3: even widths at loads 0 and 2, odd widths at load 1: 15 a table
    assert len(measured) + len(named) == 2 * 15
    assert model.runner.counts.decks == 2 + 4


def test_width_axis_in_ps_fails_the_pre_check(model, tmp_path):
    """The width axis written 1000 times too large (ps where ns is meant): the pre-check on value
    fails at the first width, where the table's narrow-pulse height is optimistic; the last
    width, on the settled tail either way, passes; no width bisection runs."""
    p = tmp_path / "ps_for_ns.lib"
    p.write_text(model_lib([w * 1000 for w in WIDTHS]))
    f = ci.check_immunity_width(p, model.kit, model.corner, model.runner, CLASSES)
    for x in f:
        print(x.line())
    assert len(f) == 8
    first = [x for x in f if "first width" in x.where]
    assert len(first) == 2 and not any(x.ok for x in first)
    assert all(x.ok for x in f if "last width" in x.where)
    assert model.runner.counts.decks == 2 and all("F8" in s for s in ModelSession.labels)


def test_optimistic_table_fails_unseen(model, tmp_path):
    """The model table with _low's 0.64 ns row written 0.1 V high: its unseen points beside it
    fail (all two-sided there), the _high table's still pass."""
    text = model_lib()
    row = '"' + ", ".join(f"{model_height('VL', 0.64, c):.6f}" for c in LOADS) + '"'
    high = '"' + ", ".join(f"{model_height('VL', 0.64, c) + 0.1:.6f}" for c in LOADS) + '"'
    assert text.count(row) == 1
    p = tmp_path / "optimistic.lib"
    p.write_text(text.replace(row, high))
    f = ci.check_immunity_unseen(p, model.kit, model.corner, model.runner, CLASSES)
    bad = [x for x in f if not x.ok]
    assert bad and all("noise_immunity_low" in x.where and x.kind == TWO_SIDED for x in bad)
    assert not checkrun.worst(f).ok


def test_high_and_low_exchanged_fails_unseen_two_sided(model, tmp_path):
    """Fault 1 on value: the model table with noise_immunity_high and noise_immunity_low
    exchanged. _low (VL) then holds the VH heights, settled 0.86 V against the check's 0.75 V
    (0.11 V high, the limit max(5% of 0.75, 20 mV) = 37.5 mV), and _high the VL heights, 0.11 V
    low: every unseen point of the last cell (width interval 8, load interval 1, on the settled
    tail, no corner at vdd) of both tables misses two-sided, its line a MISS of immunity-unseen;
    every other miss is a MISS line too (a point beside a corner at vdd one-sided)."""
    text = model_lib()
    assert text.count("noise_immunity_high (") == text.count("noise_immunity_low (") == 1
    p = tmp_path / "exchanged.lib"
    p.write_text(text.replace("noise_immunity_high (", "@").replace(
        "noise_immunity_low (", "noise_immunity_high (").replace("@", "noise_immunity_low ("))
    f = ci.check_immunity_unseen(p, model.kit, model.corner, model.runner, CLASSES)
    bad = [x for x in f if not x.ok]
    for x in bad:
        print(x.line())
    assert all(x.line().startswith("MISS immunity-unseen") for x in bad)
    for group in ("noise_immunity_low", "noise_immunity_high"):
        last = [x for x in f if group in x.where and "width interval 8" in x.where
                and "load interval 1" in x.where]
        assert len(last) == 4, [x.line() for x in last]
        assert all(x.kind == TWO_SIDED and not x.ok and 0.10 < x.error < 0.12 for x in last)
    assert not checkrun.worst(f).ok


def test_width_check_on_a_table_all_on_the_flat_tail_cannot_run(model, tmp_path, monkeypatch):
    """A model cell whose height does not change with width (VL 0.75 V, VH 0.86 V everywhere):
    the pre-check on value passes, but no grid point of either table is checkable (a 5% width
    change moves no height): the width check cannot run and raises a CheckError saying so,
    never a pass on the 15 points named as not checkable."""
    import sys
    flat = {"VL": 0.75, "VH": 0.86}
    monkeypatch.setattr(sys.modules[__name__], "model_height", lambda noise, w, c: flat[noise])
    p = tmp_path / "flat.lib"
    p.write_text(model_lib())
    with pytest.raises(CheckError, match="no checkable point among 15 grid points"):
        ci.check_immunity_width(p, model.kit, model.corner, model.runner, CLASSES)
    assert all("F8" in s for s in ModelSession.labels)


def test_main_log_and_files(model, tmp_path, capsys, monkeypatch):
    """verify.main on the model cell: the summary names its counts (one-sided, not checkable,
    transients and sessions); the log shows at most five lines of each passing kind; checks.txt
    holds every finding's line; a Liberty lacking a group cannot be checked and fails."""
    from stray_pulse import build
    corner = Corner.parse(CORNER)
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / checkrun.NOISE_CLASSES).write_text(CLASSES.read_text())
    lib = od / f"{build.library_name(corner)}.lib"
    lib.write_text(model.lib.read_text())
    monkeypatch.setattr(verify, "Runner", lambda b, h: model.runner)
    assert verify.main(tmp_path, model.kit, CORNER, False, ["immunity-width"]) == 0
    out = capsys.readouterr().out
    m = re.search(r"PASS immunity-width at ss_125C_1v60: (\d+) figures, (\d+) one-sided, (\d+) not "
                  r"checkable, worst .*; (\d+) transients run, 0 from the cache, 4 ngspice sessions",
                  out)
    assert m, out
    rows = json.loads((od / "checks.json").read_text())
    assert int(m.group(3)) > 5 and len(rows) == int(m.group(1)) + int(m.group(3))
    assert int(m.group(4)) == model.runner.counts.transients > 0
    assert len([x for x in out.splitlines() if x.startswith("  n/c")]) == 5
    txt = (od / "checks.txt").read_text().splitlines()
    assert len(txt) == len(rows) + 1 and txt[-1].startswith("PASS immunity-width")
    text = lib.read_text()
    a = text.index("                noise_immunity_high (")
    b = text.index("                noise_immunity_low (")
    lib.write_text(text[:a] + text[b:])
    assert verify.main(tmp_path, model.kit, CORNER, False, ["immunity-unseen"]) == 1
    assert "FAIL immunity-unseen: cannot run" in capsys.readouterr().out


# ngspice: one inv_8 point
def fixed_step_peaks(kit, runner, noise, w, load, heights):
    """P at each height by the test's own transients: tests/cases/prop_fixed_step.sp, a fixed
    step of w/500 (at most 0.2 ps), reltol 1e-5, the pulse at 50 ps, 3 ns after it; the peak
    departure taken here from the written samples."""
    netlist, ports = kit.subckt(CELL)
    t0, step = 50e-12, min(0.2e-12, w / 500)
    q_in, sign = (0.0, 1.0) if noise == "VL" else (VDD, -1.0)
    g = {"MODELS": str(kit.models), "PROCESS": "ss", "TEMP": "125", "NETLIST": f"{CELL}.spice",
         "VDD": "1.6", "SOURCES": sources(SimpleNamespace(inputs=["A"])),
         "PORTS": " ".join(node(x) for x in ports), "CELL": CELL, "OUT": "y",
         "LOAD": f"{load:.9e}", "TSTEP": f"{step:.9e}"}
    tstop = t0 + 2 * w + 3e-9
    ents = [Entry(f"h{n}", {"ALTERS": "", "SRC": "v_a", "QIN": f"{q_in:g}",
                            "VP": f"{q_in + sign * h:.9e}", "T0": f"{t0:.9e}",
                            "TP": f"{t0 + w:.9e}", "T2": f"{t0 + 2 * w:.9e}",
                            "TSTOP": f"{tstop:.9e}"}, [], "tran", tstop, [f"h{n}.txt"])
            for n, h in enumerate(heights)]
    res = runner.run(DeckSpec("own_peaks", str(CASES / "prop_fixed_step.sp"), g, ents,
                              {f"{CELL}.spice": netlist}))
    out = []
    for e in ents:
        assert res[e.key].ok, res[e.key].reason
        v = np.array(res[e.key].data[f"{e.key}.txt"])[:, 1]
        out.append(VDD - v.min() if noise == "VL" else v.max())
    return out


def test_failing_height_against_own_transients(tmp_path):
    """inv_8 A, VL, ss_125C_1v60, w = 0.2 ns, 50 fF: the check's failing height h_f (0.9008 V when
    written) against four fixed-step transients of the test's own, a 2 mV central difference: the
    slope at h_f within 0.02 of 1, and under 1 one grid step (1.6 mV) lower. Measured when
    written: 1.0128 and 0.99993; the check's own 1.0107 and 0.9982. The slope here grows by
    about 8 per volt, 0.013 per grid step, so a slope scaled by 2 (a delta off by a factor of
    2: h_f near 1.0 V or 0.85 V) or the VH height for VL (1.117 V, slope 2.4 there) misses by
    far more than 0.02."""
    kit = Kit()
    runner = Runner(tmp_path / "build", kit.model_hash(), workers=1)
    corner = Corner.parse(CORNER)
    w, c = 0.2e-9, 0.05e-12
    a = arc("VL")
    g, inc = ci.circuit(kit, corner, a, VDD, c)
    with Session(runner, "inv_8 VL point", "check_glitch_circuit.sp", g, inc) as s:
        u = ci.unity_point(ci.TableRuns(s, a, VDD, "inv_8 VL point").curve(w, c))
    print(u, runner.counts.transients)
    assert u.found and 0.85 < u.height < 0.95
    assert u.below < 1.0 <= u.slope
    assert runner.counts.transients < 60
    d = 0.002
    p = fixed_step_peaks(kit, runner, "VL", w, c, [u.height - d / 2, u.height + d / 2,
                                                     u.height - STEP - d / 2, u.height - STEP + d / 2])
    s_at, s_below = (p[1] - p[0]) / d, (p[3] - p[2]) / d
    print(f"h_f {u.height:.4f} V: own slope {s_at:.5f}, one step lower {s_below:.5f}")
    assert abs(s_at - 1.0) <= 0.02
    assert s_below < 1.0


def test_extreme_between_samples_written_out():
    """The check's quadratic through the sampled extreme and its neighbours: y = 0.2 + 3e18
    (t - 1.04 ns)^2 sampled at 1.00, 1.05 and 1.12 ns has its minimum 0.2 V at 1.04 ns; an end
    sample keeps the sampled extreme."""
    from stray_pulse.check_immunity import extreme
    f = lambda t: 0.2 + 3e18 * (t - 1.04e-9) ** 2
    v = {"kl": 4, "kx": 5, "kr": 6, "tl": 1.00e-9, "tx": 1.05e-9, "tr": 1.12e-9,
         "yl": f(1.00e-9), "ext": f(1.05e-9), "yr": f(1.12e-9)}
    assert extreme(v) == pytest.approx(0.2, abs=1e-12)
    assert extreme({**v, "kx": 6, "kr": 6}) == v["ext"]


@pytest.mark.parametrize("found, kind, ok", [(False, ONE_SIDED, True), (True, TWO_SIDED, False)])
def test_width_point_with_no_unity_gain_point_is_one_sided(monkeypatch, found, kind, ok):
    """A grid point that does not fail at its height until 1.3 w: where the check's own search at
    w finds no unity-gain point (an entry at the largest slope's height) the
    entry claims no failure there and passes one-sidedly; where it finds one, the 30% is a
    miss."""
    from stray_pulse.checkrun import LibUnits, NoiseArc
    from stray_pulse.table import Table
    arc = NoiseArc("sky130_fd_sc_hd__inv_8", "A", "Y", "VL", {}, ["A"], 1)
    units = LibUnits(1e-9, 1e-12, 1.0, VDD, 50.0, 50.0)
    nt = ci.NoiseTable(arc, Table([[0.1, 0.2], [0.01, 0.02]], np.array([[1.3, 1.2], [1.1, 1.0]])),
                       units)
    monkeypatch.setattr(ci, "narrowest_failing", lambda fails, w: (1.3 * w, ""))
    monkeypatch.setattr(ci, "unity_point", lambda curve: ci.Unity(found, 1.35, 0.9 if not found
                                                                  else 1.01))
    runs = SimpleNamespace(curve=lambda w, c: None)
    (f,) = ci._width_work(nt, [(0, 0, "grid 0,0")])(runs)
    assert f.kind == kind and f.ok == ok
