# ------------------------------------------------------------------------------------------
# test_topology.py  Topology derived against the labelled noise cases
# ------------------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from stray_pulse.kit import Kit
from stray_pulse.logic import sensitising_states, state_name
from stray_pulse.topology import (NOISE_TYPES, TopologyError, ccc, derive, levels,
                                  parse_subckt, report_lines, stage_of)

CASES = Path(__file__).parent / "cases" / "noise_classes.toml"
SHIPPED = "tt_025C_1v80"
CELLS = ["sky130_fd_sc_hd__" + c
         for c in ("inv_8", "a21oi_1", "a22oi_2", "nand3_2", "mux2i_1", "ebufn_2")]
NFET = "sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
PFET = "sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"


@pytest.fixture(scope="module")
def kit():
    """The kit from $PDK_ROOT."""
    return Kit()


@pytest.fixture(scope="module")
def labels():
    with open(CASES, "rb") as f:
        return tomllib.load(f)


@pytest.fixture(scope="module")
def cells(kit):
    return {c: kit.cell(SHIPPED, c) for c in CELLS}


def _derive(cell):
    out = cell.outputs[0]
    return derive(cell.netlist, cell.function[out], cell.inputs, out, cell.three_state.get(out))


def _netlist(body: str, ports="A B C VGND VNB VPB VPWR Y", name="t") -> str:
    return f".subckt {name} {ports}\n{body.strip()}\n.ends\n"


def test_labels_name_every_case(labels, cells):
    """tests/cases/noise_classes.toml, labelled by reading each netlist, has states and both
    noise types, each with state, path, parallel and class, for every input of the six cells."""
    for name, cell in cells.items():
        assert sorted(labels[name]) == sorted(cell.inputs), name
        for pin in cell.inputs:
            assert "states" in labels[name][pin], (name, pin)
            for kind in NOISE_TYPES:
                case = labels[name][pin][kind]
                assert {"state", "path", "parallel", "class"} <= set(case), (name, pin, kind)
                if case.get("derived", True) is False:
                    assert case.get("note"), (name, pin, kind)


@pytest.mark.parametrize("name", CELLS)
def test_derive_against_labels(name, labels, cells):
    """Every derived case (Shepard and Narayanan, §3.2.2) equals the labelled state, path(s),
    parallel paths and class; every case labelled derived = false raises TopologyError instead
    of returning a guess."""
    topo = _derive(cells[name])
    for pin in cells[name].inputs:
        for kind in NOISE_TYPES:
            want = labels[name][pin][kind]
            if want.get("derived", True) is False:
                with pytest.raises(TopologyError):
                    topo.case(pin, kind)
                continue
            got = topo.case(pin, kind)
            assert state_name(got.state) == want["state"], (pin, kind)
            assert got.path == want["path"], (pin, kind)
            assert got.paths == want.get("paths", [want["path"]]), (pin, kind)
            assert got.parallel == want["parallel"], (pin, kind)
            assert got.klass == want["class"], (pin, kind)


def test_derived_cells(cells):
    """inv_8, a21oi_1, a22oi_2 and nand3_2 derive every case; mux2i_1 and ebufn_2 none."""
    for name in CELLS:
        topo = _derive(cells[name])
        n_cases = 2 * len(cells[name].inputs)
        expect = 0 if name.endswith(("mux2i_1", "ebufn_2")) else n_cases
        assert len(topo.cases) == expect, name
        assert len(topo.cases) + len(topo.not_derived) == n_cases, name


@pytest.mark.parametrize("name", CELLS)
def test_states_against_labels(name, labels, cells):
    """Every sensitising state of every input, in logic.sensitising_states order; ebufn_2 loses
    TE_B=1 for A, where Z follows nothing."""
    cell = cells[name]
    topo = _derive(cell)
    for pin in cell.inputs:
        assert topo.states[pin] == labels[name][pin]["states"], pin
        if not cell.three_state:
            fn = cell.function[cell.outputs[0]]
            assert topo.states[pin] == [state_name(s)
                                        for s in sensitising_states(fn, cell.inputs, pin)]


