"""The own checks of the noise-immunity tables (architecture, Own checks; design review F3, F8,
F10, R4): unseen points, the width axis and its F8 pre-check, clipped entries, and the check's own
bisection against a second, independent calculation (a .dc sweep)."""
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import verify
from stray_pulse.bench import node, sources
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Entry, EntryResult, Runner, fill, template_text
from stray_pulse.kit import Kit
from stray_pulse.table import Table
from stray_pulse.verify import (CheckError, Finding, LibUnits, NoiseArc, NoiseTable, Search,
                                NOT_CHECKABLE, ONE_SIDED, TWO_SIDED)

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"   # the committed side-input levels (architecture, Topology)
CHECK_LIB = CASES / "inv_8_noise_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = "ss_125C_1v60"
UNITS = LibUnits(1e-9, 1e-12, 1.0, 1.6, 50.0, 50.0)
LSB = 1.6 / 1024


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    """The kit, the corner and one runner (two workers, its own cache) shared by the ngspice tests."""
    kit = Kit()
    runner = Runner(tmp_path_factory.mktemp("build"), kit.model_hash(), workers=2)
    return SimpleNamespace(kit=kit, corner=Corner.parse(CORNER), runner=runner)


def arc(noise="VL"):
    return NoiseArc(CELL, "A", "Y", noise, {}, ["A"], 1 if noise == "VL" else 0)


def table(widths, loads, values, noise="VL"):
    return NoiseTable(arc(noise), Table([widths, loads], np.array(values, dtype=float)), UNITS)


# -- unseen points (F3) ------------------------------------------------------------------------
@pytest.mark.parametrize("n_w, n_l", [(12, 7), (7, 12), (3, 3), (2, 2), (19, 3)])
def test_unseen_points_avoid_centres_and_take_last_intervals(n_w, n_l):
    """Every point sits at 1/3 or 2/3 of its interval in both axes (never the centre the tool's
    refinement simulated), every interval of both axes is visited, and the last interval of both
    axes is taken at all four fraction pairs."""
    pts = verify.unseen_points(n_w, n_l)
    assert all(a in (1, 2) and b in (1, 2) for _, a, _, b in pts)
    assert {i for i, _, _, _ in pts} == set(range(n_w - 1))
    assert {j for _, _, j, _ in pts} == set(range(n_l - 1))
    last = {(a, b) for i, a, j, b in pts if i == n_w - 2 and j == n_l - 2}
    assert last == {(1, 1), (1, 2), (2, 1), (2, 2)}
    assert len(pts) == len(set(pts))
    if (n_w, n_l) == (12, 7):
        assert len(pts) == 15


def test_unseen_plan_positions_are_off_centre():
    """On the written case table the planned widths and loads are off every interval centre and
    inside their interval, in the Liberty's own units."""
    _, tables = verify.read_noise_tables(CHECK_LIB, Corner.parse(CORNER), CLASSES)
    for nt in tables:
        ax_w, ax_l = nt.table.axes
        for s, where, _ in verify.unseen_plan(nt, "t"):
            w, c = s.w_s / UNITS.time_s, s.load_f / UNITS.cap_f
            i = max(k for k in range(len(ax_w) - 1) if ax_w[k] <= w)
            j = max(k for k in range(len(ax_l) - 1) if ax_l[k] <= c)
            for x, ax, k in ((w, ax_w, i), (c, ax_l, j)):
                frac = (x - ax[k]) / (ax[k + 1] - ax[k])
                assert min(abs(frac - 1 / 3), abs(frac - 2 / 3)) < 1e-9, where
                assert abs(frac - 0.5) > 0.1


