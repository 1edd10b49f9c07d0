import concurrent.futures
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import jinja2

from uglis import cells, config, tables
from uglis import kit as kits

DECKS = config.ROOT / "decks"
CELL = "sky130_fd_sc_hd__dfxtp_2"
MARGIN = 2e-12
PUSHOUT = 1.10
SETTLED_SHARE = 0.1
LOAD = 0.5e-15
PROCESSES = 3
OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"
MAXIMUM_STEP = 2e-12
MARKER = "direct_constraint_runs_complete"
# where the data's previous edge comes: in the master's closed phase (clock high) or its open phase (clock low)
# before the clock edge that captures its value, the first clock edge for setup and the measured one for hold
HISTORIES = ("closed", "open")
RUNS = ("reference", "inside", "outside")
FIGURES = ("delay", "before", "middle", "end")
TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
SIGNAL_NETS = {"CLK": "clk", "D": "d", "Q": "q"}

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

    @property
    def table(self):
        return f"{self.kind}_{self.edge}"

    @property
    def name(self):
        return f"{self.table}_clk{self.clock_slew:g}_d{self.data_slew:g}"

    @property
    def q_rises(self):
        # setup captures the new data, hold keeps the value from before the change
        data_rises = self.edge == "rise"
        return data_rises if self.kind == "setup" else not data_rises


@dataclass
class RunResult:
    captured: bool
    delay: float
    passes: bool


@dataclass
class HistoryVerdict:
    reference: float
    limit: float
    inside: RunResult
    outside: RunResult


@dataclass
class Verdict:
    histories: dict

    @property
    def outside_failures(self):
        return [history for history, verdict in self.histories.items() if not verdict.outside.passes]

    @property
    def passes(self):
        # the table holds the worse history, unknown off the grid, so the outside run fails under one at least
        inside = all(verdict.inside.passes for verdict in self.histories.values())
        return set(self.histories) == set(HISTORIES) and inside and bool(self.outside_failures)


def points():
    listed = []
    for kind, edge in TABLES:
        for clock_slew, data_slew in GRID_POINTS + OFF_GRID_POINTS:
            listed.append(Point(kind, edge, clock_slew, data_slew))
    return listed


def written_tables(liberty, cell=CELL):
    """Setup and hold tables of the D pin, as the project's reader gives them."""
    if not Path(liberty).is_file():
        raise CheckError(f"no Liberty {liberty}")
    groups = kits.parse_cell(kits.cell_text(Path(liberty), cell))
    found = {}
    for kind, edge in TABLES:
        matches = [
            group.tables[f"{edge}_constraint"]
            for group in groups
            if group.pin == "D" and group.related_pin == "CLK" and group.timing_type == TIMING_TYPES[kind]
            and f"{edge}_constraint" in group.tables
        ]
        if len(matches) != 1:
            raise CheckError(f"{Path(liberty).name}: {len(matches)} {edge}_constraint tables for {TIMING_TYPES[kind]} of D")
        found[(kind, edge)] = matches[0]
    return found


def written_value(table, point):
    value = tables.bilinear(table["index_1"], table["index_2"], table["values"], point.clock_slew, point.data_slew)
    if not math.isfinite(value):
        raise CheckError(f"written {point.table} at {point.name} is not finite")
    return value


def on_grid(table, point):
    return point.clock_slew in table["index_1"] and point.data_slew in table["index_2"]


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


def stimulus(point, header, vdd, written, history):
    """Clock, data of the three runs and the measurement moments of one history, all in seconds."""
    if history not in HISTORIES:
        raise CheckError(f"no data history {history}")
    clock_rise = full_ramp(header, point.clock_slew, "rise")
    clock_fall = full_ramp(header, point.clock_slew, "fall")
    data_full = max(full_ramp(header, point.data_slew, edge) for edge in ("rise", "fall"))
    clock_share = header.numbers["input_threshold_pct_rise"] / 100
    large = LARGE_BASE + 2 * (max(clock_rise, clock_fall) + data_full)
    offsets = {"reference": large, "inside": written * 1e-9 + MARGIN, "outside": written * 1e-9 - MARGIN}

    # the data starts at the new level, and its previous edge brings the old one
    clock_high = history == "closed" and point.kind == "setup"
    clock_edges = []
    if point.kind == "setup":
        # the first clock edge stores the old value, the second is measured
        previous = START + data_full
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
        first = START + clock_rise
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
        run: ramps(header, vdd, point.edge == "rise", [(previous, point.data_slew), (moment, point.data_slew)], free)
        for run, moment in moments.items()
    }

    last = max([clock[-1][0]] + [corners[-1][0] for corners in data.values()])
    middle = last + SETTLE
    end = middle + CHECK_GAP
    stop = end + TAIL
    q_edge = "rise" if point.q_rises else "fall"
    return {
        "history": history,
        "clock": pwl_text(clock, 2 * stop),
        "runs": [{"name": f"{history}_{run}", "data": pwl_text(data[run], 2 * stop)} for run in RUNS],
        "offsets": offsets,
        "previous": previous,
        "first": first,
        "measured": measured,
        "clock_level": clock_share * vdd,
        "q_level": header.numbers[f"output_threshold_pct_{q_edge}"] / 100 * vdd,
        "q_edge": q_edge,
        "trigger_after": free,
        "target_after": measured - clock_share * clock_rise,
        "before": measured - clock_share * clock_rise,
        "middle": middle,
        "end": end,
        "stop": stop,
    }


