# ------------------------------------------------------------------------------------------
# test_verify.py  Capacitance check and what every own check shares
# ------------------------------------------------------------------------------------------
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


def test_capacitance_missing_liberty(tmp_path):
    """A Liberty path that does not exist cannot be checked."""
    with pytest.raises((LibertyError, CheckError)):
        verify.check_capacitance(tmp_path / "none.lib", Kit(), Corner.parse("tt_025C_1v80"),
                                 Runner(tmp_path / "build", "test"))


def test_capacitance_garbled_liberty(tmp_path):
    """A Liberty whose cell group never closes fails as unreadable Liberty (LibertyError)."""
    with pytest.raises(LibertyError, match="does not parse as Liberty"):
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


def test_cap_findings_swapped_edge_fails():
    """Second method 0.0150 pF rising, 0.0180 pF falling (hand values): the written pair passes;
    the same pair with rise and fall exchanged misses on both edges (20% and 16.7%)."""
    per = [("", 0.0150, 0.0180)]
    good = verify.cap_findings(CELL, "A", {"rise": 0.0151, "fall": 0.0179}, per)
    assert [f.where for f in good] == [f"{CELL} A rise_capacitance", f"{CELL} A fall_capacitance"]
    assert [f.reference for f in good] == [0.0150, 0.0180] and all(f.ok for f in good)
    swapped = verify.cap_findings(CELL, "A", {"rise": 0.0180, "fall": 0.0150}, per)
    assert [round(f.error, 2) for f in swapped] == [20.0, 16.67]
    assert not any(f.ok for f in swapped)
    with pytest.raises(CheckError):
        verify.cap_findings(CELL, "A", {"rise": 0.0151, "fall": 0.0179}, [])


def test_cap_findings_largest_over_two_states_both_orders():
    """Two side states: rise largest at A2=1 (0.0104), fall at A2=0 (0.0110), whichever comes first;
    a written rise of 0.0100 (the other state's) misses by 3.85%, under 5%, and 0.0098 by 5.77%."""
    a, b = ("A2=0", 0.0095, 0.0110), ("A2=1", 0.0104, 0.0102)
    for per in ([a, b], [b, a]):
        f = verify.cap_findings("sky130_fd_sc_hd__a21oi_1", "A1", {"rise": 0.0104, "fall": 0.0110},
                                per)
        assert [x.reference for x in f] == [0.0104, 0.0110]
        assert [x.note for x in f] == ["largest at A2=1", "largest at A2=0"]
        low = verify.cap_findings("sky130_fd_sc_hd__a21oi_1", "A1", {"rise": 0.0098, "fall": 0.0110},
                                  per)
        assert low[0].error == pytest.approx(100 * 0.0006 / 0.0104) and not low[0].ok


def cap_variant(tmp_path, old, new):
    text = (CASES / "inv_8_cap_check.lib").read_text()
    assert old in text
    p = tmp_path / "variant.lib"
    p.write_text(text.replace(old, new))
    return p


@pytest.mark.parametrize("old, new, why", [
    ('capacitive_load_unit(1, "pf");', 'capacitive_load_unit(1, "uf");', "header is garbled"),
    ('capacitive_load_unit(1, "pf");', "", "lacks capacitive_load_unit"),
    ("cell_rise (", "cell_fall (", "no cell_rise table"),
    ("rise_capacitance : 0.0164;", 'rise_capacitance : "small";', "rise_capacitance is not a number"),
    ("fall_capacitance : 0.0164;", "", "lacks fall_capacitance"),
    ("nom_voltage : 1.8;", "nom_voltage : 1.6;", "not the corner's vdd"),
    ("nom_temperature : 25;", "nom_temperature : 125;", "not the corner's 25 C"),
])
def test_capacitance_bad_input_fails_with_reason(tmp_path, old, new, why):
    """Each bad input is a CheckError naming it, before any simulation (no deck run)."""
    runner = Runner(tmp_path / "build", "test")
    with pytest.raises(CheckError, match=why):
        verify.check_capacitance(cap_variant(tmp_path, old, new), Kit(),
                                 Corner.parse("tt_025C_1v80"), runner)
    assert runner.counts.decks == 0


