#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# kit_histogram.py  Kit-error histogram from signoff's comparison
# ------------------------------------------------------------------------------------------
import csv
import statistics
import sys
from pathlib import Path


def errors(path: Path) -> list[float]:
    if not path.is_file():
        sys.exit(f"kit_histogram: {path} is missing; run signoff first")
    with path.open() as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"kit_histogram: {path} has no rows")
    need = {"own_ps", "kit_ps"}
    if not need <= set(rows[0]):
        sys.exit(f"kit_histogram: {path} lacks the columns {', '.join(sorted(need))}")
    out = []
    for r in rows:
        try:
            own, kit = float(r["own_ps"]), float(r["kit_ps"])
        except (TypeError, ValueError):
            sys.exit(f"kit_histogram: unreadable row {r} in {path}")
        if kit == 0:
            sys.exit(f"kit_histogram: a kit value of 0 ps in {r}")
        out.append(100.0 * (own - kit) / abs(kit))
    return out


def main(argv):
    """usage: python3 reports/kit_histogram.py [CORNER] [--png FILE]"""
    corner = next((a for a in argv if not a.startswith("--") and not a.endswith(".png")), "tt_025C_1v80")
    # signoff's own comparison; no table is read here
    path = Path("build/signoff/stray-pulse/models") / f"reference.{corner}.csv"
    e = errors(path)
    # 5% bins over -60..60%
    lo, hi, n = -60.0, 60.0, 24
    w = (hi - lo) / n
    counts = [0] * n
    for x in e:
        counts[min(n - 1, max(0, int((x - lo) // w)))] += 1
    print(f"kit error histogram, {corner}: {len(e)} delays and slews, median |error| "
          f"{statistics.median(abs(x) for x in e):.1f}% (signoff reference, limit 25%); the outer bins "
          f"hold all beyond them")
    for k, c in enumerate(counts):
        print(f"{lo + k * w:6.0f}..{lo + (k + 1) * w:4.0f}% {c:5d} " + "#" * (60 * c // max(counts)))

    # optional picture: pip install '.[plot]'
    if "--png" in argv:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        out = argv[argv.index("--png") + 1]
        plt.figure(figsize=(5, 3))
        plt.hist(e, bins=40)
        plt.xlabel("error against the kit's tables (%)")
        plt.ylabel("table entries")
        plt.title(f"stray-pulse {corner} against the kit")
        plt.tight_layout()
        plt.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:])
