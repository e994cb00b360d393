# ------------------------------------------------------------------------------------------
# test_settle.py  Settle check of an NLDM run
# ------------------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from stray_pulse import nldm
from stray_pulse.kit import Header

HDR = Header("test", "1ns", "1V", (1.0, "pf"), {}, 1.0, [])
PCT = {"slew_lower_threshold_pct_fall": 20.0, "slew_upper_threshold_pct_rise": 80.0}
CTX = SimpleNamespace(vdd=1.6, header=HDR, t_lib=lambda s: s / 1e-9,
                      level=lambda k: 1.6 * PCT[k] / 100)


def _v(start, end, d=10e-12, s=20e-12):
    return {"v_start": start, "v_end": end, "d": d, "s": s}


def test_within_limit_passes_and_maps_edges():
    """0.99% off the rail passes; the stop level lies half way from the last slew threshold to
    the rail (0.16 V falling, 1.44 V rising for 20-80% at 1.6 V); an inverting entry's rising
    input gives the output fall, a non-inverting entry's the output rise."""
    rise = nldm._settled(CTX, "negative_unate", "rise")
    fall = nldm._settled(CTX, "negative_unate", "fall")
    assert nldm.stop_level(CTX, "fall") == pytest.approx(0.16)
    assert nldm.stop_level(CTX, "rise") == pytest.approx(1.44)
    assert rise(_v(1.6 - 0.0158, 0.1599)) is None
    assert fall(_v(0.0158, 1.4401)) is None
    f = nldm._figures(CTX, _v(1.6, 0.0, 10e-12, 20e-12), _v(0.0, 1.6, 30e-12, 40e-12),
                      "negative_unate")
    assert f == pytest.approx({"cell_fall": 0.010, "fall_transition": 0.020,
                               "cell_rise": 0.030, "rise_transition": 0.040})
    g = nldm._figures(CTX, _v(0.0, 1.6, 10e-12, 20e-12), _v(1.6, 0.0, 30e-12, 40e-12),
                      "positive_unate")
    assert g == pytest.approx({"cell_rise": 0.010, "rise_transition": 0.020,
                               "cell_fall": 0.030, "fall_transition": 0.040})


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_just_past_limit_fails(edge):
    """1.01% off the rail at the edge's start, or the run's end short of the stop level by
    0.1 mV, fails the run."""
    check = nldm._settled(CTX, "negative_unate", edge)
    v = _v(1.6 - 0.01616, 0.0) if edge == "rise" else _v(0.01616, 1.6)
    assert "v_start" in check(v) and edge in check(v)
    v = _v(1.6, 0.1601) if edge == "rise" else _v(0.0, 1.4399)
    assert "v_end" in check(v) and "has not passed" in check(v)


def test_wrong_sense_and_bad_slew_fail():
    """Levels of a non-inverting run read as inverting fail (the sense is confirmed); a slew
    that is not positive fails."""
    assert "sense differs" in nldm._settled(CTX, "negative_unate", "rise")(_v(0.0, 1.6))
    assert "not positive" in nldm._settled(CTX, "negative_unate", "rise")(_v(1.6, 0.0, s=0.0))
