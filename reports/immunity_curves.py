# ------------------------------------------------------------------------------------------
# immunity_curves.py  Noise-immunity curves of one table
# ------------------------------------------------------------------------------------------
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
    ap.add_argument("--group", default="noise_immunity_low")
    a = ap.parse_args(argv)
    try:
        res = json.loads(Path(a.results).read_text())
        tables = res["cells"][a.cell]["noise"]
    except (OSError, ValueError, KeyError) as exc:
        print(f"immunity_curves: cannot read {a.cell} noise tables from {a.results}: {exc}",
              file=sys.stderr)
        return 2
    t = [n for n in tables if n["pin"] == a.pin and n["group"] == a.group]
    if len(t) != 1:
        print(f"immunity_curves: {len(t)} tables {a.group} of {a.pin} in {a.results}", file=sys.stderr)
        return 2
    t = t[0]

    # optional dependency: pip install -e '.[plot]'
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    # entries with no unity-gain point within the rails: open marks
    clipped = {tuple(p) for p in t["clipped"]}
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for j, load in enumerate(t["index_2"]):
        ws = t["index_1"]
        hs = [row[j] for row in t["values"]]
        line, = ax.plot(ws, hs, marker=".", lw=1, label=f"{load:g} pF")
        cw = [w for w in ws if (w, load) in clipped]
        ax.plot(cw, [max(hs)] * len(cw), ls="", marker="o", mfc="none", color=line.get_color())
    ax.set_xscale("log")
    ax.set_xlabel("pulse width at half height (ns)")
    ax.set_ylabel("first unity-gain height (V)")
    ax.set_title(f"{a.cell.split('__')[1]} {a.pin} {a.group}, {res['corner']} "
                 f"(state {t['state'] or '-'}); open: no unity-gain point within the rails", fontsize=9)
    ax.legend(fontsize=7, title="load", title_fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out} from {a.results} (run: {res['command']}, commit {res['commit']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
