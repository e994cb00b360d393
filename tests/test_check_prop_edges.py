"""The own check of the propagated-noise tables (architecture, Own checks; Propagated noise;
design review F2, F8, S1) at its edges: each tolerance of the replayed record (quiet run, height,
width, window, end of run, crossings) just inside and just past, the threshold the check clips
at against the Liberty's and the tables', and missing or garbled groups, points and records,
each a CheckError naming its reason."""
from pathlib import Path

import numpy as np
import pytest

from stray_pulse import check_propagated as cp
from stray_pulse.check_propagated import PropDirect, PropPoint, PropTable
from stray_pulse.checkrun import CheckError, LibUnits, NoiseArc
from stray_pulse.corner import Corner
from stray_pulse.deck import EntryResult
from stray_pulse.kit import Kit
from stray_pulse.table import Table

CASES = Path(__file__).parent / "cases"
CLASSES = CASES / "noise_classes.toml"
PROP_LIB = CASES / "prop_inv_8_check.lib"
CELL = "sky130_fd_sc_hd__inv_8"
CORNER = Corner.parse("ss_125C_1v60")
UNITS = LibUnits(1e-9, 1e-12, 1.0, 1.6, 50.0, 50.0)
TSTOP = 10 * 2e-12 + 2 * 0.1e-9 + 2 * 0.1e-9 + 0.5e-9     # w = 0.1 ns, first allowance: 0.92 ns


def arc(noise="VL"):
    """inv_8 A->Y: VL (A quiet low) has Y quiet high, VH has Y quiet low."""
    return NoiseArc(CELL, "A", "Y", noise, {}, ["A"], 1 if noise == "VL" else 0)


def point(noise="VL", key="p"):
    return PropPoint(key, arc(noise), 0.1e-9, 0.9, 5e-15)


def records(p, dep=0.25, width=60e-12, end_dep=0.001):
    """A correct deck's echo at the first allowance: the quiet run on the rail, run 1 departing
    `dep` toward the other rail, crossing at half of it 0.8 w after the pulse start (20 ps), back
    to `end_dep` by tstop."""
    q, sgn = (1.6, -1.0) if p.arc.out_quiet else (0.0, 1.0)
    meas = {}
    for n, d in ((0, 0.0), (1, dep)):
        xed = 1.0 if n and min(d, 0.8) >= 0.02 else 0.0
        ta = 20e-12 + 0.8 * p.w_s if xed else 0.0
        meas.update({f"h_{n}": p.h_v if n else 0.0, f"w_{n}": p.w_s, f"tstop_{n}": TSTOP,
                     f"tend_{n}": TSTOP, f"ext_{n}": q + sgn * d,
                     f"vend_{n}": q + sgn * (end_dep if n else 0.0), f"ta_{n}": ta,
                     f"tb_{n}": ta + width if xed else 0.0, f"xed_{n}": xed})
    return meas


