from uglis.measure import MeasurementError
from uglis.measure.search import least_meeting, least_passing
from uglis.measure.waveform import Wave, crossing, value_at

PUSHOUT_PCT = 10.0
SETTLED_SHARE = 0.1
QUIET_SHARE = 0.02
WINDOW_BASE = 1.2e-9
WINDOW_OHMS = 12e3
WINDOW_DOUBLINGS = 3
MARGIN = 50e-12
FAST_EDGE = 20e-12
PASSFAIL_HALF_WIDTH = 16e-12
# the pass-fail margin below the pushout figure moves by at most 12.6 ps between neighbouring points of
# dfxtp_2 at tt (median 0.2 to 3.8 ps a table), so a bracket about the neighbour's margin mostly verifies at once
NEIGHBOUR_HALF_WIDTH = 2e-12
# where the data's previous edge comes: in the master's closed phase (clock high) or its open phase (clock low)
# before the clock edge that captures its value, the first clock edge for setup and the measured one for hold
HISTORIES = ("closed", "open")
# the history searched in full at a grid point, the worse in most of the tables of dfxtp_2 at tt; the others are run
# at its figure and searched on only where they fail
PRIMARY = "closed"
CONFIRM_HALF_WIDTH = 1e-12
# from the previous data edge to the clock edge that ends a closed phase; 0.1 ns and 8 ns gave the same hold
CLOSED_GAP = 0.1e-9


def passfail_bracket(pushout, margin):
    """Centre and half width of a pass-fail search below a pushout figure, about a neighbour's margin where known."""
    if margin is None:
        return pushout - PASSFAIL_HALF_WIDTH, PASSFAIL_HALF_WIDTH
    return pushout - margin, NEIGHBOUR_HALF_WIDTH


def window(session, load, *ramps):
    return WINDOW_BASE + 2 * sum(ramps) + load * 1e-12 * WINDOW_OHMS


def settled(session, run, moment, high, share=SETTLED_SHARE):
    value = value_at(run["time"], run["v(q)"], moment)
    target = session.vdd if high else 0.0
    return abs(value - target) <= share * session.vdd


def quiet_run(session, load, full, stimulus, point):
    """Run `stimulus(span)`, doubling the span until Q is quiet at each of its moments.

    `stimulus` returns the waves, the stop time and the (moment, high) pairs at which Q must be settled.
    """
    span = window(session, load, full, FAST_EDGE)
    for attempt in range(WINDOW_DOUBLINGS + 1):
        waves, stop, moments = stimulus(span)
        run = session.run(waves, load, stop, point, ["v(q)"])
        if all(settled(session, run, moment, high, QUIET_SHARE) for moment, high in moments):
            return run, span
        span *= 2
    raise MeasurementError(f"Q does not settle within the window ({session.where(point)})")


def edge_figures(session, time, q, edges):
    """Delay and transition of Q for each (edge, input moment, input start, end of search) in `edges`."""
    header = session.header
    result = {}
    for edge, moment, start, end in edges:
        rising = edge == "rise"
        level = header.threshold("output", edge) * session.vdd
        output = crossing(time, q, level, rising, after=start, before=end)
        lower = header.numbers[f"slew_lower_threshold_pct_{edge}"] / 100 * session.vdd
        upper = header.numbers[f"slew_upper_threshold_pct_{edge}"] / 100 * session.vdd
        first_level, last_level = (lower, upper) if rising else (upper, lower)
        begin = crossing(time, q, first_level, rising, after=start, before=end)
        finish = crossing(time, q, last_level, rising, after=begin, before=end)
        result[f"cell_{edge}"] = float(output - moment) * 1e9
        result[f"{edge}_transition"] = float(finish - begin) / header.derate * 1e9
    return result


def within_figures(search, reference):
    """A check that only bounds the figure: its bracket in ns, the figure lying in (low, high]."""
    return {"within": [search.low * 1e9, search.high * 1e9], "reference": reference * 1e9, "pushout_steps": search.steps}


def clock_to_q(session, slew, load):
    """CLK to Q rise and fall delay and transition at one clock slew and load."""
    full = session.full(slew)
    first = full + 0.1e-9

    def stimulus(span):
        second = first + span
        third = second + span
        clock = Wave(session.vdd).edge(first, full).edge(first + span / 2, full)
        clock.edge(second, full).edge(second + span / 2, full).edge(third, full)
        data = Wave(session.vdd).edge(first + 0.75 * span, FAST_EDGE).edge(second + 0.75 * span, FAST_EDGE)
        stop = third + span
        quiet = [(second - full / 2, False), (third - full / 2, True), (stop, False)]
        return {session.cell.clock: clock, session.cell.data: data}, stop, quiet

    run, span = quiet_run(session, load, full, stimulus, f"clock_to_q slew {slew} load {load}")
    second = first + span
    third = second + span
    edges = (("rise", second, second - full / 2, third), ("fall", third, third - full / 2, third + span))
    return edge_figures(session, run["time"], run["v(q)"], edges)


