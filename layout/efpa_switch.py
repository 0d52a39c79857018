# efpa_switch layout

import math

import pya

# Set the device sizes of the schematic (um)
lv_width = 720.0
lv_fingers = 180
lv_length = 0.13
lv_segments = 30
hv_width = 2000.0
hv_fingers = 200
hv_length = 0.45
decap_blocks = [(15.5, 315.0)] * 2

# Set the floorplan across one side, outward from the axis (um)
spine = 14.0
exit_gap = 0.35
mid_bus = 4.0
drain_bus = 8.0
post_width = 2.5
gate_top = 5.0
decap_gap = 4.0
end_room = 4.0
tie_gap = 2.0      # drain bus to outer tie, which adds 2.3 fF to each drain here and 22 fF at 0.6 um
tie_width = 2.0

# Name the kit layers
ACTIV, GATPOLY, CONT, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

GRID = 0.005
CUT, CUT_SPACE, CUT_ARRAY_SPACE = 0.19, 0.22, 0.29
TOP_CUT, TOP_ENCLOSURE = 0.42, 0.42
GATE_TOP_SPACE, POST_CLEARANCE = 2.5, 0.25

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("efpa_switch")
side = layout.create_cell("efpa_switch_side")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")


def snap(value):
    return round(value / GRID) * GRID


def layer(spec):
    return layout.layer(*spec)


def rect(cell, spec, x0, y0, x1, y1):
    cell.shapes(layer(spec)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(cell, spec, x0, y0, x1, y1, size=CUT, space_x=CUT_SPACE, space_y=CUT_ARRAY_SPACE):
    """Fill a window with square cuts, centred, at the given spacings."""
    columns = max(1, int((x1 - x0 - size) / (size + space_x) + 1e-6) + 1)
    lines = max(1, int((y1 - y0 - size) / (size + space_y) + 1e-6) + 1)
    left = snap(x0 + (x1 - x0 - columns * size - (columns - 1) * space_x) / 2)
    bottom = snap(y0 + (y1 - y0 - lines * size - (lines - 1) * space_y) / 2)
    for column in range(columns):
        for line in range(lines):
            x = snap(left + column * (size + space_x))
            y = snap(bottom + line * (size + space_y))
            cell.shapes(layer(spec)).insert(pya.DBox(x, y, x + size, y + size))


def stack(cell, low, high, x0, y0, x1, y1, inset=0.06):
    """Metal from level low to high (6 is TopMetal1) over one window, with full via arrays between."""
    for level in range(low, high + 1):
        rect(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        if level == 5:
            cuts(cell, VIA[5], x0 + TOP_ENCLOSURE, y0 + TOP_ENCLOSURE, x1 - TOP_ENCLOSURE, y1 - TOP_ENCLOSURE,
                 TOP_CUT, TOP_CUT, TOP_CUT)
        else:
            cuts(cell, VIA[level], x0 + inset, y0 + inset, x1 - inset, y1 - inset)


def variant(name, **params):
    declaration = library.layout().pcell_declaration(name)
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), params))


def top_plate(cell, x, y):
    """TopMetal1 of a placed MIM PCell, in the side's coordinates."""
    box = pya.Region(cell.begin_shapes_rec(layer(METAL[6]))).bbox().to_dtype(layout.dbu)
    return box.moved(pya.DVector(x, y))


def label(spec, text, x, y):
    top.shapes(layout.layer(spec[0], LABEL)).insert(pya.DText(text, snap(x), snap(y)))


def strip_y(y0, pitch, index):
    return y0 + 0.15 + pitch * index


# Check the finger widths, since the kit's PCells break fingers off a 10 nm grid
lv_finger, hv_finger = lv_width / lv_fingers, hv_width / hv_fingers
for finger in (lv_finger, hv_finger):
    assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, f"finger of {finger} um"
assert lv_fingers % (2 * lv_segments) == 0, "each lv segment needs an even number of fingers"
segment_fingers = lv_fingers // lv_segments
lv_pitch, hv_pitch = lv_length + 0.38, hv_length + 0.38
segment_span, hv_span = segment_fingers * lv_pitch + 0.30, hv_fingers * hv_pitch + 0.30

