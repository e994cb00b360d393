# ------------------------------------------------------------------------------------------
# test_check_immunity_width.py  Width check at the 5% limit, model cell
# ------------------------------------------------------------------------------------------
import math
from types import SimpleNamespace

import numpy as np
import pytest

from stray_pulse import check_immunity as ci
from stray_pulse.check_immunity import Curve, NoiseTable
from stray_pulse.checkrun import TWO_SIDED, LibUnits, NoiseArc
from stray_pulse.table import Table

VDD = 1.6
W = 2e-9                                 # the grid width, s


# Model cell: at width x the slope of P(h) is 1 + 0.8 (h - H(x)) per volt, a quadratic P on which
# the 6 mV central difference is exact; its one unity-gain point H(x) falls with width, and the
# entry at w = 2 ns is H(r w), so the cell fails there exactly at widths above r w.
def H(x):
    return 0.75 + 0.5 * math.exp(-x / 2e-9)


def runs():
    def curve(x, c):
        return Curve(lambda h: (1 - 0.8 * H(x)) * h + 0.4 * h * h, VDD)
    return SimpleNamespace(curve=curve)


def point_table(r):
    """inv_8 A->Y VL, widths 1, 2, 4 ns, loads 0.005, 0.05 pF; grid point (1, 0) holds H(r w)."""
    arc = NoiseArc("sky130_fd_sc_hd__inv_8", "A", "Y", "VL", {}, ["A"], 1)
    vals = np.array([[H(1e-9), 1.0], [H(r * W), 0.95], [H(4e-9), 0.8]])
    return NoiseTable(arc, Table([[1.0, 2.0, 4.0], [0.005, 0.05]], vals),
                      LibUnits(1e-9, 1e-12, 1.0, VDD, 50.0, 50.0))


# expected bisection (check_immunity.narrowest_failing: from [0.95 w, 1.05 w] one geometric
# halving, else widened to [1.05 w, 2 w] or [w/2, 0.95 w] and halved to a ratio under
# sqrt(1.05 / 0.95) = 1.0513: four halvings, (2 / 1.05)^(1/16) = 1.9^(1/16) = 1.041, where
# three leave 1.084):
# 1.049: 0.95 passes, 1.05 fails, sqrt(0.95 x 1.05) passes: the middle of [that, 1.05]
# 1.051: 1.05 passes, 2 fails, every middle fails: the middle of [1.05, 1.05 (2/1.05)^(1/16)]
# 0.951: 0.95 passes, 1.05 fails, sqrt(0.95 x 1.05) fails: the middle of [0.95, that]
# 0.949: 0.95 fails, 0.5 passes, every middle passes: the middle of [0.95 (0.5/0.95)^(1/16), 0.95]
@pytest.mark.parametrize("r, w_found, ok", [
    (1.049, math.sqrt(math.sqrt(0.95 * 1.05) * 1.05), True),          # 2.41%
    (1.051, 1.05 * (2 / 1.05) ** (1 / 32), False),                    # 7.14%
    (0.951, math.sqrt(0.95 * math.sqrt(0.95 * 1.05)), True),          # 2.59%
    (0.949, 0.95 * (0.5 / 0.95) ** (1 / 32), False),                  # 6.89%
])
def test_true_failing_width_either_side_of_the_limit(r, w_found, ok):
    """True failing widths 4.9% and 5.1% either side of the grid's: inside 5% the finding
    passes, past it misses, two-sided (H(2 ns) = 0.934 V is a unity-gain point at w)."""
    (f,) = ci._width_work(point_table(r), [(1, 0, "grid 1,0")])(runs())
    print(f.line())
    assert f.kind == TWO_SIDED and f.value == pytest.approx(2.0)
    assert f.reference == pytest.approx(2.0 * w_found, rel=1e-9)
    assert f.error == pytest.approx(100 * abs(w_found - 1), rel=1e-6)
    assert f.ok is ok and f.line().startswith("ok  " if ok else "MISS")
