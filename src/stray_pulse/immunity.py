"""Noise immunity tables (requirement 4; architecture, Noise immunity; design review R8, R9, R11,
R13; Shepard and Narayanan, §2.3 and §3.2.2).

Per pin (design review F1): the triangle is on the related pin alone, the other inputs quiet at
the preconditioned levels of topology.py (Shepard and Narayanan, §3.2.2). The pulse is a
symmetric PWL triangle from the quiet rail: height h is its departure from the rail, width w its
width at half height, so its base lasts 2w. `noise_immunity_low` is the VL case (input quiet
low, pulse rising), `noise_immunity_high` the VH case (quiet high, pulse falling).

Criterion (R8): P(h) is the output's peak departure from its quiet rail (towards the other rail)
for the triangle of height h at (w, load), the pulse transfer characteristic of the paper's
Figure 7. The failing height is its first unity-gain point: the smallest h at which dP/dh
reaches 1, dP/dh taken as the central difference (P(h + DELTA/2) - P(h - DELTA/2)) / DELTA of
two transients, DELTA = DELTA_V. The paper's noise tolerance is the DC noise margins
(unity-gain points of the transfer curve) generalised to pulses; above it the stage amplifies
the noise. The written entry is the lowest height on the grid k * vdd / 1024 at which the slope
was seen to reach 1, the height just below it having a slope below 1.

"Fails at h" means that a crossing exists at or below h; it is never read from the slope at one
height (R11). An entry's search:
- Neighbours' bracket (R13): the known entries give, by monotony (the failing height falls with
  width and rises with load), a height with no crossing beneath it (lo) and one at or above a
  crossing (hi); they also give a guess of the crossing (guess()). Probes of the slope close the
  bracket to one grid step, the first at the guess; the ends the result leans on are measured:
  the slope below 1 at the lower and at least 1 at the upper (checked, not assumed). An end on
  the wrong side sends the entry to the sweep.
- Otherwise a sweep from 0: P at every SWEEP_STEP of the grid (vdd/16), rising, until a secant
  reaches 1 (between two heights whose secant is at least 1 the slope reaches 1, by the mean
  value theorem). A secant that is a local maximum of at least BAND_FLOOR below that interval
  may hide a band of slope >= 1 narrower than two sweep steps: the intervals around it are swept
  again every FINE_STEP (vdd/128). The first interval whose secant reaches 1 then gives the
  bracket: its upper end, or the point of largest slope inside it, where the slope reaches 1;
  its lower end, stepped down while the slope there is at least 1.
- Probes (design review R8's bisection to vdd/1024): each placed by false position between the
  bracket's measured ends, a plain halving wherever two probes have not halved the bracket, at
  most MAX_PROBES; each probe is two transients.
- No crossing within the rails (R9): where no secant and no probed slope reaches 1, the entry is
  the height of the largest slope: vdd where the slope rises to the end, else the maximum found
  by a golden-section search over the three intervals around the largest secant. Such entries
  are listed as "no unity-gain point within the rails" and are one-sided in every check (R4).
  Beside the fold (R9 as revised: a largest slope from FOLD_NEAR to 1) the entry is the lowest
  height of its run of slope within FOLD_EPS of the largest (`_plateau_start`): where the slope
  has a plateau near 1, the first crossing on the fold's other side lies at the plateau's start,
  so the two meet and the table has no jump at such a fold, which no refinement would close.

Each load column first runs h = 0 alone, which must keep the output within 1% of vdd of its rail,
else the column's entries fail (F5). A run counts only where the output has come back from its
extreme by a quarter of its peak departure (or sits within 1% of vdd of its rail) at the end of
its window; otherwise it runs again with windows four, sixteen and sixty-four times as long
(counted).

The runs of a table go through one ngspice session (pipe.py), the models loaded once.

Width axis (F10, R12): a doubling sequence from the cell's smallest NLDM slew, ended where
successive failing heights of every load column are equal on the grid; the last width's heights
are compared with the unity-gain input of the same pin and state on the `.dc` curve of margins.py,
taken with the same DELTA_V, within the sum of the stated resolutions. Between grid points the axes
gain points where the bilinear interpolant misses half the bound (2.5% or 10 mV) at interval
centres, until no centre misses it, at most MAX_PASSES passes (a count); a table whose passes
end on the count has not converged, and its build names it and fails.
"""
from __future__ import annotations

import math
import dataclasses
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import bench, topology
from .bench import Context, node
from .deck import EntryFailed
from .kit import CellInfo
from .logic import parse_function, state_name
from .pipe import Session, Tran, TranFailed
from .table import Table

GROUPS = {"VL": "noise_immunity_low", "VH": "noise_immunity_high"}
STEPS = 1024                 # height grid k * vdd / 1024
ABOVE = STEPS + 1            # "no crossing at or below vdd" as the upper end of a bracket
DELTA_V = bench.SLOPE_DELTA_V  # the slope's central difference (stated in the Liberty comment)
SWEEP_STEP = 64              # the sweep from 0: every vdd/16
FINE_STEP = 8                # the band sweep: every vdd/128
BAND_FLOOR = 0.5             # a secant local maximum at or above this is swept again finer
MAX_PROBES = 30              # a bracket of 1024 grid steps at least halves every three probes
MAX_PEAK_PROBES = 14         # golden-section probes for the largest slope
MAX_STEP_DOWN = 8            # FINE_STEP steps down from a lower end whose slope is >= 1
FOLD_NEAR = 0.9              # no crossing, largest slope at or above this: beside a fold
FOLD_EPS = 0.005             # such an entry: the lowest height of its run of slope >= largest - this
PLATEAU_STEP = 32            # that run is stepped down every vdd/32, then bisected to a grid step
WIDTH_DOUBLINGS = 28         # widths w0 * 2**i, i < 28 (0.01 ns to 1.34 ms for these cells)
QUIET_TOL = 0.01             # h = 0: the output within 1% of vdd of its rail
END_BACK = 0.25              # a run must end with the output back from its extreme by a quarter
WINDOW_MULTS = (1, 4, 16, 64)
HALF_BOUND_PCT = 2.5
HALF_BOUND_V = 0.010
BOUND_PCT = 5.0
BOUND_V = 0.020
MAX_PASSES = 16
PRE_S = 50e-12
# Window after the triangle's base: a base plus a share growing with the load. The peak has been
# passed once the output turns back (a single pulse drives the output one way, then the quiet
# input pulls it back), so the window only has to see it turn; a run whose output has not come
# back by END_BACK of its peak departure runs again with a window four times as long (counted).
# A transient costs about 0.1 ms of ngspice a time point, and at narrow widths (tmax at its 1 ps
# floor) the window made most of them: 0.02 ns + 0.2 ns x load gave the same entries as
# 0.1 ns + 0.5 ns x load on 18 points of inv_8 A VL and of a21oi_1 A1 VH at ss_125C_1v60, in half
# the ngspice time on inv_8 (a probe run while this was written).
SETTLE_BASE_S = 0.02e-9
SETTLE_SPAN_S = 0.2e-9


class SearchError(ValueError):
    """A search that cannot give an entry: a failed run, an output that never came back, a
    bracket that cannot be found within its counted steps."""


