"""Power-path count of the drawn cells."""

import klayout.db as kdb
import pytest

from efpa import power_path


def write(path, build):
    """Write a GDS whose cells build() fills, in a 1 nm database unit."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    build(layout)
    layout.write(str(path))
    return path


def bar(layout):
    """A Metal1 bar of 10 squares, 10 by 1 um, under a 4 by 5 array of Via1 cuts."""
    cell = layout.create_cell("bar")
    cell.shapes(layout.layer(*power_path.LAYERS["Metal1"])).insert(kdb.DBox(0, 0, 10, 1))
    for column in range(5):
        for line in range(4):
            x, y = 1 + column * 0.5, 0.1 + line * 0.2
            cell.shapes(layout.layer(*power_path.LAYERS["Via1"])).insert(kdb.DBox(x, y, x + 0.19, y + 0.19))
    return cell


def bars(layout):
    top, cell = layout.create_cell("top"), bar(layout)
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans()))
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DTrans.M0, kdb.DVector(50, 0))))
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(1, True, kdb.DVector(100, 0))))
    top.shapes(layout.layer(8, power_path.PIN_TEXT)).insert(kdb.DText("PIN", 5, 0.5))


@pytest.fixture
def drawing(tmp_path):
    return power_path.Drawing(write(tmp_path / "bars.gds", bars))


def test_bar_and_cuts_have_their_known_counts(drawing):
    boxes = drawing.covering("Metal1", 5.0, 0.5)
    print(f"\nbar {boxes}")
    assert boxes == [[0.0, 0.0, 10.0, 1.0]]
    assert drawing.count("Via1", 0.0, 0.0, 10.0, 1.0) == 20
    assert power_path.strap("bar", "Metal1", 1.0, 10.0).ohm == pytest.approx(10 * power_path.SHEET["Metal1"])
    array = power_path.cuts("array", "Via1", 20, 4.0)
    assert array.ohm == pytest.approx(power_path.CUT["Via1"] / 20)
    assert array.ratio == pytest.approx(4.0 / 20 / power_path.CUT_LIMIT["Via1"])
    assert drawing.label("PIN") == ("Metal1", 5.0, 0.5)


def test_placements_are_flattened(drawing):
    # Mirrored about x, then also turned 90 degrees, (x, y) goes to (y, x)
    assert drawing.covering("Metal1", 55.0, -0.5) == [[50.0, -1.0, 60.0, 0.0]]
    assert drawing.count("Via1", 50.0, -1.0, 60.0, 0.0) == 20
    assert drawing.covering("Metal1", 100.5, 5.0) == [[100.0, 0.0, 101.0, 10.0]]
    assert drawing.count("Via1", 100.0, 0.0, 101.0, 10.0) == 20


def test_polygons_split_into_their_area(tmp_path):
    def shape(layout):
        points = [kdb.DPoint(*point) for point in ((0, 0), (4, 0), (4, 1), (1, 1), (1, 3), (0, 3))]
        layout.create_cell("l").shapes(layout.layer(*power_path.LAYERS["Metal1"])).insert(kdb.DPolygon(points))

    boxes = power_path.Drawing(write(tmp_path / "l.gds", shape)).shapes("Metal1")
    assert sum((box[2] - box[0]) * (box[3] - box[1]) for box in boxes) == pytest.approx(6.0)
    assert power_path.Drawing(tmp_path / "l.gds").covering("Metal1", 0.5, 2.0) == [[0.0, 1.0, 1.0, 3.0]]


def test_gathered_current_counts_a_third_or_a_twelfth():
    through = power_path.strap("through", "Metal2", 2.0, 12.0).ohm
    assert power_path.strap("gathered", "Metal2", 2.0, 0.0, 12.0).ohm == pytest.approx(through / 3)
    assert power_path.strap("both ends", "Metal2", 2.0, 0.0, 12.0, ends=2).ohm == pytest.approx(through / 12)


def test_parallel_straps_share_by_their_parts():
    even = power_path.strap("even", "Metal1", 0.26, 1.0, shares=[2, 2, 2, 2], current=1.0)
    uneven = power_path.strap("uneven", "Metal1", 0.26, 1.0, shares=[1, 2, 2, 1], current=1.0)
    one = power_path.SHEET["Metal1"] / 0.26
    assert even.ohm == pytest.approx(one / 4)
    assert uneven.ohm == pytest.approx(one * (1 + 4 + 4 + 1) / 36)
    assert uneven.ratio == pytest.approx(1.0 / 3 / 0.36)


def test_a_layer_behind_cuts_takes_its_share():
    # 1 ohm of Metal2 beside 1 ohm of cuts and 2 ohm of Metal3: a quarter of the current climbs
    lower = power_path.Element("Metal2", 1.0, 0.8, "")
    climb = power_path.Element("Via2", 1.0, 0.4, "")
    upper = power_path.Element("Metal3", 2.0, 0.6, "")
    for path in (power_path.series("up", [climb, upper]), power_path.series("up", [upper, climb])):
        assert path.ohm == pytest.approx(3.0) and path.ratio == 0.6
        for pair in ([lower, path], [path, lower]):
            both = power_path.parallel("strips", pair)
            assert both.ohm == pytest.approx(0.75)
            assert both.ratio == pytest.approx(0.8 * 0.75)


def test_density_follows_the_table():
    assert power_path.line_limit("Metal1", 0.26) == pytest.approx(0.36)
    assert power_path.line_limit("Metal1", 2.0) == pytest.approx(2.0)
    assert power_path.line_limit("Metal2", 0.3) == pytest.approx(0.6)
    assert power_path.line_limit("Metal2", 0.32) == pytest.approx(0.64)
    assert power_path.line_limit("TopMetal1", 10.0) == pytest.approx(150.0)
    with pytest.raises(power_path.DrawingError):
        power_path.line_limit("Metal1", 0.1)
    stacked = power_path.strap("stacked", "Metal3+Metal4", 1.0, 10.0, current=3.0)
    assert stacked.ohm == pytest.approx(power_path.SHEET["Metal3"] * 10 / 2)
    assert stacked.ratio == pytest.approx(1.5 / 2.0)


def test_worst_ratio_is_found_in_either_order():
    low, high = power_path.Element("low", 0.1, 0.4, ""), power_path.Element("high", 0.1, 0.9, "")
    assert power_path.worst([low, high]) is high
    assert power_path.worst([high, low]) is high
    lines = power_path.figures({"drain_p": [low], "mid_p": [high], "vss_p": [low]})
    assert lines["density_ratio"] == 0.9
    assert lines["path_ohm_p"] == pytest.approx(0.3)


def test_parts_go_to_their_nets():
    report = {"drain_p": [power_path.Element("a", 0.02, 0.1, "")], "gate_n": [power_path.Element("b", 0.5, 0.0, "")]}
    rows = power_path.resistors("efpa_switch", report).splitlines()
    assert rows == ["DRAIN_P sg13_hv_nmos DRAIN_P 0.02000 drain_p", "GATE_N sg13_lv_nmos GATE_N 0.50000 gate_n"]


def test_missing_layer_fails(tmp_path, capsys):
    def square(layout):
        layout.create_cell("efpa_switch").shapes(layout.layer(*power_path.LAYERS["Metal1"])).insert(
            kdb.DBox(0, 0, 1, 1))

    path = write(tmp_path / "efpa_switch.gds", square)
    assert power_path.main([str(path)]) != 0
    assert "has no" in capsys.readouterr().err
    with pytest.raises(power_path.DrawingError):
        power_path.Drawing(path).shapes("Via1")


def test_missing_or_garbled_file_fails(tmp_path):
    assert power_path.main([str(tmp_path / "none.gds")]) != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58\xff\xff\x00")
    assert power_path.main([str(garbled)]) != 0
    whole = write(tmp_path / "whole.gds", bars).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:-4])
    assert power_path.main([str(cut)]) != 0
    assert power_path.main([str(tmp_path / "whole.gds")]) != 0, "no count is known for cell top"


def test_netlist_must_carry_the_count(tmp_path):
    report = {"drain_p": [power_path.Element("a", 0.02, 0.1, "")], "gate_p": [power_path.Element("b", 0.6, 0.0, "")]}
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt efpa_switch DRAIN_P GATE_P VSS\nRcount_drain_p DRAIN_P counted_drain_p 0.02\n"
                       "Rcount_gate_p GATE_P counted_gate_p 0.6\n.ends efpa_switch\n")
    assert power_path.carried(netlist, "efpa_switch", report) == 2
    netlist.write_text(netlist.read_text().replace(" 0.6\n", " 1.2\n"))
    with pytest.raises(power_path.DrawingError):
        power_path.carried(netlist, "efpa_switch", report)
    with pytest.raises(power_path.DrawingError):
        power_path.carried(netlist, "efpa_drv_out", report)
