# ------------------------------------------------------------------------------------------
# test_nldm_stop.py  NLDM run's stop after the input's threshold
# ------------------------------------------------------------------------------------------
from dataclasses import replace

import pytest

from stray_pulse import bench, nldm
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.kit import Kit

CELL = "sky130_fd_sc_hd__inv_8"


def test_input_crossed():
    assert nldm.input_crossed(50e-12, 1e-9, 0.0, 1.6, 0.8) == pytest.approx(550e-12)
    assert nldm.input_crossed(50e-12, 1e-9, 0.0, 1.6, 0.4) == pytest.approx(300e-12)
    # a falling ramp crosses 0.4 V three quarters of the way down
    assert nldm.input_crossed(50e-12, 1e-9, 1.6, 0.0, 0.4) == pytest.approx(800e-12)
    for vin in (0.0, 1.6, -0.1, 1.7):
        with pytest.raises(ValueError, match="not between"):
            nldm.input_crossed(50e-12, 1e-9, 0.0, 1.6, vin)


def test_stop_after_input_threshold(tmp_path):
    """inv_8 A at ss_125C_1v60, slowest slew with lightest load and fastest slew with heaviest
    load, both edges: delay, slew and start level equal to the digit to a run stopped at the
    ramp's end; with the output faster than the ramp the run ends sooner."""
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    header = kit.header(shipped)
    cell = kit.cell(shipped, CELL)
    arc = next(a for a in cell.arcs if a.related_pin == "A" and a.output == "Y")
    runner = Runner(tmp_path / "build", kit.model_hash(), workers=2, cache=False)
    ctx = Context(kit, corner, shipped, header, runner)
    pool = nldm.cell_pool(ctx, cell)
    load_last = arc.index_2[-1]
    cases = [(arc.index_1[-1], arc.index_2[0], True), (arc.index_1[0], arc.index_2[-1], False)]
    try:
        for slew, load, fast_out in cases:
            for edge in ("rise", "fall"):
                t = nldm._edge_tran(ctx, cell, "A", "Y", {}, "negative_unate", edge, slew, load,
                                    load_last, bench.TMAX_FLOOR_S)
                ramp_end = bench.PRE_EDGE_S + ctx.full_ramp(slew, edge)
                assert bench.PRE_EDGE_S < t.stop_after < ramp_end
                new, old = pool.map([t, replace(t, stop_after=ramp_end)])
                print(f"slew {slew:g} ns load {load:g} pF input {edge}: run ends {new['tend'] * 1e12:.1f} ps "
                      f"against {old['tend'] * 1e12:.1f} ps with the stop at the ramp's end")
                for k in ("d", "s", "v_start"):
                    assert new[k] == old[k], (slew, load, edge, k)
                assert new["tend"] > t.stop_after
                if fast_out:
                    assert new["tend"] < 0.8 * old["tend"], (edge, new["tend"], old["tend"])
                else:
                    assert new["tend"] == old["tend"] > ramp_end
    finally:
        ctx.close_pools()
