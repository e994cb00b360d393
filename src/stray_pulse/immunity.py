# ------------------------------------------------------------------------------------------
# immunity.py  Noise immunity tables on the unity-gain criterion
# ------------------------------------------------------------------------------------------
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

# height grid and slope
STEPS = 1024                 # height grid k * vdd / 1024
ABOVE = STEPS + 1            # "no crossing at or below vdd" as the upper end of a bracket
DELTA_V = bench.SLOPE_DELTA_V  # the slope's central difference (stated in the Liberty comment)

# sweep and probes
SWEEP_STEP = 64              # the sweep from 0: every vdd/16
FINE_STEP = 8                # the band sweep: every vdd/128
BAND_FLOOR = 0.5             # a secant local maximum at or above this is swept again finer
MAX_PROBES = 30              # a bracket of 1024 grid steps at least halves every three probes
MAX_PEAK_PROBES = 14         # golden-section probes for the largest slope
MAX_STEP_DOWN = 8            # FINE_STEP steps down from a lower end whose slope is >= 1

# beside the fold
FOLD_NEAR = 0.9              # no crossing, largest slope at or above this: beside a fold
FOLD_EPS = 0.005             # written: the lowest height of its run of slope >= largest - this
PLATEAU_STEP = 32            # that run is stepped down every vdd/32, then bisected to a grid step

# width axis and runs
WIDTH_DOUBLINGS = 28         # widths w0 * 2**i, i < 28 (0.01 ns to 1.34 ms for these cells)
QUIET_TOL = 0.01             # h = 0: the output within 1% of vdd of its rail
END_BACK = 0.25              # a run must end with the output back from its extreme by a quarter
WINDOW_MULTS = (1, 4, 16, 64)

# centre checks
HALF_BOUND_PCT = 2.5
HALF_BOUND_V = 0.010
BOUND_PCT = 5.0
BOUND_V = 0.020
MAX_PASSES = 16

# run window
PRE_S = 50e-12
# Window after the base: 0.02 ns plus 0.2 ns times the load's share of the largest. At narrow
# widths (tmax at its 1 ps floor) the window makes most of a run's time points, so it only has
# to see the output turn; a run not back by END_BACK runs again four times as long (counted).
SETTLE_BASE_S = 0.02e-9
SETTLE_SPAN_S = 0.2e-9


class SearchError(ValueError):
    """No entry: a failed run, an output that never came back, or no bracket within the count."""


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
    """One entry on the k grid. A crossing: none at or below k_lo, slope >= 1 at k_hi = k_lo + 1,
    written k_hi. None within the rails (clipped): k_lo = STEPS, k_hi = ABOVE, written k_w."""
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
    """The VL and VH cases of a pin at the preconditioned levels."""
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
    """(extreme measure, failing comparison, threshold volts) from the header's output
    threshold for the output's quiet level."""
    if case.quiet_out > 0.5 * ctx.vdd:
        return "min", "<", ctx.level("output_threshold_pct_fall")
    return "max", ">", ctx.level("output_threshold_pct_rise")


# the search, on any P(h)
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
    """One entry: the neighbours' bracket [lo, hi] from `guess` (and `dsdk`, the slope's change
    per grid step), else the sweep from 0. end_known: an entry at a wider pulse on a lighter load
    has no unity-gain point, so this one is vdd once its slope at vdd is below FOLD_NEAR."""
    notes, contradicted = [], 0
    # monotony shortcut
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
        # neighbours' bracket
        try:
            return _guided(curve, lo, hi, guess, {}, notes + ["bracket from the neighbours"],
                           dsdk=dsdk)
        except _BracketBroken as exc:
            contradicted = 1
            notes.append(f"the neighbours' bracket [{lo}, {hi}] did not hold here ({exc}): "
                         f"swept from 0")
    # sweep from 0
    s = _sweep(curve, notes, step, exact_max, pts)
    s.contradicted = contradicted
    return s


