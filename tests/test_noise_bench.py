# ----------------------------------------------------------------------------
# test_noise_bench.py    Known answers for the noise bench's own steps
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from olats import noise, noise_bench
from olats.measure import MeasureError
from olats.model import Inputs, Parameters

KT = noise.BOLTZMANN * 300.15
FREQUENCY = np.geomspace(1.0, 1e10, 201)
CAPS = {"c_v_a": 61e-15, "c_v_b": 61e-15, "c_delta_a": 427e-15, "c_delta_b": 427e-15, "c_i1": 606e-15,
        "c_cmfb": 350e-15, "c_s2": 200e-15, "c_i2": 400e-15, "c_dac2": 25e-15}
INPUTS = Inputs(vbe_a=0.70, vbe_b=0.70, dvbe_a=0.055, dvbe_b=0.055)


def write(path, columns):
    names = list(columns)
    rows = "".join(" ".join(f"{columns[name][i]:.10e}" for name in names) + "\n" for i in range(len(FREQUENCY)))
    path.write_text(" ".join(names) + "\n" + rows)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------


def test_values_of_a_log():
    log = "Circuit: x\nvalue one_eight_a = 0.64555\nvalue integrate_gain = 843.7\nvalue = 3\n"
    assert noise_bench.values(log) == {"one_eight_a": 0.64555, "integrate_gain": 843.7}


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        noise_bench.values("value integrate_gain = 8x3\n")


def test_missing_or_nan_value_fails():
    with pytest.raises(MeasureError):
        noise_bench.need({"a": 1.0}, "a", "b")
    with pytest.raises(MeasureError):
        noise_bench.need({"a": math.nan}, "a")


# ----------------------------------------------------------------------------
# Device checks
# ----------------------------------------------------------------------------


def devices(folder, rppd_scale=1.0):
    ohms = 14e3
    thermal = np.full(FREQUENCY.shape, math.sqrt(4 * KT / ohms * rppd_scale))
    write(folder / "device_rppd.dat", {"frequency": FREQUENCY, "onoise_spectrum": thermal * ohms,
                                       "inoise_spectrum": thermal})
    for name, gm in (("nmos", 17e-6), ("pmos", 13e-6)):
        channel = np.sqrt(4 * KT * 0.8 * gm + 1e-21 / FREQUENCY)
        write(folder / f"device_{name}.dat", {"frequency": FREQUENCY, "onoise_spectrum": channel / gm,
                                              "inoise_spectrum": channel})
    shot = np.full(FREQUENCY.shape, math.sqrt(2 * noise.CHARGE * noise_bench.NPN_CURRENT))
    write(folder / "device_npn.dat", {"frequency": FREQUENCY, "onoise_spectrum": shot * 1.6e3,
                                      "inoise_spectrum": shot})