# Place the columns outward from the axis, N side
lv_x0 = spine + exit_gap
lv_x1 = lv_x0 + lv_finger
bus_x0 = lv_x1 + 0.80
hv_x0 = bus_x0 + mid_bus + 1.21
hv_x1 = hv_x0 + hv_finger
drain_x0 = hv_x1 + exit_gap
bus_edge_x = drain_x0 + drain_bus
tie_x0 = bus_edge_x + tie_gap
edge_x = tie_x0 + tie_width
post_x0, post_x1 = lv_x1 + 0.05 - post_width, lv_x1 + 0.05
gate_x0 = post_x0 - 0.5
vcas_x0 = hv_x0 - 1.05
mim_x0 = vcas_x0 + 0.6

# Stack the decoupling row, then the devices above it, the lv segments spread over the cascode's span
decap_y1 = max(height for width, height in decap_blocks) + 1.2
hv_y0 = decap_y1 + decap_gap + end_room
hv_y1 = hv_y0 + hv_span
cell_y1 = hv_y1 + end_room
segment_step = math.floor((hv_span - segment_span) / (lv_segments - 1) / GRID) * GRID
segment_y = [hv_y0 + index * segment_step for index in range(lv_segments)]
assert segment_step > segment_span + 2 * POST_CLEARANCE + 1.0, "no room for the gate posts between segments"

# Place the devices, rotated so that their strips run outward from the axis
segment_cell = variant("nmos", w=f"{lv_width / lv_segments:.3f}u", l=f"{lv_length}u", ng=str(segment_fingers))
hv_cell = variant("nmosHV", w=f"{hv_width:.3f}u", l=f"{hv_length}u", ng=str(hv_fingers))
for y in segment_y:
    side.insert(pya.DCellInstArray(segment_cell.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(lv_x1, y))))
side.insert(pya.DCellInstArray(hv_cell.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(hv_x1, hv_y0))))

# Check the assumed spans against the PCells
for cell, span in ((segment_cell, segment_span), (hv_cell, hv_span)):
    active = pya.Region(cell.begin_shapes_rec(layer(ACTIV))).bbox()
    assert abs(active.width() * layout.dbu - span) < 0.002, f"{cell.name}: span {active.width() * layout.dbu} um"

# Cover the cascode and its gate lane with one thick-oxide region
rect(side, THICK_OXIDE, hv_x0 - 1.6, hv_y0 - 0.6, hv_x1 + 0.52, hv_y1 + 0.6)

# Draw the lv strips, each gathering its fingers' current up through Via1 into Metal2 along its length
# Metal1 stops at the active edge, because a 4 um strip's current is twice what 0.26 um of Metal1 may carry.
# The VSS strips leave on Metal2 into the spine, 0.32 um wide, since the kit allows 2 mA/um only above
# 0.3 um. The mid strips leave on Metal2 and Metal3 across the gate lane into the bus. Only they use Metal3,
# so that the two nets meet side by side on Metal1 and Metal2 alone.
for y0 in segment_y:
    for index in range(segment_fingers + 1):
        y = strip_y(y0, lv_pitch, index)
        rect(side, METAL[1], lv_x0, y - 0.13, lv_x1, y + 0.13)
        cuts(side, VIA[1], lv_x0 + 0.05, y - CUT / 2, lv_x1 - 0.05, y + CUT / 2)
        if index % 2 == 0:
            rect(side, METAL[2], spine, y - 0.16, lv_x1, y + 0.16)
            continue
        rect(side, METAL[2], lv_x0, y - 0.14, bus_x0, y + 0.14)
        rect(side, METAL[3], lv_x0, y - 0.31, bus_x0, y + 0.31)
        cuts(side, VIA[2], lv_x0 + 0.05, y - CUT / 2, bus_x0 - 0.35, y + CUT / 2)

# Draw the hv strips: drain on Metal1 into the drain bus, mid up to Metal2 and Metal3 into the bus
for index in range(hv_fingers + 1):
    y = strip_y(hv_y0, hv_pitch, index)
    if index % 2 == 1:
        rect(side, METAL[1], hv_x0, y - 0.35, drain_x0, y + 0.35)
        continue
    rect(side, METAL[1], hv_x0, y - 0.15, hv_x1, y + 0.15)
    for level in (2, 3):
        rect(side, METAL[level], hv_x0 - 1.21, y - 0.20, hv_x1, y + 0.20)
    cuts(side, VIA[1], hv_x0 + 0.05, y - CUT / 2, hv_x1 - 0.05, y + CUT / 2)
    cuts(side, VIA[2], hv_x0 - 0.9, y - CUT / 2, hv_x1 - 0.05, y + CUT / 2)

