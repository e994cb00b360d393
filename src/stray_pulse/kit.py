# ------------------------------------------------------------------------------------------
# kit.py  Reading the kit: corners, header, cells, models
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import hashlib
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from .corner import Corner, CornerError

LIBRARY = "sky130_fd_sc_hd"
SUPPORTED_KITS = ("sky130A",)
_LIB_FILE = re.compile(r"^sky130_fd_sc_hd__((?:tt|ss|ff|sf|fs)_n?\d+C_\dv\d\d)\.lib$")

# header attributes read
HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition",
)
_REQUIRED_HEADER = HEADER_KEYS[:2] + HEADER_KEYS[5:]


class KitError(RuntimeError):
    """The kit, a file of it, or a piece of a file is missing or not as expected."""


def _unq(v) -> str:
    return str(v).strip().strip('"')


@dataclass
class Header:
    """Units and thresholds of a shipped Liberty, as read."""
    source: str
    time_unit: str
    voltage_unit: str
    capacitive_load_unit: tuple[float, str]
    thresholds: dict[str, float]
    slew_derate: float
    voltage_names: list[str]
    raw: dict[str, str] = field(default_factory=dict)
    default_max_transition: float = 0.0   # library time units; the design rule

    @property
    def time_scale(self) -> float:
        """Seconds per Liberty time unit."""
        return unit_scale(self.time_unit, "s")

    @property
    def cap_scale(self) -> float:
        """Farads per Liberty capacitance unit."""
        n, u = self.capacitive_load_unit
        return n * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[u.lower()]

    @property
    def voltage_scale(self) -> float:
        return unit_scale(self.voltage_unit, "v")

    def ramp_factor(self, edge: str) -> float:
        """Share of the full swing between the slew thresholds (0.6 for 20-80%)."""
        lo = self.thresholds[f"slew_lower_threshold_pct_{edge}"]
        hi = self.thresholds[f"slew_upper_threshold_pct_{edge}"]
        return (hi - lo) / 100.0


