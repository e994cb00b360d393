"""Building one corner: every cell's margins, capacitances and NLDM tables, then the Liberty.

A cell any of whose runs failed, or whose tables still miss the bound (5% or 2 ps) at the last
centre check, is left out of the written library; the build names it with its reason or measured
error and exits non-zero. Nothing is written for a failed entry.
"""
from __future__ import annotations

import datetime
import json
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import capacitance, immunity, margins, nldm, topology
from .bench import Context
from .corner import Corner
from .deck import EntryFailed, Runner
from .kit import Kit
from .liberty import CellModel, LibertyError, design_rules, write
from .topology import TopologyError

# The cells built so far; the specification's other four stand on signoff/pending.
CELLS = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"]
SPEC_CELLS = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__nand3_2",
              "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]


class BuildRefused(RuntimeError):
    pass


def full_cell_name(name: str) -> str:
    """A cell of the specification by its short (inv_8) or full (sky130_fd_sc_hd__inv_8) name;
    BuildRefused, listing the valid names, for any other."""
    for c in SPEC_CELLS:
        if name in (c, c.split("__", 1)[1]):
            return c
    shorts = ", ".join(c.split("__", 1)[1] for c in SPEC_CELLS)
    raise BuildRefused(f"'{name}' is not one of the specification's cells: {shorts} (short "
                       f"names, or with the prefix sky130_fd_sc_hd__)")


def library_name(corner: Corner) -> str:
    return f"stray_pulse__{corner.name}"


def out_dir(project: Path, corner: Corner, validate: bool) -> Path:
    return project / "build" / ("validate" if validate else "lib") / corner.name


def prepare(kit: Kit, name: str, validate: bool) -> Corner:
    """Checks the request before anything is written."""
    corner = Corner.parse(name)
    shipped = kit.shipped()
    if corner.name in shipped and not validate:
        raise BuildRefused(f"{corner.name} is shipped by the kit; build it only as a validation "
                           "run: stray-pulse build --validate " + corner.name)
    if validate and corner.name not in shipped:
        raise BuildRefused(f"{corner.name} is not shipped by the kit, so there is nothing to "
                           "validate against; build it without --validate")
    return corner


def _topology(info, margins_list) -> dict:
    """For the report: the derived classes and preconditioning (topology.py), and every
    sensitising state with its sense from the function beside the sense its rising .dc curve
    showed (architecture, Topology)."""
    out = info.outputs[0]
    try:
        topo = topology.derive(info.netlist, info.function[out], info.inputs, out)
    except TopologyError as exc:
        return {"error": str(exc), "lines": [], "states": []}
    measured = {(m.pin, m.state): ("negative_unate" if m.inverting else "positive_unate")
                for m in margins_list if m.sweep == "rising"}
    states = [{"pin": p, "state": st, "expected": topo.expected_sense[(p, st)],
               "measured": measured.get((p, st), "not measured")}
              for p, sts in topo.states.items() for st in sts]
    return {"lines": topology.report_lines(info.short, topo), "states": states}


def git_commit(project: Path) -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=project,
                           capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=project, capture_output=True, text=True).stdout.strip()
        return (r.stdout.strip() or "no commit") + ("+changes" if dirty else "")
    except OSError:
        return "unknown"


