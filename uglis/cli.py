import argparse
import os
import re
import sys
import time
from pathlib import Path

# one thread a worker; numpy's BLAS would otherwise start a thread per core
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from uglis import config  # noqa: E402
from uglis.files import InputError  # noqa: E402

ROOT = config.ROOT
# the project's named errors, each naming its file, setting or run; a module that is not loaded has raised none
NAMED_ERRORS = {
    "uglis.files": "InputError",
    "uglis.kit": "KitError",
    "uglis.bench": "BenchError",
    "uglis.writers.liberty": "WriterError",
    "uglis.verify.constraints": "CheckError",
    "uglis.verify.sigma_check": "CheckError",
    "uglis.measure": "MeasurementError",
    "uglis.ngspice": "SimulationError",
    "uglis.skew": "SkewError",
    "uglis.corner_models": "ModelError",
    "uglis.graph": "GraphError",
}
FILE_ERRORS = (FileNotFoundError, IsADirectoryError, NotADirectoryError, PermissionError)


class Parser(argparse.ArgumentParser):
    """Usage errors on one line, as every other bad setting."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def count(text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of one or more")
    return int(text)


def name_list(text):
    if not all(name.strip() for name in text.split(",")):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of names")
    return text


def corners_of(names, configuration):
    from uglis import kit

    kit_name, corners, cells = config.project(configuration)
    if kit_name not in kit.KITS:
        raise config.ConfigError(f"{configuration}: unknown kit {kit_name!r}; known: {', '.join(sorted(kit.KITS))}")
    if names:
        wanted = names.split(",")
        unknown = [name for name in wanted if name not in {c.name for c in corners}]
        if unknown:
            raise SystemExit(f"uglis: no corner {', '.join(unknown)} in {configuration}")
        corners = [c for c in corners if c.name in wanted]
    else:
        # corners left out of the written library are characterised only on request
        kept = config.written(configuration)
        corners = [c for c in corners if c.name in kept]
    return kit_name, corners, cells


def cells_of(names, cells, kit_name):
    """The cells that --cells names, each among `cells`; all of them without it."""
    from uglis import kit

    if not names:
        return cells
    kit_ = kit.kit(kit_name)
    wanted = [kit_.cell_name(name) for name in names.split(",")]
    unknown = [name for name in wanted if name not in {kit_.cell_name(cell) for cell in cells}]
    if unknown:
        raise SystemExit(f"uglis: --cells: {', '.join(unknown)} is not among {', '.join(cells)}")
    return wanted


def check_kit(kit_name, corners, cells=(), samples=("nominal",)):
    """The kit files that a command reads, each missing or damaged one named before any work starts."""
    from liberty.parser import LibertyParserError

    from uglis import bench, kit

    kit_ = kit.kit(kit_name)
    if not kit_.root.is_dir():
        raise InputError(f"PDK_ROOT: no kit folder {kit_.root}")
    for corner in corners:
        path = kit_.liberty(corner.name)
        if not path.is_file():
            raise InputError(f"{path}: no kit Liberty for corner {corner.name}")
        try:
            kit.parse_header(kit.header_text(path), corner.name)
            for cell in cells:
                kit.read_cell_groups(kit_, corner.name, cell)
        except (ValueError, LibertyParserError) as error:
            message = str(error)
            for prefix in (f"{path}: ", f"{path.name}: ", f"{corner.name}: "):
                message = message.removeprefix(prefix)
            raise InputError(f"{path}: {message}") from None
        if not kit_.models.is_file():
            raise InputError(f"{kit_.models}: no model library")
        for sample in samples:
            section = corner.process + ("" if sample == "nominal" else "_mm")
            try:
                bench.included_files(kit_.models, section)
            except bench.BenchError as error:
                raise InputError(f"{kit_.models}: {str(error).removeprefix(kit_.models.name + ': ')}") from None


def command_graph(arguments):
    from uglis import graph

    return graph.main([arguments.cell, "--build", arguments.build] + (["--clock", arguments.clock] if arguments.clock else []))


def command_bench(arguments):
    from uglis import bench

    kit_name, corners, _ = corners_of(arguments.corner, arguments.config)
    check_kit(kit_name, corners)
    for corner in corners:
        deck = bench.render(arguments.cell, corner, Path(arguments.build) / "extracted" / f"{bench.kits.kit(kit_name).cell_name(arguments.cell)}.spice",
                            Path(arguments.build) / "decks", kit_name, transformed=not arguments.plain)
        print(deck.path)
    return 0


def command_characterise(arguments):
    from uglis import characterise, pool

    kit_name, corners, cells = corners_of(arguments.corners, arguments.config)
    cells = cells_of(arguments.cells, cells, kit_name)
    check_kit(kit_name, corners, cells)
    start = time.monotonic()
    work = characterise.Characterisation(cells, corners, arguments.build, arguments.workers, kit_name)
    try:
        work.run()
        static = work.static()
    finally:
        pool.close()
    for path in work.write(static):
        print(f"wrote {path}")
    print(f"characterised in {time.monotonic() - start:.0f} s")
    return 0


def write_liberty(arguments, kit_name, corners, cells):
    from uglis import files
    from uglis.writers import liberty

    texts = {}
    for corner in corners:
        texts.update(liberty.render(arguments.build, corner, cells, kit_name,
                                    made_by=liberty.generator(arguments.config, corner.name)))
    for path in files.write_all(texts):
        print(f"wrote {path}")


def command_liberty(arguments):
    kit_name, corners, cells = corners_of(arguments.corners, arguments.config)
    cells = cells_of(arguments.cells, cells, kit_name)
    check_kit(kit_name, corners, samples=())
    write_liberty(arguments, kit_name, corners, cells)
    return 0


def command_remeasure(arguments):
    from uglis import files, kit, pool, remeasure

    kit_name, corner = one_corner(arguments, "remeasure")
    cells = config.project(arguments.config)[2]
    check_kit(kit_name, [corner])
    cell = kit.kit(kit_name).cell_name(arguments.cell)
    netlist_of(arguments, kit_name, cell)
    try:
        texts = remeasure.remeasure(arguments.build, corner, cell, arguments.tables, arguments.workers, kit_name)
    finally:
        pool.close()
    for path in files.write_all(texts):
        print(f"wrote {path}")
    write_liberty(arguments, kit_name, [corner], cells)
    return 0


def command_verilog(arguments):
    from uglis.writers import verilog

    kit_name, corners, cells = corners_of(arguments.corners, arguments.config)
    if len(corners) != 1:
        raise SystemExit("uglis: verilog writes the tables of one corner")
    for path in verilog.write(arguments.build, corners[0], cells_of(arguments.cells, cells, kit_name), kit_name):
        print(f"wrote {path}")
    return 0


def command_report(arguments):
    from uglis import files, report

    kit_name, corners, cells = corners_of(arguments.corners, arguments.config)
    if arguments.costs:
        text = report.costs(arguments.build)
    else:
        text = report.grids(arguments.build, cells_of(arguments.cells, cells, kit_name), corners, kit_name)
    if arguments.output:
        files.write_all({arguments.output: text})
    print(text)
    return 0


def command_kit_report(arguments):
    from uglis import files, report

    text = report.kit_errors(arguments.csv)
    outputs = {arguments.output: text} if arguments.output else {}
    if arguments.plot:
        outputs[arguments.plot] = report.kit_png(arguments.csv)
    files.write_all(outputs)
    if arguments.plot:
        print(f"wrote {arguments.plot}")
    print(text, end="")
    return 0


def command_corners(arguments):
    corners = config.written(arguments.config)
    if not corners:
        raise config.ConfigError(f"{arguments.config}: no corner is given a lib, so the library has no corner")
    print(" ".join(corners))
    return 0


def command_cells(arguments):
    cells = config.project(arguments.config)[2]
    if not cells:
        raise config.ConfigError(f"{arguments.config}: library.cells names no cell")
    print(" ".join(cells))
    return 0


def command_benchmark(arguments):
    from uglis import benchmark

    kit_name, corners, _ = corners_of(arguments.corner, arguments.config)
    check_kit(kit_name, corners[:1], [benchmark.CELL], samples=("nominal", "mc"))
    try:
        benchmark.main(arguments.build, corners[0], kit_name, arguments.repeats)
    except benchmark.BenchmarkError as error:
        print(f"uglis benchmark: {error}", file=sys.stderr)
        return 1
    return 0


def one_corner(arguments, command):
    kit_name, corners, _ = corners_of(arguments.corner, arguments.config)
    if len(corners) != 1:
        raise SystemExit(f"uglis: {command} runs one corner at a time")
    return kit_name, corners[0]


def report_file(arguments, command, text):
    """{output: text} of a report that names its command line, or nothing without --output."""
    if not arguments.output:
        return {}
    line = f"uglis {command} --corner {arguments.corner} --draws {arguments.draws} --base-seed {arguments.base_seed}"
    return {arguments.output: f"generated by {line}\n{text}"}


def netlist_of(arguments, kit_name, cell):
    """A cell's extracted netlist, read once so that a missing or damaged one fails before any run."""
    from uglis import bench, kit

    full = kit.kit(kit_name).cell_name(cell)
    path = Path(arguments.build) / "extracted" / f"{full}.spice"
    bench.read_netlist(path, full)
    return path


