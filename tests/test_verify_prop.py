"""The own check of the propagated-noise tables (architecture, Own checks; Propagated noise;
design review F2, F3, F8, S1): the unseen-point walk, the peak and width limits, the clipping of
direct peaks at the threshold departure, the reading of the written groups, each run's own
record, and the check's direct run against a second simulation of the same point."""
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import check_propagated as cp, checkrun, verify
from stray_pulse.bench import node, sources, level_alters
from stray_pulse.corner import Corner
from stray_pulse.deck import (Counts, DeckSpec, Entry, EntryResult, Runner, fill, parse_output,
                              template_text)
from stray_pulse.kit import Kit
from stray_pulse.table import Table
from stray_pulse.check_propagated import PropDirect, PropPoint, PropTable
from stray_pulse.checkrun import CheckError, LibUnits, NoiseArc, NOT_CHECKABLE, TWO_SIDED

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"   # the committed side-input levels (architecture, Topology)
PROP_LIB = CASES / "prop_inv_8_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "ss_125C_1v60"
UNITS = LibUnits(1e-9, 1e-12, 1.0, 1.6, 50.0, 50.0)


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """The kit, the corner and one runner (two workers, its own cache) for the ngspice test."""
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


def findings(pt, direct):
    return cp.prop_findings(pt, 0.5, 0.8, 0.01, "test point", direct)


# -- the unseen-point walk (F3) ----------------------------------------------------------------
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


def test_planned_points_are_off_centre():
    """On the case tables the planned widths, heights and loads (library units, and the SI
    values the deck gets) sit at 1/3 or 2/3 of their intervals."""
    _, tables = cp.read_prop_tables(PROP_LIB, Corner.parse(CORNER), CLASSES)
    for pt in tables:
        plan = cp.prop_plan(pt, "t")
        assert len(plan) == len(cp.prop_unseen_points(3, 4, 2)) == 11
        for p, lib_pt, pos in plan:
            assert (p.w_s, p.h_v, p.load_f) == pytest.approx((lib_pt[0] * 1e-9, lib_pt[1],
                                                              lib_pt[2] * 1e-12))
            for x, ax in zip(lib_pt, pt.height.axes):
                i = max(k for k in range(len(ax) - 1) if ax[k] <= x)
                frac = (x - ax[i]) / (ax[i + 1] - ax[i])
                assert min(abs(frac - 1 / 3), abs(frac - 2 / 3)) < 1e-9, pos


# -- limits: peak max(5%, 20 mV), width max(5%, 2 ps) -------------------------------------------
@pytest.mark.parametrize("direct, table_v, ok", [
    (0.6, 0.6301, False), (0.6, 0.6299, True),      # 5% binds: 30 mV
    (0.6, 0.5699, False), (0.6, 0.5701, True),
    (0.2, 0.2201, False), (0.2, 0.2199, True),      # 20 mV binds (5% is 10 mV)
    (0.2, 0.1799, False), (0.2, 0.1801, True),
])
def test_peak_limit_edges(direct, table_v, ok):
    peak, _ = findings(const_table(table_v, 0.1), PropDirect(direct, 0.8, 0.1e-9))
    assert peak.limit == pytest.approx(max(0.05 * direct, 0.020))
    assert peak.kind == TWO_SIDED and peak.ok is ok, peak.line()
    assert peak.where.startswith("propagated_noise_height_low inv_8 A->Y")


@pytest.mark.parametrize("direct_ps, table_ps, ok", [
    (100.0, 105.01, False), (100.0, 104.99, True),  # 5% binds: 5 ps
    (100.0, 94.99, False), (100.0, 95.01, True),
    (20.0, 22.01, False), (20.0, 21.99, True),      # 2 ps binds (5% is 1 ps)
    (20.0, 17.99, False), (20.0, 18.01, True),
])
def test_width_limit_edges(direct_ps, table_ps, ok):
    """Widths in the Liberty's time unit (ns here): the finding's value, reference and limit."""
    _, width = findings(const_table(0.3, table_ps * 1e-3), PropDirect(0.3, 0.8, direct_ps * 1e-12))
    assert width.limit == pytest.approx(max(0.05 * direct_ps, 2.0) * 1e-3)
    assert width.unit == "ns" and width.kind == TWO_SIDED and width.ok is ok, width.line()
    assert width.where.startswith("propagated_noise_width_low inv_8 A->Y")


