"""Power-path count of the drawn cells."""

import argparse
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Kit values from the SG13G2 Process Specification, Rev. 1.2, each at its Max column,
# the worst wafer that passes, as the budget of the power path is set
# Section 2.13, Resistances, Line Width Deltas, Temperature Coefficients (ohm a square)
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
# Section 2.14, Contact & Via Resistances (ohm a cut; Cont is Metal1 to silicide on nSD-Activ,
# PolyCont the same contact on GatPoly)
CUT = {"Cont": 22.0, "PolyCont": 20.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0,
       "TopVia2": 2.2}
# Section 2.15, Maximum Current Densities, 11 years at 105 C: a line up to the width given carries
# the current given (mA), a wider one the current density given (mA/um)
LINE = {"Metal1": (0.16, 0.36, 0.36, 1.0), "Metal2": (0.2, 0.3, 0.6, 2.0), "Metal3": (0.2, 0.3, 0.6, 2.0),
        "Metal4": (0.2, 0.3, 0.6, 2.0), "Metal5": (0.2, 0.3, 0.6, 2.0), "TopMetal1": (0.0, 0.0, 0.0, 15.0),
        "TopMetal2": (0.0, 0.0, 0.0, 16.0)}
CUT_LIMIT = {"Cont": 0.3, "PolyCont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
             "TopVia2": 10.0}

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "ThickGateOx": (44, 0), "Via3": (49, 0),
          "NWell": (31, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PIN_TEXT = 25

# DC currents at ff_hot, the worst corner for current (mA): pa bench, VDD_PA current split over
# the two sides, both sides and the driver on the shared VSS strap, drv_out bench supply power
SIDE_MA = 54.5
SHARED_MA = 150.0
DRIVER_SIDE_MA = 6.5


class DrawingError(Exception):
    """A file, layer, label or structure that the count needs is missing or unreadable."""


# GDSII stream records used here
UNITS, ENDLIB, BGNSTR, STRNAME = 0x03, 0x04, 0x05, 0x06
BOUNDARY, PATH, SREF, AREF, TEXT, LAYER, DATATYPE, WIDTH, XY, ENDEL = (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x0D, 0x0E,
                                                                      0x0F, 0x10, 0x11)
SNAME, COLROW, TEXTTYPE, STRING, STRANS, MAG, ANGLE, BOX, BOXTYPE = (0x12, 0x13, 0x16, 0x19, 0x1A, 0x1B, 0x1C,
                                                                    0x2D, 0x2E)


def _real8(raw):
    sign = -1.0 if raw[0] & 0x80 else 1.0
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:8], "big") / float(1 << 56)
    return sign * mantissa * 16.0 ** exponent


def _records(data):
    position = 0
    while position < len(data):
        if position + 4 > len(data):
            raise DrawingError("the GDS ends inside a record header")
        length, kind, _ = struct.unpack(">HBB", data[position:position + 4])
        if length < 4 or position + length > len(data):
            raise DrawingError(f"unreadable GDS record at byte {position}")
        yield kind, data[position + 4:position + length]
        position += length
        if kind == ENDLIB:
            return
    raise DrawingError("the GDS has no end of library")


def _integers(body, size):
    return struct.unpack(f">{len(body) // size}{'h' if size == 2 else 'i'}", body)


def _slabs(points):
    """Split a Manhattan polygon into rectangles, one band between each pair of vertex heights."""
    if len(points) > 1 and tuple(points[0]) == tuple(points[-1]):
        points = points[:-1]
    edges = list(zip(points, points[1:] + points[:1]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        raise DrawingError("only Manhattan polygons are read")
    uprights = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in edges if a[0] == b[0] and a[1] != b[1]]
    heights = sorted({point[1] for point in points})
    boxes = []
    for low, high in zip(heights, heights[1:]):
        middle = (low + high) / 2
        crossings = sorted(x for x, bottom, top in uprights if bottom < middle < top)
        boxes.extend((left, low, right, high) for left, right in zip(crossings[0::2], crossings[1::2]))
    return boxes


@dataclass
class _Cell:
    boxes: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)
    references: list = field(default_factory=list)


def _transform(points, origin, angle, mirror, magnification):
    """Apply a GDS placement to an array of points: mirror about x, rotate, scale, move."""
    points = np.array(points, dtype=float)
    if mirror:
        points[:, 1] = -points[:, 1]
    turns = round(angle / 90.0)
    if abs(angle - 90.0 * turns) > 1e-9:
        raise DrawingError(f"a placement at {angle} degrees is not Manhattan")
    cosine, sine = [(1, 0), (0, 1), (-1, 0), (0, -1)][turns % 4]
    x, y = points[:, 0].copy(), points[:, 1].copy()
    points[:, 0] = (cosine * x - sine * y) * magnification + origin[0]
    points[:, 1] = (sine * x + cosine * y) * magnification + origin[1]
    return points


