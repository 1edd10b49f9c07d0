from dataclasses import dataclass

import numpy

from uglis import cells
from uglis.measure import MeasurementError
from uglis.measure.flop import (
    FAST_EDGE, MARGIN, PUSHOUT_PCT, QUIET_SHARE, SETTLED_SHARE, SETTLE_BASE, WINDOW_OHMS,
    edge_figures, passfail_bracket, quiet_run, settled, window,
)
from uglis.measure.latch import departure
from uglis.measure.search import least_meeting, least_passing
from uglis.measure.waveform import Wave, crossing


def control(cell):
    """(pin, stored level) of the cell's active-low clear ("!RESET_B", level 0) or preset ("!SET_B", level 1)."""
    try:
        return cells.control_of(cell)
    except KeyError as error:
        raise MeasurementError(f"{cell.name} has no active-low clear or preset input ({error.args[0]})") from None


def clear_pin(cell):
    return control(cell)[0]


def placed(header, edge):
    """Wave.edge threshold that puts the input threshold crossing of a rising or falling ramp at its time."""
    level = header.threshold("input", edge)
    return level if edge == "rise" else 1 - level


# the levels of CLK and D while the control falls, with the stored value at the other level; the table holds the
# slowest, as a timing group with no `when` stands for every side state
SIDE_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def clear_to_q(session, slew, load, side_states=SIDE_STATES):
    """Clear or preset pin to Q delay and transition for a falling control at one slew and load, with Q first set by a
    clock edge to the other level; the slowest of the side states of CLK and D, each recorded."""
    pin, level = control(session.cell)
    kind = "clear" if level == 0 else "preset"
    edge = "fall" if level == 0 else "rise"
    result = {}
    for clock_level, data_level in side_states:
        found = control_to_q(session, slew, load, clock_level, data_level)
        result[f"cell_{edge}_clk{clock_level}_d{data_level}"] = found[f"cell_{edge}"]
        if not result or found[f"cell_{edge}"] >= result.get(f"cell_{edge}", float("-inf")):
            result.update(found)
            result["side_state"] = {"CLK": clock_level, "D": data_level}
    if not side_states:
        raise MeasurementError(f"no side state for the {kind} delay")
    return result


def control_to_q(session, slew, load, clock_level, data_level):
    """The control's delay and transition in one side state of CLK and D."""
    header = session.header
    cell = session.cell
    pin, level = control(cell)
    full = session.full(slew, "fall")
    first = FAST_EDGE + 0.1e-9
    kind = "clear" if level == 0 else "preset"
    point = f"{kind}_to_q slew {slew} load {load} CLK {clock_level} D {data_level}"

    def stimulus(span):
        second = first + span
        stop = second + span
        clock = Wave(session.vdd).edge(first, FAST_EDGE)
        if not clock_level:
            clock.edge(first + span / 2, FAST_EDGE)
        data = Wave(session.vdd, 1 - level)
        if data_level != 1 - level:
            data.edge(first + 0.75 * span, FAST_EDGE)
        clear = Wave(session.vdd, 1).edge(second, full, placed(header, "fall"))
        return {cell.clock: clock, cell.data: data, pin: clear}, stop, [(stop, bool(level))]

    run, span = quiet_run(session, load, full, stimulus, point)
    second = first + span
    if not settled(session, run, second - full, not level, QUIET_SHARE):
        raise MeasurementError(f"Q is not set to {1 - level} before the {kind} ({session.where(point)})")
    edge = "fall" if level == 0 else "rise"
    return edge_figures(session, run["time"], run["v(q)"], ((edge, second, second - full, second + span),))


@dataclass
class Trial:
    """One simulated release: the run, the clock and release threshold crossings, and the end of the window."""

    run: dict
    clock: float
    release: float
    stop: float
    clock_full: float
    release_full: float
    settle: float


def clock_to_q_of(session, trial, value=1):
    """CLK to Q of a capture of `value`, or None where Q is not settled at it at the end of the window."""
    rises = bool(value)
    captured = settled(session, trial.run, trial.stop, rises) and settled(
        session, trial.run, trial.stop - trial.settle / 4, rises
    )
    if not captured:
        return None
    level = session.header.threshold("output", "rise" if rises else "fall") * session.vdd
    moment = crossing(trial.run["time"], trial.run["v(q)"], level, rises, after=trial.clock - trial.clock_full / 2,
                      last=True)
    return float(moment - trial.clock)


def recovery_meets(session, trial, reference, pushout_pct=PUSHOUT_PCT, value=1):
    """Recovery criterion at one offset: the clock captures `value` and CLK to Q is at most (1 + p/100) times
    `reference`."""
    if reference is None or not reference > 0:
        raise MeasurementError(f"recovery needs a positive reference CLK to Q, not {reference}")
    delay = clock_to_q_of(session, trial, value)
    return delay is not None and delay <= (1 + pushout_pct / 100) * reference


