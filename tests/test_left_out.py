# ------------------------------------------------------------------------------------------
# test_left_out.py  Cells with a failed table are left out whole
# ------------------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from stray_pulse import build, capacitance, immunity, margins, nldm
from stray_pulse.capacitance import PinCap
from stray_pulse.deck import EntryFailed
from stray_pulse.kit import Kit
from stray_pulse.liberty import read
from stray_pulse.margins import Margins
from stray_pulse.table import Table


def _group(pin, ratio):
    ax = [[0.01, 0.1], [0.001, 0.01]]
    tabs = {t: Table(ax, np.array([[1.0, 2.0], [3.0, 4.5]])) for t in nldm.TABLES}
    # Transitions flat in slew and below max_transition (1.5 ns) at every load, so the design
    # rules (max_capacitance) of a stand-in cell are met: the last load index.
    for t in ("rise_transition", "fall_transition"):
        tabs[t] = Table(ax, np.array([[0.1, 0.2], [0.1, 0.2]]))
    check = {"ratio": ratio, "table": "cell_fall", "slew": 0.05, "load": 0.005, "direct": 1.0,
             "table_value": 1.0, "error_pct": ratio * 5}
    return nldm.ArcTables(pin, "Y", "negative_unate", [{}], tabs, {}, 0, [check], ratio)


@pytest.fixture
def stand_ins(monkeypatch):
    """Stand-ins for margins, capacitance and immunity: no ngspice runs."""
    def fake_margins(ctx, info):
        from stray_pulse.logic import sensitising_states, state_name
        fn = info.function[info.outputs[0]]
        # unity-gain inputs at the slope's delta: VIL 0.75 V on the rising curve,
        # VIH 0.8 V on the falling one (vdd - VIH = 0.8 V for VH)
        return [Margins(p, state_name(st), s, True, [0.6, 0.9], 0.6, 0.9, 0.05, 1.55,
                        0.75 if s == "rising" else 0.8, (0.75, 0.8))
                for p in info.inputs for st in sensitising_states(fn, info.inputs, p)
                for s in ("rising", "falling")]

    def fake_caps(ctx, info):
        return {p: PinCap(p, 0.002, 0.002, "", "") for p in info.inputs}

    monkeypatch.setattr(margins, "measure", fake_margins)
    monkeypatch.setattr(capacitance, "measure", fake_caps)
    monkeypatch.setattr(immunity, "build_table", lambda ctx, info, case, slews, loads, **kw:
                        _noise(case, 0.5))


def _noise(case, ratio):
    """A stand-in immunity table whose last width sits on the stand-in .dc unity-gain inputs
    (VIL 0.75 V for VL, vdd - VIH = 1.6 - 0.8 V for VH)."""
    last = 0.75 if case.noise == "VL" else 0.8
    tab = Table([[0.01, 0.02], [0.001, 0.01]], np.array([[1.0, 1.2], [last, last]]))
    check = {"pass": 1, "width": 0.015, "load": 0.005, "table": 1.0, "direct": 1.0,
             "ratio_of_half_bound": 2 * ratio, "missed": int(ratio > 0.5)}
    return immunity.ImmunityTable(case, tab, [], {}, 1, [check], ratio)


def _run(tmp_path, fake_pin):
    rc = build.build(tmp_path, Kit(), "ss_125C_1v60", log=lambda s: None)
    lib = read(tmp_path / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib")
    return rc, [str(c.args[0]).strip('"') for c in lib.get_groups("cell")]


def test_failed_arc_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """a21oi_1 whose B1 runs failed is absent, inv_8 and a22oi_2 are written, and the build exits
    non-zero."""
    def fake_pin(ctx, info, arc):
        if info.short == "a21oi_1" and arc.related_pin == "B1":
            raise EntryFailed("B1 entries failed (stand-in)")
        return [_group(arc.related_pin, 0.5)]
    monkeypatch.setattr(nldm, "build_pin", fake_pin)
    rc, cells = _run(tmp_path, fake_pin)
    assert rc == 1
    assert cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]


def test_missed_bound_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """An arc just past the full bound after refinement (ratio 1.01) leaves its cell out; 0.99
    stays."""
    def fake_pin(ctx, info, arc):
        r = 1.01 if (info.short == "a21oi_1" and arc.related_pin == "A2") else 0.99
        return [_group(arc.related_pin, r)]
    monkeypatch.setattr(nldm, "build_pin", fake_pin)
    rc, cells = _run(tmp_path, fake_pin)
    assert rc == 1
    assert cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "A2 cell_fall misses the bound" in res


