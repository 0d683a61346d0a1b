# ----------------------------------------------------------------------------
# noise_bench.py    Resolution estimate from .noise, kT/C and the model
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import noise, trim
from .block_runs import capacitor_law, front_end_sweep
from .decimation import FULL_SCALE, WEIGHTS, sinc2
from .measure import MeasureError, column, finite, read_wrdata
from .model import Inputs, balance, simulate
from .model_runs import parameters
from .netlist import (integrating_capacitors, leaving_capacitors, node_capacitance, ports, sampling_capacitors,
                      second_stage_capacitors, switched_plates)
from .spice import bench_main, fill, link_shared_cells
from .spice import simulate as ngspice

DEVICE_DECK = "benches/noise_devices.sp"
FRONT_END_DECK = "benches/noise_fe.sp"
INTEGRATOR_DECK = "benches/noise_int1.sp"

# Conversions
# The conversions run back to back from one start, so that each begins
# from the state that the last one left, and the first window is dropped
# while the loop leaves its zero start.
CONVERSIONS = 64
WINDOW = len(WEIGHTS)
SEED = 1

# Device checks, each a ratio to its textbook noise
DEVICE_BOUNDS = {
    "rppd_noise_ratio": (0.9, 1.1),
    "nmos_noise_gamma": (0.3, 3.0),
    "pmos_noise_gamma": (0.3, 3.0),
    "npn_shot_ratio": (0.5, 2.0),
}
NPN_CURRENT = 16e-6

VALUE = re.compile(r"(?m)^value (\w+) = (\S+)\s*$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def values(log):
    found = {}
    for name, text in VALUE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"the run printed {name} = {text}, not a number") from None
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return [finite(found[name], name) for name in names]


def device_checks(folder, temp_c):
    figures = {}
    for device in ("rppd", "nmos", "pmos", "npn"):
        columns = read_wrdata(folder / f"device_{device}.dat", scale="frequency")
        frequency = column(columns, "frequency")
        onoise, inoise = column(columns, "onoise_spectrum"), column(columns, "inoise_spectrum")
        if device == "rppd":
            figures["rppd_noise_ratio"] = noise.resistor_ratio(frequency, onoise, inoise, temp_c)
        elif device == "npn":
            figures["npn_shot_ratio"] = noise.shot_ratio(frequency, inoise, NPN_CURRENT)
        else:
            figures[f"{device}_noise_gamma"] = noise.channel_gamma(frequency, onoise, inoise, temp_c)
    for name, (low, high) in DEVICE_BOUNDS.items():
        noise.within(name, figures[name], low, high)
    return figures


def spectra(folder, names):
    return {name: noise.read_spectrum(folder / f"{name}.dat") for name in names}


# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------

def capacitors(text, law):
    """Capacitors of both integrators, each the mean of both sides, with the cap_cmim law of the corner."""
    sampling = sampling_capacitors(text, law=law)
    integrating = integrating_capacitors(text, law=law)
    second = second_stage_capacitors(text, law=law)
    return {
        "c_v_a": sampling[("c_v", "a")], "c_v_b": sampling[("c_v", "b")],
        "c_delta_a": sampling[("c_delta", "a")], "c_delta_b": sampling[("c_delta", "b")],
        "c_i1": 0.5 * (integrating["y1p"] + integrating["y1n"]),
        "c_cmfb": 0.5 * (node_capacitance(text, "fp", leave_out=("sump", "sumn"), law=law)
                         + node_capacitance(text, "fn", leave_out=("sump", "sumn"), law=law)),
        "c_s2": second["c_s2"], "c_i2": second["c_i2"], "c_dac2": second["c_dac2"],
    }


def probe_values(caps):
    """Capacitors of the joined-plate probe of the integrator deck."""
    names = {"CVA": "c_v_a", "CVB": "c_v_b", "CDA": "c_delta_a", "CDB": "c_delta_b", "CCM": "c_cmfb", "CINT": "c_i1"}
    return {marker: f"{caps[name]:.6e}" for marker, name in names.items()}


def instance_nodes(deck, cell="olats_int1"):
    """Nodes of the one instance of cell in a deck, continuation lines joined."""
    found = re.findall(rf"(?im)^x\w+\s+(.*?)\s{re.escape(cell)}\s*$", re.sub(r"\n\+", " ", deck))
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} instances of {cell}; one is expected")
    return found[0].split()


