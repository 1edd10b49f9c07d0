import json
import math
import time
from pathlib import Path

import numpy

from uglis import characterise, kit, tables
from uglis.measure import MeasurementError
from uglis.variation import monte_carlo, sigma, write_record

GENERATOR = "uglis.variation.lvf"
DRAWS = 200
BASE_SEED = 3000
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SIGMA_TYPES = ("early", "late")
CORNERS = ("tt_025C_1v80",)
ARCS = {
    "sky130_fd_sc_hd__dfxtp_2": ("Q:CLK:rising_edge", {"kind": "clock_to_q"}),
    "sky130_fd_sc_hd__inv_1": ("Y:A:combinational", {"kind": "inverting_delay", "pin": "A", "output": "Y"}),
}

# the nominal deck and build/char run the same measurement, so they agree to the solver's noise
NOMINAL_AGREEMENT = 1e-4


def delay_group(data, cell):
    if cell not in ARCS:
        raise MeasurementError(f"no LVF arc is defined for {cell}")
    name = ARCS[cell][0]
    found = [group for group in data["groups"] if group["name"] == name]
    if len(found) != 1:
        raise MeasurementError(f"{cell} at {data.get('corner')} has {len(found)} groups named {name}")
    group = found[0]
    missing = [table for table in TABLES if table not in group["tables"]]
    if missing:
        raise MeasurementError(f"{cell} {name} lacks the tables {missing}")
    first = group["tables"][TABLES[0]]
    for table in TABLES[1:]:
        other = group["tables"][table]
        if other["index_1"] != first["index_1"] or other["index_2"] != first["index_2"]:
            raise MeasurementError(f"{cell} {name}: {table} has other indices than {TABLES[0]}")
    return group


def subset(index_1, index_2):
    """Grid positions of the four corners and the centre of a table; the centre is the lower middle of an even count."""
    if len(index_1) < 3 or len(index_2) < 3:
        raise MeasurementError(f"a table of {len(index_1)} by {len(index_2)} has no centre apart from its corners")
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    return [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2), (last_1 // 2, last_2 // 2)]


def nominal_at(group, table, position):
    i, j = position
    return group["tables"][table]["values"][i][j]


def measure(cell, corner, positions, draws, base_seed, workers, build="build", kit_name="sky130hd", label="lvf"):
    """Monte Carlo draws of a cell's delay arc at the given grid positions of its characterised tables."""
    full = kit.kit(kit_name).cell_name(cell)
    data = characterise.load(build, full, corner.name)
    group = delay_group(data, full)
    index_1 = group["tables"][TABLES[0]]["index_1"]
    index_2 = group["tables"][TABLES[0]]["index_2"]
    for i, j in positions:
        if not (0 <= i < len(index_1) and 0 <= j < len(index_2)):
            raise MeasurementError(f"grid position {(i, j)} lies outside the {len(index_1)} by {len(index_2)} table")
    points = [(index_1[i], index_2[j]) for i, j in positions]
    start = time.monotonic()
    record = monte_carlo.arc_draws(full, corner, ARCS[full][1], points, draws, base_seed, workers, build, kit_name, label)
    record["generator"] = GENERATOR
    record["group"] = group["name"]
    record["seconds"] = round(time.monotonic() - start, 1)
    record["positions"] = [list(position) for position in positions]
    record["index_1"] = index_1
    record["index_2"] = index_2
    record["nldm"] = [{table: nominal_at(group, table, position) for table in TABLES} for position in positions]
    for point, measured, table_values in zip(points, record["nominal"], record["nldm"]):
        for table in TABLES:
            if abs(measured[table] - table_values[table]) > NOMINAL_AGREEMENT:
                raise MeasurementError(
                    f"{full} {table} at {point}: the nominal deck gives {measured[table]:.6f} ns, build/char {table_values[table]:.6f} ns"
                )
    return record


def record_path(build, cell, corner_name, label="lvf"):
    return Path(build) / "variation" / label / f"{cell}.{corner_name}.json"


def write(record, build="build", label="lvf"):
    return write_record(record, record_path(build, record["cell"], record["corner"], label))


def read(path):
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no Monte Carlo record {path}")
    try:
        record = json.loads(path.read_bytes())
    except ValueError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from error
    if not isinstance(record, dict) or record.get("generator") != GENERATOR:
        raise MeasurementError(f"{path} was not written by {GENERATOR}")
    for key in ("cell", "corner", "positions", "index_1", "index_2", "nldm", "draws"):
        if key not in record:
            raise MeasurementError(f"{path} lacks {key}")
    return record


def values_of(record, point, table):
    try:
        return [draw["points"][point][table] for draw in record["draws"]]
    except (KeyError, IndexError, TypeError) as error:
        raise MeasurementError(f"{record.get('cell')}: draws lack {table} at point {point}: {error}") from error


def point_sigmas(record, pick=None, names=TABLES):
    """Early and late sigma of each table at each measured position, about the NLDM value, one shape per table; `pick` resamples the draws."""
    result = {}
    positions = [tuple(position) for position in record["positions"]]
    for table in names:
        sets = []
        for point in range(len(positions)):
            values = numpy.asarray(values_of(record, point, table), dtype=float)
            sets.append(values if pick is None else values[pick])
        nominals = [record["nldm"][point][table] for point in range(len(positions))]
        labels = [f"at {position}" for position in positions]
        sigmas = sigma.early_late_pooled(sets, nominals, f"{record.get('cell')} {table}", labels)
        result[table] = list(zip(positions, sigmas))
    return result


def features(form, slew, load, nominal):
    if form == "nominal":
        return [1.0, nominal]
    if form == "indices":
        return [1.0, slew, load]
    if form == "slew and nominal":
        return [1.0, slew, nominal]
    raise MeasurementError(f"no least-squares sigma form {form!r}")


LEAST_SQUARES = ("nominal", "indices", "slew and nominal")
THROUGH_CORNERS = ("bilinear", "bilinear variance")
FORMS = LEAST_SQUARES + THROUGH_CORNERS
FORM = "bilinear variance"


def fit_coefficients(form, rows):
    """Least-squares coefficients of one form through (slew, load, nominal, sigma) rows."""
    matrix = numpy.array([features(form, slew, load, nominal) for slew, load, nominal, _ in rows], dtype=float)
    target = numpy.array([value for *_, value in rows], dtype=float)
    if len(rows) <= matrix.shape[1]:
        raise MeasurementError(f"{len(rows)} points cannot fit the {matrix.shape[1]} terms of form {form!r} with a residual")
    if numpy.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"the points do not determine the {matrix.shape[1]} terms of form {form!r}")
    coefficients, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    return coefficients


