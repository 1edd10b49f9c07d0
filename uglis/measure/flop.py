import numpy

from uglis import cells
from uglis.measure import MeasurementError
from uglis.measure.search import least_meeting, least_passing
from uglis.measure.waveform import Wave, crossing, value_at

PUSHOUT_PCT = 10.0
SETTLED_SHARE = 0.1
QUIET_SHARE = 0.02
WINDOW_BASE = 1.2e-9
# a constraint run's settling window starts from this; internal nodes of sdfxbp_1 and edfxtp_1 settle over nanoseconds
# after a clock edge, and from 1.2 ns their searches at 0.01 ns transitions lay up to 2.2 ps from the direct-run deck
SETTLE_BASE = 3e-9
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
# a confirmation starts 1 ps above the figure of another variant, and the settings of a scan or enable pin lie up to
# 228 ps apart at the fastest point of edfxtp_1, so its search may double out to 4 ns where a full search stops at 8
CONFIRM_DOUBLINGS = 12
# from the previous data edge to the clock edge that ends a closed phase; 0.1 ns and 8 ns gave the same hold
CLOSED_GAP = 0.1e-9
# load (pF) on an output whose arc a run does not measure, the kit's smallest load index
OTHER_LOAD = 0.0005
# least open phase before the measured clock edge in a stored setting; the enable multiplexer of edfxtp_1 settles
# slowly after D moves, and the usual 0.61 ns left DE setup fall 8 ps short of its value after a 2 ns open phase
STORED_OPEN_PHASE = 2e-9


def passfail_bracket(pushout, margin):
    """Centre and half width of a pass-fail search below a pushout figure, about a neighbour's margin where known."""
    if margin is None:
        return pushout - PASSFAIL_HALF_WIDTH, PASSFAIL_HALF_WIDTH
    return pushout - margin, NEIGHBOUR_HALF_WIDTH


def window(session, load, *ramps):
    return WINDOW_BASE + 2 * sum(ramps) + load * 1e-12 * WINDOW_OHMS


def settled(session, run, moment, high, share=SETTLED_SHARE, vector="v(q)"):
    value = value_at(run["time"], run[vector], moment)
    target = session.vdd if high else 0.0
    return abs(value - target) <= share * session.vdd


def quiet_run(session, load, full, stimulus, point, output="Q", loads=None):
    """Run `stimulus(span)`, doubling the span until the output is quiet at each of its moments.

    `stimulus` returns the waves, the stop time and the (moment, high) pairs at which the output must be settled.
    `loads` gives every output its own load where the cell has several; the window follows `load`.
    """
    vector = f"v({output.lower()})"
    span = window(session, load, full, FAST_EDGE)
    for attempt in range(WINDOW_DOUBLINGS + 1):
        waves, stop, moments = stimulus(span)
        run = session.run(waves, loads or load, stop, point, [vector])
        if all(settled(session, run, moment, high, QUIET_SHARE, vector) for moment, high in moments):
            return run, span
        span *= 2
    raise MeasurementError(f"{output} does not settle within the window ({session.where(point)})")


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


def output_loads(session, output, load):
    """The measured output's load and OTHER_LOAD on the others, or the one load where the cell has one output."""
    outputs = session.deck.outputs
    if output not in outputs:
        raise MeasurementError(f"{session.deck.cell} has no output {output}")
    if len(outputs) == 1:
        return None
    return {pin: load if pin == output else OTHER_LOAD for pin in outputs}


def inverted(cell, output):
    """Whether an output is the inverse of the stored value."""
    function = cell.outputs[output]
    if function not in cell.state:
        raise MeasurementError(f"{cell.name}: output {output} = {function} is not the stored value or its inverse")
    return function == cell.state[1]


