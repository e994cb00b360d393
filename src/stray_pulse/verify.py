"""The project's own checks (architecture, Own checks), product code with tests.

Each check reads the written Liberty (with its own units) or the written results, and runs
ngspice with its own decks; none reads the tool's tables or decks. Checks built so far:
- capacitance: the Liberty's rise and fall capacitance of each input against a second method,
  a slow ramp, within 5%;
- margins: NML and NMH from the falling sweep against the rising one, within 5 mV;
- immunity-unseen: noise_immunity heights at points the tool never simulated against the check's
  own bisection, within 5% or 20 mV (a gate);
- immunity-width: the width axis, by the check's own bisection on width at the tabulated height,
  within 5%, after a pre-check of the axis' last width against the check's own settling width.
A check that cannot run fails; nothing is skipped.
"""
from __future__ import annotations

import json
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .bench import node, sources, level_alters, fmt
from .build import library_name, out_dir
from .corner import Corner
from .deck import DeckSpec, Entry, Retry, Runner
from .kit import Kit, KitError, unit_scale
from .liberty import LibertyError, read, table_of
from .logic import parse_function, sensitising_states, state_name
from .table import Table, TableError

CAP_LIMIT_PCT = 5.0
MARGIN_LIMIT_V = 5e-3
SLOW_RAMP_S = 20e-9        # the second method's full ramp
SLOW_SETTLE_S = 5e-9
CHECKS = ("capacitance", "margins", "immunity-unseen", "immunity-width")


class CheckError(RuntimeError):
    """A check that could not run: it fails."""


# Kinds of finding: a two-sided comparison; a one-sided one (design review R4: only the table
# being optimistic is judged); a point named as not checkable, counted, never judged.
TWO_SIDED, ONE_SIDED, NOT_CHECKABLE = "two-sided", "one-sided", "not checkable"


@dataclass
class Finding:
    check: str
    where: str
    value: float
    reference: float
    error: float
    limit: float
    unit: str
    kind: str = TWO_SIDED
    note: str = ""

    @property
    def ok(self) -> bool:
        return self.kind == NOT_CHECKABLE or self.error <= self.limit

    def line(self) -> str:
        if self.kind == NOT_CHECKABLE:
            return f"n/c  {self.check} {self.where}: {self.note}"
        side = f" [{self.kind}{': ' + self.note if self.note else ''}]" if self.kind != TWO_SIDED else ""
        return (f"{'ok  ' if self.ok else 'MISS'} {self.check} {self.where}: {self.value:.5g} against "
                f"{self.reference:.5g}, error {self.error:.3g} {self.unit} "
                f"(limit {self.limit:g} {self.unit}){side}")


def worst(findings: list[Finding]) -> Finding:
    """The judged finding furthest past (or nearest to) its limit; ties keep the first in order.
    Points named as not checkable are never judged."""
    judged = [f for f in findings if f.kind != NOT_CHECKABLE]
    if not judged:
        raise CheckError("no findings to judge")
    best = judged[0]
    for f in judged[1:]:
        if f.error / f.limit > best.error / best.limit:
            best = f
    return best


def _attr(group, name):
    if name not in group:
        raise CheckError(f"group {group.group_name} {list(group.args)} lacks {name}")
    return group[name]


def _unq(x) -> str:
    return str(x).strip().strip('"')


def cap_error_pct(liberty: float, second: float) -> float:
    if second <= 0:
        raise CheckError(f"second-method capacitance {second} is not positive")
    return 100.0 * abs(liberty - second) / second


def check_capacitance(lib_path: Path, kit: Kit, corner: Corner, runner: Runner) -> list[Finding]:
    lib = read(lib_path)
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
    cu = lib["capacitive_load_unit"] if "capacitive_load_unit" in lib else None
    if cu is None:
        raise CheckError(f"{lib_path}: no capacitive_load_unit")
    cap_scale = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12}[_unq(cu[1]).lower()]
    findings = []
    for cg in cells:
        name = _unq(cg.args[0])
        netlist, ports = kit.subckt(name)
        pins = {_unq(p.args[0]): p for p in cg.get_groups("pin")}
        inputs = [p for p, g in pins.items() if _unq(_attr(g, "direction")) == "input"]
        outs = [p for p, g in pins.items() if _unq(_attr(g, "direction")) == "output"]
        if not inputs or not outs:
            raise CheckError(f"{name}: no input or output pins in the Liberty")
        fn = _unq(_attr(pins[outs[0]], "function"))
        timings = pins[outs[0]].get_groups("timing")
        if not timings:
            raise CheckError(f"{name}: output {outs[0]} has no timing group")
        # the lightest load of the Liberty's own grid
        load_lib = float(timings[0].get_groups("cell_rise")[0].get_array("index_2").ravel()[0])
        # entries: every input at every sensitising state, a slow ramp up and down
        ents, index = [], {}
        vdd = corner.vdd
        info = SimpleNamespace(inputs=inputs)  # what bench's source helpers read
        for pin in inputs:
            for k, st in enumerate(sensitising_states(fn, inputs, pin)):
                t_a, tr = 50e-12, SLOW_RAMP_S
                t_b = t_a + tr + SLOW_SETTLE_S
                tstop = t_b + tr + SLOW_SETTLE_S
                alters = level_alters(info, st, vdd, skip=pin)
                alters.append(f"alter @v_{pin.lower()}[pwl] = [ 0 0 {fmt(t_a)} 0 {fmt(t_a + tr)} "
                              f"{vdd:g} {fmt(t_b)} {vdd:g} {fmt(t_b + tr)} 0 ]")
                key = f"{pin}_{k}"
                index[key] = (pin, st)
                ents.append(Entry(key, {"ALTERS": "\n".join(alters), "SRC": f"v_{pin.lower()}",
                                        "TMAX": fmt(20e-12), "TSTOP": fmt(tstop),
                                        "T_A0": fmt(t_a), "T_B0": fmt(t_b)},
                                  ["q_rise", "q_fall"], "tran", tstop))
        g = {"TITLE": f"{name} capacitance, slow ramp, {corner.name}", "MODELS": str(kit.models),
             "PROCESS": corner.process, "TEMP": f"{corner.temp:g}", "NETLIST": f"{name}.spice",
             "VDD": f"{vdd:g}", "SOURCES": sources(info),
             "PORTS": " ".join(node(p) for p in ports), "CELL": name, "OUT": node(outs[0]),
             "LOAD": fmt(load_lib * cap_scale)}
        res = runner.run(DeckSpec(f"check/{corner.name}/{name}/cap", "check_cap.sp", g, ents,
                                  {f"{name}.spice": netlist}))
        per = {}
        for key, r in res.items():
            pin, st = index[key]
            if not r.ok:
                raise CheckError(f"{name} {pin} {state_name(st)}: {r.reason}")
            per.setdefault(pin, []).append((-r.measures["q_rise"] / vdd, r.measures["q_fall"] / vdd))
        for pin in inputs:
            second_rise = max(x[0] for x in per[pin]) / cap_scale
            second_fall = max(x[1] for x in per[pin]) / cap_scale
            for edge, second in (("rise", second_rise), ("fall", second_fall)):
                val = float(_attr(pins[pin], f"{edge}_capacitance"))
                findings.append(Finding("capacitance", f"{name} {pin} {edge}_capacitance", val,
                                        second, cap_error_pct(val, second), CAP_LIMIT_PCT, "%"))
    return findings


