import pytest

from uglis import characterise
from uglis.characterise import (CONSTRAINT_BOUND, DELAY_BOUND, DELAY_LIMIT, MAXIMUM_CONSTRAINT_INDEX, MAXIMUM_INDEX,
                                Characterisation, Group)

SLEWS = [0.01, 0.5, 1.5]
LOADS = [0.0005, 0.01, 0.3]


def constraint_group(index_1=SLEWS, index_2=SLEWS):
    return Group("D:CLK:setup_rising:rise", "D", "CLK", "setup_rising", "", "constraint", ["rise_constraint"],
                 list(index_1), list(index_2), CONSTRAINT_BOUND, {"check": "setup", "edge": "rise"})


def delay_group(tables=("cell_rise",)):
    return Group("Q:CLK:rising_edge", "Q", "CLK", "rising_edge", "non_unate", "clock_to_q", list(tables),
                 list(SLEWS), list(LOADS), DELAY_BOUND, {})


def pulse_group(index_1=SLEWS):
    return Group("CLK:CLK:min_pulse_width:rise", "CLK", "CLK", "min_pulse_width", "", "pulse", ["rise_constraint"],
                 list(index_1), [], CONSTRAINT_BOUND, {"level": "high"})


def all_points(group):
    points = set(group.grid_points())
    for axis in (1, 2) if group.index_2 else (1,):
        for interval in group.intervals(axis):
            points |= set(group.check_points(axis, interval)[1])
    return points


def result(group, values):
    # the value is also kept under the table name
    if group.kind == "constraint":
        value = values[group.tables[0]]
        return {"pushout": value, "passfail": value - 0.003, group.tables[0]: value, **histories(value)}
    if group.kind == "pulse":
        value = values[group.tables[0]]
        return {"width": value, group.tables[0]: value}
    return dict(values)


def histories(value):
    return {"history": "open", "histories": {"open": {"pushout": value}, "closed": {"at_most": value}}}


def fill(group, figures, misses=None):
    """Measured values on a plane, which bilinear interpolation reproduces, plus `misses` at chosen points."""
    misses = misses or {}
    for point in all_points(group):
        x, y = point
        values = {name: figure(x, y or 0.0) for name, figure in figures.items()}
        for name, miss in misses.get(point, {}).items():
            values[name] += miss
        group.measured[point] = result(group, values)


def plane(base, slope_x=0.03, slope_y=-0.02):
    return lambda x, y: base + slope_x * x + slope_y * y


def judged(group, spent=False, final=False):
    Characterisation.judge(None, group, spent, final)
    return group


def test_check_points_of_an_interval_in_each_axis():
    group = constraint_group()
    middle, points = group.check_points(1, (0.5, 1.5))
    assert middle == 1.0
    assert points == [(1.0, 0.01), (1.0, 0.5), (1.0, 1.5), (1.0, 0.255), (1.0, 1.0)]
    middle, points = group.check_points(2, (0.01, 0.5))
    assert middle == 0.255
    assert points == [(0.01, 0.255), (0.5, 0.255), (1.5, 0.255), (0.255, 0.255), (1.0, 0.255)]


def test_check_points_of_a_one_dimensional_group():
    middle, points = pulse_group().check_points(1, (0.01, 0.5))
    assert (middle, points) == (0.255, [(0.255, None)])


def test_judge_on_a_plane_checks_every_interval_and_splits_none():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)})
    judged(group)
    assert group.index_1 == SLEWS and group.index_2 == SLEWS
    assert group.added == [] and group.misses == []
    assert group.checked == {(1, (0.01, 0.5)), (1, (0.5, 1.5)), (2, (0.01, 0.5)), (2, (0.5, 1.5))}


@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_midpoint_missing_by_more_than_one_and_a_half_picoseconds_splits(sign):
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": sign * 0.0016}})
    judged(group)
    assert group.index_1 == [0.01, 0.255, 0.5, 1.5]
    assert group.index_2 == SLEWS
    assert len(group.added) == 1
    added = group.added[0]
    assert (added["axis"], added["value"], added["table"], added["point"]) == (1, 0.255, "rise_constraint", [0.255, 0.01])
    assert added["error_ns"] == pytest.approx(0.0016)
    assert added["allowed_ns"] == pytest.approx(0.0015)
    assert group.misses == []


@pytest.mark.parametrize("sign", [1, -1])
def test_constraint_midpoint_missing_by_less_than_one_and_a_half_picoseconds_does_not_split(sign):
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": sign * 0.0014}})
    judged(group)
    assert group.index_1 == SLEWS and group.index_2 == SLEWS
    assert group.added == [] and group.misses == []


