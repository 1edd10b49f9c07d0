import json
import os
from dataclasses import dataclass, field
from pathlib import Path

from uglis import bench, cells, config, kit, pool, tables
from uglis.measure import flop

SETTINGS = {
    "pushout_pct": 10.0,
    "constraint_load": 0.0005,
    "capacitance_slew": 0.05,
}
# delay and slew grids keep their midpoints at three quarters of the limit, as constraints do, because the largest
# interpolation error can lie between the checked points: inside one inv_1 cell_fall grid cell it reached 1.1 times
# the limit while the cell's centre stood at the limit itself
DELAY_BOUND = (3.75, 1.5)
DELAY_LIMIT = (5.0, 2.0)
# the direct-run check places the data edge 2 ps either side of the written value, so the grid keeps
# interpolation 0.5 ps inside that margin for the search's 0.1 ps resolution and the solver's step noise
CONSTRAINT_BOUND = (0.0, 1.5)
CONSTRAINT_LIMIT = (0.0, 2.0)
CHECK_HALF_WIDTH = 0.01
# the caps on index points and rounds are a budget: an interval that still misses the specification's limit
# is split past them, for at most EXTRA_ROUNDS more rounds and down to MINIMUM_SHARE of its index's span
MAXIMUM_INDEX = 14
MAXIMUM_CONSTRAINT_INDEX = 11
MAXIMUM_ROUNDS = 4
EXTRA_ROUNDS = 6
MINIMUM_SHARE = 0.001
# a kink estimate closer than this share of the interval to an end is moved in to it
KINK_MARGIN = 0.1
DELAY_KINDS = ("clock_to_q", "inverting_delay", "data_to_q", "gate_to_q", "clear_to_q", "preset_to_q")
# searches over an offset; the first run of a group goes by rows, later ones start from the table
SEARCHES = ("constraint", "latch_constraint", "recovery", "removal")
# searches whose table may hold a pushout figure, with the pass-fail figure beside it
PUSHOUT = ("constraint", "latch_constraint", "recovery")
# searches whose midpoint checks run only the two ends of the bound about the bilinear value; removal, the
# greater of two histories, keeps a full search
WITHIN = ("constraint", "latch_constraint", "recovery")
PULSE_KINDS = ("pulse", "open_phase", "clear_pulse", "preset_pulse")
DELAY_TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def middle(low, high):
    # one rounding for every midpoint, so a centre and an edge midpoint are the same key
    return round(0.5 * (low + high), 9)


@dataclass
class Group:
    name: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    kind: str
    tables: list
    index_1: list
    index_2: list
    bound: tuple
    point: dict
    deck: object = None
    limit: tuple = None
    measured: dict = field(default_factory=dict)
    checked: set = field(default_factory=set)
    added: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    def __post_init__(self):
        if self.limit is None:
            limits = {CONSTRAINT_BOUND: CONSTRAINT_LIMIT, DELAY_BOUND: DELAY_LIMIT}
            self.limit = limits.get(self.bound, self.bound)

    def grid_points(self):
        if self.index_2:
            return [(x, y) for x in self.index_1 for y in self.index_2]
        return [(x, None) for x in self.index_1]

    def intervals(self, axis):
        index = self.index_1 if axis == 1 else self.index_2
        return [(a, b) for a, b in zip(index, index[1:])]

    def check_points(self, axis, interval):
        centre = middle(*interval)
        if axis == 1:
            points = [(centre, y) for y in (self.index_2 or [None])]
            if self.index_2:
                points += [(centre, middle(a, b)) for a, b in self.intervals(2)]
        else:
            points = [(x, centre) for x in self.index_1]
            points += [(middle(a, b), centre) for a, b in self.intervals(1)]
        return centre, points

    def table(self, name):
        if self.index_2:
            values = [[value_of(self, self.measured[(x, y)], name) for y in self.index_2] for x in self.index_1]
        else:
            values = [[value_of(self, self.measured[(x, None)], name) for x in self.index_1]]
        return {"index_1": list(self.index_1), "index_2": list(self.index_2), "values": values}


def measurement_point(group, x, y):
    point = dict(group.point)
    if group.kind in DELAY_KINDS:
        point.update(slew=x, load=y)
    elif group.kind in SEARCHES:
        point.update(related=x, constrained=y)
    elif group.kind in PULSE_KINDS:
        point.update(slew=x)
    return point