class Constraint:
    """Setup or hold of the data pin against the rising clock, for one data edge."""

    def __init__(self, session, kind, edge, related_slew, constrained_slew, load, pushout_pct=PUSHOUT_PCT, history=None):
        if kind not in ("setup", "hold") or edge not in ("rise", "fall"):
            raise MeasurementError(f"no constraint {kind} {edge}")
        history = history or PRIMARY
        if history not in HISTORIES:
            raise MeasurementError(f"no data history {history}")
        self.session = session
        self.kind = kind
        self.edge = edge
        self.history = history
        self.clock_full = session.full(related_slew)
        self.data_full = session.full(constrained_slew, edge)
        self.load = load
        self.pushout = 1 + pushout_pct / 100
        self.settle = WINDOW_BASE + self.clock_full + load * 1e-12 * WINDOW_OHMS
        self.point = f"{kind}_{edge} {history} related {related_slew} constrained {constrained_slew}"
        # the captured value: setup captures the new data, hold keeps the old
        data_rises = edge == "rise"
        self.q_rises = data_rises if kind == "setup" else not data_rises
        self.reference = None

    def simulate(self, offset):
        session = self.session
        clock_full, data_full, settle = self.clock_full, self.data_full, self.settle
        high = max(clock_full + MARGIN, settle / 2)
        new = 1 if self.edge == "rise" else 0
        if self.kind == "setup":
            # the first clock edge stores the old value, which the previous data edge brought
            data = Wave(session.vdd, new)
            previous = 0.1e-9 + data_full / 2
            data.edge(previous, data_full)
            if self.history == "open":
                clock = Wave(session.vdd)
                first = previous + data_full / 2 + settle / 2 + clock_full / 2
            else:
                clock = Wave(session.vdd, 1)
                opening = previous + data_full / 2 + CLOSED_GAP + clock_full / 2
                clock.edge(opening, clock_full)
                first = opening + clock_full + settle / 2
            clock.edge(first, clock_full)
            fall = first + high
            clock.edge(fall, clock_full)
            earliest = fall + clock_full / 2 + MARGIN + data_full / 2
            low_end = max(first + settle, fall + clock_full + MARGIN)
            second = max(low_end, earliest + offset)
            data.edge(second - offset, data_full)
            stop = max(second + settle, second - offset + data_full / 2 + settle / 2)
        else:
            # the first clock edge stores the new value; the previous data edge brings the old one, which the
            # measured edge captures and the measured data edge must leave intact
            first = clock_full + 0.1e-9
            clock = Wave(session.vdd).edge(first, clock_full)
            data = Wave(session.vdd, new)
            # the open phase before the measured clock edge, the same under every history
            lead = max(settle / 2, clock_full + data_full + 0.5e-9)
            if self.history == "open":
                fall = first + high
                earliest = fall + clock_full / 2 + MARGIN + data_full / 2
                data.edge(earliest, data_full)
            else:
                previous = first + clock_full / 2 + MARGIN + data_full / 2
                data.edge(previous, data_full)
                fall = max(first + high, previous + data_full / 2 + CLOSED_GAP + clock_full / 2)
                earliest = fall + clock_full / 2 + MARGIN + data_full / 2
            clock.edge(fall, clock_full)
            low_end = max(first + settle, fall + clock_full + MARGIN)
            second = max(low_end, earliest + lead, earliest + data_full + MARGIN - offset)
            data.edge(second + offset, data_full)
            stop = max(second + settle, second + offset + data_full / 2 + settle / 2)
        clock.edge(second, clock_full)
        waves = {session.cell.clock: clock, session.cell.data: data}
        run = session.run(waves, self.load, stop, f"{self.point} offset {offset:.4e}", ["v(q)"], "search")
        if not settled(session, run, second - clock_full / 2, not self.q_rises, QUIET_SHARE):
            raise MeasurementError(f"Q is not at its old value before the clock ({session.where(self.point)})")
        return run, second, stop

    def outcome(self, offset):
        """(captured, clock-to-Q) at one offset; clock-to-Q is None where Q never crosses."""
        run, second, stop = self.simulate(offset)
        captured = settled(self.session, run, stop, self.q_rises) and settled(
            self.session, run, stop - self.settle / 4, self.q_rises
        )
        if not captured:
            return False, None
        level = self.session.header.threshold("output", "rise" if self.q_rises else "fall") * self.session.vdd
        moment = crossing(run["time"], run["v(q)"], level, self.q_rises, after=second - self.clock_full / 2, last=True)
        return True, float(moment - second)

    def large_offset(self, centre):
        return max(centre, 0.0) + self.settle + self.clock_full + self.data_full

    def measure(self, centre=0.0, half_width=None, passfail=True, within=False):
        half_width = half_width or max(20e-12, 0.1 * (self.clock_full + self.data_full))
        captured, reference = self.outcome(self.large_offset(centre))
        if not captured:
            raise MeasurementError(f"Q is wrong at a large offset ({self.session.where(self.point)})")
        self.reference = reference

        def delay(offset):
            ok, value = self.outcome(offset)
            return value if ok else None

        where = self.session.where(self.point)
        pushout = least_meeting(delay, self.pushout * reference, centre, half_width, where=where + " pushout",
                                within=within)
        if pushout.within:
            return within_figures(pushout, reference)
        result = {"pushout": pushout.value * 1e9, "reference": reference * 1e9, "pushout_steps": pushout.steps}
        if passfail:
            result.update(self.measure_passfail(pushout.value))
        return result

    def confirm(self, pushout):
        """This history's pushout figure where it exceeds `pushout` (s), else the bound that it lies at or below."""
        captured, reference = self.outcome(self.large_offset(pushout))
        if not captured:
            raise MeasurementError(f"Q is wrong at a large offset ({self.session.where(self.point)})")
        self.reference = reference
        meets, delay = self.outcome(pushout)
        if meets and delay <= self.pushout * reference:
            return {"at_most": pushout * 1e9, "reference": reference * 1e9, "pushout_steps": 2}

        def measured(offset):
            ok, value = self.outcome(offset)
            return value if ok else None

        search = least_meeting(measured, self.pushout * reference, pushout + CONFIRM_HALF_WIDTH, CONFIRM_HALF_WIDTH,
                               where=self.session.where(self.point) + " pushout")
        return {"pushout": search.value * 1e9, "reference": reference * 1e9, "pushout_steps": search.steps + 2}

    def measure_passfail(self, pushout, margin=None):
        """Pass-fail from a bracket below the pushout result, about the margin of a neighbouring point where given."""
        where = self.session.where(self.point)
        search = least_passing(
            lambda offset: self.outcome(offset)[0], *passfail_bracket(pushout, margin), where=where + " pass-fail",
        )
        return {"passfail": search.value * 1e9, "passfail_steps": search.steps}