# -- the error limit: max(5% of direct, 20 mV) -------------------------------------------------
@pytest.mark.parametrize("direct, table_v, ok", [
    (1.0, 1.0501, False), (1.0, 1.0499, True),      # 5% binds: 50 mV
    (1.0, 0.9499, False), (1.0, 0.9501, True),
    (0.2, 0.2201, False), (0.2, 0.2199, True),      # 20 mV binds (5% is 10 mV)
    (0.2, 0.1799, False), (0.2, 0.1801, True),
])
def test_unseen_limit_edges(direct, table_v, ok):
    f = verify.unseen_finding("p", table_v, direct)
    assert f.limit == pytest.approx(max(0.05 * direct, 0.020))
    assert f.ok is ok, f.line()
    assert f.kind == TWO_SIDED


def test_clipped_direct_is_one_sided():
    """A direct search with no failure below vdd judges the table only for optimism: 1.2 V and a
    table at vdd both pass (the cell holds at least (1023/1024) vdd)."""
    for t in (1.2, 1.6):
        f = verify.clipped_direct_finding("p", t, UNITS)
        assert f.kind == ONE_SIDED and f.ok and "no failure within the rails" in f.note
    assert verify.clipped_direct_finding("p", 1.6, UNITS).error == pytest.approx(LSB)


def test_one_sided_finding_fails_past_threshold():
    """At the table's height the output departing 0.801 V past a 0.8 V threshold departure fails;
    0.799 V passes."""
    assert not verify.one_sided_finding("p", 1.3, 1.3, 0.801, 0.8).ok
    assert verify.one_sided_finding("p", 1.3, 1.3, 0.799, 0.8).ok


def test_clipped_corner_gets_one_sided_run():
    """Points whose interpolation cell holds a clipped corner get one run at the table's height
    (capped at vdd); the others a height search from 0 to vdd."""
    nt = table([0.04, 0.08, 0.16], [0.005, 0.05, 0.5],
               [[1.2, 1.6, 1.6], [1.0, 1.5, 1.55], [0.9, 1.1, 1.4]])
    for s, where, h_t in verify.unseen_plan(nt, "t"):
        i = [k for k in range(2) if nt.table.axes[0][k] * 1e-9 <= s.w_s][-1]
        j = [k for k in range(2) if nt.table.axes[1][k] * 1e-12 <= s.load_f][-1]
        corners = [nt.clipped(i + a, j + b) for a in (0, 1) for b in (0, 1)]
        if any(corners):
            assert s.mode == "at" and s.h_v == pytest.approx(min(h_t, 1.6)), where
        else:
            assert s.mode == "height", where
    modes = [s.mode for s, _, _ in verify.unseen_plan(nt, "t")]
    assert "at" in modes and "height" in modes


def test_clipped_grid_point_never_given_to_width_check():
    """A clipped grid point, and a point whose slope would use a clipped neighbour, are named
    'clipped head, not checkable' and get no width search."""
    nt = table([0.01, 0.02, 0.04, 0.08], [0.005, 0.05],
               [[1.6, 1.6], [1.4, 1.6], [1.2, 1.5], [1.0, 1.3]])
    plan, named = verify.width_plan(nt, "t")
    searched = {(round(s.w_s * 1e9, 6), round(s.load_f * 1e12, 6)) for s, _, _ in plan}
    for i, j in verify.width_points(4, 2):
        touches = any(nt.clipped(x, j) for x in {max(i - 1, 0), i, min(i + 1, 3)})
        key = (nt.table.axes[0][i], nt.table.axes[1][j])
        if touches:
            assert key not in searched
            assert any(f"(grid {i},{j})" in f.where and f.note == "clipped head, not checkable"
                       for f in named)
    assert all(f.kind == NOT_CHECKABLE and f.ok for f in named)
    assert searched == {(0.04, 0.005), (0.08, 0.05)}


# -- width axis: the 5% bound and the flat-tail rule --------------------------------------------
@pytest.mark.parametrize("w_direct, ok", [(1.0501, False), (1.0499, True), (0.9499, False),
                                          (0.9501, True)])
def test_width_limit_edges(w_direct, ok):
    f = verify.width_finding("p", 1.0, w_direct)
    assert f.limit == 5.0 and f.ok is ok, f.line()