def check_margins(results_path: Path) -> list[Finding]:
    """NML and NMH of the falling sweep against the rising one, per (input, state)."""
    if not results_path.is_file():
        raise CheckError(f"{results_path}: no written results")
    try:
        res = json.loads(results_path.read_text())
        cells = res["cells"]
    except (ValueError, KeyError) as exc:
        raise CheckError(f"{results_path}: garbled results: {exc}") from exc
    findings = []
    for cell, d in cells.items():
        ms = d.get("margins") or []
        if not ms:
            raise CheckError(f"{cell}: no margins in the written results")
        by = {}
        for m in ms:
            by.setdefault((m["pin"], m["state"]), {})[m["sweep"]] = m
        for (pin, st), sw in sorted(by.items()):
            if set(sw) != {"rising", "falling"}:
                raise CheckError(f"{cell} {pin} {st}: needs a rising and a falling sweep, has {sorted(sw)}")
            for fig in ("nml", "nmh"):
                a, b = sw["rising"][fig], sw["falling"][fig]
                findings.append(Finding("margins", f"{cell.split('__')[-1]} {pin} {st or '-'} {fig}",
                                        b, a, abs(a - b), MARGIN_LIMIT_V, "V"))
    return findings


# -- noise immunity (architecture, Own checks; Noise immunity) ----------------------------------
# The checks read the written Liberty with its own units, the kit's netlist and models, and the
# side-input levels of tests/cases/noise_classes.toml; they run their own deck, check_glitch.sp.
IMM_GRID = 1024                # heights on the grid k * vdd/1024
IMM_STEPS = 10                 # bisection steps from 0..vdd: resolution vdd/1024
IMM_LIMIT_PCT = 5.0            # unseen points: max(5% of the direct height, 20 mV)
IMM_LIMIT_V = 20e-3
WIDTH_LIMIT_PCT = 5.0          # width axis: |w' - w| at most 5% of w
WIDTH_GRID = 128               # width search: w * 2^(e/128), e in -128..128 (w/2 .. 2w)
WIDTH_STEPS = 8                # bracket ratio 4^(1/256): 0.54% after 8 steps
WIDTH_RES_LSB = 2              # checkable: height change over 5% of w at least 2 * vdd/1024
SETTLE_START_S = 10e-12        # the check's own first width of the settling sequence (F8)
SETTLE_DOUBLINGS = 28          # 10 ps .. 1.34 ms; no settling within them fails the check
TMAX_DIV = 50                  # tmax = max(1 ps, w/50) (design review F8, F12)
TMAX_FLOOR_S = 1e-12
T0_STEPS = 10                  # the pulse starts after 10 steps of tmax
ALLOW_WIDTHS = 2               # tstop = start + 2w + 2w: one more pulse base after the pulse
ALLOW_WIDTHS_RETRY = 16        # the counted retry's allowance: eight pulse bases
QUIET_FRACTION = 0.01          # h = 0: the output within 1% of vdd of its rail (F5)
CHECK_OPTIONS = "reltol=1e-4"
CHECK_SEED = 1
NOISE_VARIABLES = ("input_noise_width", "total_output_net_capacitance")
GROUP_OF = {"VL": "noise_immunity_low", "VH": "noise_immunity_high"}
NOISE_CLASSES = Path("tests") / "cases" / "noise_classes.toml"   # relative to the project


@dataclass
class LibUnits:
    """What the written Liberty says about its own units and thresholds."""
    time_s: float          # seconds per time_unit
    cap_f: float           # farads per capacitive_load_unit
    volt_v: float          # volts per voltage_unit
    vdd: float             # nom_voltage, volts
    thr_rise_pct: float    # output_threshold_pct_rise: an output leaving 0
    thr_fall_pct: float    # output_threshold_pct_fall: an output leaving vdd
    time_unit: str = "ns"
    cap_unit: str = "pf"

    @property
    def lsb(self) -> float:
        return self.vdd / IMM_GRID