def test_worst_picks_the_larger_error_in_both_orders():
    """A width 1.5 ps off a 20 ps direct width (0.75 of its limit) against a peak 15 mV off
    (also within, 0.75) and 18 mV off (0.9): the larger ratio wins whichever comes first."""
    p1, w1 = findings(const_table(0.215, 0.0215), PropDirect(0.2, 0.8, 20e-12))
    p2, _ = findings(const_table(0.218, 0.0215), PropDirect(0.2, 0.8, 20e-12))
    assert w1.error / w1.limit == pytest.approx(0.75) and p2.error / p2.limit == pytest.approx(0.9)
    assert checkrun.worst([w1, p2]) is p2 and checkrun.worst([p2, w1]) is p2
    w3 = findings(const_table(0.2, 0.0219), PropDirect(0.2, 0.8, 20e-12))[1]   # 0.95
    assert checkrun.worst([p2, w3]) is w3 and checkrun.worst([w3, p2]) is w3


def test_width_under_20_mV_peak_not_checkable():
    """A direct clipped peak of 19.9 mV: the width finding is named not checkable and never
    judged (worst takes the peak); at 20.0 mV the width is judged, and a 10x wrong width fails.
    A judged peak with no direct width fails the check."""
    pt = const_table(0.02, 0.5)
    peak, width = findings(pt, PropDirect(0.0199, 0.8, None))
    assert width.kind == NOT_CHECKABLE and width.ok
    assert "19.9 mV under 20 mV" in width.note and width.line().startswith("n/c")
    assert checkrun.worst([width, peak]) is peak
    _, width = findings(pt, PropDirect(0.0200, 0.8, 50e-12))
    assert width.kind == TWO_SIDED and not width.ok
    with pytest.raises(CheckError, match="no direct width"):
        findings(pt, PropDirect(0.0200, 0.8, None))


# -- clipping at the threshold departure (S1) ----------------------------------------------------
def test_direct_peak_clipped_at_threshold():
    """The check clips a direct departure above the threshold departure (0.8 V at 50% of 1.6 V)
    to it; a departure that reached it is 'above the front', one below it 'below the front'."""
    assert cp.threshold_departure(arc("VL"), UNITS) == pytest.approx(0.8)
    assert cp.threshold_departure(arc("VL"), LibUnits(1e-9, 1e-12, 1.0, 1.6, 30.0, 70.0)) \
        == pytest.approx(1.6 - 1.12)
    d = PropDirect(1.55, 0.8, 0.9e-9)
    assert d.peak_v == 0.8 and d.above
    peak, width = findings(const_table(0.8, 0.9), d)
    assert peak.ok and peak.reference == 0.8 and "above the front" in peak.where
    assert "above the front" in width.where
    below = findings(const_table(0.5, 0.9), PropDirect(0.5, 0.8, 0.9e-9))[0]
    assert "below the front" in below.where


def test_unclipped_table_fails_above_the_front():
    """A table written unclipped above the front (entries of 1.3 V and 1.55 V, past the 0.8 V
    threshold departure) fails on value at an unseen point above the front, where the direct run
    switched (departure 1.58 V, clipped 0.8 V); the same table clipped passes there."""
    axes = [[0.5, 1.0], [0.0, 1.2, 1.6], [0.0005, 0.05]]
    unclipped = np.array([[[0.0, 0.0], [1.3, 1.2], [1.55, 1.5]],
                          [[0.0, 0.0], [1.4, 1.3], [1.58, 1.56]]])
    width = Table(axes, np.full((2, 3, 2), 1.0))
    bad = PropTable(arc(), Table(axes, unclipped), width, UNITS)
    good = PropTable(arc(), Table(axes, np.minimum(unclipped, 0.8)), width, UNITS)
    w, h, c = 2 / 3, 1.2 + 0.4 / 3, 0.0005 + 0.0495 / 3      # an unseen point of the last cell
    direct = PropDirect(1.58, 0.8, 1.0e-9)
    f_bad = cp.prop_findings(bad, w, h, c, "last cell", direct)[0]
    f_good = cp.prop_findings(good, w, h, c, "last cell", direct)[0]
    assert not f_bad.ok and f_bad.error > 0.5 and "above the front" in f_bad.where, f_bad.line()
    assert f_good.ok and f_good.error < 1e-12, f_good.line()