def test_flat_tail_rule_edges():
    """Checkable when a 5% change of width moves the height (slope from the neighbours) by at
    least 2 * vdd/1024: at w = 2 ns that needs 62.5 mV over the neighbours 1 and 3 ns; 0.1 mV
    more is checkable, 0.1 mV less is a flat tail, named as not checkable."""
    need = 2 * LSB / (0.05 * 2e-9) * 2e-9          # height change over 1..3 ns
    assert need == pytest.approx(0.0625)
    for extra, kind in ((1e-4, "checkable"), (-1e-4, "flat tail")):
        nt = table([1.0, 2.0, 3.0], [0.005, 0.05],
                   [[1.0, 1.0], [0.97, 0.97], [1.0 - need - extra, 1.0 - need - extra]])
        assert verify.width_class(nt, 1, 0)[0] == kind
        plan, named = verify.width_plan(nt, "t")
        at_1_1 = [f for f in named if "(grid 1,1)" in f.where]
        if kind == "flat tail":
            assert at_1_1 and at_1_1[0].note.startswith("flat tail, not checkable")
        else:
            assert not at_1_1 and any(s.w_s == pytest.approx(2e-9) for s, _, _ in plan)


# -- F8 pre-check --------------------------------------------------------------------------------
def test_settle_width_first_equal_pair_and_clipped_head():
    """The first width whose height equals the previous one on the vdd/1024 grid; two clipped
    heights in a row are not a settled pair."""
    ws = [10e-12 * 2 ** m for m in range(6)]
    hs = [1.6, 1.6, 1.2, 0.9, 0.9, 0.9]
    assert verify.settle_width(ws, hs, [h == 1.6 for h in hs], LSB) == ws[4]
    with pytest.raises(CheckError):
        verify.settle_width(ws, [1.6, 1.6, 1.2, 1.1, 1.0, 0.95], [True, True] + [False] * 4, LSB)
    # one grid step apart is not settled, whatever the rounding of k * vdd/1024
    ks = [700, 600, 477, 476, 475, 475]
    assert verify.settle_width(ws, [k * 1.6 / 1024 for k in ks], [False] * 6, LSB) == ws[5]


@pytest.mark.parametrize("w_last, ok", [(1310.72, True), (1310.72 * 1000, False),
                                        (1310.72 * 1.0499, True), (1310.72 * 1.0501, False),
                                        (1310.72 * 0.9499, False)])
def test_last_width_against_settling(w_last, ok):
    """The Liberty's last width (1 ns units) within 5% of the check's own settling width: a last
    width 1000 times too large (ps written where ns is meant) fails on value."""
    f = verify.last_width_finding("inv_8", w_last * 1e-9, 1310.72e-9, UNITS)
    assert f.ok is ok, f.line()


# -- worst, in both orders; kinds ---------------------------------------------------------------
def test_worst_both_orders_and_not_checkable_never_picked():
    a = Finding("immunity-unseen", "a", 1.0, 1.03, 0.03, 0.05, "V")                  # 0.6
    b = Finding("immunity-unseen", "b", 1.3, 1.3, 0.56, 0.8, "V", ONE_SIDED)         # 0.7
    n = Finding("immunity-width", "n", 1.0, 1.0, 99.0, 5.0, "%", NOT_CHECKABLE, "flat tail")
    assert verify.worst([a, b, n]) is b
    assert verify.worst([n, b, a]) is b
    assert verify.worst([n, a]) is a
    with pytest.raises(CheckError):
        verify.worst([n])
    assert n.ok and n.line().startswith("n/c")


# -- missing or garbled inputs: each fails -----------------------------------------------------
def _variant(tmp_path, old, new, count=1):
    text = CHECK_LIB.read_text()
    assert text.count(old) >= 1
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new, count))
    return p


