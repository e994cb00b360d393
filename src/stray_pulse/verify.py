# ------------------------------------------------------------------------------------------
# verify.py  Own checks: capacitance, and the dispatch
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import sys
from pathlib import Path
from types import SimpleNamespace

from .bench import node, sources, level_alters, fmt
from .build import library_name, out_dir
from .check_immunity import check_immunity_unseen, check_immunity_width
from .check_margins import check_margins
# read_prop_tables stays importable from here: the left-out test reads through it
from .check_propagated import check_propagated_unseen, read_prop_tables  # noqa: F401
from .checkrun import (NOISE_CLASSES, NOT_CHECKABLE, ONE_SIDED, CheckError, Finding, Spent,
                       attr, lib_units, snapshot, unq, worst)
from .corner import Corner
from .deck import DeckSpec, Entry, Runner
from .kit import Kit
from .liberty import LibertyError, read
from .logic import FunctionError, sensitising_states, state_name

CAP_LIMIT_PCT = 5.0
SLOW_RAMP_S = 20e-9        # the second method's full ramp
SLOW_SETTLE_S = 5e-9
CHECKS = ("capacitance", "margins", "immunity-unseen", "immunity-width", "propagated-unseen")
SHOWN = 5                  # the CI log shows this many one-sided and not-checkable lines a check


def cap_error_pct(liberty: float, second: float) -> float:
    if second <= 0:
        raise CheckError(f"second-method capacitance {second} is not positive")
    return 100.0 * abs(liberty - second) / second


def written_cap(pin_group, edge: str, label: str) -> float:
    """A pin's written rise_ or fall_capacitance, in the Liberty's units; missing or not a
    positive number fails the check."""
    name = f"{edge}_capacitance"
    try:
        v = float(attr(pin_group, name))
    except (TypeError, ValueError) as exc:
        raise CheckError(f"{label}: {name} is not a number: {pin_group[name]!r}") from exc
    if not v > 0:
        raise CheckError(f"{label}: {name} = {v:g} is not a positive capacitance")
    return v


def lightest_load(timing_group, label: str) -> float:
    """The lightest load of the Liberty's own cell_rise grid (the second method's load)."""
    tabs = timing_group.get_groups("cell_rise")
    if not tabs:
        raise CheckError(f"{label}: the timing group has no cell_rise table")
    try:
        return float(tabs[0].get_array("index_2").ravel()[0])
    except Exception as exc:  # the parser's own error types for a missing or garbled index
        raise CheckError(f"{label}: cell_rise index_2 missing or garbled: {exc}") from exc


def cap_findings(cell: str, pin: str, written: dict[str, float],
                 per_state: list[tuple[str, float, float]]) -> list[Finding]:
    """A pin's written rise and fall capacitance against the second method's largest over its
    states (as the build takes them), each edge against its own edge."""
    if not per_state:
        raise CheckError(f"{cell} {pin}: no second-method run")
    findings = []
    for k, edge in ((1, "rise"), (2, "fall")):
        st = max(per_state, key=lambda x: x[k])
        findings.append(Finding("capacitance", f"{cell} {pin} {edge}_capacitance", written[edge],
                                st[k], cap_error_pct(written[edge], st[k]), CAP_LIMIT_PCT, "%",
                                note=f"largest at {st[0] or '-'}"))
    return findings


def check_capacitance(lib_path: Path, kit: Kit, corner: Corner, runner: Runner) -> list[Finding]:
    lib = read(lib_path)
    cells = lib.get_groups("cell")
    if not cells:
        raise CheckError(f"{lib_path}: no cell groups")
    # the header's units; its nom_voltage and nom_temperature must be the corner's, at which
    # the second method runs
    cap_scale = lib_units(lib, corner).cap_f
    findings = []
    for cg in cells:
        name = unq(cg.args[0])
        netlist, ports = kit.subckt(name)
        pins = {unq(p.args[0]): p for p in cg.get_groups("pin")}
        inputs = [p for p, g in pins.items() if unq(attr(g, "direction")) == "input"]
        outs = [p for p, g in pins.items() if unq(attr(g, "direction")) == "output"]
        if not inputs or not outs:
            raise CheckError(f"{name}: no input or output pins in the Liberty")
        fn = unq(attr(pins[outs[0]], "function"))
        timings = pins[outs[0]].get_groups("timing")
        if not timings:
            raise CheckError(f"{name}: output {outs[0]} has no timing group")
        load_lib = lightest_load(timings[0], f"{name} {outs[0]}")
        written = {p: {e: written_cap(pins[p], e, f"{name} pin {p}") for e in ("rise", "fall")}
                   for p in inputs}
        # every input and state, a slow ramp up and down
        ents, index = [], {}
        vdd = corner.vdd
        info = SimpleNamespace(inputs=inputs)  # what bench's source helpers read
        for pin in inputs:
            try:
                states = sensitising_states(fn, inputs, pin)
            except FunctionError as exc:
                raise CheckError(f"{name}: {exc}") from exc
            for k, st in enumerate(states):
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

        # the check's own deck
        models = kit.model_section(corner.process)
        g = {"TITLE": f"{name} capacitance, slow ramp, {corner.name}", **models.globals(),
             "TEMP": f"{corner.temp:g}", "NETLIST": f"{name}.spice",
             "VDD": f"{vdd:g}", "SOURCES": sources(info),
             "PORTS": " ".join(node(p) for p in ports), "CELL": name, "OUT": node(outs[0]),
             "LOAD": fmt(load_lib * cap_scale)}
        res = runner.run(DeckSpec(f"check/{corner.name}/{name}/cap", "check_cap.sp", g, ents,
                                  {f"{name}.spice": netlist, **models.include()}))

        # largest over states, per edge
        per = {}
        for key, r in res.items():
            pin, st = index[key]
            if not r.ok:
                raise CheckError(f"{name} {pin} {state_name(st)}: {r.reason}")
            # i(v) is the current into the source's + node: charging the pin draws it negative
            per.setdefault(pin, []).append((state_name(st),
                                            -r.measures["q_rise"] / vdd / cap_scale,
                                            r.measures["q_fall"] / vdd / cap_scale))
        for pin in inputs:
            findings += cap_findings(name, pin, written[pin], per.get(pin, []))
    return findings


