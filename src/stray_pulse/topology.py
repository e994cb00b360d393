# ------------------------------------------------------------------------------------------
# topology.py  Noise classes and preconditioning from the netlist
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field

from .logic import expected_sense, parse_function, sensitising_states, state_name

NOISE_TYPES = ("VL", "VH")
RAIL = {"n": "VGND", "p": "VPWR"}
SUPPLIES = frozenset(RAIL.values())
NETWORK = {"VL": "n", "VH": "p"}     # rising noise turns NMOS on, falling noise PMOS
QUIET = {"VL": 0, "VH": 1}


class TopologyError(ValueError):
    """A netlist that cannot be read, or a case the rule of §3.2.2 does not settle."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str            # "n" or "p"
    model: str

    @property
    def ends(self) -> frozenset[str]:
        return frozenset((self.drain, self.source))

    @property
    def on(self) -> int:
        """Gate level that turns the device on."""
        return 1 if self.kind == "n" else 0


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device]


@dataclass
class NoiseCase:
    state: dict[str, int]          # preconditioned levels of the other inputs
    path: list[str]                # first path in question, gate nets from the output
    parallel: list[list[str]]      # every other path of the network, whole
    klass: list[str]               # noise equivalence class, sorted
    paths: list[list[str]]         # every path through the pin's device (path is paths[0])


@dataclass
class CellTopology:
    name: str
    output: str
    stages: list[list[Device]]
    states: dict[str, list[str]] = field(default_factory=dict)
    expected_sense: dict[tuple[str, str], str] = field(default_factory=dict)
    cases: dict[tuple[str, str], NoiseCase] = field(default_factory=dict)
    not_derived: dict[tuple[str, str], str] = field(default_factory=dict)

    def case(self, pin: str, kind: str) -> NoiseCase:
        """The derived case, or the TopologyError that stopped its derivation."""
        if (pin, kind) in self.cases:
            return self.cases[(pin, kind)]
        if (pin, kind) in self.not_derived:
            raise TopologyError(self.not_derived[(pin, kind)])
        raise TopologyError(f"{self.name}: no input {pin} or noise type {kind}")


def _natural(name: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def _device(line: str, cell: str) -> Device:
    tokens = line.split()
    pos = [t for t in tokens if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    if len(pos) != 6:
        raise TopologyError(f"{cell}: device '{line}' has {len(pos) - 2} terminals and a model, "
                            "expected drain gate source bulk model")
    name, d, g, s, b, model = pos
    kind = "n" if "nfet" in model.lower() else "p" if "pfet" in model.lower() else None
    if kind is None:
        raise TopologyError(f"{cell}: device {name} has model {model}, neither nfet nor pfet")
    given = {k.lower(): v for k, v in params.items() if v}
    missing = [k for k in ("w", "l") if k not in given]
    if missing:
        raise TopologyError(f"{cell}: device {name} lacks {' and '.join(missing)}=")
    return Device(name, d, g, s, b, kind, model)


def parse_subckt(text: str) -> Subckt:
    """One .subckt of X transistor lines (d g s b model w= l=); anything else raises."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:        # SPICE continuation line
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    if not lines or not lines[0].lower().startswith(".subckt") or len(lines[0].split()) < 3:
        raise TopologyError("netlist does not start with '.subckt NAME PORTS'")
    head = lines[0].split()
    name, ports = head[1], head[2:]
    if not lines[-1].lower().startswith(".ends"):
        raise TopologyError(f"{name}: .subckt has no .ends")
    devices = []
    for s in lines[1:-1]:
        if s[0] not in "Xx":
            raise TopologyError(f"{name}: line '{s}' is not a transistor (X ...)")
        devices.append(_device(s, name))
    if not devices:
        raise TopologyError(f"{name}: no devices")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise TopologyError(f"{name}: a device name repeats")
    return Subckt(name, ports, sorted(devices, key=lambda d: _natural(d.name)))


def ccc(devices: list[Device]) -> list[list[Device]]:
    """Channel-connected components, joined through source/drain nets other than the supplies."""
    by_net: dict[str, list[Device]] = {}
    for d in devices:
        for n in d.ends - SUPPLIES:
            by_net.setdefault(n, []).append(d)
    seen, comps = set(), []
    for d in devices:
        if d.name in seen:
            continue
        seen.add(d.name)
        comp, todo = [], [d]
        while todo:
            x = todo.pop()
            comp.append(x)
            for n in x.ends - SUPPLIES:
                for y in by_net[n]:
                    if y.name not in seen:
                        seen.add(y.name)
                        todo.append(y)
        comps.append(sorted(comp, key=lambda x: _natural(x.name)))
    return comps


