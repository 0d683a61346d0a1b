# ----------------------------------------------------------------------------
# olats_int1.py    First integrator layout from kit PCells
# ----------------------------------------------------------------------------
# Run: klayout -zz -r layout/olats_int1.py -rd out=build/gds/olats_int1.gds

import pya

GRID        = 0.005
PITCH       = 1.2     # track pitch, a vss shield between neighbours
ARRAY_PITCH = 0.6     # bottom-plate tracks inside the array, no shields
PAD         = 0.3     # via pad, Metal4 excepted (0.4 for its area rule)
WIRE        = 0.2     # Metal2 to Metal4 wires
DEVICE_GAP  = 1.0
CAP_GAP     = 1.5

LAYERS = {
    "Activ": (1, 0),   "GatPoly": (5, 0), "Cont": (6, 0),    "Metal1": (8, 0),
    "Via1": (19, 0),   "Metal2": (10, 0), "Via2": (29, 0),   "Metal3": (30, 0),
    "Via3": (49, 0),   "Metal4": (50, 0), "Via4": (66, 0),   "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0),
    "Metal3.text": (30, 25), "TopMetal2.text": (134, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("olats_int1")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def square(name, x, y, side):
    box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


# ----------------------------------------------------------------------------
# PCells and pins
# ----------------------------------------------------------------------------

pins = {}        # net -> [(x, y, kind, channel)]
channels = {}    # channel -> {"nets": [...], "base": y, "step": +/-PITCH}


def pin(net, x, y, kind, channel):
    pins.setdefault(net, []).append((x, y, kind, channel))
    nets = channels.setdefault(channel, {"nets": []})["nets"]
    if net not in nets:
        nets.append(net)


def place(kind, x, y, rotation=0, **params):
    cell = layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
    transform = pya.DCplxTrans(1, rotation, False, snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    return cell, transform


def shapes(cell, transform, name):
    found = [transform * shape.dbox for shape in cell.shapes(layer[name]).each() if shape.is_box()]
    return sorted(set((b.left, b.bottom, b.right, b.top) for b in found))


def via1(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, PAD)


def mos(kind, x, y, w, l, drain, gate, source, row):
    cell, transform = place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=1)
    strips = shapes(cell, transform, "Metal1")
    left, right = strips[0], strips[-1]
    poly = shapes(cell, transform, "GatPoly")
    gate_left = min(b[0] for b in poly)
    gate_right = max(b[2] for b in poly)
    gate_bottom = min(b[1] for b in poly)
    top_edge = y + max(w, 0.3)

    # drain and source raised above the device, staggered
    for strip, net, lift in ((left, drain, 0.35), (right, source, 0.85)):
        xc = (strip[0] + strip[2]) / 2
        box("Metal1", strip[0], strip[3] - 0.05, strip[2], top_edge + lift)
        via1(xc, top_edge + lift)
        pin(net, xc, top_edge + lift, "m2", (row, "up"))

    # gate contact below the device
    xg = (gate_left + gate_right) / 2
    yg = y - 0.6
    box("GatPoly", gate_left, gate_bottom + 0.01, gate_right, yg)
    square("GatPoly", xg, yg, 0.36)
    square("Cont", xg, yg, 0.16)
    square("Metal1", xg, yg, 0.36)
    via1(xg, yg)
    pin(gate, xg, yg, "m2", (row, "down"))
    return max(b[2] for b in shapes(cell, transform, "Activ")) + 0.3


def tap(kind, x, y, net, row):
    # an n-tap sits 1 um up, so that its buried layer lies inside the one
    # that the rule deck derives from the row's n-well
    if kind == "ntap1":
        y += 1.0
    place(kind, x, y, w="1u", l="1u")
    via1(x + 0.5, y + 0.5)
    box("Metal2", x + 0.4, y + 0.5, x + 0.6, y + 1.4)
    pin(net, x + 0.5, y + 1.4, "m2", (row, "up"))
    return x + 1.0


def cap(x, y, side, top_net, bottom_net, row, top_channel="up", bottom_channel="down"):
    place("cmim", x, y, w=f"{side}u", l=f"{side}u")
    pin(top_net, x + side / 2, (y, y + side), "tm1", (row, top_channel))
    pin(bottom_net, x + side / 2, (y - 0.6, y + side + 0.6), "m5", (row, bottom_channel))


# ----------------------------------------------------------------------------
# Stacks down to the Metal3 tracks
# ----------------------------------------------------------------------------

def stack_m5(x, y):
    square("Metal5", x, y, PAD)
    square("Via4", x, y, 0.19)
    square("Metal4", x, y, 0.4)
    square("Via3", x, y, 0.19)
    square("Metal3", x, y, PAD)


def stack_tm1(x, y):
    square("TopMetal1", x, y, 2.1)
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.7)
    stack_m5(x, y)


def branch(x, y, kind, track):
    if kind == "m2":
        box("Metal2", x - WIRE / 2, y, x + WIRE / 2, track)
        square("Metal2", x, track, PAD)
        square("Via2", x, track, 0.19)
        square("Metal3", x, track, PAD)
    elif kind == "m5":
        box("Metal5", x - PAD / 2, sum(y) / 2, x + PAD / 2, track)
        stack_m5(x, track)
    else:
        # from the middle of the plate, which the PCell draws inside the MIM
        box("TopMetal1", x - 1.05, sum(y) / 2, x + 1.05, track)
        stack_tm1(x, track)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def open_channel(channel, base, step):
    channels.setdefault(channel, {"nets": []}).update(base=base, step=step)


def mos_row(row, y, kind, devices, x=2.0):
    """devices: (w, l, drain, gate, source); a tap comes first."""
    open_channel((row, "down"), y - 1.2, -PITCH)
    well, tie = ("ntap1", "vdd") if kind == "pmos" else ("ptap1", "vss")
    left = x
    x += 1.5
    last_tap = x
    x = tap(well, x, y, tie, row) + 1.5
    for w, l, drain, gate, source in devices:
        # ties well within the latch-up distance
        if x - last_tap > 12.0:
            last_tap = x
            x = tap(well, x, y, tie, row) + 1.5
        x = mos(kind, x, y, w, l, drain, gate, source, row) + DEVICE_GAP
    height = max(device[0] for device in devices)
    if kind == "pmos":
        box("NWell", left, y - 0.31, x, y + height + 0.31)
    open_channel((row, "up"), y + height + 1.4, PITCH)
    return x


def cap_row(row, y, caps, x=2.0):
    """caps: (side, top net, bottom net)."""
    open_channel((row, "down"), y - 1.4, -PITCH)
    for side, top_net, bottom_net in caps:
        cap(x, y, side, top_net, bottom_net, row)
        x += side + 1.2 + CAP_GAP
    open_channel((row, "up"), y + max(c[0] for c in caps) + 1.6, PITCH)


def resistor_row(row, y, resistors, x=2.0):
    """resistors: (w, l, left net, right net), drawn horizontally."""
    for w, l, left_net, right_net in resistors:
        cell, transform = place("rppd", x + l + 0.5, y, rotation=90, w=f"{w}u", l=f"{l}u", b=0)
        for (x0, y0, x1, y1), net in zip(shapes(cell, transform, "Metal1"), (left_net, right_net)):
            xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
            via1(xc, yc)
            box("Metal2", xc - WIRE / 2, yc, xc + WIRE / 2, y + w + 0.8)
            pin(net, xc, y + w + 0.8, "m2", (row, "up"))
        x += l + 3.0
    open_channel((row, "up"), y + 2.0, PITCH)


# ----------------------------------------------------------------------------
# Sampling-capacitor array
# ----------------------------------------------------------------------------
# 4 x 4 units inside a ring of dummies. Node a takes the even squares and
# node b the odd ones, and C_V sits next to the centre on either side, so
# each node is the mirror image of the other.

UNIT  = 6.3
PX    = 8.0
PY    = 10.8
ARRAY = ["dummy dummy dummy dummy dummy dummy",
         "dummy b:bdb a:bda b:bdb a:bda dummy",
         "dummy a:bda b:bdb a:bda b:bdb dummy",
         "dummy b:bdb a:bva b:bvb a:bda dummy",
         "dummy a:bda b:bdb a:bda b:bdb dummy",
         "dummy dummy dummy dummy dummy dummy"]


def unit_array(x0, y0):
    grid = [row.split() for row in reversed(ARRAY)]
    for r, row in enumerate(grid):
        for c, unit in enumerate(row):
            x, y = x0 + c * PX, y0 + r * PY
            place("cmim", x, y, w=f"{UNIT}u", l=f"{UNIT}u")
            if unit == "dummy":
                continue
            top_net, bottom_net = unit.split(":")
            pin(bottom_net, x + UNIT / 2, (y - 0.6, y + UNIT + 0.6), "m5", ("array", r))
            strap = x + 1.15 if top_net == "a" else x + UNIT - 1.15
            square("TopVia2", strap, y + UNIT / 2, 0.9)
        open_channel(("array", r), y0 + r * PY - 1.2, -ARRAY_PITCH)

    # dummy ring, both plates on vss
    last = len(grid) - 1
    for r in range(last + 1):
        for c in range(last + 1):
            if r not in (0, last) and c not in (0, last):
                continue
            x, y = x0 + c * PX, y0 + r * PY
            if c < last and r in (0, last):
                box("TopMetal1", x + UNIT - 0.1, y + UNIT / 2 - 0.82, x + PX + 0.1, y + UNIT / 2 + 0.82)
                box("Metal5", x + UNIT, y + UNIT / 2 - 0.3, x + PX, y + UNIT / 2 + 0.3)
            if r < last and c in (0, last):
                box("TopMetal1", x + UNIT / 2 - 0.82, y + UNIT - 0.1, x + UNIT / 2 + 0.82, y + PY + 0.1)
                box("Metal5", x + UNIT / 2 - 0.3, y + UNIT, x + UNIT / 2 + 0.3, y + PY)
    pin("vss", x0 + UNIT / 2, (y0, y0 + UNIT), "tm1", ("array", 0))
    pin("vss", x0 + PX + UNIT / 2, (y0 - 0.6, y0 + UNIT + 0.6), "m5", ("array", 0))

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
    return y0 + last * PY + UNIT + 4.0


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

y = unit_array(2.0, 0.0)

# switches of the sampling and integrating capacitors, level-shifter NMOS
switches = [
    (0.5, 0.13, "bva", "g1v", "vss"),    (0.15, 0.13, "bva", "s1v", "sump"),
    (0.5, 0.13, "bda", "g1d", "vss"),    (0.15, 0.13, "bda", "s1d", "sumn"),
    (0.5, 0.13, "bvb", "g1v", "vss"),    (0.15, 0.13, "bvb", "s1v", "sumn"),
    (0.5, 0.13, "bdb", "g1d", "vss"),    (0.15, 0.13, "bdb", "s1d", "sump"),
    (0.15, 0.13, "cip", "p2", "sump"),   (0.15, 0.13, "cin", "p2", "sumn"),
    (2.0, 0.13, "bp", "p1_n", "vss"),    (0.15, 0.13, "bp", "p1", "sump"),
    (0.5, 0.13, "fp", "c1_n", "vss"),    (0.15, 0.13, "fp", "c1", "sump"),
    (0.15, 0.5, "dp", "p2", "vss"),      (0.15, 1.0, "ep", "p1", "vss"),
    (2.0, 0.13, "hold", "r1_n", "vss"),  (2.0, 0.13, "hold", "p1", "vss"),
    (0.15, 1.0, "en", "p1", "vss"),      (0.15, 0.5, "dn", "p2", "vss"),
    (0.15, 0.13, "fn", "c1", "sumn"),    (0.5, 0.13, "fn", "c1_n", "vss"),
    (0.15, 0.13, "bn", "p1", "sumn"),    (2.0, 0.13, "bn", "p1_n", "vss"),
]

# opamp NMOS: output inverter, loads, hold switches
opamp_n = [
    (16.0, 2.0, "o1p", "xop", "vss"),    (4.0, 2.0, "xop", "d1p", "vss"),
    (4.0, 2.0, "d1p", "d1p", "vss"),     (1.0, 0.13, "xop", "hold", "vss"),
    (1.0, 0.13, "zcp", "hold", "vss"),   (1.0, 0.13, "zcn", "hold", "vss"),
    (1.0, 0.13, "xon", "hold", "vss"),   (4.0, 2.0, "d1n", "d1n", "vss"),
    (4.0, 2.0, "xon", "d1n", "vss"),     (16.0, 2.0, "o1n", "xon", "vss"),
]

# opamp PMOS: output source, tail, input pairs in ABBA order
opamp_p = [
    (10.0, 4.0, "o1p", "vbp", "vdd"),    (5.0, 4.0, "tailp", "vbp", "vdd"),
    (4.0, 1.0, "d1p", "sump", "tailp"),  (4.0, 1.0, "xop", "vss", "tailp"),
    (4.0, 1.0, "xop", "vss", "tailp"),   (4.0, 1.0, "d1p", "sump", "tailp"),
    (4.0, 1.0, "d1n", "sumn", "tailn"),  (4.0, 1.0, "xon", "vss", "tailn"),
    (4.0, 1.0, "xon", "vss", "tailn"),   (4.0, 1.0, "d1n", "sumn", "tailn"),
    (5.0, 4.0, "tailn", "vbp", "vdd"),   (10.0, 4.0, "o1n", "vbp", "vdd"),
]

# level-shifter PMOS: precharge, window, reset-shift pull-ups, hold NOR
shifter_p = [
    (1.0, 0.13, "tp", "p2_n", "vdd"),    (3.0, 0.13, "tp", "r1_n", "y1p"),
    (0.15, 1.0, "dp", "p1_n", "vdd"),    (0.3, 0.13, "ep", "p2_n", "vdd"),
    (2.0, 0.13, "hm", "r1_n", "vdd"),    (2.0, 0.13, "hold", "p1", "hm"),
    (0.3, 0.13, "en", "p2_n", "vdd"),    (0.15, 1.0, "dn", "p1_n", "vdd"),
    (3.0, 0.13, "tn", "r1_n", "y1n"),    (1.0, 0.13, "tn", "p2_n", "vdd"),
]

compensation = [(0.5, 40.0, "xop", "zcp"), (0.5, 40.0, "xon", "zcn")]

small_caps = [
    (4.0, "bp", "dp"),     (8.1, "y1p", "fp"),    (8.1, "y1n", "fp"),
    (6.25, "fp", "ep"),    (6.25, "fn", "en"),    (8.1, "y1n", "fn"),
    (8.1, "y1p", "fn"),    (4.0, "bn", "dn"),
]

integrating_caps = [
    (16.3, "zcp", "o1p"),  (20.0, "y1p", "cip"),  (20.0, "y1n", "cin"),
    (16.3, "zcn", "o1n"),
]

shift_caps = [
    (32.6, "tp", "bp"),    (32.6, "bp", "vss"),   (32.6, "bn", "vss"),
    (32.6, "tn", "bn"),
]


def nets_of(items, columns):
    found = []
    for item in items:
        for column in columns:
            if item[column] not in found:
                found.append(item[column])
    return found


def next_row(y, below):
    return y + 1.4 + PITCH * len(below)


rows = [
    ("switches", "nmos", switches),
    ("opamp_n", "nmos", opamp_n),
    ("opamp_p", "pmos", opamp_p),
    ("shifter_p", "pmos", shifter_p),
]
for name, kind, devices in rows:
    y = next_row(y, nets_of(devices, [3]))
    mos_row(name, y, kind, devices)
    y += max(d[0] for d in devices) + 1.4 + PITCH * (len(nets_of(devices, [2, 4])) + 1) + 1.0

resistor_row("compensation", y + 0.5, compensation)
y += 2.5 + PITCH * (len(nets_of(compensation, [2, 3])) + 1) + 1.0

for name, caps in (("small_caps", small_caps), ("integrating_caps", integrating_caps),
                   ("shift_caps", shift_caps)):
    y = next_row(y + 0.6, nets_of(caps, [2])) + 0.6
    cap_row(name, y, caps)
    y += max(c[0] for c in caps) + 1.6 + PITCH * (len(nets_of(caps, [1])) + 1) + 2.0


# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
# Every net has one Metal3 track in each channel where it has a pin. A net in
# more than one channel joins its tracks on its own Metal4 spine, left of
# the devices.

PORTS = ["vdd", "vss", "y1p", "y1n", "o1p", "o1n", "vbp", "p1", "p1_n", "p2",
         "p2_n", "r1_n", "s1d", "s1v", "g1d", "g1v", "c1", "c1_n", "sump", "sumn",
         "hold"]

def via3(x, y):
    square("Metal3", x, y, PAD)
    square("Via3", x, y, 0.19)
    square("Metal4", x, y, PAD)


# vss is routed last, so that its spine is the outermost and its tracks cross
# every other spine
order = [net for net in pins if net != "vss"] + ["vss"]
spine_x = -1.5
spines, ends = [], {}
for net in order:
    tracks = {}
    for x, y, kind, channel in pins[net]:
        lane = channels[channel]
        track = lane["base"] + lane["step"] * lane["nets"].index(net)
        tracks.setdefault(track, []).append(x)
        ends[channel] = max(ends.get(channel, x), x)
        branch(x, y, kind, track)
    left = spine_x if len(tracks) > 1 or net == "vss" else None
    for track, xs in tracks.items():
        x0 = min(xs) if left is None else left
        box("Metal3", x0 - 0.1, track - WIRE / 2, max(xs) + 0.1, track + WIRE / 2)
        if left is not None:
            via3(left, track)
    if left is not None:
        box("Metal4", left - WIRE / 2, min(tracks), left + WIRE / 2, max(tracks))
        spines.append(left)
        spine_x -= PITCH
    if net in PORTS:
        track = min(tracks)
        label("Metal3.text", net, min(tracks[track]), track)

# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------
# Every Metal3 track of a row channel has a vss line on either side, and every
# Metal4 spine a vss spine, so that no two signal wires run side by side. The
# array channels carry bottom plates alone and stay unshielded.

vss_x = spines[-1]
vss_tracks = [lane["base"] + lane["step"] * lane["nets"].index("vss")
              for channel, lane in channels.items() if "vss" in lane["nets"]]
lines = []
for channel, lane in channels.items():
    if channel[0] == "array" or channel not in ends:
        continue
    for k in range(-1, len(lane["nets"])):
        track = lane["base"] + lane["step"] * (k + 0.5)
        lines.append(track)
        box("Metal3", vss_x - 0.1, track - WIRE / 2, ends[channel] + 1.0, track + WIRE / 2)
        via3(vss_x, track)
low = min(lines + vss_tracks) - 0.2
high = max(lines + vss_tracks) + 0.2
box("Metal4", vss_x - WIRE / 2, low, vss_x + WIRE / 2, high)
for x in [x + PITCH / 2 for x in spines[:-1]]:
    box("Metal4", x - WIRE / 2, low, x + WIRE / 2, high)
    for track in lines:
        via3(x, track)

layout.write(out)