# Join the mid strips of both devices with the bus on Metal2 and Metal3
stack(side, 2, 3, bus_x0, hv_y0, hv_x0 - 1.21, hv_y1)

# Contact the lv gates in the lane beside each segment, on one Metal1 strap along the column
for y0 in segment_y:
    rect(side, GATPOLY, lv_x1 + 0.18, y0 + 0.34, lv_x1 + 0.60, y0 + segment_fingers * lv_pitch - 0.04)
    cuts(side, CONT, lv_x1 + 0.30, y0 + 0.40, lv_x1 + 0.46, y0 + segment_fingers * lv_pitch - 0.10, 0.16, 0.18, 0.18)
gaps = [(hv_y0 - end_room + 1.0, hv_y0 - POST_CLEARANCE)]
gaps += [(y + segment_span + POST_CLEARANCE, y + segment_step - POST_CLEARANCE) for y in segment_y[:-1]]
gaps += [(hv_y1 + POST_CLEARANCE, hv_y1 + end_room - 1.0)]
rect(side, METAL[1], lv_x1 + 0.25, gaps[0][0], lv_x1 + 0.55, gaps[-1][1])

# Raise the gate strap to the TopMetal1 gate plate at both ends and in every other gap between segments
# Each segment then meets one post. The posts fill their gaps over the lv column, clear of the mid bus, and
# the plate keeps to TopMetal1 with nothing else on Metal4 and Metal5 below it, so that the gate gains
# little wiring to the mid node and VSS.
post_y = gaps[::2]
assert len(gaps) % 2 == 1, "the posts must reach both ends of the column"
for y0, y1 in post_y:
    rect(side, METAL[1], post_x0, y0, lv_x1 + 0.55, y1)
    for level in (2, 3, 4, 5):
        rect(side, METAL[level], post_x0, y0, post_x1, y1)
    for level in (1, 2, 3, 4):
        cuts(side, VIA[level], post_x0 + 0.06, y0 + 0.06, post_x1 - 0.06, y1 - 0.06,
             space_x=CUT_ARRAY_SPACE, space_y=CUT_SPACE)
    cuts(side, VIA[5], post_x0 + TOP_ENCLOSURE, y0 + 0.1, post_x1 - 0.1, y1 - 0.1, TOP_CUT, TOP_CUT, TOP_CUT)
rect(side, METAL[6], gate_x0, post_y[0][0] - 0.5, gate_x0 + gate_top, cell_y1)

# Contact the hv gates in the lane beside the bus, with posts up to the VCAS plate between the mid strips
rect(side, GATPOLY, hv_x0 - 1.08, hv_y0 + 0.34, hv_x0 - 0.18, hv_y0 + hv_fingers * hv_pitch - 0.04)
for offset in (0.46, 0.80):
    cuts(side, CONT, hv_x0 - offset, hv_y0 + 0.40, hv_x0 - offset + 0.16, hv_y0 + hv_fingers * hv_pitch - 0.10,
         0.16, 0.18, 0.18)
rect(side, METAL[1], hv_x0 - 1.03, hv_y0 + 0.34, hv_x0 - 0.23, hv_y0 + hv_fingers * hv_pitch - 0.04)
for index in range(1, hv_fingers, 2):
    y = strip_y(hv_y0, hv_pitch, index)
    for level in (2, 3):
        rect(side, METAL[level], hv_x0 - 1.0, y - 0.31, hv_x0 - 0.30, y + 0.31)
    for level in (1, 2, 3):
        cuts(side, VIA[level], hv_x0 - 0.95, y - 0.30, hv_x0 - 0.35, y + 0.30, space_y=CUT_SPACE)
stack(side, 4, 5, vcas_x0, hv_y0, hv_x0 - 0.23, hv_y1)

# Stack the drain bus on Metal1 to Metal3
stack(side, 1, 3, drain_x0, hv_y0, bus_edge_x, hv_y1)

