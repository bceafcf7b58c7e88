import pytest

from fimra import field
from fimra.field import Conductor, FieldError, Mesh

SMALL = "tests/cases/itf_small.itf"
COARSE = Mesh(largest=5.0, margin=30.0, height=30.0)


def test_small_itf_places_each_conductor_on_the_entry_below():
    stack = field.read_itf(SMALL)
    assert [d.name for d in stack.dielectrics] == ["oxLow", "oxMid", "oxTop", "air"]
    lower, upper = stack.layer("Lower"), stack.layer("Upper")
    assert (lower.bottom, lower.top) == pytest.approx((1.0, 1.3))
    # oxMid counts from Lower's bottom, and Upper sits on its top
    assert stack.dielectrics[1].top == pytest.approx(1.8)
    assert (upper.bottom, upper.top) == pytest.approx((1.8, 2.3))
    assert stack.height == pytest.approx(4.8)
    assert stack.permittivity(0.5) == 2.0 and stack.permittivity(2.0) == 4.0
    assert upper.sheet_resistance == 0.05


def test_kit_itf_puts_540_nm_between_metal2_and_metal3():
    stack = field.read_itf(field.default_itf())
    metal2, metal3 = stack.layer("Metal2"), stack.layer("Metal3")
    assert metal2.top - metal2.bottom == pytest.approx(0.49)
    assert metal3.bottom - metal2.top == pytest.approx(0.54)
    assert metal2.bottom == pytest.approx(2.40)


def test_missing_itf_fails(tmp_path):
    with pytest.raises(FieldError, match="not found"):
        field.read_itf(tmp_path / "none.itf")


@pytest.mark.parametrize("line, message", [
    ("DIELECTRIC ox2 {THICKNESS=1.03 ER=4.1", "unreadable line"),
    ("DIELECTRIC ox2 {THICKNESS=1.03}", "has no ER"),
    ("DIELECTRIC ox2 {THICKNESS=abc ER=4.1}", "not a number"),
    ("DIELECTRIC ox2 {THICKNESS=-1 ER=4.1}", "must be positive"),
    ("CONDUCTOR Metal2 {THICKNESS=0.49 RPSQ=0.088 junk}", "unreadable parameter"),
    ("LAYER Metal2 {THICKNESS=0.49}", "unreadable line"),
])
def test_garbled_itf_line_fails(tmp_path, line, message):
    path = tmp_path / "garbled.itf"
    path.write_text(f"DIELECTRIC air {{THICKNESS=1 ER=1}}\n{line}\nDIELECTRIC ox1 {{THICKNESS=1 ER=4}}\n")
    with pytest.raises(FieldError, match=message):
        field.read_itf(path)


def test_unknown_layer_raises():
    with pytest.raises(FieldError, match="unknown layer 'Metal9'"):
        field.read_itf(SMALL).layer("Metal9")


@pytest.mark.parametrize("bottom, top", [(-0.1, 0.5), (0.0, 0.5), (29.8, 30.1)])
def test_conductor_outside_the_domain_raises(bottom, top):
    stack = field.uniform_stack(4.0, 10.0)
    with pytest.raises(FieldError, match="outside the domain"):
        field.solve(stack, [Conductor("A", 0, 1, bottom, top)], COARSE)


def test_touching_conductors_raise():
    stack = field.uniform_stack(4.0, 10.0)
    with pytest.raises(FieldError, match="touches"):
        field.solve(stack, [Conductor("A", 0, 1, 1, 2), Conductor("B", 1, 2, 1, 2)], COARSE)


def test_plate_against_epsilon_over_h():
    # area term from two widths of a plate reaching the top, so that only its bottom face grows
    stack = field.uniform_stack(3.9, 5.0)
    mesh = Mesh(largest=5.0, margin=20.0, height=5.0)
    totals = [field.solve(stack, [Conductor("P", -w / 2, w / 2, 1.0, 5.0)], mesh).total("P") for w in (10.0, 20.0)]
    assert (totals[1] - totals[0]) / 10.0 == pytest.approx(field.EPSILON0 * 3.9 / 1.0, rel=0.005, abs=0)


def test_two_tall_close_plates_against_epsilon_t_over_s():
    # t / s = 20, so the fringe adds several percent and no more
    stack = field.uniform_stack(3.9, 20.0)
    t, s = 10.0, 0.5
    solution = field.solve(stack, [Conductor("A", -s / 2 - 1, -s / 2, 2, 2 + t),
                                   Conductor("B", s / 2, s / 2 + 2, 2, 2 + t)], COARSE)
    ratio = solution.coupling("A", "B") / (field.EPSILON0 * 3.9 * t / s)
    assert 1.0 < ratio < 1.15


def test_maxwell_matrix_is_symmetric_for_unequal_conductors():
    stack = field.read_itf(SMALL)
    lower, upper = stack.layer("Lower"), stack.layer("Upper")
    solution = field.solve(stack, [Conductor("A", 0, 0.3, lower.bottom, lower.top),
                                   Conductor("B", 0.5, 2.0, upper.bottom, upper.top)], COARSE)
    assert solution.matrix[0, 1] == pytest.approx(solution.matrix[1, 0], rel=1e-9, abs=0)
    assert solution.coupling("A", "B") > 0
    assert solution.total("B") > solution.total("A") > 0
    assert solution.ground("A") == pytest.approx(solution.total("A") - solution.coupling("A", "B"))


def test_printed_lines_keep_the_pitch():
    stack = field.read_itf(SMALL)
    drawn = field.parallel_lines(stack, "Upper", 0.20, 0.21)
    printed = field.parallel_lines(stack, "Upper", 0.20, 0.21, -0.016)
    assert printed[0].right - printed[0].left == pytest.approx(0.184)
    assert printed[1].left - printed[0].right == pytest.approx(0.226)
    assert printed[1].left - printed[0].left == pytest.approx(drawn[1].left - drawn[0].left)


def test_unknown_boundary_raises():
    with pytest.raises(FieldError, match="neumann or grounded"):
        field.solve(field.uniform_stack(4.0, 10.0), [Conductor("A", 0, 1, 1, 2)], Mesh(boundary="open"))


@pytest.mark.parametrize("length", [0.004, 0.3, 7.0, 60.0])
def test_grid_passes_every_key_and_grades_from_each_end(length):
    mesh = Mesh(edge_cell=0.005, interface_cell=0.05, growth=1.2, largest=2.0)
    lines = field._grid_lines([0.0], [length], mesh)
    steps = [b - a for a, b in zip(lines[:-1], lines[1:])]
    assert lines[0] == 0.0 and lines[-1] == pytest.approx(length)
    assert all(step > 0 for step in steps)
    assert max(steps) <= mesh.largest * 1.0001
    assert steps[0] <= 0.005 * 1.0001
    if length > 1:
        assert steps[0] == pytest.approx(0.005) and steps[-1] == pytest.approx(0.05)
        # no cell more than the growth factor larger than its neighbour, but where the sides meet
        ratios = sorted(max(a, b) / min(a, b) for a, b in zip(steps[:-1], steps[1:]))
        assert ratios[-3] <= 1.2 + 1e-9


def test_refined_mesh_halves_every_cell():
    mesh = field.refined(Mesh())
    assert (mesh.edge_cell, mesh.interface_cell, mesh.growth, mesh.largest) == \
        pytest.approx((0.0025, 0.025, 1.1, 1.0))
