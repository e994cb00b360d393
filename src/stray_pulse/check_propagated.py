# ------------------------------------------------------------------------------------------
# check_propagated.py  Own check of the propagated-noise tables
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import math
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from . import check_immunity as ci
from .bench import node
from .checkrun import (NOT_CHECKABLE, TWO_SIDED, CheckError, Finding, LibUnits, NoiseArc,
                       lib_units, load_noise_classes, noise_arcs, parallel, third, unq)
from .corner import Corner
from .deck import Runner
from .kit import Kit
from .liberty import LibertyError, read
from .pipe import Pool, Tran, TranFailed
from .table import Table, TableError

PROP_VARIABLES = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
PROP_GROUPS = {"VL": ("propagated_noise_height_low", "propagated_noise_width_low"),
               "VH": ("propagated_noise_height_high", "propagated_noise_width_high")}
PROP_LIMIT_PCT = 5.0           # peaks and widths: within 5% of the check's value, or ...
PROP_LIMIT_V = 20e-3           # ... 20 mV for peaks
PROP_LIMIT_S = 2e-12           # ... 2 ps for widths
PROP_WIDTH_FLOOR_V = 20e-3     # widths are judged where the check's peak is at least this
ANCHOR_GRID = 8000             # h_a rounded to vdd/8000 (the build: vdd/8192)
FIT_STEP_DIV = 64              # fit heights h_a - j * vdd/64, j = 1 .. FIT_COUNT
FIT_COUNT = 4
FIT_FLOOR_FRACTION = 1e-4      # a fit height whose peak is under 1e-4 vdd is left out
FIT_LEAST = 2                  # fewer fit heights than this: no width continuation
# "held": W(h) = W(h_a) above the anchor, the output at the unity-gain point (Shepard and
# Narayanan, §3.2.2), the form the build writes; "log" and "linear" with the fitted slope
WIDTH_CONTINUATION = "held"
WIDTH_FORMS = ("held", "log", "linear")
CHECK = "propagated-unseen"


@dataclass
class PropTable:
    """One arc's height (P) and width (W) tables of one noise type, on shared axes.

    Axes in library units: input_noise_width, input_noise_height from 0, load."""
    arc: NoiseArc
    height: Table              # library voltage units
    width: Table               # library time units
    units: LibUnits

    @property
    def groups(self) -> tuple[str, str]:
        return PROP_GROUPS[self.arc.noise]

    @property
    def name(self) -> str:
        return f"{self.arc.cell.split('__')[-1]} {self.arc.pin}->{self.arc.output}"

    def at(self, w_lib: float, h_lib: float, c_lib: float) -> tuple[float, float]:
        """The tables' peak (V) and width (s), interpolated in three axes as OpenSTA does."""
        return (self.height(w_lib, h_lib, c_lib) * self.units.volt_v,
                self.width(w_lib, h_lib, c_lib) * self.units.time_s)

    def where(self, w_lib: float, h_lib: float, c_lib: float) -> str:
        u = self.units
        return (f"{self.name} w={w_lib:.5g} {u.time_unit} h={h_lib * u.volt_v:.5g} V "
                f"load={c_lib:.5g} {self.units.cap_unit}")


# unseen points and limits
def prop_unseen_points(n1: int, n2: int, n3: int) -> list[tuple[int, int, int, int, int, int]]:
    """Points (i, a, j, b, k, c): interval i of width at a/3, j of height at b/3, k of load at c/3.

    A walk m = 0 .. max(n1, n2, n3) - 2 over interval m mod (n - 1) of each axis, at (1/3, 2/3,
    1/3) for even m and (2/3, 1/3, 2/3) for odd m, then the last interval of all three axes at
    all 8 fraction triples; duplicates dropped, order kept. A 10x40x3 table gets 47 points."""
    if min(n1, n2, n3) < 2:
        raise CheckError(f"a {n1}x{n2}x{n3} table has no interval")
    pts = []
    for m in range(max(n1, n2, n3) - 1):
        fa, fb, fc = (1, 2, 1) if m % 2 == 0 else (2, 1, 2)
        pts.append((m % (n1 - 1), fa, m % (n2 - 1), fb, m % (n3 - 1), fc))
    pts += [(n1 - 2, a, n2 - 2, b, n3 - 2, c) for a in (1, 2) for b in (1, 2) for c in (1, 2)]
    return list(dict.fromkeys(pts))