def _read(path, classes=CLASSES):
    return verify.read_noise_tables(path, Corner.parse(CORNER), classes)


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


def test_value_above_vdd_and_wrong_template(tmp_path):
    with pytest.raises(CheckError, match="not a height"):
        _read(_variant(tmp_path, '"0.9734375, 1.06875, 1.5765625"', '"0.9734375, 1.06875, 1.7"'))
    with pytest.raises(CheckError, match="variables"):
        _read(_variant(tmp_path, 'variable_1 : "input_noise_width";',
                       'variable_1 : "input_net_transition";', count=2))


def test_header_not_the_corner(tmp_path):
    with pytest.raises(CheckError, match="nom_voltage"):
        _read(_variant(tmp_path, "nom_voltage : 1.6;", "nom_voltage : 1.8;"))
    with pytest.raises(CheckError, match="time_unit"):
        _read(_variant(tmp_path, 'time_unit : "1ns";', ""))


def test_missing_noise_classes_entry(tmp_path):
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
        verify.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"])
    classes["c"]["A1"]["VL"]["state"] = "A2=1,B1=2"
    with pytest.raises(CheckError, match="garbled"):
        verify.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"])
    classes["c"]["A1"]["VL"]["state"] = "B1=0,A2=1"
    assert verify.side_state(classes, "c", "A1", "VL", ["A1", "A2", "B1"]) == {"A2": 1, "B1": 0}


# -- each run's own record: a failed step fails its point ---------------------------------------
def fake_records(s: Search, h_true: float, allow=verify.ALLOW_WIDTHS, w_true=None):
    """The records a correct deck would echo for an inverter whose output (quiet at vdd) fails at
    heights from h_true up (height mode) or widths from w_true up (width mode)."""
    lo, hi, steps = s.bounds()
    meas = {}
    for n in range(steps + 1):
        k = 0 if n == 0 else (lo + hi) // 2
        h = 0.0 if n == 0 else s.h_of(k, 1.6)
        w = s.w_s if n == 0 else s.w_of(k)
        fails = n > 0 and (h >= h_true if w_true is None else w >= w_true)
        ext = 0.3 if fails else (1.3 if n else 1.6)
        meas.update({f"k_{n}": k, f"h_{n}": h, f"w_{n}": w, f"tstop_{n}": verify.tstop_of(w, allow),
                     f"tend_{n}": verify.tstop_of(w, allow), f"ext_{n}": ext, f"vend_{n}": 1.6,
                     f"fail_{n}": 1.0 if fails else 0.0})
        if n > 0:
            lo, hi = (lo, k) if fails else (k, hi)
    return meas


def test_replay_height_search():
    s = Search("p", arc(), 5e-15, "height", 1e-9)
    o = verify.replay(s, UNITS, 2, fake_records(s, 0.9001))
    h, clipped = verify.direct_height(o, UNITS)
    assert h == pytest.approx(math.ceil(0.9001 / LSB) * LSB) and not clipped
    assert [r["k"] for r in o.runs] == [0, 512, 768, 640, 576, 608, 592, 584, 580, 578, 577]
    o = verify.replay(s, UNITS, 2, fake_records(s, 2.0))
    assert verify.direct_height(o, UNITS) == (pytest.approx(1.6), True)


def test_replay_width_search():
    s = Search("p", arc(), 5e-15, "width", 1e-9, 0.9)
    o = verify.replay(s, UNITS, 2, fake_records(s, 0.0, w_true=1.03e-9))
    w, note = verify.direct_width(o)
    assert w == pytest.approx(1.03e-9, rel=0.003) and note == ""
    o = verify.replay(s, UNITS, 2, fake_records(s, 0.0, w_true=5e-9))
    assert verify.direct_width(o)[1].startswith("no failure up to 2w")
    assert not verify.width_finding("p", 1.0, verify.direct_width(o)[0] * 1e9).ok


