# efpa_switch layout

import math

import pya

# Set the device sizes of the schematic (um)
lv_width = 720.0
lv_fingers = 72
lv_length = 0.13
hv_width = 2000.0
hv_fingers = 200
hv_length = 0.45
rows = 4

# Set the floorplan (um)
row_gap = 1.6
junction = 2.0
tap_width = 1.0
tap_clearance = 1.2
vcas_bus = 2.0
gate_bus = 1.5
via_pitch = 0.5
plate_strip = 25
plate_gap = 2.0

# Name the kit layers
ACTIV, GATPOLY, CONT, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (44, 0)
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66, 5: 125}
LABEL = 25

GRID = 0.005
CONTACT, CONTACT_SPACE = 0.16, 0.2
VIA_SIZE, VIA1_SPACE = 0.19, 0.29
TOP_VIA, TOP_ENCLOSURE = 0.42, 0.42

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("efpa_switch")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")


def snap(value):
    return round(value / GRID) * GRID


def layer(spec):
    return ly.layer(*spec)


def metal(level):
    return layer((METAL[level], 0))


def rect(target, x0, y0, x1, y1, both=True):
    for side in ((1, -1) if both else (1,)):
        xa, xb = sorted((snap(side * x0), snap(side * x1)))
        top.shapes(target).insert(pya.DBox(xa, snap(y0), xb, snap(y1)))


def cut_array(target, size, space, x0, y0, x1, y1, both=True):
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    lines = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = x0 + ((x1 - x0) - (columns - 1) * pitch - size) / 2
    bottom = y0 + ((y1 - y0) - (lines - 1) * pitch - size) / 2
    for column in range(columns):
        for line in range(lines):
            x, y = snap(left + column * pitch), snap(bottom + line * pitch)
            rect(target, x, y, x + size, y + size, both)


def via_stack(low, high, x0, y0, x1, y1, both=True):
    """Metal from level low to high (6 is TopMetal1) over one rectangle, with a via array at each step."""
    for level in range(low, high + 1):
        rect(metal(level), x0, y0, x1, y1, both)
    for level in range(low, high):
        size, space, inset = VIA_SIZE, via_pitch - VIA_SIZE, 0.06
        if level == 1:
            space = VIA1_SPACE
        if level == 5:
            size, space, inset = TOP_VIA, TOP_VIA, TOP_ENCLOSURE
        cut_array(layer((VIA[level], 0)), size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset, both)


def variant(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return ly.cell(ly.add_pcell_variant(library, declaration.id(), params))


def place(cell, x, y, both=True):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(snap(x), snap(y)))))
    if both:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(snap(-x), snap(y)))))


def label(level, text, x, y):
    top.shapes(layer((METAL[level], LABEL))).insert(pya.DText(text, snap(x), snap(y)))


# Split the fingers into rows
assert lv_fingers % rows == 0 and hv_fingers % rows == 0, "fingers must split evenly into rows"
lv_row, hv_row = lv_fingers // rows, hv_fingers // rows
lv_height, hv_height = lv_width / lv_fingers, hv_width / hv_fingers
lv_pitch, hv_pitch = lv_length + 0.38, hv_length + 0.38
lv_span, hv_span = lv_row * lv_pitch + 0.30, hv_row * hv_pitch + 0.30
row_pitch = max(lv_height, hv_height) + row_gap

# Place the columns outward from the axis, N side
hv_x0 = tap_width / 2 + 1.5
hv_x1 = hv_x0 + hv_span
mid_x0, mid_x1 = hv_x1 + 0.5, hv_x1 + junction - 0.5
lv_x0 = hv_x1 + junction
lv_x1 = lv_x0 + lv_span
gate_x0 = lv_x1 + 0.6
gate_x1 = gate_x0 + gate_bus
tap_x0 = gate_x1 + 1.0
tap_x1 = tap_x0 + tap_width

