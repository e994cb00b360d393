"""The project's own checks (architecture, Own checks), product code with tests.

Each check reads the written Liberty (with its own units) or the written results, and runs
ngspice with its own decks; none reads the tool's tables or decks. Checks built so far:
- capacitance: the Liberty's rise and fall capacitance of each input against a second method,
  a slow ramp, within 5%;
- margins: NML and NMH from the falling sweep against the rising one, within 5 mV.
A check that cannot run fails; nothing is skipped.
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from .bench import node, sources, level_alters, fmt
from .build import library_name, out_dir
from .corner import Corner
from .deck import DeckSpec, Entry, Runner
from .kit import Kit
from .liberty import LibertyError, read
from .logic import sensitising_states, state_name

CAP_LIMIT_PCT = 5.0
MARGIN_LIMIT_V = 5e-3
SLOW_RAMP_S = 20e-9        # the second method's full ramp
SLOW_SETTLE_S = 5e-9
CHECKS = ("capacitance", "margins")


class CheckError(RuntimeError):
    """A check that could not run: it fails."""


@dataclass
class Finding:
    check: str
    where: str
    value: float
    reference: float
    error: float
    limit: float
    unit: str

    @property
    def ok(self) -> bool:
        return self.error <= self.limit

    def line(self) -> str:
        return (f"{'ok  ' if self.ok else 'MISS'} {self.check} {self.where}: {self.value:.5g} against "
                f"{self.reference:.5g}, error {self.error:.3g} {self.unit} (limit {self.limit:g} {self.unit})")


def worst(findings: list[Finding]) -> Finding:
    """The finding furthest past (or nearest to) its limit; ties keep the first in order."""
    if not findings:
        raise CheckError("no findings to judge")
    best = findings[0]
    for f in findings[1:]:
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
    runner = Runner(project / "build", kit.model_hash())
    all_f, failed = [], False
    for c in checks:
        try:
            if c == "capacitance":
                f = check_capacitance(lib_path, kit, corner, runner)
            else:
                f = check_margins(od / "results.json")
        except (CheckError, LibertyError) as exc:
            print(f"FAIL {c}: cannot run: {exc}")
            failed = True
            continue
        w = worst(f)
        for x in f:
            if not x.ok:
                print(x.line())
        print(f"{'PASS' if all(x.ok for x in f) else 'FAIL'} {c} at {corner.name}: {len(f)} figures, "
              f"worst {w.where}: {w.error:.3g} {w.unit} (limit {w.limit:g})")
        failed |= not all(x.ok for x in f)
        all_f += f
    (od / "checks.json").write_text(json.dumps([x.__dict__ | {"ok": x.ok} for x in all_f], indent=1))
    return 1 if failed else 0
