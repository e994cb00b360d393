# ------------------------------------------------------------------------------------------
# test_report_noise.py  Report's noise-immunity section
# ------------------------------------------------------------------------------------------
import copy

import pytest

from stray_pulse.report import noise_section

CHECK = {"pass": 2, "widths": 20, "loads": 7, "centres": 114, "missed": 0,
         "ratio_of_half_bound": 0.56, "width": 0.03, "load": 0.005129, "table": 1.276,
         "direct": 1.233, "clip_distance": 0.02, "worst_points": []}
FIRST = dict(CHECK, **{"pass": 1, "missed": 3, "ratio_of_half_bound": 1.4, "split": "width",
                       "clip_distance": None})
REC = {"pin": "A", "group": "noise_immunity_low", "state": "", "index_1": [0.01, 0.02, 0.04],
       "index_2": [0.0005, 0.002], "clipped": [[0.01, 0.0005]], "passes": 2,
       "stopped": "converged", "worst_centre_ratio": 0.28, "entries": 40, "searches": 40,
       "swept": 3, "runs": 300, "bisections": 80, "cpu_s": 12.4, "decks": 1,
       "centre_checks": [FIRST, CHECK]}


def _res(rec):
    return {"corner": "ss_125C_1v60", "slope_delta_mv": 4.0,
            "cells": {"sky130_fd_sc_hd__inv_8": {"noise": [rec], "topology": {"lines": []},
                                                 "tails": []}}}


def test_stop_reason_cost_and_passes_are_tabled():
    text = "\n".join(noise_section(_res(REC), []))
    assert "| 2 | no centre past half the bound | 0.28 |" in text
    # transients per written entry: 300 over 3 x 2 entries; the session's CPU
    assert "| 50.0 | 12 | 1 |" in text
    assert "| inv_8 | noise_immunity_low | A | 1 | 20x7 | 114 | 3 | 0.70 | 0.03, 0.005129 | " \
           "1.276, 1.233 | none at its loads | width |" in text
    assert "| inv_8 | noise_immunity_low | A | 2 | 20x7 | 114 | 0 | 0.28 |" in text
    assert text.rstrip().endswith("| 0.02 | - |")


def test_stopped_by_the_count_is_written_plainly():
    rec = dict(REC, stopped="count")
    assert "| THE COUNT |" in "\n".join(noise_section(_res(rec), []))


@pytest.mark.parametrize("drop", ["stopped", "cpu_s", "centre_checks"])
def test_a_table_record_without_its_figures_fails(drop):
    """A KeyError, on which the report exits 2."""
    rec = copy.deepcopy(REC)
    del rec[drop]
    with pytest.raises(KeyError):
        noise_section(_res(rec), [])


@pytest.mark.parametrize("drop", ["clip_distance", "missed", "widths"])
def test_a_pass_record_without_its_figures_fails(drop):
    rec = copy.deepcopy(REC)
    del rec["centre_checks"][1][drop]
    with pytest.raises(KeyError):
        noise_section(_res(rec), [])


def test_a_stop_reason_the_tool_does_not_write_fails():
    with pytest.raises(KeyError):
        noise_section(_res(dict(REC, stopped="maybe")), [])
