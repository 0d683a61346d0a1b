# ----------------------------------------------------------------------------
# netlist.py    Capacitor values read from the simulated netlist
# ----------------------------------------------------------------------------

import re

from .measure import CMIM_TYPICAL, MeasureError, cmim_farads

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)[a-z]*", word.strip("'\"{}").lower())
    if not match:
        raise MeasureError(f"{word!r} is not a plain number")
    return float(match[1]) * SCALE[match[2]]


def subcircuit(text, name):
    """Instance lines of one .subckt, continuation lines joined, as (instance, nodes, model, parameters)."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise MeasureError(f"the netlist has no .subckt {name}")
    found = []
    for line in match[1].split("\n"):
        line = re.sub(r"\s\$.*|;.*", "", line).strip()
        if not line or line[0] in "*.":
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        found.append((words[0], [node.lower() for node in plain[:-1]], plain[-1].lower(), values))
    return found


def sampling_capacitors(text, cell="olats_int1", law=CMIM_TYPICAL):
    """Total C_V and C_DELTA on each emitter node, classed by the select of the switch on their bottom plates.

    An extracted coupling capacitor between an emitter node and a switched
    bottom plate counts too. It adds where its plate reaches the same summing
    node as that emitter's own capacitor of the class, and subtracts where it
    reaches the other one.
    """
    parts = subcircuit(text, cell)
    plates = {}
    for instance, nodes, model, _ in parts:
        if not (model.startswith("sg13_lv_nmos") and len(nodes) == 4 and nodes[1] in ("s1d", "s1v")):
            continue
        drain, select, source = nodes[:3]
        for plate, side in ((drain, source), (source, drain)):
            if side in ("sump", "sumn"):
                plates[plate] = ("c_delta" if select == "s1d" else "c_v", side)
    totals, sides = {}, {}
    for instance, nodes, model, values in parts:
        if model != "cap_cmim" or nodes[0] not in ("a", "b"):
            continue
        if nodes[1] not in plates:
            raise MeasureError(f"{instance} in {cell} has no single s1d or s1v switch on its bottom plate")
        kind, side = plates[nodes[1]]
        if sides.setdefault((kind, nodes[0]), side) != side:
            raise MeasureError(f"{instance} in {cell} reaches {side}, unlike the rest of its class")
        value = drawn(values, law)
        totals[(kind, nodes[0])] = totals.get((kind, nodes[0]), 0.0) + value
    for kind in ("c_v", "c_delta"):
        for node in ("a", "b"):
            if (kind, node) not in totals:
                raise MeasureError(f"{cell} has no {kind} on node {node}")

    # extracted coupling
    for instance, nodes, model, _ in parts:
        if not instance.lower().startswith("c"):
            continue
        if len(nodes) != 2:
            raise MeasureError(f"{instance} in {cell} is not a two-terminal capacitor")
        for node, plate in (nodes, nodes[::-1]):
            if node in ("a", "b") and plate in plates:
                kind, side = plates[plate]
                sign = 1.0 if side == sides[(kind, node)] else -1.0
                totals[(kind, node)] += sign * number(model)
    return totals


def integrating_capacitors(text, cell="olats_int1", outputs=("y1p", "y1n"), law=CMIM_TYPICAL):
    """Integrating capacitor on each output of the first integrator.

    In a flat extracted netlist the CMFB capacitors of the level shifter also
    hang on the outputs. Their far plate is reached from both outputs, while
    the plate of an integrating capacitor is reached from its own output
    alone, so a plate shared by both outputs is left out.
    """
    plates = {}
    for _, nodes, model, values in subcircuit(text, cell):
        if model == "cap_cmim" and nodes[0] in outputs:
            value = drawn(values, law)
            plates.setdefault(nodes[1], []).append((nodes[0], value))
    totals = {}
    for plate, found in plates.items():
        if len({output for output, _ in found}) > 1:
            continue
        for output, value in found:
            totals[output] = totals.get(output, 0.0) + value
    for output in outputs:
        if output not in totals:
            raise MeasureError(f"{cell} has no integrating capacitor on {output}")
    return totals


def second_stage_capacitors(text, cell="olats_int2", law=CMIM_TYPICAL):
    """C_S2, C_I2, C_DAC2 and the CMFB capacitance on one summing node of the second integrator, each the mean of both sides."""
    parts = subcircuit(text, cell)
    pairs = {"c_s2": (("y1p", "bsp"), ("y1n", "bsn")), "c_i2": (("y2p", "cip"), ("y2n", "cin")),
             "c_dac2": (("ndp", "fdp"), ("ndn", "fdn"))}
    found = {}
    for name, sides in pairs.items():
        total = 0.0
        for side in sides:
            matches = [drawn(values, law) for _, nodes, model, values in parts
                       if model == "cap_cmim" and len(nodes) == 2 and set(nodes) == set(side)]
            if len(matches) != 1:
                raise MeasureError(f"{cell} has {len(matches)} capacitors between {side[0]} and {side[1]}; one is expected")
            total += matches[0]
        found[name] = 0.5 * total

    # two CMFB capacitors of width cmw and one reference of width rfw a side
    shifters = [values for _, _, model, values in parts if model == "olats_lsh"]
    if len(shifters) != 1 or "cmw" not in shifters[0] or "rfw" not in shifters[0]:
        raise MeasureError(f"{cell} has no single olats_lsh with cmw and rfw")
    common, reference = (number(shifters[0][key]) * 1e6 for key in ("cmw", "rfw"))
    found["c_cmfb2"] = 2 * cmim_farads(common, common, law) + cmim_farads(reference, reference, law)
    return found


def drawn(values, law=CMIM_TYPICAL):
    return cmim_farads(number(values.get("w", "0")) * 1e6, number(values.get("l", "0")) * 1e6, law)


def node_capacitance(text, node, cell="olats_int1", leave_out=(), law=CMIM_TYPICAL):
    """Every cap_cmim and extracted capacitor on one node of a flat netlist, less those to the nodes left out."""
    return sum(value for value, _ in leaving_capacitors(text, node, leave_out, cell, law))


def ports(text, cell="olats_int1"):
    """Port names of one .subckt, in order."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", re.sub(r"\n\+", " ", text))
    if not match:
        raise MeasureError(f"the netlist has no .subckt {cell}")
    return [word.lower() for word in match[1].split() if "=" not in word]


