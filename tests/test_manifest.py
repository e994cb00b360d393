# ------------------------------------------------------------------------------------------
# test_manifest.py  The manifest check on case and committed Liberty
# ------------------------------------------------------------------------------------------
import shutil
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from stray_pulse import manifest as mf
from stray_pulse.build import SPEC_CELLS
from stray_pulse.kit import Kit, cut_group
from stray_pulse.liberty import LibertyError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MANIFEST = CASES / "manifest.toml"
TT, SS = "tt_025C_1v80", "ss_125C_1v60"
INV, A21 = "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"
A22 = "sky130_fd_sc_hd__a22oi_2"


@pytest.fixture(scope="module")
def committed():
    return mf.load(MANIFEST)


def case_text(corner):
    return (CASES / f"manifest_{corner}.lib").read_text()


def libs_from(tmp_path, ss_text=None, tt_text=None):
    """The two small case Liberty files, the ss one replaced by ss_text when given."""
    out = {}
    for corner, text in ((TT, tt_text), (SS, ss_text)):
        p = tmp_path / f"{corner}.lib"
        p.write_text(text if text is not None else case_text(corner))
        out[corner] = p
    return out


def drop_table(text, cell, related_pin, table):
    """The Liberty text without `table` of the cell's timing group of related_pin."""
    lines = text.splitlines()
    c = next(i for i, l in enumerate(lines) if f'cell ("{cell}")' in l)
    r = next(i for i in range(c, len(lines)) if f'related_pin : "{related_pin}";' in lines[i])
    t = max(i for i in range(c, r) if lines[i].strip().startswith(f"{table} ("))
    indent = lines[t][: len(lines[t]) - len(lines[t].lstrip())]
    end = next(i for i in range(t, r) if lines[i] == indent + "}")
    return "\n".join(lines[:t] + lines[end + 1:]) + "\n"


def drop_cell(text, cell):
    return text.replace(cut_group(text, "cell", cell), "")


# the check on the CI subset

def test_complete_case_files_pass_ci_subset(tmp_path, committed):
    """The two case files hold every entry of the CI subset: no gap, PASS."""
    res = mf.check(committed, libs_from(tmp_path), [], "ci")
    assert res.checked == 142 and res.gaps == [] and res.ok and res.verdict == "PASS"


@pytest.mark.parametrize("cell, pin, table", [(A21, "B1", "cell_fall"),
                                              (INV, "A", "rise_transition"),
                                              (A21, "A2", "noise_immunity_low")])
def test_removed_table_fails(tmp_path, committed, cell, pin, table):
    """One table taken out of the written ss Liberty is one gap, named, not excused."""
    res = mf.check(committed, libs_from(tmp_path, drop_table(case_text(SS), cell, pin, table)),
                   [], "ci")
    assert not res.ok and res.verdict == "FAIL"
    assert [(g.entry.corner, g.entry.cell, g.entry.related_pin, g.entry.name) for g in res.gaps] \
        == [(SS, cell, pin, table)]
    g = res.gaps[0]
    assert g.excused_by is None and g.reason == f"no {table} group"
    assert g.entry.label() == f"{SS} {cell} {pin}->Y combinational negative_unate {table}"


def test_left_out_cell_on_pending_passes(tmp_path, committed):
    """a21oi_1 left out of ss and listed as .../present: its 31 entries are gaps, each excused by
    that row (12 NLDM, 9 capacitances, 4 voltage references, 6 noise_immunity tables)."""
    row = mf.present_row(A21, SS)
    assert row == "stray-pulse:liberty:sky130_fd_sc_hd__a21oi_1/ss_125C_1v60/present"
    libs = libs_from(tmp_path, drop_cell(case_text(SS), A21))
    res = mf.check(committed, libs, [f"{row}  not built yet: test row"], "ci")
    assert res.ok and len(res.gaps) == 12 + 9 + 4 + 6
    assert {g.excused_by for g in res.gaps} == {row}
    assert {(g.entry.corner, g.entry.cell) for g in res.gaps} == {(SS, A21)}


