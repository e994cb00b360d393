# ------------------------------------------------------------------------------------------
# test_cli.py  Command-line bad input and cell names
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse.cli import main


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.mark.parametrize("argv, words", [
    (["build", "ss_125c_1v60"], "not a corner name"),
    (["build", "ss_125C_1v6"], "not a corner name"),
    (["corners", "tt_025C_1v80", "garbled"], "not a corner name"),
    (["build", "tt_025C_1v80"], "--validate"),
    (["build", "--validate", "ss_125C_1v60"], "not shipped"),
    (["--kit", "nokit", "build", "ss_125C_1v60"], "nokit"),
    (["build", "ss_125C_1v60", "--propagation", "A1:VX"], "PIN:VL"),
    (["build", "ss_125C_1v60", "--propagation", "A1"], "PIN:VL"),
    (["build", "ss_125C_1v60", "--propagation", "Q:VL"], "has an input Q"),
    (["build", "ss_125C_1v60", "--cells", "inv_8", "--propagation", "a21oi_1:A1:VL"],
     "has an input A1"),
    (["build", "ss_125C_1v60", "--no-noise", "--propagation"], "drop --no-noise"),
    (["build", "ss_125C_1v60", "--no-noise", "--noise-cells", "a22oi_2"], "drop --no-noise"),
    (["build", "ss_125C_1v60", "--cells", "inv_8", "--noise-cells", "a22oi_2"],
     "not among the cells"),
    (["build", "ss_125C_1v60", "--noise-cells", "nokit_cell"], "not one of the specification"),
])
def test_bad_input_writes_nothing(project, capsys, argv, words):
    """Each bad request exits 2 with its reason and leaves no build folder."""
    assert main(argv) == 2
    assert words in capsys.readouterr().err
    assert not (project / "build").exists()


def test_pdk_root_unset(project, capsys, monkeypatch):
    """PDK_ROOT unset: exit 2, the error names PDK_ROOT, nothing written."""
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert main(["build", "ss_125C_1v60"]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_corners_lists_sixteen_and_missing(project, capsys):
    """`corners` lists the kit's 16 shipped corners and says a requested one is missing."""
    assert main(["corners", "ss_125C_1v60", "tt_025C_1v80"]) == 0
    out = capsys.readouterr().out
    assert "(16)" in out
    assert "ss_125C_1v60: missing" in out
    assert "tt_025C_1v80: shipped" in out


@pytest.mark.parametrize("argv, cmd", [
    (["check", "ss_125C_1v60"], "stray-pulse build ss_125C_1v60"),
    (["check", "--validate", "tt_025C_1v80"], "stray-pulse build --validate tt_025C_1v80"),
])
def test_check_before_any_build(project, capsys, argv, cmd):
    """`check` of a corner never built: one line naming the build command, exit 2, nothing
    written; another corner's build is left as it was."""
    other = project / "build" / "lib" / "ss_n40C_1v60"
    other.mkdir(parents=True)
    (other / "results.json").write_text("{}")
    before = sorted(p.relative_to(project) for p in project.rglob("*"))
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and cmd in err
    assert sorted(p.relative_to(project) for p in project.rglob("*")) == before
    assert (other / "results.json").read_text() == "{}"


def test_check_garbled_corner(project, capsys):
    """A garbled corner name to `check` is refused as a corner name, exit 2, nothing written."""
    assert main(["check", "ss_125c_1v60"]) == 2
    assert "not a corner name" in capsys.readouterr().err
    assert not (project / "build").exists()


@pytest.mark.parametrize("name", ["inv8", "sky130_fd_sc_hd__inv_9", "nokit__inv_8", "INV_8"])
def test_cells_garbled_name_refused(project, capsys, name):
    """A name neither short nor full of the project's cells: the valid names listed, exit 2,
    nothing written."""
    assert main(["build", "ss_125C_1v60", "--cells", "inv_8", name]) == 2
    err = capsys.readouterr().err
    assert f"'{name}'" in err and "a21oi_1" in err and "ebufn_2" in err
    assert not (project / "build").exists()


def test_cells_short_and_full_names(project, monkeypatch):
    """--cells takes short and full names alike; Kit.cell is stopped, so nothing runs."""
    from stray_pulse.kit import Kit, KitError
    seen = []

    def stop(self, shipped, cell):
        seen.append(cell)
        raise KitError("stopped by the test after the names were accepted")
    monkeypatch.setattr(Kit, "cell", stop)
    assert main(["build", "ss_125C_1v60", "--cells", "inv_8", "sky130_fd_sc_hd__a21oi_1",
                 "sky130_fd_sc_hd__inv_8"]) == 2
    assert seen == ["sky130_fd_sc_hd__inv_8"]

    from stray_pulse.build import full_cell_name
    assert full_cell_name("a21oi_1") == "sky130_fd_sc_hd__a21oi_1"
    assert full_cell_name("sky130_fd_sc_hd__a21oi_1") == "sky130_fd_sc_hd__a21oi_1"