def test_constraint_split_in_the_second_axis_lands_at_its_midpoint():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(1.5, 1.0): {"rise_constraint": 0.004}})
    judged(group)
    assert group.index_1 == SLEWS
    assert group.index_2 == [0.01, 0.5, 1.0, 1.5]
    assert [(a["axis"], a["value"]) for a in group.added] == [(2, 1.0)]


def test_constraint_miss_at_the_centre_point_splits_both_axes():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(1.0, 1.0): {"rise_constraint": 0.004}})
    judged(group)
    assert group.index_1 == group.index_2 == [0.01, 0.5, 1.0, 1.5]


def large_delay():
    return plane(1.0, 0.3, 2.0)


def small_delay():
    return plane(0.01, 0.002, 0.01)


def delay_threshold(value, bound=DELAY_BOUND):
    """The miss at which the allowed error of the measured value plus the miss is reached."""
    percent, picoseconds = bound
    return max(value * percent / 100 / (1 - percent / 100), picoseconds * 1e-3)


POINT = (0.255, 0.0005)


def filled_delay(figure, miss):
    group = delay_group()
    fill(group, {"cell_rise": figure}, {POINT: {"cell_rise": miss}})
    return group


def spent_budget_verdict(group, splits):
    """A split of the first slew interval past the budget, or its miss listed under the limit."""
    if splits:
        assert group.index_1 == [0.01, 0.255, 0.5, 1.5] and group.misses == []
        assert group.added[0]["past_cap"] is True
    else:
        assert group.index_1 == SLEWS and group.added == []
        assert [(m["interval"], m["over_limit"]) for m in group.misses] == [([0.01, 0.5], False)]


def test_delay_working_bound_lies_inside_the_specification_limit():
    assert DELAY_BOUND == (3.75, 1.5) and DELAY_LIMIT == (5.0, 2.0)
    assert delay_group().limit == DELAY_LIMIT and constraint_group().limit == (0.0, 2.0)


@pytest.mark.parametrize("figure, governs", [(large_delay, "percent"), (small_delay, "picoseconds")])
def test_delay_working_bound_is_the_larger_of_three_and_three_quarter_percent_and_one_and_a_half_picoseconds(figure, governs):
    value = figure()(*POINT)
    threshold = delay_threshold(value)
    if governs == "percent":
        assert threshold > 0.0015 * 1.05
    else:
        assert value * 0.0375 < 0.0015 * 0.95 and threshold == 0.0015
    below = judged(filled_delay(figure(), 0.98 * threshold))
    assert below.index_1 == SLEWS and below.added == []
    above = judged(filled_delay(figure(), 1.02 * threshold))
    assert above.index_1 == [0.01, 0.255, 0.5, 1.5]
    assert above.added[0]["allowed_ns"] == pytest.approx(max(0.0375 * (value + 1.02 * threshold), 0.0015))


def test_a_delay_midpoint_at_the_limit_itself_splits():
    # the inv_1 cell_fall grid cell of the repair: its centre missed by 6.83 ps with 6.83 ps allowed, while
    # (1.35 ns, 5.6 fF) inside the same cell missed by 6.56 ps with 5.94 ps allowed
    value = large_delay()(*POINT)
    at_limit = value * 0.05 / (1 - 0.05)
    group = judged(filled_delay(large_delay(), at_limit))
    assert group.index_1 == [0.01, 0.255, 0.5, 1.5] and group.misses == []


@pytest.mark.parametrize("share, splits", [(0.85, False), (0.98, False), (1.02, True)],
                         ids=["over the working bound", "just under the limit", "just past the limit"])
def test_a_spent_delay_budget_splits_only_past_the_five_percent_limit(share, splits):
    value = large_delay()(*POINT)
    limit = delay_threshold(value, DELAY_LIMIT)
    spent_budget_verdict(judged(filled_delay(large_delay(), share * limit), spent=True), splits)


def test_five_percent_is_of_the_measured_value_not_two_picoseconds_alone():
    group = filled_delay(large_delay(), 0.01)
    judged(group)
    assert group.added == []


@pytest.mark.parametrize("order", [("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")])
def test_judge_records_the_worst_table(order):
    worse, lesser = order
    group = delay_group(("cell_rise", "cell_fall"))
    figures = {"cell_rise": small_delay(), "cell_fall": plane(0.012, 0.003, 0.02)}
    fill(group, figures, {POINT: {worse: 0.006, lesser: 0.003}})
    judged(group)
    assert [(a["table"], a["point"]) for a in group.added] == [(worse, list(POINT))]
    assert group.added[0]["error_ns"] == pytest.approx(0.006)


