import json
from pathlib import Path

from uglis import cells, characterise, files, tables
from uglis.verify import constraints


def around(value, index):
    """The index values that interpolation at `value` reads: the value itself on a grid line, else the two ends of
    the interval that the interpolation takes."""
    if value in index:
        return [value]
    position = tables.interval(index, value)
    return [index[position], index[position + 1]]


def selected(table):
    """The grid points of a table that the direct-run check reads: each of its grid points, and the four around each
    of its points between grid lines."""
    chosen = []
    for x, y in constraints.GRID_POINTS + constraints.OFF_GRID_POINTS:
        for a in around(x, table["index_1"]):
            for b in around(y, table["index_2"]):
                if (a, b) not in chosen:
                    chosen.append((a, b))
    return chosen


def groups_of(record, path, cell, names):
    """{table name: (record group, constraint table)} of the tables named as check-constraints names them."""
    clock = cells.cell(cell).clock
    found = {}
    for pin, kind, edge in constraints.selection(cell, constraints.table_names(names, cell)):
        name = constraints.Point(kind, edge, 0, 0, pin).table
        table = f"{edge}_constraint"
        groups = [group for group in record["groups"] if group.get("pin") == pin and group.get("related_pin") == clock
                  and group.get("timing_type") == constraints.TIMING_TYPES[kind] and table in group.get("tables", {})]
        if len(groups) != 1:
            raise files.InputError(f"{path}: {len(groups)} groups hold the table {name}")
        found[name] = (groups[0], table)
    return found


def remeasure(build, corner, cell, names, workers, kit_name="sky130hd"):
    """{path: text} of the cell's record with the grid points that the direct-run check reads in the named tables
    searched again, as characterisation searches a grid point, each from the record's value."""
    path = Path(build) / "char" / cell / f"{corner.name}.json"
    record = characterise.load(build, cell, corner.name)
    chosen = groups_of(record, path, cell, names)
    work = characterise.Characterisation([cell], [corner], build, workers, kit_name)
    _, _, _, header_text, deck, planned = work.items[0]
    planned = {group.name: group for group in planned}
    requests = []
    for entry, table in chosen.values():
        group = planned.get(entry["name"])
        if group is None or group.kind != "constraint":
            raise files.InputError(f"{path}: group {entry['name']} is no constraint group of the plan of {cell}")
        values = entry["tables"][table]
        for x, y in selected(values):
            i, j = values["index_1"].index(x), values["index_2"].index(y)
            point = characterise.measurement_point(group, x, y)
            point.update(centre=values["values"][i][j], half_width=characterise.CHECK_HALF_WIDTH, passfail=True)
            requests.append((deck, header_text, corner, group.kind, [point], [(entry, group, table, i, j)]))
    for targets, outcome in work.measure(requests, "remeasure"):
        (entry, group, table, i, j), result = targets[0], outcome[0]
        entry["tables"][table]["values"][i][j] = characterise.value_of(group, result, table)
        for key in ("passfail", "history", "histories", "setting"):
            if key in entry:
                entry[key]["values"][i][j] = result[key]
    return {path: json.dumps(record, indent=1)}
