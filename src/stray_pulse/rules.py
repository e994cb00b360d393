# ------------------------------------------------------------------------------------------
# rules.py  Design rules: max_capacitance from the transition tables
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from .table import Table

TRANSITIONS = ("rise_transition", "fall_transition")


class RuleError(ValueError):
    """The tables cannot give a design rule (missing tables, or no load meets the rule)."""


@dataclass
class CapLimit:
    value: float        # max_capacitance, library capacitance units
    capped: bool        # no transition reaches max_transition up to the last load index
    pin: str            # the related pin, table and input slew that set the limit
    sense: str          # (for a capped limit: the group of the smallest last load index)
    table: str
    slew: float

    def describe(self) -> str:
        if self.capped:
            return f"{self.value:.4g} (last load index; no transition reaches max_transition)"
        return (f"{self.value:.4g} (set by {self.pin} {self.sense} {self.table} at input slew "
                f"{self.slew:g})")


def _slews(t: Table, max_tr: float) -> list[float]:
    """The input slews at which the largest transition over [first index, max_tr] can lie: the
    table is linear in slew between two slew indexes."""
    return [s for s in t.axes[0] if s < max_tr] + [max_tr]


def crossing(t: Table, slew: float, max_tr: float) -> float | None:
    """The first load at which t(slew, load) passes max_tr, or None when it stays within it up
    to the last load index. A table already past max_tr at its first load is read in its first
    load interval, as OpenSTA extends a table; RuleError when that gives no positive load."""
    loads = list(t.axes[1])
    f = [t(slew, c) for c in loads]
    for j, v in enumerate(f):
        if v <= max_tr:
            continue
        # load interval [loads[k-1], loads[k]]
        k = max(j, 1)
        c0, c1, f0, f1 = loads[k - 1], loads[k], f[k - 1], f[k]
        if j == 0 and not f1 > f0:
            raise RuleError(f"the transition is {v:.4g} at the first load {c0:g}, past "
                            f"max_transition {max_tr:g}, and does not fall with load")
        c = c0 + (max_tr - f0) * (c1 - c0) / (f1 - f0)
        if c <= 0:
            raise RuleError(f"the transition passes max_transition {max_tr:g} at every "
                            f"positive load (input slew {slew:g})")
        return c
    return None


def max_capacitance(groups, max_tr: float) -> CapLimit:
    """The max_capacitance of one output from its timing groups (nldm.ArcTables or any object
    with pin, timing_sense and a tables dict holding rise_transition and fall_transition)."""
    if not max_tr > 0:
        raise RuleError(f"max_transition {max_tr} is not positive")
    if not groups:
        raise RuleError("no timing group for this output")
    best: CapLimit | None = None
    # smallest limit over groups, transitions and slews
    for g in groups:
        for name in TRANSITIONS:
            t = g.tables.get(name)
            if t is None:
                raise RuleError(f"{g.pin} {g.timing_sense}: no {name} table")
            last = t.axes[1][-1]
            cand = CapLimit(last, True, g.pin, g.timing_sense, name, max_tr)
            if best is None or cand.value < best.value:
                best = cand
            for s in _slews(t, max_tr):
                c = crossing(t, s, max_tr)
                if c is not None and (c < best.value or (c == best.value and best.capped)):
                    best = CapLimit(c, False, g.pin, g.timing_sense, name, s)
    return best