# -- each tolerance of replay_prop, just inside and just past -----------------------------------
CROSSED = {"xed_1": 1.0, "ta_1": 100e-12, "tb_1": 160e-12}
EDGES = [
    # the quiet run within 1% of vdd (16 mV) of its rail (F5), at its extreme and at its end
    ("VL", {}, {"ext_0": 1.6 - 0.0159}, None),
    ("VL", {}, {"ext_0": 1.6 - 0.0161}, "the quiet run"),
    ("VH", {}, {"ext_0": 0.0159}, None),
    ("VH", {}, {"ext_0": 0.0161}, "the quiet run"),
    ("VL", {}, {"vend_0": 1.6 + 0.0159}, None),                 # ends past the rail outward
    ("VL", {}, {"vend_0": 1.6 + 0.0161}, "the quiet run"),
    # the height run: 2e-5 of 0.9 V plus 1 nV = 18.001 uV; the quiet run's h = 0 within 1 nV
    ("VL", {}, {"h_1": 0.9 + 17.9e-6}, None),
    ("VL", {}, {"h_1": 0.9 - 18.1e-6}, "ran height 0.899982 V"),
    ("VL", {}, {"h_0": 0.99e-9}, None),
    ("VL", {}, {"h_0": -1.01e-9}, "ran height"),
    # the width run: 2e-5 of 0.1 ns = 2 fs (no absolute slack: 1 ps is 10% of a 10 ps width)
    ("VL", {}, {"w_1": 0.1e-9 * (1 + 1.9e-5)}, None),
    ("VL", {}, {"w_1": 0.1e-9 * (1 + 2.1e-5)}, "ran width"),
    ("VL", {}, {"w_0": 0.1e-9 * (1 - 2.1e-5)}, "ran width"),
    ("VL", {}, {"w_1": 0.1e-9 + 0.5e-12}, "ran width"),          # passed under a 1 ps slack
    # the window: 2e-5 of 0.92 ns plus 1 ps = 1.0184 ps, with the run reaching it
    ("VL", {}, {"tstop_1": TSTOP + 1.01e-12, "tend_1": TSTOP + 1.01e-12}, None),
    ("VL", {}, {"tstop_1": TSTOP + 1.03e-12, "tend_1": TSTOP + 1.03e-12}, "window"),
    ("VL", {}, {"tstop_0": TSTOP - 1.01e-12, "tend_0": TSTOP - 1.01e-12}, None),
    ("VL", {}, {"tstop_0": TSTOP - 1.03e-12, "tend_0": TSTOP - 1.03e-12}, "window"),
    # the run reached its tstop: to within 2e-5 of it
    ("VL", {}, {"tend_1": TSTOP * (1 - 1.9e-5)}, None),
    ("VL", {}, {"tend_1": TSTOP * (1 - 2.1e-5)}, "ended at"),
    # the crossing flag follows the clipped departure against 20 mV, outside a band of 2e-5 vdd
    ("VL", {"dep": 0.02 - 31e-6}, CROSSED, None),
    ("VL", {"dep": 0.02 - 33e-6}, CROSSED, "does not follow"),
    ("VL", {"dep": 0.02 + 31e-6}, {"xed_1": 0.0, "ta_1": 0.0, "tb_1": 0.0}, None),
    ("VL", {"dep": 0.02 + 33e-6}, {"xed_1": 0.0, "ta_1": 0.0, "tb_1": 0.0}, "does not follow"),
    # the quiet level (15 mV off) inside the half level of the clipped departure
    ("VL", {"dep": 0.0301}, {"ext_0": 1.6 - 0.015}, None),
    ("VL", {"dep": 0.0299}, {"ext_0": 1.6 - 0.015}, "no width can be measured"),
    # come back inside the half level (0.125 V of a 0.25 V departure) by tstop
    ("VL", {}, {"vend_1": 1.6 - 0.1249}, None),
    ("VL", {}, {"vend_1": 1.6 - 0.1251}, "not come back"),
    # crossings after the pulse start (10 tmax = 20 ps, to 1e-6) and before the end of the run
    ("VL", {}, {"ta_1": 20e-12 * (1 - 0.9e-6)}, None),
    ("VL", {}, {"ta_1": 20e-12 * (1 - 1.1e-6)}, "not in order"),
    ("VL", {}, {"tb_1": TSTOP}, None),
    ("VL", {}, {"tb_1": TSTOP * (1 + 1e-9)}, "not in order"),
]


@pytest.mark.parametrize("noise, shape, changes, match", EDGES)
def test_replay_tolerances_just_inside_and_just_past(noise, shape, changes, match):
    """A record changed just inside a tolerance of replay_prop replays; one just past it is a
    CheckError naming the entry, the run and the reason."""
    p = point(noise)
    meas = records(p, **shape) | changes
    if match is None:
        assert cp.replay_prop(p, UNITS, 0, meas).threshold_v == pytest.approx(0.8)
    else:
        with pytest.raises(CheckError, match=rf"^p run [01]: .*{match}"):
            cp.replay_prop(p, UNITS, 0, meas)


# -- the threshold: the direct runs', the deck's, the Liberty header's and the tables' ----------
def test_direct_threshold_against_the_liberty():
    """prop_findings takes a direct run only at the Liberty's threshold departure (0.8 V):
    within 2e-5 of it plus 1 nV (16.001 uV) it is judged, past it on either side a CheckError."""
    axes = [[0.01, 1.0], [0.0, 1.6], [0.0005, 0.05]]
    pt = PropTable(arc(), Table(axes, np.full((2, 2, 2), 0.3)),
                   Table(axes, np.full((2, 2, 2), 0.1)), UNITS)
    for thr in (0.8 + 15.9e-6, 0.8 - 15.9e-6):
        peak, _ = cp.prop_findings(pt, 0.5, 0.8, 0.01, "t", PropDirect(0.3, thr, 0.1e-9))
        assert peak.ok
    for thr in (0.8 + 16.1e-6, 0.8 - 16.1e-6, 0.48):
        with pytest.raises(CheckError, match=r"direct threshold departure .* is not the "
                                             r"Liberty's 0.8 V"):
            cp.prop_findings(pt, 0.5, 0.8, 0.01, "t", PropDirect(0.3, thr, 0.1e-9))


