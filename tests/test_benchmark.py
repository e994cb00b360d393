# ------------------------------------------------------------------------------------------
# test_benchmark.py  Cost benchmark figures and CI projection
# ------------------------------------------------------------------------------------------
import json

import pytest

from stray_pulse import benchmark as bm


def _groups():
    return [{"index_1": [1, 2, 3], "index_2": [1, 2], "states": [{}, {}, {}]},
            {"index_1": [1, 2], "index_2": [1, 2, 3, 4], "states": [{}]}]


def test_state_entries_and_figures_by_hand():
    """3 x 2 points x 3 states + 2 x 4 x 1 = 26 state-entries. Loads: 4, of which 1 measured at
    2 s; the other 3 at the bench's 5 s figure: 17 s of 100 s of CPU, 17%."""
    assert bm.state_entries(_groups()) == 26
    counts = {"transients": 52, "model_loads": 4, "measured_loads": 1, "model_load_cpu_s": 2.0,
              "ngspice_cpu_s": 100.0, "cores": 2}
    f = bm.figures(counts, 60.0, 26, 5.0)
    assert f["load_cpu_s"] == pytest.approx(17.0) and f["load_share"] == pytest.approx(0.17)
    assert f["transients_per_state_entry"] == pytest.approx(2.0)
    assert f["cpu_per_state_entry_s"] == pytest.approx(100 / 26)
    assert f["loads_at_bench_figure"] == 3


def _tab(vals):
    return {"negative_unate": {"cell_rise": {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
                                             "values": vals}}}


def test_compare_tables_worst_in_both_orders():
    """The larger difference wins in either order: the goal is 0.1% or 0.1 ps, so 0.5 ps at 1 ns
    is 0.5 of it, 0.05 ps at 0.02 ns 0.5 too, 0.06 ps 0.6; a point of one run only is skipped."""
    a = _tab([[1.0, 0.02], [3.0, 4.0]])
    b = _tab([[1.0005, 0.02006], [3.0, 4.0]])
    for x, y in ((a, b), (b, a)):
        c = bm.compare_tables(x, y)
        assert c["points"] == 4
        assert c["worst"]["ratio"] == pytest.approx(0.6, rel=1e-6)
        assert c["worst"]["load"] == 0.01
    extra = _tab([[1.0, 0.02], [3.0, 4.0]])
    extra["negative_unate"]["cell_rise"]["index_1"] = [0.01, 0.05]
    assert bm.compare_tables(a, extra)["points"] == 2


def test_project_ci_by_hand():
    """NLDM 600 s for 6 state-arcs, 6000 s for 30 at two corners; capacitance and margins 40 s
    for 2 cells, 240 s for 6 at two corners; noise 1000 s: 7240 s on 2 cores at 80% (800 s CPU
    over 500 s x 2), 75.4 minutes."""
    after = {"runs": {"corner": {"figures": {
        "ngspice_cpu_s": 800.0, "wall_s": 500.0, "cores": 2,
        "by_template": {"tran_circuit": {"cpu_s": 600.0}, "cap": {"cpu_s": 15.0},
                        "dc_vtc": {"cpu_s": 25.0}, "glitch_circuit": {"cpu_s": 1000.0}}}}}}
    pr = bm.project_ci(after)
    assert pr["per_state_arc_cpu_s"] == pytest.approx(100.0)
    assert pr["projected_cpu_s"] == pytest.approx(7240.0)
    assert pr["projected_build_min"] == pytest.approx(7240 / 2 / 0.8 / 60)