@pytest.mark.parametrize("order", [0, 1])
def test_judge_records_the_worst_point(order):
    first, second = (0.255, 0.0005), (0.255, 0.3)
    worse, lesser = (first, second) if order == 0 else (second, first)
    group = delay_group()
    fill(group, {"cell_rise": small_delay()}, {worse: {"cell_rise": 0.005}, lesser: {"cell_rise": 0.003}})
    judged(group)
    assert [a["point"] for a in group.added] == [list(worse)]


def test_judge_worst_is_by_excess_over_the_allowed_error():
    group = delay_group()
    # 51 ps on 1.21 ns is the larger error but exceeds its allowed error by less than 7 ps on 12 ps
    large, small = (0.255, 0.3), (0.255, 0.0005)
    fill(group, {"cell_rise": plane(0.01, 0.0, 4.0)}, {large: {"cell_rise": 0.051}, small: {"cell_rise": 0.007}})
    judged(group)
    assert [a["point"] for a in group.added] == [list(small)]


def test_index_at_its_maximum_records_a_miss_under_the_limit():
    index = [0.01 * (k + 1) for k in range(MAXIMUM_CONSTRAINT_INDEX)]
    group = constraint_group(index, SLEWS)
    fill(group, {"rise_constraint": plane(0.05)}, {(0.015, 0.01): {"rise_constraint": 0.0019}})
    judged(group)
    assert group.index_1 == index
    assert group.added == []
    assert len(group.misses) == 1
    miss = group.misses[0]
    assert (miss["axis"], miss["interval"], miss["table"], miss["point"]) == (1, [0.01, 0.02], "rise_constraint", [0.015, 0.01])
    assert miss["over_limit"] is False


def test_index_at_its_maximum_splits_past_it_over_the_limit():
    index = [0.01 * (k + 1) for k in range(MAXIMUM_CONSTRAINT_INDEX)]
    group = constraint_group(index, SLEWS)
    fill(group, {"rise_constraint": plane(0.05)}, {(0.015, 0.01): {"rise_constraint": 0.0021}})
    judged(group)
    assert len(group.index_1) == MAXIMUM_CONSTRAINT_INDEX + 1 and 0.015 in group.index_1
    assert group.misses == []
    assert [(a["value"], a["past_cap"]) for a in group.added] == [(0.015, True)]


def test_index_one_below_its_maximum_still_splits():
    index = [0.01 * (k + 1) for k in range(MAXIMUM_CONSTRAINT_INDEX - 1)]
    group = constraint_group(index, SLEWS)
    fill(group, {"rise_constraint": plane(0.05)}, {(0.015, 0.01): {"rise_constraint": 0.0021}})
    judged(group)
    assert len(group.index_1) == MAXIMUM_CONSTRAINT_INDEX
    assert 0.015 in group.index_1
    assert group.misses == []


@pytest.mark.parametrize("excess, splits", [(0.0016, False), (0.0019, False), (0.0021, True)],
                         ids=["over the bound", "just under the limit", "just past the limit"])
def test_a_spent_budget_splits_only_past_the_limit(excess, splits):
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": excess}})
    spent_budget_verdict(judged(group, spent=True), splits)


def test_the_final_round_lists_a_miss_past_the_limit():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": 0.0021}})
    judged(group, spent=True, final=True)
    assert group.index_1 == SLEWS and group.added == []
    assert [(m["interval"], m["over_limit"]) for m in group.misses] == [([0.01, 0.5], True)]
    assert group.misses[0]["error_ns"] == pytest.approx(0.0021)


def test_an_interval_at_the_least_width_is_not_split_again():
    index = [0.01, 0.0104, 0.5]
    group = constraint_group(index, SLEWS)
    centre = characterise.middle(index[0], index[1])
    fill(group, {"rise_constraint": plane(0.05)}, {(centre, 0.01): {"rise_constraint": 0.003}})
    judged(group, spent=True)
    assert group.index_1 == index
    assert [(m["interval"], m["over_limit"]) for m in group.misses] == [(index[:2], True)]


def test_interval_with_unmeasured_check_points_is_left_for_later():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)})
    del group.measured[(1.0, 0.01)]
    judged(group)
    assert (1, (0.5, 1.5)) not in group.checked
    assert (1, (0.01, 0.5)) in group.checked


