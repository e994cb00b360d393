# ------------------------------------------------------------------------------------------
# test_voltage_groups.py  Liberty voltage groups from DC margins
# ------------------------------------------------------------------------------------------
import itertools

from stray_pulse.liberty import CellModel, voltage_groups
from stray_pulse.margins import Margins


def _m(pin, state, vil, vih, vol, voh, sweep="rising"):
    return Margins(pin, state, sweep, True, [vil, vih], vil, vih, vol, voh)


def test_worst_levels_in_both_orders():
    """input_voltage: lowest VIL, highest VIH over states; output_voltage: highest VOL, lowest
    VOH; in every order of the states."""
    a = _m("B1", "A1=0,A2=0", 0.70, 0.86, 0.04, 1.76)
    b = _m("B1", "A1=1,A2=0", 0.68, 0.88, 0.06, 1.74)
    c = _m("A1", "A2=1,B1=0", 0.72, 0.85, 0.05, 1.75)
    falling = _m("B1", "A1=1,A2=0", 0.10, 1.70, 0.50, 1.00, sweep="falling")  # not used
    for order in itertools.permutations([a, b, c, falling]):
        ins, out = voltage_groups(CellModel(None, {}, [], list(order)))
        assert ins["B1"] == {"vil": 0.68, "vih": 0.88}
        assert ins["A1"] == {"vil": 0.72, "vih": 0.85}
        assert out == {"vol": 0.06, "voh": 1.74}


def test_no_margins_no_groups():
    """A cell without margins gets no voltage groups."""
    assert voltage_groups(CellModel(None, {}, [], [])) == ({}, {})
