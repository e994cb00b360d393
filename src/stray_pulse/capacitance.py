# ------------------------------------------------------------------------------------------
# capacitance.py  Pin capacitance by charge over swing
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

from . import bench
from .bench import Context, fmt
from .deck import DeckSpec, Entry, EntryFailed, Retry
from .kit import CellInfo
from .logic import expected_sense, sensitising_states, state_name

MEASURES = ["q_rise", "q_fall", "v_mid", "v_end"]


@dataclass
class PinCap:
    pin: str
    rise: float          # library capacitance units
    fall: float
    rise_state: str
    fall_state: str

    @property
    def mean(self) -> float:
        return 0.5 * (self.rise + self.fall)


def cap_point(cell: CellInfo) -> tuple[float, float]:
    """The (slew, load) of the measurement, in library units: the middle slew of the cell's
    shipped grid and its lightest load."""
    arc = cell.arcs[0]
    return arc.index_1[len(arc.index_1) // 2], arc.index_2[0]


def entries(ctx: Context, cell: CellInfo, slew: float, load: float, ramp_scale: float = 1.0):
    """One entry per (input, state). `ramp_scale` stretches the ramps (the slow-ramp second
    method of the own check)."""
    out = cell.outputs[0]
    ents, index = [], {}
    load_last = cell.arcs[0].index_2[-1]
    for pin in cell.inputs:
        fn = cell.function[out]
        for k, st in enumerate(sensitising_states(fn, cell.inputs, pin)):
            # ramp up, settle, ramp down, settle
            t_r = ctx.full_ramp(slew, "rise") * ramp_scale
            t_f = ctx.full_ramp(slew, "fall") * ramp_scale
            st_s = bench.settle(load, load_last)
            t_a = bench.PRE_EDGE_S
            t_b = t_a + t_r + st_s
            tstop = t_b + t_f + st_s
            tmax = bench.tmax_for(t_r, t_f)
            pwl = f"0 0 {fmt(t_a)} 0 {fmt(t_a + t_r)} {ctx.vdd:g} {fmt(t_b)} {ctx.vdd:g} {fmt(t_b + t_f)} 0"

            # side levels and the pin's ramps
            alters = bench.level_alters(cell, st, ctx.vdd, skip=pin)
            alters.append(f"alter @v_{pin.lower()}[pwl] = [ {pwl} ]")
            key = f"{pin}_{k}"
            index[key] = (pin, st, expected_sense(fn, st, pin))
            ents.append(Entry(key, {
                "ALTERS": "\n".join(alters), "SRC": f"v_{pin.lower()}",
                "TSTEP": fmt(tmax), "TSTOP": fmt(tstop), "TMAX": fmt(tmax), "T_END": fmt(tstop - tmax),
                "T_A0": fmt(t_a), "T_B0": fmt(t_b)}, list(MEASURES), "tran", tstop))
    return ents, index


def measure(ctx: Context, cell: CellInfo, ramp_scale: float = 1.0) -> dict[str, PinCap]:
    slew, load = cap_point(cell)
    ents, index = entries(ctx, cell, slew, load, ramp_scale)
    out = cell.outputs[0]
    g = ctx.globals(cell, f"{cell.name} pin capacitance at {ctx.corner.name}", out)
    g["LOAD"] = fmt(ctx.c_si(load))
    spec = DeckSpec(f"{ctx.corner.name}/{cell.short}/cap", "cap.sp", g, ents, ctx.includes(cell),
                    retries=[Retry("integration method gear",
                                   {"OPTIONS": bench.OPTIONS + " method=gear"})])
    res = ctx.runner.run(spec)
    return from_results(ctx, cell, res, index)


def from_results(ctx, cell, res, index) -> dict[str, PinCap]:
    failures, per_pin = [], {}
    vdd = ctx.vdd
    for key, r in res.items():
        pin, st, sense = index[key]
        if not r.ok:
            failures.append(f"{pin} {state_name(st)}: {r.reason}")
            continue
        m = r.measures

        # output settled on its rails
        mid, end = (0.0, vdd) if sense == "negative_unate" else (vdd, 0.0)
        if abs(m["v_mid"] - mid) > 0.01 * vdd or abs(m["v_end"] - end) > 0.01 * vdd:
            failures.append(f"{pin} {state_name(st)}: output not settled on its rails "
                            f"({m['v_mid']:.3g} V, {m['v_end']:.3g} V)")
            continue
        # i(v) is the current into the source's + node: charging the pin draws it negative.
        c_rise = -m["q_rise"] / vdd
        c_fall = m["q_fall"] / vdd
        if c_rise <= 0 or c_fall <= 0:
            failures.append(f"{pin} {state_name(st)}: charge of the wrong sign "
                            f"(rise {c_rise:.3g} F, fall {c_fall:.3g} F)")
            continue
        per_pin.setdefault(pin, []).append((state_name(st), ctx.c_lib(c_rise), ctx.c_lib(c_fall)))
    if failures:
        raise EntryFailed(f"{cell.name} capacitance at {ctx.corner.name}:\n  " + "\n  ".join(failures))

    # largest over states
    out = {}
    for pin, rows in per_pin.items():
        r = max(rows, key=lambda x: (x[1], x[0]))
        f = max(rows, key=lambda x: (x[2], x[0]))
        out[pin] = PinCap(pin, r[1], f[2], r[0], f[0])
    return out