def held_inputs(cell):
    """Inputs other than CLK and D, each with the level (0 or 1) that leaves the flip-flop free to clock."""
    if cell not in cells.CELLS:
        raise CheckError(f"no cell entry for {cell}")
    return cells.inactive_levels(cells.CELLS[cell])


def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CheckError(f"{Path(netlist).name}: no subcircuit {cell}")
    ports = match.group(1).replace("\n+", " ").split()
    expected = set(SUPPLY_NETS) | set(SIGNAL_NETS) | set(held_inputs(cell))
    if set(ports) != expected or len(ports) != len(expected):
        raise CheckError(f"{Path(netlist).name}: ports {' '.join(ports)} are not {' '.join(sorted(expected))}")
    return ports


def render(point, written, corner, header, kit, netlist, cell=CELL):
    connections = " ".join(SUPPLY_NETS.get(port, SIGNAL_NETS.get(port, port.lower()))
                           for port in subcircuit_ports(netlist, cell))
    held = [(pin.lower(), f"{level * corner.vdd:g}") for pin, level in sorted(held_inputs(cell).items())]
    histories = []
    for history in HISTORIES:
        timing = stimulus(point, header, corner.vdd, written, history)
        numbers = {key: f"{timing[key]:.9e}" for key in ("trigger_after", "target_after", "before", "middle", "end")}
        histories.append(dict(numbers, name=history, clock=timing["clock"], runs=timing["runs"],
                              stop=on_time_grid(timing["stop"])))
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)), undefined=jinja2.StrictUndefined)
    return environment.get_template("direct_constraint.sp.j2").render(
        cell=cell,
        corner=corner.name,
        table=point.table,
        clock_slew=f"{point.clock_slew:g}",
        data_slew=f"{point.data_slew:g}",
        written=f"{written:.7g}",
        models=kit.models,
        section=corner.process,
        netlist=Path(netlist).resolve(),
        temperature=f"{corner.temp:g}",
        options=OPTIONS,
        vdd=f"{corner.vdd:g}",
        histories=histories,
        connections=connections,
        held=held,
        load=f"{LOAD:.6e}",
        step=f"{MAXIMUM_STEP:.6e}",
        maximum_step=f"{MAXIMUM_STEP:.6e}",
        clock_level=f"{timing['clock_level']:.6g}",
        q_level=f"{timing['q_level']:.6g}",
        q_edge=timing["q_edge"],
        marker=MARKER,
    )


MEASUREMENTS = [f"{history}_{run}_{figure}" for history in HISTORIES for run in RUNS for figure in FIGURES]
NAMES = "|".join(MEASUREMENTS)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*({NAMES})\s*=\s*({NUMBER})(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER})?\s*$")
NAMED_LINE = re.compile(rf"^\s*({NAMES})\b")
FAILED_LINE = re.compile(rf"^\s*meas\s+tran\s+({NAMES})\s.*\bfailed!\s*$")
TROUBLE = ("error", "abort", "too small", "singular", "fatal")
MEASURE_ERROR = re.compile(rf"^\s*Error: measure\s+({NAMES})\s")


def parse(returncode, output, errors):
    """Measurements printed by one batch run; a failed `meas` gives None."""
    if returncode != 0:
        raise CheckError(f"ngspice ended with status {returncode}: {errors.strip()[-500:]}")
    if not any(line.strip() == MARKER for line in output.splitlines()):
        raise CheckError(f"ngspice did not finish the control block: {(output + errors).strip()[-500:]}")
    for line in errors.splitlines():
        if any(word in line.lower() for word in TROUBLE) and not MEASURE_ERROR.match(line):
            raise CheckError(f"ngspice reports: {line.strip()}")
    found = {}
    for line in output.splitlines():
        failed = FAILED_LINE.match(line)
        if failed:
            name, value = failed.group(1), None
        elif NAMED_LINE.match(line):
            match = VALUE_LINE.match(line)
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
    missing = [name for name in MEASUREMENTS if name not in found]
    if missing:
        raise CheckError(f"no measurement {', '.join(missing)}")
    for name, value in found.items():
        if value is None and not name.endswith("_delay"):
            raise CheckError(f"measurement {name} failed")
    return found