@dataclass
class Case:
    """One table: a related pin and a noise type, with the preconditioned side-input levels."""
    pin: str
    output: str
    noise: str                       # "VL" or "VH"
    state: dict[str, int]
    quiet_in: float                  # volts
    quiet_out: float                 # volts
    sign: str                        # "+" (pulse rises) or "-"

    @property
    def group(self) -> str:
        return GROUPS[self.noise]


@dataclass
class Search:
    """One entry's result on the k grid. A crossing: no crossing at or below k_lo, the slope
    at k_hi at least 1, k_hi - k_lo = 1, written k_hi. No crossing within the rails (clipped):
    k_lo = STEPS, k_hi = ABOVE, written k_w, the largest slope's height."""
    k_lo: int
    k_hi: int
    runs: int                        # transients, window retries included
    clipped: bool = False
    k_w: int | None = None           # written k; k_hi where None
    swept: bool = False              # a sweep from 0 ran (the neighbours gave no bracket)
    bisections: int = 0              # bisection steps (two transients each)
    contradicted: int = 0            # 1 where the neighbours' bracket did not hold here
    notes: list[str] = field(default_factory=list)
    dsdk: float | None = None        # slope change per grid step across the final bracket
    s_lo: float | None = None        # the slope measured at k_lo (None at k_lo = 0)
    s_hi: float | None = None        # the slope measured at k_hi (a crossing), or at k_w

    @property
    def k(self) -> int:
        return self.k_hi if self.k_w is None else self.k_w


def cases(cell: CellInfo, pin: str, vdd: float) -> list[Case]:
    """The VL and VH cases of a pin, with topology.py's preconditioned levels."""
    out = cell.outputs[0]
    topo = topology.derive(cell.netlist, cell.function[out], cell.inputs, out)
    f = parse_function(cell.function[out])
    res = []
    for noise in ("VL", "VH"):
        nc = topo.case(pin, noise)   # raises TopologyError with its reason where not derived
        q = 0 if noise == "VL" else 1
        qo = f({**nc.state, pin: q})
        res.append(Case(pin, out, noise, dict(nc.state), q * vdd, qo * vdd,
                        "+" if noise == "VL" else "-"))
    return res


def threshold(ctx: Context, case: Case) -> tuple[str, str, float]:
    """(extreme measure, failing comparison, threshold volts) for the output's quiet level: the
    header's output threshold (used by the propagated-noise tables of design review S1)."""
    if case.quiet_out > 0.5 * ctx.vdd:
        return "min", "<", ctx.level("output_threshold_pct_fall")
    return "max", ">", ctx.level("output_threshold_pct_rise")


# -- the search, on any P(h) -------------------------------------------------------------------
class Curve:
    """P(h) of one (width, load), each height one measured run, kept once measured."""

    def __init__(self, peak: Callable[[float], tuple], vdd: float,
                 delta: float = DELTA_V):
        self.peak = peak             # h -> (P, transients it took[, the run's width])
        self.vdd = vdd
        self.delta = delta
        self.memo: dict[float, float] = {}
        self.width: dict[float, float] = {}    # h -> the output's width at half P (propagation)
        self.runs = 0

    def P(self, h: float) -> float:
        key = round(h, 12)
        if key not in self.memo:
            got = self.peak(h)
            self.runs += got[1]
            self.memo[key] = got[0]
            if len(got) > 2:
                self.width[key] = got[2]
        return self.memo[key]

    def at(self, k: float) -> float:
        return self.P(k * self.vdd / STEPS)

    def slope(self, k: int) -> float:
        """dP/dh at k * vdd / 1024 by the central difference of two runs DELTA apart."""
        h = k * self.vdd / STEPS
        return (self.P(h + self.delta / 2) - self.P(h - self.delta / 2)) / self.delta

    def secant(self, a: int, b: int) -> float:
        return (self.at(b) - self.at(a)) / ((b - a) * self.vdd / STEPS)


class _BracketBroken(ValueError):
    """The neighbours' bracket does not hold at this entry (an end's slope is on the wrong side)."""


def find(curve: Curve, lo: int = 0, hi: int = ABOVE, guess: int | None = None,
         dsdk: float | None = None, end_known: bool = False, step: int = SWEEP_STEP,
         exact_max: bool = False, pts: list[int] | None = None) -> Search:
    """The entry's search from the neighbours' bracket [lo, hi] and a guess of the crossing (and
    of the slope's change per grid step there) from the known entries around it (module
    docstring). end_known: a known entry at a wider pulse on a lighter load has no unity-gain
    point within the rails, so by monotony none is here either; the entry is vdd once its own
    slope at vdd is below 1."""
    notes, contradicted = [], 0
    if end_known:
        s_end = curve.slope(STEPS)
        if s_end < FOLD_NEAR:
            return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=STEPS, s_hi=s_end, notes=[
                "no unity-gain point within the rails: a wider pulse on a lighter load has none "
                f"and lies far from the fold; written as vdd, slope {s_end:.4f} at vdd"])
        if s_end >= 1.0:
            contradicted = 1
        notes.append(f"a wider pulse on a lighter load has no unity-gain point, but here the slope "
                     f"is {s_end:.4g} at vdd ({'past 1' if s_end >= 1.0 else 'beside the fold'}): "
                     "swept from 0")
    elif hi <= STEPS and 0 <= lo < hi:
        try:
            return _guided(curve, lo, hi, guess, {}, notes + ["bracket from the neighbours"],
                           dsdk=dsdk)
        except _BracketBroken as exc:
            contradicted = 1
            notes.append(f"the neighbours' bracket [{lo}, {hi}] did not hold here ({exc}): "
                         f"swept from 0")
    s = _sweep(curve, notes, step, exact_max, pts)
    s.contradicted = contradicted
    return s


def _guided(curve: Curve, lo: int, hi: int, guess: int | None, meas: dict[int, float],
            notes: list[str], swept: bool = False, dsdk: float | None = None) -> Search:
    """The bracket [lo, hi] closed to one grid step by probes of the slope (R8: bisection to
    vdd/1024, each probe two transients). The first probe is the guess; each later one is placed
    by linear interpolation of the slope between the bracket's measured ends (false position),
    or through the last two probes where an end is not measured yet; where two probes have not
    halved the bracket, the next one halves it, so it closes within MAX_PROBES probes. The ends
    the result leans on are measured at the close: the slope below 1 at lo (lo = 0 has no
    height beneath it) and at least 1 at hi; an end on the wrong side raises _BracketBroken."""
    probes, widths, last = 0, [hi - lo], []
    m = guess if guess is not None else (lo + hi) // 2
    while hi - lo > 1:
        if probes >= MAX_PROBES:
            raise SearchError(f"the search left [{lo}, {hi}] after {probes} probes")
        m = min(max(m, lo + 1), hi if hi not in meas else hi - 1)
        if m not in meas:
            meas[m] = curve.slope(m)
            probes += 1
        s = meas[m]
        if m == hi and s < 1.0:
            # a probe on the neighbours' upper end found the slope below 1 there
            raise _BracketBroken(f"slope {s:.4g} at the upper end {hi}")
        if s >= 1.0:
            hi = m
        else:
            lo = m
        last.append(m)
        widths.append(hi - lo)
        if hi - lo <= 1:
            break
        if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
            m = (lo + hi) // 2
        elif lo in meas and hi in meas and meas[hi] > meas[lo]:
            m = lo + round((1.0 - meas[lo]) / (meas[hi] - meas[lo]) * (hi - lo))
        elif len(last) >= 2 and meas[last[-1]] != meas[last[-2]]:
            k1, k2 = last[-2], last[-1]
            m = round(k2 + (1.0 - meas[k2]) * (k2 - k1) / (meas[k2] - meas[k1]))
        elif dsdk and dsdk > 0:
            # one probe: step by the neighbours' slope change per grid step
            m = round(last[-1] + (1.0 - s) / dsdk)
            if m == last[-1]:
                m = hi - 1 if s >= 1.0 else lo + 1
        else:
            m = hi - 1 if s >= 1.0 else lo + 1
    if hi not in meas:
        meas[hi] = curve.slope(hi)
        probes += 1
    if meas[hi] < 1.0 or lo >= hi:
        raise _BracketBroken(f"slope {meas[hi]:.4g} at the upper end {hi}")
    if lo > 0 and lo not in meas:
        meas[lo] = curve.slope(lo)
        probes += 1
        if meas[lo] >= 1.0:
            raise _BracketBroken(f"slope {meas[lo]:.4g} at the lower end {lo}")
    d = meas[hi] - meas[lo] if lo in meas else None
    return Search(lo, hi, curve.runs, swept=swept, bisections=probes, notes=notes, dsdk=d,
                  s_lo=meas.get(lo) if lo > 0 else None, s_hi=meas[hi])


