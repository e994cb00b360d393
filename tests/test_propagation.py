"""propagation.py: the replay of a sweep's ROW records, the clipped quantity (design review S1),
the height-axis placement, the error rule of the centre checks, the axes, and the written 3-D
tables. No ngspice runs here; the simulation tests are in tests/test_propagation_sim.py."""
import numpy as np
import pytest

from stray_pulse import propagation
from stray_pulse.liberty import _table, propagation_template_name
from stray_pulse.propagation import (Column, PropagationError, Run, base_axes, hkey, place_axis,
                                     point_ratio, replay)
from stray_pulse.table import Table

VDD = 1.6
QOUT = VDD            # output quiet high: a VL glitch on an inverting stage
VTHDEP = 0.8          # threshold at 50% of vdd
T2 = 0.25e-9
SETTLE = 0.75e-9
TSTOP = T2 + SETTLE


def dep_of(h):
    """A made-up cell: the output's departure rises steeply and passes the threshold at 0.9 V."""
    return 0.8 * (h / 0.9) ** 4


def row(h, dep=None, width=20e-12, vend=QOUT, tend=None, mult=1, measured=None):
    """A ROW record as the deck echoes it; crossings 0 0 where the departure is under the floor."""
    d = dep_of(h) if dep is None else dep
    fl = 1.0 if d >= VTHDEP else 0.0
    tstop = T2 + SETTLE * mult
    if measured is None:
        measured = d >= propagation.DEP_FLOOR * VDD
    ta, tb = (100e-12, 100e-12 + width) if measured else (0.0, 0.0)
    return [h, QOUT - d, ta, tb, vend, tstop if tend is None else tend, fl, mult, tstop]


def sweep_rows(heights, front_steps):
    rows = [row(h) for h in heights]
    hp = max(h for h in heights if dep_of(h) < VTHDEP)
    hf = min(h for h in heights if dep_of(h) >= VTHDEP)
    for _ in range(front_steps):
        m = (hp + hf) / 2
        rows.append(row(m))
        if dep_of(m) >= VTHDEP:
            hf = m
        else:
            hp = m
    return rows


HS = [k * VDD / 8 for k in range(9)]


def test_replay_follows_the_rule_and_finds_the_front():
    runs, front, _ = replay(sweep_rows(HS, 4), HS, 4, VDD, T2, SETTLE, QOUT, VTHDEP)
    assert len(runs) == 9 + 4
    hp, hf = front
    assert hp < 0.9 <= hf and hf - hp == pytest.approx(0.2 / 16)


def test_s1_entries_above_the_front_are_the_threshold_below_the_measured_peak():
    """S1: just above its front an entry is the threshold's departure, just below the measured
    peak (a made-up cell whose front is at 0.9 V; 0.8 V departure is the threshold)."""
    hs = [0.0, 0.899, 0.901]
    runs, _, _ = replay([row(h) for h in hs], hs, 0, VDD, T2, SETTLE, QOUT, VTHDEP)
    below, above = runs[hkey(0.899)], runs[hkey(0.901)]
    assert below.clipped == pytest.approx(dep_of(0.899), abs=1e-9) and below.clipped < VTHDEP
    assert above.dep > VTHDEP and above.clipped == VTHDEP