def disturbance(session, trial, level=0):
    """Greatest distance of Q from `level` (0 or 1) between the earlier of the two ramps and the end of the window."""
    if "time" not in trial.run or "v(q)" not in trial.run:
        raise MeasurementError("the run holds no time or v(q) vector")
    time, q = trial.run["time"], trial.run["v(q)"]
    start = min(trial.clock - trial.clock_full / 2, trial.release - trial.release_full / 2)
    if start < time[0] or trial.stop > time[-1] * (1 + 1e-6) or not len(time) == len(q):
        raise MeasurementError(f"window {start:.4e} to {trial.stop:.4e} s is outside the run")
    if not numpy.all(numpy.isfinite(q)):
        raise MeasurementError("Q holds values that are not finite")
    inside = (time > start) & (time < trial.stop)
    ends = numpy.interp([start, trial.stop], time, q)
    return float(numpy.max(numpy.abs(numpy.concatenate((ends, q[inside])) - level * session.vdd)))


def removal_holds(session, trial, level=0):
    """Removal criterion at one offset: Q stays within SETTLED_SHARE of vdd from the control's stored `level` to the
    end of the window."""
    return disturbance(session, trial, level) <= SETTLED_SHARE * session.vdd


HISTORIES = ("pulse", "rest")


class Release:
    """Release of the clear pin against the rising clock with D high, for recovery or removal.

    A recovery offset is the release before the clock edge, a removal offset the release after it, both between
    threshold crossings. The history before the edge under test is one clock pulse while the clear holds ("pulse"),
    or none, from the operating point with the clear low and the clock low ("rest").
    """

    def __init__(self, session, kind, related_slew, constrained_slew, load, pushout_pct=PUSHOUT_PCT, history="pulse"):
        if kind not in ("recovery", "removal"):
            raise MeasurementError(f"no release check {kind}")
        if history not in HISTORIES:
            raise MeasurementError(f"no release history {history}")
        self.history = history
        self.session = session
        self.kind = kind
        self.pin, self.level = control(session.cell)
        self.clock_full = session.full(related_slew)
        self.release_full = session.full(constrained_slew)
        self.load = load
        self.pushout_pct = pushout_pct
        self.settle = SETTLE_BASE + self.clock_full + load * 1e-12 * WINDOW_OHMS
        self.point = f"{kind}_rising related {related_slew} constrained {constrained_slew}"
        self.reference = None

    def simulate(self, offset):
        session, header = self.session, self.session.header
        clock_full, release_full, settle = self.clock_full, self.release_full, self.settle
        before = offset if self.kind == "recovery" else -offset

        clock = Wave(session.vdd)
        if self.history == "pulse":
            # one clock pulse while the clear holds, then the clock edge under test
            first = clock_full + 0.1e-9
            high = max(clock_full + MARGIN, settle / 2)
            fall = first + high
            earliest = fall + clock_full / 2 + MARGIN + release_full / 2
            low_end = max(first + settle, fall + clock_full + MARGIN)
            clock.edge(first, clock_full).edge(fall, clock_full)
        else:
            earliest = 0.1e-9 + release_full
            low_end = 0.1e-9 + clock_full
        second = max(low_end, earliest + before)
        release = second - before
        stop = max(second + settle, release + release_full / 2 + settle / 2)
        clock.edge(second, clock_full)
        clear = Wave(session.vdd, 0).edge(release, release_full, placed(header, "rise"))
        waves = {session.cell.clock: clock, session.cell.data: Wave(session.vdd, 1 - self.level), self.pin: clear}
        run = session.run(waves, self.load, stop, f"{self.point} offset {offset:.4e}", ["v(q)"], "search")
        if not settled(session, run, second - clock_full / 2, self.level, QUIET_SHARE):
            raise MeasurementError(f"Q is not at {self.level} before the clock ({session.where(self.point)})")
        return Trial(run, second, release, stop, clock_full, release_full, settle)

    def large_offset(self, centre):
        return max(centre, 0.0) + self.settle + self.clock_full + self.release_full

    def half_width(self):
        return max(20e-12, 0.1 * (self.clock_full + self.release_full))

    def measure(self, centre=0.0, half_width=None, passfail=True, within=False):
        if self.kind == "recovery":
            return self.measure_recovery(centre, half_width, passfail, within)
        return self.measure_removal(centre, half_width)

    def measure_recovery(self, centre=0.0, half_width=None, passfail=True, within=False):
        """Least release-to-clock offset that meets the pushout criterion, and beside it the least that captures."""
        session = self.session
        where = session.where(self.point)
        value = 1 - self.level
        reference = clock_to_q_of(session, self.simulate(self.large_offset(centre)), value)
        if reference is None:
            raise MeasurementError(f"the clock does not capture {value} at a large offset ({where})")
        self.reference = reference
        limit = (1 + self.pushout_pct / 100) * reference
        search = least_meeting(lambda offset: clock_to_q_of(session, self.simulate(offset), value), limit, centre,
                               half_width or self.half_width(), where=where + " pushout", within=within)
        if search.within:
            return {"within": [search.low * 1e9, search.high * 1e9], "reference": reference * 1e9, "steps": search.steps}
        result = {"recovery": search.value * 1e9, "reference": reference * 1e9, "steps": search.steps}
        if passfail:
            result.update(self.measure_passfail(search.value))
        return result

    def measure_passfail(self, recovery, margin=None):
        """Least offset at which the clock still captures, from a bracket below the recovery result."""
        if self.kind != "recovery":
            raise MeasurementError(f"{self.point} has no pass-fail beside a pushout figure")
        session = self.session
        captures = least_passing(lambda offset: clock_to_q_of(session, self.simulate(offset), 1 - self.level) is not None,
                                 *passfail_bracket(recovery, margin), where=session.where(self.point) + " pass-fail")
        return {"passfail": captures.value * 1e9, "passfail_steps": captures.steps}

    def measure_removal(self, centre=0.0, half_width=None):
        """Least offset of the release after the clock edge at which Q stays cleared."""
        session = self.session
        search = least_passing(lambda offset: removal_holds(session, self.simulate(offset), self.level), centre,
                               half_width or self.half_width(), where=session.where(f"{self.point} {self.history}"))
        return {"removal": search.value * 1e9, "steps": search.steps}