def _secants(curve: Curve, pts: list[int]) -> list[float]:
    return [curve.secant(a, b) for a, b in zip(pts, pts[1:])]


def _band_maxima(sec: list[float], upto: int, pts: list[int]) -> list[int]:
    """Intervals below `upto` whose secant is a local maximum of at least BAND_FLOOR and which
    are wider than FINE_STEP: a band of slope >= 1 may hide inside (R11)."""
    out = []
    for j in range(min(upto, len(sec))):
        left = sec[j - 1] if j > 0 else -math.inf
        right = sec[j + 1] if j + 1 < len(sec) else -math.inf
        if sec[j] >= BAND_FLOOR and sec[j] > left and sec[j] >= right \
                and pts[j + 1] - pts[j] > FINE_STEP:
            out.append(j)
    return out


def _first_at_least_one(sec: list[float]) -> int | None:
    return next((j for j, s in enumerate(sec) if s >= 1.0), None)


def _sweep(curve: Curve, notes: list[str], step: int = SWEEP_STEP,
           exact_max: bool = False, heights: list[int] | None = None) -> Search:
    """The sweep from 0 every `step` grid steps (vdd/16; the propagated tables' columns sweep
    every vdd/32, architecture, Propagated noise), or over the given grid heights (a propagated
    table's height axis, for the columns its refinement adds: their runs there are table
    entries); the band rule and the bisection as ever. exact_max: where no crossing exists, the
    largest slope's height is always searched (golden sections), never an interval's middle:
    the propagated continuation starts there (design review R9)."""
    if heights is not None:
        ks = sorted(set(heights) - {0})
        if not ks or ks[0] <= 0 or ks[-1] != STEPS:
            raise SearchError(f"sweep heights {ks[:3]}.. do not rise from above 0 to vdd")
    else:
        ks = list(range(step, STEPS + 1, step))
    pts = [0]
    J = None
    for k in ks:
        pts.append(k)
        if curve.secant(pts[-2], k) >= 1.0:
            J = len(pts) - 2
            break
    sec = _secants(curve, pts)
    upto = J if J is not None else len(sec)
    # a secant local maximum below the first crossing interval is swept again finer; where the
    # sweep reached vdd without a crossing, a secant rising to the last interval is no band
    bands = _band_maxima(sec, upto, pts)
    if J is None and len(sec) > 1 and sec[-1] > sec[-2]:
        bands = [j for j in bands if j != len(sec) - 1]
    if bands:
        fine = set(pts)
        for j in bands:
            a, b = pts[max(j - 1, 0)], pts[min(j + 2, len(pts) - 1)]
            fine.update(range(a, b + 1, FINE_STEP))
        notes.append("band swept again finer at " + ", ".join(
            f"{pts[j] * curve.vdd / STEPS:.3f}-{pts[j + 1] * curve.vdd / STEPS:.3f} V" for j in bands))
        pts = sorted(fine)
        sec = _secants(curve, pts)
        J = _first_at_least_one(sec)
    if J is not None:
        return _crossing(curve, pts[J], pts[J + 1], notes)
    return _no_crossing(curve, pts, sec, notes, exact_max)


def _crossing(curve: Curve, a: int, b: int, notes: list[str]) -> Search:
    """The first interval [a, b] whose secant reaches 1: the bracket for the bisection."""
    if curve.slope(b) >= 1.0:
        hi = b
    else:
        k, s = _largest_slope(curve, a, b, stop_at_one=True)
        if s < 1.0:
            raise SearchError(f"the secant over [{a}, {b}] reaches 1 but no slope found inside "
                              f"does (largest {s:.4g} at {k})")
        hi = k
        notes.append(f"slope reaches 1 inside [{a}, {b}] only")
    lo, n = a, 0
    while lo > 0 and curve.slope(lo) >= 1.0:
        if n >= MAX_STEP_DOWN:
            raise SearchError(f"slope at least 1 at every step down to {lo}")
        hi, lo, n = lo, max(lo - FINE_STEP, 0), n + 1
    if n:
        notes.append(f"lower end stepped down {n} x vdd/128: slope >= 1 at the swept point")
    # the slopes at both ends are already measured (the curve keeps its runs)
    meas = {hi: curve.slope(hi)}
    if lo > 0:
        meas[lo] = curve.slope(lo)
    return _guided(curve, lo, hi, None, meas, notes, swept=True)


def _largest_slope(curve: Curve, a: int, b: int, stop_at_one: bool) -> tuple[int, float]:
    """Golden-section search for the largest slope over the integers of [a, b]; with
    stop_at_one it stops at the first probe whose slope reaches 1."""
    gr = (math.sqrt(5) - 1) / 2
    seen: dict[int, float] = {}

    def s(k: int) -> float:
        if k not in seen:
            seen[k] = curve.slope(k)
        return seen[k]

    lo, hi = a, b
    c = round(hi - gr * (hi - lo))
    d = round(lo + gr * (hi - lo))
    for _ in range(MAX_PEAK_PROBES):
        if hi - lo <= 3:
            break
        if c >= d:
            d = c + 1
        if stop_at_one and max(s(c), s(d)) >= 1.0:
            break
        if s(c) >= s(d):
            hi = d
            d = c
            c = round(hi - gr * (hi - lo))
        else:
            lo = c
            c = d
            d = round(lo + gr * (hi - lo))
    else:
        if hi - lo > 3:
            raise SearchError(f"largest slope not found within {MAX_PEAK_PROBES} probes "
                              f"([{lo}, {hi}] left)")
    if not (stop_at_one and seen and max(seen.values()) >= 1.0):
        for k in range(max(lo, 1), hi + 1):
            s(k)
    if stop_at_one:
        ones = [k for k, v in seen.items() if v >= 1.0]
        if ones:
            k = min(ones)
            return k, seen[k]
    k = max(seen, key=lambda x: (seen[x], -x))
    return k, seen[k]


