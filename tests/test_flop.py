import pytest

from uglis import cells
from uglis.measure import MeasurementError, flop


class FakeSession:
    vdd = 1.8
    cell = cells.cell("dfxtp_2")

    def full(self, transition, edge="rise"):
        return transition * 1e-9 / 0.6

    def where(self, point):
        return point


def pulse_with(thresholds):
    """A pulse-width measurement whose cell captures value v from thresholds[v] seconds on."""
    measure = flop.PulseWidth(FakeSession(), "high", 0.01, 0.0005)
    measure.captures = lambda width, value: width >= thresholds[value]
    return measure


@pytest.mark.parametrize("thresholds", [{1: 120e-12, 0: 80e-12}, {1: 80e-12, 0: 120e-12}], ids=["one wider", "zero wider"])
def test_pulse_width_is_the_wider_of_both_stored_values(thresholds):
    result = pulse_with(thresholds).measure()
    assert result["width"] == pytest.approx(120e-3, abs=0.1e-3)
    assert result["width"] == max(result["width_1"], result["width_0"])
    assert result["width"] >= 120e-3


def test_pulse_width_level_must_be_high_or_low():
    with pytest.raises(MeasurementError):
        flop.PulseWidth(FakeSession(), "middle", 0.01, 0.0005)


def test_constraint_kind_and_edge_are_checked():
    with pytest.raises(MeasurementError):
        flop.Constraint(FakeSession(), "recovery", "rise", 0.01, 0.01, 0.0005)
    with pytest.raises(MeasurementError):
        flop.Constraint(FakeSession(), "setup", "up", 0.01, 0.01, 0.0005)


def test_setup_keeps_the_new_value_and_hold_the_old():
    session = FakeSession()
    assert flop.Constraint(session, "setup", "rise", 0.01, 0.01, 0.0005).q_rises
    assert not flop.Constraint(session, "setup", "fall", 0.01, 0.01, 0.0005).q_rises
    assert not flop.Constraint(session, "hold", "rise", 0.01, 0.01, 0.0005).q_rises
    assert flop.Constraint(session, "hold", "fall", 0.01, 0.01, 0.0005).q_rises


def constraint_with(limit, reference=300e-12):
    """A setup search on a made-up cell whose clock-to-Q grows as the data comes later."""
    measure = flop.Constraint(FakeSession(), "setup", "rise", 0.01, 0.01, 0.0005)

    def outcome(offset):
        if offset < limit - 40e-12:
            return False, None
        if offset >= limit:
            return True, reference
        return True, reference * (1 + 0.25 * (limit - offset) / 40e-12)

    measure.outcome = outcome
    return measure


def test_pushout_and_pass_fail_on_a_made_up_cell():
    result = constraint_with(50e-12).measure(0.0)
    # clock-to-Q reaches 1.10 times the reference 16 ps before the limit
    assert result["pushout"] == pytest.approx(34e-3, abs=0.1e-3)
    assert result["passfail"] == pytest.approx(10e-3, abs=0.1e-3)
    assert result["passfail"] <= result["pushout"]


def test_pass_fail_bracket_without_a_neighbour_lies_below_the_pushout():
    from uglis.measure.flop import PASSFAIL_HALF_WIDTH, passfail_bracket

    centre, half_width = passfail_bracket(50e-12, None)
    assert centre + half_width == pytest.approx(50e-12)
    assert half_width == PASSFAIL_HALF_WIDTH


@pytest.mark.parametrize("margin", [3e-12, 40e-12])
def test_pass_fail_bracket_centres_on_the_neighbours_margin(margin):
    from uglis.measure.flop import NEIGHBOUR_HALF_WIDTH, passfail_bracket

    centre, half_width = passfail_bracket(50e-12, margin)
    assert centre == pytest.approx(50e-12 - margin)
    assert half_width == NEIGHBOUR_HALF_WIDTH


