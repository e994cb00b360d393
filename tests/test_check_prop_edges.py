# ------------------------------------------------------------------------------------------
# test_check_prop_edges.py  Propagated-noise check at its edges
# ------------------------------------------------------------------------------------------
import re
from contextlib import contextmanager
from pathlib import Path

import pytest

from stray_pulse import check_immunity as ci, check_propagated as cp
from stray_pulse.checkrun import CheckError, NoiseArc
from stray_pulse.corner import Corner
from stray_pulse.deck import Runner
from stray_pulse.pipe import TranFailed

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"
PROP_LIB = CASES / "prop_inv_8_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = Corner.parse("ss_125C_1v60")
VDD = 1.6
PS = 1e-12


def arc(noise="VL"):
    """inv_8 A->Y: VL (A quiet low) has Y quiet high, VH has Y quiet low."""
    return NoiseArc(CELL, "A", "Y", noise, {}, ["A"], 1 if noise == "VL" else 0)


# the width of one run: width_of
def crossing(peak=0.2, j1=30, j2=70, n=200, da=(0.4, 0.6, 0.8), db=(0.7, 0.55, 0.35)):
    """Crossing samples 1 ps apart, at 29-31 ps (da) and 69-71 ps (db), in units of the peak: half
    the peak at 29 + 0.1/0.2 = 29.5 ps and 70 + 0.05/0.2 = 70.25 ps, a width of 40.75 ps."""
    v = {"nn": n, "j1": j1, "j2": j2, "ia": min(max(j1, 1), n - 2), "ib": min(max(j2, 1), n - 2)}
    for k in range(3):
        v |= {f"ta{k}": (29 + k) * PS, f"da{k}": da[k] * peak,
              f"tb{k}": (69 + k) * PS, f"db{k}": db[k] * peak}
    return v


def test_width_between_samples():
    """The crossings of half the peak interpolated between the samples either side: 40.75 ps."""
    w, why = cp.width_of(crossing(), 0.2, 0.001, 20 * PS)
    assert w == pytest.approx(40.75 * PS, rel=1e-12) and why == ""


def test_half_level_one_sample_past_the_sampled_one():
    """The half level of the interpolated peak one sample past j1 or before j2 (0.49 there) is
    found in the next pair, 30.032258 ps, or the one before, 69.952381 ps; two samples past
    (0.49 and 0.495) is a CheckError, never a guess."""
    w, _ = cp.width_of(crossing(da=(0.4, 0.49, 0.8)), 0.2, 0.001, 20 * PS)
    assert w == pytest.approx((70.25 - 30.032258) * PS, rel=1e-6)
    w, _ = cp.width_of(crossing(db=(0.7, 0.49, 0.35)), 0.2, 0.001, 20 * PS)
    assert w == pytest.approx((69.952381 - 29.5) * PS, rel=1e-6)
    with pytest.raises(CheckError, match="more than one sample past .* first crossing"):
        cp.width_of(crossing(da=(0.4, 0.49, 0.495)), 0.2, 0.001, 20 * PS)
    with pytest.raises(CheckError, match="more than one sample past .* last crossing"):
        cp.width_of(crossing(db=(0.495, 0.49, 0.35)), 0.2, 0.001, 20 * PS)


@pytest.mark.parametrize("d_end, j2, ok", [
    (0.0999, 70, True), (0.1, 70, False),      # back past the half level (0.1 V) by the end
    (0.001, 198, True), (0.001, 199, False),   # the last sample past it is not the run's last
])
def test_back_past_the_half_level_by_the_end(d_end, j2, ok):
    """An output not back past its half level by the end gives no width, saying why."""
    v = crossing(j2=j2)
    if j2 == 199:
        v["ib"] = 198
    w, why = cp.width_of(v, 0.2, d_end, 20 * PS)
    if ok:
        assert w is not None
    else:
        assert w is None and "not back past the half level 0.1 V" in why


@pytest.mark.parametrize("changes, t_start, match", [
    ({"j1": 1, "ia": 1}, 20 * PS, None),
    ({"j1": 0, "ia": 1}, 20 * PS, "starts past its half level"),
    ({}, 29.5 * PS, None),                                    # the crossing at the pulse start
    ({}, 29.5 * PS * (1 + 2e-9), "not in order after the pulse start"),
    ({"j1": 71}, 20 * PS, "garbled"),                         # j1 after j2
    ({"ia": 31}, 20 * PS, "garbled"),                         # samples not the ones j1 names
])
def test_crossing_rules(changes, t_start, match):
    v = crossing() | changes
    if match is None:
        assert cp.width_of(v, 0.2, 0.001, t_start)[0] > 0
    else:
        with pytest.raises(CheckError, match=match):
            cp.width_of(v, 0.2, 0.001, t_start)