def near(value, level, vdd):
    return abs(value - level) <= SETTLED_SHARE * vdd


def judge(measured, q_rises, vdd):
    """Reference, inside and outside runs of every history against the pushout criterion of the project."""
    missing = [name for name in MEASUREMENTS if name not in measured]
    if missing:
        raise CheckError(f"no measurement {', '.join(missing)}")
    old, new = (0.0, vdd) if q_rises else (vdd, 0.0)
    histories = {}
    for history in HISTORIES:
        results = {}
        for run in RUNS:
            name = f"{history}_{run}"
            if not near(measured[f"{name}_before"], old, vdd):
                raise CheckError(f"{history} {run} run: Q is {measured[f'{name}_before']:.4g} V before the clock, "
                                 f"not at its old value")
            captured = near(measured[f"{name}_middle"], new, vdd) and near(measured[f"{name}_end"], new, vdd)
            delay = measured[f"{name}_delay"]
            if captured and delay is None:
                raise CheckError(f"{history} {run} run: Q settles but clock-to-Q was not measured")
            results[run] = (captured, delay)
        captured, reference = results["reference"]
        if not captured:
            raise CheckError(f"{history} reference run: Q does not settle to the captured value at the large offset")
        if reference <= 0:
            raise CheckError(f"{history} reference run: clock-to-Q {reference:.4e} s is not positive")
        limit = PUSHOUT * reference
        runs = {}
        for run in ("inside", "outside"):
            captured, delay = results[run]
            runs[run] = RunResult(captured, delay if captured else None, captured and delay <= limit)
        histories[history] = HistoryVerdict(reference, limit, runs["inside"], runs["outside"])
    return Verdict(histories)


def run_point(point, written, corner, header, kit, netlist, folder, cell=CELL):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(render(point, written, corner, header, kit, netlist, cell))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "output.txt").write_text(done.stdout)
    (folder / "errors.txt").write_text(done.stderr)
    return judge(parse(done.returncode, done.stdout, done.stderr), point.q_rises, corner.vdd)


def describe(run):
    if not run.captured:
        return f"{'pass' if run.passes else 'fail'} (Q wrong)"
    return f"{'pass' if run.passes else 'fail'} ({run.delay * 1e12:.2f} ps)"


def line(point, grid, written, verdict=None, error=None):
    head = f"{point.table:<10} CLK {point.clock_slew:<4g} D {point.data_slew:<4g} {grid:<8} written {written * 1e3:8.2f} ps"
    if error is not None:
        return f"{head}  ERROR {error}"
    parts = [
        f"{history} inside {describe(run.inside):<20} outside {describe(run.outside):<20} "
        f"clock-to-Q reference {run.reference * 1e12:.2f} ps limit {run.limit * 1e12:.2f} ps"
        for history, run in verdict.histories.items()
    ]
    failed = ", ".join(verdict.outside_failures) or "none"
    return f"{head}  {'  '.join(parts)}  outside fails under {failed}  {'ok' if verdict.passes else 'FAIL'}"


def table_names(text):
    """Tables named as setup_rise,hold_fall and so on; None for all four."""
    if text is None:
        return None
    names = text.split(",")
    known = [f"{kind}_{edge}" for kind, edge in TABLES]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise CheckError(f"no table {', '.join(unknown) or repr(text)}; known: {', '.join(known)}")
    return names


def check(corner, kit_name, liberty, netlist, folder, cell=CELL, processes=PROCESSES, report=print, tables=None):
    """Every listed point of the named tables, all four by default; returns the count of points that fail or cannot run."""
    if not 1 <= processes <= PROCESSES:
        raise CheckError(f"at most {PROCESSES} processes, not {processes}")
    kit = kits.kit(kit_name)
    header = kits.read_header(kit, corner.name)
    written = written_tables(liberty, cell)
    work = []
    for point in points():
        if tables is not None and point.table not in tables:
            continue
        table = written[(point.kind, point.edge)]
        work.append((point, written_value(table, point), "grid" if on_grid(table, point) else "off-grid"))
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as pool:
        futures = [
            pool.submit(run_point, point, value, corner, header, kit, netlist, Path(folder) / point.name, cell)
            for point, value, _ in work
        ]
        for (point, value, grid), future in zip(work, futures):
            try:
                verdict = future.result()
            except (CheckError, OSError, ValueError) as error:
                failures += 1
                report(line(point, grid, value, error=error))
                continue
            failures += not verdict.passes
            report(line(point, grid, value, verdict))
    report(f"{len(work) - failures} of {len(work)} points pass, bound {MARGIN * 1e12:g} ps")
    return failures
