"""Design review F6: a transient that aborts fails its entry and its table; no number is written."""
import math
from pathlib import Path

import pytest

from stray_pulse import nldm
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Entry, EntryFailed, EntryResult, Retry, Runner
from stray_pulse.kit import Kit

CASES = Path(__file__).parent / "cases"
TEMPLATE = CASES / "nonconverging.sp"
TSTOP = 2e-8


def entry(key, gain):
    return Entry(key, {"GAIN": gain, "TMAX": "1e-11", "TSTOP": f"{TSTOP:g}", "T_END": "1.9e-08"},
                 ["v_end"], "tran", TSTOP)


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_aborted_transient_fails_its_entry_only(tmp_path, order):
    """An entry whose transient aborts is retried once, fails naming the abort and keeps no measure;
    the converging entry in the same deck, before or after it, is ok with its measure."""
    gains = {"bad": "1", "good": "0"}
    runner = Runner(tmp_path / "build", model_hash="test")
    spec = DeckSpec("f6", str(TEMPLATE), {"TITLE": "f6 nonconverging", "OPTIONS": "reltol=1e-4"},
                    [entry(k, gains[k]) for k in order], {},
                    retries=[Retry("integration method gear", {"OPTIONS": "reltol=1e-4 method=gear"})])
    res = runner.run(spec)
    bad, good = res["bad"], res["good"]
    assert not bad.ok
    assert "timestep too small" in bad.reason.lower(), bad.reason
    assert "method gear" in bad.reason and bad.attempts == 2
    assert bad.measures == {}
    assert good.ok, f"good entry failed: {good.reason}"
    assert good.attempts == 1
    assert set(good.measures) == {"v_end"} and math.isfinite(good.measures["v_end"])
    assert good.measures["v_end"] == pytest.approx(1.0, abs=1e-3)   # settled on the kick
    assert runner.counts.failed_entries == 1


def test_failed_entry_fails_the_table(tmp_path, monkeypatch):
    """nldm.run_points raises EntryFailed naming the failed point when one entry is not ok."""
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    ctx = Context(kit, corner, shipped, kit.header(shipped), Runner(tmp_path / "build", "test"))
    cell = kit.cell(shipped, "sky130_fd_sc_hd__inv_8")
    arc = cell.arcs[0]
    points = [(arc.index_1[0], arc.index_2[0]), (arc.index_1[-1], arc.index_2[-1])]
    vdd = ctx.vdd
    seen = {}

    def fake_run(spec):
        seen["keys"] = [e.key for e in spec.entries]
        # p0s0: an inverting entry that settled on its rails; p1s0: aborted.
        good = EntryResult("p0s0", True, {"v_start": vdd, "v_mid": 0.0, "v_end": vdd,
                                          "d_a": 2e-11, "s_a": 3e-11, "d_b": 2.5e-11, "s_b": 4e-11})
        bad = EntryResult("p1s0", False, reason="ngspice: doAnalyses: TRAN:  Timestep too small",
                          attempts=3)
        return {"p0s0": good, "p1s0": bad}

    monkeypatch.setattr(ctx.runner, "run", fake_run)
    with pytest.raises(EntryFailed) as exc:
        nldm.run_points(ctx, cell, "A", "Y", [{}], {"": "negative_unate"}, points,
                        arc.index_2[-1], "grid")
    assert seen["keys"] == ["p0s0", "p1s0"]
    msg = str(exc.value)
    assert "1 entries failed" in msg
    assert f"slew={points[1][0]:g} load={points[1][1]:g}" in msg
    assert "Timestep too small" in msg
    assert f"slew={points[0][0]:g} load={points[0][1]:g}" not in msg