def test_ebufn_three_state_drops_disabled_state(cells):
    """Without its three_state, ebufn_2's function (Z = A) would list TE_B=1 as a state of A."""
    cell = cells["sky130_fd_sc_hd__ebufn_2"]
    loose = derive(cell.netlist, cell.function["Z"], cell.inputs, "Z")
    assert loose.states["A"] == ["TE_B=0", "TE_B=1"]
    assert _derive(cell).states["A"] == ["TE_B=0"]


def test_mux2i_s_two_senses(cells):
    """mux2i_1 S: A0=0,A1=1 inverts, A0=1,A1=0 does not."""
    topo = _derive(cells["sky130_fd_sc_hd__mux2i_1"])
    assert topo.expected_sense[("S", "A0=0,A1=1")] == "negative_unate"
    assert topo.expected_sense[("S", "A0=1,A1=0")] == "positive_unate"


def test_paper_figure_7_classes(cells):
    """The and-or-invert classes of Shepard and Narayanan, Figure 7: {A1, B1} for VL and
    {A1, A2} for VH, on a22oi_2 and a21oi_1."""
    for name in ("sky130_fd_sc_hd__a22oi_2", "sky130_fd_sc_hd__a21oi_1"):
        topo = _derive(cells[name])
        assert topo.case("A1", "VL").klass == ["A1", "B1"]
        assert topo.case("A1", "VH").klass == ["A1", "A2"]


def test_mux2i_conflict_named(cells):
    """mux2i_1 A0 VL: the path holds a_283_205# (= !S) on, the parallel path holds S on; the
    error names cell, input, type and both requests."""
    topo = _derive(cells["sky130_fd_sc_hd__mux2i_1"])
    with pytest.raises(TopologyError) as exc:
        topo.case("A0", "VL")
    msg = str(exc.value)
    for part in ("sky130_fd_sc_hd__mux2i_1 A0 VL", "conflict", "a_283_205#=1", "S=1"):
        assert part in msg


def test_conflict_one_input_on_and_off():
    """Y = !((A&B)|(B&C)): A VL holds B on in its path [A, B] and off as the device nearest Y
    in the parallel path [B, C]."""
    text = _netlist(f"""
X0 Y A n1 VNB {NFET}
X1 n1 B VGND VNB {NFET}
X2 Y B n2 VNB {NFET}
X3 n2 C VGND VNB {NFET}
X4 Y B VPWR VPB {PFET}
X5 Y A n3 VPB {PFET}
X6 n3 C VPWR VPB {PFET}
""")
    topo = derive(text, "!((A&B)|(B&C))", ["A", "B", "C"], "Y")
    with pytest.raises(TopologyError, match=r"t A VL: conflict: B asked 1 .*; 0 "):
        topo.case("A", "VL")


def test_levels_that_do_not_sensitise_raise(cells):
    """a21oi_1's netlist under a nand3 function: A1 VL asks B1=0, which does not sensitise A1."""
    cell = cells["sky130_fd_sc_hd__a21oi_1"]
    topo = derive(cell.netlist, "!(A1&A2&B1)", cell.inputs, "Y")
    with pytest.raises(TopologyError, match="do not sensitise A1"):
        topo.case("A1", "VL")


def test_unset_input_from_first_sensitising_state():
    """A nand2 with a third port C gating nothing: A VL sets B=1 and leaves C, which takes 0
    from the first sensitising state (B=1,C=0); C itself is not derived."""
    text = _netlist(f"""
X0 Y A n1 VNB {NFET}
X1 n1 B VGND VNB {NFET}
X2 Y A VPWR VPB {PFET}
X3 Y B VPWR VPB {PFET}
""")
    topo = derive(text, "!(A&B)", ["A", "B", "C"], "Y")
    assert topo.states["A"] == ["B=1,C=0", "B=1,C=1"]
    assert topo.case("A", "VL").state == {"B": 1, "C": 0}
    with pytest.raises(TopologyError, match="not derived: C does not gate"):
        topo.case("C", "VH")


def _garble(kit, old, new):
    text, _ = kit.subckt("sky130_fd_sc_hd__a21oi_1")
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, match", [
    ("X0 a_199_47# A2 VGND VNB", "X0 a_199_47# A2 VNB", "terminals"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_generic_po", "neither nfet nor pfet"),
    ("w=650000u l=150000u", "w=650000u", "lacks l="),
    ("w=650000u l=150000u", "w= l=150000u", "lacks w="),
    (".ends", "", "no .ends"),
    ("X3 VGND B1 Y VNB", "R3 VGND B1 Y VNB", "not a transistor"),
])
def test_garbled_netlist_raises(kit, old, new, match):
    """A device missing a terminal, an unknown model, a missing w= or l=, no .ends or a
    non-transistor line raise TopologyError."""
    with pytest.raises(TopologyError, match=match):
        derive(_garble(kit, old, new), "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"], "Y")


