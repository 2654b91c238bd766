import klayout.db as kdb
import pytest

from datasheet import DatasheetError
from datasheet.electromigration import (Drawing, cut_ratio, layout_parameters, metal_rating_ma,
                                        path_currents, read_cuts, rppd_ratio, stack_ratio, worst_cut)
from rfmeas.files import MeasurementError


def test_metal_ratings_from_the_process_specification():
    # 1 mA/um of Metal1 above 0.36 um, 0.36 mA at or below; 2 mA/um of Metal2 above 0.3 um, 0.6 mA below
    assert metal_rating_ma("Metal1", 2.0) == pytest.approx(2.0)
    assert metal_rating_ma("Metal1", 0.3) == pytest.approx(0.36)
    assert metal_rating_ma("Metal2", 0.25) == pytest.approx(0.6)
    assert metal_rating_ma("Metal5", 4.0) == pytest.approx(8.0)
    assert metal_rating_ma("TopMetal2", 4.0) == pytest.approx(64.0)


def test_one_layer_over_its_rating():
    ratio, layer = stack_ratio(11.68, {"Metal5": 4.0})
    assert ratio == pytest.approx(1.46)
    assert layer == "Metal5"


def test_stacked_layers_share_by_sheet_resistance():
    # 1 mA in 1 um of Metal1 (110 mohm) and of Metal2 (88 mohm): Metal1 takes 88/198 of it against 1 mA,
    # Metal2 110/198 against 2 mA, so Metal1 is the more loaded, in either order
    for widths in ({"Metal1": 1.0, "Metal2": 1.0}, {"Metal2": 1.0, "Metal1": 1.0}):
        ratio, layer = stack_ratio(1.0, widths)
        assert ratio == pytest.approx(88 / 198)
        assert layer == "Metal1"
    # equal layers halve the current
    assert stack_ratio(12.0, {"Metal4": 4.0, "Metal5": 4.0})[0] == pytest.approx(0.75)
    with pytest.raises(DatasheetError, match="no metal"):
        stack_ratio(1.0, {})


def test_via_stack_picks_its_most_loaded_level():
    # 2 mA through 10 Via1 (0.4 mA each) and 2 TopVia1 (1.4 mA each)
    for counts in ({"Via1": 10, "TopVia1": 2}, {"TopVia1": 2, "Via1": 10}):
        ratio, level = cut_ratio(2.0, counts)
        assert ratio == pytest.approx(2.0 / 2.8)
        assert level == "TopVia1"
    assert cut_ratio(3.0, {"Contact": 10})[0] == pytest.approx(1.0)
    with pytest.raises(DatasheetError, match="no Via2"):
        cut_ratio(1.0, {"Via1": 4, "Via2": 0})


def test_rppd_rating_per_width():
    # 1.2 mA/um: 3 mA in 10 um is a quarter of it, 12 mA in 5 um twice it
    assert rppd_ratio(3.0, 10.0) == pytest.approx(0.25)
    assert rppd_ratio(12.0, 5.0) == pytest.approx(2.0)


def test_path_currents_from_the_coils_and_the_supply():
    # 11.3 mA of supply less 3 and 8 mA of collectors leaves 0.15 mA for each reference
    currents = path_currents(3.0, 8.0, 11.3)
    assert currents["ie1"] == pytest.approx(3.15)
    assert currents["ie2"] == pytest.approx(8.15)
    assert currents["vdd"] == pytest.approx(11.0)
    assert currents["gnd"] == pytest.approx(11.3)
    with pytest.raises(MeasurementError, match="do not fit"):
        path_currents(3.0, 8.0, 10.9)
    with pytest.raises(MeasurementError, match="do not fit"):
        path_currents(-3.0, 8.0, 11.3)


def test_cuts_file_and_its_faults(tmp_path):
    path = tmp_path / "lna_core.cuts"
    path.write_text("line strap 0 1 4 1 Metal1 Metal2\nline strap 0 2 4 2 Metal1\nbox vias 0 0 2 2\n")
    cuts = read_cuts(path)
    assert cuts["strap"] == [("line", [0, 1, 4, 1], ["Metal1", "Metal2"]), ("line", [0, 2, 4, 2], ["Metal1"])]
    assert cuts["vias"] == [("box", [0, 0, 2, 2], [])]
    for text, reason in (("line strap 0 1 4 1\n", "line 1: 'line strap 0 1 4 1' is neither"),
                         ("box vias 0 0 2 x\n", "line 1: 'box vias 0 0 2 x' is neither"),
                         ("box vias 0 0 2 2 Metal1\n", "is neither"),
                         ("line strap 0 1 4 1 Poly\n", "'Poly' is not a metal layer")):
        path.write_text(text)
        with pytest.raises(DatasheetError, match=reason):
            read_cuts(path)
    with pytest.raises(MeasurementError, match="no such file"):
        read_cuts(tmp_path / "missing.cuts")