def _no_crossing(curve: Curve, pts: list[int], sec: list[float], notes: list[str],
                 exact_max: bool = False) -> Search:
    """No secant reaches 1 (R9): the height of the largest slope among the slope's interior
    maxima and vdd; vdd where the slope rises to the end. The lower end h = 0 is never the
    entry: a slope that is largest at h = 0 and falls from there (the pulse never moves the stage
    towards gain) is written as vdd like one that rises to the end, since a height near 0 would
    say that every glitch fails."""
    n = len(sec)
    cands = [j for j in range(1, n - 1) if sec[j] > sec[j - 1] and sec[j] >= sec[j + 1]]
    if n >= 2 and sec[-1] > sec[-2]:
        cands.append(n - 1)
    if not cands:
        notes.append("no unity-gain point within the rails: the slope falls from h = 0 "
                     f"(largest secant {max(sec):.4f} in the first interval): vdd")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=STEPS, swept=True, notes=notes)
    m = max(cands, key=lambda j: (sec[j], -j))
    if m == n - 1:
        s_end = curve.slope(STEPS)
        if s_end >= 1.0:
            return _crossing(curve, pts[-2], STEPS, notes + ["slope reaches 1 at vdd"])
        if s_end >= FOLD_NEAR and not exact_max:
            k = _plateau_start(curve, STEPS, s_end)
            notes.append(f"no unity-gain point within the rails: the slope rises to the end, "
                         f"{s_end:.4f} at vdd, beside the fold: written at {k * curve.vdd / STEPS:.4f}"
                         f" V, the lowest height of its run of slope >= {s_end - FOLD_EPS:.4f}")
            return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=k, swept=True, notes=notes,
                          s_hi=s_end)
        notes.append("no unity-gain point within the rails: the slope rises to the end (vdd)")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=STEPS, swept=True, notes=notes,
                      s_hi=s_end)
    if sec[m] < BAND_FLOOR and not exact_max:
        # far from a fold: the largest slope's height to the sweep's resolution
        k = (pts[m] + pts[m + 1]) // 2
        notes.append(f"no unity-gain point within the rails: largest secant {sec[m]:.4f}, "
                     f"its interval's middle {k * curve.vdd / STEPS:.4f} V")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=k, swept=True, notes=notes)
    a, b = pts[max(m - 1, 0)], pts[min(m + 2, len(pts) - 1)]
    k, s = _largest_slope(curve, max(a, 1), b, stop_at_one=True)
    if s >= 1.0:
        return _crossing(curve, a, k, notes + [f"the largest slope reaches 1 near {k}"])
    if s >= FOLD_NEAR and not exact_max:
        k0 = k
        k = _plateau_start(curve, k, s)
        notes.append(f"no unity-gain point within the rails: largest slope {s:.4f} at "
                     f"{k0 * curve.vdd / STEPS:.4f} V, beside the fold: written at "
                     f"{k * curve.vdd / STEPS:.4f} V, the lowest height of its run of slope >= "
                     f"{s - FOLD_EPS:.4f}")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=k, swept=True, notes=notes,
                      s_hi=s)
    notes.append(f"no unity-gain point within the rails: largest slope {s:.4f} at "
                 f"{k * curve.vdd / STEPS:.4f} V")
    return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=k, swept=True, notes=notes, s_hi=s)


