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

LAYERS = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),    "Metal1": (8, 0),
    "Via1": (19, 0),   "Metal2": (10, 0), "Via2": (29, 0),   "Metal3": (30, 0),
    "Via3": (49, 0),   "Metal4": (50, 0), "Via4": (66, 0),   "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopVia1": (125, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0),
    "Metal3.text": (30, 25), "TopMetal2.text": (134, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("olats_int1")
half = layout.create_cell("olats_int1_half")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
target = half


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    target.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                               snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def stack(x, y, layers):
    for name, side in layers:
        square(name, x, y, side)


def place(kind, x, y, rotation=0, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    transform = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    target.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


def shapes(cell, transform, name):
    found = [transform * shape.dbox for shape in cell.shapes(layer[name]).each() if shape.is_box()]
    return sorted(set((b.left, b.bottom, b.right, b.top) for b in found))


VIA1 = [("Metal1", PAD), ("Via1", 0.19), ("Metal2", PAD)]
VIA2 = [("Metal2", PAD), ("Via2", 0.19), ("Metal3", PAD)]
VIA3 = [("Metal3", PAD), ("Via3", 0.19), ("Metal4", PAD)]
FROM_M5 = [("Metal5", PAD), ("Via4", 0.19), ("Metal4", 0.4), ("Via3", 0.19), ("Metal3", PAD)]
FROM_TM1 = [("TopMetal1", 2.1), ("TopVia1", 0.42), ("Metal5", 0.7)] + FROM_M5


# ----------------------------------------------------------------------------
# Nets of the P half
# ----------------------------------------------------------------------------
# Shared nets run to the axis, where they meet their own mirror image. A net
# in more than one channel is joined on its Metal4 spine left of the rows,
# listed here from the rows outward. y1n on this side feeds the CMFB
# capacitor of the P half and crosses to the N half at the top.

SHARED = ["vdd", "vss", "vbp", "p1", "p1_n", "p2", "p2_n", "r1_n", "c1", "c1_n",
          "hold", "hm", "s1d", "s1v", "g1d", "g1v"]
SPINES = ["xop", "d1p", "zcp", "o1p", "sump", "y1p", "y1n", "bp", "tp", "fp", "ep",
          "dp", "cip", "bva", "bdb", "hold", "p1", "p1_n", "r1_n", "vdd", "vss"]
spine_x = {net: LEFT - 2.0 - k * PITCH for k, net in enumerate(SPINES)}

pins = {}        # net -> [(x, y, kind, channel)]
channels = {}    # channel -> {"nets", "base", "step"}


def open_channel(channel, base, step, nets):
    channels[channel] = {"nets": nets, "base": base, "step": step}
    return base + step * (len(nets) - 0.5)


def pin(net, x, y, kind, channel):
    if net not in channels[channel]["nets"]:
        raise ValueError(f"{net} has no track in channel {channel}")
    pins.setdefault(net, []).append((x, y, kind, channel))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mos(kind, x, y, w, l, drain, gate, source, row):
    cell, transform = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    strips = shapes(cell, transform, "Metal1")
    poly = shapes(cell, transform, "GatPoly")
    top_edge = y + max(w, 0.3)

    # drain and source raised above the device, staggered
    for strip, net, lift in ((strips[0], drain, 0.35), (strips[-1], source, 0.85)):
        xc = (strip[0] + strip[2]) / 2
        box("Metal1", strip[0], strip[3] - 0.05, strip[2], top_edge + lift)
        stack(xc, top_edge + lift, VIA1)
        pin(net, xc, top_edge + lift, "m2", (row, "up"))

    # gate contact below the device
    gate_left, gate_right = min(b[0] for b in poly), max(b[2] for b in poly)
    xg, yg = (gate_left + gate_right) / 2, y - 0.6
    box("GatPoly", gate_left, min(b[1] for b in poly) + 0.01, gate_right, yg)
    square("GatPoly", xg, yg, 0.36)
    square("Cont", xg, yg, 0.16)
    square("Metal1", xg, yg, 0.36)
    stack(xg, yg, VIA1)
    pin(gate, xg, yg, "m2", (row, "down"))
    return max(b[2] for b in shapes(cell, transform, "Activ")) + 0.3


def tap(kind, x, y, row):
    # an n-tap sits 1 um up, so that its buried layer lies inside the one
    # that the rule deck derives from the row's n-well
    if kind == "ntap1":
        y += 1.0
    place(kind, x, y, w="1u", l="1u")
    stack(x + 0.5, y + 0.5, VIA1)
    box("Metal2", x + 0.4, y + 0.5, x + 0.6, y + 1.4)
    pin("vdd" if kind == "ntap1" else "vss", x + 0.5, y + 1.4, "m2", (row, "up"))
    return x + 1.0


def mos_row(row, y, kind, devices, below, above):
    height = max(device[0] for device in devices if device != "tap")
    open_channel((row, "down"), y - 1.2, -PITCH, below)
    end = open_channel((row, "up"), y + height + 1.4, PITCH, above)
    x = LEFT
    for device in devices:
        if device == "tap":
            x = tap("ntap1" if kind == "pmos" else "ptap1", x + 1.5, y, row) + 1.5
        else:
            x = mos(kind, x, y, *device, row) + DEVICE_GAP
    if x > -1.5:
        raise ValueError(f"row {row} reaches the axis")
    if kind == "pmos":
        box("NWell", LEFT, y - 0.31, 0.0, y + height + 0.31)
    return end


def cap_row(row, y, caps, below, above):
    open_channel((row, "down"), y - 1.4, -PITCH, below)
    end = open_channel((row, "up"), y + max(c[0] for c in caps) + 1.6, PITCH, above)
    x = LEFT
    for side, top_net, bottom_net in caps:
        place("cmim", x, y, w=f"{side}u", l=f"{side}u")
        pin(top_net, x + side / 2, (y, y + side), "tm1", (row, "up"))
        pin(bottom_net, x + side / 2, (y - 0.6, y + side + 0.6), "m5", (row, "down"))
        x += side + 1.2 + CAP_GAP
    return end


def resistor_row(row, y, w, l, left_net, right_net, above):
    cell, transform = place("rppd", LEFT + l + 0.5, y, rotation=90, w=f"{w}u", l=f"{l}u", b=0)
    end = open_channel((row, "up"), y + 2.0, PITCH, above)
    for (x0, y0, x1, y1), net in zip(shapes(cell, transform, "Metal1"), (left_net, right_net)):
        xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
        stack(xc, yc, VIA1)
        box("Metal2", xc - WIRE / 2, yc, xc + WIRE / 2, y + w + 0.8)
        pin(net, xc, y + w + 0.8, "m2", (row, "up"))
    return end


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


def unit_array(y0):
    x0 = -(5 * PX + UNIT) / 2
    grid = [row.split() for row in reversed(ARRAY)]
    last = len(grid) - 1
    tracks = {}
    for r, row in enumerate(grid):
        for c, unit in enumerate(row):
            x, y = x0 + c * PX, y0 + r * PY
            place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
            if unit == "dummy":
                continue
            top_net, bottom_net = unit.split(":")

            # C_V plates on the lower track, C_DELTA plates crossing on
            # alternate tracks row by row
            lower = bottom_net in ("bva", "bvb") or (r != 2 and bottom_net == ("bdb" if r % 2 else "bda"))
            track = y - (2.0 if lower else 1.2)
            box("Metal5", x + UNIT / 2 - PAD / 2, y + UNIT / 2, x + UNIT / 2 + PAD / 2, track)
            stack(x + UNIT / 2, track, FROM_M5)
            tracks.setdefault((bottom_net, track), []).append(x + UNIT / 2)
            strap = x + 1.15 if top_net == "a" else x + UNIT - 1.15
            square("TopVia2", strap, y + UNIT / 2, 0.9)
    for (net, track), xs in tracks.items():
        end = SPINE[net][1] * spine_x[SPINE[net][0]]
        box("Metal3", min(xs + [end]) - 0.1, track - WIRE / 2, max(xs + [end]) + 0.1, track + WIRE / 2)
        stack(end, track, VIA3)

    # dummy ring, both plates on vss
    for k in range(last):
        for x, y in ((x0 + k * PX, y0), (x0 + k * PX, y0 + last * PY)):
            box("TopMetal1", x + UNIT - 0.1, y + UNIT / 2 - 0.82, x + PX + 0.1, y + UNIT / 2 + 0.82)
            box("Metal5", x + UNIT, y + UNIT / 2 - 0.3, x + PX, y + UNIT / 2 + 0.3)
        for x, y in ((x0, y0 + k * PY), (x0 + last * PX, y0 + k * PY)):
            box("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT - 0.1, x + UNIT / 2 + 0.82, y + PY + 0.1)
            box("Metal5", x + UNIT / 2 - 0.3, y + UNIT, x + UNIT / 2 + 0.3, y + PY)
    ring = y0 - 1.2
    for sign in (-1, 1):
        xt, xb = sign * (x0 + UNIT / 2), sign * (x0 + PX + UNIT / 2)
        box("TopMetal1", xt - 1.05, y0 + UNIT / 2, xt + 1.05, ring)
        stack(xt, ring, FROM_TM1)
        box("Metal5", xb - PAD / 2, y0 + UNIT / 2, xb + PAD / 2, ring)
        stack(xb, ring, FROM_M5)
        stack(sign * -spine_x["vss"], ring, VIA3)
    box("Metal3", spine_x["vss"] - 0.1, ring - WIRE / 2, -spine_x["vss"] + 0.1, ring + WIRE / 2)

    # top plates on TopMetal2 straps, a joined above and b below
    y_low, y_high = y0 - 4.0, y0 + last * PY + UNIT + 2.0
    for c in range(1, last):
        x = x0 + c * PX
        box("TopMetal2", x + 0.15, y0, x + 2.15, y_high + 2.0)
        box("TopMetal2", x + UNIT - 2.15, y_low, x + UNIT - 0.15, y0 + last * PY + UNIT)
    box("TopMetal2", x0 + PX + 0.15, y_high, x0 + (last - 1) * PX + 2.15, y_high + 2.0)
    box("TopMetal2", x0 + PX + UNIT - 2.15, y_low, x0 + (last - 1) * PX + UNIT - 0.15, y_low + 2.0)
    label("TopMetal2.text", "a", x0 + PX + 1.15, y_high + 1.0)
    label("TopMetal2.text", "b", x0 + PX + UNIT - 1.15, y_low + 1.0)
    reach = {"vss": [ring]}
    for net, track in tracks:
        reach.setdefault(SPINE[net][0], []).append(track)
    return y_high + 2.0, reach


# ----------------------------------------------------------------------------
# Rows of the P half, from the outer end toward the axis
# ----------------------------------------------------------------------------

target = top
y, reach = unit_array(0.0)
target = half

# sampling and integrating switches, plate switches, hold NOR pull-downs
# (each half draws one of two parallel halves of the NOR devices)
switches = ["tap",
    (0.5, 0.13, "bva", "g1v", "vss"),    (0.15, 0.13, "bva", "s1v", "sump"),
    (0.5, 0.13, "bdb", "g1d", "vss"),    (0.15, 0.13, "bdb", "s1d", "sump"),
    (0.15, 0.13, "cip", "p2", "sump"),   (0.15, 0.13, "bp", "p1", "sump"),
    (2.0, 0.13, "bp", "p1_n", "vss"),    "tap",
    (0.15, 0.13, "fp", "c1", "sump"),    (0.5, 0.13, "fp", "c1_n", "vss"),
    (0.15, 0.5, "dp", "p2", "vss"),      (0.15, 1.0, "ep", "p1", "vss"),
    (1.0, 0.13, "hold", "r1_n", "vss"),  (1.0, 0.13, "hold", "p1", "vss"),   "tap"]

# opamp NMOS: output inverter, loads, hold switches
opamp_n = ["tap",
    (16.0, 2.0, "o1p", "xop", "vss"),    (4.0, 2.0, "xop", "d1p", "vss"),
    (4.0, 2.0, "d1p", "d1p", "vss"),     (1.0, 0.13, "xop", "hold", "vss"),
    (1.0, 0.13, "zcp", "hold", "vss"),   "tap"]

# opamp PMOS: output source, tail, input pair ABBA between two dummies
DUMMY = (4.0, 1.0, "vdd", "vdd", "vdd")
opamp_p = ["tap",
    (10.0, 4.0, "o1p", "vbp", "vdd"),    (5.0, 4.0, "tailp", "vbp", "vdd"),   "tap",
    DUMMY,                               (4.0, 1.0, "d1p", "sump", "tailp"),
    (4.0, 1.0, "xop", "vss", "tailp"),   (4.0, 1.0, "xop", "vss", "tailp"),
    (4.0, 1.0, "d1p", "sump", "tailp"),  DUMMY,                               "tap"]

# level-shifter PMOS: precharge, window, reset-shift pull-up, hold NOR
shifter_p = ["tap",
    (1.0, 0.13, "tp", "p2_n", "vdd"),    (3.0, 0.13, "tp", "r1_n", "y1p"),
    (0.15, 1.0, "dp", "p1_n", "vdd"),    (0.3, 0.13, "ep", "p2_n", "vdd"),
    (1.0, 0.13, "hm", "r1_n", "vdd"),    (1.0, 0.13, "hold", "p1", "hm"),     "tap"]

rows = [
    ("switches", "nmos", switches,
     ["c1_n", "c1", "r1_n", "p1_n", "p1", "p2", "s1d", "g1d", "s1v", "g1v"],
     ["sump", "bva", "bdb", "cip", "bp", "fp", "dp", "ep", "hold", "vss"]),
    ("opamp_n", "nmos", opamp_n, ["hold", "d1p", "xop"], ["zcp", "xop", "d1p", "o1p", "vss"]),
    ("opamp_p", "pmos", opamp_p, ["vss", "sump", "vdd", "vbp"], ["xop", "d1p", "tailp", "o1p", "vdd"]),
    ("shifter_p", "pmos", shifter_p, ["p1", "p1_n", "r1_n", "p2_n"],
     ["hold", "hm", "ep", "dp", "y1p", "tp", "vdd"]),
]
for name, kind, devices, below, above in rows:
    y += 1.2 + PITCH * (len(below) - 0.5) + 0.6
    y = mos_row(name, y, kind, devices, below, above)

y = resistor_row("compensation", y + 1.0, 0.5, 40.0, "zcp", "xop", ["xop", "zcp"])

cap_rows = [
    ("small_caps", [(4.0, "bp", "dp"), (8.1, "y1p", "fp"), (8.1, "y1n", "fp"), (6.25, "fp", "ep")],
     ["ep", "fp", "dp"], ["bp", "y1p", "y1n", "fp"]),
    ("integrating_caps", [(20.0, "y1p", "cip"), (32.6, "tp", "bp")], ["bp", "cip"], ["y1p", "tp"]),
    ("ground_caps", [(16.3, "zcp", "o1p"), (32.6, "bp", "vss")], ["vss", "o1p"], ["zcp", "bp"]),
]
for name, caps, below, above in cap_rows:
    y += 1.4 + PITCH * (len(below) - 0.5) + 0.6
    y = cap_row(name, y, caps, below, above)

# outputs crossing to the other half, drawn in the top cell
crossing = channels.setdefault("crossing", {"nets": ["y1p", "y1n"], "base": y + 1.2, "step": PITCH})


# ----------------------------------------------------------------------------
# Wires of the P half
# ----------------------------------------------------------------------------

def branch(x, y, kind, track):
    if kind == "m2":
        box("Metal2", x - WIRE / 2, y, x + WIRE / 2, track)
        stack(x, track, VIA2)
    elif kind == "m5":
        box("Metal5", x - PAD / 2, sum(y) / 2, x + PAD / 2, track)
        stack(x, track, FROM_M5)
    else:
        # from the middle of the plate, which the PCell draws inside the MIM
        box("TopMetal1", x - 1.05, sum(y) / 2, x + 1.05, track)
        stack(x, track, FROM_TM1)


def track_of(net, channel):
    lane = channels[channel]
    return lane["base"] + lane["step"] * lane["nets"].index(net)


ends = {}
for net, found in pins.items():
    lanes = {}
    for x, y, kind, channel in found:
        track = track_of(net, channel)
        branch(x, y, kind, track)
        lanes.setdefault(track, []).append(x)
    if len(lanes) > 1 and net not in SPINES:
        raise ValueError(f"{net} spans channels but has no spine")
    for track, xs in lanes.items():
        xs += [spine_x[net]] if net in SPINES else []
        xs += [0.0] if net in SHARED else []
        box("Metal3", min(xs) - 0.1, track - WIRE / 2, max(xs) + 0.1, track + WIRE / 2)
        ends.setdefault(net, (min(xs), track))
        if net in SPINES:
            stack(spine_x[net], track, VIA3)
    if net in SPINES:
        ys = list(lanes) + reach.get(net, [])
        # each output spine carries the other output in the N half
        ys += [track_of(other, "crossing") for other in crossing["nets"]] if net in crossing["nets"] else []
        box("Metal4", spine_x[net] - WIRE / 2, min(ys) - 0.2, spine_x[net] + WIRE / 2, max(ys) + 0.2)

# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------
# A vss line runs on either side of every Metal3 track, and a vss spine to the
# right of every signal spine, so that no two signal wires run side by side.

lines = [lane["base"] + lane["step"] * (k + 0.5)
         for lane in channels.values() if lane["nets"] for k in range(-1, len(lane["nets"]))]
outer = spine_x["vss"]
for line in lines:
    box("Metal3", outer - 0.1, line - WIRE / 2, 0.0, line + WIRE / 2)
    stack(outer, line, VIA3)
shield_x = [spine_x[net] + PITCH / 2 for net in SPINES[:-1]]
for x in shield_x:
    box("Metal4", x - WIRE / 2, min(lines) - 0.2, x + WIRE / 2, max(lines) + 0.2)
    for line in lines:
        stack(x, line, VIA3)
ys = lines + reach["vss"]
box("Metal4", outer - WIRE / 2, min(ys) - 0.2, outer + WIRE / 2, max(ys) + 0.2)

# ----------------------------------------------------------------------------
# Top cell: both halves, crossing and port labels
# ----------------------------------------------------------------------------

target = top
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90)))

# y1p leaves the P half on its own spine and enters the N half on the spine
# of the other output there, and y1n the reverse
for net, other in (("y1p", "y1n"), ("y1n", "y1p")):
    track = track_of(net, "crossing")
    box("Metal3", spine_x[net] - 0.1, track - WIRE / 2, -spine_x[other] + 0.1, track + WIRE / 2)
    stack(spine_x[net], track, VIA3)
    stack(-spine_x[other], track, VIA3)

PORTS = ["vdd", "vss", "vbp", "p1", "p1_n", "p2", "p2_n", "r1_n", "s1d", "s1v", "g1d", "g1v",
         "c1", "c1_n", "hold", "y1p", "o1p", "sump"]
TWINS = {"y1p": "y1n", "o1p": "o1n", "sump": "sumn"}
for net in PORTS:
    x, track = ends[net]
    for name, sign in [(net, 1)] + ([(TWINS[net], -1)] if net in TWINS else []):
        label("Metal3.text", name, sign * x, track)

layout.write(out)