@pytest.mark.parametrize("rows", [[], [mf.present_row(A21, TT)], ["# " + mf.present_row(A21, SS)],
                                  [mf.present_row(INV, SS)]])
def test_left_out_cell_not_listed_fails(tmp_path, committed, rows):
    """The same left-out cell with no row, the other corner's row, a commented row or another
    cell's row fails."""
    libs = libs_from(tmp_path, drop_cell(case_text(SS), A21))
    res = mf.check(committed, libs, rows, "ci")
    assert not res.ok and len(res.unexcused) == 31


def test_listed_but_present_cell_with_missing_table_fails(tmp_path, committed):
    """The .../present row excuses only a cell that is left out: a21oi_1 present with a table
    missing still fails, though its row is on pending."""
    libs = libs_from(tmp_path, drop_table(case_text(SS), A21, "B1", "cell_fall"))
    res = mf.check(committed, libs, [mf.present_row(A21, SS)], "ci")
    assert not res.ok and [g.excused_by for g in res.gaps] == [None]


def test_own_row_excuses_nothing(tmp_path, committed):
    """An own row (req4-noise-tolerance) is recorded on the gap but never makes the check pass."""
    libs = libs_from(tmp_path, drop_table(case_text(SS), INV, "A", "noise_immunity_high"))
    res = mf.check(committed, libs, ["req4-noise-tolerance  not built yet"], "ci")
    assert not res.ok and [g.own_row for g in res.gaps] == ["req4-noise-tolerance"]


@pytest.mark.parametrize("old, new", [("negative_unate", "positive_unate"),
                                      ("combinational", "three_state_enable")])
def test_timing_group_matched_by_sense_and_type(tmp_path, committed, old, new):
    """A timing group of pin A1 with the other sense or another timing_type is not the arc: all
    six tables of a21oi_1 A1 at ss are gaps."""
    text = case_text(SS)
    a1 = text.index('related_pin : "A1";', text.index(f'cell ("{A21}")'))
    at = text.index(old, a1)
    res = mf.check(committed, libs_from(tmp_path, text[:at] + new + text[at + len(old):]), [], "ci")
    assert not res.ok
    assert sorted(g.entry.name for g in res.gaps) == sorted(
        ["cell_rise", "cell_fall", "rise_transition", "fall_transition",
         "noise_immunity_high", "noise_immunity_low"])
    assert {(g.entry.cell, g.entry.related_pin) for g in res.gaps} == {(A21, "A1")}
    assert res.gaps[0].reason.startswith("no timing group")


def test_two_timing_groups_of_one_arc_fail(tmp_path, committed):
    """inv_8's one timing group written twice: each of its six tables is a gap (two, not one)."""
    lines = case_text(SS).splitlines()
    c = next(i for i, l in enumerate(lines) if f'cell ("{INV}")' in l)
    start = next(i for i in range(c, len(lines)) if "timing () {" in lines[i])
    end = next(i for i in range(start, len(lines)) if lines[i] == "            }")
    doubled = "\n".join(lines[:end + 1] + lines[start:]) + "\n"
    res = mf.check(committed, libs_from(tmp_path, doubled), [], "ci")
    assert not res.ok and len(res.gaps) == 6
    assert {g.entry.cell for g in res.gaps} == {INV}
    assert res.gaps[0].reason.startswith("2 of timing group")


@pytest.mark.parametrize("values, present", [('values("");', False), ('values("0.1, nan");', False),
                                             ('values("0.1, 0.2");', True)])