def _plateau_start(curve: Curve, k_top: int, s_top: float) -> int:
    """Beside a fold (R9 as revised): the lowest grid height of the run of slope at least
    s_top - FOLD_EPS that holds down from k_top, the largest slope's height. Stepped down every
    vdd/32 while the slope holds, then bisected to one grid step (at most STEPS / PLATEAU_STEP
    steps and 5 bisections). Where the slope of a plateau stays within FOLD_EPS of 1 over a
    stretch of heights, the first crossing on the fold's other side lies at the plateau's start,
    not at its largest slope: so the entry meets it (to FOLD_EPS over the slope's rise), and any
    difference lies below it (pessimistic). Written below vdd, such an entry reads as any other
    height, and the centre checks and the own checks judge its cells two-sided."""
    t = s_top - FOLD_EPS
    hi, lo = k_top, 0
    for _ in range(STEPS // PLATEAU_STEP):
        k = hi - PLATEAU_STEP
        if k <= 0:
            break
        if curve.slope(k) < t:
            lo = k
            break
        hi = k
    while hi - lo > 1:
        m = (lo + hi) // 2
        if curve.slope(m) >= t:
            hi = m
        else:
            lo = m
    return hi


# -- runs --------------------------------------------------------------------------------------
def window(ctx: Context, w_lib: float, load_lib: float, load_last: float, mult: float):
    """(t0, tp, t2, tstop, tmax) of one run: tmax from the pulse edge (F12), never below 1 ps, and
    a settling allowance after the base that grows with the load."""
    w = ctx.t_si(w_lib)
    t0 = PRE_S
    t2 = t0 + 2 * w
    tstop = t2 + (SETTLE_BASE_S + SETTLE_SPAN_S * load_lib / load_last) * mult
    return t0, t0 + w, t2, tstop, bench.tmax_for(w)


def departure(case: Case, ext: float) -> float:
    """The output's peak departure from its quiet rail, towards the other rail."""
    return case.quiet_out - ext if case.quiet_out > 0 else ext - case.quiet_out


def vertex(ts: tuple[float, float, float], ys: tuple[float, float, float]) -> float | None:
    """The extreme of the parabola through three samples (t ascending) around a sampled extreme:
    the time step samples the output's peak, and a slope from two runs 4 mV apart needs the peak
    itself, not the nearest sample (a sampled peak moved failing heights by a few mV between
    neighbouring widths). None where the samples do not bracket an extreme (the sample at the
    end of the window, or three points on a line)."""
    (t0, t1, t2), (y0, y1, y2) = ts, ys
    if not (t0 < t1 < t2):
        return None
    d1 = (y1 - y0) / (t1 - t0)
    d2 = (y2 - y1) / (t2 - t1)
    a = (d2 - d1) / (t2 - t0)
    if a == 0.0 or d1 * d2 > 0:
        return None
    # y = y1 + b (t - t1) + a (t - t1)^2 with b the slope at t1 of the parabola
    b = d1 + a * (t1 - t0)
    tv = t1 - b / (2 * a)
    if not (t0 <= tv <= t2):
        return None
    return y1 + b * (tv - t1) + a * (tv - t1) ** 2


DEP_FLOOR = 1e-4             # of vdd: a departure below has no half level the run resolves: W = 0


def tran(ctx: Context, case: Case, h: float, w_lib: float, load_lib: float, load_last: float,
         mult: float, width: bool = False) -> Tran:
    """One run of the triangle. With `width` (the propagated tables' runs) it also reads the
    output's width at half its peak: the half level is the quiet rail moved by half the sampled
    extreme's departure; ta is the first crossing of it away from the rail and tb the last one
    back, each linearly interpolated between the samples around it (indices clamped inside the
    run; width_of() rejects a clamped one)."""
    t0, tp, t2, tstop, tmax = window(ctx, w_lib, load_lib, load_last, mult)
    vp = case.quiet_in + (h if case.sign == "+" else -h)
    out = node(case.output)
    ext = "vecmin" if case.quiet_out > 0 else "vecmax"
    # the samples on either side of the extreme, for its parabola (vertex()), by their index
    ix = f"vecmax((v({out}) eq ext) * vector(length(time)))"
    alters = (f"alter cload = {ctx.c_si(load_lib):.9e}",
              f"alter @v_{case.pin.lower()}[pwl] = [ 0 {case.quiet_in:.9g} {t0:.9e} "
              f"{case.quiet_in:.9g} {tp:.9e} {vp:.9e} {t2:.9e} {case.quiet_in:.9g} ]")
    values = (("ext", f"{ext}(v({out}))"), ("vend", f"v({out})[length(time)-1]"),
              ("ix", ix), ("ia", "ix - 1 + (ix eq 0)"),
              ("ib", "ix + 1 - (ix eq (length(time) - 1))"),
              ("ya", f"v({out})[ia]"), ("yb", f"v({out})[ib]"),
              ("ta", "time[ia]"), ("tx", "time[ix]"), ("tb", "time[ib]"))
    if not width:
        return Tran(alters, tstop, tmax, values)
    # vectors are made by `let` before the printed values (a printed vector would spoil the
    # print of the scalars); dd is the departure past the half level, positive inside the glitch
    sgn = "-1" if case.quiet_out > 0 else "1"
    lets = (f"let ext = {ext}(v({out}))", f"let hv = ({case.quiet_out:.9g} + ext) / 2",
            f"let dd = {sgn} * (v({out}) - hv)", "let pos = dd gt 0",
            "let ii = vector(length(time))")
    cross = (("n", "length(time)"), ("j1", "vecmin(ii + (1 - pos) * n)"),
             ("j2", "vecmax(ii * pos)"),
             ("i1", "j1 - (j1 gt n - 1) * (j1 - n + 1) + (j1 lt 1) * (1 - j1)"),
             ("i2", "j2 - (j2 gt n - 2) * (j2 - n + 2)"),
             ("tw1", "time[i1-1] - dd[i1-1] * (time[i1] - time[i1-1]) / "
                     "(dd[i1] - dd[i1-1] + (dd[i1] eq dd[i1-1]))"),
             ("tw2", "time[i2] - dd[i2] * (time[i2+1] - time[i2]) / "
                     "(dd[i2+1] - dd[i2] + (dd[i2+1] eq dd[i2]))"),
             ("dend", "dd[length(time)-1]"))
    return Tran(alters, tstop, tmax, (("ext", "ext"),) + values[1:] + cross, measures=lets)


def width_of(ctx: Context, case: Case, p: float, v: dict[str, float]) -> float | None:
    """The output's width at half its peak (seconds) from a width run's values; 0 where the
    departure is under DEP_FLOOR of vdd; None where the output has not come back inside the half
    level by the end of the window (a longer window is needed). A crossing clamped at an end of
    the run, or crossings out of order, is a SearchError."""
    if p < DEP_FLOOR * ctx.vdd:
        return 0.0
    if v["dend"] >= 0.0:
        return None
    if not (v["j1"] >= 1 and v["i2"] == v["j2"] and v["i1"] == v["j1"] and v["tw2"] > v["tw1"]):
        raise SearchError(f"half-level crossings not inside the run (first index {v['j1']:g}, "
                          f"last {v['j2']:g} of {v['n']:g}; {v['tw1']:.6g} s, {v['tw2']:.6g} s)")
    return v["tw2"] - v["tw1"]


def peak_value(v: dict[str, float]) -> float:
    """The output's extreme: the parabola's through the samples around the sampled extreme where
    they bracket one, else the sampled extreme (also for values without those samples, as a
    stand-in session of the tests gives)."""
    if "ix" in v and v["ia"] < v["ix"] < v["ib"]:
        got = vertex((v["ta"], v["tx"], v["tb"]), (v["ya"], v["ext"], v["yb"]))
        if got is not None:
            return got
    return v["ext"]


def measure_peak(ctx: Context, session: Session, case: Case, h: float, w_lib: float,
                 load_lib: float, load_last: float, width: bool = False) -> tuple:
    """P(h) at (w, load) and the transients it took: the window grows (counted) until the output
    has come back from its extreme by END_BACK of its peak departure, or sits within 1% of vdd
    of its rail, at the end. With `width` (the propagated tables): (P, transients, W), P at
    least 0 (a departure towards the other rail), the window also grown until the output is back
    inside its half level."""
    n = 0
    for mult in WINDOW_MULTS:
        try:
            v = session.run(tran(ctx, case, h, w_lib, load_lib, load_last, mult, width))
        except TranFailed as exc:
            raise SearchError(str(exc)) from exc
        n += 1
        p = departure(case, peak_value(v))
        back = abs(v["vend"] - v["ext"])
        ended = back >= END_BACK * abs(p) or abs(v["vend"] - case.quiet_out) <= QUIET_TOL * ctx.vdd
        if width:
            p = max(p, 0.0)
            wd = width_of(ctx, case, p, v)
            if wd is not None and (wd > 0.0 or ended):
                return p, n, wd
            continue
        if ended:
            return p, n
    if width:
        raise SearchError(f"height {h:.5g} V: output {v['vend']:.4g} V at the end of a window "
                          f"{WINDOW_MULTS[-1]} times the first is not back inside its half level "
                          f"(peak departure {p:.4g} V)")
    raise SearchError(f"height {h:.5g} V: output {v['vend']:.4g} V at the end of a window "
                      f"{WINDOW_MULTS[-1]} times the first has not come back from its extreme "
                      f"by a quarter of its peak departure ({p:.4g} V)")


def quiet_check(ctx: Context, session: Session, case: Case, w_lib: float, load_lib: float,
                load_last: float) -> float:
    """The h = 0 run of a load column (F5): the output within 1% of vdd of its rail, at its
    extreme and at the end. Returns P(0)."""
    try:
        v = session.run(tran(ctx, case, 0.0, w_lib, load_lib, load_last, 1))
    except TranFailed as exc:
        raise SearchError(f"h = 0: {exc}") from exc
    for name in ("ext", "vend"):
        if abs(v[name] - case.quiet_out) > QUIET_TOL * ctx.vdd:
            raise SearchError(f"h = 0: output {name} {v[name]:.4g} V, not within 1% of vdd of "
                              f"{case.quiet_out:g} V")
    return departure(case, v["ext"])


def circuit(ctx: Context, cell: CellInfo, case: Case) -> tuple[dict[str, str], dict[str, str]]:
    """The session's circuit: the side inputs at their preconditioned levels as the sources'
    own values, the related pin's source set by each run."""
    g = ctx.globals(cell, f"{cell.name} {case.group} of {case.pin} at {ctx.corner.name} "
                    f"(state {state_name(case.state) or '-'})", case.output)
    src = []
    for p in cell.inputs:
        v = case.quiet_in if p == case.pin else (ctx.vdd if case.state.get(p, 0) else 0.0)
        src.append(f"v_{p.lower()} {node(p)} 0 pwl(0 {v:g} 1 {v:g})")
    g["SOURCES"] = "\n".join(src)
    return g, ctx.includes(cell)


# -- one table ---------------------------------------------------------------------------------
@dataclass
class ImmunityTable:
    case: Case
    table: Table                     # widths (time unit) x loads (cap unit) -> volts
    clipped: list[tuple[float, float]]
    settle_widths: dict[float, float]          # load -> width where the column settled
    passes: int = 0
    centre_checks: list[dict] = field(default_factory=list)
    worst_centre_ratio: float = 0.0
    entries: int = 0                 # points kept: grid points and centres
    searches: int = 0                # searches run
    runs: int = 0                    # transients of all searches and of the h = 0 runs
    decks: int = 0                   # ngspice sessions (model loads) of this table
    contradicted: int = 0            # searches whose neighbours' bracket did not hold
    swept: int = 0                   # searches swept from 0
    bisections: int = 0              # bisection steps of all searches
    notes: dict[str, list[str]] = field(default_factory=dict)   # "w load" -> notes, sweeps only
    cached_runs: int = 0
    seeded: int = 0                  # entries taken from the propagated table's columns
    stopped: str = ""                # what ended the passes: "converged", "count", "no centre"
    cpu_s: float = 0.0               # ngspice CPU of this table's session
    points: list = field(default_factory=list)  # every entry searched: [w, load, V, clipped]


def height(ctx: Context, s: Search) -> float:
    """The written value: the lowest grid height whose slope reached 1; for no crossing within
    the rails, the height of the largest slope (vdd where it rises to the end)."""
    return s.k * ctx.vdd / STEPS


def far_from_fold(s: Search) -> bool:
    """An entry with no unity-gain point within the rails that a deeper one may lean on (the
    monotony shortcut of `find`, written as vdd): its largest slope below FOLD_NEAR (measured,
    or known below 0.5 from the sweep's secants, or falling from h = 0). An entry whose largest
    slope is FOLD_NEAR or more lies beside the fold and is written where the first crossing on
    the fold's other side meets it (`_plateau_start`); an entry beyond it written as vdd by the
    shortcut would put a jump of up to vdd minus that height into the table at the front,
    which no refinement closes (a21oi_1 A2 noise_immunity_low at ss_125C_1v60: 16 passes)."""
    return s.clipped and (s.s_hi is None or s.s_hi < FOLD_NEAR)


def bracket(known: dict[tuple[float, float], Search], w: float, load: float) -> tuple[int, int]:
    """The bracket the known points give by monotony: a height with no crossing beneath it at a
    wider pulse on a lighter load has none here; a crossing at a narrower pulse on a heavier
    load lies at or above one here."""
    lo, hi = 0, ABOVE
    for (w2, l2), s in known.items():
        if w2 >= w and l2 <= load:
            lo = max(lo, s.k_lo)
        if w2 <= w and l2 >= load:
            hi = min(hi, s.k_hi)
    if lo >= hi:
        lo = 0
    return lo, hi


def guess(known: dict[tuple[float, float], Search], w: float, load: float) -> int | None:
    """Where the crossing is expected, from the known entries with a crossing: bilinear inside a
    known cell; else from the narrower width at this load, the lighter load at this width and
    their corner (kA + kB - kC); else linear in log width from the two narrower widths at this
    load; else the lighter load's. Only places the first probe: the search measures the rest."""
    pts = {p: s.k_hi for p, s in known.items() if not s.clipped}
    if not pts:
        return None
    ws = sorted({p[0] for p in pts})
    ls = sorted({p[1] for p in pts})
    w1 = max((x for x in ws if x <= w), default=None)
    w2 = min((x for x in ws if x >= w), default=None)
    l1 = max((x for x in ls if x <= load), default=None)
    l2 = min((x for x in ls if x >= load), default=None)
    if None not in (w1, w2, l1, l2):
        c = [(w1, l1), (w2, l1), (w1, l2), (w2, l2)]
        if all(p in pts for p in c):
            fw = 0.0 if w2 == w1 else (w - w1) / (w2 - w1)
            fl = 0.0 if l2 == l1 else (load - l1) / (l2 - l1)
            k = ((1 - fw) * (1 - fl) * pts[c[0]] + fw * (1 - fl) * pts[c[1]]
                 + (1 - fw) * fl * pts[c[2]] + fw * fl * pts[c[3]])
            return round(k)
    wa = max((x for x in ws if x < w and (x, load) in pts), default=None)
    lb = max((x for x in ls if x < load and (w, x) in pts), default=None)
    if wa is not None and lb is not None and (wa, lb) in pts:
        return pts[(wa, load)] + pts[(w, lb)] - pts[(wa, lb)]
    if wa is not None:
        wb = max((x for x in ws if x < wa and (x, load) in pts), default=None)
        if wb is not None:
            t = math.log(w / wa) / math.log(wa / wb)
            return round(pts[(wa, load)] + t * (pts[(wa, load)] - pts[(wb, load)]))
        return pts[(wa, load)]
    if lb is not None:
        return pts[(w, lb)]
    return None


def slope_step(known: dict[tuple[float, float], Search], w: float, load: float) -> float | None:
    """The slope's change per grid step at the crossing, from the nearest known entry at this
    load or this width (only places a probe)."""
    near = [(abs(math.log(w / w2)) + abs(math.log((load + 1e-30) / (l2 + 1e-30))), s.dsdk)
            for (w2, l2), s in known.items() if (w2 == w or l2 == load) and s.dsdk]
    return min(near)[1] if near else None


class _Table:
    """The runs of one table: one session, its column h = 0 checks, its searches."""

    def __init__(self, ctx: Context, cell: CellInfo, case: Case, load_last: float,
                 session: Session, seeds: dict | None = None):
        self.ctx, self.cell, self.case, self.load_last = ctx, cell, case, load_last
        self.session = session
        self.seeds = seeds or {}
        self.seeded = 0
        self.p0: dict[float, float] = {}
        self.runs = 0
        self.searches: list[Search] = []
        self.notes: dict[str, list[str]] = {}

    def where(self, w: float, load: float) -> str:
        return (f"{self.cell.name} {self.case.group} {self.case.pin} at "
                f"{self.ctx.corner.name}, width {w:g}, load {load:g}")

    def search(self, w: float, load: float, known: dict) -> Search:
        ctx, case = self.ctx, self.case
        if (w, load) in self.seeds:
            # the propagated table's column at this point swept and searched it (design review
            # R8: one sweep, both tables); its runs are counted there
            self.seeded += 1
            seed = self.seeds[(w, load)]
            if seed.clipped and seed.s_hi is not None and FOLD_NEAR <= seed.s_hi < 1.0:
                # that column anchors at the largest slope's height (its continuation's, R9);
                # this table writes the start of its run (`_plateau_start`), in this session
                # on the shared cache, its runs counted here
                curve = Curve(lambda h: measure_peak(ctx, self.session, case, h, w, load,
                                                     self.load_last), ctx.vdd)
                try:
                    k = _plateau_start(curve, seed.k, seed.s_hi)
                except SearchError as exc:
                    raise EntryFailed(f"{self.where(w, load)}: {exc}") from exc
                self.runs += curve.runs
                seed = dataclasses.replace(seed, k_w=k, notes=seed.notes + [
                    f"beside the fold: written at {k * ctx.vdd / STEPS:.4f} V, the lowest height "
                    f"of the run of slope >= {seed.s_hi - FOLD_EPS:.4f}"])
            return seed
        try:
            if load not in self.p0:
                # F5: h = 0 must pass first, else the column's entries fail
                self.p0[load] = quiet_check(ctx, self.session, case, w, load, self.load_last)
                self.runs += 1
            curve = Curve(lambda h: measure_peak(ctx, self.session, case, h, w, load,
                                                 self.load_last), ctx.vdd)
            curve.memo[0.0] = self.p0[load]
            lo, hi = bracket(known, w, load)
            # a wider pulse on a lighter load with no unity-gain point within the rails, and
            # far from the fold (its largest slope below FOLD_NEAR): next to an entry beside the
            # fold this one searches its own (R9 as revised)
            end = any(far_from_fold(s) for (w2, l2), s in known.items()
                      if w2 >= w and l2 <= load)
            s = find(curve, lo, hi, guess(known, w, load), slope_step(known, w, load), end)
        except SearchError as exc:
            raise EntryFailed(f"{self.where(w, load)}: {exc}") from exc
        self.runs += s.runs
        self.searches.append(s)
        if s.swept or s.notes[1:]:
            self.notes[f"{w:g} {load:g}"] = s.notes
        return s


def settle_index(col: list[Search]) -> int | None:
    """First width index whose failing height equals the previous one on the k grid (they differ
    by less than the resolution), both with a crossing (F10)."""
    for i in range(1, len(col)):
        a, b = col[i - 1], col[i]
        if not a.clipped and not b.clipped and a.k_hi == b.k_hi:
            return i
    return None


def _table(ctx, known, widths, loads) -> Table:
    vals = np.array([[height(ctx, known[(w, l)]) for l in loads] for w in widths])
    return Table([list(widths), list(loads)], vals, ["input_noise_width",
                                                      "total_output_net_capacitance"], "V")


def written_vdd(s: Search) -> bool:
    """An entry written as vdd: what a reader of the Liberty (the own checks) can tell has no
    unity-gain point within the rails. An entry with none written below vdd (a largest slope's
    height, or beside the fold the start of its run) reads as any other height."""
    return s.clipped and s.k == STEPS


def centre_error(ctx: Context, interp: float, direct: Search, corners_clipped: bool) -> float:
    """Error of the interpolant at a centre as a share of half the bound (2.5% or 10 mV). Where
    a corner of its cell is written as vdd, only an optimistic table counts (R4); where the
    centre itself has no crossing within the rails, the cell fails at no height there, so no
    table value is optimistic and the error is 0. Both as the own check judges a point: it reads
    the Liberty, where only vdd says "no unity-gain point", so a corner written below vdd is
    judged two-sided here too (`written_vdd`)."""
    if direct.clipped:
        return 0.0
    d = height(ctx, direct)
    half = max(HALF_BOUND_PCT / 100 * d, HALF_BOUND_V)
    if corners_clipped:
        return max(0.0, interp - d) / half
    return abs(interp - d) / half


def base_grid(tb: _Table, widths: list[float], loads: list[float]) -> tuple[dict, list[float],
                                                                            dict[float, float]]:
    """The base table: every load column (rising) over the doubling widths (rising) until its
    failing height settles (F10), then every column out to the last settled width."""
    known: dict[tuple[float, float], Search] = {}
    ends = {}
    for load in loads:
        col = []
        for i, w in enumerate(widths):
            col.append(tb.search(w, load, known))
            known[(w, load)] = col[-1]
            if settle_index(col) is not None:
                ends[load] = i
                break
        else:
            raise EntryFailed(f"{tb.cell.name} {tb.case.group} {tb.case.pin} at "
                              f"{tb.ctx.corner.name}: the failing height at load {load:g} did not "
                              f"settle within {WIDTH_DOUBLINGS} doublings of the width (F10)")
    end = max(ends.values())
    widths = widths[:end + 1]
    for load in loads:
        for w in widths:
            if (w, load) not in known:
                known[(w, load)] = tb.search(w, load, known)
    settle = {load: widths[ends[load]] for load in loads}
    return known, widths, settle


def clip_distance(known: dict, w: float, l_lo: float, l_hi: float) -> float | None:
    """The distance in width from w to the nearest known entry with no unity-gain point within
    the rails at a load of the cell [l_lo, l_hi]; None where there is none."""
    d = [abs(w2 - w) for (w2, l2), s in known.items() if s.clipped and l_lo <= l2 <= l_hi]
    return min(d) if d else None


WORST_KEPT = 5               # centre records kept per pass, worst first


def worst_centres(recs: list[dict]) -> list[dict]:
    """The pass's worst centre records, worst first (ties: the narrower width, then the lighter
    load). A record without its ratio is garbled and fails."""
    if not recs:
        raise ValueError("no centre records to judge")
    for r in recs:
        x = r.get("ratio_of_half_bound")
        if not isinstance(x, (int, float)) or x != x or x < 0:
            raise ValueError(f"garbled centre record: {r!r}")
    return sorted(recs, key=lambda r: (-r["ratio_of_half_bound"], r["width"], r["load"]))[
        :WORST_KEPT]


def split(ctx: Context, tb: "_Table", known: dict, widths: list[float], loads: list[float],
          misses: list) -> tuple[set, set, dict]:
    """Which axis a missed cell splits (as the NLDM refinement does): the midpoints of its
    edges are run, two along each axis, and the axis whose one-dimensional interpolation misses
    half the bound there gains its midpoint; both where both miss or neither does (the miss is
    in the cross term). The edge midpoints lie on the new lines, so a split axis runs none of
    them twice. Returns the widths and loads added and, per cell (a, b), the axis it split."""
    add_w, add_l, how = set(), set(), {}
    for c, a, b in misses:
        along_w = [(c[0], loads[b]), (c[0], loads[b + 1])]
        along_l = [(widths[a], c[1]), (widths[a + 1], c[1])]
        for q in along_w + along_l:
            if q not in known:
                known[q] = tb.search(q[0], q[1], known)

        def edge_ratio(qs, lin):
            return max(centre_error(ctx, lin(q), known[q], any(
                written_vdd(s) for s in ends)) for q, ends in qs)
        w_ends = [[known[(widths[a], l)], known[(widths[a + 1], l)]]
                  for l in (loads[b], loads[b + 1])]
        l_ends = [[known[(w, loads[b])], known[(w, loads[b + 1])]]
                  for w in (widths[a], widths[a + 1])]
        r_w = edge_ratio(zip(along_w, w_ends), lambda q: (
            height(ctx, known[(widths[a], q[1])]) + height(ctx, known[(widths[a + 1], q[1])])) / 2)
        r_l = edge_ratio(zip(along_l, l_ends), lambda q: (
            height(ctx, known[(q[0], loads[b])]) + height(ctx, known[(q[0], loads[b + 1])])) / 2)
        sw = r_w > 1.0 or (r_w <= 1.0 and r_l <= 1.0)
        sl = r_l > 1.0 or (r_w <= 1.0 and r_l <= 1.0)
        if sw:
            add_w.add(c[0])
        if sl:
            add_l.add(c[1])
        how[(a, b)] = "both" if sw and sl else "width" if sw else "load"
    return add_w, add_l, how


def build_table(ctx: Context, cell: CellInfo, case: Case, nldm_slews: list[float],
                loads: list[float], seeds: dict | None = None, store=None) -> ImmunityTable:
    """The table; `seeds` are the searches the propagated table's columns made, (w, load) ->
    Search, taken as they are wherever the table needs that point (design review R8), and
    `store` their sessions' cache store (the same circuit: read once, not again)."""
    w0 = min(nldm_slews)
    widths = [w0 * 2 ** i for i in range(WIDTH_DOUBLINGS)]
    loads = list(loads)
    g, inc = circuit(ctx, cell, case)
    with Session(ctx.runner, f"{cell.short} {case.pin} {case.group}", "glitch_circuit.sp", g,
                 inc, store=store) as session:
        tb = _Table(ctx, cell, case, loads[-1], session, seeds)
        known, widths, settle = base_grid(tb, widths, loads)
        it = ImmunityTable(case, _table(ctx, known, widths, loads), [], settle)
        # centre checks, a counted number of passes
        it.stopped = "no centre"
        for p in range(1, MAX_PASSES + 1):
            centres = {}
            for a in range(len(widths) - 1):
                for b in range(len(loads) - 1):
                    c = ((widths[a] + widths[a + 1]) / 2, (loads[b] + loads[b + 1]) / 2)
                    if c not in known:
                        centres[c] = (a, b)
            if not centres:
                break
            got = {}
            for c in centres:
                got[c] = tb.search(c[0], c[1], {**known, **got})
            known.update(got)
            tab = _table(ctx, known, widths, loads)
            recs, misses = [], []
            for c, (a, b) in centres.items():
                corners = [known[(widths[a + x], loads[b + y])] for x in (0, 1) for y in (0, 1)]
                r = centre_error(ctx, tab(*c), got[c], any(written_vdd(s) for s in corners))
                recs.append({"width": c[0], "load": c[1], "table": tab(*c),
                             "direct": height(ctx, got[c]), "ratio_of_half_bound": r,
                             "clip_distance": clip_distance(known, c[0], loads[b], loads[b + 1]),
                             "cell": [a, b]})
                if r > 1.0:
                    misses.append((c, a, b))
            top = worst_centres(recs)
            worst = top[0]
            rec = {"pass": p, "widths": len(widths), "loads": len(loads),
                   "centres": len(centres), "missed": len(misses),
                   **{k: v for k, v in worst.items() if k != "cell"}, "worst_points": top}
            it.centre_checks.append(rec)
            it.passes = p
            it.worst_centre_ratio = worst["ratio_of_half_bound"] / 2
            if not misses:
                it.stopped = "converged"
                break
            if p == MAX_PASSES:
                it.stopped = "count"
                break
            add_w, add_l, how = split(ctx, tb, known, widths, loads, misses)
            for t in top:
                t["split"] = how.get(tuple(t["cell"]))
            rec["split"] = top[0]["split"]
            rec["added_widths"], rec["added_loads"] = len(add_w), len(add_l)
            widths = sorted(set(widths) | add_w)
            loads = sorted(set(loads) | add_l)
            for w in widths:
                for l in loads:
                    if (w, l) not in known:
                        known[(w, l)] = tb.search(w, l, known)
        cached = session.cached
    it.cpu_s = session.cpu_s
    it.points = [[w, l, height(ctx, s), bool(s.clipped)] for (w, l), s in sorted(known.items())]
    it.table = _table(ctx, known, widths, loads)
    it.clipped = [(w, l) for w in widths for l in loads if known[(w, l)].clipped]
    it.entries = len(known)
    it.searches = len(tb.searches)
    it.runs = tb.runs
    it.decks = session.starts
    it.contradicted = sum(s.contradicted for s in tb.searches)
    it.swept = sum(s.swept for s in tb.searches)
    it.bisections = sum(s.bisections for s in tb.searches)
    it.notes = tb.notes
    it.cached_runs = cached
    it.seeded = tb.seeded
    ctx.runner.log(f"noise {cell.short} {case.pin} {case.group}: {len(widths)}x{len(loads)}, "
                   f"{it.searches} searches ({it.swept} swept from 0), {it.runs} transients "
                   f"({cached} from the cache), {it.passes} centre passes, worst centre "
                   f"{it.worst_centre_ratio:.2f} of the bound")
    return it


def tail_tolerance(vdd: float) -> float:
    """F10's tolerance (R12): the sum of the stated resolutions, the end rule's residual (one
    grid step: successive heights equal on the grid), the bisection step (one grid step: the
    crossing lies within the step below the written height) and the `.dc` sweep's step
    (margins.STEP_V). The method document derives it."""
    from .margins import STEP_V
    return 2 * vdd / STEPS + STEP_V


def tail_against_dc(ctx: Context, it: ImmunityTable, margins_list) -> dict:
    """F10 against requirement 3: the written heights at the last width of every load column
    against the unity-gain input of the `.dc` curve of the same pin and state, taken with the
    same central difference DELTA_V: VIL (rising sweep) for noise_immunity_low, vdd - VIH
    (falling sweep) for noise_immunity_high. Each must lie within tail_tolerance."""
    c = it.case
    sweep = "rising" if c.noise == "VL" else "falling"
    st = state_name(c.state)
    ms = [m for m in margins_list if m.pin == c.pin and m.state == st and m.sweep == sweep]
    where = f"{c.pin} {c.group} (state {st or '-'})"
    limit_name = "VIL" if c.noise == "VL" else "vdd - VIH"
    if len(ms) != 1 or ms[0].unity_delta is None:
        return {"where": where, "ok": False, "line": f"{where}: no {sweep} .dc curve of that state "
                f"with unity-gain points at the slope's delta to compare the width axis end with "
                f"(F10)"}
    vil, vih = ms[0].unity_delta
    h_dc = abs((vil if c.noise == "VL" else vih) - c.quiet_in)
    tol = tail_tolerance(ctx.vdd)
    last = [v for (w, l), v in zip(((it.table.axes[0][-1], l) for l in it.table.axes[1]),
                                   it.table.values[-1])]
    clipped = set(it.clipped)
    judged = [float(v) for l, v in zip(it.table.axes[1], last)
              if (it.table.axes[0][-1], l) not in clipped]
    if not judged:
        return {"where": where, "ok": False, "line": f"{where}: every entry at the last width has "
                f"no unity-gain point within the rails (F10)"}
    diffs = [v - h_dc for v in judged]
    worst = max(diffs, key=abs)
    ok = bool(abs(worst) <= tol)
    return {"where": where, "dc_limit_v": h_dc, "dc_limit": limit_name,
            "last_width": it.table.axes[0][-1], "worst_diff_v": worst, "tolerance_v": tol,
            "ok": ok,
            "line": f"{where}: at the last width {it.table.axes[0][-1]:g} the written heights lie "
                    f"{min(diffs) * 1e3:.2f} to {max(diffs) * 1e3:.2f} mV from {limit_name} "
                    f"{h_dc:.5g} V of the .dc curve at the same delta "
                    f"({'within' if ok else 'past'} {tol * 1e3:.3f} mV, F10)"}


def summary(it: ImmunityTable) -> dict:
    c = it.case
    return {"pin": c.pin, "group": c.group, "noise": c.noise, "state": state_name(c.state),
            "index_1": list(it.table.axes[0]), "index_2": list(it.table.axes[1]),
            "values": it.table.values.tolist(), "clipped": [list(p) for p in it.clipped],
            "settle_widths": {f"{k:g}": v for k, v in it.settle_widths.items()},
            "passes": it.passes, "centre_checks": it.centre_checks,
            "worst_centre_ratio": it.worst_centre_ratio, "entries": it.entries,
            "searches": it.searches, "runs": it.runs, "decks": it.decks,
            "contradicted": it.contradicted, "swept": it.swept, "bisections": it.bisections,
            "cached_runs": it.cached_runs, "seeded": it.seeded, "search_notes": it.notes,
            "stopped": it.stopped, "cpu_s": it.cpu_s, "points": it.points}