class Drawing:
    """The flattened shapes of one GDS top cell: boxes by layer and the pin labels, in um."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise DrawingError(f"no GDS file at {path}")
        cells, unit = self._read(path.read_bytes())
        referenced = {reference[0] for cell in cells.values() for reference in cell.references}
        # KLayout keeps its PCell context in a cell of its own, which is no part of the drawing
        tops = [name for name in cells if name not in referenced and not name.startswith("$$$CONTEXT_INFO")]
        if len(tops) != 1:
            raise DrawingError(f"expected one top cell in {path}, found {tops}")
        self.name = tops[0]
        boxes, self.labels = {}, []
        self._flatten(cells, self.name, lambda points: points, boxes)
        self.boxes = {key: np.array(found) * unit for key, found in boxes.items()}
        self.labels = [(key, text, x * unit, y * unit) for key, text, x, y in self.labels]

    @staticmethod
    def _read(data):
        cells, cell, element, unit = {}, None, None, None
        for kind, body in _records(data):
            if kind == UNITS:
                unit = _real8(body[8:16]) * 1e6
            elif kind == BGNSTR:
                cell = _Cell()
            elif kind == STRNAME:
                cells[body.rstrip(b"\0").decode("ascii")] = cell
            elif kind in (BOUNDARY, BOX, PATH, SREF, AREF, TEXT):
                element = {"kind": kind, "angle": 0.0, "mirror": False, "magnification": 1.0, "width": 0}
            elif element is None:
                continue
            elif kind in (LAYER, DATATYPE, TEXTTYPE, BOXTYPE, WIDTH):
                element[kind] = _integers(body, 2 if kind != WIDTH else 4)[0]
            elif kind == XY:
                values = _integers(body, 4)
                element["xy"] = list(zip(values[0::2], values[1::2]))
            elif kind in (SNAME, STRING):
                element[kind] = body.rstrip(b"\0").decode("ascii")
            elif kind == STRANS:
                element["mirror"] = bool(body[0] & 0x80)
            elif kind in (MAG, ANGLE):
                element["magnification" if kind == MAG else "angle"] = _real8(body)
            elif kind == COLROW:
                element["colrow"] = _integers(body, 2)
            elif kind == ENDEL:
                Drawing._store(cell, element)
                element = None
        if unit is None or not cells:
            raise DrawingError("the GDS holds no units or no cell")
        return cells, unit

    @staticmethod
    def _store(cell, element):
        kind, points = element["kind"], element.get("xy")
        if cell is None or not points:
            raise DrawingError("a GDS element lies outside a cell or has no points")
        if kind in (BOUNDARY, BOX, PATH):
            key = (element[LAYER], element.get(DATATYPE, element.get(BOXTYPE, 0)))
            if kind == PATH:
                points = np.array(points, dtype=float)
                low, high = points.min(axis=0), points.max(axis=0)
                if len(points) != 2 or (low[0] != high[0] and low[1] != high[1]):
                    raise DrawingError("only straight two-point paths are read")
                low, high = low - element["width"] / 2, high + element["width"] / 2
                cell.boxes.setdefault(key, []).append((low[0], low[1], high[0], high[1]))
            else:
                cell.boxes.setdefault(key, []).extend(_slabs(points))
        elif kind == TEXT:
            cell.texts.append(((element[LAYER], element.get(TEXTTYPE, 0)), element[STRING], *points[0]))
        else:
            placements = [points[0]]
            if kind == AREF:
                columns, rows = element["colrow"]
                step_x = [(points[1][i] - points[0][i]) / columns for i in (0, 1)]
                step_y = [(points[2][i] - points[0][i]) / rows for i in (0, 1)]
                placements = [(points[0][0] + c * step_x[0] + r * step_y[0], points[0][1] + c * step_x[1] + r * step_y[1])
                              for c in range(columns) for r in range(rows)]
            for origin in placements:
                cell.references.append((element[SNAME], origin, element["angle"], element["mirror"],
                                        element["magnification"]))

    def _flatten(self, cells, name, place, boxes):
        if name not in cells:
            raise DrawingError(f"cell {name} is placed but not drawn")
        cell = cells[name]
        for key, found in cell.boxes.items():
            corners = np.array(found)
            low, high = place(corners[:, 0:2]), place(corners[:, 2:4])
            boxes.setdefault(key, []).extend(np.hstack([np.minimum(low, high), np.maximum(low, high)]).tolist())
        for key, text, x, y in cell.texts:
            point = place(np.array([[x, y]], dtype=float))[0]
            self.labels.append((key, text, point[0], point[1]))
        for child, origin, angle, mirror, magnification in cell.references:
            def inner(points, origin=origin, angle=angle, mirror=mirror, magnification=magnification):
                return place(_transform(points, origin, angle, mirror, magnification))
            self._flatten(cells, child, inner, boxes)

    def shapes(self, layer):
        found = self.boxes.get(LAYERS[layer])
        if found is None or not len(found):
            raise DrawingError(f"{self.name} has no {layer}")
        return found

    def count(self, layer, x0, y0, x1, y1):
        """Cuts of a layer whose centres lie in a window."""
        found = self.shapes(layer)
        x, y = (found[:, 0] + found[:, 2]) / 2, (found[:, 1] + found[:, 3]) / 2
        return int(np.count_nonzero((x > x0) & (x < x1) & (y > y0) & (y < y1)))

    def covering(self, layer, x, y):
        """The boxes of a layer that hold a point, largest first."""
        found = self.shapes(layer)
        inside = found[(found[:, 0] <= x) & (found[:, 2] >= x) & (found[:, 1] <= y) & (found[:, 3] >= y)]
        return sorted(inside.tolist(), key=lambda box: -(box[2] - box[0]) * (box[3] - box[1]))

    def label(self, text):
        for (number, kind), found, x, y in self.labels:
            if found == text and kind == PIN_TEXT:
                return next(name for name, key in LAYERS.items() if key[0] == number), x, y
        raise DrawingError(f"{self.name} has no label {text}")


# Counting
def line_limit(layer, width):
    """DC current that a line of this width may carry, in mA."""
    narrowest, narrow, current, density = LINE[layer]
    if width < narrowest - 1e-9:
        raise DrawingError(f"{layer} {width:.3f} um wide is narrower than the table")
    return current if width <= narrow + 1e-9 else density * width


@dataclass
class Element:
    name: str
    ohm: float
    ratio: float
    note: str


def cuts(name, layer, count, current):
    """An array of cuts that shares the current evenly."""
    if count < 1:
        raise DrawingError(f"{name}: no {layer} cut found")
    return Element(name, CUT[layer] / count, current / count / CUT_LIMIT[layer], f"{count} {layer} cuts")


def strap(name, layer, width, through, collect=0.0, shares=(1.0,), current=0.0, ends=1):
    """Parallel straps of one width; each carries its share of the current through a length and
    gathers it evenly along another, which counts a third of its squares (a twelfth when fed from
    both ends). The shares are the straps' parts of the current and set both resistance and density.
    Layers joined by a via array over their whole area (layer as "Metal3+Metal4") count as sheets in
    parallel, each carrying the current in proportion to its conductance."""
    if width <= 0 or through < 0 or collect < 0 or not shares:
        raise DrawingError(f"{name}: no strap to count")
    layers = layer.split("+")
    conductance = {each: 1.0 / SHEET[each] for each in layers}
    sheet = 1.0 / sum(conductance.values())
    total = sum(shares)
    one = sheet * (through + collect / (3 if ends == 1 else 12)) / width
    ohm = one * sum((share / total) ** 2 for share in shares)
    ratio = max(current * max(shares) / total * conductance[each] * sheet / line_limit(each, width) for each in layers)
    count = len(shares)
    return Element(name, ohm, ratio, f"{count} x {layer} {width:.2f} um, {through:.2f} + {collect:.2f} um")


def parallel(name, elements):
    """Elements side by side, sharing the current as their conductances."""
    conductance = [1.0 / element.ohm for element in elements]
    share = [each / sum(conductance) for each in conductance]
    return Element(name, 1.0 / sum(conductance), max(element.ratio * part for element, part in zip(elements, share)),
                   " | ".join(element.note for element in elements))


def total(elements):
    return sum(element.ohm for element in elements)


def worst(elements):
    return max(elements, key=lambda element: element.ratio)


# Structures of the drawn cells
def _side(boxes, sign):
    centre = (boxes[:, 0] + boxes[:, 2]) / 2
    return boxes[centre * sign > 0]


def _strips(drawing, active):
    """Contact rows of one active area, bottom up: (centre y, contacts) for each strip."""
    x0, y0, x1, y1 = active
    found = drawing.shapes("Cont")
    centre_x, centre_y = (found[:, 0] + found[:, 2]) / 2, (found[:, 1] + found[:, 3]) / 2
    inside = (centre_x > x0) & (centre_x < x1) & (centre_y > y0) & (centre_y < y1)
    rows = {}
    for y in np.round(centre_y[inside], 3):
        rows[y] = rows.get(y, 0) + 1
    strips = sorted(rows.items())
    if len(strips) < 3:
        raise DrawingError(f"{drawing.name}: no contact rows in the active area at {active}")
    return strips


def _width(drawing, layer, x, y):
    boxes = drawing.covering(layer, x, y)
    if not boxes:
        raise DrawingError(f"{drawing.name}: no {layer} at ({x:.2f}, {y:.2f})")
    return max(box[3] - box[1] for box in boxes), boxes


def _terminals(drawing, actives):
    """Strips of a set of devices, the outer (even) ones and the odd ones, each as
    (active area, centre y, contacts, fingers beside it)."""
    even, odd = [], []
    for active in actives:
        strips = _strips(drawing, active)
        for index, (y, contacts) in enumerate(strips):
            fingers = 1 if index in (0, len(strips) - 1) else 2
            (odd if index % 2 else even).append((active, y, contacts, fingers))
    return even, odd


def count_switch(drawing, side_ma, shared_ma):
    """Drain pin to VSS pin of each side, the gate pin to the poly, and the shared VSS plate."""
    actives = drawing.shapes("Activ")
    thick = drawing.shapes("ThickGateOx")
    poly = drawing.shapes("GatPoly")
    poly_x, poly_y = (poly[:, 0] + poly[:, 2]) / 2, (poly[:, 1] + poly[:, 3]) / 2
    large = np.array([box for box in actives.tolist() if (box[2] - box[0]) * (box[3] - box[1]) > 20.0
                      and np.any((poly_x > box[0]) & (poly_x < box[2]) & (poly_y > box[1]) & (poly_y < box[3]))])

    def in_thick(box):
        return any(t[0] <= box[0] and t[2] >= box[2] and t[1] <= box[1] and t[3] >= box[3] for t in thick)

    report = {}
    for sign, side in ((-1, "p"), (1, "n")):
        mine = _side(large, sign)
        hv = [box for box in mine.tolist() if in_thick(box)]
        lv = sorted((box for box in mine.tolist() if not in_thick(box)), key=lambda box: box[1])
        if len(hv) != 1 or not lv:
            raise DrawingError(f"{drawing.name}: side {side} needs one hv and some lv active areas")
        hv = hv[0]
        outer = (lambda box: box[2]) if sign > 0 else (lambda box: -box[0])
        inner = (lambda box: box[0]) if sign > 0 else (lambda box: -box[2])
        hv_mid, hv_drain = _terminals(drawing, [hv])
        vss, lv_mid = _terminals(drawing, lv)
        hv_length, lv_length = hv[2] - hv[0], lv[0][2] - lv[0][0]
        drain, mid, ground = [], [], []

        # Drain bus, from its pin on Metal3 down to Metal1
        _, pin_x, pin_y = drawing.label(f"DRAIN_{side.upper()}")
        bus = drawing.covering("Metal1", pin_x, pin_y)
        if not bus:
            raise DrawingError(f"{drawing.name}: DRAIN_{side.upper()} is not on a Metal1 drain bus")
        bus = bus[0]
        for layer in ("Via2", "Via1"):
            drain.append(cuts(f"drain bus {layer}", layer, drawing.count(layer, *bus), side_ma))
        bus_width, bus_length = bus[2] - bus[0], bus[3] - bus[1]
        drain.append(strap("drain bus Metal1", "Metal1", bus_length, 0.0, bus_width, current=side_ma))

        # Cascode drain strips on Metal1 into the bus, and their contacts
        width, boxes = _width(drawing, "Metal1", (hv[0] + hv[2]) / 2, hv_drain[0][1])
        exit_length = max(abs(box[0 if sign < 0 else 2]) for box in boxes) - abs(outer(hv) * sign)
        drain.append(strap("cascode drain strips", "Metal1", width, exit_length, hv_length,
                              [strip[3] for strip in hv_drain], side_ma))
        drain.append(cuts("cascode drain contacts", "Cont", sum(strip[2] for strip in hv_drain), side_ma))

        # Cascode source strips up to Metal2 and across the lane into the mid bus
        mid.append(cuts("cascode mid contacts", "Cont", sum(strip[2] for strip in hv_mid), side_ma))
        via1 = sum(drawing.count("Via1", hv[0], y - 0.2, hv[2], y + 0.2) for _, y, _, _ in hv_mid)
        mid.append(cuts("cascode mid Via1", "Via1", via1, side_ma))
        width, boxes = _width(drawing, "Metal2", (hv[0] + hv[2]) / 2, hv_mid[1][1])
        lane = max(abs(box[2 if sign < 0 else 0]) for box in boxes)
        crossing = abs(inner(hv) * sign) - lane if sign > 0 else lane - abs(hv[2])
        mid.append(strap("cascode mid strips", "Metal2", width, abs(crossing), hv_length,
                              [strip[3] for strip in hv_mid], side_ma))

        # Mid bus across, from the cascode's lane to the lv strips
        lv_edge = max(abs(box[2 if sign > 0 else 0]) for box in lv)
        middle = (lane + lv_edge) / 2 * sign
        mid_bus = drawing.covering("Metal2", middle, (hv[1] + hv[3]) / 2)
        if not mid_bus:
            raise DrawingError(f"{drawing.name}: no Metal2 mid bus on side {side}")
        mid_bus = mid_bus[0]
        mid.append(strap("mid bus", "Metal2", hv[3] - hv[1], mid_bus[2] - mid_bus[0], current=side_ma))

        # lv drain strips on Metal2 across the gate lane, down through Via1 and the contacts
        width, boxes = _width(drawing, "Metal2", (lv[0][0] + lv[0][2]) / 2, lv_mid[0][1])
        crossing = abs(mid_bus[0 if sign > 0 else 2]) - lv_edge
        mid.append(strap("lv mid strips", "Metal2", width, crossing, lv_length,
                              [strip[3] for strip in lv_mid], side_ma))
        via1 = sum(drawing.count("Via1", active[0], y - 0.2, active[2], y + 0.2) for active, y, _, _ in lv_mid)
        mid.append(cuts("lv mid Via1", "Via1", via1, side_ma))
        mid.append(cuts("lv mid contacts", "Cont", sum(strip[2] for strip in lv_mid), side_ma))

        # lv source strips on Metal1 out to the spine
        ground.append(cuts("lv VSS contacts", "Cont", sum(strip[2] for strip in vss), side_ma))
        width, boxes = _width(drawing, "Metal1", (lv[0][0] + lv[0][2]) / 2, vss[0][1])
        spine_edge = min(abs(box[0 if sign > 0 else 2]) for box in boxes)
        inner_lv = min(abs(inner(box) * sign) for box in lv)
        ground.append(strap("lv VSS strips", "Metal1", width, inner_lv - spine_edge, lv_length,
                              [strip[3] for strip in vss], side_ma))

        # Spine, up from Metal1 to the VSS pin on TopMetal1 over this side's half
        spine = drawing.covering("Metal1", sign * spine_edge / 2, (lv[0][1] + lv[-1][3]) / 2)
        if not spine:
            raise DrawingError(f"{drawing.name}: no Metal1 spine on side {side}")
        spine = spine[0]
        half = (0.0, spine[1], spine[2], spine[3]) if sign > 0 else (spine[0], spine[1], 0.0, spine[3])
        ground.append(strap("spine Metal1", "Metal1", half[3] - half[1], 0.0, half[2] - half[0], current=side_ma))
        for layer in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
            ground.append(cuts(f"spine {layer}", layer, drawing.count(layer, *half), side_ma))
        report.update({f"drain_{side}": drain, f"mid_{side}": mid, f"vss_{side}": ground})
        report[f"gate_{side}"] = _switch_gate(drawing, side, sign, lv, lv_edge, mid_bus)

    # Check the VSS pin's plate for density alone, as if the shared current came in at one end
    _, x, y = drawing.label("VSS")
    plate = drawing.covering("TopMetal1", x, y)
    if not plate:
        raise DrawingError(f"{drawing.name}: the VSS label is not on TopMetal1")
    width = max(box[2] for box in plate) - min(box[0] for box in plate)
    shared = strap("VSS plate at the shared current", "TopMetal1", width, plate[0][3] - plate[0][1], current=shared_ma)
    report["shared"] = [Element(shared.name, 0.0, shared.ratio, shared.note + ", density only")]
    return report


def _switch_gate(drawing, side, sign, lv, lv_edge, mid_bus):
    """Gate pin on the TopMetal1 plate, the posts down to the Metal1 strap, the strap and the poly contacts."""
    _, x, y = drawing.label(f"GATE_{side.upper()}")
    plate = drawing.covering("TopMetal1", x, y)
    if not plate:
        raise DrawingError(f"{drawing.name}: GATE_{side.upper()} is not on a TopMetal1 plate")
    plate = plate[0]
    pads = [box for box in drawing.shapes("Metal4").tolist()
            if box[0] >= plate[0] - 1e-6 and box[2] <= plate[2] + 3.0 and box[3] - box[1] < 5.0
            and (box[0] + box[2]) / 2 * sign > 0 and box[1] >= plate[1] - 1.0]
    if not pads:
        raise DrawingError(f"{drawing.name}: no gate posts under GATE_{side.upper()}")
    lowest = min(box[1] for box in pads)
    elements = [strap("gate plate", "TopMetal1", plate[2] - plate[0], 0.0, plate[3] - lowest)]
    for layer in ("TopVia1", "Via4", "Via3", "Via2", "Via1"):
        elements.append(cuts(f"gate posts {layer}", layer, sum(drawing.count(layer, *box) for box in pads), 0.0))
    lane = (lv_edge + abs(mid_bus[0 if sign > 0 else 2])) / 2 * sign
    straps = [box for box in drawing.covering("Metal1", lane, (lv[0][1] + lv[0][3]) / 2)]
    if not straps:
        raise DrawingError(f"{drawing.name}: no gate strap in the lane on side {side}")
    strap_width = straps[-1][2] - straps[-1][0]
    segment = lv[0][3] - lv[0][1]
    elements.append(strap("gate strap", "Metal1", strap_width, 0.0, segment, [1.0] * len(lv), ends=2))
    window = (min(lane, lane + sign) - 0.5, lv[0][1] - 5.0, max(lane, lane + sign) + 0.5, lv[-1][3] + 5.0)
    poly = drawing.count("Cont", *window)
    elements.append(cuts("gate contacts", "PolyCont", poly, 0.0))
    return elements


def _clusters(values, gap=1.0):
    """Centres of groups of sorted values closer than gap."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] < gap:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [sum(group) / len(group) for group in groups]


