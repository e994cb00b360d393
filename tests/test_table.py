# ------------------------------------------------------------------------------------------
# test_table.py  Table interpolation and its input checks
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from stray_pulse.table import Table, TableError

# index_1 = [0, 1, 3], index_2 = [0, 2, 5]; the values are not a plane (no two corners alike).
AX1, AX2 = [0.0, 1.0, 3.0], [0.0, 2.0, 5.0]
V = [[1.0, 4.0, 2.0],
     [3.0, 0.0, 7.0],
     [5.0, 9.0, 6.0]]


def test_off_grid_first_interval():
    """(0.25, 1.5) lies inside the first cell of both axes; the bilinear calculation written below gives 2.625."""
    # t = (0.25 - 0) / (1 - 0) = 0.25, u = (1.5 - 0) / (2 - 0) = 0.75
    # corners v[0][0]=1, v[0][1]=4, v[1][0]=3, v[1][1]=0
    # 0.75*0.25*1 + 0.75*0.75*4 + 0.25*0.25*3 + 0.25*0.75*0 = 0.1875 + 2.25 + 0.1875 + 0 = 2.625
    assert Table([AX1, AX2], V)(0.25, 1.5) == pytest.approx(2.625, abs=1e-12)


def test_off_grid_last_interval():
    """(2.5, 4.4) lies in the last interval of both axes; the calculation written below gives 6.35."""
    # t = (2.5 - 1) / (3 - 1) = 0.75, u = (4.4 - 2) / (5 - 2) = 0.8
    # corners v[1][1]=0, v[1][2]=7, v[2][1]=9, v[2][2]=6
    # 0.25*0.2*0 + 0.25*0.8*7 + 0.75*0.2*9 + 0.75*0.8*6 = 0 + 1.4 + 1.35 + 3.6 = 6.35
    assert Table([AX1, AX2], V)(2.5, 4.4) == pytest.approx(6.35, abs=1e-12)


def test_grid_points_exact():
    """On grid points, including the last one, the table returns its own values."""
    t = Table([AX1, AX2], V)
    for i, x in enumerate(AX1):
        for j, y in enumerate(AX2):
            assert t(x, y) == pytest.approx(V[i][j], abs=1e-12)


def test_past_last_point_extends_last_interval():
    """Beyond the last point both axes extend their last interval linearly."""
    t = Table([AX1, AX2], V)
    # Along row index_1 = 3: 9 at 2, 6 at 5, slope -1 per unit -> at 6.5: 6 - 1.5 = 4.5
    assert t(3.0, 6.5) == pytest.approx(4.5, abs=1e-12)
    # (4, 6.5): t = (4-1)/2 = 1.5, u = (6.5-2)/3 = 1.5; weights (1-t)=-0.5, (1-u)=-0.5
    # 0.25*0 + (-0.5*1.5)*7 + (1.5*-0.5)*9 + 2.25*6 = -5.25 - 6.75 + 13.5 = 1.5
    assert t(4.0, 6.5) == pytest.approx(1.5, abs=1e-12)
    # Before the first point: column index_2 = 0: 1 at 0, 3 at 1 -> at -1: 1 - 2 = -1
    assert t(-1.0, 0.0) == pytest.approx(-1.0, abs=1e-12)


def test_trilinear_written_out():
    """A 3-axis point: the trilinear weights written below give 5.65625."""
    v = np.array([[[1.0, 2.0], [3.0, 5.0]],
                  [[7.0, 11.0], [13.0, 17.0]]])
    t = Table([[0.0, 1.0], [0.0, 2.0], [0.0, 4.0]], v)
    # (0.5, 0.5, 1): t = 0.5, u = 0.25, w = 0.25
    # 000 .5*.75*.75=.28125*1   001 .5*.75*.25=.09375*2   010 .09375*3   011 .03125*5
    # 100 .28125*7              101 .09375*11             110 .09375*13  111 .03125*17
    # .28125+.1875+.28125+.15625+1.96875+1.03125+1.21875+.53125 = 5.65625
    assert t(0.5, 0.5, 1.0) == pytest.approx(5.65625, abs=1e-12)


