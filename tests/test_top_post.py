# ----------------------------------------------------------------------------
# test_top_post.py    Whole-circuit figures from a made-up waveform
# ----------------------------------------------------------------------------

import pathlib

import numpy as np

import pytest

from olats import measure, model, top_bench, top_post
from olats.measure import MeasureError

PERIOD = 1 / 1.024e6
VBE8 = {"a": 0.700, "b": 0.690}
VBE1 = {"a": 0.646, "b": 0.637}
CAPACITORS = {("c_v", "a"): 60e-15, ("c_v", "b"): 60e-15, ("c_delta", "a"): 570e-15, ("c_delta", "b"): 570e-15}
RELEASE = 1e-6
WAKE_STEP = 5e-3


def waveform(pattern, cycles=140, points=200, wake_a=0.3e-6, wake_b=0.3e-6):
    """Clock, phases, bitstream and emitter nodes as the circuit would show them; decision k holds from just after rise k.

    Both nodes are at ground before the release of pd_n and then approach
    their values with a 5 mV step that decays with the given time constant.
    """
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time / PERIOD - cycle
    clock = np.where(phase < 0.5, 1.2, 0.0)
    # The register and the front end move about 10 ns after each clock edge
    shifted = np.where(phase > 0.01, cycle, cycle - 1)
    decision = np.array([pattern[k % len(pattern)] for k in shifted])
    first_half = (phase > 0.01) & (phase < 0.51)
    node_a = np.where(first_half, np.where(decision == 1, 0.0, VBE1["a"]), VBE8["a"])
    node_b = np.where(first_half, VBE8["b"], np.where(decision == 1, 0.0, VBE1["b"]))
    awake = time > RELEASE
    since = np.maximum(time - RELEASE, 0.0)
    node_a = np.where(awake, node_a + WAKE_STEP * np.exp(-since / wake_a), 0.0)
    node_b = np.where(awake, node_b + WAKE_STEP * np.exp(-since / wake_b), 0.0)
    phase_one = np.where(first_half & (phase < 0.5), 1.2, 0.0)
    phase_two = np.where((phase > 0.51) & (phase < 0.995), 1.2, 0.0)
    bitstream = decision * 1.2
    sump1 = np.zeros_like(time)
    sump1[np.argmin(np.abs(time - 60e-6))] = -0.020
    sump2 = np.zeros_like(time)
    sump2[np.argmin(np.abs(time - 3e-6))] = -0.060     # before the counted cycles
    sump2[np.argmin(np.abs(time - 90e-6))] = -0.010
    # Reset levels: int1 resets in the first half of a cycle, int2 in the
    # second. The higher side differs between the stages, and one cycle in
    # the count has the highest level of each.
    # Each reset lasts a little past the clock edge that ends it.
    first = (phase > 0.02) & (phase < 0.51)
    second = (phase > 0.52) | (phase < 0.01)
    owner = np.where(phase < 0.01, cycle - 1, cycle)
    y1p = np.where(first, np.where(cycle == 70, 1.08, 1.05), 0.6)
    y1n = np.where(first, 1.02, 0.6)
    y2p = np.where(second, 1.00, 0.6)
    y2n = np.where(second, np.where(owner == 70, 1.11, 1.08), 0.6)
    return {
        "v(xmod.y1p)": y1p, "v(xmod.y1n)": y1n, "v(xmod.y2p)": y2p, "v(xmod.y2n)": y2n,
        "time": time, "v(clk)": clock, "v(bs)": bitstream, "v(pd_n)": np.where(awake, 1.2, 0.0),
        "v(xmod.p1)": phase_one, "v(xmod.p2)": phase_two, "v(xmod.a)": node_a, "v(xmod.b)": node_b,
        "v(vdd)": np.full_like(time, 1.2), "v(vddd)": np.full_like(time, 1.2),
        "i(vdd)": np.full_like(time, -100e-6), "i(vddd)": np.full_like(time, -10e-6),
        "v(xmod.xint1.sump)": sump1, "v(xmod.xint1.sumn)": np.full_like(time, -0.005),
        "v(xmod.xint2.sump)": sump2, "v(xmod.xint2.sumn)": np.zeros_like(time),
    }


