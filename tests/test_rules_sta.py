# ------------------------------------------------------------------------------------------
# test_rules_sta.py  OpenSTA applies the written design rules
# ------------------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

from stray_pulse.liberty import read

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SAMPLES = {
    "a21oi_1": ROOT / "libs" / "stray_pulse__tt_025C_1v80-validation.lib",
    "inv_8": ROOT / "libs" / "stray_pulse__ss_125C_1v60.lib",
}
BLOCK = re.compile(r"^(max slew|max capacitance)\n\nPin (\S+) [\^v]\n\S+ \S+\s+([-\d.]+)\n"
                   r"\S+\s+([-\d.]+)\n-+\nSlack\s+([-\d.]+) \((MET|VIOLATED)\)", re.M)


def rules(lib_path, short):
    lib = read(lib_path)
    cell = next(c for c in lib.get_groups("cell")
                if str(c.args[0]).strip('"') == f"sky130_fd_sc_hd__{short}")
    out = next(p for p in cell.get_groups("pin") if str(p["direction"]).strip('"') == "output")
    return float(lib["default_max_transition"]), float(out["max_capacitance"])


def sta(lib_path, short, load, slew):
    env = dict(os.environ, LIB=str(lib_path), NETLIST=str(CASES / f"top_{short}.v"),
               LOAD=repr(load), SLEW=repr(slew))
    r = subprocess.run(["sta", "-no_init", "-exit", str(CASES / "design_rules.tcl")], env=env,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    found = {m.group(1): (m.group(2), float(m.group(3)), float(m.group(4)), float(m.group(5)),
                          m.group(6)) for m in BLOCK.finditer(r.stdout)}
    # Both checks must be read; an unread report is a failure, not a pass.
    assert set(found) == {"max slew", "max capacitance"}, r.stdout
    return found


@pytest.mark.parametrize("short", ["a21oi_1", "inv_8"])
def test_opensta_applies_the_written_rules(short):
    """On the committed samples in libs/: a load 1% above the written max_capacitance violates it
    and 1% below does not; an input slew 1% above max_transition violates max slew; below both
    limits no pin, the output included, passes max_transition in OpenSTA's reading of the
    tables."""
    max_tr, max_c = rules(SAMPLES[short], short)
    assert max_tr == 1.5
    below = sta(SAMPLES[short], short, 0.99 * max_c, 0.99 * max_tr)
    pin, limit, cap, slack, verdict = below["max capacitance"]
    assert (pin, verdict) == ("u1/Y", "MET") and limit == pytest.approx(max_c, abs=1e-5)
    pin, limit, slew, slack, verdict = below["max slew"]
    assert verdict == "MET" and limit == max_tr and slew <= max_tr

    above = sta(SAMPLES[short], short, 1.01 * max_c, 0.99 * max_tr)
    assert above["max capacitance"][0] == "u1/Y" and above["max capacitance"][4] == "VIOLATED"

    fast_load = sta(SAMPLES[short], short, 0.1 * max_c, 1.01 * max_tr)
    pin, limit, slew, slack, verdict = fast_load["max slew"]
    assert pin.startswith("u1/") and pin != "u1/Y" and verdict == "VIOLATED"
    assert slew == pytest.approx(1.01 * max_tr, abs=1e-5)