def test_device_checks_known_answer(tmp_path):
    devices(tmp_path)
    found = noise_bench.device_checks(tmp_path, 27.0)
    assert found["rppd_noise_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert found["nmos_noise_gamma"] == pytest.approx(0.8, rel=1e-3)
    assert found["npn_shot_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_device_at_twice_its_noise_fails(tmp_path):
    devices(tmp_path, rppd_scale=2.0)
    with pytest.raises(MeasureError):
        noise_bench.device_checks(tmp_path, 27.0)


def test_missing_device_run_fails(tmp_path):
    devices(tmp_path)
    (tmp_path / "device_npn.dat").unlink()
    with pytest.raises(MeasureError):
        noise_bench.device_checks(tmp_path, 27.0)


# ----------------------------------------------------------------------------
# Noise a cycle
# ----------------------------------------------------------------------------

LEVELS = {"fe_eight_eight_sum": 1e-9, "fe_one_eight_dif": 2e-9, "fe_eight_one_dif": 3e-9,
          "int1_integrate_cv_sum": 4e-9, "int1_integrate_cdelta_sum": 5e-9,
          "int1_reset_cv_sum": 6e-9, "int1_reset_cdelta_sum": 7e-9,
          "int1_reset_cv_joined": 2e-9, "int1_reset_cdelta_joined": 8e-9,
          "int1_reset_cv_kept": 5e-9, "int1_reset_cdelta_kept": 9e-9}
GAINS = {"cv": 1.0, "cdelta": 1.7}


def spectra(folder, levels=LEVELS):
    for name, level in levels.items():
        write(folder / f"{name}.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.shape, level)})
    for label, ratio in GAINS.items():
        write(folder / f"int1_integrate_{label}_q.dat",
              {"frequency": FREQUENCY, "onoise_spectrum": ratio * np.full(FREQUENCY.shape, levels[f"int1_integrate_{label}_sum"])})
        # the joined plates independent of the summing node
        both = math.hypot(levels[f"int1_reset_{label}_sum"], levels[f"int1_reset_{label}_joined"])
        write(folder / f"int1_reset_{label}_both.dat", {"frequency": FREQUENCY, "onoise_spectrum": np.full(FREQUENCY.shape, both)})


def expected(mu, levels=LEVELS):
    """Hand sum: every spectrum is white to 10 GHz, so above the split its variance is level^2 times the band."""
    top = FREQUENCY[-1]
    high = top - noise.SPLIT
    c_i1, cmfb = CAPS["c_i1"], CAPS["c_cmfb"]
    total = {}
    for decision, c_s, front, label in ((1, 61e-15, levels["fe_eight_eight_sum"] ** 2, "cv"),
                                        (0, 427e-15, levels["fe_one_eight_dif"] ** 2 + levels["fe_eight_one_dif"] ** 2, "cdelta")):
        summing = levels[f"int1_integrate_{label}_sum"]
        other = GAINS[label] * c_i1
        low = noise.weighted_band(FREQUENCY, np.full(FREQUENCY.shape, summing), noise_bench.WEIGHTS,
                                  split=noise.SPLIT, compensated=True)
        kept = levels[f"int1_reset_{label}_kept"] ** 2
        total[decision] = ((c_s / c_i1) ** 2 * front * top + GAINS[label] ** 2 * low
                           + GAINS[label] ** 2 * summing**2 * high + kept * high)
    return math.sqrt(mu * total[1] + (1 - mu) * total[0])


def test_cycle_noise_known_answer(tmp_path):
    spectra(tmp_path)
    found = noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)
    assert found["noise_int1_v"] == pytest.approx(expected(0.35), rel=0.01)
    assert found["c_other_zero_ff"] == pytest.approx(1.7 * 606, rel=1e-6)
    assert found["c_direct_one_ff"] == pytest.approx(606 - 61 - 350, rel=1e-6)
    # the check from the loop band's capacitance: joined plates independent of the summing node
    direct = {1: (606 - 61 - 350) / 606, 0: (1.7 * 606 - 427 - 350) / 606}
    check = {decision: ((direct[decision] * LEVELS[f"int1_reset_{label}_sum"]) ** 2
                        + LEVELS[f"int1_reset_{label}_joined"] ** 2) * (FREQUENCY[-1] - noise.SPLIT)
             for decision, label in ((1, "cv"), (0, "cdelta"))}
    assert found["int1_reset_plates_uv"] == pytest.approx(math.sqrt(0.35 * check[1] + 0.65 * check[0]) * 1e6, rel=0.01)


def test_cycle_noise_keeps_each_decision_apart(tmp_path):
    # unequal front-end noise in both orders moves the figure as the density says
    swapped = LEVELS | {"fe_eight_eight_sum": 30e-9}
    spectra(tmp_path, swapped)
    assert noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)["noise_int1_v"] == pytest.approx(expected(0.35, swapped), rel=0.01)
    spectra(tmp_path, LEVELS | {"fe_one_eight_dif": 30e-9})
    assert noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)["noise_int1_v"] > 1.5 * expected(0.35, swapped)


