# ------------------------------------------------------------------------------------------
# check_immunity.py  Own checks of the noise-immunity tables
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from .bench import node
from .checkrun import (GROUP_OF, NOT_CHECKABLE, ONE_SIDED, TWO_SIDED, CheckError, Finding,
                       LibUnits, NoiseArc, cell_netlist, lib_units, load_noise_classes,
                       noise_arcs, parallel, third, unq)
from .corner import Corner
from .deck import Runner
from .kit import Kit
from .liberty import LibertyError, read, table_of
from .pipe import Session, Tran, TranFailed
from .table import Table, TableError

# the check's own constants
# grid, slope and search
CHECK_GRID = 1000              # heights k * vdd / 1000
CHECK_DELTA_V = 0.006          # the slope: two transients at h - 3 mV and h + 3 mV
SWEEP_STEPS = 40               # the sweep from 0: every vdd/25 (40 grid steps)
FINE_STEPS = 5                 # the band sweep and the steps down: every vdd/200
BAND_FLOOR = 0.4               # a secant local maximum at least this is swept again finer
MAX_BISECT = 10                # 1000 grid steps close in ten halvings
MAX_GOLDEN = 14                # golden-section probes for the largest slope
MAX_STEP_DOWN = 16             # vdd/200 steps down from a lower end whose slope reaches 1
GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0

# run window
TMAX_DIV = 50                  # tmax = max(1 ps, w/50)
TMAX_FLOOR_S = 1e-12
T0_STEPS = 10                  # the pulse starts after 10 steps of tmax
ALLOWS = (2, 16, 128, 1024)    # widths after the pulse base: the first window and its retries
END_BACK_SHARE = 0.5           # passed its extreme: back by half the peak departure ...
QUIET_FRACTION = 0.01          # ... or within 1% of vdd of its rail; h = 0 likewise
VIN_TOL_FRACTION = 1e-5        # the input's read-back extreme: the pulse asked for, to vdd/1e5
CHECK_OPTIONS = "reltol=1e-4"

# limits and the width check
LIMIT_PCT = 5.0                # heights: max(5% of the direct height, 20 mV)
LIMIT_V = 0.020
WIDTH_LIMIT_PCT = 5.0          # widths: |w' - w| at most 5% of w
FLAT_STEPS = 2                 # checkable: a 5% width change moves the table by 2 grid steps
NEAR = 0.05                    # the width bracket [0.95 w, 1.05 w] ...
NEAR_HALVINGS = 1              # ... halved once: ratio 1.0513; the 5% verdict is the bracket's
WIDE = 2.0                     # widened to [w/2, 2w] where its ends do not behave
MAX_WIDE_HALVINGS = 8          # to the same ratio from [w/2, 0.95 w] or [1.05 w, 2 w]: 6
NOISE_VARIABLES = ("input_noise_width", "total_output_net_capacitance")
UNSEEN, WIDTH = "immunity-unseen", "immunity-width"


def grid_h(k: int, vdd: float) -> float:
    return k * vdd / CHECK_GRID


def height_limit(direct_v: float) -> float:
    return max(LIMIT_PCT / 100.0 * direct_v, LIMIT_V)


# P(h) and the search on it
class Curve:
    """P(h) at one (width, load): each height one measured transient, kept once measured."""

    def __init__(self, peak: Callable[[float], float], vdd: float, delta: float = CHECK_DELTA_V):
        self.peak = peak
        self.vdd = vdd
        self.delta = delta
        self.seen: dict[float, float] = {}

    def P(self, h: float) -> float:
        key = round(h, 12)
        if key not in self.seen:
            self.seen[key] = float(self.peak(h))
        return self.seen[key]

    def h(self, k: int) -> float:
        return grid_h(k, self.vdd)

    def slope(self, h: float) -> float:
        """dP/dh at h: the central difference of two transients CHECK_DELTA_V apart."""
        return (self.P(h + self.delta / 2) - self.P(h - self.delta / 2)) / self.delta

    def slope_k(self, k: int) -> float:
        return self.slope(self.h(k))

    def secant(self, a: float, b: float) -> float:
        return (self.P(b) - self.P(a)) / (b - a)


@dataclass
class Unity:
    """The check's result at one (width, load). found: the failing height (grid), the slope there
    (>= 1) and one grid step lower (< 1). Not found (no unity-gain point within the rails): the
    largest slope seen and its height."""
    found: bool
    height: float
    slope: float
    below: float | None = None
    notes: list[str] = field(default_factory=list)

    def why_none(self) -> str:
        return (f"the check finds no unity-gain point within the rails (largest slope "
                f"{self.slope:.4f} at {self.height:.4f} V)")


@dataclass
class Sweep:
    """Sweep points (grid k; a top that is not on the grid as a float height) and the index of
    the first interval whose secant reaches 1, or None."""
    pts: list[float]               # heights, rising
    sec: list[float]               # secant of each interval
    first: int | None
    refined: set[int] = field(default_factory=set)   # coarse intervals swept again finer


