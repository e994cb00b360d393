# ------------------------------------------------------------------------------------------
# report.py  Build reports and the propagated-noise pilot report
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

from .build import out_dir
from .corner import Corner
from .immunity import FOLD_EPS, FOLD_NEAR, MAX_PASSES
from .pipe import RESTART_EVERY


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
    """signoff's verdict, figures and per-check items at this corner, quoted as it gives them.

    A report lacking its verdict or checks, or an item its name, status or text, fails."""
    try:
        checks = rep["checks"]
        out = {"verdict": rep["verdict"], "figures": dict(rep.get("figures") or {}),
               "checks": {}}
        for name, chk in checks.items():
            items = [(it["name"], it["status"], it["text"]) for it in chk.get("items") or []
                     if f"/{corner}/" in it["name"]]
            out["checks"][name] = (chk["status"], items)
    except (KeyError, TypeError, AttributeError) as exc:
        raise ReportError(f"signoff report lacks {exc}") from exc
    return out


def signoff_section(so: dict | None, corner: str) -> list[str]:
    """Sign-off section; the items not passing are quoted in full."""
    L = ["", "## Sign-off", ""]
    if so is None:
        return L + ["signoff's report was not read for this corner."]
    L.append(f"Verdict of the whole run: {so['verdict']}.")
    figs = [f"{k} = {v}" for k, v in sorted(so["figures"].items()) if f"_{corner}_" in k
            or k.endswith(f"_{corner}")]
    L.append("signoff's figures for this corner: " + ("; ".join(figs) if figs else
                                                       "none (the kit does not ship it)") + ".")
    L += ["", "signoff's checks and their items at this corner (statuses as signoff gives them):",
          "", "| check | status | items at this corner | by status |", "|---|---|---|---|"]
    rest = []
    for name, (status, items) in so["checks"].items():
        by = {}
        for _, st, _ in items:
            by[st] = by.get(st, 0) + 1
        L.append(f"| {name} | {status} | {len(items)} | "
                 f"{', '.join(f'{k} {v}' for k, v in sorted(by.items())) or '-'} |")
        rest += [f"- {n} ({st}): {t}" for n, st, t in items if st != "pass"]
    L += ["", "Its items at this corner that do not pass, quoted:" if rest else
          "Every item of signoff's at this corner passes."]
    return L + rest


def design_rules_section(res: dict) -> list[str]:
    """Written max_capacitance beside the nearest kit corner's (the validation corner itself)."""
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


def noise_run_section(res: dict, checks: list) -> list[str]:
    """Noise tables of a run outside CI, built and checked once in its own folder."""
    body = noise_section(res, checks)
    i = body.index("## Noise immunity (requirement 4)")
    k = res["counts"]
    cells = ", ".join(c.split("__")[1] for c in res.get("noise_cells") or res["cells"])
    L = ["", f"## Noise tables built outside CI: {cells}", "",
         f"Made once by `{res['command']}` at commit {res['commit']}, {res['date']}, then "
         f"`stray-pulse check {res['corner']}` in that run's own folder, which gave findings of "
         f"{', '.join(dict.fromkeys(f['check'] for f in checks)) or 'no check'}; CI builds the "
         "fixed noise sample only (inv_8, a21oi_1). That run's Liberty is not the committed "
         f"sample. Counts: model loads {k['model_loads']}, transients {k['transients']}, ngspice "
         f"CPU {k['ngspice_cpu_s']:.0f} s, wall {k['wall_s']:.0f} s, {k['cores']} cores."]
    for cell, errs in res["left_out"].items():
        L += ["", f"Left out of that run's library: {cell.split('__')[-1]}, so the own checks of its "
              "noise tables, which read a written library, could not run on them:"]
        L += [f"- {e.splitlines()[0]}" for e in errs]
    return L + body[i + 1:]


