# ------------------------------------------------------------------------------------------
# benchmark.py  Cost benchmark runs and their report
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import asdict
from pathlib import Path

# fixed table, corners
TABLE = ("sky130_fd_sc_hd__a21oi_1", "B1", "ss_125C_1v60")
CI_CORNER = "ss_125C_1v60"
VALIDATE = "tt_025C_1v80"
# side-state arcs per cell (related pin x sensitising side state); ebufn_2's stand as stated:
# A 1, TE_B's enable and disable arcs 2
STATE_ARCS = {"inv_8": 1, "a21oi_1": 5, "a22oi_2": 12, "nand3_2": 3, "mux2i_1": 6, "ebufn_2": 3}
# CI budget
BUDGET_MIN = 45.0
CI_CORES = 2


def measure_load(kit, corner) -> float:
    """CPU seconds of one model load: a batch deck that loads the corner's models section and
    quits."""
    d = Path(tempfile.mkdtemp(prefix="load-"))
    models = kit.model_section(corner.process)
    try:
        (d / models.name).write_text(models.text)
        (d / "load.sp").write_text(
            f"* stray-pulse bench: one model load\n.lib \"{models.name}\" {corner.process}\n"
            f".temp {corner.temp:g}\nvdd vdd 0 {corner.vdd:g}\n.control\nquit\n.endc\n.end\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        subprocess.run(["ngspice", "-b", "load.sp"], cwd=d, capture_output=True, check=True,
                       env=dict(os.environ, OMP_NUM_THREADS="1", HOME=str(d)))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    finally:
        shutil.rmtree(d, ignore_errors=True)


def state_entries(groups) -> int:
    """Written state-entries of timing groups: grid points times side states, summed."""
    n = 0
    for g in groups:
        ax = g["index_1"], g["index_2"]
        n += len(ax[0]) * len(ax[1]) * len(g["states"])
    return n


def figures(counts: dict, wall: float, entries: int, load_cpu_each: float) -> dict:
    measured = counts.get("measured_loads", 0)
    unmeasured = counts["model_loads"] - measured
    load_cpu = counts.get("model_load_cpu_s", 0.0) + unmeasured * load_cpu_each
    cpu = counts["ngspice_cpu_s"]
    return {
        "transients": counts["transients"], "model_loads": counts["model_loads"],
        "loads_measured": measured, "loads_at_bench_figure": unmeasured,
        "load_cpu_s": load_cpu, "load_share": load_cpu / cpu if cpu else None,
        "ngspice_cpu_s": cpu, "wall_s": wall, "cores": counts["cores"],
        "state_entries": entries,
        "transients_per_state_entry": counts["transients"] / entries if entries else None,
        "cpu_per_state_entry_s": cpu / entries if entries else None,
        "by_template": counts.get("by_template", {}),
    }


def bench_table(root: Path, workers: int | None) -> dict:
    from . import nldm
    from .bench import Context
    from .corner import Corner
    from .deck import Runner
    from .kit import Kit
    cell_name, pin, corner_name = TABLE
    kit = Kit()
    corner = Corner.parse(corner_name)
    shipped = kit.nearest(corner)
    runner = Runner(root / "table" / "build", kit.model_hash(), workers=workers, cache=False)
    ctx = Context(kit, corner, shipped, kit.header(shipped), runner)
    cell = kit.cell(shipped, cell_name)
    arc = next(a for a in cell.arcs if a.related_pin == pin)
    t0 = time.time()
    try:
        groups = nldm.build_pin(ctx, cell, arc)
    finally:
        if hasattr(ctx, "close_pools"):
            ctx.close_pools()
    wall = time.time() - t0
    gs = [{"index_1": g.tables["cell_rise"].axes[0], "index_2": g.tables["cell_rise"].axes[1],
           "states": g.states, "passes": g.passes} for g in groups]
    tables = {g.timing_sense: {t: {"index_1": list(g.tables[t].axes[0]),
                                   "index_2": list(g.tables[t].axes[1]),
                                   "values": [list(map(float, r)) for r in g.tables[t].values]}
                               for t in nldm.TABLES} for g in groups}
    counts = asdict(runner.counts)
    return {"what": f"{cell_name.split('__')[1]} {pin} NLDM at {corner_name}", "groups": gs,
            "counts": counts, "wall_s": wall, "tables": tables,
            "entries": state_entries(gs)}


