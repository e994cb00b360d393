# ------------------------------------------------------------------------------------------
# test_check_immunity_runs.py  Noise check runs read back at their limits
# ------------------------------------------------------------------------------------------
import re

import pytest

from stray_pulse import check_immunity as ci
from stray_pulse.checkrun import CheckError, NoiseArc

# inv_8 A->Y VL: A quiet low, Y quiet high
VDD = 1.6
ARC = NoiseArc("sky130_fd_sc_hd__inv_8", "A", "Y", "VL", {}, ["A"], 1)


def values(p, end, vin):
    """A run's values: Y's departure p from vdd at its extreme, `end` at the end, the input's
    extreme vin; the extreme at the first sample (kx = kl = 0), so the sampled one is kept."""
    return {"ext": VDD - p, "vend": VDD - end, "vin": vin, "tend": 1e-9, "kx": 0.0, "kl": 0.0,
            "kr": 1.0, "yl": VDD - p, "yr": VDD - p, "tl": 0.0, "tx": 0.0, "tr": 1e-12}


@pytest.mark.parametrize("off, ok", [(1.5e-5, True), (-1.5e-5, True), (1.7e-5, False),
                                     (-1.7e-5, False)])
def test_input_read_back_at_vdd_over_1e5(off, ok):
    """The input's extreme must be the pulse asked for to vdd/1e5 = 16 uV: 0.9 V asked, read
    back 15 uV off passes, 17 uV off (either side) fails naming both."""
    v = values(0.5, 0.0, 0.9 + off)
    if ok:
        assert ci.read_run(ARC, VDD, 0.9, v)[0] == pytest.approx(0.5)
    else:
        with pytest.raises(CheckError, match=r"input's extreme is 0\.(9000|8999)\d+ V, not the "
                                             r"pulse's 0\.9 V"):
            ci.read_run(ARC, VDD, 0.9, v)


@pytest.mark.parametrize("end, ok", [(0.0159, True), (0.0161, False)])
def test_quiet_run_end_at_one_percent(end, ok):
    """h = 0 with no departure at the extreme: the end 15.9 mV from the rail passes, 16.1 mV (1%
    of vdd is 16 mV) fails; the extreme's 15 and 16.1 mV are in the noise check tests."""
    v = values(0.0, end, 0.0)
    if ok:
        assert ci.read_run(ARC, VDD, 0.0, v)[1]
    else:
        with pytest.raises(CheckError, match="quiet run"):
            ci.read_run(ARC, VDD, 0.0, v)


@pytest.mark.parametrize("end, passed", [(0.0159, True), (0.0161, False)])
def test_end_within_one_percent_of_the_rail(end, passed):
    """A 30 mV peak whose end is 15.9 or 16.1 mV off the rail, back by 14.1 or 13.9 mV (under
    half the peak, 15 mV): only the 1% rule decides, 15.9 mV passes, 16.1 mV runs the window
    again."""
    p, ok, why = ci.read_run(ARC, VDD, 0.9, values(0.03, end, 0.9))
    assert p == pytest.approx(0.03) and ok is passed
    assert passed or "back from the peak" in why


class Short:
    """A stand-in session that prints every value asked except `drop`."""

    def __init__(self, drop):
        self.drop = drop

    def run(self, tran):
        vp = float(re.search(r"\[ (.*) \]", tran.alters[1]).group(1).split()[5])
        v = values(0.5, 0.0, vp)
        return {k: x for k, x in v.items() if k not in self.drop}


@pytest.mark.parametrize("drop, named", [
    (("yl",), "10 of the 11 values asked, no yl"),
    (("kx", "kl", "kr", "yl", "yr", "tl", "tx", "tr"), "3 of the 11 values asked, no kx, kl, kr"),
    (("vend",), "10 of the 11 values asked, no vend"),
])
def test_session_printing_fewer_values_than_asked_fails(drop, named):
    """One sample value, all eight or the end value missing fails naming them (both went unnoticed
    at an end sample, the one a KeyError at an inner one); with every value the peak reads."""
    runs = ci.TableRuns(Short(()), ARC, VDD, "t")
    assert runs.peak(2e-10, 5e-14, 0.9) == pytest.approx(0.5)
    with pytest.raises(CheckError, match=named):
        ci.TableRuns(Short(drop), ARC, VDD, "t").peak(2e-10, 5e-14, 0.9)


def test_read_run_with_a_sample_missing_fails():
    """An inner extreme with a neighbour's value missing: a CheckError naming it, not a
    KeyError."""
    v = {**values(0.5, 0.0, 0.9), "kx": 5.0, "kl": 4.0, "kr": 6.0}   # an inner sample
    del v["tr"]
    with pytest.raises(CheckError, match="printed no 'tr'"):
        ci.read_run(ARC, VDD, 0.9, v)