def _vertical_extent(drawing, layer, x, slab):
    """Bottom and top of the metal above and below a slab at one x, across the slabs it was split into."""
    low, high = slab[1], slab[3]
    for step in (-1, 1):
        while True:
            edge = low if step < 0 else high
            found = drawing.covering(layer, x, edge + step * 1e-3)
            if not found:
                break
            if step < 0:
                low = min(box[1] for box in found)
            else:
                high = max(box[3] for box in found)
    return low, high


def _row_terminal(drawing, rows, parity, pin, current):
    """One terminal of a block of rows, from the contacts to its pin: contacts, Metal1 strips,
    Via1 on the terminal's band, the Metal2 band of each row, Via2, the stripes and the bus."""
    contacts, via1, via2, strip_shares, band_heights, crossings = 0, 0, 0, [], [], []
    band_segments, finger, band_length, strip_width = [], 0.0, 0.0, None
    found = drawing.shapes("Cont")
    x, y = (found[:, 0] + found[:, 2]) / 2, (found[:, 1] + found[:, 3]) / 2
    first = drawing.shapes("Via1")
    fx, fy = (first[:, 0] + first[:, 2]) / 2, (first[:, 1] + first[:, 3]) / 2
    for row in rows:
        inside = (x > row[0]) & (x < row[2]) & (y > row[1]) & (y < row[3])
        columns = _clusters(x[inside], gap=0.2)
        # Number the strips from the row's outer end, where the PCell puts its first source strip
        if (row[0] + row[2]) > 0:
            columns.reverse()
        finger = row[3] - row[1]
        middle_y = (row[1] + row[3]) / 2
        band = None
        for index, column in enumerate(columns):
            if index % 2 != parity:
                continue
            contacts += int(np.count_nonzero(inside & (np.abs(x - column) < 0.1)))
            mine = (np.abs(fx - column) < 0.2) & (fy > row[1] - 0.5) & (fy < row[3] + 0.5)
            via1 += int(np.count_nonzero(mine))
            if band is None and np.any(mine):
                band = (first[mine, 1].min(), first[mine, 3].max())
                strip_width = min(box[2] - box[0] for box in drawing.covering("Metal1", column, middle_y))
            strip_shares.append(1 if index in (0, len(columns) - 1) else 2)
        if band is None:
            raise DrawingError(f"{drawing.name}: no Via1 on the strips of the row at {row}")
        band_length = band[1] - band[0]
        height, slabs = _width(drawing, "Metal2", (row[0] + row[2]) / 2, (band[0] + band[1]) / 2)
        low, high = _vertical_extent(drawing, "Metal2", (row[0] + row[2]) / 2, slabs[0])
        cuts2 = drawing.shapes("Via2")
        cx, cy = (cuts2[:, 0] + cuts2[:, 2]) / 2, (cuts2[:, 1] + cuts2[:, 3]) / 2
        here = (cx > row[0]) & (cx < row[2]) & (cy > low) & (cy < high)
        via2 += int(np.count_nonzero(here))
        stripes = _clusters(cx[here], gap=1.0)
        if not stripes:
            raise DrawingError(f"{drawing.name}: no Via2 on the band of the row at {row}")
        crossings.extend((stripe, (low + high) / 2, row) for stripe in stripes)
        band_heights.append(height)
        over = drawing.covering("Metal3", stripes[0], (low + high) / 2)
        if over and over[0][2] - over[0][0] >= 0.9 * (row[2] - row[0]):
            # The bus runs over this band with Via2 along it, so the band carries no current along the row
            continue
        band_segments.extend([(row[2] - row[0]) / len(stripes)] * len(stripes))
    elements = [cuts("contacts", "Cont", contacts, current)]
    elements.append(strap("Metal1 strips", "Metal1", strip_width, 0.0, finger - band_length, strip_shares, current))
    elements.append(cuts("Via1", "Via1", via1, current))
    if band_segments:
        elements.append(strap("Metal2 bands", "Metal2", min(band_heights), 0.0, max(band_segments),
                              [1.0] * len(band_segments), current, ends=2))
    elements.append(cuts("Via2", "Via2", via2, current))

    # Metal3 and Metal4 stripes, each from the farthest band it serves to the bus; a row whose band
    # lies under the bus itself needs no stripe
    _, px, py = drawing.label(pin)
    bus = drawing.covering("Metal3", px, py)
    if not bus:
        raise DrawingError(f"{drawing.name}: {pin} is not on a Metal3 bus")
    bus_low, bus_high = min(box[1] for box in bus), max(box[3] for box in bus)
    widths, runs, stripe_x, reach = [], [], set(), []
    for sx, sy, row in crossings:
        slab = drawing.covering("Metal3", sx, sy)
        if not slab:
            raise DrawingError(f"{drawing.name}: no Metal3 at ({sx:.2f}, {sy:.2f})")
        if slab[0][2] - slab[0][0] > slab[0][3] - slab[0][1]:
            reach += [abs(row[0] - px), abs(row[2] - px)]
            continue
        reach.append(abs(sx - px))
        runs.append(max(bus_low - sy, sy - bus_high, 0.0))
        if round(sx, 2) not in stripe_x:
            stripe_x.add(round(sx, 2))
            widths.append(slab[0][2] - slab[0][0])
    if stripe_x:
        elements.append(strap("stripes", "Metal3+Metal4", min(widths), max(runs), 0.0, [1.0] * len(stripe_x),
                              current))

    # Bus along the rows, from the nearest to the farthest stripe, then to the pin: Metal3 to Metal5
    # at the bus's height and TopMetal1 at its own, in parallel
    near, far = min(reach), max(reach)
    parts = [strap("bus", "Metal3+Metal4+Metal5", bus[0][3] - bus[0][1], near, far - near, current=current)]
    top = drawing.covering("TopMetal1", px, py) if LAYERS["TopMetal1"] in drawing.boxes else []
    if top:
        parts.append(strap("bus", "TopMetal1", top[0][3] - top[0][1], near, far - near, current=current))
    elements.append(parallel("bus" if len(parts) == 1 else "bus, up to TopMetal1", parts))
    return elements