def command_variation(arguments):
    from uglis import files
    from uglis.variation import monte_carlo, record_text

    kit_name, corner = one_corner(arguments, "variation")
    check_kit(kit_name, [corner], samples=("nominal", "mc"))
    netlist_of(arguments, kit_name, arguments.cell)
    record = monte_carlo.clock_to_q_draws(arguments.cell, corner, monte_carlo.POINTS, arguments.draws,
                                          arguments.base_seed, arguments.workers, arguments.build, kit_name)
    text = monte_carlo.table(monte_carlo.summary(record))
    path = monte_carlo.record_path(arguments.build, record["cell"], record["corner"])
    files.write_all({path: record_text(record), **report_file(arguments, "variation", text)})
    print(f"wrote {path}")
    print(text, end="")
    return 0


def command_lvf(arguments):
    from uglis import characterise, files, kit
    from uglis.variation import lvf, record_text

    kit_name, corner = one_corner(arguments, "lvf")
    check_kit(kit_name, [corner], samples=("nominal", "mc"))
    draws = lvf.DRAWS if arguments.draws is None else arguments.draws
    base_seed = lvf.BASE_SEED if arguments.base_seed is None else arguments.base_seed

    # every cell's inputs before the first draw
    work = []
    for cell in cells_of(arguments.cells, list(lvf.ARCS), kit_name):
        full = kit.kit(kit_name).cell_name(cell)
        group = lvf.delay_group(characterise.load(arguments.build, full, corner.name), full)
        netlist_of(arguments, kit_name, full)
        table = group["tables"][lvf.TABLES[0]]
        work.append((full, lvf.subset(table["index_1"], table["index_2"])))

    # the records are written together once every cell is drawn
    records = [lvf.measure(full, corner, positions, draws, base_seed, arguments.workers, arguments.build, kit_name)
               for full, positions in work]
    paths = [lvf.record_path(arguments.build, record["cell"], record["corner"]) for record in records]
    files.write_all({path: record_text(record) for path, record in zip(paths, records)})
    for path, record, (_, positions) in zip(paths, records, work):
        print(f"wrote {path} ({len(positions)} points, {draws} draws, "
              f"seeds {base_seed} to {base_seed + draws - 1}, {record['seconds']:.0f} s)")
    return 0