def test_table_needs_finite_values(tmp_path, committed, values, present):
    """A table group with no values or a non-finite one is a gap; two finite numbers are present."""
    text = case_text(SS)
    c = text.index(f'cell ("{INV}")')
    t = text.index("cell_rise (", c)
    v0 = text.index("values(", t)
    v1 = text.index(");", v0) + 2
    res = mf.check(committed, libs_from(tmp_path, text[:v0] + values + text[v1:]), [], "ci")
    assert res.ok is present
    if not present:
        assert [(g.entry.cell, g.entry.name) for g in res.gaps] == [(INV, "cell_rise")]


@pytest.mark.parametrize("old, new, present", [
    ("capacitance : 0.002;", "capacitance : 0;", False),          # zero stands in for no value
    ("capacitance : 0.002;", "capacitance : 1e-09;", True),       # just above zero
    ('input_voltage : "inv_8_A";', 'input_voltage : "inv_8_Q";', False),   # no such group
    ("vil : 0.6;", "vil : nan;", False),
])
def test_pin_attributes(tmp_path, committed, old, new, present):
    """inv_8 A: a capacitance must be a positive number, an input_voltage reference must name a
    library-level group with finite vil and vih (the first occurrence in the file is changed)."""
    text = case_text(SS)
    assert old in text
    res = mf.check(committed, libs_from(tmp_path, text.replace(old, new, 1)), [], "ci")
    assert res.ok is present
    if not present:
        assert len(res.gaps) == 1 and res.gaps[0].entry.pin == "A"


# unreadable inputs