def test_report_from_missing_or_garbled_runs_fails(tmp_path, monkeypatch, capsys):
    """A run file that is missing, not JSON, or JSON without the runs exits 2 naming it, and
    writes no report."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "reports").mkdir()
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"commit": "x", "date": "d", "cores": 2, "load_cpu_each_s": 4.0,
                                "runs": {}}))
    (tmp_path / "garbled.json").write_text("{ not json")
    (tmp_path / "short.json").write_text(json.dumps({"commit": "x"}))
    for bad in ("missing.json", "garbled.json", "short.json"):
        assert bm.main(["--report", bad, "good.json"]) == 2
        assert bad in capsys.readouterr().err
    assert not (tmp_path / "reports" / "bench.md").exists()


CASE_LIB = __import__("pathlib").Path(__file__).parent / "cases" / "manifest_ss_125C_1v60.lib"


def test_compare_libs_finds_the_changed_entry_both_ways(tmp_path):
    """One NLDM entry 0.3 ps off (0.1 -> 0.1003 ns, 3 of the 0.1 ps goal) and one noise entry
    2 mV off are named in either order; a missing file fails."""
    text = CASE_LIB.read_text()
    ref = bm.lib_tables(CASE_LIB)
    nldm_key = next(k for k in ref if k[3] == "cell_rise")
    noise_key = next(k for k in ref if k[3] == "noise_immunity_low")
    assert ref[nldm_key]["values"][0][0] == pytest.approx(0.1)
    # first cell_rise and noise_immunity_low values
    i = text.index("cell_rise (")
    j = text.index('values("0.1', i)
    text2 = text[:j] + 'values("0.1003' + text[j + len('values("0.1'):]
    k = text2.index("noise_immunity_low (")
    m = text2.index('values("', k) + len('values("')
    first = text2[m:text2.index(",", m)]
    text2 = text2[:m] + repr(float(first) + 0.002) + text2[m + len(first):]
    other = tmp_path / "other.lib"
    other.write_text(text2)
    for a, b in ((CASE_LIB, other), (other, CASE_LIB)):
        c = bm.compare_libs(a, b)
        # goal 0.1% of the earlier value where above 0.1 ps: 0.1003 ns gives 2.991
        assert c["nldm"]["worst"]["ratio"] == pytest.approx(3.0, rel=0.005)
        assert c["nldm"]["worst"]["cell"] == nldm_key[0].split("__")[-1]
        assert c["noise"]["worst"]["diff"] == pytest.approx(0.002, abs=1e-9)
        assert c["only_before"] == c["only_after"] == []
    with pytest.raises(Exception, match="no such Liberty"):
        bm.compare_libs(tmp_path / "missing.lib", CASE_LIB)


def test_cli_passes_the_bench_its_options(monkeypatch):
    """`stray-pulse bench --workers 4 ...` reaches the bench's parser whole (argparse's REMAINDER
    refused a leading option)."""
    from stray_pulse import benchmark, cli
    got = []
    monkeypatch.setattr(benchmark, "main", lambda argv: got.append(argv) or 0)
    assert cli.main(["bench", "--workers", "4", "--cells", "inv_8"]) == 0
    assert got == [["--workers", "4", "--cells", "inv_8"]]


def test_state_arcs_follow_the_functions():
    """STATE_ARCS against sensitising_states of each cell's function; ebufn_2 is skipped (its
    enable and disable arcs do not follow from a function)."""
    from stray_pulse.benchmark import STATE_ARCS
    from stray_pulse.kit import Kit
    from stray_pulse.logic import sensitising_states
    kit = Kit()
    shipped = kit.nearest(__import__("stray_pulse.corner", fromlist=["Corner"]).Corner.parse(
        "ss_125C_1v60"))
    for short, n in STATE_ARCS.items():
        if short == "ebufn_2":
            continue
        cell = kit.cell(shipped, f"sky130_fd_sc_hd__{short}")
        out = cell.outputs[0]
        got = sum(len(sensitising_states(cell.function[out], cell.inputs, p)) for p in cell.inputs)
        assert got == n, (short, got, n)


def _build(corner, cells, nldm, cap, dc, noise, cpu, wall, cores=2):
    bt = {"tran_circuit": {"cpu_s": nldm}, "cap": {"cpu_s": cap}, "dc_vtc": {"cpu_s": dc}}
    if noise:
        bt["glitch_circuit"] = {"cpu_s": noise}
    return {"corner": corner, "cells": {f"sky130_fd_sc_hd__{c}": {} for c in cells},
            "counts": {"by_template": bt, "ngspice_cpu_s": cpu, "wall_s": wall, "cores": cores}}


def test_project_from_ci_by_hand():
    """inv_8 and a21oi_1 (6 state-arcs). Missing corner: NLDM 600 s, 100 s a state-arc, x 30 =
    3000 s; capacitance and curves 40 s for 2 cells, x 6 cells = 120 s; noise 1000 s. Validation
    corner: NLDM 300 s, 50 s a state-arc, x 30 = 1500 s; capacitance and curves 20 s, x 3 = 60 s.
    5680 s at efficiency (1700 + 330) / ((1000 + 200) x 2) = 0.8458 on 2 cores: 55.96 minutes;
    swapped, each corner keeps its own per-state-arc figure."""
    ss = _build("ss_125C_1v60", ["inv_8", "a21oi_1"], 600.0, 15.0, 25.0, 1000.0, 1700.0, 1000.0)
    tt = _build("tt_025C_1v80", ["inv_8", "a21oi_1"], 300.0, 5.0, 15.0, 0.0, 330.0, 200.0)
    pr = bm.project_from_ci([ss, tt])
    assert pr["projected_cpu_s"] == pytest.approx(5680.0)
    assert pr["efficiency"] == pytest.approx(2030 / 2400)
    assert pr["projected_build_min"] == pytest.approx(5680 / 2 / (2030 / 2400) / 60)
    assert [b["per_state_arc_cpu_s"] for b in pr["builds"]] == [100.0, 50.0]
    back = bm.project_from_ci([tt, ss])
    assert back["projected_cpu_s"] == pytest.approx(5680.0)
    assert [b["per_state_arc_cpu_s"] for b in back["builds"]] == [50.0, 100.0]
    # a22oi_2 too (18 state-arcs): 600 / 18 a state-arc
    three = _build("ss_125C_1v60", ["inv_8", "a21oi_1", "a22oi_2"], 600.0, 15.0, 25.0, 0.0,
                   640.0, 400.0)
    assert bm.project_from_ci([three, tt])["builds"][0]["per_state_arc_cpu_s"] == \
        pytest.approx(600 / 18)


def test_project_from_ci_refuses_bad_input():
    ss = _build("ss_125C_1v60", ["inv_8"], 60.0, 1.0, 1.0, 0.0, 62.0, 40.0)
    with pytest.raises(ValueError, match="two builds"):
        bm.project_from_ci([ss])
    with pytest.raises(ValueError, match="not among"):
        bm.project_from_ci([ss, _build("tt", ["nokit_1"], 60.0, 1.0, 1.0, 0.0, 62.0, 40.0)])
    with pytest.raises(ValueError, match="no wall time"):
        bm.project_from_ci([ss, _build("tt", ["inv_8"], 60.0, 1.0, 1.0, 0.0, 62.0, 0.0)])
    with pytest.raises(KeyError):
        bm.project_from_ci([ss, {"corner": "tt", "cells": {"sky130_fd_sc_hd__inv_8": {}},
                                 "counts": {}}])