def plan(cell_name, corner, kit_, header):
    cell = cells.cell(cell_name)
    if cell.kind == "ff" and (cell.clear or cell.preset):
        return cell, control_plan(cell, corner, kit_)
    if cell.kind not in ("ff", "combinational", "latch") or cell.clear or cell.preset:
        raise ValueError(f"{cell.name}: no characterisation plan for a cell of kind {cell.kind}"
                         f"{' with a clear or preset' if cell.clear or cell.preset else ''}")
    groups_kit = kit.read_cell_groups(kit_, corner.name, cell.name)
    if cell.kind == "latch":
        return cell, latch_groups(cell, groups_kit)
    if cell.kind == "ff":
        return cell, flop_groups(cell, groups_kit)
    groups = []
    for output, function in cell.outputs.items():
        for pin in cell.inputs:
            index_1, index_2 = kit.grid(groups_kit, output, pin, "combinational", "cell_rise")
            groups.append(Group(f"{output}:{pin}:combinational", output, pin, "combinational", "negative_unate",
                                "inverting_delay", list(DELAY_TABLES), index_1, index_2, DELAY_BOUND,
                                {"pin": pin, "output": output}))
    return cell, groups


def latch_groups(cell, groups_kit):
    """A latch open while its enable pin is low: transparent D to Q, the opening edge to Q, setup and hold against
    the closing edge for both D edges, and the least open phase."""
    output = next(iter(cell.outputs))
    gate, data = cell.clock, cell.data
    if cell.enable != f"!{gate}":
        raise ValueError(f"{cell.name}: no latch plan for the enable {cell.enable}")
    groups = []
    index_1, index_2 = kit.grid(groups_kit, output, data, "combinational", "cell_rise")
    groups.append(Group(f"{output}:{data}:combinational", output, data, "combinational", "positive_unate", "data_to_q",
                        list(DELAY_TABLES), index_1, index_2, DELAY_BOUND, {}))
    index_1, index_2 = kit.grid(groups_kit, output, gate, "falling_edge", "cell_rise")
    groups.append(Group(f"{output}:{gate}:falling_edge", output, gate, "falling_edge", "non_unate", "gate_to_q",
                        list(DELAY_TABLES), index_1, index_2, DELAY_BOUND, {}))
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            timing_type = f"{check}_rising"
            index_1, index_2 = kit.grid(groups_kit, data, gate, timing_type, f"{edge}_constraint")
            groups.append(Group(f"{data}:{gate}:{timing_type}:{edge}", data, gate, timing_type, "", "latch_constraint",
                                [f"{edge}_constraint"], index_1, index_2, CONSTRAINT_BOUND, {"check": check, "edge": edge}))
    index_1, _ = kit.grid(groups_kit, gate, gate, "min_pulse_width", "fall_constraint")
    groups.append(Group(f"{gate}:{gate}:min_pulse_width:fall", gate, gate, "min_pulse_width", "", "open_phase",
                        ["fall_constraint"], index_1, [], CONSTRAINT_BOUND, {}))
    return groups


def constrained_pins(cell):
    """D, then the scan and enable pins whose setup and hold the cell's settings state."""
    return [cell.data] + [pin for pin in cells.SETTINGS.get(cell.name, {}) if pin != cell.data]


def constraint_point(cell, pin, check, edge):
    """The fixed part of a constraint group's points; a pin whose edge leaves Q as it was is judged pass-fail alone."""
    point = {"check": check, "edge": edge, "histories": list(flop.HISTORIES)}
    if pin != cell.data:
        point["pin"] = pin
    setting = cells.settings_of(cell, pin)[0]
    before, after, _ = flop.values_of(cell, check, edge, pin, setting)
    if before == after:
        point["criterion"] = "passfail"
    return point