def clock_to_q(session, slew, load, output=None):
    """CLK to output rise and fall delay and transition at one clock slew and load, the data rising then falling."""
    cell = session.cell
    output = output or next(iter(cell.outputs))
    inverse = inverted(cell, output)
    full = session.full(slew)
    first = full + 0.1e-9

    def stimulus(span):
        second = first + span
        third = second + span
        clock = Wave(session.vdd).edge(first, full).edge(first + span / 2, full)
        clock.edge(second, full).edge(second + span / 2, full).edge(third, full)
        # data moves with the falling clock, half a span clear of the setup and hold windows of both rising edges
        data = Wave(session.vdd).edge(first + span / 2, FAST_EDGE).edge(second + span / 2, FAST_EDGE)
        stop = third + span
        quiet = [(second - full / 2, inverse), (third - full / 2, not inverse), (stop, inverse)]
        return {cell.clock: clock, cell.data: data}, stop, quiet

    point = f"clock_to_q slew {slew} load {load}" + (f" {output}" if output != next(iter(cell.outputs)) else "")
    run, span = quiet_run(session, load, full, stimulus, point, output, output_loads(session, output, load))
    second = first + span
    third = second + span
    rising, falling = ("fall", "rise") if inverse else ("rise", "fall")
    edges = ((rising, second, second - full / 2, third), (falling, third, third - full / 2, third + span))
    return edge_figures(session, run["time"], run[f"v({output.lower()})"], edges)


