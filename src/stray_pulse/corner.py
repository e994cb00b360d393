# ------------------------------------------------------------------------------------------
# corner.py  Corners named as the kit names them
# ------------------------------------------------------------------------------------------
from __future__ import annotations

import re
from dataclasses import dataclass

# model sections, temperature range
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMP_RANGE_C = (-40.0, 125.0)

_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


class CornerError(ValueError):
    """A corner name that is not of the kit's form."""


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        t = int(round(self.temp))
        ts = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
        mv = int(round(self.vdd * 100))
        return f"{self.process}_{ts}C_{mv // 100}v{mv % 100:02d}"

    @classmethod
    def parse(cls, name: str) -> "Corner":
        m = _NAME.match(name or "")
        if not m:
            raise CornerError(
                f"'{name}' is not a corner name of the kit's form PROCESS_TEMPC_XvYY "
                f"(process one of {', '.join(PROCESSES)}; e.g. ss_125C_1v60, ff_n40C_1v95)")
        proc, neg, temp, v_int, v_frac = m.groups()
        t = -float(temp) if neg else float(temp)
        if neg and t == 0:
            raise CornerError(f"'{name}': n00C is not a temperature")
        vdd = int(v_int) + int(v_frac) / 100.0
        if vdd <= 0:
            raise CornerError(f"'{name}': vdd must be positive")
        c = cls(proc, t, vdd)
        if c.name != name:
            raise CornerError(f"'{name}' is garbled; the kit would name it {c.name}")
        return c

    def extrapolation(self, shipped_vdd_range: tuple[float, float]) -> list[str]:
        """Words for each way this corner lies outside what the kit's models were shipped for."""
        flags = []
        lo, hi = TEMP_RANGE_C
        if not lo <= self.temp <= hi:
            flags.append(f"temperature {self.temp:g} C is outside {lo:g}..{hi:g} C: extrapolated")
        vlo, vhi = shipped_vdd_range
        if not vlo - 1e-9 <= self.vdd <= vhi + 1e-9:
            flags.append(f"vdd {self.vdd:.2f} V is outside the kit's shipped {vlo:.2f}..{vhi:.2f} V: "
                         "extrapolated")
        return flags