def command_sensitivity(arguments):
    from uglis import files, kit
    from uglis.variation import monte_carlo, record_text, sensitivity, threshold

    kit_name, corner = one_corner(arguments, "sensitivity")
    check_kit(kit_name, [corner], samples=("nominal", "mc"))
    netlist_of(arguments, kit_name, arguments.cell)
    draws = monte_carlo.record_path(arguments.build, kit.kit(kit_name).cell_name(arguments.cell), corner.name)
    if draws.exists():
        # a damaged Monte Carlo record fails before the runs
        files.read_json(draws, "Monte Carlo record")
    calibration = threshold.calibrate(arguments.cell, corner, arguments.draws, arguments.base_seed, arguments.workers,
                                      arguments.build, kit_name)
    record = sensitivity.clock_to_q_sensitivity(arguments.cell, corner, threshold.coefficients(calibration),
                                                monte_carlo.POINTS, arguments.workers, arguments.build, kit_name)
    deviations = sensitivity.monte_carlo_deviations(record, draws)
    rows = sensitivity.summary(record, deviations)
    text = threshold.table(calibration) + "\n" + sensitivity.table(record, rows)
    if deviations is None:
        text += f"no Monte Carlo record {draws.name} in the build; run make variation first\n"
    path = threshold.record_path(arguments.build, calibration["cell"], calibration["corner"])
    files.write_all({path: record_text(calibration), **report_file(arguments, "sensitivity", text)})
    print(f"wrote {path}")
    print(text, end="")
    return 0


