import concurrent.futures
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from uglis import cells, config, files, tables
from uglis import kit as kits

DECKS = config.ROOT / "decks"
CELL = "sky130_fd_sc_hd__dfxtp_2"
DATA = "D"
MARGIN = 2e-12
PUSHOUT = 1.10
SETTLED_SHARE = 0.1
LOAD = 0.5e-15
PROCESSES = 3
MOST_PROCESSES = 8
OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"
MAXIMUM_STEP = 2e-12
MARKER = "direct_constraint_runs_complete"
# where the data's previous edge comes: in the master's closed phase (clock high) or its open phase (clock low)
# before the clock edge that captures its value, the first clock edge for setup and the measured one for hold
HISTORIES = ("closed", "open")
RUNS = ("reference", "inside", "outside")
FIGURES = ("delay", "before", "middle", "end")
# a run whose measured edge leaves Q as it was has no clock-to-Q, only the extremes of Q after the clock edge
STAYING_FIGURES = ("before", "maximum", "minimum")
TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# the corners and centre of the kit's 3 by 3 constraint index at tt, then points between written grid lines
GRID_POINTS = ((0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5))
OFF_GRID_POINTS = ((0.07, 0.07), (0.3, 1.2), (0.9, 0.2), (1.4, 1.4))

# stimulus timing in seconds
START = 0.2e-9
CLOCK_HIGH = 1e-9
QUIET = 0.2e-9
HOLD_LEAD = 1e-9
LARGE_BASE = 2e-9
SETTLE = 2e-9
CHECK_GAP = 1e-9
TAIL = 0.1e-9
# transition (ns) of a stored setting's data pin, the kit's smallest index
SIDE_TRANSITION = 0.01

# with PWL corners at decimal fractions ngspice 45 stopped with a 2.5e-24 s timestep at 25 of 240 data edges tried,
# and with corners on this binary grid of about 0.9 fs at none
TIME_GRID = 2.0**-50


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    kind: str
    edge: str
    clock_slew: float
    data_slew: float
    pin: str = DATA

    @property
    def table(self):
        return f"{self.kind}_{self.edge}" if self.pin == DATA else f"{self.pin}_{self.kind}_{self.edge}"

    @property
    def name(self):
        return f"{self.table}_clk{self.clock_slew:g}_{self.pin.lower()}{self.data_slew:g}"

    @property
    def new(self):
        """The level the measured edge of the pin brings."""
        return 1 if self.edge == "rise" else 0


@dataclass(frozen=True)
class Plan:
    """One setting of a point's pin: the levels of the other inputs and the value of Q before and after the measured
    clock edge.

    `moving` maps a stored setting's data pin to its stored and its setting level, and `preload` is the pin's level
    while one clock edge writes the stored value.
    """

    setting: str
    before: int
    after: int
    static: dict = field(default_factory=dict)
    moving: dict = field(default_factory=dict)
    preload: int = None

    @property
    def transition(self):
        return self.before != self.after


@dataclass(frozen=True)
class Variant:
    setting: str
    history: str
    before: int
    after: int

    @property
    def label(self):
        return f"{self.setting} {self.history}" if self.setting else self.history

    @property
    def prefix(self):
        return f"{self.setting}_{self.history}" if self.setting else self.history

    @property
    def transition(self):
        return self.before != self.after


@dataclass
class RunResult:
    captured: bool
    delay: float
    passes: bool
    moved: float = None


@dataclass
class VariantVerdict:
    reference: float
    limit: float
    inside: RunResult
    outside: RunResult
    reference_moved: float = None

    @property
    def transition(self):
        return self.reference is not None


@dataclass
class Verdict:
    variants: dict
    expected: tuple
    held: str = None

    @property
    def outside_failures(self):
        return [label for label, verdict in self.variants.items() if not verdict.outside.passes]

    @property
    def passes(self):
        # the table holds the worst variant, so its outside run fails; off the grid that variant is unknown and
        # the outside run must fail under one at least
        inside = all(verdict.inside.passes for verdict in self.variants.values())
        failures = self.outside_failures
        held = self.held is None or self.held in failures
        return set(self.variants) == set(self.expected) and inside and bool(failures) and held


def cell_entry(cell):
    if cell not in cells.CELLS:
        raise CheckError(f"no cell entry for {cell}")
    entry = cells.CELLS[cell]
    if entry.kind != "ff" or entry.clock != "CLK" or entry.data != DATA:
        raise CheckError(f"{cell} is not a flip-flop with D clocked by CLK")
    return entry


