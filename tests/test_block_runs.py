# ----------------------------------------------------------------------------
# test_block_runs.py    Known answers for the shared block runs
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from olats import block_runs
from olats.measure import MeasureError

from test_trim import TEMPS, diode_states


# ----------------------------------------------------------------------------
# Front-end sweep
# ----------------------------------------------------------------------------

def write_sweep(folder, temps, states):
    for index, (node_a, node_b) in enumerate(states):
        lines = ["temp-sweep v(a) v(b)"] + [f"{t:.6e} {a:.9e} {b:.9e}" for t, a, b in zip(temps, node_a, node_b)]
        (folder / f"sweep_state{index}.dat").write_text("\n".join(lines) + "\n")


def test_sweep_files_read_back(tmp_path):
    write_sweep(tmp_path, TEMPS, diode_states())
    sweep = block_runs.read_sweep(tmp_path)
    assert sweep["temp"] == pytest.approx(TEMPS)
    assert sweep["dvbe_a"] == pytest.approx(0.0537 * (TEMPS + 273.15) / 300.15, abs=1e-8)


@pytest.mark.parametrize("damage", ["missing", "word", "other_temps"])
def test_missing_or_garbled_sweep_file_fails(tmp_path, damage):
    write_sweep(tmp_path, TEMPS, diode_states())
    second = tmp_path / "sweep_state1.dat"
    if damage == "missing":
        second.unlink()
    elif damage == "word":
        second.write_text(second.read_text().replace("e-01", "e-0x", 1))
    else:
        write_sweep(tmp_path, TEMPS + 1, diode_states())
        (tmp_path / "sweep_state0.dat").write_text("temp-sweep v(a) v(b)\n" + "\n".join(
            f"{t:.6e} 0.65 0.7" for t in TEMPS))
    with pytest.raises(MeasureError):
        block_runs.read_sweep(tmp_path)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_decision_wave_moves_after_each_clk_edge():
    points = block_runs.decision_wave([0, 1, 1, 0], level="1.2").split()
    times, levels = [float(value) for value in points[0::2]], points[1::2]
    period = block_runs.PERIOD
    assert times == pytest.approx([0, period + 1e-9, period + 1.3e-9, 3 * period + 1e-9, 3 * period + 1.3e-9])
    assert levels == ["0", "0", "1.2", "1.2", "0"]


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def test_ratios_follow_the_corner_law():
    text = (Path(__file__).parent.parent / "cells" / "olats_int1.spice").read_text()
    area = block_runs.ratios_of(text, (1e-15, 0.0))
    assert area[("c_v", "a")] == pytest.approx(6.3 ** 2 / 20 ** 2)
    assert area[("c_delta", "b")] == pytest.approx(7 * 6.3 ** 2 / 20 ** 2)

    # the perimeter weighs more on the small unit than on C_I1
    edge = block_runs.ratios_of(text, (1e-15, 1e-16))
    assert edge[("c_v", "a")] > area[("c_v", "a")]


def test_capacitor_law_read_from_the_log(tmp_path, monkeypatch):
    monkeypatch.setattr(block_runs, "simulate", lambda *args: "cmim_small = 1.66561E-13\ncmim_large = 2.64579E-12\n")
    monkeypatch.setattr(block_runs, "fill", lambda *args: "")
    area, perimeter = block_runs.capacitor_law(tmp_path, "h", tmp_path)
    assert area == pytest.approx(1.1 * 1.5e-15, rel=2e-3)
    assert perimeter == pytest.approx(40e-18, rel=0.05)


@pytest.mark.parametrize("log", ["cmim_small = 1.516E-13\n", "cmim_small = 1.516E-13\ncmim_large = x\n",
                                 "cmim_small = 2.4064E-12\ncmim_large = 1.516E-13\n"])
def test_capacitor_law_fails_on_a_missing_or_garbled_figure(tmp_path, monkeypatch, log):
    monkeypatch.setattr(block_runs, "simulate", lambda *args: log)
    monkeypatch.setattr(block_runs, "fill", lambda *args: "")
    with pytest.raises(MeasureError):
        block_runs.capacitor_law(tmp_path, "h", tmp_path)