def _below_top(curve: Curve, k: int, top: float) -> bool:
    """A sweep point kept below `top`: h = 0, or at least CHECK_DELTA_V below it. A secant over
    a shorter span reads the runs' numerical noise, and a secant >= 1 is taken as a crossing."""
    h = curve.h(k)
    return k == 0 or h <= top - CHECK_DELTA_V + 1e-12


def _heights(curve: Curve, ks: list[int], top: float) -> list[float]:
    hs = [curve.h(k) for k in ks if curve.h(k) < top - 1e-12 and _below_top(curve, k, top)]
    return hs + [top]


def _secants(curve: Curve, pts: list[float]) -> list[float]:
    return [curve.secant(a, b) for a, b in zip(pts, pts[1:])]


def _first_one(sec: list[float]) -> int | None:
    for j, s in enumerate(sec):
        if s >= 1.0:
            return j
    return None


def _band(sec: list[float], below: int) -> list[int]:
    """Intervals below `below` whose secant is a local maximum of at least BAND_FLOOR (above
    the one before, not below the one after)."""
    out = []
    for j in range(below):
        up = j == 0 or sec[j] > sec[j - 1]
        down = j + 1 >= len(sec) or sec[j] >= sec[j + 1]
        if sec[j] >= BAND_FLOOR and up and down:
            out.append(j)
    return out


def _fine(curve: Curve, pts: list[float], js: list[int], top: float) -> list[float]:
    """The sweep points and every vdd/200 over the intervals j - 1, j, j + 1 of each j in js."""
    new = {round(h, 12): h for h in pts}
    for j in js:
        a, b = pts[max(j - 1, 0)], pts[min(j + 2, len(pts) - 1)]
        k0 = math.ceil(a * CHECK_GRID / curve.vdd - 1e-9)
        k1 = math.floor(b * CHECK_GRID / curve.vdd + 1e-9)
        for k in range(k0, k1 + 1, 1):
            # the top is in pts already
            if k % FINE_STEPS == 0 and _below_top(curve, k, top):
                new.setdefault(round(curve.h(k), 12), curve.h(k))
    return sorted(new.values())


def sweep(curve: Curve, top: float) -> Sweep:
    """From 0 every vdd/25 up to `top` (included), stopping at the first secant >= 1; then the
    band rule on the secants below it."""
    # coarse sweep
    top_k = math.floor(top * CHECK_GRID / curve.vdd + 1e-9)
    coarse = _heights(curve, list(range(0, top_k + 1, SWEEP_STEPS)), top)
    pts, sec = [coarse[0]], []
    for h in coarse[1:]:
        pts.append(h)
        sec.append(curve.secant(pts[-2], h))
        if sec[-1] >= 1.0:
            break
    # band rule
    first = _first_one(sec)
    js = _band(sec, len(sec) if first is None else first)
    if not js:
        return Sweep(pts, sec, first)
    merged = _fine(curve, pts, js, top)
    sec2 = _secants(curve, merged)
    return Sweep(merged, sec2, _first_one(sec2), set(js))


def _largest_slope(curve: Curve, k_lo: int, k_hi: int, stop_at_one: bool) -> tuple[int, float]:
    """The grid point of largest slope in [k_lo, k_hi] by golden sections (a slope with one
    maximum there), then every grid point of the last few; with stop_at_one, the lowest probe
    whose slope reaches 1 as soon as one does."""
    seen: dict[int, float] = {}

    def s(k: int) -> float:
        if k not in seen:
            seen[k] = curve.slope_k(k)
        return seen[k]

    def hit() -> tuple[int, float] | None:
        ones = sorted(k for k, v in seen.items() if v >= 1.0)
        return (ones[0], seen[ones[0]]) if stop_at_one and ones else None

    # golden sections
    a, b = k_lo, k_hi
    probes = 0
    while b - a > 4:
        if probes >= MAX_GOLDEN:
            raise CheckError(f"the largest slope in [{k_lo}, {k_hi}] x vdd/{CHECK_GRID} is not "
                             f"found within {MAX_GOLDEN} golden-section steps ([{a}, {b}] left)")
        span = b - a
        c = a + round((1.0 - GOLDEN) * span)
        d = a + round(GOLDEN * span)
        if d <= c:
            d = c + 1
        s(c), s(d)
        probes += 1
        if hit():
            return hit()
        if seen[c] < seen[d]:
            a = c
        else:
            b = d
    # every point of the last few
    for k in range(a, b + 1):
        s(k)
        if hit():
            return hit()
    k = max(seen, key=lambda x: (seen[x], -x))
    return k, seen[k]