def test_replay_refuses_a_wrong_height():
    rows = sweep_rows(HS, 0)
    rows[3][0] += 0.01
    with pytest.raises(PropagationError, match="the rule gives"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_refuses_a_missing_or_extra_front_step():
    with pytest.raises(PropagationError, match="runs, the rule gives"):
        replay(sweep_rows(HS, 3), HS, 4, VDD, T2, SETTLE, QOUT, VTHDEP)
    with pytest.raises(PropagationError):
        replay(sweep_rows(HS, 4), HS, 3, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_refuses_a_short_run_and_a_garbled_record():
    rows = sweep_rows(HS, 0)
    rows[2][5] = TSTOP * 0.9
    with pytest.raises(PropagationError, match="before"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)
    rows = sweep_rows(HS, 0)
    rows[2] = rows[2][:8]
    with pytest.raises(PropagationError, match="not 9"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_counts_longer_allowances_and_refuses_a_wrong_one():
    """A height run again with the allowance 4 and 16 times as long counts 2 and 3 transients;
    a multiple that is no power of 4, or a tstop off the rule, fails."""
    rows = sweep_rows(HS, 0)
    rows[3] = row(HS[3], mult=4)
    rows[4] = row(HS[4], mult=16)
    _, _, n = replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)
    assert n == len(HS) + 1 + 2
    bad = [list(r) for r in rows]
    bad[3][7] = 2
    with pytest.raises(PropagationError, match="allowance multiple"):
        replay(bad, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)
    bad = [list(r) for r in rows]
    bad[3][8] = T2 + SETTLE
    with pytest.raises(PropagationError, match="tstop"):
        replay(bad, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_refuses_a_quiet_run_off_its_rail():
    """F5: h = 0 must keep the output within 1% of vdd of its rail."""
    rows = sweep_rows(HS, 0)
    rows[0] = row(0.0, dep=0.02)
    with pytest.raises(PropagationError, match="h = 0"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_refuses_an_output_not_back_at_the_end():
    """A run whose output has not come back inside half its clipped departure by tstop has no
    last crossing back: its width would be wrong."""
    rows = sweep_rows(HS, 0)
    rows[6][4] = QOUT - 0.5 * dep_of(HS[6]) - 0.01
    with pytest.raises(PropagationError, match="not back"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_replay_refuses_a_verdict_against_the_departure():
    rows = sweep_rows(HS, 0)
    rows[7][6] = 1.0 - rows[7][6]
    with pytest.raises(PropagationError, match="verdict"):
        replay(rows, HS, 0, VDD, T2, SETTLE, QOUT, VTHDEP)


def test_a_departure_under_the_floor_has_width_zero():
    """Under the floor the deck echoes no crossings and the width is 0; crossings echoed there,
    or none echoed well above the floor, fail."""
    hs = [0.0, 0.1]
    floor = propagation.DEP_FLOOR * VDD
    rows = [row(0.0, dep=0.0), row(0.1, dep=0.5 * floor)]
    runs, _, _ = replay(rows, hs, 0, VDD, T2, SETTLE, QOUT, VTHDEP)
    assert runs[hkey(0.1)].width == 0.0 and runs[hkey(0.0)].width == 0.0
    with pytest.raises(PropagationError, match="crossings measured"):
        replay([row(0.0, dep=0.0), row(0.1, dep=0.5 * floor, measured=True)], hs, 0, VDD, T2,
               SETTLE, QOUT, VTHDEP)
    with pytest.raises(PropagationError, match="crossings not measured"):
        replay([row(0.0, dep=0.0), row(0.1, dep=10 * floor, measured=False)], hs, 0, VDD, T2,
               SETTLE, QOUT, VTHDEP)


def test_point_ratio_judges_widths_only_at_peaks_of_20_mV():
    """Peak: half the bound is 2.5% or 10 mV; width: 2.5% or 1 ps, judged only where the direct
    peak is at least 20 mV. Just inside and just past each."""
    big = Run(1.0, 0.5, 0.5, 100e-12)
    assert point_ratio(big, 0.5 + 0.0124, 100e-12) < 1.0 < point_ratio(big, 0.5 + 0.0126, 100e-12)
    assert point_ratio(big, 0.5, 102.4e-12) < 1.0 < point_ratio(big, 0.5, 102.6e-12)
    small = Run(0.2, 0.03, 0.03, 10e-12)
    assert point_ratio(small, 0.03 + 0.0099, 10e-12) < 1.0 < point_ratio(small, 0.0401, 10e-12)
    assert point_ratio(small, 0.03, 10.9e-12) < 1.0 < point_ratio(small, 0.03, 11.1e-12)
    tiny = Run(0.1, 0.019, 0.019, 10e-12)
    assert point_ratio(tiny, 0.019, 50e-12) == 0.0


def _column(w, l, f, hs):
    c = Column(w, l)
    for h in hs:
        d = f(h)
        c.runs[hkey(h)] = Run(h, d, min(d, VTHDEP), 50e-12 if d >= 1e-3 else 0.0)
    return c


def test_axis_gathers_at_the_front_and_holds_half_the_bound():
    """A hinge at 0.9 V (steep below, clipped above) in one column, a gentle curve in another:
    the placed axis puts more heights within 50 mV of the hinge than in any other 100 mV, and
    every measured point is within half the bound of the interpolant afterwards."""
    hs = sorted({hkey(k * VDD / propagation.AXIS_GRID) for k in range(propagation.AXIS_GRID + 1)})
    cols = [_column(0.01, 0.001, dep_of, hs), _column(0.02, 0.001, lambda h: 0.05 * h, hs)]
    axis = place_axis(cols, [0.0, VDD], VDD)
    near = sum(1 for h in axis if 0.85 <= h <= 0.95)
    low = sum(1 for h in axis if 0.2 <= h <= 0.3)
    assert near > low and len(axis) < propagation.MAX_AXIS
    ratio, _ = propagation.axis_error(cols, axis)
    assert ratio <= 1.0


def test_axis_error_refuses_a_column_without_an_axis_height():
    c = _column(0.01, 0.001, dep_of, [0.0, 0.5, VDD])
    with pytest.raises(PropagationError, match="lacks axis heights"):
        propagation.axis_error([c], [0.0, 0.7, VDD])


def test_base_axes():
    """Widths double from the smallest slew to the first at or past the largest; loads the
    shipped load axis."""
    w, l = base_axes([0.01, 0.5, 5.0], [0.002, 0.0005, 0.008, 0.03, 0.1, 0.5, 2.2])
    assert w[0] == 0.01 and w[-1] == pytest.approx(5.12) and len(w) == 10
    assert l == [0.0005, 0.002, 0.008, 0.03, 0.1, 0.5, 2.2]
    w2, _ = base_axes([0.01, 0.04], [1, 2])
    assert w2 == [0.01, 0.02, 0.04]


def test_written_3d_table_in_liberty_order():
    """Values: one string per (index_1, index_2) pair, index_2 fastest, each over index_3."""
    v = np.arange(2 * 3 * 2, dtype=float).reshape(2, 3, 2)
    t = Table([[0.01, 0.02], [0.0, 0.5, 1.6], [0.001, 0.1]], v)
    lines = "\n".join(_table("propagated_noise_height_low", propagation_template_name(t), t, ""))
    assert 'propagated_noise_height_low ("propagation_template_2x3x2")' in lines
    assert 'index_3("0.001, 0.1")' in lines
    strings = lines.split("values(")[1]
    assert strings.index('"0, 1"') < strings.index('"2, 3"') < strings.index('"6, 7"')


def test_which_tables_a_build_asks_for():
    """None without --propagation; every input and both noise types with it alone; a named
    table only where the cell has that input."""
    from types import SimpleNamespace
    from stray_pulse.build import propagation_wanted
    inv, a21 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"
    infos = {inv: SimpleNamespace(inputs=["A"]), a21: SimpleNamespace(inputs=["A1", "A2", "B1"])}
    assert propagation_wanted(None, [inv, a21], infos) == set()
    assert len(propagation_wanted([], [inv, a21], infos)) == 8
    assert propagation_wanted(["A1:VH"], [inv, a21], infos) == {(a21, "A1", "VH")}
    assert propagation_wanted(["inv_8:A:VL"], [inv, a21], infos) == {(inv, "A", "VL")}


def test_height_axis_reaches_vdd_so_every_immunity():
    """S1: the axis starts at {0, vdd} and placement only adds heights, so it runs from 0 to vdd
    and reaches the arc's largest noise_immunity (an immunity is at most vdd: an entry that does
    not fail within the rails is written as vdd)."""
    hs = sorted({hkey(k * VDD / propagation.AXIS_GRID) for k in range(propagation.AXIS_GRID + 1)})
    axis = place_axis([_column(0.01, 0.001, dep_of, hs)], [0.0, VDD], VDD)
    assert axis[0] == 0.0 and axis[-1] == VDD and len(axis) > 2
    assert all(b > a for a, b in zip(axis, axis[1:]))


def _stand_in_columns(ctx, cell, case, jobs, load_last, counter, label, per_load=False):
    """run_columns without ngspice: a made-up cell whose front moves with width and load (near
    0.9 V); each job's heights are run, with its front bisection where asked."""
    out = {}
    for w, l, hs, fs in jobs:
        c = Column(w, l)

        def run(h):
            d = dep_of(h) * (1 + 10 * w) / (1 + 10 * l)
            c.runs[hkey(h)] = Run(h, d, min(d, VTHDEP), 50e-12 if d >= 1e-3 else 0.0)
            return d >= VTHDEP
        fails = [h for h in hs if run(h)]
        passes = [h for h in hs if h < min(fails, default=VDD + 1)]
        if fails and passes and fs:
            hp, hf = max(passes), min(fails)
            for _ in range(fs):
                m = (hp + hf) / 2
                hp, hf = (hp, m) if run(m) else (m, hf)
            c.front = (hp, hf)
        out[(w, l)] = c
        counter.runs += len(c.runs)
    return out


def test_every_axis_height_is_run_whatever_the_fill_count(monkeypatch):
    """Placement adds heights only while a fill pass remains to run them. With no fill pass
    allowed the axis stays {0, vdd}, the table is built from runs at every axis height of every
    grid column (no missing run), and the axis' miss is reported (above half the bound) for the
    build to judge; with one allowed, the placed heights are run before the table is built."""
    from types import SimpleNamespace
    monkeypatch.setattr(propagation, "run_columns", _stand_in_columns)
    monkeypatch.setattr(propagation, "threshold_departure", lambda ctx, case: VTHDEP)
    monkeypatch.setattr(propagation, "MAX_PASSES", 1)
    ctx = SimpleNamespace(vdd=VDD, t_si=lambda t: t * 1e-9, t_lib=lambda t: t / 1e-9,
                          runner=SimpleNamespace(log=lambda s: None))
    case = SimpleNamespace(pin="A", noise="VL", quiet_out=QOUT, state={})
    cell = SimpleNamespace(short="x")
    monkeypatch.setattr(propagation, "MAX_FILLS", 0)
    pt = propagation.build_table(ctx, cell, case, [0.01, 0.04], [0.001, 0.01])
    assert pt.fills == 0 and pt.height.axes[1] == [0.0, VDD] and pt.axis_ratio > 2.0
    monkeypatch.setattr(propagation, "MAX_FILLS", 1)
    pt = propagation.build_table(ctx, cell, case, [0.01, 0.04], [0.001, 0.01])
    assert pt.fills == 1 and len(pt.height.axes[1]) > 5 and pt.axis_ratio <= 1.0
