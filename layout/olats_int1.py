# ----------------------------------------------------------------------------
# olats_int1.py    First integrator layout in mirrored halves
# ----------------------------------------------------------------------------
# Run: klayout -zz -r layout/olats_int1.py -rd out=build/gds/olats_int1.gds

import pya

GRID       = 0.005
PITCH      = 1.2      # track pitch, a vss shield between neighbours
PAD        = 0.3      # via pad, Metal4 excepted (0.4 for its area rule)
WIRE       = 0.2
DEVICE_GAP = 1.0
CAP_GAP    = 1.5
LEFT       = -62.0    # outer end of the rows of the P half

LAYERS = {"Activ": (1, 0),       "GatPoly": (5, 0),     "Cont": (6, 0),        "Metal1": (8, 0),
          "Via1": (19, 0),       "Metal2": (10, 0),     "Via2": (29, 0),       "Metal3": (30, 0),
          "Via3": (49, 0),       "Metal4": (50, 0),     "Via4": (66, 0),       "Metal5": (67, 0),
          "TopMetal1": (126, 0), "TopVia1": (125, 0),   "TopVia2": (133, 0),   "TopMetal2": (134, 0),
          "NWell": (31, 0),      "Metal3.text": (30, 25), "TopMetal2.text": (134, 25)}

VIA1     = [("Metal1", PAD), ("Via1", 0.19), ("Metal2", PAD)]
VIA2     = [("Metal2", PAD), ("Via2", 0.19), ("Metal3", PAD)]
VIA3     = [("Metal3", PAD), ("Via3", 0.19), ("Metal4", PAD)]
FROM_M5  = [("Metal5", PAD), ("Via4", 0.19), ("Metal4", 0.4), ("Via3", 0.19), ("Metal3", PAD)]
FROM_TM1 = [("TopMetal1", 2.1), ("TopVia1", 0.42), ("Metal5", 0.7)] + FROM_M5