def test_known_answers():
    values = top_post.figures(waveform([1, 0, 0]), CAPACITORS)
    ones = sum([1, 0, 0][k % 3] for k in range(9, 9 + 128))       # counting starts at the first rise after 8 us
    assert values["density"] == pytest.approx(ones / 128)
    expected = measure.charge_balance(60e-15, 570e-15, VBE8["a"] + VBE8["b"], VBE8["a"] - VBE1["a"] + VBE8["b"] - VBE1["b"])
    assert values["mu_ref"] == pytest.approx(expected, rel=1e-6)
    assert values["density_error"] == pytest.approx(abs(ones / 128 - expected), rel=1e-6)
    assert values["dvbe_mv"] == pytest.approx(53.5, rel=1e-6)
    assert values["power_uw"] == pytest.approx(132.0, rel=1e-6)
    assert values["sum_min_int1_mv"] == pytest.approx(-20.0)
    assert values["sum_min_int2_mv"] == pytest.approx(-10.0)
    assert values["reset_headroom_int1"] == pytest.approx((1.2 - 1.08) / 1.2)
    assert values["reset_headroom_int2"] == pytest.approx((1.2 - 1.11) / 1.2)


def phase_ends(cycles=140):
    starts = np.arange(cycles) * PERIOD
    return np.sort(np.concatenate([starts + 0.5 * PERIOD, starts + 0.995 * PERIOD]))


def expected_wake(constant):
    """First phase end, counted from the release, at which the decaying step lies within 0.2 mV."""
    crossing = RELEASE + constant * np.log(WAKE_STEP / 0.2e-3)
    ends = phase_ends()
    return ends[ends > crossing][0] - RELEASE


def test_wake_known_answer():
    values = top_post.figures(waveform([1, 0, 0]), CAPACITORS)
    assert values["wake_running_us"] == pytest.approx(expected_wake(0.3e-6) * 1e6, abs=0.01)
    assert 1.4 < values["wake_running_us"] < 1.5


def test_wake_takes_the_later_node():
    late_a = top_post.figures(waveform([1, 0], wake_a=0.9e-6), CAPACITORS)["wake_running_us"]
    late_b = top_post.figures(waveform([1, 0], wake_b=0.9e-6), CAPACITORS)["wake_running_us"]
    assert late_a == pytest.approx(expected_wake(0.9e-6) * 1e6, abs=0.01)
    assert late_b == pytest.approx(expected_wake(0.9e-6) * 1e6, abs=0.01)
    assert late_a > 2 * expected_wake(0.3e-6) * 1e6


def test_wake_without_release_fails():
    columns = waveform([1, 0])
    columns["v(pd_n)"] = np.full_like(columns["time"], 1.2)
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_wake_without_phases_fails():
    columns = waveform([1, 0])
    del columns["v(xmod.p2)"]
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_wake_settled_at_the_first_end():
    ends = phase_ends()
    ends = ends[ends > RELEASE]
    time = np.linspace(0, ends[-1] + 1e-6, 10001)
    flat = np.full_like(time, 0.7)
    assert measure.wake_time(time, RELEASE, ends, [(flat, [0] * ends.size)], 0.2e-3) == pytest.approx(ends[0] - RELEASE)


# Steps of a node at ends 0 to 5 of one state; its final value is 0.7 V
STEPPED_ENDS = RELEASE + np.arange(1, 7) * 0.5e-6


def stepped(offsets):
    time = np.linspace(0, STEPPED_ENDS[-1] + 0.5e-6, 8001)
    return time, np.interp(time, STEPPED_ENDS, 0.7 + np.asarray(offsets))