def disturbance(time, values, level, start, stop):
    """Largest distance of a vector from `level` over start to stop, both ends included."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("the run's time and output vectors are not two finite vectors of one length")
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, values)
    return float(numpy.max(numpy.abs(numpy.concatenate((ends, values[inside])) - level)))


class Constraint:
    """Setup or hold of one input against the rising clock, for one edge of that input, under one setting of the
    other inputs.

    Where the measured edge leaves the stored value as it was, as a late enable that keeps it, there is no clock-to-Q
    to push out, and the figure is pass-fail alone: Q must stay within the settled share of its rail.
    """

    def __init__(self, session, kind, edge, related_slew, constrained_slew, load, pushout_pct=PUSHOUT_PCT, history=None,
                 pin=None, setting=None):
        if kind not in ("setup", "hold") or edge not in ("rise", "fall"):
            raise MeasurementError(f"no constraint {kind} {edge}")
        history = history or PRIMARY
        if history not in HISTORIES:
            raise MeasurementError(f"no data history {history}")
        cell = session.cell
        pin = pin or cell.data
        if pin not in cell.inputs or pin == cell.clock:
            raise MeasurementError(f"{cell.name}: no setup or hold of {pin}")
        try:
            setting = setting or cells.settings_of(cell, pin)[0]
        except KeyError as error:
            raise MeasurementError(str(error.args[0])) from None
        self.session = session
        self.kind = kind
        self.edge = edge
        self.history = history
        self.pin = pin
        self.setting = setting
        self.clock_full = session.full(related_slew)
        self.data_full = session.full(constrained_slew, edge)
        self.load = load
        self.pushout = 1 + pushout_pct / 100
        self.settle = SETTLE_BASE + self.clock_full + load * 1e-12 * WINDOW_OHMS
        label = f"{pin} " if pin != cell.data else ""
        label += f"{setting.name} " if setting.name else ""
        self.point = f"{label}{kind}_{edge} {history} related {related_slew} constrained {constrained_slew}"
        self.q_before, self.q_after, self.preload = values_of(cell, kind, edge, pin, setting)
        self.open_phase = 0.0 if setting.stored is None else STORED_OPEN_PHASE
        self.transition = self.q_before != self.q_after
        self.q_rises = bool(self.q_after)
        self.reference = None

    def begin(self, clock_level, level):
        """The clock and the constrained pin at their levels from `start`, after the preload where the setting has one.

        A preload is one clock edge that writes the stored value with the data pin at it and the constrained pin at
        the level that passes the data pin.
        """
        vdd, clock_full, data_full = self.session.vdd, self.clock_full, self.data_full
        if self.preload is None:
            return Wave(vdd, clock_level), Wave(vdd, level), 0.0
        writes = 0.1e-9 + clock_full
        rest = writes + max(self.settle / 2, clock_full + MARGIN)
        clock = Wave(vdd).edge(writes, clock_full)
        if not clock_level:
            clock.edge(rest, clock_full)
        data = Wave(vdd, self.preload)
        moves = max(rest, writes + (clock_full + data_full) / 2 + MARGIN)
        if level != self.preload:
            data.edge(moves, data_full)
        return clock, data, max(rest + clock_full, moves + data_full) + MARGIN

    def held_waves(self, first, high):
        """Waves of the setting's pins; a stored setting's data pin is at the stored value until after the first clock
        edge, and moves while the clock is high."""
        session, cell, setting = self.session, self.session.cell, self.setting
        waves = {}
        for other, level in setting.levels.items():
            wave = Wave(session.vdd, level)
            if setting.stored is not None and other == cell.data:
                wave = Wave(session.vdd, setting.stored)
                if level != setting.stored:
                    wave.edge(max(first + high / 2, first + self.clock_full / 2 + MARGIN + FAST_EDGE), FAST_EDGE)
            waves[other] = wave
        return waves

    def simulate(self, offset):
        session = self.session
        clock_full, data_full, settle = self.clock_full, self.data_full, self.settle
        high = max(clock_full + MARGIN, settle / 2)
        new = 1 if self.edge == "rise" else 0
        if self.kind == "setup":
            # the first clock edge stores the old value, which the previous data edge brought
            clock, data, start = self.begin(0 if self.history == "open" else 1, new)
            previous = start + 0.1e-9 + data_full / 2
            data.edge(previous, data_full)
            if self.history == "open":
                first = previous + data_full / 2 + settle / 2 + clock_full / 2
            else:
                opening = previous + data_full / 2 + CLOSED_GAP + clock_full / 2
                clock.edge(opening, clock_full)
                first = opening + clock_full + settle / 2
            clock.edge(first, clock_full)
            fall = first + high
            clock.edge(fall, clock_full)
            earliest = fall + clock_full / 2 + MARGIN + data_full / 2
            low_end = max(first + settle, fall + clock_full + MARGIN, fall + clock_full / 2 + self.open_phase)
            second = max(low_end, earliest + offset)
            data.edge(second - offset, data_full)
            stop = max(second + settle, second - offset + data_full / 2 + settle / 2)
        else:
            # the first clock edge stores the new value; the previous data edge brings the old one, which the
            # measured edge captures and the measured data edge must leave intact
            clock, data, start = self.begin(0, new)
            first = start + clock_full + 0.1e-9
            clock.edge(first, clock_full)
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
            low_end = max(first + settle, fall + clock_full + MARGIN, fall + clock_full / 2 + self.open_phase)
            second = max(low_end, earliest + lead, earliest + data_full + MARGIN - offset)
            data.edge(second + offset, data_full)
            stop = max(second + settle, second + offset + data_full / 2 + settle / 2)
        clock.edge(second, clock_full)
        waves = {session.cell.clock: clock, self.pin: data, **self.held_waves(first, high)}
        run = session.run(waves, self.load, stop, f"{self.point} offset {offset:.4e}", ["v(q)"], "search")
        if not settled(session, run, second - clock_full / 2, self.q_before, QUIET_SHARE):
            raise MeasurementError(f"Q is not at its old value before the clock ({session.where(self.point)})")
        return run, second, stop

    def outcome(self, offset):
        """(captured, clock-to-Q) at one offset; clock-to-Q is None where Q never crosses or does not move."""
        run, second, stop = self.simulate(offset)
        if not self.transition:
            level = self.q_after * self.session.vdd
            moved = disturbance(run["time"], run["v(q)"], level, second - self.clock_full / 2, stop)
            return moved <= SETTLED_SHARE * self.session.vdd, None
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
        where = self.session.where(self.point)
        if not self.transition:
            search = least_passing(lambda offset: self.outcome(offset)[0], centre, half_width,
                                   where=where + " pass-fail", within=within)
            if search.within:
                return {"within": [search.low * 1e9, search.high * 1e9], "passfail_steps": search.steps}
            return {"passfail": search.value * 1e9, "passfail_steps": search.steps}
        captured, reference = self.outcome(self.large_offset(centre))
        if not captured:
            raise MeasurementError(f"Q is wrong at a large offset ({where})")
        self.reference = reference

        def delay(offset):
            ok, value = self.outcome(offset)
            return value if ok else None

        pushout = least_meeting(delay, self.pushout * reference, centre, half_width, where=where + " pushout",
                                within=within)
        if pushout.within:
            return within_figures(pushout, reference)
        result = {"pushout": pushout.value * 1e9, "reference": reference * 1e9, "pushout_steps": pushout.steps}
        if passfail:
            result.update(self.measure_passfail(pushout.value))
        return result

    def confirm(self, figure):
        """This variant's figure where it exceeds `figure` (s), else the bound that it lies at or below."""
        where = self.session.where(self.point)
        if not self.transition:
            if self.outcome(figure)[0]:
                return {"at_most": figure * 1e9, "passfail_steps": 1}
            search = least_passing(lambda offset: self.outcome(offset)[0], figure + CONFIRM_HALF_WIDTH,
                                   CONFIRM_HALF_WIDTH, doublings=CONFIRM_DOUBLINGS, where=where + " pass-fail")
            return {"passfail": search.value * 1e9, "passfail_steps": search.steps + 1}
        captured, reference = self.outcome(self.large_offset(figure))
        if not captured:
            raise MeasurementError(f"Q is wrong at a large offset ({where})")
        self.reference = reference
        meets, delay = self.outcome(figure)
        if meets and delay <= self.pushout * reference:
            return {"at_most": figure * 1e9, "reference": reference * 1e9, "pushout_steps": 2}

        def measured(offset):
            ok, value = self.outcome(offset)
            return value if ok else None

        search = least_meeting(measured, self.pushout * reference, figure + CONFIRM_HALF_WIDTH, CONFIRM_HALF_WIDTH,
                               doublings=CONFIRM_DOUBLINGS, where=where + " pushout")
        return {"pushout": search.value * 1e9, "reference": reference * 1e9, "pushout_steps": search.steps + 2}

    def measure_passfail(self, pushout, margin=None):
        """Pass-fail from a bracket below the pushout result, about the margin of a neighbouring point where given."""
        if not self.transition:
            raise MeasurementError(f"{self.session.where(self.point)} is pass-fail alone, with no pushout figure")
        where = self.session.where(self.point)
        search = least_passing(
            lambda offset: self.outcome(offset)[0], *passfail_bracket(pushout, margin), where=where + " pass-fail",
        )
        return {"passfail": search.value * 1e9, "passfail_steps": search.steps}