def held_inputs(cell):
    """Inputs each held at one level through every run: a clear or preset inactive, a scan enable low, a data enable
    high."""
    return cells.inactive_levels(cell_entry(cell))


def constrained_pins(cell):
    """D, then each pin whose settings the cell entry states."""
    entry = cell_entry(cell)
    return [entry.data] + [pin for pin in cells.SETTINGS.get(cell, {}) if pin != entry.data]


def settings_of(cell, pin):
    try:
        return cells.settings_of(cell_entry(cell), pin)
    except KeyError as error:
        raise CheckError(str(error.args[0])) from None


def next_value(cell, levels):
    try:
        return cells.next_value(cell_entry(cell), levels)
    except KeyError as error:
        raise CheckError(str(error.args[0])) from None


def plan_of(cell, point, setting=None):
    """The levels and Q values of one setting of the point's pin; the pin's only setting when none is named."""
    entry = cell_entry(cell)
    if point.pin not in constrained_pins(cell):
        raise CheckError(f"{cell}: no setup or hold of {point.pin}")
    if setting is None:
        settings = settings_of(cell, point.pin)
        if len(settings) != 1:
            raise CheckError(f"{cell}: {point.pin} has {len(settings)} settings; name one")
        setting = settings[0]
    levels = {**held_inputs(cell), **setting.levels}
    # the first clock edge stores the pin's old level for setup and its new one for hold
    first = {**levels, point.pin: 1 - point.new if point.kind == "setup" else point.new}
    measured = {**levels, point.pin: point.new if point.kind == "setup" else 1 - point.new}
    moving = {}
    preload = None
    if setting.stored is None:
        kept = {next_value(cell, {**first, "IQ": stored}) for stored in (0, 1)}
        if len(kept) != 1:
            raise CheckError(f"{cell}: the first clock edge of {point.table} keeps the stored value; "
                             f"setting {setting.name!r} needs one")
        before = kept.pop()
    else:
        stored = setting.stored
        if entry.data not in setting.levels or point.pin == entry.data:
            raise CheckError(f"{cell}: stored setting {setting.name} of {point.pin} holds no level of {entry.data}")
        writes = [level for level in (1, 0)
                  if next_value(cell, {**levels, entry.data: stored, point.pin: level, "IQ": 1 - stored}) == stored]
        if not writes:
            raise CheckError(f"{cell}: no level of {point.pin} writes {entry.data} for setting {setting.name}")
        preload = writes[0]
        before = next_value(cell, {**first, entry.data: stored, "IQ": stored})
        if before != stored:
            raise CheckError(f"{cell}: setting {setting.name} loses its stored value at the first clock edge")
        if setting.levels[entry.data] != stored:
            moving[entry.data] = (stored, setting.levels[entry.data])
    after = next_value(cell, {**measured, "IQ": before})
    static = {pin: level for pin, level in levels.items() if pin != point.pin and pin not in moving}
    unknown = [pin for pin in static if pin not in entry.inputs or pin == entry.clock]
    if unknown:
        raise CheckError(f"{cell}: {point.table} setting {setting.name!r} gives a level to {', '.join(unknown)}")
    missing = [pin for pin in entry.inputs if pin not in (entry.clock, point.pin, *static, *moving)]
    if missing:
        raise CheckError(f"{cell}: {point.table} setting {setting.name!r} gives no level of {', '.join(missing)}")
    return Plan(setting.name, before, after, static, moving, preload)


def plans_of(cell, point):
    plans = [plan_of(cell, point, setting) for setting in settings_of(cell, point.pin)]
    if len({plan.transition for plan in plans}) != 1:
        raise CheckError(f"{cell}: settings of {point.table} differ in whether Q moves")
    return plans


def variants_of(plan):
    return [Variant(plan.setting, history, plan.before, plan.after) for history in HISTORIES]


def points(pins=(DATA,)):
    listed = []
    for pin in pins:
        for kind, edge in TABLES:
            for clock_slew, data_slew in GRID_POINTS + OFF_GRID_POINTS:
                listed.append(Point(kind, edge, clock_slew, data_slew, pin))
    return listed


