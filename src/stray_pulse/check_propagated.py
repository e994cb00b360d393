"""The own check of the propagated-noise tables, propagated-unseen (architecture, Own checks;
Propagated noise; design review F2, F3, F8, S1).

The check reads the written propagated_noise groups with the Liberty's own units and the side
inputs of tests/cases/noise_classes.toml, and runs its own deck, check_prop.sp; it never reads
the tool's propagation code or its sweep deck. Per table pair, the points of prop_unseen_points,
each against one direct run after its quiet run: peaks within max(5% of direct, 20 mV), widths
within max(5% of direct, 2 ps) where the direct clipped peak is at least 20 mV (else named as not
checkable). A gate.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .bench import fmt, level_alters, node, sources
from .checkrun import (NOT_CHECKABLE, TWO_SIDED, CheckError, Finding, LibUnits, NoiseArc,
                       cell_netlist, close, lib_units, load_noise_classes, noise_arcs, parallel,
                       third, threshold_level, unq)
from .corner import Corner
from .deck import DeckSpec, Entry, Retry, Runner
from .kit import Kit
from .liberty import LibertyError, read
from .table import Table, TableError

# The deck's window (design review F8, F12): tmax = max(1 ps, w/50), the pulse after 10 steps of
# tmax, then the pulse base 2w and a counted allowance.
TMAX_DIV = 50
TMAX_FLOOR_S = 1e-12
T0_STEPS = 10
ALLOW_WIDTHS = 2               # 2w after the pulse, before the allowance
QUIET_FRACTION = 0.01          # h = 0: the output within 1% of vdd of its rail (F5)
QUIET_STEP_DIV = 1024          # come back: as near the rail as the quiet run plus vdd/1024
CHECK_OPTIONS = "reltol=1e-4"
CHECK_SEED = 1
PROP_VARIABLES = ("input_noise_width", "input_noise_height", "total_output_net_capacitance")
PROP_GROUPS = {"VL": ("propagated_noise_height_low", "propagated_noise_width_low"),
               "VH": ("propagated_noise_height_high", "propagated_noise_width_high")}
PROP_LIMIT_PCT = 5.0           # peaks and widths: within 5% of the direct value, or ...
PROP_LIMIT_V = 20e-3           # ... 20 mV for peaks (the specification's propagated-peak row)
PROP_LIMIT_S = 2e-12           # ... 2 ps for widths (the specification's bound for times, arcs)
PROP_WIDTH_FLOOR_V = 20e-3     # widths are judged where the direct clipped peak is at least this
PROP_ALLOW_S = 0.5e-9          # allowance after the pulse: 2w + 0.5 ns * 4^m, m = 0 .. 3, so a
PROP_ALLOW_GROWTH = 4          # heavy load's slow return (a few ns at 2.2 pF on inv_8) gets
PROP_RETRIES = 3               # counted longer windows: 2, 8, 32 ns
PROP_RECORD = ("h", "w", "tstop", "tend", "ext", "vend", "ta", "tb", "xed")


@dataclass
class PropTable:
    """One arc's pair of propagated tables of one noise type (architecture, Propagated noise).
    Axes: index_1 input_noise_width (library time), index_2 input_noise_height (library voltage,
    from 0), index_3 total_output_net_capacitance (library capacitance), shared by both tables.
    Input: a symmetric PWL triangle on the related pin from its quiet rail, height h (departure
    from the rail), width w at half height (base 2w), other inputs quiet at the noise_classes.toml
    levels, a capacitor of the load on the output. `height`: the output's peak departure from its
    quiet rail clipped at the threshold departure (an entry there means "fails: see
    noise_immunity"; design review S1); `width`: from the output's first crossing away from its
    rail to its last crossing back, at the rail +- (clipped departure)/2. At h = 0: 0 and 0.
    _low: related pin quiet low, pulse rising (VL); _high: quiet high, pulse falling (VH)."""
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


@dataclass
class PropPoint:
    """One entry of check_prop.sp: the quiet run, then one run at (w, h, load)."""
    key: str
    arc: NoiseArc
    w_s: float
    h_v: float
    load_f: float


@dataclass
class PropDirect:
    """The check's direct result at one point: the output's departure toward the other rail
    (unclipped), the threshold departure, and the width at half the clipped departure (None
    where the clipped departure is under PROP_WIDTH_FLOOR_V and no crossing was measured)."""
    departure_v: float
    threshold_v: float
    width_s: float | None
    runs: list[dict] | None = None

    @property
    def peak_v(self) -> float:
        return clip_peak(self.departure_v, self.threshold_v)

    @property
    def above(self) -> bool:
        """The departure reached the threshold: the point lies above the failure front."""
        return self.departure_v >= self.threshold_v


def clip_peak(departure_v: float, threshold_v: float) -> float:
    """The propagated height's definition: the departure, at least 0, clipped at the threshold
    departure |V_th - quiet rail| (architecture, Propagated noise; design review S1)."""
    return min(max(departure_v, 0.0), threshold_v)


def threshold_departure(a: NoiseArc, units: LibUnits) -> float:
    """|V_th - quiet rail|: V_th = vdd * output_threshold_pct_rise/100 for an output quiet low,
    *_fall/100 for one quiet high (the Liberty header's own thresholds)."""
    return abs(threshold_level(a, units) - (units.vdd if a.out_quiet else 0.0))


def prop_unseen_points(n1: int, n2: int, n3: int) -> list[tuple[int, int, int, int, int, int]]:
    """Points (i, a, j, b, k, c): width interval i at a/3, height interval j at b/3, load interval
    k at c/3, each fraction 1/3 or 2/3, never the interval centres the tool simulated (design
    review F3). The fixed subset: a walk m = 0 .. max(n1, n2, n3) - 2 over interval m mod (n - 1)
    of each axis, at (1/3, 2/3, 1/3) for even m and (2/3, 1/3, 2/3) for odd m, so every interval
    of every axis is visited; then the last interval of all three axes at all 8 fraction triples;
    duplicates dropped, order kept. A 10x40x3 table gets 47 points."""
    if min(n1, n2, n3) < 2:
        raise CheckError(f"a {n1}x{n2}x{n3} table has no interval")
    pts = []
    for m in range(max(n1, n2, n3) - 1):
        fa, fb, fc = (1, 2, 1) if m % 2 == 0 else (2, 1, 2)
        pts.append((m % (n1 - 1), fa, m % (n2 - 1), fb, m % (n3 - 1), fc))
    pts += [(n1 - 2, a, n2 - 2, b, n3 - 2, c) for a in (1, 2) for b in (1, 2) for c in (1, 2)]
    return list(dict.fromkeys(pts))


def prop_peak_limit(direct_v: float) -> float:
    return max(PROP_LIMIT_PCT / 100.0 * direct_v, PROP_LIMIT_V)


def prop_width_limit(direct_s: float) -> float:
    return max(PROP_LIMIT_PCT / 100.0 * direct_s, PROP_LIMIT_S)


def prop_findings(pt: PropTable, w_lib: float, h_lib: float, c_lib: float, position: str,
                  direct: PropDirect) -> list[Finding]:
    """The two findings at one unseen point: peak, |table - direct clipped peak| within
    max(5% of direct, 20 mV); width, |table - direct| within max(5% of direct, 2 ps), judged only
    where the direct clipped peak is at least 20 mV, else named as not checkable. Each names the
    table, the point, its interval and fraction, and whether the direct run's departure reached
    the threshold ("above the front") or not ("below the front")."""
    u = pt.units
    if not close(direct.threshold_v, threshold_departure(pt.arc, u), abs_=1e-9):
        raise CheckError(f"{pt.name}: direct threshold departure {direct.threshold_v:g} V is not "
                         f"the Liberty's {threshold_departure(pt.arc, u):g} V")
    peak_t, width_t = pt.at(w_lib, h_lib, c_lib)
    front = "above the front" if direct.above else "below the front"
    base = f"{pt.where(w_lib, h_lib, c_lib)} ({position}), {front}"
    g_h, g_w = pt.groups
    out = [Finding("propagated-unseen", f"{g_h} {base}", peak_t, direct.peak_v,
                   abs(peak_t - direct.peak_v), prop_peak_limit(direct.peak_v), "V", TWO_SIDED,
                   front)]
    where_w = f"{g_w} {base}"
    if direct.peak_v < PROP_WIDTH_FLOOR_V:
        out.append(Finding("propagated-unseen", where_w, width_t / u.time_s, 0.0, 0.0,
                           prop_width_limit(0.0) / u.time_s, u.time_unit, NOT_CHECKABLE,
                           f"direct clipped peak {direct.peak_v * 1e3:.3g} mV under "
                           f"{PROP_WIDTH_FLOOR_V * 1e3:g} mV: a glitch within the peak bound of "
                           f"the rail has no width worth judging"))
        return out
    if direct.width_s is None:
        raise CheckError(f"{where_w}: direct peak {direct.peak_v:g} V but no direct width")
    out.append(Finding("propagated-unseen", where_w, width_t / u.time_s, direct.width_s / u.time_s,
                       abs(width_t - direct.width_s) / u.time_s,
                       prop_width_limit(direct.width_s) / u.time_s, u.time_unit, TWO_SIDED, front))
    return out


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
    """One propagated group: its template, three strictly increasing axes and values read as
    (n1 * n2) strings of n3 (index_2 fastest), reshaped to (n1, n2, n3)."""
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
    # S1 clips every height at the threshold departure: one past it was clipped elsewhere
    thr = threshold_departure(pt.arc, pt.units)
    edge, pct = (("fall", pt.units.thr_fall_pct) if pt.arc.out_quiet else
                 ("rise", pt.units.thr_rise_pct))
    top = float(pt.height.values.max()) * pt.units.volt_v
    if top > thr + 1e-6 * vdd:
        raise CheckError(f"{label} {g_h}: a height of {top:g} V is past the threshold departure "
                         f"{thr:g} V of output_threshold_pct_{edge} = {pct:g}: the table is not "
                         f"clipped at this Liberty's threshold")
    for idx, v in np.ndenumerate(pt.width.values):
        if v < 0:
            raise CheckError(f"{label} {g_w}: value {v:g} at {idx} is a negative width")


def read_prop_tables(lib_path: Path, corner: Corner, classes_path: Path):
    """Every pair of propagated tables of the written Liberty, with its arc and units. Every
    timing group (a three_state_disable group may hold none, as for noise_immunity) must hold
    propagated_noise_height_low, _width_low, _height_high and _width_high, each once, on a
    propagation_lut_template with variables (input_noise_width, input_noise_height,
    total_output_net_capacitance); axes strictly increasing, index_2 from 0; values finite,
    heights in [0, vdd] and none past the threshold departure of the header's output threshold
    (the clip of S1), widths not negative; a noise type's height and width on the same axes.
    Anything else, and a file that does not parse, is a CheckError naming cell, pin and group."""
    try:
        lib = read(lib_path)
    except LibertyError as exc:
        raise CheckError(str(exc)) from exc
    units = lib_units(lib, corner)
    classes = load_noise_classes(classes_path)
    out = []
    held = tuple(g for pair in PROP_GROUPS.values() for g in pair)
    for tg, arcs in noise_arcs(lib, lib_path, classes, held):
        for noise, (g_h, g_w) in PROP_GROUPS.items():
            a = arcs[noise]
            label = f"{a.cell} {a.pin}->{a.output}"
            pt = PropTable(a, _prop_table(lib, tg, g_h, label), _prop_table(lib, tg, g_w, label),
                           units)
            _prop_sane(pt, label)
            out.append(pt)
    if not out:
        raise CheckError(f"{lib_path}: no propagated_noise tables")
    return units, out


# -- the check's own deck: one point, two runs ------------------------------------------------
def prop_allow(w_s: float, m: int) -> float:
    """The allowance after the pulse at attempt m: 2w plus 0.5 ns * 4^m (F8: counted)."""
    if not 0 <= m <= PROP_RETRIES:
        raise CheckError(f"allowance {m} is outside the counted 0..{PROP_RETRIES}")
    return ALLOW_WIDTHS * w_s + PROP_ALLOW_S * PROP_ALLOW_GROWTH ** m


def prop_tstop(w_s: float, m: int) -> float:
    tmx = max(TMAX_FLOOR_S, w_s / TMAX_DIV)
    return T0_STEPS * tmx + 2 * w_s + prop_allow(w_s, m)


def _prop_entry(p: PropPoint, units: LibUnits, m: int) -> Entry:
    alters = level_alters(SimpleNamespace(inputs=p.arc.inputs), p.arc.state, units.vdd,
                          skip=p.arc.pin)
    alters.append(f"alter cload = {fmt(p.load_f)}")
    values = {"ALTERS": "\n".join(alters), "H": f"{p.h_v:.9e}", "W": fmt(p.w_s),
              "ALLOW": fmt(prop_allow(p.w_s, m))}
    names = [f"{r}_{n}" for n in (0, 1) for r in PROP_RECORD]
    return Entry(p.key, values, names, "tran", prop_tstop(p.w_s, m))


def _allow_index(p: PropPoint, ent: Entry) -> int:
    for m in range(PROP_RETRIES + 1):
        if ent.values["ALLOW"] == fmt(prop_allow(p.w_s, m)):
            return m
    raise CheckError(f"{p.key}: allowance {ent.values['ALLOW']} is none of the counted ones")


def replay_prop(p: PropPoint, units: LibUnits, m: int, measures: dict[str, float]) -> PropDirect:
    """The entry's two runs from their echoed records, each tested: height, width and window are
    the ones asked for, the run reached its tstop; the quiet run (h = 0) kept the output within
    1% of vdd of its rail (F5); the crossing flag follows from the clipped departure against the
    width floor, and the quiet level lies inside the half level; crossings lie after the pulse
    start, in order, inside the run; and the output has come back inside the half level (or to
    the quiet run's level plus vdd/1024) by tstop. A record that breaks any of these is a
    CheckError naming it (the runner retries the entry with a longer allowance)."""
    a, vdd = p.arc, units.vdd
    q_out = vdd if a.out_quiet else 0.0
    sgn = -1.0 if a.out_quiet else 1.0          # the direction of a departure from the rail
    thr_dep = threshold_departure(a, units)
    tmx = max(TMAX_FLOOR_S, p.w_s / TMAX_DIV)
    runs, direct, quiet_dep = [], None, 0.0
    for n in (0, 1):
        try:
            r = {x: measures[f"{x}_{n}"] for x in PROP_RECORD}
        except KeyError as exc:
            raise CheckError(f"{p.key}: run {n} left no {exc} record") from exc
        h_exp = 0.0 if n == 0 else p.h_v
        dep = max(0.0, sgn * (r["ext"] - q_out))
        dep_c = clip_peak(dep, thr_dep)
        d_end = sgn * (r["vend"] - q_out)
        why = None
        if not all(math.isfinite(v) for v in r.values()):
            why = "a record is not a finite number"
        elif not close(r["h"], h_exp, abs_=1e-9):
            why = f"ran height {r['h']:g} V, not {h_exp:g} V"
        elif not close(r["w"], p.w_s, abs_=0.0):   # relative: a 1 ps slack is 10% of 10 ps
            why = f"ran width {r['w']:g} s, not {p.w_s:g} s"
        elif not close(r["tstop"], prop_tstop(p.w_s, m)):
            why = f"window {r['tstop']:g} s, not {prop_tstop(p.w_s, m):g} s"
        elif r["tend"] < r["tstop"] * (1 - 2e-5):
            why = f"ended at {r['tend']:g} s before tstop {r['tstop']:g} s"
        elif r["xed"] not in (0.0, 1.0):
            why = f"crossing flag {r['xed']:g} is not 0 or 1"
        elif n == 0 and max(dep, abs(d_end)) > QUIET_FRACTION * vdd:
            why = (f"the quiet run (h = 0) departs {dep:g} V from the rail, {abs(d_end):g} V at "
                   f"the end")
        elif n == 0 and r["xed"]:
            why = "the quiet run measured crossings"
        elif n == 1 and abs(dep_c - PROP_WIDTH_FLOOR_V) > 2e-5 * vdd and \
                bool(r["xed"]) != (dep_c >= PROP_WIDTH_FLOOR_V):
            why = (f"crossing flag {r['xed']:g} does not follow from the clipped departure "
                   f"{dep_c:g} V")
        elif n == 1 and r["xed"] and quiet_dep >= dep_c / 2:
            why = (f"the quiet level ({quiet_dep:g} V off the rail) lies past the half level "
                   f"{dep_c / 2:g} V: no width can be measured")
        elif n == 1 and not d_end < max(dep_c / 2, quiet_dep + units.vdd / QUIET_STEP_DIV):
            # back inside the half level, or as near the rail as the quiet run plus vdd/1024
            why = (f"the output has not come back inside the half level by tstop (departure "
                   f"{d_end:g} V at the end, clipped peak {dep_c:g} V)")
        elif r["xed"] and not (T0_STEPS * tmx * (1 - 1e-6) <= r["ta"] < r["tb"] <= r["tend"]):
            why = (f"crossings {r['ta']:g} s and {r['tb']:g} s are not in order inside the run "
                   f"(pulse start {T0_STEPS * tmx:g} s, end {r['tend']:g} s)")
        if why:
            raise CheckError(f"{p.key} run {n}: {why}")
        runs.append(r)
        if n == 0:
            quiet_dep = max(dep, abs(d_end))
        else:
            direct = PropDirect(dep, thr_dep, (r["tb"] - r["ta"]) if r["xed"] else None, runs)
    return direct


def run_prop_points(kit: Kit, corner: Corner, runner: Runner, units: LibUnits, name: str,
                    points: list[PropPoint]) -> dict[str, PropDirect]:
    """One deck of check_prop.sp for one table pair (models load once); counted retries with
    longer allowances for entries whose records fail their test (prop_allow). An entry that
    still fails makes the check fail."""
    if not points:
        raise CheckError(f"{name}: no points")
    a = points[0].arc
    if any(p.arc != a for p in points):
        raise CheckError(f"{name}: one deck holds one arc and noise type")
    netlist, ports = cell_netlist(kit, a.cell, a.inputs + [a.output])
    by_key = _by_key(points, name, "points")

    def checked(ent: Entry, meas: dict[str, float]) -> str | None:
        try:
            replay_prop(by_key[ent.key], units, _allow_index(by_key[ent.key], ent), meas)
        except CheckError as exc:
            return str(exc)
        return None

    def longer(m: int):
        return lambda ent: _prop_entry(by_key[ent.key], units, m)

    rising_out = a.out_quiet == 0
    models = kit.model_section(corner.process)
    g = {"TITLE": f"{name}, {corner.name}", **models.globals(),
         "TEMP": f"{corner.temp:g}", "OPTIONS": CHECK_OPTIONS, "NETLIST": f"{a.cell}.spice",
         "VDD": f"{units.vdd!r}", "SOURCES": sources(SimpleNamespace(inputs=a.inputs)),
         "PORTS": " ".join(node(x) for x in ports), "CELL": a.cell, "OUT": node(a.output),
         "LOAD0": fmt(points[0].load_f), "SEED": str(CHECK_SEED), "TMAX_DIV": str(TMAX_DIV),
         "TMAX_FLOOR": fmt(TMAX_FLOOR_S), "T0_STEPS": str(T0_STEPS),
         "SRC": f"v_{a.pin.lower()}", "QIN": "0" if a.noise == "VL" else f"{units.vdd!r}",
         "SIGN": "1" if a.noise == "VL" else "-1", "EXT": "max" if rising_out else "min",
         "QOUT": "0" if rising_out else f"{units.vdd!r}", "DIR": "1" if rising_out else "-1",
         "THR_DEP": f"{threshold_departure(a, units)!r}", "DEP_FLOOR": f"{PROP_WIDTH_FLOOR_V!r}",
         "AWAY": "RISE" if rising_out else "FALL", "BACK": "FALL" if rising_out else "RISE"}
    retries = [Retry(f"allowance after the pulse 2w + "
                     f"{PROP_ALLOW_S * PROP_ALLOW_GROWTH ** m * 1e9:g} ns", entry_update=longer(m))
               for m in range(1, PROP_RETRIES + 1)]
    spec = DeckSpec(f"check/{corner.name}/{a.cell}/{name}", "check_prop.sp", g,
                    [_prop_entry(p, units, 0) for p in points],
                    {f"{a.cell}.spice": netlist, **models.include()},
                    retries=retries, check=checked)
    return _collect(runner.run(spec), by_key, name,
                    lambda key, r: replay_prop(by_key[key], units, r.attempts - 1, r.measures))


def prop_plan(pt: PropTable, tag: str) -> list[tuple[PropPoint, tuple[float, float, float], str]]:
    """The points of prop_unseen_points on one table pair, in the Liberty's units and in SI, with
    the text naming each point's intervals and fractions."""
    ax_w, ax_h, ax_c = pt.height.axes
    plan = []
    for n, (i, a, j, b, k, c) in enumerate(prop_unseen_points(len(ax_w), len(ax_h), len(ax_c))):
        w, h, cl = third(ax_w, i, a), third(ax_h, j, b), third(ax_c, k, c)
        pos = (f"{a}/3 of width interval {i}, {b}/3 of height interval {j}, "
               f"{c}/3 of load interval {k}")
        u = pt.units
        plan.append((PropPoint(f"{tag}_{n}", pt.arc, w * u.time_s, h * u.volt_v, cl * u.cap_f),
                     (w, h, cl), pos))
    return plan


def _prop_check_table(kit, corner, runner, units, pt: PropTable, tag: str) -> list[Finding]:
    plan = prop_plan(pt, tag)
    res = run_prop_points(kit, corner, runner, units, f"prop_{tag}", [p for p, _, _ in plan])
    return [f for p, (w, h, c), pos in plan for f in prop_findings(pt, w, h, c, pos, res[p.key])]


def check_propagated_unseen(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                            classes_path: Path) -> list[Finding]:
    """Unseen points of the propagated tables (architecture, Own checks; Propagated noise; design
    review F2, F3, F8, S1): per table pair, the points of prop_unseen_points, each against one
    direct run of the check's own deck after its quiet run; the direct peak is clipped at the
    threshold departure as the table's is. Peaks within max(5% of direct, 20 mV), widths within
    max(5% of direct, 2 ps) where the direct clipped peak is at least 20 mV (else named as not
    checkable). A gate. One deck per table pair."""
    units, tables = read_prop_tables(lib_path, corner, classes_path)
    jobs = [(_prop_check_table,
             (kit, corner, runner, units, pt, f"p{n}_{pt.arc.pin}_{pt.arc.noise}"))
            for n, pt in enumerate(tables)]
    return [f for part in parallel(runner, jobs) for f in part]



def _by_key(items, name: str, what: str) -> dict:
    by_key = {x.key: x for x in items}
    if len(by_key) != len(items):
        raise CheckError(f"{name}: two {what} share a key")
    return by_key


def _collect(res, by_key: dict, name: str, replay_one) -> dict:
    """Each entry of a check deck replayed; a deck short of its entries, or an entry that failed
    after its retries, fails the check, naming every such entry."""
    if set(res) != set(by_key):
        lost, other = sorted(set(by_key) - set(res)), sorted(set(res) - set(by_key))
        raise CheckError(f"{name}: the deck returned {len(res)} of {len(by_key)} points"
                         + (f"; none for {', '.join(lost)}" if lost else "")
                         + (f"; {', '.join(other)} not asked for" if other else ""))
    out, bad = {}, []
    for key, r in res.items():
        if not r.ok:
            bad.append(f"{key}: {r.reason}")
            continue
        out[key] = replay_one(key, r)
    if bad:
        raise CheckError(f"{name}: {len(bad)} of {len(res)} points failed to run: " + "; ".join(bad))
    return out

