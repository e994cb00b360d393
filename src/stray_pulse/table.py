# ------------------------------------------------------------------------------------------
# table.py  Liberty table and its interpolation
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np


class TableError(ValueError):
    pass


def interval(ax, x) -> int:
    """Index i of the interval [ax[i], ax[i+1]] that holds x."""
    # Extend the first or last interval outside the axis, as OpenSTA does, so a point just past
    # the grid is read on the table's own slope.
    i = int(np.searchsorted(ax, x, side="right") - 1)
    return min(max(i, 0), len(ax) - 2)


@dataclass
class Table:
    axes: list[list[float]]             # index_1, index_2 (, index_3)
    values: np.ndarray                  # shape (len(index_1), len(index_2), ...)
    variables: list[str] = field(default_factory=list)
    unit: str = ""

    def __post_init__(self):
        self.values = np.asarray(self.values, dtype=float)
        shape = tuple(len(a) for a in self.axes)
        if self.values.shape != shape:
            raise TableError(f"values of shape {self.values.shape} do not fit axes {shape}")
        for a in self.axes:
            if len(a) < 2:
                raise TableError("an axis needs at least two points")
            if any(b <= c for c, b in zip(a, a[1:])):
                raise TableError(f"axis {a} is not strictly increasing")
        if not np.all(np.isfinite(self.values)):
            raise TableError("a table value is not a finite number")

    def __call__(self, *point: float) -> float:
        if len(point) != len(self.axes):
            raise TableError(f"{len(point)} coordinates for a {len(self.axes)}-axis table")
        # Piecewise linear in each axis on the index values, as OpenSTA reads a Liberty table.
        # bracketing weights
        idx, wts = [], []
        for x, ax in zip(point, self.axes):
            i = interval(ax, x)
            t = (x - ax[i]) / (ax[i + 1] - ax[i])
            idx.append(i)
            wts.append(t)
        # sum over cell corners
        total = 0.0
        n = len(self.axes)
        for corner in range(1 << n):
            w, sel = 1.0, []
            for k in range(n):
                bit = (corner >> k) & 1
                w *= wts[k] if bit else (1.0 - wts[k])
                sel.append(idx[k] + bit)
            total += w * self.values[tuple(sel)]
        return float(total)