def render(res: dict, checks: list, so: dict | None, signoff_cmd: str,
           noise_runs: list | None = None) -> str:
    # heading and provenance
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

    # DC noise margins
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

    # NLDM grids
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

    # sections by table kind
    L += design_rules_section(res)
    L += noise_section(res, checks)
    for r2, c2 in noise_runs or []:
        L += noise_run_section(r2, c2)
    L += propagation_section(res, checks)

    # own checks, worst per check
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
    L += signoff_section(so, c)

    # build counts
    k = res["counts"]
    L += ["", "## Build counts", "",
          f"decks {k['decks']} (cached {k['cached_decks']}), model loads {k['model_loads']}, "
          f"transients {k['transients']}, dc sweeps {k['dc_sweeps']}, retried entries "
          f"{k['retried_entries']}, ngspice CPU {k['ngspice_cpu_s']:.0f} s, wall {k['wall_s']:.0f} s, "
          f"{k['cores']} cores.", ""]
    return "\n".join(L)


def noise_section(res: dict, checks: list) -> list[str]:
    """Topology and noise-immunity sections, with the own checks' worst error per table."""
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

    # noise immunity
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
          "state above. Criterion (design review R8): P(h) is the output's peak departure from its "
          "quiet rail; the value is the first unity-gain point of P, the lowest height on the grid "
          f"vdd/1024 at which dP/dh, a central difference of two transients {res['slope_delta_mv']:g} mV "
          "apart, reaches 1, the height one step lower having a slope below 1. Neighbouring entries "
          "bracket a search where the slope at the bracket's ends says the bracket holds; otherwise "
          "the entry is swept from 0 every vdd/16 (with a finer sweep where a secant peak may hide a "
          "band of slope >= 1, design review R11). Where the slope never reaches 1 within the rails "
          "the entry is the height of the largest slope (vdd where it rises to the end), and beside "
          f"the fold (a largest slope of {FOLD_NEAR:g} or more) the lowest height of its run of slope "
          f"within {FOLD_EPS:g} of the largest, where the first crossing on the fold's other side "
          "meets it (R9 as "
          "revised): \"no unity-gain point\", one-sided in every check where written as vdd "
          "(R4, R9), two-sided like any other height where written below it. Centre checks: "
          "every cell's centre is searched and compared with the bilinear interpolant; a cell "
          "missing half the bound splits its axis (or both) at the midpoint; passes stop when no "
          f"centre misses half the bound, at most {MAX_PASSES}, and a table stopped by the count "
          "fails the "
          "run. The width axis doubles from the "
          "cell's smallest NLDM slew until successive failing heights of every load are equal on "
          "the grid; its last heights are compared with the unity-gain input of the .dc curve of "
          "the same state at the same delta (VIL for noise_immunity_low, vdd - VIH for "
          "noise_immunity_high), within the sum of the resolutions (F10, R12).", "",
          "| cell | table | pin | state | grid | widths (ns) | no unity-gain point | last width - .dc "
          "unity point (mV, tolerance) | centre passes | passes stopped by | worst centre (of 5% "
          "or 20 mV) | points kept | searches | swept from 0 | transients per search | slope "
          "probes per search | transients per written entry | ngspice CPU (s) | sessions (model "
          "loads) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tails = {(cell, t["where"]): t for cell, d in res["cells"].items() for t in d.get("tails", [])}
    for cell, n in tables:
        where = f"{n['pin']} {n['group']} (state {n['state'] or '-'})"
        t = tails.get((cell, where))
        tail = (f"{t['worst_diff_v'] * 1e3:+.2f} ({t['tolerance_v'] * 1e3:.3f})"
                if t and "worst_diff_v" in t else "not compared")
        n_s = max(n["searches"], 1)
        L.append(f"| {cell.split('__')[1]} | {n['group']} | {n['pin']} | {n['state'] or '-'} | "
                 f"{len(n['index_1'])}x{len(n['index_2'])} | {n['index_1'][0]:g}..{n['index_1'][-1]:g}"
                 f" | {len(n['clipped'])} | {tail} | {n['passes']} | {STOPPED[n['stopped']]} | "
                 f"{n['worst_centre_ratio']:.2f} | "
                 f"{n['entries']} | {n['searches']} | {n.get('swept', 0)} | {n['runs'] / n_s:.1f} | "
                 f"{n.get('bisections', 0) / n_s:.1f} | "
                 f"{n['runs'] / (len(n['index_1']) * len(n['index_2'])):.1f} | {n['cpu_s']:.0f} | "
                 f"{n['decks']} |")
    L += ["", f"`make reports` draws one table's curves (height against width, one curve per load) "
          f"with reports/immunity_curves.py: reports/immunity_a21oi_1_{res['corner']}.png."]
    runs = sum(n["runs"] for _, n in tables)
    ents = sum(n["searches"] for _, n in tables)
    probes = sum(n.get("bisections", 0) for _, n in tables)
    decks = sum(n["decks"] for _, n in tables)
    L += ["", f"All tables: {ents} searches, {runs} transients ({runs / max(ents, 1):.2f} per "
          f"search, the h = 0 runs and window retries included), {probes} slope probes of two "
          f"transients each ({probes / max(ents, 1):.2f} per search), {decks} ngspice starts, "
          f"each one model load ({decks / len(tables):.1f} per table; a table's runs share one "
          f"session, started again every {RESTART_EVERY} transients).", ""]
    L += pass_table(tables)

    # own checks per table
    per: dict[tuple[str, str], list] = {}
    for f in checks:
        if f["check"].startswith("immunity"):
            per.setdefault((f["check"], " ".join(f["where"].split()[:3])), []).append(f)
    if per:
        L += ["Own checks per table: the worst two-sided error and where; one-sided points (a "
              "corner of the interpolation cell written as vdd, or no unity-gain point in the "
              "check's own search), where only an optimistic table counts, with the largest "
              "optimism; points named not checkable.", ""]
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
                parts.append(f"{len(one)} one-sided, largest optimism {w['error']:.3g} "
                             f"{w['unit']} (limit {w['limit']:.3g}){'' if w['ok'] else ' MISS'}")
            if nc:
                parts.append(f"{len(nc)} not checkable")
            L.append(f"- {chk}, {tab}: " + "; ".join(parts))
    return L


