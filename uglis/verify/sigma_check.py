import math
import sys
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from uglis import characterise, kit, tables
from uglis.measure import MeasurementError
from uglis.variation import lvf, sigma

BASE_SEED = 5000
DRAWS = 200
BOUND_PCT = 10.0
BOUND_PS = 2.0
MISS_LIMIT = 0.01
RESAMPLES = 1000
BOOTSTRAP_SEED = 11
LABEL = "fresh"
ROOT_DOC = Path(__file__).resolve().parent.parent.parent / "doc"
PILOT_LABEL = "pilot"
# positions an arc class keeps where none meets the miss limit
FALLBACK = 2

# unseen grid positions chosen by the pilot of doc/sigma_points.txt; no dfxtp_2 position has every figure under
# the miss limit at 200 draws, so dfxtp_2 keeps the two of least miss probability
POINTS = {
    "sky130_fd_sc_hd__dfxtp_2": [(1, 1), (1, 3)],
    "sky130_fd_sc_hd__inv_1": [(1, 1), (1, 5), (2, 3)],
}
# figures of those positions whose pilot miss probability, in %, reaches the limit at 200 draws (doc/sigma_points.txt,
# the chosen set); they are printed and not gated, and belong to the release build's check with more draws
OVER_LIMIT = {
    "sky130_fd_sc_hd__dfxtp_2": {
        (1, 1): {("cell_rise", "early"): 6.7, ("cell_rise", "late"): 9.4, ("cell_fall", "late"): 1.0},
        (1, 3): {("cell_rise", "early"): 6.8, ("cell_rise", "late"): 9.9, ("cell_fall", "late"): 1.1},
    },
}

# pilot candidates spread over each grid outside lvf.subset
PILOT_CANDIDATES = {
    "sky130_fd_sc_hd__dfxtp_2": [(1, 1), (1, 3), (1, 5), (2, 2), (2, 4), (4, 1), (4, 4), (5, 5)],
    "sky130_fd_sc_hd__inv_1": [(1, 1), (1, 5), (2, 3), (2, 7), (3, 9), (6, 2), (7, 6), (9, 3)],
}


class CheckError(ValueError):
    pass


def timing_key(group_name):
    pin, related_pin, timing_type = group_name.split(":")
    return pin, related_pin, timing_type


def written_sigma(liberty, cell, group_name):
    """Early and late sigma tables of one timing group as the Liberty holds them, in the library's time unit."""
    path = Path(liberty)
    if not path.is_file():
        raise CheckError(f"no Liberty {liberty}")
    try:
        library = parse_liberty(kit.cell_text(path, cell).join(("library (check) {\n", "\n}\n")))
    except kit.KitError as error:
        raise CheckError(str(error)) from error
    except Exception as error:
        raise CheckError(f"{path.name}: the cell {cell} cannot be parsed: {error}") from error
    pin_name, related_pin, timing_type = timing_key(group_name)
    cell_group = library.get_groups("cell")[0]
    timings = [
        timing
        for pin in cell_group.get_groups("pin") if str(pin.args[0]).strip('"') == pin_name
        for timing in pin.get_groups("timing")
        if str(timing["related_pin"]).strip('"') == related_pin and str(timing["timing_type"]).strip('"') == timing_type
    ]
    if len(timings) != 1:
        raise CheckError(f"{path.name}: {len(timings)} timing groups {group_name} in {cell}")
    found = {}
    for table in timings[0].groups:
        if not table.group_name.startswith("ocv_sigma_"):
            continue
        sigma_type = str(table["sigma_type"]).strip('"')
        key = (table.group_name, sigma_type)
        if key in found:
            raise CheckError(f"{path.name}: {cell} {group_name} holds {table.group_name} {sigma_type} twice")
        try:
            found[key] = {
                "index_1": [float(v) for v in table.get_array("index_1")[0]],
                "index_2": [float(v) for v in table.get_array("index_2")[0]],
                "values": [[float(v) for v in row] for row in table.get_array("values")],
            }
        except (TypeError, ValueError, IndexError) as error:
            raise CheckError(f"{path.name}: {cell} {group_name} {table.group_name} {sigma_type} is garbled: {error}") from error
    result = {}
    for table, liberty_name in SIGMA_GROUPS.items():
        result[table] = {}
        for sigma_type in lvf.SIGMA_TYPES:
            if (liberty_name, sigma_type) not in found:
                raise CheckError(f"{path.name}: {cell} {group_name} lacks {liberty_name} with sigma_type {sigma_type}")
            result[table][sigma_type] = found[(liberty_name, sigma_type)]
    return result


