"""A cell with one failed or missed arc is left out whole, never written without that arc
(second review, case 2). The measurements are replaced by stand-ins; no ngspice runs."""
import numpy as np
import pytest

from stray_pulse import build, capacitance, margins, nldm
from stray_pulse.capacitance import PinCap
from stray_pulse.deck import EntryFailed
from stray_pulse.kit import Kit
from stray_pulse.liberty import read
from stray_pulse.margins import Margins
from stray_pulse.table import Table


def _group(pin, ratio):
    ax = [[0.01, 0.1], [0.001, 0.01]]
    tabs = {t: Table(ax, np.array([[1.0, 2.0], [3.0, 4.5]])) for t in nldm.TABLES}
    check = {"ratio": ratio, "table": "cell_fall", "slew": 0.05, "load": 0.005, "direct": 1.0,
             "table_value": 1.0, "error_pct": ratio * 5}
    return nldm.ArcTables(pin, "Y", "negative_unate", [{}], tabs, {}, 0, [check], ratio)


@pytest.fixture
def stand_ins(monkeypatch):
    def fake_margins(ctx, info):
        return [Margins(p, "", s, True, [0.6, 0.9], 0.6, 0.9, 0.05, 1.55)
                for p in info.inputs for s in ("rising", "falling")]

    def fake_caps(ctx, info):
        return {p: PinCap(p, 0.002, 0.002, "", "") for p in info.inputs}

    monkeypatch.setattr(margins, "measure", fake_margins)
    monkeypatch.setattr(capacitance, "measure", fake_caps)


def _run(tmp_path, fake_pin):
    rc = build.build(tmp_path, Kit(), "ss_125C_1v60", log=lambda s: None)
    lib = read(tmp_path / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib")
    return rc, [str(c.args[0]).strip('"') for c in lib.get_groups("cell")]


def test_failed_arc_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """a21oi_1 whose B1 runs failed is absent, inv_8 is written, and the build exits non-zero."""
    def fake_pin(ctx, info, arc):
        if info.short == "a21oi_1" and arc.related_pin == "B1":
            raise EntryFailed("B1 entries failed (stand-in)")
        return [_group(arc.related_pin, 0.5)]
    monkeypatch.setattr(nldm, "build_pin", fake_pin)
    rc, cells = _run(tmp_path, fake_pin)
    assert rc == 1
    assert cells == ["sky130_fd_sc_hd__inv_8"]


def test_missed_bound_leaves_the_cell_out(tmp_path, monkeypatch, stand_ins):
    """An arc just past the full bound after refinement (ratio 1.01) leaves its cell out; 0.99 stays."""
    def fake_pin(ctx, info, arc):
        r = 1.01 if (info.short == "a21oi_1" and arc.related_pin == "A2") else 0.99
        return [_group(arc.related_pin, r)]
    monkeypatch.setattr(nldm, "build_pin", fake_pin)
    rc, cells = _run(tmp_path, fake_pin)
    assert rc == 1
    assert cells == ["sky130_fd_sc_hd__inv_8"]
    res = (tmp_path / "build/lib/ss_125C_1v60/results.json").read_text()
    assert "A2 cell_fall misses the bound" in res
