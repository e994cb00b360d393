# ------------------------------------------------------------------------------------------
# test_report_propagation.py  Propagated-noise report, pilot report, Liberty comment, curves
# ------------------------------------------------------------------------------------------
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import liberty, propagation, report
from stray_pulse.corner import Corner
from stray_pulse.kit import CellInfo, Header
from stray_pulse.table import Table

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "prop_results.json"
CURVES = ROOT / "reports" / "propagation_curves.py"
TAB = "a21oi_1 A1 propagated_noise_height_low"


def results() -> dict:
    """tests/cases/prop_results.json: one a21oi_1 A1 VL table, 3x5x2, two centre passes, its
    numbers made up, not simulated (no ngspice runs in this file)."""
    res = json.loads(CASE.read_text())
    res["library_propagated_tables"] = 34
    return res


def rows(text: str, first: str) -> list[list[str]]:
    """The cells of the markdown table rows whose first cell is `first`."""
    return [[c.strip() for c in ln.split("|")[1:-1]] for ln in text.splitlines()
            if ln.startswith(f"| {first} |")]


def row(text: str, first: str) -> list[str]:
    """The cells of the one markdown table row whose first cell is `first`."""
    got = rows(text, first)
    assert len(got) == 1, got
    return got[0]


def finding(error: float, limit: float, h: str) -> dict:
    return {"check": "propagated-unseen", "kind": "two-sided", "unit": "V", "error": error,
            "limit": limit, "ok": error <= limit,
            "where": f"propagated_noise_height_low a21oi_1 A1->Y w=0.0667 ns h={h} V "
                     f"load=0.002 pf (interval 0 at 1/3), continued at unity gain from h_a = "
                     f"0.71 V"}


def test_section_names_each_figure():
    """The report's section holds the new definition (no clipped peak) and, per table, the
    fixture's grid, width form, fronts, passes, missed centres, worst centre and where, centre
    points past half the bound (1 + 0 + 2 of 20) and past it, the gate on one step of the
    anchor, the three forms' width errors, the height placement and cost row, the failure and
    the pilot's estimate (34 tables x 987.6 s / 3600 = 9.3 CPU-hours, 34 x 4321 = 146914
    transients)."""
    text = "\n".join(report.propagation_section(results(), []))
    assert "clipped" not in text
    assert "P(h_a) + (h - h_a)" in text and "held at W(h_a)" in text and "vdd/8192" in text
    assert row(text, "a21oi_1") == [
        "a21oi_1", "A1", "propagated_noise_height_low, propagated_noise_width_low", "A2=1,B1=0",
        "3x5x2", "held", "3", "2", "1 of 4", "1.17", "3 of 20", "1", "0.63", "0.39", "12.50",
        "no table (3 columns out of range)"]
    assert (f"- {TAB}: width 0.15 ns, height 0.8 V, load 0.00275 pf (at or below the column's "
            "front): peak table 0.301 V, column 0.333 V (run); width table 0.29, column 0.27 ns"
            in text)
    assert row(text, TAB) == [TAB, "0.93", "9", "2", "4321", "7", "144.0", "812"]
    assert (f"- {TAB}, width 0.075 load 0.00275: the continued peak reaches 1.652 V at vdd"
            in text)
    assert "4321 transients run, 7 decks" in text
    assert "988 s of ngspice CPU, 412 s wall on 6 cores" in text
    assert "asks for 34 such tables" in text
    assert "about 9.3 CPU-hours and 146914 transients a corner" in text
    assert "The own check of these tables has not run on this build." in text


@pytest.mark.parametrize("order", [(0.012, 0.031), (0.031, 0.012)])
def test_own_check_worst_either_order(order):
    """The own-check line names the larger error of two findings given in either order, flags
    the miss (0.031 V past 0.02 V), and says the check's value above its own anchor is its own
    continuation, not a clipped peak."""
    checks = [finding(order[0], 0.02, "0.5333" if order[0] < 0.02 else "1.2667"),
              finding(order[1], 0.02, "0.5333" if order[1] < 0.02 else "1.2667")]
    text = "\n".join(report.propagation_section(results(), checks))
    assert "its own continuation from its own anchor" in text and "clipped" not in text
    line = [ln for ln in text.splitlines() if ln.startswith("- propagated_noise_height_low")]
    assert len(line) == 1
    assert "2 judged, 0 not checkable" in line[0] and "h=1.2667 V" in line[0]
    assert "0.031 V (limit 0.02) MISS" in line[0]