def _guided(curve: Curve, lo: int, hi: int, guess: int | None, meas: dict[int, float],
            notes: list[str], swept: bool = False, dsdk: float | None = None) -> Search:
    """Close [lo, hi] to one grid step by probes of the slope, the first at `guess`. The ends
    are measured at the close (lo only above 0); one on the wrong side raises _BracketBroken."""
    probes, widths, last = 0, [hi - lo], []
    m = guess if guess is not None else (lo + hi) // 2
    while hi - lo > 1:
        if probes >= MAX_PROBES:
            raise SearchError(f"the search left [{lo}, {hi}] after {probes} probes")
        # probe inside the bracket
        m = min(max(m, lo + 1), hi if hi not in meas else hi - 1)
        if m not in meas:
            meas[m] = curve.slope(m)
            probes += 1
        s = meas[m]
        if m == hi and s < 1.0:
            # upper end below 1
            raise _BracketBroken(f"slope {s:.4g} at the upper end {hi}")
        if s >= 1.0:
            hi = m
        else:
            lo = m
        last.append(m)
        widths.append(hi - lo)
        if hi - lo <= 1:
            break
        # next probe: halving, false position, secant of the last two
        if len(widths) >= 3 and widths[-1] > widths[-3] / 2:
            m = (lo + hi) // 2
        elif lo in meas and hi in meas and meas[hi] > meas[lo]:
            m = lo + round((1.0 - meas[lo]) / (meas[hi] - meas[lo]) * (hi - lo))
        elif len(last) >= 2 and meas[last[-1]] != meas[last[-2]]:
            k1, k2 = last[-2], last[-1]
            m = round(k2 + (1.0 - meas[k2]) * (k2 - k1) / (meas[k2] - meas[k1]))
        elif dsdk and dsdk > 0:
            # one probe: the neighbours' step
            m = round(last[-1] + (1.0 - s) / dsdk)
            if m == last[-1]:
                m = hi - 1 if s >= 1.0 else lo + 1
        else:
            m = hi - 1 if s >= 1.0 else lo + 1
    # measured ends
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
    """Intervals below `upto`, wider than FINE_STEP, whose secant is a local maximum of at
    least BAND_FLOOR: a band of slope >= 1 may hide inside."""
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
    """The sweep from 0 every `step` grid steps, or over `heights` (a propagated table's height
    axis), then the band rule and the bisection. exact_max: with no crossing, the largest
    slope's height is always found by golden sections, never an interval's middle."""
    # sweep heights
    if heights is not None:
        ks = sorted(set(heights) - {0})
        if not ks or ks[0] <= 0 or ks[-1] != STEPS:
            raise SearchError(f"sweep heights {ks[:3]}.. do not rise from above 0 to vdd")
    else:
        ks = list(range(step, STEPS + 1, step))
    # to the first secant >= 1
    pts = [0]
    J = None
    for k in ks:
        pts.append(k)
        if curve.secant(pts[-2], k) >= 1.0:
            J = len(pts) - 2
            break
    sec = _secants(curve, pts)
    upto = J if J is not None else len(sec)
    # band rule; a secant rising to vdd is no band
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
    # bracket, or no crossing
    if J is not None:
        return _crossing(curve, pts[J], pts[J + 1], notes)
    return _no_crossing(curve, pts, sec, notes, exact_max)


