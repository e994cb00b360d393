# ------------------------------------------------------------------------------------------
# manifest.py  The manifest of expected tables and its check
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .build import SPEC_CELLS, library_name, out_dir
from .corner import Corner
from .liberty import LibertyError, read

# files and the CI subset
MANIFEST = Path("tests/cases/manifest.toml")
PENDING = Path("signoff/pending")
CI_SUBSET = "ci"
# corners of the locked sign-off configuration, signoff/stray-pulse.limits.toml (a test compares)
CORNERS = ("tt_025C_1v80", "ss_125C_1v60")

# names the manifest may use, with the kind a subset selects them by
TIMING_TABLES = {
    "cell_rise": "nldm", "cell_fall": "nldm", "rise_transition": "nldm", "fall_transition": "nldm",
    "noise_immunity_high": "immunity", "noise_immunity_low": "immunity",
    "propagated_noise_height_high": "propagated", "propagated_noise_height_low": "propagated",
    "propagated_noise_width_high": "propagated", "propagated_noise_width_low": "propagated",
}
PIN_ATTRS = {
    "capacitance": "capacitance", "rise_capacitance": "capacitance",
    "fall_capacitance": "capacitance", "input_voltage": "margins", "output_voltage": "margins",
}
CLASSES_FILE = "classes.csv"
KINDS = ("nldm", "capacitance", "margins", "immunity", "propagated", "classes")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
# levels each voltage group must hold
LEVELS = {"input_voltage": ("vil", "vih"), "output_voltage": ("vol", "voh")}
# Own pending rows for parts not built yet cover a gap in the printed full list only, never at a
# gate (signoff does not read own rows).
OWN_ROWS = {"immunity": "req4-noise-tolerance", "propagated": "req5-propagated-noise",
            "classes": "req6-classes-stability"}


class ManifestError(ValueError):
    """A garbled manifest: it fails, never read with a default."""


class CheckError(RuntimeError):
    """The check could not run (no Liberty given for a corner, unreadable pending, garbled CSV)."""


@dataclass(frozen=True)
class Entry:
    corner: str
    cell: str
    where: str                 # "timing", "pin" or "file"
    name: str                  # Liberty group or attribute name, or classes.csv
    kind: str
    pin: str = ""              # the pin of a pin entry; the output of a timing entry
    related_pin: str = ""
    timing_type: str = ""
    timing_sense: str = ""

    @property
    def arc(self) -> str:
        if self.where == "timing":
            return f"{self.related_pin}->{self.pin} {self.timing_type} {self.timing_sense}"
        if self.where == "pin":
            return f"pin {self.pin}"
        return "class figures"

    def label(self) -> str:
        return f"{self.corner} {self.cell} {self.arc} {self.name}"


@dataclass(frozen=True)
class Selection:
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    kinds: tuple[str, ...]

    def holds(self, e: Entry) -> bool:
        return e.cell in self.cells and e.corner in self.corners and e.kind in self.kinds


@dataclass
class Manifest:
    path: Path
    corners: dict[str, bool]           # corner name -> built as a validation run
    entries: list[Entry]
    subsets: dict[str, list[Selection]]
    classes_path: str                  # relative to the project, with {corner}

    def select(self, subset: str | None) -> list[Entry]:
        """Every entry with None; else the entries any of the subset's selections holds."""
        if subset is None:
            return list(self.entries)
        if subset not in self.subsets:
            raise ManifestError(f"{self.path}: no subset '{subset}' (has: "
                                f"{', '.join(sorted(self.subsets))})")
        return [e for e in self.entries if any(s.holds(e) for s in self.subsets[subset])]


@dataclass
class Gap:
    entry: Entry
    reason: str
    excused_by: str | None     # the `.../present` row: the cell is left out and listed
    own_row: str | None        # an own pending row naming this kind; covers it in print mode only


@dataclass
class Result:
    subset: str | None
    checked: int
    gaps: list[Gap]

    @property
    def unexcused(self) -> list[Gap]:
        return [g for g in self.gaps if g.excused_by is None]

    @property
    def ok(self) -> bool:
        return not self.unexcused

    @property
    def verdict(self) -> str:
        return "PASS" if self.ok else "FAIL"