@pytest.mark.parametrize("field, value, match", [
    ("ext_3", None, "left no"),                        # a run that echoed no extreme
    ("tend_4", 1e-10, "ended at"),                     # a run that stopped short of tstop
    ("fail_5", None, "does not follow"),               # a verdict against its own extreme
    ("k_2", 7, "search asks"),                         # a run off the search path
    ("ext_0", 1.5, "quiet run"),                       # h = 0 departing 0.1 V
    ("vend_1", "peak", "not passed its extreme"),      # output still departing at tstop
    ("tstop_1", 1e-11, "window"),                      # a window other than the stated one
])
def test_replay_rejects_a_bad_record(field, value, match):
    s = Search("p", arc(), 5e-15, "height", 1e-9)
    meas = fake_records(s, 0.9001)
    if value is None and field.startswith("ext"):
        del meas[field]
    elif value is None:
        meas[field] = 1.0 - meas[field]
    elif value == "peak":
        meas[field] = meas[f"ext_{field.split('_')[1]}"]
    else:
        meas[field] = value
    with pytest.raises(CheckError, match=match):
        verify.replay(s, UNITS, 2, meas)


def test_failed_entry_fails_the_check(sim):
    """An entry that failed to run (after its retry) is a CheckError, never a default value."""
    class Failing:
        workers = 1

        def run(self, spec):
            return {e.key: EntryResult(e.key, False, reason="ngspice: timestep too small")
                    for e in spec.entries}
    s = Search("p", arc(), 5e-15, "height", 1e-9)
    with pytest.raises(CheckError, match="timestep too small"):
        verify.run_searches(sim.kit, sim.corner, Failing(), UNITS, CELL, "t", [s])


def test_deck_declares_its_retry_and_record_test(sim):
    """The deck spec carries one counted retry that lengthens the allowance after the pulse from
    2 to 16 pulse widths, and the record test the runner applies to every entry: a good record
    passes, an output still departing at tstop is a reason to fail the entry."""
    seen = {}

    class Capture:
        workers = 1

        def run(self, spec):
            seen["spec"] = spec
            return {e.key: EntryResult(e.key, True, fake_records(s, 0.9001)) for e in spec.entries}
    s = Search("p", arc(), 5e-15, "height", 1e-9)
    out = verify.run_searches(sim.kit, sim.corner, Capture(), UNITS, CELL, "t", [s])
    assert verify.direct_height(out["p"], UNITS)[0] == pytest.approx(577 * LSB)
    spec = seen["spec"]
    assert len(spec.retries) == 1
    e = spec.entries[0]
    assert e.values["ALLOW"] == "2" and spec.retries[0].entry_update(e).values["ALLOW"] == "16"
    good = fake_records(s, 0.9001)
    assert spec.check(e, good) is None
    good["vend_1"] = good["ext_1"]
    assert "not passed its extreme" in spec.check(e, good)


def test_deck_fills_a_pwl_triangle():
    """The filled deck pulses with PWL (never `pulse`), one alter per run, every placeholder
    filled, tmax and tstop from the width."""
    s = Search("p", arc("VH"), 5e-15, "height", 2e-8)
    e = verify._entry(s, UNITS, 2)
    g = {k: "x" for k in re.findall(r"@([A-Z][A-Z0-9_]*)@", template_text("check_glitch.sp"))
         if k not in e.values and k not in ("KEY", "ENTRY_BEGIN", "ENTRY_END")}
    g.update(TMAX_DIV="50", TMAX_FLOOR="1e-12", T0_STEPS="10")
    text = fill(template_text("check_glitch.sp"), g, [e])
    assert "alter @v_a[pwl] = [ 0 $&vq $&t0 $&vq $&tp $&vp $&t2 $&vq ]" in text
    assert "let vp = 1.6 + (-1) * h" in text and "pulse(" not in text.lower()
    assert "let tstop = t2 + 2 * w" in text and "if ext > 0.8" in text   # Y quiet low, rises
    assert e.tstop == pytest.approx(10 * 2e-8 / 50 + 4 * 2e-8)


