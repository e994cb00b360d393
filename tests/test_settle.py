"""The settle check of an NLDM entry: the output must sit within 1% of vdd of the rail its
sense expects before, between and after the edges; just past the limit fails."""
from types import SimpleNamespace

import pytest

from stray_pulse import nldm
from stray_pulse.kit import Header

HDR = Header("test", "1ns", "1V", (1.0, "pf"), {}, 1.0, [])
CTX = SimpleNamespace(vdd=1.6, header=HDR, t_lib=lambda s: s / 1e-9)


def _m(start, mid, end):
    return {"v_start": start, "v_mid": mid, "v_end": end,
            "d_a": 10e-12, "s_a": 20e-12, "d_b": 30e-12, "s_b": 40e-12}


def test_within_limit_passes_and_maps_edges():
    """0.99% off the rail passes; an inverting entry's first edge is the output fall."""
    f = nldm._figures(CTX, _m(1.6 - 0.0158, 0.0158, 1.6), "negative_unate")
    assert f["cell_fall"] == pytest.approx(0.010)
    assert f["fall_transition"] == pytest.approx(0.020)
    assert f["cell_rise"] == pytest.approx(0.030)
    assert f["rise_transition"] == pytest.approx(0.040)


@pytest.mark.parametrize("where", ["v_start", "v_mid", "v_end"])
def test_just_past_limit_fails(where):
    """1.01% off the rail at any of the three instants fails the entry."""
    m = _m(1.6, 0.0, 1.6)
    m[where] += -0.01616 if where != "v_mid" else 0.01616
    with pytest.raises(nldm.NotSettled):
        nldm._figures(CTX, m, "negative_unate")


def test_wrong_sense_fails():
    """Levels of a non-inverting entry read as inverting fail (the sense is confirmed)."""
    with pytest.raises(nldm.NotSettled):
        nldm._figures(CTX, _m(0.0, 1.6, 0.0), "negative_unate")