# reading the manifest
def _keys(d, allowed: set[str], where: str) -> None:
    if not isinstance(d, dict):
        raise ManifestError(f"{where}: expected a table, got {type(d).__name__}")
    unknown = sorted(set(d) - allowed)
    if unknown:
        raise ManifestError(f"{where}: unknown key(s) {', '.join(unknown)}")
    missing = sorted(allowed - set(d))
    if missing:
        raise ManifestError(f"{where}: missing key(s) {', '.join(missing)}")


def _str(v, where: str) -> str:
    if not isinstance(v, str) or not v:
        raise ManifestError(f"{where}: expected a non-empty string, got {v!r}")
    return v


def _names(v, where: str, allowed=None) -> tuple[str, ...]:
    if not isinstance(v, list) or not v:
        raise ManifestError(f"{where}: expected a non-empty list, got {v!r}")
    out = tuple(_str(x, where) for x in v)
    if len(set(out)) != len(out):
        raise ManifestError(f"{where}: a name is listed twice: {list(out)}")
    if allowed is not None:
        bad = [x for x in out if x not in allowed]
        if bad:
            raise ManifestError(f"{where}: {', '.join(bad)} not among {', '.join(allowed)}")
    return out


def load(path: Path) -> Manifest:
    """Reads and validates the manifest; anything unknown, missing or misplaced: ManifestError."""
    p = Path(path)
    if not p.is_file():
        raise ManifestError(f"{p}: no such manifest")
    try:
        doc = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ManifestError(f"{p}: not valid TOML: {exc}") from exc
    _keys(doc, {"corner", "sets", "classes", "cell", "subset"}, str(p))

    # corners
    corners: dict[str, bool] = {}
    if not isinstance(doc["corner"], list):
        raise ManifestError(f"{p}: corner must be [[corner]] entries")
    for i, c in enumerate(doc["corner"]):
        _keys(c, {"name", "validate"}, f"{p}: corner {i + 1}")
        name = _str(c["name"], f"{p}: corner {i + 1} name")
        if name not in CORNERS:
            raise ManifestError(f"{p}: corner {name} is not one of the two: {', '.join(CORNERS)}")
        if name in corners:
            raise ManifestError(f"{p}: corner {name} listed twice")
        if not isinstance(c["validate"], bool):
            raise ManifestError(f"{p}: corner {name} validate must be true or false")
        corners[name] = c["validate"]
    if set(corners) != set(CORNERS):
        raise ManifestError(f"{p}: lists corners {', '.join(corners)}, "
                            f"not both of {', '.join(CORNERS)}")

    # table sets
    sets: dict[str, tuple[str, ...]] = {}
    if not isinstance(doc["sets"], dict) or not doc["sets"]:
        raise ManifestError(f"{p}: [sets] must name at least one table set")
    for sname, names in doc["sets"].items():
        sets[sname] = _names(names, f"{p}: set {sname}")
        bad = [n for n in sets[sname] if n not in TIMING_TABLES and n not in PIN_ATTRS]
        if bad:
            raise ManifestError(f"{p}: set {sname}: unknown table name(s) {', '.join(bad)}")

    def use(sname, table_names: dict, where: str) -> tuple[str, ...]:
        sname = _str(sname, f"{where} tables")
        if sname not in sets:
            raise ManifestError(f"{where}: table set '{sname}' is not in [sets]")
        wrong = [n for n in sets[sname] if n not in table_names]
        if wrong:
            raise ManifestError(f"{where}: set '{sname}' holds {', '.join(wrong)}, which "
                                f"{'a timing group' if table_names is TIMING_TABLES else 'a pin'} "
                                "does not carry")
        return sets[sname]

    # cells, pins and arcs
    cells_doc = doc["cell"]
    if not isinstance(cells_doc, dict):
        raise ManifestError(f"{p}: cell must be [cell.NAME] tables")
    stray = [c for c in cells_doc if c not in SPEC_CELLS]
    if stray:
        raise ManifestError(f"{p}: cell(s) {', '.join(stray)} not among the specification's six")
    absent = [c for c in SPEC_CELLS if c not in cells_doc]
    if absent:
        raise ManifestError(f"{p}: the specification's cell(s) {', '.join(absent)} are not listed")

    per_corner: list[tuple[str, str, dict]] = []      # (cell, where, fields) in file order
    for cell, cd in cells_doc.items():
        w = f"{p}: cell {cell}"
        _keys(cd, {"pins", "arcs"}, w)
        if not isinstance(cd["pins"], list) or not cd["pins"]:
            raise ManifestError(f"{w}: pins must be a non-empty list")
        pins = []
        for pd in cd["pins"]:
            _keys(pd, {"name", "tables"}, f"{w} pin")
            pin = _str(pd["name"], f"{w} pin name")
            if pin in pins:
                raise ManifestError(f"{w}: pin {pin} listed twice")
            pins.append(pin)
            for n in use(pd["tables"], PIN_ATTRS, f"{w} pin {pin}"):
                per_corner.append((cell, "pin", {"name": n, "kind": PIN_ATTRS[n], "pin": pin}))
        if not isinstance(cd["arcs"], list) or not cd["arcs"]:
            raise ManifestError(f"{w}: arcs must be a non-empty list")
        arcs = set()
        for ad in cd["arcs"]:
            _keys(ad, {"related_pin", "output", "timing_type", "timing_sense", "tables"},
                  f"{w} arc")
            key = tuple(_str(ad[k], f"{w} arc {k}")
                        for k in ("related_pin", "output", "timing_type", "timing_sense"))
            rp, out, tt, ts = key
            aw = f"{w} arc {rp}->{out} {tt} {ts}"
            for pin_name in (rp, out):
                if pin_name not in pins:
                    raise ManifestError(f"{aw}: pin {pin_name} is not among the cell's pins")
            if tt not in TIMING_TYPES:
                raise ManifestError(f"{aw}: timing_type not among {', '.join(TIMING_TYPES)}")
            if ts not in TIMING_SENSES:
                raise ManifestError(f"{aw}: timing_sense not among {', '.join(TIMING_SENSES)}")
            if key in arcs:
                raise ManifestError(f"{aw}: listed twice")
            arcs.add(key)
            for n in use(ad["tables"], TIMING_TABLES, aw):
                per_corner.append((cell, "timing", {"name": n, "kind": TIMING_TABLES[n], "pin": out,
                                                    "related_pin": rp, "timing_type": tt,
                                                    "timing_sense": ts}))

    # class figures
    _keys(doc["classes"], {"path", "cells"}, f"{p}: [classes]")
    classes_path = _str(doc["classes"]["path"], f"{p}: [classes] path")
    try:
        ok = classes_path.format(corner="c") != classes_path
    except (KeyError, IndexError, ValueError):
        ok = False
    if not ok:
        raise ManifestError(f"{p}: [classes] path must hold {{corner}} and no other field")
    class_cells = _names(doc["classes"]["cells"], f"{p}: [classes] cells", SPEC_CELLS)
    for cell in class_cells:
        per_corner.append((cell, "file", {"name": CLASSES_FILE, "kind": "classes"}))

    entries = [Entry(corner=c, cell=cell, where=where, **f)
               for c in corners for cell, where, f in per_corner]

    # subsets
    if not isinstance(doc["subset"], dict) or CI_SUBSET not in doc["subset"]:
        raise ManifestError(f"{p}: no [subset.{CI_SUBSET}] (the named CI subset)")
    subsets: dict[str, list[Selection]] = {}
    for sname, sd in doc["subset"].items():
        w = f"{p}: subset {sname}"
        _keys(sd, {"select"}, w)
        if not isinstance(sd["select"], list) or not sd["select"]:
            raise ManifestError(f"{w}: select must be a non-empty list")
        sels = []
        for i, sel in enumerate(sd["select"]):
            sw = f"{w} select {i + 1}"
            _keys(sel, {"cells", "corners", "kinds"}, sw)
            s = Selection(_names(sel["cells"], f"{sw} cells", SPEC_CELLS),
                          _names(sel["corners"], f"{sw} corners", CORNERS),
                          _names(sel["kinds"], f"{sw} kinds", KINDS))
            # A selection that holds nothing is a typo, not an empty wish.
            if not any(s.holds(e) for e in entries):
                raise ManifestError(f"{sw}: selects no entry of the manifest")
            sels.append(s)
        subsets[sname] = sels
    return Manifest(p, corners, entries, subsets, classes_path)


