import math

import pytest

from uglis.measure import MeasurementError
from uglis.measure.search import DOUBLINGS, RESOLUTION, SECANT_STEPS, least_meeting, least_passing

HALF_WIDTH = 20e-12


def step(threshold):
    return lambda value: value >= threshold


@pytest.mark.parametrize("threshold", [-13.37e-12, 0.0, 3.21e-12, 19.99e-12])
def test_least_passing_lands_on_the_threshold_from_above(threshold):
    search = least_passing(step(threshold), 0.0, HALF_WIDTH)
    assert threshold <= search.value <= threshold + RESOLUTION
    assert search.low < threshold <= search.high
    assert search.doublings == 0


def test_least_passing_threshold_at_the_bracket_end_passes_without_doubling():
    search = least_passing(step(HALF_WIDTH), 0.0, HALF_WIDTH)
    assert search.doublings == 0
    assert HALF_WIDTH <= search.value <= HALF_WIDTH + RESOLUTION


def test_least_passing_just_past_the_bracket_end_doubles_once():
    threshold = HALF_WIDTH * 1.001
    search = least_passing(step(threshold), 0.0, HALF_WIDTH)
    assert search.doublings == 1
    assert threshold <= search.value <= threshold + RESOLUTION


def test_least_passing_passing_end_moves_exactly_doublings_times():
    threshold = HALF_WIDTH * 2**DOUBLINGS * 0.99
    search = least_passing(step(threshold), 0.0, HALF_WIDTH)
    assert search.doublings == DOUBLINGS
    assert threshold <= search.value <= threshold + RESOLUTION


def test_least_passing_passing_end_past_doublings_raises():
    threshold = HALF_WIDTH * 2**DOUBLINGS * 1.01
    with pytest.raises(MeasurementError, match="no passing value"):
        least_passing(step(threshold), 0.0, HALF_WIDTH, where="here")


def test_least_passing_failing_end_moves_exactly_doublings_times():
    threshold = -HALF_WIDTH * 2**DOUBLINGS * 0.99
    search = least_passing(step(threshold), 0.0, HALF_WIDTH)
    assert search.doublings == DOUBLINGS
    assert threshold <= search.value <= threshold + RESOLUTION


def test_least_passing_failing_end_past_doublings_raises():
    threshold = -HALF_WIDTH * 2**DOUBLINGS * 1.01
    with pytest.raises(MeasurementError, match="no failing value"):
        least_passing(step(threshold), 0.0, HALF_WIDTH)


def test_least_passing_never_passing_raises():
    with pytest.raises(MeasurementError):
        least_passing(lambda value: False, 0.0, HALF_WIDTH)


def test_least_passing_around_a_non_zero_centre():
    centre = 150e-12
    threshold = centre - 47.3e-12
    search = least_passing(step(threshold), centre, 10e-12)
    assert threshold <= search.value <= threshold + RESOLUTION
    assert search.doublings == 3


@pytest.mark.parametrize("half_width", [0.0, -1e-12])
def test_least_passing_half_width_not_positive_raises(half_width):
    with pytest.raises(MeasurementError, match="half width"):
        least_passing(step(0.0), 0.0, half_width)


def test_least_passing_resolution_not_positive_raises():
    with pytest.raises(MeasurementError):
        least_passing(step(0.0), 0.0, HALF_WIDTH, resolution=0.0)


def test_least_passing_steps_match_bisection():
    search = least_passing(step(1.234e-12), 0.0, HALF_WIDTH)
    assert search.steps == 2 + math.ceil(math.log2(2 * HALF_WIDTH / RESOLUTION))


def falling(reference, slope, knee):
    """A clock-to-Q that grows as the offset falls below `knee`."""
    return lambda offset: reference + slope * max(knee - offset, 0.0)


def test_least_meeting_linear_figure_converges_to_the_crossing():
    reference, slope, knee = 300e-12, 0.8, 25e-12
    limit = 1.1 * reference
    crossing = knee - (limit - reference) / slope
    figure = falling(reference, slope, knee)
    search = least_meeting(figure, limit, 0.0, HALF_WIDTH)
    assert abs(search.value - crossing) <= RESOLUTION
    assert figure(search.value) <= limit
    assert figure(search.low) > limit