STOPPED = {"converged": "no centre past half the bound", "count": "THE COUNT",
           "no centre": "no cell left to check"}


def pass_table(tables: list) -> list[str]:
    """Centre-check passes of each noise-immunity table, one row a pass."""
    L = ["Centre-check passes per table (the worst centre of each pass; a split of \"-\" on the "
         "last pass, which splits nothing):", "",
         "| cell | table | pin | pass | grid (widths x loads) | centres | past half the bound | "
         "worst (of the bound) | width, load | table, direct (V) | to no unity-gain point "
         "(width) | split |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, n in tables:
        for k in n["centre_checks"]:
            d = k["clip_distance"]
            L.append(f"| {cell.split('__')[1]} | {n['group']} | {n['pin']} | {k['pass']} | "
                     f"{k['widths']}x{k['loads']} | {k['centres']} | {k['missed']} | "
                     f"{k['ratio_of_half_bound'] / 2:.2f} | {k['width']:.4g}, {k['load']:.4g} | "
                     f"{k['table']:.4g}, {k['direct']:.4g} | "
                     f"{'none at its loads' if d is None else f'{d:.4g}'} | "
                     f"{k.get('split') or '-'} |")
    return L + [""]


def library_tables(project: Path, corner: str) -> int:
    """Propagated-noise tables (arc and noise type) the manifest asks for at a corner."""
    from .manifest import MANIFEST, ManifestError, load
    try:
        m = load(project / MANIFEST)
    except (ManifestError, OSError) as exc:
        raise ReportError(f"the manifest cannot be read for the pilot's target: {exc}") from exc
    return sum(1 for e in m.entries if e.corner == corner
               and e.name.startswith("propagated_noise_height_"))


# width words per form (propagation.CONTINUATIONS)
WIDTH_WORDS = {
    "held": "held at W(h_a), the output's width at the unity-gain point (Shepard and Narayanan, "
            "§3.2.2: for a violating class the output at the unity-gain point is what propagates)",
    "log": "ln W continued linearly from W(h_a), its slope the least-squares slope of ln W over "
           "the fit heights h_a - j vdd/64, j = 1..4",
    "linear": "W continued linearly from W(h_a), its slope the least-squares slope of W over the "
              "fit heights h_a - j vdd/64, j = 1..4",
}
FORMS = ("held", "log", "linear")


def _table_name(cell: str, p: dict) -> str:
    return f"{cell.split('__')[1]} {p['pin']} {p['groups'][0]}"


def _units(res: dict) -> tuple[str, str]:
    """The library's time and capacitance units as the header names them ("1ns" -> "ns")."""
    t = res.get("time_unit", "")
    t = t[1:] if t.startswith("1") and t[1:].isalpha() else t
    c = res.get("capacitive_load_unit", "")
    c = c[1:] if c.startswith("1") and c[1:].isalpha() else c
    return t, c


def worst_point(k: dict, res: dict) -> str:
    """Worst centre point of one centre check, table beside column, and its side of the front."""
    if "ratio_of_half_bound" not in k:
        return "none"
    t, c = _units(res)
    above = k["above_front"]
    return (f"width {k['width']:.4g} {t}, height {k['height']:.4g} V, load {k['load']:.4g} {c} "
            f"({'above' if above else 'at or below'} the column's front): peak table "
            f"{k['table_peak']:.4g} V, column {k['direct_peak']:.4g} V "
            f"({'continued' if above else 'run'}); width table {k['table_width']:.4g}, column "
            f"{k['direct_width']:.4g} {t}")


def past_half(m: dict) -> int:
    """Centre points past half the bound, each counted once."""
    return m["peak above the front"] + m["peak below the front"] + m["width"]


def form_cell(k: dict, form: str) -> str:
    """One width form's worst error above the fronts (of the bound), or why it has no table."""
    f = (k.get("continuations") or {}).get(form)
    if f is None:
        return "not measured"
    n = f["out_of_range_columns"]
    cols = f"{n} column{'' if n == 1 else 's'} out of range"
    if f["worst_width_above_front"] is None:
        return f"no table ({cols})"
    return f"{f['worst_width_above_front']:.2f}" + (f" ({cols})" if n else "")


def propagation_section(res: dict, checks: list | None) -> list[str]:
    """Propagated-noise section; `checks` None where the own check's findings are not read."""
    tables = [(cell, p) for cell, d in res["cells"].items() for p in d.get("propagation", [])]
    L = ["", "## Propagated noise (requirement 5)", ""]
    if not tables:
        L.append("Not built at this corner: the build ran with --no-noise (CI builds the noise "
                 "tables of its sample at the missing corner only, for its time budget)."
                 if res.get("noise_tables") is False else
                 "None in this build: propagated-noise tables are built with `stray-pulse build "
                 "--propagation` (the pilot's report, "
                 f"reports/propagation_pilot_{res['corner']}.md; signoff/pending, "
                 "req5-propagated-noise).")
        return L
    modes = list(dict.fromkeys(p["width_continuation"] for _, p in tables))
    bad = [m for m in modes if m not in WIDTH_WORDS]
    if bad:
        raise ValueError(f"width_continuation {bad[0]!r} is none of {', '.join(WIDTH_WORDS)}")
    if len(modes) == 1:
        width = WIDTH_WORDS[modes[0]]
    else:
        width = "; ".join(f"{WIDTH_WORDS[m]} (tables: " + ", ".join(
            _table_name(c, p) for c, p in tables if p["width_continuation"] == m) + ")"
            for m in modes)
    L += ["Per pin, the triangle of the noise-immunity tables on the related pin alone (height h "
          "from its quiet rail, width w at half height), the other inputs at their preconditioned "
          "levels. At one (w, load): P(h), the output's peak departure from its quiet rail (at "
          "least 0), and W(h), its width at half that peak. The failing height h_a is the first "
          "unity-gain point of P, as noise_immunity's (design review R8), resolved inside its "
          "one-step bracket by false position on the two measured slopes and rounded to "
          "vdd/8192. At and below h_a every entry is direct. Above h_a the entry is a "
          "continuation where the cell fails (as noise_immunity says), not the switched output's "
          "peak: the peak P(h_a) + (h - h_a), slope 1, so that it has a continuous first "
          "derivative across the front (the paper holds the output flat at the unity-gain point; "
          "a flat cap leaves a ridge where the front moves with width: a stated deviation, "
          f"architecture, Propagated noise); the width {width}. Where P has no unity-gain "
          "point within the rails (R9) h_a is the height of the largest slope and the peak "
          "continues with that "
          "slope; where the slope rises to vdd (or falls from 0) every entry is direct. A "
          "continuation that leaves the physical range (a peak past vdd, a width at or below 0) "
          "is a measured failure of its column, listed below, never floored. The fitted width "
          "forms (ln W or W linear in h, least-squares slope over the fit heights h_a - j "
          "vdd/64, j = 1..4; R10) are measured beside the written one at every centre check "
          "of the pilot table. "
          "The bound: 5% or 20 mV on the peak, 5% or 2 ps on the width where the peak is at "
          "least 20 mV. Axes: widths double from the smallest NLDM slew until, at every load, "
          "the failing height settles or the column repeats the previous width's within half "
          "the bound; heights from 0 to vdd, placed from the measured curves "
          "(and the continuations above the fronts) so that every point of every grid column is "
          "within half the bound; loads from the shipped load axis; widths and loads refined by "
          "centre checks at the axis heights, counted passes.", "",
          "Centre checks (the last pass): the worst centre point as a share of the bound, the "
          "centre points past half the bound and past the bound itself; the R10 gate, the worst "
          "change of the written width continuation for one vdd/8192 step of h_a, as a share of "
          "half the width bound (a column past 1 fails); each width form's worst width error at "
          "the centre points above their fronts, as a share of the bound.", "",
          "| cell | pin | groups | state | grid (w x h x load) | width written | fronts in grid | "
          "centre passes | missed centres | worst centre (of the bound) | centre points past "
          "half the bound | past the bound | R10 gate (of half the width bound) | held | log | "
          "linear |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]

    # per table, last pass
    for cell, p in tables:
        k = p["centre_checks"][-1] if p["centre_checks"] else {}
        m = k.get("missed_points")
        L.append(f"| {cell.split('__')[1]} | {p['pin']} | {', '.join(p['groups'])} | "
                 f"{p['state'] or '-'} | {len(p['index_1'])}x{len(p['index_2'])}x"
                 f"{len(p['index_3'])} | {p['width_continuation']} | {p['fronts']} | "
                 f"{p['passes']} | {k.get('missed', '-')} of {k.get('centres', '-')} | "
                 f"{p['worst_centre_ratio']:.2f} | "
                 f"{past_half(m) if m else '-'} of {m['points'] if m else '-'} | "
                 f"{m['past the bound'] if m else '-'} | "
                 + ("no column continued" if p["step_worst"] is None
                    else f"{p['step_worst']:.2f}") + " | "
                 + " | ".join(form_cell(k, f) for f in FORMS) + " |")
    L += ["", "Where each table's worst centre point lies (last pass):", ""]
    L += [f"- {_table_name(cell, p)}: "
          f"{worst_point(p['centre_checks'][-1] if p['centre_checks'] else {}, res)}"
          for cell, p in tables]

    # placement and cost
    L += ["", "Height placement and cost per table: the worst point of any grid column against "
          "the interpolant through its axis heights (of half the bound), the columns run, fill "
          "passes, transients (the h = 0 runs and window retries included), ngspice decks (each "
          "one model load), transients per written entry (of the height table), wall.", "",
          "| table | height axis (of half the bound) | columns run | fill passes | transients | "
          "decks | transients per written entry | wall (s) |", "|---|---|---|---|---|---|---|---|"]
    for cell, p in tables:
        L.append(f"| {_table_name(cell, p)} | {p['axis_ratio']:.2f} | {p['columns']} | "
                 f"{p['fills']} | {p['runs']} | {p['decks']} | "
                 f"{p['transients_per_entry']:.1f} | {p['seconds']:.0f} |")
    fails = [(cell, p, f) for cell, p in tables for f in p["failures"]]
    L += ["", "Columns failed (a continuation out of the physical range, or past the R10 gate): "
          + ("none." if not fails else f"{len(fails)}, listed.")]
    L += [f"- {_table_name(cell, p)}, {f}" for cell, p, f in fails]

    # pilot and full-library estimate
    pilot = res.get("pilot")
    if pilot:
        n_lib = res["library_propagated_tables"]
        cached = pilot.get("cached_transients", 0)
        run, cpu = pilot["transients"], pilot["ngspice_cpu_s"]
        # a pilot run again takes part of its transients from the cache: a cold build runs
        # them all, at the CPU per transient of those it ran
        cold_cpu = cpu * (run + cached) / run if run else 0.0
        L += ["", f"Pilot (design review F14): {pilot['table']} was built first and alone: "
              f"{run} transients run"
              + (f" and {cached} answered from the cache of an earlier run of the same columns "
                 f"({run + cached} in all)" if cached else "")
              + f", {pilot['decks']} decks (each one model load), {cpu:.0f} s of ngspice CPU, "
              f"{pilot['wall_s']:.0f} s wall on {res['counts']['cores']} cores"
              + (f"; cold, at the CPU per transient of those run, about {cold_cpu:.0f} s (an "
                 "estimate)" if cached else "")
              + f". The manifest (tests/cases/manifest.toml) asks for "
              f"{n_lib} such tables a corner (each arc, each noise type); at the pilot's cost "
              f"that is about {n_lib * (cold_cpu if cached else cpu) / 3600:.1f} CPU-hours and "
              f"{n_lib * (run + cached)} transients a corner: the full library's target, "
              "an estimate from the pilot, not a measurement."]
    L += ["", "`reports/propagation_curves.py` draws one table's peak and width against input "
          "height, one curve per width at one load, each curve's failing height marked, the "
          "direct part solid and the continuation dashed: "
          f"reports/propagation_a21oi_1_{res['corner']}.png."]
    if checks is None:
        L += ["", "The own check's findings (checks.json) are not read by this report."]
        return L

    # own check per table
    per: dict[str, list] = {}
    for f in checks:
        if f["check"] == "propagated-unseen":
            per.setdefault(" ".join(f["where"].split()[:3]), []).append(f)
    if per:
        L += ["", "Own check per table (points at 1/3 and 2/3 of intervals in all three axes, "
              "two-sided at every point; the check's direct value is its own run at or below its "
              "own failing height and, above it, its own continuation from its own anchor, by the "
              "same definition): the worst error and where.", ""]
        for tab, fs in sorted(per.items()):
            judged = [f for f in fs if f.get("kind") != "not checkable"]
            nc = len(fs) - len(judged)
            if not judged:
                L.append(f"- {tab}: no judged point ({nc} not checkable)")
                continue
            w = max(judged, key=lambda f: f["error"] / f["limit"])
            L.append(f"- {tab}: {len(judged)} judged, {nc} not checkable; worst {w['where']}: "
                     f"{w['error']:.3g} {w['unit']} (limit {w['limit']:.3g})"
                     f"{'' if all(f['ok'] for f in fs) else ' MISS'}")
    else:
        L += ["", "The own check of these tables has not run on this build."]
    return L


# First pilot, on the withdrawn clipped peak: fixed text, since that run is not repeated. The
# figures are its committed report's (59074e8); the count past the bound is from a probe of its
# cache.
FIRST_PILOT = [
    "The first pilot built the same table, a21oi_1 A1 propagated_noise_height_low at "
    "ss_125C_1v60, on the withdrawn quantity of design review S1: the output's peak departure "
    "clipped at the departure of the header's output threshold (the failure level), an entry at "
    "that level meaning \"fails: see noise_immunity\". In its report "
    "(reports/propagation_pilot_ss_125C_1v60.md as committed at 59074e8): 3 centre passes, the "
    "last on a 33x93x25 grid; 169241 transients, 55 decks (each one model load), 5098 s of "
    "ngspice CPU, 1113 s wall on 6 cores; worst centre 1.42 of the bound; 415 of 768 centre "
    "cells missing half the bound in its last pass. 68 of that pass's 71424 centre points were "
    "past the bound itself, all at or beside failure fronts (a probe of that run's cache, "
    "signoff/pending req5-propagated-noise).",
]


def _pilot_table(res: dict) -> tuple[str, dict] | None:
    """The pilot's propagated table, else the first; None where the build holds none."""
    tables = [(cell, p) for cell, d in res["cells"].items() for p in d.get("propagation", [])]
    name = (res.get("pilot") or {}).get("table")
    for cell, p in tables:
        if _table_name(cell, p) == name:
            return cell, p
    return tables[0] if tables else None


def render_pilot(res: dict) -> str:
    """reports/propagation_pilot_CORNER.md, from the build's results.json alone."""
    c = res["corner"]
    commit = ('at commit ' + res['commit'] if res['commit'] not in ('no commit', 'unknown')
              else '(not run from a git commit)')
    asked = res.get("propagated_tables") or []
    out = {cell.split("__")[1] for cell in res["left_out"]}
    written = [t for t in asked if t.split(":")[0] not in out]
    L = [f"# stray-pulse {c}: propagated-noise pilot", "",
         f"Made by `{res['command']}` {commit}, {res['date']}, from the build's results.json alone "
         "(`stray-pulse report --pilot`). Propagated tables asked for: "
         f"{', '.join(asked) or 'none'}; written to the build's Liberty: "
         f"{', '.join(written) or 'none'} (a table whose last centre check misses the bound, or "
         "one of whose columns fails, leaves its cell out). This report reads no own-check "
         "findings: the own check (propagated-unseen) runs on a written Liberty with "
         f"`stray-pulse check {c}`, and its figures are in that run's report, not here.", ""]
    if res["left_out"]:
        L += ["## Left out of the library", ""]
        for cell, errs in res["left_out"].items():
            L += [f"- {cell}: " + "; ".join(e.splitlines()[0] for e in errs)]
    L += propagation_section(res, None)

    # centre-check passes
    L += ["", "## Centre-check passes", "",
          "Per pass: the grid (widths x heights x loads) it checked, the cells whose centre "
          "missed half the bound at any axis height, the centre points checked, those past half "
          "the bound by what missed (the peak above its column's front, the peak at or below "
          "it, else the width), those past the bound itself, and the worst point (of the "
          "bound).", "",
          "| table | pass | grid | cells missed | points | peak above the front | peak below "
          "the front | width | past the bound | worst (of the bound) | where |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, d in res["cells"].items():
        for p in d.get("propagation", []):
            for k in p["centre_checks"]:
                m = k["missed_points"]
                L.append(f"| {_table_name(cell, p)} | {k['pass']} | "
                         f"{k['widths']}x{k['heights']}x{k['loads']} | {k['missed']} of "
                         f"{k['centres']} | {m['points']} | {m['peak above the front']} | "
                         f"{m['peak below the front']} | {m['width']} | "
                         f"{m['past the bound']} | "
                         f"{k.get('ratio_of_half_bound', 0.0) / 2:.2f} | {worst_point(k, res)} |")

    # width forms per pass
    L += ["", "## Width continuations at the centres (design review R10)", "",
          "Per pass, each width form's worst width error at the centre points above their "
          "columns' fronts (peak at least 20 mV), against the table made with that form, as a "
          "share of the bound; a form that leaves the physical range at a grid column has no "
          "table, and the columns where it does are counted. The written form is marked.", "",
          "| table | pass | " + " | ".join(f"{f}" for f in FORMS) + " |",
          "|---|---|" + "---|" * len(FORMS)]
    for cell, d in res["cells"].items():
        for p in d.get("propagation", []):
            for k in p["centre_checks"]:
                L.append(f"| {_table_name(cell, p)} | {k['pass']} | " + " | ".join(
                    form_cell(k, f) + (" (written)" if f == p["width_continuation"] else "")
                    for f in FORMS) + " |")

    # build counts
    k = res["counts"]
    L += ["", "## Build counts", "",
          f"decks {k['decks']} (cached {k['cached_decks']}), model loads {k['model_loads']}, "
          f"transients {k['transients']}, ngspice CPU {k['ngspice_cpu_s']:.0f} s, wall "
          f"{k['wall_s']:.0f} s, {k['cores']} cores (the whole build"
          + ("; the pilot's own counts are in its paragraph above)." if res.get("pilot")
             else ")."), ""]

    # beside the first pilot
    L += ["## Beside the first pilot (issue 9, the clipped peak of design review S1)", ""]
    L += FIRST_PILOT
    got = _pilot_table(res)
    if got is None:
        return "\n".join(L + ["", "This build holds no propagated table to set beside it.", ""])
    cell, p = got
    pilot = res.get("pilot")
    last = p["centre_checks"][-1] if p["centre_checks"] else {}
    m = last.get("missed_points")
    if pilot and pilot.get("cached_transients"):
        # part answered from an earlier run's cache: all of them, and the cold CPU estimated
        c, n = pilot["cached_transients"], pilot["transients"]
        runs = f"{n + c} ({n} run, {c} from the cache)"
        cpu = (f"{pilot['ngspice_cpu_s'] * (n + c) / n:.0f} (an estimate from the "
               f"{pilot['ngspice_cpu_s']:.0f} s of those run)")
    elif pilot:
        runs, cpu = pilot["transients"], f"{pilot['ngspice_cpu_s']:.0f}"
    else:
        runs, cpu = p["runs"], "not counted (no pilot in results.json)"
    L += ["", f"| | first pilot (S1, clipped peak) | this build, {_table_name(cell, p)} |",
          "|---|---|---|",
          f"| quantity | peak clipped at the output threshold's departure | continued at unity "
          f"gain, width {p['width_continuation']} |",
          f"| centre passes | 3 | {p['passes']} |",
          f"| grid (w x h x load) | 33x93x25 | {len(p['index_1'])}x{len(p['index_2'])}x"
          f"{len(p['index_3'])} |",
          f"| transients | 169241 | {runs} |",
          f"| ngspice CPU (s) | 5098 | {cpu} |",
          f"| worst centre (of the bound) | 1.42 | {p['worst_centre_ratio']:.2f} |",
          "| centre points past the bound (last pass) | 68 of 71424 (a probe of that run's "
          "cache) | " + (f"{m['past the bound']} of {m['points']}" if m else "no centre check")
          + " |", ""]
    return "\n".join(L)


def main(project: Path, corner_name: str, validate: bool, signoff_report: str,
         pilot: bool = False, noise_runs: list[str] | None = None,
         pilot_tag: str | None = None) -> int:
    corner = Corner.parse(corner_name)
    if pilot_tag is not None and (not pilot or not re.fullmatch(r"[A-Za-z0-9_]+", pilot_tag)):
        print(f"stray-pulse report: --pilot-tag {pilot_tag!r}: give letters, digits and _ with "
              "--pilot", file=sys.stderr)
        return 2
    od = out_dir(project, corner, validate)
    if pilot:
        try:
            res = _load(od / "results.json", "build results")
            res["library_propagated_tables"] = library_tables(project, corner.name)
            text = render_pilot(res)
        except ReportError as exc:
            print(f"stray-pulse report: {exc}", file=sys.stderr)
            return 2
        except (KeyError, TypeError, ValueError) as exc:
            print(f"stray-pulse report: {od / 'results.json'} lacks {exc}", file=sys.stderr)
            return 2
        if not any(d.get("propagation") for d in res["cells"].values()):
            print(f"stray-pulse report: {od / 'results.json'} holds no propagated-noise table: "
                  "build with --propagation first", file=sys.stderr)
            return 2
        tag = f"{pilot_tag}_" if pilot_tag else ""
        out = project / "reports" / f"propagation_pilot_{tag}{corner.name}.md"
        out.parent.mkdir(exist_ok=True)
        out.write_text(text)
        print(f"wrote reports/{out.name}")
        return 0
    try:
        res = _load(od / "results.json", "build results")
        checks = _load(od / "checks.json", "own-check results")
        so = signoff_figures(_load(project / signoff_report, "signoff report"), corner.name)
        res["library_propagated_tables"] = library_tables(project, corner.name)
        runs = []
        for d in noise_runs or []:
            rd = out_dir(Path(d), corner, validate)
            runs.append((_load(rd / "results.json", f"noise run {d} build results"),
                         _load(rd / "checks.json", f"noise run {d} own-check results")))
    except ReportError as exc:
        print(f"stray-pulse report: {exc}", file=sys.stderr)
        return 2
    name = f"{corner.name}{'-validation' if validate else ''}.md"
    out = project / "reports" / name
    out.parent.mkdir(exist_ok=True)
    try:
        text = render(res, checks, so, "signoff run signoff/stray-pulse.toml", runs)
    except (KeyError, TypeError, ValueError) as exc:
        print(f"stray-pulse report: {od / 'results.json'} or checks.json lacks {exc}: written "
              "by another version of the tool? Build and check again.", file=sys.stderr)
        return 2
    out.write_text(text)
    print(f"wrote reports/{name}")
    return 0