def removal(session, related_slew, constrained_slew, load, centre=0.0, half_width=None):
    """The greater removal of the two histories, each from its own search."""
    result = {"steps": 0}
    for history in HISTORIES:
        release = Release(session, "removal", related_slew, constrained_slew, load, history=history)
        found = release.measure_removal(centre, half_width)
        result[f"removal_{history}"] = found["removal"]
        result["steps"] += found["steps"]
    result["removal"] = max(result[f"removal_{history}"] for history in HISTORIES)
    return result


def cleared(time, q, vdd, start, stop):
    """Whether Q stays within SETTLED_SHARE of vdd from 0 over start to stop, both ends included."""
    return departure(time, q, 0.0, start, stop) <= SETTLED_SHARE * vdd


class ClearPulse:
    """Least low pulse of the clear pin that still clears a stored 1 (min_pulse_width, fall_constraint).

    The width runs between the pulse's threshold crossings. Q must lie within SETTLED_SHARE of vdd from 0 over the
    second half of the window after the release, and to its end. The clock stays high after the edge that stores the
    1, or falls again before the pulse, and the wider requirement is the figure.
    """

    def __init__(self, session, slew, load):
        self.session = session
        self.pin, self.level = control(session.cell)
        self.full = session.full(slew, "fall")
        self.load = load
        self.span = window(session, load, self.full, FAST_EDGE)
        self.point = f"min_pulse_width {self.pin} low slew {slew}"

    def clears(self, width, clock_level=0):
        if width <= 0:
            return False
        session, full, span = self.session, self.full, self.span

        # one clock edge stores the 1, then the clock holds its level and the clear pulses low
        first = FAST_EDGE + 0.1e-9
        second = first + span
        release = second + width
        stop = release + span
        clock = Wave(session.vdd).edge(first, FAST_EDGE)
        if not clock_level:
            clock.edge(first + span / 2, FAST_EDGE)
        clear = Wave(session.vdd, 1).pulse(second, width, full, placed(session.header, "fall"))
        waves = {session.cell.clock: clock, session.cell.data: Wave(session.vdd, 1 - self.level), self.pin: clear}
        point = f"{self.point} width {width:.4e} clock {clock_level}"
        run = session.run(waves, self.load, stop, point, ["v(q)"], "search")
        if not settled(session, run, second - full / 2, not self.level, QUIET_SHARE):
            raise MeasurementError(f"Q is not set to {1 - self.level} before the pulse ({session.where(point)})")
        return departure(run["time"], run["v(q)"], self.level * session.vdd, release + span / 2,
                         stop) <= SETTLED_SHARE * session.vdd

    def measure(self, centre=None):
        centre = centre if centre is not None else self.full + 0.1e-9
        result = {"steps": 0}
        for level in (0, 1):
            search = least_passing(lambda width: self.clears(width, level), centre, centre / 2,
                                   where=self.session.where(f"{self.point} clock {level}"))
            result[f"width_clock_{level}"] = search.value * 1e9
            result["steps"] += search.steps
        result["width"] = max(result["width_clock_0"], result["width_clock_1"])
        return result