def test_layout_parameters(tmp_path):
    path = tmp_path / "core.tcl"
    path.write_text("set rc1_w 10\nset rc1_l 4.7\nset rc1_kind rppd\n")
    assert layout_parameters(path, ["rc1_w", "rc1_l"]) == {"rc1_w": 10.0, "rc1_l": 4.7}
    with pytest.raises(DatasheetError, match="no 'set rc2_w <number>' line"):
        layout_parameters(path, ["rc1_w", "rc2_w"])


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))


@pytest.fixture
def gds(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    device = layout.create_cell("device")
    # a 0.44 um line in a placed cell, widened to 0.94 um in the top, and 0.94 um of Metal2 over it
    box(device, layout, (8, 0), 0, 1.02, 10, 1.46)
    top.insert(kdb.DCellInstArray(device.cell_index(), kdb.DTrans(0, 0)))
    box(top, layout, (8, 0), 0, 1.02, 10, 1.96)
    box(top, layout, (10, 0), 0, 1.02, 10, 1.96)
    # a Metal5 rail across the line that the cut must not count
    box(top, layout, (67, 0), 4, -5, 6, 5)
    # 3 Via1 and 1 TopVia1 in a box, and one Via1 outside it
    for x in (20.0, 20.5, 21.0):
        box(top, layout, (19, 0), x, 0, x + 0.19, 0.19)
    box(top, layout, (125, 0), 20, 1, 20.42, 1.42)
    box(top, layout, (19, 0), 30, 0, 30.19, 0.19)
    # a turned rppd of 10 by 4.7 um with 3 contacts in one head and 4 in the other, and one of 2 by 1 um
    box(top, layout, (128, 0), 50, 0, 54.7, 10)
    box(top, layout, (5, 0), 49.57, 0, 50, 10)
    box(top, layout, (5, 0), 54.7, 0, 55.13, 10)
    for y in (1, 2, 3):
        box(top, layout, (6, 0), 49.7, y, 49.86, y + 0.16)
    for y in (1, 2, 3, 4):
        box(top, layout, (6, 0), 54.85, y, 55.01, y + 0.16)
    box(top, layout, (128, 0), 70, 0, 72, 1)
    box(top, layout, (5, 0), 70, -0.43, 72, 0)
    box(top, layout, (5, 0), 70, 1, 72, 1.43)
    # a body of 3 by 1 um with one head only
    box(top, layout, (128, 0), 90, 0, 93, 1)
    box(top, layout, (5, 0), 90, -0.43, 93, 0)
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


def test_widths_across_a_cut_count_the_named_layers_through_the_hierarchy(gds):
    drawing = Drawing(gds)
    assert drawing.widths([5, 0.9, 5, 2.1], ["Metal1", "Metal2"]) == pytest.approx({"Metal1": 0.94, "Metal2": 0.94})
    assert drawing.widths([5, 0.9, 5, 2.1], ["Metal1", "Metal3"]) == pytest.approx({"Metal1": 0.94})


def test_vias_inside_a_box(gds):
    counts = Drawing(gds).vias([19.9, -0.1, 21.5, 1.5])
    assert counts["Via1"] == 3
    assert counts["TopVia1"] == 1
    assert counts["Via2"] == 0


def test_resistor_by_its_drawn_size_and_its_fewer_contacts(gds):
    drawing = Drawing(gds)
    assert drawing.resistors(10, 4.7, True) == [pytest.approx((10.0, 3))]
    assert drawing.resistors(10, 4.7, False) == []
    assert drawing.resistors(2, 1, False) == [pytest.approx((2.0, 0))]
    with pytest.raises(DatasheetError, match="has 1 heads, not 2"):
        drawing.resistors(3, 1, False)


def test_missing_drawing_or_cut_fails(tmp_path, gds):
    with pytest.raises(DatasheetError, match="no such file"):
        Drawing(tmp_path / "none.gds")
    with pytest.raises(DatasheetError, match="no cell other"):
        Drawing(gds, cell="other")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(DatasheetError, match="not a readable GDS"):
        Drawing(garbled)
    with pytest.raises(DatasheetError, match="no cut gnd_bus"):
        worst_cut(Drawing(gds), {}, "gnd_bus", 1.0)


def test_worst_of_two_cuts_sets_the_row(gds):
    cuts = {"line": [("line", [5, 0.9, 5, 2.1], ["Metal1"]), ("line", [5, 0.9, 5, 1.5], ["Metal1"])]}
    row = worst_cut(Drawing(gds), cuts, "line", 0.3)
    # 0.48 um of Metal1 at the second cut, 0.3 mA against 0.48 mA
    assert row[1] == "Metal1"
    assert row[3] == pytest.approx(0.48)
    assert row[-1] == pytest.approx(0.3 / 0.48)
