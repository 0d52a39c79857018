# Power-path count of the drawn cells

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

# Kit values at the Max column of the SG13G2 Process Specification, Rev. 1.2, the worst wafer that passes
# Section 2.13, Resistances, Line Width Deltas, Temperature Coefficients (ohm a square)
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
# Section 2.14, Contact & Via Resistances (ohm a cut), Cont on nSD-Activ and PolyCont on GatPoly
CUT = {"Cont": 22.0, "PolyCont": 20.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0,
       "TopVia2": 2.2}
# Section 2.15, Maximum Current Densities, 11 years at 105 C: a line from the narrowest width given up to the
# next carries the current given (mA), a wider one the density given (mA/um)
LINE = {"Metal1": (0.16, 0.36, 0.36, 1.0), "Metal2": (0.2, 0.3, 0.6, 2.0), "Metal3": (0.2, 0.3, 0.6, 2.0),
        "Metal4": (0.2, 0.3, 0.6, 2.0), "Metal5": (0.2, 0.3, 0.6, 2.0), "TopMetal1": (0.0, 0.0, 0.0, 15.0),
        "TopMetal2": (0.0, 0.0, 0.0, 16.0)}
CUT_LIMIT = {"Cont": 0.3, "PolyCont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
             "TopVia2": 10.0}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PIN_TEXT = 25

# DC currents at ff_hot, the worst corner for current (mA): pa's VDD_PA current over the two sides, both
# sides and the driver on the shared VSS plate, drv_out's supply current
SIDE_MA, SHARED_MA, DRIVER_SIDE_MA = 54.5, 150.0, 6.5


class DrawingError(Exception):
    """A file, layer, label or structure that the count needs is missing or unreadable."""


class Drawing:
    """The flattened rectangles of one GDS top cell by layer, and its pin labels, in um."""

    def __init__(self, path):
        if not Path(path).is_file():
            raise DrawingError(f"no GDS file at {path}")
        # Check the end of library, since KLayout reads a stream cut at a record boundary without complaint
        if not Path(path).read_bytes().rstrip(b"\0").endswith(b"\x00\x04\x04"):
            raise DrawingError(f"{path} has no end of library")
        layout = kdb.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise DrawingError(f"unreadable GDS {path}: {error}") from None
        tops = [cell for cell in layout.top_cells() if not cell.name.startswith("$$$CONTEXT_INFO")]
        if len(tops) != 1:
            raise DrawingError(f"expected one top cell in {path}, found {[cell.name for cell in tops]}")
        self.name, self.boxes, self.labels = tops[0].name, {}, []
        for index in layout.layer_indexes():
            info, found, shapes = layout.get_info(index), [], tops[0].begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.dtrans() * kdb.DPoint(shape.dtext.x, shape.dtext.y)
                    self.labels.append((info.layer, info.datatype, shape.text_string, point.x, point.y))
                elif shape.is_box() or shape.is_polygon() or shape.is_path():
                    for slab in shape.polygon.transformed(shapes.trans()).decompose_trapezoids(kdb.Polygon.TD_simple):
                        box = slab.bbox().to_dtype(layout.dbu)
                        found.append((box.left, box.bottom, box.right, box.top))
                shapes.next()
            if found:
                self.boxes[(info.layer, info.datatype)] = np.array(found)

    def shapes(self, layer):
        if LAYERS[layer] not in self.boxes:
            raise DrawingError(f"{self.name} has no {layer}")
        return self.boxes[LAYERS[layer]]

    def count(self, layer, x0, y0, x1, y1):
        """Cuts of a layer whose centres lie in a window."""
        x, y = centres(self.shapes(layer))
        return int(np.count_nonzero((x > x0) & (x < x1) & (y > y0) & (y < y1)))

    def covering(self, layer, x, y):
        """The rectangles of a layer that hold a point, largest first."""
        found = self.boxes.get(LAYERS[layer], np.zeros((0, 4)))
        inside = found[(found[:, 0] <= x) & (found[:, 2] >= x) & (found[:, 1] <= y) & (found[:, 3] >= y)]
        return sorted(inside.tolist(), key=lambda box: -(box[2] - box[0]) * (box[3] - box[1]))

    def label(self, text):
        for number, kind, found, x, y in self.labels:
            if found == text and kind == PIN_TEXT:
                return next(name for name, key in LAYERS.items() if key[0] == number), x, y
        raise DrawingError(f"{self.name} has no label {text}")