def test_checked_interval_is_not_judged_again():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": 0.0021}})
    group.checked.add((1, (0.01, 0.5)))
    judged(group)
    assert group.added == []


def test_pulse_group_splits_its_only_axis():
    group = pulse_group()
    fill(group, {"rise_constraint": plane(0.1)}, {(1.0, None): {"rise_constraint": -0.0021}})
    judged(group)
    assert group.index_1 == [0.01, 0.5, 1.0, 1.5] and group.index_2 == []


@pytest.mark.parametrize("group, key", [(constraint_group(), "pushout"), (pulse_group(), "width")], ids=["constraint", "pulse"])
def test_judge_on_results_as_the_measurements_return_them(group, key):
    for point in all_points(group):
        group.measured[point] = {key: 0.05 + 0.03 * point[0], "runs": 3}
    judged(group)
    assert group.table("rise_constraint")["values"][0][0] == pytest.approx(0.0503)


@pytest.mark.parametrize("order", [0, 1])
def test_estimate_takes_the_nearest_measured_pushout(order):
    group = constraint_group()
    near, far = ((0.5, 0.5), 0.031), ((1.5, 1.5), 0.047)
    for point, value in (near, far) if order == 0 else (far, near):
        group.measured[point] = {"pushout": value}
    assert Characterisation.estimate(None, group, 0.6, 0.4) == 0.031
    assert Characterisation.estimate(None, group, 1.4, 1.2) == 0.047


def test_measurement_point_names_the_axes():
    assert characterise.measurement_point(delay_group(), 0.1, 0.01) == {"slew": 0.1, "load": 0.01}
    assert characterise.measurement_point(constraint_group(), 0.1, 0.5) == {
        "check": "setup", "edge": "rise", "related": 0.1, "constrained": 0.5}
    assert characterise.measurement_point(pulse_group(), 0.1, None) == {"level": "high", "slew": 0.1}


def requests(group, points):
    work = Characterisation.__new__(Characterisation)
    return work.requests_for([((None, None, None, "header", "deck", group), points)])


def test_grid_rows_of_a_new_constraint_table_are_full_searches_in_one_job():
    group = constraint_group()
    made = requests(group, group.grid_points())
    assert len(made) == len(SLEWS)
    for request in made:
        assert len(request[4]) == len(SLEWS)
        assert all("half_width" not in point and point.get("passfail", True) for point in request[4])


def test_check_points_of_a_measured_constraint_table_are_centred_bound_checks():
    group = constraint_group()
    for x, y in group.grid_points():
        group.measured[(x, y)] = {"pushout": x + 2 * y, "passfail": x + 2 * y - 0.01}
    points = group.check_points(1, group.intervals(1)[0])[1]
    made = requests(group, points)
    assert len(made) == len(points)
    for request, (x, y) in zip(made, points):
        (point,) = request[4]
        assert point["half_width"] == pytest.approx(CONSTRAINT_BOUND[1] * 1e-3)
        assert point["within"] is True
        assert point["passfail"] is False
        assert point["centre"] == pytest.approx(x + 2 * y)


def test_delay_index_past_the_constraint_limit_still_splits():
    index = [0.01 * (k + 1) for k in range(MAXIMUM_CONSTRAINT_INDEX)]
    group = Group("Q:CLK:rising_edge", "Q", "CLK", "rising_edge", "non_unate", "clock_to_q", ["cell_rise"],
                  index, list(LOADS), DELAY_BOUND, {})
    fill(group, {"cell_rise": plane(0.05)}, {(0.015, LOADS[0]): {"cell_rise": 0.004}})
    judged(group)
    assert 0.015 in group.index_1 and group.misses == []


def release_group(kind):
    return Group(f"RESET_B:CLK:{kind}_rising:rise", "RESET_B", "CLK", f"{kind}_rising", "", kind, ["rise_constraint"],
                 list(SLEWS), list(SLEWS), CONSTRAINT_BOUND, {})