def bench_corner(root: Path, workers: int | None, noise: bool, cells: list[str] | None) -> dict:
    from .build import build
    from .kit import Kit
    proj = root / "corner"
    if proj.exists():
        shutil.rmtree(proj)
    proj.mkdir(parents=True)
    kit = Kit()
    t0 = time.time()
    rc = build(proj, kit, CI_CORNER, workers=workers, noise=noise, cells=cells,
               log=lambda s: None)
    wall = time.time() - t0
    res = json.loads((proj / "build" / "lib" / CI_CORNER / "results.json").read_text())
    groups = [g for c in res["cells"].values() for g in c["groups"]]
    noise_tables = [n for c in res["cells"].values() for n in c["noise"]]
    what = (f"build {CI_CORNER}{'' if noise else ' --no-noise'}"
            + (f" --cells {' '.join(cells)}" if cells else ""))
    return {"what": what, "exit": rc,
            "counts": res["counts"], "wall_s": wall, "entries": state_entries(groups),
            "groups": [{"cell": c.split("__")[1], "pin": g["pin"], "sense": g["sense"],
                        "states": len(g["states"]), "grid": [len(g["index_1"]), len(g["index_2"])],
                        "passes": g["passes"]}
                       for c, cell in res["cells"].items() for g in cell["groups"]],
            "noise_tables": len(noise_tables)}


def run(project: Path, workers: int | None, noise: bool, parts: list[str],
        cells: list[str] | None = None) -> int:
    from .corner import Corner
    from .deck import usable_cores
    from .kit import Kit
    root = project / "build" / "bench"
    root.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    load_each = measure_load(kit, Corner.parse(CI_CORNER))
    from .build import git_commit
    out = {"commit": git_commit(project), "date": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime()),
           "cores": workers or usable_cores(), "load_cpu_each_s": load_each, "runs": {}}
    print(f"bench: commit {out['commit']}, {out['cores']} cores; one model load {load_each:.2f} "
          f"s of CPU (a deck that loads the models and quits)")
    for part in parts:
        r = (bench_table(root, workers) if part == "table"
             else bench_corner(root, workers, noise, cells))
        f = figures(r["counts"], r["wall_s"], r["entries"], load_each)
        out["runs"][part] = {**r, "figures": f}
        print(f"{r['what']}: transients {f['transients']}, model loads {f['model_loads']} "
              f"({f['loads_at_bench_figure']} at the bench's load figure), load CPU "
              f"{f['load_cpu_s']:.1f} s = {100 * (f['load_share'] or 0):.1f}% of ngspice CPU "
              f"{f['ngspice_cpu_s']:.1f} s, wall {f['wall_s']:.1f} s, {f['cores']} cores; "
              f"{f['state_entries']} written state-entries, "
              f"{f['transients_per_state_entry']:.2f} transients and "
              f"{f['cpu_per_state_entry_s']:.3f} s of ngspice CPU each")
        for k, d in sorted(f["by_template"].items()):
            print(f"  {k}: {d['transients']} transients, {d['model_loads']} loads, "
                  f"{d['cpu_s']:.1f} s ngspice CPU")
    path = root / f"bench-{out['commit']}.json"
    path.write_text(json.dumps(out, indent=1))
    print(f"wrote {path.relative_to(project)}")
    return 0


def compare_tables(before: dict, after: dict) -> dict:
    """The largest difference between two runs' written tables at the points both wrote, as a
    share of the goal (0.1% or 0.1 ps, the larger)."""
    worst, n = None, 0
    for sense, tabs in after.items():
        if sense not in before:
            continue
        for t, a in tabs.items():
            b = before[sense][t]
            bi = {(x, y): v for x, row in zip(b["index_1"], b["values"])
                  for y, v in zip(b["index_2"], row)}
            for x, row in zip(a["index_1"], a["values"]):
                for y, v in zip(a["index_2"], row):
                    if (x, y) not in bi:
                        continue
                    n += 1
                    w = bi[(x, y)]
                    d = abs(v - w)
                    ratio = d / max(1e-3 * abs(w), 1e-4)      # ns: 0.1% or 0.1 ps
                    if worst is None or ratio > worst["ratio"]:
                        worst = {"ratio": ratio, "table": t, "sense": sense, "slew": x,
                                 "load": y, "before": w, "after": v}
    return {"points": n, "worst": worst}