def _crossing(curve: Curve, a: int, b: int, notes: list[str]) -> Search:
    """The bracket from the first interval [a, b] whose secant reaches 1."""
    # upper end
    if curve.slope(b) >= 1.0:
        hi = b
    else:
        k, s = _largest_slope(curve, a, b, stop_at_one=True)
        if s < 1.0:
            raise SearchError(f"the secant over [{a}, {b}] reaches 1 but no slope found inside "
                              f"does (largest {s:.4g} at {k})")
        hi = k
        notes.append(f"slope reaches 1 inside [{a}, {b}] only")
    # lower end, stepped down
    lo, n = a, 0
    while lo > 0 and curve.slope(lo) >= 1.0:
        if n >= MAX_STEP_DOWN:
            raise SearchError(f"slope at least 1 at every step down to {lo}")
        hi, lo, n = lo, max(lo - FINE_STEP, 0), n + 1
    if n:
        notes.append(f"lower end stepped down {n} x vdd/128: slope >= 1 at the swept point")
    # end slopes, from the memo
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

    # golden sections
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
    # every point of the last few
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
    """No secant reaches 1: the height of the largest slope among its interior maxima and vdd.
    A slope largest at h = 0 and falling is written as vdd: a height near 0 would say that every
    glitch fails."""
    # interior maxima and the end
    n = len(sec)
    cands = [j for j in range(1, n - 1) if sec[j] > sec[j - 1] and sec[j] >= sec[j + 1]]
    if n >= 2 and sec[-1] > sec[-2]:
        cands.append(n - 1)
    # falls from h = 0
    if not cands:
        notes.append("no unity-gain point within the rails: the slope falls from h = 0 "
                     f"(largest secant {max(sec):.4f} in the first interval): vdd")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=STEPS, swept=True, notes=notes)
    # largest maximum
    m = max(cands, key=lambda j: (sec[j], -j))
    if m == n - 1:
        # rises to vdd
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
        # far from a fold: interval's middle
        k = (pts[m] + pts[m + 1]) // 2
        notes.append(f"no unity-gain point within the rails: largest secant {sec[m]:.4f}, "
                     f"its interval's middle {k * curve.vdd / STEPS:.4f} V")
        return Search(STEPS, ABOVE, curve.runs, clipped=True, k_w=k, swept=True, notes=notes)
    # largest slope around the largest secant
    a, b = pts[max(m - 1, 0)], pts[min(m + 2, len(pts) - 1)]
    k, s = _largest_slope(curve, max(a, 1), b, stop_at_one=True)
    if s >= 1.0:
        return _crossing(curve, a, k, notes + [f"the largest slope reaches 1 near {k}"])
    # beside the fold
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
    """Beside a fold: the lowest grid height of the run of slope >= s_top - FOLD_EPS that holds
    down from k_top, the largest slope's height."""
    # step down every vdd/32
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
    # bisect to one grid step
    while hi - lo > 1:
        m = (lo + hi) // 2
        if curve.slope(m) >= t:
            hi = m
        else:
            lo = m
    return hi


# runs
def window(ctx: Context, w_lib: float, load_lib: float, load_last: float, mult: float):
    """(t0, tp, t2, tstop, tmax) of one run: tmax from the pulse edge, and a settling
    allowance after the base that grows with the load."""
    w = ctx.t_si(w_lib)
    t0 = PRE_S
    t2 = t0 + 2 * w
    tstop = t2 + (SETTLE_BASE_S + SETTLE_SPAN_S * load_lib / load_last) * mult
    return t0, t0 + w, t2, tstop, bench.tmax_for(w)


def departure(case: Case, ext: float) -> float:
    """The output's peak departure from its quiet rail, towards the other rail."""
    return case.quiet_out - ext if case.quiet_out > 0 else ext - case.quiet_out


def vertex(ts: tuple[float, float, float], ys: tuple[float, float, float]) -> float | None:
    """Extreme of the parabola through three samples (t rising) around a sampled extreme, None
    where they bracket none. A slope from runs 4 mV apart needs the peak, not the nearest sample."""
    (t0, t1, t2), (y0, y1, y2) = ts, ys
    if not (t0 < t1 < t2):
        return None
    d1 = (y1 - y0) / (t1 - t0)
    d2 = (y2 - y1) / (t2 - t1)
    a = (d2 - d1) / (t2 - t0)
    if a == 0.0 or d1 * d2 > 0:
        return None
    # y = y1 + b (t - t1) + a (t - t1)^2
    b = d1 + a * (t1 - t0)
    tv = t1 - b / (2 * a)
    if not (t0 <= tv <= t2):
        return None
    return y1 + b * (tv - t1) + a * (tv - t1) ** 2


DEP_FLOOR = 1e-4             # of vdd: a departure below has no half level the run resolves: W = 0