def unit_scale(text: str, base: str) -> float:
    """Base units per unit of a Liberty unit string such as "1ns" or "1V"; KitError if garbled."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not m:
        raise KitError(f"unit '{text}' is not a number and a unit")
    n, u = float(m.group(1)), m.group(2).lower()
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
    if not u.endswith(base):
        raise KitError(f"unit '{text}' is not in {base}")
    p = u[: -len(base)]
    if p not in prefixes:
        raise KitError(f"unit '{text}' has an unknown prefix")
    return n * prefixes[p]


def parse_header(text: str, source: str = "<text>") -> Header:
    """Reads the library header (all text before the first cell group)."""
    m = re.search(r"\n\s*cell\s*\(", text)
    head = text[: m.start()] if m else text
    if not re.match(r"\s*library\s*\(", head):
        raise KitError(f"{source}: no library group at the start")
    try:
        lib = parse_liberty(head + "\n}\n")
    except Exception as exc:  # liberty-parser raises its own types; name the file
        raise KitError(f"{source}: the Liberty header does not parse: {exc}") from exc

    # attributes, units, thresholds
    raw = {}
    for key in HEADER_KEYS:
        if key in lib:
            raw[key] = _unq(lib[key])
    missing = [k for k in _REQUIRED_HEADER if k not in raw]
    if missing:
        raise KitError(f"{source}: the header lacks {', '.join(missing)}")
    if "capacitive_load_unit" not in lib:
        raise KitError(f"{source}: the header lacks capacitive_load_unit")
    clu = lib["capacitive_load_unit"]
    try:
        cap_unit = (float(clu[0]), _unq(clu[1]))
    except (TypeError, IndexError, ValueError) as exc:
        raise KitError(f"{source}: capacitive_load_unit is garbled: {clu}") from exc
    thresholds = {}
    for k in HEADER_KEYS[5:13]:
        try:
            thresholds[k] = float(raw[k])
        except ValueError as exc:
            raise KitError(f"{source}: {k} is not a number: {raw[k]}") from exc
        if not 0.0 < thresholds[k] < 100.0:
            raise KitError(f"{source}: {k} = {thresholds[k]} is not a percentage inside 0..100")
    for e in ("rise", "fall"):
        if thresholds[f"slew_upper_threshold_pct_{e}"] <= thresholds[f"slew_lower_threshold_pct_{e}"]:
            raise KitError(f"{source}: slew thresholds for {e} are not lower < upper")
    derate = float(raw["slew_derate_from_library"])
    if derate <= 0:
        raise KitError(f"{source}: slew_derate_from_library must be positive")
    try:
        max_tr = float(raw["default_max_transition"])
    except ValueError as exc:
        raise KitError(f"{source}: default_max_transition is not a number: "
                       f"{raw['default_max_transition']}") from exc
    if not max_tr > 0:
        raise KitError(f"{source}: default_max_transition must be positive")
    vnames = re.findall(r'voltage_map\s*\(\s*"?([A-Za-z0-9_]+)"?\s*,', head)
    h = Header(source, raw["time_unit"], raw["voltage_unit"], cap_unit, thresholds, derate,
               vnames, raw, max_tr)
    # A garbled unit fails here, not in a deck.
    h.time_scale, h.cap_scale, h.voltage_scale  # noqa: B018
    return h


def cut_group(text: str, kind: str, name: str) -> str:
    """The text of `kind ("name") { ... }` by brace matching, or KitError. The shipped files are
    12 MB: only the pieces cut out are parsed."""
    m = re.search(r'\b%s\s*\(\s*"?%s"?\s*\)\s*\{' % (re.escape(kind), re.escape(name)), text)
    if not m:
        raise KitError(f"no {kind} group named {name}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[m.start(): i + 1]
        i += 1
    raise KitError(f"{kind} {name}: braces do not close")


@dataclass
class Arc:
    """One timing group of a shipped cell: its pins and the index grid of its delay tables."""
    related_pin: str
    output: str
    timing_sense: str
    timing_type: str
    index_1: list[float]   # input_net_transition, library time units
    index_2: list[float]   # total_output_net_capacitance, library capacitance units


@dataclass
class CellInfo:
    name: str
    area: float
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]          # output pin -> Liberty function
    three_state: dict[str, str]
    arcs: list[Arc]
    netlist: str                      # the .subckt text from the kit
    ports: list[str]                  # subckt port order
    # Shipped max_capacitance per output: for the report's comparison only, never written or
    # used in a build.
    kit_max_capacitance: dict[str, float] = field(default_factory=dict)

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[1]


class Kit:
    def __init__(self, pdk_root: str | None = None, kit: str | None = None):
        pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set: point it at the folder that holds sky130A")
        kit = kit or os.environ.get("PDK") or "sky130A"
        if kit not in SUPPORTED_KITS:
            raise KitError(f"kit '{kit}' is not supported: stray-pulse characterises "
                           f"{LIBRARY} of {', '.join(SUPPORTED_KITS)}")
        self.root = Path(pdk_root) / kit
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")
        self.name = kit
        self.lib_dir = self.root / "libs.ref" / LIBRARY / "lib"
        self.spice = self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
        self.lef = self.root / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
        self.models = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        for p in (self.lib_dir, self.spice, self.lef, self.models):
            if not p.exists():
                raise KitError(f"the kit lacks {p}")

    # corners
    def shipped(self) -> dict[str, Path]:
        """Shipped Liberty corners by name, each confirmed against its operating_conditions."""
        out = {}
        for p in sorted(self.lib_dir.iterdir()):
            m = _LIB_FILE.match(p.name)
            if not m:
                continue  # the _ccsnoise files are the same corners with CCS-noise data
            out[m.group(1)] = p
        if not out:
            raise KitError(f"no shipped Liberty corners in {self.lib_dir}")
        return out

    def confirm_corner(self, name: str) -> Corner:
        """The corner of a shipped file, checked against its operating_conditions group."""
        path = self.shipped()[name]
        c = Corner.parse(name)
        head = _read_head(str(path))
        oc = cut_group(head, "operating_conditions", name)
        v = float(re.search(r"voltage\s*:\s*([0-9.eE+-]+)", oc).group(1))
        t = float(re.search(r"temperature\s*:\s*([0-9.eE+-]+)", oc).group(1))
        if abs(v - c.vdd) > 1e-6 or abs(t - c.temp) > 1e-6:
            raise KitError(f"{path.name}: operating_conditions say {v} V, {t} C, not its name")
        return c

    def shipped_vdd_range(self) -> tuple[float, float]:
        vs = [Corner.parse(n).vdd for n in self.shipped()]
        return min(vs), max(vs)

    def nearest(self, corner: Corner) -> str:
        """The shipped corner nearest the requested one: same process first (else tt), then
        nearest voltage, then nearest temperature."""
        names = list(self.shipped())
        same = [n for n in names if n.startswith(corner.process + "_")]
        pool = same or [n for n in names if n.startswith("tt_")] or names
        def dist(n):
            c = Corner.parse(n)
            return (abs(c.vdd - corner.vdd), abs(c.temp - corner.temp), n)
        return min(pool, key=dist)

    def header(self, shipped_name: str) -> Header:
        path = self.shipped()[shipped_name]
        return parse_header(_read_head(str(path)), path.name)

    # cells
    def cell(self, shipped_name: str, cell: str) -> CellInfo:
        path = self.shipped()[shipped_name]
        text = _read_text(str(path))
        group = cut_group(text, "cell", cell)
        head = _read_head(str(path))
        lib = parse_liberty(head + "\n" + group + "\n}\n")
        g = lib.get_groups("cell")[0]
        inputs, outputs, function, three_state, arcs = [], [], {}, {}, []
        kit_max_c = {}

        # pins, functions, arcs and grids
        for pin in g.get_groups("pin"):
            pname = _unq(pin.args[0])
            direction = _unq(pin["direction"])
            if direction == "input":
                inputs.append(pname)
            elif direction == "output":
                outputs.append(pname)
                function[pname] = _unq(pin["function"])
                if "max_capacitance" in pin:
                    kit_max_c[pname] = float(pin["max_capacitance"])
                if "three_state" in pin:
                    three_state[pname] = _unq(pin["three_state"])
                for tg in pin.get_groups("timing"):
                    tables = tg.get_groups("cell_rise") or tg.get_groups("cell_fall")
                    if not tables:
                        continue
                    t = tables[0]
                    arcs.append(Arc(
                        related_pin=_unq(tg["related_pin"]), output=pname,
                        timing_sense=_unq(tg["timing_sense"]) if "timing_sense" in tg else "",
                        timing_type=_unq(tg["timing_type"]) if "timing_type" in tg else "combinational",
                        index_1=[float(x) for x in t.get_array("index_1").ravel()],
                        index_2=[float(x) for x in t.get_array("index_2").ravel()]))

        # netlist, area against LEF
        netlist, ports = self.subckt(cell)
        area = self.lef_area(cell)
        shipped_area = float(g["area"])
        if abs(area - shipped_area) > 1e-3 * shipped_area:
            raise KitError(f"{cell}: LEF area {area} differs from the shipped area {shipped_area}")
        return CellInfo(cell, area, inputs, outputs, function, three_state, arcs, netlist, ports,
                        kit_max_c)

    def subckt(self, cell: str) -> tuple[str, list[str]]:
        text = _read_text(str(self.spice))
        m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % re.escape(cell), text,
                      re.M | re.S | re.I)
        if not m:
            raise KitError(f"no .subckt {cell} in {self.spice.name}")
        ports = m.group(1).split()
        return m.group(0) + "\n", ports

    def lef_area(self, cell: str) -> float:
        text = _read_text(str(self.lef))
        m = re.search(r"^MACRO\s+%s\s*$(.*?)^END\s+%s" % (re.escape(cell), re.escape(cell)),
                      text, re.M | re.S)
        if not m:
            raise KitError(f"no MACRO {cell} in {self.lef.name}")
        s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
        if not s:
            raise KitError(f"MACRO {cell} has no SIZE")
        return round(float(s.group(1)) * float(s.group(2)), 6)

    def model_hash(self) -> str:
        return _tree_hash(str(self.models.parent))

    def model_section(self, process: str) -> "ModelSection":
        """The section `process` of the kit's sky130.lib.spice as a library file of its own."""
        return _model_section(str(self.models), process)