def _bracket(curve: Curve, k_a: int, k_b: int, notes: list[str]) -> Unity:
    """The crossing in [k_a, k_b], whose secant (or a probe inside) reached 1, bisected to one
    grid step."""
    # upper end: slope >= 1
    s_hi = curve.slope_k(k_b)
    if s_hi >= 1.0:
        hi = k_b
    else:
        hi, s_hi = _largest_slope(curve, k_a, k_b, stop_at_one=True)
        if s_hi < 1.0:
            raise CheckError(f"the secant over [{curve.h(k_a):.4f}, {curve.h(k_b):.4f}] V reaches "
                             f"1 but no slope probed inside does (largest {s_hi:.4f} at "
                             f"{curve.h(hi):.4f} V)")
        notes.append(f"slope reaches 1 inside [{curve.h(k_a):.4f}, {curve.h(k_b):.4f}] V only")
    # lower end: slope < 1, stepped down
    lo = min(k_a, hi - 1)
    n = 0
    while curve.slope_k(lo) >= 1.0:
        if lo <= 0:
            raise CheckError("the slope reaches 1 at h = 0: no quiet input to fail from")
        if n >= MAX_STEP_DOWN:
            raise CheckError(f"the slope stays at least 1 over {MAX_STEP_DOWN} steps of "
                             f"vdd/{CHECK_GRID // FINE_STEPS} down to {curve.h(lo):.4f} V")
        hi, lo, n = lo, max(lo - FINE_STEPS, 0), n + 1
    if n:
        notes.append(f"lower end stepped down {n} x vdd/{CHECK_GRID // FINE_STEPS}")
    # bisection
    halvings = 0
    while hi - lo > 1:
        if halvings >= MAX_BISECT:
            raise CheckError(f"bisection left [{lo}, {hi}] after {MAX_BISECT} halvings")
        m = (lo + hi) // 2
        if curve.slope_k(m) >= 1.0:
            hi = m
        else:
            lo = m
        halvings += 1
    return Unity(True, curve.h(hi), curve.slope_k(hi), curve.slope_k(lo), notes)


def _k(curve: Curve, h: float) -> int:
    k = round(h * CHECK_GRID / curve.vdd)
    if abs(curve.h(k) - h) > 1e-9:
        raise CheckError(f"{h} V is not on the check's grid")
    return k


def unity_point(curve: Curve) -> Unity:
    """The check's failing height at one (width, load): the first unity-gain point of P(h) on
    its grid, or none within the rails."""
    curve.P(0.0)                                   # quiet run first
    sw = sweep(curve, curve.vdd)
    notes = [f"band swept again every vdd/{CHECK_GRID // FINE_STEPS} around "
             f"{sorted(sw.refined)}"] if sw.refined else []
    if sw.first is not None:
        return _bracket(curve, _k(curve, sw.pts[sw.first]), _k(curve, sw.pts[sw.first + 1]),
                        notes)
    # no crossing: largest secant swept finer
    m = max(range(len(sw.sec)), key=lambda j: (sw.sec[j], -j))
    pts = sw.pts
    if any(pts[j + 1] - pts[j] > grid_h(FINE_STEPS, curve.vdd) + 1e-12
           for j in range(max(m - 1, 0), min(m + 2, len(pts) - 1))):
        pts = _fine(curve, pts, [m], curve.vdd)
        sec = _secants(curve, pts)
        j1 = _first_one(sec)
        if j1 is not None:
            return _bracket(curve, _k(curve, pts[j1]), _k(curve, pts[j1 + 1]),
                            notes + ["a secant reaches 1 around the largest secant swept finer"])
        m = max(range(len(sec)), key=lambda j: (sec[j], -j))
    # largest slope around it
    a, b = _k(curve, pts[max(m - 1, 0)]), _k(curve, pts[min(m + 2, len(pts) - 1)])
    k, s = _largest_slope(curve, a, b, stop_at_one=True)
    if s >= 1.0:
        lo = max(k - FINE_STEPS, 0)
        return _bracket(curve, lo, k, notes + [f"the largest slope reaches 1 at {curve.h(k):.4f} V"])
    if k == CHECK_GRID:
        notes.append("the slope rises to the end: vdd")
    return Unity(False, curve.h(k), s, None, notes)


def fails_at(curve: Curve, h: float) -> tuple[bool, str]:
    """Whether a unity-gain point lies at or below h: a slope >= 1 at h proves one; else the
    sweep from 0 up to h with the band rule decides."""
    curve.P(0.0)                                   # quiet run first
    s = curve.slope(h)
    if s >= 1.0:
        return True, f"slope {s:.4f} at {h:.4f} V"
    sw = sweep(curve, h)
    if sw.first is not None:
        return True, (f"secant {sw.sec[sw.first]:.4f} over [{sw.pts[sw.first]:.4f}, "
                      f"{sw.pts[sw.first + 1]:.4f}] V")
    return False, f"slope {s:.4f} at {h:.4f} V, largest secant below {max(sw.sec):.4f}"