SIGMA_GROUPS = {
    "cell_rise": "ocv_sigma_cell_rise",
    "cell_fall": "ocv_sigma_cell_fall",
    "rise_transition": "ocv_sigma_rise_transition",
    "fall_transition": "ocv_sigma_fall_transition",
}


def written_at(table, slew, load):
    value = tables.lookup(table, slew, load)
    if not math.isfinite(value):
        raise CheckError(f"the written sigma at ({slew}, {load}) is not finite")
    return value


def miss_probability(table_estimate, table_replicates, fresh_estimate, fresh_replicates, bound):
    """Share of paired bootstrap replicates whose two deviations differ by more than the bound; a refused replicate is a miss."""
    table_replicates = numpy.asarray(table_replicates, dtype=float)
    fresh_replicates = numpy.asarray(fresh_replicates, dtype=float)
    if table_replicates.shape != fresh_replicates.shape or table_replicates.ndim != 1 or table_replicates.size == 0:
        raise CheckError("the two sides need the same nonzero count of replicates")
    if not bound > 0:
        raise CheckError(f"bound {bound!r} is not positive")
    deviations = (table_replicates - table_estimate) - (fresh_replicates - fresh_estimate)
    misses = ~(numpy.abs(deviations) <= bound)
    return float(numpy.mean(misses))