def stage_of(stages: list[list[Device]], net: str) -> list[Device]:
    """The component whose sources/drains hold `net`."""
    for comp in stages:
        if any(net in d.ends for d in comp):
            return comp
    raise TopologyError(f"no device drives net {net}")


def _reach(net: str, on: list[Device]) -> set[str]:
    """Supplies joined to `net` through conducting devices."""
    seen, todo, rails = {net}, [net], set()
    while todo:
        n = todo.pop()
        for d in on:
            if n in d.ends:
                for m in d.ends - {n}:
                    if m in SUPPLIES:
                        rails.add(m)
                    elif m not in seen:
                        seen.add(m)
                        todo.append(m)
    return rails


def levels(stages: list[list[Device]], inputs: dict[str, int]) -> dict[str, int | None]:
    """Static level of each net at the given input levels, stage by stage (switch level):
    1 if conducting devices join it to VPWR only, 0 if to VGND only, None otherwise."""
    level: dict[str, int | None] = {"VPWR": 1, "VGND": 0, **inputs}
    for _ in range(len(stages)):    # a feed-forward cell settles one more stage per pass
        for comp in stages:
            if any(level.get(d.gate) is None for d in comp):
                continue
            on = [d for d in comp if level[d.gate] == d.on]
            for net in {n for d in comp for n in d.ends} - SUPPLIES:
                rails = _reach(net, on)
                level[net] = 1 if rails == {"VPWR"} else 0 if rails == {"VGND"} else None
    return level


def _paths(devices: list[Device], start: str, rail: str) -> list[list[Device]]:
    """Simple paths start -> rail; fingers (same gate, same node pair) count as one device."""
    unique: dict[tuple, Device] = {}
    for d in devices:
        if len(d.ends) == 2:
            unique.setdefault((d.ends, d.gate), d)
    out = []

    def walk(node, seen, path):
        for d in unique.values():
            if node in d.ends and d not in path:
                (nxt,) = d.ends - {node}
                if nxt == rail:
                    out.append(path + [d])
                elif nxt not in seen and nxt not in SUPPLIES:
                    walk(nxt, seen | {nxt}, path + [d])

    walk(start, {start}, [])
    return sorted(out, key=lambda p: ([d.gate for d in p], [_natural(d.name) for d in p]))


def _names(path: list[Device]) -> list[str]:
    return [d.gate for d in path]


def _show(path: list[Device]) -> str:
    return "[" + ", ".join(_names(path)) + "]"


def side_states(function: str, inputs: list[str], pin: str,
                three_state: str | None = None) -> list[dict[str, int]]:
    """Sensitising states of `pin` (logic.sensitising_states), less those in which a three-state
    output is disabled, where the output follows nothing."""
    states = sensitising_states(function, inputs, pin)
    if three_state:
        z = parse_function(three_state)
        states = [s for s in states if not (z({**s, pin: 0}) or z({**s, pin: 1}))]
    return states


def noise_case(sub: Subckt, stages: list[list[Device]], inputs: list[str], output: str,
               pin: str, kind: str, states: list[dict[str, int]]) -> NoiseCase:
    """Path, parallel paths, class and preconditioned state of (pin, kind) (Shepard and
    Narayanan, §3.2.2)."""
    where = f"{sub.name} {pin} {kind}"

    # pin gates the output stage alone
    stage = stage_of(stages, output)
    elsewhere = [d.name for c in stages if c is not stage for d in c if d.gate == pin]
    if not any(d.gate == pin for d in stage):
        gates = f" (it gates {', '.join(elsewhere)})" if elsewhere else ""
        raise TopologyError(f"{where}: not derived: {pin} does not gate the stage driving "
                            f"{output}{gates}")
    if elsewhere:
        raise TopologyError(f"{where}: not derived: {pin} also drives another stage "
                            f"({', '.join(elsewhere)})")

    # paths of the pulsed network
    net_kind = NETWORK[kind]
    paths = _paths([d for d in stage if d.kind == net_kind], output, RAIL[net_kind])
    mine = [p for p in paths if any(d.gate == pin for d in p)]
    if not mine:
        raise TopologyError(f"{where}: not derived: {pin} gates no {net_kind}fet path from "
                            f"{output} to {RAIL[net_kind]}")
    others = [p for p in paths if p not in mine]
    shared = {d for p in mine for d in p}

    asks: dict[str, list[tuple[int, str]]] = {}

    def ask(d: Device, on: bool, why: str):
        if d.gate != pin:           # the pin's own devices follow the pulse
            asks.setdefault(d.gate, []).append((d.on if on else 1 - d.on, why))

    # paths through the pin: on
    for p in mine:
        for d in p:
            ask(d, True, f"on in path {_show(p)}")

    # Each other path's part not shared with the pin's paths is held on, but for its device
    # nearest the output, held off and noise-equivalent to the pin.
    klass = {pin}
    for p in others:
        rest = [d for d in p if d not in shared]
        if not rest:
            raise TopologyError(f"{where}: parallel path {_show(p)} has no device of its own")
        if rest[0].gate not in inputs:
            raise TopologyError(f"{where}: not derived: the device nearest {output} in parallel "
                                f"path {_show(p)} is gated by internal net {rest[0].gate}")
        klass.add(rest[0].gate)
        ask(rest[0], False, f"off, nearest {output} in parallel path {_show(p)}")
        for d in rest[1:]:
            ask(d, True, f"on in parallel path {_show(p)}")
    state = _precondition(where, stages, inputs, pin, kind, asks, states)
    return NoiseCase(state, _names(mine[0]), [_names(p) for p in others], sorted(klass),
                     [_names(p) for p in mine])


