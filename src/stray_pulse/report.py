"""reports/CORNER.md: a short report of one named build, its own checks and signoff's figures.

Reads build/{lib,validate}/CORNER/results.json and checks.json (written by `stray-pulse build`
and `stray-pulse check`) and signoff's build/signoff/stray-pulse/report.json. A missing input is
an error, never an empty section.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .build import out_dir
from .corner import Corner


class ReportError(RuntimeError):
    pass


def _load(path: Path, what: str):
    if not path.is_file():
        raise ReportError(f"{path}: no {what}; run it first")
    try:
        return json.loads(path.read_text())
    except ValueError as exc:
        raise ReportError(f"{path}: garbled {what}: {exc}") from exc


def signoff_figures(rep: dict, corner: str) -> dict:
    """The kit median and the worst arc errors at this corner, from signoff's report.json."""
    try:
        checks = rep["checks"]
        figs = rep.get("figures") or {}
        out = {"verdict": rep["verdict"], "median": None, "arcs": [], "checks": {}}
    except (KeyError, TypeError) as exc:
        raise ReportError(f"signoff report lacks {exc}") from exc
    for k, v in figs.items():
        if k.startswith("kit_median_error_") and f"_{corner}_" in k:
            out["median"] = (k, v)
    for name, chk in checks.items():
        items = chk.get("items") or []
        out["checks"][name] = (chk.get("status"), len(items),
                               sum(1 for i in items if i.get("status") != "pass"))
        if name != "arcs":
            continue
        for it in items:
            if f"/{corner}/" not in it.get("name", "") or "table_ps" not in it:
                continue
            t = float(it["table_ps"])
            # signoff gives the range over the side states its `when` allows; the table entry
            # is the slowest state's, so it is compared with the largest.
            ns = it["ngspice_ps"]
            n = float(max(ns) if isinstance(ns, list) else ns)
            out["arcs"].append((100.0 * abs(t - n) / abs(n), abs(t - n), it["name"], t, n))
    # worst first, as a share of the bound: 5% or 2 ps, whichever is larger
    out["arcs"].sort(key=lambda x: -x[1] / max(0.05 * abs(x[4]), 2.0))
    return out


def design_rules_section(res: dict) -> list[str]:
    """Each output's written max_capacitance beside the shipped one of the nearest kit corner
    (the validation corner itself in a validation run): a figure, not a gate."""
    L = ["", "## Design rules", "",
         f"max_transition {res['max_transition']:g} x {res['time_unit']} (the header's "
         "default_max_transition, on every "
         "input); max_capacitance: the largest load at which both output transitions of every "
         "timing group, at every input slew up to max_transition, stay within max_transition, "
         "read in the cell's own written tables and capped at the last load index. The kit's "
         "value is shown for comparison only; it is not a limit of this project.", "",
         f"| cell | output | max_capacitance (x {res['capacitive_load_unit']}) | set by | kit | "
         "kit corner | difference |",
         "|---|---|---|---|---|---|---|"]
    for cell, d in res["cells"].items():
        for o, r in d["design_rules"].items():
            by = ("last load index" if r["capped"] else
                  f"{r['pin']} {r['table']} at slew {r['slew']:g}")
            kit = r.get("kit")
            diff = f"{100 * (r['value'] - kit) / kit:+.1f}%" if kit else "-"
            L.append(f"| {cell.split('__')[1]} | {o} | {r['value']:.4g} | {by} | "
                     f"{kit if kit is not None else 'not shipped'} | {r['kit_corner']} | {diff} |")
    return L