def fake_margins(findings):
    def run(lib_path, results_path, kit, corner, runner):
        return findings
    return run


def test_main_writes_checks_txt_and_counts(tmp_path, capsys, monkeypatch):
    """verify.main on the margins check (its findings given here): the summary line carries the
    runner's counts, checks.json and checks.txt hold every finding, checks.txt as lines; a check
    that cannot run prints FAIL ... cannot run and is written too."""
    from stray_pulse import build
    corner = Corner.parse("tt_025C_1v80")
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    (od / f"{build.library_name(corner)}.lib").write_text((CASES / "inv_8_cap_check.lib").read_text())
    f = [Finding("margins", "inv_8 A vil", 0.6651, 0.66, 0.0051, 0.005, "V"),
         Finding("margins", "inv_8 A vih", 0.81, 0.81, 0.0, 0.005, "V")]
    monkeypatch.setattr(verify, "check_margins", fake_margins(f))
    assert verify.main(tmp_path, Kit(), "tt_025C_1v80", False, ["margins"]) == 1
    out = capsys.readouterr().out
    assert "MISS margins inv_8 A vil" in out
    assert "FAIL margins at tt_025C_1v80: 2 figures, worst inv_8 A vil" in out
    assert "0 transients run, 0 from the cache, 0 ngspice sessions or decks" in out
    txt = (od / "checks.txt").read_text().splitlines()
    assert len(json.loads((od / "checks.json").read_text())) == 2
    assert sum(x.startswith(("ok", "MISS")) for x in txt) == 2 and txt[-1].startswith("FAIL margins")
    monkeypatch.undo()
    assert verify.main(tmp_path, Kit(), "tt_025C_1v80", False, ["margins"]) == 1
    assert "FAIL margins: cannot run" in capsys.readouterr().out
    assert (od / "checks.txt").read_text().startswith("FAIL margins: cannot run")


def fault_says() -> list[str]:
    """Each planted fault's `says` in the project's sign-off configuration."""
    import tomllib
    conf = tomllib.loads((Path(__file__).parents[1] / "signoff" / "stray-pulse.toml").read_text())
    says = [f["says"] for f in conf.get("fault", [])]
    assert len(says) == len(conf["fault"]) >= 2
    return says


@pytest.mark.parametrize("damage", ["garbled", "no noise tables"])
def test_check_that_cannot_run_prints_no_fault_says(tmp_path, capsys, damage):
    """Every check run on a Liberty it cannot judge (one that does not parse; one of another
    supply with no noise tables, no voltage groups and no results) fails with 'cannot run', and
    no line it prints holds any planted fault's `says`: only a judged miss counts as caught."""
    from stray_pulse import build
    corner = Corner.parse("ss_125C_1v60")
    od = build.out_dir(tmp_path, corner, False)
    od.mkdir(parents=True)
    src = CASES / ("garbled.lib" if damage == "garbled" else "inv_8_cap_check.lib")
    (od / f"{build.library_name(corner)}.lib").write_text(src.read_text())
    says = fault_says()
    for c in verify.CHECKS:
        assert verify.main(tmp_path, Kit(), corner.name, False, [c]) == 1
        out = capsys.readouterr().out
        assert f"FAIL {c}: cannot run" in out, out
        assert not [s for s in says if s in out], out
        assert not any(line.startswith("MISS") for line in out.splitlines())


def test_fault_patches_apply_exactly(tmp_path):
    """Each planted fault's patch applies to the sources as they are, with no offset or fuzz, so
    the fault is the one its first lines describe (patch --dry-run in a copy of src/)."""
    import shutil
    import subprocess
    root = Path(__file__).parents[1]
    shutil.copytree(root / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    patches = sorted((root / "tests" / "faults").glob("*.patch"))
    assert len(patches) >= 2
    for f in patches:
        assert "deliberate test bug" in f.read_text().splitlines()[0].lower()
        out = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(f)], cwd=tmp_path,
                             capture_output=True, text=True)
        assert out.returncode == 0, out.stdout + out.stderr
        assert "offset" not in out.stdout and "fuzz" not in out.stdout, (f.name, out.stdout)