def test_cycle_noise_flicker_noise_is_cancelled(tmp_path):
    # strong 1/f noise at the summing node in both loops leaves the figure
    # near that of its white floor
    spectra(tmp_path)
    base = noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)["noise_int1_v"]
    flicker = np.sqrt(LEVELS["int1_integrate_cv_sum"] ** 2 + (640e-9) ** 2 * 1e3 / FREQUENCY)
    for label, ratio in GAINS.items():
        write(tmp_path / f"int1_integrate_{label}_sum.dat", {"frequency": FREQUENCY, "onoise_spectrum": flicker})
        write(tmp_path / f"int1_integrate_{label}_q.dat", {"frequency": FREQUENCY, "onoise_spectrum": ratio * flicker})
    found = noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)
    assert found["int1_opamp_low_uv"] < 20
    assert found["noise_int1_v"] < 2 * base


def test_cycle_noise_with_too_small_a_summing_node_fails(tmp_path):
    spectra(tmp_path)
    with pytest.raises(MeasureError):
        noise_bench.cycle_noise(tmp_path, CAPS | {"c_cmfb": 700e-15}, 27.0, 0.35)


def test_cycle_noise_with_a_missing_spectrum_fails(tmp_path):
    spectra(tmp_path)
    (tmp_path / "int1_reset_cdelta_joined.dat").unlink()
    with pytest.raises(MeasureError):
        noise_bench.cycle_noise(tmp_path, CAPS, 27.0, 0.35)


def test_probe_values_name_every_capacitor_of_the_deck():
    deck = (Path(__file__).parent.parent / "benches" / "noise_int1.sp").read_text()
    found = noise_bench.probe_values(CAPS)
    assert found["CDA"] == "4.270000e-13" and found["CINT"] == "6.060000e-13"
    assert set(re.findall(r"@([A-Z]+)@", deck)) == set(found) | {"HEADER", "NETLIST", "KEPT"}


KEPT_NETLIST = """.subckt olats_int1 vdd vss a b y1p y1n o1p o1n p1 s1v s1d c1
XBX sump p1 bp vss sg13_lv_nmos w=0.15u l=0.13u
XBY sumn p1 bn vss sg13_lv_nmos w=0.15u l=0.13u
XFP sump c1 fp vss sg13_lv_nmos w=0.15u l=0.13u
XFN sumn c1 fn vss sg13_lv_nmos w=0.15u l=0.13u
XVA bva s1v sump vss sg13_lv_nmos w=0.15u l=0.13u
XVB bvb s1v sumn vss sg13_lv_nmos w=0.15u l=0.13u
XDA bda s1d sumn vss sg13_lv_nmos w=0.15u l=0.13u
XDB bdb s1d sump vss sg13_lv_nmos w=0.15u l=0.13u
XLP tp bp cap_cmim w=10u l=10u
XBG bp vss cap_cmim w=10u l=10u
XLN tn bn cap_cmim w=10u l=10u
C1 bp sump 1e-15
C2 bp fp 2e-15
C3 bp o1p 3e-15
C4 bn bda 4e-15
.ends
"""
KEPT_DECK = "XINT1 vdd 0 a b y1p y1n y1p y1n p1\n+ s1v s1d c1 olats_int1\n"


def test_kept_charge_probe_takes_the_leaving_capacitors():
    unit = "1.516000e-13"
    found = noise_bench.kept_charge_probe(KEPT_NETLIST, KEPT_DECK, 600e-15, (1.5e-15, 40e-18)).replace("\n+ ", "")
    one, zero = found.split("+(1-sel)*")
    # decision 1: bp keeps C_LS to tp, its load to ground, the coupling to
    # the output port (net y1p); the couplings to sump and fp stay inside
    assert f"{unit}*(v(xint1.bp)-v(xint1.tp))" in one and f"{unit}*v(xint1.bp)" in one
    assert "3.000000e-15*(v(xint1.bp)-v(y1p))" in one
    assert "v(xint1.sump)" not in one and "v(xint1.fp)" not in one
    # bda joins sumn with decision 0 only
    assert "4.000000e-15*(v(xint1.bn)-v(xint1.bda))" in one and "bda" not in zero
    assert one.startswith("sel*((") and one.endswith("/6.000000e-13")