def test_missing_netlist_or_port_raises(kit):
    """An empty netlist, and an output or input that is not a port, raise."""
    text, _ = kit.subckt("sky130_fd_sc_hd__a21oi_1")
    fn, ins = "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"]
    with pytest.raises(TopologyError, match="subckt"):
        derive("", fn, ins, "Y")
    with pytest.raises(TopologyError, match="no port Z"):
        derive(text, fn, ins, "Z")
    with pytest.raises(TopologyError, match="no port C1"):
        derive(text, fn, ins + ["C1"], "Y")


def test_ccc_ebufn_2(kit):
    """ebufn_2: three components: the A inverter, the TE_B inverter and the output stage, which
    holds Z; the supplies join none of them."""
    sub = parse_subckt(kit.subckt("sky130_fd_sc_hd__ebufn_2")[0])
    stages = ccc(sub.devices)
    output = sorted(["X1", "X4", "X5", "X6", "X8", "X9", "X10", "X11"])
    assert sorted(sorted(d.name for d in c) for c in stages) == sorted(
        [["X0", "X2"], ["X3", "X7"], output])
    assert sorted(d.name for d in stage_of(stages, "Z")) == output


def test_ccc_mux2i_1(kit):
    """mux2i_1: two components, the S inverter (X0, X6) and the output stage holding Y."""
    sub = parse_subckt(kit.subckt("sky130_fd_sc_hd__mux2i_1")[0])
    stages = ccc(sub.devices)
    assert len(stages) == 2
    assert sorted(sorted(d.name for d in c) for c in stages) == [
        ["X0", "X6"], sorted(["X1", "X2", "X3", "X4", "X5", "X7", "X8", "X9"])]
    assert sorted(d.name for d in stage_of(stages, "Y")) == sorted(
        ["X1", "X2", "X3", "X4", "X5", "X7", "X8", "X9"])


def test_levels_switch_level(kit):
    """mux2i_1's a_283_205# is !S and Y follows the function; ebufn_2's Z is undriven (None)
    with TE_B=1 and equals A with TE_B=0."""
    sub = parse_subckt(kit.subckt("sky130_fd_sc_hd__mux2i_1")[0])
    stages = ccc(sub.devices)
    for a0, a1, s in [(0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1)]:
        lv = levels(stages, {"A0": a0, "A1": a1, "S": s})
        assert lv["a_283_205#"] == 1 - s
        assert lv["Y"] == 1 - (a1 if s else a0)
    sub = parse_subckt(kit.subckt("sky130_fd_sc_hd__ebufn_2")[0])
    stages = ccc(sub.devices)
    for a in (0, 1):
        assert levels(stages, {"A": a, "TE_B": 0})["Z"] == a
        assert levels(stages, {"A": a, "TE_B": 1})["Z"] is None


def test_report_lines(cells):
    """The report table has a row per input and type; a21oi_1 A1 VL reads as labelled and a
    mux2i_1 row carries its reason without the cell prefix."""
    name = "sky130_fd_sc_hd__a21oi_1"
    lines = report_lines(name, _derive(cells[name]))
    assert lines[0].startswith("| cell | input | type | state | class |")
    assert len(lines) == 2 + 6
    assert f"| {name} | A1 | VL | A2=1,B1=0 | {{A1, B1}} | A1-A2 | B1 |" in lines
    mux = "sky130_fd_sc_hd__mux2i_1"
    rows = report_lines(mux, _derive(cells[mux]))
    a0 = [r for r in rows if r.startswith(f"| {mux} | A0 | VL |")]
    assert len(a0) == 1 and "| conflict: no input levels give" in a0[0]


def test_unknown_case_raises(cells):
    """Asking for an input the cell lacks raises, not a default."""
    topo = _derive(cells["sky130_fd_sc_hd__inv_8"])
    with pytest.raises(TopologyError):
        topo.case("B", "VL")
    with pytest.raises(TopologyError):
        topo.case("A", "VX")
