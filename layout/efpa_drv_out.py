# efpa_drv_out layout

import math
import pya

# Device sizes in um, as in the schematic
PMOS_WIDTH = 628.0
PMOS_FINGERS = 157
NMOS_WIDTH = 240.0
NMOS_FINGERS = 60
LENGTH = 0.13

# Fingers in one row. The PMOS block must stay within 20 um of its tap (LU.a).
PMOS_ROW_FINGERS = 79
NMOS_ROW_FINGERS = 60

# Floorplan, in um
ROW_PITCH = 5.0
BLOCK_GAP = 2.0
SPINE = (-1.6, -0.8)
OUTER_EDGE = -2.4
INNER_GAP = 1.5
STRIPE_WIDTH = 2.0
STRIPE_SPACE = 1.2
SOURCE_BAND = (-0.31, 1.73)
DRAIN_BAND = (2.03, 4.06)
BUS_EXTRA = 4.0
GATE_TOP_EXTRA = 2.0

# Kit rules used below, in um
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Via1": (0.22, 0.29), "Via2": (0.22, 0.29), "Via3": (0.22, 0.29), "Via4": (0.22, 0.29),
             "TopVia1": (0.42, 0.42)}
TOP_MARGIN = 0.42
CUT_MARGIN = 0.06
FINGER_PITCH = 0.51

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT_LAYERS = {"Metal2": (10, 25), "Metal3": (30, 25)}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("efpa_drv_out")
side = layout.create_cell("efpa_drv_out_side")


def layer(name):
    return layout.layer(*LAYERS[name])


def um(value):
    return f"{value:.4g}u"


def box(x1, y1, x2, y2):
    return pya.DBox(x1, y1, x2, y2)


def region(*boxes):
    result = pya.Region()
    for each in boxes:
        result.insert(each.to_itype(layout.dbu))
    return result.merged()


def cut_fill(area, cut, margin=CUT_MARGIN):
    """Cuts on a grid, closer across than along, wherever a cut with its margin fits inside area."""
    size = CUT[cut]
    pitch_x, pitch_y = (size + space for space in CUT_SPACE[cut])
    reach = size / 2
    inner = area.sized(-int(round(margin / layout.dbu)))
    candidates = pya.Region()
    for polygon in area.each():
        bounds = polygon.bbox().to_dtype(layout.dbu)
        for i in range(math.floor(bounds.left / pitch_x), math.ceil(bounds.right / pitch_x) + 1):
            for j in range(math.floor(bounds.bottom / pitch_y), math.ceil(bounds.top / pitch_y) + 1):
                x, y = i * pitch_x, j * pitch_y
                candidates.insert(box(x - reach, y - reach, x + reach, y + reach).to_itype(layout.dbu))
    return candidates.inside(inner)


def draw(cell, name, shapes):
    cell.shapes(layer(name)).insert(shapes)


def row_sizes(fingers, per_row):
    rows = [per_row] * (fingers // per_row)
    if fingers % per_row:
        rows.append(fingers % per_row)
    return rows


def row_length(fingers):
    return 0.3 + FINGER_PITCH * fingers


# Place the rows, NMOS at the bottom and PMOS above
nmos_rows = row_sizes(NMOS_FINGERS, NMOS_ROW_FINGERS)
pmos_rows = row_sizes(PMOS_FINGERS, PMOS_ROW_FINGERS)
rows = []
for index, fingers in enumerate(nmos_rows):
    rows.append(("nmos", fingers, index * ROW_PITCH))
pmos_bottom = len(nmos_rows) * ROW_PITCH + BLOCK_GAP
for index, fingers in enumerate(pmos_rows):
    rows.append(("pmos", fingers, pmos_bottom + index * ROW_PITCH))

# Check the finger width, since the kit's PCells draw broken fingers off a 10 nm grid
finger_width = {"nmos": NMOS_WIDTH / NMOS_FINGERS, "pmos": PMOS_WIDTH / PMOS_FINGERS}
for kind, width in finger_width.items():
    if width < 0.3 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"{kind} finger of {width:g} um is under 0.3 um or off the 10 nm grid")

# Create each row size once
variants = {}
for kind, fingers, y in rows:
    key = (kind, fingers)
    if key not in variants:
        variants[key] = layout.create_cell(kind, "SG13_dev", {
            "w": um(finger_width[kind] * fingers), "l": um(LENGTH), "ng": str(fingers)})
    side.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(0, y)))

