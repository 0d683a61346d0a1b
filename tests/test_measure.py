# ----------------------------------------------------------------------------
# test_measure.py    Known answers for the bench measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from olats import measure, netlist, top_post
from olats.measure import MeasureError

# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------


def test_edges_of_a_ramp():
    time = np.linspace(0, 4, 401)
    signal = np.abs(((time + 1) % 2) - 1)          # triangle, peaks at t = 1 and 3
    assert measure.edges(time, signal, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.edges(time, signal, 0.5, rising=False) == pytest.approx([1.5, 3.5])


def test_bits_reject_a_middle_level():
    time = np.array([0.0, 1.0, 2.0])
    assert list(measure.bits(time, np.array([0.0, 1.2, 0.0]), [0.0, 1.0], 0.36, 0.84)) == [0, 1]
    with pytest.raises(MeasureError):
        measure.bits(time, np.array([0.0, 0.6, 0.0]), [1.0], 0.36, 0.84)


def test_sample_outside_fails():
    with pytest.raises(MeasureError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# ----------------------------------------------------------------------------
# Charge balance, density, power
# ----------------------------------------------------------------------------


def test_charge_balance_known_answer():
    # 570 fF * 54 mV = 30.78 fC against 60 fF * 0.7 V = 42 fC
    assert measure.charge_balance(60e-15, 570e-15, 0.7, 0.054) == pytest.approx(30.78 / 72.78, rel=1e-9)
    # VBE and dVBE swapped must give another answer
    assert measure.charge_balance(60e-15, 570e-15, 0.054, 0.7) != pytest.approx(30.78 / 72.78, rel=0.01)


def test_charge_balance_rejects_nonsense():
    with pytest.raises(MeasureError):
        measure.charge_balance(60e-15, 570e-15, -0.7, 0.054)


def test_density():
    assert measure.density([1, 0, 0, 1, 0, 0, 0, 0]) == 0.25
    with pytest.raises(MeasureError):
        measure.density([])
    with pytest.raises(MeasureError):
        measure.density([0, 2])


def test_mean_power_sign_and_size():
    time = np.linspace(0, 1e-6, 11)
    volts = np.full(11, 1.2)
    amps = np.full(11, -50e-6)                      # current out of the source is negative in ngspice
    assert measure.mean_power(time, [(volts, amps)], 0, 1e-6) == pytest.approx(-60e-6)
    assert measure.mean_power(time, [(volts, amps), (volts, amps)], 0, 1e-6) == pytest.approx(-120e-6)
    with pytest.raises(MeasureError):
        measure.mean_power(time, [(volts, amps)], 0, 2e-6)


def test_worst_low_in_both_orders():
    assert measure.worst_low([0.01, -0.03]) == -0.03
    assert measure.worst_low([-0.03, 0.01]) == -0.03
    with pytest.raises(MeasureError):
        measure.worst_low([])


def test_cmim_value():
    # 10 um x 10 um: 150 fF area plus 1.6 fF edge
    assert measure.cmim_farads(10, 10) == pytest.approx(151.6e-15)
    # at a corner with 1.1 times the area capacitance
    assert measure.cmim_farads(10, 10, (1.65e-15, 40e-18)) == pytest.approx(166.6e-15)


def test_cmim_law_known_answers():
    # the kit's typical squares, and a corner with its area and perimeter apart
    assert measure.cmim_law(151.6e-15, 2406.4e-15) == pytest.approx((1.5e-15, 40e-18), rel=1e-9)
    area, perimeter = 1.65e-15, 44e-18
    small, large = (area * side**2 + perimeter * 4 * side for side in measure.CMIM_SIDES)
    assert measure.cmim_law(small, large) == pytest.approx((area, perimeter), rel=1e-9)


@pytest.mark.parametrize("small, large", [
    (2406.4e-15, 151.6e-15),     # swapped: negative perimeter
    (151.6e-15, 0.0),            # no second capacitor
    (math.nan, 2406.4e-15),      # failed measurement
    (15.16e-15, 240.64e-15),     # a tenth of the kit's value
    (None, 2406.4e-15),
])
def test_cmim_law_refuses_broken_runs(small, large):
    with pytest.raises(MeasureError):
        measure.cmim_law(small, large)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    columns = measure.read_wrdata(path)
    assert list(columns["v(a)"]) == [1, 2]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 0 1\n 1e-9 x\n",
                                  " time v(a)\n 1e-9 1\n 0 2\n"])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")


# ----------------------------------------------------------------------------
# Sampling capacitors in a netlist
# ----------------------------------------------------------------------------

NETLIST = """
.subckt olats_int1 vdd vss a b y1p y1n ibp vbp p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v
XCVA a bva cap_cmim w=5u l=8u
XCVB b bvb cap_cmim w=5u l=8u
XCDA1 a bda cap_cmim w=10u l=19u
XCDA2 a bda cap_cmim w=10u l=19u
XCDB b bdb cap_cmim w=20u
+ l=19u
XS1 sump s1v bva vss sg13_lv_nmos w=0.15u l=0.13u
XS2 bvb s1v sumn vss sg13_lv_nmos w=0.15u l=0.13u
XS3 sumn s1d bda vss sg13_lv_nmos w=0.15u l=0.13u
XS4 sump s1d bdb vss sg13_lv_nmos w=0.15u l=0.13u
.ends olats_int1
"""


def test_sampling_capacitors():
    found = netlist.sampling_capacitors(NETLIST)
    assert found[("c_v", "a")] == pytest.approx(measure.cmim_farads(5, 8))
    assert found[("c_delta", "a")] == pytest.approx(2 * measure.cmim_farads(10, 19))
    assert found[("c_delta", "b")] == pytest.approx(measure.cmim_farads(20, 19))


def test_sampling_capacitors_swapped_select():
    swapped = netlist.sampling_capacitors(NETLIST.replace(" s1v ", " sXX ").replace(" s1d ", " s1v ").replace(" sXX ", " s1d "))
    assert swapped[("c_delta", "a")] == pytest.approx(measure.cmim_farads(5, 8))


def test_sampling_capacitors_without_switch():
    with pytest.raises(MeasureError):
        netlist.sampling_capacitors(NETLIST.replace("XS1 sump s1v bva", "XS1 sump p2 bva"))
    with pytest.raises(MeasureError):
        netlist.sampling_capacitors(".subckt other a\n.ends\n")