def worse_of_histories(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, centre=0.0,
                       half_width=None, passfail=True, histories=HISTORIES):
    """The larger requirement of all histories: the primary one searched in full, each other one run at its figure."""
    primary = PRIMARY
    if primary not in histories or any(history not in HISTORIES for history in histories):
        raise MeasurementError(f"histories {', '.join(histories)} do not hold the primary {primary} of {kind}")
    measure = Constraint(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, primary)
    found = measure.measure(centre, half_width, passfail=False)
    figures = {primary: found}
    worst, steps = primary, found["pushout_steps"]
    for history in histories:
        if history == primary:
            continue
        other = Constraint(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, history)
        figures[history] = other.confirm(figures[worst]["pushout"] * 1e-9)
        steps += figures[history]["pushout_steps"]
        if "pushout" in figures[history]:
            worst = history
    result = {"pushout": figures[worst]["pushout"], "reference": figures[worst]["reference"], "pushout_steps": steps,
              "history": worst, "histories": figures}
    if passfail:
        held = Constraint(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, worst)
        result.update(held.measure_passfail(result["pushout"] * 1e-9))
    return result


class PulseWidth:
    """Least clock pulse width, high (rise_constraint) or low (fall_constraint), that still captures.

    Both stored values are tried, and the wider requirement is the figure.
    """

    def __init__(self, session, level, slew, load):
        if level not in ("high", "low"):
            raise MeasurementError(f"no pulse level {level}")
        self.session = session
        self.level = level
        self.full = session.full(slew)
        self.load = load
        self.span = window(session, load, self.full, FAST_EDGE)
        self.point = f"min_pulse_width {level} slew {slew}"

    def captures(self, width, value):
        if width <= 0:
            return False
        session, full, span = self.session, self.full, self.span
        first = full + 0.1e-9
        second = first + span
        clock = Wave(session.vdd).edge(first, full)
        data = Wave(session.vdd, 1 - value)
        if self.level == "high":
            clock.edge(first + span / 2, full)
            data.edge(first + 0.75 * span, FAST_EDGE)
        else:
            data.edge(first + 0.5 * span, FAST_EDGE)
        clock.pulse(second, width, full)
        stop = second + width + span
        waves = {session.cell.clock: clock, session.cell.data: data}
        point = f"{self.point} width {width:.4e} value {value}"
        run = session.run(waves, self.load, stop, point, ["v(q)"], "search")
        if not settled(session, run, second - full / 2, not value, QUIET_SHARE):
            raise MeasurementError(f"Q is not at its old value before the pulse ({session.where(point)})")
        return settled(session, run, stop, value) and settled(session, run, stop - span / 4, value)

    def measure(self, centre=None):
        centre = centre if centre is not None else self.full + 0.1e-9
        result = {"steps": 0}
        for value in (1, 0):
            search = least_passing(lambda width: self.captures(width, value), centre, centre / 2,
                                   where=self.session.where(f"{self.point} value {value}"))
            result[f"width_{value}"] = search.value * 1e9
            result["steps"] += search.steps
        result["width"] = max(result["width_1"], result["width_0"])
        return result
