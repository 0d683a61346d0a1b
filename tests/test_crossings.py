# ----------------------------------------------------------------------------
# test_crossings.py    Figure lines of the crossed-corner runs
# ----------------------------------------------------------------------------

import subprocess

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
    text = crossings.document(results, "abc1234", {})
    assert "pd at ff_lv_hot: no figure line" in text
    assert "4.5" in text


def test_document_states_revision_and_netlist():
    results = {("pd", "ff_lv_hot"): ({"idd_analog_ua": 0.2}, None)}
    netlists = {("pd", "ff_lv_hot"): "extracted olats_int1, other blocks schematic"}
    text = crossings.document(results, "abc1234 with uncommitted changes", netlists)
    assert "revision abc1234 with uncommitted changes." in text
    assert "Bench pd (extracted olats_int1, other blocks schematic)" in text
    assert "Bench ctrl (netlist unknown)" in text


def test_document_gives_units():
    results = {("pd", "ff_lv_hot"): ({"idd_analog_ua": 0.2}, None),
               ("int1_ac", "ff_lv_hot"): ({"pm_reset_deg": 59.1, "ugf": "7e6..1e7"}, None),
               ("fe_tran", "ff_lv_hot"): ({"node_error_uv": 2.5, "vbe8_v": 0.63}, None)}
    lines = crossings.document(results, "abc1234", {}).splitlines()

    def unit(name):
        row = next(line for line in lines if line.startswith(name + " "))
        return row.split()[1]

    assert unit("idd_analog_ua") == "uA"
    assert unit("pm_reset_deg") == "deg"
    assert unit("ugf") == "Hz"
    assert unit("node_error_uv") == "uV"
    assert unit("vbe8_v") == "V"
    assert any(line.split()[:2] == ["Figure", "Unit"] for line in lines)


@pytest.mark.parametrize("name, unit", [
    ("node_error_uv", "uV"), ("state_difference_mv", "mV"), ("vbe8_v", "V"), ("idd_analog_ua", "uA"),
    ("time_us", "us"), ("decide_ns", "ns"), ("cpu_s", "s"), ("dc_gain_db", "dB"), ("power_uw", "uW"),
    ("ugf_reset_mhz", "MHz"), ("pm_integrate_deg", "deg"), ("ivdd", "A"), ("tdec", "s"),
    ("wrong", "count"), ("density_error", "ratio"), ("dq_pd", "V"),
])
def test_unit_of_known_figures(name, unit):
    assert crossings.unit_of(name) == unit


@pytest.mark.parametrize("name", ["node_error", "gain", "", "idd_analog_ma"])
def test_unit_of_unknown_figure_fails(name):
    with pytest.raises(MeasureError):
        crossings.unit_of(name)


def test_document_fails_on_a_figure_without_unit():
    with pytest.raises(MeasureError):
        crossings.document({("pd", "ff_lv_hot"): ({"leak": 0.2}, None)}, "abc1234", {})


def git(folder, *args):
    subprocess.run(["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@example.com", *args],
                   check=True, capture_output=True)


def test_revision_clean_then_changed(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "First deck")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short=7", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert crossings.revision(tmp_path) == head
    (tmp_path / "deck.sp").write_text("second\n")
    assert crossings.revision(tmp_path) == f"{head} with uncommitted changes"


def test_revision_of_a_tag(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("first\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "First deck")
    git(tmp_path, "tag", "v1")
    assert crossings.revision(tmp_path) == "v1"


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(MeasureError):
        crossings.revision(tmp_path / "missing")


def test_failed_run_keeps_its_own_line():
    output = "top ss_lv_hot: ngspice: Timestep too small\nNot a sign-off.\n"
    assert crossings.outcome(output, "top", "ss_lv_hot") == ({}, "ngspice: Timestep too small")


def test_results_from_a_run_log():
    text = ("revision: abc1234\n" + OUTPUT + "pd ff_lv_hot netlist: extracted olats_int1, other blocks schematic\n"
            + "top ss_lv_hot: ngspice: Timestep too small\n")
    revision, results, netlists = crossings.from_log(text)
    assert revision == "abc1234"
    assert results[("pd", "ff_lv_hot")][0]["idd_analog_ua"] == 0.2
    assert results[("top", "ss_lv_hot")] == ({}, "ngspice: Timestep too small")
    assert netlists == {("pd", "ff_lv_hot"): "extracted olats_int1, other blocks schematic"}


@pytest.mark.parametrize("revisions", ["", "revision: abc1234\nrevision: def5678\n"])
def test_run_log_needs_one_revision(revisions):
    with pytest.raises(MeasureError):
        crossings.from_log(revisions + OUTPUT)


# ----------------------------------------------------------------------------
# Figure lines cut by signoff
# ----------------------------------------------------------------------------

CUT = "ctrl ss_hv_cold: hr=5.6e-09..5.7e-09, fe_glitch_ns=0 and 2 more\n"
RUN_LOG = """hr                  =  5.600000e-09 targ=  1.08e-06 trig=  1.07e-06
hr                  =  5.700000e-09 targ=  2.05e-06 trig=  2.05e-06
fe_glitch_ns = 0
decode_errors = 0
c1_delay_ns = 2.0e2
c1_delay_ns = 3.0e2
"""


def test_cut_line_is_completed_from_the_run_log():
    figures = crossings.parse_figures(CUT, "ctrl", "ss_hv_cold", RUN_LOG)
    assert figures["hr"] == "5.6e-09..5.7e-09" and figures["fe_glitch_ns"] == 0.0
    assert figures["decode_errors"] == 0.0 and figures["c1_delay_ns"] == "200..300"
    assert len(figures) == 4


def test_run_log_repeats_become_a_range_in_either_order():
    assert crossings.log_figures("x_ns = 3\nx_ns = 1\n") == {"x_ns": "1..3"}
    assert crossings.log_figures("x_ns = 1\nx_ns = 3\n") == {"x_ns": "1..3"}


@pytest.mark.parametrize("log", [None, "hr = 5.6e-09\nfe_glitch_ns = 0\ndecode_errors = 0\n"])
def test_cut_line_without_the_rest_fails(log):
    with pytest.raises(MeasureError):
        crossings.parse_figures(CUT, "ctrl", "ss_hv_cold", log)