# -- reading the written groups: each garbled or missing input fails ---------------------------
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


def test_missing_group(tmp_path):
    text = PROP_LIB.read_text()
    a = text.index("                propagated_noise_width_high (")
    b = text.index("                propagated_noise_height_low (")
    p = tmp_path / "no_width_high.lib"
    p.write_text(text[:a] + text[b:])
    with pytest.raises(CheckError, match="0 propagated_noise_width_high groups"):
        _read(p)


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


def test_negative_width_and_bad_heights(tmp_path):
    with pytest.raises(CheckError, match="negative width"):
        _read(_variant(tmp_path, '"0.1106, 0.2104"', '"0.1106, -0.0001"'))
    with pytest.raises(CheckError, match=r"not a height in \[0, vdd\]"):
        _read(_variant(tmp_path, '"0.553, 0.335"', '"1.61, 0.335"'))
    with pytest.raises(CheckError, match="starts at 0.1, not 0"):
        _read(_variant(tmp_path, 'index_2("0, 0.6, 1, 1.4")', 'index_2("0.1, 0.6, 1, 1.4")', 4))
    with pytest.raises(CheckError, match="not strictly increasing"):
        _read(_variant(tmp_path, 'index_1("0.01, 0.1, 1")', 'index_1("0.01, 0.1, 0.1")', 4))


# -- each run's own record ------------------------------------------------------------------------
def point(noise="VL", w=0.1e-9, h=0.9, load=5e-15):
    return PropPoint("p", arc(noise), w, h, load)


def fake_records(p, m=0, dep=0.25, width=60e-12, end_dep=0.001):
    """The records a correct deck echoes: the quiet run at the rail, run 1 departing `dep`
    toward the other rail and back to `end_dep` by tstop."""
    q = 1.6 if p.arc.out_quiet else 0.0
    sgn = -1.0 if p.arc.out_quiet else 1.0
    tstop = cp.prop_tstop(p.w_s, m)
    t0 = cp.T0_STEPS * max(1e-12, p.w_s / 50)
    meas = {}
    for n, d in ((0, 0.0), (1, dep)):
        xed = 1.0 if n and min(d, 0.8) >= 0.02 else 0.0
        ta = t0 + 0.8 * p.w_s if xed else 0.0
        meas.update({f"h_{n}": p.h_v if n else 0.0, f"w_{n}": p.w_s, f"tstop_{n}": tstop,
                     f"tend_{n}": tstop, f"ext_{n}": q + sgn * d,
                     f"vend_{n}": q + sgn * (end_dep if n else 0.0), f"ta_{n}": ta,
                     f"tb_{n}": ta + width if xed else 0.0, f"xed_{n}": xed})
    return meas


def test_replay_good_records_and_clipping():
    """VL (Y quiet high, falling) and VH (Y quiet low, rising): the departure and width come back
    from the records; a switched output (departure 1.6 V) is clipped to 0.8 V."""
    for noise in ("VL", "VH"):
        p = point(noise)
        d = cp.replay_prop(p, UNITS, 0, fake_records(p))
        assert d.departure_v == pytest.approx(0.25) and d.width_s == pytest.approx(60e-12)
        assert not d.above and len(d.runs) == 2
        d = cp.replay_prop(p, UNITS, 2, fake_records(p, m=2, dep=1.6, width=0.9e-9))
        assert d.peak_v == pytest.approx(0.8) and d.above
    d = cp.replay_prop(point(), UNITS, 0, fake_records(point(), dep=0.01))
    assert d.width_s is None and d.peak_v == pytest.approx(0.01)


@pytest.mark.parametrize("field, value, match", [
    ("tb_1", None, "left no"),                          # a run that echoed no crossing back
    ("tend_1", 1e-10, "ended at"),                      # a run that stopped short of tstop
    ("tstop_1", 1e-9, "window"),                        # a window other than the stated one
    ("h_1", 0.8, "ran height"),                         # a run at another height
    ("ext_0", 1.5, "quiet run"),                        # h = 0 departing 0.1 V
    ("xed_1", 0.0, "does not follow"),                  # no crossings at a 0.25 V departure
    ("vend_1", 1.45, "not come back"),                  # still past the half level at tstop
    ("ta_1", 1e-9, "not in order"),                     # crossing away after crossing back
    ("ext_1", math.nan, "not a finite"),
])
def test_replay_rejects_a_bad_record(field, value, match):
    p = point()
    meas = fake_records(p)
    if value is None:
        del meas[field]
    else:
        meas[field] = value
    with pytest.raises(CheckError, match=match):
        cp.replay_prop(p, UNITS, 0, meas)


