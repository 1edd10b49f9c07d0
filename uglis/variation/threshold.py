import math
import multiprocessing
import os
from collections import Counter
from pathlib import Path

import numpy

from uglis import bench, graph, kit
from uglis.measure import MeasurementError
from uglis.variation import write_record

GENERATOR = "uglis.variation.threshold"
DRAWS = 500
BASE_SEED = 2000
# the three types drew the same random numbers from one seed (nfet and pfet thresholds correlated at -1),
# so their sampling errors added up; each type now draws from its own block of seeds
SEED_BLOCK = 100000
MAX_WORKERS = 3

# the kit wraps each device in a subcircuit whose inner BSIM4 instance is named after the model
VECTOR = "@m.xdevice.m{model}[vth]"


def device_types(subckt):
    """Each device type of a cell with its most common width, its drawn length and its device count."""
    widths = {}
    lengths = {}
    for device in subckt.devices:
        widths.setdefault(device.model, []).append(device.w)
        lengths.setdefault(device.model, set()).add(device.l)
    types = []
    for model in sorted(widths):
        if len(lengths[model]) != 1:
            raise MeasurementError(f"{subckt.name}: {model} has drawn lengths {sorted(lengths[model])}, not one")
        counted = Counter(widths[model]).most_common()
        if len(counted) > 1 and counted[0][1] == counted[1][1]:
            tied = sorted(width for width, count in counted if count == counted[0][1])
            raise MeasurementError(f"{subckt.name}: {model} has no single most common width; {tied} tie")
        others = sorted(width for width, _ in counted[1:])
        types.append({"model": model, "width": counted[0][0], "length": lengths[model].pop(), "devices": len(widths[model]),
                      "other_widths": others})
    return types


def render(model, width, length, corner, folder, kit_name, seed):
    """An operating-point deck of one device of the corner's mismatch section, gate and drain at the supply."""
    polarity = -1.0 if model in graph.PMOS_MODELS else 1.0
    text = bench.environment().get_template("threshold.sp.j2").render(
        model=model,
        corner=corner.name,
        sample="mc",
        seed=seed,
        models=kit.kit(kit_name).models,
        section=corner.process + "_mm",
        temperature=corner.temp,
        drain=polarity * corner.vdd,
        gate=polarity * corner.vdd,
        width=width,
        length=length,
    )
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{model}.w{width:g}.{corner.name}.threshold.sp"
    path.write_text(text)
    return path


def read_threshold(engine, model):
    engine.command("op")
    engine.command(f"let threshold = {VECTOR.format(model=model)}")
    value = float(engine.vector("threshold")[0])
    if not math.isfinite(value):
        raise MeasurementError(f"{model}: threshold {value} is not finite ({engine.where()})")
    return value


def threshold_task(task):
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    from uglis.ngspice import Engine

    model, seeds, deck = task["model"], task["seeds"], task["deck"]
    engine = Engine(task["run_folder"])
    engine.source(deck, seed=seeds[0], model=model, sample="mc")
    values = []
    for position, seed in enumerate(seeds):
        if position:
            engine.draw(seed)
        values.append(read_threshold(engine, model))

    # the last draw came from a reset and must equal a fresh source
    engine.source(deck, seed=seeds[-1], model=model, sample="mc fresh")
    fresh = read_threshold(engine, model)
    if fresh != values[-1]:
        raise MeasurementError(f"{model} seed {seeds[-1]}: {values[-1]} by reset but {fresh} from a fresh source")
    return values