def written_tables(liberty, cell=CELL, pin=DATA):
    """Setup and hold tables of one pin, as the project's reader gives them."""
    if not Path(liberty).is_file():
        raise CheckError(f"no Liberty {liberty}")
    groups = kits.parse_cell(kits.cell_text(Path(liberty), cell))
    found = {}
    for kind, edge in TABLES:
        matches = [
            group.tables[f"{edge}_constraint"]
            for group in groups
            if group.pin == pin and group.related_pin == "CLK" and group.timing_type == TIMING_TYPES[kind]
            and f"{edge}_constraint" in group.tables
        ]
        if len(matches) != 1:
            raise CheckError(f"{Path(liberty).name}: {len(matches)} {edge}_constraint tables for {TIMING_TYPES[kind]} "
                             f"of {pin}")
        found[(kind, edge)] = matches[0]
    return found


def written_value(table, point):
    value = tables.bilinear(table["index_1"], table["index_2"], table["values"], point.clock_slew, point.data_slew)
    if not math.isfinite(value):
        raise CheckError(f"written {point.table} at {point.name} is not finite")
    return value


def on_grid(table, point):
    return point.clock_slew in table["index_1"] and point.data_slew in table["index_2"]


def held_variants(record, cell, selected=None):
    """{(pin, kind, edge): {(clock, data slew): (value in ns, variant label)}} of the grid points of a
    characterisation record, for the selected tables or all of them."""
    if not isinstance(record, dict) or record.get("cell") != cell or not isinstance(record.get("groups"), list):
        raise CheckError(f"the characterisation record is not one of {cell}")
    entry = cell_entry(cell)
    found = {}
    for pin, kind, edge in selected or [(pin, kind, edge) for pin in constrained_pins(cell) for kind, edge in TABLES]:
        name = f"{edge}_constraint"
        what = f"{name} of {pin} {TIMING_TYPES[kind]}"
        groups = [group for group in record["groups"] if isinstance(group, dict) and group.get("pin") == pin
                  and group.get("related_pin") == entry.clock and group.get("timing_type") == TIMING_TYPES[kind]
                  and name in group.get("tables", {})]
        if len(groups) != 1:
            raise CheckError(f"characterisation record: {len(groups)} groups hold the {what}")
        group = groups[0]
        table = group["tables"][name]
        names = [setting.name for setting in settings_of(cell, pin)]
        grids = {"history": group.get("history")}
        if any(names):
            grids["setting"] = group.get("setting")
        for key, grid in grids.items():
            if (not isinstance(grid, dict) or grid.get("index_1") != table["index_1"]
                    or grid.get("index_2") != table["index_2"]
                    or [len(row) for row in grid.get("values", [])] != [len(row) for row in table["values"]]):
                raise CheckError(f"characterisation record: no {key} grid beside the {what}")
        points = {}
        for i, clock_slew in enumerate(table["index_1"]):
            for j, data_slew in enumerate(table["index_2"]):
                history = grids["history"]["values"][i][j]
                if history not in HISTORIES:
                    raise CheckError(f"characterisation record: history {history!r} of the {what} is none of "
                                     f"{', '.join(HISTORIES)}")
                label = history
                if "setting" in grids:
                    setting = grids["setting"]["values"][i][j]
                    if setting not in names:
                        raise CheckError(f"characterisation record: setting {setting!r} of the {what} is none of "
                                         f"{', '.join(names)}")
                    label = f"{setting} {history}"
                points[(clock_slew, data_slew)] = (float(table["values"][i][j]), label)
        found[(pin, kind, edge)] = points
    return found


def held_at(held, point, written):
    """(label, note): the variant the record says the table holds at this point, where its value is the written one."""
    if held is None:
        return None, ""
    entry = held.get((point.pin, point.kind, point.edge), {}).get((point.clock_slew, point.data_slew))
    if entry is None:
        return None, ""
    value, label = entry
    # the Liberty holds seven significant digits
    if not math.isclose(value, written, rel_tol=1e-6, abs_tol=1e-9):
        return None, f"record {value * 1e3:.2f} ps is not the written value, held variant unknown"
    return label, ""


def full_ramp(header, transition, edge):
    lower = header.numbers[f"slew_lower_threshold_pct_{edge}"]
    upper = header.numbers[f"slew_upper_threshold_pct_{edge}"]
    return transition * 1e-9 * header.numbers["slew_derate_from_library"] * 100 / (upper - lower)


