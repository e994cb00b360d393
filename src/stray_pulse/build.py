# ------------------------------------------------------------------------------------------
# build.py  Build one corner's cells into a Liberty
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import datetime
import json
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from . import capacitance, immunity, margins, nldm, propagation, topology
from .bench import Context
from .corner import Corner
from .deck import EntryFailed, Runner
from .kit import Kit
from .liberty import CellModel, LibertyError, design_rules, read, write
from .topology import TopologyError

# cells built so far (nand3_2, mux2i_1 and ebufn_2 stand on signoff/pending)
CELLS = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2"]
# fixed noise sample, unless --noise-cells names others
NOISE_SAMPLE = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"]
# the six cells of the characterisation
SPEC_CELLS = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__nand3_2",
              "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__ebufn_2", "sky130_fd_sc_hd__inv_8"]


class BuildRefused(RuntimeError):
    pass


def full_cell_name(name: str) -> str:
    """A cell's full name from its short (inv_8) or full name; BuildRefused, listing the valid
    names, for a name not in SPEC_CELLS."""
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
    """The corner, refused before anything is written where it cannot be built."""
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
    """For the report: the derived classes and preconditioning, and every sensitising state's
    sense from the function beside the sense its rising .dc curve showed."""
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


def propagation_wanted(specs: list[str] | None, cells: list[str], infos) -> set[tuple[str, str, str]]:
    """(cell, pin, noise) of the propagated tables asked for: none without --propagation, every
    pin of every built cell with it alone, else the named ones, "[CELL:]PIN:VL|VH". A spec that
    names no built cell's input, or a noise type other than VL and VH, is refused."""
    if specs is None:
        return set()
    if not specs:
        return {(c, p, n) for c in cells for p in infos[c].inputs for n in ("VL", "VH")}
    out = set()
    for spec in specs:
        parts = spec.split(":")
        if len(parts) not in (2, 3) or parts[-1] not in ("VL", "VH"):
            raise BuildRefused(f"--propagation {spec}: give [CELL:]PIN:VL or [CELL:]PIN:VH")
        targets = [full_cell_name(parts[0])] if len(parts) == 3 else cells
        got = {(c, parts[-2], parts[-1]) for c in targets
               if c in infos and parts[-2] in infos[c].inputs}
        if not got:
            raise BuildRefused(f"--propagation {spec}: no cell of this build ({', '.join(cells)}) "
                               f"has an input {parts[-2]}")
        out |= got
    return out


def noise_and_propagation(ctx: Context, info, case, slews, loads, pilot: bool = False):
    """An arc's immunity table and propagated tables from the same runs; the pilot also
    measures the fitted width forms."""
    pt = propagation.build_table(ctx, info, case, slews, loads, compare=pilot)
    it = immunity.build_table(ctx, info, case, slews, loads, seeds=pt.immunity_seeds,
                              store=pt.store)
    return it, pt


@dataclasses.dataclass
class Request:
    """A build's request, checked before anything is written (prepare_request)."""
    corner: Corner
    validate: bool
    cells: list[str]
    noisy: list[str]                 # cells whose noise tables are built
    noise: bool
    noise_cells: list[str] | None
    propagated: list[str] | None
    shipped: str
    header: object
    flags: list[str]
    infos: dict
    wanted: set                      # (cell, pin, noise) of the propagated tables