def test_wake_is_the_first_settled_end():
    # off at ends 0 to 2, within the band from end 3
    time, signal = stepped([3e-3, 1e-3, 0.5e-3, 0.1e-3, -0.1e-3, 0.0])
    found = measure.wake_time(time, RELEASE, STEPPED_ENDS, [(signal, [0] * 6)], 0.2e-3)
    assert found == pytest.approx(STEPPED_ENDS[3] - RELEASE)


def test_wake_counts_a_late_excursion():
    # back inside at end 1, out again at end 3
    time, signal = stepped([1e-3, 0.1e-3, 0.0, -0.4e-3, 0.1e-3, 0.0])
    found = measure.wake_time(time, RELEASE, STEPPED_ENDS, [(signal, [0] * 6)], 0.2e-3)
    assert found == pytest.approx(STEPPED_ENDS[4] - RELEASE)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_takes_the_later_of_two_nodes(order):
    time, early = stepped([1e-3, 0.0, 0.0, 0.0, 0.0, 0.0])
    _, late = stepped([1e-3, 1e-3, 1e-3, 0.0, 0.0, 0.0])
    nodes = [(early, [0] * 6), (late, [0] * 6)][::order]
    assert measure.wake_time(time, RELEASE, STEPPED_ENDS, nodes, 0.2e-3) == pytest.approx(STEPPED_ENDS[3] - RELEASE)


def test_wake_final_value_of_each_state():
    # two alternating states, each settled on its own value from end 2
    time, signal = stepped([2e-3, -0.06 + 2e-3, 0.0, -0.06, 0.0, -0.06])
    found = measure.wake_time(time, RELEASE, STEPPED_ENDS, [(signal, [1, 2] * 3)], 0.2e-3)
    assert found == pytest.approx(STEPPED_ENDS[2] - RELEASE)


def test_wake_never_settled_fails():
    # off until the last end of each state, which is its own final value
    time, signal = stepped([1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 0.0])
    with pytest.raises(MeasureError):
        measure.wake_time(time, RELEASE, STEPPED_ENDS, [(signal, [0] * 6)], 0.2e-3)
    time, signal = stepped([1e-3, 1e-3, 1e-3, 1e-3, 0.0, -0.06])
    with pytest.raises(MeasureError):
        measure.wake_time(time, RELEASE, STEPPED_ENDS, [(signal, [1, 2] * 3)], 0.2e-3)


