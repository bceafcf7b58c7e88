import klayout.db as db
import pytest

from fimra.layout import (LayoutError, at_lengths, below_minimum, draw_structure, make_structure, read_structures,
                          structure_name)


def test_metal2_structure_list():
    structures = read_structures("structures/metal2.toml")
    assert [s.name for s in structures] == [
        "pl_m2_w200_s210_l50", "pl_m2_w200_s210_l100", "pl_m2_w200_s210_l200", "pl_m2_w200_s210_l300",
        "pl_m2_w200_s210_l500", "pl_m2_w200_s210_l1000", "pl_m2_w200_s210_l2000",
        "cb_m2_w200_s210_l10", "cb_m2_w200_s210_l20", "cb_m2_w200_s210_l50", "cb_m2_w200_s210_l100",
        "cb_m2_w200_s210_l200"]
    assert {(s.kind, s.layer, s.width, s.space) for s in structures} == {
        ("parallel_lines", "Metal2", 0.20, 0.21), ("comb", "Metal2", 0.20, 0.21)}
    assert structures[1].squares == pytest.approx(500)


def test_name_format():
    assert structure_name("parallel_lines", "Metal2", 0.2, 0.21, 1000) == "pl_m2_w200_s210_l1000"
    assert structure_name("comb", "Metal2", 0.2, 0.21, 100) == "cb_m2_w200_s210_l100"


def write(tmp_path, text):
    path = tmp_path / "list.toml"
    path.write_text(text)
    return path


GOOD = 'kind = "parallel_lines"\nlayer = "Metal2"\nwidth = 0.2\nspace = 0.21\n'


@pytest.mark.parametrize("text, message", [
    ('[[structure]]\n' + GOOD, "missing key 'lengths'"),
    ('[[structure]]\n' + GOOD + 'lengths = 100\n', "non-empty list"),
    ('[[structure]]\n' + GOOD + 'lengths = ["100"]\n', "not a positive number"),
    ('[[structure]]\n' + GOOD + 'lengths = [100.0001]\n', "off the"),
    ('[[structure]]\n' + GOOD.replace("parallel_lines", "spiral") + 'lengths = [100]\n', "unknown kind"),
    ('[[structure]]\n' + GOOD.replace("Metal2", "nokit") + 'lengths = [100]\n', "unknown layer"),
    ('[[structure]]\n' + GOOD + 'lengths = [100, 100]\n', "repeated"),
    ('[[structure]\n', "list.toml"),
    ('title = "none"\n', "no \\[\\[structure\\]\\]"),
])
def test_bad_structure_list_fails(tmp_path, text, message):
    with pytest.raises(LayoutError, match=message):
        read_structures(write(tmp_path, text))


def test_missing_structure_list_fails(tmp_path):
    with pytest.raises(LayoutError, match="not found"):
        read_structures(tmp_path / "none.toml")


def test_drawn_lines_and_labels(tmp_path):
    structure = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100)
    gds = draw_structure(structure, tmp_path)
    assert gds.name == "pl_m2_w200_s210_l100.gds"

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["pl_m2_w200_s210_l100"]
    cell = top[0]

    drawing = layout.find_layer(10, 0)
    boxes = sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                   for shape in cell.shapes(drawing).each())
    assert boxes == [(0, 0, 100000, 200), (0, 410, 100000, 610)]

    pin = layout.find_layer(10, 2)
    labels = {shape.text.string: (shape.text.x, shape.text.y)
              for shape in cell.shapes(pin).each() if shape.is_text()}
    assert labels == {"A": (100, 100), "B": (100, 510)}


def test_structure_in_one_call():
    structure = make_structure("parallel_lines", "Metal2", 0.2, 0.21, 300)
    assert structure.name == "pl_m2_w200_s210_l300"
    assert (structure.width, structure.space, structure.length) == (0.2, 0.21, 300.0)


@pytest.mark.parametrize("arguments, message", [
    (("spiral", "Metal2", 0.2, 0.21, 300), "unknown kind"),
    (("parallel_lines", "nokit", 0.2, 0.21, 300), "unknown layer"),
    (("parallel_lines", "Metal2", 0.2, 0.21, -300), "not a positive number"),
    (("parallel_lines", "Metal2", 0.2, 0.2105, 300), "off the"),
])
def test_structure_in_one_call_refuses(arguments, message):
    with pytest.raises(LayoutError, match=message):
        make_structure(*arguments)