def flop_groups(cell, groups_kit):
    """CLK to each output, setup and hold of D and of each scan or enable pin for both edges, and CLK pulse width high
    and low, on the kit's indices."""
    groups = []
    for output in cell.outputs:
        index_1, index_2 = kit.grid(groups_kit, output, cell.clock, "rising_edge", "cell_rise")
        point = {} if output == next(iter(cell.outputs)) else {"output": output}
        groups.append(Group(f"{output}:{cell.clock}:rising_edge", output, cell.clock, "rising_edge", "non_unate",
                            "clock_to_q", list(DELAY_TABLES), index_1, index_2, DELAY_BOUND, point))
    for pin in constrained_pins(cell):
        for check in ("setup", "hold"):
            for edge in ("rise", "fall"):
                timing_type = f"{check}_rising"
                index_1, index_2 = kit.grid(groups_kit, pin, cell.clock, timing_type, f"{edge}_constraint")
                groups.append(Group(f"{pin}:{cell.clock}:{timing_type}:{edge}", pin, cell.clock, timing_type,
                                    "", "constraint", [f"{edge}_constraint"], index_1, index_2, CONSTRAINT_BOUND,
                                    constraint_point(cell, pin, check, edge)))
    for edge, level in (("rise", "high"), ("fall", "low")):
        index_1, _ = kit.grid(groups_kit, cell.clock, cell.clock, "min_pulse_width", f"{edge}_constraint")
        groups.append(Group(f"{cell.clock}:{cell.clock}:min_pulse_width:{edge}", cell.clock, cell.clock,
                            "min_pulse_width", "", "pulse", [f"{edge}_constraint"], index_1, [], CONSTRAINT_BOUND,
                            {"level": level}))
    return groups


def control_plan(cell, corner, kit_):
    """Groups of a flip-flop with an active-low clear or preset; every run of the flop groups holds it inactive."""
    try:
        pin, level = cells.control_of(cell)
    except KeyError as error:
        raise ValueError(f"{cell.name}: no characterisation plan ({error.args[0]})") from None
    groups_kit = kit.read_cell_groups(kit_, corner.name, cell.name)
    groups = flop_groups(cell, groups_kit)
    output = next(iter(cell.outputs))
    kind, sense, edge = ("clear", "positive_unate", "fall") if level == 0 else ("preset", "negative_unate", "rise")
    index_1, index_2 = kit.grid(groups_kit, output, pin, kind, f"cell_{edge}")
    groups.append(Group(f"{output}:{pin}:{kind}", output, pin, kind, sense, f"{kind}_to_q",
                        [f"cell_{edge}", f"{edge}_transition"], index_1, index_2, DELAY_BOUND, {}))
    for check in ("recovery", "removal"):
        timing_type = f"{check}_rising"
        index_1, index_2 = kit.grid(groups_kit, pin, cell.clock, timing_type, "rise_constraint")
        groups.append(Group(f"{pin}:{cell.clock}:{timing_type}:rise", pin, cell.clock, timing_type, "", check,
                            ["rise_constraint"], index_1, index_2, CONSTRAINT_BOUND, {}))
    index_1, _ = kit.grid(groups_kit, pin, pin, "min_pulse_width", "fall_constraint")
    groups.append(Group(f"{pin}:{pin}:min_pulse_width:fall", pin, pin, "min_pulse_width", "", f"{kind}_pulse",
                        ["fall_constraint"], index_1, [], CONSTRAINT_BOUND, {}))
    return groups


def held_variants(group, x, y):
    """Labels of the setting and history that the grid points around a point hold, the most frequent first."""
    def around(value, index):
        if value is None or value in index:
            return [value]
        below = [entry for entry in index if entry < value]
        above = [entry for entry in index if entry > value]
        return ([max(below)] if below else []) + ([min(above)] if above else [])

    counts = {}
    for a in around(x, group.index_1):
        for b in around(y, group.index_2):
            result = group.measured.get((a, b))
            if not result or "history" not in result:
                continue
            label = f"{result['setting']} {result['history']}" if result.get("setting") else result["history"]
            counts[label] = counts.get(label, 0) + 1
    return sorted(counts, key=lambda label: (-counts[label], label))


def point_miss(group, name, point):
    """(error, allowed, past the limit, table, point) where the bilinear value misses the bound, else None."""
    predicted = tables.lookup(group.table(name), point[0], point[1])
    measured = value_of(group, group.measured[point], name)
    error = abs(predicted - measured)
    allowed = tables.allowed_error(measured, *group.bound)
    if error <= allowed:
        return None
    return (error, allowed, error > tables.allowed_error(measured, *group.limit), name, point)


def figure_at(group, point, name):
    """A measured figure, or the middle of the bracket of a check that only bounds it."""
    result = group.measured[point]
    if "within" in result:
        return middle(*result["within"])
    return value_of(group, result, name)