def count_drv_out(drawing, side_ma, shared_ma):
    """Supply and output paths of each side: the VDD_DRV pin to the PMOS sources, the PMOS drains
    to the GATE pin, the GATE pin to the NMOS drains and the NMOS sources to the VSS pin."""
    actives = drawing.shapes("Activ")
    poly = drawing.shapes("GatPoly")
    well = drawing.shapes("NWell")
    poly_x, poly_y = (poly[:, 0] + poly[:, 2]) / 2, (poly[:, 1] + poly[:, 3]) / 2
    rows = [box for box in actives.tolist()
            if np.any((poly_x > box[0]) & (poly_x < box[2]) & (poly_y > box[1]) & (poly_y < box[3]))]
    report = {}
    for sign, side in ((-1, "p"), (1, "n")):
        mine = [row for row in rows if (row[0] + row[2]) * sign > 0]
        pmos = [row for row in mine if any(w[0] <= row[0] and w[2] >= row[2] and w[1] <= row[1] and w[3] >= row[3]
                                           for w in well)]
        nmos = [row for row in mine if row not in pmos]
        if not pmos or not nmos:
            raise DrawingError(f"{drawing.name}: side {side} needs PMOS and NMOS rows")
        gate = f"GATE_{side.upper()}"
        paths = {
            "supply": _row_terminal(drawing, pmos, 0, "VDD_DRV", side_ma),
            "pmos_out": _row_terminal(drawing, pmos, 1, gate, side_ma),
            "nmos_out": _row_terminal(drawing, nmos, 1, gate, side_ma),
            "ground": _row_terminal(drawing, nmos, 0, "VSS", side_ma),
        }
        for name, elements in paths.items():
            report[f"{name}_{side}"] = elements
    return report