def ramps(header, vdd, high, edges, earliest=0.0):
    """PWL corners of full-swing ramps from a start level, each placed by its input threshold crossing.

    Each ramp starts after the one before it, and the last one after `earliest`.
    """
    level = vdd if high else 0.0
    corners = [(0.0, level)]
    for number, (moment, transition) in enumerate(edges):
        rising = level == 0.0
        full = full_ramp(header, transition, "rise" if rising else "fall")
        share = header.numbers[f"input_threshold_pct_{'rise' if rising else 'fall'}"] / 100
        start = moment - (share if rising else 1 - share) * full
        bound = max(corners[-1][0], earliest if number == len(edges) - 1 else 0.0)
        if start <= bound:
            raise CheckError(f"a ramp at {moment:.4e} s starts before {bound:.4e} s")
        level = vdd if rising else 0.0
        corners += [(start, corners[-1][1]), (start + full, level)]
    return corners


def on_time_grid(time):
    return f"{round(time / TIME_GRID) * TIME_GRID:.17g}"


def pwl_text(corners, hold_until):
    corners = corners + [(hold_until, corners[-1][1])]
    return " ".join(f"{on_time_grid(time)} {value:.6g}" for time, value in corners)


def stimulus(point, header, vdd, written, history, plan=None, tag=""):
    """Clock, constrained pin of the three runs, moving inputs and the measurement moments of one history, in seconds;
    `tag` starts the runs' names where a deck holds several points.

    A stored setting first writes its value with one clock edge, its preload, and keeps its data pin at that value
    until the clock is high after the first edge of the usual sequence.
    """
    if history not in HISTORIES:
        raise CheckError(f"no data history {history}")
    plan = plan or plan_of(CELL, point)
    clock_rise = full_ramp(header, point.clock_slew, "rise")
    clock_fall = full_ramp(header, point.clock_slew, "fall")
    data_full = max(full_ramp(header, point.data_slew, edge) for edge in ("rise", "fall"))
    clock_share = header.numbers["input_threshold_pct_rise"] / 100
    large = LARGE_BASE + 2 * (max(clock_rise, clock_fall) + data_full)
    offsets = {"reference": large, "inside": written * 1e-9 + MARGIN, "outside": written * 1e-9 - MARGIN}

    # preload of a stored setting
    begin = START
    clock_edges = []
    data_edges = []
    data_level = point.new
    clock_high = history == "closed" and point.kind == "setup"
    preload = None
    if plan.preload is not None:
        preload = START + clock_rise
        clock_edges.append(preload)
        release = preload + clock_rise + CLOCK_HIGH
        if not clock_high:
            clock_edges.append(release)
        begin = release + clock_fall + QUIET
        data_level = plan.preload
        if plan.preload != point.new:
            data_edges.append((begin + data_full, point.data_slew))
            begin += 2 * data_full + QUIET
        clock_high = False

    # the pin starts at its new level, and its previous edge brings the old one
    if point.kind == "setup":
        # the first clock edge stores the old value, the second is measured
        previous = begin + data_full
        if history == "closed":
            opening = previous + data_full + CLOCK_HIGH + clock_fall
            clock_edges.append(opening)
            first = opening + clock_fall + HOLD_LEAD + clock_rise
        else:
            first = previous + data_full + HOLD_LEAD + clock_rise
        fall = first + clock_rise + CLOCK_HIGH
        free = fall + clock_fall + QUIET
        measured = free + data_full + large
        moments = {run: measured - offset for run, offset in offsets.items()}
    else:
        # the first clock edge stores the new value, the measured one captures the old
        first = begin + clock_rise
        if history == "closed":
            previous = first + clock_rise + QUIET + data_full
            fall = max(first + clock_rise + CLOCK_HIGH, previous + data_full + CLOCK_HIGH + clock_fall)
            free = fall + clock_fall + QUIET
        else:
            fall = first + clock_rise + CLOCK_HIGH
            free = fall + clock_fall + QUIET
            previous = free + data_full
        # the open phase before the measured edge is the same under both histories
        measured = free + 2 * data_full + HOLD_LEAD + clock_rise
        moments = {run: measured + offset for run, offset in offsets.items()}
    clock_edges += [first, fall, measured]
    clock = ramps(header, vdd, clock_high, [(moment, point.clock_slew) for moment in clock_edges])
    data = {
        run: ramps(header, vdd, data_level, data_edges + [(previous, point.data_slew), (moment, point.data_slew)], free)
        for run, moment in moments.items()
    }
    # a stored setting's data pin moves while the clock is high after the first edge, the master closed
    high_start = first + (1 - clock_share) * clock_rise
    high_end = fall - (1 - header.numbers["input_threshold_pct_fall"] / 100) * clock_fall
    moved = (high_start + high_end) / 2
    side = {
        pin: ramps(header, vdd, stored, [(moved, SIDE_TRANSITION)] if level != stored else [])
        for pin, (stored, level) in plan.moving.items()
    }

    last = max([clock[-1][0]] + [corners[-1][0] for corners in list(data.values()) + list(side.values())])
    middle = last + SETTLE
    end = middle + CHECK_GAP
    stop = end + TAIL
    prefix = tag + Variant(plan.setting, history, plan.before, plan.after).prefix
    q_edge = ("rise" if plan.after else "fall") if plan.transition else None
    return {
        "history": history,
        "prefix": prefix,
        "clock": pwl_text(clock, 2 * stop),
        "runs": [{"name": f"{prefix}_{run}", "data": pwl_text(data[run], 2 * stop)} for run in RUNS],
        "side": {pin: pwl_text(corners, 2 * stop) for pin, corners in side.items()},
        "offsets": offsets,
        "preload": preload,
        "previous": previous,
        "first": first,
        "fall": fall,
        "moved": moved if side else None,
        "measured": measured,
        "transition": plan.transition,
        "clock_level": clock_share * vdd,
        "q_level": header.numbers[f"output_threshold_pct_{q_edge}"] / 100 * vdd if q_edge else plan.after * vdd,
        "q_edge": q_edge,
        "trigger_after": free,
        "target_after": measured - clock_share * clock_rise,
        "before": measured - clock_share * clock_rise,
        "middle": middle,
        "end": end,
        "stop": stop,
    }