def test_list_at_other_lengths():
    structures = at_lengths(read_structures("structures/metal2.toml"), [300, 1500])
    assert [s.name for s in structures] == [
        "pl_m2_w200_s210_l300", "pl_m2_w200_s210_l1500", "cb_m2_w200_s210_l300", "cb_m2_w200_s210_l1500"]
    with pytest.raises(LayoutError, match="repeated"):
        at_lengths(structures, [300, 300])


def read_drawing(gds):
    layout = db.Layout()
    layout.read(str(gds))
    cell, = layout.top_cells()
    drawing = db.Region(cell.shapes(layout.find_layer(10, 0))).merged()
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y)
              for shape in cell.shapes(layout.find_layer(10, 2)).each() if shape.is_text()}
    pins = db.Region(cell.shapes(layout.find_layer(10, 2)))
    return cell.name, drawing, labels, pins


def test_drawn_comb(tmp_path):
    structure = make_structure("comb", "Metal2", 0.2, 0.21, 10)
    gds = draw_structure(structure, tmp_path)
    name, drawing, labels, pins = read_drawing(gds)
    assert name == "cb_m2_w200_s210_l10"

    # two nets, each one polygon under its own label
    assert drawing.count() == 2
    combs = {port: [polygon for polygon in drawing.each() if polygon.inside(point)] for port, point in labels.items()}
    assert sorted(combs) == ["A", "B"] and all(len(found) == 1 for found in combs.values())
    comb_a, comb_b = db.Region(combs["A"][0]), db.Region(combs["B"][0])
    assert labels == {"A": db.Point(100, 100), "B": db.Point(10510, 510)}
    assert (pins & comb_a).area() == 200 * 200 and (pins & comb_b).area() == 200 * 200

    # A and B never come closer than the space, and do come that close
    assert (comb_a & comb_b).is_empty()
    assert comb_a.separation_check(comb_b, 210).count() == 0
    assert comb_a.separation_check(comb_b, 211).count() > 0

    # a cut across the middle of the fingers meets ten of them, 200 wide, 210 apart, alternating
    cut = db.Region(db.Box(5000, -1000, 5001, 5000))
    fingers = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (drawing & cut).each())
    assert [top - bottom for bottom, top in fingers] == [200] * 10
    assert [fingers[k + 1][0] - fingers[k][1] for k in range(9)] == [210] * 9
    owners = ["A" if not (comb_a & db.Region(db.Box(5000, bottom, 5001, top))).is_empty() else "B"
              for bottom, top in fingers]
    assert owners == ["A", "B"] * 5

    # cuts along an A finger and a B finger: each leaves its spine and stops one space short of the other
    for y, pieces in ((920, [(0, 10200), (10410, 10610)]), (1330, [(0, 200), (410, 10610)])):
        row = drawing & db.Region(db.Box(-1000, y, 12000, y + 1))
        assert sorted((piece.bbox().left, piece.bbox().right) for piece in row.each()) == pieces

    assert comb_a.bbox() == db.Box(0, 0, 10200, 3480)
    assert comb_b.bbox() == db.Box(410, 410, 10610, 3890)
    assert comb_a.area() == 200 * 3480 + 5 * 200 * 10000
    assert comb_b.area() == 200 * 3480 + 5 * 200 * 10000


def test_comb_at_other_lengths(tmp_path):
    for length, right in ((20, 20200), (200, 200200)):
        gds = draw_structure(make_structure("comb", "Metal2", 0.2, 0.21, length), tmp_path)
        _, drawing, labels, _ = read_drawing(gds)
        assert drawing.bbox() == db.Box(0, 0, right + 410, 3890)
        assert labels["B"] == db.Point(right + 310, 510)


def test_no_warning_at_the_kits_minimum():
    assert below_minimum([make_structure("parallel_lines", "Metal2", 0.2, 0.21, 100),
                          make_structure("comb", "Metal2", 0.2, 0.21, 10)]) == []


@pytest.mark.parametrize("width, space, figure", [(0.199, 0.21, "width 0.199 um"), (0.2, 0.209, "space 0.209 um")])
def test_warning_just_under_the_kits_minimum(width, space, figure):
    (warning,) = below_minimum([make_structure("parallel_lines", "Metal2", width, space, 100)])
    assert figure in warning and "below the kit's minimum Metal2" in warning


def test_width_delta_list_is_drawn_with_a_warning_for_each_figure_under_the_minimum():
    warnings = below_minimum(read_structures("structures/metal2_width_delta.toml"))
    assert len(warnings) == 2
    assert warnings[0].startswith("pl_m2_w220_s190_l100: space 0.19 um")
    assert warnings[1].startswith("pl_m2_w180_s230_l100: width 0.18 um")