top_nmos = rows[len(nmos_rows) - 1][2]
top_pmos = rows[-1][2]
nmos_length = max(row_length(fingers) for fingers in nmos_rows)
pmos_length = max(row_length(fingers) for fingers in pmos_rows)
widest = max(nmos_length, pmos_length)
axis = widest + INNER_GAP

# Collect metal by net
nets = {net: {"Metal1": pya.Region(), "Metal2": pya.Region(), "Metal3": pya.Region()}
        for net in ("PRE", "GATE", "VDD_DRV", "VSS")}

# Strap the fingers of every row
# Via1 sits on short patches instead of widened strips. This keeps the kit's 0.35 um drain to
# source spacing, because Metal1 coupling between the strips is most of the output's wiring capacitance.
# The PMOS rows take their sources on the upper band, so that each block's outer row has its supply band
# next to its supply bus and the inner rows their output band next to the gate bus.
BANDS = {"nmos": (SOURCE_BAND, DRAIN_BAND), "pmos": (DRAIN_BAND, SOURCE_BAND)}
for kind, fingers, y in rows:
    length = row_length(fingers)
    supply = "VDD_DRV" if kind == "pmos" else "VSS"
    supply_band, output_band = BANDS[kind]
    patches = pya.Region()
    vias = pya.Region()
    for strip in range(fingers + 1):
        center = 0.15 + FINGER_PITCH * strip
        band = supply_band if strip % 2 == 0 else output_band
        count = math.floor((band[1] - band[0] - 0.2 + 0.22) / 0.41)
        first = y + (band[0] + band[1]) / 2 - (count - 1) * 0.41 / 2
        last = first + 0.41 * (count - 1)
        patches += region(box(center - 0.105, first - 0.145, center + 0.105, last + 0.145))
        for k in range(count):
            middle = first + 0.41 * k
            vias += region(box(center - 0.095, middle - 0.095, center + 0.095, middle + 0.095))
    draw(side, "Metal1", patches)
    draw(side, "Via1", vias)
    nets[supply]["Metal2"] += region(box(0, y + supply_band[0], length, y + supply_band[1]))
    nets["GATE"]["Metal2"] += region(box(0, y + output_band[0], length, y + output_band[1]))

    # Join the gates above the row and contact them
    draw(side, "GatPoly", region(box(0.15, y + 4.10, length - 0.15, y + 4.58)))
    contacts = pya.Region()
    for gate in range(fingers):
        center = 0.405 + FINGER_PITCH * gate
        contacts += region(box(center - 0.08, y + 4.26, center + 0.08, y + 4.42))
    draw(side, "Cont", contacts)
    nets["PRE"]["Metal1"] += region(box(SPINE[0], y + 4.24, length - 0.2, y + 4.44))

# Run the input spine along the outer edge
spine = box(SPINE[0], rows[0][2] + 4.24, SPINE[1], top_pmos + 4.44)
nets["PRE"]["Metal1"] += region(spine)
nets["PRE"]["Metal2"] += region(spine)

# Tie the substrate below the NMOS rows and the well above the PMOS rows
ptap_y = -2.0
ntap_y = top_pmos + 5.2
for name, y, length, net in (("ptap1", ptap_y, nmos_length, "VSS"), ("ntap1", ntap_y, pmos_length, "VDD_DRV")):
    tap = layout.create_cell(name, "SG13_dev", {"w": "1u", "l": um(length)})
    side.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(length, y))))
    strap = region(box(0.2, y + 0.08, length - 0.2, y + 0.92))
    nets[net]["Metal1"] += strap
    nets[net]["Metal2"] += strap
draw(side, "NWell", region(box(-0.5, pmos_bottom - 0.5, axis, ntap_y + 1.5)))

# Lay the supply buses, which meet the other side at the axis
# The buses are stacked up to TopMetal1, and the supply buses made taller outside the rows, because they
# carry each side's whole current along the cell and their resistance slows the gate edge.
buses = {
    "VSS": box(OUTER_EDGE, ptap_y - 0.6 - BUS_EXTRA, axis, -0.4),
    "VDD_DRV": box(OUTER_EDGE, ntap_y - 0.6, axis, ntap_y + 1.6 + BUS_EXTRA),
    "GATE": box(OUTER_EDGE, top_nmos + ROW_PITCH - 0.2, widest, pmos_bottom - 0.3),
}
gate_bus = buses["GATE"]

