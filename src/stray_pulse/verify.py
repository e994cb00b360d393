"""The project's own checks (architecture, Own checks), product code with tests.

Each check reads the written Liberty (with its own units) or the written results, and runs
ngspice with its own decks; none reads the tool's tables or decks. Checks built so far:
- capacitance: the Liberty's rise and fall capacitance of each input against a second method,
  a slow ramp, within 5%;
- margins: NML and NMH from the falling sweep against the rising one, within 5 mV;
- immunity-unseen: noise_immunity heights at points the tool never simulated against the check's
  own bisection, within 5% or 20 mV (a gate);
- immunity-width: the width axis, by the check's own bisection on width at the tabulated height,
  within 5%, after a pre-check of the axis' last width against the check's own settling width;
- propagated-unseen: propagated_noise peaks (clipped at the threshold departure) and widths at
  points the tool never simulated against the check's own direct runs, peaks within 5% or 20 mV,
  widths within 5% or 2 ps (a gate).
A check that cannot run fails; nothing is skipped.
"""
from __future__ import annotations

import json
import math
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
CHECKS = ("capacitance", "margins", "immunity-unseen", "immunity-width", "propagated-unseen")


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


def _noise_arcs(lib, lib_path: Path, classes: dict, groups: tuple[str, ...]):
    """The timing groups that must hold the noise groups `groups`, with each noise type's arc:
    every timing group, except that a three_state_disable group may hold none (tests/cases/
    manifest.toml puts TE_B's noise tables in its three_state_enable group). The side inputs come
    from the noise classes file, the output's quiet level from the cell's function at that state.
    Yields (timing group, {noise: NoiseArc})."""
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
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
                held = any(tg.get_groups(g) for g in groups)
                if kind == "three_state_disable" and not held:
                    continue  # a TE_B glitch turns the driver on: its tables sit in the enable group
                arcs = {}
                for noise in GROUP_OF:
                    state = side_state(classes, name, pin, noise, inputs)
                    quiet = 0 if noise == "VL" else 1
                    q_out = fn({**state, pin: quiet})
                    if fn({**state, pin: 1 - quiet}) == q_out:
                        raise CheckError(f"{name} {pin} {noise}: state {state_name(state)} does not "
                                         f"make {out} follow {pin}")
                    arcs[noise] = NoiseArc(name, pin, out, noise, state, inputs, q_out)
                yield tg, arcs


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
    tables = []
    for tg, arcs in _noise_arcs(lib, lib_path, classes, tuple(GROUP_OF.values())):
        for noise, group in GROUP_OF.items():
            a = arcs[noise]
            gs = tg.get_groups(group)
            if len(gs) != 1:
                raise CheckError(f"{a.cell} {a.pin}->{a.output}: {len(gs)} {group} groups, not one")
            if not gs[0].args:
                raise CheckError(f"{a.cell} {a.pin}->{a.output} {group}: no template named")
            _noise_template(lib, _unq(gs[0].args[0]))
            try:
                t = table_of(tg, group)
            except (LibertyError, TableError, ValueError) as exc:
                raise CheckError(f"{a.cell} {a.pin}->{a.output} {group}: {exc}") from exc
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


def _cell_netlist(kit: Kit, cell: str, pins: list[str]) -> tuple[str, list[str]]:
    """The kit's netlist of a cell and its port order; a pin it lacks fails the check."""
    netlist, ports = kit.subckt(cell)
    missing = [p for p in pins if p not in ports]
    if missing:
        raise CheckError(f"{cell}: the kit's netlist has no port {', '.join(missing)}")
    return netlist, ports


def _by_key(items, name: str, what: str) -> dict:
    by_key = {x.key: x for x in items}
    if len(by_key) != len(items):
        raise CheckError(f"{name}: two {what} share a key")
    return by_key


def _collect(res, by_key: dict, name: str, replay_one) -> dict:
    """Each entry of a check deck replayed; a deck short of its entries, or an entry that failed
    after its retries, fails the check, naming every such entry."""
    if set(res) != set(by_key):
        raise CheckError(f"{name}: the deck returned {len(res)} of {len(by_key)} points")
    out, bad = {}, []
    for key, r in res.items():
        if not r.ok:
            bad.append(f"{key}: {r.reason}")
            continue
        out[key] = replay_one(key, r)
    if bad:
        raise CheckError(f"{name}: {len(bad)} of {len(res)} points failed to run: " + "; ".join(bad))
    return out


def run_searches(kit: Kit, corner: Corner, runner: Runner, units: LibUnits, cell: str,
                 name: str, searches: list[Search]) -> dict[str, Outcome]:
    """One deck of check_glitch.sp for one cell (models load once); a counted retry with a
    longer allowance for entries that failed. An entry that still fails makes the check fail."""
    if not searches:
        return {}
    a0 = searches[0].arc
    if any(s.arc.cell != cell or s.arc.output != a0.output for s in searches):
        raise CheckError(f"{name}: one deck holds one cell and one output")
    netlist, ports = _cell_netlist(kit, cell, a0.inputs + [a0.output])
    by_key = _by_key(searches, name, "searches")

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
    return _collect(runner.run(spec), by_key, name, lambda key, r: replay(
        by_key[key], units, ALLOW_WIDTHS if r.attempts == 1 else ALLOW_WIDTHS_RETRY, r.measures))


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


