# ------------------------------------------------------------------------------------------
# test_deck_parse.py  Deck filling and ngspice log parsing
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from stray_pulse.deck import DeckError, Entry, fill, parse_output

CASES = Path(__file__).parent / "cases"
TEMPLATE = (CASES / "mini_template.sp").read_text()
GLOBALS = {"TITLE": "mini", "OPTIONS": "reltol=1e-4", "VDD": "1.8"}


def entry(key, level="1.8", tstop="2e-08"):
    return Entry(key, {"LEVEL": level, "TSTOP": tstop}, ["d"], "tran", float(tstop))


def test_fill_repeats_entry_section():
    """Each entry gets its own copy of the section, in order; globals are filled once."""
    text = fill(TEMPLATE, GLOBALS, [entry("a", "1.8"), entry("b", "0.9", "4e-08")])
    lines = text.splitlines()
    assert lines[0] == "* mini" and "vdd vpwr 0 1.8" in lines
    i, j = lines.index("echo ENTRY a"), lines.index("echo ENTRY b")
    assert i < j
    assert lines[i + 1] == "alter @v_a[pwl] = [ 0 0 1 1.8 ]" and lines[i + 2] == "tran 1e-12 2e-08"
    assert lines[j + 1] == "alter @v_a[pwl] = [ 0 0 1 0.9 ]" and lines[j + 2] == "tran 1e-12 4e-08"
    assert text.count("echo STATUS") == 2 and "@KEY@" not in text and "@LEVEL@" not in text


def test_unfilled_placeholder_raises():
    """A global or an entry value left unfilled raises DeckError."""
    with pytest.raises(DeckError):
        fill(TEMPLATE, {"TITLE": "mini", "OPTIONS": "x"}, [entry("a")])        # no VDD
    with pytest.raises(DeckError):
        fill(TEMPLATE, GLOBALS, [Entry("a", {"LEVEL": "1.8"}, ["d"])])         # no TSTOP


@pytest.mark.parametrize("key", ["a b", "a-b", "", "k;1"])
def test_bad_entry_key_raises(key):
    """A key with characters ngspice would split raises DeckError."""
    with pytest.raises(DeckError):
        fill(TEMPLATE, GLOBALS, [entry(key)])


def log(name):
    return (CASES / name).read_text()


def test_good_entry():
    """STATUS on a tran plot, TEND at tstop and the MEAS line give an ok entry with its measure."""
    r = parse_output(log("log_good.txt"), [entry("k")])["k"]
    assert r.ok and r.measures == {"d": pytest.approx(1.5e-11, rel=1e-12)}


@pytest.mark.parametrize("name, reason", [
    ("log_missing_meas.txt", "measure failed"),
    ("log_const.txt", "no fresh tran plot"),
    ("log_short.txt", "before tstop"),
])
def test_failed_entry(name, reason):
    """A missing MEAS value, a stale 'const' plot or a short end time fail the entry."""
    r = parse_output(log(name), [entry("k")])["k"]
    assert not r.ok and reason in r.reason and r.measures == {}


@pytest.mark.parametrize("name", ["log_error_then_ok.txt", "log_timestep_then_ok.txt"])
def test_error_fails_that_entry_only(name):
    """An ngspice error inside one entry fails it; the next entry is still ok."""
    res = parse_output(log(name), [entry("k1"), entry("k2")])
    assert not res["k1"].ok and res["k1"].reason.startswith("ngspice:")
    assert res["k2"].ok and res["k2"].measures["d"] == pytest.approx(1.7e-11, rel=1e-12)


def test_entry_never_started():
    """An entry whose ENTRY line never appears fails."""
    res = parse_output(log("log_good.txt"), [entry("k"), entry("k9")])
    assert res["k"].ok
    assert not res["k9"].ok and "never started" in res["k9"].reason