def values_of(cell, kind, edge, pin, setting):
    """(Q before the measured clock edge, Q the edge must leave, preload level of the pin or None).

    The first clock edge stores the pin's old level for setup and its new level for hold. Without a stored setting
    that value may not depend on what the cell held before.
    """
    new = 1 if edge == "rise" else 0
    levels = {**cells.inactive_levels(cell), **setting.levels}
    first = {**levels, pin: 1 - new if kind == "setup" else new}
    measured = {**levels, pin: new if kind == "setup" else 1 - new}
    preload = None
    try:
        if setting.stored is None:
            before = {cells.next_value(cell, {**first, "IQ": stored}) for stored in (0, 1)}
            if len(before) != 1:
                raise MeasurementError(f"{cell.name}: the first clock edge of {pin} {kind} {edge} keeps an unknown "
                                       f"stored value; the setting needs one")
            before = before.pop()
        else:
            if cell.data not in setting.levels:
                raise MeasurementError(f"{cell.name}: stored setting {setting.name} holds no level of {cell.data}")
            writes = [level for level in (1, 0) if cells.next_value(
                cell, {**levels, cell.data: setting.stored, pin: level, "IQ": 1 - setting.stored}) == setting.stored]
            if not writes:
                raise MeasurementError(f"{cell.name}: no level of {pin} writes {cell.data} for setting {setting.name}")
            preload = writes[0]
            before = cells.next_value(cell, {**first, cell.data: setting.stored, "IQ": setting.stored})
            if before != setting.stored:
                raise MeasurementError(f"{cell.name}: setting {setting.name} loses its stored value at the first edge")
        after = cells.next_value(cell, {**measured, "IQ": before})
    except KeyError as error:
        raise MeasurementError(str(error.args[0])) from None
    return before, after, preload