def prop_peak_limit(ref_v: float) -> float:
    return max(PROP_LIMIT_PCT / 100.0 * ref_v, PROP_LIMIT_V)


def prop_width_limit(ref_s: float) -> float:
    return max(PROP_LIMIT_PCT / 100.0 * abs(ref_s), PROP_LIMIT_S)


@dataclass
class PropRef:
    """The check's own peak (V), width (s; None where not measured) and how it was found."""
    peak_v: float
    width_s: float | None
    how: str


def prop_findings(pt: PropTable, w_lib: float, h_lib: float, c_lib: float, position: str,
                  ref: PropRef) -> list[Finding]:
    """Peak and width findings at one point, two-sided; the width not checkable under 20 mV."""
    u = pt.units
    if not (math.isfinite(ref.peak_v) and ref.peak_v >= 0.0):
        raise CheckError(f"{pt.name} {pt.where(w_lib, h_lib, c_lib)}: the check's peak "
                         f"{ref.peak_v:g} V is not a departure")
    peak_t, width_t = pt.at(w_lib, h_lib, c_lib)
    base = f"{pt.where(w_lib, h_lib, c_lib)} ({position}), {ref.how}"
    g_h, g_w = pt.groups
    out = [Finding(CHECK, f"{g_h} {base}", peak_t, ref.peak_v, abs(peak_t - ref.peak_v),
                   prop_peak_limit(ref.peak_v), "V", TWO_SIDED)]
    where_w = f"{g_w} {base}"
    if ref.peak_v < PROP_WIDTH_FLOOR_V:
        out.append(Finding(CHECK, where_w, width_t / u.time_s, 0.0, 0.0,
                           prop_width_limit(0.0) / u.time_s, u.time_unit, NOT_CHECKABLE,
                           f"the check's peak {ref.peak_v * 1e3:.3g} mV under "
                           f"{PROP_WIDTH_FLOOR_V * 1e3:g} mV: a glitch within the peak bound of "
                           f"the rail has no width worth judging"))
        return out
    if ref.width_s is None or not math.isfinite(ref.width_s):
        raise CheckError(f"{where_w}: the check's peak {ref.peak_v:g} V but no width")
    out.append(Finding(CHECK, where_w, width_t / u.time_s, ref.width_s / u.time_s,
                       abs(width_t - ref.width_s) / u.time_s,
                       prop_width_limit(ref.width_s) / u.time_s, u.time_unit, TWO_SIDED))
    return out


# written groups
def _prop_template(lib, name: str):
    for g in lib.get_groups("propagation_lut_template"):
        if g.args and unq(g.args[0]) == name:
            got = tuple(unq(g[v]) if v in g else "" for v in ("variable_1", "variable_2",
                                                                   "variable_3"))
            if got != PROP_VARIABLES:
                raise CheckError(f"propagation_lut_template {name} has variables {got}, not "
                                 f"{PROP_VARIABLES}")
            return g
    raise CheckError(f"no propagation_lut_template named {name}")


def _prop_table(lib, tg, group: str, label: str) -> Table:
    """One propagated group; values as n1 * n2 strings of n3 (index_2 fastest)."""
    gs = tg.get_groups(group)
    if len(gs) != 1:
        raise CheckError(f"{label}: {len(gs)} {group} groups, not one")
    g = gs[0]
    if not g.args:
        raise CheckError(f"{label} {group}: no template named")
    _prop_template(lib, unq(g.args[0]))
    lacking = [x for x in ("index_1", "index_2", "index_3", "values") if x not in g]
    if lacking:
        raise CheckError(f"{label} {group}: no {', '.join(lacking)}")
    try:
        axes = [[float(x) for x in np.asarray(g.get_array(f"index_{n}"), dtype=float).ravel()]
                for n in (1, 2, 3)]
        vals = np.asarray(g.get_array("values"), dtype=float)
    except (TypeError, ValueError, KeyError, IndexError, AttributeError) as exc:
        raise CheckError(f"{label} {group}: index or values garbled: {exc}") from exc
    n1, n2, n3 = (len(a) for a in axes)
    if vals.shape != (n1 * n2, n3):
        raise CheckError(f"{label} {group}: values of shape {vals.shape}, not {n1 * n2} strings "
                         f"of {n3}")
    try:
        return Table(axes, vals.reshape(n1, n2, n3), list(PROP_VARIABLES))
    except TableError as exc:
        raise CheckError(f"{label} {group}: {exc}") from exc


