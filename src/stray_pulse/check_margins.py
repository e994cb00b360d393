# ------------------------------------------------------------------------------------------
# check_margins.py  Own check of the written DC noise margins
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bench import node
from .checkrun import CheckError, Finding, attr, lib_units, unq
from .corner import Corner
from .deck import DeckSpec, Entry, Runner
from .kit import Kit
from .liberty import read
from .logic import FunctionError, sensitising_states, state_name

CHECK = "margins"
STEP_V = 0.5e-3            # the check's own sweep step (the build sweeps every 1 mV)
FIT_HALF_V = 1.0e-3        # the slope: a least-squares line over +/- 1 mV of samples
MARGIN_LIMIT_V = 5e-3      # levels and margins within 5 mV
LEVELS_IN = ("vil", "vih")
LEVELS_OUT = ("vol", "voh")


class MarginCurveError(CheckError):
    """A transfer curve of the check's own from which no levels can be read: the check fails."""


@dataclass
class Levels:
    """The levels of one (input, state) transfer curve, by the check's own finder."""
    pin: str
    state: str
    inverting: bool
    vil: float
    vih: float
    vol: float
    voh: float

    @property
    def nml(self) -> float:
        return self.vil - self.vol

    @property
    def nmh(self) -> float:
        return self.voh - self.vih


def fitted_slope(x, y, half: float) -> np.ndarray:
    """dy/dx at each sample by a least-squares line through the samples within `half` on either
    side (evenly stepped x, ascending); the window is cut at the curve's ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    n = len(x)
    step = (x[-1] - x[0]) / (n - 1)
    m = int(round(half / step))
    if m < 1 or n < 2 * m + 1:
        raise MarginCurveError(f"the fit's half width {half:g} V spans no sample of a "
                               f"{step:g} V step")
    g = np.empty(n)
    for k in range(n):
        lo, hi = max(0, k - m), min(n, k + m + 1)
        xs, ys = x[lo:hi] - x[lo:hi].mean(), y[lo:hi]
        g[k] = float(np.dot(xs, ys - ys.mean()) / np.dot(xs, xs))
    return g


def curve_levels(vin, vout, pin: str = "?", state: str = "") -> Levels:
    """The check's own levels of one transfer curve (rising input order)."""
    x = np.asarray(vin, dtype=float)
    y = np.asarray(vout, dtype=float)
    what = f"{pin} {state or '-'}"
    if x.ndim != 1 or x.shape != y.shape or len(x) < 5:
        raise MarginCurveError(f"{what}: transfer curve missing or too short")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MarginCurveError(f"{what}: transfer curve holds a value that is not a number")
    step = (x[-1] - x[0]) / (len(x) - 1)
    if step <= 0 or np.max(np.abs(np.diff(x) - step)) > 1e-6 * step:
        raise MarginCurveError(f"{what}: transfer curve is not evenly stepped from low to high")

    # unity-gain points of the fitted slope, exactly two
    a = np.abs(fitted_slope(x, y, FIT_HALF_V)) - 1.0
    pts = []
    for k in range(len(x) - 1):
        if a[k] == 0.0:
            pts.append(float(x[k]))
        elif a[k] * a[k + 1] < 0:
            pts.append(float(x[k] + step * a[k] / (a[k] - a[k + 1])))
    if len(pts) != 2:
        raise MarginCurveError(f"{what}: {len(pts)} unity-gain points, not two "
                               f"({', '.join(f'{p:.4f} V' for p in pts) or 'none'})")

    # levels by the curve's sense
    vil, vih = pts
    lo, hi = float(np.interp(vil, x, y)), float(np.interp(vih, x, y))
    inverting = bool(y[0] > y[-1])
    vol, voh = (hi, lo) if inverting else (lo, hi)
    return Levels(pin, state, inverting, vil, vih, vol, voh)


def worst_levels(levels: list[Levels]) -> tuple[dict[str, dict[str, float]], dict[str, float]]:
    """Per input its lowest VIL and highest VIH over its states; the output's highest VOL and
    lowest VOH over every input and state (what the written levels mean)."""
    if not levels:
        raise CheckError("no transfer curves to take the worst of")
    ins: dict[str, dict[str, float]] = {}
    for lv in levels:
        d = ins.setdefault(lv.pin, {"vil": lv.vil, "vih": lv.vih})
        d["vil"], d["vih"] = min(d["vil"], lv.vil), max(d["vih"], lv.vih)
    out = {"vol": max(lv.vol for lv in levels), "voh": min(lv.voh for lv in levels)}
    return ins, out


