"""immunity.py: the replay of a deck's search, the neighbours' bracket, the width axis end, the
centre-check rule, the per-pin deck (F1) and the h = 0 rule (F5). No ngspice runs here; the
simulation tests are in tests/test_immunity_sim.py."""
import re

import numpy as np
import pytest

from stray_pulse import bench, immunity
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import EntryFailed, EntryResult, fill, template_text
from stray_pulse.immunity import ABOVE, ReplayError, Search, replay
from stray_pulse.kit import Kit

VDD = 1.6
VTH = 0.8
FAILS_LOW = lambda e: e < VTH     # output quiet high (VL on an inverting stage)


def rows_for(true_k, lo, hi, tend=1e-9, quiet_out=VDD):
    """ROW records of a search that follows the deck's rule, for a cell failing from true_k on;
    the extreme sits 10 mV past the threshold on either side, and the output ends at its rail."""
    rows, n = [], 0
    while (hi - lo > 1 or n == 0) and n < 11:
        k = (lo + hi) // 2 if hi - lo > 1 else (hi if hi <= 1024 else lo)
        fail = k >= true_k
        rows.append([k, VTH - 0.01 if fail else VTH + 0.01, quiet_out, tend])
        if fail:
            hi = k
            if k <= lo:
                lo = 0
        else:
            lo = k
            if k >= hi:
                hi = ABOVE
        n += 1
    return rows


def test_replay_full_range_needs_eleven_runs_at_most():
    """From [0, 1025] (no neighbour) the search ends on one step; 600 takes 11 runs at most and
    the lowest failing k is kept."""
    s = replay(rows_for(600, 0, ABOVE), 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)
    assert (s.k_lo, s.k_hi) == (599, 600)
    assert s.runs <= 11 and not s.clipped


def test_replay_clipped_entry():
    """A cell that never fails ends at [1024, 1025]: clipped, written as vdd."""
    s = replay(rows_for(5000, 0, ABOVE), 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)
    assert s.k_lo == 1024 and s.clipped


def test_replay_neighbour_bracket_is_short():
    """A bracket [590, 610] from the neighbours takes 5 runs, not 10."""
    s = replay(rows_for(600, 590, 610), 590, 610, FAILS_LOW, VDD, 1e-9, VDD)
    assert (s.k_lo, s.k_hi, s.runs) == (599, 600, 5)


def test_replay_bracket_that_does_not_hold_is_counted():
    """The neighbours said 600 fails, but here it passes: the search goes on above and counts
    the contradiction."""
    s = replay(rows_for(700, 599, 600), 599, 600, FAILS_LOW, VDD, 1e-9, VDD)
    assert s.k_hi == 700 and s.contradicted == 1


def test_replay_rejects_a_step_off_the_rule():
    rows = rows_for(600, 0, ABOVE)
    rows[2][0] += 1
    with pytest.raises(ReplayError, match="the rule gives"):
        replay(rows, 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)


def test_replay_rejects_a_short_run():
    """A run that ended before tstop fails the entry, even if its extreme looks right."""
    rows = rows_for(600, 0, ABOVE)
    rows[3][3] = 0.5e-9
    with pytest.raises(ReplayError, match="ended at"):
        replay(rows, 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)


def test_replay_rejects_an_unrecovered_pass():
    """A passing run whose output was still more than half its peak departure away from its rail
    at the end (the window too short to see the peak) fails the entry."""
    rows = rows_for(600, 0, ABOVE)
    k_pass = next(r for r in rows if r[1] > VTH)
    k_pass[2] = VDD - 0.6 * (VDD - k_pass[1])
    with pytest.raises(ReplayError, match="half its peak"):
        replay(rows, 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)
    k_pass[2] = VDD - 0.4 * (VDD - k_pass[1])
    replay(rows, 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)