def command_check_constraints(arguments):
    from liberty.parser import LibertyParserError

    from uglis import kit
    from uglis.verify import constraints

    kit_name, corner = one_corner(arguments, "check-constraints")
    check_kit(kit_name, [corner])
    build = Path(arguments.build)
    cell = kit.kit(kit_name).cell_name(arguments.cell)
    liberty = Path(arguments.liberty) if arguments.liberty else build / "lib" / corner.name / f"uglis_{corner.name}.lib"
    if not liberty.is_file():
        raise SystemExit(f"uglis: no Liberty {liberty}")
    netlist = netlist_of(arguments, kit_name, cell)
    folder = build / "check" / "constraints" / corner.name
    record = Path(arguments.record) if arguments.record else build / "char" / cell / f"{corner.name}.json"
    try:
        failures = constraints.check(corner, kit_name, liberty, netlist, folder, cell, arguments.processes,
                                     tables=constraints.table_names(arguments.tables, cell),
                                     pins=constraints.pin_names(arguments.pins, cell), record=record)
    except constraints.CheckError as error:
        raise SystemExit(f"uglis: {error}")
    except LibertyParserError as error:
        raise SystemExit(f"uglis: {liberty}: {error}")
    return 1 if failures else 0


def command_histories(arguments):
    from uglis import files, histories

    kit_name, corner = one_corner(arguments, "histories")
    check_kit(kit_name, [corner])
    netlist_of(arguments, kit_name, arguments.cell)
    rows = histories.spread(histories.measure(arguments.cell, corner, arguments.build, arguments.workers, kit_name))
    text = histories.report(rows)
    if arguments.output:
        line = f"uglis histories --corner {arguments.corner} --cell {arguments.cell}"
        files.write_all({arguments.output: f"generated by {line}\n{text}"})
    print(text, end="")
    return 0


def command_skew(arguments):
    from uglis import cells, kit, skew

    kit_name, _, configured = config.project(arguments.config)
    sequential = [name for name in configured if cells.cell(kit.kit(kit_name).cell_name(name)).kind != "combinational"]
    names = cells_of(arguments.cells, sequential, kit_name)
    check_kit(kit_name, [skew.REFERENCE], names, samples=("nominal",))
    for name in names:
        netlist_of(arguments, kit_name, name)
    result = skew.study(names, arguments.build, arguments.workers, arguments.rows, arguments.points, kit_name)
    output = Path(arguments.output) if arguments.output else Path(arguments.build) / "skew" / "report.txt"
    skew.write(result, output, Path(arguments.build) / "skew" / "results.json")
    if arguments.plots:
        skew.plot(result, arguments.plots)
    print(output.read_text(), end="")
    return 0


def command_check_sigma(arguments):
    from uglis.measure import MeasurementError
    from uglis.verify import sigma_check

    kit_name, corner = one_corner(arguments, "check-sigma")
    check_kit(kit_name, [corner], samples=("nominal", "mc"))
    build = Path(arguments.build)
    liberty = Path(arguments.liberty) if arguments.liberty else build / "lib" / corner.name / f"uglis_{corner.name}.lib"
    try:
        rows = sigma_check.check(build, corner, liberty, arguments.workers, kit_name)
        text, verdict = sigma_check.summary(rows)
    except (sigma_check.CheckError, MeasurementError, FileNotFoundError) as error:
        print(f"uglis check-sigma: {error}", file=sys.stderr)
        print("FAIL")
        return 1
    print(text)
    print(verdict)
    return 0 if verdict == "PASS" else 1