def _prop_sane(pt: PropTable, label: str) -> None:
    """Same axes, index_2 from 0, heights in [0, vdd], no negative width or load."""
    g_h, g_w = pt.groups
    ax_w, ax_h, ax_c = pt.height.axes
    if pt.width.axes != pt.height.axes:
        raise CheckError(f"{label}: {g_h} and {g_w} are not on the same axes")
    if ax_w[0] <= 0 or ax_c[0] < 0:
        raise CheckError(f"{label} {g_h}: widths must be positive and loads not negative")
    if ax_h[0] != 0.0:
        raise CheckError(f"{label} {g_h}: the height axis starts at {ax_h[0]:g}, not 0")
    vdd = pt.units.vdd
    for idx, v in np.ndenumerate(pt.height.values):
        if not 0.0 <= v * pt.units.volt_v <= vdd * (1 + 1e-6):
            raise CheckError(f"{label} {g_h}: value {v:g} at {idx} is not a height in [0, vdd]")
    for idx, v in np.ndenumerate(pt.width.values):
        if v < 0:
            raise CheckError(f"{label} {g_w}: value {v:g} at {idx} is a negative width")


def read_prop_tables(lib_path: Path, corner: Corner, classes_path: Path):
    """Units and every propagated table pair of the written Liberty.

    Which pairs a corner must hold is the manifest's check; here a timing group holds both of a
    noise type's pair or neither."""
    try:
        lib = read(lib_path)
    except LibertyError as exc:
        raise CheckError(str(exc)) from exc
    units = lib_units(lib, corner)
    classes = load_noise_classes(classes_path)
    out = []
    held = tuple(g for pair in PROP_GROUPS.values() for g in pair)
    for tg, arcs in noise_arcs(lib, lib_path, classes, held, bare=[]):
        for noise, (g_h, g_w) in PROP_GROUPS.items():
            a = arcs[noise]
            label = f"{a.cell} {a.pin}->{a.output}"
            there = [g for g in (g_h, g_w) if tg.get_groups(g)]
            if not there:
                continue                      # this pair was not asked for
            if len(there) == 1:
                missing = g_w if there == [g_h] else g_h
                raise CheckError(f"{label}: {there[0]} without {missing}")
            pt = PropTable(a, _prop_table(lib, tg, g_h, label), _prop_table(lib, tg, g_w, label),
                           units)
            _prop_sane(pt, label)
            out.append(pt)
    if not out:
        raise CheckError(f"{lib_path}: no propagated_noise tables")
    return units, out


# own runs: peak and width
@dataclass
class PropRun:
    """One run at h: P (V) and W (s; None where P is under the floor asked for)."""
    h: float
    peak_v: float
    width_s: float | None


def _clamp(x: str) -> str:
    """An ngspice expression of index x clamped into [1, nn - 2], so x - 1 and x + 1 exist."""
    return f"{x} + ({x} lt 1) * (1 - {x}) - ({x} gt nn - 2) * ({x} - nn + 2)"