def owning_interval(group, axis, interval, name, point):
    """The interval whose index a check point's miss belongs to."""
    other_axis = 2 if axis == 1 else 1
    other_index = group.index_2 if axis == 1 else group.index_1
    coordinate = point[1] if axis == 1 else point[0]
    if not other_index or coordinate in other_index:
        return (axis, interval)
    low = max(value for value in other_index if value < coordinate)
    high = min(value for value in other_index if value > coordinate)
    centre = point[0] if axis == 1 else point[1]
    edges = [(centre, low), (centre, high)] if axis == 1 else [(low, centre), (high, centre)]
    if any(edge not in group.measured for edge in edges):
        return (axis, interval)
    table = group.table(name)
    edge_values = [figure_at(group, edge, name) for edge in edges]
    along_other = figure_at(group, point, name) - 0.5 * sum(edge_values)
    along_own = 0.5 * sum(value - tables.lookup(table, *edge) for value, edge in zip(edge_values, edges))
    if abs(along_other) > abs(along_own):
        return (other_axis, (low, high))
    return (axis, interval)


def crossing_of(first, second):
    """Abscissa where two lines, each given by two (x, y) points, meet; None where they do not."""
    (x1, y1), (x2, y2) = first
    (x3, y3), (x4, y4) = second
    slope_a = (y2 - y1) / (x2 - x1)
    slope_b = (y4 - y3) / (x4 - x3)
    if slope_a == slope_b:
        return None
    return (y3 - y1 + slope_a * x1 - slope_b * x3) / (slope_a - slope_b)


def kink(group, axis, interval, name, point):
    """Where to split an interval: at the crossing of the straight lines beside a kink, else at its midpoint.

    The lines run through the neighbouring intervals along the axis and through the measured midpoint, on the
    line of the other index that holds the worst check point. A crossing is taken where it lies inside the interval
    and the line on the midpoint's side, drawn through a neighbour, reproduces the midpoint within half the bound.
    """
    low, high = interval
    centre = middle(low, high)
    index = group.index_1 if axis == 1 else group.index_2
    other = point[1] if axis == 1 else point[0]
    table = group.table(name)

    def table_value(x):
        return tables.lookup(table, x, other) if axis == 1 else tables.lookup(table, other, x)

    measured = value_of(group, group.measured[(centre, other) if axis == 1 else (other, centre)], name)
    position = index.index(low)
    left = [(x, table_value(x)) for x in index[max(position - 1, 0):position + 1]] if position > 0 else None
    right = [(x, table_value(x)) for x in index[position + 1:position + 3]] if position + 2 < len(index) else None
    lines = []
    if left and right:
        lines.append((left, right))
    if left:
        lines.append((left, [(centre, measured), (high, table_value(high))]))
    if right:
        lines.append(([(low, table_value(low)), (centre, measured)], right))
    allowed = tables.allowed_error(measured, *group.bound)
    for first, second in lines:
        found = crossing_of(first, second)
        if found is None or not low < found < high:
            continue
        line = first if centre <= found else second
        # a line drawn through the midpoint cannot confirm the crossing
        if (centre, measured) in line:
            continue
        (x1, y1), (x2, y2) = line
        if abs(y1 + (y2 - y1) * (centre - x1) / (x2 - x1) - measured) > allowed / 2:
            continue
        margin = KINK_MARGIN * (high - low)
        return round(min(max(found, low + margin), high - margin), 9)
    return centre


def within_half_width(group):
    """The bound of a constraint check, in ns; it must not depend on the figure that the check leaves unknown."""
    percent, picoseconds = group.bound
    if percent:
        raise ValueError(f"{group.name}: a bound of {percent}% depends on the figure, so no check can bound it by two runs")
    return tables.allowed_error(0.0, percent, picoseconds)


def value_of(group, result, table):
    if group.kind == "constraint" and group.point.get("criterion") == "passfail":
        return result["passfail"]
    if group.kind in ("constraint", "recovery"):
        return result["pushout"]
    if group.kind == "removal":
        return result["passfail"]
    if group.kind == "latch_constraint":
        # latch hold is pass-fail only
        return result["passfail"] if group.point["check"] == "hold" else result["pushout"]
    if group.kind in PULSE_KINDS:
        return result["width"]
    return result[table]


def job(deck, header_text, corner, kind, points):
    return {
        "cell": deck.cell, "corner": corner.name, "sample": deck.sample, "deck": str(Path(deck.path).resolve()), "deck_key": deck.key,
        "vdd": deck.vdd, "inputs": deck.inputs, "outputs": deck.outputs, "header": header_text,
        "kind": kind, "points": points, "settings": SETTINGS,
    }


