"""Bad input to the command line: a clear error, exit status 2, and nothing written."""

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