@dataclass
class NoiseArc:
    """One pulsed input of a cell: its noise type, the quiet side inputs, the output's quiet level."""
    cell: str
    pin: str
    output: str
    noise: str                  # VL: quiet low, rising pulse; VH: quiet high, falling pulse
    state: dict[str, int]
    inputs: list[str]
    out_quiet: int              # the cell function's value at the quiet state

    @property
    def group(self) -> str:
        return GROUP_OF[self.noise]

    @property
    def name(self) -> str:
        return f"{self.cell.split('__')[-1]} {self.pin}->{self.output} {self.group}"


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
        """An entry written as vdd: no failure within the rails (architecture, Noise immunity)."""
        return is_clipped(self.height_v(i, j), self.units.vdd)

    def at(self, w_lib: float, c_lib: float) -> float:
        """The table's height in volts, interpolated as OpenSTA does (table.Table)."""
        return self.table(w_lib, c_lib) * self.units.volt_v

    def where(self, w_lib: float, c_lib: float) -> str:
        return (f"{self.arc.name} w={w_lib:.5g} {self.units.time_unit} "
                f"load={c_lib:.5g} {self.units.cap_unit}")


def is_clipped(h_v: float, vdd: float) -> bool:
    return abs(h_v - vdd) <= 1e-6 * vdd


def _scale(text: str, base: str) -> float:
    """kit.unit_scale, the project's one reader of Liberty unit strings; a garbled unit fails
    the check."""
    try:
        return unit_scale(text, base)
    except KitError as exc:
        raise CheckError(str(exc)) from exc


def lib_units(lib, corner: Corner) -> LibUnits:
    """The written Liberty's own units, vdd and output thresholds; vdd must be the corner's."""
    def need(name):
        if name not in lib:
            raise CheckError(f"the Liberty header lacks {name}")
        return lib[name]
    try:
        tu = _unq(need("time_unit"))
        vu = _unq(need("voltage_unit"))
        cu = need("capacitive_load_unit")
        cap_unit = _unq(cu[1]).lower()
        cap_f = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[cap_unit]
        volt_v = _scale(vu, "v")
        vdd = float(need("nom_voltage")) * volt_v
        thr = {e: float(need(f"output_threshold_pct_{e}")) for e in ("rise", "fall")}
    except (TypeError, ValueError, IndexError, KeyError) as exc:
        raise CheckError(f"the Liberty header is garbled: {exc}") from exc
    for e, v in thr.items():
        if not 0.0 < v < 100.0:
            raise CheckError(f"output_threshold_pct_{e} = {v} is not a percentage inside 0..100")
    if abs(vdd - corner.vdd) > 1e-6 * corner.vdd:
        raise CheckError(f"nom_voltage {vdd:g} V is not the corner's vdd {corner.vdd:g} V")
    if "nom_temperature" in lib and abs(float(lib["nom_temperature"]) - corner.temp) > 1e-6:
        raise CheckError(f"nom_temperature {lib['nom_temperature']} is not the corner's "
                         f"{corner.temp:g} C")
    return LibUnits(_scale(tu, "s"), cap_f, volt_v, vdd, thr["rise"], thr["fall"],
                    tu.lstrip("0123456789. "), cap_unit)


def load_noise_classes(path: Path) -> dict:
    """tests/cases/noise_classes.toml: per cell, input and noise type, the side-input state."""
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p}: no noise classes file")
    try:
        return tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise CheckError(f"{p}: garbled: {exc}") from exc


def side_state(classes: dict, cell: str, pin: str, noise: str, inputs: list[str]) -> dict[str, int]:
    """The quiet levels of the other inputs, `state = "A2=1,B1=0"`; every other input once."""
    try:
        text = classes[cell][pin][noise]["state"]
    except (KeyError, TypeError) as exc:
        raise CheckError(f'noise classes have no state for ["{cell}".{pin}.{noise}]') from exc
    if not isinstance(text, str):
        raise CheckError(f'["{cell}".{pin}.{noise}] state is not a string: {text!r}')
    state = {}
    for part in filter(None, (s.strip() for s in text.split(","))):
        m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([01])", part)
        if not m or m.group(1) in state:
            raise CheckError(f'["{cell}".{pin}.{noise}] state "{text}" is garbled at "{part}"')
        state[m.group(1)] = int(m.group(2))
    others = sorted(i for i in inputs if i != pin)
    if sorted(state) != others:
        raise CheckError(f'["{cell}".{pin}.{noise}] state "{text}" does not set exactly {others}')
    return state


def _noise_template(lib, name: str):
    for g in lib.get_groups("noise_lut_template"):
        if g.args and _unq(g.args[0]) == name:
            got = tuple(_unq(g[v]) if v in g else "" for v in ("variable_1", "variable_2"))
            if got != NOISE_VARIABLES:
                raise CheckError(f"noise_lut_template {name} has variables {got}, not {NOISE_VARIABLES}")
            return g
    raise CheckError(f"no noise_lut_template named {name}")