# Tie the substrate in the spine and raise VSS there to TopMetal1
spine_tap = variant("ptap1", w="1u", l=f"{hv_span:.3f}u")
side.insert(pya.DCellInstArray(spine_tap.cell_index(), pya.DTrans(pya.DVector(spine - 1.8, hv_y0))))
stack(side, 1, 5, 0.0, hv_y0, spine, hv_y1, inset=0.11)
rect(side, METAL[6], 0.0, hv_y0, gate_x0 - GATE_TOP_SPACE, hv_y1)
cuts(side, VIA[5], TOP_ENCLOSURE, hv_y0 + TOP_ENCLOSURE, gate_x0 - GATE_TOP_SPACE - TOP_ENCLOSURE,
     hv_y1 - TOP_ENCLOSURE, TOP_CUT, TOP_CUT, TOP_CUT)

# Decouple VCAS with MIM over the cascode and the drain bus, the VCAS plate below on Metal5
column_mim = (bus_edge_x - 0.6 - mim_x0, cell_y1 - 0.6 - (decap_y1 + 0.6))
rect(side, METAL[5], vcas_x0, decap_y1 - 0.6, bus_edge_x, cell_y1)
column_cap = variant("cmim", w=f"{column_mim[0]:.3f}u", l=f"{column_mim[1]:.3f}u")
side.insert(pya.DCellInstArray(column_cap.cell_index(), pya.DTrans(pya.DVector(mim_x0, decap_y1 + 0.6))))
column_plate = top_plate(column_cap, mim_x0, decap_y1 + 0.6)

# Tie the substrate again outside the drain bus: the cascode's outer edge lies 21.2 um from the spine tie, over
# the 20 um from every part of N+ Activ to a tie of the kit's latch-up rule LU.b. With this tie no part of the
# cascode lies more than 15.8 um from a tie. It rises to TopMetal1 and joins the column MIM's top plate, VSS.
outer_tap = variant("ptap1", w=f"{tie_width:.3f}u", l=f"{hv_span:.3f}u")
side.insert(pya.DCellInstArray(outer_tap.cell_index(), pya.DTrans(pya.DVector(tie_x0, hv_y0))))
stack(side, 1, 6, tie_x0, hv_y0, edge_x, hv_y1, inset=0.11)
rect(side, METAL[6], column_plate.right - 1.0, hv_y0, edge_x, hv_y1)

# Fill the decoupling row below the devices, their top plates joined to the spine
x = 1.5
for width, height in decap_blocks:
    block = variant("cmim", w=f"{width:.3f}u", l=f"{height:.3f}u")
    side.insert(pya.DCellInstArray(block.cell_index(), pya.DTrans(pya.DVector(x, 0.6))))
    plate = top_plate(block, x, 0.6)
    rect(side, METAL[5], x - 0.6, 0.0, x + width + 0.6, decap_y1)
    rect(side, METAL[6], plate.left, plate.bottom, plate.right, decap_y1 + 2.0)
    x += width + 3.0
rect(side, METAL[5], 0.0, decap_y1 - 1.6, bus_edge_x, decap_y1)
rect(side, METAL[6], 0.0, decap_y1 + 0.4, gate_x0 - GATE_TOP_SPACE, hv_y0)
rect(side, METAL[6], 0.0, decap_y1 + 0.4, column_plate.right, decap_y1 + 2.6)

# Mirror the side about the axis
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
axis_tap = variant("ptap1", w="1u", l=f"{hv_span:.3f}u")
top.insert(pya.DCellInstArray(axis_tap.cell_index(), pya.DTrans(pya.DVector(-0.5, hv_y0))))

# Label the ports and the mid nets
middle = (hv_y0 + hv_y1) / 2
for sign, suffix in ((-1, "P"), (1, "N")):
    label(METAL[3], f"DRAIN_{suffix}", sign * (drain_x0 + bus_edge_x) / 2, middle)
    label(METAL[6], f"GATE_{suffix}", sign * (gate_x0 + gate_top / 2), cell_y1 - 1.0)
    label(METAL[2], f"mid_{suffix.lower()}", sign * (bus_x0 + hv_x0 - 1.21) / 2, middle)
label(METAL[6], "VSS", 0.0, middle)
label(METAL[5], "VCAS", 0.0, decap_y1 - 0.8)

layout.write(out)
mim_area = 2 * (column_mim[0] * column_mim[1] + sum(width * height for width, height in decap_blocks))
print(f"efpa_switch: {2 * edge_x:.2f} x {cell_y1:.2f} um, MIM over each cascode {column_mim[0]:.2f} x "
      f"{column_mim[1]:.2f} um, {mim_area:.0f} um2 of MIM in all, written to {out}")