def default_checks(results_path: Path) -> tuple[list[str], str]:
    """Every check, except the propagated-noise one where the build wrote no propagated-noise
    table: then the reason, which main prints. A results.json that does not say which tables the
    build wrote fails."""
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



def log_lines(check: str, findings: list[Finding]) -> list[str]:
    """What the CI log shows of one check's findings: every line that misses its limit, then
    the count and the first SHOWN lines of each of the one-sided and not-checkable kinds that
    pass (every line is in checks.txt)."""
    out = [f.line() for f in findings if not f.ok]
    for kind in (ONE_SIDED, NOT_CHECKABLE):
        fs = [f for f in findings if f.kind == kind and f.ok]
        if fs:
            out.append(f"{check}: {len(fs)} {kind} passing, the first {min(SHOWN, len(fs))} "
                       f"(all in checks.txt):")
            out += ["  " + f.line() for f in fs[:SHOWN]]
    return out


def summary_line(check: str, corner: str, findings: list[Finding], spent: Spent) -> str:
    judged = [x for x in findings if x.kind != NOT_CHECKABLE]
    w = worst(findings)
    n_one = sum(x.kind == ONE_SIDED for x in findings)
    counts = (f", {n_one} one-sided, {len(findings) - len(judged)} not checkable"
              if check.startswith(("immunity", "propagated")) else "")
    return (f"{'PASS' if all(x.ok for x in findings) else 'FAIL'} {check} at {corner}: "
            f"{len(judged)} figures{counts}, worst {w.where}: {w.error:.3g} {w.unit} "
            f"(limit {w.limit:g}); {spent.text()}")


def run_check(c: str, lib_path: Path, od: Path, kit: Kit, corner: Corner, runner: Runner,
              classes: Path) -> list[Finding]:
    if c == "capacitance":
        return check_capacitance(lib_path, kit, corner, runner)
    if c == "margins":
        return check_margins(lib_path, od / "results.json", kit, corner, runner)
    if c == "immunity-unseen":
        return check_immunity_unseen(lib_path, kit, corner, runner, classes)
    if c == "immunity-width":
        return check_immunity_width(lib_path, kit, corner, runner, classes)
    return check_propagated_unseen(lib_path, kit, corner, runner, classes)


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

    # default checks, or the reason one is not run
    text = []
    if explicit is None:
        try:
            checks, note = default_checks(od / "results.json")
        except CheckError as exc:
            print(f"stray-pulse check: {exc}", file=sys.stderr)
            return 2
        if note:
            text.append(f"NOT RUN propagated-unseen at {corner.name}: {note}")
            print(text[-1])

    # run each; a check that cannot run fails
    runner = Runner(project / "build", kit.model_hash())
    classes = project / NOISE_CLASSES
    all_f, failed = [], False
    for c in checks:
        before = snapshot(runner.counts)
        try:
            f = run_check(c, lib_path, od, kit, corner, runner, classes)
            summary = summary_line(c, corner.name, f, Spent.between(before, runner.counts))
        except (CheckError, LibertyError) as exc:
            line = (f"FAIL {c}: cannot run: {exc}; "
                    f"{Spent.between(before, runner.counts).text()}")
            print(line)
            text.append(line)
            failed = True
            continue
        for line in log_lines(c, f):
            print(line)
        print(summary)
        text += [x.line() for x in f] + [summary]
        failed |= not all(x.ok for x in f)
        all_f += f

    # findings to checks.json and checks.txt
    (od / "checks.json").write_text(json.dumps([x.__dict__ | {"ok": x.ok} for x in all_f], indent=1))
    (od / "checks.txt").write_text("\n".join(text) + "\n")
    return 1 if failed else 0