# the written tables
@dataclass
class NoiseTable:
    arc: NoiseArc
    table: Table                # index_1 widths, index_2 loads, values heights: library units
    units: LibUnits

    @property
    def widths_s(self) -> list[float]:
        return [w * self.units.time_s for w in self.table.axes[0]]

    @property
    def loads_f(self) -> list[float]:
        return [c * self.units.cap_f for c in self.table.axes[1]]

    def height_v(self, i: int, j: int) -> float:
        return float(self.table.values[i, j]) * self.units.volt_v

    def clipped(self, i: int, j: int) -> bool:
        """An entry written as vdd."""
        return is_clipped(self.height_v(i, j), self.units.vdd)

    def at(self, w_lib: float, c_lib: float) -> float:
        """The table's height in volts, interpolated as OpenSTA does (table.Table)."""
        return self.table(w_lib, c_lib) * self.units.volt_v

    def where(self, w_lib: float, c_lib: float) -> str:
        return (f"{self.arc.name} w={w_lib:.5g} {self.units.time_unit} "
                f"load={c_lib:.5g} {self.units.cap_unit}")


def is_clipped(h_v: float, vdd: float) -> bool:
    return abs(h_v - vdd) <= 1e-6 * vdd


def _noise_template(lib, name: str):
    for g in lib.get_groups("noise_lut_template"):
        if g.args and unq(g.args[0]) == name:
            got = tuple(unq(g[v]) if v in g else "" for v in ("variable_1", "variable_2"))
            if got != NOISE_VARIABLES:
                raise CheckError(f"noise_lut_template {name} has variables {got}, not {NOISE_VARIABLES}")
            return g
    raise CheckError(f"no noise_lut_template named {name}")


def read_noise_tables(lib_path: Path, corner: Corner, classes_path: Path,
                      bare: list | None = None):
    """(units, tables): every noise_immunity table of the written Liberty with its arc. A cell
    with none goes to `bare` (without it, a CheckError); any other defect is a CheckError naming
    cell, pin and group."""
    try:
        lib = read(lib_path)
    except LibertyError as exc:
        raise CheckError(f"{lib_path}: {exc}") from exc
    units = lib_units(lib, corner)
    classes = load_noise_classes(classes_path)
    # both groups, each once, on a noise template
    tables = []
    for tg, arcs in noise_arcs(lib, lib_path, classes, tuple(GROUP_OF.values()), bare):
        for noise, group in GROUP_OF.items():
            a = arcs[noise]
            gs = tg.get_groups(group)
            if len(gs) != 1:
                raise CheckError(f"{a.cell} {a.pin}->{a.output}: {len(gs)} {group} groups, not one")
            if not gs[0].args:
                raise CheckError(f"{a.cell} {a.pin}->{a.output} {group}: no template named")
            try:
                _noise_template(lib, unq(gs[0].args[0]))
            except CheckError as exc:
                raise CheckError(f"{a.cell} {a.pin}->{a.output} {group}: {exc}") from exc
            try:
                t = table_of(tg, group)
            except (LibertyError, TableError, ValueError, TypeError, KeyError) as exc:
                raise CheckError(f"{a.cell} {a.pin}->{a.output} {group}: {exc}") from exc
            # heights in (0, vdd]
            nt = NoiseTable(a, t, units)
            _sane(nt)
            tables.append(nt)
    if not tables:
        raise CheckError(f"{lib_path}: no noise_immunity tables")
    return units, tables


def _sane(nt: NoiseTable) -> None:
    if nt.table.axes[0][0] <= 0 or nt.table.axes[1][0] < 0:
        raise CheckError(f"{nt.arc.name}: widths must be positive and loads not negative")
    vdd = nt.units.vdd
    for (i, j), v in np.ndenumerate(nt.table.values):
        h = v * nt.units.volt_v
        if not 0.0 < h <= vdd * (1 + 1e-6):
            raise CheckError(f"{nt.arc.name}: value {v:g} at ({i}, {j}) is not a height in (0, vdd]")


# the runs: one session per table
def window(w_s: float, allow: float) -> tuple[float, float, float, float, float]:
    """(t0, t_peak, t_end of the base, tstop, tmax) of one transient."""
    tmx = max(TMAX_FLOOR_S, w_s / TMAX_DIV)
    t0 = T0_STEPS * tmx
    return t0, t0 + w_s, t0 + 2 * w_s, t0 + 2 * w_s + allow * w_s, tmx


def tran_of(arc: NoiseArc, vdd: float, w_s: float, c_f: float, h: float, allow: float) -> Tran:
    """One transient: the load, the triangle on the related pin, and the values read back."""
    t0, tp, t2, tstop, tmx = window(w_s, allow)
    q_in = 0.0 if arc.noise == "VL" else vdd
    vp = q_in + h if arc.noise == "VL" else q_in - h
    out, pin = node(arc.output), node(arc.pin)
    return Tran((f"alter cload = {c_f:.9e}",
                 f"alter @v_{arc.pin.lower()}[pwl] = [ 0 {q_in!r} {t0:.9e} {q_in!r} {tp:.9e} "
                 f"{vp:.9e} {t2:.9e} {q_in!r} ]"),
                tstop, tmx,
                (("ext", f"{'vecmin' if arc.out_quiet else 'vecmax'}(v({out}))"),
                 ("vend", f"v({out})[length(time)-1]"),
                 ("vin", f"{'vecmax' if arc.noise == 'VL' else 'vecmin'}(v({pin}))"),
                 # sampled extreme's index and neighbours
                 ("kx", f"vecmax((v({out}) eq ext) * vector(length(time)))"),
                 ("kl", "kx - 1 + (kx eq 0)"), ("kr", "kx + 1 - (kx eq (length(time) - 1))"),
                 # each by its index
                 ("yl", f"v({out})[kl]"), ("yr", f"v({out})[kr]"),
                 ("tl", "time[kl]"), ("tx", "time[kx]"), ("tr", "time[kr]")))