def read_noise_tables(lib_path: Path, corner: Corner, classes_path: Path):
    """Every noise_immunity_high/low table of the written Liberty, with its arc and units.
    Every timing group must hold both groups, each once, readable, on a noise_lut_template with
    variables (input_noise_width, total_output_net_capacitance) and heights in 0 < h <= vdd; a
    three_state_disable group may hold none (tests/cases/manifest.toml puts TE_B's tables in its
    three_state_enable group). The side inputs come from the noise classes file, the output's
    quiet level from the cell's function at that state."""
    lib = read(lib_path)
    units = lib_units(lib, corner)
    classes = load_noise_classes(classes_path)
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
    tables = []
    for cg in cells:
        name = _unq(cg.args[0])
        pins = {_unq(p.args[0]): p for p in cg.get_groups("pin")}
        inputs = [p for p, g in pins.items() if _unq(_attr(g, "direction")) == "input"]
        for out, pg in pins.items():
            if _unq(_attr(pg, "direction")) != "output":
                continue
            fn = parse_function(_unq(_attr(pg, "function")))
            for tg in pg.get_groups("timing"):
                pin = _unq(_attr(tg, "related_pin"))
                if pin not in inputs:
                    raise CheckError(f"{name} {out}: related_pin {pin} is not an input")
                kind = _unq(tg["timing_type"]) if "timing_type" in tg else "combinational"
                held = any(tg.get_groups(g) for g in GROUP_OF.values())
                if kind == "three_state_disable" and not held:
                    continue  # a TE_B glitch turns the driver on: its tables sit in the enable group
                for noise, group in GROUP_OF.items():
                    gs = tg.get_groups(group)
                    if len(gs) != 1:
                        raise CheckError(f"{name} {pin}->{out}: {len(gs)} {group} groups, not one")
                    if not gs[0].args:
                        raise CheckError(f"{name} {pin}->{out} {group}: no template named")
                    _noise_template(lib, _unq(gs[0].args[0]))
                    try:
                        t = table_of(tg, group)
                    except (LibertyError, TableError, ValueError) as exc:
                        raise CheckError(f"{name} {pin}->{out} {group}: {exc}") from exc
                    state = side_state(classes, name, pin, noise, inputs)
                    quiet = 0 if noise == "VL" else 1
                    q_out = fn({**state, pin: quiet})
                    if fn({**state, pin: 1 - quiet}) == q_out:
                        raise CheckError(f"{name} {pin} {noise}: state {state_name(state)} does not "
                                         f"make {out} follow {pin}")
                    nt = NoiseTable(NoiseArc(name, pin, out, noise, state, inputs, q_out), t, units)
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


# -- the check's own deck: searches ------------------------------------------------------------
@dataclass
class Search:
    """One entry of check_glitch.sp: the quiet run, then STEPS runs on an integer k.
    mode "height": h = k * vdd/1024 at width w, k in 0..1024 (the lowest failing height);
    mode "at": one run at height h and width w (a one-sided comparison);
    mode "width": h fixed, width w * 2^(k/128), k in -128..128 (the narrowest failing width)."""
    key: str
    arc: NoiseArc
    load_f: float
    mode: str
    w_s: float
    h_v: float = 0.0

    def bounds(self) -> tuple[int, int, int]:
        return {"height": (0, IMM_GRID, IMM_STEPS), "at": (0, 2, 1),
                "width": (-WIDTH_GRID, WIDTH_GRID, WIDTH_STEPS)}[self.mode]

    def h_of(self, k: int, vdd: float) -> float:
        return k * vdd / IMM_GRID if self.mode == "height" else self.h_v

    def w_of(self, k: int) -> float:
        return self.w_s * 2.0 ** (k / WIDTH_GRID) if self.mode == "width" else self.w_s


@dataclass
class Outcome:
    search: Search
    runs: list[dict]            # each run's echoed record, run 0 the quiet one
    lo: int
    hi: int

    @property
    def failed_any(self) -> bool:
        return any(r["fail"] for r in self.runs[1:])


def tstop_of(w_s: float, allow: float) -> float:
    tmx = max(TMAX_FLOOR_S, w_s / TMAX_DIV)
    return T0_STEPS * tmx + 2 * w_s + allow * w_s


RECORD = ("k", "h", "w", "tstop", "tend", "ext", "vend", "fail")


def _entry(s: Search, units: LibUnits, allow: float) -> Entry:
    a, vdd = s.arc, units.vdd
    lo, hi, steps = s.bounds()
    rising_out = a.out_quiet == 0
    thr = _threshold(a, units)
    alters = level_alters(SimpleNamespace(inputs=a.inputs), a.state, vdd, skip=a.pin)
    alters.append(f"alter cload = {fmt(s.load_f)}")
    h_expr = f"k * {vdd!r} / {IMM_GRID}" if s.mode == "height" else f"{s.h_v:.9e}"
    w_expr = f"{fmt(s.w_s)} * 2 ^ (k / {WIDTH_GRID})" if s.mode == "width" else fmt(s.w_s)
    widths = [s.w_s] + ([s.w_of(lo + 1)] if s.mode == "width" else [])
    values = {"ALTERS": "\n".join(alters), "SRC": f"v_{a.pin.lower()}",
              "QIN": "0" if a.noise == "VL" else f"{vdd!r}", "SIGN": "1" if a.noise == "VL" else "-1",
              "LO": str(lo), "HI": str(hi), "STEPS": str(steps), "H_OF_K": h_expr, "W_OF_K": w_expr,
              "W0": fmt(s.w_s), "ALLOW": f"{allow:g}", "EXT": "max" if rising_out else "min",
              "FAIL_OP": ">" if rising_out else "<", "THR": f"{thr!r}"}
    names = [f"{r}_{n}" for n in range(steps + 1) for r in RECORD]
    # the parser's own end-time test with the shortest window the entry can run; each run's
    # own window is tested from its record
    return Entry(s.key, values, names, "tran", min(tstop_of(w, allow) for w in widths))


def _threshold(a: NoiseArc, units: LibUnits) -> float:
    pct = units.thr_rise_pct if a.out_quiet == 0 else units.thr_fall_pct
    return units.vdd * pct / 100.0


def _close(a: float, b: float, rel: float = 2e-5, abs_: float = 1e-12) -> bool:
    return abs(a - b) <= rel * abs(b) + abs_


