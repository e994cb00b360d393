# ------------------------------------------------------------------------------------------
# test_pipe.py  ngspice pipe sessions: blocks, cache and retries
# ------------------------------------------------------------------------------------------
import json
import math

import pytest

from stray_pulse.deck import DeckError, Runner
from stray_pulse.pipe import RETRIES, Session, Tran, TranFailed, parse_block

# The circuit: vin drives r1 into cload. Each transient sets cload and a ramp of vin with alter.
RC_TEMPLATE = """* @TITLE@ (@RETRY_NOTE@)
vin in 0 pwl(0 0 1 0)
r1 in out @R@
cload out 0 1p
.end
"""
RAMP = "alter @vin[pwl] = [ 0 0 1e-9 0 2e-9 1 ]"
VALUES = (("vmax", "vecmax(v(out))"), ("vend", "v(out)[length(time)-1]"))
TRAN = Tran(("alter cload = 1e-12", RAMP), 5e-9, 1e-11, VALUES)
# A value naming a vector that does not exist: ngspice answers with an error line every time.
BAD = Tran(("alter cload = 1e-12", RAMP), 5e-9, 1e-11, (("bad", "vecmax(v(nosuch))"),))

# R = 1 kOhm, C = 1 pF: tau = 1 ns, the ramp lasts T = 1 ns (1 ns to 2 ns). Written out in the
# test: during the ramp v(t') = (t' - tau (1 - exp(-t'/tau))) / T, so v = exp(-1) at its end;
# then v = 1 - (1 - exp(-1)) exp(-(t - 2 ns)/tau), at 5 ns 1 - (1 - e^-1) e^-3 = 0.968529 V.
V_5NS = 1 - (1 - math.exp(-1)) * math.exp(-3)


def good_lines(tend="5.000000000000000e-09", vmax="9.685291966915611e-01",
               status="STATUS tran1"):
    """A block's output as ngspice -p prints it (prompts echo the commands)."""
    return ["ngspice 5 -> destroy all", "ngspice 6 -> alter cload = 1e-12",
            "ngspice 8 -> tran 1.000000000e-11 5.000000000e-09 0 1.000000000e-11",
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
            "No. of Data Rows : 514", "ngspice 9 -> echo STATUS $curplot", status,
            "ngspice 11 -> print sp_tend", f"sp_tend = {tend}",
            "ngspice 13 -> print vmax", f"vmax = {vmax}",
            "ngspice 15 -> print vend", "vend = 9.685291966915611e-01"]


def test_parse_block_reads_a_good_block():
    """The printed values at full precision and the end time."""
    v = parse_block(good_lines(), TRAN)
    assert v == {"vmax": 0.9685291966915611, "vend": 0.9685291966915611, "tend": 5e-9}


@pytest.mark.parametrize("lines, match", [
    (good_lines()[:10] + ['Error: RHS " vecmax(v(nosuch))" invalid'] + good_lines()[10:],
     "ngspice: Error"),
    (good_lines()[:6] + ["doAnalyses: TRAN:  Timestep too small; time = 1e-10"] + good_lines()[6:],
     "ngspice"),
    (good_lines(status="STATUS const"), "no fresh tran plot"),
    ([l for l in good_lines() if not l.startswith("STATUS")], "no fresh tran plot"),
    (good_lines(tend="4.99e-09"), "before tstop"),
    ([l for l in good_lines() if not l.startswith("sp_tend")], "before tstop"),
    ([l for l in good_lines() if not l.startswith("vmax =")], "vmax missing"),
    (good_lines(vmax="nan"), "vmax missing or not a number"),
    (good_lines(vmax="inf"), "vmax missing or not a number"),
    (good_lines(vmax="0.96x"), "garbled value line"),
], ids=["error", "timestep", "const-plot", "no-plot", "short", "no-tend", "missing", "nan",
        "inf", "garbled"])
def test_parse_block_garbled_output_fails(lines, match):
    """Each garbled or failed block output fails its transient with the reason."""
    with pytest.raises(ValueError, match=match):
        parse_block(lines, TRAN)


def test_parse_block_end_time_just_inside_and_just_past():
    """The end time may fall short of tstop by one part in 1e9 (the printed digits), no more."""
    assert parse_block(good_lines(tend=repr(5e-9 * (1 - 0.5e-9))), TRAN)["vmax"] > 0
    with pytest.raises(ValueError, match="before tstop"):
        parse_block(good_lines(tend=repr(5e-9 * (1 - 2e-9))), TRAN)


def test_tran_value_names_are_checked():
    """A value name ngspice would not keep as a plain vector, or one in the session's own sp_
    space, fails before any run."""
    for name in ("Vmax", "v max", "sp_tend", "1v"):
        with pytest.raises(DeckError):
            Tran(TRAN.alters, 5e-9, 1e-11, ((name, "vecmax(v(out))"),)).block()


