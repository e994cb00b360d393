# ------------------------------------------------------------------------------------------
# test_kit_header.py  Liberty header units, thresholds and ramp factor
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.kit import KitError, parse_header

CASES = Path(__file__).parent / "cases"


def header(name):
    return parse_header((CASES / name).read_text(), name)


def test_20_80_header():
    """A 20/80 header: ramp factor 0.6, 1 ns time unit, 1 pF capacitance unit, voltage names."""
    h = header("header_20_80.lib")
    assert h.ramp_factor("rise") == pytest.approx(0.6, abs=1e-12)
    assert h.ramp_factor("fall") == pytest.approx(0.6, abs=1e-12)
    assert h.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert h.cap_scale == pytest.approx(1e-12, rel=1e-12)
    assert h.thresholds["input_threshold_pct_rise"] == 50.0
    assert h.voltage_names == ["VPWR", "VGND", "VPB", "VNB"]


def test_30_70_header_full_ramp():
    """30/70 thresholds: ramp factor 0.4, so a 0.1 ns slew is a 0.25 ns full-swing ramp."""
    h = header("header_30_70.lib")
    assert h.ramp_factor("rise") == pytest.approx(0.4, abs=1e-12)
    ctx = Context(kit=None, corner=Corner.parse("tt_025C_1v80"), shipped="tt_025C_1v80",
                  header=h, runner=None)
    assert ctx.full_ramp(0.1, "rise") == pytest.approx(0.25e-9, rel=1e-12)
    assert ctx.full_ramp(0.1, "fall") == pytest.approx(0.25e-9, rel=1e-12)


@pytest.mark.parametrize("name", ["header_garbled.lib", "header_threshold_120.lib"])
def test_garbled_headers_raise(name):
    """A missing threshold attribute, or a threshold of 120 %, raises KitError."""
    with pytest.raises(KitError):
        header(name)


def test_no_library_group_raises():
    """Text that does not start with a library group raises KitError."""
    text = (CASES / "header_20_80.lib").read_text().replace('library ("test_hd__tt_025C_1v80")',
                                                            'group ("x")')
    with pytest.raises(KitError):
        parse_header(text)
    with pytest.raises(KitError):
        parse_header("time_unit : \"1ns\";\n")


def test_ps_time_unit():
    """time_unit "1ps" gives a time scale of 1e-12 s."""
    text = (CASES / "header_20_80.lib").read_text().replace('"1ns"', '"1ps"')
    assert parse_header(text).time_scale == pytest.approx(1e-12, rel=1e-12)


def test_default_max_transition_read():
    """The header's default_max_transition is read in library time units (1.5 ns here)."""
    assert header("header_20_80.lib").default_max_transition == 1.5


@pytest.mark.parametrize("line, words", [
    (None, "default_max_transition"),
    ("    default_max_transition : fast;", "not a number"),
    ("    default_max_transition : 0;", "positive"),
])
def test_header_without_default_max_transition_fails(line, words):
    """A header without default_max_transition, or with a garbled or zero one, fails: a build's
    design rules come from it."""
    text = (CASES / "header_20_80.lib").read_text()
    old = "    default_max_transition : 1.5000000000;"
    assert old in text
    text = text.replace(old + "\n", "" if line is None else line + "\n")
    with pytest.raises(KitError, match=words):
        parse_header(text)
