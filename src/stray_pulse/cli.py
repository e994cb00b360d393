# ------------------------------------------------------------------------------------------
# cli.py  The stray-pulse command line
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .corner import CornerError, Corner
from .kit import Kit, KitError


def _project() -> Path:
    return Path.cwd()


def cmd_corners(args) -> int:
    requested = [Corner.parse(n) for n in args.names]  # every name is checked before output
    kit = Kit(kit=args.kit)
    shipped = kit.shipped()
    for n in shipped:
        kit.confirm_corner(n)
    print(f"shipped Liberty corners of {kit.name} sky130_fd_sc_hd ({len(shipped)}):")
    for n in shipped:
        print(f"  {n}")
    for c in requested:
        state = "shipped (build only with --validate)" if c.name in shipped else "missing"
        flags = c.extrapolation(kit.shipped_vdd_range())
        print(f"{c.name}: {state}" + (f"; {'; '.join(flags)}" if flags else ""))
    return 0


def cmd_build(args) -> int:
    from .build import BuildRefused, build
    kit = Kit(kit=args.kit)
    try:
        return build(_project(), kit, args.corner, validate=args.validate, cells=args.cells,
                     workers=args.workers, noise=not args.no_noise, propagated=args.propagation,
                     noise_cells=args.noise_cells, replace=args.replace)
    except BuildRefused as exc:
        print(f"stray-pulse: {exc}", file=sys.stderr)
        return 2


def cmd_check(args) -> int:
    from . import verify
    kit = Kit(kit=args.kit)
    return verify.main(_project(), kit, args.corner, args.validate, args.checks)


def cmd_manifest(args) -> int:
    from . import manifest
    if args.full:
        return manifest.main(_project(), None, gate=False)
    return manifest.main(_project(), manifest.CI_SUBSET, gate=True)


def cmd_report(args) -> int:
    from . import report
    return report.main(_project(), args.corner, args.validate, args.signoff, pilot=args.pilot,
                       noise_runs=args.noise_run, pilot_tag=args.pilot_tag)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="stray-pulse",
                                 description="noise re-characterisation of sky130_fd_sc_hd cells")
    ap.add_argument("--kit", default=None, help="kit folder under $PDK_ROOT (default $PDK or sky130A)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("corners", help="list the kit's shipped corners; say whether named ones are missing")
    p.add_argument("names", nargs="*")
    p.set_defaults(fn=cmd_corners)
    p = sub.add_parser("build", help="build a missing corner (or validate a shipped one)")
    p.add_argument("corner")
    p.add_argument("--validate", action="store_true", help="build a shipped corner as a validation run")
    p.add_argument("--cells", nargs="+", default=None)
    p.add_argument("--workers", type=int, default=None)
    p.add_argument("--replace", action="store_true",
                   help="write the corner's library with the cells asked for alone, dropping "
                        "cells an earlier build wrote (else such a build is refused)")
    p.add_argument("--no-noise", action="store_true",
                   help="NLDM, capacitance and margins only: no noise_immunity tables")
    p.add_argument("--noise-cells", nargs="+", default=None, metavar="CELL",
                   help="the cells whose noise tables this build makes (default: the fixed noise "
                        "sample, inv_8 and a21oi_1)")
    p.add_argument("--propagation", nargs="*", default=None, metavar="[CELL:]PIN:VL|VH",
                   help="also build propagated-noise tables: of every pin with no argument, else "
                        "of the named pins and noise types (e.g. a21oi_1:A1:VL); the first is "
                        "the pilot, built first and alone")
    p.set_defaults(fn=cmd_build)
    p = sub.add_parser("check", help="the project's own checks on a written library")
    p.add_argument("corner")
    p.add_argument("--validate", action="store_true")
    p.add_argument("--checks", nargs="+", default=None)
    p.set_defaults(fn=cmd_check)
    p = sub.add_parser("manifest", help="the manifest check: the CI subset (a gate), or with --full "
                       "every table the specification asks for, printed beside signoff/pending")
    p.add_argument("--full", action="store_true")
    p.set_defaults(fn=cmd_manifest)
    p = sub.add_parser("bench", help="the cost benchmark (make bench): one fixed table and the CI "
                       "corner, cold; or --report BEFORE AFTER writes reports/bench.md",
                       add_help=False)
    p.add_argument("rest", nargs=argparse.REMAINDER)
    p.set_defaults(fn=lambda a: __import__("stray_pulse.benchmark", fromlist=["main"]).main(a.rest))
    p = sub.add_parser("report", help="write reports/CORNER.md from the build and signoff's report")
    p.add_argument("corner")
    p.add_argument("--validate", action="store_true")
    p.add_argument("--signoff", default="build/signoff/stray-pulse/report.json")
    p.add_argument("--noise-run", action="append", default=None, metavar="DIR",
                   help="add the noise tables of a run outside CI, built and checked in the "
                        "project folder DIR (its build/lib/CORNER results and checks)")
    p.add_argument("--pilot", action="store_true",
                   help="write reports/propagation_pilot_CORNER.md from a --propagation build")
    p.add_argument("--pilot-tag", default=None, metavar="TAG",
                   help="with --pilot: write reports/propagation_pilot_TAG_CORNER.md instead")
    p.set_defaults(fn=cmd_report)
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["bench"]:
        # the bench's own options (argparse's REMAINDER does not take a leading option)
        return __import__("stray_pulse.benchmark", fromlist=["main"]).main(argv[1:])
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except (CornerError, KitError) as exc:
        print(f"stray-pulse: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
