"""The own checks kept in verify.py (capacitance, margins) and what every check shares (checkrun.py):
limits, the worst finding, the CI log, results and Liberty that cannot be read."""
import json
from pathlib import Path

import pytest

from stray_pulse import checkrun, verify
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit
from stray_pulse.liberty import LibertyError
from stray_pulse.checkrun import NOT_CHECKABLE, ONE_SIDED, CheckError, Finding

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__inv_8"


def cap_finding(liberty, second):
    return Finding("capacitance", "inv_8 A rise_capacitance", liberty, second,
                   verify.cap_error_pct(liberty, second), verify.CAP_LIMIT_PCT, "%")


def test_cap_limit_edges():
    """5.01% from the second method fails, 4.99% passes, against the 5% limit."""
    assert verify.CAP_LIMIT_PCT == 5.0
    past = cap_finding(1.0501, 1.0)
    inside = cap_finding(0.9501, 1.0)
    assert past.error == pytest.approx(5.01, abs=1e-9) and not past.ok
    assert inside.error == pytest.approx(4.99, abs=1e-9) and inside.ok
    assert "MISS" in past.line() and inside.line().startswith("ok")


def test_cap_error_needs_positive_second():
    """A second-method capacitance that is not positive cannot be judged: CheckError."""
    with pytest.raises(CheckError):
        verify.cap_error_pct(0.0164, 0.0)


def test_worst_is_largest_ratio_both_orders():
    """worst picks the larger error/limit ratio, not the larger error, whichever comes first."""
    big_error = Finding("capacitance", "a", 1.04, 1.0, 4.0, 5.0, "%")      # 0.8 of its limit
    big_ratio = Finding("margins", "b", 0.6045, 0.6, 0.0045, 0.005, "V")   # 0.9 of its limit
    assert checkrun.worst([big_error, big_ratio]) is big_ratio
    assert checkrun.worst([big_ratio, big_error]) is big_ratio
    with pytest.raises(CheckError):
        checkrun.worst([])


def margins_row(pin, state, sweep, nml, nmh):
    return {"pin": pin, "state": state, "sweep": sweep, "inverting": True, "unity_gain": [0.7, 1.0],
            "vil": 0.7, "vih": 1.0, "vol": 0.7 - nml, "voh": 1.0 + nmh, "nml": nml, "nmh": nmh}


def write_results(path, rows):
    path.write_text(json.dumps({"corner": "tt_025C_1v80", "cells": {CELL: {"margins": rows}}}))
    return path


@pytest.mark.parametrize("delta, ok", [(0.0051, False), (0.0049, True)])
def test_margins_falling_against_rising(tmp_path, delta, ok):
    """Falling NML 5.1 mV from the rising one fails; 4.9 mV passes; NMH equal passes."""
    p = write_results(tmp_path / "results.json",
                      [margins_row("A", "", "rising", 0.6, 0.7),
                       margins_row("A", "", "falling", 0.6 + delta, 0.7)])
    f = {x.where: x for x in verify.check_margins(p)}
    assert set(f) == {"inv_8 A - nml", "inv_8 A - nmh"}
    assert f["inv_8 A - nml"].error == pytest.approx(delta, abs=1e-9)
    assert f["inv_8 A - nml"].ok is ok
    assert f["inv_8 A - nmh"].ok


def test_margins_missing_results(tmp_path):
    """No results file: CheckError."""
    with pytest.raises(CheckError):
        verify.check_margins(tmp_path / "results.json")


def test_margins_garbled_results(tmp_path):
    """A results file that is not JSON: CheckError."""
    p = tmp_path / "results.json"
    p.write_text('{"cells": {"sky130_fd_sc_hd__inv_8": {"margins": [')
    with pytest.raises(CheckError):
        verify.check_margins(p)


def test_margins_only_rising(tmp_path):
    """A cell with only a rising sweep: CheckError naming it."""
    p = write_results(tmp_path / "results.json", [margins_row("A", "", "rising", 0.6, 0.7)])
    with pytest.raises(CheckError, match="falling"):
        verify.check_margins(p)


def test_capacitance_missing_liberty(tmp_path):
    """A Liberty path that does not exist cannot be checked."""
    with pytest.raises((LibertyError, CheckError)):
        verify.check_capacitance(tmp_path / "none.lib", Kit(), Corner.parse("tt_025C_1v80"),
                                 Runner(tmp_path / "build", "test"))