def subcircuit_ports(netlist, cell):
    """The subcircuit's ports, which must be the cell's inputs, outputs and supplies."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CheckError(f"{Path(netlist).name}: no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    entry = cell_entry(cell)
    expected = set(SUPPLY_NETS) | set(entry.inputs) | set(entry.outputs)
    missing = sorted(expected - set(ports))
    extra = sorted(set(ports) - expected)
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if missing or extra or repeated:
        faults = [f"{label} {' '.join(names)}" for label, names in
                  (("lack", missing), ("add", extra), ("repeat", repeated)) if names]
        raise CheckError(f"{Path(netlist).name}: ports of {cell} {', '.join(faults)}")
    return ports


def render(point, written, corner, header, kit, netlist, cell=CELL, setting=None):
    """The deck of one setting of a point: three runs under each history."""
    return render_points([(point, written)], corner, header, kit, netlist, cell, setting)


def tags(count):
    """The start of the measurement names of each point of a deck; a deck of one point has none."""
    return [""] if count == 1 else [f"p{index}_" for index in range(count)]


def render_points(entries, corner, header, kit, netlist, cell=CELL, setting=None):
    """The deck of one setting of the (point, written value) entries of one table: three runs of each point under each
    history, so that the models load once for them all."""
    if not entries:
        raise CheckError("a deck needs at least one point")
    tables = {point.table for point, _ in entries}
    if len(tables) != 1:
        raise CheckError(f"one deck holds one table, not {', '.join(sorted(tables))}")
    first = entries[0][0]
    plan = plan_of(cell, first, setting)
    entry = cell_entry(cell)
    ports = subcircuit_ports(netlist, cell)
    connections = " ".join(SUPPLY_NETS.get(port, port.lower()) for port in ports)
    static = [(pin.lower(), f"{level * corner.vdd:g}") for pin, level in sorted(plan.static.items())]
    points = []
    clock_levels = set()
    for (point, written), tag in zip(entries, tags(len(entries))):
        variants = []
        for history in HISTORIES:
            timing = stimulus(point, header, corner.vdd, written, history, plan, tag)
            numbers = {key: f"{timing[key]:.9e}" for key in ("trigger_after", "target_after", "before", "middle", "end")}
            variants.append(dict(
                numbers, name=history, clock=timing["clock"], runs=timing["runs"], stop=on_time_grid(timing["stop"]),
                side=sorted((pin.lower(), wave) for pin, wave in timing["side"].items()),
                q_level=f"{timing['q_level']:.6g}", q_edge=timing["q_edge"],
            ))
            clock_levels.add(f"{timing['clock_level']:.6g}")
        points.append(dict(clock_slew=f"{point.clock_slew:g}", data_slew=f"{point.data_slew:g}",
                           written=f"{written:.7g}", histories=variants))
    # the deck states one clock threshold for the delay measurements of all its runs
    if len(clock_levels) != 1:
        raise CheckError(f"the runs of one deck time the clock at {' and '.join(sorted(clock_levels))} V")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined)
    return environment.get_template("direct_constraint.sp.j2").render(
        cell=cell,
        corner=corner.name,
        table=first.table,
        setting=plan.setting,
        pin=first.pin,
        net=first.pin.lower(),
        points=points,
        models=kit.models,
        section=corner.process,
        netlist=Path(netlist).resolve(),
        temperature=f"{corner.temp:g}",
        options=OPTIONS,
        vdd=f"{corner.vdd:g}",
        transition=plan.transition,
        connections=connections,
        static=static,
        outputs=[pin.lower() for pin in entry.outputs],
        load=f"{LOAD:.6e}",
        step=f"{MAXIMUM_STEP:.6e}",
        maximum_step=f"{MAXIMUM_STEP:.6e}",
        clock_level=clock_levels.pop(),
        marker=MARKER,
    )


def measurement_names(variants, tag=""):
    return [f"{tag}{variant.prefix}_{run}_{figure}" for variant in variants for run in RUNS
            for figure in (FIGURES if variant.transition else STAYING_FIGURES)]


PLAIN = [Variant("", history, 0, 1) for history in HISTORIES]
MEASUREMENTS = measurement_names(PLAIN)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = ("error", "abort", "too small", "singular", "fatal")


def parse(returncode, output, errors, names=None):
    """Measurements printed by one batch run; a failed clock-to-Q `meas` gives None."""
    names = names or MEASUREMENTS
    pattern = "|".join(sorted(names, key=len, reverse=True))
    value_line = re.compile(rf"^\s*({pattern})\s*=\s*({NUMBER})(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER}"
                            rf"|\s+at=\s*{NUMBER})?\s*$")
    named_line = re.compile(rf"^\s*({pattern})\b")
    failed_line = re.compile(rf"^\s*meas\s+tran\s+({pattern})\s.*\bfailed!\s*$")
    measure_error = re.compile(rf"^\s*Error: measure\s+({pattern})\s")
    if returncode != 0:
        raise CheckError(f"ngspice ended with status {returncode}: {errors.strip()[-500:]}")
    if not any(line.strip() == MARKER for line in output.splitlines()):
        raise CheckError(f"ngspice did not finish the control block: {(output + errors).strip()[-500:]}")
    for line in errors.splitlines():
        if any(word in line.lower() for word in TROUBLE) and not measure_error.match(line):
            raise CheckError(f"ngspice reports: {line.strip()}")
    found = {}
    for line in output.splitlines():
        failed = failed_line.match(line)
        if failed:
            name, value = failed.group(1), None
        elif named_line.match(line):
            match = value_line.match(line)
            if not match:
                raise CheckError(f"unparsed measurement line: {line.strip()}")
            name, value = match.group(1), float(match.group(2))
            if not math.isfinite(value):
                raise CheckError(f"measurement {name} is not finite: {line.strip()}")
        else:
            continue
        if name in found:
            raise CheckError(f"measurement {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"no measurement {', '.join(missing)}")
    for name, value in found.items():
        if value is None and not name.endswith("_delay"):
            raise CheckError(f"measurement {name} failed")
    return found


def near(value, level, vdd):
    return abs(value - level) <= SETTLED_SHARE * vdd


def at_old_value(measured, variant, run, level, vdd):
    """The measurement prefix of one run, once Q is found at its old value before the measured clock edge."""
    name = f"{variant.prefix}_{run}"
    if not near(measured[f"{name}_before"], level, vdd):
        raise CheckError(f"{variant.label} {run} run: Q is {measured[f'{name}_before']:.4g} V before the clock, "
                         f"not at its old value")
    return name


def judge_moving(measured, variant, vdd):
    """Reference, inside and outside runs of one variant against the pushout criterion of the project."""
    old, new = variant.before * vdd, variant.after * vdd
    results = {}
    for run in RUNS:
        name = at_old_value(measured, variant, run, old, vdd)
        captured = near(measured[f"{name}_middle"], new, vdd) and near(measured[f"{name}_end"], new, vdd)
        delay = measured[f"{name}_delay"]
        if captured and delay is None:
            raise CheckError(f"{variant.label} {run} run: Q settles but clock-to-Q was not measured")
        results[run] = (captured, delay)
    captured, reference = results["reference"]
    if not captured:
        raise CheckError(f"{variant.label} reference run: Q does not settle to the captured value at the large offset")
    if reference <= 0:
        raise CheckError(f"{variant.label} reference run: clock-to-Q {reference:.4e} s is not positive")
    limit = PUSHOUT * reference
    runs = {}
    for run in ("inside", "outside"):
        captured, delay = results[run]
        runs[run] = RunResult(captured, delay if captured else None, captured and delay <= limit)
    return VariantVerdict(reference, limit, runs["inside"], runs["outside"])


def judge_staying(measured, variant, vdd):
    """Reference, inside and outside runs of one variant whose measured edge leaves Q as it was: Q must stay within
    the settled share of vdd from the clock edge to the end of the window."""
    level = variant.before * vdd
    moved = {}
    for run in RUNS:
        name = at_old_value(measured, variant, run, level, vdd)
        moved[run] = max(measured[f"{name}_maximum"] - level, level - measured[f"{name}_minimum"])
    if not moved["reference"] <= SETTLED_SHARE * vdd:
        raise CheckError(f"{variant.label} reference run: Q moves {moved['reference']:.4g} V at the large offset")
    runs = {run: RunResult(moved[run] <= SETTLED_SHARE * vdd, None, moved[run] <= SETTLED_SHARE * vdd, moved[run])
            for run in ("inside", "outside")}
    return VariantVerdict(None, SETTLED_SHARE * vdd, runs["inside"], runs["outside"], moved["reference"])


def judge(measured, variants, vdd, held=None):
    """Every variant's runs, each by its criterion; `held` names the variant that the written value holds."""
    labels = [variant.label for variant in variants]
    if len(set(labels)) != len(labels):
        raise CheckError(f"variants {', '.join(labels)} repeat")
    if held is not None and held not in labels:
        raise CheckError(f"the table holds {held}, which is none of the variants {', '.join(labels)}")
    missing = [name for name in measurement_names(variants) if name not in measured]
    if missing:
        raise CheckError(f"no measurement {', '.join(missing)}")
    judged = {}
    for variant in variants:
        judged[variant.label] = (judge_moving if variant.transition else judge_staying)(measured, variant, vdd)
    return Verdict(judged, tuple(labels), held)