def test_deck_clips_at_the_liberty_threshold_of_its_output_edge(monkeypatch):
    """The deck's THR_DEP is the header's threshold for the output's edge: output_threshold_
    pct_fall 70 for Y quiet high (VL: 1.6 - 1.12 = 0.48 V), _rise 40 for Y quiet low (VH:
    0.64 V), and the replayed direct run carries the same."""
    units = LibUnits(1e-9, 1e-12, 1.0, 1.6, 40.0, 70.0)
    seen = {}

    class Capture:
        workers = 1

        def run(self, spec):
            seen[spec.globals["SIGN"]] = spec.globals["THR_DEP"]
            return {e.key: EntryResult(e.key, True, records(p)) for e in spec.entries}
    for noise, sign, thr in (("VL", "1", 0.48), ("VH", "-1", 0.64)):
        p = point(noise)
        out = cp.run_prop_points(Kit(), CORNER, Capture(), units, "t", [p])
        assert float(seen[sign]) == pytest.approx(thr) and out["p"].threshold_v == \
            pytest.approx(thr)


def _variant(tmp_path, old, new):
    text = PROP_LIB.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def _read(path):
    return cp.read_prop_tables(path, CORNER, CLASSES)


@pytest.mark.parametrize("attr, pct, match", [
    # height_low (Y quiet high) reaches 0.8 V: clipped at 50%; 49.99% clips at 0.80016 V
    ("output_threshold_pct_fall", "49.99", None),
    ("output_threshold_pct_fall", "50.01", r"height_low: a height of 0.8 V is past the threshold "
                                           r"departure 0.79984 V of output_threshold_pct_fall = "
                                           r"50.01"),
    ("output_threshold_pct_fall", "70", r"height_low: .* departure 0.48 V"),
    # height_high (Y quiet low) reaches 0.553 V, 34.5625% of 1.6 V
    ("output_threshold_pct_rise", "34.57", None),
    ("output_threshold_pct_rise", "34.56", r"height_high: a height of 0.553 V is past the "
                                           r"threshold departure 0.55296 V of "
                                           r"output_threshold_pct_rise = 34.56"),
])
def test_tables_clipped_at_another_threshold_than_the_header(tmp_path, attr, pct, match):
    """A header threshold whose departure lies under the tables' largest height is a CheckError
    at reading (the tables were clipped at another threshold, design review S1); one just above
    it reads."""
    path = _variant(tmp_path, f"{attr} : 50;", f"{attr} : {pct};")
    if match is None:
        assert len(_read(path)[1]) == 2
    else:
        with pytest.raises(CheckError, match=match):
            _read(path)


# -- missing or garbled groups, points and records ---------------------------------------------
def _cut(text, start, end):
    """The text without the part from the line that opens `start` to the one that opens `end`."""
    return text[:text.index(start)] + text[text.index(end):]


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
     "0 propagated_noise_height_low groups, not one"),
    ("a file cut short", lambda t: t[:len(t) // 2], "does not parse as Liberty"),
]


@pytest.mark.parametrize("what, edit, match", GARBLES, ids=[g[0] for g in GARBLES])
def test_garbled_or_missing_group(tmp_path, what, edit, match):
    """Each garbled or missing propagated group (beyond those of test_verify_prop) fails at
    reading with a CheckError naming the group and the reason, never another error."""
    path = tmp_path / "garbled.lib"
    path.write_text(edit(PROP_LIB.read_text()))
    with pytest.raises(CheckError, match=match):
        _read(path)


class Answering:
    """A stand-in runner that answers the entries `answer(keys)` names, each with a record
    edited by `edit`."""
    workers = 1

    def __init__(self, answer, edit=lambda m: m):
        self.answer, self.edit = answer, edit

    def run(self, spec):
        by_key = {e.key: e for e in spec.entries}
        return {k: EntryResult(k, True, self.edit(records(point(key=k))))
                for k in self.answer(list(by_key))}


def _two_points(runner):
    return cp.run_prop_points(Kit(), CORNER, runner, UNITS, "t",
                              [point(key="a"), point(key="b")])


def test_deck_returning_fewer_or_other_points():
    """A deck that returns both points is replayed; one that returns one of two, or a third it
    was not given, fails the check naming the count."""
    assert set(_two_points(Answering(lambda keys: keys))) == {"a", "b"}
    with pytest.raises(CheckError, match="the deck returned 1 of 2 points; none for b$"):
        _two_points(Answering(lambda keys: keys[:1]))
    with pytest.raises(CheckError, match="the deck returned 3 of 2 points; c not asked for$"):
        _two_points(Answering(lambda keys: keys + ["c"]))
    with pytest.raises(CheckError, match="2 of 2 points; none for b; c not asked for$"):
        _two_points(Answering(lambda keys: keys[:1] + ["c"]))


@pytest.mark.parametrize("name", [f"{r}_{n}" for n in (0, 1) for r in cp.PROP_RECORD])
def test_record_missing_a_field(name):
    """A deck whose entry came back without one field of PROP_RECORD, in either run, fails the
    check naming the entry, the run and the field."""
    def drop(meas):
        del meas[name]
        return meas
    with pytest.raises(CheckError, match=rf"a: run {name[-1]} left no '{name}' record"):
        _two_points(Answering(lambda keys: keys, drop))
