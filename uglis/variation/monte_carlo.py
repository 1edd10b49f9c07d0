import json
import multiprocessing
import os
from pathlib import Path

import numpy
from scipy import stats

from uglis import bench, cells, kit
from uglis.measure import MeasurementError
from uglis.variation import write_record
from uglis.variation import sigma

MAX_WORKERS = 3
SAMPLE = "mc0"
POINTS = ((0.01, 0.0005), (0.5, 0.0206))
EDGES = ("rise", "fall")
BOOTSTRAP_RESAMPLES = 1000
BOOTSTRAP_SEED = 1
TARGET_ERROR = 0.05
GENERATOR = "uglis.variation.monte_carlo"


CLOCK_TO_Q = {"kind": "clock_to_q"}


def measure_arc(session, arc, slew, load):
    from uglis.measure import combinational, flop

    if arc["kind"] == "clock_to_q":
        return flop.clock_to_q(session, slew, load)
    if arc["kind"] == "inverting_delay":
        return combinational.inverting_delay(session, arc["pin"], arc["output"], slew, load)
    raise MeasurementError(f"no Monte Carlo measurement for arc kind {arc['kind']!r}")


def measure_task(task):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    deck = task["deck"]
    seeds = task["seeds"]
    arc = task.get("arc", CLOCK_TO_Q)
    engine = Engine(task["run_folder"])
    engine.source(str(Path(deck.path).resolve()), seed=seeds[0], cell=deck.cell, corner=deck.corner, sample=deck.sample)
    header = kit.read_header(kit.kit(task["kit"]), deck.corner)
    session = Session(engine, deck, header, cells.cell(deck.cell))
    values = []
    for position, seed in enumerate(seeds):
        if position:
            engine.draw(seed)
        engine.context["seed"] = seed
        try:
            measured = [measure_arc(session, arc, slew, load) for slew, load in task["points"]]
        except MeasurementError as error:
            raise MeasurementError(f"seed {seed}: {error}") from error
        values.append({"seed": seed, "points": measured})
    return values


def checked_points(points):
    try:
        points = [(float(slew), float(load)) for slew, load in points]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"points must be pairs of clock slew and load: {error}") from error
    if not points or any(not (slew > 0 and load > 0) for slew, load in points):
        raise MeasurementError(f"points {points} must be a nonempty list of positive slews and loads")
    return points


def clock_to_q_draws(cell, corner, points, draws, base_seed, workers, build="build", kit_name="sky130hd"):
    """Clock-to-Q at each point for `draws` Monte Carlo draws with seeds base_seed + i, and at the nominal deck."""
    return arc_draws(cell, corner, CLOCK_TO_Q, points, draws, base_seed, workers, build, kit_name)