def test_capacitance_garbled_liberty(tmp_path):
    """A Liberty whose cell group never closes cannot be checked."""
    with pytest.raises((LibertyError, CheckError)):
        verify.check_capacitance(CASES / "garbled.lib", Kit(), Corner.parse("tt_025C_1v80"),
                                 Runner(tmp_path / "build", "test"))


def test_capacitance_slow_ramp_against_liberty(tmp_path):
    """inv_8 at tt_025C_1v80: 0.0164 pF agrees with the slow ramp within 5%; 0.0328 pF is caught."""
    kit = Kit()
    corner = Corner.parse("tt_025C_1v80")
    runner = Runner(tmp_path / "build", kit.model_hash())
    good = verify.check_capacitance(CASES / "inv_8_cap_check.lib", kit, corner, runner)
    for f in good:
        print(f.line())
    assert sorted(f.where for f in good) == [f"{CELL} A fall_capacitance", f"{CELL} A rise_capacitance"]
    assert all(f.value == 0.0164 for f in good)
    assert all(f.ok for f in good), [f.line() for f in good]

    doubled = verify.check_capacitance(CASES / "inv_8_cap_check_x2.lib", kit, corner, runner)
    for f in doubled:
        print(f.line())
    assert len(doubled) == 2 and all(f.value == 0.0328 for f in doubled)
    assert not any(f.ok for f in doubled)
    # the same slow-ramp deck: the second method's figures do not depend on the Liberty's value
    assert [f.reference for f in doubled] == [f.reference for f in good]
    assert runner.counts.decks == 1


def test_ci_log_shows_every_miss_and_five_of_each_passing_kind():
    """The CI log of one check: every line past its limit (two-sided or one-sided), then the
    count and the first five of the passing one-sided and not-checkable lines each."""
    one = [Finding("immunity-unseen", f"one {n}", 1.0, 1.0, 0.0, 0.02, "V", ONE_SIDED)
           for n in range(7)]
    nc = [Finding("immunity-width", f"nc {n}", 1.0, 1.0, 0.0, 5.0, "%", NOT_CHECKABLE, "flat tail")
          for n in range(6)]
    miss = [Finding("immunity-unseen", "miss two", 1.0, 0.9, 0.1, 0.045, "V"),
            Finding("immunity-unseen", "miss one", 1.0, 0.9, 0.1, 0.045, "V", ONE_SIDED)]
    lines = verify.log_lines("immunity-unseen", one[:3] + miss[:1] + nc + one[3:] + miss[1:])
    assert [x for x in lines if x.startswith("MISS")] == [miss[0].line(), miss[1].line()]
    assert "immunity-unseen: 7 one-sided passing, the first 5 (all in checks.txt):" in lines
    assert "immunity-unseen: 6 not checkable passing, the first 5 (all in checks.txt):" in lines
    assert [x.strip() for x in lines if "one " in x] == [f.line() for f in one[:5]]
    assert [x.strip() for x in lines if "nc " in x] == [f.line() for f in nc[:5]]
    assert len(lines) == 2 + 2 + 10
    assert verify.log_lines("margins", []) == []


def test_main_writes_checks_txt_and_counts(tmp_path, capsys):
    """verify.main on the margins check: the summary line carries the runner's counts (no
    transient for margins), checks.json and checks.txt hold every finding, checks.txt as lines;
    a check that cannot run prints FAIL and is written too."""
    from stray_pulse import build
    corner = Corner.parse("tt_025C_1v80")
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (od / f"{build.library_name(corner)}.lib").write_text((CASES / "inv_8_cap_check.lib").read_text())
    write_results(od / "results.json", [margins_row("A", "", "rising", 0.6, 0.7),
                                        margins_row("A", "", "falling", 0.6051, 0.7)])
    assert verify.main(tmp_path, Kit(), "tt_025C_1v80", False, ["margins"]) == 1
    out = capsys.readouterr().out
    assert "MISS margins inv_8 A - nml" in out
    assert "FAIL margins at tt_025C_1v80: 2 figures, worst inv_8 A - nml" in out
    assert "0 transients run, 0 from the cache, 0 ngspice sessions or decks" in out
    txt = (od / "checks.txt").read_text().splitlines()
    assert len(json.loads((od / "checks.json").read_text())) == 2
    assert sum(x.startswith(("ok", "MISS")) for x in txt) == 2 and txt[-1].startswith("FAIL margins")
    (od / "results.json").write_text("{")
    assert verify.main(tmp_path, Kit(), "tt_025C_1v80", False, ["margins"]) == 1
    assert "FAIL margins: cannot run" in capsys.readouterr().out
    assert (od / "checks.txt").read_text().startswith("FAIL margins: cannot run")
