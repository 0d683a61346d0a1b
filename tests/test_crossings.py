# ----------------------------------------------------------------------------
# test_crossings.py    Figure lines of the crossed-corner runs
# ----------------------------------------------------------------------------

import pytest

from olats import crossings
from olats.measure import MeasureError

OUTPUT = """pd ff_lv_hot: idd_stopped_low_ua=0.1235, idd_running_ua=0.2, idd_analog_ua=0.2
row powerdown_current, met on the schematic: 0.2 uA (at most 1) at ff_lv_hot
"""


def test_known_line():
    figures = crossings.parse_figures(OUTPUT, "pd", "ff_lv_hot")
    assert figures == {"idd_stopped_low_ua": 0.1235, "idd_running_ua": 0.2, "idd_analog_ua": 0.2}


def test_other_corner_has_no_line():
    with pytest.raises(MeasureError):
        crossings.parse_figures(OUTPUT, "pd", "ss_lv_hot")


def test_garbled_item_fails():
    with pytest.raises(MeasureError):
        crossings.parse_figures("pd ff_lv_hot: idd_analog_ua 0.2\n", "pd", "ff_lv_hot")


def test_document_lists_a_failed_run():
    results = {("pd", "ff_lv_hot"): ({}, "no figure line"), ("ctrl", "ss_lv_hot"): ({"gap_ns": 4.5}, None)}
    text = crossings.document(results)
    assert "pd at ff_lv_hot: no figure line" in text
    assert "4.5" in text


def test_failed_run_keeps_its_own_line():
    output = "top ss_lv_hot: ngspice: Timestep too small\nNot a sign-off.\n"
    assert crossings.outcome(output, "top", "ss_lv_hot") == ({}, "ngspice: Timestep too small")


def test_results_from_a_run_log():
    text = OUTPUT + "top ss_lv_hot: ngspice: Timestep too small\n"
    results = crossings.from_log(text)
    assert results[("pd", "ff_lv_hot")][0]["idd_analog_ua"] == 0.2
    assert results[("top", "ss_lv_hot")] == ({}, "ngspice: Timestep too small")