def test_quiet_offset_and_slow_return():
    """A quiet run 15 mV off the rail (inside the 1% of F5) under a 25 mV glitch: its half level
    lies inside the quiet offset, so no width can be measured, and the point fails; a glitch
    under the width floor that ends at the quiet run's level counts as come back."""
    p = point()
    meas = fake_records(p, dep=0.025)
    meas["ext_0"] = meas["vend_0"] = 1.6 - 0.015
    with pytest.raises(CheckError, match="no width can be measured"):
        cp.replay_prop(p, UNITS, 0, meas)
    meas = fake_records(p, dep=0.018, end_dep=0.0155)
    meas["ext_0"] = meas["vend_0"] = 1.6 - 0.015
    assert cp.replay_prop(p, UNITS, 0, meas).width_s is None
    meas["vend_1"] = 1.6 - 0.0175
    with pytest.raises(CheckError, match="not come back"):
        cp.replay_prop(p, UNITS, 0, meas)


def test_unparsed_line_fails_the_entry():
    """A record line ngspice printed garbled is no record: the entry fails in parsing."""
    p = point()
    e = cp._prop_entry(p, UNITS, 0)
    good = fake_records(p)
    lines = ["ENTRY p", "STATUS p tran2", f"TEND p {good['tend_1']!r}"]
    lines += [f"MEAS p {k} {v!r}" for k, v in good.items()]
    assert parse_output("\n".join(lines), [e])["p"].ok
    bad = [l if not l.startswith("MEAS p ext_1") else "MEAS p ext_1 1.35e-0x" for l in lines]
    r = parse_output("\n".join(bad), [e])["p"]
    assert not r.ok and "ext_1" in r.reason


def test_deck_spec_retries_and_failed_entry():
    """The spec carries three counted retries, allowances 2w + 0.5, 2, 8, 32 ns, and the record
    test the runner applies; an entry that failed after them is a CheckError, never a default."""
    seen = {}

    class Capture:
        workers = 1

        def run(self, spec):
            seen["spec"] = spec
            return {e.key: EntryResult(e.key, True, fake_records(p, m=3), attempts=4)
                    for e in spec.entries}
    p = point()
    kit = Kit()
    out = cp.run_prop_points(kit, Corner.parse(CORNER), Capture(), UNITS, "t", [p])
    assert out["p"].departure_v == pytest.approx(0.25)
    spec = seen["spec"]
    e = spec.entries[0]
    allows = [e.values["ALLOW"]] + [r.entry_update(e).values["ALLOW"] for r in spec.retries]
    assert [float(a) for a in allows] == pytest.approx([0.2e-9 + x * 1e-9 for x in (0.5, 2, 8, 32)])
    assert spec.check(e, fake_records(p)) is None
    assert "not come back" in spec.check(e, fake_records(p, end_dep=0.2))
    last = spec.retries[-1].entry_update(e)
    assert spec.check(last, fake_records(p, m=3)) is None
    assert "window" in spec.check(last, fake_records(p, m=2))

    class Failing:
        workers = 1

        def run(self, spec):
            return {e.key: EntryResult(e.key, False, reason="not come back", attempts=4)
                    for e in spec.entries}
    with pytest.raises(CheckError, match="1 of 1 points failed to run"):
        cp.run_prop_points(kit, Corner.parse(CORNER), Failing(), UNITS, "t", [p])


def test_points_per_run_are_counted():
    """F8: the points of one run, tstop / tmax, stay counted whatever the width: at most
    10 + 200 + 32 ns / tmax on the last allowance, 32,210 at a 1 ps step; a width read 1000 times
    too large (20 us for 20 ns) runs 210 points, not microseconds at a picosecond step."""
    for w in (1e-11, 2e-8, 2e-5):
        tmax = max(1e-12, w / 50)
        for m in range(cp.PROP_RETRIES + 1):
            assert cp.prop_tstop(w, m) / tmax <= 10 + 200 + 32e-9 / tmax + 1e-6
    assert cp.prop_tstop(2e-5, 3) / (2e-5 / 50) == pytest.approx(210.08)
    with pytest.raises(CheckError, match="outside the counted"):
        cp.prop_allow(1e-9, cp.PROP_RETRIES + 1)