def run_deck(text, folder, names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "output.txt").write_text(done.stdout)
    (folder / "errors.txt").write_text(done.stderr)
    return parse(done.returncode, done.stdout, done.stderr, names)


def run_point(point, written, corner, header, kit, netlist, folder, cell=CELL, held=None):
    """One deck for each setting of the point's pin, in a folder of its own where the setting has a name."""
    verdict = run_points([(point, written, held)], corner, header, kit, netlist, folder, cell)[0]
    if isinstance(verdict, CheckError):
        raise verdict
    return verdict


def run_points(entries, corner, header, kit, netlist, folder, cell=CELL):
    """The verdicts of the (point, written value, held variant) entries of one table, from one deck for each setting of
    its pin, in a folder of its own where the setting has a name. A point whose runs cannot be judged gets its error in
    place of a verdict; a deck that fails raises for all its points."""
    points = [point for point, _, _ in entries]
    measured = [{} for _ in entries]
    variants = []
    for setting, plan in zip(settings_of(cell, points[0].pin), plans_of(cell, points[0])):
        text = render_points([(point, written) for point, written, _ in entries], corner, header, kit, netlist, cell,
                             setting)
        mine = variants_of(plan)
        place = Path(folder) / plan.setting if plan.setting else Path(folder)
        marks = tags(len(entries))
        found = run_deck(text, place, [name for tag in marks for name in measurement_names(mine, tag)])
        for values, tag in zip(measured, marks):
            values.update({name: found[tag + name] for name in measurement_names(mine)})
        variants += mine
    verdicts = []
    for values, (_, _, held) in zip(measured, entries):
        try:
            verdicts.append(judge(values, variants, corner.vdd, held))
        except CheckError as error:
            verdicts.append(error)
    return verdicts