def coefficient(values, width):
    """Threshold sigma of the draws and the coefficient A that gives it as A/sqrt(W)."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"threshold draws must be one list of two or more numbers, not shape {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("threshold draws hold NaN or infinite values")
    if not (isinstance(width, (int, float)) and math.isfinite(width) and width > 0):
        raise MeasurementError(f"width {width!r} is not a positive number")
    deviation = float(numpy.std(values, ddof=1))
    if not deviation > 0:
        raise MeasurementError(f"all {values.size} threshold draws are equal")
    return deviation, deviation * math.sqrt(width)


def residual(calibrated, values, width):
    """Error of A/sqrt(W) against the sigma of draws taken at another width."""
    kit_sigma = coefficient(values, width)[0]
    model_sigma = calibrated / math.sqrt(width)
    return {"width": width, "kit_sigma": kit_sigma, "model_sigma": model_sigma, "error": model_sigma / kit_sigma - 1.0}


def calibrate(cell, corner, draws=DRAWS, base_seed=BASE_SEED, workers=MAX_WORKERS, build="build", kit_name="sky130hd"):
    for name, value in (("draws", draws), ("base seed", base_seed), ("workers", workers)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise MeasurementError(f"{name} {value!r} is not a whole number")
    if draws < 2:
        raise MeasurementError(f"{draws} draws; a sigma needs two or more")
    if draws > SEED_BLOCK:
        raise MeasurementError(f"{draws} draws overrun the seed block of {SEED_BLOCK}")
    if not 1 <= workers <= MAX_WORKERS:
        raise MeasurementError(f"{workers} workers; between 1 and {MAX_WORKERS} are allowed")
    build = Path(build).resolve()
    full_name = kit.kit(kit_name).cell_name(cell)
    subckt = graph.read_subckt(build / "extracted" / f"{full_name}.spice", full_name)
    types = device_types(subckt)
    run_root = build / "runs" / "threshold" / f"{full_name}.{corner.name}"
    # one job per device type and width, the calibration width first
    jobs = []
    for position, entry in enumerate(types):
        entry["base_seed"] = base_seed + position * SEED_BLOCK
        seeds = [entry["base_seed"] + index for index in range(draws)]
        for width in [entry["width"]] + entry["other_widths"]:
            deck = render(entry["model"], width, entry["length"], corner, run_root / "decks", kit_name, seeds[0])
            folder = run_root / f"{entry['model']}.w{width:g}"
            jobs.append({"model": entry["model"], "width": width, "seeds": seeds, "deck": str(deck), "run_folder": str(folder)})
    context = multiprocessing.get_context("spawn")
    with context.Pool(min(workers, len(jobs)), maxtasksperchild=1) as pool:
        outcomes = pool.map(threshold_task, jobs, chunksize=1)
    measured = {(job["model"], job["width"]): values for job, values in zip(jobs, outcomes)}

    for entry in types:
        values = measured[entry["model"], entry["width"]]
        entry["sigma"], entry["coefficient"] = coefficient(values, entry["width"])
        entry["thresholds"] = values
        entry["residuals"] = []
        for width in entry["other_widths"]:
            entry["residuals"].append(residual(entry["coefficient"], measured[entry["model"], width], width))
    return {
        "generator": GENERATOR,
        "cell": full_name,
        "corner": corner.name,
        "section": corner.process + "_mm",
        "bias": "gate and drain at the supply, source and bulk at ground",
        "vector": VECTOR,
        "base_seed": base_seed,
        "draws": draws,
        "types": types,
    }


def coefficients(record):
    if record.get("generator") != GENERATOR:
        raise MeasurementError(f"threshold record was not written by {GENERATOR}")
    return {entry["model"]: entry["coefficient"] for entry in record["types"]}


def record_path(build, cell, corner_name):
    return Path(build) / "variation" / f"threshold.{cell}.{corner_name}.json"


def write(record, build="build"):
    return write_record(record, record_path(build, record["cell"], record["corner"]))


def table(record):
    lines = [
        f"threshold sigma from {record['draws']} operating points of one device each, section {record['section']}, "
        f"each type from its own seeds, {record['bias']}",
        f"vector {record['vector']}",
        "model width_um length_um devices first_seed sigma_mV A_mV_sqrt_um",
    ]
    for entry in record["types"]:
        lines.append(
            f"{entry['model']} {entry['width']:g} {entry['length']:g} {entry['devices']} {entry['base_seed']} "
            f"{entry['sigma'] * 1e3:.2f} {entry['coefficient'] * 1e3:.2f}"
        )
    lines.append("")
    lines.append("A/sqrt(W) against the kit's sigma at the other widths of the cell, with the seeds of its type")
    lines.append("model width_um kit_sigma_mV model_sigma_mV error_pct")
    for entry in record["types"]:
        for residual in entry["residuals"]:
            lines.append(
                f"{entry['model']} {residual['width']:g} {residual['kit_sigma'] * 1e3:.2f} "
                f"{residual['model_sigma'] * 1e3:.2f} {residual['error'] * 100:+.1f}"
            )
    return "\n".join(lines) + "\n"