def tran(ctx: Context, case: Case, h: float, w_lib: float, load_lib: float, load_last: float,
         mult: float, width: bool = False) -> Tran:
    """One run of the triangle; with `width` (propagated tables) also the output's width at half
    its peak, its crossings' indices clamped inside the run (width_of rejects a clamped one)."""
    t0, tp, t2, tstop, tmax = window(ctx, w_lib, load_lib, load_last, mult)
    vp = case.quiet_in + (h if case.sign == "+" else -h)
    out = node(case.output)
    ext = "vecmin" if case.quiet_out > 0 else "vecmax"
    # extreme's neighbours, by index
    ix = f"vecmax((v({out}) eq ext) * vector(length(time)))"
    # load and pulse
    alters = (f"alter cload = {ctx.c_si(load_lib):.9e}",
              f"alter @v_{case.pin.lower()}[pwl] = [ 0 {case.quiet_in:.9g} {t0:.9e} "
              f"{case.quiet_in:.9g} {tp:.9e} {vp:.9e} {t2:.9e} {case.quiet_in:.9g} ]")
    # values read back
    values = (("ext", f"{ext}(v({out}))"), ("vend", f"v({out})[length(time)-1]"),
              ("ix", ix), ("ia", "ix - 1 + (ix eq 0)"),
              ("ib", "ix + 1 - (ix eq (length(time) - 1))"),
              ("ya", f"v({out})[ia]"), ("yb", f"v({out})[ib]"),
              ("ta", "time[ia]"), ("tx", "time[ix]"), ("tb", "time[ib]"))
    if not width:
        return Tran(alters, tstop, tmax, values)
    # Vectors are made by `let` before the print, which a printed vector would spoil; dd is the
    # departure past the half level, positive inside the glitch.
    sgn = "-1" if case.quiet_out > 0 else "1"
    lets = (f"let ext = {ext}(v({out}))", f"let hv = ({case.quiet_out:.9g} + ext) / 2",
            f"let dd = {sgn} * (v({out}) - hv)", "let pos = dd gt 0",
            "let ii = vector(length(time))")
    # half-level crossings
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
    """Output's width at half its peak (s): 0 under DEP_FLOOR of vdd, None where the output is
    not back inside the half level (a longer window is needed); a clamped or out-of-order
    crossing is a SearchError."""
    if p < DEP_FLOOR * ctx.vdd:
        return 0.0
    if v["dend"] >= 0.0:
        return None
    if not (v["j1"] >= 1 and v["i2"] == v["j2"] and v["i1"] == v["j1"] and v["tw2"] > v["tw1"]):
        raise SearchError(f"half-level crossings not inside the run (first index {v['j1']:g}, "
                          f"last {v['j2']:g} of {v['n']:g}; {v['tw1']:.6g} s, {v['tw2']:.6g} s)")
    return v["tw2"] - v["tw1"]


def peak_value(v: dict[str, float]) -> float:
    """Output's extreme: the parabola's where the samples bracket one, else the sampled one
    (also where a stand-in session gives no samples)."""
    if "ix" in v and v["ia"] < v["ix"] < v["ib"]:
        got = vertex((v["ta"], v["tx"], v["tb"]), (v["ya"], v["ext"], v["yb"]))
        if got is not None:
            return got
    return v["ext"]


def measure_peak(ctx: Context, session: Session, case: Case, h: float, w_lib: float,
                 load_lib: float, load_last: float, width: bool = False) -> tuple:
    """(P, transients) at (w, load), the window grown (counted) until the output has come back;
    with `width`, (P, transients, W), P at least 0."""
    # window retries
    n = 0
    for mult in WINDOW_MULTS:
        try:
            v = session.run(tran(ctx, case, h, w_lib, load_lib, load_last, mult, width))
        except TranFailed as exc:
            raise SearchError(str(exc)) from exc
        n += 1
        # back by END_BACK, or at the rail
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
    """P(0) of a load column; the output must stay within QUIET_TOL of vdd of its rail."""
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
    """The session's globals and includes; the related pin's source is set by each run."""
    g = ctx.globals(cell, f"{cell.name} {case.group} of {case.pin} at {ctx.corner.name} "
                    f"(state {state_name(case.state) or '-'})", case.output)
    # quiet sources at the preconditioned levels
    src = []
    for p in cell.inputs:
        v = case.quiet_in if p == case.pin else (ctx.vdd if case.state.get(p, 0) else 0.0)
        src.append(f"v_{p.lower()} {node(p)} 0 pwl(0 {v:g} 1 {v:g})")
    g["SOURCES"] = "\n".join(src)
    return g, ctx.includes(cell)


