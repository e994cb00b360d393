# ------------------------------------------------------------------------------------------
# test_report_signoff.py  Report's sign-off section quotes signoff's items
# ------------------------------------------------------------------------------------------
import pytest

from stray_pulse.report import ReportError, signoff_figures, signoff_section

ITEM = {"name": "sky130_fd_sc_hd__a22oi_2/ss_125C_1v60/slew/A2-Y/fall", "status": "pass",
        "text": "the table gives 56.74 ps at slew 223.6 ps (a straight ramp), load 1.502 fF; "
                "ngspice 53 to 68.59 ps", "gate": True, "table_ps": 56.74374,
        "ngspice_ps": [52.999026070934526, 68.58940840343712]}
OTHER = {"name": "sky130_fd_sc_hd__nand3_2/ss_125C_1v60/present", "status": "fail",
         "text": "sky130_fd_sc_hd__nand3_2 is not in the lib of corner ss_125C_1v60"}
ELSEWHERE = {"name": "sky130_fd_sc_hd__nand3_2/tt_025C_1v80/present", "status": "fail",
             "text": "sky130_fd_sc_hd__nand3_2 is not in the lib of corner tt_025C_1v80"}


def _rep():
    return {"verdict": "OPEN", "figures": {"kit_median_error_tt_025C_1v80_plain_pct": 8.4},
            "checks": {"arcs": {"status": "pass", "items": [ITEM]},
                       "liberty": {"status": "open", "items": [OTHER, ELSEWHERE]}}}


def test_items_are_quoted_and_nothing_is_derived():
    """Items quoted as signoff gives them; no error computed from a side-state range."""
    text = "\n".join(signoff_section(signoff_figures(_rep(), "ss_125C_1v60"), "ss_125C_1v60"))
    assert "Verdict of the whole run: OPEN." in text
    assert "| arcs | pass | 1 | pass 1 |" in text
    assert "| liberty | open | 1 | fail 1 |" in text
    assert f"- {OTHER['name']} (fail): {OTHER['text']}" in text
    # the passing item is counted, not re-judged: no error is made from its range
    assert "17.27" not in text and "11.8" not in text and "%" not in text
    # the other corner's item and figure are not this corner's
    assert "tt_025C_1v80/present" not in text and "8.4" not in text
    assert "signoff's figures for this corner: none" in text


def test_figure_of_the_corner_is_quoted_as_given():
    text = "\n".join(signoff_section(signoff_figures(_rep(), "tt_025C_1v80"), "tt_025C_1v80"))
    assert "kit_median_error_tt_025C_1v80_plain_pct = 8.4" in text
    assert f"- {ELSEWHERE['name']} (fail): {ELSEWHERE['text']}" in text


@pytest.mark.parametrize("drop", ["status", "text", "name"])
def test_an_item_without_its_status_text_or_name_fails(drop):
    rep = _rep()
    del rep["checks"]["arcs"]["items"][0][drop]
    with pytest.raises(ReportError, match="lacks"):
        signoff_figures(rep, "ss_125C_1v60")


def test_a_report_without_its_verdict_fails():
    rep = _rep()
    del rep["verdict"]
    with pytest.raises(ReportError, match="lacks"):
        signoff_figures(rep, "ss_125C_1v60")