def test_deck_fills_its_own_template():
    """check_prop.sp filled: a PWL triangle per run, every placeholder filled, the departure
    clipped at the threshold departure, crossings at half of it; VL's Y falls away and rises
    back."""
    p = point("VL")
    e = cp._prop_entry(p, UNITS, 0)
    g = {k: "x" for k in re.findall(r"@([A-Z][A-Z0-9_]*)@", template_text("check_prop.sp"))
         if k not in e.values and k not in ("KEY", "ENTRY_BEGIN", "ENTRY_END")}
    g.update(TMAX_DIV="50", TMAX_FLOOR="1e-12", T0_STEPS="10", SRC="v_a", QIN="0", SIGN="1",
             EXT="min", QOUT="1.6", DIR="-1", THR_DEP="0.8", DEP_FLOOR="0.02", AWAY="FALL",
             BACK="RISE", OUT="y")
    text = fill(template_text("check_prop.sp"), g, [e])
    assert "alter @v_a[pwl] = [ 0 $&vq $&t0 $&vq $&tp $&vp $&t2 $&vq ]" in text
    assert "pulse(" not in text.lower() and "alter cload = 5.000000000e-15" in text
    assert "if dep > 0.8" in text and "let lvl = 1.6 + (-1) * dep / 2" in text
    assert "when v(y)=$&lvl FALL=1" in text and "when v(y)=$&lvl RISE=LAST" in text
    assert e.tstop == pytest.approx(10 * 2e-12 + 2 * 0.1e-9 + 0.2e-9 + 0.5e-9)


# -- the whole check on the case Liberty, with records from a stand-in runner -------------------
# The case Liberty's four tables as written there (index_1 ns, index_2 V, index_3 pF; one pair
# per (index_1, index_2), index_2 fastest, over index_3), typed here so that the stand-in
# runner's answers do not come from the check's reader or its interpolant.
CASE_AXES = ([0.01, 0.1, 1.0], [0.0, 0.6, 1.0, 1.4], [0.0005, 0.05])
CASE_TABLES = {
    "VL": ([(0, 0), (0.0105, 0.0087), (0.0865, 0.0543), (0.361, 0.219),
            (0, 0), (0.0188, 0.0141), (0.154, 0.0952), (0.642, 0.388),
            (0, 0), (0.024, 0.0176), (0.193, 0.119), (0.8, 0.485)],              # height_low, V
           [(0, 0), (0.0157, 0.03), (0.0194, 0.037), (0.0231, 0.0439),
            (0, 0), (0.1106, 0.2104), (0.1362, 0.2589), (0.1618, 0.3075),
            (0, 0), (0.9231, 1.7541), (1.1362, 2.1589), (1.3493, 2.5637)]),      # width_low, ns
    "VH": ([(0, 0), (0.0064, 0.0062), (0.0401, 0.0265), (0.2485, 0.1515),
            (0, 0), (0.0116, 0.0098), (0.0716, 0.0458), (0.442, 0.268),
            (0, 0), (0.015, 0.0122), (0.09, 0.0572), (0.553, 0.335)],            # height_high, V
           [(0, 0), (0.0126, 0.0241), (0.0156, 0.0297), (0.0185, 0.0353),
            (0, 0), (0.0885, 0.1684), (0.109, 0.2072), (0.1295, 0.2461),
            (0, 0), (0.7385, 1.4034), (0.909, 1.7272), (1.0795, 2.0511)]),       # width_high, ns
}


def by_hand(rows, w, h, c):
    """Trilinear interpolation written out: on each axis the interval [x0, x1] that holds the
    coordinate and its fraction t = (x - x0) / (x1 - x0); the value is the sum over the cell's 8
    corners of the corner's entry times t (upper corner) or 1 - t (lower corner) per axis."""
    cell = []
    for x, ax in zip((w, h, c), CASE_AXES):
        n = next(n for n in range(len(ax) - 1) if ax[n] <= x <= ax[n + 1])
        cell.append((n, (x - ax[n]) / (ax[n + 1] - ax[n])))
    (i, ti), (j, tj), (k, tk) = cell
    total = 0.0
    for di in (0, 1):
        for dj in (0, 1):
            for dk in (0, 1):
                weight = ((ti if di else 1 - ti) * (tj if dj else 1 - tj) *
                          (tk if dk else 1 - tk))
                total += weight * rows[(i + di) * len(CASE_AXES[1]) + j + dj][k + dk]
    return total