# Stack the rows upward
rows_y0 = tap_width + tap_clearance + row_gap
row_y = [rows_y0 + index * row_pitch for index in range(rows)]
rows_y1 = row_y[-1] + max(lv_height, hv_height)
bars_y0, bars_y1 = rows_y0 - row_gap, rows_y1 + row_gap
tap_top_y0 = bars_y1 + tap_clearance
cell_y1 = tap_top_y0 + tap_width

# Place the device rows on both sides
lv_cell = variant("nmos", w=f"{lv_row * lv_height:.3f}u", l=f"{lv_length}u", ng=str(lv_row))
hv_cell = variant("nmosHV", w=f"{hv_row * hv_height:.3f}u", l=f"{hv_length}u", ng=str(hv_row))
for y in row_y:
    place(lv_cell, lv_x0, y)
    place(hv_cell, hv_x0, y)

# Check the assumed active span against the PCells
for cell, span in ((lv_cell, lv_span), (hv_cell, hv_span)):
    active = pya.Region(cell.begin_shapes_rec(layer(ACTIV))).bbox()
    assert abs(active.width() * ly.dbu - span) < 0.002, f"{cell.name}: active span {active.width() * ly.dbu} um, assumed {span}"

# Cover the hv rows with one thick-oxide region, since the PCells' own leave gaps narrower than the rules allow
rect(layer(THICK_OXIDE), hv_x0 - 0.5, bars_y0, hv_x1 + 0.5, bars_y1)


def segment(x0, fingers, pitch, height, strip, lower_net_on_odd):
    """Source and drain strips, the two Metal2/Metal3 bands of each row and the gate bars between rows."""
    centers = [x0 + 0.15 + index * pitch for index in range(fingers + 1)]
    for y in row_y:
        lower = (y + 0.1, y + height / 2 - 0.15)
        upper = (y + height / 2 + 0.15, y + height - 0.1)
        for index, center in enumerate(centers):
            rect(metal(1), center - strip / 2, y, center + strip / 2, y + height)
            band = lower if (index % 2 == 1) == lower_net_on_odd else upper
            cut_array(layer((VIA[1], 0)), VIA_SIZE, VIA1_SPACE, center - VIA_SIZE / 2, band[0] + 0.05,
                      center + VIA_SIZE / 2, band[1] - 0.05)
    tops = [y + height for y in row_y]
    gaps = list(zip([row_y[0] - row_gap] + tops, row_y + [tops[-1] + row_gap]))
    poly_x0, poly_x1 = x0 + 0.34, centers[-1] - 0.19
    for low, high in gaps:
        rect(layer(GATPOLY), poly_x0, low + 0.18, poly_x1, high - 0.18)
        cut_array(layer(CONT), CONTACT, CONTACT_SPACE, poly_x0 + 0.07, low + 0.30, poly_x1 - 0.07, high - 0.30)
    return centers, gaps


# Draw the hv cascode: outer strips on mid below, odd strips on the drain above
hv_centers, hv_gaps = segment(hv_x0, hv_row, hv_pitch, hv_height, 0.40, lower_net_on_odd=False)

# Draw the lv switch: odd strips on mid below, outer strips on VSS above
lv_centers, lv_gaps = segment(lv_x0, lv_row, lv_pitch, lv_height, 0.26, lower_net_on_odd=True)

# Strap each row's bands on Metal2 and Metal3 and bridge the lower ones to the mid column
for y in row_y:
    via_stack(2, 3, hv_x0, y + 0.1, hv_x1, y + hv_height / 2 - 0.15)
    via_stack(2, 3, hv_x0, y + hv_height / 2 + 0.15, hv_x1, y + hv_height - 0.1)
    via_stack(2, 3, lv_x0, y + 0.1, lv_x1, y + lv_height / 2 - 0.15)
    via_stack(2, 3, lv_x0, y + lv_height / 2 + 0.15, lv_x1, y + lv_height - 0.1)
    for level in (2, 3):
        rect(metal(level), hv_x1, y + 0.1, mid_x1, y + hv_height / 2 - 0.15)
        rect(metal(level), mid_x0, y + 0.1, lv_x0, y + lv_height / 2 - 0.15)

# Join the mid bands of all rows
via_stack(2, 3, mid_x0, rows_y0, mid_x1, rows_y1)