def arc_draws(cell, corner, arc, points, draws, base_seed, workers, build="build", kit_name="sky130hd", label=""):
    """One delay arc at each point for `draws` Monte Carlo draws with seeds base_seed + i, and at the nominal deck."""
    points = checked_points(points)
    for name, value in (("draws", draws), ("base seed", base_seed), ("workers", workers)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise MeasurementError(f"{name} {value!r} is not a whole number")
    if not 1 <= workers <= MAX_WORKERS:
        raise MeasurementError(f"{workers} workers; between 1 and {MAX_WORKERS} are allowed")
    if draws < 2 * workers:
        raise MeasurementError(f"{draws} draws for {workers} workers; each worker needs two, one of them drawn by a reset")
    build = Path(build).resolve()
    full_name = kit.kit(kit_name).cell_name(cell)
    netlist = build / "extracted" / f"{full_name}.spice"
    run_root = build / "runs" / "variation" / (label or "points") / f"{full_name}.{corner.name}"

    # contiguous seed blocks, one sourced deck each
    seeds = [base_seed + index for index in range(draws)]
    size = -(-draws // workers)
    blocks = [seeds[start:start + size] for start in range(0, draws, size)]
    tasks = []
    for number, block in enumerate(blocks):
        tasks.append(("draws", block, SAMPLE, f"draws-{number}"))
    tasks.append(("nominal", [None], "nominal", "nominal"))

    # the last seed of the first block comes from a reset and must equal a fresh source
    fresh_seed = blocks[0][-1]
    tasks.append(("fresh", [fresh_seed], SAMPLE, "fresh"))

    jobs = []
    for kind, block, sample, folder in tasks:
        deck = bench.render(cell, corner, netlist, run_root / folder / "decks", kit_name, sample, block[0] or 0)
        jobs.append({"deck": deck, "seeds": block, "points": points, "arc": arc, "kit": kit_name,
                     "run_folder": str(run_root / folder / "run")})
    context = multiprocessing.get_context("spawn")
    with context.Pool(min(workers, len(jobs)), maxtasksperchild=1) as pool:
        outcomes = pool.map(measure_task, jobs, chunksize=1)

    measured = [draw for (kind, *_), outcome in zip(tasks, outcomes) if kind == "draws" for draw in outcome]
    nominal = outcomes[len(blocks)][0]["points"]
    fresh = outcomes[len(blocks) + 1][0]
    by_reset = next(draw for draw in measured if draw["seed"] == fresh_seed)
    if fresh["points"] != by_reset["points"]:
        raise MeasurementError(
            f"seed {fresh_seed} by reset gave {by_reset['points']} but a fresh source gave {fresh['points']}"
        )
    if [draw["seed"] for draw in measured] != seeds:
        raise MeasurementError("the measured seeds are not the requested ones")
    return {
        "generator": GENERATOR,
        "cell": full_name,
        "corner": corner.name,
        "sample": SAMPLE,
        "arc": dict(arc),
        "base_seed": base_seed,
        "points": [list(point) for point in points],
        "nominal": nominal,
        "draws": measured,
        "fresh_check": {"seed": fresh_seed, "equal": True},
    }


def record_path(build, cell, corner_name):
    return Path(build) / "variation" / f"{cell}.{corner_name}.json"


def write(record, build="build"):
    return write_record(record, record_path(build, record["cell"], record["corner"]))


def read(path):
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict) or record.get("generator") != GENERATOR:
        raise MeasurementError(f"{path} was not written by {GENERATOR}")
    return record


def summary(record, resamples=BOOTSTRAP_RESAMPLES, seed=BOOTSTRAP_SEED, target=TARGET_ERROR):
    """Early and late sigma of each point and edge, one shape per edge from the pooled draws of all points."""
    labels = [f"at ({slew:g}, {load:g})" for slew, load in record["points"]]
    found = {}
    for edge in EDGES:
        key = f"cell_{edge}"
        sets = [[draw["points"][index][key] for draw in record["draws"]] for index in range(len(record["points"]))]
        nominals = [record["nominal"][index][key] for index in range(len(record["points"]))]
        where = f"{record['cell']} {key}"
        results = sigma.early_late_pooled(sets, nominals, where, labels)
        spreads = sigma.bootstrap_spread(sets, nominals, resamples, seed, where, labels)
        found[edge] = list(zip(sets, nominals, results, spreads))
    rows = []
    for index, (slew, load) in enumerate(record["points"]):
        for edge in EDGES:
            values, nominal, result, spread = found[edge][index]
            old_early, old_late = sigma.one_sigma_about_mean(result)
            rows.append({
                "corner": record["corner"],
                "slew": slew,
                "load": load,
                "edge": edge,
                "draws": result.count,
                "nominal": nominal,
                "mean": result.mean,
                "deviation": result.deviation,
                "skewness": float(stats.skew(numpy.asarray(values, dtype=float), bias=False)),
                "pooled_skewness": result.skewness,
                "early": result.early,
                "late": result.late,
                "old_early": old_early,
                "old_late": old_late,
                "smallest": min(values),
                "largest": max(values),
                "late_error": spread.late,
                "early_error": spread.early,
                "draws_for_target": spread.draws_for(result.count, target),
            })
    return rows


def table(rows):
    columns = (
        ("corner", "{}"), ("slew", "{:g}"), ("load", "{:g}"), ("edge", "{}"), ("draws", "{}"),
        ("nominal", "{:.2f}"), ("mean", "{:.2f}"), ("deviation", "{:.2f}"), ("skewness", "{:.3f}"), ("pooled_skewness", "{:.3f}"),
        ("early", "{:.2f}"), ("late", "{:.2f}"), ("old_early", "{:.2f}"), ("old_late", "{:.2f}"),
        ("smallest", "{:.2f}"), ("largest", "{:.2f}"), ("early_error", "{:.3f}"), ("late_error", "{:.3f}"),
        ("draws_for_target", "{}"),
    )
    picoseconds = {"nominal", "mean", "deviation", "early", "late", "old_early", "old_late", "smallest", "largest"}
    lines = ["clock-to-Q in ps; early and late from each point's mean and deviation and one Pearson type III shape per edge, "
             "fitted to the pooled standardised draws of all points; old_early and old_late are the one-sigma quantiles "
             "of the same fit about the mean; sigma errors are bootstrap relative standard errors at the measured draw count"]
    lines.append(" ".join(name for name, _ in columns))
    for row in rows:
        cells_ = []
        for name, form in columns:
            value = row[name]
            if name in picoseconds:
                value = value * 1e3
            cells_.append("-" if value is None else form.format(value))
        lines.append(" ".join(cells_))
    return "\n".join(lines) + "\n"
