# ----------------------------------------------------------------------------
# test_symmetry.py    Capacitance mismatch of the twin nets
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from olats.measure import MeasureError, cmim_farads
from olats.symmetry import figures, mismatch, totals

CASE = (Path(__file__).parent / "cases" / "int1_twins.spice").read_text()


def test_known_totals():
    found = totals(CASE)
    assert found["sump"] == pytest.approx(41e-15, rel=1e-9)
    assert found["sumn"] == pytest.approx(40e-15, rel=1e-9)
    assert found["y1p"] == pytest.approx(cmim_farads(20, 20), rel=1e-9)
    assert "vdd" not in found


def test_known_mismatch():
    values = figures(CASE)
    assert values["sump_sumn_pct"] == pytest.approx(100 / 40.5, rel=1e-9)
    assert values["xop_xon_pct"] == pytest.approx(100 * 0.2 / 20.1, rel=1e-9)
    assert values["cip_cin_pct"] == 0
    assert values["worst_pct"] == pytest.approx(100 / 40.5, rel=1e-9)


def test_either_net_larger():
    swapped = CASE.replace("sump vss 4e-14", "sump vss 3.8e-14")
    assert figures(swapped)["sump_sumn_pct"] == pytest.approx(100 / 39.5, rel=1e-9)


@pytest.mark.parametrize("order", [[("sump", "sumn"), ("xop", "xon")], [("xop", "xon"), ("sump", "sumn")]])
def test_worst_in_either_order(order):
    found = mismatch(CASE, order)
    assert max(found.values()) == pytest.approx(100 / 40.5, rel=1e-9)


def test_worst_moves_to_the_larger_pair():
    values = figures(CASE.replace("xop vss 2.02e-14", "xop vss 3e-14"))
    assert values["worst_pct"] == pytest.approx(100 * 10 / 25, rel=1e-9)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="zcn"):
        figures(CASE.replace("zcn vss", "zcx vss"))


def test_unparsed_capacitor_fails():
    with pytest.raises(MeasureError, match="two-terminal"):
        figures(CASE.replace("Cw3 xop vss 2.02e-14", "Cw3 xop 2.02e-14"))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        figures(CASE.replace("2.02e-14", "2.02x-14"))


def test_cap_without_size_fails():
    with pytest.raises(MeasureError, match="w and l"):
        figures(CASE.replace("X0 y1p cip cap_cmim l=20u w=20u", "X0 y1p cip cap_cmim l=20u"))


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        figures(CASE.replace(".subckt olats_int1", ".subckt olats_int2"))