class Characterisation:
    def __init__(self, cell_names, corners, build, workers, kit_name="sky130hd"):
        self.kit = kit.kit(kit_name)
        self.build = Path(build)
        self.workers = workers
        self.items = []
        for corner in corners:
            header_text = kit.header_text(self.kit.liberty(corner.name))
            header = kit.parse_header(header_text, corner.name)
            for name in cell_names:
                cell, groups = plan(name, corner, self.kit, header)
                netlist = self.build / "extracted" / f"{cell.name}.spice"
                deck = bench.render(cell.name, corner, netlist, self.build / "decks", kit_name,
                                    settings=json.dumps(SETTINGS, sort_keys=True))
                for group in groups:
                    group.deck = deck
                self.items.append((cell, corner, header, header_text, deck, groups))

    def measure(self, requests, label):
        jobs = [job(deck, header_text, corner, kind, points) for deck, header_text, corner, kind, points, _ in requests]
        results = pool.run(jobs, self.workers, self.build / "cache", self.build / "runs", label)
        return [(request[5], outcome) for request, outcome in zip(requests, results)]

    def store(self, requests, label):
        for targets, outcome in self.measure(requests, label):
            for (group, point), result in zip(targets, outcome):
                group.measured[point] = result

    def requests_for(self, missing):
        requests = []
        for (cell, corner, header, header_text, deck, group), points in missing:
            if group.kind in SEARCHES and not group.measured:
                rows = {}
                for x, y in points:
                    rows.setdefault(x, []).append((x, y))
                for row in rows.values():
                    requests.append((deck, header_text, corner, group.kind, [measurement_point(group, x, y) for x, y in row],
                                     [(group, p) for p in row]))
            else:
                for x, y in points:
                    point = measurement_point(group, x, y)
                    if group.kind in SEARCHES and group.measured:
                        point["centre"] = self.estimate(group, x, y)
                        point["half_width"] = CHECK_HALF_WIDTH
                        point["passfail"] = False
                        if group.kind in WITHIN and (x, y) not in group.grid_points():
                            point["half_width"] = within_half_width(group)
                            point["within"] = True
                            if group.kind == "constraint":
                                point["first"] = held_variants(group, x, y)
                    requests.append((deck, header_text, corner, group.kind, [point], [(group, (x, y))]))
        return requests

    def complete(self, label):
        """Full searches at grid points that hold only a bound, from a bracket about it, or no result at all."""
        requests = []
        for cell, corner, header, header_text, deck, group in self.all_groups():
            for x, y in group.grid_points():
                result = group.measured.get((x, y))
                if result is not None and "within" not in result:
                    continue
                point = measurement_point(group, x, y)
                if result is None:
                    point["centre"] = self.estimate(group, x, y)
                else:
                    point["centre"] = middle(*result["within"])
                point["half_width"] = CHECK_HALF_WIDTH
                point["passfail"] = False
                requests.append((deck, header_text, corner, group.kind, [point], [(group, (x, y))]))
        if requests:
            self.store(requests, label)

    def estimate(self, group, x, y):
        try:
            return tables.lookup(group.table(group.tables[0]), x, y)
        except KeyError:
            pass
        known = [(p, value_of(group, r, group.tables[0])) for p, r in group.measured.items() if "within" not in r]
        nearest = min(known, key=lambda item: abs(item[0][0] - x) + abs((item[0][1] or 0) - (y or 0)))
        return nearest[1]

    def run(self):
        pending_points = []
        for cell, corner, header, header_text, deck, groups in self.items:
            for group in groups:
                pending_points.append(((cell, corner, header, header_text, deck, group), group.grid_points()))
        round_number = 0
        while True:
            missing = [(item, [p for p in points if p not in item[5].measured]) for item, points in pending_points]
            self.store(self.requests_for([entry for entry in missing if entry[1]]), f"round {round_number}")
            final = round_number >= MAXIMUM_ROUNDS + EXTRA_ROUNDS
            if round_number > 0:
                for item in self.all_groups():
                    self.judge(item[5], round_number >= MAXIMUM_ROUNDS, final)
                self.complete(f"round {round_number} grid")
            pending_points = []
            for item in self.all_groups():
                group = item[5]
                if final:
                    continue
                points = []
                for axis in (1, 2) if group.index_2 else (1,):
                    for interval in group.intervals(axis):
                        if (axis, interval) in group.checked:
                            continue
                        points += group.check_points(axis, interval)[1]
                if points:
                    pending_points.append((item, points))
            self.dump(round_number)
            if not pending_points:
                break
            round_number += 1
        # a last split may leave grid points unmeasured
        self.complete("last points")

        # pass-fail beside every pushout figure, a row a job, each point starting from its neighbour's margin
        requests = []
        for cell, corner, header, header_text, deck, group in self.all_groups():
            if group.kind not in PUSHOUT or group.point.get("criterion") == "passfail":
                continue
            rows = {}
            for x, y in group.grid_points():
                result = group.measured[(x, y)]
                if "passfail" not in result:
                    point = measurement_point(group, x, y)
                    point["pushout"] = result["pushout"]
                    if "history" in result:
                        point["history"] = result["history"]
                    if "setting" in result:
                        point["setting"] = result["setting"]
                    rows.setdefault(x, []).append(((x, y), point))
            for row in rows.values():
                requests.append((deck, header_text, corner, group.kind, [point for _, point in row],
                                 [(group, key) for key, _ in row]))
        for targets, outcome in self.measure(requests, "pass-fail"):
            for (group, point), result in zip(targets, outcome):
                group.measured[point].update(passfail=result["passfail"], passfail_steps=result["passfail_steps"])
        return self.items

    def dump(self, round_number):
        state = []
        for cell, corner, header, header_text, deck, group in self.all_groups():
            state.append({"cell": cell.name, "corner": corner.name, "group": group.name, "index_1": group.index_1,
                          "index_2": group.index_2, "added": group.added, "misses": group.misses,
                          "measured": len(group.measured)})
        path = self.build / "char" / f"round{round_number}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(state, indent=1))

    def all_groups(self):
        for cell, corner, header, header_text, deck, groups in self.items:
            for group in groups:
                yield (cell, corner, header, header_text, deck, group)

    def judge(self, group, spent, final=False):
        """Split each interval whose midpoints miss the bound, at a kink where one shows; once the budget is spent,
        split only where the specification's limit is missed, and list every other miss with its error.

        A miss on a grid line of the other index belongs to the interval checked. A miss at the centre of a cell is
        the sum of interpolation along each index, and it belongs to the index whose part is the larger: along the
        other index that part is the centre against the mean of the interval's two points on the cell's edges.
        """
        found = {}
        for axis in (1, 2) if group.index_2 else (1,):
            for interval in group.intervals(axis):
                if (axis, interval) in group.checked:
                    continue
                split_at, points = group.check_points(axis, interval)
                if any(p not in group.measured for p in points):
                    continue
                group.checked.add((axis, interval))
                found.setdefault((axis, interval), [])
                for point in points:
                    # a check that bounds its figure lies inside the bound by its two runs
                    if "within" in group.measured[point]:
                        continue
                    for name in group.tables:
                        miss = point_miss(group, name, point)
                        if miss is None:
                            continue
                        owner = owning_interval(group, axis, interval, name, point)
                        found.setdefault(owner, []).append(miss)
        splits = {1: [], 2: []}
        for (axis, interval), misses in found.items():
            index = group.index_1 if axis == 1 else group.index_2
            if not misses or interval not in group.intervals(axis):
                continue
            error, allowed, over, name, point = max(misses, key=lambda miss: miss[0] - miss[1])
            over_limit = any(miss[2] for miss in misses)
            cap = MAXIMUM_CONSTRAINT_INDEX if group.kind in SEARCHES + PULSE_KINDS else MAXIMUM_INDEX
            capped = spent or len(index) >= cap
            narrow = interval[1] - interval[0] <= MINIMUM_SHARE * (index[-1] - index[0])
            record = {"axis": axis, "table": name, "point": list(point), "error_ns": error, "allowed_ns": allowed}
            if final or narrow or (capped and not over_limit):
                group.misses.append({**record, "interval": list(interval), "over_limit": over_limit})
            else:
                value = kink(group, axis, interval, name, point)
                splits[axis].append(value)
                group.added.append({**record, "value": value, "past_cap": capped})
        for axis, values in splits.items():
            index = group.index_1 if axis == 1 else group.index_2
            for value in values:
                if value not in index:
                    index.append(value)
            index.sort()

    def static(self):
        requests = []
        for cell, corner, header, header_text, deck, groups in self.items:
            for pin in cell.inputs:
                requests.append((deck, header_text, corner, "capacitance", [{"pin": pin, "levels": capacitance_levels(cell, pin)}],
                                 (cell, corner, "capacitance", pin)))
            for state in leakage_states(cell):
                requests.append((deck, header_text, corner, "leakage", [{"levels": state}], (cell, corner, "leakage", state)))
        results = {}
        for (cell, corner, what, detail), outcome in self.measure(requests, "static"):
            entry = results.setdefault((cell.name, corner.name), {"capacitance": {}, "leakage": []})
            if what == "capacitance":
                entry["capacitance"][detail] = outcome[0]
            else:
                entry["leakage"].append({"levels": detail, "value": outcome[0]["leakage"]})
        return results

    def write(self, static_results):
        from uglis import files

        texts = {self.build / "char" / "costs.json": json.dumps(pool.costs, indent=0)}
        for cell, corner, header, header_text, deck, groups in self.items:
            data = {
                "cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
                "process": corner.process, "settings": SETTINGS, "groups": [],
            }
            for group in groups:
                entry = {
                    "name": group.name, "pin": group.pin, "related_pin": group.related_pin,
                    "timing_type": group.timing_type, "timing_sense": group.timing_sense, "kind": group.kind,
                    "tables": {name: group.table(name) for name in group.tables},
                    "added": group.added, "misses": group.misses,
                }
                if group.kind in PUSHOUT:
                    table = group.table(group.tables[0])
                    entry["passfail"] = {**table, "values": [[group.measured[(x, y)]["passfail"] for y in group.index_2] for x in group.index_1]}
                if group.kind == "constraint":
                    table = group.table(group.tables[0])
                    entry["history"] = {**table, "values": [[group.measured[(x, y)]["history"] for y in group.index_2] for x in group.index_1]}
                    entry["histories"] = {**table, "values": [[group.measured[(x, y)]["histories"] for y in group.index_2] for x in group.index_1]}
                    if any("setting" in group.measured[point] for point in group.grid_points()):
                        entry["setting"] = {**table, "values": [[group.measured[(x, y)]["setting"] for y in group.index_2] for x in group.index_1]}
                data["groups"].append(entry)
            data.update(static_results[(cell.name, corner.name)])
            texts[self.build / "char" / cell.name / f"{corner.name}.json"] = json.dumps(data, indent=1)
        return files.write_all(texts)[1:]


