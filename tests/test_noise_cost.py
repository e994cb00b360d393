# ------------------------------------------------------------------------------------------
# test_noise_cost.py  Noise tables' cost before and after
# ------------------------------------------------------------------------------------------
import importlib.util
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_cost", ROOT / "reports" / "noise_cost.py")
nc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nc)

COUNTS = {"cores": 6, "transients": 1000, "cached_transients": 0, "ngspice_cpu_s": 50.0,
          "wall_s": 20.0}


def _res(runs, nw, nl, cpu, passes, stopped, commit):
    t = {"pin": "A", "group": "noise_immunity_low", "index_1": list(range(1, nw + 1)),
         "index_2": list(range(1, nl + 1)), "passes": passes, "stopped": stopped,
         "worst_centre_ratio": 0.4, "runs": runs, "cpu_s": cpu}
    return {"command": "stray-pulse build ss_125C_1v60", "commit": commit, "date": "d",
            "counts": COUNTS, "cells": {"sky130_fd_sc_hd__inv_8": {"noise": [t]}}}


def test_figures_against_a_hand_calculation():
    """1600 transients on 20 x 8 = 160 entries is 10.0 per entry; 3300 on 30 x 10 is 11.0; the
    sum's ratio 3300 / 1600 = 2.06; CPU 40 and 90 s."""
    text = nc.render(_res(1600, 20, 8, 40.0, 3, "count", "aaa"),
                     _res(3300, 30, 10, 90.0, 6, "converged", "bbb"), ("b", "a"))
    assert ("| inv_8 | noise_immunity_low | A | 20x8 / 30x10 | 3 / 6 | count / converged | "
            "0.40 / 0.40 | 1600 / 3300 | 10.0 / 11.0 | 40 / 90 |") in text
    assert "| CI's tables (inv_8, a21oi_1) | 1600 | 3300 | 2.06 | 40 | 90 |" in text


def test_a_table_in_one_build_only_fails(tmp_path, capsys):
    b = _res(1600, 20, 8, 40.0, 3, "count", "aaa")
    a = _res(3300, 30, 10, 90.0, 6, "converged", "bbb")
    a["cells"]["sky130_fd_sc_hd__inv_8"]["noise"][0]["pin"] = "B"
    (tmp_path / "b.json").write_text(json.dumps(b))
    (tmp_path / "a.json").write_text(json.dumps(a))
    assert nc.main([str(tmp_path / "b.json"), str(tmp_path / "a.json")]) == 2
    assert "one build only" in capsys.readouterr().err


def test_a_record_without_its_runs_fails(tmp_path):
    b = _res(1600, 20, 8, 40.0, 3, "count", "aaa")
    del b["cells"]["sky130_fd_sc_hd__inv_8"]["noise"][0]["runs"]
    (tmp_path / "b.json").write_text(json.dumps(b))
    (tmp_path / "a.json").write_text(json.dumps(_res(3300, 30, 10, 90.0, 6, "converged", "b")))
    assert nc.main([str(tmp_path / "b.json"), str(tmp_path / "a.json")]) == 2
    assert nc.main([str(tmp_path / "missing.json"), str(tmp_path / "a.json")]) == 2
