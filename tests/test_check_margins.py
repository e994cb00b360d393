# ------------------------------------------------------------------------------------------
# test_check_margins.py  Margins check against its own curves and deck
# ------------------------------------------------------------------------------------------
import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stray_pulse import check_margins as cm
from stray_pulse.checkrun import CheckError
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit
from stray_pulse.liberty import LibertyError

CASES = Path(__file__).parent / "cases"
CASE_LIB = CASES / "inv_8_margins_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
SS = Corner.parse("ss_125C_1v60")
VDD = 1.6


def tanh_curve(x0=0.7, k=20.0, inverting=True, step=cm.STEP_V):
    """vout = vdd/2 (1 -/+ tanh(k (x - x0))): |dvout/dx| = 1 where sech^2(k (x - x0)) = 2/(vdd k);
    with vdd k / 2 = 16 that is k (x - x0) = +/- acosh(4) = +/- 2.0634, x = x0 -/+ 0.10317 V."""
    x = np.arange(0, round(VDD / step) + 1) * step
    s = -1.0 if inverting else 1.0
    return x, VDD / 2 * (1 + s * np.tanh(k * (x - x0)))


def test_tanh_curve_analytic_unity_points():
    """Inverting: VIL = 0.7 - 0.10317, VIH = 0.7 + 0.10317; VOH = Vout(VIL) = 0.8 (1 + tanh(2.0634))
    = 1.5464, VOL = 0.8 (1 - 0.96825) = 0.0254, with tanh(acosh 4) = sqrt(15)/4."""
    u = math.acosh(4.0) / 20.0
    t = math.sqrt(15.0) / 4.0
    lv = cm.curve_levels(*tanh_curve(), "A", "")
    assert lv.inverting
    assert lv.vil == pytest.approx(0.7 - u, abs=5e-5)
    assert lv.vih == pytest.approx(0.7 + u, abs=5e-5)
    assert lv.voh == pytest.approx(0.8 * (1 + t), abs=5e-5)
    assert lv.vol == pytest.approx(0.8 * (1 - t), abs=5e-5)
    assert lv.nml == pytest.approx(0.7 - u - 0.8 * (1 - t), abs=1e-4)


def test_non_inverting_curve_reads_vol_at_vil():
    """Non-inverting: VOL = Vout(VIL) (the low one), VOH = Vout(VIH)."""
    t = math.sqrt(15.0) / 4.0
    lv = cm.curve_levels(*tanh_curve(inverting=False), "S", "A0=1 A1=0")
    assert not lv.inverting
    assert lv.vol == pytest.approx(0.8 * (1 - t), abs=5e-5)
    assert lv.voh == pytest.approx(0.8 * (1 + t), abs=5e-5)


def test_curve_without_two_unity_points_fails():
    """A gentle curve (k = 1: |slope| at most 0.8) has none; two steps have four: both fail named."""
    x, y = tanh_curve(k=1.0)
    with pytest.raises(CheckError, match="0 unity-gain points"):
        cm.curve_levels(x, y, "A")
    y2 = VDD / 4 * (2 - np.tanh(20 * (x - 0.4)) - np.tanh(20 * (x - 1.2)))
    with pytest.raises(CheckError, match="4 unity-gain points"):
        cm.curve_levels(x, y2, "A")


@pytest.mark.parametrize("bad", ["nan", "short", "uneven", "falling"])
def test_garbled_curve_fails(bad):
    x, y = tanh_curve()
    if bad == "nan":
        y = y.copy()
        y[100] = np.nan
    elif bad == "short":
        x, y = x[:4], y[:4]
    elif bad == "uneven":
        x = x.copy()
        x[50] += 0.3 * cm.STEP_V
    else:
        x, y = x[::-1], y[::-1]
    with pytest.raises(CheckError):
        cm.curve_levels(x, y, "A")


def lv(pin, state, vil, vih, vol, voh):
    return cm.Levels(pin, state, True, vil, vih, vol, voh)


def test_worst_levels_both_orders():
    """Lowest VIL and highest VIH of each input, highest VOL and lowest VOH of the output, whichever
    state comes first."""
    a = lv("A1", "A2=1", 0.65, 0.80, 0.04, 1.55)
    b = lv("A1", "A2=0", 0.67, 0.82, 0.05, 1.54)
    for order in ([a, b], [b, a]):
        ins, out = cm.worst_levels(order)
        assert ins == {"A1": {"vil": 0.65, "vih": 0.82}}
        assert out == {"vol": 0.05, "voh": 1.54}
    with pytest.raises(CheckError):
        cm.worst_levels([])


