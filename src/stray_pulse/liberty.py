# ------------------------------------------------------------------------------------------
# liberty.py  Writing Liberty, and reading it back
# ------------------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .capacitance import PinCap
from .corner import Corner
from .kit import CellInfo, Header
from .nldm import TABLES, ArcTables
from .propagation import VARIABLES as PROPAGATION_VARIABLES
from .rules import RuleError, max_capacitance
from .table import Table

PG_PINS = {
    "VGND": ("primary_ground", "VNB", None),
    "VNB": ("pwell", None, "device_layer"),
    "VPB": ("nwell", None, "device_layer"),
    "VPWR": ("primary_power", "VPB", None),
}


class LibertyError(ValueError):
    pass


@dataclass
class CellModel:
    cell: CellInfo
    caps: dict[str, PinCap]
    groups: list[ArcTables]
    margins: list = field(default_factory=list)   # margins.Margins, rising and falling sweeps
    notes: list[str] = field(default_factory=list)
    noise: list = field(default_factory=list)     # immunity.ImmunityTable, per pin and noise type
    propagation: list = field(default_factory=list)  # propagation.PropTable, per pin and noise type
    rules: dict = field(default_factory=dict)     # output -> rules.CapLimit (design_rules)


def voltage_groups(cm: CellModel) -> tuple[dict, dict]:
    """The cell's input_voltage (per input) and output_voltage levels from its rising DC
    transfer curves, each the worst over states (and over inputs for the output)."""
    ins, outv = {}, {}
    for m in cm.margins:
        if m.sweep != "rising":
            continue
        d = ins.setdefault(m.pin, {"vil": m.vil, "vih": m.vih})
        d["vil"], d["vih"] = min(d["vil"], m.vil), max(d["vih"], m.vih)
        outv = {"vol": max(outv.get("vol", m.vol), m.vol), "voh": min(outv.get("voh", m.voh), m.voh)}
    return ins, outv


def _vname(cell: CellInfo, pin: str | None) -> str:
    return f"{cell.short}_{pin}" if pin else f"{cell.short}_out"


def num(x: float) -> str:
    """Ten significant digits, as the kit writes."""
    return f"{x:.10g}"


def _row(vals) -> str:
    return ", ".join(num(v) for v in vals)


def _table(name: str, template: str, t: Table, ind: str) -> list[str]:
    """A 2-D or 3-D table; a 3-D table's values hold one string per (index_1, index_2) pair,
    index_2 fastest, each string over index_3 (the Liberty order)."""
    lines = [f'{ind}{name} ("{template}") {{']
    lines += [f'{ind}    index_{k + 1}("{_row(ax)}");' for k, ax in enumerate(t.axes)]
    vals = t.values.reshape(-1, len(t.axes[-1]))
    rows = [f'"{_row(r)}"' for r in vals]
    lines.append(f"{ind}    values(" + ", \\\n{0}           ".format(ind).join(rows) + ");")
    lines.append(f"{ind}}}")
    return lines


def template_name(t: Table) -> str:
    return f"delay_template_{len(t.axes[0])}x{len(t.axes[1])}"


def noise_template_name(t: Table) -> str:
    return f"noise_template_{len(t.axes[0])}x{len(t.axes[1])}"


def propagation_template_name(t: Table) -> str:
    return "propagation_template_" + "x".join(str(len(a)) for a in t.axes)


# meaning of a noise_immunity entry
NOISE_COMMENT = [
    "noise_immunity_high / noise_immunity_low (per timing group, its related pin pulsed alone, the",
    "other inputs quiet at their preconditioned levels): the height in volts of a symmetric",
    "triangle from the related pin's quiet rail (high: quiet at vdd, pulse falling; low: quiet at",
    "0, pulse rising) at the first unity-gain point of the pulse transfer characteristic: the",
    "smallest height at which the slope of the output's peak departure against the height reaches",
    "1, the slope a central difference of two runs 4 mV apart (Shepard and Narayanan, 3.2.2).",
    "index_1 the triangle's width at half height (its base lasts twice that), index_2 the output",
    "load. Resolved to vdd/1024. Where the slope never reaches 1 within the rails nothing fails",
    "by this criterion and the entry is a lower bound only: the height of the slope's largest",
    "interior maximum, or vdd (where the slope rises to the end or falls from 0, or a wider pulse",
    "on a lighter load has no unity-gain point either).",
]

# meaning of a propagated-noise entry
PROPAGATION_COMMENT = [
    "propagated_noise_height_high / _low and propagated_noise_width_high / _low (per timing group,",
    "the related pin pulsed alone with the triangle of noise_immunity, _high and _low as there):",
    "index_1 the triangle's width at half height, index_2 its height h (departure from the quiet",
    "rail, 0 to vdd), index_3 the output load. P(h) is the output's peak departure from its quiet",
    "rail, W(h) its width at half that peak. h_a is the failing height: the first unity-gain point",
    "of P (dP/dh reaches 1), as noise_immunity, resolved by false position to vdd/8192. At and",
    "below h_a the entries are P(h), W(h). Above h_a the cell fails (see noise_immunity) and the",
    "entry is a continuation, not a switched output's peak: height P(h_a) + (h - h_a), slope 1",
    "(where P has no unity-gain point within the rails, from the height of the largest slope with",
    "that slope; where the slope rises to vdd or falls from 0, all direct); width held at W(h_a), the",
    "output's width at the unity-gain point (Shepard and Narayanan, 3.2.2).",
]