def test_replay_rejects_garbled_or_unfinished_searches():
    with pytest.raises(ReplayError, match="no runs"):
        replay([], 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)
    with pytest.raises(ReplayError, match="not 4"):
        replay([[512, 0.9, 1.6]], 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)
    with pytest.raises(ReplayError, match="short of the resolution"):
        replay(rows_for(600, 0, ABOVE)[:5], 0, ABOVE, FAILS_LOW, VDD, 1e-9, VDD)


def test_quiet_run_rule():
    """h = 0: one finished run at k = 0, output within 1% of vdd (16 mV) of its rail (F5)."""
    assert immunity.quiet([[0, VDD - 0.0159, VDD, 1e-9]], VDD, 1e-9, VDD) == 1
    with pytest.raises(ReplayError, match="not within 1%"):
        immunity.quiet([[0, VDD - 0.0161, VDD, 1e-9]], VDD, 1e-9, VDD)
    with pytest.raises(ReplayError, match="not within 1%"):
        immunity.quiet([[0, VDD, VDD - 0.0161, 1e-9]], VDD, 1e-9, VDD)
    with pytest.raises(ReplayError):
        immunity.quiet([], VDD, 1e-9, VDD)
    with pytest.raises(ReplayError, match="k=3"):
        immunity.quiet([[3, VDD, VDD, 1e-9]], VDD, 1e-9, VDD)


def test_bracket_takes_the_tightest_neighbours_in_both_orders():
    """Passes at wider-and-lighter points bound from below, fails at narrower-and-heavier from
    above; the largest pass and the smallest fail win whatever their order."""
    a = {(2.0, 0.1): Search(500, 501, 5), (4.0, 0.05): Search(520, 521, 5),    # wider, lighter
         (0.5, 0.3): Search(700, 701, 5), (1.0, 0.2): Search(650, 651, 5),     # narrower, heavier
         (0.5, 0.05): Search(10, 900, 5)}                                      # neither
    for known in (a, dict(reversed(list(a.items())))):
        assert immunity.bracket(known, 1.0, 0.1) == (520, 651)


def test_settle_index():
    """The first pair of equal failing heights within the rails ends the axis; clipped pairs
    never do, and a column that never settles gives None."""
    S = lambda k: Search(k - 1, k, 5)
    assert immunity.settle_index([S(ABOVE), S(ABOVE), S(900), S(800), S(800), S(800)]) == 4
    assert immunity.settle_index([S(900), S(801), S(800), S(799)]) is None


def test_centre_error_half_bound_and_one_sided(tmp_path):
    """2.5% of the direct height or 10 mV, whichever is larger, is 1.0; with a clipped corner or
    a clipped centre only an optimistic table counts (R4)."""
    ctx = _ctx(tmp_path)
    d = Search(767, 768, 5)                      # 1.2 V: 2.5% = 30 mV binds
    h = 768 * VDD / 1024
    assert immunity.centre_error(ctx, h + 0.0301, d, False) > 1.0
    assert immunity.centre_error(ctx, h - 0.0299, d, False) < 1.0
    small = Search(63, 64, 5)                    # 0.1 V: 10 mV binds
    hs = 64 * VDD / 1024
    assert immunity.centre_error(ctx, hs + 0.0101, small, False) > 1.0
    assert immunity.centre_error(ctx, hs - 0.0099, small, False) < 1.0
    assert immunity.centre_error(ctx, h - 0.2, d, True) == 0.0
    assert immunity.centre_error(ctx, h + 0.0301, d, True) > 1.0
    assert immunity.centre_error(ctx, 1.5, Search(1024, ABOVE, 1), False) == 0.0


def _ctx(tmp_path, runner=None):
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    return Context(kit, corner, shipped, kit.header(shipped), runner)


