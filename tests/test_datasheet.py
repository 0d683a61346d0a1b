# ----------------------------------------------------------------------------
# test_datasheet.py    Known answers for the datasheet table
# ----------------------------------------------------------------------------

import pytest

from olats import datasheet
from olats.measure import MeasureError

LIMITS = """
[[spec]]
name   = "gain"
figure = "int1_ac.dc_gain_db"
min    = 50
unit   = "dB"

[[spec]]
name   = "power"
figure = "top.power_uw"
max    = 250
unit   = "uW"
"""


SOURCES = {"int1_ac": "extracted layout", "top": "extracted olats_int1, other blocks schematic"}

# Netlists in the form that signoff gives each bench, one header line a cell
SCHEMATIC = """* The cells of bench ctrl
* olats_ctrl
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt olats_ctrl vddd vss clk
.ends olats_ctrl
"""
EXTRACTED = """* The cells of bench top
* olats_int1, extracted by Magic
.subckt olats_int1 vdd vss a b
* olats_int1 holds these devices
X0 vss vss cap_cmim l=6.3u w=6.3u
.ends
* olats_bias
.subckt olats_bias vdd vss pd_n ibp vbp
.ends olats_bias
"""
EXTRACTED_ALONE = """* The cells of bench int1_ac
* olats_int1, extracted by Magic
.subckt olats_int1 vdd vss a b
.ends
"""


def write(tmp_path, values, limits=LIMITS):
    (tmp_path / "limits.toml").write_text(limits)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    return tmp_path / "limits.toml", tmp_path / "values.csv"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lies_nearest_the_limit(tmp_path, order):
    lines = ["gain,tt,56.5,dB,schematic", "gain,ff_hot,52.0,dB,schematic",
             "power,tt,106.7,uW,schematic", "power,ff_hot,167.4,uW,schematic"]
    limits, values = write(tmp_path, "\n".join(lines[::order]) + "\n")
    rows = datasheet.read_rows(limits)
    found = datasheet.read_values(values)
    assert datasheet.worst(rows[0], found["gain"]) == ("ff_hot", 52.0)
    assert datasheet.worst(rows[1], found["power"]) == ("ff_hot", 167.4)


def test_table_names_limit_source_and_run(tmp_path):
    limits, values = write(tmp_path, "gain,ss_cold,55,dB,schematic\n")
    text = datasheet.table(datasheet.read_rows(limits), datasheet.read_values(values), "run A", SOURCES)
    assert "at least 50 dB" in text and "55 dB" in text and "ss_cold" in text
    assert "extracted layout" in text and "run A" in text
    assert "at most 250 uW" in text and "not measured" in text