def test_width_of_a_missing_value_or_no_peak():
    v = crossing()
    del v["db2"]
    with pytest.raises(CheckError, match="printed no 'db2'"):
        cp.width_of(v, 0.2, 0.001, 20 * PS)
    with pytest.raises(CheckError, match="no width of a peak of 0 V"):
        cp.width_of(crossing(), 0.0, 0.0, 20 * PS)


# the transient and its counted windows
@pytest.mark.parametrize("noise, pe", [("VL", "let pe = -1 * (v(y) - 1.6)"),
                                       ("VH", "let pe = 1 * (v(y) - 0.0)")])
def test_width_tran_text(noise, pe):
    """check_immunity's alters and window, the vectors made by `let` before the values, and one
    print of scalars only (a vector in the print breaks it), none of them pe, pos or ii."""
    t = cp.width_tran(arc(noise), VDD, 0.1e-9, 5e-15, 0.9, 16)
    base = ci.tran_of(arc(noise), VDD, 0.1e-9, 5e-15, 0.9, 16)
    assert (t.alters, t.tstop, t.tmax) == (base.alters, base.tstop, base.tmax)
    block = t.block()
    ext = "let ext = " + dict(base.values)["ext"]
    assert block.index(pe) < block.index("let pos = pe gt hs") < block.index(ext)
    shown = block[[n for n, x in enumerate(block) if x.startswith("print ")][-1]].split()[1:]
    names = [n for n, _ in t.values]
    assert shown == ["sp_tend"] + names and not {"pe", "pos", "ii", "hs"} & set(names)
    assert {"nn", "j1", "j2", "ia", "ib", "ta0", "ta2", "db1"} <= set(names)
    assert "let ta0 = time[ia-1]" in block and "let db2 = pe[ib+1]" in block


def run_values(tran, peak, d_end):
    """A VL run's values: extreme 1.6 - peak with symmetric neighbours, the input at the pulse's
    height, end departure d_end, and crossing()'s samples."""
    _, q, _, _, _, vp, _, _ = (float(x) for x in re.search(r"\[ (.*) \]", tran.alters[1]).group(1)
                               .split())
    h = vp - q
    tx = 50 * PS
    v = {"ext": VDD - peak, "vend": VDD - d_end, "vin": h, "kx": 50, "kl": 49, "kr": 51,
         "yl": VDD - peak + 0.01, "yr": VDD - peak + 0.01, "tl": tx - PS, "tx": tx,
         "tr": tx + PS, "tend": tran.tstop} | crossing(peak)
    assert set(v) >= {n for n, _ in tran.values}
    return v