def extreme(v: dict[str, float]) -> float:
    """Output's extreme from the quadratic through the sampled extreme and its neighbours, else
    the sampled extreme. A slope over 6 mV needs the peak, not the nearest sample."""
    if not (v["kl"] < v["kx"] < v["kr"]):
        return v["ext"]
    # Times relative to the sampled extreme's keep the coefficients well scaled.
    xs = (v["tl"] - v["tx"], 0.0, v["tr"] - v["tx"])
    ys = (v["yl"], v["ext"], v["yr"])
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    # Lagrange coefficients
    den = (x0 - x1) * (x0 - x2) * (x1 - x2)
    if den == 0.0:
        return v["ext"]
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / den
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / den
    if a == 0.0:
        return v["ext"]
    # vertex inside the samples
    xv = -b / (2 * a)
    if not (x0 <= xv <= x2):
        return v["ext"]
    c = y1 - a * x1 * x1 - b * x1
    return a * xv * xv + b * xv + c


def read_run(arc: NoiseArc, vdd: float, h: float, v: dict[str, float]) -> tuple[float, bool, str]:
    """(P, passed its extreme, why not) of one transient's values; a missing value or a wrong
    input extreme is a CheckError."""
    try:
        ext, vend, vin = v["ext"], v["vend"], v["vin"]
    except KeyError as exc:
        raise CheckError(f"h = {h:.6g} V: the run printed no {exc}") from exc
    # input's extreme read back
    q_in = 0.0 if arc.noise == "VL" else vdd
    want = q_in + max(h, 0.0) if arc.noise == "VL" else q_in - max(h, 0.0)
    if abs(vin - want) > VIN_TOL_FRACTION * vdd:
        raise CheckError(f"h = {h:.6g} V: the input's extreme is {vin:.6g} V, not the pulse's "
                         f"{want:.6g} V")
    # departure from the rail
    rail = vdd if arc.out_quiet else 0.0
    sign = -1.0 if arc.out_quiet else 1.0
    p = sign * (ext - rail)
    d_end = sign * (vend - rail)
    back = p - d_end
    if "kx" in v:
        try:
            p = sign * (extreme(v) - rail)
        except KeyError as exc:
            raise CheckError(f"h = {h:.6g} V: the run printed no {exc}") from exc
    # quiet run
    if h == 0.0 and (abs(p) > QUIET_FRACTION * vdd or abs(d_end) > QUIET_FRACTION * vdd):
        raise CheckError(f"the quiet run (h = 0) departs {p:.4g} V from the rail, {d_end:.4g} V "
                         f"at the end: more than 1% of vdd (F5)")
    # passed its extreme
    if back >= END_BACK_SHARE * p or abs(d_end) <= QUIET_FRACTION * vdd:
        return p, True, ""
    return p, False, (f"departure {d_end:.4g} V at the end, {back:.4g} V back from the peak "
                      f"{p:.4g} V")


class TableRuns:
    """The transients of one table and one check kind, through one ngspice session."""

    def __init__(self, session, arc: NoiseArc, vdd: float, label: str):
        self.session = session
        self.arc = arc
        self.vdd = vdd
        self.label = label

    def peak(self, w_s: float, c_f: float, h: float) -> float:
        """P(h) at (w, load), with the counted longer windows of ALLOWS."""
        why = ""
        for allow in ALLOWS:
            tran = tran_of(self.arc, self.vdd, w_s, c_f, h, allow)
            try:
                v = self.session.run(tran)
            except TranFailed as exc:
                raise CheckError(f"{self.label} w={w_s:.5g} s load={c_f:.5g} F h={h:.6g} V: "
                                 f"{exc}") from exc
            # Every value asked for: with fewer, the extreme would be read from fewer samples.
            missing = [n for n, _ in tran.values if n not in v]
            if missing:
                raise CheckError(f"{self.label} w={w_s:.5g} s load={c_f:.5g} F h={h:.6g} V: the "
                                 f"run printed {len(tran.values) - len(missing)} of the "
                                 f"{len(tran.values)} values asked, no {', '.join(missing)}")
            try:
                p, passed, why = read_run(self.arc, self.vdd, h, v)
            except CheckError as exc:
                raise CheckError(f"{self.label} w={w_s:.5g} s load={c_f:.5g} F: {exc}") from exc
            if passed:
                return p
        raise CheckError(f"{self.label} w={w_s:.5g} s load={c_f:.5g} F h={h:.6g} V: the output "
                         f"has not passed its extreme after {ALLOWS[-1]} widths ({why})")

    def curve(self, w_s: float, c_f: float) -> Curve:
        return Curve(lambda h: self.peak(w_s, c_f, h), self.vdd)