def test_least_meeting_takes_fewer_steps_than_bisection():
    reference, slope, knee = 300e-12, 0.8, 25e-12
    limit = 1.1 * reference
    figure = falling(reference, slope, knee)
    meeting = least_meeting(figure, limit, 0.0, HALF_WIDTH)
    bisection = least_passing(lambda offset: figure(offset) <= limit, 0.0, HALF_WIDTH)
    assert abs(meeting.value - bisection.value) <= RESOLUTION
    assert meeting.steps < bisection.steps


def test_least_meeting_figure_equal_to_the_limit_meets_it():
    limit = 330e-12
    search = least_meeting(lambda offset: limit if offset >= 0 else limit + 1e-12, limit, 0.0, HALF_WIDTH)
    assert 0.0 <= search.value <= RESOLUTION


def test_least_meeting_figure_none_below_a_value_is_handled():
    fails_below = -30e-12
    reference, slope, knee = 300e-12, 0.8, 25e-12
    limit = 1.1 * reference
    crossing = knee - (limit - reference) / slope
    asked = []

    def figure(offset):
        asked.append(offset)
        return None if offset < fails_below else falling(reference, slope, knee)(offset)

    search = least_meeting(figure, limit, -20e-12, HALF_WIDTH)
    assert abs(search.value - crossing) <= RESOLUTION
    assert figure(search.value) <= limit
    assert min(asked) < fails_below


def test_least_meeting_cell_fails_before_the_figure_reaches_the_limit():
    fails_below = 7.7e-12

    def figure(offset):
        return None if offset < fails_below else 300e-12

    search = least_meeting(figure, 330e-12, 0.0, HALF_WIDTH)
    assert fails_below <= search.value <= fails_below + RESOLUTION


def test_least_meeting_figure_never_meeting_raises():
    with pytest.raises(MeasurementError, match="no passing value"):
        least_meeting(lambda offset: 400e-12, 330e-12, 0.0, HALF_WIDTH)


def test_least_meeting_figure_always_none_raises():
    with pytest.raises(MeasurementError):
        least_meeting(lambda offset: None, 330e-12, 0.0, HALF_WIDTH)


def test_least_meeting_half_width_zero_raises():
    with pytest.raises(MeasurementError, match="half width"):
        least_meeting(lambda offset: 0.0, 1.0, 0.0, 0.0)


@pytest.mark.parametrize("threshold", [-HALF_WIDTH * 0.999, 0.0, HALF_WIDTH])
def test_least_passing_within_its_first_bracket_returns_the_bracket(threshold):
    search = least_passing(step(threshold), 0.0, HALF_WIDTH, within=True)
    assert search.within and search.value is None
    assert (search.low, search.high) == (-HALF_WIDTH, HALF_WIDTH)
    assert search.steps == 2


@pytest.mark.parametrize("threshold", [HALF_WIDTH * 1.001, -HALF_WIDTH])
def test_least_passing_just_past_its_first_bracket_searches_on(threshold):
    search = least_passing(step(threshold), 0.0, HALF_WIDTH, within=True)
    assert not search.within
    assert threshold <= search.value <= threshold + RESOLUTION


def meets_at(threshold):
    # a figure that meets a limit of 0 at the threshold and fails far below it
    return lambda value: None if value < threshold - 5 * HALF_WIDTH else threshold - value


@pytest.mark.parametrize("threshold", [-HALF_WIDTH * 0.999, 3e-12, HALF_WIDTH])
def test_least_meeting_within_its_first_bracket_returns_the_bracket(threshold):
    search = least_meeting(meets_at(threshold), 0.0, 0.0, HALF_WIDTH, within=True)
    assert search.within and search.value is None
    assert (search.low, search.high) == (-HALF_WIDTH, HALF_WIDTH)
    assert search.steps == 2