def pending_keys(rows: list[str]) -> set[str]:
    """The row keys (first word) of signoff/pending lines; comments and blank lines are not rows."""
    keys = set()
    for r in rows:
        r = r.strip()
        if r and not r.startswith("#"):
            keys.add(r.split()[0])
    return keys


def read_pending(path: Path) -> list[str]:
    p = Path(path)
    if not p.is_file():
        raise CheckError(f"{p}: no pending list; the check cannot tell a listed gap from another")
    return p.read_text().splitlines()


def present_row(cell: str, corner: str) -> str:
    return f"stray-pulse:liberty:{cell}/{corner}/present"


# looking entries up in a written Liberty
def _unq(v) -> str:
    return str(getattr(v, "value", v)).strip().strip('"')


def _count(n: int, what: str) -> str:
    return f"no {what}" if n == 0 else f"{n} of {what}, not one"


def _finite(v) -> float | None:
    try:
        x = float(v)
    except (TypeError, ValueError):
        return None
    return x if math.isfinite(x) else None


class _Written:
    """One parsed Liberty, indexed by cell name and by voltage group name."""

    def __init__(self, path: Path):
        self.path = path
        lib = read(path)                     # LibertyError on a missing or garbled file
        self.cells = {}
        for g in lib.get_groups("cell"):
            name = _unq(g.args[0]) if g.args else ""
            if name in self.cells:
                raise LibertyError(f"{path}: cell {name} is written twice")
            self.cells[name] = g
        self.voltage = {k: {} for k in LEVELS}
        for kind in LEVELS:
            for g in lib.get_groups(kind):
                self.voltage[kind].setdefault(_unq(g.args[0]) if g.args else "", []).append(g)

    def find(self, e: Entry) -> str | None:
        """None when the entry is there; else why it is not."""
        cell = self.cells.get(e.cell)
        if cell is None:
            return "cell not in the Liberty"
        pins = [g for g in cell.get_groups("pin") if g.args and _unq(g.args[0]) == e.pin]
        if len(pins) != 1:
            return _count(len(pins), f"pin group {e.pin}")
        pin = pins[0]
        if e.where == "pin":
            return self._attr(pin, e)
        return self._table(pin, e)

    def _attr(self, pin, e: Entry) -> str | None:
        if e.name not in pin:
            return f"pin {e.pin} has no {e.name}"
        if e.name in LEVELS:
            ref = _unq(pin[e.name])
            groups = self.voltage[e.name].get(ref, [])
            if len(groups) != 1:
                return _count(len(groups), f"library-level {e.name} group '{ref}'")
            for level in LEVELS[e.name]:
                if level not in groups[0] or _finite(groups[0][level]) is None:
                    return f"{e.name} '{ref}' has no finite {level}"
            return None
        x = _finite(pin[e.name])
        # A zero or negative capacitance would stand in for a measurement that is not there.
        if x is None or x <= 0:
            return f"pin {e.pin} {e.name} is {pin[e.name]!r}, not a positive number"
        return None

    def _table(self, pin, e: Entry) -> str | None:
        def matches(tg) -> bool:
            return all(k in tg and _unq(tg[k]) == want for k, want in
                       (("related_pin", e.related_pin), ("timing_type", e.timing_type),
                        ("timing_sense", e.timing_sense)))
        groups = [tg for tg in pin.get_groups("timing") if matches(tg)]
        if len(groups) != 1:
            return _count(len(groups), "timing group of this related_pin, timing_type and "
                                       "timing_sense")
        tables = groups[0].get_groups(e.name)
        if len(tables) != 1:
            return _count(len(tables), f"{e.name} group")
        try:
            vals = tables[0].get_array("values")
        except (ValueError, TypeError) as exc:  # no values attribute, or text that is not numbers
            return f"{e.name} values unreadable: {exc}"
        if vals.size == 0:
            return f"{e.name} has no values"
        try:
            ok = all(math.isfinite(float(x)) for x in vals.ravel())
        except (TypeError, ValueError):
            ok = False
        if not ok:
            return f"{e.name} values are not all finite numbers"
        return None


