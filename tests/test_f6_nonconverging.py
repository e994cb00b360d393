# ------------------------------------------------------------------------------------------
# test_f6_nonconverging.py  Aborted transients fail their entry and table
# ------------------------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import pytest

from stray_pulse import nldm
from stray_pulse.bench import Context
from stray_pulse.corner import Corner
from stray_pulse.deck import DeckSpec, Entry, EntryFailed, Retry, Runner
from stray_pulse.kit import Kit
from stray_pulse.pipe import Pool, Tran, TranFailed

CASES = Path(__file__).parent / "cases"
TEMPLATE = CASES / "nonconverging.sp"
TSTOP = 2e-8


def entry(key, gain):
    return Entry(key, {"GAIN": gain, "TMAX": "1e-11", "TSTOP": f"{TSTOP:g}", "T_END": "1.9e-08"},
                 ["v_end"], "tran", TSTOP)


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
def test_aborted_transient_fails_its_entry_only(tmp_path, order):
    """An aborting entry is retried once and fails with no measure; the converging one beside it,
    either order, keeps its measure."""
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


def _pipe_tran(gain, stop="", tstop=TSTOP):
    vals = (("v_end", "v(n)[length(time)-1]"),)
    if stop:
        return Tran((f"alter vctl dc = {gain}",), tstop, 1e-11, vals, stop=stop,
                    saves=("v(n)", "v(k)"))
    return Tran((f"alter vctl dc = {gain}",), tstop, 1e-11, vals)


@pytest.mark.parametrize("order", [("bad", "good"), ("good", "bad")])
@pytest.mark.parametrize("stop", ["", "v(k) gt 2"], ids=["no-stop", "stop-never-met"])
def test_pipe_aborted_transient_fails_alone(tmp_path, order, stop):
    """In a pool session, with or without a stop condition that never holds (the kick stays at
    1 V), the aborting run fails after two counted retries naming each, no value; the converging
    one, either order, gives 1 V."""
    runner = Runner(tmp_path / "build", model_hash="test", workers=1)
    trans = {"bad": _pipe_tran(1, stop), "good": _pipe_tran(0, stop)}
    with Pool(runner, "f6", str(CASES / "nonconverging_circuit.sp"), {"TITLE": "f6"}, {}) as pool:
        got = dict(zip(order, pool.map([trans[k] for k in order])))
    bad, good = got["bad"], got["good"]
    assert isinstance(bad, TranFailed)
    msg = str(bad).lower()
    assert msg.count("timestep too small") == 3, msg
    assert "tmax a quarter" in msg and "method=gear" in msg
    assert isinstance(good, dict), good
    assert good["v_end"] == pytest.approx(1.0, abs=1e-3) and good["tend"] == pytest.approx(TSTOP)
    assert runner.counts.failed_entries == 1 and runner.counts.retried_entries == 2


def test_pipe_stop_condition_ends_the_run_early(tmp_path):
    """A stop condition ends the run just past 0.99 V: v = 1 - (1 - e^-1) e^-((t - 1 ns) / 1 ns)
    (1 ns ramp into 1 kOhm and 1 pF) reaches it at 1 ns + ln(63.2) ns = 5.146 ns, the next 10 ps
    step ending the run; the next run, without it, reaches its tstop (the breakpoint does not
    outlive its run)."""
    runner = Runner(tmp_path / "build", model_hash="test", workers=1)
    with Pool(runner, "f6", str(CASES / "nonconverging_circuit.sp"), {"TITLE": "f6"}, {}) as pool:
        early, full = pool.map([_pipe_tran(0, "v(n) gt 0.99"), _pipe_tran(0, tstop=1.5e-8)])
    assert 0.99 < early["v_end"] < 0.9905
    assert early["tend"] == pytest.approx(5.146e-9, abs=0.015e-9)
    assert full["tend"] == pytest.approx(1.5e-8) and full["v_end"] == pytest.approx(1.0, abs=1e-3)