# -- ngspice: the check's own bisection against an independent calculation ----------------------
def dc_half_level(sim) -> float:
    """The input level at which inv_8's output crosses vdd/2, by a .dc sweep at 1 mV steps."""
    netlist, ports = sim.kit.subckt(CELL)
    g = {"MODELS": str(sim.kit.models), "PROCESS": "ss", "TEMP": "125", "NETLIST": f"{CELL}.spice",
         "VDD": "1.6", "SOURCES": sources(SimpleNamespace(inputs=["A"])),
         "PORTS": " ".join(node(p) for p in ports), "CELL": CELL}
    e = Entry("dc_a", {"ALTERS": "", "SRC": "v_a", "OUT": "y", "HALF": "0.8"}, ["vin_half"], "dc")
    r = sim.runner.run(DeckSpec("dc_half", str(CASES / "dc_half_vdd.sp"), g, [e],
                                {f"{CELL}.spice": netlist}))["dc_a"]
    assert r.ok, r.reason
    return r.measures["vin_half"]


def test_bisection_against_dc_sweep(sim):
    """inv_8 at ss_125C_1v60, 5 fF: a 2 us triangle (quasi-static) fails at the level where the
    .dc sweep puts the output at vdd/2 (VL), and at vdd minus that level (VH), each within
    2 * vdd/1024; a 40 ps triangle needs a larger height than the 2 us one. A factor of 2 or a
    swapped high/low would miss by far more (the two levels differ by 0.12 V)."""
    v_half = dc_half_level(sim)
    ss = [Search("vl_wide", arc("VL"), 5e-15, "height", 2e-6),
          Search("vh_wide", arc("VH"), 5e-15, "height", 2e-6),
          Search("vl_narrow", arc("VL"), 5e-15, "height", 40e-12)]
    res = verify.run_searches(sim.kit, sim.corner, sim.runner, UNITS, CELL, "dc_compare", ss)
    h = {k: verify.direct_height(o, UNITS) for k, o in res.items()}
    print(f"dc level {v_half:.6f} V; bisection {h}")
    assert not any(c for _, c in h.values())
    assert abs(h["vl_wide"][0] - v_half) <= 2 * LSB
    assert abs(h["vh_wide"][0] - (1.6 - v_half)) <= 2 * LSB
    assert h["vl_narrow"][0] > h["vl_wide"][0] + 0.1
    # each search kept its own runs: the quiet run first, then ten steps
    assert all(len(o.runs) == 11 and not o.runs[0]["fail"] for o in res.values())


# -- ngspice: clipped corners, one-sided ---------------------------------------------------------
def test_clipped_corner_optimistic_fails_pessimistic_passes(sim):
    """2x2 tables whose (0.04 ns, 0.05 pF) corner is clipped: every unseen point is one-sided and
    named so. The table 0.15 V below the check's own grid results passes; the _low table 0.2 V
    above them fails (the cell fails at the table's height)."""
    good = verify.check_immunity_unseen(CASES / "inv_8_noise_clipped_pessimistic.lib", sim.kit,
                                        sim.corner, sim.runner, CLASSES)
    bad = verify.check_immunity_unseen(CASES / "inv_8_noise_clipped_optimistic.lib", sim.kit,
                                       sim.corner, sim.runner, CLASSES)
    for f in good + bad:
        print(f.line())
    assert len(good) == len(bad) == 8
    assert all(f.kind == ONE_SIDED and "clipped corner" in f.note for f in good + bad)
    assert all(f.ok for f in good)
    low_bad = [f for f in bad if "noise_immunity_low" in f.where]
    assert any(not f.ok for f in low_bad)
    assert not verify.worst(bad).ok


