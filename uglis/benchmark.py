import concurrent.futures
import multiprocessing
import os
import re
import statistics
import time
from pathlib import Path

from uglis import bench, cells, kit
from uglis.measure import flop
from uglis.measure.session import Session
from uglis.measure.waveform import Wave

CELL = "dfxtp_2"
FAST_STOP = 3e-9
SLOW_STOP = 12e-9
DATA_EDGE = 20e-12
OFFSET_PROBE = 0.01
# the unit costs that scale the stages of the budget, in the order of the benchmark line
LINE = (
    ("load", "model load: source of the dfxtp_2 deck"),
    ("transient", "transient 3 ns"),
    ("search", "constraint-search transient"),
    ("batch", "batch ngspice -b run of one direct-run deck"),
    ("draw", "new draw of the loaded mc deck: setseed and reset"),
)
SEARCH_OFFSET = 0.2e-9
BATCH_WRITTEN = 0.1


class BenchmarkError(RuntimeError):
    pass


def summary(timings):
    """(operation, median seconds, runs) for each operation, in the order measured."""
    return [(operation, statistics.median(values), len(values)) for operation, values in timings.items()]


def table(rows):
    lines = [("operation", "median s", "runs")]
    lines += [(operation, f"{median:.6f}", str(runs)) for operation, median, runs in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(3)]
    return "\n".join(
        f"{operation:<{widths[0]}} | {median:>{widths[1]}} | {runs:>{widths[2]}}" for operation, median, runs in lines
    )


def stimulus(session, slew, stop):
    """Clock up, down and up again at the quarters of the run; D rises while the clock is low."""
    full = session.full(slew)
    clock = Wave(session.vdd).edge(stop / 4, full).edge(stop / 2, full).edge(3 * stop / 4, full)
    data = Wave(session.vdd).edge(5 * stop / 8, DATA_EDGE)
    return {session.cell.clock: clock, session.cell.data: data}


def seconds(action):
    start = time.perf_counter()
    action()
    return time.perf_counter() - start


def measure(nominal, draw, seed, header, fast, slow, run_folder):
    """One run of each operation in a fresh process holding one engine; the loads come first."""
    from uglis.ngspice import Engine

    engine = Engine(run_folder)
    session = Session(engine, nominal, header, cells.cell(nominal.cell))
    offset = re.search(r"^\.param (offset_\w+)=", nominal.text, re.MULTILINE).group(1)
    clock = f"v{session.cell.clock.lower()}"
    fast_waves = stimulus(session, fast[0], FAST_STOP)
    slow_waves = stimulus(session, slow[0], SLOW_STOP)
    costs = {}

    costs[f"model load: source of the {CELL} deck"] = seconds(
        lambda: engine.source(str(nominal.path), cell=nominal.cell, corner=nominal.corner, sample=nominal.sample)
    )
    costs["alter of a source (pwl of the clock)"] = seconds(
        lambda: engine.alter_parameter(clock, "pwl", fast_waves[session.cell.clock].values(FAST_STOP))
    )

    def alter_parameter():
        engine.command(f"alterparam {offset}={OFFSET_PROBE}")
        engine.reset()

    costs[f"alterparam ({offset}) and reset"] = seconds(alter_parameter)
    engine.command(f"alterparam {offset}=0")
    engine.reset()

    costs[f"transient {FAST_STOP * 1e9:g} ns, slew {fast[0]:g} ns, load {fast[1]:g} pF"] = seconds(
        lambda: session.run(fast_waves, fast[1], FAST_STOP, "benchmark fast", ["v(q)"])
    )
    costs[f"transient {SLOW_STOP * 1e9:g} ns, slew {slow[0]:g} ns, load {slow[1]:g} pF"] = seconds(
        lambda: session.run(slow_waves, slow[1], SLOW_STOP, "benchmark slow", ["v(q)"])
    )

    search = flop.Constraint(session, "setup", "rise", fast[0], fast[0], flop.OTHER_LOAD)
    costs["constraint-search transient"] = seconds(lambda: search.simulate(SEARCH_OFFSET))

    # ngspice 45 parses the kit more slowly with every load in one process
    costs["mc_source: source of an mc deck, new seed (second load)"] = seconds(
        lambda: engine.source(str(draw.path), seed=seed, cell=draw.cell, corner=draw.corner, sample=draw.sample)
    )

    def new_draw():
        engine.command(f"setseed {seed + 1}")
        engine.command("reset")

    costs["new draw of the loaded mc deck: setseed and reset"] = seconds(new_draw)
    return costs, engine.threads()


