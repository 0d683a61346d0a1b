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
    text = datasheet.table(datasheet.read_rows(limits), datasheet.read_values(values), "run A")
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
        datasheet.table(datasheet.read_rows(limits), {}, "run A")


@pytest.mark.parametrize("value, expected", [("49.9", "missed"), ("50", "met"), ("63", "met")])
def test_markdown_status_at_the_limit(tmp_path, value, expected):
    limits, values = write(tmp_path, f"gain,tt,{value},dB,schematic\n")
    text = datasheet.markdown(datasheet.read_rows(limits), datasheet.read_values(values))
    gain = [line for line in text.splitlines() if line.startswith("| gain ")][0]
    assert gain.endswith(f"| {expected} |")
    assert "| power | at most 250 uW |" in text and "not measured" in text