def write(path: Path, corner: Corner, header: Header, shipped: str, cells: list[CellModel],
          comments: list[str], library_name: str) -> None:
    # header comment, units, thresholds
    v = corner.vdd
    out = ["/*"]
    out += [f"  {c}" for c in comments]
    out += ["*/", f'library ("{library_name}") {{']
    i1 = "    "
    out += [f'{i1}technology("cmos");', f'{i1}delay_model : "table_lookup";',
            f'{i1}time_unit : "{header.time_unit}";', f'{i1}voltage_unit : "{header.voltage_unit}";']
    for k in ("current_unit", "pulling_resistance_unit"):
        if k in header.raw:
            out.append(f'{i1}{k} : "{header.raw[k]}";')
    n, u = header.capacitive_load_unit
    out.append(f'{i1}capacitive_load_unit({num(n)}, "{u}");')
    for k, val in header.thresholds.items():
        out.append(f"{i1}{k} : {num(val)};")
    out.append(f"{i1}slew_derate_from_library : {num(header.slew_derate)};")
    # design rules
    out.append(f"{i1}default_max_transition : {num(header.default_max_transition)};")

    # nominal and operating conditions
    out += [f"{i1}nom_process : 1.0;", f"{i1}nom_temperature : {num(corner.temp)};",
            f"{i1}nom_voltage : {num(v)};",
            f'{i1}operating_conditions ("{corner.name}") {{',
            f"{i1}    process : 1.0;", f"{i1}    temperature : {num(corner.temp)};",
            f"{i1}    voltage : {num(v)};", f'{i1}    tree_type : "balanced_tree";', f"{i1}}}",
            f'{i1}default_operating_conditions : "{corner.name}";']
    for name, val in (("VGND", 0.0), ("VNB", 0.0), ("VPB", v), ("VPWR", v)):
        out.append(f'{i1}voltage_map ("{name}", {num(val)});')

    # DC levels
    for cm in cells:
        ins, o = voltage_groups(cm)
        for pin, d in ins.items():
            out += [f'{i1}input_voltage ("{_vname(cm.cell, pin)}") {{',
                    f"{i1}    vil : {num(d['vil'])};", f"{i1}    vih : {num(d['vih'])};",
                    f"{i1}    vimin : 0;", f"{i1}    vimax : {num(v)};", f"{i1}}}"]
        if o:
            out += [f'{i1}output_voltage ("{_vname(cm.cell, None)}") {{',
                    f"{i1}    vol : {num(o['vol'])};", f"{i1}    voh : {num(o['voh'])};",
                    f"{i1}    vomin : 0;", f"{i1}    vomax : {num(v)};", f"{i1}}}"]

    # table templates
    templates = {}
    for cm in cells:
        for g in cm.groups:
            for t in g.tables.values():
                templates[template_name(t)] = t
    for name in sorted(templates):
        out += _template("lu_table_template", name, "input_net_transition", templates[name], i1)
    noise = {noise_template_name(n.table): n.table for cm in cells for n in cm.noise}
    if noise:
        out += [f"{i1}/*"] + [f"{i1}  {c}" for c in NOISE_COMMENT] + [f"{i1}*/"]
    for name in sorted(noise):
        out += _template("noise_lut_template", name, "input_noise_width", noise[name], i1)
    prop = {propagation_template_name(p.height): p.height for cm in cells for p in cm.propagation}
    if prop:
        out += [f"{i1}/*"] + [f"{i1}  {c}" for c in PROPAGATION_COMMENT] + [f"{i1}*/"]
    for name in sorted(prop):
        out += _template3(name, prop[name], i1)

    # cells, then an atomic write
    for cm in cells:
        out += _cell(cm, header.default_max_transition)
    out.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".lib.tmp")
    tmp.write_text("\n".join(out) + "\n")
    tmp.replace(path)


def _template(kind: str, name: str, var1: str, t: Table, ind: str) -> list[str]:
    return [f'{ind}{kind} ("{name}") {{',
            f'{ind}    variable_1 : "{var1}";',
            f'{ind}    variable_2 : "total_output_net_capacitance";',
            f'{ind}    index_1("{", ".join(str(k + 1) for k in range(len(t.axes[0])))}");',
            f'{ind}    index_2("{", ".join(str(k + 1) for k in range(len(t.axes[1])))}");',
            f"{ind}}}"]