LIB_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "noise_immunity_high", "noise_immunity_low")


def lib_tables(path: Path) -> dict:
    """Every NLDM and noise_immunity table of a written Liberty, keyed by (cell, related pin,
    timing sense, table), as {"index_1", "index_2", "values"}; LibertyError for a missing or
    garbled file."""
    from .liberty import read, table_of
    lib = read(path)
    out = {}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                rp = str(tg["related_pin"]).strip('"')
                sense = str(tg["timing_sense"]).strip('"')
                for name in LIB_TABLES:
                    if tg.get_groups(name):
                        t = table_of(tg, name)
                        out[(cname, rp, sense, name)] = {
                            "index_1": list(t.axes[0]), "index_2": list(t.axes[1]),
                            "values": [list(map(float, r)) for r in t.values]}
    return out


def compare_libs(before: Path, after: Path) -> dict:
    """Per table kind, the points both Liberty files wrote and the largest difference: NLDM as a
    share of 0.1% or 0.1 ps (the library's time unit is ns), noise_immunity in volts; tables one
    file has and the other lacks are named."""
    a, b = lib_tables(after), lib_tables(before)
    out = {"only_before": sorted(" ".join(k) for k in b if k not in a),
           "only_after": sorted(" ".join(k) for k in a if k not in b), "nldm": None, "noise": None}
    for kind, names in (("nldm", LIB_TABLES[:4]), ("noise", LIB_TABLES[4:])):
        pts, worst = 0, None
        for k in a:
            if k[3] not in names or k not in b:
                continue
            c = compare_tables({k[2]: {k[3]: b[k]}}, {k[2]: {k[3]: a[k]}})
            pts += c["points"]
            w = c["worst"]
            if w is None:
                continue
            w = {**w, "cell": k[0].split("__")[-1], "pin": k[1],
                 "diff": abs(w["after"] - w["before"])}
            key = "ratio" if kind == "nldm" else "diff"
            if worst is None or w[key] > worst[key]:
                worst = w
        out[kind] = {"points": pts, "worst": worst}
    return out


def project_ci(after: dict, before_ci_minutes: dict | None = None) -> dict:
    """Minutes of CI on 2 cores for the six cells at both corners plus the noise sample,
    projected from the after run's CI corner."""
    # per-arc NLDM cost, other decks, noise as measured
    c = after["runs"]["corner"]
    f = c["figures"]
    bt = f["by_template"]
    nldm_cpu = bt.get("tran_circuit", {}).get("cpu_s", 0.0)
    ci_state_arcs = STATE_ARCS["inv_8"] + STATE_ARCS["a21oi_1"]
    six = sum(STATE_ARCS.values())
    per_arc = nldm_cpu / ci_state_arcs
    other = sum(d["cpu_s"] for k, d in bt.items() if k in ("cap", "dc_vtc"))
    noise = sum(d["cpu_s"] for k, d in bt.items() if k == "glitch_circuit")
    # both corners, six cells
    cpu = 2 * (per_arc * six + other * 6 / 2) + noise
    eff = f["ngspice_cpu_s"] / (f["wall_s"] * f["cores"]) if f["wall_s"] else 1.0
    return {"per_state_arc_cpu_s": per_arc, "six_state_arcs": six, "ci_state_arcs": ci_state_arcs,
            "nldm_cpu_s": nldm_cpu, "caps_margins_cpu_s": other, "noise_cpu_s": noise,
            "projected_cpu_s": cpu, "efficiency": eff,
            "projected_build_min": _build_minutes(cpu, eff)}


def _build_minutes(cpu_s: float, eff: float) -> float:
    """Wall minutes of `cpu_s` of ngspice CPU over CI's cores at parallel efficiency `eff`."""
    return cpu_s / CI_CORES / min(eff, 1.0) / 60


def _against_budget(total_min: float) -> str:
    return (f"**{total_min:.1f} minutes** against the budget of {BUDGET_MIN:.0f} "
            f"({'within' if total_min <= BUDGET_MIN else 'over'} it).")


