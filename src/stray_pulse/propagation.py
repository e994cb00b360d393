# ------------------------------------------------------------------------------------------
# propagation.py  Propagated noise tables continued at unity gain
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import immunity
from .bench import Context
from .deck import EntryFailed
from .immunity import Case, SearchError
from .kit import CellInfo
from .logic import state_name
from .pipe import Session
from .table import Table

GROUPS = {"VL": ("propagated_noise_height_low", "propagated_noise_width_low"),
          "VH": ("propagated_noise_height_high", "propagated_noise_width_high")}
VARIABLES = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
SWEEP_STEP = 32              # sweep every vdd/32, on the vdd/1024 grid
ANCHOR_GRID = 8192           # anchor rounded to vdd/8192
FIT_DIV = 64                 # fit heights h_a - j * vdd/64 ...
FIT_POINTS = 4               # ... j = 1..4
MIN_FIT = 2
# Width above the anchor: "held" at W(h_a), the output at the unity-gain point (Shepard and
# Narayanan, §3.2.2); "log" and "linear" with a fitted slope. The pilot table measures the forms
# not written at every centre check.
WIDTH_CONTINUATION = "held"
CONTINUATIONS = ("held", "log", "linear")
AXIS_GRID = 512              # candidate axis heights k * vdd / 512
MAX_AXIS = 96                # counted: the height axis never grows past this
MAX_FILLS = 3                # counted placements and fill passes after each grid change
MAX_PASSES = 6               # counted centre-check passes in width and load (3 left the pilot's
                             # a21oi_1 A1 VL table at 1.60 of the bound, the error falling about as
                             # the square root of the columns run)
HALF_BOUND_PCT = 2.5
HALF_BOUND_V = 0.010
HALF_WIDTH_PCT = 2.5
HALF_WIDTH_S = 1e-12
JUDGE_WIDTH_V = 0.020        # widths are judged where the peak is at least the peak bound's floor


class ContinuationError(ValueError):
    """A continuation that cannot be made or leaves the physical range (never floored)."""


def hkey(h: float) -> float:
    return round(h, 12)


# continuation (pure)
def anchor_height(k_lo: int, k_hi: int, s_lo: float | None, s_hi: float, vdd: float) -> float:
    """False-position crossing in the bracket [k_lo, k_hi] (vdd/1024 steps), rounded to vdd/8192.

    The upper end where k_lo is 0 (no slope measured there) or the slopes do not bracket 1."""
    step = vdd / immunity.STEPS
    if k_lo <= 0 or s_lo is None or not s_lo < 1.0 <= s_hi or k_hi - k_lo != 1:
        h = k_hi * step
    else:
        h = (k_lo + (1.0 - s_lo) / (s_hi - s_lo)) * step
    return round(h * ANCHOR_GRID / vdd) * vdd / ANCHOR_GRID


def fit_heights(h_a: float, vdd: float) -> list[float]:
    """Fit heights below the anchor, those above 0."""
    return [h_a - j * vdd / FIT_DIV for j in range(1, FIT_POINTS + 1) if h_a - j * vdd / FIT_DIV > 0]