def _class_rows(path: Path) -> set[str] | None:
    """The cells named in a classes.csv; None when the file is not written (a gap, not an error)."""
    if not path.is_file():
        return None
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if not reader.fieldnames or "cell" not in reader.fieldnames:
            raise CheckError(f"{path}: no 'cell' column in its header")
        return {row["cell"] for row in reader if row.get("cell")}


def check(manifest: Manifest, libs: dict[str, Path], pending_rows: list[str],
          subset: str | None, classes: dict[str, Path] | None = None) -> Result:
    """Every entry of the subset (all with None) looked up in the written Liberty of its corner.

    LibertyError for a Liberty missing or garbled; CheckError for a corner with no Liberty or
    classes.csv path given, or a garbled classes.csv."""
    entries = manifest.select(subset)
    keys = pending_keys(pending_rows)
    written: dict[str, _Written] = {}
    class_cells: dict[str, set[str] | None] = {}
    for e in entries:
        if e.corner not in written:
            if e.corner not in libs:
                raise CheckError(f"no Liberty given for corner {e.corner}")
            written[e.corner] = _Written(Path(libs[e.corner]))
        if e.where == "file" and e.corner not in class_cells:
            if classes is None or e.corner not in classes:
                raise CheckError(f"no classes.csv path given for corner {e.corner}")
            class_cells[e.corner] = _class_rows(Path(classes[e.corner]))

    # gaps, excused where the cell is left out and on pending
    gaps = []
    for e in entries:
        lib = written[e.corner]
        if e.where == "file":
            rows = class_cells[e.corner]
            reason = (f"{classes[e.corner]} is not written" if rows is None else
                      None if e.cell in rows else f"{classes[e.corner]} has no row for the cell")
        else:
            reason = lib.find(e)
        if reason is None:
            continue
        row = present_row(e.cell, e.corner)
        excused = row if (e.cell not in lib.cells and row in keys) else None
        own = OWN_ROWS.get(e.kind)
        gaps.append(Gap(e, reason, excused, own if own in keys else None))
    return Result(subset, len(entries), gaps)