def test_plan_of_a_flop_with_a_clear():
    from uglis import cells, config, kit

    corner = config.corner("tt_025C_1v80")
    cell, groups = characterise.plan("sky130_fd_sc_hd__dfrtp_1", corner, kit.kit("sky130hd"), None)
    by_name = {group.name: group for group in groups}
    assert len(by_name) == len(groups) == 11
    found = [{"pin": g.pin, "related_pin": g.related_pin, "timing_type": g.timing_type, "tables": g.tables} for g in groups]
    assert cells.missing_arcs(cell.name, found) == []
    clear = by_name["Q:RESET_B:clear"]
    assert (clear.kind, clear.timing_sense, clear.tables) == ("clear_to_q", "positive_unate", ["cell_fall", "fall_transition"])
    assert len(clear.index_1) == len(clear.index_2) == 7 and clear.index_2[-1] < 1
    for kind in ("recovery", "removal"):
        group = by_name[f"RESET_B:CLK:{kind}_rising:rise"]
        assert (group.kind, group.tables, group.related_pin) == (kind, ["rise_constraint"], "CLK")
        assert group.index_1 and group.index_2
    pulse = by_name["RESET_B:RESET_B:min_pulse_width:fall"]
    assert (pulse.kind, pulse.tables, pulse.index_2) == ("clear_pulse", ["fall_constraint"], [])
    assert {name for name in by_name if name.startswith(("D:", "CLK:"))} == {
        "D:CLK:setup_rising:rise", "D:CLK:setup_rising:fall", "D:CLK:hold_rising:rise", "D:CLK:hold_rising:fall",
        "CLK:CLK:min_pulse_width:rise", "CLK:CLK:min_pulse_width:fall"}


def test_plan_of_a_flop_without_a_clear_is_unchanged_by_the_clear_plan():
    from uglis import config, kit

    corner = config.corner("tt_025C_1v80")
    _, plain = characterise.plan("sky130_fd_sc_hd__dfxtp_2", corner, kit.kit("sky130hd"), None)
    assert [g.name for g in plain] == [g.name for g in characterise.flop_groups(
        characterise.cells.cell("dfxtp_2"), kit.read_cell_groups(kit.kit("sky130hd"), corner.name, "dfxtp_2"))]


@pytest.mark.parametrize("kind, figure", [("recovery", "pushout"), ("removal", "passfail")])
def test_release_tables_hold_their_own_figure(kind, figure):
    group = release_group(kind)
    for point in all_points(group):
        group.measured[point] = {"pushout": 0.05, "passfail": -0.02, figure: 0.01 + 0.03 * point[0]}
    judged(group)
    assert group.table("rise_constraint")["values"][1][0] == pytest.approx(0.025)
    assert group.added == [] and group.misses == []


def test_clear_pulse_table_holds_its_width():
    group = Group("RESET_B:RESET_B:min_pulse_width:fall", "RESET_B", "RESET_B", "min_pulse_width", "", "clear_pulse",
                  ["fall_constraint"], list(SLEWS), [], CONSTRAINT_BOUND, {})
    for point in all_points(group):
        group.measured[point] = {"width": 0.1 + point[0], "steps": 9}
    assert group.table("fall_constraint")["values"] == [[0.11, 0.6, 1.6]]
    assert characterise.measurement_point(group, 0.5, None) == {"slew": 0.5}


def test_measurement_points_of_the_clear_kinds():
    assert characterise.measurement_point(release_group("removal"), 0.1, 0.5) == {"related": 0.1, "constrained": 0.5}
    clear = Group("Q:RESET_B:clear", "Q", "RESET_B", "clear", "positive_unate", "clear_to_q", ["cell_fall"],
                  list(SLEWS), list(LOADS), DELAY_BOUND, {})
    assert characterise.measurement_point(clear, 0.1, 0.01) == {"slew": 0.1, "load": 0.01}


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_release_tables_are_searched_as_constraint_tables(kind):
    group = release_group(kind)
    made = requests(group, group.grid_points())
    assert len(made) == len(SLEWS) and all(request[3] == kind and len(request[4]) == len(SLEWS) for request in made)
    figure = "pushout" if kind == "recovery" else "passfail"
    for x, y in group.grid_points():
        group.measured[(x, y)] = {figure: x - y}
    (request,) = requests(group, [(1.0, 0.01)])
    assert request[4][0]["centre"] == pytest.approx(0.99)
    if kind == "recovery":
        assert request[4][0]["half_width"] == pytest.approx(CONSTRAINT_BOUND[1] * 1e-3)
        assert request[4][0]["within"] is True
    else:
        # removal is the greater of two histories, so its check keeps a full search
        assert request[4][0]["half_width"] == characterise.CHECK_HALF_WIDTH
        assert "within" not in request[4][0]


def test_leakage_states_of_a_flop_with_a_clear_leave_out_a_cleared_one():
    from uglis import cells

    states = characterise.leakage_states(cells.cell("dfrtp_1"))
    assert len(states) == 12
    assert not [s for s in states if s["RESET_B"] == 0 and s["Q"] == 1]
    assert {"RESET_B": 0, "CLK": 1, "D": 1, "Q": 0} in states and {"RESET_B": 1, "CLK": 0, "D": 1, "Q": 1} in states
    assert len(characterise.leakage_states(cells.cell("dfxtp_2"))) == 8