@pytest.mark.parametrize("threshold", [HALF_WIDTH * 1.001, -HALF_WIDTH])
def test_least_meeting_just_past_its_first_bracket_searches_on(threshold):
    search = least_meeting(meets_at(threshold), 0.0, 0.0, HALF_WIDTH, within=True)
    assert not search.within
    assert threshold <= search.value <= threshold + RESOLUTION


def test_without_within_a_first_bracket_is_searched_to_the_resolution():
    search = least_passing(step(3e-12), 0.0, HALF_WIDTH)
    assert not search.within and 3e-12 <= search.value <= 3e-12 + RESOLUTION


def metastable(reference, knee, tau):
    """A clock-to-Q that grows without bound as the offset falls to `knee`, where the cell stops capturing."""
    return lambda offset: None if offset <= knee else reference + tau * math.log(1 + 2 * tau / (offset - knee))


@pytest.mark.parametrize("knee", [-95e-12, -31e-12, 19e-12, 48e-12, 170e-12])
def test_least_meeting_with_the_crossing_outside_its_first_bracket_converges(knee):
    reference, tau = 300e-12, 12e-12
    limit = 1.1 * reference
    crossing = knee + 2 * tau / (math.exp((limit - reference) / tau) - 1)
    search = least_meeting(metastable(reference, knee, tau), limit, 0.0, HALF_WIDTH)
    assert crossing <= search.value <= crossing + RESOLUTION
    assert search.doublings >= 1


def test_least_meeting_with_the_crossing_past_every_doubling_fails_by_name():
    reference, tau = 300e-12, 12e-12
    knee = HALF_WIDTH * 2 ** (DOUBLINGS + 1)
    with pytest.raises(MeasurementError, match=r"no passing value .* \(dfxtp_2 setup_rise\)"):
        least_meeting(metastable(reference, knee, tau), 1.1 * reference, 0.0, HALF_WIDTH, where="dfxtp_2 setup_rise")


@pytest.mark.parametrize("knee", [-17e-12, 4e-12, 15.5e-12])
def test_least_meeting_on_a_metastable_figure_takes_fewer_steps_than_bisection(knee):
    reference, tau = 300e-12, 12e-12
    figure = metastable(reference, knee, tau)
    limit = 1.1 * reference
    meeting = least_meeting(figure, limit, 0.0, HALF_WIDTH)
    bisection = least_passing(lambda offset: figure(offset) is not None and figure(offset) <= limit, 0.0, HALF_WIDTH)
    assert abs(meeting.value - bisection.value) <= RESOLUTION
    assert meeting.steps < bisection.steps


def flat_then_steep(crossing):
    # just under the limit of 0 over the whole passing side and far over it below the crossing, where a false
    # position keeps landing half a resolution inside the passing end
    return lambda value: -1e-18 if value >= crossing else 1.0


@pytest.mark.parametrize("crossing", [-13.37e-12, 0.0, 11.11e-12])
def test_least_meeting_on_a_flat_stretch_falls_back_to_bisection(crossing):
    search = least_meeting(flat_then_steep(crossing), 0.0, 0.0, HALF_WIDTH)
    bisection = least_passing(lambda value: value >= crossing, 0.0, HALF_WIDTH)
    assert crossing <= search.value <= crossing + RESOLUTION
    assert search.steps <= bisection.steps * (SECANT_STEPS + 1)


def uneven(crossing):
    # a figure that falls to the limit of 0 at the crossing with a bump, rising again over a stretch above it
    def figure(value):
        if value < crossing:
            return 5e-12 + (crossing - value)
        return -(value - crossing) + (3e-12 if crossing + 4e-12 < value < crossing + 9e-12 else 0.0) - 1e-15
    return figure


@pytest.mark.parametrize("crossing", [-9e-12, 2e-12])
def test_least_meeting_on_a_non_monotonic_stretch_still_brackets_the_crossing(crossing):
    search = least_meeting(uneven(crossing), 0.0, 0.0, HALF_WIDTH)
    assert crossing <= search.value <= crossing + RESOLUTION
    assert search.high - search.low <= RESOLUTION
