"""Draws the propagated-noise curves of one table of a build: the output's peak departure (clipped
at the output threshold's departure, as the table holds it) against the input triangle's height,
one curve per input width, at one load (reports/CORNER.md links the picture). Reads
build/.../results.json, the tool's written results; the threshold's departure is drawn dashed
(an entry on it means "fails: see noise_immunity").

    python reports/propagation_curves.py build/lib/ss_125C_1v60/results.json OUT.png \
        [--cell sky130_fd_sc_hd__a21oi_1] [--pin A1] [--noise VL] [--load-index 0]

Needs matplotlib (pip install -e '.[plot]').
"""
import argparse
import json
import sys
from pathlib import Path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("results")
    ap.add_argument("out")
    ap.add_argument("--cell", default="sky130_fd_sc_hd__a21oi_1")
    ap.add_argument("--pin", default="A1")
    ap.add_argument("--noise", default="VL", choices=("VL", "VH"))
    ap.add_argument("--load-index", type=int, default=0)
    a = ap.parse_args(argv)
    try:
        res = json.loads(Path(a.results).read_text())
        tables = res["cells"][a.cell]["propagation"]
    except (OSError, ValueError, KeyError) as exc:
        print(f"propagation_curves: cannot read {a.cell} propagated tables from {a.results}: {exc}",
              file=sys.stderr)
        return 2
    t = [p for p in tables if p["pin"] == a.pin and p["noise"] == a.noise]
    if len(t) != 1:
        print(f"propagation_curves: {len(t)} {a.noise} tables of {a.pin} in {a.results}",
              file=sys.stderr)
        return 2
    t = t[0]
    loads = t["index_3"]
    if not 0 <= a.load_index < len(loads):
        print(f"propagation_curves: load index {a.load_index} outside 0..{len(loads) - 1}",
              file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    hs = t["index_2"]
    unit = res.get("time_unit", "ns")
    unit = unit[1:] if unit.startswith("1") and unit[1:].isalpha() else unit   # "1ns" -> "ns"
    for i, w in enumerate(t["index_1"]):
        ax.plot(hs, [t["height_values"][i][k][a.load_index] for k in range(len(hs))],
                marker=".", ms=3, lw=1, label=f"{w:.3g} {unit}")
    ax.axhline(t["threshold_departure"], ls="--", color="k", lw=0.8)
    ax.set_xlabel("input triangle height (V)")
    ax.set_ylabel("output peak departure, clipped (V)")
    ax.set_title(f"{a.cell.split('__')[-1]} {a.pin} {t['groups'][0]}, load "
                 f"{loads[a.load_index]:g}, {res['corner']}", fontsize=9)
    ax.legend(fontsize=6, ncol=2, title="input width", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