def _template3(name: str, t: Table, ind: str) -> list[str]:
    out = [f'{ind}propagation_lut_template ("{name}") {{']
    out += [f'{ind}    variable_{k + 1} : "{v}";' for k, v in enumerate(PROPAGATION_VARIABLES)]
    out += [f'{ind}    index_{k + 1}("{", ".join(str(n + 1) for n in range(len(a)))}");'
            for k, a in enumerate(t.axes)]
    return out + [f"{ind}}}"]


def design_rules(cm: CellModel, max_tr: float) -> dict:
    """Each output's max_capacitance (rules.CapLimit) from the cell's own transition tables."""
    out = {}
    for o in cm.cell.outputs:
        try:
            out[o] = max_capacitance([g for g in cm.groups if g.output == o], max_tr)
        except RuleError as exc:
            raise LibertyError(f"{cm.cell.name} {o}: no max_capacitance: {exc}") from exc
    return out


def _cell(cm: CellModel, max_tr: float) -> list[str]:
    c = cm.cell
    i2, i3, i4 = " " * 8, " " * 12, " " * 16
    out = [f'    cell ("{c.name}") {{']
    out += [f"{i2}/* {n} */" for n in cm.notes]
    out.append(f"{i2}area : {num(c.area)};")

    # power and ground pins
    for pg in sorted(p for p in c.ports if p in PG_PINS):
        kind, bias, phys = PG_PINS[pg]
        out.append(f'{i2}pg_pin ("{pg}") {{')
        out.append(f'{i3}pg_type : "{kind}";')
        if phys:
            out.append(f'{i3}physical_connection : "{phys}";')
        if bias and bias in c.ports:
            out.append(f'{i3}related_bias_pin : "{bias}";')
        out.append(f'{i3}voltage_name : "{pg}";')
        out.append(f"{i2}}}")

    # input pins
    missing = [o for o in c.outputs if o not in cm.rules]
    if missing:
        raise LibertyError(f"{c.name}: no design rules for {', '.join(missing)}")
    for p in c.inputs:
        cap = cm.caps[p]
        out += [f'{i2}pin ("{p}") {{', f"{i3}capacitance : {num(cap.mean)};",
                f'{i3}direction : "input";', f"{i3}fall_capacitance : {num(cap.fall)};"]
        if any(m.pin == p for m in cm.margins):
            out.append(f'{i3}input_voltage : "{_vname(c, p)}";')
        out += [f"{i3}max_transition : {num(max_tr)};",
                f'{i3}related_ground_pin : "VGND";', f'{i3}related_power_pin : "VPWR";',
                f"{i3}rise_capacitance : {num(cap.rise)};", f"{i2}}}"]

    # output pins and timing groups
    for o in c.outputs:
        groups = [g for g in cm.groups if g.output == o]
        max_c = cm.rules[o].value
        out += [f'{i2}pin ("{o}") {{', f'{i3}direction : "output";',
                f'{i3}function : "{c.function[o]}";', f"{i3}max_capacitance : {num(max_c)};"]
        if cm.margins:
            out.append(f'{i3}output_voltage : "{_vname(c, None)}";')
        out += [f'{i3}related_ground_pin : "VGND";', f'{i3}related_power_pin : "VPWR";']
        for g in groups:
            out.append(f"{i3}timing () {{")
            for t in TABLES:
                out += _table(t, template_name(g.tables[t]), g.tables[t], i4)
            for n in sorted((n for n in cm.noise if n.case.pin == g.pin), key=lambda n: n.case.group):
                out += _table(n.case.group, noise_template_name(n.table), n.table, i4)
            for p in sorted((p for p in cm.propagation if p.case.pin == g.pin),
                            key=lambda p: p.groups[0]):
                name = propagation_template_name(p.height)
                out += _table(p.groups[0], name, p.height, i4)
                out += _table(p.groups[1], name, p.width, i4)
            out += [f'{i4}related_pin : "{g.pin}";', f'{i4}timing_sense : "{g.timing_sense}";',
                    f'{i4}timing_type : "combinational";', f"{i3}}}"]
        out.append(f"{i2}}}")
    out.append("    }")
    return out


def read(path: Path):
    """Parses a written Liberty; a missing or garbled file is a LibertyError."""
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"{p}: no such Liberty file")
    try:
        return parse_liberty(p.read_text())
    except Exception as exc:  # the parser's own error types; name the file
        raise LibertyError(f"{p}: does not parse as Liberty: {exc}") from exc


def table_of(timing_group, name: str) -> Table:
    gs = timing_group.get_groups(name)
    if len(gs) != 1:
        raise LibertyError(f"timing group has {len(gs)} {name} tables, not one")
    g = gs[0]
    try:
        axes = [[float(x) for x in g.get_array(f"index_{k}").ravel()]
                for k in (1, 2, 3) if f"index_{k}" in g or k < 3]
        vals = np.asarray(g.get_array("values"), dtype=float)
        vals = vals.reshape([len(a) for a in axes])
    except Exception as exc:
        raise LibertyError(f"{name}: index or values garbled: {exc}") from exc
    return Table(axes, vals)
