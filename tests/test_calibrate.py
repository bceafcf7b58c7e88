import math

import pytest

from fimra import calibrate, cli, field, tech
from fimra.calibrate import CalibrationError, Comparison, FieldPoint, Plan
from fimra.extract import Capacitances
from fimra.layout import make_structure

SPACES = [0.21, 0.25, 0.30, 0.40, 0.55, 0.75, 1.00, 1.40, 1.90, 2.50]


def exact(a, b):
    return [a / (space + b) for space in SPACES]


def test_fit_recovers_an_exact_rule():
    rule = calibrate.fit_sidewall("Metal2", SPACES, exact(44.9, 0.16))
    assert (rule.a, rule.b) == (pytest.approx(44.9, abs=1e-3), pytest.approx(0.16))


def test_fit_on_unequal_points_in_both_orders():
    couplings = [value * (1 + 0.03 * math.sin(7 * k)) for k, value in enumerate(exact(44.9, 0.16))]
    forward = calibrate.fit_sidewall("Metal2", SPACES, couplings)
    backward = calibrate.fit_sidewall("Metal2", SPACES[::-1], couplings[::-1])
    assert forward == backward
    assert forward.b == pytest.approx(round(forward.b / tech.MAGIC_GRID) * tech.MAGIC_GRID)


def test_fit_holds_b_on_magics_grid():
    rule = calibrate.fit_sidewall("Metal2", SPACES, exact(40.0, 0.123))
    assert round(rule.b / tech.MAGIC_GRID, 6).is_integer()
    assert abs(rule.b - 0.123) <= tech.MAGIC_GRID


@pytest.mark.parametrize("spaces, couplings, message", [
    ([0.21, 0.3], [100.0, 80.0], "at least 3"),
    ([0.21, 0.3, 0.3], [100.0, 80.0, 80.0], "repeated space"),
    ([0.21, 0.3, 0.4], [100.0, math.nan, 60.0], "not finite"),
    ([0.21, 0.3, 0.4], [100.0, 80.0], "3 spaces for 2"),
    ([0.21, 0.3, 0.4], [100.0, -80.0, 60.0], "not positive"),
])
def test_fit_refuses_bad_input(spaces, couplings, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.fit_sidewall("Metal2", spaces, couplings)


def row(name, coupling_error, total_error, space=0.3, length=100.0):
    point = FieldPoint("Metal2", 0.2, space, coupling=100.0, ground=50.0, total=150.0,
                       drawn_coupling=math.nan, drawn_total=math.nan)
    coupling = 100.0 * length * 1e-18 * (1 + coupling_error / 100)
    total = 150.0 * length * 1e-18 * (1 + total_error / 100)
    return Comparison(name, "unseen", 0.2, space, length,
                      Capacitances(total - coupling, coupling, 0.0, total), None, point)


def test_row_errors_against_a_hand_calculation():
    judged = row("a", 2.0, -3.0)
    assert judged.coupling_error_pct == pytest.approx(2.0)
    assert judged.total_error_pct == pytest.approx(-3.0)
    assert judged.field_coupling == pytest.approx(100.0 * 100 * 1e-18, rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second, worst", [
    (row("a", 1.0, -4.5), row("b", 4.4, 0.0), ("a", "total", 4.5)),
    (row("b", 4.4, 0.0), row("a", 1.0, -4.5), ("a", "total", 4.5)),
    (row("a", -4.6, 1.0), row("b", 0.0, 4.5), ("a", "coupling", 4.6)),
    (row("b", 0.0, 4.5), row("a", -4.6, 1.0), ("a", "coupling", 4.6)),
])
def test_field_error_picks_the_worst_of_either_sign(first, second, worst):
    error, structure, figure = calibrate.field_error([first, second])
    assert (structure, figure, error) == (worst[0], worst[1], pytest.approx(worst[2]))


def test_field_error_of_no_rows_or_a_nan_fails():
    with pytest.raises(CalibrationError, match="no structures"):
        calibrate.field_error([])
    with pytest.raises(CalibrationError, match="not|nan"):
        calibrate.field_error([row("a", math.nan, 0.0)])


def test_structure_missing_from_the_field_table_raises():
    structure = make_structure("parallel_lines", "Metal2", 0.2, 0.33, 100)
    points = {("Metal2", 0.2, 0.3): row("a", 0, 0).point}
    with pytest.raises(CalibrationError, match="no field solution"):
        calibrate.comparisons([structure], [row("a", 0, 0).calibrated], points, "unseen")


def calibration_with(deviation, ground=0.0):
    """Three fitted rows, the first with its coupling off the rule by deviation, every ground part off the field's
    by the factor 1 + ground."""
    rule = tech.SidewallRule("Metal2", 40.0, 0.1)
    rows = []
    for index, space in enumerate((0.3, 0.5, 1.0)):
        expected = rule.coupling(space) * 100 * 1e-18 * (1 + (deviation if index == 0 else 0.0))
        point = FieldPoint("Metal2", 0.2, space, coupling=100.0, ground=50.0, total=150.0,
                           drawn_coupling=math.nan, drawn_total=math.nan)
        substrate = 50.0 * 100 * 1e-18 * (1 + ground)
        rows.append(Comparison(f"s{space}", "fit", 0.2, space, 100.0,
                               Capacitances(substrate, expected, 0.0, substrate + expected), None, point))
    return calibrate.Calibration(None, rule, rule, None, {}, rows)