def replay(s: Search, units: LibUnits, allow: float, measures: dict[str, float]) -> Outcome:
    """The entry's runs from their echoed records, each one tested: the search path (k) is
    recomputed from the verdicts, heights, widths and windows are the ones asked for, every run
    reached its tstop, every verdict follows from the output's extreme, the quiet run passed
    within 1% of vdd of the rail, and every run that did not fail had passed its extreme (the
    output is within 1% of vdd of its rail at tstop or has come back from its peak by at least
    vdd/1024). A record that breaks any of these is a CheckError naming it."""
    vdd, lo, hi = units.vdd, *s.bounds()[:2]
    steps = s.bounds()[2]
    thr = _threshold(s.arc, units)
    q_out = vdd if s.arc.out_quiet else 0.0
    runs = []
    for n in range(steps + 1):
        try:
            r = {x: measures[f"{x}_{n}"] for x in RECORD}
        except KeyError as exc:
            raise CheckError(f"{s.key}: run {n} left no {exc} record") from exc
        k_exp = 0 if n == 0 else (lo + hi) // 2
        h_exp = 0.0 if n == 0 else s.h_of(k_exp, vdd)
        w_exp = s.w_s if n == 0 else s.w_of(k_exp)
        why = None
        if round(r["k"]) != k_exp or abs(r["k"] - k_exp) > 1e-6:
            why = f"ran k = {r['k']:g}, the search asks k = {k_exp}"
        elif not _close(r["h"], h_exp, abs_=1e-9):
            why = f"ran height {r['h']:g} V, not {h_exp:g} V"
        elif not _close(r["w"], w_exp):
            why = f"ran width {r['w']:g} s, not {w_exp:g} s"
        elif not _close(r["tstop"], tstop_of(w_exp, allow)):
            why = f"window {r['tstop']:g} s, not {tstop_of(w_exp, allow):g} s"
        elif r["tend"] < r["tstop"] * (1 - 2e-5):
            why = f"ended at {r['tend']:g} s before tstop {r['tstop']:g} s"
        elif r["fail"] not in (0.0, 1.0):
            why = f"verdict {r['fail']:g} is not 0 or 1"
        else:
            past = (r["ext"] > thr) if s.arc.out_quiet == 0 else (r["ext"] < thr)
            if past != bool(r["fail"]) and abs(r["ext"] - thr) > 1e-5 * vdd:
                why = f"verdict {r['fail']:g} does not follow from the extreme {r['ext']:g} V"
        d_pk, d_end = abs(r["ext"] - q_out), abs(r["vend"] - q_out)
        if why is None and n == 0 and (r["fail"] or d_pk > QUIET_FRACTION * vdd):
            why = f"the quiet run (h = 0) departs {d_pk:g} V from the rail"
        if why is None and not r["fail"] and not (d_end <= QUIET_FRACTION * vdd
                                                 or d_end <= d_pk - units.lsb):
            why = (f"the output has not passed its extreme by tstop (departure {d_end:g} V at "
                   f"the end, peak {d_pk:g} V)")
        if why:
            raise CheckError(f"{s.key} run {n}: {why}")
        r["fail"] = bool(r["fail"])
        runs.append(r)
        if n > 0:
            if r["fail"]:
                hi = k_exp
            else:
                lo = k_exp
    return Outcome(s, runs, lo, hi)


def run_searches(kit: Kit, corner: Corner, runner: Runner, units: LibUnits, cell: str,
                 name: str, searches: list[Search]) -> dict[str, Outcome]:
    """One deck of check_glitch.sp for one cell (models load once); a counted retry with a
    longer allowance for entries that failed. An entry that still fails makes the check fail."""
    if not searches:
        return {}
    a0 = searches[0].arc
    if any(s.arc.cell != cell or s.arc.output != a0.output for s in searches):
        raise CheckError(f"{name}: one deck holds one cell and one output")
    netlist, ports = kit.subckt(cell)
    missing = [p for p in a0.inputs + [a0.output] if p not in ports]
    if missing:
        raise CheckError(f"{cell}: the kit's netlist has no port {', '.join(missing)}")
    by_key = {s.key: s for s in searches}
    if len(by_key) != len(searches):
        raise CheckError(f"{name}: two searches share a key")

    def checked(ent: Entry, meas: dict[str, float]) -> str | None:
        try:
            replay(by_key[ent.key], units, float(ent.values["ALLOW"]), meas)
        except CheckError as exc:
            return str(exc)
        return None

    def longer(ent: Entry) -> Entry:
        return _entry(by_key[ent.key], units, ALLOW_WIDTHS_RETRY)

    g = {"TITLE": f"{name}, {corner.name}", "MODELS": str(kit.models), "PROCESS": corner.process,
         "TEMP": f"{corner.temp:g}", "OPTIONS": CHECK_OPTIONS, "NETLIST": f"{cell}.spice",
         "VDD": f"{units.vdd!r}", "SOURCES": sources(SimpleNamespace(inputs=a0.inputs)),
         "PORTS": " ".join(node(p) for p in ports), "CELL": cell, "OUT": node(a0.output),
         "LOAD0": fmt(searches[0].load_f), "SEED": str(CHECK_SEED), "TMAX_DIV": str(TMAX_DIV),
         "TMAX_FLOOR": fmt(TMAX_FLOOR_S), "T0_STEPS": str(T0_STEPS)}
    spec = DeckSpec(f"check/{corner.name}/{cell}/{name}", "check_glitch.sp", g,
                    [_entry(s, units, ALLOW_WIDTHS) for s in searches], {f"{cell}.spice": netlist},
                    retries=[Retry(f"allowance after the pulse {ALLOW_WIDTHS_RETRY} pulse widths",
                                   entry_update=longer)],
                    check=checked)
    res = runner.run(spec)
    if set(res) != set(by_key):
        raise CheckError(f"{name}: the deck returned {len(res)} of {len(by_key)} points")
    out, bad = {}, []
    for key, r in res.items():
        if not r.ok:
            bad.append(f"{key}: {r.reason}")
            continue
        allow = ALLOW_WIDTHS if r.attempts == 1 else ALLOW_WIDTHS_RETRY
        out[key] = replay(by_key[key], units, allow, r.measures)
    if bad:
        raise CheckError(f"{name}: {len(bad)} of {len(res)} points failed to run: " + "; ".join(bad))
    return out