def made_up_histories(monkeypatch, limits, reference=300e-12):
    """Every Constraint of the test answers by its history's limit, as `constraint_with` does for one."""

    def outcome(self, offset):
        limit = limits[self.history]
        if offset < limit - 40e-12:
            return False, None
        if offset >= limit:
            return True, reference
        return True, reference * (1 + 0.25 * (limit - offset) / 40e-12)

    monkeypatch.setattr(flop.Constraint, "outcome", outcome)


@pytest.mark.parametrize("limits, worse", [({"closed": 50e-12, "open": 47e-12}, "closed"),
                                           ({"closed": 47e-12, "open": 50e-12}, "open")],
                         ids=["closed worse", "open worse"])
def test_the_written_figure_is_the_worse_of_two_histories(monkeypatch, limits, worse):
    made_up_histories(monkeypatch, limits)
    result = flop.worse_of_histories(FakeSession(), "hold", "fall", 0.01, 0.01, 0.0005, 10.0, 0.0, passfail=True)
    assert result["history"] == worse
    assert result["pushout"] == pytest.approx(34e-3, abs=0.1e-3)
    assert result["passfail"] == pytest.approx(10e-3, abs=0.1e-3)
    other = "open" if worse == "closed" else "closed"
    if worse == flop.PRIMARY:
        assert result["histories"][other]["at_most"] == pytest.approx(result["pushout"])
        assert result["histories"][other]["pushout_steps"] == 2
    else:
        assert result["histories"][other]["pushout"] == pytest.approx(31e-3, abs=0.1e-3)


def test_histories_without_the_primary_are_refused():
    with pytest.raises(MeasurementError, match="primary"):
        flop.worse_of_histories(FakeSession(), "setup", "rise", 0.01, 0.01, 0.0005, 10.0, histories=("open",))


def test_an_unknown_history_is_refused():
    with pytest.raises(MeasurementError, match="history"):
        flop.Constraint(FakeSession(), "setup", "rise", 0.01, 0.01, 0.0005, history="nohistory")


class Recorded(Exception):
    pass


class RecordingSession(FakeSession):
    """Keeps the waves of the first run and stops the measurement there."""

    class deck:
        cell = "sky130_fd_sc_hd__dfxtp_2"
        outputs = ["Q"]

    def run(self, waves, load, stop, point, vectors, kind=None):
        self.waves = waves
        raise Recorded


def crossings_of(wave):
    """The 50% crossing moments of a wave built from full-swing ramps."""
    points = wave.points[1:]
    return [0.5 * (start[0] + end[0]) for start, end in zip(points[::2], points[1::2])]


@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_clock_to_q_data_moves_with_the_falling_clock_half_a_span_before_each_measured_edge(slew):
    session = RecordingSession()
    with pytest.raises(Recorded):
        flop.clock_to_q(session, slew, 0.0005)
    clock = crossings_of(session.waves["CLK"])
    data = crossings_of(session.waves["D"])
    assert len(clock) == 5 and len(data) == 2
    assert data == pytest.approx([clock[1], clock[3]], abs=1e-15)
    for moved, measured in zip(data, (clock[2], clock[4])):
        assert measured - moved == pytest.approx(0.5 * (clock[2] - clock[0]), abs=1e-15)
        assert measured - moved >= flop.WINDOW_BASE / 2


@pytest.mark.parametrize("level", ["high", "low"])
def test_pulse_width_data_moves_half_a_span_before_the_pulse(level):
    session = RecordingSession()
    measure = flop.PulseWidth(session, level, 0.01, 0.0005)
    with pytest.raises(Recorded):
        measure.captures(0.3e-9, 1)
    clock = crossings_of(session.waves["CLK"])
    data = crossings_of(session.waves["D"])
    pulse = clock[-2]
    assert len(data) == 1
    assert pulse - data[0] == pytest.approx(measure.span / 2, abs=1e-15)
    if level == "high":
        assert data[0] == pytest.approx(clock[1], abs=1e-15)