# -- ngspice: both checks on an honest table, and the F8 pre-check on a wrong unit ---------------
def test_checks_on_the_case_table(sim, tmp_path):
    """The case tables hold the check's own grid results, so: every two-sided unseen point is
    within its limit; one-sided points are named; the width check's pre-check finds the
    Liberty's last widths; every checkable grid point passes; clipped-head and flat-tail points
    are named and never searched."""
    unseen = verify.check_immunity_unseen(CHECK_LIB, sim.kit, sim.corner, sim.runner, CLASSES)
    width = verify.check_immunity_width(CHECK_LIB, sim.kit, sim.corner, sim.runner, CLASSES)
    for f in unseen + width:
        print(f.line())
    # 18x3 (_low) and 19x3 (_high): 21 points each (the _high walk ends on a last-cell point)
    assert len(verify.unseen_points(18, 3)) == len(verify.unseen_points(19, 3)) == 21
    assert len(unseen) == 42
    assert all(f.ok for f in unseen)
    assert sum(f.kind == ONE_SIDED for f in unseen) == 5
    pre = [f for f in width if "F8 pre-check" in f.where]
    assert len(pre) == 2 and all(f.ok for f in pre)
    measured = [f for f in width if f.kind == TWO_SIDED and f not in pre]
    named = [f for f in width if f.kind == NOT_CHECKABLE]
    assert len(measured) == 14 and all(f.ok for f in measured)
    assert sum(f.note == "clipped head, not checkable" for f in named) == 8
    assert sum(f.note.startswith("flat tail") for f in named) == 34
    assert not {f.where for f in measured} & {f.where for f in named}

    # ps written where ns is meant: every width 1000 times too large; fails on value at the
    # pre-check, whose decks come from the cache, and no width search runs
    text = CHECK_LIB.read_text()
    def times_1000(m):
        return 'index_1("' + ", ".join(f"{float(x) * 1000:.10g}" for x in m.group(1).split(",")) + '")'
    wrong, n = re.subn(r'index_1\("([0-9., ]+)"\)(?=;\n\s+index_2\("0.0005)', times_1000, text)
    assert n == 2 and wrong.count("2621440") == 1
    p = tmp_path / "ps_for_ns.lib"
    p.write_text(wrong)
    decks = sim.runner.counts.decks
    f = verify.check_immunity_width(p, sim.kit, sim.corner, sim.runner, CLASSES)
    for x in f:
        print(x.line())
    assert len(f) == 2 and not any(x.ok for x in f)
    assert all(x.error > 99000 for x in f)
    assert sim.runner.counts.decks == decks


def test_main_reports_counts_and_fails_on_missing_table(sim, tmp_path, capsys, monkeypatch):
    """verify.main: a Liberty lacking a noise table cannot be checked (FAIL, exit 1); on the
    clipped case the summary names the one-sided count and checks.json carries each kind."""
    from stray_pulse import build
    corner = Corner.parse(CORNER)
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    (tmp_path / verify.NOISE_CLASSES).write_text(CLASSES.read_text())
    lib = od / f"{build.library_name(corner)}.lib"
    text = (CASES / "inv_8_noise_clipped_pessimistic.lib").read_text()
    a = text.index("                noise_immunity_high (")
    b = text.index("                noise_immunity_low (")
    lib.write_text(text[:a] + text[b:])
    assert verify.main(tmp_path, sim.kit, CORNER, False, ["immunity-unseen"]) == 1
    assert "FAIL immunity-unseen: cannot run" in capsys.readouterr().out

    lib.write_text(text)
    monkeypatch.setattr(verify, "Runner", lambda build, h: sim.runner)
    assert verify.main(tmp_path, sim.kit, CORNER, False, ["immunity-unseen"]) == 0
    out = capsys.readouterr().out
    assert "PASS immunity-unseen at ss_125C_1v60: 8 figures, 8 one-sided, 0 not checkable" in out
    rows = json.loads((od / "checks.json").read_text())
    assert len(rows) == 8 and all(r["kind"] == ONE_SIDED and r["ok"] for r in rows)