def test_pilot_holds_passes_forms_and_first_pilot():
    """The pilot report: each pass's row (grid, cells missed, points, the three kinds past half
    the bound, past the bound, worst of the bound 4.6 / 2 and 2.34 / 2, where), each pass's
    held/log/linear row with the written form marked, the build counts, the first pilot's fixed
    figures (3 passes on 33x93x25, 169241 transients, 5098 s, 1.42, 68 of 71424) beside this
    build's, and an intro that claims no own check."""
    text = report.render_pilot(results())
    passes = text.split("## Centre-check passes")[1].split("## Width continuations")[0]
    p1, p2 = rows(passes, TAB)
    assert p1[:10] == [TAB, "1", "2x5x2", "2 of 2", "10", "3", "2", "4", "5", "2.30"]
    assert p1[10].startswith("width 0.075 ns, height 1.2 V, load 0.00275 pf (above the column's "
                             "front): peak table 0.81 V, column 0.88 V (continued)")
    assert p2[:10] == [TAB, "2", "3x5x2", "1 of 4", "20", "1", "0", "2", "1", "1.17"]
    forms = text.split("## Width continuations")[1].split("## Build counts")[0]
    assert rows(forms, TAB) == [
        [TAB, "1", "0.71 (written)", "no table (2 columns out of range)",
         "3.30 (1 column out of range)"],
        [TAB, "2", "0.39 (written)", "12.50", "no table (3 columns out of range)"]]
    assert ("decks 12 (cached 5), model loads 12, transients 5000, ngspice CPU 1234 s, wall "
            "457 s, 6 cores") in text
    first = text.split("## Beside the first pilot (issue 9, the clipped peak of design review "
                       "S1)")[1]
    for words in ("3 centre passes, the last on a 33x93x25 grid", "169241 transients",
                  "5098 s of ngspice CPU", "worst centre 1.42 of the bound",
                  "68 of that pass's 71424 centre points were past the bound itself"):
        assert words in first
    assert row(first, "transients") == ["transients", "169241", "4321"]
    assert row(first, "ngspice CPU (s)") == ["ngspice CPU (s)", "5098", "988"]
    assert row(first, "worst centre (of the bound)") == ["worst centre (of the bound)", "1.42",
                                                         "1.17"]
    assert row(first, "centre points past the bound (last pass)")[1:] == [
        "68 of 71424 (a probe of that run's cache)", "1 of 20"]
    intro = text.split("## Left out")[0]
    assert "reads no own-check findings" in intro
    assert "written to the build's Liberty: none" in intro
    assert "Own check per table" not in text and "has not run" not in text


def test_pilot_names_a_written_table():
    """With no cell left out, the intro names the asked table as written."""
    res = results()
    res["left_out"] = {}
    assert "written to the build's Liberty: a21oi_1:A1:VL (" in report.render_pilot(res)


@pytest.mark.parametrize("garble", ["missed_points", "width_continuation",
                                    "no propagated-noise table"])
def test_pilot_command_on_good_and_garbled_results(tmp_path, capsys, garble):
    """`stray-pulse report --pilot` writes the report from a good results.json; one whose table
    lacks missed_points, names an unknown width form, or that holds no propagated table exits 2
    saying so and writes nothing."""
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "manifest.toml", tmp_path / "tests" / "cases")
    od = tmp_path / "build" / "lib" / "ss_125C_1v60"
    od.mkdir(parents=True)
    res = json.loads(CASE.read_text())
    (od / "results.json").write_text(json.dumps(res))
    assert report.main(tmp_path, "ss_125C_1v60", False, "x", pilot=True) == 0
    out = tmp_path / "reports" / "propagation_pilot_ss_125C_1v60.md"
    assert "## Beside the first pilot" in out.read_text()
    out.unlink()
    t = res["cells"]["sky130_fd_sc_hd__a21oi_1"]["propagation"][0]
    if garble == "missed_points":
        del t["centre_checks"][0]["missed_points"]
    elif garble == "width_continuation":
        t["width_continuation"] = "quadratic"
    else:
        res["cells"]["sky130_fd_sc_hd__a21oi_1"]["propagation"] = []
    (od / "results.json").write_text(json.dumps(res))
    assert report.main(tmp_path, "ss_125C_1v60", False, "x", pilot=True) == 2
    assert garble in capsys.readouterr().err
    assert not out.exists()