def test_missing_or_garbled_liberty_fails(tmp_path, committed):
    """A missing Liberty, one that does not parse, or none for a corner: the check cannot run."""
    libs = libs_from(tmp_path)
    with pytest.raises(LibertyError):
        mf.check(committed, {**libs, TT: tmp_path / "none.lib"}, [], "ci")
    with pytest.raises(LibertyError):
        mf.check(committed, {**libs, SS: CASES / "garbled.lib"}, [], "ci")
    with pytest.raises(mf.CheckError):
        mf.check(committed, {SS: libs[SS]}, [], "ci")


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Each garbled variant of the committed manifest, with the words its ManifestError must say.
GARBLED = {
    "unknown table name": (lambda t: garble(t, '"noise_immunity_high", "noise_immunity_low"',
                                            '"noise_immunity_high", "noise_immunity_lo"'),
                           "unknown table name"),
    "TOML syntax error": (lambda t: garble(t, 'disable = ["cell_rise", "cell_fall"]',
                                           'disable = ["cell_rise", "cell_fall"'), "not valid TOML"),
    "unknown key": (lambda t: "colour = 1\n" + t, "unknown key"),
    "unknown arc key": (lambda t: garble(t, 'tables = "disable" }',
                                         'tables = "disable", when = "A" }'), "unknown key"),
    "cell not among the six": (lambda t: garble(t, "[cell.sky130_fd_sc_hd__inv_8]",
                                                "[cell.sky130_fd_sc_hd__inv_4]"),
                               "not among the specification's six"),
    "a cell of the six missing": (lambda t: (t[:t.index("# Y = (!A)\n")]
                                             + t[t.index("# The CI subset"):]), "not listed"),
    "corner not of the two": (lambda t: garble(t, 'name = "ss_125C_1v60"',
                                               'name = "ss_100C_1v60"'), "not one of the two"),
    "a corner of the two missing": (lambda t: garble(
        t, '[[corner]]\nname = "ss_125C_1v60"\nvalidate = false', ''), "not both of"),
    "missing subset": (lambda t: t[:t.index("[[subset.ci.select]]")], "missing key.s. subset"),
    "no CI subset": (lambda t: t.replace("[[subset.ci.select]]", "[[subset.release.select]]"),
                     "no .subset.ci."),
    "unknown kind": (lambda t: garble(t, 'kinds = ["immunity"]', 'kinds = ["immunity", "ccsn"]'),
                     "ccsn not among"),
    "subset cell not among the six": (lambda t: garble(
        t, 'cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"]',
        'cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2"]'), "a21oi_2 not among"),
    "timing table on a pin": (lambda t: garble(t, '{ name = "Y", tables = "output" }]',
                                               '{ name = "Y", tables = "disable" }]'),
                              "which a pin does not carry"),
    "unknown timing_type": (lambda t: garble(t, 'timing_type = "three_state_disable"',
                                             'timing_type = "three_state_off"'),
                            "timing_type not among"),
    "arc pin not among the pins": (lambda t: garble(t, '{ related_pin = "C", output = "Y"',
                                                    '{ related_pin = "D", output = "Y"'),
                                   "pin D is not among"),
    "undefined table set": (lambda t: garble(t, 'tables = "disable" }', 'tables = "disabled" }'),
                            "is not in .sets."),
    "classes path without its corner": (lambda t: garble(t, "build/noise/{corner}/classes.csv",
                                                         "build/noise/{cell}/classes.csv"),
                                        "path must hold"),
    "validate not a boolean": (lambda t: garble(t, "validate = true ", 'validate = "yes" '),
                               "true or false"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_manifest_fails(tmp_path, case):
    """Each garbled variant of the committed manifest is a ManifestError naming its fault."""
    change, words = GARBLED[case]
    p = tmp_path / "manifest.toml"
    p.write_text(change(MANIFEST.read_text()))
    with pytest.raises(mf.ManifestError, match=words):
        mf.load(p)


def test_classes_selection_of_no_class_cell_is_garbled(tmp_path):
    """A selection of the class figures for a cell not in [classes] selects nothing: garbled."""
    text = MANIFEST.read_text()
    text = garble(text, 'cells = ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__a22oi_2", '
                        '"sky130_fd_sc_hd__nand3_2",', 'cells = ["sky130_fd_sc_hd__a22oi_2", '
                        '"sky130_fd_sc_hd__nand3_2",')
    text = garble(text, 'kinds = ["immunity"]', 'kinds = ["classes"]')
    text = text.replace('cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"]\n'
                        'corners = ["ss_125C_1v60"]',
                        'cells = ["sky130_fd_sc_hd__a21oi_1"]\ncorners = ["ss_125C_1v60"]')
    p = tmp_path / "manifest.toml"
    p.write_text(text)
    with pytest.raises(mf.ManifestError, match="selects no entry"):
        mf.load(p)


def test_missing_manifest_and_unknown_subset_fail(tmp_path, committed):
    with pytest.raises(mf.ManifestError):
        mf.load(tmp_path / "none.toml")
    with pytest.raises(mf.ManifestError):
        mf.check(committed, libs_from(tmp_path), [], "release")


def test_classes_file(tmp_path, committed):
    """Full list: a missing classes.csv makes each cell's class entry a gap, a row per cell makes
    it present, a file with no `cell` column cannot be read (CheckError)."""
    libs = libs_from(tmp_path)
    csvs = {c: tmp_path / c / "classes.csv" for c in (TT, SS)}

    def class_gaps():
        res = mf.check(committed, libs, [], None, csvs)
        return {(g.entry.corner, g.entry.cell) for g in res.gaps if g.entry.kind == "classes"}

    assert class_gaps() == {(c, cell) for c in (TT, SS) for cell in SPEC_CELLS}
    for p in csvs.values():
        p.parent.mkdir()
        p.write_text(f"cell,input,noise_type\n{INV},A,VL\n")
    assert class_gaps() == {(c, cell) for c in (TT, SS) for cell in SPEC_CELLS if cell != INV}
    csvs[SS].write_text(f"name,input\n{INV},A\n")
    with pytest.raises(mf.CheckError):
        class_gaps()
    with pytest.raises(mf.CheckError):
        mf.check(committed, libs, [], None)        # no classes.csv path given


# the committed manifest

def test_ci_subset_holds_exactly_the_selection(committed):
    """NLDM, capacitance and margins of inv_8, a21oi_1 and a22oi_2 at both corners, noise_immunity
    of inv_8 and a21oi_1 (the fixed noise sample) at ss only. Per corner: inv_8 4 NLDM + 3
    capacitances + 2 voltage references = 9, a21oi_1 3 arcs x 4 = 12 NLDM + 3 inputs x 3 = 9
    capacitances + 4 references = 25, a22oi_2 4 arcs x 4 = 16 NLDM + 4 x 3 = 12 capacitances + 5
    references = 33; noise at ss: (1 + 3 arcs) x 2 = 8. Total 2 x (9 + 25 + 33) + 8 = 142."""
    sel = committed.select("ci")
    assert len(sel) == 142 and len(set(sel)) == 142
    got = Counter((e.corner, e.cell, e.kind) for e in sel)
    want = Counter()
    for corner in (TT, SS):
        want.update({(corner, INV, "nldm"): 4, (corner, INV, "capacitance"): 3,
                     (corner, INV, "margins"): 2, (corner, A21, "nldm"): 12,
                     (corner, A21, "capacitance"): 9, (corner, A21, "margins"): 4,
                     (corner, A22, "nldm"): 16, (corner, A22, "capacitance"): 12,
                     (corner, A22, "margins"): 5})
    want.update({(SS, INV, "immunity"): 2, (SS, A21, "immunity"): 6})
    assert got == want
    assert {e.name for e in sel if e.kind == "immunity"} == {"noise_immunity_high",
                                                             "noise_immunity_low"}


def test_full_list_counts(committed):
    """Per corner: 17 arcs carry the four NLDM tables, ebufn_2's disable arc two (70); the same 17
    arcs two immunity (34) and four propagated tables (68); 16 inputs x 3 capacitances plus Z (49);
    16 input and 6 output voltage references (22); 6 class rows. 249 a corner, 498 in all."""
    assert len(committed.entries) == 498 and len(set(committed.entries)) == 498
    for corner in (TT, SS):
        got = Counter(e.kind for e in committed.entries if e.corner == corner)
        assert got == {"nldm": 70, "immunity": 34, "propagated": 68, "capacitance": 49,
                       "margins": 22, "classes": 6}
    disable = {e.name for e in committed.entries if e.timing_type == "three_state_disable"}
    assert disable == {"cell_rise", "cell_fall"}
    z = {e.name for e in committed.entries if e.where == "pin" and e.pin == "Z"}
    assert z == {"capacitance", "output_voltage"}


def test_corners_and_cells_are_the_locked_configuration(committed):
    """The manifest's two corners and six cells are those of signoff/stray-pulse.limits.toml."""
    locked = tomllib.loads((ROOT / "signoff" / "stray-pulse.limits.toml").read_text())
    assert set(mf.CORNERS) == {c["name"] for c in locked["corner"]} == set(committed.corners)
    assert set(SPEC_CELLS) == set(locked["library"]["cells"])
    assert committed.corners == {TT: True, SS: False}


def test_arcs_and_pins_agree_with_the_kit(committed):
    """Each cell's pins and timing groups (related_pin, output, timing_type, timing_sense) in the
    manifest are those of the kit's tt_025C_1v80 Liberty, read at run time; an output carries a
    capacitance only where the kit marks it three_state."""
    kit = Kit()
    for cell in SPEC_CELLS:
        info = kit.cell(TT, cell)
        ents = [e for e in committed.entries if e.cell == cell and e.corner == TT]
        arcs = {(e.related_pin, e.pin, e.timing_type, e.timing_sense) for e in ents
                if e.where == "timing"}
        assert arcs == {(a.related_pin, a.output, a.timing_type, a.timing_sense) for a in info.arcs}
        pins = {e.pin for e in ents if e.where == "pin"}
        assert pins == set(info.inputs) | set(info.outputs)
        for o in info.outputs:
            has_cap = any(e.pin == o and e.name == "capacitance" for e in ents)
            assert has_cap is (o in info.three_state)


def test_committed_samples_hold_the_ci_subset(committed):
    """The committed Liberty samples in libs/ (written by liberty.py in a CI run) hold every entry
    of the CI subset: NLDM, capacitance and margins at both corners, noise_immunity at ss."""
    libs = {TT: ROOT / "libs" / f"stray_pulse__{TT}-validation.lib",
            SS: ROOT / "libs" / f"stray_pulse__{SS}.lib"}
    res = mf.check(committed, libs, [], "ci")
    assert res.gaps == []


# main

def project(tmp_path, pending="", ss_text=None, tt=True):
    """A project tree with the committed manifest, a pending list and the two case Liberty files
    at the build paths."""
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(MANIFEST, tmp_path / "tests" / "cases" / "manifest.toml")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(pending)
    for corner, validate, text in ((TT, True, case_text(TT) if tt else None),
                                   (SS, False, ss_text or case_text(SS))):
        p = mf.liberty_path(tmp_path, corner, validate)
        if text is not None:
            p.parent.mkdir(parents=True)
            p.write_text(text)
    return tmp_path


def test_main_paths():
    """The Liberty paths are the build's: the validation run of tt, the built ss."""
    root = Path("/p")
    assert mf.liberty_path(root, TT, True) == (
        root / "build/validate/tt_025C_1v80/stray_pulse__tt_025C_1v80.lib")
    assert mf.liberty_path(root, SS, False) == (
        root / "build/lib/ss_125C_1v60/stray_pulse__ss_125C_1v60.lib")


def test_main_gate_and_print(tmp_path, capsys):
    """Gate: 0 with nothing missing, 1 on a gap under an own row only; print mode: 0, the gap
    printed with its own row and the words that own rows count only there."""
    assert mf.main(project(tmp_path / "a"), "ci", True) == 0
    assert "142 entries, 142 present, 0 gaps" in capsys.readouterr().out
    ss = drop_table(case_text(SS), INV, "A", "noise_immunity_low")
    root = project(tmp_path / "b", "req4-noise-tolerance  not built yet\n", ss)
    assert mf.main(root, "ci", True) == 1
    out = capsys.readouterr().out
    label = f"{SS} {INV} A->Y combinational negative_unate noise_immunity_low"
    assert f"gap {label}: no noise_immunity_low group; NOT EXCUSED" in out
    assert out.rstrip().endswith("FAIL")
    assert mf.main(root, "ci", False) == 0
    out = capsys.readouterr().out
    assert f"gap {label}" in out and "own row req4-noise-tolerance" in out
    assert "own rows count here only" in out


def test_main_left_out_cell_passes_the_gate(tmp_path, capsys):
    row = mf.present_row(A21, SS)
    root = project(tmp_path, f"{row}  not built yet\n", drop_cell(case_text(SS), A21))
    assert mf.main(root, "ci", True) == 0
    out = capsys.readouterr().out
    assert f"excused: cell left out, on pending as {row}" in out and out.rstrip().endswith("PASS")


@pytest.mark.parametrize("gate", [True, False])
def test_main_cannot_run_returns_2(tmp_path, capsys, gate):
    """A missing Liberty, a garbled manifest or a missing pending list: 2 in both modes."""
    assert mf.main(project(tmp_path / "a", tt=False), "ci", gate) == 2
    assert "cannot run" in capsys.readouterr().out
    root = project(tmp_path / "b")
    m = root / "tests" / "cases" / "manifest.toml"
    m.write_text(garble(m.read_text(), '"noise_immunity_high", "noise_immunity_low"',
                        '"noise_immunity_high", "noise_immunity_lo"'))
    assert mf.main(root, None, gate) == 2
    root = project(tmp_path / "c")
    (root / "signoff" / "pending").unlink()
    assert mf.main(root, "ci", gate) == 2