def describe(run):
    if run.moved is not None:
        return f"{'pass' if run.passes else 'fail'} (moved {run.moved:.3f} V)"
    if not run.captured:
        return f"{'pass' if run.passes else 'fail'} (Q wrong)"
    return f"{'pass' if run.passes else 'fail'} ({run.delay * 1e12:.2f} ps)"


def line(point, grid, written, verdict=None, error=None, note=""):
    head = (f"{point.table:<10} CLK {point.clock_slew:<4g} {point.pin} {point.data_slew:<4g} {grid:<8} "
            f"written {written * 1e3:8.2f} ps")
    if error is not None:
        return f"{head}  ERROR {error}"
    parts = []
    for label, run in verdict.variants.items():
        if run.transition:
            reference = f"clock-to-Q reference {run.reference * 1e12:.2f} ps limit {run.limit * 1e12:.2f} ps"
        else:
            reference = f"reference moved {run.reference_moved:.3f} V limit {run.limit:.3f} V"
        parts.append(f"{label} inside {describe(run.inside):<20} outside {describe(run.outside):<20} {reference}")
    failed = ", ".join(verdict.outside_failures) or "none"
    held = f", table holds {verdict.held}" if verdict.held is not None else ""
    note = f", {note}" if note else ""
    return f"{head}  {'  '.join(parts)}  outside fails under {failed}{held}{note}  {'ok' if verdict.passes else 'FAIL'}"


