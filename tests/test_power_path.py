"""Power-path count of the drawn cells."""

import struct

import pytest

from efpa import power_path


def record(kind, kind_of_data, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, kind_of_data) + payload


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value, exponent = value / 16, exponent + 1
    while value < 1 / 16:
        value, exponent = value * 16, exponent - 1
    return bytes([exponent]) + int(value * 2 ** 56).to_bytes(7, "big")


def name(text):
    data = text.encode("ascii")
    return data + b"\0" * (len(data) % 2)


def boundary(layer, x0, y0, x1, y1):
    """A rectangle in nm."""
    points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
    return (record(0x08, 0) + record(0x0D, 2, struct.pack(">h", layer)) + record(0x0E, 2, struct.pack(">h", 0))
            + record(0x10, 3, struct.pack(f">{2 * len(points)}i", *[v for point in points for v in point]))
            + record(0x11, 0))


def polygon(layer, points):
    points = points + points[:1]
    return (record(0x08, 0) + record(0x0D, 2, struct.pack(">h", layer)) + record(0x0E, 2, struct.pack(">h", 0))
            + record(0x10, 3, struct.pack(f">{2 * len(points)}i", *[v for point in points for v in point]))
            + record(0x11, 0))


def reference(cell, x, y, angle=0.0, mirror=False):
    data = record(0x0A, 0) + record(0x12, 6, name(cell))
    if angle or mirror:
        data += record(0x1A, 1, struct.pack(">H", 0x8000 if mirror else 0))
        data += record(0x1C, 5, real8(angle))
    return data + record(0x10, 3, struct.pack(">2i", x, y)) + record(0x11, 0)


def text(layer, string, x, y):
    return (record(0x0C, 0) + record(0x0D, 2, struct.pack(">h", layer)) + record(0x16, 2, struct.pack(">h", 25))
            + record(0x10, 3, struct.pack(">2i", x, y)) + record(0x19, 6, name(string)) + record(0x11, 0))


def library(cells):
    data = record(0x00, 2, struct.pack(">h", 600)) + record(0x01, 2, bytes(24)) + record(0x02, 6, name("test"))
    data += record(0x03, 5, real8(1e-3) + real8(1e-9))
    for cell, body in cells.items():
        data += record(0x05, 2, bytes(24)) + record(0x06, 6, name(cell)) + body + record(0x07, 0)
    return data + record(0x04, 0)


METAL1, VIA1 = power_path.LAYERS["Metal1"][0], power_path.LAYERS["Via1"][0]


def bar_cell():
    """A Metal1 bar of 10 squares, 10 by 1 um, under a 4 by 5 array of Via1 cuts."""
    body = boundary(METAL1, 0, 0, 10000, 1000)
    for column in range(5):
        for line in range(4):
            x, y = 1000 + column * 500, 100 + line * 200
            body += boundary(VIA1, x, y, x + 190, y + 190)
    return body


@pytest.fixture
def bars(tmp_path):
    path = tmp_path / "bars.gds"
    top = reference("bar", 0, 0) + reference("bar", 50000, 0, angle=90.0, mirror=True) + text(METAL1, "PIN", 5000, 500)
    path.write_bytes(library({"bar": bar_cell(), "top": top}))
    return power_path.Drawing(path)


def test_bar_and_cuts_have_their_known_counts(bars):
    boxes = bars.covering("Metal1", 5.0, 0.5)
    print(f"\nbar {boxes}")
    assert boxes == [[0.0, 0.0, 10.0, 1.0]]
    assert bars.count("Via1", 0.0, 0.0, 10.0, 1.0) == 20
    bar = power_path.strap("bar", "Metal1", 1.0, 10.0)
    assert bar.ohm == pytest.approx(10 * power_path.SHEET["Metal1"])
    array = power_path.cuts("array", "Via1", 20, 4.0)
    assert array.ohm == pytest.approx(power_path.CUT["Via1"] / 20)
    assert array.ratio == pytest.approx(4.0 / 20 / power_path.CUT_LIMIT["Via1"])
    assert bars.label("PIN") == ("Metal1", 5.0, 0.5)


def test_placement_is_mirrored_then_turned(bars):
    # Mirrored about x, then turned 90 degrees: (x, y) goes to (y, x), moved by 50 um
    turned = bars.covering("Metal1", 50.5, 5.0)
    assert turned == [[50.0, 0.0, 51.0, 10.0]]
    assert bars.count("Via1", 50.0, 0.0, 51.0, 10.0) == 20


def test_polygons_split_into_their_area(tmp_path):
    path = tmp_path / "l.gds"
    shape = polygon(METAL1, [(0, 0), (4000, 0), (4000, 1000), (1000, 1000), (1000, 3000), (0, 3000)])
    path.write_bytes(library({"l": shape}))
    drawing = power_path.Drawing(path)
    boxes = drawing.shapes("Metal1")
    area = sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes)
    assert area == pytest.approx(4.0 + 2.0)
    assert drawing.covering("Metal1", 0.5, 2.0) == [[0.0, 1.0, 1.0, 3.0]]