@pytest.mark.parametrize("line", ["gain,tt,,dB,schematic", "gain,tt,fast,dB,schematic", "gain,tt,nan,dB,schematic"])
def test_garbled_value_fails(tmp_path, line):
    _, values = write(tmp_path, line + "\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(values)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(MeasureError):
        datasheet.read_rows(tmp_path / "none.toml")


def test_unknown_bench_fails(tmp_path):
    limits, values = write(tmp_path, "", LIMITS.replace("top.power_uw", "other.power_uw"))
    with pytest.raises(MeasureError):
        datasheet.table(datasheet.read_rows(limits), {}, "run A", SOURCES)


@pytest.mark.parametrize("value, expected", [("49.9", "missed"), ("50", "met"), ("63", "met")])
def test_markdown_status_at_the_limit(tmp_path, value, expected):
    limits, values = write(tmp_path, f"gain,tt,{value},dB,schematic\n")
    text = datasheet.markdown(datasheet.read_rows(limits), datasheet.read_values(values), SOURCES)
    gain = [line for line in text.splitlines() if line.startswith("| gain ")][0]
    assert gain.endswith(f"| {expected} |")
    assert "| power | at most 250 uW |" in text and "not measured" in text


# ----------------------------------------------------------------------------
# Source from the run's netlist
# ----------------------------------------------------------------------------


def test_netlist_source_schematic_and_extracted():
    assert datasheet.netlist_source(SCHEMATIC) == "schematic"
    assert datasheet.netlist_source(EXTRACTED) == "extracted olats_int1, other blocks schematic"
    assert datasheet.netlist_source(EXTRACTED_ALONE) == "extracted layout"


def test_cells_written_into_the_deck_count_as_schematic():
    deck = "* run at tt\n.subckt olats_bias vdd vss pd_n ibp vbp\n.ends olats_bias\n"
    assert datasheet.netlist_source(EXTRACTED_ALONE, deck=deck) == "extracted olats_int1, other blocks schematic"
    assert datasheet.netlist_source(EXTRACTED_ALONE, deck="* run at tt\n") == "extracted layout"


def test_drawn_and_macro_runs_of_one_bench_agree(tmp_path):
    folder = spec_folder(tmp_path, {("int1_ac", "tt"): EXTRACTED, ("int1_ac", "ff_hot"): EXTRACTED_ALONE})
    (folder / "int1_ac" / "ff_hot" / "run.sp").write_text(".subckt olats_int2 vdd vss\n.ends\n")
    assert datasheet.run_sources(folder, ["int1_ac"])["int1_ac"] == "extracted olats_int1, other blocks schematic"


def test_netlist_without_cell_headers_fails():
    with pytest.raises(MeasureError):
        datasheet.netlist_source(".subckt olats_int1 vdd vss\n.ends\n")


def spec_folder(tmp_path, netlists):
    """A run's spec folder with one cells.spice for each (bench, place)."""
    for (bench, place), text in netlists.items():
        folder = tmp_path / "spec" / bench / place
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return tmp_path / "spec"


def test_run_sources_read_each_bench(tmp_path):
    folder = spec_folder(tmp_path, {("top", "tt"): EXTRACTED, ("ctrl", "tt"): SCHEMATIC,
                                    ("trim", "tt_sample_1"): EXTRACTED, ("trim", "tt_sample_2"): EXTRACTED,
                                    ("noise", "ff_hot"): SCHEMATIC})
    sources = datasheet.run_sources(folder, ["top", "ctrl", "trim", "noise", "logic"])
    assert sources["top"] == "extracted olats_int1, other blocks schematic"
    assert sources["ctrl"] == "schematic"
    assert sources["trim"] == "model, fed with transistor sweeps (extracted olats_int1, other blocks schematic)"
    assert sources["noise"] == "model, estimate from .noise (schematic)"
    assert sources["logic"] == "RTL in Icarus"


def test_schematic_run_of_a_drawn_bench_says_schematic(tmp_path):
    folder = spec_folder(tmp_path, {("top", "tt"): EXTRACTED.replace(", extracted by Magic", "")})
    assert datasheet.run_sources(folder, ["top"])["top"] == "schematic"


def test_run_sources_missing_or_mixed_netlists_fail(tmp_path):
    folder = spec_folder(tmp_path, {("top", "tt"): EXTRACTED, ("top", "ff_hot"): SCHEMATIC})
    with pytest.raises(MeasureError):
        datasheet.run_sources(folder, ["top"])
    with pytest.raises(MeasureError):
        datasheet.run_sources(folder, ["ctrl"])


def test_unmeasured_bench_reads_not_run(tmp_path):
    limits, values = write(tmp_path, "gain,tt,56.5,dB,schematic\n")
    folder = spec_folder(tmp_path, {("int1_ac", "tt"): EXTRACTED_ALONE})
    rows = datasheet.read_rows(limits)
    sources = datasheet.measured_sources(rows, datasheet.read_values(values), folder)
    assert sources == {"int1_ac": "extracted layout", "top": "not run"}


# ----------------------------------------------------------------------------
# Figure of merit
# ----------------------------------------------------------------------------

MERIT_LIMITS = LIMITS + """
[[spec]]
name   = "resolution"
figure = "noise.resolution_c_rms"
max    = 0.1
unit   = "C"
"""


def test_figure_of_merit_known_answer():
    # 106.7 uW for 1 ms at 0.205 C rms: 106.7e-9 J times 0.042025 K^2
    assert datasheet.figure_of_merit(106.7, 0.205) == pytest.approx(4.4841e-9, rel=1e-4)
    assert datasheet.figure_of_merit(100.0, 0.1) == pytest.approx(1e-9)


@pytest.mark.parametrize("power, resolution", [(0.0, 0.1), (-100.0, 0.1), (100.0, 0.0)])
def test_figure_of_merit_rejects_a_bad_figure(power, resolution):
    with pytest.raises(MeasureError):
        datasheet.figure_of_merit(power, resolution)


@pytest.mark.parametrize("order", [1, -1])
def test_merit_takes_both_figures_of_one_corner(tmp_path, order):
    lines = ["power,tt,106.7,uW,schematic", "resolution,ss_cold,0.191,C,schematic",
             "resolution,tt,0.205,C,schematic", "resolution,ff_hot,0.204,C,schematic"]
    limits, values = write(tmp_path, "\n".join(lines[::order]) + "\n", MERIT_LIMITS)
    rows, found = datasheet.read_rows(limits), datasheet.read_values(values)
    merit = datasheet.merit(rows, found)
    assert [where for where, _ in merit] == ["tt"]
    assert merit[0][1] == pytest.approx(106.7e-6 * 1e-3 * 0.205 ** 2)
    assert "4.48 nJ·K² at tt" in " ".join(datasheet.merit_text(rows, found))


def test_merit_without_a_common_corner_is_not_measured(tmp_path):
    limits, values = write(tmp_path, "power,tt,106.7,uW,schematic\nresolution,ff_hot,0.204,C,schematic\n",
                           MERIT_LIMITS)
    rows, found = datasheet.read_rows(limits), datasheet.read_values(values)
    assert datasheet.merit(rows, found) == []
    assert "not measured" in " ".join(datasheet.merit_text(rows, found))


def test_table_carries_the_merit(tmp_path):
    limits, values = write(tmp_path, "power,tt,100,uW,schematic\nresolution,tt,0.1,C,schematic\n", MERIT_LIMITS)
    rows, found = datasheet.read_rows(limits), datasheet.read_values(values)
    sources = SOURCES | {"noise": "model, estimate from .noise (extracted olats_int1, other blocks schematic)"}
    text = datasheet.table(rows, found, "run A", sources, fom=True)
    assert "1 nJ·K² at tt" in text.replace("\n", " ")


@pytest.mark.parametrize("netlist, expected", [(EXTRACTED, "extracted olats_int1, other blocks schematic"),
                                               (EXTRACTED.replace(", extracted by Magic", ""), "schematic")],
                         ids=["extracted", "schematic"])
def test_main_labels_rows_from_the_run(tmp_path, netlist, expected):
    limits, _ = write(tmp_path, "")
    folder = spec_folder(tmp_path, {("top", "tt"): netlist})
    (folder / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,106.7,uW,schematic\n")
    out = tmp_path / "rows.rst"
    assert datasheet.main(["--run", "run A", f"{limits}={folder / 'values.csv'}", "--out", str(out)]) == 0
    power = out.read_text().split("* - power")[1]
    assert expected in power.split("* -")[0]


def test_main_without_the_run_folder_fails(tmp_path):
    limits, values = write(tmp_path, "power,tt,106.7,uW,schematic\n")
    assert datasheet.main(["--run", "run A", f"{limits}={values}", "--out", str(tmp_path / "rows.rst")]) == 1


# ----------------------------------------------------------------------------
# Status column and corner-free benches
# ----------------------------------------------------------------------------

CORNER_FREE = """
[[spec]]
name   = "logic_bench"
figure = "logic.failures"
max    = 0

[[spec]]
name   = "flow_slack_slow"
figure = "flow.slack_slow_ns"
min    = 0
unit   = "ns"
"""


@pytest.mark.parametrize("value, expected", [("49.9", "missed"), ("50", "met")])
def test_table_carries_the_status(tmp_path, value, expected):
    limits, values = write(tmp_path, f"gain,ss_cold,{value},dB,schematic\n")
    text = datasheet.table(datasheet.read_rows(limits), datasheet.read_values(values), "run A", SOURCES)
    lines = text.splitlines()
    gain = lines.index("   * - gain")
    assert lines[gain + 5] == f"     - {expected}"
    assert lines[gain + 8] == "     - not measured" and lines[gain + 11] == "     - not measured"
    assert "     - Status" in lines


def test_corner_free_benches_name_no_corner(tmp_path):
    limits, values = write(tmp_path, "logic_bench,tt,0,,RTL\nflow_slack_slow,tt,0.29,ns,layout\n", CORNER_FREE)
    rows, found = datasheet.read_rows(limits), datasheet.read_values(values)
    sources = {"logic": "RTL in Icarus", "flow": "routed layout, OpenROAD"}
    text = datasheet.table(rows, found, "run A", sources)
    assert "     - no corner" in text and "     - flow slow and fast" in text
    assert "     - tt" not in text
    table = datasheet.markdown(rows, found, sources)
    assert "| 0 | no corner |" in table and "| 0.29 ns | flow slow and fast |" in table
