# efpa_trim_bank layout

import pya

# Match the schematic's device sizes
UNIT_W = "5u"
UNIT_L = "5u"
SWITCH_W = "24u"
SWITCH_L = "0.45u"
SWITCH_NG = "4"
BIAS_W = 0.5
BIAS_L = "20u"
SHIFT_INV_P_W = "2u"
SHIFT_INV_N_W = "1u"
SHIFT_INV_L = "0.13u"
SHIFT_PULL_W = "8u"
SHIFT_LOAD_W = "1u"
SHIFT_BUF_N_W = "3u"
SHIFT_BUF_P_W = "6u"
SHIFT_OUT_N_W = "12u"
SHIFT_OUT_P_W = "12u"
SHIFT_HV_L = "0.45u"
TAP = "1u"

# Assign the units of one side, by row (bottom up) and by column from the axis outward
BITS = [
    [3, 2, 3, 2, 1],
    [3, 3, 0, 3, 3],
    [3, 2, 3, 2, 1],
]
# Order the switches of one side from the axis outward
SWITCH_BITS = [3, 3, 3, 3, 3, 3, 3, 3, 2, 2, 2, 2, 1, 1, 0]
# Order the level shifters from left to right
SLICE_BITS = [3, 2, 1, 0]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL = 25
VIAS = {  # size, space, lower enclosure, upper enclosure
    "Cont": (0.16, 0.18, 0.07, 0.05), "Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05), "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def um(value):
    return float(value.rstrip("u"))


layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("efpa_trim_bank")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, side=1):
    x1, x2 = sorted((snap(x1 * side), snap(x2 * side)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def label(metal, text, x, y, side=1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, LABEL)).insert(pya.DText(text, snap(x * side), snap(y)))


def cuts(name, x1, y1, x2, y2, side=1):
    """Fill a box with as many cuts as fit, centred."""
    size, space = VIAS[name][:2]
    across = max(1, int((x2 - x1 + space) // (size + space)))
    up = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - across * size - (across - 1) * space) / 2
    y0 = (y1 + y2 - up * size - (up - 1) * space) / 2
    for i in range(across):
        for j in range(up):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(name, x, y, x + size, y + size, side)


def via(name, x, y, across=1, up=1, side=1):
    """A cut array centred on (x, y) with its two metals."""
    size, space, below, above = VIAS[name]
    width, height = across * size + (across - 1) * space, up * size + (up - 1) * space
    cuts(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2, side)
    lower, upper = (METALS[CUTS.index(name)], METALS[CUTS.index(name) + 1]) if name != "Cont" else (None, "Metal1")
    for metal, margin in ((lower, below), (upper, above)):
        if metal:
            rect(metal, x - width / 2 - margin, y - height / 2 - margin, x + width / 2 + margin, y + height / 2 + margin, side)


def stack(x, y, low, high, across=1, up=1, side=1):
    """Vias from one metal up to another, centred on (x, y)."""
    for name in CUTS[METALS.index(low):METALS.index(high)]:
        via(name, x, y, across, up, side)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"no PCell {name} with {params}")
    return cell


def place(cell, x, y, side=1):
    if side > 0:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    else:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, snap(-x), snap(y))))


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name]))
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each_merged()), key=lambda box: box.left)


class Mos:
    """A MOS PCell's strips, gate fingers and size, read from the drawn device."""

    def __init__(self, name, w, l, ng="1"):
        self.cell = pcell(name, w=w, l=l, ng=ng)
        self.strips = [(box.left + box.right) / 2 for box in boxes(self.cell, "Metal1")]
        self.gates = [(box.left + box.right) / 2 for box in boxes(self.cell, "GatPoly")]
        self.length = um(l)
        active = pya.Region(self.cell.begin_shapes_rec(layer["Activ"])).bbox().to_dtype(layout.dbu)
        self.width, self.height = active.width(), active.height()


def gate_bar(device, x, y, side=1):
    """Join the gate fingers under the device and contact them; returns the M1 bar's centre."""
    half = max(0.15, device.length / 2)
    left, right = device.gates[0] - half, device.gates[-1] + half
    rect("GatPoly", x + left, y - 0.54, x + right, y - 0.18, side)
    for gate in device.gates:
        rect("Cont", x + gate - 0.08, y - 0.47, x + gate + 0.08, y - 0.31, side)
    rect("Metal1", x + device.gates[0] - 0.13, y - 0.52, x + device.gates[-1] + 0.13, y - 0.26, side)
    return x + (device.gates[0] + device.gates[-1]) / 2, y - 0.39