def render(res: dict, checks: list, so: dict | None, signoff_cmd: str) -> str:
    c = res["corner"]
    L = [f"# stray-pulse {c}{' (validation run)' if res['validate'] else ''}", "",
         f"Made by `{res['command']}` at commit {res['commit']}, {res['date']}; own checks by "
         f"`stray-pulse check {'--validate ' if res['validate'] else ''}{c}` (checks run: "
         f"{', '.join(dict.fromkeys(f['check'] for f in checks)) or 'none'}); sign-off by "
         f"`{signoff_cmd}`. Header, thresholds and starting grids from the kit's "
         f"{res['shipped_reference']} Liberty.", "",
         "Extrapolation: " + ("; ".join(res["extrapolation"]) if res["extrapolation"] else "none "
                              "(temperature within -40..125 C, vdd within the kit's shipped range)"), ""]
    if res["left_out"]:
        L += ["## Left out of the library", ""]
        for cell, errs in res["left_out"].items():
            L += [f"- {cell}: " + "; ".join(e.splitlines()[0] for e in errs)]
        L.append("")
    L += ["## DC noise margins (requirement 3)", "",
          "Per input, the minimum over its sensitising side states (rising .dc sweep, 1 mV step).", "",
          "| cell | input | NML (V) | state | NMH (V) | state | VIL..VIH (V) of that state |",
          "|---|---|---|---|---|---|---|"]
    for cell, d in res["cells"].items():
        ms = {(m["pin"], m["state"]): m for m in d["margins"] if m["sweep"] == "rising"}
        for pin, pi in d["per_input"].items():
            (nml, s1), (nmh, s2) = pi["nml"], pi["nmh"]
            m = ms[(pin, s1)]
            L.append(f"| {cell.split('__')[1]} | {pin} | {nml:.3f} | {s1 or '-'} | {nmh:.3f} | "
                     f"{s2 or '-'} | {m['vil']:.3f}..{m['vih']:.3f} |")
    L += ["", "## NLDM grids and centre checks", "",
          "| cell | pin | sense | states | grid | passes | worst centre error (last check) |",
          "|---|---|---|---|---|---|---|"]
    for cell, d in res["cells"].items():
        for g in d["groups"]:
            w = g["centre_checks"][-1]
            where = (f"{w['table']} at slew {w['slew']:.4g}, load {w['load']:.4g}: "
                     f"{w['error_pct']:.2f}% ({w['ratio']:.2f} of 5% or 2 ps)") if "table" in w else "none"
            L.append(f"| {cell.split('__')[1]} | {g['pin']} | {g['sense']} | {len(g['states'])} | "
                     f"{len(g['index_1'])}x{len(g['index_2'])} | {g['passes']} | {where} |")
    L += design_rules_section(res)
    L += noise_section(res, checks)
    L += ["", "## Own checks", ""]
    by = {}
    for f in checks:
        by.setdefault(f["check"], []).append(f)
    for k, fs in by.items():
        judged = [f for f in fs if f.get("kind") != "not checkable"]
        w = max(judged or fs, key=lambda f: f["error"] / f["limit"])
        kinds = {}
        for f in fs:
            kinds[f.get("kind", "two-sided")] = kinds.get(f.get("kind", "two-sided"), 0) + 1
        counted = ", ".join(f"{n} {kd}" for kd, n in kinds.items())
        L.append(f"- {k}: {len(fs)} figures ({counted}), "
                 f"{'all within' if all(f['ok'] for f in fs) else 'MISSES'} the limit; worst "
                 f"{w['where']}: {w['error']:.3g} {w['unit']} (limit {w['limit']:g})")
    L += ["", "## Sign-off", ""]
    if so is None:
        L.append("signoff's report was not read for this corner.")
    else:
        L.append(f"Verdict of the whole run: {so['verdict']}.")
        if so["median"]:
            L.append(f"Kit median error ({so['median'][0]}): {so['median'][1]} (limit 25%).")
        else:
            L.append("Kit median error: none reported for this corner (the kit does not ship it).")
        if so["arcs"]:
            n_arcs = len(so["arcs"])
            L.append(f"Worst of signoff's {n_arcs} delay and slew comparisons at this corner (its own "
                     "ngspice runs, on and between grid points):")
            for pct, d, name, t, n in so["arcs"][:3]:
                L.append(f"- {name}: table {t:.4g} ps, ngspice {n:.4g} ps ({pct:.2f}%, {d:.3g} ps)")
    k = res["counts"]
    L += ["", "## Build counts", "",
          f"decks {k['decks']} (cached {k['cached_decks']}), model loads {k['model_loads']}, "
          f"transients {k['transients']}, dc sweeps {k['dc_sweeps']}, retried entries "
          f"{k['retried_entries']}, ngspice CPU {k['ngspice_cpu_s']:.0f} s, wall {k['wall_s']:.0f} s, "
          f"{k['cores']} cores.", ""]
    return "\n".join(L)