def prepare_request(kit: Kit, name: str, validate: bool, cells, noise: bool, propagated,
                    noise_cells) -> Request:
    """The corner, cells, noise sample and propagated tables asked for, each refused with its
    reason (BuildRefused) before any run or file."""
    corner = prepare(kit, name, validate)
    cells = list(dict.fromkeys(full_cell_name(c) for c in cells)) if cells else CELLS
    noisy = [full_cell_name(c) for c in noise_cells] if noise_cells is not None else NOISE_SAMPLE
    if noise_cells is not None and not noise:
        raise BuildRefused("--noise-cells names cells for noise tables: drop --no-noise")
    stray = [c for c in noisy if c not in cells and noise_cells is not None]
    if stray:
        raise BuildRefused(f"--noise-cells {' '.join(c.split('__')[1] for c in stray)}: not among "
                           f"the cells of this build")
    if propagated is not None and not noise:
        raise BuildRefused("--propagation needs the noise tables: drop --no-noise")
    shipped = kit.nearest(corner)
    infos = {c: kit.cell(shipped, c) for c in cells}
    wanted = propagation_wanted(propagated, cells, infos)
    return Request(corner, validate, cells, noisy, noise, noise_cells, propagated, shipped,
                   kit.header(shipped), corner.extrapolation(kit.shipped_vdd_range()), infos,
                   wanted)


def plan_tasks(ctx: Context, rq: Request) -> tuple[list, list]:
    """The tasks (cell, kind, label, function) of every table, and the pins whose noise cases
    topology.py could not derive."""
    tasks, not_derived = [], []
    for c, info in rq.infos.items():
        tasks.append((c, "margins", None, lambda info=info: margins.measure(ctx, info)))
        tasks.append((c, "caps", None, lambda info=info: capacitance.measure(ctx, info)))
        for arc in info.arcs:
            tasks.append((c, "nldm", arc.related_pin,
                          lambda info=info, arc=arc: nldm.build_pin(ctx, info, arc)))
        if not (rq.noise and c in rq.noisy):
            continue
        slews = [x for a in info.arcs for x in a.index_1]
        for arc in info.arcs:
            try:
                cases = immunity.cases(info, arc.related_pin, rq.corner.vdd)
            except TopologyError as exc:
                not_derived.append((c, f"noise {arc.related_pin}: {exc}"))
                continue
            for case in cases:
                if (c, arc.related_pin, case.noise) in rq.wanted:
                    # one sweep, both tables
                    first = not any(t[1] == "prop" for t in tasks)
                    tasks.append((c, "prop", f"{arc.related_pin} "
                                  f"{propagation.GROUPS[case.noise][0]}",
                                  lambda info=info, case=case, arc=arc, first=first:
                                  noise_and_propagation(ctx, info, case, slews, arc.index_2,
                                                        pilot=first)))
                    continue
                tasks.append((c, "noise", f"{arc.related_pin} {case.group}",
                              lambda info=info, case=case, arc=arc:
                              [immunity.build_table(ctx, info, case, slews, arc.index_2)]))
    return tasks, not_derived


def run_tasks(ctx: Context, runner: Runner, tasks: list) -> tuple[list, dict | None]:
    """Every task side by side, the pilot (the first propagated table) first and alone so
    that its counts are its own. Returns (task, value, error) each and the pilot's counts."""
    def run(task):
        c, kind, pin, fn = task
        try:
            return task, fn(), None
        except EntryFailed as exc:
            return task, None, str(exc)

    # pilot alone
    pilot, done = None, []
    firsts = [t for t in tasks if t[1] == "prop"]
    if firsts:
        before = dataclasses.replace(runner.counts)
        tp = time.time()
        done.append(run(firsts[0]))
        after = runner.counts
        pilot = {"table": f"{firsts[0][0].split('__')[1]} {firsts[0][2]}",
                 "transients": after.transients - before.transients,
                 # transients an earlier run left in the cache (a pilot run again) run no ngspice
                 "cached_transients": after.cached_transients - before.cached_transients,
                 "decks": after.decks - before.decks,
                 "ngspice_cpu_s": after.ngspice_cpu_s - before.ngspice_cpu_s,
                 "wall_s": time.time() - tp, "ok": done[0][2] is None}
        tasks = [t for t in tasks if t is not firsts[0]]
    # the rest side by side
    try:
        with ThreadPoolExecutor(max_workers=max(len(tasks), 1)) as ex:
            done += list(ex.map(run, tasks))
    finally:
        ctx.close_pools()
    return done, pilot