# the command
def liberty_path(project: Path, corner: str, validate: bool) -> Path:
    c = Corner.parse(corner)
    return out_dir(project, c, validate) / f"{library_name(c)}.lib"


FIRST_LINES = 5     # excused or own-row gap lines printed in the log; the rest go to a file


def main(project: Path, subset: str | None, gate: bool) -> int:
    """Prints one line per gap and a summary. gate=True: 1 on a gap not excused. gate=False:
    0, with each gap's covering row. 2 in both modes when an input cannot be read."""
    project = Path(project)
    try:
        m = load(project / MANIFEST)
        rows = read_pending(project / PENDING)
        libs = {c: liberty_path(project, c, v) for c, v in m.corners.items()}
        classes = {c: project / m.classes_path.format(corner=c) for c in m.corners}
        res = check(m, libs, rows, subset, classes)
    except (ManifestError, LibertyError, CheckError) as exc:
        print(f"manifest: FAIL (cannot run): {exc}")
        return 2
    name = f"subset {subset}" if subset else "full list"
    # every gap to the file; to the log, gaps not excused and the first of the rest
    lines, shown, printed = [], 0, 0
    for g in res.gaps:
        head = f"gap {g.entry.label()}: {g.reason}"
        if g.excused_by:
            line, quiet = f"{head}; excused: cell left out, on pending as {g.excused_by}", True
        elif not gate and g.own_row:
            line, quiet = (f"{head}; pending as own row {g.own_row} (an own row covers a gap in "
                           "this print only, never at a gate)"), True
        elif gate and g.own_row:
            line, quiet = (f"{head}; NOT EXCUSED (own row {g.own_row} is on pending, but an own "
                           "row excuses nothing at a gate)"), False
        else:
            line, quiet = f"{head}; {'NOT EXCUSED' if gate else 'on no pending row'}", False
        lines.append(line)
        if not quiet or shown < FIRST_LINES:
            print(line)
            shown += quiet
            printed += 1
    out = project / "build" / f"manifest-{('subset-' + subset) if subset else 'full'}.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    if len(lines) > printed:
        print(f"manifest {name}: every gap's line is in {out.relative_to(project)}")
    excused = sum(1 for g in res.gaps if g.excused_by)
    own = sum(1 for g in res.gaps if not g.excused_by and g.own_row)
    bare = len(res.gaps) - excused - own
    print(f"manifest {name}: {res.checked} entries, {res.checked - len(res.gaps)} present, "
          f"{len(res.gaps)} gaps ({excused} excused as left-out cells on pending, {own} under "
          f"own pending rows, {bare} under no row)")
    if gate:
        print(f"manifest {name}: {res.verdict}")
        return 0 if res.ok else 1
    print(f"manifest {name}: printed beside signoff/pending, not a gate; own rows count here only")
    return 0