# -- propagated noise (architecture, Own checks; Propagated noise; design review F2, F3, F8, S1) --
# The check reads the written propagated_noise groups with the Liberty's own units and the side
# inputs of tests/cases/noise_classes.toml, and runs its own deck, check_prop.sp; it never reads
# the tool's propagation code or its sweep deck.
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
    return abs(_threshold(a, units) - (units.vdd if a.out_quiet else 0.0))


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
    if not _close(direct.threshold_v, threshold_departure(pt.arc, u), abs_=1e-9):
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
        if g.args and _unq(g.args[0]) == name:
            got = tuple(_unq(g[v]) if v in g else "" for v in ("variable_1", "variable_2",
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
    _prop_template(lib, _unq(g.args[0]))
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
    for idx, v in np.ndenumerate(pt.width.values):
        if v < 0:
            raise CheckError(f"{label} {g_w}: value {v:g} at {idx} is a negative width")


def read_prop_tables(lib_path: Path, corner: Corner, classes_path: Path):
    """Every pair of propagated tables of the written Liberty, with its arc and units. Every
    timing group (a three_state_disable group may hold none, as for noise_immunity) must hold
    propagated_noise_height_low, _width_low, _height_high and _width_high, each once, on a
    propagation_lut_template with variables (input_noise_width, input_noise_height,
    total_output_net_capacitance); axes strictly increasing, index_2 from 0; values finite,
    heights in [0, vdd], widths not negative; a noise type's height and width on the same axes.
    Anything else is a CheckError naming cell, pin and group."""
    lib = read(lib_path)
    units = lib_units(lib, corner)
    classes = load_noise_classes(classes_path)
    out = []
    held = tuple(g for pair in PROP_GROUPS.values() for g in pair)
    for tg, arcs in _noise_arcs(lib, lib_path, classes, held):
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
        elif not _close(r["h"], h_exp, abs_=1e-9):
            why = f"ran height {r['h']:g} V, not {h_exp:g} V"
        elif not _close(r["w"], p.w_s):
            why = f"ran width {r['w']:g} s, not {p.w_s:g} s"
        elif not _close(r["tstop"], prop_tstop(p.w_s, m)):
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
        elif n == 1 and not d_end < max(dep_c / 2, quiet_dep + units.lsb):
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
    netlist, ports = _cell_netlist(kit, a.cell, a.inputs + [a.output])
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
    g = {"TITLE": f"{name}, {corner.name}", "MODELS": str(kit.models), "PROCESS": corner.process,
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
                    [_prop_entry(p, units, 0) for p in points], {f"{a.cell}.spice": netlist},
                    retries=retries, check=checked)
    return _collect(runner.run(spec), by_key, name,
                    lambda key, r: replay_prop(by_key[key], units, r.attempts - 1, r.measures))


def prop_plan(pt: PropTable, tag: str) -> list[tuple[PropPoint, tuple[float, float, float], str]]:
    """The points of prop_unseen_points on one table pair, in the Liberty's units and in SI, with
    the text naming each point's intervals and fractions."""
    ax_w, ax_h, ax_c = pt.height.axes
    plan = []
    for n, (i, a, j, b, k, c) in enumerate(prop_unseen_points(len(ax_w), len(ax_h), len(ax_c))):
        w, h, cl = _third(ax_w, i, a), _third(ax_h, j, b), _third(ax_c, k, c)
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
    return [f for part in _parallel(runner, jobs) for f in part]


def default_checks(results_path: Path) -> tuple[list[str], str]:
    """Every check, except the propagated-noise one where the build wrote no propagated-noise
    table: then the reason, which main prints (never passed over in silence). The build's
    results.json says which tables it wrote; a results file that does not say fails."""
    try:
        built = json.loads(Path(results_path).read_text())["propagated_tables"]
        if not isinstance(built, list):
            raise TypeError(f"propagated_tables is {built!r}, not a list")
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise CheckError(f"{results_path} does not say which propagated-noise tables the build "
                         f"wrote ({exc}); build again") from exc
    if built:
        return list(CHECKS), ""
    return [c for c in CHECKS if c != "propagated-unseen"], (
        "this build wrote no propagated-noise tables (stray-pulse build --propagation builds "
        "them; signoff/pending req5-propagated-noise)")


def main(project: Path, kit: Kit, corner_name: str, validate: bool, checks=None) -> int:
    corner = Corner.parse(corner_name)
    od = out_dir(project, corner, validate)
    lib_path = od / f"{library_name(corner)}.lib"
    explicit = checks
    checks = list(checks or CHECKS)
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
    if explicit is None:
        try:
            checks, note = default_checks(od / "results.json")
        except CheckError as exc:
            print(f"stray-pulse check: {exc}", file=sys.stderr)
            return 2
        if note:
            print(f"NOT RUN propagated-unseen at {corner.name}: {note}")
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
            elif c == "immunity-width":
                f = check_immunity_width(lib_path, kit, corner, runner, classes)
            else:
                f = check_propagated_unseen(lib_path, kit, corner, runner, classes)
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
        counts = (f", {n_one} one-sided, {n_nc} not checkable"
                  if c.startswith(("immunity", "propagated")) else "")
        print(f"{'PASS' if all(x.ok for x in f) else 'FAIL'} {c} at {corner.name}: {len(judged)} figures"
              f"{counts}, worst {w.where}: {w.error:.3g} {w.unit} (limit {w.limit:g})")
        failed |= not all(x.ok for x in f)
        all_f += f
    (od / "checks.json").write_text(json.dumps([x.__dict__ | {"ok": x.ok} for x in all_f], indent=1))
    return 1 if failed else 0