def width_tran(arc: NoiseArc, vdd: float, w_s: float, c_f: float, h: float, allow: int) -> Tran:
    """check_immunity.tran_of's transient with the samples around the half-level crossings.

    ngspice prints only scalars, so `let` makes the vectors first: pe, the departure from the
    quiet rail, and pos, 1 where pe is past half its sampled extreme. j1 and j2 are the first and
    last samples past it; the three samples around each (clamped inside the run) are printed."""
    base = ci.tran_of(arc, vdd, w_s, c_f, h, allow)
    rail = vdd if arc.out_quiet else 0.0
    sign = -1 if arc.out_quiet else 1
    measures = (f"let pe = {sign} * (v({node(arc.output)}) - {rail!r})",
                "let hs = vecmax(pe) / 2", "let pos = pe gt hs", "let ii = vector(length(time))")
    cross = [("nn", "length(time)"), ("j1", "vecmin(ii + (1 - pos) * nn)"),
             ("j2", "vecmax(ii * pos)"), ("ia", _clamp("j1")), ("ib", _clamp("j2"))]
    for end in ("a", "b"):
        for n, at in enumerate(("-1", "", "+1")):
            cross += [(f"t{end}{n}", f"time[i{end}{at}]"), (f"d{end}{n}", f"pe[i{end}{at}]")]
    return Tran(base.alters, base.tstop, base.tmax, base.values + tuple(cross),
                measures=measures)


def _cross(t0: float, d0: float, t1: float, d1: float, level: float) -> float:
    return t0 + (level - d0) * (t1 - t0) / (d1 - d0)


def width_of(v: dict[str, float], peak_v: float, d_end: float, t_start: float
             ) -> tuple[float | None, str]:
    """(width at peak_v / 2, "") from width_tran's values, or (None, why) if not back by the end.

    The sampled crossings are of half the sampled extreme, so each crossing of peak_v / 2 lies in
    the sample pair at j1 or j2 or the next one inward; anything further is a CheckError."""
    try:
        n, j1, j2 = int(v["nn"]), int(v["j1"]), int(v["j2"])
        ta, da, tb, db = ([v[f"{p}{e}{k}"] for k in range(3)] for p, e in
                          (("t", "a"), ("d", "a"), ("t", "b"), ("d", "b")))
    except KeyError as exc:
        raise CheckError(f"the run printed no {exc}") from exc
    level = peak_v / 2.0
    if not peak_v > 0.0:
        raise CheckError(f"no width of a peak of {peak_v:g} V")
    if j1 < 1:
        raise CheckError("the output starts past its half level")
    if j2 > n - 2 or not d_end < level:
        return None, (f"departure {d_end:.4g} V at the end, not back past the half level "
                      f"{level:.4g} V")
    if not (j1 <= j2 and int(v["ia"]) == j1 and int(v["ib"]) == j2):
        raise CheckError(f"crossing samples {j1}, {j2} of {n} are garbled")
    if da[1] >= level:
        t_a = _cross(ta[0], da[0], ta[1], da[1], level)
    elif j1 < j2 and da[2] >= level:
        t_a = _cross(ta[1], da[1], ta[2], da[2], level)
    else:
        raise CheckError(f"the half level {level:.6g} V lies more than one sample past the "
                         f"sampled one at the first crossing")
    if db[1] >= level:
        t_b = _cross(tb[1], db[1], tb[2], db[2], level)
    elif j2 > j1 and db[0] >= level:
        t_b = _cross(tb[0], db[0], tb[1], db[1], level)
    else:
        raise CheckError(f"the half level {level:.6g} V lies more than one sample past the "
                         f"sampled one at the last crossing")
    if not t_start * (1 - 1e-9) <= t_a < t_b:
        raise CheckError(f"crossings at {t_a:g} s and {t_b:g} s are not in order after the pulse "
                         f"start {t_start:g} s")
    return t_b - t_a, ""