@pytest.mark.parametrize("damage", ["nan", "no_nodes", "falling_ends", "before_release", "outside", "tolerance"])
def test_wake_garbled_input_fails(damage):
    time, signal = stepped([1e-3, 0.0, 0.0, 0.0, 0.0, 0.0])
    ends, nodes, tolerance = STEPPED_ENDS, [(signal, [0] * 6)], 0.2e-3
    if damage == "nan":
        signal[len(signal) // 2:] = np.nan
    elif damage == "no_nodes":
        nodes = []
    elif damage == "falling_ends":
        ends = ends[::-1]
    elif damage == "before_release":
        ends = ends - 1.0e-6
    elif damage == "outside":
        ends = ends + 1e-6
    else:
        tolerance = 0.0
    with pytest.raises(MeasureError):
        measure.wake_time(time, RELEASE, ends, nodes, tolerance)


def test_wake_rejects_mismatched_states():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.wake_time(time, RELEASE, [2e-6, 3e-6], [(np.zeros_like(time), [0])], 0.2e-3)


def test_reset_headroom_takes_the_higher_side():
    columns = waveform([1, 0])
    columns["v(xmod.y1p)"], columns["v(xmod.y1n)"] = columns["v(xmod.y1n)"], columns["v(xmod.y1p)"]
    columns["v(xmod.y2p)"], columns["v(xmod.y2n)"] = columns["v(xmod.y2n)"], columns["v(xmod.y2p)"]
    values = top_post.figures(columns, CAPACITORS)
    assert values["reset_headroom_int1"] == pytest.approx((1.2 - 1.08) / 1.2)
    assert values["reset_headroom_int2"] == pytest.approx((1.2 - 1.11) / 1.2)


def common_mode_waveform(high_first):
    """The made-up waveform with one counted phase-2 end of the first integrator at each of 0.55 and 0.70 V common mode."""
    columns = waveform([1, 0])
    time = columns["time"]
    cycle = np.floor(time / PERIOD).astype(int)
    phase = time / PERIOD - cycle
    # each phase 2 lasts a little past the clock edge that ends it
    second = (phase > 0.52) | (phase < 0.01)
    owner = np.where(phase < 0.01, cycle - 1, cycle)
    low, high = (40, 90) if high_first else (90, 40)
    y1p = np.where(second, 0.75, columns["v(xmod.y1p)"])
    y1n = np.where(second, 0.45, columns["v(xmod.y1n)"])
    y1p = np.where(second & (owner == low), 0.65, y1p)
    y1p = np.where(second & (owner == high), 0.95, y1p)
    columns["v(xmod.y1p)"], columns["v(xmod.y1n)"] = y1p, y1n
    return columns


@pytest.mark.parametrize("high_first", [True, False])
def test_output_common_mode_known_answer(high_first):
    values = top_post.figures(common_mode_waveform(high_first), CAPACITORS)
    assert values["output_cm_int1_min_v"] == pytest.approx(0.55)
    assert values["output_cm_int1_max_v"] == pytest.approx(0.70)


def test_output_common_mode_is_taken_at_the_end_of_phase_two():
    values = top_post.figures(waveform([1, 0]), CAPACITORS)
    assert values["output_cm_int1_min_v"] == pytest.approx(0.6)
    assert values["output_cm_int1_max_v"] == pytest.approx(0.6)


def test_output_common_mode_garbled_fails():
    columns = common_mode_waveform(True)
    columns["v(xmod.y1n)"] = np.where(columns["time"] > 50e-6, np.nan, columns["v(xmod.y1n)"])
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_output_common_mode_missing_fails():
    columns = common_mode_waveform(True)
    del columns["v(xmod.y1n)"]
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_missing_reset_level_fails():
    columns = waveform([1, 0])
    del columns["v(xmod.y2n)"]
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_density_follows_the_pattern():
    few = top_post.figures(waveform([1, 0, 0, 0]), CAPACITORS)["density"]
    many = top_post.figures(waveform([1, 1, 1, 0]), CAPACITORS)["density"]
    assert few == pytest.approx(0.25) and many == pytest.approx(0.75)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        top_post.figures(waveform([1, 0], cycles=100), CAPACITORS)


def test_missing_column_fails():
    columns = waveform([1, 0])
    del columns["v(xmod.xint2.sumn)"]
    with pytest.raises(MeasureError):
        top_post.figures(columns, CAPACITORS)


def test_all_ones_has_no_dvbe():
    with pytest.raises(MeasureError):
        top_post.figures(waveform([1]), CAPACITORS)


def test_bench_fails_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert top_bench.main() == 1
    assert "Error" in capsys.readouterr().out


def test_bench_fails_without_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(pathlib.Path(__file__).resolve().parents[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert top_bench.main() == 1
    assert "Error" in capsys.readouterr().out


def test_macro_keeps_subcircuit_and_drops_includes():
    text = ".include olats_bias.spice\n.INCLUDE olats_fe.spice\n.subckt olats_mod vdd vss\nx1 a b c\n.ends olats_mod\n"
    assert top_bench.macro_only(text) == ".subckt olats_mod vdd vss\nx1 a b c\n.ends olats_mod\n"


def test_macro_without_subcircuit_fails():
    with pytest.raises(MeasureError):
        top_bench.macro_only(".include olats_bias.spice\n.subckt olats_modx vdd\n.ends\n")


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

PARAMETERS = {
    "c_v_a": 60e-15, "c_v_b": 60e-15, "c_delta_a": 570e-15, "c_delta_b": 570e-15, "c_i1": 600e-15,
    "c_sum_int1": 300e-15, "c_s2": 200e-15, "c_i2": 400e-15, "c_dac2": 24.6e-15, "c_sum_int2": 340e-15,
    "vdd": 1.2, "gain_int1": 840.0, "settling_int1": 0.0, "offset_int1_v": -1e-3, "loss_int1_c": -0.4e-15,
    "reset_gain_int1": 0.31, "reset_offset_int1_v": 2e-3, "gain_int2": 830.0, "offset_int2_v": -0.1e-3,
    "memory_int2_v": 0.6e-3, "threshold_v": 0.0,
}


def model_waveform(parameters, shift=0):
    """The made-up waveform with the bits and integrator outputs of the model itself.

    Cycle k of the waveform is model cycle k. The first integrator's output
    takes the model's state after cycle k in the middle of its phase 2 and
    the second's in the middle of its phase 1, so the end of each phase
    reads them. shift moves both outputs by that many cycles.
    """
    inputs = model.Inputs(VBE8["a"], VBE8["b"], VBE8["a"] - VBE1["a"], VBE8["b"] - VBE1["b"])
    run = model.simulate(parameters, inputs, 140)
    columns = waveform(list(run.bits), cycles=140)
    cycles = columns["time"] / PERIOD - shift
    first = np.clip(np.floor(cycles - 0.75).astype(int), 0, 139)
    second = np.clip(np.floor(cycles - 0.25).astype(int), 0, 139)
    columns["v(xmod.y1p)"] = 0.6 + 0.5 * run.int1_v[first]
    columns["v(xmod.y1n)"] = 0.6 - 0.5 * run.int1_v[first]
    columns["v(xmod.y2p)"] = 0.6 + 0.5 * run.int2_v[second]
    columns["v(xmod.y2n)"] = 0.6 - 0.5 * run.int2_v[second]
    return columns, run


def test_model_from_its_own_waveform_agrees():
    parameters = model.Parameters(**PARAMETERS)
    columns, run = model_waveform(parameters)
    values, record = top_post.model_figures(columns, parameters)
    assert values["model_density"] == pytest.approx(run.bits[9:9 + 128].mean())
    assert values["model_density_difference"] == 0
    assert values["model_same_bits"] == 128
    assert values["model_step_int1_mv"] < 1e-6 and values["model_step_int2_mv"] < 1e-6
    assert record["start"]["int1_v"] == pytest.approx(run.int1_v[8])
    assert record["start"]["int2_v"] == pytest.approx(run.int2_v[8])
    assert record["inputs"]["dvbe_b"] == pytest.approx(VBE8["b"] - VBE1["b"], abs=1e-6)


def test_model_states_a_cycle_off_are_seen():
    parameters = model.Parameters(**PARAMETERS)
    values, _ = top_post.model_figures(model_waveform(parameters, shift=1)[0], parameters)
    assert values["model_step_int1_mv"] > 50


def test_model_with_other_charges_differs():
    parameters = model.Parameters(**PARAMETERS)
    columns, _ = model_waveform(parameters)
    other = model.Parameters(**(PARAMETERS | {"c_delta_a": 500e-15, "c_delta_b": 500e-15}))
    values, _ = top_post.model_figures(columns, other)
    assert values["model_density_difference"] > 0.02
    assert values["model_mu"] < 0.4


def test_model_without_integrator_outputs_fails():
    parameters = model.Parameters(**PARAMETERS)
    columns, _ = model_waveform(parameters)
    del columns["v(xmod.y2n)"]
    with pytest.raises(MeasureError):
        top_post.model_figures(columns, parameters)