def test_interpolant_in_the_last_cell_against_a_hand_calculation():
    """The last cell of height_low and width_low (index_1 0.1..1 ns, index_2 1..1.4 V, index_3
    0.0005..0.05 pF; all 8 corners differ) at w = 0.7 ns, h = 1 + 0.4/3 V, load 0.0335 pF, off
    the grid on all three axes at fractions 2/3, 1/3, 2/3. Height by hand: along the load,
    0.154/3 + 0.0952*2/3 = 0.1148, 0.642/3 + 0.388*2/3 = 0.472667, 0.193/3 + 0.119*2/3 =
    0.143667, 0.8/3 + 0.485*2/3 = 0.59; along the height, 0.1148*2/3 + 0.472667/3 = 0.234089 and
    0.143667*2/3 + 0.59/3 = 0.292444; along the width, 0.234089/3 + 0.292444*2/3 = 0.272993 V
    (18427/67500). Width likewise: 0.218, 0.258933, 1.818, 2.1589; 0.231644, 1.931633;
    1.364970 ns (184271/135000). The check's interpolant and by_hand both give them."""
    _, (low, _) = _read(PROP_LIB)
    w, h, c = 0.1 + 0.9 * 2 / 3, 1.0 + 0.4 / 3, 0.0005 + 0.0495 * 2 / 3
    assert low.at(w, h, c) == pytest.approx((18427 / 67500, 184271 / 135000 * 1e-9), rel=1e-12)
    rows_h, rows_w = CASE_TABLES["VL"]
    assert by_hand(rows_h, w, h, c) == pytest.approx(18427 / 67500, rel=1e-12)
    assert by_hand(rows_w, w, h, c) == pytest.approx(184271 / 135000, rel=1e-12)


class HandRunner:
    """Answers each entry with the records of an output whose peak and width are by_hand's
    interpolation of the case tables typed above at the entry's own W, H and load: every judged
    finding then holds the check's interpolant against a hand calculation, at every planned
    point, without ngspice."""
    workers = 2

    def __init__(self):
        self.counts = Counts()           # what verify.main reads for each check's summary

    def run(self, spec):
        noise = "VL" if spec.globals["SIGN"] == "1" else "VH"
        rows_h, rows_w = CASE_TABLES[noise]
        out = {}
        for e in spec.entries:
            w = float(e.values["W"])
            h = float(e.values["H"])
            c = float(re.search(r"alter cload = (\S+)", e.values["ALTERS"]).group(1))
            peak = by_hand(rows_h, w / 1e-9, h, c / 1e-12)
            width = by_hand(rows_w, w / 1e-9, h, c / 1e-12) * 1e-9
            p = PropPoint(e.key, arc(noise), w, h, c)
            out[e.key] = EntryResult(e.key, True, fake_records(p, dep=peak, width=width))
        return out