@pytest.fixture
def rc(tmp_path):
    tpl = tmp_path / "rc_circuit.sp"
    tpl.write_text(RC_TEMPLATE)
    build = tmp_path / "build"

    def session(runner, r="1k"):
        return Session(runner, "rc", str(tpl), {"TITLE": "rc ramp", "R": r}, {})

    return build, session


def test_session_value_against_the_first_order_answer_and_cache_hit(rc):
    """The RC ramp's output at 5 ns against 1 - (1 - e^-1) e^-3 within 10 uV (a swapped R or C
    value or a ramp of the wrong edge would be off by far more). A second session with the same
    key starts no ngspice and gives the same values from the cache; another resistor is
    another key and runs."""
    build, session = rc
    r1 = Runner(build, "model tree A", workers=1)
    with session(r1) as s:
        first = s.run(TRAN)
    assert first["vend"] == pytest.approx(V_5NS, abs=1e-5)
    assert first["vmax"] == pytest.approx(V_5NS, abs=1e-5)
    assert first["tend"] == pytest.approx(5e-9, rel=1e-9)
    assert (s.starts, s.transients, s.cached) == (1, 1, 0)
    assert (r1.counts.transients, r1.counts.cached_transients, r1.counts.model_loads) == (1, 0, 1)

    r2 = Runner(build, "model tree A", workers=1)
    with session(r2) as s2:
        again = s2.run(TRAN)
    assert again == first
    assert (s2.starts, s2.transients, s2.cached) == (0, 0, 1)
    assert (r2.counts.transients, r2.counts.cached_transients, r2.counts.model_loads) == (0, 1, 0)

    r3 = Runner(build, "model tree A", workers=1)
    with session(r3, r="2k") as s3:
        other = s3.run(TRAN)
    assert s3.key != s2.key and (s3.starts, r3.counts.transients) == (1, 1)
    # tau = 2 ns: exp(-1) becomes 1 - 2 (1 - e^-0.5) at the ramp's end, e^-3 becomes e^-1.5
    assert other["vend"] == pytest.approx(1 - 2 * (1 - math.exp(-0.5)) * math.exp(-1.5), abs=1e-5)


def test_session_failed_transient_retried_then_replayed_from_the_cache(rc):
    """A transient whose value names a vector that does not exist fails after its counted retries
    (first run, tmax a quarter as long, method=gear: three transients) with TranFailed naming
    each attempt; a second session replays the failure from the cache and starts no ngspice."""
    build, session = rc
    r1 = Runner(build, "model tree A", workers=1)
    with session(r1) as s:
        with pytest.raises(TranFailed) as exc:
            s.run(BAD)
    msg = str(exc.value)
    assert msg.count("Error") == 3 and "first run" in msg
    assert all(note in msg for note, _ in RETRIES)
    assert (r1.counts.transients, r1.counts.retried_entries, r1.counts.failed_entries) == (3, 2, 1)

    r2 = Runner(build, "model tree A", workers=1)
    with session(r2) as s2:
        with pytest.raises(TranFailed, match="first run"):
            s2.run(BAD)
    assert s2.starts == 0
    c = r2.counts
    assert (c.transients, c.cached_transients, c.failed_entries) == (0, 3, 1)


def test_session_garbled_cache_line_is_run_again(rc):
    """A cache line cut short (a write that did not finish) and a line of other text are skipped:
    the transient runs again in ngspice with the same values, and its new line serves the next
    session."""
    build, session = rc
    r1 = Runner(build, "model tree A", workers=1)
    with session(r1) as s:
        first = s.run(TRAN)
    lines = s.store.cfile.read_text().splitlines()
    assert len(lines) == 1 and json.loads(lines[0])["v"] == first
    s.store.cfile.write_text(lines[0][:-7] + "\nnot json at all\n")

    r2 = Runner(build, "model tree A", workers=1)
    with session(r2) as s2:
        again = s2.run(TRAN)
    assert again == first
    assert (s2.starts, r2.counts.transients, r2.counts.cached_transients) == (1, 1, 0)

    r3 = Runner(build, "model tree A", workers=1)
    with session(r3) as s3:
        assert s3.run(TRAN) == first
    assert (s3.starts, r3.counts.transients, r3.counts.cached_transients) == (0, 0, 1)


def test_session_ngspice_stopping_while_the_circuit_loads_fails_the_transient(rc, monkeypatch):
    """An ngspice that stops while the circuit loads is a TranFailed naming it (the measurement
    turns it into its entry's failure), not an uncaught error, and the CPU slot it held while
    loading is given back."""
    build, session = rc
    runner = Runner(build, "model tree A", workers=1)

    def stopped(self, lines):
        raise EOFError("ngspice stopped before the block ended")
    monkeypatch.setattr(Session, "_send", stopped)
    with session(runner) as s:
        with pytest.raises(TranFailed, match="stopped while the circuit loaded"):
            s.run(TRAN)
    assert runner.slots.acquire(blocking=False)
    runner.slots.release()