def collect(rq: Request, done: list, not_derived: list) -> dict:
    """Each cell's results by kind, and its errors (failed tasks and underived noise cases)."""
    results = {c: {"margins": None, "caps": None, "groups": [], "noise": [], "prop": [],
                   "errors": []} for c in rq.cells}
    for c, err in not_derived:
        results[c]["errors"].append(err)
    for (c, kind, pin, _), value, err in done:
        r = results[c]
        if err:
            r["errors"].append(f"{kind}{' ' + pin if pin else ''}: {err}")
        elif kind == "nldm":
            r["groups"].extend(value)
        elif kind == "noise":
            r["noise"].extend(value)
        elif kind == "prop":
            r["noise"].append(value[0])
            r["prop"].append(value[1])
        else:
            r[kind] = value
    return results


def judge_models(ctx: Context, rq: Request, results: dict) -> tuple[list, dict]:
    """The cells written (CellModel) and those left out with their reasons."""
    models, left_out = [], {}
    for c in rq.cells:
        r = results[c]
        # NLDM past the bound
        for g in (g for g in r["groups"] if g.worst_centre_ratio > 1.0):
            w = g.centre_checks[-1]
            r["errors"].append(
                f"{g.pin} {w['table']} misses the bound at slew {w['slew']:g}, load {w['load']:g}: "
                f"{w['error_pct']:.2f}% ({w['ratio']:.2f} of 5% or 2 ps)")
        # noise immunity past the bound or not converged
        for n in r["noise"]:
            if n.worst_centre_ratio > 1.0 or n.stopped == "count":
                w = n.centre_checks[-1]
                r["errors"].append(
                    f"{n.case.pin} {n.case.group} "
                    + ("misses the bound" if n.worst_centre_ratio > 1.0 else
                       "has not converged") + f" after {n.passes} centre passes"
                    + (" (the count)" if n.stopped == "count" else "") + ", "
                    f"{w['missed']} centres past half the bound; worst at width "
                    f"{w['width']:g}, load {w['load']:g}: table {w['table']:.4g} V, direct "
                    f"{w['direct']:.4g} V ({n.worst_centre_ratio:.2f} of 5% or 20 mV)")
        # propagated tables: bound, failures, height axis
        for p in r["prop"]:
            if p.worst_centre_ratio > 1.0:
                w = p.centre_checks[-1]
                r["errors"].append(
                    f"{p.case.pin} {p.groups[0]} misses the bound at width {w['width']:g}, height "
                    f"{w['height']:g}, load {w['load']:g}: peak table {w['table_peak']:.4g} V, "
                    f"direct {w['direct_peak']:.4g} V; width table {w['table_width']:.4g}, direct "
                    f"{w['direct_width']:.4g} ({p.worst_centre_ratio:.2f} of the bound)")
            for f in p.failures:
                r["errors"].append(f"{p.case.pin} {p.groups[0]}: {f}")
            if p.axis_ratio > 2.0:
                r["errors"].append(f"{p.case.pin} {p.groups[0]}: the height axis misses the bound "
                                   f"({p.axis_ratio / 2:.2f} of it) after {p.fills} fill passes")
        # width axis ends against the DC limit
        if r["noise"] and r["margins"]:
            r["tails"] = [immunity.tail_against_dc(ctx, n, r["margins"]) for n in r["noise"]]
            r["errors"] += [t["line"] for t in r["tails"] if not t["ok"]]
        if r["errors"]:
            left_out[c] = r["errors"]
            continue
        info = rq.infos[c]
        groups = sorted(r["groups"], key=lambda g: (g.output, info.inputs.index(g.pin),
                                                    g.timing_sense))
        cm = CellModel(info, r["caps"], groups, r["margins"], noise=r["noise"],
                       propagation=r["prop"])
        # design rules
        try:
            cm.rules = r["rules"] = design_rules(cm, rq.header.default_max_transition)
        except LibertyError as exc:
            r["errors"].append(str(exc))
            left_out[c] = r["errors"]
            continue
        models.append(cm)
    return models, left_out


