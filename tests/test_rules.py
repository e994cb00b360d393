# ------------------------------------------------------------------------------------------
# test_rules.py  max_capacitance from a cell's own transition tables
# ------------------------------------------------------------------------------------------
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse.rules import RuleError, max_capacitance
from stray_pulse.table import Table

SLEWS = [0.1, 1.0, 3.0]
LOADS = [0.01, 0.05, 0.2]
MAX_TR = 1.5
# Every corner differs; the transition grows with slew and load.
RISE = [[0.20, 0.70, 2.30],
        [0.40, 0.90, 2.50],
        [1.00, 1.60, 3.20]]


def group(rise, fall, pin="A", sense="negative_unate", loads=LOADS, slews=SLEWS):
    return SimpleNamespace(pin=pin, timing_sense=sense, output="Y", tables={
        "rise_transition": Table([slews, loads], rise),
        "fall_transition": Table([slews, loads], fall)})


def test_hand_calculation_off_grid_in_both_axes_last_interval():
    """At slew 1.5 (the last slew interval, weight 0.25 on the 3.0 row) the row reads
    0.55, 1.075, 2.675; it passes 1.5 in the last load interval at
    0.05 + (1.5 - 1.075) * 0.15 / (2.675 - 1.075) = 0.08984375. Slews 1.0 and 0.1 pass later
    (0.10625, 0.125), so max_transition itself sets the limit."""
    lim = max_capacitance([group(RISE, np.array(RISE) * 0.5)], MAX_TR)
    assert lim.value == pytest.approx(0.08984375, rel=1e-12)
    assert not lim.capped
    assert (lim.table, lim.slew, lim.pin) == ("rise_transition", MAX_TR, "A")


@pytest.mark.parametrize("order", ["rise_first", "fall_first"])
def test_unequal_rise_and_fall_pick_the_smaller_in_both_orders(order):
    """The faster-growing table sets the limit whichever of rise and fall it is."""
    slow = np.array(RISE) * 0.5          # at slew 1.5: 0.275, 0.5375, 1.3375: never past 1.5
    rise, fall = (RISE, slow) if order == "rise_first" else (slow, RISE)
    lim = max_capacitance([group(rise, fall)], MAX_TR)
    assert lim.value == pytest.approx(0.08984375, rel=1e-12)
    assert lim.table == ("rise_transition" if order == "rise_first" else "fall_transition")


@pytest.mark.parametrize("order", [0, 1])
def test_two_groups_pick_the_smaller_in_both_orders(order):
    """Of two timing groups of one output, the one passing max_transition at the smaller load
    sets the limit, in either order."""
    a = group(RISE, RISE, pin="A1")
    b = group(np.array(RISE) * 0.9, np.array(RISE) * 0.9, pin="B1")   # passes later
    gs = [a, b] if order == 0 else [b, a]
    assert max_capacitance(gs, MAX_TR).pin == "A1"


def test_a_slower_slew_can_set_the_limit():
    """A table whose transition falls with input slew: the smallest slew index sets the limit,
    0.05 + (1.5 - 1.2) * 0.15 / (2.8 - 1.2) = 0.078125."""
    falling = [[0.30, 1.20, 2.80],
               [0.25, 0.80, 2.40],
               [0.20, 0.60, 2.00]]
    lim = max_capacitance([group(falling, falling)], MAX_TR)
    assert lim.slew == 0.1
    assert lim.value == pytest.approx(0.078125, rel=1e-12)


def test_limit_just_past_the_last_load_gives_the_last_load():
    """1.49 at the last load (the next one would pass 1.5): capped at the last load index."""
    t = [[0.2, 0.6, 1.40], [0.3, 0.7, 1.45], [0.4, 0.8, 1.49]]
    lim = max_capacitance([group(t, t)], MAX_TR)
    assert lim.capped and lim.value == LOADS[-1]


def test_limit_just_inside_the_last_load():
    """1.51 at the last load of the max_transition row: the limit falls just short of it,
    0.05 + (1.5 - 0.775) * 0.15 / (1.5125 - 0.775) = 0.197457..."""
    t = [[0.2, 0.6, 1.40], [0.3, 0.7, 1.50], [0.4, 0.8, 1.51]]
    lim = max_capacitance([group(t, t)], MAX_TR)
    # slew 1.5: row 0.75 * [0.3, 0.7, 1.5] + 0.25 * [0.4, 0.8, 1.51] = [0.325, 0.725, 1.5025]
    assert not lim.capped
    assert lim.value == pytest.approx(0.05 + (1.5 - 0.725) * 0.15 / (1.5025 - 0.725), rel=1e-12)
    assert lim.value < LOADS[-1]


def test_equal_to_max_transition_at_the_last_load_stays_within():
    """Exactly max_transition at the last load is within the rule: the last load."""
    t = [[0.2, 0.6, 1.40], [0.3, 0.7, 1.45], [0.4, 0.8, 1.50]]
    ext = Table([[0.1, 1.0, 1.5], LOADS], t)
    g = SimpleNamespace(pin="A", timing_sense="negative_unate",
                        tables={"rise_transition": ext, "fall_transition": ext})
    lim = max_capacitance([g], MAX_TR)
    assert lim.capped and lim.value == LOADS[-1]


def test_past_at_the_first_load_reads_the_first_interval():
    """1.55 at the first load, 2.0 at the second (row at slew 1.5 of a table flat in slew):
    0.01 + (1.5 - 1.55) * 0.04 / (2.0 - 1.55) = 0.0055556, below the first index."""
    t = [[1.55, 2.0, 3.0]] * 3
    lim = max_capacitance([group(t, t)], MAX_TR)
    assert lim.value == pytest.approx(0.01 - 0.05 * 0.04 / 0.45, rel=1e-12)


def test_no_positive_load_meets_the_rule_fails():
    """1.6 at the first load, 2.0 at the second: read back in the first interval the transition
    is 1.5 only at 0 pF, so no positive load meets the rule: RuleError."""
    t = [[1.6, 2.0, 3.0]] * 3
    with pytest.raises(RuleError):
        max_capacitance([group(t, t)], MAX_TR)


@pytest.mark.parametrize("bad", ["no_groups", "no_fall_table", "zero_max_tr"])
def test_missing_input_fails(bad):
    """No timing group, a missing transition table, or max_transition 0: RuleError."""
    g = group(RISE, RISE)
    if bad == "no_groups":
        args = ([], MAX_TR)
    elif bad == "no_fall_table":
        del g.tables["fall_transition"]
        args = ([g], MAX_TR)
    else:
        args = ([g], 0.0)
    with pytest.raises(RuleError):
        max_capacitance(*args)