def test_leakage_states_need_the_clear_and_the_output():
    from uglis import cells

    for pins in (["CLK", "D", "Q"], ["RESET_B", "CLK", "D"]):
        cell = cells.Cell("sky130_fd_sc_hd__dfrtp_1", "ff", ["CLK", "D", "RESET_B"], {"Q": "IQ"}, "CLK", "D",
                          leakage_pins=pins, clear="!RESET_B")
        with pytest.raises(ValueError, match="lack"):
            characterise.leakage_states(cell)


def test_capacitance_holds_the_clear_inactive_and_the_other_inputs_low():
    from uglis import cells

    dfrtp = cells.cell("dfrtp_1")
    assert characterise.capacitance_levels(dfrtp, "CLK") == {"D": 0, "RESET_B": 1}
    assert characterise.capacitance_levels(dfrtp, "RESET_B") == {"CLK": 0, "D": 0}
    assert characterise.capacitance_levels(cells.cell("dfxtp_2"), "D") == {"CLK": 0}


def test_a_grid_point_of_a_table_being_filled_is_a_full_search():
    group = constraint_group()
    for x, y in group.grid_points():
        group.measured[(x, y)] = {"pushout": x + 2 * y}
    (request,) = requests(group, [(0.5, 0.5)])
    assert "within" not in request[4][0]


def test_the_bound_of_a_check_must_not_depend_on_the_figure():
    group = constraint_group()
    group.bound = (1.0, 1.5)
    with pytest.raises(ValueError, match="depends on the figure"):
        characterise.within_half_width(group)


def within_result(low):
    return {"within": [low, low + 0.003], "reference": 0.3, "pushout_steps": 3}


def test_judge_takes_a_bounded_check_as_inside_its_bound():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)})
    for point in all_points(group) - set(group.grid_points()):
        group.measured[point] = within_result(0.0)
    judged(group)
    assert group.index_1 == SLEWS and group.index_2 == SLEWS
    assert group.added == [] and group.misses == []
    assert len(group.checked) == 4


@pytest.mark.parametrize("order", [1, -1], ids=["miss first", "bound first"])
def test_judge_splits_on_a_full_miss_beside_bounded_checks(order):
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": 0.0016}})
    others = sorted(all_points(group) - set(group.grid_points()) - {(0.255, 0.01)})[::order]
    for point in others:
        group.measured[point] = within_result(0.0)
    judged(group)
    assert group.index_1 == [0.01, 0.255, 0.5, 1.5]
    assert [(a["axis"], a["point"]) for a in group.added] == [(1, [0.255, 0.01])]


def completion(group):
    work = Characterisation.__new__(Characterisation)
    work.items = [(None, None, None, "header", "deck", [group])]
    made = []
    work.store = lambda requests, label: made.extend(requests)
    work.complete("test")
    return made


def test_completion_runs_full_searches_at_bounded_grid_points_from_their_bracket():
    group = constraint_group(index_1=[0.01, 0.255, 0.5, 1.5])
    fill(group, {"rise_constraint": plane(0.05)})
    group.measured[(0.255, 0.5)] = within_result(0.06)
    made = completion(group)
    assert [request[5] for request in made] == [[(group, (0.255, 0.5))]]
    (point,) = made[0][4]
    assert point["centre"] == pytest.approx(0.0615)
    assert point["half_width"] == characterise.CHECK_HALF_WIDTH
    assert point["passfail"] is False and "within" not in point


def test_completion_keeps_a_midpoint_searched_in_full_under_every_history():
    group = constraint_group(index_1=[0.01, 0.255, 0.5, 1.5])
    fill(group, {"rise_constraint": plane(0.05)})
    group.measured[(0.255, 0.5)] = {"pushout": 0.0625, "reference": 0.3, "pushout_steps": 6, **histories(0.0625)}
    assert completion(group) == []


def test_completion_of_a_full_grid_runs_nothing():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)})
    assert completion(group) == []


def kinked(x, y):
    # a setup that bends at a 0.2 ns clock, which the 3 by 3 grid cannot follow
    return 0.05 + 0.02 * y + 0.3 * max(0.0, 0.2 - x)