# Split the drain plate into strips, since metal wider than 30 um would need slits
strips = math.ceil(hv_span / plate_strip)
strip_width = (hv_span - (strips - 1) * plate_gap) / strips
for index in range(strips):
    x0 = hv_x0 + index * (strip_width + plate_gap)
    via_stack(4, 6, x0, rows_y0, x0 + strip_width, rows_y1)
    for y in row_y:
        cut_array(layer((VIA[3], 0)), VIA_SIZE, via_pitch - VIA_SIZE, x0 + 0.06, y + hv_height / 2 + 0.21,
                  x0 + strip_width - 0.06, y + hv_height - 0.16)

# Cover the lv column and the outer taps with the VSS plate
via_stack(4, 6, lv_x0, 0.0, tap_x1, cell_y1)
for y in row_y:
    cut_array(layer((VIA[3], 0)), VIA_SIZE, via_pitch - VIA_SIZE, lv_x0 + 0.06, y + lv_height / 2 + 0.21,
              lv_x1 - 0.06, y + lv_height - 0.16)

# Run the hv gate bars to the VCAS bus on the axis and the lv ones to the outer gate bus
for low, high in hv_gaps:
    via_stack(1, 2, hv_x0 + 0.34, low + 0.25, hv_centers[-1] - 0.19, high - 0.25)
    rect(metal(2), 0.0, low + 0.25, hv_x0 + 0.34, high - 0.25)
for low, high in lv_gaps:
    via_stack(1, 2, lv_x0 + 0.34, low + 0.25, gate_x1, high - 0.25)
rect(metal(2), -vcas_bus / 2, bars_y0 + 0.25, vcas_bus / 2, bars_y1 - 0.25, both=False)
rect(metal(1), gate_x0, bars_y0 + 0.25, gate_x1, bars_y1 - 0.25)
rect(metal(2), gate_x0, bars_y0 + 0.25, gate_x1, bars_y1 - 0.25)

# Ring both sides with substrate taps
row_tap = variant("ptap1", w=f"{2 * tap_x1:.3f}u", l=f"{tap_width}u")
column_tap = variant("ptap1", w=f"{tap_width}u", l=f"{tap_top_y0 - tap_width - 0.8:.3f}u")
place(row_tap, -tap_x1, 0.0, both=False)
place(row_tap, -tap_x1, tap_top_y0, both=False)
place(column_tap, tap_x0, tap_width + 0.4)
place(column_tap, -tap_width / 2, tap_width + 0.4, both=False)
rect(metal(1), -tap_x1, 0.0, tap_x1, tap_width, both=False)
rect(metal(1), -tap_x1, tap_top_y0, tap_x1, cell_y1, both=False)
rect(metal(1), tap_x0, 0.0, tap_x1, cell_y1)
rect(metal(1), -tap_width / 2, 0.0, tap_width / 2, cell_y1, both=False)

# Tie the outer taps up to the VSS plate
via_stack(1, 3, tap_x0, tap_width + 0.4, tap_x1, tap_top_y0 - 0.4)
cut_array(layer((VIA[3], 0)), VIA_SIZE, via_pitch - VIA_SIZE, tap_x0 + 0.06, tap_width + 0.46,
          tap_x1 - 0.06, tap_top_y0 - 0.46)

# Label the ports and the mid nets
middle = (rows_y0 + rows_y1) / 2
for side, suffix in ((-1, "P"), (1, "N")):
    label(6, f"DRAIN_{suffix}", side * (hv_x0 + strip_width / 2), middle)
    label(2, f"GATE_{suffix}", side * (gate_x0 + gate_x1) / 2, middle)
    label(3, f"mid_{suffix.lower()}", side * (mid_x0 + mid_x1) / 2, middle)
    label(6, "VSS", side * (tap_x0 + tap_x1) / 2, middle)
label(2, "VCAS", 0.0, middle)

ly.write(out)
print(f"efpa_switch: {2 * tap_x1:.2f} x {cell_y1:.2f} um, written to {out}")