# branches to a track, from a Via1 or from the middle of a plate, which the PCell draws inside the MIM
BRANCHES = {"m2": ("Metal2", WIRE, VIA2), "m5": ("Metal5", PAD, FROM_M5), "tm1": ("TopMetal1", 2.1, FROM_TM1)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top, half = layout.create_cell("olats_int1"), layout.create_cell("olats_int1_half")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    target.shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def stack(x, y, layers):
    for name, side in layers:
        box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def place(kind, x, y, rotation=0, **params):
    """Kit PCell in the target cell, and its boxes on Activ, GatPoly and Metal1 from left to right."""
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    transform = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    target.insert(pya.DCellInstArray(cell.cell_index(), transform))
    found = {name: [transform * shape.dbox for shape in cell.shapes(layer[name]).each() if shape.is_box()]
             for name in ("Activ", "GatPoly", "Metal1")}
    return {name: sorted({(b.left, b.bottom, b.right, b.top) for b in found[name]}) for name in found}


def branch(x, y, kind, track):
    name, width, vias = BRANCHES[kind]
    stack(x, y, VIA1 if kind == "m2" else [])
    box(name, x - width / 2, y, x + width / 2, track)
    stack(x, track, vias)


# ----------------------------------------------------------------------------
# Nets of the P half
# ----------------------------------------------------------------------------
# Shared nets run to the axis, where they meet their own mirror image. A net
# in more than one channel is joined on its Metal4 spine left of the rows,
# listed here from the rows outward. y1n on this side feeds the CMFB
# capacitor of the P half and crosses to the N half at the top.

SHARED = "vdd vss vbp p1 p1_n p2 p2_n r1_n c1 c1_n hold hm s1d s1v g1d g1v".split()
SPINES = "xop d1p zcp o1p sump y1p y1n bp tp fp ep dp cip bva bdb hold p1 p1_n r1_n vdd vss".split()
spine_x = {net: LEFT - 2.0 - k * PITCH for k, net in enumerate(SPINES)}

channels = {}    # (row, side) -> (first track, step, nets)
lanes = {}       # net -> {track: [x]}


def pin(net, x, y, kind, channel):
    base, step, nets = channels[channel]
    track = base + step * nets.index(net)
    branch(x, y, kind, track)
    lanes.setdefault(net, {}).setdefault(track, []).append(x)


# ----------------------------------------------------------------------------
# Sampling-capacitor array
# ----------------------------------------------------------------------------
# 4 x 4 units inside a ring of dummies, centred on the axis. Node a takes the
# squares of one colour and node b the other, so the mirror image of every a
# unit is a b unit. The bottom plates of a row run on Metal3 under it to the
# spines of their own side, and those of C_DELTA cross the axis, because the
# switches of bda are on the N side and those of bdb on the P side.

UNIT  = 6.3
PX    = 8.0
PY    = 10.8
ARRAY = ["dummy dummy dummy dummy dummy dummy",
         "dummy b:bdb a:bda b:bdb a:bda dummy",
         "dummy a:bda b:bdb a:bda b:bdb dummy",
         "dummy b:bdb a:bva b:bvb a:bda dummy",
         "dummy a:bda b:bdb a:bda b:bdb dummy",
         "dummy dummy dummy dummy dummy dummy"]
SPINE = {"bva": ("bva", 1), "bdb": ("bdb", 1), "bvb": ("bva", -1), "bda": ("bdb", -1)}

target = top
x0, y0, last = -(5 * PX + UNIT) / 2, 0.0, len(ARRAY) - 1
ring = y0 - 1.2
reach = {"vss": [ring]}    # spine -> tracks outside its own channels
tracks = {}                # (bottom plate, track) -> plate middles
for r, units in enumerate(reversed(ARRAY)):
    for c, unit in enumerate(units.split()):
        x, y = x0 + c * PX, y0 + r * PY
        place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
        if unit == "dummy":
            continue
        top_net, bottom_net = unit.split(":")
        stack(x + 1.15 if top_net == "a" else x + UNIT - 1.15, y + UNIT / 2, [("TopVia2", 0.9)])
        # C_V plates on the lower track, C_DELTA plates on alternate tracks row by row
        lower = bottom_net in ("bva", "bvb") or (r != 2 and bottom_net == ("bdb" if r % 2 else "bda"))
        track = y - (2.0 if lower else 1.2)
        branch(x + UNIT / 2, y + UNIT / 2, "m5", track)
        tracks.setdefault((bottom_net, track), []).append(x + UNIT / 2)
for (net, track), xs in tracks.items():
    end = SPINE[net][1] * spine_x[SPINE[net][0]]
    box("Metal3", min(xs + [end]) - 0.1, track - WIRE / 2, max(xs + [end]) + 0.1, track + WIRE / 2)
    stack(end, track, VIA3)
    reach.setdefault(SPINE[net][0], []).append(track)

# dummy ring, both plates on vss
for k in range(last):
    for x, y in ((x0 + k * PX, y0), (x0 + k * PX, y0 + last * PY)):
        box("TopMetal1", x + UNIT - 0.1, y + UNIT / 2 - 0.82, x + PX + 0.1, y + UNIT / 2 + 0.82)
        box("Metal5", x + UNIT, y + UNIT / 2 - 0.3, x + PX, y + UNIT / 2 + 0.3)
    for x, y in ((x0, y0 + k * PY), (x0 + last * PX, y0 + k * PY)):
        box("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT - 0.1, x + UNIT / 2 + 0.82, y + PY + 0.1)
        box("Metal5", x + UNIT / 2 - 0.3, y + UNIT, x + UNIT / 2 + 0.3, y + PY)
for sign in (-1, 1):
    branch(sign * (x0 + UNIT / 2), y0 + UNIT / 2, "tm1", ring)
    branch(sign * (x0 + PX + UNIT / 2), y0 + UNIT / 2, "m5", ring)
    stack(sign * spine_x["vss"], ring, VIA3)
box("Metal3", spine_x["vss"] - 0.1, ring - WIRE / 2, -spine_x["vss"] + 0.1, ring + WIRE / 2)

# top plates on TopMetal2 straps, a joined above and b below
y_low, y_high = y0 - 4.0, y0 + last * PY + UNIT + 2.0
for c in range(1, last):
    x = x0 + c * PX
    box("TopMetal2", x + 0.15, y0, x + 2.15, y_high + 2.0)
    box("TopMetal2", x + UNIT - 2.15, y_low, x + UNIT - 0.15, y0 + last * PY + UNIT)
box("TopMetal2", x0 + PX + 0.15, y_high, x0 + (last - 1) * PX + 2.15, y_high + 2.0)
box("TopMetal2", x0 + PX + UNIT - 2.15, y_low, x0 + (last - 1) * PX + UNIT - 0.15, y_low + 2.0)
for text, x, y in (("a", x0 + PX + 1.15, y_high + 1.0), ("b", x0 + PX + UNIT - 1.15, y_low + 1.0)):
    top.shapes(layer["TopMetal2.text"]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

# ----------------------------------------------------------------------------
# Rows of the P half, from the outer end toward the axis
# ----------------------------------------------------------------------------
# Each row lists the nets of its channels below and above, track by track
# from the row outward, and its devices from the outer end: transistors as
# (w, l, drain, gate, source), the resistor as (w, l, left, right) and
# capacitors as (side, top, bottom).

DUMMY = (4.0, 1.0, "vdd", "vdd", "vdd")
ROWS = [
    # sampling and integrating switches, plate switches, hold NOR pull-downs
    # (each half draws one of two parallel halves of the NOR devices)
    ("switches", "nmos", "c1_n c1 r1_n p1_n p1 p2 s1d g1d s1v g1v",
     "sump bva bdb cip bp fp dp ep hold vss", ["tap",
        (0.5, 0.13, "bva", "g1v", "vss"),    (0.15, 0.13, "bva", "s1v", "sump"),
        (0.5, 0.13, "bdb", "g1d", "vss"),    (0.15, 0.13, "bdb", "s1d", "sump"),
        (0.15, 0.13, "cip", "p2", "sump"),   (0.15, 0.13, "bp", "p1", "sump"),
        (2.0, 0.13, "bp", "p1_n", "vss"),    "tap",
        (0.15, 0.13, "fp", "c1", "sump"),    (0.5, 0.13, "fp", "c1_n", "vss"),
        (0.15, 0.5, "dp", "p2", "vss"),      (0.15, 1.0, "ep", "p1", "vss"),
        (1.0, 0.13, "hold", "r1_n", "vss"),  (1.0, 0.13, "hold", "p1", "vss"),   "tap"]),
    # opamp NMOS: output inverter, loads, hold switches
    ("opamp_n", "nmos", "hold d1p xop", "zcp xop d1p o1p vss", ["tap",
        (16.0, 2.0, "o1p", "xop", "vss"),    (4.0, 2.0, "xop", "d1p", "vss"),
        (4.0, 2.0, "d1p", "d1p", "vss"),     (1.0, 0.13, "xop", "hold", "vss"),
        (1.0, 0.13, "zcp", "hold", "vss"),   "tap"]),
    # opamp PMOS: output source, tail, input pair ABBA between two dummies
    ("opamp_p", "pmos", "vss sump vdd vbp", "xop d1p tailp o1p vdd", ["tap",
        (10.0, 4.0, "o1p", "vbp", "vdd"),    (5.0, 4.0, "tailp", "vbp", "vdd"),   "tap",
        DUMMY,                               (4.0, 1.0, "d1p", "sump", "tailp"),
        (4.0, 1.0, "xop", "vss", "tailp"),   (4.0, 1.0, "xop", "vss", "tailp"),
        (4.0, 1.0, "d1p", "sump", "tailp"),  DUMMY,                               "tap"]),
    # level-shifter PMOS: precharge, window, reset-shift pull-up, hold NOR
    ("shifter_p", "pmos", "p1 p1_n r1_n p2_n", "hold hm ep dp y1p tp vdd", ["tap",
        (1.0, 0.13, "tp", "p2_n", "vdd"),    (3.0, 0.13, "tp", "r1_n", "y1p"),
        (0.15, 1.0, "dp", "p1_n", "vdd"),    (0.3, 0.13, "ep", "p2_n", "vdd"),
        (1.0, 0.13, "hm", "r1_n", "vdd"),    (1.0, 0.13, "hold", "p1", "hm"),     "tap"]),
    # compensation resistor and capacitors
    ("compensation", "rppd", "", "xop zcp", [(0.5, 40.0, "zcp", "xop")]),
    ("small_caps", "cmim", "ep fp dp", "bp y1p y1n fp",
     [(4.0, "bp", "dp"), (8.1, "y1p", "fp"), (8.1, "y1n", "fp"), (6.25, "fp", "ep")]),
    ("integrating_caps", "cmim", "bp cip", "y1p tp", [(20.0, "y1p", "cip"), (32.6, "tp", "bp")]),
    ("ground_caps", "cmim", "vss o1p", "zcp bp", [(16.3, "zcp", "o1p"), (32.6, "bp", "vss")]),
]
CLEARANCE = {"nmos": (1.2, 1.4), "pmos": (1.2, 1.4), "rppd": (1.0, 1.5), "cmim": (1.4, 1.6)}

target = half
y = y_high + 2.0
for row, kind, below, above, devices in ROWS:
    clear_below, clear_above = CLEARANCE[kind]
    y += clear_below + PITCH * (len(below.split()) - 0.5) + 0.6
    height = max(device[0] for device in devices if device != "tap")
    channels[(row, "down")] = (y - clear_below, -PITCH, below.split())
    channels[(row, "up")] = (y + height + clear_above, PITCH, above.split())
    x = LEFT
    for device in devices:
        if device == "tap":
            # an n-tap sits 1 um up, so that its buried layer lies inside the
            # one that the rule deck derives from the row's n-well
            tap_y = y + 1.0 if kind == "pmos" else y
            place("ntap1" if kind == "pmos" else "ptap1", x + 1.5, tap_y, w="1u", l="1u")
            pin("vdd" if kind == "pmos" else "vss", x + 1.5 + 0.5, tap_y + 0.5, "m2", (row, "up"))
            x = x + 1.5 + 1.0 + 1.5
        elif kind == "rppd":
            w, l, left_net, right_net = device
            contacts = place("rppd", x + l + 0.5, y, rotation=90, w=f"{w}u", l=f"{l}u", b=0)["Metal1"]
            for (left, low, right, high), net in zip(contacts, (left_net, right_net)):
                pin(net, (left + right) / 2, (low + high) / 2, "m2", (row, "up"))
        elif kind == "cmim":
            side, top_net, bottom_net = device
            place("cmim", x, y, w=f"{side}u", l=f"{side}u")
            pin(top_net, x + side / 2, y + side / 2, "tm1", (row, "up"))
            pin(bottom_net, x + side / 2, y + side / 2, "m5", (row, "down"))
            x += side + 1.2 + CAP_GAP
        else:
            w, l, drain, gate, source = device
            found = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
            strips, poly, top_edge = found["Metal1"], found["GatPoly"], y + max(w, 0.3)
            # drain and source raised above the device, staggered
            for strip, net, lift in ((strips[0], drain, 0.35), (strips[-1], source, 0.85)):
                box("Metal1", strip[0], strip[3] - 0.05, strip[2], top_edge + lift)
                pin(net, (strip[0] + strip[2]) / 2, top_edge + lift, "m2", (row, "up"))
            # gate contact below the device
            gate_left, gate_right = min(b[0] for b in poly), max(b[2] for b in poly)
            xg, yg = (gate_left + gate_right) / 2, y - 0.6
            box("GatPoly", gate_left, min(b[1] for b in poly) + 0.01, gate_right, yg)
            stack(xg, yg, [("GatPoly", 0.36), ("Cont", 0.16), ("Metal1", 0.36)])
            pin(gate, xg, yg, "m2", (row, "down"))
            x = max(b[2] for b in found["Activ"]) + 0.3 + DEVICE_GAP
    if x > -1.5:
        raise ValueError(f"row {row} reaches the axis")
    if kind == "pmos":
        box("NWell", LEFT, y - 0.31, 0.0, y + height + 0.31)
    y = channels[(row, "up")][0] + PITCH * (len(above.split()) - 0.5)

# ----------------------------------------------------------------------------
# Wires of the P half
# ----------------------------------------------------------------------------
# A vss line runs on either side of every Metal3 track, and a vss spine to the
# right of every signal spine, so that no two signal wires run side by side.
# Each output spine reaches both crossing tracks, since in the N half it
# carries the other output.

crossing = {"y1p": y + 1.2, "y1n": y + 1.2 + PITCH}
channels["crossing"] = (y + 1.2, PITCH, list(crossing))
reach["y1p"] = reach["y1n"] = list(crossing.values())
lines = [base + step * (k + 0.5) for base, step, nets in channels.values() if nets
         for k in range(-1, len(nets))]
for x in [spine_x[net] + PITCH / 2 for net in SPINES[:-1]]:
    box("Metal4", x - WIRE / 2, min(lines) - 0.2, x + WIRE / 2, max(lines) + 0.2)
    for line in lines:
        stack(x, line, VIA3)
for line in lines:
    lanes["vss"].setdefault(line, []).append(spine_x["vss"])

for net, found in lanes.items():
    for track, xs in found.items():
        xs += ([spine_x[net]] if net in SPINES else []) + ([0.0] if net in SHARED else [])
        box("Metal3", min(xs) - 0.1, track - WIRE / 2, max(xs) + 0.1, track + WIRE / 2)
        if net in SPINES:
            stack(spine_x[net], track, VIA3)
    if net in SPINES:
        ys = list(found) + reach.get(net, [])
        box("Metal4", spine_x[net] - WIRE / 2, min(ys) - 0.2, spine_x[net] + WIRE / 2, max(ys) + 0.2)

# ----------------------------------------------------------------------------
# Top cell: both halves, crossing and port labels
# ----------------------------------------------------------------------------

target = top
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))

# y1p leaves the P half on its own spine and enters the N half on the spine
# of the other output there, and y1n the reverse
for (net, track), other in zip(crossing.items(), ("y1n", "y1p")):
    box("Metal3", spine_x[net] - 0.1, track - WIRE / 2, -spine_x[other] + 0.1, track + WIRE / 2)
    stack(spine_x[net], track, VIA3)
    stack(-spine_x[other], track, VIA3)

# ports on the first track of their net, N twins mirrored
for port in "vdd vss vbp p1 p1_n p2 p2_n r1_n s1d s1v g1d g1v c1 c1_n hold y1p:y1n o1p:o1n sump:sumn".split():
    track, xs = next(iter(lanes[port.split(":")[0]].items()))
    for name, x in zip(port.split(":"), (min(xs), -min(xs))):
        top.shapes(layer["Metal3.text"]).insert(pya.DText(name, pya.DTrans(snap(x), snap(track))))

layout.write(out)