def test_failed_noise_table_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """a21oi_1 whose B1 noise_immunity_high search failed is absent; inv_8 keeps its tables."""
    monkeypatch.setattr(nldm, "build_pin", lambda ctx, info, arc: [_group(arc.related_pin, 0.5)])

    def fake_table(ctx, info, case, slews, loads):
        if info.short == "a21oi_1" and case.pin == "B1" and case.noise == "VH":
            raise EntryFailed("B1 VH searches failed (stand-in)")
        return _noise(case, 0.5)
    monkeypatch.setattr(immunity, "build_table", fake_table)
    rc, cells = _run(tmp_path, None)
    assert rc == 1
    assert cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    text = (tmp_path / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib").read_text()
    assert text.count('noise_immunity_low ("') == 1 and text.count('noise_immunity_high ("') == 1


def test_noise_table_past_the_bound_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """A noise table whose last centre check is just past the full bound (1.01) leaves its cell
    out; 0.99 stays."""
    monkeypatch.setattr(nldm, "build_pin", lambda ctx, info, arc: [_group(arc.related_pin, 0.5)])
    monkeypatch.setattr(immunity, "build_table", lambda ctx, info, case, slews, loads, **kw: _noise(
        case, 1.01 if (info.short == "a21oi_1" and case.pin == "A1") else 0.99))
    rc, cells = _run(tmp_path, None)
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "A1 noise_immunity_low misses the bound" in res


def test_width_axis_off_the_dc_limit_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """A table whose last width lies 10 mV off the .dc unity-gain input (past the sum of the
    resolutions, 4.125 mV at 1.6 V) is not written."""
    monkeypatch.setattr(nldm, "build_pin", lambda ctx, info, arc: [_group(arc.related_pin, 0.5)])

    def fake_table(ctx, info, case, slews, loads):
        it = _noise(case, 0.5)
        if info.short == "a21oi_1" and case.pin == "A2" and case.noise == "VL":
            it.table.values[-1] += 0.010
        return it
    monkeypatch.setattr(immunity, "build_table", fake_table)
    rc, cells = _run(tmp_path, None)
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "past 4.125 mV, F10" in res


def test_underived_noise_case_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """A pin whose noise cases topology.py cannot derive leaves its cell out, with the reason."""
    from stray_pulse.topology import TopologyError
    monkeypatch.setattr(nldm, "build_pin", lambda ctx, info, arc: [_group(arc.related_pin, 0.5)])
    real = immunity.cases

    def fake_cases(info, pin, vdd):
        if info.short == "a21oi_1" and pin == "B1":
            raise TopologyError("a21oi_1 B1 VL: not derived (stand-in)")
        return real(info, pin, vdd)
    monkeypatch.setattr(immunity, "cases", fake_cases)
    rc, cells = _run(tmp_path, None)
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "noise B1: a21oi_1 B1 VL: not derived (stand-in)" in res


def test_no_load_meeting_the_design_rule_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """A cell whose A2 rise_transition passes max_transition (1.5 ns) at every positive load
    (design rules, max_capacitance) is left out with that reason; inv_8 is written with the last
    load index as its max_capacitance."""
    def fake_pin(ctx, info, arc):
        g = _group(arc.related_pin, 0.5)
        if info.short == "a21oi_1" and arc.related_pin == "A2":
            ax = g.tables["rise_transition"].axes
            g.tables["rise_transition"] = Table(ax, np.array([[1.6, 2.0], [1.6, 2.0]]))
        return [g]
    monkeypatch.setattr(nldm, "build_pin", fake_pin)
    rc, cells = _run(tmp_path, None)
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "sky130_fd_sc_hd__a21oi_1 Y: no max_capacitance" in res
    text = (tmp_path / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib").read_text()
    assert "max_capacitance : 0.01;" in text and "default_max_transition : 1.5;" in text


def _prop(case, ratio):
    """A stand-in pair of propagated tables (2 widths x 3 heights x 2 loads, every value but the
    h = 0 plane different), its last centre check at `ratio` of the full bound."""
    from stray_pulse import propagation
    ax = [[0.01, 0.02], [0.0, 0.75, 1.6], [0.001, 0.01]]
    h = np.array([[[0.0, 0.0], [0.11, 0.07], [0.8, 0.52]], [[0.0, 0.0], [0.23, 0.13], [0.8, 0.71]]])
    w = np.array([[[0.0, 0.0], [0.012, 0.019], [0.031, 0.043]],
                  [[0.0, 0.0], [0.024, 0.035], [0.052, 0.064]]])
    check = {"pass": 1, "width": 0.014, "height": 0.75, "load": 0.003, "table_peak": 0.1,
             "direct_peak": 0.1, "table_width": 0.02, "direct_width": 0.02,
             "ratio_of_half_bound": 2 * ratio}
    return propagation.PropTable(case, Table(ax, h), Table(ax, w), "log", passes=1,
                                 centre_checks=[check], worst_centre_ratio=ratio)


def test_propagated_table_past_the_bound_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """--propagation: a propagated table whose last centre check is just past the full bound
    (1.01) leaves its cell out, named; at 0.99 inv_8 is written with its four propagated groups,
    which the own check's reader reads back on the same axes and values (index_2 fastest), and
    which OpenSTA reads with no warning."""
    import subprocess
    from stray_pulse import propagation, verify
    from stray_pulse.corner import Corner
    monkeypatch.setattr(nldm, "build_pin", lambda ctx, info, arc: [_group(arc.related_pin, 0.5)])
    monkeypatch.setattr(propagation, "build_table", lambda ctx, info, case, slews, loads, **kw: _prop(
        case, 1.01 if (info.short == "a21oi_1" and case.pin == "B1") else 0.99))
    rc = build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8", "a21oi_1"],
                     propagated=[], log=lambda s: None)
    lib_path = tmp_path / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib"
    cells = [str(c.args[0]).strip('"') for c in read(lib_path).get_groups("cell")]
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "B1 propagated_noise_height_low misses the bound" in res
    _, tables = verify.read_prop_tables(lib_path, Corner.parse("ss_125C_1v60"),
                                        Path(__file__).parent / "cases" / "noise_classes.toml")
    assert {(t.arc.pin, t.arc.noise) for t in tables} == {("A", "VL"), ("A", "VH")}
    want = _prop(None, 0.99)
    for t in tables:
        assert t.height.axes == want.height.axes
        assert np.array_equal(t.height.values, want.height.values)
        assert np.array_equal(t.width.values, want.width.values)
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib_path}\nexit\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                         text=True)
    assert out.returncode == 0, out.stdout + out.stderr
    assert "Warning" not in out.stdout + out.stderr and "Error" not in out.stdout + out.stderr