@dataclass(frozen=True)
class ModelSection:
    """One section of the kit's model library, written into each run folder under `name`; a
    deck loads it with `.lib "name" process`, once."""
    name: str
    process: str
    text: str

    def globals(self) -> dict[str, str]:
        return {"MODELS": self.name, "PROCESS": self.process}

    def include(self) -> dict[str, str]:
        return {self.name: self.text}


_SECTION_INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)


@lru_cache(maxsize=8)
def _model_section(models: str, process: str) -> ModelSection:
    """Section `process` of sky130.lib.spice, its lines unchanged but for each `.include` path,
    made absolute (relative to the library file, as ngspice reads it)."""
    # ngspice 45's `.lib` reads the includes of every section of a file before it keeps the one
    # asked for, and the kit's file has 17: one section alone loads in 0.48 s of CPU, not 5.96 s.
    path = Path(models)
    lines = _read_text(models).splitlines()

    # find the section
    start = end = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process and start is None:
            start = i
        elif len(words) == 2 and words[0].lower() == ".endl" and words[1] == process \
                and start is not None:
            end = i
            break
    if start is None or end is None:
        raise KitError(f"{path} has no complete section '{process}' (.lib {process} to "
                       f".endl {process})")

    # its lines, includes made absolute
    body = []
    for line in lines[start + 1:end]:
        w = line.split()
        if w and w[0].lower() in (".lib", ".endl"):
            raise KitError(f"{path}: section '{process}' holds a nested {w[0]} line: {line!r}")
        m = _SECTION_INCLUDE.match(line.strip())
        if w and w[0].lower() == ".include":
            if not m:
                raise KitError(f"{path}: unreadable .include in section '{process}': {line!r}")
            inc = (path.parent / m.group(1)).resolve()
            if not inc.is_file():
                raise KitError(f"{path}: section '{process}' includes {inc}, which does not exist")
            line = f'.include "{inc}"'
        body.append(line)
    text = "\n".join([
        f"* Section {process} of {path} (its lines {start + 1}-{end + 1}), cut out by stray-pulse",
        "* (kit.py, _model_section) with each .include made absolute; generated for each run.",
        f".lib {process}", *body, f".endl {process}", ""])
    return ModelSection(f"sky130_{process}.lib.spice", process, text)


@lru_cache(maxsize=8)
def _read_text(path: str) -> str:
    return Path(path).read_text()


@lru_cache(maxsize=32)
def _read_head(path: str) -> str:
    text = _read_text(path)
    m = re.search(r"\n\s*cell\s*\(", text)
    return text[: m.start()] if m else text


@lru_cache(maxsize=4)
def _tree_hash(folder: str) -> str:
    """Content hash of every model file under the combined folder, for the cache key."""
    h = hashlib.sha256()
    for root, dirs, files in os.walk(folder):
        dirs.sort()
        for f in sorted(files):
            p = Path(root) / f
            h.update(str(p.relative_to(folder)).encode())
            h.update(p.read_bytes())
    return h.hexdigest()


__all__ = ["Kit", "KitError", "ModelSection", "Header", "CellInfo", "Arc", "parse_header",
           "cut_group", "CornerError"]