def _parallel(runner: Runner, jobs: list):
    """Runs (function, args) jobs on the runner's workers; the first CheckError is raised after
    all have finished, so no deck is left running."""
    with ThreadPoolExecutor(max_workers=max(1, min(runner.workers, len(jobs)))) as ex:
        futs = [ex.submit(f, *a) for f, a in jobs]
        results, err = [], None
        for fu in futs:
            try:
                results.append(fu.result())
            except CheckError as exc:
                err = err or exc
    if err:
        raise err
    return results


def direct_height(o: Outcome, units: LibUnits) -> tuple[float, bool]:
    """The lowest failing height on the grid k * vdd/1024, and whether the search found none
    below vdd (a clipped direct result: no failure within the rails)."""
    if o.search.mode != "height":
        raise CheckError(f"{o.search.key}: not a height search")
    return o.hi * units.lsb, not o.failed_any


# -- unseen points (architecture, Own checks; design review F3, R4) ---------------------------
def unseen_points(n_w: int, n_l: int) -> list[tuple[int, int, int, int]]:
    """Points (i, a, j, b): width interval i at a/3 of it, load interval j at b/3 of it; a and b
    are 1 or 2, never the interval centres that the tool's refinement simulated (F3). The fixed
    subset: a walk k = 0 .. max(n_w, n_l) - 2 over width interval k mod (n_w - 1) and load
    interval k mod (n_l - 1), at (1/3, 2/3) for even k and (2/3, 1/3) for odd k, so every
    interval of both axes is visited; then the last interval of both axes at all four fraction
    pairs. A 12x7 table gets 15 points."""
    if n_w < 2 or n_l < 2:
        raise CheckError(f"a {n_w}x{n_l} table has no interval")
    pts = []
    for k in range(max(n_w, n_l) - 1):
        a, b = (1, 2) if k % 2 == 0 else (2, 1)
        pts.append((k % (n_w - 1), a, k % (n_l - 1), b))
    pts += [(n_w - 2, a, n_l - 2, b) for a in (1, 2) for b in (1, 2)]
    return list(dict.fromkeys(pts))


def _third(ax, i: int, a: int) -> float:
    return ax[i] + a * (ax[i + 1] - ax[i]) / 3.0


def immunity_limit(direct_v: float) -> float:
    return max(IMM_LIMIT_PCT / 100.0 * direct_v, IMM_LIMIT_V)


def unseen_finding(where: str, table_v: float, direct_v: float) -> Finding:
    """Two-sided: |table - direct| within max(5% of direct, 20 mV)."""
    return Finding("immunity-unseen", where, table_v, direct_v, abs(table_v - direct_v),
                   immunity_limit(direct_v), "V")


def clipped_direct_finding(where: str, table_v: float, units: LibUnits) -> Finding:
    """One-sided, the direct search found no failure below vdd: the table is optimistic only by
    what it claims above the highest height that was seen to pass, (1023/1024) vdd."""
    passed = (IMM_GRID - 1) * units.lsb
    return Finding("immunity-unseen", where, table_v, passed, max(0.0, table_v - passed),
                   immunity_limit(passed), "V", ONE_SIDED, "direct: no failure within the rails")


def one_sided_finding(where: str, table_v: float, run_h: float, departure: float,
                      threshold_departure: float) -> Finding:
    """One-sided at a point beside a clipped entry (R4): at the table's height (capped at vdd)
    the output must not depart past the threshold, i.e. the table must not be optimistic."""
    return Finding("immunity-unseen", where, table_v, run_h, departure, threshold_departure,
                   "V output departure", ONE_SIDED, "clipped corner: the run at the table's "
                   "height must not fail")


def unseen_plan(nt: NoiseTable, prefix: str) -> list[tuple[Search, str, float]]:
    """Searches for one table's unseen points: a height search, or where a corner of the
    point's interpolation cell is clipped, one run at the table's height capped at vdd."""
    ax_w, ax_l = nt.table.axes
    plan = []
    for n, (i, a, j, b) in enumerate(unseen_points(len(ax_w), len(ax_l))):
        w, c = _third(ax_w, i, a), _third(ax_l, j, b)
        h_t = nt.at(w, c)
        clipped = any(nt.clipped(i + di, j + dj) for di in (0, 1) for dj in (0, 1))
        where = nt.where(w, c) + f" ({a}/3 of width interval {i}, {b}/3 of load interval {j})"
        w_s, c_f = w * nt.units.time_s, c * nt.units.cap_f
        if clipped:
            s = Search(f"{prefix}_{n}", nt.arc, c_f, "at", w_s, min(h_t, nt.units.vdd))
        else:
            s = Search(f"{prefix}_{n}", nt.arc, c_f, "height", w_s)
        plan.append((s, where, h_t))
    return plan