def _precondition(where, stages, inputs, pin, kind, asks, states) -> dict[str, int]:
    # conflicting asks
    for net, wants in asks.items():
        if len({lv for lv, _ in wants}) > 1:
            raise TopologyError(f"{where}: conflict: {net} asked " +
                                "; ".join(f"{lv} ({why})" for lv, why in wants))
    want = {net: wants[0][0] for net, wants in asks.items()}
    asked = "; ".join(f"{n}={v} ({asks[n][0][1]})" for n, v in want.items())
    inner = {n: v for n, v in want.items() if n not in inputs}

    def fits(s: dict[str, int]) -> bool:
        if any(s[n] != v for n, v in want.items() if n in inputs):
            return False
        lv = levels(stages, {**s, pin: QUIET[kind]}) if inner else {}
        return all(lv.get(n) == v for n, v in inner.items())

    # first sensitising state that fits
    for s in states:
        if fits(s):
            return dict(s)

    # name why none fits
    others = [i for i in inputs if i != pin]
    if not any(fits(dict(zip(others, bits)))
               for bits in itertools.product((0, 1), repeat=len(others))):
        raise TopologyError(f"{where}: conflict: no input levels give {asked}")
    raise TopologyError(f"{where}: the levels asked for ({asked}) do not sensitise {pin}; its "
                        f"sensitising states are {[state_name(s) for s in states]}")


def derive(subckt_text: str, function: str, inputs: list[str], output: str,
           three_state: str | None = None) -> CellTopology:
    """States, expected senses and noise cases of every input. A case the rule does not settle
    is kept in `not_derived`; `case()` raises it."""
    sub = parse_subckt(subckt_text)
    for p in [*inputs, output, *sorted(SUPPLIES)]:
        if p not in sub.ports:
            raise TopologyError(f"{sub.name}: no port {p} (ports {' '.join(sub.ports)})")
    stages = ccc(sub.devices)
    stage_of(stages, output)
    topo = CellTopology(sub.name, output, stages)
    for pin in inputs:
        states = side_states(function, inputs, pin, three_state)
        topo.states[pin] = [state_name(s) for s in states]
        for s in states:
            topo.expected_sense[(pin, state_name(s))] = expected_sense(function, s, pin)
        for kind in NOISE_TYPES:
            try:
                topo.cases[(pin, kind)] = noise_case(sub, stages, inputs, output, pin, kind,
                                                     states)
            except TopologyError as exc:   # kept and raised again by CellTopology.case()
                topo.not_derived[(pin, kind)] = str(exc)
    return topo


def _fmt(path: list[str]) -> str:
    return "-".join(path)


def report_lines(cell_name: str, topo: CellTopology) -> list[str]:
    """Markdown table of each (input, noise type) for the corner report."""
    lines = ["| cell | input | type | state | class | path | parallel paths |",
             "|---|---|---|---|---|---|---|"]
    for pin in topo.states:
        for kind in NOISE_TYPES:
            if (pin, kind) in topo.cases:
                c = topo.cases[(pin, kind)]
                lines.append(f"| {cell_name} | {pin} | {kind} | {state_name(c.state) or '-'} | "
                             f"{{{', '.join(c.klass)}}} | {'; '.join(map(_fmt, c.paths))} | "
                             f"{'; '.join(map(_fmt, c.parallel)) or '-'} |")
            else:
                # the row names cell, input and type already; keep the reason only
                why = topo.not_derived[(pin, kind)].split(": ", 1)[-1].replace("|", "\\|")
                lines.append(f"| {cell_name} | {pin} | {kind} | {why} | - | - | - |")
    return lines