def test_liberty_comment_reads_back(tmp_path):
    """A Liberty written with one propagated table holds the comment above its template and
    parses with the project's reader; the comment states the anchor, the slope-1 peak and the
    held width, and holds no comment end."""
    axes = [[0.05, 0.1], [0.0, 0.8, 1.6], [0.0005, 0.005]]
    tab = Table(axes, np.zeros((2, 3, 2)))
    prop = SimpleNamespace(height=tab, width=tab, case=SimpleNamespace(pin="A"),
                           groups=("propagated_noise_height_low", "propagated_noise_width_low"))
    cell = CellInfo("sky130_fd_sc_hd__stand_in", 1.0, [], [], {}, {}, [], "", [])
    header = Header("stand-in", "1ns", "1V", (1.0, "pf"), {}, 1.0, [])
    path = tmp_path / "p.lib"
    liberty.write(path, Corner("ss", 125.0, 1.6), header, "stand-in",
                  [liberty.CellModel(cell, {}, [], propagation=[prop])], ["stand-in"], "p")
    text = path.read_text()
    lib = liberty.read(path)
    assert [str(g.args[0]).strip('"') for g in lib.get_groups("propagation_lut_template")] == [
        "propagation_template_2x3x2"]
    for line in liberty.PROPAGATION_COMMENT:
        assert f"  {line}\n" in text
    joined = " ".join(liberty.PROPAGATION_COMMENT)
    for words in ("first unity-gain point of P", "false position to vdd/8192",
                  "P(h_a) + (h - h_a), slope 1", "width held at W(h_a)",
                  "not a switched output's peak", "falls from 0, all direct"):
        assert words in joined
    assert "clipped" not in joined and "*/" not in joined


def test_liberty_comment_names_the_written_width():
    """The comment's width words are the held form's; it is fixed text, so this test stops a
    change of the written form (propagation.WIDTH_CONTINUATION) that leaves the comment behind."""
    assert propagation.WIDTH_CONTINUATION == "held"
    assert "width held at W(h_a)" in " ".join(liberty.PROPAGATION_COMMENT)


def _curves_module():
    spec = importlib.util.spec_from_file_location("propagation_curves", CURVES)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_curves_split_at_the_anchor():
    """The direct part runs to the anchor and the continued part from it (anchor at 0.7 V
    between axis heights 0.4 and 0.8); no anchor: all direct."""
    m = _curves_module()
    hs, vs = [0.0, 0.4, 0.8, 1.2], [0.0, 0.1, 0.45, 0.85]
    assert m.split(hs, vs, (0.7, 0.35, 0.12, True), 0.35) == (
        ([0.0, 0.4, 0.7], [0.0, 0.1, 0.35]), ([0.7, 0.8, 1.2], [0.35, 0.45, 0.85]))
    assert m.split(hs, vs, None, None) == ((hs, vs), ([], []))