def count_trim_bank(drawing, side_ma, shared_ma):
    """DRAIN pin to the units' top plates: the TopMetal2 bus, its row straps and the TopVia2 cuts.
    The bank carries only the units' capacitive current, so no DC density applies."""
    report = {}
    for sign, side in ((-1, "p"), (1, "n")):
        _, x, y = drawing.label(f"DRAIN_{side.upper()}")
        bus = drawing.covering("TopMetal2", x, y)
        if not bus:
            raise DrawingError(f"{drawing.name}: DRAIN_{side.upper()} is not on a TopMetal2 bus")
        bus = min(bus, key=lambda box: box[2] - box[0])
        rows = [box for box in drawing.shapes("TopMetal2").tolist()
                if (box[0] + box[2]) * sign > 0 and box[2] - box[0] > 3 * (box[3] - box[1])]
        if not rows:
            raise DrawingError(f"{drawing.name}: no TopMetal2 row straps on side {side}")
        window = (min(box[0] for box in rows), min(box[1] for box in rows), max(box[2] for box in rows),
                  max(box[3] for box in rows))
        cuts2 = drawing.shapes("TopVia2")
        cx = (cuts2[:, 0] + cuts2[:, 2]) / 2
        inside = cuts2[(cx * sign > 0)]
        unit_x = [abs((box[0] + box[2]) / 2) for box in inside.tolist()]
        near, far = abs(bus[0] if sign > 0 else bus[2]) - max(unit_x), max(unit_x) - min(unit_x)
        report[f"drain_{side}"] = [
            strap("drain bus", "TopMetal2", bus[2] - bus[0], 0.0, bus[3] - bus[1], ends=2),
            strap("row straps", "TopMetal2", min(box[3] - box[1] for box in rows), abs(near), far, [1.0] * len(rows)),
            cuts("unit top plates", "TopVia2", drawing.count("TopVia2", *window), 0.0),
        ]
    return report


