# ------------------------------------------------------------------------------------------
# bench.py  Deck settings, nodes and units shared by measurements
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import threading
from dataclasses import dataclass, field
from pathlib import Path

from .corner import Corner
from .deck import Runner
from .kit import CellInfo, Header, Kit

# fixed deck settings
OPTIONS = "reltol=1e-4"
SEED = 1
# Central-difference span of the noise slope dP/dh (transients at h -/+ half of it) and of the
# .dc curves' unity-gain points compared with it (four 1 mV steps).
SLOPE_DELTA_V = 0.004
# time step
TMAX_FLOOR_S = 1e-12
TMAX_EDGE_FRACTION = 1.0 / 50.0
# settling window: base plus load share
SETTLE_BASE_S = 1e-9
SETTLE_SPAN_S = 12e-9
# input edge start
PRE_EDGE_S = 50e-12
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


def node(pin: str) -> str:
    return SUPPLY_NODES.get(pin, pin.lower())


def fmt(x: float) -> str:
    """A number for a deck, with enough digits that edges keep their order."""
    return f"{x:.9e}"


@dataclass
class Context:
    kit: Kit
    corner: Corner
    shipped: str          # nearest shipped corner: header, thresholds, grids
    header: Header
    runner: Runner
    validate: bool = False
    # pipe.Pool by cell name: each cell's NLDM sessions, closed by close_pools()
    pools: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)

    def close_pools(self) -> None:
        with self.lock:
            pools, self.pools = list(self.pools.values()), {}
        for p in pools:
            p.close()

    @property
    def vdd(self) -> float:
        return self.corner.vdd

    def globals(self, cell: CellInfo, title: str, out: str) -> dict[str, str]:
        return {
            "TITLE": title,
            **self.kit.model_section(self.corner.process).globals(),
            "TEMP": f"{self.corner.temp:g}",
            "OPTIONS": OPTIONS,
            "NETLIST": netlist_name(cell),
            "VDD": f"{self.vdd:g}",
            "SOURCES": sources(cell),
            "PORTS": " ".join(node(p) for p in cell.ports),
            "CELL": cell.name,
            "OUT": node(out),
            "SEED": str(SEED),
        }

    def includes(self, cell: CellInfo) -> dict[str, str]:
        return {netlist_name(cell): cell.netlist,
                **self.kit.model_section(self.corner.process).include()}

    # library units <-> SI (decks in seconds and farads)
    def t_si(self, t_lib: float) -> float:
        return t_lib * self.header.time_scale

    def t_lib(self, t_si: float) -> float:
        return t_si / self.header.time_scale

    def c_si(self, c_lib: float) -> float:
        return c_lib * self.header.cap_scale

    def c_lib(self, c_si: float) -> float:
        return c_si / self.header.cap_scale

    def full_ramp(self, slew_lib: float, edge: str) -> float:
        """Seconds of the full-swing ramp whose slew, between the header's thresholds and
        times slew_derate_from_library, is `slew_lib`."""
        measured = self.t_si(slew_lib) / self.header.slew_derate
        return measured / self.header.ramp_factor(edge)

    def level(self, pct_key: str) -> float:
        return self.vdd * self.header.thresholds[pct_key] / 100.0


def netlist_name(cell: CellInfo) -> str:
    return f"{cell.name}.spice"


def sources(cell: CellInfo) -> str:
    """One PWL source per input; entries set their waveforms with `alter`."""
    return "\n".join(f"v_{p.lower()} {node(p)} 0 pwl(0 0 1 0)" for p in cell.inputs)


def level_alters(cell: CellInfo, state: dict[str, int], vdd: float, skip: str | None = None) -> list[str]:
    out = []
    for p in cell.inputs:
        if p == skip:
            continue
        v = vdd if state.get(p, 0) else 0.0
        out.append(f"alter @v_{p.lower()}[pwl] = [ 0 {v:g} 1 {v:g} ]")
    return out


def settle(load_lib: float, load_last: float) -> float:
    return SETTLE_BASE_S + SETTLE_SPAN_S * max(0.0, load_lib / load_last)


def tmax_for(*edges_s: float) -> float:
    """tmax from the fastest edge of the run, never below 1 ps."""
    return max(TMAX_FLOOR_S, min(edges_s) * TMAX_EDGE_FRACTION)


def build_dir(project: Path) -> Path:
    return project / "build"