@pytest.mark.parametrize("deviation, passes", [(0.00099, True), (-0.00099, True), (0.00101, False), (-0.00101, False)])
def test_confirmation_limit(deviation, passes):
    calibration = calibration_with(deviation)
    assert calibration.confirmation[0] == pytest.approx(abs(deviation), rel=1e-6, abs=0)
    if passes:
        calibration.check()
    else:
        with pytest.raises(CalibrationError, match="departs from the written rule"):
            calibration.check()


# a ground part 1 + g of the field's calls for a factor 1 / (1 + g)
@pytest.mark.parametrize("ground, passes", [(0.00098, True), (-0.00098, True), (0.00102, False), (-0.00102, False)])
def test_ground_confirmation_limit(ground, passes):
    calibration = calibration_with(0.0, ground)
    assert calibration.ground_confirmation == pytest.approx(abs(1 / (1 + ground) - 1), rel=1e-6)
    if passes:
        calibration.check()
    else:
        with pytest.raises(CalibrationError, match="ground part"):
            calibration.check()


def test_ground_fit_against_a_hand_calculation():
    # Magic at 0.9, 1.0 and 1.1 of the field: sum(u) / sum(u^2) = 3.0 / 3.02
    assert calibrate.fit_ground([0.9, 1.0, 1.1], [1.0, 1.0, 1.0]) == pytest.approx(3.0 / 3.02)
    # the same pairs in the other order
    assert calibrate.fit_ground([1.1, 1.0, 0.9], [1.0, 1.0, 1.0]) == pytest.approx(3.0 / 3.02)
    assert calibrate.fit_ground([4.0, 5.0, 6.0], [5.0, 5.0, 5.0]) == pytest.approx(15.0 / 15.4)


@pytest.mark.parametrize("extracted, solved", [
    ([1.0, 1.0], [1.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, 1.0]),
    ([1.0, math.nan, 1.0], [1.0, 1.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, 0.0, 1.0]),
    ([1.0, -1.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_ground_fit_refuses_too_few_or_garbled_values(extracted, solved):
    with pytest.raises(CalibrationError):
        calibrate.fit_ground(extracted, solved)


@pytest.mark.parametrize("change, misses", [(0.499, 0), (0.501, 1)])
def test_solver_change_limits(change, misses):
    plan = Plan("Metal2", 0.2, 100, (), (), (), ())
    assert len(cli.solver_misses(plan, {"grid": change, "boundary": 0.0})) == misses
    assert len(cli.solver_misses(plan, {"grid": 0.0, "boundary": change})) == misses


PLAN = """
[[calibration]]
layer = "Metal2"
width = 0.20
length = 100
fit_spaces = {fit}
unseen_spaces = {unseen}
report_widths = [0.40]
report_spaces = [0.21, 3.0]
"""


@pytest.mark.parametrize("fit, unseen, message", [
    (SPACES[:7], [0.23, 0.35, 0.65], "7 fitted spaces"),
    (SPACES, [0.23, 0.35], "2 unseen spaces"),
    (SPACES, [0.23, 0.35, 2.6], "not strictly between"),
    (SPACES, [0.23, 0.35, 0.30], "not strictly between"),
    (SPACES, [0.23, 0.35, 0.6505], "off the"),
])
def test_plan_refuses(tmp_path, fit, unseen, message):
    path = tmp_path / "plan.toml"
    path.write_text(PLAN.format(fit=fit, unseen=unseen))
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_plan(path)


def test_project_plan_reads():
    plan, = calibrate.read_plan("structures/field.toml")
    assert plan.layer == "Metal2" and len(plan.fit_spaces) >= 8 and len(plan.unseen_spaces) >= 3
    assert (0.4, 0.21) in calibrate.report_pairs(plan) and (0.2, 5.0) in calibrate.report_pairs(plan)


def test_missing_or_garbled_plan_fails(tmp_path):
    with pytest.raises(CalibrationError, match="not found"):
        calibrate.read_plan(tmp_path / "none.toml")
    path = tmp_path / "plan.toml"
    path.write_text("[[calibration]\nlayer = ")
    with pytest.raises(CalibrationError):
        calibrate.read_plan(path)
    path.write_text(PLAN.replace('layer = "Metal2"\n', "").format(fit=SPACES, unseen=[0.23, 0.35, 0.65]))
    with pytest.raises(CalibrationError, match="missing key 'layer'"):
        calibrate.read_plan(path)


def test_metal1_plate_against_the_stack_by_hand():
    # substrate to Metal1 through Trench, fox, nitride and dummyOx, in series
    stack = field.read_itf(field.default_itf())
    hand = field.EPSILON0 / (0.4 / 8.85 + 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1)
    mesh = field.Mesh(largest=10.0, margin=30.0)
    assert calibrate.area_capacitance(stack, "Metal1", mesh=mesh) == pytest.approx(hand, rel=0.01, abs=0)


def test_plate_ratio():
    assert calibrate.plate_ratio() == pytest.approx(1.0, abs=0.005)


def test_calibration_on_three_spaces_matches_magic(tmp_path):
    plan = Plan("Metal2", 0.2, 20, (0.21, 0.5, 1.5), (), (), ())
    stack = field.read_itf(field.default_itf())
    calibration = calibrate.calibrate(plan, stack, tmp_path, drawn=False).check()
    assert calibration.confirmation[0] < calibrate.CONFIRM_LIMIT
    assert calibration.kit_rule == tech.SidewallRule("Metal2", 40.981, -0.033)
    for fitted in calibration.fitted:
        assert abs(fitted.coupling_error_pct) < 5