def command_line(rq: Request) -> str:
    return (f"stray-pulse build {'--validate ' if rq.validate else ''}"
            f"{'--no-noise ' if not rq.noise else ''}{rq.corner.name}"
            + (f" --cells {' '.join(c.split('__')[1] for c in rq.cells)}"
               if rq.cells != CELLS else "")
            + (f" --noise-cells {' '.join(c.split('__')[1] for c in rq.noisy)}"
               if rq.noise_cells is not None else "")
            + (f" --propagation {' '.join(rq.propagated)}".rstrip()
               if rq.propagated is not None else ""))


def library_comments(rq: Request, cmd: str, commit: str, date: str, left_out: dict) -> list[str]:
    corner = rq.corner
    comments = [
        f"Generated by stray-pulse ({cmd}), commit {commit}, {date}. Do not edit.",
        f"Corner {corner.name}: process section {corner.process} of libs.tech/combined/"
        f"sky130.lib.spice, {corner.temp:g} C, vdd {corner.vdd:g} V.",
        f"Units, thresholds and starting index grids read from the kit's {rq.shipped} Liberty;"
        " every table value comes from this project's ngspice runs.",
    ]
    if rq.validate:
        comments.append("VALIDATION RUN of a corner the kit ships: for comparison with the kit's "
                        "tables, not for use in its place.")
    comments.append("Extrapolation: " + ("; ".join(rq.flags) if rq.flags else "none"))
    comments.append("NLDM: driver waveform a straight ramp over the header's slew thresholds; "
                    "each entry is the slowest sensitising side state's.")
    if not rq.noise:
        comments.append("No noise tables in this build (stray-pulse build --no-noise).")
    else:
        quiet = [c.split("__")[1] for c in rq.cells if c not in rq.noisy]
        if quiet:
            comments.append("Noise tables of " + ", ".join(c.split("__")[1] for c in rq.cells
                                                           if c in rq.noisy)
                            + " only; none for " + ", ".join(quiet) + " (the fixed noise sample; "
                            "stray-pulse build --noise-cells builds others).")
        if not rq.wanted:
            comments.append("No propagated-noise tables in this build (stray-pulse build "
                            "--propagation builds them).")
    if left_out:
        comments.append("Left out (model missing or missing its bound): " + ", ".join(left_out))
    return comments


def results_summary(ctx: Context, rq: Request, results: dict, lib_rel: str, cmd: str,
                    commit: str, date: str, left_out: dict, counts, pilot) -> dict:
    """results.json: the run, its counts and every cell's figures (the report's source)."""
    summary = {
        "corner": rq.corner.name, "validate": rq.validate, "shipped_reference": rq.shipped,
        "command": cmd, "commit": commit, "date": date, "extrapolation": rq.flags,
        "liberty": lib_rel, "noise_tables": rq.noise,
        "noise_cells": [c for c in rq.cells if c in rq.noisy] if rq.noise else [],
        "slope_delta_mv": immunity.DELTA_V * 1e3,
        "propagated_tables": sorted(f"{c.split('__')[1]}:{p}:{n}" for c, p, n in rq.wanted),
        "max_transition": rq.header.default_max_transition, "time_unit": rq.header.time_unit,
        "capacitive_load_unit": "%g%s" % rq.header.capacitive_load_unit,
        "cells": {}, "left_out": left_out, "counts": asdict(counts), "pilot": pilot,
    }
    for c in rq.cells:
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
            "topology": _topology(rq.infos[c], r["margins"] or []),
            "noise": [immunity.summary(n) for n in r["noise"]],
            "propagation": [propagation.summary(p) for p in r["prop"]],
            "tails": r.get("tails", []),
            "design_rules": {o: dict(asdict(v), kit=rq.infos[c].kit_max_capacitance.get(o),
                                     kit_corner=rq.shipped)
                             for o, v in r.get("rules", {}).items()},
            "errors": r["errors"],
        }
    return summary