def lsq_slope(xs, ys) -> float:
    x = np.asarray(xs, dtype=float)
    y = np.asarray(ys, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise ContinuationError(f"a least-squares slope needs two heights, not {len(x)}")
    xm = x - x.mean()
    return float((xm * (y - y.mean())).sum() / (xm * xm).sum())


@dataclass
class Anchor:
    """Where a column's continuation starts, with the fitted width slopes."""
    h: float
    p: float
    w: float
    s: float                         # peak slope: 1 at a crossing
    fit: list[tuple[float, float]]   # (height, W) of the fit heights used
    b: dict[str, float]              # "linear": dW/dh (s/V); "log": d ln W/dh (1/V); {} unfitted
    crossing: bool
    unfitted: str = ""               # why no slope was fitted (too few fit heights)

    def peak(self, h: float) -> float:
        return self.p + self.s * (h - self.h)

    def width(self, h: float, mode: str | None = None) -> float:
        mode = mode or WIDTH_CONTINUATION
        if mode == "held":
            return self.w
        if mode in CONTINUATIONS and mode not in self.b:
            raise ContinuationError(f"the {mode} width continuation at {self.h:.5f} V has no "
                                    f"fitted slope: {self.unfitted}")
        if mode == "linear":
            return self.w + self.b["linear"] * (h - self.h)
        if mode == "log":
            return self.w * math.exp(self.b["log"] * (h - self.h))
        raise ValueError(f"no width continuation {mode!r}: {CONTINUATIONS}")

    def out_of_range(self, vdd: float, mode: str | None = None) -> str | None:
        """Why the continuation leaves the physical range by vdd, or None.

        Both fitted forms are monotone in h, so vdd decides."""
        mode = mode or WIDTH_CONTINUATION
        if self.peak(vdd) > vdd * (1 + 1e-9):
            return (f"the continued peak reaches {self.peak(vdd):.4g} V at vdd, past vdd "
                    f"(anchor {self.h:.5f} V, P {self.p:.4g} V, slope {self.s:.4g})")
        if mode != "held" and mode not in self.b:
            return self.unfitted
        if self.width(vdd, mode) <= 0.0:
            zero = self.h - self.w / self.b["linear"]
            return (f"the {mode} width continuation reaches 0 at {zero:.4f} V, below vdd "
                    f"(anchor {self.h:.5f} V, W {self.w * 1e12:.4g} ps, slope "
                    f"{self.b['linear'] * 1e12 * 1e-3:.4g} ps/mV)")
        return None


def make_anchor(h_a: float, s_a: float, crossing: bool, runs: dict[float, tuple[float, float]],
                vdd: float, fitted: bool = True) -> Anchor:
    """Anchor from the runs (height key -> (P, W)) at h_a and its fit heights.

    Fit heights with P under immunity.DEP_FLOOR * vdd have no half level and are left out; with
    fewer than MIN_FIT left the anchor carries no fitted slope and says why."""
    try:
        p, w = runs[hkey(h_a)]
    except KeyError:
        raise ContinuationError(f"no run at the anchor {h_a:.6f} V") from None
    fit = []
    for h in fit_heights(h_a, vdd) if fitted else []:
        if hkey(h) not in runs:
            raise ContinuationError(f"no run at the fit height {h:.6f} V")
        ph, wh = runs[hkey(h)]
        if ph >= immunity.DEP_FLOOR * vdd and wh > 0:
            fit.append((h, wh))
    if w <= 0:
        raise ContinuationError(f"the width at the anchor {h_a:.5f} V is {w:.4g} s: no glitch "
                                f"width to continue")
    if not fitted:
        return Anchor(h_a, p, w, s_a, [], {}, crossing, "no fit heights run (the held form)")
    if len(fit) < MIN_FIT:
        return Anchor(h_a, p, w, s_a, fit, {}, crossing,
                      f"{len(fit)} fit heights with a width below {h_a:.5f} V (at least "
                      f"{MIN_FIT})")
    hs = [h for h, _ in fit]
    b = {"linear": lsq_slope(hs, [x for _, x in fit]),
         "log": lsq_slope(hs, [math.log(x) for _, x in fit])}
    return Anchor(h_a, p, w, s_a, fit, b, crossing)


def step_change(a: Anchor, a2: Anchor, vdd: float, mode: str | None = None) -> float:
    """Width change for one vdd/8192 step of the anchor, of half the width bound.

    Taken at the higher anchor and at vdd: each form is monotone in h, so an end decides."""
    worst = 0.0
    for h in (a2.h, vdd):
        w1, w2 = a.width(h, mode), a2.width(h, mode)
        worst = max(worst, abs(w2 - w1) / max(HALF_WIDTH_PCT / 100 * abs(w1), HALF_WIDTH_S))
    return worst


# column: one (width, load)
@dataclass
class Column:
    w: float                         # library time units
    load: float                      # library capacitance units
    search: immunity.Search
    runs: dict[float, tuple[float, float]]      # height key -> (P volts, W seconds)
    anchor: Anchor | None
    anchor2: Anchor | None           # one vdd/8192 step higher (step gate)
    transients: int = 0
    failure: str | None = None       # out of range, or past the step gate

    def value(self, h: float, mode: str | None = None) -> tuple[float, float]:
        """(P, W) at h: the run at or below the anchor, the continuation above it."""
        if self.anchor is not None and h > self.anchor.h + 1e-12:
            return self.anchor.peak(h), self.anchor.width(h, mode)
        try:
            return self.runs[hkey(h)]
        except KeyError:
            raise KeyError(f"column w={self.w:g} load={self.load:g} has no run at {h:.6f} V") from None

    def direct_limit(self) -> float:
        return self.anchor.h if self.anchor is not None else math.inf

    def missing(self, heights) -> list[float]:
        top = self.direct_limit()
        return [h for h in heights if h <= top + 1e-12 and hkey(h) not in self.runs]

    def truth(self, vdd: float, mode: str | None = None) -> list[tuple[float, float, float]]:
        """Runs at or below the anchor and the continuation at vdd/32 steps above it."""
        top = self.direct_limit()
        pts = [(h, p, w) for h, (p, w) in self.runs.items() if h <= top + 1e-12]
        if self.anchor is not None:
            for k in range(SWEEP_STEP, immunity.STEPS + 1, SWEEP_STEP):
                h = k * vdd / immunity.STEPS
                if h > top:
                    pts.append((h, *self.value(h, mode)))
        return sorted(pts)


def sweep_heights(axis: list[float], vdd: float) -> list[int]:
    """Sweep of a refinement column on the vdd/1024 grid: the axis heights and every vdd/16.

    The band rule holds only at the immunity sweep's spacing: on a sparse axis a band's interval
    need not be a local maximum of the secants."""
    ks = [round(h * immunity.STEPS / vdd) for h in axis]
    if any(abs(k * vdd / immunity.STEPS - h) > 1e-9 for k, h in zip(ks, axis)):
        raise SearchError("an axis height off the vdd/1024 grid")
    return sorted(set(ks) | set(range(0, immunity.STEPS + 1, immunity.SWEEP_STEP)))


def columns_settled(a: Column, b: Column, vdd: float) -> bool:
    """Whether column b, at the doubled width, repeats a within half the bound at every vdd/32.

    The width is compared scaled by the widths' ratio, where the peak is at least JUDGE_WIDTH_V.
    The failing height may still creep on the vdd/1024 grid here."""
    ta, tb = np.array(a.truth(vdd)), np.array(b.truth(vdd))
    for k in range(0, immunity.STEPS + 1, SWEEP_STEP):
        h = k * vdd / immunity.STEPS
        pa, wa = (float(np.interp(h, ta[:, 0], ta[:, i])) for i in (1, 2))
        pb, wb = (float(np.interp(h, tb[:, 0], tb[:, i])) for i in (1, 2))
        if abs(pb - pa) > peak_half_bound(pb):
            return False
        if pb >= JUDGE_WIDTH_V and abs(wb - wa * b.w / a.w) > width_half_bound(wb):
            return False
    return True


def _runs_of(curve: immunity.Curve) -> dict[float, tuple[float, float]]:
    return {k: (max(p, 0.0), curve.width.get(k, 0.0)) for k, p in curve.memo.items()
            if k == 0.0 or k in curve.width}


class LoadRuns:
    """Runs of one load of one table in one session; its h = 0 run comes first."""

    def __init__(self, ctx: Context, cell: CellInfo, case: Case, load: float, load_last: float,
                 session: Session):
        self.ctx, self.cell, self.case = ctx, cell, case
        self.load, self.load_last, self.session = load, load_last, session
        self.p0: float | None = None
        self.transients = 0

    def curve(self, w: float) -> immunity.Curve:
        ctx, case = self.ctx, self.case
        if self.p0 is None:
            self.p0 = immunity.quiet_check(ctx, self.session, case, w, self.load, self.load_last)
            self.transients += 1
        c = immunity.Curve(lambda h: immunity.measure_peak(ctx, self.session, case, h, w,
                                                           self.load, self.load_last, width=True),
                           ctx.vdd)
        c.memo[0.0] = self.p0
        c.width[0.0] = 0.0
        return c

    def column(self, w: float, axis: list[float] | None = None, compare: bool = False) -> Column:
        """Search, anchor and step-gate anchor of one width; `axis` for refinement columns.

        With `compare` (the pilot) the fit heights are run too."""
        vdd = self.ctx.vdd
        curve = self.curve(w)
        pts = None if axis is None else sweep_heights(axis, vdd)
        s = immunity.find(curve, step=SWEEP_STEP, exact_max=True, pts=pts)
        anchors, failure = [], None
        if not s.clipped:
            h_a = anchor_height(s.k_lo, s.k_hi, s.s_lo, s.s_hi, vdd)
            s_a, crossing = 1.0, True
        elif s.k_w is not None and 0 < s.k_w < immunity.STEPS and s.s_hi is not None:
            h_a, s_a, crossing = s.k_w * vdd / immunity.STEPS, s.s_hi, False
        else:
            h_a = None
        if h_a is not None:
            for n, h in enumerate((h_a, h_a + vdd / ANCHOR_GRID)):
                if h > vdd:
                    break
                # fit heights: the pilot's first anchor, or both if a fitted form is written
                fitted = WIDTH_CONTINUATION != "held"
                fits = fit_heights(h, vdd) if fitted or (compare and n == 0) else []
                for x in [h] + fits:
                    curve.P(x)
                try:
                    anchors.append(make_anchor(h, s_a, crossing, _runs_of(curve), vdd,
                                               fitted=bool(fits)))
                except ContinuationError as exc:
                    failure = failure or str(exc)
        col = Column(w, self.load, s, _runs_of(curve), anchors[0] if anchors else None,
                     anchors[1] if len(anchors) > 1 else None, curve.runs)
        if h_a is not None and col.anchor is None:
            col.failure = failure
        elif col.anchor is not None:
            col.failure = col.anchor.out_of_range(vdd)
            if col.failure is None and col.anchor2 is not None:
                r = step_change(col.anchor, col.anchor2, vdd)
                if r > 1.0:
                    col.failure = (f"the width continuation moves {r:.2f} times half the width "
                                   f"bound for one vdd/{ANCHOR_GRID} step of the anchor "
                                   f"{col.anchor.h:.5f} V (design review R10)")
        self.transients += curve.runs
        return col

    def fill(self, col: Column, heights: list[float]) -> int:
        """Run the heights at or below the anchor that the column lacks."""
        need = col.missing(heights)
        if not need:
            return 0
        n = 0
        for h in need:
            p, k, w = immunity.measure_peak(self.ctx, self.session, self.case, h, col.w,
                                            self.load, self.load_last, width=True)
            col.runs[hkey(h)] = (max(p, 0.0), w)
            n += k
        self.transients += n
        col.transients += n
        return n


# table
def peak_half_bound(x: float) -> float:
    return max(HALF_BOUND_PCT / 100 * x, HALF_BOUND_V)


def width_half_bound(x_s: float) -> float:
    return max(HALF_WIDTH_PCT / 100 * x_s, HALF_WIDTH_S)


def point_ratio(p: float, w: float, table_p: float, table_w: float) -> float:
    """Larger of peak and width error, of half the bound; width only from JUDGE_WIDTH_V up."""
    r = abs(table_p - p) / peak_half_bound(p)
    if p >= JUDGE_WIDTH_V:
        r = max(r, abs(table_w - w) / width_half_bound(w))
    return r


def place_axis(cols: list[Column], axis: list[float], vdd: float) -> list[float]:
    """Axis with grid heights added nearest the worst truth point, up to MAX_AXIS.

    Unrun axis values are read off the truth's piecewise-linear curve for this placement only;
    the fill passes run them before any table value is taken."""
    grid = np.arange(AXIS_GRID + 1) * vdd / AXIS_GRID
    axis = sorted({hkey(h) for h in axis})
    truths = [np.array(c.truth(vdd)) for c in cols]
    while len(axis) < MAX_AXIS:
        worst, where = 0.0, None
        for t in truths:
            hs, p, w = t[:, 0], t[:, 1], t[:, 2]
            pa, wa = np.interp(axis, hs, p), np.interp(axis, hs, w)
            tp, tw = np.interp(hs, axis, pa), np.interp(hs, axis, wa)
            for n in range(len(hs)):
                r = point_ratio(p[n], w[n], tp[n], tw[n])
                if r > worst:
                    worst, where = r, hs[n]
        if worst <= 1.0:
            break
        for g in grid[np.argsort(np.abs(grid - where), kind="stable")]:
            if hkey(g) not in axis:
                axis = sorted(axis + [hkey(g)])
                break
        else:
            break
    return axis


@dataclass
class PropTable:
    case: Case
    height: Table | None             # widths x heights x loads -> volts
    width: Table | None              # widths x heights x loads -> library time units
    mode: str = ""                   # the width continuation written
    passes: int = 0
    fills: int = 0
    centre_checks: list[dict] = field(default_factory=list)
    worst_centre_ratio: float = 0.0      # last pass, share of the full bound
    axis_ratio: float = 0.0              # height placement, share of half the bound
    runs: int = 0
    decks: int = 0
    columns: int = 0
    seconds: float = 0.0
    fronts: int = 0                      # grid columns with a unity-gain point within the rails
    failures: list[str] = field(default_factory=list)   # continuations out of range or gate
    step_worst: float | None = None      # step gate's worst (of half the bound), or None
    per_entry: float = 0.0               # transients per written entry
    immunity_seeds: dict = field(default_factory=dict)  # (w, load) -> Search, for build_table
    store: object = None                 # the sessions' cache store, for the immunity table's
    anchors: list = field(default_factory=list)   # per grid column: w, load, h_a, P(h_a), W(h_a), crossing

    @property
    def groups(self) -> tuple[str, str]:
        return GROUPS[self.case.noise]


def _tables(ctx: Context, known, widths, axis, loads, mode: str | None = None):
    pv = np.zeros((len(widths), len(axis), len(loads)))
    wv = np.zeros_like(pv)
    for i, w in enumerate(widths):
        for j, l in enumerate(loads):
            c = known[(w, l)]
            for k, h in enumerate(axis):
                p, wd = c.value(h, mode)
                pv[i, k, j] = p
                wv[i, k, j] = ctx.t_lib(wd)
    axes = [list(widths), list(axis), list(loads)]
    return Table(axes, pv, list(VARIABLES), "V"), Table(axes, wv, list(VARIABLES), "time")


class _Build:
    """Sessions of one table, one per load, kept open across passes."""

    def __init__(self, ctx: Context, cell: CellInfo, case: Case, load_last: float):
        self.ctx, self.cell, self.case, self.load_last = ctx, cell, case, load_last
        self.loads: dict[float, LoadRuns] = {}
        self.sessions: list[Session] = []
        # One cache store for every load's session (same circuit, same key and file): a store
        # per session held the whole cache once per load, 14 GB by the pilot's fourth pass.
        self.store = None
        self.lock = threading.Lock()
        g, inc = immunity.circuit(ctx, cell, case)
        self.g, self.inc = g, inc

    def load_runs(self, load: float) -> LoadRuns:
        with self.lock:
            if load not in self.loads:
                s = Session(self.ctx.runner, f"{self.cell.short} {self.case.pin} "
                            f"{GROUPS[self.case.noise][0]} load {load:g}", "glitch_circuit.sp",
                            self.g, self.inc, store=self.store)
                self.store = s.store
                self.sessions.append(s)
                self.loads[load] = LoadRuns(self.ctx, self.cell, self.case, load, self.load_last,
                                            s)
            return self.loads[load]

    def where(self, w, load) -> str:
        return (f"{self.cell.name} {GROUPS[self.case.noise][0]} {self.case.pin} at "
                f"{self.ctx.corner.name}, width {w:g}, load {load:g}")

    def by_load(self, jobs: dict[float, list], fn):
        """fn(LoadRuns, item) for each load's items in order, the loads side by side."""
        def one(load):
            lr = self.load_runs(load)
            out = []
            for item in jobs[load]:
                try:
                    out.append(fn(lr, item))
                except (SearchError, ContinuationError) as exc:
                    w = item.w if isinstance(item, Column) else item
                    raise EntryFailed(f"{self.where(w, load)}: {exc}") from exc
            return out
        loads = sorted(jobs)
        with ThreadPoolExecutor(max_workers=max(1, len(loads))) as ex:
            return dict(zip(loads, ex.map(one, loads)))

    def close(self):
        for s in self.sessions:
            s.close()

    @property
    def transients(self) -> int:
        return sum(lr.transients for lr in self.loads.values())

    @property
    def decks(self) -> int:
        return sum(s.starts for s in self.sessions)


def build_table(ctx: Context, cell: CellInfo, case: Case, nldm_slews: list[float],
                shipped_loads: list[float], compare: bool = False) -> PropTable:
    """One arc's propagated tables of one noise type.

    `compare` (the pilot) runs the fit heights and measures the fitted width forms at every
    centre check."""
    t_start = time.time()
    vdd = ctx.vdd
    loads = sorted(set(shipped_loads))
    w0 = min(nldm_slews)
    doublings = [w0 * 2 ** i for i in range(immunity.WIDTH_DOUBLINGS)]
    b = _Build(ctx, cell, case, loads[-1])
    known: dict[tuple[float, float], Column] = {}
    pt = PropTable(case, None, None, WIDTH_CONTINUATION)
    try:
        # base grid, loads side by side
        def settle_column(lr: LoadRuns, _):
            col, ss = [], []
            for i, w in enumerate(doublings):
                c = lr.column(w, compare=compare)
                col.append(c)
                ss.append(c.search)
                if immunity.settle_index(ss) is not None or (
                        len(col) > 1 and columns_settled(col[-2], c, vdd)):
                    return col
            raise EntryFailed(f"{b.where(w, lr.load)}: the failing height did not settle within "
                              f"{immunity.WIDTH_DOUBLINGS} doublings of the width (F10)")
        got = b.by_load({l: [None] for l in loads}, settle_column)
        for l, (cols,) in got.items():
            for c in cols:
                known[(c.w, l)] = c
        end = max(len(cols) for (cols,) in got.values())
        widths = doublings[:end]

        # other loads up to the axis end
        add = {l: [w for w in widths if (w, l) not in known] for l in loads}
        for l, cols in b.by_load({l: v for l, v in add.items() if v},
                                 lambda lr, w: lr.column(w, compare=compare)).items():
            for c in cols:
                known[(c.w, l)] = c

        # height axis and fill passes
        axis = [0.0, hkey(vdd)]

        def fill(label):
            nonlocal axis
            for n in range(MAX_FILLS + 1):
                grid_cols = [known[(w, l)] for w in widths for l in loads]
                if n < MAX_FILLS:
                    axis = place_axis(grid_cols, axis, vdd)
                jobs: dict[float, list] = {}
                for c in grid_cols:
                    if c.missing(axis):
                        jobs.setdefault(c.load, []).append(c)
                if not jobs:
                    return
                b.by_load(jobs, lambda lr, c: lr.fill(c, axis))
                pt.fills += 1
            raise EntryFailed(f"{b.where(widths[0], loads[0])}: axis heights still unrun after "
                              f"{MAX_FILLS} fill passes ({label})")

        fill("base grid")

        # centre checks
        for p in range(1, MAX_PASSES + 1):
            hp, hw = _tables(ctx, known, widths, axis, loads)
            centres = {((widths[a] + widths[a + 1]) / 2, (loads[c] + loads[c + 1]) / 2): (a, c)
                       for a in range(len(widths) - 1) for c in range(len(loads) - 1)}
            todo: dict[float, list] = {}
            for (w, l) in centres:
                todo.setdefault(l, []).append(w)

            def centre_column(lr: LoadRuns, w):
                # fill an earlier pass's column
                c = known.get((w, lr.load)) or lr.column(w, axis, compare)
                lr.fill(c, axis)
                return c
            for l, cols in b.by_load(todo, centre_column).items():
                for c in cols:
                    known[(c.w, l)] = c
            # centres against the interpolant
            worst, missed, kinds = {}, [], {"points": 0, "peak above the front": 0,
                                             "peak below the front": 0, "width": 0,
                                             "past the bound": 0}
            for q, (a, c) in centres.items():
                col = known[q]
                bad = False
                for h in axis:
                    dp, dw = col.value(h)
                    tp, tw = hp(q[0], h, q[1]), ctx.t_si(hw(q[0], h, q[1]))
                    r = point_ratio(dp, dw, tp, tw)
                    kinds["points"] += 1
                    if r > worst.get("ratio_of_half_bound", -1.0):
                        worst.update({"width": q[0], "height": h, "load": q[1], "table_peak": tp,
                                      "direct_peak": dp, "table_width": ctx.t_lib(tw),
                                      "direct_width": ctx.t_lib(dw), "ratio_of_half_bound": r,
                                      "above_front": bool(h > col.direct_limit())})
                    if r > 2.0:
                        kinds["past the bound"] += 1
                    if r > 1.0:
                        bad = True
                        if abs(tp - dp) / peak_half_bound(dp) > 1.0:
                            kinds["peak above the front" if h > col.direct_limit()
                                  else "peak below the front"] += 1
                        else:
                            kinds["width"] += 1
                if bad:
                    missed.append((q, a, c))
            pt.centre_checks.append({"pass": p, "centres": len(centres), "missed": len(missed),
                                     "heights": len(axis), "widths": len(widths),
                                     "loads": len(loads), "missed_points": kinds, **worst})
            pt.passes = p
            pt.worst_centre_ratio = worst.get("ratio_of_half_bound", 0.0) / 2
            ctx.runner.log(f"{cell.short} {case.pin} {GROUPS[case.noise][0]}: centre check {p}: "
                           f"{len(missed)} of {len(centres)} cells miss half the bound on "
                           f"{len(widths)}x{len(axis)}x{len(loads)}; points {kinds}; worst "
                           f"{pt.worst_centre_ratio:.2f} of the bound")
            # width forms (pilot)
            if compare:
                pt.centre_checks[-1]["continuations"] = compare_continuations(
                    ctx, known, widths, axis, loads, centres)
            if not missed or p == MAX_PASSES:
                break
            # edge midpoints of missed cells
            edges: dict[float, set] = {}
            for q, a, c in missed:
                for e in ((q[0], loads[c]), (q[0], loads[c + 1]), (widths[a], q[1]),
                          (widths[a + 1], q[1])):
                    edges.setdefault(e[1], set()).add(e[0])
            for l, cols in b.by_load({l: sorted(v) for l, v in edges.items()},
                                     centre_column).items():
                for c in cols:
                    known[(c.w, l)] = c
            # Split the axis whose one-dimensional interpolation misses at the edge midpoints;
            # both where both or neither do (the miss is in the cross term).
            add_w, add_l = set(), set()
            for q, a, c in missed:
                def edge_ratio(e, ends):
                    x, y = known[ends[0]], known[ends[1]]
                    r = 0.0
                    for h in axis:
                        dp, dw = known[e].value(h)
                        (p1, w1), (p2, w2) = x.value(h), y.value(h)
                        r = max(r, point_ratio(dp, dw, (p1 + p2) / 2, (w1 + w2) / 2))
                    return r
                r_w = max(edge_ratio((q[0], l), ((widths[a], l), (widths[a + 1], l)))
                          for l in (loads[c], loads[c + 1]))
                r_l = max(edge_ratio((w, q[1]), ((w, loads[c]), (w, loads[c + 1])))
                          for w in (widths[a], widths[a + 1]))
                if r_w > 1.0 or r_l <= 1.0:
                    add_w.add(q[0])
                if r_l > 1.0 or r_w <= 1.0:
                    add_l.add(q[1])
            widths = sorted(set(widths) | add_w)
            loads = sorted(set(loads) | add_l)
            # new grid lines
            todo = {}
            for w in widths:
                for l in loads:
                    if (w, l) not in known:
                        todo.setdefault(l, []).append(w)
            for l, cols in b.by_load(todo, lambda lr, w: lr.column(w, axis, compare)).items():
                for c in cols:
                    known[(c.w, l)] = c
            fill(f"pass {p}")

        # tables and counts
        grid_cols = [known[(w, l)] for w in widths for l in loads]
        pt.height, pt.width = _tables(ctx, known, widths, axis, loads)
        pt.axis_ratio = _axis_ratio(grid_cols, axis, vdd)
        pt.fronts = sum(1 for c in grid_cols if c.anchor is not None and c.anchor.crossing)
        pt.failures = [f"width {c.w:g} load {c.load:g}: {c.failure}" for c in known.values()
                       if c.failure]
        steps = [step_change(c.anchor, c.anchor2, vdd) for c in known.values()
                 if c.anchor is not None and c.anchor2 is not None]
        pt.step_worst = max(steps) if steps else None
        pt.immunity_seeds = {q: c.search for q, c in known.items()}
        pt.store = b.store
        pt.anchors = [[c.w, c.load] + ([float(c.anchor.h), float(c.anchor.p), float(c.anchor.w),
                                        bool(c.anchor.crossing)]
                                       if c.anchor is not None else [None, None, None, False])
                      for c in grid_cols]
        pt.runs, pt.decks, pt.columns = b.transients, b.decks, len(known)
        pt.per_entry = pt.runs / max(1, pt.height.values.size)
    finally:
        b.close()
    pt.seconds = time.time() - t_start
    return pt


def compare_continuations(ctx: Context, known, widths, axis, loads, centres) -> dict:
    """Each width form's worst centre error above the fronts (of the bound), out-of-range count.

    A form out of range at any grid column has no table (worst None)."""
    vdd = ctx.vdd
    out = {}
    for m in CONTINUATIONS:
        bad = [c for c in known.values() if c.anchor is not None and c.anchor.out_of_range(vdd, m)]
        if any(known[(w, l)] in bad for w in widths for l in loads):
            out[m] = {"worst_width_above_front": None, "out_of_range_columns": len(bad)}
            continue
        tab = _tables(ctx, known, widths, axis, loads, m)[1]
        r = 0.0
        for q in centres:
            col = known[q]
            if col in bad:
                continue
            for h in axis:
                dp, dw = col.value(h, m)
                if dp >= JUDGE_WIDTH_V and h > col.direct_limit():
                    r = max(r, abs(ctx.t_si(tab(q[0], h, q[1])) - dw) / width_half_bound(dw))
        out[m] = {"worst_width_above_front": r / 2, "out_of_range_columns": len(bad)}
    return out


def _axis_ratio(cols: list[Column], axis: list[float], vdd: float) -> float:
    """Worst truth point of any grid column against its axis interpolant, of half the bound."""
    worst = 0.0
    for c in cols:
        vals = [c.value(h) for h in axis]
        pa, wa = [v[0] for v in vals], [v[1] for v in vals]
        for h, p, w in c.truth(vdd):
            worst = max(worst, point_ratio(p, w, float(np.interp(h, axis, pa)),
                                           float(np.interp(h, axis, wa))))
    return worst


def summary(pt: PropTable) -> dict:
    c = pt.case
    return {"pin": c.pin, "noise": c.noise, "groups": list(pt.groups), "state": state_name(c.state),
            "index_1": list(pt.height.axes[0]), "index_2": list(pt.height.axes[1]),
            "index_3": list(pt.height.axes[2]), "width_continuation": pt.mode,
            "height_values": pt.height.values.tolist(), "width_values": pt.width.values.tolist(),
            "passes": pt.passes, "fills": pt.fills, "centre_checks": pt.centre_checks,
            "worst_centre_ratio": pt.worst_centre_ratio, "axis_ratio": pt.axis_ratio,
            "runs": pt.runs, "decks": pt.decks, "columns": pt.columns, "seconds": pt.seconds,
            "fronts": pt.fronts, "failures": pt.failures, "step_worst": pt.step_worst,
            "transients_per_entry": pt.per_entry, "anchors": pt.anchors}