@pytest.mark.parametrize("axes, values", [
    ([AX1, AX2], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]),           # shape (2, 3) for (3, 3)
    ([[0.0, 1.0, 1.0], AX2], V),                                 # repeated index value
    ([[0.0, 3.0, 1.0], AX2], V),                                 # decreasing index value
    ([[0.0], [0.0, 1.0]], [[1.0, 2.0]]),                         # one-point axis
    ([AX1, AX2], [[1.0, 4.0, 2.0], [3.0, math.nan, 7.0], [5.0, 9.0, 6.0]]),   # NaN value
    ([AX1, AX2], [[1.0, 4.0, 2.0], [3.0, math.inf, 7.0], [5.0, 9.0, 6.0]]),   # inf value
])
def test_bad_tables_raise(axes, values):
    """Bad shapes, non-increasing axes and non-finite values raise TableError."""
    with pytest.raises(TableError):
        Table(axes, values)


def test_wrong_coordinate_count_raises():
    """A 2-axis table asked with one coordinate raises TableError."""
    with pytest.raises(TableError):
        Table([AX1, AX2], V)(1.0)


def test_interval_index():
    """interval() names the interval holding x, the first or last one outside the axis."""
    from stray_pulse.table import interval
    assert [interval(AX1, x) for x in (-1.0, 0.0, 0.5, 1.0, 2.9, 3.0, 9.0)] == [0, 0, 0, 1, 1, 1, 1]


def test_bracket_keeps_a_point_on_the_last_grid_value_alone():
    """The expected output edge of a point on the last grid value comes from that point alone."""
    from stray_pulse.nldm import _bracket
    assert _bracket(AX1, 3.0) == {3.0}
    assert _bracket(AX1, 2.0) == {1.0, 3.0}
    assert _bracket(AX1, 0.5) == {0.0, 1.0}


def _table_3x3x3():
    """index_1 [0, 1, 3], index_2 [0, 2, 5], index_3 [0, 1, 4]; every value differs. The corners
    the tests use are listed below; the rest are 20, 21, ... in order."""
    v = np.full((3, 3, 3), np.nan)
    corners = {(1, 1, 1): 2, (1, 1, 2): 9, (1, 2, 1): 4, (1, 2, 2): 1, (2, 1, 1): 8,
               (2, 1, 2): 3, (2, 2, 1): 7, (2, 2, 2): 12, (0, 0, 0): 5, (0, 0, 1): 0,
               (0, 1, 0): 6, (0, 1, 1): 10, (1, 0, 0): 11, (1, 0, 1): 13, (1, 1, 0): 14}
    for k, x in corners.items():
        v[k] = x
    rest = iter(range(20, 47))
    for idx in np.ndindex(v.shape):
        if np.isnan(v[idx]):
            v[idx] = next(rest)
    return Table([[0.0, 1.0, 3.0], [0.0, 2.0, 5.0], [0.0, 1.0, 4.0]], v)


def test_trilinear_off_grid_in_the_last_interval_of_all_three_axes():
    """(2.5, 4.4, 2.5): t = 0.75, u = 0.8, s = 0.5 in the last interval of each axis; the
    calculation written below gives 7.3."""
    # i=1: 0.2 * (0.5*2 + 0.5*9) + 0.8 * (0.5*4 + 0.5*1) = 1.1 + 2.0 = 3.1
    # i=2: 0.2 * (0.5*8 + 0.5*3) + 0.8 * (0.5*7 + 0.5*12) = 1.1 + 7.6 = 8.7
    # 0.25 * 3.1 + 0.75 * 8.7 = 0.775 + 6.525 = 7.3
    assert _table_3x3x3()(2.5, 4.4, 2.5) == pytest.approx(7.3, abs=1e-12)


def test_trilinear_off_grid_in_the_first_interval_of_all_three_axes():
    """(0.5, 1, 0.25): t = 0.5, u = 0.5, s = 0.25; the calculation written below gives 8.3125."""
    # (0,0): .75*5 + .25*0 = 3.75   (0,1): .75*6 + .25*10 = 7
    # (1,0): .75*11 + .25*13 = 11.5  (1,1): .75*14 + .25*2 = 11
    # 0.25 * (3.75 + 7 + 11.5 + 11) = 8.3125
    assert _table_3x3x3()(0.5, 1.0, 0.25) == pytest.approx(8.3125, abs=1e-12)