def kept_charge_probe(text, deck, c_i1, law):
    """Expression of the charge that the summing nodes keep when p1 falls, over C_I1, for the deck's sel.

    The C_LS plate leaves the summing node when p1 falls, and with it the
    charge on every capacitor from that plate to a node outside the summing
    node, its joined plates and its CMFB far node. The rest has no other way
    out, so the summing node keeps the negative of it.
    """
    nets = dict(zip(ports(text), instance_nodes(deck)))
    if len(nets) != len(ports(text)):
        raise MeasureError("the deck's olats_int1 instance and the netlist differ in ports")

    def voltage(node):
        net = nets.get(node, f"xint1.{node}")
        return None if net == "0" else f"v({net})"

    reset = switched_plates(text, "p1")
    far = switched_plates(text, "c1")
    decisions = []
    for select in ("s1v", "s1d"):
        joined = switched_plates(text, select)
        sides = []
        for side in ("sump", "sumn"):
            island = {side} | {plate for plate, node in far.items() if node == side} | \
                     {plate for plate, node in joined.items() if node == side}
            leaving = [plate for plate, node in reset.items() if node == side]
            if len(leaving) != 1:
                raise MeasureError(f"{side} has {len(leaving)} p1 switches to a C_LS plate; one is expected")
            plate = leaving[0]
            terms = []
            for value, other in leaving_capacitors(text, plate, island, law=law):
                far_voltage = voltage(other)
                terms.append(f"{value:.6e}*({voltage(plate)}-{far_voltage})" if far_voltage
                             else f"{value:.6e}*{voltage(plate)}")
            sides.append("+".join(terms))
        decisions.append(f"(({sides[1]})-({sides[0]}))/{c_i1:.6e}")
    return wrap(f"sel*{decisions[0]}+(1-sel)*{decisions[1]}")


def wrap(expression, width=100):
    """A long B-source expression on continuation lines, broken before a plus sign."""
    lines, line = [], ""
    for part in re.split(r"(?<![eE])(?=\+)", expression):
        if line and len(line) + len(part) > width:
            lines.append(line)
            line = ""
        line += part
    lines.append(line)
    return "\n+ ".join(lines)


def trim_gain(caps, sweep):
    """Gain of the two-point trim of the corner's own front-end sweep, with ideal charges."""
    ratios = {(kind, node): caps[f"{kind}_{node}"] / caps["c_i1"] for kind in ("c_v", "c_delta") for node in ("a", "b")}
    mu = balance(*trim.ideal_charges(ratios, sweep))
    return trim.two_point(sweep["temp"], mu, trim.TRIM_TWO_POINT)[0]


# ----------------------------------------------------------------------------
# Noise a cycle
# ----------------------------------------------------------------------------

def cycle_noise(folder, caps, temp_c, mu):
    """noise_int1_v and its parts, from the spectra of both decks."""
    labels = {1: "cv", 0: "cdelta"}
    names = ["fe_eight_eight_sum", "fe_one_eight_dif", "fe_eight_one_dif"]
    for label in labels.values():
        names += [f"int1_integrate_{label}_q", f"int1_integrate_{label}_sum",
                  f"int1_reset_{label}_kept", f"int1_reset_{label}_sum", f"int1_reset_{label}_joined",
                  f"int1_reset_{label}_both"]
    found = spectra(folder, names)

    def cycle(name):
        return noise.cycle_variance(*found[name], WEIGHTS)

    def high(frequency, density):
        return noise.band(frequency, density, noise.SPLIT, frequency[-1])

    sampled = {1: 0.5 * (caps["c_v_a"] + caps["c_v_b"]), 0: 0.5 * (caps["c_delta_a"] + caps["c_delta_b"])}
    front_end = {1: cycle("fe_eight_eight_sum"), 0: cycle("fe_one_eight_dif") + cycle("fe_eight_one_dif")}
    parts, other, direct, plates, full_band = {}, {}, {}, {}, {}
    for decision, label in labels.items():
        frequency, across = found[f"int1_integrate_{label}_q"]
        summing = found[f"int1_integrate_{label}_sum"][1]
        other[decision] = noise.gain_ratio(frequency, across, summing) * caps["c_i1"]

        # summing node at the end of reset, with the part behind the switches
        direct[decision] = other[decision] - sampled[decision] - caps["c_cmfb"]
        if direct[decision] < 0:
            raise MeasureError(f"the summing node holds {other[decision] * 1e15:.0f} fF in phase 2, less than its "
                               f"joined plates ({(sampled[decision] + caps['c_cmfb']) * 1e15:.0f} fF)")
        reset = [found[f"int1_reset_{label}_{probe}"][1] for probe in ("sum", "joined", "both")]
        plates[decision] = high(*noise.kept_charge(frequency, *reset, direct[decision] / caps["c_i1"]))
        full_band[decision] = high(frequency, reset[0] * other[decision] / caps["c_i1"])

        low = noise.weighted_band(frequency, summing, WEIGHTS, split=noise.SPLIT, compensated=True)
        parts[decision] = noise.int1_cycle(sampled[decision], caps["c_i1"], other[decision], front_end[decision],
                                           low, high(frequency, across), high(*found[f"int1_reset_{label}_kept"]))

    figures = {}
    for part in parts[1]:
        figures[f"int1_{part}_uv"] = math.sqrt(noise.decision_mix(mu, parts[1][part], parts[0][part])) * 1e6
    total = noise.decision_mix(mu, sum(parts[1].values()), sum(parts[0].values()))
    figures["noise_int1_v"] = math.sqrt(total)
    figures["c_other_one_ff"] = other[1] * 1e15
    figures["c_other_zero_ff"] = other[0] * 1e15
    figures["c_rest_noise_ff"] = (other[1] - sampled[1]) * 1e15
    figures["c_direct_one_ff"] = direct[1] * 1e15

    # reset end from the loop band's summing-node capacitance, with the
    # joined plates behind their switches and with the whole band scaled,
    # for the record
    figures["int1_reset_plates_uv"] = math.sqrt(noise.decision_mix(mu, plates[1], plates[0])) * 1e6
    figures["int1_reset_full_band_uv"] = math.sqrt(noise.decision_mix(mu, full_band[1], full_band[0])) * 1e6

    # opamp input noise, differential, for the record
    frequency, density = found["int1_reset_cv_sum"]
    figures["opamp_noise_1khz_nv"] = float(noise.resample(frequency, density, np.array([1e3]))[0]) * 1e9
    figures["opamp_noise_1mhz_nv"] = float(noise.resample(frequency, density, np.array([1e6]))[0]) * 1e9
    return figures