def centres(boxes):
    return (boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2


@dataclass
class Element:
    name: str
    ohm: float
    ratio: float
    note: str


def line_limit(layer, width):
    """DC current that a line of this width may carry, in mA."""
    narrowest, narrow, current, density = LINE[layer]
    if width < narrowest - 1e-9:
        raise DrawingError(f"{layer} {width:.3f} um wide is narrower than the table")
    return current if width <= narrow + 1e-9 else density * width


def cuts(name, layer, count, current):
    """An array of cuts that shares the current evenly."""
    if count < 1:
        raise DrawingError(f"{name}: no {layer} cut found")
    return Element(name, CUT[layer] / count, current / count / CUT_LIMIT[layer], f"{count} {layer} cuts")


def strap(name, layer, width, through, collect=0.0, shares=(1.0,), current=0.0, ends=1):
    """Parallel straps of one width. Each carries its share of the current through one length and gathers
    it evenly along another, which counts a third of its squares (a twelfth when fed from both ends).
    Layers joined by cuts over their whole area ("Metal3+Metal4") count as sheets in parallel."""
    if width <= 0 or through < 0 or collect < 0 or not shares:
        raise DrawingError(f"{name}: no strap to count")
    layers = layer.split("+")
    sheet = 1.0 / sum(1.0 / SHEET[each] for each in layers)
    one = sheet * (through + collect / (3 if ends == 1 else 12)) / width
    ohm = one * sum((share / sum(shares)) ** 2 for share in shares)
    ratio = max(current * max(shares) / sum(shares) * sheet / SHEET[each] / line_limit(each, width) for each in layers)
    return Element(name, ohm, ratio, f"{len(shares)} x {layer} {width:.2f} um, {through:.2f} + {collect:.2f} um")


def series(name, elements):
    return Element(name, total(elements), worst(elements).ratio, " + ".join(element.note for element in elements))


def parallel(name, elements):
    """Elements side by side, sharing the current as their conductances."""
    conductance = [1.0 / element.ohm for element in elements]
    return Element(name, 1.0 / sum(conductance), max(element.ratio * each / sum(conductance)
                                                     for element, each in zip(elements, conductance)),
                   " | ".join(element.note for element in elements))


def total(elements):
    return sum(element.ohm for element in elements)


def worst(elements):
    return max(elements, key=lambda element: element.ratio)


# Measures of the drawn structures
def terminals(drawing, actives):
    """The outer (even) and odd strips of some devices, each as (active, centre y, contacts, fingers)."""
    x, y = centres(drawing.shapes("Cont"))
    even, odd = [], []
    for active in actives:
        inside = (x > active[0]) & (x < active[2]) & (y > active[1]) & (y < active[3])
        rows, counts = np.unique(np.round(y[inside], 3), return_counts=True)
        if len(rows) < 3:
            raise DrawingError(f"{drawing.name}: no contact rows in the active area at {active}")
        for index, (row, count) in enumerate(zip(rows, counts)):
            (odd if index % 2 else even).append((active, row, int(count), 1 if index in (0, len(rows) - 1) else 2))
    return even, odd


def height(drawing, layer, x, y):
    boxes = drawing.covering(layer, x, y)
    if not boxes:
        raise DrawingError(f"{drawing.name}: no {layer} at ({x:.2f}, {y:.2f})")
    return max(box[3] - box[1] for box in boxes), boxes


def near(box):
    return min(abs(box[0]), abs(box[2]))


def far(box):
    return max(abs(box[0]), abs(box[2]))


def along(drawing, layer, rows, x0, x1):
    """Cuts of a layer on a set of strips, between two distances from the axis on the strips' side."""
    x, y = centres(drawing.shapes(layer))
    x = x * np.sign(rows[0][0][0] + rows[0][0][2])
    return sum(int(np.count_nonzero((x > x0) & (x < x1) & (abs(y - row[1]) < 0.2))) for row in rows)


def stacked_strips(drawing, name, rows, x, y, through, collect, span, current):
    """Strips on Metal2, with Metal3 over them on a row of Via2 where it is drawn. Metal3 is counted behind
    its Via2 row, which is the larger part of its resistance over a few um of strip."""
    shares = [row[3] for row in rows]
    lower = strap(name, "Metal2", height(drawing, "Metal2", x, y)[0], through, collect, shares, current)
    if not drawing.covering("Metal3", x, y):
        return lower
    upper = strap(name, "Metal3", height(drawing, "Metal3", x, y)[0], through, collect, shares, current)
    climb = cuts(name, "Via2", along(drawing, "Via2", rows, *span), current)
    return parallel(name, [lower, series(name, [climb, upper])])


def count_switch(drawing, side_ma, shared_ma):
    """Drain pin to VSS pin of each side, the gate pin to the poly, and the shared VSS plate."""
    thick, (poly_x, poly_y) = drawing.shapes("ThickGateOx"), centres(drawing.shapes("GatPoly"))
    devices = [box for box in drawing.shapes("Activ").tolist() if (box[2] - box[0]) * (box[3] - box[1]) > 2.0
               and np.any((poly_x > box[0]) & (poly_x < box[2]) & (poly_y > box[1]) & (poly_y < box[3]))]
    report = {}
    for sign, side in ((-1, "p"), (1, "n")):
        mine = [box for box in devices if (box[0] + box[2]) * sign > 0]
        hv = [box for box in mine if any(t[0] <= box[0] and t[2] >= box[2] and t[1] <= box[1] and t[3] >= box[3]
                                         for t in thick)]
        lv = sorted((box for box in mine if box not in hv), key=lambda box: box[1])
        if len(hv) != 1 or not lv:
            raise DrawingError(f"{drawing.name}: side {side} needs one hv and some lv active areas")
        hv, hv_x, lv_x, lv_edge = hv[0], (hv[0][0] + hv[0][2]) / 2, (lv[0][0] + lv[0][2]) / 2, far(lv[0])
        (hv_mid, hv_drain), (vss, lv_mid) = terminals(drawing, [hv]), terminals(drawing, lv)

        # Drain bus from its pin on Metal3 down to Metal1, the cascode drain strips into it
        _, pin_x, pin_y = drawing.label(f"DRAIN_{side.upper()}")
        bus = drawing.covering("Metal1", pin_x, pin_y)
        if not bus:
            raise DrawingError(f"{drawing.name}: DRAIN_{side.upper()} is not on a Metal1 drain bus")
        width, boxes = height(drawing, "Metal1", hv_x, hv_drain[0][1])
        drain = [cuts(f"drain bus {layer}", layer, drawing.count(layer, *bus[0]), side_ma)
                 for layer in ("Via2", "Via1")]
        drain += [strap("drain bus Metal1", "Metal1", bus[0][3] - bus[0][1], 0.0, bus[0][2] - bus[0][0],
                        current=side_ma),
                  strap("cascode drain strips", "Metal1", width, max(far(box) for box in boxes) - far(hv),
                        hv[2] - hv[0], [strip[3] for strip in hv_drain], side_ma),
                  cuts("cascode drain contacts", "Cont", sum(strip[2] for strip in hv_drain), side_ma)]

        # Cascode sources across their lane, the mid bus, the lv drains across the gate lane
        lane = max(near(box) for box in height(drawing, "Metal2", hv_x, hv_mid[1][1])[1])
        bus_x, bus_y = sign * (lane + lv_edge) / 2, (hv[1] + hv[3]) / 2
        mid_bus = drawing.covering("Metal2", bus_x, bus_y)
        if not mid_bus:
            raise DrawingError(f"{drawing.name}: no Metal2 mid bus on side {side}")
        layers = "Metal2+Metal3" if drawing.covering("Metal3", bus_x, bus_y) else "Metal2"
        mid = [cuts("cascode mid contacts", "Cont", sum(strip[2] for strip in hv_mid), side_ma),
               cuts("cascode mid Via1", "Via1", along(drawing, "Via1", hv_mid, near(hv), far(hv)), side_ma),
               stacked_strips(drawing, "cascode mid strips", hv_mid, hv_x, hv_mid[1][1], near(hv) - lane,
                              hv[2] - hv[0], (lane, far(hv)), side_ma),
               strap("mid bus", layers, min(hv[3] - hv[1], sum(box[3] - box[1] for box in lv)),
                     mid_bus[0][2] - mid_bus[0][0], current=side_ma),
               stacked_strips(drawing, "lv mid strips", lv_mid, lv_x, lv_mid[0][1], near(mid_bus[0]) - lv_edge,
                              lv_edge - near(lv[0]), (near(lv[0]), near(mid_bus[0])), side_ma),
               cuts("lv mid Via1", "Via1", along(drawing, "Via1", lv_mid, near(lv[0]), lv_edge), side_ma),
               cuts("lv mid contacts", "Cont", sum(strip[2] for strip in lv_mid), side_ma)]

        # lv sources up through Via1 and out on Metal2 to the spine, the spine up to the VSS pin on TopMetal1
        width, boxes = height(drawing, "Metal2", lv_x, vss[0][1])
        spine_edge = min(near(box) for box in boxes)
        spine = drawing.covering("Metal2", sign * spine_edge / 2, (lv[0][1] + lv[-1][3]) / 2)
        if spine_edge > near(lv[0]) - 0.01 or not spine:
            raise DrawingError(f"{drawing.name}: the lv sources of side {side} do not reach a Metal2 spine")
        half = (min(0.0, spine[0][0]), spine[0][1], max(0.0, spine[0][2]), spine[0][3])
        ground = [cuts("lv VSS contacts", "Cont", sum(strip[2] for strip in vss), side_ma),
                  cuts("lv VSS Via1", "Via1", along(drawing, "Via1", vss, near(lv[0]), lv_edge), side_ma),
                  strap("lv VSS strips", "Metal2", width, near(lv[0]) - spine_edge, lv_edge - near(lv[0]),
                        [strip[3] for strip in vss], side_ma),
                  strap("spine Metal2", "Metal2", half[3] - half[1], 0.0, half[2] - half[0], current=side_ma)]
        ground += [cuts(f"spine {layer}", layer, drawing.count(layer, *half), side_ma)
                   for layer in ("Via2", "Via3", "Via4", "TopVia1")]
        report.update({f"drain_{side}": drain, f"mid_{side}": mid, f"vss_{side}": ground,
                       f"gate_{side}": switch_gate(drawing, side, sign, lv, (lv_edge + near(mid_bus[0])) / 2)})

    # Check the VSS pin's plate for density alone, as if the shared current came in at one end
    _, x, y = drawing.label("VSS")
    plate = drawing.covering("TopMetal1", x, y)
    if not plate:
        raise DrawingError(f"{drawing.name}: the VSS label is not on TopMetal1")
    width = max(box[2] for box in plate) - min(box[0] for box in plate)
    shared = strap("VSS plate at the shared current", "TopMetal1", width, plate[0][3] - plate[0][1], current=shared_ma)
    report["shared"] = [Element(shared.name, 0.0, shared.ratio, shared.note + ", density only")]
    return report


def switch_gate(drawing, side, sign, lv, lane):
    """Gate pin on its TopMetal1 plate, the posts down to the Metal1 strap, the strap and the poly contacts."""
    _, x, y = drawing.label(f"GATE_{side.upper()}")
    plate = drawing.covering("TopMetal1", x, y)
    if not plate:
        raise DrawingError(f"{drawing.name}: GATE_{side.upper()} is not on a TopMetal1 plate")
    plate = plate[0]
    posts = [box for box in drawing.shapes("Metal4").tolist() if box[0] >= plate[0] - 1e-6 and box[2] <= plate[2] + 3.0
             and (box[0] + box[2]) * sign > 0 and box[1] >= plate[1] - 1.0 and box[3] - box[1] < 20.0]
    strip = drawing.covering("Metal1", sign * lane, (lv[0][1] + lv[0][3]) / 2)
    if not posts or not strip:
        raise DrawingError(f"{drawing.name}: no gate posts or strap under GATE_{side.upper()}")
    elements = [strap("gate plate", "TopMetal1", plate[2] - plate[0], 0.0, plate[3] - min(box[1] for box in posts))]
    elements += [cuts(f"gate posts {layer}", layer, sum(drawing.count(layer, *box) for box in posts), 0.0)
                 for layer in ("TopVia1", "Via4", "Via3", "Via2", "Via1")]
    # A segment between two posts is fed from both ends
    elements.append(strap("gate strap", "Metal1", strip[-1][2] - strip[-1][0], 0.0, lv[0][3] - lv[0][1],
                          [1.0] * len(lv), ends=2 if len(posts) > len(lv) else 1))
    window = sorted((sign * (lane - 0.5), sign * (lane + 1.5)))
    elements.append(cuts("gate contacts", "PolyCont", drawing.count("Cont", window[0], lv[0][1] - 5.0, window[1],
                                                                     lv[-1][3] + 5.0), 0.0))
    return elements


def clusters(values, gap):
    """Centres of the groups of sorted values closer than gap."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] < gap:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


def row_terminal(drawing, rows, parity, pin, current):
    """One terminal of a block of rows, from the contacts to its pin: contacts, Metal1 strips, Via1 on the
    terminal's band, the Metal2 band of each row, Via2, the Metal3 and Metal4 stripes and the bus."""
    (x, y), first, second = centres(drawing.shapes("Cont")), drawing.shapes("Via1"), drawing.shapes("Via2")
    (fx, fy), (sx, sy) = centres(first), centres(second)
    contacts = via1 = via2 = 0
    shares, band_heights, crossings, band_segments = [], [], [], []
    for row in rows:
        inside = (x > row[0]) & (x < row[2]) & (y > row[1]) & (y < row[3])
        # Number the strips from the row's outer end, where the PCell puts its first source strip
        columns, band = clusters(x[inside], 0.2)[::-1 if row[0] + row[2] > 0 else 1], None
        for index in range(parity, len(columns), 2):
            contacts += int(np.count_nonzero(inside & (np.abs(x - columns[index]) < 0.1)))
            mine = (np.abs(fx - columns[index]) < 0.2) & (fy > row[1] - 0.5) & (fy < row[3] + 0.5)
            via1 += int(np.count_nonzero(mine))
            if band is None and np.any(mine):
                band = (first[mine, 1].min(), first[mine, 3].max())
                found = drawing.covering("Metal1", columns[index], sum(row[1::2]) / 2)
                strip_width = min(box[2] - box[0] for box in found)
            shares.append(1 if index in (0, len(columns) - 1) else 2)
        if band is None:
            raise DrawingError(f"{drawing.name}: no Via1 on the strips of the row at {row}")
        middle = (row[0] + row[2]) / 2
        band_height, (slab, *_) = height(drawing, "Metal2", middle, sum(band) / 2)
        low, high = slab[1], slab[3]
        while found := drawing.covering("Metal2", middle, low - 1e-3):
            low = min(box[1] for box in found)
        while found := drawing.covering("Metal2", middle, high + 1e-3):
            high = max(box[3] for box in found)
        here = (sx > row[0]) & (sx < row[2]) & (sy > low) & (sy < high)
        via2 += int(np.count_nonzero(here))
        stripes = clusters(sx[here], 1.0)
        if not stripes:
            raise DrawingError(f"{drawing.name}: no Via2 on the band of the row at {row}")
        crossings += [(stripe, (low + high) / 2, row) for stripe in stripes]
        band_heights.append(band_height)
        # A band under the bus, with Via2 along it, carries no current along the row
        over = drawing.covering("Metal3", stripes[0], (low + high) / 2)
        if not over or over[0][2] - over[0][0] < 0.9 * (row[2] - row[0]):
            band_segments += [(row[2] - row[0]) / len(stripes)] * len(stripes)
    elements = [cuts("contacts", "Cont", contacts, current),
                strap("Metal1 strips", "Metal1", strip_width, 0.0, rows[-1][3] - rows[-1][1] - (band[1] - band[0]),
                      shares, current),
                cuts("Via1", "Via1", via1, current)]
    if band_segments:
        elements.append(strap("Metal2 bands", "Metal2", min(band_heights), 0.0, max(band_segments),
                              [1.0] * len(band_segments), current, ends=2))
    elements.append(cuts("Via2", "Via2", via2, current))

    # Stripes from the farthest band they serve to the bus, then the bus along the rows to the pin, Metal3 to
    # Metal5 at the bus's height and TopMetal1 at its own in parallel
    _, px, py = drawing.label(pin)
    bus = drawing.covering("Metal3", px, py)
    if not bus:
        raise DrawingError(f"{drawing.name}: {pin} is not on a Metal3 bus")
    widths, runs, reach = {}, [], []
    for stripe_x, stripe_y, row in crossings:
        slab = drawing.covering("Metal3", stripe_x, stripe_y)
        if not slab:
            raise DrawingError(f"{drawing.name}: no Metal3 at ({stripe_x:.2f}, {stripe_y:.2f})")
        if slab[0][2] - slab[0][0] > slab[0][3] - slab[0][1]:
            reach += [abs(row[0] - px), abs(row[2] - px)]
            continue
        reach.append(abs(stripe_x - px))
        runs.append(max(min(box[1] for box in bus) - stripe_y, stripe_y - max(box[3] for box in bus), 0.0))
        widths.setdefault(round(stripe_x, 2), slab[0][2] - slab[0][0])
    if widths:
        elements.append(strap("stripes", "Metal3+Metal4", min(widths.values()), max(runs), 0.0, [1.0] * len(widths),
                              current))
    parts = [strap("bus", "Metal3+Metal4+Metal5", bus[0][3] - bus[0][1], min(reach), max(reach) - min(reach),
                   current=current)]
    if top := drawing.covering("TopMetal1", px, py):
        parts.append(strap("bus", "TopMetal1", top[0][3] - top[0][1], min(reach), max(reach) - min(reach),
                           current=current))
    elements.append(parallel("bus" if len(parts) == 1 else "bus, up to TopMetal1", parts))
    return elements


def count_drv_out(drawing, side_ma, shared_ma):
    """Each side's supply and output paths: the VDD_DRV pin to the PMOS sources, the PMOS drains to the GATE
    pin, the GATE pin to the NMOS drains and the NMOS sources to the VSS pin."""
    (poly_x, poly_y), well = centres(drawing.shapes("GatPoly")), drawing.shapes("NWell")
    rows = [box for box in drawing.shapes("Activ").tolist()
            if np.any((poly_x > box[0]) & (poly_x < box[2]) & (poly_y > box[1]) & (poly_y < box[3]))]
    report = {}
    for sign, side in ((-1, "p"), (1, "n")):
        mine = [row for row in rows if (row[0] + row[2]) * sign > 0]
        pmos = [row for row in mine if any(w[0] <= row[0] and w[2] >= row[2] and w[1] <= row[1] and w[3] >= row[3]
                                           for w in well)]
        nmos = [row for row in mine if row not in pmos]
        if not pmos or not nmos:
            raise DrawingError(f"{drawing.name}: side {side} needs PMOS and NMOS rows")
        for name, block, parity, pin in (("supply", pmos, 0, "VDD_DRV"), ("pmos_out", pmos, 1, f"GATE_{side.upper()}"),
                                         ("nmos_out", nmos, 1, f"GATE_{side.upper()}"), ("ground", nmos, 0, "VSS")):
            report[f"{name}_{side}"] = row_terminal(drawing, block, parity, pin, side_ma)
    return report


def count_trim_bank(drawing, side_ma, shared_ma):
    """DRAIN pin to the units' top plates: the TopMetal2 bus, its row straps and the TopVia2 cuts. The bank
    carries only the units' capacitive current, so no DC density applies."""
    report, (top_x, _) = {}, centres(drawing.shapes("TopVia2"))
    for sign, side in ((-1, "p"), (1, "n")):
        _, x, y = drawing.label(f"DRAIN_{side.upper()}")
        bus = drawing.covering("TopMetal2", x, y)
        rows = [box for box in drawing.shapes("TopMetal2").tolist()
                if (box[0] + box[2]) * sign > 0 and box[2] - box[0] > 3 * (box[3] - box[1])]
        if not bus or not rows:
            raise DrawingError(f"{drawing.name}: DRAIN_{side.upper()} has no TopMetal2 bus and row straps")
        bus, units = min(bus, key=lambda box: box[2] - box[0]), np.abs(top_x[top_x * sign > 0])
        window = (min(box[0] for box in rows), min(box[1] for box in rows), max(box[2] for box in rows),
                  max(box[3] for box in rows))
        report[f"drain_{side}"] = [
            strap("drain bus", "TopMetal2", bus[2] - bus[0], 0.0, bus[3] - bus[1], ends=2),
            strap("row straps", "TopMetal2", min(box[3] - box[1] for box in rows), abs(near(bus) - units.max()),
                  units.max() - units.min(), [1.0] * len(rows)),
            cuts("unit top plates", "TopVia2", drawing.count("TopVia2", *window), 0.0)]
    return report


COUNTS = {"efpa_switch": count_switch, "efpa_drv_out": count_drv_out, "efpa_trim_bank": count_trim_bank}
SIDE_CURRENT = {"efpa_switch": SIDE_MA, "efpa_drv_out": DRIVER_SIDE_MA, "efpa_trim_bank": 0.0}

# Where each counted part sits in the cell's netlist: the channel terminals (never the bulk) on NET of the
# devices of MODEL that touch SIDE move to a node of their own, joined to NET by the count
NETLIST = {
    "efpa_switch": {"drain": ("DRAIN_{S}", "sg13_hv_nmos", "DRAIN_{S}"),
                    "mid": ("mid_{s}", "sg13_hv_nmos", "DRAIN_{S}"),
                    "vss": ("VSS", "sg13_lv_nmos", "GATE_{S}"), "gate": ("GATE_{S}", "sg13_lv_nmos", "GATE_{S}")},
    "efpa_drv_out": {"supply": ("VDD_DRV", "sg13_lv_pmos", "GATE_{S}"),
                     "pmos_out": ("GATE_{S}", "sg13_lv_pmos", "GATE_{S}"),
                     "nmos_out": ("GATE_{S}", "sg13_lv_nmos", "GATE_{S}"),
                     "ground": ("VSS", "sg13_lv_nmos", "GATE_{S}")},
    "efpa_trim_bank": {"drain": ("DRAIN_{S}", "cap_cmim", "DRAIN_{S}")},
}


def figures(report):
    lines = {"_ohm_".join(part.rsplit("_", 1)): total(elements)
             for part, elements in report.items() if part != "shared"}
    for side in ("p", "n"):
        if all(f"{name}_ohm_{side}" in lines for name in ("drain", "mid", "vss")):
            lines[f"path_ohm_{side}"] = sum(lines[f"{name}_ohm_{side}"] for name in ("drain", "mid", "vss"))
    lines["density_ratio"] = worst([element for elements in report.values() for element in elements]).ratio
    return lines


def resistors(cell, report):
    """Lines of NET MODEL SIDE OHM PART for efpa/extracted.py."""
    rows = []
    for part, elements in report.items():
        if part != "shared":
            name, side = part.rsplit("_", 1)
            net, model, touching = (text.format(S=side.upper(), s=side) for text in NETLIST[cell][name])
            rows.append(f"{net} {model} {touching} {total(elements):.5f} {part}")
    return "\n".join(rows) + "\n"


def carried(path, cell, report):
    """Check that the cell's subcircuit in a netlist holds each counted part at its value."""
    inside, found = False, {}
    for words in (line.split() for line in Path(path).read_text().splitlines()):
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0].startswith("Rcount_"):
            found[words[0][len("Rcount_"):]] = float(words[3])
    if not inside:
        raise DrawingError(f"{path} holds no subcircuit {cell}")
    for part, elements in report.items():
        if part != "shared" and abs(found.get(part, -1.0) - total(elements)) > 1e-4 * max(1.0, total(elements)):
            raise DrawingError(f"{path}: {cell} does not carry the counted {part} of {total(elements):.5f} ohm")
    return len(found)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Counted series resistance and current density of a drawn cell")
    parser.add_argument("gds", help="the drawn cell's GDS, as build/layout/CELL.gds")
    parser.add_argument("--side-ma", type=float, help="DC current of one side (mA), the cell's at ff_hot by default")
    parser.add_argument("--shared-ma", type=float, default=SHARED_MA, help="DC current of a shared strap (mA)")
    parser.add_argument("--resistors", help="write the counted parts here for efpa/extracted.py")
    parser.add_argument("--netlist", help="a netlist of the cell that must carry this count, as simulated")
    options = parser.parse_args(arguments)
    try:
        drawing = Drawing(options.gds)
        if drawing.name not in COUNTS:
            raise DrawingError(f"no count is known for cell {drawing.name}")
        side_ma = options.side_ma if options.side_ma is not None else SIDE_CURRENT[drawing.name]
        report = COUNTS[drawing.name](drawing, side_ma, options.shared_ma)
        found = carried(options.netlist, drawing.name, report) if options.netlist else 0
    except (DrawingError, OSError, ValueError) as error:
        print(f"power_path: {error}", file=sys.stderr)
        return 1
    print(f"power_path: {drawing.name}, {side_ma:g} mA a side, {options.shared_ma:g} mA shared, "
          "Max column of the Process Specification")
    for part, elements in report.items():
        for element in elements:
            print(f"  {part:7s} {element.name:28s} {element.note:34s} {1000 * element.ohm:8.2f} mohm "
                  f"{element.ratio:6.2f} of limit")
    for name, value in figures(report).items():
        print(f"{name} = {value:.4g}")
    if options.netlist:
        print(f"power_path: {options.netlist} carries all {found} counted parts")
    if options.resistors:
        Path(options.resistors).write_text(resistors(drawing.name, report))
        print(f"power_path: counted parts written to {options.resistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