def project_from_ci(builds: list[dict]) -> dict:
    """Minutes of builds on 2 cores for the six cells at both corners plus the noise sample,
    projected from the results.json files of one CI run's two builds (missing corner first)."""
    if len(builds) != 2:
        raise ValueError(f"two builds are needed (the missing and the validation corner), "
                         f"not {len(builds)}")
    six = sum(STATE_ARCS.values())
    cpu = cpu_all = wall_core = 0.0
    per = []
    for d in builds:
        cells = [c.split("__")[-1] for c in d["cells"]]
        unknown = [c for c in cells if c not in STATE_ARCS]
        if unknown or not cells:
            raise ValueError(f"cells {unknown or cells} are not among benchmark.STATE_ARCS")
        arcs = sum(STATE_ARCS[c] for c in cells)
        c = d["counts"]
        bt = c["by_template"]
        nldm = bt["tran_circuit"]["cpu_s"]
        other = sum(bt[k]["cpu_s"] for k in ("cap", "dc_vtc") if k in bt)
        noise = bt.get("glitch_circuit", {}).get("cpu_s", 0.0)
        if not (c["wall_s"] > 0 and c["cores"] > 0 and nldm > 0):
            raise ValueError(f"a build of {d.get('corner')} has no wall time, cores or NLDM CPU")
        cpu += nldm / arcs * six + other / len(cells) * 6 + noise
        cpu_all += c["ngspice_cpu_s"]
        wall_core += c["wall_s"] * c["cores"]
        per.append({"corner": d.get("corner"), "cells": cells, "state_arcs": arcs,
                    "nldm_cpu_s": nldm, "per_state_arc_cpu_s": nldm / arcs,
                    "caps_margins_cpu_s": other, "noise_cpu_s": noise})
    eff = cpu_all / wall_core
    return {"builds": per, "six_state_arcs": six, "projected_cpu_s": cpu, "efficiency": eff,
            "projected_build_min": _build_minutes(cpu, eff)}


ROWS = [("transients", "transients", "{:.0f}"), ("model loads", "model_loads", "{:.0f}"),
        ("model-load CPU, s", "load_cpu_s", "{:.1f}"), ("model-load share of ngspice CPU",
                                                        "load_share", "{:.1%}"),
        ("ngspice CPU, s", "ngspice_cpu_s", "{:.1f}"), ("wall, s", "wall_s", "{:.1f}"),
        ("cores", "cores", "{:.0f}"), ("written state-entries", "state_entries", "{:.0f}"),
        ("transients per written state-entry", "transients_per_state_entry", "{:.2f}"),
        ("ngspice CPU per written state-entry, s", "cpu_per_state_entry_s", "{:.3f}")]


def _table(b: dict, a: dict) -> list[str]:
    out = ["| | before | after | after / before |", "|---|---:|---:|---:|"]
    for label, k, f in ROWS:
        x, y = b.get(k), a.get(k)
        ratio = f"{y / x:.2f}" if x and y is not None else "-"
        out.append(f"| {label} | {f.format(x) if x is not None else '-'} | "
                   f"{f.format(y) if y is not None else '-'} | {ratio} |")
    return out