def strip_via(x, y, side=1):
    """Via1 on a device strip, with the strip widened around it."""
    rect("Metal1", x - 0.145, y - 0.2, x + 0.145, y + 0.2, side)
    via("Via1", x, y, side=side)


unit_w, unit_l = um(UNIT_W), um(UNIT_L)
pitch_x, pitch_y = unit_w + 2.0, unit_l + 2.0
rows, columns = len(BITS), len(BITS[0])
band = 2.0
plate = 0.6


def column_x(column):
    return pitch_x / 2 + column * pitch_x


def row_y(row):
    return row * pitch_y


# Place the capacitor array and its ring of dummies
unit = pcell("cmim", w=UNIT_W, l=UNIT_L)
frame_left, frame_right = -(column_x(columns) + unit_w / 2 + plate + band), column_x(columns) + unit_w / 2 + plate + band
frame_bottom, frame_top = row_y(-1) - unit_l / 2 - plate - band, row_y(rows) + unit_l / 2 + plate + band
inner_x = column_x(columns) - unit_w / 2 - plate
inner_bottom, inner_top = row_y(-1) + unit_l / 2 + plate, row_y(rows) - unit_l / 2 - plate

for side in (-1, 1):
    for row in range(-1, rows + 1):
        for column in range(columns + 1):
            dummy = row in (-1, rows) or column == columns
            x, y = column_x(column), row_y(row)
            place(unit, x - unit_w / 2, y - unit_l / 2, side)
            if not dummy:
                continue

            # Tie the dummy's top plate to its bottom plate outside the MIM
            if column == columns:
                edge = x + unit_w / 2 + plate + band / 2
                rect("TopMetal1", x, y - 1.0, edge + 0.63, y + 1.0, side)
                via("TopVia1", edge, y, side=side)
            else:
                outward = 1 if row == rows else -1
                edge = y + outward * (unit_l / 2 + plate + band / 2)
                rect("TopMetal1", x - 1.0, y, x + 1.0, edge + outward * 0.63, side)
                via("TopVia1", x, edge, side=side)

print(f"efpa_trim_bank: {2 * (rows + 2) * (columns + 1)} capacitor units of {UNIT_W} by {UNIT_L}, {2 * rows * columns} in use")

# Join the dummies' bottom plates into one ring on VSS
rect("Metal5", frame_left, frame_bottom, frame_right, inner_bottom)
rect("Metal5", frame_left, inner_top, frame_right, frame_top)
for side in (-1, 1):
    rect("Metal5", inner_x, frame_bottom, frame_right, frame_top, side)

