# ------------------------------------------------------------------------------------------
# test_slowest.py  Slowest side state and largest capacitance per edge
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse.capacitance import from_results
from stray_pulse.corner import Corner
from stray_pulse.deck import EntryFailed, EntryResult
from stray_pulse.nldm import slowest_state


def test_slowest_state_both_orders():
    """The state with the larger delay is picked whichever comes first."""
    a = {"A2=1,B1=0": {"cell_rise": 0.12, "cell_fall": 0.30}}
    b = {"A2=0,B1=0": {"cell_rise": 0.15, "cell_fall": 0.20}}
    for per in ({**a, **b}, {**b, **a}):
        assert slowest_state(per, "cell_rise") == "A2=0,B1=0"
        assert slowest_state(per, "cell_fall") == "A2=1,B1=0"


class Ctx:
    """Stand-in for bench.Context: vdd, library capacitance in pF, a corner."""
    vdd = 1.8
    corner = Corner.parse("tt_025C_1v80")

    def c_lib(self, c_si):
        return c_si / 1e-12


class Cell:
    name = "sky130_fd_sc_hd__a21oi_1"


INDEX = {"B1_0": ("B1", {"A1": 0, "A2": 0}, "negative_unate"),
         "B1_1": ("B1", {"A1": 1, "A2": 0}, "negative_unate")}


def result(key, c_rise_f, c_fall_f, ok=True):
    # negative unate: output low after the rising ramp, high at the end; the source's current is
    # negative while it charges the pin, so q_rise = -C*vdd and q_fall = +C*vdd.
    return EntryResult(key, ok, {"q_rise": -c_rise_f * 1.8, "q_fall": c_fall_f * 1.8,
                                 "v_mid": 0.0, "v_end": 1.8})


def test_capacitance_largest_per_edge_both_orders():
    """Rise from the state with the larger rise charge, fall from the other, in either order."""
    r0 = result("B1_0", 2.0e-15, 3.0e-15)   # larger fall
    r1 = result("B1_1", 2.5e-15, 1.5e-15)   # larger rise
    for res in ({"B1_0": r0, "B1_1": r1}, {"B1_1": r1, "B1_0": r0}):
        c = from_results(Ctx(), Cell(), res, INDEX)["B1"]
        assert c.rise == pytest.approx(0.0025, rel=1e-9) and c.rise_state == "A1=1,A2=0"
        assert c.fall == pytest.approx(0.0030, rel=1e-9) and c.fall_state == "A1=0,A2=0"


def test_capacitance_failed_result_raises():
    """A result that is not ok fails the pin with EntryFailed."""
    res = {"B1_0": result("B1_0", 2e-15, 3e-15),
           "B1_1": EntryResult("B1_1", False, reason="measure failed: q_rise")}
    with pytest.raises(EntryFailed, match="measure failed"):
        from_results(Ctx(), Cell(), res, INDEX)


def test_capacitance_wrong_sign_raises():
    """A rise charge of the wrong sign fails with EntryFailed."""
    res = {"B1_0": result("B1_0", 2e-15, 3e-15), "B1_1": result("B1_1", -2e-15, 3e-15)}
    with pytest.raises(EntryFailed, match="wrong sign"):
        from_results(Ctx(), Cell(), res, INDEX)
