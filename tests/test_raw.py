# ------------------------------------------------------------------------------------------
# test_raw.py  ngspice raw files read by spicelib
# ------------------------------------------------------------------------------------------
import shutil
import subprocess

import pytest

from stray_pulse.deck import Entry, parse_output, read_raw

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_divider_sweep(tmp_path):
    """A 1k/3k divider swept 0..2 V, rows of the sweep then v(out): 3/4 of the input."""
    shutil.copy(CASES / "divider_dc.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "divider_dc.sp"], cwd=tmp_path, check=True,
                   capture_output=True)
    rows = read_raw(tmp_path / "divider.raw")
    assert [r[0] for r in rows] == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])
    assert [r[1] for r in rows] == pytest.approx([0.0, 0.375, 0.75, 1.125, 1.5])


@pytest.mark.parametrize("content", [None, b"not a raw file\n"])
def test_missing_or_garbled_raw_fails_entry(tmp_path, content):
    """An entry whose raw file is missing or garbled is not ok and names the file."""
    if content is not None:
        (tmp_path / "k.raw").write_bytes(content)
    ent = Entry("k", {}, ["points"], "dc", None, ["k.raw"])
    log = "ENTRY k\nSTATUS k dc1\nMEAS k points 5\n"
    r = parse_output(log, [ent], tmp_path)["k"]
    assert not r.ok
    assert "k.raw" in r.reason