def test_f1_a21oi_a1_deck_pulses_a1_alone(tmp_path):
    """F1: the a21oi_1 A1 noise_immunity_low deck pulses A1 alone; A2 sits at vdd and B1 at 0
    (the preconditioned levels of Shepard and Narayanan, §3.2.2), and the triangle's half-height
    width is the table's width in the header's time unit (0.04 ns -> 40 ps, base 80 ps)."""
    ctx = _ctx(tmp_path)
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__a21oi_1")
    (vl, vh) = immunity.cases(cell, "A1", VDD)
    assert (vl.noise, vl.state, vl.quiet_in, vl.quiet_out) == ("VL", {"A2": 1, "B1": 0}, 0.0, VDD)
    assert (vh.noise, vh.state, vh.quiet_in, vh.quiet_out) == ("VH", {"A2": 1, "B1": 0}, VDD, 0.0)
    ents, declare = immunity.base_entries(ctx, vl, [0.01, 0.02, 0.04], [0.0005, 0.0013])
    spec = immunity._spec(ctx, cell, vl, "f1", ents, declare)
    text = fill(template_text(spec.template), {**spec.globals, "RETRY_NOTE": "first run"},
                spec.entries)
    alters = re.findall(r"alter @v_(\w+)\[pwl\] = \[([^\]]*)\]", text)
    static = {p: v.split() for p, v in alters if p != "a1"}
    assert static == {"a2": ["0", "1.6", "1", "1.6"], "b1": ["0", "0", "1", "0"]}
    pulsed = [v.split() for p, v in alters if p == "a1"]
    assert pulsed and all(v[:2] == ["0", "0"] and v[5] == "$&vp" for v in pulsed)
    assert "let vp = 0 + k * 1.6 / 1024" in text
    e = next(e for e in ents if e.key == "L1W2")
    t0, tp, t2 = (float(e.values[k]) for k in ("T0", "TP", "T2"))
    assert tp - t0 == pytest.approx(40e-12) and t2 - t0 == pytest.approx(80e-12)
    assert float(e.values["TMAX"]) == pytest.approx(1e-12)     # 40 ps / 50 is under the floor
    assert "meas tran ext min v(y)" in text and "if ext < 0.8" in text


def test_vh_case_falls_from_vdd(tmp_path):
    """noise_immunity_high is the VH case: the pulse falls from vdd, and an inverting output is
    quiet low, so a run fails when its maximum passes the rising threshold."""
    ctx = _ctx(tmp_path)
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__inv_8")
    vl, vh = immunity.cases(cell, "A", VDD)
    assert (vl.group, vh.group) == ("noise_immunity_low", "noise_immunity_high")
    spec = immunity._spec(ctx, cell, vh, "vh", [], "")
    assert spec.globals["SIGN"] == "-" and spec.globals["QUIET"] == "1.6"
    assert immunity.threshold(ctx, vh) == ("max", ">", pytest.approx(0.8))
    assert immunity.threshold(ctx, vl) == ("min", "<", pytest.approx(0.8))


class _Runner:
    """Stands in for deck.Runner: answers each search as the deck would, from the bracket its
    neighbours (base deck) or its literal BRACKET give, for a cell failing from true_k(key) on."""
    def __init__(self, true_k, quiet_ext=VDD):
        self.true_k, self.quiet_ext = true_k, quiet_ext

    def run(self, spec):
        out, kp, kf = {}, {}, {}
        for e in spec.entries:
            if e.key.endswith("q"):
                out[e.key] = EntryResult(e.key, True, rows={"run": [[0, self.quiet_ext, VDD, e.tstop]]})
                continue
            m = re.fullmatch(r"L(\d+)W(\d+)", e.key)
            if m:
                j, i = int(m.group(1)), int(m.group(2))
                lo, hi = kp.get((j - 1, i), 0), kf.get((j, i - 1), ABOVE)
            else:
                lo, hi = (int(x) for x in re.findall(r"= (-?\d+)", e.values["BRACKET"]))
            rows = rows_for(self.true_k(e), lo, hi, e.tstop)
            s = replay(rows, lo, hi, FAILS_LOW, VDD, e.tstop, VDD)
            if m:
                kp[(j, i)], kf[(j, i)] = s.k_lo, s.k_hi
            out[e.key] = EntryResult(e.key, True, rows={"run": rows})
        return out