def least_margins(levels: list[Levels]) -> dict[str, dict[str, tuple[float, str]]]:
    """Per input the least NML and the least NMH over its states, naming the state."""
    out: dict[str, dict[str, tuple[float, str]]] = {}
    for lv in levels:
        d = out.setdefault(lv.pin, {})
        for fig in ("nml", "nmh"):
            v = getattr(lv, fig)
            if fig not in d or v < d[fig][0]:
                d[fig] = (v, lv.state)
    return out


def level_finding(where: str, written: float, own: float) -> Finding:
    return Finding(CHECK, where, written, own, abs(written - own), MARGIN_LIMIT_V, "V")


# written Liberty
def _number(group, name: str, label: str, scale: float) -> float:
    if name not in group:
        raise CheckError(f"{label} lacks {name}")
    try:
        v = float(group[name]) * scale
    except (TypeError, ValueError) as exc:
        raise CheckError(f"{label}: {name} is not a number: {group[name]!r}") from exc
    if not np.isfinite(v):
        raise CheckError(f"{label}: {name} is not a finite number")
    return v


def _voltage_groups(lib, kind: str, names: tuple[str, ...], scale: float) -> dict[str, dict]:
    out = {}
    for g in lib.get_groups(kind):
        if len(g.args) != 1:
            raise CheckError(f"a {kind} group has {len(g.args)} names, not one")
        label = f'{kind} ("{unq(g.args[0])}")'
        out[unq(g.args[0])] = {n: _number(g, n, label, scale) for n in names}
    return out


@dataclass
class WrittenCell:
    name: str
    function: str
    output: str
    inputs: list[str]
    levels_in: dict[str, dict[str, float]]     # input -> vil, vih (volts)
    levels_out: dict[str, float]               # vol, voh (volts)


def read_written_levels(lib_path: Path, corner: Corner) -> list[WrittenCell]:
    """Each cell's written input and output levels, in volts, resolved through its pins."""
    lib = read(lib_path)
    units = lib_units(lib, corner)
    ins = _voltage_groups(lib, "input_voltage", LEVELS_IN, units.volt_v)
    outs = _voltage_groups(lib, "output_voltage", LEVELS_OUT, units.volt_v)
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
    written = []
    for cg in cells:
        name = unq(cg.args[0])
        pins = {unq(p.args[0]): p for p in cg.get_groups("pin")}
        inputs = [p for p, g in pins.items() if unq(attr(g, "direction")) == "input"]
        outputs = [p for p, g in pins.items() if unq(attr(g, "direction")) == "output"]
        if not inputs or len(outputs) != 1:
            raise CheckError(f"{name}: needs inputs and one output, has {inputs} and {outputs}")

        def ref(pin: str, kind: str, groups: dict) -> dict:
            g = pins[pin]
            if kind not in g:
                raise CheckError(f"{name} pin {pin} has no {kind} attribute")
            key = unq(g[kind])
            if key not in groups:
                raise CheckError(f'{name} pin {pin}: {kind} "{key}" names no {kind} group')
            return groups[key]

        written.append(WrittenCell(name, unq(attr(pins[outputs[0]], "function")), outputs[0],
                                   inputs, {p: ref(p, "input_voltage", ins) for p in inputs},
                                   ref(outputs[0], "output_voltage", outs)))
    return written


def read_report_margins(results_path: Path) -> dict[str, dict[str, dict[str, float]]]:
    """The report's NML and NMH per cell and input: the build's results, `per_input`."""
    if not Path(results_path).is_file():
        raise CheckError(f"{results_path}: no written results")
    try:
        cells = json.loads(Path(results_path).read_text())["cells"]
        out = {}
        for cell, d in cells.items():
            per = d["per_input"]
            if not per:
                raise CheckError(f"{cell}: no per-input margins in the written results")
            out[cell] = {}
            for pin, row in per.items():
                for fig in ("nml", "nmh"):
                    if fig not in row:
                        raise CheckError(f"{cell} {pin}: the results row lacks {fig}")
                out[cell][pin] = {fig: float(row[fig][0]) for fig in ("nml", "nmh")}
    except (ValueError, KeyError, TypeError, IndexError, AttributeError) as exc:
        raise CheckError(f"{results_path}: garbled results: {exc!r}") from exc
    return out