def noise_section(res: dict, checks: list) -> list[str]:
    """Topology (states, classes, preconditioning) and the noise-immunity tables: grids, clipped
    entries, the width axis end against the .dc limit, counts, and the own checks' worst error
    per table (requirement 4; architecture, Topology and Noise immunity)."""
    L = ["", "## Sensitising states and their senses", "",
         "Every sensitising side state (from the function); its sense from the function beside the "
         "sense its rising .dc transfer curve showed.", "",
         "| cell | input | state | sense (function) | sense (.dc curve) |", "|---|---|---|---|---|"]
    for cell, d in res["cells"].items():
        t = d.get("topology") or {}
        for st in t.get("states", []):
            L.append(f"| {cell.split('__')[1]} | {st['pin']} | {st['state'] or '-'} | "
                     f"{st['expected']} | {st['measured']} |")
        if t.get("error"):
            L.append(f"| {cell.split('__')[1]} | - | topology not derived: {t['error']} | - | - |")
    L += ["", "## Noise equivalence classes and preconditioning", "",
          "Shepard and Narayanan, §3.2.2: for each input and noise type (VL: quiet low, rising "
          "pulse; VH: quiet high, falling pulse) the paths through the input's device are held on; "
          "each parallel path is held on except its device nearest the output, held off and "
          "noise-equivalent to the input. The state is the other inputs' preconditioned levels, "
          "used by the noise-immunity decks.", ""]
    first = True
    for cell, d in res["cells"].items():
        lines = (d.get("topology") or {}).get("lines", [])
        L += lines if first else lines[2:]       # one table header for all cells
        first = first and not lines
    tables = [(cell, n) for cell, d in res["cells"].items() for n in d.get("noise", [])]
    L += ["", "## Noise immunity (requirement 4)", ""]
    if not tables:
        if res.get("noise_tables") is False:
            L.append("Not built at this corner: the build ran with --no-noise (CI builds the noise "
                     "tables of its sample at the missing corner only, for its time budget; "
                     "signoff/pending, req4-noise-tolerance).")
        else:
            L.append("No noise_immunity tables in this build.")
        return L
    L += ["Per pin: a symmetric triangle from the related pin's quiet rail, height = departure "
          "from the rail, width = width at half height (base twice that); the other inputs at the "
          "state above. The value is the lowest height (V) at which the output departs past the "
          "header's output threshold, by bisection to vdd/1024; vdd means no failure within the "
          "rails (clipped). The width axis doubles from the cell's smallest NLDM slew until "
          "successive failing heights of every load differ by less than vdd/1024; its last "
          "height is compared with the .dc limit (the input level at which the .dc curve of the "
          "same state puts the output on the threshold).", "",
          "| cell | table | pin | state | grid | widths (ns) | clipped | last width - .dc limit "
          "(mV) | centre checks | worst centre (of 5% or 20 mV) | points kept | searches | "
          "transients per search | decks (model loads) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tails = {(cell, t["where"]): t for cell, d in res["cells"].items() for t in d.get("tails", [])}
    for cell, n in tables:
        where = f"{n['pin']} {n['group']} (state {n['state'] or '-'})"
        t = tails.get((cell, where))
        tail = f"{t['worst_diff_v'] * 1e3:+.2f}" if t and "worst_diff_v" in t else "not compared"
        L.append(f"| {cell.split('__')[1]} | {n['group']} | {n['pin']} | {n['state'] or '-'} | "
                 f"{len(n['index_1'])}x{len(n['index_2'])} | {n['index_1'][0]:g}..{n['index_1'][-1]:g}"
                 f" | {len(n['clipped'])} | {tail} | {n['passes']} | {n['worst_centre_ratio']:.2f} | "
                 f"{n['entries']} | {n['searches']} | {n['runs'] / max(n['searches'], 1):.1f} | "
                 f"{n['decks']} |")
    L += ["", f"`make reports` draws one table's curves (height against width, one curve per load) "
          f"with reports/immunity_curves.py: reports/immunity_a21oi_1_{res['corner']}.png."]
    runs = sum(n["runs"] for _, n in tables)
    ents = sum(n["searches"] for _, n in tables)
    decks = sum(n["decks"] for _, n in tables)
    L += ["", f"All tables: {ents} searches, {runs} transients ({runs / max(ents, 1):.2f} per "
          f"search, goal 6 or fewer; the h = 0 runs included), {decks} decks, each one model load "
          f"({decks / len(tables):.1f} per table, goal 1: the base table is one deck, each pass of "
          "centre checks and its new grid points one more).", ""]
    per: dict[tuple[str, str], list] = {}
    for f in checks:
        if f["check"].startswith("immunity"):
            per.setdefault((f["check"], " ".join(f["where"].split()[:3])), []).append(f)
    if per:
        L += ["Own checks per table: the worst two-sided error and where; points beside a clipped "
              "entry (one-sided: one run at the table's height must not fail) with the largest "
              "output departure they showed against the threshold; points named not checkable.", ""]
        for (chk, tab), fs in sorted(per.items()):
            two = [f for f in fs if f.get("kind", "two-sided") == "two-sided"]
            one = [f for f in fs if f.get("kind") == "one-sided"]
            nc = [f for f in fs if f.get("kind") == "not checkable"]
            parts = []
            if two:
                w = max(two, key=lambda f: f["error"] / f["limit"])
                parts.append(f"{len(two)} two-sided, worst {w['where']}: {w['error']:.3g} "
                             f"{w['unit']} (limit {w['limit']:.3g}){'' if w['ok'] else ' MISS'}")
            if one:
                w = max(one, key=lambda f: f["error"] / f["limit"])
                parts.append(f"{len(one)} one-sided, largest departure {w['error']:.3g} V of "
                             f"{w['limit']:.3g} V{'' if w['ok'] else ' MISS'}")
            if nc:
                parts.append(f"{len(nc)} not checkable")
            L.append(f"- {chk}, {tab}: " + "; ".join(parts))
    return L


def main(project: Path, corner_name: str, validate: bool, signoff_report: str) -> int:
    corner = Corner.parse(corner_name)
    od = out_dir(project, corner, validate)
    try:
        res = _load(od / "results.json", "build results")
        checks = _load(od / "checks.json", "own-check results")
        so = signoff_figures(_load(project / signoff_report, "signoff report"), corner.name)
    except ReportError as exc:
        print(f"stray-pulse report: {exc}", file=sys.stderr)
        return 2
    name = f"{corner.name}{'-validation' if validate else ''}.md"
    out = project / "reports" / name
    out.parent.mkdir(exist_ok=True)
    try:
        text = render(res, checks, so, "signoff run signoff/stray-pulse.toml")
    except (KeyError, TypeError, ValueError) as exc:
        print(f"stray-pulse report: {od / 'results.json'} or checks.json lacks {exc}: written "
              "by another version of the tool? Build and check again.", file=sys.stderr)
        return 2
    out.write_text(text)
    print(f"wrote reports/{name}")
    return 0
