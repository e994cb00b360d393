# ------------------------------------------------------------------------------------------
# checkrun.py  What the own checks share
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .corner import Corner
from .deck import Counts
from .kit import Kit, KitError, unit_scale
from .logic import FunctionError, parse_function, state_name

# Nothing here reads the tool's tables, decks, searches or topology.py: each check reads the
# written Liberty with its own units, the kit, tests/cases and its own decks.


class CheckError(RuntimeError):
    """A check that could not run: it fails."""


# kinds of finding (one-sided: only an optimistic table is judged; not checkable: counted only)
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


def parallel(runner, jobs: list):
    """Runs (function, args) jobs at once, a thread each; the runner's CPU slots bound the
    ngspice at work. The first CheckError is raised after all have finished, so no ngspice is
    left running."""
    with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as ex:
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


@dataclass
class Spent:
    """What one check cost on the runner, in counts: transients, sessions, cache hits."""
    transients: int = 0
    cached_transients: int = 0
    sessions: int = 0              # ngspice processes started: pipe sessions and batch decks
    cached_decks: int = 0

    @classmethod
    def between(cls, before: Counts, after: Counts) -> "Spent":
        return cls(after.transients - before.transients,
                   after.cached_transients - before.cached_transients,
                   after.decks - before.decks, after.cached_decks - before.cached_decks)

    def text(self) -> str:
        return (f"{self.transients} transients run, {self.cached_transients} from the cache, "
                f"{self.sessions} ngspice sessions or decks ({self.cached_decks} decks cached)")


def snapshot(counts: Counts) -> Counts:
    c = Counts(**{k: getattr(counts, k) for k in counts.__dataclass_fields__})
    c.by_template = {k: dict(v) for k, v in counts.by_template.items()}
    return c


# the written Liberty
def attr(group, name):
    if name not in group:
        raise CheckError(f"group {group.group_name} {list(group.args)} lacks {name}")
    return group[name]


def unq(x) -> str:
    return str(x).strip().strip('"')


def third(ax, i: int, a: int) -> float:
    """The point a/3 of the way along interval i of an axis."""
    return ax[i] + a * (ax[i + 1] - ax[i]) / 3.0


def close(a: float, b: float, rel: float = 2e-5, abs_: float = 1e-12) -> bool:
    return abs(a - b) <= rel * abs(b) + abs_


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


def _scale(text: str, base: str) -> float:
    """kit.unit_scale, the project's one reader of Liberty unit strings; a garbled unit fails
    the check."""
    try:
        return unit_scale(text, base)
    except KitError as exc:
        raise CheckError(str(exc)) from exc


def lib_units(lib, corner: Corner) -> LibUnits:
    """The written Liberty's own units, vdd and output thresholds; vdd and nom_temperature must
    be the corner's (the build writes both), a header lacking either fails."""
    def need(name):
        if name not in lib:
            raise CheckError(f"the Liberty header lacks {name}")
        return lib[name]
    try:
        tu = unq(need("time_unit"))
        vu = unq(need("voltage_unit"))
        cu = need("capacitive_load_unit")
        cap_unit = unq(cu[1]).lower()
        cap_f = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[cap_unit]
        volt_v = _scale(vu, "v")
        vdd = float(need("nom_voltage")) * volt_v
        thr = {e: float(need(f"output_threshold_pct_{e}")) for e in ("rise", "fall")}
        temp = float(need("nom_temperature"))
    except (TypeError, ValueError, IndexError, KeyError) as exc:
        raise CheckError(f"the Liberty header is garbled: {exc}") from exc
    for e, v in thr.items():
        if not 0.0 < v < 100.0:
            raise CheckError(f"output_threshold_pct_{e} = {v} is not a percentage inside 0..100")
    if abs(vdd - corner.vdd) > 1e-6 * corner.vdd:
        raise CheckError(f"nom_voltage {vdd:g} V is not the corner's vdd {corner.vdd:g} V")
    if abs(temp - corner.temp) > 1e-6:
        raise CheckError(f"nom_temperature {temp:g} is not the corner's {corner.temp:g} C")
    return LibUnits(_scale(tu, "s"), cap_f, volt_v, vdd, thr["rise"], thr["fall"],
                    tu.lstrip("0123456789. "), cap_unit)


# the noise classes and each pulsed input's arc
NOISE_CLASSES = Path("tests") / "cases" / "noise_classes.toml"   # relative to the project
GROUP_OF = {"VL": "noise_immunity_low", "VH": "noise_immunity_high"}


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


def noise_arcs(lib, lib_path: Path, classes: dict, groups: tuple[str, ...],
               bare: list | None = None):
    """Yields (timing group, {noise: NoiseArc}) for every timing group that must hold the
    noise groups `groups`.

    A three_state_disable group may hold none: TE_B's noise tables sit in its
    three_state_enable group. With a list `bare`, a cell holding none of `groups` is skipped and
    named there; a cell that holds some is checked whole."""
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
    for cg in cells:
        name = unq(cg.args[0])
        if bare is not None and not any(tg.get_groups(g) for pg in cg.get_groups("pin")
                                        for tg in pg.get_groups("timing") for g in groups):
            bare.append(name)
            continue
        pins = {unq(p.args[0]): p for p in cg.get_groups("pin")}
        inputs = [p for p, g in pins.items() if unq(attr(g, "direction")) == "input"]
        for out, pg in pins.items():
            if unq(attr(pg, "direction")) != "output":
                continue
            try:
                fn = parse_function(unq(attr(pg, "function")))
                fn({p: 0 for p in inputs})     # a name that is no input pin fails here
            except FunctionError as exc:
                raise CheckError(f"{name} {out}: {exc}") from exc
            for tg in pg.get_groups("timing"):
                pin = unq(attr(tg, "related_pin"))
                if pin not in inputs:
                    raise CheckError(f"{name} {out}: related_pin {pin} is not an input")
                kind = unq(tg["timing_type"]) if "timing_type" in tg else "combinational"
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


def threshold_level(a: NoiseArc, units: LibUnits) -> float:
    """The header's output threshold for the arc's output: output_threshold_pct_rise of vdd for
    an output quiet low, _fall for one quiet high."""
    pct = units.thr_rise_pct if a.out_quiet == 0 else units.thr_fall_pct
    return units.vdd * pct / 100.0


def cell_netlist(kit: Kit, cell: str, pins: list[str]) -> tuple[str, list[str]]:
    """The kit's netlist of a cell and its port order; a pin it lacks fails the check."""
    netlist, ports = kit.subckt(cell)
    missing = [p for p in pins if p not in ports]
    if missing:
        raise CheckError(f"{cell}: the kit's netlist has no port {', '.join(missing)}")
    return netlist, ports