def _unseen_table(kit, corner, runner, units, nt: NoiseTable, tag: str) -> list[Finding]:
    plan = unseen_plan(nt, tag)
    res = run_searches(kit, corner, runner, units, nt.arc.cell, f"unseen_{tag}",
                       [s for s, _, _ in plan])
    q_out = units.vdd if nt.arc.out_quiet else 0.0
    thr_dep = abs(_threshold(nt.arc, units) - q_out)
    out = []
    for s, where, h_t in plan:
        o = res[s.key]
        if s.mode == "at":
            out.append(one_sided_finding(where, h_t, s.h_v, abs(o.runs[1]["ext"] - q_out), thr_dep))
            continue
        direct, clipped = direct_height(o, units)
        out.append(clipped_direct_finding(where, h_t, units) if clipped
                   else unseen_finding(where, h_t, direct))
    return out


def _tag(nt: NoiseTable, n: int) -> str:
    return f"t{n}_{nt.arc.pin}_{nt.arc.noise}"


def check_immunity_unseen(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                          classes_path: Path) -> list[Finding]:
    """Unseen points (architecture, Own checks; design review F3, R4): per noise_immunity table,
    the points of unseen_points, each against the check's own bisection on height (0..vdd, 10
    steps, h = 0 passing first); error |table - direct| within max(5% of direct, 20 mV). Points
    whose interpolation cell holds a clipped entry, and points where the direct search finds no
    failure below vdd, are judged one-sidedly and named so. A gate. One deck per table."""
    units, tables = read_noise_tables(lib_path, corner, classes_path)
    jobs = [(_unseen_table, (kit, corner, runner, units, nt, _tag(nt, n)))
            for n, nt in enumerate(tables)]
    return [f for part in _parallel(runner, jobs) for f in part]


# -- width axis (architecture, Own checks; design review F3, F8, F10, R4) ---------------------
def width_points(n_w: int, n_l: int) -> list[tuple[int, int]]:
    """The fixed subset of grid points for the width check: (i, j) with i + j even (a
    checkerboard): every width index at every other load, 42 of a 12x7 table's 84 points."""
    return [(i, j) for i in range(n_w) for j in range(n_l) if (i + j) % 2 == 0]


def width_class(nt: NoiseTable, i: int, j: int) -> tuple[str, float]:
    """("checkable" | "clipped head" | "flat tail", slope in V/s). The slope dh/dw comes from the
    Liberty's neighbouring entries at the same load (central where both exist). A point is
    checkable when a 5% change of its width moves its height by at least 2 * vdd/1024, so the
    height resolution of the table stays small against the bound."""
    ws = nt.widths_s
    n_w = len(ws)
    lo, hi = max(i - 1, 0), min(i + 1, n_w - 1)
    if any(nt.clipped(x, j) for x in {lo, i, hi}):
        return "clipped head", float("nan")
    slope = (nt.height_v(hi, j) - nt.height_v(lo, j)) / (ws[hi] - ws[lo])
    if abs(slope) * WIDTH_LIMIT_PCT / 100.0 * ws[i] >= WIDTH_RES_LSB * nt.units.lsb:
        return "checkable", slope
    return "flat tail", slope


def width_error_pct(w_table: float, w_direct: float) -> float:
    if w_table <= 0:
        raise CheckError(f"table width {w_table} is not positive")
    return 100.0 * abs(w_direct - w_table) / w_table


def width_finding(where: str, w_table: float, w_direct: float, note: str = "") -> Finding:
    return Finding("immunity-width", where, w_table, w_direct, width_error_pct(w_table, w_direct),
                   WIDTH_LIMIT_PCT, "%", TWO_SIDED, note)


def settle_width(widths_s: list[float], heights_v: list[float], clipped: list[bool],
                 lsb: float) -> float:
    """The first width of the doubling sequence whose failing height differs from the previous
    one by less than vdd/1024 (architecture, Noise immunity, F10); clipped heights (no failure
    within the rails) never count as settled."""
    for m in range(1, len(widths_s)):
        # heights lie on the grid k * vdd/1024: less than a step apart means equal
        if not clipped[m] and not clipped[m - 1] and abs(heights_v[m] - heights_v[m - 1]) < 0.5 * lsb:
            return widths_s[m]
    raise CheckError(f"immunity does not settle within {len(widths_s)} widths up to "
                     f"{widths_s[-1]:g} s")


def last_width_finding(where: str, w_last_s: float, w_settle_s: float, units: LibUnits) -> Finding:
    """F8: the Liberty's last width (its own time_unit) within 5% of the check's own settling
    width."""
    return Finding("immunity-width", f"{where} last width (F8 pre-check)", w_last_s / units.time_s,
                   w_settle_s / units.time_s, width_error_pct(w_settle_s, w_last_s),
                   WIDTH_LIMIT_PCT, "%", TWO_SIDED, "against the check's own settling width")


def settle_searches(nt: NoiseTable, tag: str) -> list[Search]:
    c = max(nt.loads_f)
    return [Search(f"{tag}_m{m}", nt.arc, c, "height", SETTLE_START_S * 2 ** m)
            for m in range(SETTLE_DOUBLINGS)]


def _precheck_table(kit, corner, runner, units, nt: NoiseTable, tag: str) -> Finding:
    ss = settle_searches(nt, tag)
    res = run_searches(kit, corner, runner, units, nt.arc.cell, f"settle_{tag}", ss)
    hs = [direct_height(res[s.key], units) for s in ss]
    w_set = settle_width([s.w_s for s in ss], [h for h, _ in hs], [c for _, c in hs], units.lsb)
    return last_width_finding(nt.arc.name, nt.widths_s[-1], w_set, units)


