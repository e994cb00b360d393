# ------------------------------------------------------------------------------------------
# margins.py  DC noise margins from the transfer curves
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import bench
from .bench import Context
from .deck import DeckSpec, Entry, EntryFailed, Retry
from .kit import CellInfo
from .logic import sensitising_states, state_name

STEP_V = 1e-3


class CurveError(ValueError):
    """A transfer curve from which margins cannot be read."""


@dataclass
class Margins:
    pin: str
    state: str
    sweep: str             # "rising" or "falling"
    inverting: bool
    unity_gain: list[float]
    vil: float
    vih: float
    vol: float
    voh: float
    # input at the output threshold, in this sweep's direction
    v_switch: float | None = None
    # (first, last) unity-gain input over bench.SLOPE_DELTA_V, the noise-immunity criterion's own
    # delta, against which the last heights of the immunity width axis are judged
    unity_delta: tuple[float, float] | None = None

    @property
    def nml(self) -> float:
        return self.vil - self.vol

    @property
    def nmh(self) -> float:
        return self.voh - self.vih


def from_curve(vin, vout, pin="?", state="", sweep="rising", out_levels=None) -> Margins:
    """Margins of one transfer curve; the samples may come in either order. With `out_levels`
    (the output's rising and falling thresholds, volts) the curve's switching level is kept too:
    the input level at which the output crosses the threshold of the edge this sweep makes."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.ndim != 1 or vin.shape != vout.shape or len(vin) < 5:
        raise CurveError(f"{pin} {state} {sweep}: curve is missing or too short")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise CurveError(f"{pin} {state} {sweep}: curve holds a value that is not a number")

    # rising input order
    order = np.argsort(vin)
    x, y = vin[order], vout[order]
    if np.any(np.diff(x) <= 0):
        raise CurveError(f"{pin} {state} {sweep}: input values repeat")

    # slope: central difference, one-sided at the ends
    g = np.empty_like(y)
    g[1:-1] = (y[2:] - y[:-2]) / (x[2:] - x[:-2])
    g[0] = (y[1] - y[0]) / (x[1] - x[0])
    g[-1] = (y[-1] - y[-2]) / (x[-1] - x[-2])

    # unity-gain points, exactly two
    a = np.abs(g) - 1.0
    pts = []
    for k in range(len(x) - 1):
        if a[k] == 0.0:
            pts.append(x[k])
        elif a[k] * a[k + 1] < 0:
            pts.append(x[k] + (x[k + 1] - x[k]) * a[k] / (a[k] - a[k + 1]))
    if len(pts) != 2:
        raise CurveError(f"{pin} {state} {sweep}: {len(pts)} unity-gain points, not two "
                         f"({', '.join(f'{p:.4f} V' for p in pts) or 'none'})")

    # sense from the curve's ends, then the levels
    inverting = y[0] > y[-1]
    vil, vih = pts[0], pts[-1]
    vo_il, vo_ih = float(np.interp(vil, x, y)), float(np.interp(vih, x, y))
    if inverting:
        voh, vol = vo_il, vo_ih
    else:
        vol, voh = vo_il, vo_ih
    v_sw = None
    ud = unity_at_delta(x, y, bench.SLOPE_DELTA_V)
    if out_levels is not None:
        falls = inverting == (sweep == "rising")
        v_sw = switch_level(x, y, out_levels[1] if falls else out_levels[0])
    return Margins(pin, state, sweep, bool(inverting), pts, vil, vih, vol, voh, v_sw, ud)


def unity_at_delta(x, y, delta: float) -> tuple[float, float] | None:
    """The first and last input (x ascending, evenly stepped) at which |dy/dx| reaches 1, the
    slope taken by the central difference over `delta` (delta / 2 on each side, a whole number of
    steps), interpolated between samples; None where |dy/dx| never reaches 1."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise CurveError("curve is missing or too short for the slope's delta")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise CurveError("curve holds a value that is not a number")
    step = (x[-1] - x[0]) / (len(x) - 1)
    if step <= 0 or np.max(np.abs(np.diff(x) - step)) > 1e-6 * step:
        raise CurveError("curve is not evenly stepped in rising input order")
    n = int(round(delta / 2 / step))
    if n < 1 or abs(n * step - delta / 2) > 1e-6 * delta or len(x) < 2 * n + 2:
        raise CurveError(f"the slope's delta {delta:g} V is not an even number of the curve's "
                         f"{step:g} V steps")
    g = np.abs((y[2 * n:] - y[:-2 * n]) / (x[2 * n:] - x[:-2 * n])) - 1.0
    xc = x[n:-n]
    pts = []
    for k in range(len(g) - 1):
        if g[k] == 0.0:
            pts.append(float(xc[k]))
        elif g[k] * g[k + 1] < 0:
            pts.append(float(xc[k] + (xc[k + 1] - xc[k]) * g[k] / (g[k] - g[k + 1])))
    if not pts:
        return None
    return pts[0], pts[-1]