def main(build, corner, kit_name="sky130hd", repeats=5):
    if repeats < 1:
        raise SystemExit("uglis: the benchmark needs at least one run of each operation")
    build = Path(build).resolve()
    folder = build / "benchmark"
    kit_ = kit.kit(kit_name)
    name = kit_.cell_name(CELL)
    netlist = build / "extracted" / f"{name}.spice"
    header = kit.read_header(kit_, corner.name)
    slews, loads = kit.grid(kit.read_cell_groups(kit_, corner.name, CELL), "Q", "CLK", "rising_edge", "cell_rise")
    nominal = bench.render(name, corner, netlist, folder / "decks", kit_name)
    draws = [bench.render(name, corner, netlist, folder / "decks", kit_name, f"mc{index + 1}", index + 1) for index in range(repeats)]

    # the children inherit these; numpy's BLAS would otherwise start a thread per core
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    timings = {}
    threads = []
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context, max_tasks_per_child=1) as pool:
        for index, draw in enumerate(draws):
            job = pool.submit(
                measure, nominal, draw, index + 1, header, (slews[0], loads[0]), (slews[-1], loads[-1]), folder / f"run-{index + 1}"
            )
            costs, count = job.result()
            for operation, value in costs.items():
                timings.setdefault(operation, []).append(value)
            threads.append(count)

    batch = []
    for index in range(repeats):
        batch.append(seconds(lambda: batch_run(corner, kit_, header, netlist, name, folder / f"batch-{index + 1}")))
    timings["batch ngspice -b run of one direct-run deck"] = batch

    print(f"engine costs: {name} at {corner.name}, one engine in each of {repeats} fresh processes, threads {max(threads)}")
    print(table(summary(timings)))
    if max(threads) != 1:
        raise BenchmarkError(f"an engine process ran {max(threads)} threads, not one")
    text = line(timings)
    print(text)
    parse_line(text)
    return timings


def batch_run(corner, kit_, header, netlist, name, folder):
    """The direct-run check's deck of setup rise at (0.5 ns, 0.5 ns), six transients in one ngspice -b process."""
    from uglis.verify import constraints

    point = constraints.Point("setup", "rise", 0.5, 0.5)
    text = constraints.render(point, BATCH_WRITTEN, corner, header, kit_, netlist, name)
    constraints.run_deck(text, folder, constraints.measurement_names(constraints.variants_of(constraints.plan_of(name, point))))


def line(timings):
    """One line of the median unit costs, each named by its short name."""
    medians = {operation: statistics.median(values) for operation, values in timings.items()}
    parts = []
    for short, prefix in LINE:
        found = [value for operation, value in medians.items() if operation.startswith(prefix)]
        if len(found) != 1:
            raise BenchmarkError(f"no single operation {prefix} among the timings")
        parts.append(f"{short} {found[0]:.4f} s")
    return "benchmark: " + ", ".join(parts)


def parse_line(text):
    """The unit costs of a benchmark line in seconds; a missing, repeated, garbled or non-positive cost fails."""
    match = re.fullmatch(r"benchmark: (.*)", text.strip())
    if not match:
        raise BenchmarkError(f"not a benchmark line: {text.strip()[:80]}")
    costs = {}
    for part in match.group(1).split(", "):
        found = re.fullmatch(r"(\w+) (\d+\.\d+) s", part)
        if not found:
            raise BenchmarkError(f"unparsed benchmark cost: {part}")
        short, value = found.group(1), float(found.group(2))
        if short in costs:
            raise BenchmarkError(f"benchmark cost {short} is given twice")
        if value <= 0:
            raise BenchmarkError(f"benchmark cost {short} is not positive: {value}")
        costs[short] = value
    expected = [short for short, _ in LINE]
    if sorted(costs) != sorted(expected):
        missing = [short for short in expected if short not in costs]
        extra = [short for short in costs if short not in expected]
        raise BenchmarkError(f"benchmark line lacks {', '.join(missing) or 'nothing'}, adds {', '.join(extra) or 'nothing'}")
    return costs