# one table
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
    """The written height in volts."""
    return s.k * ctx.vdd / STEPS


def far_from_fold(s: Search) -> bool:
    """An entry with no unity-gain point and a largest slope below FOLD_NEAR, on which the
    monotony shortcut of `find` may lean. Leaning on one beside the fold would put a jump into
    the table that no refinement closes."""
    return s.clipped and (s.s_hi is None or s.s_hi < FOLD_NEAR)


def bracket(known: dict[tuple[float, float], Search], w: float, load: float) -> tuple[int, int]:
    """(lo, hi) the known entries give by monotony."""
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
    """The first probe's k from the known crossings, or None; the search measures the rest."""
    pts = {p: s.k_hi for p, s in known.items() if not s.clipped}
    if not pts:
        return None
    ws = sorted({p[0] for p in pts})
    ls = sorted({p[1] for p in pts})
    w1 = max((x for x in ws if x <= w), default=None)
    w2 = min((x for x in ws if x >= w), default=None)
    l1 = max((x for x in ls if x <= load), default=None)
    l2 = min((x for x in ls if x >= load), default=None)
    # bilinear in a known cell
    if None not in (w1, w2, l1, l2):
        c = [(w1, l1), (w2, l1), (w1, l2), (w2, l2)]
        if all(p in pts for p in c):
            fw = 0.0 if w2 == w1 else (w - w1) / (w2 - w1)
            fl = 0.0 if l2 == l1 else (load - l1) / (l2 - l1)
            k = ((1 - fw) * (1 - fl) * pts[c[0]] + fw * (1 - fl) * pts[c[1]]
                 + (1 - fw) * fl * pts[c[2]] + fw * fl * pts[c[3]])
            return round(k)
    # kA + kB - kC
    wa = max((x for x in ws if x < w and (x, load) in pts), default=None)
    lb = max((x for x in ls if x < load and (w, x) in pts), default=None)
    if wa is not None and lb is not None and (wa, lb) in pts:
        return pts[(wa, load)] + pts[(w, lb)] - pts[(wa, lb)]
    # linear in log width
    if wa is not None:
        wb = max((x for x in ws if x < wa and (x, load) in pts), default=None)
        if wb is not None:
            t = math.log(w / wa) / math.log(wa / wb)
            return round(pts[(wa, load)] + t * (pts[(wa, load)] - pts[(wb, load)]))
        return pts[(wa, load)]
    # the lighter load's
    if lb is not None:
        return pts[(w, lb)]
    return None


def slope_step(known: dict[tuple[float, float], Search], w: float, load: float) -> float | None:
    """dsdk of the nearest known entry at this load or width (it only places a probe)."""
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
            # propagated column's search, counted there
            self.seeded += 1
            seed = self.seeds[(w, load)]
            if seed.clipped and seed.s_hi is not None and FOLD_NEAR <= seed.s_hi < 1.0:
                # The column anchors at the largest slope's height; this table writes the
                # start of its run, in this session on the shared cache.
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
                # h = 0 first
                self.p0[load] = quiet_check(ctx, self.session, case, w, load, self.load_last)
                self.runs += 1
            curve = Curve(lambda h: measure_peak(ctx, self.session, case, h, w, load,
                                                 self.load_last), ctx.vdd)
            curve.memo[0.0] = self.p0[load]
            lo, hi = bracket(known, w, load)
            # monotony shortcut, far from the fold only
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
    """First width index whose crossing equals the previous one's on the k grid."""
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
    """An entry written as vdd, the only one a reader of the Liberty can tell has no
    unity-gain point; one written below vdd reads as any other height."""
    return s.clipped and s.k == STEPS


def centre_error(ctx: Context, interp: float, direct: Search, corners_clipped: bool) -> float:
    """Interpolant's error at a centre over half the bound: one-sided where a corner is written
    as vdd, 0 where the centre has no crossing, as the own check judges a point."""
    if direct.clipped:
        return 0.0
    d = height(ctx, direct)
    half = max(HALF_BOUND_PCT / 100 * d, HALF_BOUND_V)
    if corners_clipped:
        return max(0.0, interp - d) / half
    return abs(interp - d) / half


