# ----------------------------------------------------------------------------
# symmetry.py    Capacitance mismatch of the first integrator's twin nets
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from .measure import MeasureError
from .netlist import drawn, number, subcircuit

# P net and its N twin, the emitter nodes last
TWINS = [("sump", "sumn"), ("bva", "bvb"), ("bda", "bdb"), ("cip", "cin"),
         ("tp", "tn"), ("bp", "bn"), ("dp", "dn"), ("fp", "fn"), ("ep", "en"),
         ("y1p", "y1n"), ("o1p", "o1n"), ("tailp", "tailn"), ("d1p", "d1n"),
         ("xop", "xon"), ("zcp", "zcn"), ("a", "b")]


def capacitors(text, cell="olats_int1"):
    """(value, node, node) of every cap_cmim and extracted capacitor of one flat subcircuit."""
    found = []
    for instance, nodes, model, values in subcircuit(text, cell):
        if model == "cap_cmim":
            if len(nodes) != 2 or "w" not in values or "l" not in values:
                raise MeasureError(f"{instance} in {cell} is not a cap_cmim with two plates, w and l")
            found.append((drawn(values), nodes[0], nodes[1]))
        elif instance[0] in "cC":
            if len(nodes) != 2:
                raise MeasureError(f"{instance} in {cell} is not a two-terminal capacitor")
            found.append((number(model), nodes[0], nodes[1]))
    return found


def totals(text, cell="olats_int1"):
    """Total capacitance on every net, to ground and to other nets."""
    found = {}
    for value, first, second in capacitors(text, cell):
        if first == second:
            continue
        for node in (first, second):
            found[node] = found.get(node, 0.0) + value
    return found


def mismatch(text, twins=TWINS, cell="olats_int1"):
    """{(P net, N net): |C_P - C_N| / mean in percent}."""
    found = totals(text, cell)
    result = {}
    for positive, negative in twins:
        for node in (positive, negative):
            if found.get(node, 0.0) <= 0.0:
                raise MeasureError(f"{cell} has no capacitance on net {node}; the flat extracted netlist is needed")
        mean = 0.5 * (found[positive] + found[negative])
        result[(positive, negative)] = 100.0 * abs(found[positive] - found[negative]) / mean
    return result


def figures(text):
    pairs = mismatch(text)
    values = {f"{positive}_{negative}_pct": value for (positive, negative), value in pairs.items()}
    values["worst_pct"] = max(pairs.values())
    return values


def main():
    try:
        values = figures(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except KeyError as missing:
        print(f"Error: symmetry: {missing} is not set; run it through signoff")
        return 1
    except (MeasureError, OSError) as error:
        print(f"Error: symmetry: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