COUNTS = {"efpa_switch": count_switch, "efpa_drv_out": count_drv_out, "efpa_trim_bank": count_trim_bank}
SIDE_CURRENT = {"efpa_switch": SIDE_MA, "efpa_drv_out": DRIVER_SIDE_MA, "efpa_trim_bank": 0.0}


# Where each counted part sits in the cell's netlist: the channel terminals (never the bulk) on NET
# of the devices of MODEL that touch SIDE move to a node of their own, joined to NET by the count
NETLIST = {
    "efpa_switch": {"drain": ("DRAIN_{S}", "sg13_hv_nmos", "DRAIN_{S}"), "mid": ("mid_{s}", "sg13_hv_nmos", "DRAIN_{S}"),
                    "vss": ("VSS", "sg13_lv_nmos", "GATE_{S}"), "gate": ("GATE_{S}", "sg13_lv_nmos", "GATE_{S}")},
    "efpa_drv_out": {"supply": ("VDD_DRV", "sg13_lv_pmos", "GATE_{S}"),
                     "pmos_out": ("GATE_{S}", "sg13_lv_pmos", "GATE_{S}"),
                     "nmos_out": ("GATE_{S}", "sg13_lv_nmos", "GATE_{S}"),
                     "ground": ("VSS", "sg13_lv_nmos", "GATE_{S}")},
    "efpa_trim_bank": {"drain": ("DRAIN_{S}", "cap_cmim", "DRAIN_{S}")},
}