def _inv8_vl(tmp_path, runner):
    ctx = _ctx(tmp_path, runner)
    cell = ctx.kit.cell(ctx.shipped, "sky130_fd_sc_hd__inv_8")
    return ctx, cell, immunity.cases(cell, "A", VDD)[0]


def test_f5_failing_h0_fails_the_table(tmp_path):
    """F5: a column whose h = 0 run leaves the output 0.1 V off its rail fails the table, so it
    is never written; every other entry answers normally."""
    ctx, cell, vl = _inv8_vl(tmp_path, _Runner(lambda e: 600, quiet_ext=VDD - 0.1))
    with pytest.raises(EntryFailed, match="h = 0 fails"):
        immunity.build_table(ctx, cell, vl, [0.01], [0.0005, 0.002])


def test_width_axis_that_never_settles_fails(tmp_path):
    """F10: a column whose failing height still moves at the last doubling fails the table."""
    ctx, cell, vl = _inv8_vl(tmp_path, _Runner(lambda e: 900 - 10 * int(e.key.split("W")[1])))
    with pytest.raises(EntryFailed, match="did not settle"):
        immunity.build_table(ctx, cell, vl, [0.01], [0.0005, 0.002])


def test_width_axis_ends_at_the_last_column_to_settle(tmp_path):
    """The axis ends at the largest settle width over the loads; the lighter column's later
    entries are kept, the widths past the end are not written."""
    def true_k(e):
        if "W" in e.key:
            j, i = (int(x) for x in re.findall(r"\d+", e.key))
            return max(500, 700 - 40 * i) if j == 0 else max(520, 900 - 40 * i)
        return 600
    ctx, cell, vl = _inv8_vl(tmp_path, _Runner(true_k))
    it = immunity.build_table(ctx, cell, vl, [0.01], [0.0005, 0.002])
    ws = it.table.axes[0]
    # column 0 settles at i = 6 (500, 500), column 1 at i = 11 (520, 520)
    assert ws[-1] == pytest.approx(0.01 * 2 ** 11)
    assert it.settle_widths[0.0005] == pytest.approx(0.01 * 2 ** 6)


def test_tail_against_dc_limit_edges(tmp_path):
    """F10 in the build: the DC limit may lie up to one step (vdd/1024 = 1.5625 mV) outside the
    last width's bracket (written height - one step, written height]; 0.01 mV past that fails,
    on either side, and the heaviest or lightest column decides whichever comes first."""
    from stray_pulse.margins import Margins
    from stray_pulse.table import Table
    ctx = _ctx(tmp_path)
    step = VDD / 1024
    vl = immunity.Case("A", "Y", "VL", {}, 0.0, VDD, "+")
    m = [Margins("A", "", "rising", True, [0.6, 0.9], 0.6, 0.9, 0.05, 1.55, 0.742)]

    def judge(last_row):
        tab = Table([[0.01, 0.02], [0.001, 0.01]], np.array([[1.0, 1.1], last_row]))
        return immunity.tail_against_dc(ctx, immunity.ImmunityTable(vl, tab, [], {}), m)
    below = 0.742 + 2 * step                         # bracket (0.742 + step, 0.742 + 2 step]
    assert judge([below - 0.00001, 0.742])["ok"]
    assert not judge([below + 0.00001, 0.742])["ok"]
    assert not judge([0.742, below + 0.00001])["ok"]
    above = 0.742 - step                             # the limit one step above the bracket
    assert judge([0.742, above + 0.00001])["ok"]
    assert not judge([above - 0.00001, 0.742])["ok"]
    assert judge([0.742, 0.742])["ok"]
    vh = immunity.Case("A", "Y", "VH", {}, VDD, 0.0, "-")
    t = immunity.tail_against_dc(ctx, immunity.ImmunityTable(vh, Table(
        [[0.01, 0.02], [0.001, 0.01]], np.array([[1.0, 1.1], [0.858, 0.858]])), [], {}), m)
    assert not t["ok"] and "no falling .dc curve" in t["line"]