def test_gathered_current_counts_a_third_or_a_twelfth():
    through = power_path.strap("through", "Metal2", 2.0, 12.0).ohm
    gathered = power_path.strap("gathered", "Metal2", 2.0, 0.0, 12.0).ohm
    both_ends = power_path.strap("both ends", "Metal2", 2.0, 0.0, 12.0, ends=2).ohm
    assert gathered == pytest.approx(through / 3)
    assert both_ends == pytest.approx(through / 12)


def test_parallel_straps_share_by_their_parts():
    even = power_path.strap("even", "Metal1", 0.26, 1.0, shares=[2, 2, 2, 2], current=1.0)
    uneven = power_path.strap("uneven", "Metal1", 0.26, 1.0, shares=[1, 2, 2, 1], current=1.0)
    one = power_path.SHEET["Metal1"] / 0.26
    assert even.ohm == pytest.approx(one / 4)
    assert uneven.ohm == pytest.approx(one * (1 + 4 + 4 + 1) / 36)
    assert uneven.ratio == pytest.approx(1.0 / 3 / 0.36)


def test_density_follows_the_table():
    assert power_path.line_limit("Metal1", 0.26) == pytest.approx(0.36)
    assert power_path.line_limit("Metal1", 2.0) == pytest.approx(2.0)
    assert power_path.line_limit("Metal2", 0.3) == pytest.approx(0.6)
    assert power_path.line_limit("Metal2", 1.0) == pytest.approx(2.0)
    assert power_path.line_limit("TopMetal1", 10.0) == pytest.approx(150.0)
    with pytest.raises(power_path.DrawingError):
        power_path.line_limit("Metal1", 0.1)
    stacked = power_path.strap("stacked", "Metal3+Metal4", 1.0, 10.0, current=3.0)
    assert stacked.ohm == pytest.approx(power_path.SHEET["Metal3"] * 10 / 2)
    assert stacked.ratio == pytest.approx(1.5 / 2.0)


def test_worst_ratio_is_found_in_either_order():
    low = power_path.Element("low", 0.1, 0.4, "")
    high = power_path.Element("high", 0.1, 0.9, "")
    assert power_path.worst([low, high]) is high
    assert power_path.worst([high, low]) is high
    assert power_path.figures({"drain_p": [low], "mid_p": [high], "vss_p": [low]})["density_ratio"] == 0.9
    assert power_path.figures({"drain_p": [low], "mid_p": [high], "vss_p": [low]})["path_ohm_p"] == pytest.approx(0.3)


def test_parts_go_to_their_nets():
    report = {"drain_p": [power_path.Element("a", 0.02, 0.1, "")], "gate_n": [power_path.Element("b", 0.5, 0.0, "")]}
    rows = power_path.resistors("efpa_switch", report).splitlines()
    assert rows == ["DRAIN_P sg13_hv_nmos DRAIN_P 0.02000 drain_p", "GATE_N sg13_lv_nmos GATE_N 0.50000 gate_n"]


def test_missing_layer_fails(tmp_path, capsys):
    path = tmp_path / "efpa_switch.gds"
    path.write_bytes(library({"efpa_switch": boundary(METAL1, 0, 0, 1000, 1000)}))
    assert power_path.main([str(path)]) != 0
    assert "has no" in capsys.readouterr().err
    with pytest.raises(power_path.DrawingError):
        power_path.Drawing(path).shapes("Via1")


def test_missing_or_garbled_file_fails(tmp_path):
    assert power_path.main([str(tmp_path / "none.gds")]) != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58\xff\xff\x00")
    assert power_path.main([str(garbled)]) != 0
    cut = tmp_path / "cut.gds"
    cut.write_bytes(library({"bar": bar_cell()})[:-4])
    assert power_path.main([str(cut)]) != 0
    unknown = tmp_path / "unknown.gds"
    unknown.write_bytes(library({"bar": bar_cell()}))
    assert power_path.main([str(unknown)]) != 0


def test_netlist_must_carry_the_count(tmp_path):
    report = {"drain_p": [power_path.Element("a", 0.02, 0.1, "")], "gate_p": [power_path.Element("b", 0.6, 0.0, "")]}
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt efpa_switch DRAIN_P GATE_P VSS\nRcount_drain_p DRAIN_P counted_drain_p 0.02\n"
                       "Rcount_gate_p GATE_P counted_gate_p 0.6\n.ends efpa_switch\n")
    assert power_path._carried(netlist, "efpa_switch", report) == 2
    netlist.write_text(netlist.read_text().replace(" 0.6\n", " 1.2\n"))
    with pytest.raises(power_path.DrawingError):
        power_path._carried(netlist, "efpa_switch", report)
    with pytest.raises(power_path.DrawingError):
        power_path._carried(netlist, "efpa_drv_out", report)