# Run each bus over the whole band of the row beside it, so that this band takes Via2 along its length
row_lengths = {y: row_length(fingers) for kind, fingers, y in rows}
nets["VSS"]["Metal3"] += region(box(0, -0.4, row_lengths[0.0], SOURCE_BAND[1]))
nets["GATE"]["Metal3"] += region(box(0, top_nmos + DRAIN_BAND[0], row_lengths[top_nmos], gate_bus.bottom))
nets["GATE"]["Metal3"] += region(box(0, gate_bus.top, row_lengths[pmos_bottom], pmos_bottom + SOURCE_BAND[1]))
nets["VDD_DRV"]["Metal3"] += region(box(0, top_pmos + DRAIN_BAND[0], row_lengths[top_pmos], ntap_y - 0.6))

# Widen the NMOS bands on Metal2 to their buses, for more Via2 on the stage's weaker side
nets["VSS"]["Metal2"] += region(box(0, ptap_y + 0.08, row_lengths[0.0], SOURCE_BAND[0]))
nets["GATE"]["Metal2"] += region(box(0, top_nmos + DRAIN_BAND[1], row_lengths[top_nmos], gate_bus.top))
for net, bus in buses.items():
    nets[net]["Metal3"] += region(bus)
    nets[net]["Metal5"] = region(bus)
    nets[net]["TopMetal1"] = region(bus)
nets["GATE"]["TopMetal1"] = region(box(OUTER_EDGE, gate_bus.bottom - GATE_TOP_EXTRA, widest,
                                       gate_bus.top + GATE_TOP_EXTRA))

# Comb the outputs and supplies on vertical stripes
pitch = STRIPE_WIDTH + STRIPE_SPACE
count = math.floor((widest + STRIPE_SPACE) / pitch)
offset = (widest - (count * pitch - STRIPE_SPACE)) / 2
for stripe in range(count):
    left = offset + stripe * pitch
    right = left + STRIPE_WIDTH
    over_nmos = right <= nmos_length
    over_pmos = right <= pmos_length
    if stripe % 2 == 0:
        bottom = DRAIN_BAND[0] if over_nmos else gate_bus.bottom
        upper = top_pmos + SOURCE_BAND[1] if over_pmos else gate_bus.top
        nets["GATE"]["Metal3"] += region(box(left, bottom, right, upper))
    else:
        if over_pmos:
            nets["VDD_DRV"]["Metal3"] += region(box(left, pmos_bottom + DRAIN_BAND[0], right, ntap_y))
        if over_nmos:
            nets["VSS"]["Metal3"] += region(box(left, ptap_y - 0.6, right, top_nmos + SOURCE_BAND[1]))

# Stack Metal4 on Metal3 and drop the vias of each net
for net, metal in nets.items():
    metal["Metal4"] = metal["Metal3"].dup()
    for name, shapes in metal.items():
        draw(side, name, shapes.merged())
    draw(side, "Via1", cut_fill(metal["Metal1"].merged() & metal["Metal2"].merged(), "Via1"))
    draw(side, "Via2", cut_fill(metal["Metal2"].merged() & metal["Metal3"].merged(), "Via2"))
    draw(side, "Via3", cut_fill(metal["Metal3"].merged(), "Via3"))
    if "Metal5" in metal:
        draw(side, "Via4", cut_fill(metal["Metal5"].merged(), "Via4"))
        draw(side, "TopVia1", cut_fill(metal["Metal5"].merged(), "TopVia1", TOP_MARGIN))

# Mirror the two sides about the axis
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(-axis, 0)))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(axis, 0))))

# Label the ports
middle = (spine.bottom + spine.top) / 2
edge = axis - OUTER_EDGE - 0.5
labels = [
    ("PRE_P", "Metal2", -axis + (SPINE[0] + SPINE[1]) / 2, middle),
    ("PRE_N", "Metal2", axis - (SPINE[0] + SPINE[1]) / 2, middle),
    ("GATE_P", "Metal3", -edge, gate_bus.center().y),
    ("GATE_N", "Metal3", edge, gate_bus.center().y),
    ("VDD_DRV", "Metal3", 0, ntap_y + 0.5),
    ("VSS", "Metal3", 0, ptap_y + 0.5),
]
for text, name, x, y in labels:
    top.shapes(layout.layer(*TEXT_LAYERS[name])).insert(pya.DText(text, x, y))

layout.write(out)
size = top.dbbox()
print(f"efpa_drv_out: {len(rows)} rows a side, {size.width():.2f} x {size.height():.2f} um, written to {out}")
