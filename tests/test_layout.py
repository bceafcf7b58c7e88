import klayout.db as db
import pytest

from fimra.layout import (LayoutError, at_lengths, draw_structure, make_structure, read_structures,
                          structure_name)


def test_metal2_structure_list():
    structures = read_structures("structures/metal2.toml")
    assert [s.name for s in structures] == [
        "pl_m2_w200_s210_l50", "pl_m2_w200_s210_l100", "pl_m2_w200_s210_l500", "pl_m2_w200_s210_l2000"]
    assert {(s.kind, s.layer, s.width, s.space) for s in structures} == {
        ("parallel_lines", "Metal2", 0.20, 0.21)}
    assert structures[1].squares == pytest.approx(500)


def test_name_format():
    assert structure_name("parallel_lines", "Metal2", 0.2, 0.21, 1000) == "pl_m2_w200_s210_l1000"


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
    assert [s.name for s in structures] == ["pl_m2_w200_s210_l300", "pl_m2_w200_s210_l1500"]
    with pytest.raises(LayoutError, match="repeated"):
        at_lengths(structures, [300, 300])