def circuit(kit: Kit, corner: Corner, arc: NoiseArc, vdd: float,
            load0_f: float) -> tuple[dict[str, str], dict[str, str]]:
    """check_glitch_circuit.sp's globals and includes."""
    netlist, ports = cell_netlist(kit, arc.cell, arc.inputs + [arc.output])
    # quiet sources at the noise classes' levels
    src = []
    for p in arc.inputs:
        if p == arc.pin:
            lvl = 0.0 if arc.noise == "VL" else vdd
        else:
            lvl = vdd if arc.state[p] else 0.0
        src.append(f"v_{p.lower()} {node(p)} 0 pwl(0 {lvl!r} 1 {lvl!r})")
    # deck globals
    models = kit.model_section(corner.process)
    g = {"TITLE": f"{arc.name} at {corner.name}", **models.globals(),
         "TEMP": f"{corner.temp:g}", "OPTIONS": CHECK_OPTIONS,
         "NETLIST": f"{arc.cell}.spice", "VDD": f"{vdd!r}", "SOURCES": "\n".join(src),
         "PORTS": " ".join(node(p) for p in ports), "CELL": arc.cell, "OUT": node(arc.output),
         "SAVE": f"v({node(arc.output)}) v({node(arc.pin)})",
         "LOAD0": f"{load0_f:.9e}"}
    return g, {f"{arc.cell}.spice": netlist, **models.include()}


def _session_job(kit: Kit, corner: Corner, runner: Runner, nt: NoiseTable, kind: str,
                 work: Callable[[TableRuns], list[Finding]]) -> list[Finding]:
    g, inc = circuit(kit, corner, nt.arc, nt.units.vdd, nt.loads_f[0])
    label = f"{nt.arc.name} {kind}"
    with Session(runner, label, "check_glitch_circuit.sp", g, inc) as session:
        return work(TableRuns(session, nt.arc, nt.units.vdd, label))


# immunity-unseen
def unseen_points(n_w: int, n_l: int) -> list[tuple[int, int, int, int]]:
    """Points (i, a, j, b): width interval i at a/3, load interval j at b/3, a and b 1 or 2,
    never a centre."""
    if n_w < 2 or n_l < 2:
        raise CheckError(f"a {n_w}x{n_l} table has no interval")
    # walk over every interval
    pts = []
    for k in range(max(n_w, n_l) - 1):
        a, b = (1, 2) if k % 2 == 0 else (2, 1)
        pts.append((k % (n_w - 1), a, k % (n_l - 1), b))
    # last cell, four fraction pairs
    pts += [(n_w - 2, a, n_l - 2, b) for a in (1, 2) for b in (1, 2)]
    return list(dict.fromkeys(pts))


@dataclass
class UnseenPoint:
    where: str
    w_lib: float
    c_lib: float
    table_v: float
    corner_clipped: bool


def unseen_plan(nt: NoiseTable) -> list[UnseenPoint]:
    ax_w, ax_l = nt.table.axes
    plan = []
    for i, a, j, b in unseen_points(len(ax_w), len(ax_l)):
        w, c = third(ax_w, i, a), third(ax_l, j, b)
        clipped = any(nt.clipped(i + di, j + dj) for di in (0, 1) for dj in (0, 1))
        where = nt.where(w, c) + f" ({a}/3 of width interval {i}, {b}/3 of load interval {j})"
        plan.append(UnseenPoint(where, w, c, nt.at(w, c), clipped))
    return plan


def height_finding(check: str, where: str, table_v: float, u: Unity, corner_clipped: bool,
                   vdd: float, clipped_what: str = "a corner of the interpolation cell"
                   ) -> Finding:
    """A table height against the check's own, within height_limit: one-sided where a corner is
    written as vdd or the check finds no unity-gain point, else two-sided."""
    # no unity-gain point
    if not u.found:
        return Finding(check, where, table_v, vdd, max(0.0, table_v - vdd), height_limit(vdd),
                       "V", ONE_SIDED, u.why_none() + ": no failure to be optimistic about")
    # corner written as vdd
    lim = height_limit(u.height)
    if corner_clipped:
        return Finding(check, where, table_v, u.height, max(0.0, table_v - u.height), lim, "V",
                       ONE_SIDED, f"{clipped_what} is written as vdd: only an optimistic table "
                       "counts")
    return Finding(check, where, table_v, u.height, abs(table_v - u.height), lim, "V")


def _unseen_work(nt: NoiseTable) -> Callable[[TableRuns], list[Finding]]:
    def work(runs: TableRuns) -> list[Finding]:
        u = nt.units
        return [height_finding(UNSEEN, p.where, p.table_v,
                               unity_point(runs.curve(p.w_lib * u.time_s, p.c_lib * u.cap_f)),
                               p.corner_clipped, u.vdd)
                for p in unseen_plan(nt)]
    return work