STOP_TRAN = Tran(("alter cload = 1e-12", RAMP), 5e-9, 1e-11, VALUES, stop="v(out) gt 0.9",
                 saves=("v(out)",))
STOPPED = [" Reference value :  3.05000e-09 : condition met: stop  when v(out) > 0.9",
           "doAnalyses: pause requested", "tran simulation interrupted"]


def stop_lines(tend="3.050000000000000e-09", sp_stop="1.000000000000000e+00"):
    g = good_lines(tend=tend)
    return g[:5] + STOPPED + g[5:11] + [f"sp_stop = {sp_stop}"] + g[11:]


def test_parse_block_stop_condition_ends_a_run_early():
    """With a stop condition, ngspice's pause lines are the run's expected end and the end time
    may fall short of tstop where the condition holds at the last point; without the condition
    held there, or for a run that set no condition, the same lines fail the transient."""
    assert parse_block(stop_lines(), STOP_TRAN)["tend"] == pytest.approx(3.05e-9)
    with pytest.raises(ValueError, match="stop condition .* does not hold"):
        parse_block(stop_lines(sp_stop="0.000000000000000e+00"), STOP_TRAN)
    with pytest.raises(ValueError, match="stop condition .* does not hold"):
        parse_block([l for l in stop_lines() if not l.startswith("sp_stop")], STOP_TRAN)
    with pytest.raises(ValueError, match="ngspice: tran simulation interrupted"):
        parse_block(stop_lines(), TRAN)


def test_stop_block_sets_and_clears_its_breakpoint():
    """The block clears breakpoints and saves, sets its saves and condition before the `tran`,
    and clears them after it; a condition not of the form 'v(node) lt|gt value' fails."""
    b = STOP_TRAN.block()
    i = b.index(next(l for l in b if l.startswith("tran ")))
    assert b[:3] == ["destroy all", "delete all", "save v(out)"]
    assert b[i - 1] == "stop when v(out) gt 0.9" and b[i + 1] == "delete all"
    late = Tran(TRAN.alters, 5e-9, 1e-11, VALUES, stop="v(out) gt 0.9", saves=("v(out)",),
                stop_after=2e-9).block()
    assert "stop when v(out) gt 0.9 when time gt 2.000000000e-09" in late
    assert ("let sp_stop = (v(out)[length(time)-1] gt 0.9) * (time[length(time)-1] gt "
            "2.000000000e-09)") in late
    for bad in ("v(out) > 0.9", "time gt 1e-9", "v(out) gt"):
        with pytest.raises(DeckError):
            Tran(TRAN.alters, 5e-9, 1e-11, VALUES, stop=bad, saves=("v(out)",)).block()


def test_session_starts_ngspice_again_after_its_count(rc, monkeypatch):
    """With a restart count of 2, five transients take three ngspice starts (each a counted
    model load), and the fifth, run as the first of its ngspice, gives what it gives in a fresh
    session."""
    import stray_pulse.pipe as pipe
    build, session = rc
    monkeypatch.setattr(pipe, "RESTART_EVERY", 2)
    runner = Runner(build, "model tree A", workers=1, cache=False)
    trans = [Tran(("alter cload = 1e-12", RAMP), t, 1e-11, VALUES) for t in
             (3e-9, 4e-9, 5e-9, 6e-9, 7e-9)]
    with session(runner) as s:
        got = [s.run(t) for t in trans]
    assert (s.starts, runner.counts.model_loads, runner.counts.transients) == (3, 3, 5)
    fresh = Runner(build, "model tree A", workers=1, cache=False)
    with session(fresh) as s2:
        assert s2.run(trans[4]) == got[4]
    assert got[2]["vend"] == pytest.approx(V_5NS, abs=1e-5)


def test_joined_lines():
    """Commands joined by ' ; ' in order; a command naming a variable on a line of its own (its
    line's variables are expanded when ngspice reads the line); a ';' in a command refused."""
    from stray_pulse.pipe import joined
    got = joined(["destroy all", "alter c1 = 1e-15", "tran 1e-12 1e-9", "echo STATUS $curplot",
                  "let a = 1", "print a"])
    assert got == ["destroy all ; alter c1 = 1e-15 ; tran 1e-12 1e-9", "echo STATUS $curplot",
                   "let a = 1 ; print a"]
    assert joined(["echo $x", "echo $y"]) == ["echo $x", "echo $y"]
    assert joined([]) == []
    with pytest.raises(DeckError, match="holds ';'"):
        joined(["let a = 1 ; print a"])