def worse_of_histories(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, centre=0.0,
                       half_width=None, passfail=True, histories=HISTORIES, pin=None, settings=None):
    """The larger requirement of every setting under every history: the primary variant, the first setting under the
    primary history, searched in full, and each other variant run at the worst figure so far."""
    primary = PRIMARY
    if primary not in histories or any(history not in HISTORIES for history in histories):
        raise MeasurementError(f"histories {', '.join(histories)} do not hold the primary {primary} of {kind}")
    cell = session.cell
    pin = pin or cell.data
    if settings is None:
        try:
            settings = cells.settings_of(cell, pin)
        except KeyError as error:
            raise MeasurementError(str(error.args[0])) from None
    variants = [(setting, history) for setting in settings for history in (primary,) + tuple(
        history for history in histories if history != primary)]

    def measure_of(setting, history):
        return Constraint(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, history, pin, setting)

    first = measure_of(*variants[0])
    key = "pushout" if first.transition else "passfail"
    steps_key = f"{key}_steps"
    found = first.measure(centre, half_width, passfail=False)
    worst = variants[0]
    figures = {variant_label(*worst): found}
    steps = found[steps_key]
    for setting, history in variants[1:]:
        other = measure_of(setting, history)
        if other.transition != first.transition:
            raise MeasurementError(f"{cell.name}: settings of {pin} {kind} {edge} differ in whether Q moves")
        figure = other.confirm(figures[variant_label(*worst)][key] * 1e-9)
        figures[variant_label(setting, history)] = figure
        steps += figure[steps_key]
        if key in figure:
            worst = (setting, history)
    result = {key: figures[variant_label(*worst)][key], steps_key: steps, "history": worst[1], "histories": figures}
    if len(settings) > 1 or settings[0].name:
        result["setting"] = worst[0].name
    if first.transition:
        result["reference"] = figures[variant_label(*worst)]["reference"]
        if passfail:
            result.update(measure_of(*worst).measure_passfail(result["pushout"] * 1e-9))
    return result


def variant_label(setting, history):
    return f"{setting.name} {history}" if setting.name else history


def within_variants(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, centre, half_width,
                    histories=HISTORIES, pin=None, first=(), settings=None):
    """A midpoint check by the rule of the grid points beside it, which hold the worse of every setting and history.

    The upper end of the bracket must pass under every variant and the lower end must fail under at least one; then the
    worst lies in the bracket. The variants named in `first`, those that hold the neighbouring grid points, run
    first, and each end stops at its first failure. Where the worst lies outside the bracket it is searched in full.
    """
    cell = session.cell
    pin = pin or cell.data
    if settings is None:
        try:
            settings = cells.settings_of(cell, pin)
        except KeyError as error:
            raise MeasurementError(str(error.args[0])) from None
    if PRIMARY not in histories or any(history not in HISTORIES for history in histories):
        raise MeasurementError(f"histories {', '.join(histories)} do not hold the primary {PRIMARY} of {kind}")
    ordered = (PRIMARY,) + tuple(history for history in histories if history != PRIMARY)
    variants = {variant_label(setting, history): (setting, history) for setting in settings for history in ordered}
    unknown = [label for label in first if label not in variants]
    if unknown:
        raise MeasurementError(f"{cell.name}: {pin} has no variant {', '.join(unknown)}")
    labels = list(dict.fromkeys(list(first) + list(variants)))
    measures = {label: Constraint(session, kind, edge, related_slew, constrained_slew, load, pushout_pct,
                                  variants[label][1], pin, variants[label][0]) for label in labels}
    transition = measures[labels[0]].transition
    if any(measure.transition != transition for measure in measures.values()):
        raise MeasurementError(f"{cell.name}: settings of {pin} {kind} {edge} differ in whether Q moves")
    key = "pushout" if transition else "passfail"
    where = session.where(measures[labels[0]].point)
    references = {}
    steps = 0

    def passes(label, offset):
        nonlocal steps
        measure = measures[label]
        if not transition:
            steps += 1
            return measure.outcome(offset)[0]
        if label not in references:
            steps += 1
            captured, references[label] = measure.outcome(measure.large_offset(centre))
            if not captured:
                raise MeasurementError(f"Q is wrong at a large offset ({where})")
        steps += 1
        captured, delay = measure.outcome(offset)
        return captured and delay <= measure.pushout * references[label]

    inside = all(passes(label, centre + half_width) for label in labels)
    if inside and any(not passes(label, centre - half_width) for label in labels):
        return {"within": [(centre - half_width) * 1e9, (centre + half_width) * 1e9], f"{key}_steps": steps}
    result = worse_of_histories(session, kind, edge, related_slew, constrained_slew, load, pushout_pct, centre,
                                half_width, False, histories, pin, settings)
    result[f"{key}_steps"] += steps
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
        if self.level == "high":
            clock.edge(first + span / 2, full)
        # data moves half a span before the pulse, clear of the setup window of the capturing edge
        data = Wave(session.vdd, 1 - value).edge(first + span / 2, FAST_EDGE)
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