def check_immunity_unseen(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                          classes_path: Path) -> list[Finding]:
    """immunity-unseen: each table's unseen points, read as OpenSTA interpolates, against the
    check's own search; one ngspice session per table."""
    bare: list[str] = []
    units, tables = read_noise_tables(lib_path, corner, classes_path, bare)
    jobs = [(_session_job, (kit, corner, runner, nt, "unseen", _unseen_work(nt))) for nt in tables]
    return bare_findings(UNSEEN, bare) + [f for part in parallel(runner, jobs) for f in part]


def bare_findings(check: str, bare: list[str]) -> list[Finding]:
    """A cell with no noise_immunity tables, named as not checkable with its reason."""
    return [Finding(check, f"{c.split('__')[-1]}", 0.0, 0.0, 0.0, 1.0, "", NOT_CHECKABLE,
                    "no noise_immunity tables in this library: not among the build's noise "
                    "cells (stray-pulse build --noise-cells)") for c in bare]


# immunity-width
def width_points(n_w: int, n_l: int) -> list[tuple[int, int]]:
    """Grid points (i, j) with i + j even, a checkerboard."""
    return [(i, j) for i in range(n_w) for j in range(n_l) if (i + j) % 2 == 0]


def width_class(nt: NoiseTable, i: int, j: int) -> tuple[str, float]:
    """("checkable" | "clipped head" | "flat tail", dh/dw in V/s from the Liberty's neighbouring
    entries at the same load)."""
    # clipped head
    ws = nt.widths_s
    lo, hi = max(i - 1, 0), min(i + 1, len(ws) - 1)
    if any(nt.clipped(x, j) for x in {lo, i, hi}):
        return "clipped head", float("nan")
    # 5% of the width moves FLAT_STEPS grid steps
    slope = (nt.height_v(hi, j) - nt.height_v(lo, j)) / (ws[hi] - ws[lo])
    if abs(slope) * WIDTH_LIMIT_PCT / 100.0 * ws[i] >= FLAT_STEPS * grid_h(1, nt.units.vdd):
        return "checkable", slope
    return "flat tail", slope


def width_error_pct(w_table: float, w_direct: float) -> float:
    if w_table <= 0:
        raise CheckError(f"table width {w_table} is not positive")
    return 100.0 * abs(w_direct - w_table) / w_table


def width_finding(where: str, w_table: float, w_direct: float, note: str = "") -> Finding:
    return Finding(WIDTH, where, w_table, w_direct, width_error_pct(w_table, w_direct),
                   WIDTH_LIMIT_PCT, "%", TWO_SIDED, note)


def tail_finding(where: str, u_last: Unity, u_twice: Unity) -> Finding:
    """The check's own height at twice the last width against the last, within height_limit;
    without a crossing at either the finding fails."""
    if not (u_last.found and u_twice.found):
        miss = u_last if not u_last.found else u_twice
        return Finding(WIDTH, where, u_twice.height, u_last.height, math.inf,
                       height_limit(u_last.height), "V", TWO_SIDED,
                       miss.why_none() + ": the axis does not end on a settled tail")
    return Finding(WIDTH, where, u_twice.height, u_last.height,
                   abs(u_twice.height - u_last.height), height_limit(u_last.height), "V",
                   TWO_SIDED, "the check's own height at twice the last width against the last")


def _precheck_work(nt: NoiseTable) -> Callable[[TableRuns], list[Finding]]:
    """The pre-check on value of one table."""
    def work(runs: TableRuns) -> list[Finding]:
        u, ws, cs = nt.units, nt.widths_s, nt.loads_f
        ax_w, ax_l = nt.table.axes
        n_w, n_l = len(ax_w), len(ax_l)
        out = []
        # last width, heaviest and lightest loads
        last = {}
        for j in (n_l - 1, 0):
            last[j] = unity_point(runs.curve(ws[-1], cs[j]))
            out.append(height_finding(
                WIDTH, f"{nt.where(ax_w[-1], ax_l[j])} last width (F8 pre-check on value)",
                nt.height_v(n_w - 1, j), last[j], nt.clipped(n_w - 1, j), u.vdd, "the entry"))
        # twice the last width
        twice = unity_point(runs.curve(2 * ws[-1], cs[-1]))
        out.append(tail_finding(f"{nt.where(2 * ax_w[-1], ax_l[-1])} twice the last width (F8 "
                                f"pre-check on value)", last[n_l - 1], twice))
        # first width, lightest load
        first = unity_point(runs.curve(ws[0], cs[0]))
        out.append(height_finding(
            WIDTH, f"{nt.where(ax_w[0], ax_l[0])} first width (F8 pre-check on value)",
            nt.height_v(0, 0), first, nt.clipped(0, 0), u.vdd, "the entry"))
        return out
    return work