class PropRuns:
    """Transients of one table pair: P(h) for the search, and runs with their width."""

    def __init__(self, session, arc: NoiseArc, vdd: float, label: str):
        self.session = session
        self.arc = arc
        self.vdd = vdd
        self.label = label
        self.table_runs = ci.TableRuns(session, arc, vdd, label)

    def peak(self, w_s: float, c_f: float, h: float) -> float:
        return self.table_runs.peak(w_s, c_f, h)

    def run(self, w_s: float, c_f: float, h: float, floor: float) -> PropRun:
        """P at h and, where P is at least `floor`, W; the window grows through ALLOWS."""
        at = f"{self.label} w={w_s:.5g} s load={c_f:.5g} F h={h:.6g} V"
        why = ""
        for allow in ci.ALLOWS:
            tran = width_tran(self.arc, self.vdd, w_s, c_f, h, allow)
            try:
                v = self.session.run(tran)
            except TranFailed as exc:
                raise CheckError(f"{at}: {exc}") from exc
            missing = [n for n, _ in tran.values if n not in v]
            if missing:
                raise CheckError(f"{at}: the run printed {len(tran.values) - len(missing)} of the "
                                 f"{len(tran.values)} values asked, no {', '.join(missing)}")
            try:
                p, passed, why = ci.read_run(self.arc, self.vdd, h, v)
                peak = max(0.0, p)
                if peak < floor:
                    if passed:
                        return PropRun(h, peak, None)
                    continue
                rail, sign = (self.vdd, -1.0) if self.arc.out_quiet else (0.0, 1.0)
                t0 = ci.window(w_s, allow)[0]
                width, why = width_of(v, peak, sign * (v["vend"] - rail), t0)
            except CheckError as exc:
                raise CheckError(f"{at}: {exc}") from exc
            if width is not None:
                return PropRun(h, peak, width)
        raise CheckError(f"{at}: the output has not come back after {ci.ALLOWS[-1]} widths "
                         f"({why})")


@contextmanager
def open_runs(kit: Kit, corner: Corner, runner: Runner, pt: PropTable, label: str):
    """One pool of check_glitch_circuit.sp sessions, shared by a table pair's columns."""
    load0 = pt.height.axes[2][0] * pt.units.cap_f
    g, inc = ci.circuit(kit, corner, pt.arc, pt.units.vdd, load0)
    with Pool(runner, label, "check_glitch_circuit.sp", g, inc) as pool:
        yield PropRuns(pool, pt.arc, pt.units.vdd, label)


# anchor and continuation
@dataclass
class Anchor:
    """h_a (None: every height direct) and s_a, with how they were found."""
    h: float | None
    slope: float
    how: str


def anchor_of(u: ci.Unity, vdd: float) -> Anchor:
    """Anchor from the check's search.

    At a unity-gain point, false position in the final bracket rounded to vdd/8000 (its upper end
    where the bracket starts at 0), s_a = 1. Without one, the largest slope and its height if
    inside the rails, else no continuation."""
    step = vdd / ci.CHECK_GRID
    if u.found:
        h_hi, h_lo = u.height, u.height - step
        if h_lo <= 1e-12 * vdd:
            return Anchor(h_hi, 1.0, f"continued at unity gain from h_a = {h_hi:.5g} V (the "
                                     f"bracket starts at 0)")
        s_lo, s_hi = u.below, u.slope
        if s_lo is None or not s_lo < 1.0 <= s_hi:
            raise CheckError(f"the bracket [{h_lo:.5g}, {h_hi:.5g}] V has slopes {s_lo}, "
                             f"{s_hi}: not one under 1 and one at least 1")
        raw = h_lo + (1.0 - s_lo) / (s_hi - s_lo) * (h_hi - h_lo)
        grid = vdd / ANCHOR_GRID
        h_a = round(raw / grid) * grid
        return Anchor(h_a, 1.0, f"continued at unity gain from h_a = {h_a:.5g} V")
    k = round(u.height / step)
    if k <= 0 or k >= ci.CHECK_GRID:
        return Anchor(None, u.slope, f"direct run (no unity-gain point within the rails, the "
                                     f"largest slope {u.slope:.4f} at {u.height:.4g} V)")
    return Anchor(u.height, u.slope, f"continued with the largest slope {u.slope:.4f} from "
                                     f"h_a = {u.height:.5g} V (no unity-gain point within the "
                                     f"rails)")


def fit_heights(h_a: float, vdd: float) -> list[float]:
    """h_a - j * vdd/64, j = 1 .. 4, those above 0."""
    return [h_a - j * vdd / FIT_STEP_DIV for j in range(1, FIT_COUNT + 1)
            if h_a - j * vdd / FIT_STEP_DIV > 1e-12 * vdd]


def lsq_slope(xs: list[float], ys: list[float]) -> float:
    """Ordinary least-squares slope of ys on xs."""
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    return (sum((x - mx) * (y - my) for x, y in zip(xs, ys)) /
            sum((x - mx) ** 2 for x in xs))