def test_kept_charge_probe_without_a_reset_switch_fails():
    with pytest.raises(MeasureError):
        noise_bench.kept_charge_probe(KEPT_NETLIST.replace("XBY sumn p1 bn", "XBY sumn p2 bn"), KEPT_DECK, 600e-15,
                                      (1.5e-15, 40e-18))
    with pytest.raises(MeasureError):
        noise_bench.kept_charge_probe(KEPT_NETLIST, KEPT_DECK + KEPT_DECK.replace("XINT1", "XINT2"), 600e-15,
                                      (1.5e-15, 40e-18))
    with pytest.raises(MeasureError):
        noise_bench.kept_charge_probe(KEPT_NETLIST.replace("XFP sump", "XBZ sump p1 bz vss sg13_lv_nmos w=0.15u l=0.13u\nXFP sump"),
                                      KEPT_DECK, 600e-15, (1.5e-15, 40e-18))


def test_trim_gain_of_a_linear_front_end():
    # dVBE proportional to absolute temperature and VBE falling 2 mV/K, so the
    # two-point gain is the span over the density span
    temps = np.arange(-40.0, 85.1, 5.0)
    kelvin = temps + 273.15
    sweep = {"temp": temps, "vbe_a": 0.70 - 2e-3 * (temps - 27), "vbe_b": 0.70 - 2e-3 * (temps - 27),
             "dvbe_a": 0.055 * kelvin / 300.15, "dvbe_b": 0.055 * kelvin / 300.15}
    q1 = 61e-15 * 2 * sweep["vbe_a"]
    q0 = 427e-15 * 2 * sweep["dvbe_a"]
    mu = q0 / (q1 + q0)
    expected = 125.0 / (mu[-1] - mu[0])
    assert noise_bench.trim_gain(CAPS, sweep) == pytest.approx(expected, rel=1e-9)
    assert 700 < expected < 1000


def test_int2_noise_known_answer():
    assert noise_bench.int2_noise(CAPS, 27.0) == pytest.approx(math.sqrt(4 * KT * 225e-15) / 400e-15, rel=1e-9)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------


def model(noise_int1_v):
    return Parameters(c_v_a=61e-15, c_v_b=61e-15, c_delta_a=427e-15, c_delta_b=427e-15, c_i1=606e-15,
                      c_sum_int1=540e-15, c_s2=200e-15, c_i2=400e-15, c_dac2=25e-15, c_sum_int2=0.0, vdd=1.2,
                      gain_int1=800.0, settling_int1=0.0, offset_int1_v=0.0, loss_int1_c=0.0,
                      reset_gain_int1=0.0, reset_offset_int1_v=0.0, gain_int2=800.0, offset_int2_v=0.0,
                      memory_int2_v=0.0, threshold_v=0.0,
                      noise_int1_v=noise_int1_v)


def test_quiet_conversions_sit_at_the_charge_balance():
    densities = noise_bench.conversions(model(0.0), INPUTS, count=8)
    balance = 427 * 0.11 / (61 * 1.4 + 427 * 0.11)
    assert densities.size == 8
    assert np.mean(densities) == pytest.approx(balance, abs=1e-3)


def test_resolution_of_a_known_noise():
    # white noise a cycle leaves sigma sqrt(sum w^2) over the full-scale charge in the density
    sigma = 1e-3
    weights = noise_bench.WEIGHTS / noise_bench.WEIGHTS.sum()
    full_scale = (61e-15 * 1.4 + 427e-15 * 0.11) / 606e-15
    predicted = sigma * math.sqrt(np.sum(weights**2)) / full_scale * 844.8
    found = noise.resolution(noise_bench.conversions(model(sigma), INPUTS), 844.8)
    assert 0.75 * predicted < found < 1.25 * predicted