def capacitance_levels(cell, pin):
    """The other inputs while one pin ramps: low, and a clear inactive."""
    held = cells.inactive_levels(cell)
    return {other: held.get(other, 0) for other in cell.inputs if other != pin}


def leakage_states(cell):
    """Every level of the leakage pins, less the states an active clear or preset forbids (its output at the other
    level)."""
    pins = cell.leakage_pins
    output = next(iter(cell.outputs))
    controls = {}
    for control, level in ((cell.clear, 0), (cell.preset, 1)):
        if control:
            pin = control.removeprefix("!")
            controls[pin] = (0 if control.startswith("!") else 1, level)
    missing = [pin for pin in list(controls) + ([output] if controls else []) if pin not in pins]
    if missing:
        raise ValueError(f"{cell.name}: leakage pins {pins} lack {', '.join(missing)}")
    states = []
    for code in range(2 ** len(pins)):
        state = {pin: (code >> (len(pins) - 1 - bit)) & 1 for bit, pin in enumerate(pins)}
        if any(state[pin] == active and state[output] != level for pin, (active, level) in controls.items()):
            continue
        states.append(state)
    if cell.kind == "latch":
        # an open latch holds Q at D, so those states with Q apart from D do not exist
        states = [state for state in states if state[cell.clock] == cells.closed_level(cell) or state[cell.data] == state[output]]
    return states


def load(build, cell_name, corner_name):
    """One cell's characterisation at one corner, as `write` left it in build/char."""
    from uglis import files

    path = Path(build) / "char" / cell_name / f"{corner_name}.json"
    data = files.read_json(path, "characterisation record")
    if not isinstance(data, dict) or not isinstance(data.get("groups"), list) or data.get("cell") != cell_name:
        raise files.InputError(f"{path}: not a characterisation record of {cell_name}")
    return data