# Strap the top plates on TopMetal2 to a drain bus outside the ring
drain_bus = frame_right + 0.4
for side, name in ((-1, "DRAIN_P"), (1, "DRAIN_N")):
    for row in range(rows):
        y = row_y(row)
        rect("TopMetal2", column_x(0) - 1.5, y - 1.5, drain_bus + 3.0, y + 1.5, side)
        for column in range(columns):
            cuts("TopVia2", column_x(column) - 0.45, y - 0.45, column_x(column) + 0.45, y + 0.45, side)
    rect("TopMetal2", drain_bus, row_y(0) - 1.5, drain_bus + 3.0, row_y(rows - 1) + 1.5, side)
    label("TopMetal2", name, drain_bus + 1.5, row_y(rows // 2), side)

# Take the bottom plates down to Metal4, one wire per bit and column
bus_pitch = 1.4
bus_top = frame_bottom - 1.7
bus_order = [3, 2, 1, 0]


def bus_y(bit):
    return bus_top - bus_order.index(bit) * bus_pitch


for side in (-1, 1):
    for column in range(columns):
        bits = sorted({BITS[row][column] for row in range(rows)})
        for track, bit in enumerate(bits):
            x = column_x(column) + (track - (len(bits) - 1) / 2) * 3.2
            highest = max(row for row in range(rows) if BITS[row][column] == bit)
            via_y = row_y(highest) - unit_l / 2 - 0.355
            rect("Metal4", x - 0.4, bus_y(bit) - 0.4, x + 0.4, via_y + 0.3, side)
            for row in range(rows):
                if BITS[row][column] == bit:
                    via("Via4", x, row_y(row) - unit_l / 2 - 0.355, across=2, side=side)
            via("Via3", x, bus_y(bit), across=2, side=side)

# Place the switch row under the buses
switch = Mos("nmosHV", SWITCH_W, SWITCH_L, SWITCH_NG)
switch_pitch = switch.width + 0.65
switch_x0 = 1.0
switch_top = bus_y(bus_order[-1]) - 0.4 - 2.8
switch_y = switch_top - switch.height
rail_y = switch_top + 0.25
tap_y = switch_top + 0.8
row_end = switch_x0 + (len(SWITCH_BITS) - 1) * switch_pitch + switch.width
gate_pitch = 1.2
gate_top = switch_y - 1.6


def gate_y(bit):
    return gate_top - bit * gate_pitch


for side in (-1, 1):
    for index, bit in enumerate(SWITCH_BITS):
        x = switch_x0 + index * switch_pitch
        place(switch.cell, x, switch_y, side)

        # Connect sources to the VSS rail and drains to their bit's bus
        for number, strip in enumerate(switch.strips):
            if number % 2 == 0:
                rect("Metal1", x + strip - 0.08, switch_top - 0.1, x + strip + 0.08, rail_y + 0.1, side)
            else:
                rect("Metal1", x + strip - 0.145, switch_y, x + strip + 0.145, switch_top, side)
                cuts("Via1", x + strip - 0.095, switch_y + 0.1, x + strip + 0.095, switch_top - 0.1, side)
                rect("Metal2", x + strip - 0.145, switch_y + 0.05, x + strip + 0.145, bus_y(bit) + 0.2, side)
                via("Via2", x + strip, bus_y(bit), side=side)

        # Take the gate down to its line
        bar_x, bar_y = gate_bar(switch, x, switch_y, side)
        via("Via1", bar_x, bar_y, side=side)
        rect("Metal2", bar_x - 0.145, gate_y(bit) - 0.2, bar_x + 0.145, bar_y + 0.145, side)
        via("Via2", bar_x, gate_y(bit), side=side)

rect("ThickGateOx", -(row_end + 0.27), switch_y - 0.9, row_end + 0.27, switch_top + 0.52)
rect("Metal1", -(row_end + 3.0), rail_y, row_end + 3.0, tap_y + 0.5)
place(pcell("ptap1", w=f"{2 * row_end:.2f}u", l="0.78u"), -row_end, tap_y)
label("Metal1", "VSS", 0, rail_y + 0.4)
print(f"efpa_trim_bank: {2 * len(SWITCH_BITS)} switches of {SWITCH_W}/{SWITCH_L}, {SWITCH_NG} fingers")

# Draw the level shifters, one slice per bit, under the gate lines
inv_p = Mos("pmos", SHIFT_INV_P_W, SHIFT_INV_L)
inv_n = Mos("nmos", SHIFT_INV_N_W, SHIFT_INV_L)
pull = Mos("nmosHV", SHIFT_PULL_W, SHIFT_HV_L)
load = Mos("pmosHV", SHIFT_LOAD_W, SHIFT_HV_L)
buf_n = Mos("nmosHV", SHIFT_BUF_N_W, SHIFT_HV_L)
buf_p = Mos("pmosHV", SHIFT_BUF_P_W, SHIFT_HV_L)
out_n = Mos("nmosHV", SHIFT_OUT_N_W, SHIFT_HV_L)
out_p = Mos("pmosHV", SHIFT_OUT_P_W, SHIFT_HV_L)
ntap = pcell("ntap1", w=TAP, l=TAP)
ptap = pcell("ptap1", w=TAP, l=TAP)
tap = um(TAP)

# List a slice's devices as (device, gap before it, strip nets, gate net)
SLICE = [
    ("ntap", 0.0, ["VDD_DRV"], None),
    (inv_p, 0.8, ["VDD_DRV", "inb"], "IN"),
    (inv_n, 1.2, ["VSS", "inb"], "IN"),
    ("ptap", 0.8, ["VSS"], None),
    (pull, 1.0, ["VSS", "a"], "IN"),
    (pull, 0.87, ["VSS", "b"], "inb"),
    (buf_n, 0.87, ["VSS", "bb"], "b"),
    (out_n, 0.87, ["VSS", "OUT"], "bb"),
    ("ntap", 1.27, ["VCAS"], None),
    (load, 1.0, ["VCAS", "a"], "b"),
    (load, 0.87, ["VCAS", "b"], "a"),
    (buf_p, 0.87, ["VCAS", "bb"], "b"),
    (out_p, 0.87, ["VCAS", "OUT"], "bb"),
]
UPPER = ["inb", "a", "b", "bb", "OUT", "VDD_DRV", "VCAS", "VSS"]
LOWER = ["IN", "inb", "a", "b", "bb"]
JOINS = ["inb", "a", "b", "bb"]
LOCAL = ["inb", "a", "b", "bb", "OUT"]
tallest = max(device.height for device, *_ in SLICE if isinstance(device, Mos))
track_pitch = 0.8
device_y = gate_y(3) - 0.3 - 0.7 - (len(UPPER) - 1) * track_pitch - 1.0 - tallest


def upper_y(net):
    return device_y + tallest + 1.0 + UPPER.index(net) * track_pitch


def lower_y(net):
    return device_y - 1.2 - LOWER.index(net) * track_pitch


# Space the devices of one slice, left to right
positions, x = [], 0.0
for device, gap, nets, gate in SLICE:
    x += gap
    positions.append(x)
    x += tap if isinstance(device, str) else device.width

# Name the slots that the joins and wells are drawn between
slot = {name: index for index, name in enumerate(
    ["vdd_tap", "inv_p", "inv_n", "vss_tap", "pull_a", "pull_b", "buf_n", "out_n", "cas_tap", "load_a", "load_b", "buf_p", "out_p"])}
cas_tap = positions[slot["cas_tap"]]
thick_left, thick_right = positions[slot["pull_a"]] - 0.35, positions[-1] + out_p.width + 0.62
slice_width = thick_right + 0.4
slice_pitch = slice_width + 1.0
rows_left = -(3 * slice_pitch + slice_width) / 2 + 0.4
join_offsets = {
    "inb": (positions[slot["vss_tap"]] + tap + positions[slot["pull_a"]]) / 2,
    "a": (positions[slot["out_n"]] + out_n.width + positions[slot["cas_tap"]]) / 2,
    "b": (positions[slot["cas_tap"]] + tap + positions[slot["load_a"]]) / 2,
    "bb": (positions[slot["pull_b"]] + pull.width + positions[slot["buf_n"]]) / 2,
}
output_offset = (positions[slot["buf_p"]] + buf_p.width + positions[slot["out_p"]]) / 2
input_offset = (positions[slot["inv_p"]] + inv_p.width + positions[slot["inv_n"]]) / 2
rows_right = rows_left + 3 * slice_pitch + slice_width - 0.4

# Scale each bit's bias resistor in width with its unit count
biases = {bit: pcell("rppd", w=f"{BIAS_W * (1 << bit):g}u", l=BIAS_L, b="0") for bit in range(4)}
ends = {bit: sorted(boxes(cell, "Metal1"), key=lambda box: box.bottom) for bit, cell in biases.items()}
bias_y = bus_top + 0.4 - ends[0][-1].top
bias_x0 = max(rows_right + 1.5, row_end + 4.0)
pa_y = min(lower_y(LOWER[-1]) - 1.2, bias_y + ends[0][0].bottom - 1.0)
outputs = []

for number, bit in enumerate(SLICE_BITS):
    origin = rows_left + number * slice_pitch
    spans = {net: [] for net in LOCAL + ["lower " + net for net in LOWER]}
    for (device, gap, nets, gate), x in zip(SLICE, positions):
        x += origin
        if isinstance(device, str):
            place(ntap if device == "ntap" else ptap, x, device_y)
            centre = x + tap / 2
            rect("Metal1", centre - 0.15, device_y + tap - 0.1, centre + 0.15, upper_y(nets[0]))
            strip_via(centre, upper_y(nets[0]))
            continue
        place(device.cell, x, device_y)

        # Run strips up to their tracks and the gate down to its track
        for strip, net in zip(device.strips, nets):
            rect("Metal1", x + strip - 0.08, device_y + device.height - 0.1, x + strip + 0.08, upper_y(net))
            strip_via(x + strip, upper_y(net))
            if net in spans:
                spans[net].append(x + strip)
        bar_x, bar_y = gate_bar(device, x, device_y)
        rect("Metal1", bar_x - 0.13, lower_y(gate), bar_x + 0.13, bar_y)
        strip_via(bar_x, lower_y(gate))
        spans["lower " + gate].append(bar_x)

    # Join the nets that are both drains and gates
    for net in JOINS:
        join_x = origin + join_offsets[net]
        spans[net].append(join_x)
        spans["lower " + net].append(join_x)
        rect("Metal3", join_x - 0.145, lower_y(net), join_x + 0.145, upper_y(net))
        via("Via2", join_x, upper_y(net))
        via("Via2", join_x, lower_y(net))

    # Take the output up to the gate line on Metal4
    output_x = origin + output_offset
    spans["OUT"].append(output_x)
    stack(output_x, upper_y("OUT"), "Metal2", "Metal4")
    rect("Metal3", output_x - 0.145, upper_y("OUT") - 0.3, output_x + 0.145, upper_y("OUT") + 0.3)
    rect("Metal4", output_x - 0.145, upper_y("OUT"), output_x + 0.145, gate_y(bit))
    via("Via3", output_x, gate_y(bit))
    outputs.append(output_x)

    # Bring the code input to the bottom edge on Metal3
    input_x = origin + input_offset
    spans["lower IN"].append(input_x)
    via("Via2", input_x, lower_y("IN"))
    rect("Metal3", input_x - 0.145, pa_y - 1.2, input_x + 0.145, lower_y("IN"))
    label("Metal3", f"CODE{bit}", input_x, pa_y - 1.0)

    # Draw the local tracks
    for key, xs in spans.items():
        y = lower_y(key[6:]) if key.startswith("lower ") else upper_y(key)
        rect("Metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    # Draw wells and thick oxide
    rect("NWell", origin - 0.4, device_y - 0.4, origin + positions[slot["inv_p"]] + inv_p.width + 0.31, device_y + max(inv_p.height, tap) + 0.4)
    rect("NWell", origin + cas_tap - 0.62, device_y - 0.62, origin + thick_right, device_y + tallest + 0.62)
    rect("ThickGateOx", origin + thick_left, device_y - 0.9, origin + thick_right, device_y + tallest + 0.62)

print(f"efpa_trim_bank: {len(SLICE_BITS)} level shifters")

# Run the rails along the slices
for net in ("VDD_DRV", "VCAS", "VSS"):
    rect("Metal2", rows_left - 0.4, upper_y(net) - 0.2, rows_right, upper_y(net) + 0.2)
label("Metal2", "VDD_DRV", 0, upper_y("VDD_DRV"))
label("Metal2", "VCAS", 0, upper_y("VCAS"))

# Draw the gate lines that both sides share
line_end = max(row_end, max(abs(x) for x in outputs)) + 0.5
for bit in range(4):
    rect("Metal3", -line_end, gate_y(bit) - 0.3, line_end, gate_y(bit) + 0.3)
    label("Metal3", f"gate{bit}", 0, gate_y(bit))

# Place the bias resistors at both ends
for side, prefix in ((-1, "botp"), (1, "botn")):
    x = bias_x0
    for bit in bus_order:
        cell = biases[bit]
        place(cell, x, bias_y, side)
        top_x, top_y = x + ends[bit][-1].center().x, bias_y + ends[bit][-1].center().y
        bottom_y = bias_y + ends[bit][0].center().y
        across = 1 << bit
        half = (across * 0.19 + (across - 1) * 0.22) / 2 + 0.05
        via("Via1", top_x, top_y, across=across, side=side)
        rect("Metal2", top_x - half, min(top_y, bus_y(bit)) - 0.145, top_x + half, max(top_y, bus_y(bit)) + 0.145, side)
        via("Via2", top_x, bus_y(bit), across=across, side=side)
        via("Via1", top_x, bottom_y, across=across, side=side)
        rect("Metal2", top_x - half, pa_y, top_x + half, bottom_y + 0.145, side)
        x += cell.dbbox().width() + 1.0

        # Run the bottom-plate bus from the axis to the resistor
        rect("Metal3", 0.8, bus_y(bit) - 0.4, top_x + 0.4, bus_y(bit) + 0.4, side)
        label("Metal3", f"{prefix}{bit}", column_x(0), bus_y(bit), side)

rect("Metal2", -(x + 1.0), pa_y - 0.4, x + 1.0, pa_y + 0.4)
print(f"efpa_trim_bank: {2 * len(bus_order)} bias resistors of {BIAS_L} scaled from {BIAS_W}u wide a unit")
label("Metal2", "VDD_PA", 0, pa_y)

# Tie the ring and the shifter ground to the switch row's VSS rail
strap_x = row_end + 2.25
ring_x = frame_right - 1.0
for side in (-1, 1):
    rect("Metal4", strap_x - 0.75, tap_y - 0.5, strap_x + 0.75, frame_bottom + 1.8, side)
    rect("Metal4", min(strap_x, ring_x) - 0.75, frame_bottom + 0.2, max(strap_x, ring_x) + 0.75, frame_bottom + 1.8, side)
    via("Via4", ring_x, frame_bottom + 1.0, across=3, up=3, side=side)
    stack(strap_x, tap_y, "Metal1", "Metal4", across=2, up=2, side=side)
    rect("Metal2", strap_x - 0.3, upper_y("VSS") - 0.2, strap_x + 0.3, tap_y, side)
    rect("Metal2", rows_right - 1.0, upper_y("VSS") - 0.2, max(rows_right, strap_x + 0.3), upper_y("VSS") + 0.2, side)

layout.write(out)
print(f"efpa_trim_bank: wrote {out}")