def test_check_on_case_tables_and_main(tmp_path, capsys, monkeypatch):
    """check_propagated_unseen against the hand-interpolated runner: 11 points per pair, a peak
    and a width finding at each; every judged finding's table side equals the hand calculation
    (error under 1e-9 V or ns); the widths under a 20 mV peak named not checkable: those of the
    first walk point of each pair (w = 0.04 ns, h = 0.4 V, 0.017 pF), whose peaks are by hand
    (2/3 of the way up the first height interval, from 0) 2/3 * (2/3 * (0.0105*2/3 + 0.0087/3) +
    (0.0188*2/3 + 0.0141/3)/3) = 8.23 mV for VL and likewise 5.26 mV for VH. verify.main runs it
    after immunity-width and prints its summary with the not-checkable count; one entry written
    0.1 V high fails on value."""
    runner, n_nc = HandRunner(), 2
    f = cp.check_propagated_unseen(PROP_LIB, Kit(), Corner.parse(CORNER), runner, CLASSES)
    assert len(f) == 44 and all(x.ok for x in f)
    judged = [x for x in f if x.kind != NOT_CHECKABLE]
    assert max(x.error for x in judged) < 1e-9
    nc = [x for x in f if x.kind == NOT_CHECKABLE]
    assert len(nc) == n_nc == 2 and all("w=0.04 ns h=0.4 V load=0.017 pf" in x.where for x in nc)
    assert [x.reference for x in f if "h=0.4 V" in x.where and "_height_" in x.where] == \
        pytest.approx([0.0082296, 0.0052593], abs=1e-7)
    assert verify.CHECKS.index("propagated-unseen") == verify.CHECKS.index("immunity-width") + 1

    from stray_pulse import build
    corner = Corner.parse(CORNER)
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / checkrun.NOISE_CLASSES).write_text(CLASSES.read_text())
    lib = od / f"{build.library_name(corner)}.lib"
    lib.write_text(PROP_LIB.read_text())
    monkeypatch.setattr(verify, "Runner", lambda build_dir, h: runner)
    assert verify.main(tmp_path, Kit(), CORNER, False, ["propagated-unseen"]) == 0
    out = capsys.readouterr().out
    assert (f"PASS propagated-unseen at {CORNER}: {44 - n_nc} figures, 0 one-sided, "
            f"{n_nc} not checkable") in out
    # one entry of height_low written 0.1 V high: the unseen point with weight (2/3)^3 on it is
    # off by 29.6 mV against its 22.5 mV limit (a 64 mV change, 19 mV there, would pass)
    lib.write_text(PROP_LIB.read_text().replace('"0.642, 0.388"', '"0.742, 0.388"'))
    assert verify.main(tmp_path, Kit(), CORNER, False, ["propagated-unseen"]) == 1
    out = capsys.readouterr().out
    assert "FAIL propagated-unseen" in out
    assert re.search(r"MISS propagated-unseen propagated_noise_height_low .*\(1/3 of width "
                     r"interval 1, 2/3 of height interval 2, 1/3 of load interval 0\), below the "
                     r"front: 0\.48035 against 0\.45072, error 0\.0296 V", out), out


# -- ngspice: the check's direct run against a second simulation ------------------------------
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
    dep = min(d.max(), 0.8)
    above = np.nonzero(d >= dep / 2)[0]
    i, j = above[0], above[-1]
    ta = t[i - 1] + (dep / 2 - d[i - 1]) * (t[i] - t[i - 1]) / (d[i] - d[i - 1])
    tb = t[j] + (d[j] - dep / 2) * (t[j + 1] - t[j]) / (d[j] - d[j + 1])
    return d.max(), tb - ta


def test_direct_run_against_second_simulation(sim):
    """inv_8 at ss_125C_1v60, w = 0.1 ns, h = 0.9 V, 5 fF: the check's VL run (Y quiet high)
    agrees with the fixed-step second simulation within 1% on peak and width; its VH run at the
    same point differs from the VL one by more than 20% in peak, so a swapped _high/_low cannot
    pass. At w = 1 ns, h = 1.2 V, 0.5 fF (above inv_8's immunity front) the output switches and
    the check clips its peak to the 0.8 V threshold departure."""
    w, h, c = 0.1e-9, 0.9, 5e-15
    jobs = [(cp.run_prop_points, (sim.kit, sim.corner, sim.runner, UNITS, "vl",
                                      [PropPoint("vl", arc("VL"), w, h, c),
                                       PropPoint("vl_tall", arc("VL"), 1e-9, 1.2, 0.5e-15)])),
            (cp.run_prop_points, (sim.kit, sim.corner, sim.runner, UNITS, "vh",
                                      [PropPoint("vh", arc("VH"), w, h, c)]))]
    vl, vh = checkrun.parallel(sim.runner, jobs)
    dep2, width2 = second_run(sim, "VL", w, h, c)
    d, t = vl["vl"], vl["vl_tall"]
    print(f"check VL {d.departure_v:.5f} V {d.width_s * 1e12:.3f} ps; second {dep2:.5f} V "
          f"{width2 * 1e12:.3f} ps; VH {vh['vh'].departure_v:.5f} V; tall {t.departure_v:.4f} V "
          f"{t.width_s * 1e12:.1f} ps")
    assert 0.05 < d.peak_v < 0.8 and not d.above
    assert abs(d.peak_v - dep2) <= 0.01 * dep2
    assert abs(d.width_s - width2) <= 0.01 * width2
    assert abs(vh["vh"].peak_v - d.peak_v) > 0.2 * d.peak_v
    assert t.above and t.departure_v > 1.5 and t.peak_v == pytest.approx(0.8)
    assert t.width_s > 0.5e-9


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