def table_names(text, cell=CELL):
    """Tables named as setup_rise,SCE_hold_fall and so on; None for every table of the cell."""
    if text is None:
        return None
    names = text.split(",")
    known = [Point(kind, edge, 0, 0, pin).table for pin in constrained_pins(cell) for kind, edge in TABLES]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise CheckError(f"no table {', '.join(unknown) or repr(text)}; known: {', '.join(known)}")
    return names


def pin_names(text, cell=CELL):
    """Pins named as D,SCE; None for every constrained pin of the cell."""
    if text is None:
        return None
    names = text.split(",")
    known = constrained_pins(cell)
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise CheckError(f"no constrained pin {', '.join(unknown) or repr(text)} of {cell}; known: {', '.join(known)}")
    return names


def selection(cell, tables=None, pins=None):
    """(pin, kind, edge) of the named tables, else of every table of the named pins, else of every constrained pin."""
    chosen = []
    for pin in constrained_pins(cell):
        for kind, edge in TABLES:
            name = Point(kind, edge, 0, 0, pin).table
            if (tables is None or name in tables) and (pins is None or pin in pins):
                chosen.append((pin, kind, edge))
    if tables is not None and pins is not None:
        outside = [name for name in tables if not any(Point(kind, edge, 0, 0, pin).table == name
                                                      for pin, kind, edge in chosen)]
        if outside:
            raise CheckError(f"tables {', '.join(outside)} belong to none of the pins {', '.join(pins)}")
    return chosen


def check(corner, kit_name, liberty, netlist, folder, cell=CELL, processes=PROCESSES, report=print, tables=None,
          pins=None, record=None):
    """Every listed point of the selected tables, all of the cell's by default; returns the count of points that fail
    or cannot run. The characterisation record, where given, names the variant each grid value holds."""
    if not 1 <= processes <= MOST_PROCESSES:
        raise CheckError(f"at most {MOST_PROCESSES} processes, not {processes}")
    kit = kits.kit(kit_name)
    header = kits.read_header(kit, corner.name)
    chosen = selection(cell, tables, pins)
    written = {pin: written_tables(liberty, cell, pin) for pin in dict.fromkeys(pin for pin, _, _ in chosen)}
    held = None
    if record is not None:
        held = held_variants(files.read_json(record, "characterisation record"), cell, chosen)
    work = []
    for point in points(list(written)):
        if (point.pin, point.kind, point.edge) not in chosen:
            continue
        table = written[point.pin][(point.kind, point.edge)]
        value = written_value(table, point)
        label, note = held_at(held, point, value)
        work.append((point, value, "grid" if on_grid(table, point) else "off-grid", label, note))
    # the grid points of a table in one deck and its points between grid lines in another, so that the models load
    # twice a table and not once a point
    decks = {}
    for item in work:
        decks.setdefault((item[0].table, item[2]), []).append(item)
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [
            pool.submit(run_points, [(point, value, label) for point, value, _, label, _ in items], corner, header, kit,
                        netlist, Path(folder) / f"{table}_{grid}", cell)
            for (table, grid), items in decks.items()
        ]
        # the decks follow the order of the work, grid points before the others in each table
        for items, future in zip(decks.values(), futures):
            try:
                found = future.result()
            except (CheckError, OSError, ValueError) as error:
                found = [error] * len(items)
            for (point, value, grid, _, note), verdict in zip(items, found):
                if isinstance(verdict, Exception):
                    failures += 1
                    report(line(point, grid, value, error=verdict))
                    continue
                failures += not verdict.passes
                report(line(point, grid, value, verdict, note=note))
    report(f"{len(work) - failures} of {len(work)} points pass, bound {MARGIN * 1e12:g} ps")
    return failures
