# ----------------------------------------------------------------------------
# test_netlist.py    Capacitor values read from the simulated netlist
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from olats.measure import MeasureError, cmim_farads
from olats.netlist import (integrating_capacitors, leaving_capacitors, ports, sampling_capacitors,
                           second_stage_capacitors, switched_plates)

CASES = Path(__file__).parent / "cases"
UNIT = cmim_farads(6.3, 6.3)


def extracted():
    return (CASES / "int1_extracted.spice").read_text()


def test_extracted_known_answer():
    found = sampling_capacitors(extracted())
    assert found[("c_v", "a")] == pytest.approx(UNIT + 0.6e-15, rel=1e-9)
    assert found[("c_delta", "a")] == pytest.approx(UNIT + 4e-15 - 1e-15, rel=1e-9)
    assert found[("c_v", "b")] == pytest.approx(UNIT + 0.2e-15, rel=1e-9)
    assert found[("c_delta", "b")] == pytest.approx(UNIT, rel=1e-9)


def test_schematic_known_answer():
    text = (Path(__file__).parent.parent / "cells" / "olats_int1.spice").read_text()
    found = sampling_capacitors(text)
    assert found[("c_v", "a")] == pytest.approx(UNIT, rel=1e-9)
    assert found[("c_delta", "b")] == pytest.approx(7 * UNIT, rel=1e-9)


def test_capacitors_follow_the_corner_law():
    # drawn capacitors take the corner's law, extracted couplings keep their value
    law = (1.65e-15, 40e-18)
    unit = cmim_farads(6.3, 6.3, law)
    found = sampling_capacitors(extracted(), law=law)
    assert found[("c_v", "a")] == pytest.approx(unit + 0.6e-15, rel=1e-9)
    assert found[("c_delta", "b")] == pytest.approx(unit, rel=1e-9)
    schematic = (Path(__file__).parent.parent / "cells" / "olats_int1.spice").read_text()
    assert integrating_capacitors(schematic, law=law)["y1p"] == pytest.approx(cmim_farads(20, 20, law))


def test_coupling_to_the_other_side_subtracts():
    text = extracted().replace("Cw2 bdb a 1e-15", "Cw2 bdb a 2e-15")
    assert sampling_capacitors(text)[("c_delta", "a")] == pytest.approx(UNIT + 2e-15, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("Cw1 a bda 4e-15", "Cw1 a bda"),
    ("Cw1 a bda 4e-15", "Cw1 a bda 4x-15"),
    ("Cw1 a bda 4e-15", "Cw1 a bda bdb 4e-15"),
    ("X1 a bda cap_cmim l=6.3u w=6.3u", "X1 a bda cap_cmim l=6.3u w=six"),
    ("X6 bda s1d sumn", "X6 bda s1d bdb"),
    ("X8 bdb s1d sump", "X8 bdb s1v sump"),
    (".subckt olats_int1", ".subckt nokit_int1"),
])
def test_garbled_input_fails(old, new):
    text = extracted()
    assert old in text
    with pytest.raises(MeasureError):
        sampling_capacitors(text.replace(old, new))


FLAT = """.subckt olats_int1 vdd vss a b y1p y1n
X24 y1p cip cap_cmim l=20u w=20u
X54 y1n cin cap_cmim l=20u w=20u
X12 y1p fn cap_cmim l=8.1u w=8.1u
X58 y1n fn cap_cmim l=8.1u w=8.1u
X67 y1n fp cap_cmim l=8.1u w=8.1u
X13 y1p fp cap_cmim l=8.1u w=8.1u
.ends olats_int1
"""


def test_integrating_capacitor_leaves_out_shared_plates():
    found = integrating_capacitors(FLAT)
    assert found["y1p"] == pytest.approx(cmim_farads(20, 20))
    assert found["y1n"] == pytest.approx(cmim_farads(20, 20))


def test_integrating_capacitor_missing_on_one_output_fails():
    with pytest.raises(MeasureError):
        integrating_capacitors(FLAT.replace("X54 y1n cin", "X54 y1n fp"))


def second_schematic():
    return (Path(__file__).parent.parent / "cells" / "olats_int2.spice").read_text()


def test_second_stage_known_answer():
    found = second_stage_capacitors(second_schematic())
    assert found["c_s2"] == pytest.approx(cmim_farads(11.5, 11.5), rel=1e-9)
    assert found["c_i2"] == pytest.approx(cmim_farads(16.3, 16.3), rel=1e-9)
    assert found["c_dac2"] == pytest.approx(cmim_farads(4, 4), rel=1e-9)
    assert found["c_cmfb2"] == pytest.approx(2 * cmim_farads(10.3, 10.3) + cmim_farads(3.4, 3.4), rel=1e-9)


def test_second_stage_sides_are_averaged():
    text = second_schematic().replace("XCSN   y1n  bsn  cap_cmim w=11.5u l=11.5u", "XCSN   y1n  bsn  cap_cmim w=11.5u l=23u")
    expected = 0.5 * (cmim_farads(11.5, 11.5) + cmim_farads(11.5, 23))
    assert second_stage_capacitors(text)["c_s2"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("XCIP   y2p  cip  cap_cmim", "XCIP   y2p  cix  cap_cmim"),
    ("XCDN   ndn  fdn  cap_cmim w=4u l=4u", "XCDN   ndn  fdn  cap_cmim w=4u l=four"),
    ("cmw=10.3u rfw=3.4u", "rfw=3.4u"),
    (".subckt olats_int2", ".subckt nokit_int2"),
])
def test_second_stage_garbled_input_fails(old, new):
    text = second_schematic()
    assert old in text
    with pytest.raises(MeasureError):
        second_stage_capacitors(text.replace(old, new))


# ----------------------------------------------------------------------------
# Switched plates and the charge that leaves with them
# ----------------------------------------------------------------------------

PLATES = """.subckt olats_int1 vdd vss sump sumn y1p p1 c1
XBX sump p1 bp vss sg13_lv_nmos w=0.15u l=0.13u
XBY bn p1 sumn vss sg13_lv_nmos w=0.15u l=0.13u
XFP sump c1 fp vss sg13_lv_nmos w=0.15u l=0.13u
XG bp p1_n vss vss sg13_lv_nmos w=2u l=0.13u
XL tp bp cap_cmim w=10u l=10u
C1 bp sump 1e-15
C2 bp y1p 3e-15
C3 fp bp 2e-15
.ends
"""


def test_switched_plates_known_answer():
    assert switched_plates(PLATES, "p1") == {"bp": "sump", "bn": "sumn"}
    with pytest.raises(MeasureError):
        switched_plates(PLATES, "c1")


def test_ports_in_order():
    assert ports(PLATES) == ["vdd", "vss", "sump", "sumn", "y1p", "p1", "c1"]
    with pytest.raises(MeasureError):
        ports(PLATES, cell="olats_int2")


def test_leaving_capacitors_leave_out_the_island():
    found = sorted(leaving_capacitors(PLATES, "bp", {"sump", "fp"}), key=lambda pair: pair[1])
    assert found == [(pytest.approx(cmim_farads(10, 10)), "tp"), (pytest.approx(3e-15), "y1p")]
    everything = leaving_capacitors(PLATES, "bp", {"sump"})
    assert sorted(node for _, node in everything) == ["fp", "tp", "y1p"]
    with pytest.raises(MeasureError):
        leaving_capacitors(PLATES, "bn", {"sumn"})