def fake_measure(requests, label):
    outcomes = []
    for deck, header_text, corner, kind, points, targets in requests:
        results = []
        for point in points:
            value = kinked(point["related"], point["constrained"])
            if "pushout" in point:
                results.append({"passfail": point["pushout"] - 0.003, "passfail_steps": 1})
                continue
            centre, half_width = point.get("centre"), point.get("half_width")
            if point.get("within") and centre - half_width < value <= centre + half_width:
                results.append(within_result(centre - half_width))
                continue
            if point.get("within"):
                results.append({"pushout": value, "reference": 0.3, "pushout_steps": 6})
                continue
            results.append({"pushout": value, "passfail": value - 0.003, "reference": 0.3, "pushout_steps": 6,
                            **histories(value)})
        outcomes.append((targets, results))
    return outcomes


def refined(tmp_path, monkeypatch, within):
    monkeypatch.setattr(characterise, "WITHIN", within)
    group = constraint_group()
    work = Characterisation.__new__(Characterisation)
    work.build = tmp_path
    named = type("Named", (), {"name": "test"})()
    work.items = [(named, named, None, "header", "deck", [group])]
    work.measure = fake_measure
    work.run()
    return group


def test_bounded_checks_refine_the_grid_as_full_searches_do(tmp_path, monkeypatch):
    full = refined(tmp_path / "full", monkeypatch, ())
    bounded = refined(tmp_path / "bounded", monkeypatch, characterise.WITHIN)
    assert len(full.index_1) > len(SLEWS)
    assert (bounded.index_1, bounded.index_2) == (full.index_1, full.index_2)
    assert bounded.table("rise_constraint") == full.table("rise_constraint")
    assert all("within" not in bounded.measured[point] for point in bounded.grid_points())
    assert [(a["axis"], a["value"]) for a in bounded.added] == [(a["axis"], a["value"]) for a in full.added]


def pulse_fill(group, figure):
    for point in all_points(group):
        group.measured[point] = result(group, {group.tables[0]: figure(point[0])})


def test_a_split_lands_on_a_kink_between_straight_neighbours():
    group = pulse_group([0.01, 0.07, 0.13, 0.5, 1.5])
    pulse_fill(group, lambda x: 0.1 + 0.5 * max(0.0, x - 0.09))
    judged(group)
    assert [a["value"] for a in group.added] == [pytest.approx(0.09)]
    assert 0.09 in [round(x, 9) for x in group.index_1]


def test_a_kink_in_the_first_interval_is_found_once_a_midpoint_gives_it_a_neighbour():
    group = pulse_group([0.01, 0.07, 0.13, 0.5])
    figure = lambda x: 0.1 + 0.5 * max(0.0, 0.05 - x)
    pulse_fill(group, figure)
    judged(group)
    assert [a["value"] for a in group.added] == [0.04]
    pulse_fill(group, figure)
    judged(group)
    assert [a["value"] for a in group.added][1:] == [pytest.approx(0.05)]


def test_a_smooth_bend_is_split_at_its_midpoint():
    group = pulse_group([0.01, 0.07, 0.13, 0.5, 1.5])
    pulse_fill(group, lambda x: 0.1 + 0.4 * x * x)
    judged(group)
    assert group.added
    centres = {characterise.middle(a, b) for a, b in zip([0.01, 0.07, 0.13, 0.5], [0.07, 0.13, 0.5, 1.5])}
    assert {a["value"] for a in group.added} <= centres


def test_a_bump_that_no_pair_of_lines_explains_is_split_at_its_midpoint():
    group = constraint_group()
    fill(group, {"rise_constraint": plane(0.05)}, {(0.255, 0.01): {"rise_constraint": 0.0021}})
    judged(group)
    assert [a["value"] for a in group.added] == [0.255]


def figures_by_group(functions):
    def measure(requests, label):
        outcomes = []
        for deck, header_text, corner, kind, points, targets in requests:
            results = []
            for point, (group, key) in zip(points, targets):
                value = functions[group.name](key[0])
                results.append({"width": value, group.tables[0]: value})
            outcomes.append((targets, results))
        return outcomes
    return measure