def build(project: Path, kit: Kit, name: str, validate: bool = False,
          cells: list[str] | None = None, workers: int | None = None, noise: bool = True,
          log=print) -> int:
    corner = prepare(kit, name, validate)
    cells = list(dict.fromkeys(full_cell_name(c) for c in cells)) if cells else CELLS
    shipped = kit.nearest(corner)
    header = kit.header(shipped)
    flags = corner.extrapolation(kit.shipped_vdd_range())
    t0 = time.time()
    runner = Runner(project / "build", kit.model_hash(), workers=workers, log=log)
    ctx = Context(kit, corner, shipped, header, runner, validate)
    infos = {c: kit.cell(shipped, c) for c in cells}
    log(f"building {corner.name}{' (validation run)' if validate else ''} from the header and "
        f"grids of {shipped}; {runner.workers} workers")

    # Tasks: each cell's margins and capacitance, and each pin's NLDM and noise tables.
    tasks, not_derived = [], []
    for c, info in infos.items():
        tasks.append((c, "margins", None, lambda info=info: margins.measure(ctx, info)))
        tasks.append((c, "caps", None, lambda info=info: capacitance.measure(ctx, info)))
        for arc in info.arcs:
            tasks.append((c, "nldm", arc.related_pin,
                          lambda info=info, arc=arc: nldm.build_pin(ctx, info, arc)))
        if noise:
            slews = [x for a in info.arcs for x in a.index_1]
            for arc in info.arcs:
                try:
                    cases = immunity.cases(info, arc.related_pin, corner.vdd)
                except TopologyError as exc:
                    not_derived.append((c, f"noise {arc.related_pin}: {exc}"))
                    continue
                for case in cases:
                    tasks.append((c, "noise", f"{arc.related_pin} {case.group}",
                                  lambda info=info, case=case, arc=arc:
                                  [immunity.build_table(ctx, info, case, slews, arc.index_2)]))

    def run(task):
        c, kind, pin, fn = task
        try:
            return task, fn(), None
        except EntryFailed as exc:
            return task, None, str(exc)

    with ThreadPoolExecutor(max_workers=max(len(tasks), 1)) as ex:
        done = list(ex.map(run, tasks))

    results = {c: {"margins": None, "caps": None, "groups": [], "noise": [], "errors": []}
               for c in cells}
    for c, err in not_derived:      # a pin whose noise cases topology.py could not derive
        results[c]["errors"].append(err)
    for (c, kind, pin, _), value, err in done:
        r = results[c]
        if err:
            r["errors"].append(f"{kind}{' ' + pin if pin else ''}: {err}")
        elif kind == "nldm":
            r["groups"].extend(value)
        elif kind == "noise":
            r["noise"].extend(value)
        else:
            r[kind] = value

    models, left_out = [], {}
    for c in cells:
        r = results[c]
        misses = [g for g in r["groups"] if g.worst_centre_ratio > 1.0]
        for g in misses:
            w = g.centre_checks[-1]
            r["errors"].append(
                f"{g.pin} {w['table']} misses the bound at slew {w['slew']:g}, load {w['load']:g}: "
                f"{w['error_pct']:.2f}% ({w['ratio']:.2f} of 5% or 2 ps)")
        for n in r["noise"]:
            if n.worst_centre_ratio > 1.0:
                w = n.centre_checks[-1]
                r["errors"].append(
                    f"{n.case.pin} {n.case.group} misses the bound at width {w['width']:g}, load "
                    f"{w['load']:g}: table {w['table']:.4g} V, direct {w['direct']:.4g} V "
                    f"({n.worst_centre_ratio:.2f} of 5% or 20 mV)")
        if r["noise"] and r["margins"]:
            r["tails"] = [immunity.tail_against_dc(ctx, n, r["margins"]) for n in r["noise"]]
            for t in r["tails"]:
                if not t["ok"]:
                    r["errors"].append(t["line"])
        if r["errors"]:
            left_out[c] = r["errors"]
            continue
        groups = sorted(r["groups"], key=lambda g: (g.output, infos[c].inputs.index(g.pin), g.timing_sense))
        cm = CellModel(infos[c], r["caps"], groups, r["margins"], noise=r["noise"])
        # Design rules (architecture, Writing Liberty): max_capacitance from the cell's own
        # transition tables at the header's default_max_transition.
        try:
            cm.rules = r["rules"] = design_rules(cm, header.default_max_transition)
        except LibertyError as exc:
            r["errors"].append(str(exc))
            left_out[c] = r["errors"]
            continue
        models.append(cm)

    counts = runner.counts
    counts.wall_s = time.time() - t0
    od = out_dir(project, corner, validate)
    commit = git_commit(project)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cmd = f"stray-pulse build {'--validate ' if validate else ''}{corner.name}"
    comments = [
        f"Generated by stray-pulse ({cmd}), commit {commit}, {date}. Do not edit.",
        f"Corner {corner.name}: process section {corner.process} of libs.tech/combined/"
        f"sky130.lib.spice, {corner.temp:g} C, vdd {corner.vdd:g} V.",
        f"Units, thresholds and starting index grids read from the kit's {shipped} Liberty;"
        " every table value comes from this project's ngspice runs.",
    ]
    if validate:
        comments.append("VALIDATION RUN of a corner the kit ships: for comparison with the kit's "
                        "tables, not for use in its place.")
    comments.append("Extrapolation: " + ("; ".join(flags) if flags else "none"))
    comments.append("NLDM: driver waveform a straight ramp over the header's slew thresholds; "
                    "each entry is the slowest sensitising side state's.")
    if not noise:
        comments.append("No noise tables in this build (stray-pulse build --no-noise).")
    if left_out:
        comments.append("Left out (model missing or missing its bound): " + ", ".join(left_out))
    lib_path = od / f"{library_name(corner)}.lib"
    write(lib_path, corner, header, shipped, models, comments, library_name(corner))

    summary = {
        "corner": corner.name, "validate": validate, "shipped_reference": shipped,
        "command": cmd, "commit": commit, "date": date, "extrapolation": flags,
        "liberty": str(lib_path.relative_to(project)), "noise_tables": noise,
        "max_transition": header.default_max_transition, "time_unit": header.time_unit,
        "capacitive_load_unit": "%g%s" % header.capacitive_load_unit,
        "cells": {}, "left_out": left_out, "counts": asdict(counts),
    }
    for c in cells:
        r = results[c]
        summary["cells"][c] = {
            "margins": [dict(asdict(m), nml=m.nml, nmh=m.nmh) for m in (r["margins"] or [])],
            "per_input": {p: {k: list(v) for k, v in d.items()}
                          for p, d in margins.per_input(r["margins"] or []).items()},
            "caps": {p: asdict(v) for p, v in (r["caps"] or {}).items()},
            "groups": [{"pin": g.pin, "sense": g.timing_sense,
                        "states": [nldm.state_name(s) for s in g.states],
                        "index_1": g.tables["cell_rise"].axes[0],
                        "index_2": g.tables["cell_rise"].axes[1],
                        "passes": g.passes, "centre_checks": g.centre_checks}
                       for g in r["groups"]],
            "topology": _topology(infos[c], r["margins"] or []),
            "noise": [immunity.summary(n) for n in r["noise"]],
            "tails": r.get("tails", []),
            "design_rules": {o: dict(asdict(v), kit=infos[c].kit_max_capacitance.get(o),
                                     kit_corner=shipped)
                             for o, v in r.get("rules", {}).items()},
            "errors": r["errors"],
        }
    (od / "results.json").write_text(json.dumps(summary, indent=1))
    log(f"wrote {lib_path.relative_to(project)}; decks {counts.decks} (cached {counts.cached_decks}), "
        f"model loads {counts.model_loads}, transients {counts.transients}, dc sweeps "
        f"{counts.dc_sweeps}, ngspice CPU {counts.ngspice_cpu_s:.0f} s, wall {counts.wall_s:.0f} s, "
        f"{counts.cores} cores")
    for c, errs in left_out.items():
        log(f"LEFT OUT {c}:\n  " + "\n  ".join(errs))
    return 1 if left_out else 0
