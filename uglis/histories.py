import multiprocessing
import os
from pathlib import Path

from uglis import bench, cells, kit
from uglis.measure import MeasurementError

TABLES = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
# the direct-run check's points, then a 5 by 5 sample across the tables of dfxtp_2 at tt
CHECK_POINTS = ((0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5),
                (0.07, 0.07), (0.3, 1.2), (0.9, 0.2), (1.4, 1.4))
SAMPLE_AXIS = (0.01, 0.07, 0.3, 0.9, 1.5)
# a difference within this lies inside the search's resolution and the solver's step noise, so neither history
# counts as the worse there
RESOLUTION = 0.3e-3
MAX_WORKERS = 8
CENTRE = {"setup": 0.1, "hold": -0.05}


class HistoryError(RuntimeError):
    pass


def points():
    sample = [(x, y) for x in SAMPLE_AXIS for y in SAMPLE_AXIS]
    return list(CHECK_POINTS) + [point for point in sample if point not in CHECK_POINTS]


def search_task(task):
    os.environ["OMP_NUM_THREADS"] = "1"
    from uglis.measure import flop
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    deck = task["deck"]
    engine = Engine(task["run_folder"])
    engine.source(str(deck.path), cell=deck.cell, corner=deck.corner, sample=deck.sample)
    header = kit.read_header(kit.kit(task["kit"]), deck.corner)
    session = Session(engine, deck, header, cells.cell(deck.cell))
    found = []
    for check, edge, clock, data, history in task["searches"]:
        measure = flop.Constraint(session, check, edge, clock, data, task["load"], task["pushout_pct"], history)
        result = measure.measure(CENTRE[check] * 1e-9, None, passfail=False)
        found.append({"check": check, "edge": edge, "clock": clock, "data": data, "history": history,
                      "pushout": result["pushout"], "reference": result["reference"]})
    return found


def measure(cell, corner, build, workers, kit_name="sky130hd", settings=None):
    """Full pushout searches of every history at each listed point of the four D tables."""
    from uglis import characterise
    from uglis.measure import flop

    settings = settings or characterise.SETTINGS
    if not 1 <= workers <= MAX_WORKERS:
        raise HistoryError(f"workers must lie between 1 and {MAX_WORKERS}, not {workers}")
    # the engine changes into its run folder, so every path it reads is absolute
    build = Path(build).resolve()
    full = kit.kit(kit_name).cell_name(cell)
    if cells.cell(full).kind != "ff":
        raise HistoryError(f"{full} is no flip-flop")
    deck = bench.render(full, corner, build / "extracted" / f"{full}.spice", build / "decks", kit_name)
    searches = [(check, edge, clock, data, history) for check, edge in TABLES for clock, data in points()
                for history in flop.HISTORIES]
    tasks = [{"deck": deck, "kit": kit_name, "load": settings["constraint_load"], "pushout_pct": settings["pushout_pct"],
              "run_folder": str((build / "runs" / "histories" / f"worker-{part}").resolve()),
              "searches": searches[part::workers]} for part in range(workers)]
    context = multiprocessing.get_context("spawn")
    with context.Pool(workers, maxtasksperchild=1) as pool:
        try:
            results = [row for part in pool.map(search_task, tasks) for row in part]
        except MeasurementError as error:
            raise HistoryError(str(error)) from error
    return results


def spread(results):
    """Per table and point the figure of each history (ns) and the worse one, or None within the resolution."""
    from uglis.measure import flop

    rows = {}
    for result in results:
        key = (result["check"], result["edge"], result["clock"], result["data"])
        rows.setdefault(key, {})[result["history"]] = result["pushout"]
    table = []
    order = {pair: place for place, pair in enumerate(TABLES)}
    for key, figures in sorted(rows.items(), key=lambda item: (order.get(item[0][:2], len(order)), item[0][2:])):
        missing = [history for history in flop.HISTORIES if history not in figures]
        if missing:
            raise HistoryError(f"{key[0]} {key[1]} at ({key[2]}, {key[3]}) has no figure under {', '.join(missing)}")
        ordered = sorted(figures.items(), key=lambda item: -item[1])
        worse = ordered[0][0] if ordered[0][1] - ordered[1][1] > RESOLUTION else None
        table.append({"check": key[0], "edge": key[1], "clock": key[2], "data": key[3], "figures": figures,
                      "spread": ordered[0][1] - ordered[-1][1], "worse": worse})
    return table


def report(rows, check_points=CHECK_POINTS):
    from uglis.measure import flop

    names = flop.HISTORIES
    lines = ["table clock_ns data_ns " + " ".join(f"{name}_ps" for name in names) + " difference_ps worse",]
    for row in rows:
        difference = (row["figures"][names[0]] - row["figures"][names[1]]) * 1e3
        marker = " check" if (row["clock"], row["data"]) in check_points else ""
        lines.append(f"{row['check']}_{row['edge']} {row['clock']:g} {row['data']:g} "
                     + " ".join(f"{row['figures'][name] * 1e3:.2f}" for name in names)
                     + f" {difference:+.2f} {row['worse'] or 'neither'}{marker}")
    lines.append("")
    lines.append(f"table points {' '.join(f'{name}_worse' for name in names)} neither largest_{names[0]}_minus_{names[1]}_ps "
                 f"least_{names[0]}_minus_{names[1]}_ps")
    for check, edge in TABLES:
        members = [row for row in rows if (row["check"], row["edge"]) == (check, edge)]
        if not members:
            raise HistoryError(f"no point of {check} {edge}")
        differences = [(row["figures"][names[0]] - row["figures"][names[1]]) * 1e3 for row in members]
        counts = [sum(row["worse"] == name for row in members) for name in names]
        lines.append(f"{check}_{edge} {len(members)} {' '.join(str(count) for count in counts)} "
                     f"{sum(row['worse'] is None for row in members)} {max(differences):+.2f} {min(differences):+.2f}")
    return "\n".join(lines) + "\n"