@pytest.mark.parametrize("order", [1, -1], ids=["steep first", "mild first"])
def test_only_the_table_past_the_limit_is_refined_past_the_budget(tmp_path, monkeypatch, order):
    monkeypatch.setattr(characterise, "MAXIMUM_ROUNDS", 1)
    steep = pulse_group()
    steep.name = "steep"
    mild = pulse_group()
    mild.name = "mild"
    # a bend that bilinear interpolation misses by 4.8 ps at 0.255 ns, and a bow that it misses by 1.7 ps
    functions = {"steep": lambda x: 0.1 + 0.05 * max(0.0, x - 0.2),
                 "mild": lambda x: 0.1 + 0.0017 * (1 - abs(x - 0.255) / 0.245) if x < 0.5 else 0.1}
    work = Characterisation.__new__(Characterisation)
    work.build = tmp_path
    named = type("Named", (), {"name": "test"})()
    work.items = [(named, named, None, "header", "deck", [steep, mild][::order])]
    work.measure = figures_by_group(functions)
    work.run()
    assert steep.added and all(a["past_cap"] for a in steep.added)
    assert not any(m["over_limit"] for m in steep.misses)
    assert mild.added == [] and mild.index_1 == SLEWS
    assert [(m["interval"], m["over_limit"]) for m in mild.misses] == [([0.01, 0.5], False)]
    assert mild.misses[0]["error_ns"] == pytest.approx(0.0017)


def test_a_cell_centre_miss_from_curvature_along_the_other_index_splits_that_index():
    group = constraint_group()
    # straight along the clock transition, bent along the data transition
    fill(group, {"rise_constraint": lambda x, y: 0.05 + 0.02 * x + 0.1 * (y / 1.5) ** 2})
    judged(group)
    assert {a["axis"] for a in group.added} == {2}
    assert group.index_1 == SLEWS and len(group.index_2) == 5


@pytest.mark.parametrize("transpose", [False, True], ids=["bent along index 1", "bent along index 2"])
def test_a_miss_is_owned_by_the_bent_index_in_either_orientation(transpose):
    group = constraint_group()
    bend = lambda a, b: 0.05 + 0.02 * b + 0.1 * (a / 1.5) ** 2
    fill(group, {"rise_constraint": (lambda x, y: bend(y, x)) if transpose else bend})
    judged(group)
    assert {a["axis"] for a in group.added} == ({2} if transpose else {1})


def test_the_record_keeps_the_setting_beside_the_history(tmp_path):
    named = constraint_group()
    fill(named, {"rise_constraint": plane(0.2)})
    plain = constraint_group()
    fill(plain, {"rise_constraint": plane(0.1)})
    for x, y in named.grid_points():
        named.measured[(x, y)]["setting"] = "d1_scd0" if x < 1 else "d0_scd1"
    work = Characterisation.__new__(Characterisation)
    work.build = tmp_path
    cell = type("Named", (), {"name": "sky130_fd_sc_hd__sdfxbp_1"})()
    corner = type("Corner", (), {"name": "tt_025C_1v80", "vdd": 1.8, "temp": 25.0, "process": "tt"})()
    work.items = [(cell, corner, None, "header", "deck", [named, plain])]
    work.write({(cell.name, corner.name): {"capacitance": {}, "leakage": []}})
    record = characterise.load(tmp_path, cell.name, corner.name)
    first, second = record["groups"]
    assert first["setting"]["values"] == [["d1_scd0"] * 3, ["d1_scd0"] * 3, ["d0_scd1"] * 3]
    assert (first["setting"]["index_1"], first["setting"]["index_2"]) == (SLEWS, SLEWS)
    assert first["history"]["values"] == [["open"] * 3] * 3
    assert "setting" not in second and "history" in second


def held(group, labels):
    for (x, y), label in zip(group.grid_points(), labels):
        history = label.split()[-1]
        group.measured[(x, y)] = {"pushout": x + 2 * y, "history": history, "histories": {}}
        if " " in label:
            group.measured[(x, y)]["setting"] = label.split()[0]


@pytest.mark.parametrize("order", [("open", "closed"), ("closed", "open")])
def test_a_midpoint_runs_first_the_variant_that_holds_most_grid_points_around_it(order):
    group = constraint_group()
    many, few = order
    # the cell of (0.25, 0.25) has three corners held by one history and one by the other
    held(group, [many, many, few, many, few, few, few, few, few])
    (request,) = requests(group, [(0.25, 0.25)])
    assert request[4][0]["within"] is True and request[4][0]["first"] == [many, few]
    (request,) = requests(group, [(0.25, 0.01)])
    assert request[4][0]["first"] == [many]


def test_a_midpoint_of_a_scan_table_names_setting_and_history():
    group = constraint_group()
    held(group, ["d1_scd0 open"] * 2 + ["d0_scd1 closed"] * 7)
    (request,) = requests(group, [(0.25, 0.25)])
    assert request[4][0]["first"] == ["d0_scd1 closed", "d1_scd0 open"]
