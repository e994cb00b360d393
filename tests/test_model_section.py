# ------------------------------------------------------------------------------------------
# test_model_section.py  Kit's model section as a file of its own
# ------------------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import pytest

from stray_pulse.kit import Kit, KitError, _model_section

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__a21oi_1"


def kit_section_lines(models: Path, process: str) -> list[str]:
    """The test's own reading: the lines strictly between `.lib P` and `.endl P`."""
    lines = models.read_text().splitlines()
    a = lines.index(f".lib {process}")
    b = lines.index(f".endl {process}")
    return lines[a + 1:b]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_section_holds_the_kit_sections_lines(process):
    kit = Kit()
    sec = kit.model_section(process)
    assert sec.name == f"sky130_{process}.lib.spice"
    body = sec.text.splitlines()
    a = body.index(f".lib {process}")
    b = body.index(f".endl {process}")
    assert all(l.startswith("*") for l in body[:a])
    mine = body[a + 1:b]
    theirs = kit_section_lines(kit.models, process)
    assert len(mine) == len(theirs)
    for m, t in zip(mine, theirs):
        if t.startswith(".include"):
            rel = t.split()[1].strip('"')
            assert m == f'.include "{(kit.models.parent / rel).resolve()}"'
            assert Path(m.split('"')[1]).is_file()
        else:
            assert m == t
    assert sec.globals() == {"MODELS": sec.name, "PROCESS": process}
    assert sec.include() == {sec.name: sec.text}


def test_missing_section_fails():
    with pytest.raises(KitError, match="no complete section 'nokit'"):
        Kit().model_section("nokit")


@pytest.mark.parametrize("case, why", [
    ("models_no_endl.lib.spice", "no complete section 'ss'"),
    ("models_missing_include.lib.spice", "does not exist"),
    ("models_nested_lib.lib.spice", "nested .lib"),
    ("models_bad_include.lib.spice", "unreadable .include"),
])
def test_garbled_library_fails(case, why):
    with pytest.raises(KitError, match=why):
        _model_section(str(CASES / case), "ss")


def test_same_values_as_the_kits_library(tmp_path):
    """tests/cases/model_section_tran.sp with `.lib` on the kit's sky130.lib.spice and on the
    section file: every printed point of v(y) and i(vpwr) at 15 digits agrees, and the output
    has fallen (the run did simulate)."""
    kit = Kit()
    sec = kit.model_section("ss")
    netlist, _ = kit.subckt(CELL)
    (tmp_path / f"{CELL}.spice").write_text(netlist)
    (tmp_path / sec.name).write_text(sec.text)
    template = (CASES / "model_section_tran.sp").read_text()
    outs = []
    for models in (str(kit.models), sec.name):
        (tmp_path / "deck.sp").write_text(template.replace("@MODELS@", models)
                                          .replace("@PROCESS@", "ss"))
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                           text=True, env=dict(os.environ, HOME=str(tmp_path),
                                               OMP_NUM_THREADS="1"))
        assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
        rows = [l.split() for l in p.stdout.splitlines()
                if l.strip()[:1].isdigit() and len(l.split()) == 4]
        assert len(rows) > 500
        outs.append(rows)
    assert outs[0] == outs[1]
    v_first, v_last = float(outs[0][0][2]), float(outs[0][-1][2])
    assert v_first > 1.5 and v_last < 0.1