def written_cells(lib_path: Path) -> list[str]:
    """The cells of a Liberty this tool wrote before (none where there is no file), read with
    the project's Liberty reader. One that cannot be read refuses the build: it is never
    overwritten unseen."""
    if not lib_path.exists():
        return []
    try:
        lib = read(lib_path)
    except LibertyError as exc:
        raise BuildRefused(f"{exc}: so which cells it holds is unknown; move it away, or pass "
                           "--replace to write over it") from None
    return [str(g.args[0]).strip().strip('"') for g in lib.get_groups("cell") if g.args]


def keep_written(lib_path: Path, project: Path, rq: "Request", replace: bool, log) -> None:
    """A build never loses a library already written without saying so: where the corner's
    Liberty holds cells this build does not ask for, it refuses unless --replace is given, and
    then says which cells the new library drops."""
    rel = lib_path.relative_to(project) if lib_path.is_relative_to(project) else lib_path
    try:
        dropped = [c for c in written_cells(lib_path) if c not in rq.cells]
    except BuildRefused:
        if not replace:
            raise
        log(f"--replace: {rel} could not be read as a library; the library written now "
            "replaces it")
        return
    if not dropped:
        return
    short = " ".join(c.split("__")[-1] for c in dropped)
    asked = " ".join(c.split("__")[-1] for c in rq.cells)
    if not replace:
        raise BuildRefused(f"{rel} holds {short}, which this build (cells {asked}) would drop: "
                           f"name them in --cells as well (runs already made come from the "
                           f"build cache), or pass --replace to write {asked} alone in its place")
    log(f"--replace: {rel} held {short} as well; the library written now drops them")


def build(project: Path, kit: Kit, name: str, validate: bool = False,
          cells: list[str] | None = None, workers: int | None = None, noise: bool = True,
          propagated: list[str] | None = None, log=print,
          noise_cells: list[str] | None = None, replace: bool = False) -> int:
    """One corner: the request checked, the tasks run, the cells judged, the Liberty and
    results.json written; non-zero where a cell is left out. A Liberty already written with
    cells this build drops is kept (the build refuses) unless `replace`."""
    rq = prepare_request(kit, name, validate, cells, noise, propagated, noise_cells)
    keep_written(out_dir(project, rq.corner, validate) / f"{library_name(rq.corner)}.lib",
                 project, rq, replace, log)
    t0 = time.time()
    runner = Runner(project / "build", kit.model_hash(), workers=workers, log=log)
    ctx = Context(kit, rq.corner, rq.shipped, rq.header, runner, validate)
    log(f"building {rq.corner.name}{' (validation run)' if validate else ''} from the header and "
        f"grids of {rq.shipped}; {runner.workers} workers")
    tasks, not_derived = plan_tasks(ctx, rq)
    done, pilot = run_tasks(ctx, runner, tasks)
    results = collect(rq, done, not_derived)
    models, left_out = judge_models(ctx, rq, results)

    counts = runner.counts
    counts.wall_s = time.time() - t0
    od = out_dir(project, rq.corner, validate)
    commit = git_commit(project)
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    cmd = command_line(rq)
    lib_path = od / f"{library_name(rq.corner)}.lib"
    write(lib_path, rq.corner, rq.header, rq.shipped, models,
          library_comments(rq, cmd, commit, date, left_out), library_name(rq.corner))
    summary = results_summary(ctx, rq, results, str(lib_path.relative_to(project)), cmd, commit,
                              date, left_out, counts, pilot)
    (od / "results.json").write_text(json.dumps(summary, indent=1))
    log(f"wrote {lib_path.relative_to(project)}; decks {counts.decks} (cached {counts.cached_decks}), "
        f"model loads {counts.model_loads}, transients {counts.transients}, dc sweeps "
        f"{counts.dc_sweeps}, ngspice CPU {counts.ngspice_cpu_s:.0f} s, wall {counts.wall_s:.0f} s, "
        f"{counts.cores} cores")
    for c, errs in left_out.items():
        log(f"LEFT OUT {c}:\n  " + "\n  ".join(errs))
    return 1 if left_out else 0