@dataclass
class Continuation:
    """Column above its anchor; b per volt, of ln W ("log") or of W in s ("linear")."""
    h_a: float
    p_a: float
    s_a: float
    w_a: float
    b: float
    form: str
    fit: list[float]           # the fit heights used

    def peak(self, h: float) -> float:
        return self.p_a + self.s_a * (h - self.h_a)

    def width(self, h: float) -> float:
        if self.form == "held":
            return self.w_a
        if self.form == "log":
            return self.w_a * math.exp(self.b * (h - self.h_a))
        return self.w_a + self.b * (h - self.h_a)


def continuation_of(anchor: Anchor, base: PropRun, fit: list[PropRun], vdd: float,
                    form: str) -> Continuation:
    """Continuation from the anchor run `base` and the fit runs.

    Leaving the physical range by vdd (a peak past vdd, a linear width at or below 0) is a
    CheckError naming where, never floored."""
    if form not in WIDTH_FORMS:
        raise CheckError(f"width continuation '{form}' is none of {', '.join(WIDTH_FORMS)}")
    if anchor.h is None or abs(base.h - anchor.h) > 1e-12:
        raise CheckError("the anchor run is not at the anchor")
    if base.width_s is None or not base.width_s > 0.0:
        raise CheckError(f"no width at the anchor h_a = {anchor.h:.5g} V (peak "
                         f"{base.peak_v:.4g} V)")
    used = [r for r in fit if r.h > 0.0 and r.peak_v >= FIT_FLOOR_FRACTION * vdd]
    if form == "held":
        used = []
    elif len(used) < FIT_LEAST:
        raise CheckError(f"no width continuation from h_a = {anchor.h:.5g} V: "
                         f"{len(used)} fit height(s) of {FIT_COUNT} with a peak of at least "
                         f"{FIT_FLOOR_FRACTION:g} vdd, not {FIT_LEAST}")
    for r in used:
        if r.width_s is None or not r.width_s > 0.0:
            raise CheckError(f"the fit run at {r.h:.5g} V has no width")
    xs = [r.h for r in used]
    ys = [math.log(r.width_s) if form == "log" else r.width_s for r in used]
    c = Continuation(anchor.h, base.peak_v, anchor.slope, base.width_s,
                     lsq_slope(xs, ys) if used else 0.0, form, xs)
    if c.peak(vdd) > vdd:
        at = f"at h = {anchor.h + (vdd - c.p_a) / c.s_a:.5g} V" if c.s_a > 0 else "at h_a"
        raise CheckError(f"the peak continued from h_a = {anchor.h:.5g} V (P = {c.p_a:.5g} V, "
                         f"slope {c.s_a:.4g}) reaches vdd {at}: past the rails below vdd")
    if form == "linear" and c.width(vdd) <= 0.0:
        h_0 = anchor.h - c.w_a / c.b
        raise CheckError(f"the linear width continued from h_a = {anchor.h:.5g} V (W = "
                         f"{c.w_a:.5g} s, slope {c.b:.5g} s/V) reaches 0 at h = {h_0:.5g} V, "
                         f"below vdd")
    return c