class ScriptedSession:
    """Answers VL transients from (peak, end departure), "fail" or "short"; records each window's
    allowance."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.allows = []

    def run(self, tran):
        t0, _, t2, _, tmx = ci.window(0.1e-9, 2)
        self.allows.append(round((tran.tstop - t2) / 0.1e-9))
        a = self.answers.pop(0)
        if a == "fail":
            raise TranFailed("t: ngspice: timestep too small")
        if a == "short":
            v = run_values(tran, 0.2, 0.001)
            del v["tb1"]
            return v
        return run_values(tran, *a)


def runs(answers):
    s = ScriptedSession(answers)
    return s, cp.PropRuns(s, arc("VL"), VDD, "t")


def test_windows_are_counted():
    """An output not back past 0.1 V of a 0.2 V peak runs again in windows of 2, 16, 128, 1024
    widths and fails after the last; under the floor, back by half the peak is enough."""
    s, r = runs([(0.2, 0.15), (0.2, 0.05)])
    got = r.run(0.1e-9, 5e-15, 0.9, cp.PROP_WIDTH_FLOOR_V)
    assert got.peak_v == pytest.approx(0.2) and got.width_s == pytest.approx(40.75 * PS)
    assert s.allows == [2, 16]
    s, r = runs([(0.2, 0.15)] * 4)
    with pytest.raises(CheckError, match=r"t w=1e-10 s .* h=0.9 V: the output has not come back "
                                         r"after 1024 widths \(departure 0.15 V at the end"):
        r.run(0.1e-9, 5e-15, 0.9, cp.PROP_WIDTH_FLOOR_V)
    assert s.allows == [2, 16, 128, 1024]
    s, r = runs([(0.0199, 0.0099)])
    got = r.run(0.1e-9, 5e-15, 0.9, cp.PROP_WIDTH_FLOOR_V)
    assert got.width_s is None and got.peak_v == pytest.approx(0.0199) and s.allows == [2]
    s, r = runs([(0.0199, 0.0099)])
    assert r.run(0.1e-9, 5e-15, 0.9, 0.16e-3).width_s is not None      # a fit run's floor


def test_failed_or_short_run_fails():
    """A transient failed after its retries, or short of values, fails naming the point."""
    with pytest.raises(CheckError, match="h=0.9 V: t: ngspice: timestep too small"):
        runs(["fail"])[1].run(0.1e-9, 5e-15, 0.9, cp.PROP_WIDTH_FLOOR_V)
    with pytest.raises(CheckError, match=r"printed \d+ of the \d+ values asked, no tb1"):
        runs(["short"])[1].run(0.1e-9, 5e-15, 0.9, cp.PROP_WIDTH_FLOOR_V)


# a column that cannot be searched is named
def test_column_whose_search_fails_is_named(tmp_path, monkeypatch):
    """A quiet run (h = 0) 20 mV off the rail fails naming the table, column and reason."""
    class Quiet:
        def peak(self, w, c, h):
            if h == 0.0:
                raise CheckError("the quiet run (h = 0) departs 0.02 V from the rail")
            return 0.5 * h

        def run(self, w, c, h, floor):
            raise AssertionError("no run before the search")

    @contextmanager
    def fake_open(kit, corner, runner, pt, label):
        yield Quiet()
    monkeypatch.setattr(cp, "open_runs", fake_open)
    runner = Runner(tmp_path / "build", "test", workers=1)
    with pytest.raises(CheckError, match=r"inv_8 A->Y propagated_noise_height_\w+ column w=\S+ "
                                         r"ns load=\S+ pf: the quiet run"):
        cp.check_propagated_unseen(PROP_LIB, None, CORNER, runner, CLASSES)


# missing or garbled groups
def _read(path):
    return cp.read_prop_tables(path, CORNER, CLASSES)


def _cut(text, start, end):
    """The text without the part from the line that opens `start` to the one that opens `end`."""
    return text[:text.index(start)] + text[text.index(end):]


@pytest.mark.parametrize("attr, pct", [("output_threshold_pct_fall", "70"),
                                       ("output_threshold_pct_rise", "34.56")])
def test_header_threshold_no_longer_clips(tmp_path, attr, pct):
    """Heights are not clipped at the header's output threshold: a threshold departure under the
    largest heights (0.48 V against 0.8 V, 0.55296 V against 0.553 V) reads."""
    text = PROP_LIB.read_text()
    assert text.count(f"{attr} : 50;") == 1
    path = tmp_path / "threshold.lib"
    path.write_text(text.replace(f"{attr} : 50;", f"{attr} : {pct};"))
    assert len(_read(path)[1]) == 2


HIGH_W = "                propagated_noise_width_high ("
LOW_H = "                propagated_noise_height_low ("
LOW_W = "                propagated_noise_width_low ("
GARBLES = [
    ("a group twice", lambda t: t[:t.index(LOW_H)] + t[t.index(HIGH_W):t.index(LOW_H)] +
     t[t.index(LOW_H):], "2 propagated_noise_width_high groups, not one"),
    ("no template named", lambda t: t.replace('propagated_noise_height_low ("propagation_'
                                              'template_3x4x2")', "propagated_noise_height_low ()"),
     "propagated_noise_height_low: no template named"),
    ("no index_3", lambda t: t[:t.index(LOW_W)] + t[t.index(LOW_W):].replace(
        'index_3("0.0005, 0.05");', "", 1), "propagated_noise_width_low: no index_3"),
    ("no values", lambda t: _cut(t, '                    values("0, 0", \\\n                 '
                                    '          "0.0105', '                }\n' + LOW_W),
     "propagated_noise_height_low: no values"),
    ("a value nan", lambda t: t.replace('"0.642, 0.388"', '"0.642, nan"'),
     "propagated_noise_height_low: a table value is not a finite number"),
    ("no propagated group", lambda t: _cut(t, "                propagated_noise_height_high (",
                                           "                related_pin"),
     "no propagated_noise tables"),
    ("a file cut short", lambda t: t[:len(t) // 2], "does not parse as Liberty"),
]


@pytest.mark.parametrize("what, edit, match", GARBLES, ids=[g[0] for g in GARBLES])
def test_garbled_or_missing_group(tmp_path, what, edit, match):
    """A garbled or missing group (beyond test_verify_prop's) is a CheckError naming it."""
    path = tmp_path / "garbled.lib"
    path.write_text(edit(PROP_LIB.read_text()))
    with pytest.raises(CheckError, match=match):
        _read(path)