def base_grid(tb: _Table, widths: list[float], loads: list[float]) -> tuple[dict, list[float],
                                                                            dict[float, float]]:
    """(entries, widths, settling width per load): each column until it settles, then every
    column out to the last settled width."""
    # columns until they settle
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
    # out to the last settled width
    end = max(ends.values())
    widths = widths[:end + 1]
    for load in loads:
        for w in widths:
            if (w, load) not in known:
                known[(w, load)] = tb.search(w, load, known)
    settle = {load: widths[ends[load]] for load in loads}
    return known, widths, settle


def clip_distance(known: dict, w: float, l_lo: float, l_hi: float) -> float | None:
    """Width from w to the nearest clipped entry at a load in [l_lo, l_hi], or None."""
    d = [abs(w2 - w) for (w2, l2), s in known.items() if s.clipped and l_lo <= l2 <= l_hi]
    return min(d) if d else None


WORST_KEPT = 5               # centre records kept per pass, worst first


def worst_centres(recs: list[dict]) -> list[dict]:
    """The WORST_KEPT worst records, ties to the narrower width, then the lighter load; a
    record without its ratio is a ValueError."""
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
    """(widths added, loads added, axis split per cell (a, b)) from each missed cell's edge
    midpoints, as the NLDM refinement splits."""
    add_w, add_l, how = set(), set(), {}
    for c, a, b in misses:
        # edge midpoints
        along_w = [(c[0], loads[b]), (c[0], loads[b + 1])]
        along_l = [(widths[a], c[1]), (widths[a + 1], c[1])]
        for q in along_w + along_l:
            if q not in known:
                known[q] = tb.search(q[0], q[1], known)

        def edge_ratio(qs, lin):
            return max(centre_error(ctx, lin(q), known[q], any(
                written_vdd(s) for s in ends)) for q, ends in qs)
        # one-dimensional errors along each axis
        w_ends = [[known[(widths[a], l)], known[(widths[a + 1], l)]]
                  for l in (loads[b], loads[b + 1])]
        l_ends = [[known[(w, loads[b])], known[(w, loads[b + 1])]]
                  for w in (widths[a], widths[a + 1])]
        r_w = edge_ratio(zip(along_w, w_ends), lambda q: (
            height(ctx, known[(widths[a], q[1])]) + height(ctx, known[(widths[a + 1], q[1])])) / 2)
        r_l = edge_ratio(zip(along_l, l_ends), lambda q: (
            height(ctx, known[(q[0], loads[b])]) + height(ctx, known[(q[0], loads[b + 1])])) / 2)
        # split the missing axis, or both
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
    """The table; `seeds`, (w, load) -> Search, are the propagated columns' searches, taken as
    they are, and `store` their sessions' cache store."""
    # base grid
    w0 = min(nldm_slews)
    widths = [w0 * 2 ** i for i in range(WIDTH_DOUBLINGS)]
    loads = list(loads)
    g, inc = circuit(ctx, cell, case)
    with Session(ctx.runner, f"{cell.short} {case.pin} {case.group}", "glitch_circuit.sp", g,
                 inc, store=store) as session:
        tb = _Table(ctx, cell, case, loads[-1], session, seeds)
        known, widths, settle = base_grid(tb, widths, loads)
        it = ImmunityTable(case, _table(ctx, known, widths, loads), [], settle)
        # centre checks, counted passes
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
            # centres against the interpolant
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
            # pass record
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
            # split and fill the new lines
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
    # counts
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
    """Tolerance of the width axis end against the `.dc` limit: a grid step each for the end
    rule and the bisection, and the `.dc` sweep's step."""
    from .margins import STEP_V
    return 2 * vdd / STEPS + STEP_V


def tail_against_dc(ctx: Context, it: ImmunityTable, margins_list) -> dict:
    """The last width's heights against VIL (low) or vdd - VIH (high) of the same pin and
    state's `.dc` curve at DELTA_V, within tail_tolerance."""
    # the .dc limit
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
    # last width, entries with a crossing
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