def command_sigma_pilot(arguments):
    from uglis import files
    from uglis.verify import sigma_check

    kit_name, corner = one_corner(arguments, "sigma-pilot")
    check_kit(kit_name, [corner], samples=("nominal", "mc"))
    text, chosen = sigma_check.pilot(Path(arguments.build), corner, sigma_check.PILOT_CANDIDATES, arguments.draws,
                                     arguments.base_seed, arguments.workers, kit_name)
    files.write_all(report_file(arguments, "sigma-pilot", text))
    print(text, end="")
    return 0 if all(meets for _, meets in chosen.values()) else 1


def parser():
    top = Parser(prog="uglis", description="characterise sky130_fd_sc_hd sequential cells")
    top.add_argument("--config", default=str(ROOT / "signoff" / "uglis.toml"), help="signoff configuration naming kit, corners and cells")
    top.add_argument("--build", default="build", help="build folder")
    sub = top.add_subparsers(dest="command", required=True)

    item = sub.add_parser("graph", help="step 1: clock inverters, path A and path B of a cell")
    item.add_argument("cell")
    item.add_argument("--clock")
    item.set_defaults(run=command_graph)

    item = sub.add_parser("bench", help="step 2: render a cell's deck at each corner")
    item.add_argument("cell")
    item.add_argument("--corner", type=name_list)
    item.add_argument("--plain", action="store_true", help="the extracted netlist without offset sources")
    item.set_defaults(run=command_bench)

    item = sub.add_parser("characterise", help="step 3: measure every arc on refined grids")
    item.add_argument("--cells", type=name_list)
    item.add_argument("--corners", type=name_list)
    item.add_argument("--workers", type=count, default=os.cpu_count())
    item.set_defaults(run=command_characterise)

    item = sub.add_parser("liberty", help="step 6: write cell Liberty and merge one library per corner")
    item.add_argument("--cells", type=name_list)
    item.add_argument("--corners", type=name_list)
    item.set_defaults(run=command_liberty)

    item = sub.add_parser("report", help="grid refinement report: added points and the errors that required them")
    item.add_argument("--cells", type=name_list)
    item.add_argument("--corners", type=name_list)
    item.add_argument("--output")
    item.add_argument("--costs", action="store_true", help="counted jobs, runs and core-seconds of the last characterisation")
    item.set_defaults(run=command_report)

    item = sub.add_parser("kit-report", help="error histograms against the kit from the sign-off's reference tables")
    item.add_argument("csv", nargs="+")
    item.add_argument("--output")
    item.add_argument("--plot", help="PNG of the error histograms per arc class")
    item.set_defaults(run=command_kit_report)

    item = sub.add_parser("verilog", help="step 6: write a behavioural model with a specify block per cell")
    item.add_argument("--cells", type=name_list)
    item.add_argument("--corners", type=name_list, help="the one corner whose tables give the specify numbers; the first written corner by default")
    item.set_defaults(run=command_verilog)

    item = sub.add_parser("corners", help="the corners of the written library")
    item.set_defaults(run=command_corners)

    item = sub.add_parser("cells", help="the cells of the configuration")
    item.set_defaults(run=command_cells)

    item = sub.add_parser("variation", help="step 5: Monte Carlo clock-to-Q draws with early and late sigma")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--draws", type=count, default=200)
    item.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_2")
    item.add_argument("--base-seed", type=int, default=1000)
    item.add_argument("--workers", type=count, default=3)
    item.add_argument("--output")
    item.set_defaults(run=command_variation)

    item = sub.add_parser("lvf", help="step 5: Monte Carlo of each LVF delay arc at the corners and centre of its tables")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--cells", type=name_list)
    item.add_argument("--draws", type=count, help="draws at each point, lvf.DRAWS by default")
    item.add_argument("--base-seed", type=int, help="seed of the first draw, lvf.BASE_SEED by default")
    item.add_argument("--workers", type=count, default=2)
    item.set_defaults(run=command_lvf)

    item = sub.add_parser("sensitivity", help="step 5: clock-to-Q sigma from one threshold offset at a time, beside Monte Carlo")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_2")
    item.add_argument("--draws", type=count, default=500, help="operating-point draws per device type for the calibration of A")
    item.add_argument("--base-seed", type=int, default=2000)
    item.add_argument("--workers", type=count, default=3)
    item.add_argument("--output")
    item.set_defaults(run=command_sensitivity)

    item = sub.add_parser("check-constraints", help="setup and hold of the written Liberty against plain ngspice batch decks")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_2")
    item.add_argument("--liberty", help="the Liberty to check; the corner's built library by default")
    item.add_argument("--tables", help="only these tables, as setup_rise,SCE_hold_fall; D's are named without a pin; "
                                       "every table of the selected pins by default")
    item.add_argument("--pins", help="only these constrained pins, as D,SCE; every constrained pin of the cell by default")
    item.add_argument("--processes", type=count, default=3, help="parallel ngspice processes, at most 8")
    item.add_argument("--record", help="the characterisation record that names the variant each grid value holds; "
                                       "the build's record of the cell and corner by default")
    item.set_defaults(run=command_check_constraints)

    item = sub.add_parser("remeasure", help="search again, as characterisation does, the grid points of constraint tables "
                                            "that the direct-run check reads, then write the corner's Liberty")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_2")
    item.add_argument("--tables", required=True, type=name_list, help="these tables, named as check-constraints names them")
    item.add_argument("--workers", type=count, default=2)
    item.set_defaults(run=command_remeasure)

    item = sub.add_parser("histories", help="setup and hold under each data history at the direct-run check's points and a sample")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_2")
    item.add_argument("--workers", type=count, default=2)
    item.add_argument("--output")
    item.set_defaults(run=command_histories)

    item = sub.add_parser("skew", help="step 4: setup and hold with the step-1 device groups skewed inside the global corners")
    item.add_argument("--cells", type=name_list, help="sequential cells of the configuration, all of them by default")
    item.add_argument("--rows", choices=("tables", "matrix"), default="tables",
                      help="the rows of Tables 1 and 2 with every global corner, or every corner with every case")
    item.add_argument("--points", choices=("fastest", "both"), default="fastest",
                      help="the constraint grid's fastest point, or it and the middle point")
    item.add_argument("--workers", type=count, default=2)
    item.add_argument("--output", help="the report; build/skew/report.txt by default")
    item.add_argument("--plots", help="a folder for one bar chart per cell")
    item.set_defaults(run=command_skew)

    item = sub.add_parser("check-sigma", help="written early and late sigma against fresh Monte Carlo draws at points the fit never saw")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--liberty", help="the Liberty to check; the corner's built library by default")
    item.add_argument("--workers", type=count, default=2)
    item.set_defaults(run=command_check_sigma)

    item = sub.add_parser("sigma-pilot", help="miss probability of the sigma check at candidate unseen points, on seeds of their own")
    item.add_argument("--corner", required=True, type=name_list)
    item.add_argument("--draws", type=count, default=200)
    item.add_argument("--base-seed", type=int, default=7000)
    item.add_argument("--workers", type=count, default=3)
    item.add_argument("--output")
    item.set_defaults(run=command_sigma_pilot)

    item = sub.add_parser("benchmark", help="engine costs on this machine, single-threaded")
    item.add_argument("--corner", default="tt_025C_1v80", type=name_list)
    item.add_argument("--repeats", type=count, default=5)
    item.set_defaults(run=command_benchmark)
    return top


def named_errors():
    loaded = [getattr(sys.modules[module], name) for module, name in NAMED_ERRORS.items() if module in sys.modules]
    return tuple(loaded) + FILE_ERRORS


def one_line(error):
    if isinstance(error, OSError) and error.filename is not None:
        text = f"{error.filename}: {error.strerror}"
    else:
        text = str(error)
    return re.sub(r":?\s*\n\s*", "; ", text.strip())


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except named_errors() as error:
        print(f"uglis: {one_line(error)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