def width_plan(nt: NoiseTable, tag: str) -> tuple[list[tuple[Search, str, float]], list[Finding]]:
    """Width searches at the checkable points of width_points, and the points named as not
    checkable (clipped head or flat tail), each a finding that says so."""
    searches, named = [], []
    ax_w, ax_l = nt.table.axes
    for n, (i, j) in enumerate(width_points(len(ax_w), len(ax_l))):
        where = nt.where(ax_w[i], ax_l[j]) + f" (grid {i},{j})"
        kind, slope = width_class(nt, i, j)
        if kind != "checkable":
            why = ("clipped head, not checkable" if kind == "clipped head" else
                   f"flat tail, not checkable (a 5% width change moves the height "
                   f"{abs(slope) * 0.05 * nt.widths_s[i] * 1e3:.3g} mV, under "
                   f"{WIDTH_RES_LSB} x vdd/1024)")
            named.append(Finding("immunity-width", where, ax_w[i], ax_w[i], 0.0, WIDTH_LIMIT_PCT,
                                 "%", NOT_CHECKABLE, why))
            continue
        s = Search(f"{tag}_{i}_{j}", nt.arc, nt.loads_f[j], "width", nt.widths_s[i],
                   nt.height_v(i, j))
        searches.append((s, where, ax_w[i]))
    return searches, named


def direct_width(o: Outcome) -> tuple[float, str]:
    """The failing width: the geometric middle of the last bracket; at a bracket end, that end
    and a note that the crossing lies beyond it."""
    s = o.search
    lo_end, hi_end = s.bounds()[:2]
    if not o.failed_any:
        return s.w_of(hi_end), "no failure up to 2w: the crossing lies beyond"
    if o.lo == lo_end:
        return s.w_of(lo_end), "failure down to w/2: the crossing lies below"
    return s.w_s * 2.0 ** ((o.lo + o.hi) / (2 * WIDTH_GRID)), ""


def _width_table(kit, corner, runner, units, nt: NoiseTable, tag: str) -> list[Finding]:
    plan, named = width_plan(nt, tag)
    if not plan:
        raise CheckError(f"{nt.arc.name}: no checkable point among {len(named)} grid points")
    res = run_searches(kit, corner, runner, units, nt.arc.cell, f"width_{tag}",
                       [s for s, _, _ in plan])
    out = list(named)
    for s, where, w_lib in plan:
        w_direct, note = direct_width(res[s.key])
        out.append(width_finding(where, w_lib, w_direct / units.time_s, note))
    return out


def check_immunity_width(lib_path: Path, kit: Kit, corner: Corner, runner: Runner,
                         classes_path: Path) -> list[Finding]:
    """Width axis (architecture, Own checks; design review F3, F8, F10, R4). First, per table,
    the Liberty's last width (its time_unit) against the width where the check's own immunity
    settles at the table's heaviest load (a doubling sequence from 10 ps, one deck per table);
    any miss ends the check there, before a long run (F8). Then at the checkable points of
    width_points, a geometric bisection on width between w/2 and 2w at the tabulated height
    for the narrowest failing width w'; |w' - w| within 5% of w. Clipped-head and flat-tail
    points are named as not checkable. One deck per table."""
    units, tables = read_noise_tables(lib_path, corner, classes_path)
    pre = _parallel(runner, [(_precheck_table, (kit, corner, runner, units, nt, _tag(nt, n)))
                             for n, nt in enumerate(tables)])
    if not all(f.ok for f in pre):
        return pre
    jobs = [(_width_table, (kit, corner, runner, units, nt, _tag(nt, n)))
            for n, nt in enumerate(tables)]
    return pre + [f for part in _parallel(runner, jobs) for f in part]


def main(project: Path, kit: Kit, corner_name: str, validate: bool, checks=None) -> int:
    corner = Corner.parse(corner_name)
    od = out_dir(project, corner, validate)
    lib_path = od / f"{library_name(corner)}.lib"
    checks = checks or list(CHECKS)
    bad = [c for c in checks if c not in CHECKS]
    if bad:
        print(f"stray-pulse check: unknown check {', '.join(bad)}; known: {', '.join(CHECKS)}",
              file=sys.stderr)
        return 2
    if not lib_path.is_file():
        cmd = f"stray-pulse build {'--validate ' if validate else ''}{corner.name}"
        print(f"stray-pulse check: {corner.name} has not been built (no "
              f"{lib_path.relative_to(project)}); build it first: {cmd}", file=sys.stderr)
        return 2
    runner = Runner(project / "build", kit.model_hash())
    classes = project / NOISE_CLASSES
    all_f, failed = [], False
    for c in checks:
        try:
            if c == "capacitance":
                f = check_capacitance(lib_path, kit, corner, runner)
            elif c == "margins":
                f = check_margins(od / "results.json")
            elif c == "immunity-unseen":
                f = check_immunity_unseen(lib_path, kit, corner, runner, classes)
            else:
                f = check_immunity_width(lib_path, kit, corner, runner, classes)
            w = worst(f)
        except (CheckError, LibertyError) as exc:
            print(f"FAIL {c}: cannot run: {exc}")
            failed = True
            continue
        for x in f:
            if not x.ok or x.kind != TWO_SIDED:
                print(x.line())
        judged = [x for x in f if x.kind != NOT_CHECKABLE]
        n_one = sum(x.kind == ONE_SIDED for x in f)
        n_nc = len(f) - len(judged)
        counts = f", {n_one} one-sided, {n_nc} not checkable" if c.startswith("immunity") else ""
        print(f"{'PASS' if all(x.ok for x in f) else 'FAIL'} {c} at {corner.name}: {len(judged)} figures"
              f"{counts}, worst {w.where}: {w.error:.3g} {w.unit} (limit {w.limit:g})")
        failed |= not all(x.ok for x in f)
        all_f += f
    (od / "checks.json").write_text(json.dumps([x.__dict__ | {"ok": x.ok} for x in all_f], indent=1))
    return 1 if failed else 0
