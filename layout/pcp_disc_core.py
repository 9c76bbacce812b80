import sys

import gdstk

# SIZES
PAIR = dict(w=36, l=0.15, nf=6)
CASCODE = dict(w=4, l=0.15, nf=2)
FIXED_LOAD = dict(w=12, l=2, nf=6)
CONTROL_LOAD = dict(w=0.84, l=0.5)
LOAD_RESISTOR = dict(w=0.35, l=27.5)
STORAGE_CAP = dict(w=22.2, l=22.2)
INNER_SWITCH = dict(w=2, l=0.15)
OUTER_SWITCH = dict(w=1, l=0.15)
PARK_SWITCH = dict(w=1, l=0.15)
INPUT_SWITCH = dict(w=2, l=0.15)
PLATE_SWITCH = dict(w=1, l=0.15)  # outer plate to vssa and to vth

# LAYERS
NWELL, DNWELL = (64, 20), (64, 18)
DIFF, TAP, POLY = (65, 20), (65, 44), (66, 20)
LICON, NPC, NSDM, PSDM = (66, 44), (95, 20), (93, 44), (94, 20)
LI, MCON, MET1, VIA1 = (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4 = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, RPM, POLYRES = (89, 44), (86, 20), (66, 13)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

cell = gdstk.Cell("pcp_disc_core")


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(layer, x, y, width, height):
    rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def array(start, end, size, pitch):
    """Centres of as many cuts as fit between start and end, centred."""
    count = max(1, int((end - start - size) / pitch + 1e-9) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# CONTACTS AND VIAS
def via1(x, y):
    box(VIA1, x, y, 0.15, 0.15)
    box(MET1, x, y, 0.26, 0.32)
    box(MET2, x, y, 0.32, 0.26)


def via2(x, y):
    box(VIA2, x, y, 0.2, 0.2)
    box(MET2, x, y, 0.37, 0.37)
    box(MET3, x, y, 0.5, 0.5)


def via3(x, y):
    box(VIA3, x, y, 0.2, 0.2)
    box(MET3, x, y, 0.5, 0.5)
    box(MET4, x, y, 0.5, 0.5)


def stack(x, y, top):
    via1(x, y)
    if top >= 3:
        via2(x, y)
    if top >= 4:
        via3(x, y)


def poly_pad(x, y, width=0.33):
    box(POLY, x, y, width, 0.33)
    box(LICON, x, y, 0.17, 0.17)
    box(NPC, x, y, 0.37, 0.37)
    box(LI, x, y, 0.33, 0.33)
    box(MCON, x, y, 0.17, 0.17)
    box(MET1, x, y, 0.29, 0.29)


def hline(layer, x0, x1, y, width=0.3):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def vline(layer, x, y0, y1, width=0.23):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


def tap_strip(x0, x1, y, ntype=False):
    rect(TAP, x0, y - 0.205, x1, y + 0.205)
    rect(NSDM if ntype else PSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    for x in array(x0 + 0.06, x1 - 0.06, 0.17, 0.34):
        box(LICON, x, y, 0.17, 0.17)
    rect(LI, x0, y - 0.165, x1, y + 0.165)
    for x in array(x0 + 0.06, x1 - 0.06, 0.17, 0.36):
        box(MCON, x, y, 0.17, 0.17)
    rect(MET1, x0, y - 0.145, x1, y + 0.145)


# MOS FINGER ROW
def fingers(x0, y0, w, l, count, pmos=False):
    """Diffusion with count gates of length l; every diffusion column contacted up to a met1 stripe.
    Returns the column centres and the gates' left edges."""
    columns, gates = [x0 + 0.145], []
    for _ in range(count):
        gates.append(columns[-1] + 0.165)
        columns.append(gates[-1] + l + 0.165)
    x1 = columns[-1] + 0.145
    rect(DIFF, x0, y0, x1, y0 + w)
    rect(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    for gate in gates:
        rect(POLY, gate, y0 - 0.13, gate + l, y0 + w + 0.13)
    cuts = array(y0 + 0.06, y0 + w - 0.06, 0.17, 0.34)
    bottom, top = cuts[0] - 0.165, cuts[-1] + 0.165
    vias = array(bottom, top, 0.17, 0.36)
    for x in columns:
        for y in cuts:
            box(LICON, x, y, 0.17, 0.17)
        rect(LI, x - 0.085, bottom, x + 0.085, top)
        for y in vias:
            box(MCON, x, y, 0.17, 0.17)
        rect(MET1, x - 0.115, vias[0] - 0.145, x + 0.115, vias[-1] + 0.145)
    return columns, gates


def gate_bar(gates, l, y, pad_x):
    """Poly bar at height y joining the given gates to a contacted pad at pad_x."""
    left, right = min(gates + [pad_x - 0.165]), max([g + l for g in gates] + [pad_x + 0.165])
    rect(POLY, left, y - 0.165, right, y + 0.165)
    poly_pad(pad_x, y)


def extend_gates(gates, l, y0, y1):
    for gate in gates:
        rect(POLY, gate, y0, gate + l, y1)


def switch(x0, y_top, size, nets, pad_side):
    """Single-gate nfet with its diffusion top at y_top and its gate pad beyond one end, above the row."""
    w, l = size["w"], size["l"]
    columns, gates = fingers(x0, y_top - w, w, l, 1)
    bar = y_top + 0.415
    pad = x0 - 0.465 if pad_side == "left" else columns[-1] + 0.61
    extend_gates(gates, l, y_top, bar)
    gate_bar(gates, l, bar, pad)
    return dict(zip(nets, columns)), (pad, bar)


def mirror_switch(x_inner, y_top, size, nets, side):
    """A switch whose first net sits at x_inner; the device grows away from the axis on its side.
    Its pad is on the outer end."""
    w, l = size["w"], size["l"]
    width = 0.29 + l + 0.33
    if side > 0:
        where, pad = switch(x_inner - 0.145, y_top, size, nets, "right")
    else:
        where, pad = switch(x_inner + 0.145 - width, y_top, size, nets[::-1], "left")
    return where, pad


# STORAGE CAPACITOR
def mim(x0, y0, w, l):
    rect(CAPM, x0, y0, x0 + w, y0 + l)
    rect(MET3, x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    rect(MET4, x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    for x in array(x0 + 0.14, x0 + w - 0.14, 0.2, 0.4):
        for y in array(y0 + 0.14, y0 + l - 0.14, 0.2, 0.4):
            box(VIA3, x, y, 0.2, 0.2)


# LOAD RESISTOR
def resistor(x, y0, w, l):
    """Vertical res_high_po with its body from y0 to y0 + l; returns the two head centres."""
    head = 2.08
    rect(POLY, x - w / 2, y0 - head, x + w / 2, y0 + l + head)
    rect(POLYRES, x - w / 2, y0, x + w / 2, y0 + l)
    rect(RPM, x - w / 2 - 0.46, y0 - head - 0.2, x + w / 2 + 0.46, y0 + l + head + 0.2)
    rect(PSDM, x - w / 2 - 0.46, y0 - head - 0.2, x + w / 2 + 0.46, y0 + l + head + 0.2)
    rect(NPC, x - w / 2 - 0.095, y0 - head - 0.095, x + w / 2 + 0.095, y0 + l + head + 0.095)
    heads = []
    for start, end in ((y0 - 2.0, y0), (y0 + l, y0 + l + 2.0)):
        rect(LICON, x - 0.095, start, x + 0.095, end)
        rect(LI, x - w / 2, start - 0.08, x + w / 2, end + 0.08)
        vias = array(start - 0.08, end + 0.08, 0.17, 0.36)
        for y in vias:
            box(MCON, x, y, 0.17, 0.17)
        rect(MET1, x - 0.125, vias[0] - 0.145, x + 0.125, vias[-1] + 0.145)
        heads.append((start + end) / 2)
    return heads


# FLOORPLAN
# Rows from the bottom: pfet loads, cascodes, the input pair in its isolated p-well,
# the T-switches with the outer-plate switches, and the storage capacitors.
y_ntap, y_cmfb, y_load = 0.6, 1.2, 2.0
y_out, y_reference, y_cascode = 4.4, 4.985, 5.4
y_cascode_tap, y_cascode_strap = 6.4, 7.9
y_tail_tap, y_drain_plus, y_drain_minus, y_pair = 10.9, 11.6, 12.2, 12.9
y_ring_tap = 18.8
y_switch_tap, y_vb, y_middle, y_switch_top = 20.5, 21.3, 21.9, 23.5
y_az_fb, y_az_fb_b, y_az_ref, y_common = 24.6, 25.2, 25.8, 26.6
y_cap = 27.5
x_plate_wire = 7.4  # inner-plate wires, one each side of the axis
x_resistor = 25.0
x_cascode = 7.5

# LOADS
fixed_finger = FIXED_LOAD["w"] / FIXED_LOAD["nf"]
count = 2 * FIXED_LOAD["nf"]
width = 0.29 + count * (FIXED_LOAD["l"] + 0.33)
x_fixed = -width / 2
columns, gates = fingers(x_fixed, y_load, fixed_finger, FIXED_LOAD["l"], count, pmos=True)
bar = y_load - 0.415
extend_gates(gates, FIXED_LOAD["l"], bar, y_load)
for pad in (x_fixed - 0.465, columns[-1] + 0.61):
    gate_bar(gates, FIXED_LOAD["l"], bar, pad)
label(MET1, "vbp", x_fixed - 0.465, bar)
half = FIXED_LOAD["nf"]
for index, x in enumerate(columns):
    if index % 2 == 0:
        vline(MET1, x, y_ntap, y_load + 0.2)
    else:
        vline(MET1, x, y_load + 1, y_out)
        via1(x, y_out)

control_width = 0.29 + CONTROL_LOAD["l"] + 0.33
x_control = x_fixed - 1.23 - control_width
control_pads = []
for side in (-1, 1):
    x0 = x_control if side < 0 else -x_control - control_width
    top = y_load + fixed_finger
    columns, gates = fingers(x0, top - CONTROL_LOAD["w"], CONTROL_LOAD["w"], CONTROL_LOAD["l"], 1, pmos=True)
    supply, output = (columns[0], columns[1]) if side < 0 else (columns[1], columns[0])
    vline(MET1, supply, y_ntap, top - 0.3)
    vline(MET1, output, top - 0.5, y_out)
    via1(output, y_out)
    centre = gates[0] + CONTROL_LOAD["l"] / 2
    extend_gates(gates, CONTROL_LOAD["l"], y_cmfb, top - CONTROL_LOAD["w"])
    poly_pad(centre, y_cmfb, CONTROL_LOAD["l"])
    via1(centre, y_cmfb)
    control_pads.append(centre)
hline(MET2, control_pads[0], control_pads[1], y_cmfb)
label(MET2, "cmfb", 0, y_cmfb)

well_edge = -x_control + 0.5
rect(NWELL, -well_edge, 0.0, well_edge, y_load + fixed_finger + 0.5)
tap_strip(-well_edge + 0.3, well_edge - 0.3, y_ntap, ntype=True)
label(MET1, "vdda", 0, y_ntap)

# LOAD RESISTORS
for side, net in ((-1, "out_minus"), (1, "out_plus")):
    bottom, top = resistor(side * x_resistor, y_out + 0.6, LOAD_RESISTOR["w"], LOAD_RESISTOR["l"])
    via1(side * x_resistor, y_out)
    hline(MET2, side * x_resistor, side * 0.3, y_out)
    label(MET2, net, side * 20, y_out)
    jog = side * (x_resistor + 0.8)
    hline(MET1, side * x_resistor, jog, top, 0.29)
    vline(MET1, jog, y_common, top + 0.145)
    via1(jog, y_common)
hline(MET2, -x_resistor - 0.8, x_resistor + 0.8, y_common)
label(MET2, "common", 0, y_common)

# CASCODES
# drain_minus on both ends and the output in the middle keeps the output's junction small
cascode_finger = CASCODE["w"] / CASCODE["nf"]
cascode_width = 0.29 + CASCODE["nf"] * (CASCODE["l"] + 0.33)
reference_pads = []
for side in (-1, 1):
    centre = side * x_cascode
    x0 = centre - cascode_width / 2
    columns, gates = fingers(x0, y_cascode, cascode_finger, CASCODE["l"], CASCODE["nf"])
    bar = y_reference
    pad = x0 - 0.465 if side < 0 else columns[-1] + 0.61
    extend_gates(gates, CASCODE["l"], bar, y_cascode)
    gate_bar(gates, CASCODE["l"], bar, pad)
    via1(pad, bar)
    reference_pads.append(pad)
    for index, x in enumerate(columns):
        if index % 2:
            vline(MET1, x, y_out, y_cascode + 0.3)
            via1(x, y_out)
        else:
            vline(MET1, x, y_cascode + 1, y_cascode_strap)
            via1(x, y_cascode_strap)
    hline(MET2, columns[0], columns[-1], y_cascode_strap, 0.37)
    via2(centre, y_cascode_strap)
    vline(MET3, centre, y_cascode_strap, y_drain_minus if side < 0 else y_drain_plus, 0.5)
hline(MET2, reference_pads[0], reference_pads[1], y_reference)
label(MET2, "reference", 0, y_reference)
tap_strip(-5.9, 5.9, y_cascode_tap)

# INPUT PAIR
# Each device is drawn as 2 nf fingers of half width in units of two (source, drain, source),
# ordered ABBA ABBA ABBA, so both ends of the row are sources and the end dummies are fully tied to tail.
units = 2 * PAIR["nf"]
order = ("ABBA" * units)[:units]
pair_finger = PAIR["w"] / (2 * PAIR["nf"])
gate_count = 2 * units + 2
pair_width = 0.29 + gate_count * (PAIR["l"] + 0.33)
x_pair = -pair_width / 2
columns, gates = fingers(x_pair, y_pair, pair_finger, PAIR["l"], gate_count)
y_top = y_pair + pair_finger

nets = ["tail"]
for unit in order:
    nets += ["tail", "drain_minus" if unit == "A" else "drain_plus"]
nets += ["tail", "tail"]
for x, net in zip(columns, nets):
    if net == "tail":
        vline(MET1, x, y_tail_tap, y_pair + 0.3)
    else:
        y = y_drain_minus if net == "drain_minus" else y_drain_plus
        vline(MET1, x, y, y_pair + 0.3)
        via1(x, y)
hline(MET2, -x_cascode, max(x for x, n in zip(columns, nets) if n == "drain_minus"), y_drain_minus)
hline(MET2, min(x for x, n in zip(columns, nets) if n == "drain_plus"), x_cascode, y_drain_plus)
via2(-x_cascode, y_drain_minus)
via2(x_cascode, y_drain_plus)

# dummies: gate tied to the tail columns beside it by li under the row
for dummy, (left, right) in ((0, (0, 1)), (gate_count - 1, (gate_count - 1, gate_count))):
    centre = gates[dummy] + PAIR["l"] / 2
    y = y_pair - 0.3
    extend_gates([gates[dummy]], PAIR["l"], y, y_pair)
    box(POLY, centre, y, 0.33, 0.33)
    box(LICON, centre, y, 0.17, 0.17)
    box(NPC, centre, y, 0.37, 0.37)
    rect(LI, columns[left] - 0.085, y - 0.085, columns[right] + 0.085, y + 0.085)
    for column in (left, right):
        rect(LI, columns[column] - 0.085, y - 0.085, columns[column] + 0.085, y_pair + 0.3)

# gates: A units on a contacted bar just above the row, B units on a second bar above it
level = {"A": y_top + 0.415, "B": y_top + 1.165}
for index, unit in enumerate(order):
    first = 1 + 2 * index
    pair_gates = [gates[first], gates[first + 1]]
    extend_gates(pair_gates, PAIR["l"], y_top, level[unit] + 0.165)
    rect(POLY, pair_gates[0], level[unit] - 0.165, pair_gates[1] + PAIR["l"], level[unit] + 0.165)
    x = columns[first + 1]
    box(LICON, x, level[unit], 0.17, 0.17)
    box(NPC, x, level[unit], 0.37, 0.37)
    box(LI, x, level[unit], 0.33, 0.33)
    box(MCON, x, level[unit], 0.17, 0.17)
y_land = (level["A"] + level["B"]) / 2
hline(MET1, -x_plate_wire - 0.115, x_plate_wire - 0.6, level["A"], 0.29)
hline(MET1, -x_plate_wire + 0.6, x_plate_wire + 0.115, level["B"], 0.29)
vline(MET1, -x_plate_wire, level["A"], y_land + 0.16, 0.32)
vline(MET1, x_plate_wire, y_land - 0.16, level["B"], 0.32)

tap_strip(-6.5, 6.5, y_tail_tap)
label(MET1, "tail", 0, y_tail_tap)

# isolated p-well: deep n-well with an n-well ring on vdda
inner_x, inner_bottom, inner_top = 8.0, y_tail_tap - 0.7, 18.0
rect(DNWELL, -inner_x - 1.1, inner_bottom - 1.1, inner_x + 1.1, inner_top + 1.1)
outer = (-inner_x - 1.55, inner_bottom - 1.55, inner_x + 1.55, inner_top + 1.55)
rect(NWELL, outer[0], outer[1], outer[2], inner_bottom)
rect(NWELL, outer[0], inner_top, outer[2], outer[3])
rect(NWELL, outer[0], inner_bottom, -inner_x, inner_top)
rect(NWELL, inner_x, inner_bottom, outer[2], inner_top)
tap_strip(-inner_x - 0.9, inner_x + 0.9, y_ring_tap, ntype=True)
for side in (-1, 1):
    x = side * 8.6
    stack(x, y_ring_tap, 3)
    stack(x, y_ntap, 3)
    vline(MET3, x, y_ntap, y_ring_tap, 0.5)

# SWITCHES
# Both T-switches are one drawing mirrored about the axis: inner switch at the plate wire,
# then the outer switch, then the parking switch.
tap_strip(-17.0, 17.0, y_switch_tap)
label(MET1, "vssa", 0, y_switch_tap)
stack(0, y_switch_tap, 3)
stack(0, y_cascode_tap, 3)
vline(MET3, 0, y_cascode_tap, y_switch_tap, 0.5)

for side, plate, middle, outer_net in ((-1, "plus", "bl_middle", "vb"), (1, "minus", "fb_middle", "feedback")):
    x = side * x_plate_wire
    inner, inner_pad = mirror_switch(x, y_switch_top, INNER_SWITCH, [plate, middle], side)
    x_next = inner_pad[0] + side * (0.165 + 0.345 + 0.145)
    outer_switch, outer_pad = mirror_switch(x_next, y_switch_top, OUTER_SWITCH, [middle, outer_net], side)
    x_next = outer_pad[0] + side * (0.165 + 0.345 + 0.145)
    park, park_pad = mirror_switch(x_next, y_switch_top, PARK_SWITCH, [middle, "vb"], side)

    middles = [inner[middle], outer_switch[middle], park[middle]]
    for column in middles:
        vline(MET1, column, y_middle, y_switch_top - 0.5)
        via1(column, y_middle)
    hline(MET2, min(middles), max(middles), y_middle)
    for column in ([outer_switch["vb"]] if outer_net == "vb" else []) + [park["vb"]]:
        vline(MET1, column, y_vb, y_switch_top - 0.5)
        via1(column, y_vb)
    if outer_net == "feedback":
        label(MET1, "feedback", outer_switch["feedback"], y_switch_top - 0.5)

    for pad, line in ((inner_pad, y_az_fb), (outer_pad, y_az_fb), (park_pad, y_az_fb_b)):
        vline(MET1, pad[0], pad[1], line)
        via1(pad[0], line)

    stack(inner[plate], y_switch_top - 1.0, 3)
    stack(x, y_land, 3)
    vline(MET3, x, y_land, y_cap + 0.3, 0.5)
    label(MET3, plate, x, y_cap - 0.5)
    if side < 0:
        hline(MET2, park["vb"], -park["vb"], y_vb)
        hline(MET2, park_pad[0], -park_pad[0], y_az_fb_b)
        hline(MET2, outer_pad[0], -outer_pad[0], y_az_fb)
label(MET2, "vb", 0, y_vb)
label(MET2, "az_fb", 0, y_az_fb)
label(MET2, "az_fb_b", 0, y_az_fb_b)

# outer-plate switches: inp to vssa on the left; the outer plate to vssa or vth on the right
x_chain = 13.3
columns, gates = fingers(x_chain, y_switch_top - PLATE_SWITCH["w"], PLATE_SWITCH["w"], PLATE_SWITCH["l"], 2)
bar = y_switch_top + 0.415
extend_gates(gates, PLATE_SWITCH["l"], y_switch_top, bar)
gate_bar([gates[0]], PLATE_SWITCH["l"], bar, x_chain - 0.465)
gate_bar([gates[1]], PLATE_SWITCH["l"], bar, columns[-1] + 0.61)
label(MET1, "az_ref_b", columns[-1] + 0.61, bar)
label(MET1, "vth", columns[2], y_switch_top - 0.5)
vline(MET1, columns[0], y_switch_tap, y_switch_top - 0.5)
vline(MET1, columns[1], y_switch_top - 0.5, y_az_fb)
stack(columns[1], y_az_fb, 4)
vline(MET4, columns[1], y_az_fb, y_cap + 0.3, 0.5)
ref_right = x_chain - 0.465

x0 = -x_chain - (0.29 + INPUT_SWITCH["l"] + 0.33)
columns, gates = fingers(x0, y_switch_top - INPUT_SWITCH["w"], INPUT_SWITCH["w"], INPUT_SWITCH["l"], 1)
extend_gates(gates, INPUT_SWITCH["l"], y_switch_top, bar)
gate_bar(gates, INPUT_SWITCH["l"], bar, -ref_right)
vline(MET1, columns[1], y_switch_tap, y_switch_top - 0.5)
vline(MET1, columns[0], y_switch_top - 0.5, y_az_fb)
stack(columns[0], y_az_fb, 4)
vline(MET4, columns[0], y_az_fb, y_cap + 0.3, 0.5)
label(MET1, "inp", columns[0], y_switch_top - 0.5)
for x in (-ref_right, ref_right):
    vline(MET1, x, bar, y_az_ref)
    via1(x, y_az_ref)
hline(MET2, -ref_right, ref_right, y_az_ref)
label(MET2, "az_ref", 0, y_az_ref)

# STORAGE CAPACITORS
gap = 1.8
mim(-gap / 2 - STORAGE_CAP["w"], y_cap, STORAGE_CAP["w"], STORAGE_CAP["l"])
mim(gap / 2, y_cap, STORAGE_CAP["w"], STORAGE_CAP["l"])

library = gdstk.Library("pcp_disc_core", unit=1e-6, precision=5e-9)
library.add(cell)
library.write_gds(sys.argv[1])