def switch_level(x, y, level: float) -> float:
    """The input level (x ascending) at which the curve crosses `level`, interpolated between the
    samples; a curve that crosses it other than once fails."""
    d = np.asarray(y, dtype=float) - level
    idx = [k for k in range(len(d) - 1) if d[k] == 0.0 or d[k] * d[k + 1] < 0]
    if len(idx) != 1:
        raise CurveError(f"output crosses {level:.4g} V {len(idx)} times, not once")
    k = idx[0]
    if d[k] == 0.0:
        return float(x[k])
    return float(x[k] + (x[k + 1] - x[k]) * d[k] / (d[k] - d[k + 1]))


def entries(ctx: Context, cell: CellInfo):
    out = cell.outputs[0]
    fn = cell.function[out]
    ents, index = [], {}
    for pin in cell.inputs:
        for k, st in enumerate(sensitising_states(fn, cell.inputs, pin)):
            alters = "\n".join(bench.level_alters(cell, st, ctx.vdd, skip=pin))
            for sweep, a, b, step in (("rising", 0.0, ctx.vdd, STEP_V),
                                      ("falling", ctx.vdd, 0.0, -STEP_V)):
                key = f"{pin}_{k}_{sweep}"
                index[key] = (pin, st, sweep)
                ents.append(Entry(key, {"ALTERS": alters or "* no side inputs",
                                        "SRC": f"v_{pin.lower()}", "FROM": f"{a:g}",
                                        "TO": f"{b:g}", "SIGNED_STEP": f"{step:g}"},
                                  ["points"], "dc", None, [f"{key}.raw"]))
    return ents, index


def measure(ctx: Context, cell: CellInfo) -> list[Margins]:
    ents, index = entries(ctx, cell)
    g = ctx.globals(cell, f"{cell.name} DC transfer curves at {ctx.corner.name}", cell.outputs[0])
    g["STEP"] = f"{STEP_V:g}"
    spec = DeckSpec(f"{ctx.corner.name}/{cell.short}/dc", "dc_vtc.sp", g, ents, ctx.includes(cell),
                    retries=[Retry("DC iteration limit itl1=500", {"OPTIONS": bench.OPTIONS + " itl1=500"})])
    res = ctx.runner.run(spec)
    out, failures = [], []
    for key, r in res.items():
        pin, st, sweep = index[key]
        if not r.ok:
            failures.append(f"{pin} {state_name(st)} {sweep}: {r.reason}")
            continue
        rows = np.array(r.data[f"{key}.raw"])
        try:
            out.append(from_curve(rows[:, 0], rows[:, 1], pin, state_name(st), sweep,
                                  (ctx.level("output_threshold_pct_rise"),
                                   ctx.level("output_threshold_pct_fall"))))
        except CurveError as exc:
            failures.append(str(exc))
    if failures:
        raise EntryFailed(f"{cell.name} DC margins at {ctx.corner.name}:\n  " + "\n  ".join(failures))
    return out


def per_input(margins: list[Margins], sweep: str = "rising") -> dict[str, dict]:
    """Per input: NML and NMH as the minimum over its states, naming the state."""
    out = {}
    for m in margins:
        if m.sweep != sweep:
            continue
        d = out.setdefault(m.pin, {"nml": None, "nmh": None})
        if d["nml"] is None or (m.nml, m.state) < (d["nml"][0], d["nml"][1]):
            d["nml"] = (m.nml, m.state)
        if d["nmh"] is None or (m.nmh, m.state) < (d["nmh"][0], d["nmh"][1]):
            d["nmh"] = (m.nmh, m.state)
    return out