def int2_noise(caps, temp_c):
    """kT/C of C_S2 and C_DAC2 on both sides, twice a cycle, on C_I2."""
    charge = 2 * 2 * noise.BOLTZMANN * noise.kelvin(temp_c) * (caps["c_s2"] + caps["c_dac2"])
    return math.sqrt(charge) / caps["c_i2"]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def conversions(params, inputs, count=CONVERSIONS, seed=SEED):
    """Densities of count conversions that follow one dropped window."""
    result = simulate(params, inputs, (count + 1) * WINDOW, seed=seed)
    return sinc2(result.bits[WINDOW:]) / FULL_SCALE


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(folder, header, netlist, root, temp_c, vdd):
    link_shared_cells(folder, root)
    law = capacitor_law(folder, header, root)
    caps = capacitors(Path(netlist).read_text(), law)
    figures = {}

    # devices
    ngspice(folder, "noise_devices", fill(root / DEVICE_DECK, {"HEADER": header}))
    figures.update(device_checks(folder, temp_c))

    # front end
    log = ngspice(folder, "noise_fe", fill(root / FRONT_END_DECK, {"HEADER": header, "NETLIST": netlist}))
    found = values(log)
    a8, b1 = need(found, "eight_one_a", "eight_one_b")
    a1, b8 = need(found, "one_eight_a", "one_eight_b")
    inputs = Inputs(vbe_a=a8, vbe_b=b8, dvbe_a=a8 - a1, dvbe_b=b8 - b1)

    # first integrator
    template = (root / INTEGRATOR_DECK).read_text()
    kept = kept_charge_probe(Path(netlist).read_text(), template, caps["c_i1"], law)
    ngspice(folder, "noise_int1", fill(root / INTEGRATOR_DECK,
                                       {"HEADER": header, "NETLIST": netlist, "KEPT": kept} | probe_values(caps)))

    # kT/C
    figures["cmim_area_ff_um2"], figures["cmim_perimeter_af_um"] = law[0] * 1e15, law[1] * 1e18
    for name in ("c_v_a", "c_delta_a", "c_i1", "c_s2", "c_i2"):
        figures[f"ktc_{name[2:]}_uv"] = noise.kt_over_c(caps[name], temp_c) * 1e6

    # noise a cycle
    q_one = caps["c_v_a"] * inputs.vbe_a + caps["c_v_b"] * inputs.vbe_b
    q_zero = caps["c_delta_a"] * inputs.dvbe_a + caps["c_delta_b"] * inputs.dvbe_b
    mu = q_zero / (q_one + q_zero)
    figures.update(cycle_noise(folder, caps, temp_c, mu))
    figures["noise_int2_v"] = int2_noise(caps, temp_c)

    # gain of the reading, from the corner's own front-end sweep
    sweep = front_end_sweep(folder, header, netlist, root)
    gain = trim_gain(caps, sweep)
    figures["gain_c"] = gain

    # model of this corner, from the block runs of the model
    quiet, repeats = parameters(folder, header, netlist, root, temp_c, vdd, sweep=sweep, law=law)
    noisy = dataclasses.replace(quiet, noise_int1_v=figures["noise_int1_v"], noise_int2_v=figures["noise_int2_v"])

    # conversions
    densities = conversions(noisy, inputs)
    figures["resolution_c_rms"] = noise.resolution(densities, gain)
    figures["quantisation_c_rms"] = noise.resolution(conversions(quiet, inputs), gain)
    figures["density"] = float(np.mean(densities))
    figures["vbe_v"], figures["dvbe_mv"] = inputs.vbe_a, inputs.dvbe_a * 1e3
    figures["int1_gain_db"] = 20 * math.log10(quiet.gain_int1)
    figures["c_rest_model_ff"] = quiet.c_sum_int1 * 1e15
    figures["repeats"] = repeats

    # record for the datasheet's plot
    frequency, density = spectra(folder, ("int1_reset_cv_sum",))["int1_reset_cv_sum"]
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "gain_c": gain,
              "readings_c": (gain * (densities - np.mean(densities))).tolist(),
              "frequency_hz": frequency.tolist(), "opamp_noise_v_rthz": density.tolist()}
    (folder / "noise.json").write_text(json.dumps(record) + "\n")
    return figures


def main():
    return bench_main("noise_bench", run, note="Estimate from .noise and kT/C, not a transient noise run.")


if __name__ == "__main__":
    sys.exit(main())