def narrowest_failing(fails: Callable[[float], bool], w: float) -> tuple[float, str]:
    """(narrowest width failing at the point's height, note), the geometric middle of the last
    bracket; w/2 where w/2 fails, math.nan where 2w passes."""
    # near bracket
    lo, hi = w * (1 - NEAR), w * (1 + NEAR)
    ratio = ((1 + NEAR) / (1 - NEAR)) ** (1.0 / 2 ** NEAR_HALVINGS)
    f_lo, f_hi = fails(lo), fails(hi)
    note = ""
    # widened where its ends do not behave
    if f_lo:
        lo, hi = w / WIDE, lo
        if fails(lo):
            return w / WIDE, ("fails at the height down to w/2: the narrowest failing width "
                              "lies below")
        note = "the narrow end 0.95 w fails: bracket widened to w/2"
    elif not f_hi:
        lo, hi = hi, w * WIDE
        if not fails(hi):
            return math.nan, "no failure at the height up to 2w"
        note = "the wide end 1.05 w passes: bracket widened to 2w"
    # geometric bisection
    halvings = 0
    while hi / lo > ratio * (1 + 1e-9):
        if halvings >= MAX_WIDE_HALVINGS:
            raise CheckError(f"width bisection left [{lo:.5g}, {hi:.5g}] s after "
                             f"{MAX_WIDE_HALVINGS} halvings")
        m = math.sqrt(lo * hi)
        if fails(m):
            hi = m
        else:
            lo = m
        halvings += 1
    return math.sqrt(lo * hi), note


def width_plan(nt: NoiseTable) -> tuple[list[tuple[int, int, str]], list[Finding]]:
    """(checkable points, findings naming the others as not checkable)."""
    ax_w, ax_l = nt.table.axes
    todo, named = [], []
    for i, j in width_points(len(ax_w), len(ax_l)):
        where = nt.where(ax_w[i], ax_l[j]) + f" (grid {i},{j})"
        kind, slope = width_class(nt, i, j)
        if kind == "checkable":
            todo.append((i, j, where))
            continue
        why = ("clipped head, not checkable" if kind == "clipped head" else
               f"flat tail, not checkable (a 5% width change moves the height "
               f"{abs(slope) * 0.05 * nt.widths_s[i] * 1e3:.3g} mV, under {FLAT_STEPS} x "
               f"vdd/{CHECK_GRID})")
        named.append(Finding(WIDTH, where, ax_w[i], ax_w[i], 0.0, WIDTH_LIMIT_PCT, "%",
                             NOT_CHECKABLE, why))
    return todo, named


def _width_work(nt: NoiseTable, todo: list[tuple[int, int, str]]):
    def work(runs: TableRuns) -> list[Finding]:
        u = nt.units
        out = []
        for i, j, where in todo:
            w, c, h = nt.widths_s[i], nt.loads_f[j], nt.height_v(i, j)
            # narrowest failing width
            w2, note = narrowest_failing(lambda x: fails_at(runs.curve(x, c), h)[0], w)
            if math.isnan(w2) or w2 > w * (1 + NEAR):
                # No failure by 1.05 w and no unity-gain point at w: the entry claims no
                # failure there, so it cannot be optimistic.
                un = unity_point(runs.curve(w, c))
                if not un.found:
                    out.append(Finding(WIDTH, where, w / u.time_s, w / u.time_s, 0.0,
                                       WIDTH_LIMIT_PCT, "%", ONE_SIDED,
                                       un.why_none() + " at this grid point: the cell fails at no "
                                       "height here, so the entry cannot be optimistic"))
                    continue
            # nothing fails up to 2w
            if math.isnan(w2):
                w2, note = w * WIDE, (f"{note}: the narrowest failing width lies beyond (the "
                                      f"check's own height at w is {un.height:.4f} V)")
            out.append(width_finding(where, w / u.time_s, w2 / u.time_s, note))
        return out
    return work


def check_immunity_width(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                         classes_path: Path) -> list[Finding]:
    """immunity-width: the pre-check on value of every table, and only where it passes, the
    narrowest failing width at each checkable point against the axis; one ngspice session per
    table and phase."""
    # pre-check on value
    bare: list[str] = []
    units, tables = read_noise_tables(lib_path, corner, classes_path, bare)
    pre = parallel(runner, [(_session_job, (kit, corner, runner, nt, "F8 pre-check",
                                            _precheck_work(nt))) for nt in tables])
    pre = bare_findings(WIDTH, bare) + [f for part in pre for f in part]
    if not all(f.ok for f in pre):
        return pre
    # width searches
    jobs, named = [], []
    for nt in tables:
        todo, nc = width_plan(nt)
        if not todo:
            # no checkable point: cannot run
            raise CheckError(f"{nt.arc.name}: no checkable point among {len(nc)} grid points")
        named += nc
        jobs.append((_session_job, (kit, corner, runner, nt, "width", _width_work(nt, todo))))
    return pre + named + [f for part in parallel(runner, jobs) for f in part]