# own transfer curves
def own_levels(kit: Kit, corner: Corner, runner: Runner, cell: WrittenCell) -> list[Levels]:
    """Every (input, state) curve of one cell from the check's own deck, by its own finder."""
    netlist, ports = kit.subckt(cell.name)
    vdd = corner.vdd

    # one sweep per input and state
    ents, index = [], {}
    for pin in cell.inputs:
        try:
            states = sensitising_states(cell.function, cell.inputs, pin)
        except FunctionError as exc:
            raise CheckError(f"{cell.name}: {exc}") from exc
        if not states:
            raise CheckError(f"{cell.name} {pin}: no sensitising state in '{cell.function}'")
        for k, st in enumerate(states):
            key = f"{pin}_{k}"
            index[key] = (pin, st)
            lv = [f"alter v_{p.lower()} dc = {vdd if st.get(p, 0) else 0.0:g}"
                  for p in cell.inputs if p != pin]
            ents.append(Entry(key, {"LEVELS": "\n".join(lv) or "* no side inputs",
                                    "SRC": f"v_{pin.lower()}"},
                              ["points"], "dc", None, [f"{key}.raw"]))

    # the check's own deck
    models = kit.model_section(corner.process)
    g = {"TITLE": f"{cell.name} transfer curves, {corner.name}", **models.globals(),
         "TEMP": f"{corner.temp:g}", "NETLIST": f"{cell.name}.spice", "VDD": f"{vdd:g}",
         "STEP": f"{STEP_V:g}", "CELL": cell.name, "OUT": node(cell.output),
         "SOURCES": "\n".join(f"v_{p.lower()} {node(p)} 0 dc 0" for p in cell.inputs),
         "PORTS": " ".join(node(p) for p in ports)}
    res = runner.run(DeckSpec(f"check/{corner.name}/{cell.name}/dc", "check_dc.sp", g, ents,
                              {f"{cell.name}.spice": netlist, **models.include()}))

    # every curve complete, then its levels
    out = []
    for key, (pin, st) in index.items():
        r = res[key]
        if not r.ok:
            raise CheckError(f"{cell.name} {pin} {state_name(st)}: {r.reason}")
        rows = np.asarray(r.data.get(f"{key}.raw", []), dtype=float)
        n_asked = int(round(vdd / STEP_V)) + 1
        if rows.ndim != 2 or rows.shape[0] != n_asked or rows.shape[1] < 2:
            raise CheckError(f"{cell.name} {pin} {state_name(st)}: the sweep returned "
                             f"{rows.shape[0] if rows.ndim == 2 else 0} points, not {n_asked}")
        out.append(curve_levels(rows[:, 0], rows[:, 1], pin, state_name(st)))
    return out


def judge_cell(cell: WrittenCell, levels: list[Levels],
               report: dict[str, dict[str, float]] | None) -> list[Finding]:
    """The written levels, and the report's margins, against the check's own curves."""
    short = cell.name.split("__")[-1]
    ins, out = worst_levels(levels)

    # written levels
    findings = []
    for pin in cell.inputs:
        if pin not in ins:
            raise CheckError(f"{cell.name} {pin}: no transfer curve of the check's own")
        for lv in LEVELS_IN:
            findings.append(level_finding(f"{short} {pin} {lv}", cell.levels_in[pin][lv],
                                          ins[pin][lv]))
    for lv in LEVELS_OUT:
        findings.append(level_finding(f"{short} {cell.output} {lv}", cell.levels_out[lv], out[lv]))

    # report's margins
    if report is not None:
        least = least_margins(levels)
        for pin in cell.inputs:
            if pin not in report:
                raise CheckError(f"{cell.name} {pin}: the report gives no margins")
            for fig in ("nml", "nmh"):
                v, st = least[pin][fig]
                findings.append(level_finding(f"{short} {pin} {fig} (report; least at "
                                              f"{st or '-'})", report[pin][fig], v))
    return findings


def check_margins(lib_path: Path, results_path: Path, kit: Kit, corner: Corner,
                  runner: Runner) -> list[Finding]:
    cells = read_written_levels(lib_path, corner)
    report = read_report_margins(results_path)
    findings = []
    for cell in cells:
        if cell.name not in report:
            raise CheckError(f"{cell.name}: the written results give no margins")
        findings += judge_cell(cell, own_levels(kit, corner, runner, cell), report[cell.name])
    return findings