def test_least_margins_both_orders():
    """NML = VIL - VOL: 0.61 (state A2=1) against 0.62; NMH = VOH - VIH: 0.72 (A2=0) against 0.75."""
    a = lv("A1", "A2=1", 0.65, 0.80, 0.04, 1.55)
    b = lv("A1", "A2=0", 0.67, 0.82, 0.05, 1.54)
    for order in ([a, b], [b, a]):
        d = cm.least_margins(order)["A1"]
        assert d["nml"][0] == pytest.approx(0.61) and d["nml"][1] == "A2=1"
        assert d["nmh"][0] == pytest.approx(0.72) and d["nmh"][1] == "A2=0"


def written(vil=0.659, vih=0.813, vol=0.0456, voh=1.5521):
    return cm.WrittenCell(CELL, "(!A)", "Y", ["A"], {"A": {"vil": vil, "vih": vih}},
                          {"vol": vol, "voh": voh})


OWN = [lv("A", "", 0.659, 0.813, 0.0456, 1.5521)]


@pytest.mark.parametrize("level", ["vil", "vih", "vol", "voh"])
@pytest.mark.parametrize("off, ok", [(+0.00501, False), (-0.00501, False),
                                     (+0.00499, True), (-0.00499, True)])
def test_level_limit_both_sides(level, off, ok):
    """A written level 5.01 mV above or below the check's own fails; 4.99 mV passes."""
    levels = {"vil": 0.659, "vih": 0.813, "vol": 0.0456, "voh": 1.5521}
    levels[level] += off
    f = {x.where: x for x in cm.judge_cell(written(**levels), OWN, None)}
    where = f"inv_8 {'A' if level in ('vil', 'vih') else 'Y'} {level}"
    assert f[where].error == pytest.approx(abs(off), abs=1e-9)
    assert f[where].ok is ok
    assert all(x.ok for w, x in f.items() if w != where)


@pytest.mark.parametrize("fig", ["nml", "nmh"])
@pytest.mark.parametrize("off, ok", [(+0.00501, False), (-0.00501, False),
                                     (+0.00499, True), (-0.00499, True)])
def test_report_margin_limit_both_sides(fig, off, ok):
    """The report's NML (0.659 - 0.0456 = 0.6134 V) or NMH (1.5521 - 0.813 = 0.7391 V) 5.01 mV off
    the check's own fails, 4.99 mV passes."""
    report = {"A": {"nml": 0.6134, "nmh": 0.7391}}
    report["A"][fig] += off
    f = [x for x in cm.judge_cell(written(), OWN, report) if "report" in x.where]
    assert len(f) == 2
    mine = [x for x in f if f" {fig} " in x.where][0]
    assert mine.error == pytest.approx(abs(off), abs=1e-9)
    assert mine.ok is ok


def lib_variant(tmp_path, old, new):
    text = CASE_LIB.read_text()
    assert old in text
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new))
    return p


def test_read_written_levels():
    cells = cm.read_written_levels(CASE_LIB, SS)
    assert len(cells) == 1 and cells[0].levels_in == {"A": {"vil": 0.659, "vih": 0.813}}
    assert cells[0].levels_out == {"vol": 0.0456, "voh": 1.5521}


@pytest.mark.parametrize("old, new, why", [
    ('input_voltage : "inv_8_A";', "", "no input_voltage attribute"),
    ('input_voltage : "inv_8_A";', 'input_voltage : "inv_8_B";', "names no input_voltage group"),
    ('output_voltage : "inv_8_out";', 'output_voltage : "nokit_out";', "names no output_voltage"),
    ("vil : 0.6590;", "", "lacks vil"),
    ("voh : 1.5521;", 'voh : "high";', "not a number"),
    ("nom_voltage : 1.6;", "nom_voltage : 1.8;", "not the corner's vdd"),
])
def test_missing_or_garbled_voltage_group_fails(tmp_path, old, new, why):
    with pytest.raises(CheckError, match=why):
        cm.read_written_levels(lib_variant(tmp_path, old, new), SS)


def test_unreadable_liberty_fails(tmp_path):
    with pytest.raises(LibertyError):
        cm.read_written_levels(CASES / "garbled.lib", SS)
    with pytest.raises(LibertyError):
        cm.read_written_levels(tmp_path / "none.lib", SS)