def write_report(project: Path, before: Path, after: Path, ci: dict | None = None,
                 libs: tuple[Path, Path] | None = None, ci_builds: list[Path] | None = None) -> int:
    """reports/bench.md from two bench JSON files of one machine. `ci`: minutes of pytest and
    of the checks, manifest and sign-off in a named CI run."""
    # heading
    b, a = json.loads(before.read_text()), json.loads(after.read_text())
    lines = ["# Cost benchmark", "",
             f"Generated by `stray-pulse bench --report {before.name} {after.name}` "
             "(src/stray_pulse/benchmark.py) from two `stray-pulse bench` runs on one machine, "
             f"the same session: before at commit {b['commit']} ({b['date']}), after at commit "
             f"{a['commit']} ({a['date']}), each on {a['cores']} cores of its own with `--workers "
             f"{a['cores']}`, run side by side. One model load measured by each run: "
             f"{b['load_cpu_each_s']:.2f} s and {a['load_cpu_each_s']:.2f} s of CPU. A batch deck's "
             "load is not measured apart from its runs: the before run's loads are counted at its "
             "own measured figure; the after run's pipe sessions measure each load.", ""]
    # each part side by side
    for part, title in (("table", "Fixed table"), ("corner", "CI corner")):
        if part not in a["runs"] or part not in b["runs"]:
            continue
        rb, ra = b["runs"][part], a["runs"][part]
        lines += [f"## {title}: {ra['what']}", ""]
        lines += _table(rb["figures"], ra["figures"])
        lines.append("")
        if part == "table":
            cmp = compare_tables(rb["tables"], ra["tables"])
            w = cmp["worst"]
            gb, ga = (", ".join("%dx%d" % (len(g["index_1"]), len(g["index_2"])) for g in r["groups"])
                      for r in (rb, ra))
            lines.append(
                f"Written tables at the {cmp['points']} points both runs wrote (their grids after "
                f"refinement: before {gb}, after {ga}): "
                f"the largest difference is {w['ratio']:.2f} of the goal (0.1% or 0.1 ps), "
                f"{w['table']} at slew {w['slew']:g} ns, load {w['load']:g} pF: before "
                f"{w['before']:.6g} ns, after {w['after']:.6g} ns." if w else
                "No point written by both runs.")
            lines.append("")
        else:
            if libs:
                cl = compare_libs(*libs)
                n, z = cl["nldm"], cl["noise"]
                txt = (f"The two corner builds' Liberty files ({libs[0]} and {libs[1]}, read back): "
                       f"NLDM tables at the {n['points']} points both wrote")
                txt += (f" differ by at most {n['worst']['ratio']:.2f} of the goal (0.1% or 0.1 ps), "
                        f"{n['worst']['cell']} {n['worst']['pin']} {n['worst']['table']} at slew "
                        f"{n['worst']['slew']:g} ns, load {n['worst']['load']:g} pF: before "
                        f"{n['worst']['before']:.6g} ns, after {n['worst']['after']:.6g} ns"
                        if n["worst"] else " (none)")
                txt += (f"; noise_immunity tables at the {z['points']} points both wrote differ by at "
                        f"most {z['worst']['diff']:.3g} V" if z["worst"] else "; no noise table in both")
                txt += (". Tables in one file only: " + "; ".join(cl["only_before"] + cl["only_after"])
                        if cl["only_before"] or cl["only_after"] else ". Both files hold the same tables.")
                lines += [txt, ""]
            bt = ra["figures"]["by_template"]
            if bt:
                lines += ["After, by circuit or deck template:", "",
                          "| template | transients | model loads | ngspice CPU, s |",
                          "|---|---:|---:|---:|"]
                for k, d in sorted(bt.items()):
                    lines.append(f"| {k} | {d['transients']} | {d['model_loads']} | "
                                 f"{d['cpu_s']:.1f} |")
                lines.append("")
    # projection from the after run
    if "corner" in a["runs"]:
        pr = project_ci(a)
        lines += ["## Projection of CI on 2 cores", "",
                  f"From the after run's CI corner: NLDM (tran_circuit) {pr['nldm_cpu_s']:.0f} s of "
                  f"ngspice CPU for the {pr['ci_state_arcs']} side-state arcs of inv_8 and a21oi_1, "
                  f"{pr['per_state_arc_cpu_s']:.1f} s a state-arc; the six cells have "
                  f"{pr['six_state_arcs']} (benchmark.STATE_ARCS), at both corners (the validation "
                  f"corner counted at the same cost); capacitance and transfer-curve decks "
                  f"{pr['caps_margins_cpu_s']:.0f} s for two cells, counted for six at both corners; "
                  f"the noise sample (glitch_circuit) {pr['noise_cpu_s']:.0f} s as measured. "
                  f"{pr['projected_cpu_s']:.0f} s of ngspice CPU over 2 cores at the run's measured "
                  f"parallel efficiency ({pr['efficiency']:.0%}): "
                  f"**{pr['projected_build_min']:.1f} minutes of builds**.", ""]
        if ci:
            total = pr["projected_build_min"] + ci["pytest_min"] + ci["checks_min"]
            lines += [f"With the parts of CI the bench does not build, as measured by {ci['run']}: "
                      f"pytest {ci['pytest_min']:.1f} minutes, the own checks, the manifest and "
                      f"sign-off {ci['checks_min']:.1f} minutes: {_against_budget(total)}", ""]
    # projection from a CI run's builds
    if ci_builds:
        pc = project_from_ci([json.loads(Path(x).read_text()) for x in ci_builds])
        run = ci["run"] if ci else "an unnamed CI run"
        parts = "; ".join(
            f"{b['corner']}: NLDM {b['nldm_cpu_s']:.0f} s for the {b['state_arcs']} state-arcs of "
            f"{', '.join(b['cells'])}, {b['per_state_arc_cpu_s']:.1f} s a state-arc, capacitance "
            f"and transfer curves {b['caps_margins_cpu_s']:.0f} s, noise runs "
            f"{b['noise_cpu_s']:.0f} s" for b in pc["builds"])
        lines += ["## Projection of CI on 2 cores from a CI run's builds", "",
                  f"From the two builds of {run} (their results.json counts): {parts}. Each "
                  f"corner's cost a state-arc applied to the six cells' {pc['six_state_arcs']} "
                  f"(benchmark.STATE_ARCS), capacitance and transfer curves per cell to six cells, "
                  f"the noise sample as measured: {pc['projected_cpu_s']:.0f} s of ngspice CPU "
                  f"over 2 cores at the builds' parallel efficiency ({pc['efficiency']:.0%}): "
                  f"**{pc['projected_build_min']:.1f} minutes of builds**."]
        if ci:
            total = pc["projected_build_min"] + ci["pytest_min"] + ci["checks_min"]
            lines += [f"With pytest ({ci['pytest_min']:.1f} minutes) and the own checks, the "
                      f"manifest and sign-off ({ci['checks_min']:.1f} minutes) as that run "
                      f"measured them (the noise checks read the fixed noise sample, so they do "
                      f"not grow with cells; the capacitance, margins and sign-off checks do, and "
                      f"are counted here at their three-cell time): {_against_budget(total)}"]
        lines.append("")
    out = project / "reports" / "bench.md"
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {out.relative_to(project)}")
    return 0


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="stray-pulse bench")
    ap.add_argument("--workers", type=int, default=None)
    ap.add_argument("--no-noise", action="store_true")
    ap.add_argument("--parts", nargs="+", default=["table", "corner"], choices=["table", "corner"])
    ap.add_argument("--cells", nargs="+", default=None,
                    help="the corner build's cells (default: the build's own list)")
    ap.add_argument("--report", nargs=2, metavar=("BEFORE", "AFTER"))
    ap.add_argument("--ci-minutes", nargs=2, type=float, metavar=("PYTEST", "CHECKS"),
                    help="with --report: minutes of pytest and of the own checks, manifest and "
                         "sign-off in a measured CI run")
    ap.add_argument("--ci-run", default=None, help="with --ci-minutes: the run that measured them")
    ap.add_argument("--ci-builds", nargs=2, metavar=("RESULTS_MISSING", "RESULTS_VALIDATION"),
                    help="with --report: the results.json files of one CI run's two builds, for "
                         "a second projection from that run's own costs")
    ap.add_argument("--libs", nargs=2, metavar=("LIB_BEFORE", "LIB_AFTER"),
                    help="with --report: the two corner builds' Liberty files, compared table by "
                         "table at the points both wrote")
    args = ap.parse_args(argv)
    project = Path.cwd()
    if args.report:
        ci = None
        if args.ci_minutes:
            ci = {"pytest_min": args.ci_minutes[0], "checks_min": args.ci_minutes[1],
                  "run": args.ci_run or "an unnamed run"}
        try:
            return write_report(project, Path(args.report[0]), Path(args.report[1]), ci,
                                tuple(Path(x) for x in args.libs) if args.libs else None,
                                [Path(x) for x in args.ci_builds] if args.ci_builds else None)
        except (OSError, ValueError, KeyError, TypeError) as exc:
            print(f"stray-pulse bench: cannot write the report from {args.report[0]} and "
                  f"{args.report[1]}: {type(exc).__name__}: {exc}", file=sys.stderr)
            return 2
    return run(project, args.workers, not args.no_noise, args.parts, args.cells)


if __name__ == "__main__":
    sys.exit(main())
