# ------------------------------------------------------------------------------------------
# test_rules_sim.py  Design rules against a second simulation
# ------------------------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import pytest

from stray_pulse import bench, nldm
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit
from stray_pulse.liberty import read, table_of
from stray_pulse.logic import expected_sense, sensitising_states, state_name
from stray_pulse.rules import TRANSITIONS, max_capacitance

SAMPLE = Path(__file__).parent.parent / "libs" / "stray_pulse__tt_025C_1v80-validation.lib"
CELL = "sky130_fd_sc_hd__a21oi_1"


def _written(lib_path):
    lib = read(lib_path)
    cell = next(c for c in lib.get_groups("cell") if str(c.args[0]).strip('"') == CELL)
    ins = {str(p.args[0]).strip('"'): float(p["max_transition"])
           for p in cell.get_groups("pin") if str(p["direction"]).strip('"') == "input"}
    out = next(p for p in cell.get_groups("pin") if str(p["direction"]).strip('"') == "output")
    groups = [SimpleNamespace(pin=str(t["related_pin"]).strip('"'),
                              timing_sense=str(t["timing_sense"]).strip('"'),
                              tables={n: table_of(t, n) for n in TRANSITIONS})
              for t in out.get_groups("timing")]
    return float(lib["default_max_transition"]), ins, float(out["max_capacitance"]), groups


def test_max_capacitance_against_a_direct_run(tmp_path, monkeypatch):
    """a21oi_1 at tt_025C_1v80 (max_capacitance inside its load grid), from the committed
    validation sample in libs/: a direct ngspice run of the limiting pin at the written
    max_capacitance and slew max_transition, its time step fixed at the 1 ps floor rather than
    tied to the edge, gives the limiting transition within 5% of max_transition."""
    max_tr, ins, max_c, groups = _written(SAMPLE)
    kit = Kit()
    corner = Corner.parse("tt_025C_1v80")
    header = kit.header(kit.nearest(corner))
    # The written rules: the header's default, on every input; max_capacitance as the rule
    # gives it from the written tables, inside the grid.
    assert max_tr == header.default_max_transition == 1.5
    assert set(ins.values()) == {max_tr}
    lim = max_capacitance(groups, max_tr)
    assert lim.value == pytest.approx(max_c, rel=1e-9)
    assert not lim.capped and lim.slew == max_tr

    cell = kit.cell("tt_025C_1v80", CELL)
    fn = cell.function["Y"]
    states = sensitising_states(fn, cell.inputs, lim.pin)
    senses = {state_name(s): expected_sense(fn, s, lim.pin) for s in states}
    load_last = groups[0].tables["rise_transition"].axes[1][-1]
    runner = Runner(tmp_path / "build", kit.model_hash(), cache=False)
    ctx = Context(kit, corner, "tt_025C_1v80", header, runner, validate=True)
    with monkeypatch.context() as m:
        m.setattr(bench, "TMAX_EDGE_FRACTION", 0.0)
        figs = nldm.run_points(ctx, cell, lim.pin, "Y", states, senses, [(max_tr, max_c)],
                               load_last, "rules")[(max_tr, max_c)]
    # The slowest state's transitions, as a table entry is; the worse of rise and fall.
    worst = {n: max(f[n] for f in figs.values()) for n in TRANSITIONS}
    edge = max(worst, key=worst.get)
    print(f"{CELL} {lim.describe()}: direct run at {max_c:.5g} pF, slew {max_tr:g} ns: "
          f"rise_transition {worst['rise_transition']:.4f} ns, fall_transition "
          f"{worst['fall_transition']:.4f} ns")
    assert edge == lim.table
    assert worst[edge] == pytest.approx(max_tr, rel=0.05)