def test_curves_script_writes_png(tmp_path):
    """The script draws the fixture's table at its second load and writes a PNG (matplotlib
    must be installed: this test fails without it), also with --curves 2 (two widths of the
    axis); a load not in the table, a results.json without anchors and --curves -1 exit 2 with
    a reason."""
    out = tmp_path / "c.png"
    r = subprocess.run([sys.executable, str(CURVES), str(CASE), str(out), "--table",
                        "a21oi_1:A1:VL", "--load", "0.005"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    r = subprocess.run([sys.executable, str(CURVES), str(CASE), str(tmp_path / "x.png"),
                        "--load", "0.3"], capture_output=True, text=True)
    assert r.returncode == 2 and "load 0.3 is none of the table's loads" in r.stderr
    res = json.loads(CASE.read_text())
    del res["cells"]["sky130_fd_sc_hd__a21oi_1"]["propagation"][0]["anchors"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(res))
    r = subprocess.run([sys.executable, str(CURVES), str(bad), str(tmp_path / "y.png")],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "anchors" in r.stderr
    r = subprocess.run([sys.executable, str(CURVES), str(CASE), str(tmp_path / "z.png"),
                        "--curves", "-1"], capture_output=True, text=True)
    assert r.returncode == 2 and "--curves -1" in r.stderr
    r = subprocess.run([sys.executable, str(CURVES), str(CASE), str(tmp_path / "two.png"),
                        "--curves", "2"], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert not (tmp_path / "x.png").exists() and not (tmp_path / "y.png").exists()
    assert not (tmp_path / "z.png").exists()


@pytest.mark.parametrize("tag, pilot, ok", [("inv_8", True, True), ("inv 8", True, False),
                                            ("../x", True, False), ("inv_8", False, False)])
def test_pilot_tag_names_the_report(tmp_path, capsys, tag, pilot, ok):
    """--pilot-tag inv_8 writes reports/propagation_pilot_inv_8_ss_125C_1v60.md and leaves the
    untagged report alone; a tag with a space or a path, or a tag without --pilot, exits 2 and
    writes nothing."""
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "manifest.toml", tmp_path / "tests" / "cases")
    od = tmp_path / "build" / "lib" / "ss_125C_1v60"
    od.mkdir(parents=True)
    (od / "results.json").write_text(CASE.read_text())
    rc = report.main(tmp_path, "ss_125C_1v60", False, "x", pilot=pilot, pilot_tag=tag)
    tagged = tmp_path / "reports" / "propagation_pilot_inv_8_ss_125C_1v60.md"
    plain = tmp_path / "reports" / "propagation_pilot_ss_125C_1v60.md"
    assert not plain.exists()
    if ok:
        assert rc == 0 and "## Beside the first pilot" in tagged.read_text()
    else:
        assert rc == 2 and "--pilot-tag" in capsys.readouterr().err
        assert not (tmp_path / "reports").exists() or not any((tmp_path / "reports").iterdir())


def test_pilot_paragraph_with_cached_transients():
    """A pilot run again answers part of its transients from the cache: the paragraph says how
    many were run and how many came from the cache, and estimates the cold CPU at the CPU per
    transient of those run: 1000 run in 20 s and 3000 cached give 80 s cold (20 x 4000 / 1000);
    the full library's target counts all 4000 (34 x 4000 = 136000 transients, 34 x 80 s / 3600 =
    0.8 CPU-hours)."""
    res = results()
    res["pilot"].update({"transients": 1000, "cached_transients": 3000, "ngspice_cpu_s": 20.0})
    text = "\n".join(report.propagation_section(res, None))
    assert "1000 transients run and 3000 answered from the cache" in text
    assert "(4000 in all)" in text and "about 80 s (an estimate)" in text
    assert "about 0.8 CPU-hours and 136000 transients a corner" in text


def test_pilot_report_beside_the_first_with_cached_transients():
    """The table beside the first pilot counts all the pilot's transients, run and cached
    (1000 + 3000), and its CPU as the cold estimate (20 s x 4000 / 1000 = 80 s)."""
    res = results()
    res["pilot"].update({"transients": 1000, "cached_transients": 3000, "ngspice_cpu_s": 20.0})
    text = report.render_pilot(res)
    assert "| transients | 169241 | 4000 (1000 run, 3000 from the cache) |" in text
    assert "| ngspice CPU (s) | 5098 | 80 (an estimate from the 20 s of those run) |" in text


def test_r10_gate_with_no_column_continued():
    """A table none of whose columns has a unity-gain point or an interior largest slope has no
    continuation and no figure for the gate on one step of the anchor: the section says so rather
    than a gate of 0."""
    res = results()
    res["cells"]["sky130_fd_sc_hd__a21oi_1"]["propagation"][0]["step_worst"] = None
    text = "\n".join(report.propagation_section(res, None))
    assert "| no column continued |" in text