def results(tmp_path, per_input):
    p = tmp_path / "results.json"
    p.write_text(json.dumps({"cells": {CELL: {"per_input": per_input}}}))
    return p


def test_report_margins_read_and_bad_rows(tmp_path):
    ok = results(tmp_path, {"A": {"nml": [0.6134, ""], "nmh": [0.7391, ""]}})
    assert cm.read_report_margins(ok) == {CELL: {"A": {"nml": 0.6134, "nmh": 0.7391}}}
    with pytest.raises(CheckError, match="lacks nml"):
        cm.read_report_margins(results(tmp_path, {"A": {"nmh": [0.7391, ""]}}))
    with pytest.raises(CheckError, match="garbled"):
        cm.read_report_margins(results(tmp_path, {"A": {"nml": ["x", ""], "nmh": [0.7, ""]}}))
    with pytest.raises(CheckError, match="no per-input"):
        cm.read_report_margins(results(tmp_path, {}))
    (tmp_path / "results.json").write_text('{"cells": {')
    with pytest.raises(CheckError, match="garbled"):
        cm.read_report_margins(tmp_path / "results.json")
    with pytest.raises(CheckError, match="no written results"):
        cm.read_report_margins(tmp_path / "none.json")


# with ngspice: inv_8 at ss_125C_1v60
@pytest.fixture(scope="module")
def inv8_own(tmp_path_factory):
    kit = Kit()
    runner = Runner(tmp_path_factory.mktemp("margins") / "build", kit.model_hash())
    cell = cm.read_written_levels(CASE_LIB, SS)[0]
    return kit, cell, cm.own_levels(kit, SS, runner, cell)


def test_written_levels_pass_and_exchanged_fail(inv8_own, tmp_path):
    """The case's levels (the build's, rounded to 0.1 mV) pass; with vil and vih exchanged both
    input levels miss by about 154 mV."""
    kit, cell, own = inv8_own
    assert len(own) == 1
    assert all(f.ok for f in cm.judge_cell(cell, own, None))
    swapped = lib_variant(tmp_path, "vil : 0.6590;\n        vih : 0.8130;",
                          "vil : 0.8130;\n        vih : 0.6590;")
    f = {x.where: x for x in cm.judge_cell(cm.read_written_levels(swapped, SS)[0], own, None)}
    assert not f["inv_8 A vil"].ok and not f["inv_8 A vih"].ok
    assert f["inv_8 A vil"].error == pytest.approx(0.154, abs=2e-3)
    assert f["inv_8 Y vol"].ok and f["inv_8 Y voh"].ok


def test_vil_against_direct_dc_deck(inv8_own, tmp_path):
    """VIL and VIH against a `.dc` deck of the test's own (0.1 mV step, numpy's gradient, first
    and last |slope| >= 1) within 0.5 mV: exchanged (154 mV apart) or a slope off by a factor 2
    (tens of mV away) would not be."""
    kit, cell, own = inv8_own
    netlist, ports = kit.subckt(CELL)
    (tmp_path / "inv_8.spice").write_text(netlist)
    deck = [f"* inv_8 A transfer curve at {SS.name}, a second simulation of the margins check",
            f'.lib "{kit.models}" {SS.process}', f".temp {SS.temp:g}", '.include "inv_8.spice"',
            f"vpwr vpwr 0 {VDD:g}", "vgnd vgnd 0 0", "va a 0 dc 0",
            f"xdut a vgnd vgnd vpwr vpwr y {CELL}",
            ".control", "set num_threads=1", f"dc va 0 {VDD:g} 0.1m", "wrdata vtc.txt v(y)",
            ".endc", ".end"]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    (tmp_path / "own.sp").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(tmp_path))
    out = subprocess.run(["ngspice", "-b", "own.sp"], cwd=tmp_path, env=env, capture_output=True,
                         text=True)
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    d = np.loadtxt(tmp_path / "vtc.txt")
    x, y = d[:, 0], d[:, 1]
    assert len(x) == 16001
    g = np.abs(np.gradient(y, x))
    above = np.nonzero(g >= 1.0)[0]
    vil_direct, vih_direct = x[above[0]], x[above[-1]]
    assert own[0].vil == pytest.approx(vil_direct, abs=5e-4)
    assert own[0].vih == pytest.approx(vih_direct, abs=5e-4)
    assert own[0].voh == pytest.approx(float(np.interp(vil_direct, x, y)), abs=1e-3)