def figures(report):
    lines = {}
    for part, elements in report.items():
        if part != "shared":
            name, side = part.rsplit("_", 1)
            lines[f"{name}_ohm_{side}"] = total(elements)
    for side in ("p", "n"):
        series = [f"{name}_ohm_{side}" for name in ("drain", "mid", "vss")]
        if all(name in lines for name in series):
            lines[f"path_ohm_{side}"] = sum(lines[name] for name in series)
    everything = [element for elements in report.values() for element in elements]
    lines["density_ratio"] = worst(everything).ratio
    return lines


def resistors(cell, report):
    """Lines of NET MODEL SIDE OHM PART for efpa/extracted.py."""
    rows = []
    for part, elements in report.items():
        if part == "shared":
            continue
        name, side = part.rsplit("_", 1)
        net, model, touching = (text.format(S=side.upper(), s=side) for text in NETLIST[cell][name])
        rows.append(f"{net} {model} {touching} {total(elements):.5f} {part}")
    return "\n".join(rows) + "\n"


def _carried(path, cell, report):
    """Check that the cell's subcircuit in a netlist holds each counted part at its value."""
    inside, found = False, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and words and words[0].startswith("Rcount_"):
            found[words[0][len("Rcount_"):]] = float(words[3])
    if not inside:
        raise DrawingError(f"{path} holds no subcircuit {cell}")
    for part, elements in report.items():
        if part == "shared":
            continue
        if part not in found or abs(found[part] - total(elements)) > 1e-4 * max(1.0, total(elements)):
            raise DrawingError(f"{path}: {cell} does not carry the counted {part} of {total(elements):.5f} ohm")
    return len(found)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Counted series resistance and current density of a drawn cell")
    parser.add_argument("gds", help="the drawn cell's GDS, as build/layout/CELL.gds")
    parser.add_argument("--side-ma", type=float, help="DC current of one side (mA); the cell's own at ff_hot by default")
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
        if options.netlist:
            carried = _carried(Path(options.netlist), drawing.name, report)
    except (DrawingError, OSError, KeyError, IndexError, ValueError) as error:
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
        print(f"power_path: {options.netlist} carries all {carried} counted parts")
    if options.resistors:
        Path(options.resistors).write_text(resistors(drawing.name, report))
        print(f"power_path: counted parts written to {options.resistors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