def leaving_capacitors(text, plate, island, cell="olats_int1", law=CMIM_TYPICAL):
    """(capacitance, far node) of every capacitor on plate whose far node lies outside island.

    When a switch between plate and island opens, the island keeps its
    charge less that on these capacitors, because the charge of both
    together has no other way out.
    """
    found = []
    for instance, nodes, model, values in subcircuit(text, cell):
        if model == "cap_cmim":
            value = drawn(values, law)
        elif instance.lower().startswith("c") and len(nodes) == 2:
            value = number(model)
        else:
            continue
        if plate in nodes[:2]:
            other = nodes[1] if nodes[0] == plate else nodes[0]
            if other != plate and other not in island:
                found.append((value, other))
    if not found:
        raise MeasureError(f"{cell} has no capacitor on node {plate}; the flat extracted netlist is needed")
    return found


def switched_plates(text, gate, cell="olats_int1", sides=("sump", "sumn")):
    """{plate: summing node} of the NMOS switches with gate gate that reach a summing node."""
    found = {}
    for _, nodes, model, _ in subcircuit(text, cell):
        if model.startswith("sg13_lv_nmos") and len(nodes) == 4 and nodes[1] == gate:
            for plate, side in ((nodes[0], nodes[2]), (nodes[2], nodes[0])):
                if side in sides and plate not in sides:
                    found[plate] = side
    if set(found.values()) != set(sides):
        raise MeasureError(f"{cell} has no {gate} switch to each of {', '.join(sides)}")
    return found