def test_pipe_stop_condition_waits_for_its_time(tmp_path):
    """v(n) passes 0.5 V at 1.234 ns; with stop_after 3 ns (the NLDM runs' ramp end) the run ends
    just past 3 ns (10 ps steps), without it just past 0.5 V."""
    runner = Runner(tmp_path / "build", model_hash="test", workers=1)
    late = Tran(("alter vctl dc = 0",), TSTOP, 1e-11, (("v_end", "v(n)[length(time)-1]"),),
                stop="v(n) gt 0.5", saves=("v(n)",), stop_after=3e-9)
    with Pool(runner, "f6", str(CASES / "nonconverging_circuit.sp"), {"TITLE": "f6"}, {}) as pool:
        got, early = pool.map([late, replace(late, stop_after=0.0)])
    assert 3e-9 < got["tend"] <= 3.011e-9 and got["v_end"] > 0.5
    assert 1.234e-9 < early["tend"] <= 1.245e-9 and 0.5 < early["v_end"] < 0.51


def test_pipe_killed_ngspice_fails_its_own_transient(tmp_path):
    """ngspice killed by SIGKILL (through `shell`) fails that run on every attempt, no value; a new
    ngspice (a counted model load) runs those after it."""
    runner = Runner(tmp_path / "build", model_hash="test", workers=1)
    killed = Tran(("alter vctl dc = 0", f"shell {CASES / 'kill_ngspice.sh'}"), TSTOP, 1e-11,
                  (("v_end", "v(n)[length(time)-1]"),))
    with Pool(runner, "f6", str(CASES / "nonconverging_circuit.sp"), {"TITLE": "f6"}, {}) as pool:
        got = pool.map([_pipe_tran(0), killed, _pipe_tran(0, tstop=1.5e-8)])
    assert isinstance(got[1], TranFailed)
    assert str(got[1]).count("ngspice stopped") == 3, str(got[1])
    assert got[0]["v_end"] == pytest.approx(1.0, abs=1e-3)
    assert got[2]["v_end"] == pytest.approx(1.0, abs=1e-3)
    assert runner.counts.model_loads == 4       # the first start and one after each kill


def test_pipe_transient_never_started_fails(tmp_path):
    """A transient handed to a closed pool fails with the reason; no ngspice starts."""
    runner = Runner(tmp_path / "build", model_hash="test", workers=1)
    pool = Pool(runner, "f6", str(CASES / "nonconverging_circuit.sp"), {"TITLE": "f6"}, {})
    pool.close()
    got = pool.map([_pipe_tran(0), _pipe_tran(0)])
    assert all(isinstance(g, TranFailed) and "closed" in str(g) for g in got)
    assert runner.counts.model_loads == 0 and runner.counts.transients == 0


def test_failed_entry_fails_the_table(tmp_path, monkeypatch):
    """One failed run (the second point's input fall) raises EntryFailed naming that point."""
    kit = Kit()
    corner = Corner.parse("ss_125C_1v60")
    shipped = kit.nearest(corner)
    ctx = Context(kit, corner, shipped, kit.header(shipped), Runner(tmp_path / "build", "test"))
    cell = kit.cell(shipped, "sky130_fd_sc_hd__inv_8")
    arc = cell.arcs[0]
    points = [(arc.index_1[0], arc.index_2[0]), (arc.index_1[-1], arc.index_2[-1])]
    vdd = ctx.vdd
    seen = []

    def fake_map(self, trans, retries=(), check=None):
        seen.extend(trans)
        out = []
        for t in trans:
            rising = f"{vdd:g} ]" in t.alters[-1]      # the pin's ramp ends high
            v = ({"v_start": vdd, "v_end": 0.0, "d": 2e-11, "s": 3e-11, "tend": 1e-9} if rising
                 else {"v_start": 0.0, "v_end": vdd, "d": 2.5e-11, "s": 4e-11, "tend": 1e-9})
            assert check(v) is None
            out.append(v)
        if len(trans) == 2 and not rising:
            out[1] = TranFailed("ngspice: doAnalyses: TRAN:  Timestep too small")
        return out

    monkeypatch.setattr(Pool, "map", fake_map)
    with pytest.raises(EntryFailed) as exc:
        nldm.run_points(ctx, cell, "A", "Y", [{}], {"": "negative_unate"}, points,
                        arc.index_2[-1], "grid")
    ctx.close_pools()
    assert len(seen) == 4
    msg = str(exc.value)
    assert "1 entries failed" in msg
    assert f"slew={points[1][0]:g} load={points[1][1]:g}: input fall" in msg
    assert "Timestep too small" in msg
    assert f"slew={points[0][0]:g} load={points[0][1]:g}" not in msg