class PropColumn:
    """One column (w, load): its own search, runs cached by height, its value at any height."""

    def __init__(self, peak: Callable[[float], float], run: Callable[[float, float], PropRun],
                 vdd: float, form: str | None = None):
        self.curve = ci.Curve(peak, vdd)
        self._run = run
        self.vdd = vdd
        self.form = form or WIDTH_CONTINUATION
        self.runs: dict[float, PropRun] = {}
        self._anchor: Anchor | None = None
        self._cont: Continuation | None = None

    def run(self, h: float, floor: float) -> PropRun:
        key = round(h, 12)
        r = self.runs.get(key)
        if r is None or (r.width_s is None and r.peak_v >= floor):
            r = self._run(h, floor)
            self.runs[key] = r
        return r

    def anchor(self) -> Anchor:
        if self._anchor is None:
            self._anchor = anchor_of(ci.unity_point(self.curve), self.vdd)
        return self._anchor

    def continuation(self) -> Continuation:
        if self._cont is None:
            a = self.anchor()
            floor = FIT_FLOOR_FRACTION * self.vdd
            base = self.run(a.h, floor)
            fit = ([] if self.form == "held" else
                   [self.run(h, floor) for h in fit_heights(a.h, self.vdd)])
            self._cont = continuation_of(a, base, fit, self.vdd, self.form)
        return self._cont

    def reference(self, h: float) -> PropRef:
        """Value at h: the direct run at or below h_a, the continuation above."""
        a = self.anchor()
        if a.h is None or h <= a.h + 1e-12:
            r = self.run(h, PROP_WIDTH_FLOOR_V)
            how = a.how if a.h is None else f"direct run, at or below h_a = {a.h:.5g} V"
            return PropRef(r.peak_v, r.width_s, how)
        c = self.continuation()
        return PropRef(c.peak(h), c.width(h), a.how + f", {c.form} width")


# check
@dataclass
class PlanPoint:
    """One unseen point in library units and SI, with its intervals and fractions."""
    w_lib: float
    h_lib: float
    c_lib: float
    w_s: float
    h_v: float
    c_f: float
    position: str


def prop_plan(pt: PropTable) -> list[PlanPoint]:
    """The unseen points of one table pair."""
    ax_w, ax_h, ax_c = pt.height.axes
    u = pt.units
    plan = []
    for i, a, j, b, k, c in prop_unseen_points(len(ax_w), len(ax_h), len(ax_c)):
        w, h, cl = third(ax_w, i, a), third(ax_h, j, b), third(ax_c, k, c)
        pos = (f"{a}/3 of width interval {i}, {b}/3 of height interval {j}, "
               f"{c}/3 of load interval {k}")
        plan.append(PlanPoint(w, h, cl, w * u.time_s, h * u.volt_v, cl * u.cap_f, pos))
    return plan


def columns(plan: list[PlanPoint]) -> dict[tuple[float, float], list[int]]:
    """Point indices grouped by column (w, load), in order."""
    out: dict[tuple[float, float], list[int]] = {}
    for n, p in enumerate(plan):
        out.setdefault((p.w_s, p.c_f), []).append(n)
    return out


def _column_job(runs, pt: PropTable, plan: list[PlanPoint], w_s: float, c_f: float,
                idx: list[int]) -> list[tuple[int, PropRef]]:
    col = PropColumn(lambda h: runs.peak(w_s, c_f, h),
                     lambda h, floor: runs.run(w_s, c_f, h, floor), pt.units.vdd)
    try:
        return [(n, col.reference(plan[n].h_v)) for n in idx]
    except CheckError as exc:
        u = pt.units
        raise CheckError(f"{pt.name} {pt.groups[0]} column w={w_s / u.time_s:.5g} {u.time_unit} "
                         f"load={c_f / u.cap_f:.5g} {u.cap_unit}: {exc}") from exc


def _prop_check_table(kit: Kit, corner: Corner, runner: Runner, pt: PropTable,
                      label: str) -> list[Finding]:
    plan = prop_plan(pt)
    with open_runs(kit, corner, runner, pt, label) as runs:
        parts = parallel(runner, [(_column_job, (runs, pt, plan, w, c, idx))
                                  for (w, c), idx in columns(plan).items()])
    refs = dict(x for part in parts for x in part)
    if len(refs) != len(plan):
        raise CheckError(f"{label}: {len(refs)} of {len(plan)} points have a value")
    return [f for n, p in enumerate(plan)
            for f in prop_findings(pt, p.w_lib, p.h_lib, p.c_lib, p.position, refs[n])]


def check_propagated_unseen(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                            classes_path: Path) -> list[Finding]:
    """Findings at the unseen points of every propagated table pair (a gate)."""
    units, tables = read_prop_tables(lib_path, corner, classes_path)
    jobs = [(_prop_check_table,
             (kit, corner, runner, pt, f"{pt.name} {pt.arc.noise} propagated-unseen"))
            for pt in tables]
    return [f for part in parallel(runner, jobs) for f in part]