def compare(written, fresh, probability):
    """One comparison of a written sigma with a fresh one, both in ns."""
    for name, value in (("written", written), ("fresh", fresh), ("probability", probability)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise CheckError(f"{name} sigma {value!r} is not a finite number")
    if not fresh > 0:
        raise CheckError(f"fresh sigma {fresh} is not positive")
    bound = tables.allowed_error(fresh, BOUND_PCT, BOUND_PS)
    difference = written - fresh
    return {
        "written": written, "fresh": fresh, "difference": difference, "bound": bound, "probability": probability,
        "passes": abs(difference) <= bound, "usable": probability < MISS_LIMIT,
    }


def worst(rows):
    """The comparison with the largest difference against its bound."""
    if not rows:
        raise CheckError("no comparisons")
    return max(rows, key=lambda row: abs(row["difference"]) / row["bound"])


def verdict(rows):
    """Every gated comparison passes, and each cell has one; a comparison without the key `gated` is gated."""
    if not rows:
        raise CheckError("no comparisons")
    ungated = {row.get("cell", "") for row in rows} - {row.get("cell", "") for row in rows if row.get("gated", True)}
    if ungated:
        raise CheckError(f"no comparison of {', '.join(sorted(ungated))} is gated")
    return all(row["passes"] for row in rows if row.get("gated", True))


def gated(cell, position, table, sigma_type, over_limit=None):
    over_limit = OVER_LIMIT if over_limit is None else over_limit
    return (table, sigma_type) not in over_limit.get(cell, {}).get(tuple(position), {})


def bootstrap_picks(count, resamples, seed):
    generator = numpy.random.default_rng(seed)
    return [generator.integers(0, count, count) for _ in range(resamples)]


def table_replicates(record, group, positions, picks, table):
    """Fitted sigma of one table at each position for each resample of the draws, the shape refitted; None where a resample has no fit."""
    replicates = []
    for pick in picks:
        try:
            replicates.append(lvf.sigma_values(record, group, positions=positions, pick=pick, names=(table,))[table])
        except MeasurementError:
            replicates.append(None)
    return replicates


def fresh_replicates(record, picks, table):
    """Sigma of one table at every fresh point for each resample of the draws, the points pooled as in the tables; None where a resample has no fit."""
    replicates = []
    for pick in picks:
        try:
            replicates.append([result for _, result in lvf.point_sigmas(record, pick, (table,))[table]])
        except MeasurementError:
            replicates.append(None)
    return replicates


def comparisons(cell, group, table_record, fresh_record, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """Table estimate, fresh sigma, bound and miss probability of each table, sigma type and fresh position."""
    positions = [tuple(position) for position in fresh_record["positions"]]
    subset = {tuple(position) for position in table_record["positions"]}
    seen = sorted(set(positions) & subset)
    if seen:
        raise CheckError(f"{cell}: the fit has seen the check points {seen}")
    estimate = lvf.sigma_values(table_record, group, positions=positions)
    fresh = lvf.point_sigmas(fresh_record)
    table_picks = bootstrap_picks(len(table_record["draws"]), resamples, seed)
    fresh_picks = bootstrap_picks(len(fresh_record["draws"]), resamples, seed + 1)
    rows = []
    for table in lvf.TABLES:
        table_side = table_replicates(table_record, group, positions, table_picks, table)
        fresh_side = fresh_replicates(fresh_record, fresh_picks, table)
        refused = sum(side is None for side in table_side) + sum(side is None for side in fresh_side)
        for point, position in enumerate(positions):
            for sigma_type in lvf.SIGMA_TYPES:
                fresh_value = getattr(fresh[table][point][1], sigma_type)
                table_value = estimate[table][sigma_type][position]
                table_values = [math.nan if side is None else side[sigma_type][position] for side in table_side]
                fresh_values = [math.nan if side is None else getattr(side[point], sigma_type) for side in fresh_side]
                bound = tables.allowed_error(fresh_value, BOUND_PCT, BOUND_PS)
                rows.append({
                    "cell": cell, "table": table, "sigma_type": sigma_type, "position": position,
                    "slew": group["tables"][table]["index_1"][position[0]],
                    "load": group["tables"][table]["index_2"][position[1]],
                    "estimate": table_value, "fresh": fresh_value, "bound": bound, "refused": refused,
                    "probability": miss_probability(table_value, table_values, fresh_value, fresh_values, bound),
                })
    return rows


def cell_rows(cell, group, written, table_record, fresh_record, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    rows = []
    for found in comparisons(cell, group, table_record, fresh_record, resamples, seed):
        written_value = written_at(written[found["table"]][found["sigma_type"]], found["slew"], found["load"])
        row = compare(written_value, found["fresh"], found["probability"])
        row.update({key: found[key] for key in ("cell", "table", "sigma_type", "position", "slew", "load", "refused")})
        row["gated"] = gated(cell, found["position"], found["table"], found["sigma_type"])
        rows.append(row)
    return rows


def line(row):
    return (
        f"{row['cell']} {row['table']} {row['sigma_type']} ({row['slew']:g}, {row['load']:g}) "
        f"written {row['written'] * 1e3:.3f} fresh {row['fresh'] * 1e3:.3f} difference {row['difference'] * 1e3:+.3f} "
        f"bound {row['bound'] * 1e3:.3f} miss {row['probability'] * 100:.1f}% "
        f"{'pass' if row['passes'] else 'FAIL'}{'' if row['usable'] else ' (miss probability of 1% or more)'}"
        f"{'' if not row.get('refused') else ', ' + str(row['refused']) + ' resamples without a fit counted as misses'}"
        f"{'' if row.get('gated', True) else ', not gated: the pilot miss probability reaches the limit'}"
    )


def earlier(build, cell, corner_name, group, positions, label=LABEL, base_seed=BASE_SEED, draws=DRAWS):
    """A record of an earlier run with the same seeds, points and NLDM values, or None; the draws do not depend on the Liberty."""
    path = lvf.record_path(build, cell, corner_name, label)
    if not path.exists():
        return None
    try:
        record = lvf.read(path)
    except MeasurementError as error:
        print(f"uglis: Monte Carlo record {path} is damaged ({error}), measured again", file=sys.stderr, flush=True)
        return None
    same = (
        record["base_seed"] == base_seed and len(record["draws"]) == draws
        and [tuple(position) for position in record["positions"]] == [tuple(position) for position in positions]
    )
    if not same:
        return None
    try:
        lvf.checked_record(record, group)
    except MeasurementError:
        return None
    return record


def check(build, corner, liberty, workers, kit_name="sky130hd", points=None, report=print):
    """Fresh draws at the fixed points of each cell against the written sigma; returns the comparison rows."""
    points = POINTS if points is None else points
    # every cell's inputs before the first draw
    inputs = []
    for cell, positions in points.items():
        full = kit.kit(kit_name).cell_name(cell)
        group = lvf.delay_group(characterise.load(build, full, corner.name), full)
        written = written_sigma(liberty, full, group["name"])
        table_record = lvf.read(lvf.record_path(build, full, corner.name))
        inputs.append((full, positions, group, written, table_record))
    rows = []
    for full, positions, group, written, table_record in inputs:
        fresh_record = earlier(build, full, corner.name, group, positions)
        if fresh_record is None:
            fresh_record = lvf.measure(full, corner, positions, DRAWS, BASE_SEED, workers, build, kit_name, LABEL)
            lvf.write(fresh_record, build, LABEL)
            how = f"{fresh_record['seconds']:.0f} s"
        else:
            how = "the record of an earlier run on the same characterisation"
        report(f"{full}: {DRAWS} fresh draws, seeds {BASE_SEED} to {BASE_SEED + DRAWS - 1}, {len(positions)} points, {how}")
        for row in cell_rows(full, group, written, table_record, fresh_record):
            report(line(row))
            rows.append(row)
    return rows


def summary(rows):
    gates = [row for row in rows if row.get("gated", True)]
    failed = [row for row in gates if not row["passes"]]
    others = [row for row in rows if not row.get("gated", True)]
    high = [row for row in gates if not row["usable"]]
    result = verdict(rows)
    text = (f"{len(gates) - len(failed)} of {len(gates)} gated comparisons within {BOUND_PS:g} ps or {BOUND_PCT:g}%; "
            f"{len(high)} of them with a miss probability of {MISS_LIMIT * 100:g}% or more; worst: {line(worst(gates))}")
    if others:
        text += (f"\n{sum(row['passes'] for row in others)} of {len(others)} comparisons not gated lie within the bound; "
                 f"worst: {line(worst(others))}")
    return text, "PASS" if result else "FAIL"


def restricted(record, positions):
    """The record with only the given grid positions, in the given order."""
    own = [tuple(position) for position in record["positions"]]
    missing = [tuple(position) for position in positions if tuple(position) not in own]
    if missing:
        raise CheckError(f"{record.get('cell')}: the record holds no positions {missing}")
    index = [own.index(tuple(position)) for position in positions]
    result = dict(record)
    for key in ("positions", "nldm", "points", "nominal"):
        if key in record:
            result[key] = [record[key][i] for i in index]
    result["draws"] = [{**draw, "points": [draw["points"][i] for i in index]} for draw in record["draws"]]
    return result


def worst_by_position(rows):
    found = {}
    for row in rows:
        found[row["position"]] = max(found.get(row["position"], 0.0), row["probability"])
    return found


def choose(cell, group, table_record, pilot_record, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """Pilot positions where a correct model misses every figure with a probability under the limit.

    The fresh side pools its own points, so the chosen set is tried again as the check pools it, and while any figure
    reaches the limit the position holding the largest is dropped. Where no position qualifies, the arc class keeps the
    FALLBACK positions of least miss probability, over the limit. Returns the rows of all candidates, the rows of the
    chosen set, the chosen positions and whether they meet the limit."""
    candidates = comparisons(cell, group, table_record, pilot_record, resamples, seed)
    worst = worst_by_position(candidates)
    kept = [position for position, value in worst.items() if value < MISS_LIMIT]
    while kept:
        chosen = comparisons(cell, group, table_record, restricted(pilot_record, kept), resamples, seed)
        largest = worst_by_position(chosen)
        if all(value < MISS_LIMIT for value in largest.values()):
            return candidates, chosen, kept, True
        drop = max(kept, key=lambda position: largest[position])
        kept = [position for position in kept if position != drop]
    kept = sorted(worst, key=lambda position: worst[position])[:FALLBACK]
    chosen = comparisons(cell, group, table_record, restricted(pilot_record, kept), resamples, seed)
    return candidates, chosen, kept, False


def figure_lines(rows):
    names = [f"{table}_{sigma_type}" for table in lvf.TABLES for sigma_type in lvf.SIGMA_TYPES]
    lines = ["cell position slew load " + " ".join(names) + " worst"]
    by_position = {}
    for row in rows:
        by_position.setdefault(row["position"], {})[f"{row['table']}_{row['sigma_type']}"] = row
    for position, found in by_position.items():
        first = next(iter(found.values()))
        figures = [found[name]["probability"] * 100 for name in names]
        lines.append(f"{first['cell']} ({position[0]}, {position[1]}) {first['slew']:g} {first['load']:g} "
                     + " ".join(f"{value:.1f}" for value in figures) + f" {max(figures):.1f}")
    return lines


def sigma_lines(rows):
    names = [f"{table}_{sigma_type}" for table in lvf.TABLES for sigma_type in lvf.SIGMA_TYPES]
    lines = ["cell position " + " ".join(names)]
    by_position = {}
    for row in rows:
        by_position.setdefault(row["position"], {})[f"{row['table']}_{row['sigma_type']}"] = row
    for position, found in by_position.items():
        first = next(iter(found.values()))
        lines.append(f"{first['cell']} ({position[0]}, {position[1]}) " + " ".join(f"{found[name]['fresh'] * 1e3:.2f}" for name in names))
    return lines


def pilot(build, corner, candidates, draws, base_seed, workers, kit_name="sky130hd", report=print):
    """Draws at candidate unseen positions on seeds of their own, and the positions each cell's check can hold."""
    used = ((lvf.BASE_SEED, lvf.DRAWS), (BASE_SEED, DRAWS))
    if any(base_seed < first + count and first < base_seed + draws for first, count in used):
        raise CheckError(f"pilot seeds {base_seed} to {base_seed + draws - 1} overlap the seeds of the tables or of the check")
    lines = [
        f"miss probability in %: the share of {RESAMPLES} paired bootstrap resamples in which a correct model misses "
        f"{BOUND_PS:g} ps or {BOUND_PCT:g}%, the table side from build/variation/lvf and the fresh side from "
        f"{draws} pilot draws with seeds {base_seed} to {base_seed + draws - 1}; the limit is {MISS_LIMIT * 100:g}%",
    ]
    chosen_points = {}
    for cell, positions in candidates.items():
        full = kit.kit(kit_name).cell_name(cell)
        group = lvf.delay_group(characterise.load(build, full, corner.name), full)
        table_record = lvf.read(lvf.record_path(build, full, corner.name))
        record = earlier(build, full, corner.name, group, positions, PILOT_LABEL, base_seed, draws)
        if record is None:
            record = lvf.measure(full, corner, positions, draws, base_seed, workers, build, kit_name, PILOT_LABEL)
            lvf.write(record, build, PILOT_LABEL)
        report(f"{full}: {len(positions)} candidates, {record['seconds']:.0f} s of Monte Carlo")
        every, chosen, kept, meets = choose(full, group, table_record, record)
        lines.append("")
        lines.append(f"{full}, the table side from seeds {table_record['base_seed']} to "
                     f"{table_record['base_seed'] + len(table_record['draws']) - 1}, candidates pooled together")
        lines.extend(figure_lines(every))
        if meets:
            lines.append(f"{full}, the chosen positions pooled as the check pools them")
        else:
            lines.append(f"{full}: no position has every figure under the limit; the {len(kept)} of least miss "
                         "probability are kept and stand over it, pooled as the check pools them")
        lines.extend(figure_lines(chosen))
        lines.append(f"{full}, pilot sigma in ps at the candidates")
        lines.extend(sigma_lines(every))
        chosen_points[cell] = (kept, meets)
    lines.append("")
    lines.append("chosen: " + "; ".join(f"{cell} {', '.join(f'({i}, {j})' for i, j in kept)}{'' if meets else ' (over the limit)'}"
                                       for cell, (kept, meets) in chosen_points.items()))
    return "\n".join(lines) + "\n", chosen_points