# written library never dropped unsaid
def _good_pin(ctx, info, arc):
    return [_group(arc.related_pin, 0.5)]


LIB = "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib"


def test_cells_dropping_a_written_library_is_refused_and_keeps_it(tmp_path, monkeypatch,
                                                                   stand_ins):
    """After a build of the three cells, a build of inv_8 alone is refused before any run,
    naming the two it would drop, and the library is left as it was; with replace it writes
    inv_8 alone and says which cells it dropped."""
    monkeypatch.setattr(nldm, "build_pin", _good_pin)
    assert build.build(tmp_path, Kit(), "ss_125C_1v60", log=lambda s: None) == 0
    before = (tmp_path / LIB).read_bytes()
    ran = []
    monkeypatch.setattr(nldm, "build_pin", lambda *a: ran.append(a) or _good_pin(*a))
    with pytest.raises(build.BuildRefused, match="holds a21oi_1 a22oi_2, which this build "
                       r"\(cells inv_8\) would drop.*--replace"):
        build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8"], log=lambda s: None)
    assert (tmp_path / LIB).read_bytes() == before and not ran
    said = []
    assert build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8"], replace=True,
                       log=said.append) == 0
    assert [str(c.args[0]).strip('"') for c in read(tmp_path / LIB).get_groups("cell")] == [
        "sky130_fd_sc_hd__inv_8"]
    assert any("held a21oi_1 a22oi_2 as well" in s for s in said)


def test_cells_that_keep_every_written_cell_build(tmp_path, monkeypatch, stand_ins):
    """A build naming every cell the library holds (in another order) is not refused."""
    monkeypatch.setattr(nldm, "build_pin", _good_pin)
    assert build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["a21oi_1", "inv_8"],
                       log=lambda s: None) == 0
    assert build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8", "a21oi_1"],
                       log=lambda s: None) == 0


def test_garbled_written_library_is_refused_unless_replaced(tmp_path, monkeypatch, stand_ins):
    monkeypatch.setattr(nldm, "build_pin", _good_pin)
    lib = tmp_path / LIB
    lib.parent.mkdir(parents=True)
    lib.write_text("cell (sky130_fd_sc_hd__inv_8) {\n")
    with pytest.raises(build.BuildRefused, match="does not parse as Liberty"):
        build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8"], log=lambda s: None)
    assert lib.read_text() == "cell (sky130_fd_sc_hd__inv_8) {\n"
    assert build.build(tmp_path, Kit(), "ss_125C_1v60", cells=["inv_8"], replace=True,
                       log=lambda s: None) == 0


def test_noise_table_stopped_by_the_count_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """A table whose passes ran out (the count) with its worst centre at 0.6 of the bound, past
    half of it but within it, has not converged: its cell is left out by name and the build
    fails; the same figure on a table whose passes converged is not judged again."""
    monkeypatch.setattr(nldm, "build_pin", _good_pin)

    def table(ctx, info, case, slews, loads, **kw):
        t = _noise(case, 0.6 if info.short == "a21oi_1" else 0.49)
        t.stopped = "count" if (info.short == "a21oi_1" and case.pin == "B1") else "converged"
        return t
    monkeypatch.setattr(immunity, "build_table", table)
    rc, cells = _run(tmp_path, None)
    assert rc == 1 and cells == ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a22oi_2"]
    import json
    res = json.loads((tmp_path / "build/lib/ss_125C_1v60/results.json").read_text())
    errs = res["cells"]["sky130_fd_sc_hd__a21oi_1"]["errors"]
    assert len(errs) == 2 and all(e.startswith("B1 noise_immunity_") for e in errs)
    assert "has not converged after 1 centre passes (the count)" in errs[0]