def corner_table(rows, squared):
    """The 2 by 2 table of the rows at the two least and two greatest indices; other rows are not used."""
    slews = sorted({slew for slew, *_ in rows})
    loads = sorted({load for _, load, *_ in rows})
    ends_1, ends_2 = (slews[0], slews[-1]), (loads[0], loads[-1])
    found = {(slew, load): value for slew, load, _, value in rows if slew in ends_1 and load in ends_2}
    if len(found) != 4 or ends_1[0] == ends_1[1] or ends_2[0] == ends_2[1]:
        raise MeasurementError(f"the points {[(slew, load) for slew, load, *_ in rows]} do not hold the four corners of a table")
    power = 2 if squared else 1
    return {
        "index_1": [value**power for value in ends_1],
        "index_2": [value**power for value in ends_2],
        "values": [[found[(a, b)] ** power for b in ends_2] for a in ends_1],
    }


def fitted(form, rows):
    """The fitted sigma as a function of slew, load and nominal value."""
    if form in LEAST_SQUARES:
        coefficients = fit_coefficients(form, rows)
        return lambda slew, load, nominal: float(numpy.dot(features(form, slew, load, nominal), coefficients))
    if form in THROUGH_CORNERS:
        squared = form == "bilinear variance"
        table = corner_table(rows, squared)
        if squared:
            return lambda slew, load, nominal: math.sqrt(max(tables.lookup(table, slew**2, load**2), 0.0))
        return lambda slew, load, nominal: tables.lookup(table, slew, load)
    raise MeasurementError(f"no sigma fit form {form!r}; the forms are {', '.join(FORMS)}")


def fit_rows(record, sigmas, table, sigma_type):
    rows = []
    for point, (position, result) in enumerate(sigmas[table]):
        i, j = position
        rows.append((record["index_1"][i], record["index_2"][j], record["nldm"][point][table], getattr(result, sigma_type)))
    return rows


def residuals(form, rows):
    """Measured less fitted sigma at each point; for a least-squares form also with that point left out of the fit."""
    whole = fitted(form, rows)
    own = [value - whole(slew, load, nominal) for slew, load, nominal, value in rows]
    if form not in LEAST_SQUARES:
        return own, None
    left_out = []
    for index, (slew, load, nominal, value) in enumerate(rows):
        others = fitted(form, rows[:index] + rows[index + 1:])
        left_out.append(value - others(slew, load, nominal))
    return own, left_out


def fill(function, group, table, positions=None):
    """Sigma on the NLDM table's own indices, or at the given grid positions; a sigma that is not positive is refused."""
    nldm = group["tables"][table]
    if positions is None:
        positions = [(i, j) for i in range(len(nldm["index_1"])) for j in range(len(nldm["index_2"]))]
    result = {}
    for i, j in positions:
        slew, load = nldm["index_1"][i], nldm["index_2"][j]
        value = function(slew, load, nldm["values"][i][j])
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"the sigma fit of {table} gives {value!r} ns at ({slew}, {load})")
        result[(i, j)] = value
    return result


def as_table(group, table, values):
    nldm = group["tables"][table]
    rows = [[values[(i, j)] for j in range(len(nldm["index_2"]))] for i in range(len(nldm["index_1"]))]
    return {"index_1": list(nldm["index_1"]), "index_2": list(nldm["index_2"]), "values": rows}


def checked_record(record, group):
    for key in ("index_1", "index_2"):
        if record[key] != group["tables"][TABLES[0]][key]:
            raise MeasurementError(f"the Monte Carlo record of {record['cell']} was taken on another {key} than the tables")
    for point, position in enumerate(record["positions"]):
        i, j = position
        for table in TABLES:
            if record["nldm"][point][table] != group["tables"][table]["values"][i][j]:
                raise MeasurementError(f"{record['cell']} {table} at {position} changed since the Monte Carlo run")


def sigma_values(record, group, form=FORM, positions=None, pick=None, names=TABLES):
    """Fitted early and late sigma of each table at grid positions (all by default), in ns, keyed by position."""
    checked_record(record, group)
    sigmas = point_sigmas(record, pick, names)
    result = {}
    for table in names:
        result[table] = {}
        for sigma_type in SIGMA_TYPES:
            function = fitted(form, fit_rows(record, sigmas, table, sigma_type))
            result[table][sigma_type] = fill(function, group, table, positions)
    return result


def sigma_tables(record, group, form=FORM):
    """Early and late sigma tables of each delay table, in ns, from one Monte Carlo record."""
    values = sigma_values(record, group, form)
    return {table: {sigma_type: as_table(group, table, values[table][sigma_type]) for sigma_type in SIGMA_TYPES}
            for table in TABLES}
