# ------------------------------------------------------------------------------------------
# propagation_curves.py  Propagated-noise curves of one table at one load
# ------------------------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from pathlib import Path

SECONDS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class CurveError(ValueError):
    pass


def time_unit(res: dict) -> tuple[str, float]:
    """The library's time unit ("1ns") as its name and seconds per unit."""
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]+)\s*", str(res.get("time_unit", "")))
    if not m or m.group(2).lower() not in SECONDS:
        raise CurveError(f"time_unit {res.get('time_unit')!r} is not a Liberty time unit")
    n = float(m.group(1)) if m.group(1) else 1.0
    return m.group(2).lower(), n * SECONDS[m.group(2).lower()]


def find_table(res: dict, spec: str) -> tuple[str, dict]:
    """The table CELL:PIN:VL|VH (CELL short or full name) among the build's propagated tables."""
    parts = spec.split(":")
    if len(parts) != 3 or parts[2] not in ("VL", "VH"):
        raise CurveError(f"--table {spec}: give CELL:PIN:VL or CELL:PIN:VH")
    cell, pin, noise = parts
    names = [c for c in res["cells"] if c == cell or c.split("__")[-1] == cell]
    if len(names) != 1:
        raise CurveError(f"{len(names)} cells named {cell} in the results")
    t = [p for p in res["cells"][names[0]].get("propagation", [])
         if p["pin"] == pin and p["noise"] == noise]
    if len(t) != 1:
        raise CurveError(f"{len(t)} propagated {noise} tables of {names[0]} {pin} in the results")
    return names[0], t[0]


def same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)


def curves(t: dict, j: int, t_scale: float) -> list[dict]:
    """Per width at load index j: the heights and both values, the anchor (or None) with its peak
    and width in library units and whether it is a unity-gain point."""
    load = t["index_3"][j]
    hs = t["index_2"]
    out = []
    for i, w in enumerate(t["index_1"]):
        an = [a for a in t["anchors"] if same(a[0], w) and same(a[1], load)]
        if len(an) != 1:
            raise CurveError(f"{len(an)} anchors for width {w:g}, load {load:g}, not one")
        # anchor [w, load, h_a, P(h_a), W(h_a), crossing]; W(h_a) alone is in seconds
        _, _, h_a, p_a, w_a, crossing = an[0]
        out.append({"w": w, "h": hs,
                    "p": [t["height_values"][i][k][j] for k in range(len(hs))],
                    "wd": [t["width_values"][i][k][j] for k in range(len(hs))],
                    "anchor": None if h_a is None else (h_a, p_a, w_a / t_scale, crossing)})
    return out


def split(hs, vs, anchor, at):
    """The direct part (heights at or below h_a, ending at the anchor) and the continued part
    (from the anchor on); `at` is the anchor's value on this panel."""
    if anchor is None:
        return (hs, vs), ([], [])
    h_a = anchor[0]
    lo = [(h, v) for h, v in zip(hs, vs) if h <= h_a + 1e-12]
    hi = [(h, v) for h, v in zip(hs, vs) if h > h_a + 1e-12]
    d = lo + ([(h_a, at)] if not lo or lo[-1][0] < h_a else [])
    c = [(h_a, at)] + hi if hi else []
    return ([h for h, _ in d], [v for _, v in d]), ([h for h, _ in c], [v for _, v in c])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("results")
    ap.add_argument("out")
    ap.add_argument("--table", default="a21oi_1:A1:VL", help="CELL:PIN:VL or CELL:PIN:VH")
    ap.add_argument("--load", type=float, default=None, help="one of the table's loads")
    ap.add_argument("--curves", type=int, default=10,
                    help="at most this many widths, spread over the width axis (every width "
                         "with 0)")
    a = ap.parse_args(argv)
    try:
        res = json.loads(Path(a.results).read_text())
        cell, t = find_table(res, a.table)
        unit, scale = time_unit(res)
        loads = t["index_3"]
        j = 0 if a.load is None else next((n for n, x in enumerate(loads) if same(x, a.load)), None)
        if j is None:
            raise CurveError(f"load {a.load:g} is none of the table's loads "
                             f"{', '.join(f'{x:g}' for x in loads)}")
        cs = curves(t, j, scale)
        if a.curves < 0:
            raise CurveError(f"--curves {a.curves}: give 0 or more")
        if a.curves and len(cs) > a.curves:
            # evenly over the axis' index, so both ends are drawn
            cs = [cs[round(i * (len(cs) - 1) / (a.curves - 1))] for i in range(a.curves)] \
                if a.curves > 1 else cs[:1]
    except (OSError, ValueError, KeyError, TypeError, IndexError) as exc:
        print(f"propagation_curves: {a.results}: cannot draw {a.table}: "
              f"{type(exc).__name__}: {exc}", file=sys.stderr)
        return 2

    # optional dependency: pip install -e '.[plot]'
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax_p, ax_w) = plt.subplots(2, 1, figsize=(6.4, 7.0), dpi=80, sharex=True)
    for c in cs:
        an = c["anchor"]
        for ax, vs, at in ((ax_p, c["p"], an and an[1]), (ax_w, c["wd"], an and an[2])):
            (dh, dv), (ch, cv) = split(c["h"], vs, an, at)
            line, = ax.plot(dh, dv, lw=1, ls="-",
                            label=f"{c['w']:.3g} {unit}" if ax is ax_p else None)
            if ch:
                ax.plot(ch, cv, lw=1, ls="--", color=line.get_color())
            if an is not None:
                ax.plot([an[0]], [at], ls="", marker="o", ms=4, color=line.get_color(),
                        mfc=line.get_color() if an[3] else "none")
    ax_p.set_ylabel("output peak departure (V)")
    ax_w.set_ylabel(f"output width at half the peak ({unit})")
    ax_w.set_xlabel("input triangle height (V)")
    ax_p.set_title(f"{cell.split('__')[-1]} {t['pin']} {t['groups'][0]}, load {loads[j]:g}, "
                   f"{res['corner']}\nsolid: direct runs; dashed: continued above h_a (dot),"
                   f"\nwidth {t['width_continuation']}; open dot: no unity-gain point, h_a at "
                   f"the largest slope", fontsize=8)
    ax_w.set_yscale("symlog", linthresh=min((min((v for c in cs for v in c["wd"] if v > 0),
                                                  default=1.0)), 1.0))
    ax_p.legend(fontsize=6, ncol=2, title="input width", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(a.out)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
