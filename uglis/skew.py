import hashlib
import json
import math
import multiprocessing
import os
from pathlib import Path

from uglis import bench, characterise, corner_models, files, graph, kit, pool
from uglis.bench import Deck
from uglis.config import Corner

VDD = 1.8
TEMPERATURE = 25.0
REFERENCE = Corner("tt_025C_1v80", "tt", VDD, TEMPERATURE)
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
# the devices whose drive labels a corner, at the sizes of the architecture's probe
NMOS = ("sky130_fd_pr__nfet_01v8", 0.42)
PMOS = ("sky130_fd_pr__pfet_01v8_hvt", 0.64)
LENGTH = 0.15
# a drive within this share of tt's is typical
TYPICAL_SHARE = 0.01
# the name each kit section is expected to earn by its measured drive, NMOS letter first as in the document
KIT_LABELS = {"tt": "TT", "ss": "SS", "ff": "FF", "sf": "FS", "fs": "SF"}
SPEEDS = {"fast": "ff", "slow": "ss"}
CASES = ("corner", "skew1", "skew2", "path_a_fast", "path_a_slow", "path_b_fast", "path_b_slow")
CASE_NAMES = {"corner": "", "skew1": "Skew 1", "skew2": "Skew 2", "path_a_fast": "path A: Fast",
              "path_a_slow": "path A: Slow", "path_b_fast": "path B: Fast", "path_b_slow": "path B: Slow"}
# the rows of Tables 1 and 2 of the first reference document
TABLE_ROWS = {
    "setup": (("SS", "corner"), ("SS", "skew1"), ("SS", "path_a_fast"), ("SS", "path_b_fast"), ("FS", "corner"),
              ("SF", "corner"), ("SF", "skew1"), ("SF", "path_a_fast")),
    "hold": (("SF", "corner"), ("FF", "corner"), ("FF", "skew2"), ("FF", "path_a_slow"), ("FF", "path_b_slow"),
             ("FS", "corner"), ("FS", "skew2"), ("FS", "path_a_slow")),
}
TABLE_NUMBERS = {"setup": 1, "hold": 2}
CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
MIDDLE = (0.5, 0.5)
# a worst global value (ns) nearer zero than the searches' resolution gives no ratio
RESOLUTION = 0.1e-3


class SkewError(ValueError):
    pass


def render_drive(section, folder, kit_name="sky130hd", nmos=NMOS[0], pmos=PMOS[0], includes=(), name=None):
    text = bench.environment().get_template("drive.sp.j2").render(
        section=section, models=kit.kit(kit_name).models, includes=[str(path) for path in includes],
        temperature=TEMPERATURE, vdd=VDD, nmos=nmos, nmos_width=NMOS[1], pmos=pmos, pmos_width=PMOS[1], length=LENGTH,
    )
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"drive.{name or section}.sp"
    path.write_text(text)
    return path


def drive_task(task):
    os.environ["OMP_NUM_THREADS"] = "1"
    from uglis.ngspice import Engine

    engine = Engine(task["run_folder"])
    engine.source(task["deck"], section=task["section"])
    engine.command("op")
    return {"nmos": -float(engine.vector("vnmos#branch")[0]), "pmos": -float(engine.vector("vpmos#branch")[0])}


def measure_drives(decks, folder, workers):
    """{name: {"nmos": A, "pmos": A}} of (name, section, deck) at Vgs = Vds = VDD, one process a deck."""
    folder = Path(folder).resolve()
    tasks = [{"deck": str(deck), "section": section, "run_folder": str(folder / f"worker-{name}")}
             for name, section, deck in decks]
    context = multiprocessing.get_context("spawn")
    with context.Pool(max(1, min(workers, len(tasks))), maxtasksperchild=1) as workers_pool:
        found = workers_pool.map(drive_task, tasks)
    return {name: drive for (name, _, _), drive in zip(decks, found)}


def section_drives(folder, workers, kit_name="sky130hd"):
    # the engine changes into its run folder, so every path it reads is absolute
    folder = Path(folder).resolve()
    return measure_drives([(section, section, render_drive(section, folder / "decks", kit_name)) for section in SECTIONS],
                          folder, workers)


def letter(drive, typical, what):
    if not (isinstance(drive, (int, float)) and math.isfinite(drive) and drive > 0):
        raise SkewError(f"{what} drive {drive!r} is not a positive current")
    if not (isinstance(typical, (int, float)) and math.isfinite(typical) and typical > 0):
        raise SkewError(f"{what} drive at tt {typical!r} is not a positive current")
    share = drive / typical - 1
    if abs(share) <= TYPICAL_SHARE:
        return "T"
    return "F" if share > 0 else "S"


def corner_labels(drives):
    """The document's name of each section, from the drive of each device type against tt."""
    if "tt" not in drives:
        raise SkewError("no drive at tt to label the corners against")
    labels = {}
    for section, drive in drives.items():
        labels[section] = "".join(letter(drive.get(kind), drives["tt"].get(kind), f"{section} {kind}")
                                  for kind in ("nmos", "pmos"))
    return labels


def checked_labels(drives, expected=KIT_LABELS):
    """The expected labels, where every section's drive earns its own; a label the drive contradicts fails."""
    measured = corner_labels(drives)
    for section, label in expected.items():
        if section not in measured:
            raise SkewError(f"no drive of section {section}")
        if measured[section] != label:
            raise SkewError(f"section {section} is taken as {label}, but it drives as {measured[section]} "
                            f"(nmos {drives[section]['nmos'] * 1e6:.1f} uA, pmos {drives[section]['pmos'] * 1e6:.1f} uA "
                            f"against {drives['tt']['nmos'] * 1e6:.1f} uA and {drives['tt']['pmos'] * 1e6:.1f} uA at tt)")
    return dict(expected)


def skewed(groups, case):
    """{device: speed} of one case on a cell's step-1 groups."""
    if case == "corner":
        return {}
    if case == "skew1":
        return groups.skew1()
    if case == "skew2":
        return groups.skew2()
    if case not in CASES:
        raise SkewError(f"no skew case {case}; known: {', '.join(CASES)}")
    path, speed = case.rsplit("_", 1)
    return dict.fromkeys(getattr(groups, path), speed)


def variant_files(models, folder, kit_name="sky130hd"):
    """{speed: path} of one file of renamed model copies per speed, written into the run folder."""
    library = kit.kit(kit_name).models
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for speed, process in SPEEDS.items():
        path = folder / f"{process}.spice"
        path.write_text(corner_models.variant_text(library, sorted(models), process))
        paths[speed] = path
    return paths


def skew_deck(deck, devices, variants, name, folder):
    """The deck with each skewed device on the variant of its model, and the variant files it needs included after
    the kit's library."""
    speeds = sorted(set(devices.values()))
    unknown = [speed for speed in speeds if speed not in SPEEDS]
    if unknown:
        raise SkewError(f"no speed {', '.join(unknown)}; known: {', '.join(SPEEDS)}")
    includes = [variants[speed] for speed in speeds]
    lines = []
    found = set()
    for line in deck.text.splitlines():
        words = line.split()
        if words and words[0] in devices:
            words[5] = corner_models.variant_name(words[5], SPEEDS[devices[words[0]]])
            found.add(words[0])
            line = " ".join(words)
        lines.append(line)
        if line.startswith(".lib "):
            lines += [f'.include "{Path(path).resolve()}"' for path in includes]
    missing = sorted(set(devices) - found)
    if missing:
        raise SkewError(f"{deck.cell}: no device {', '.join(missing)} in the deck")
    text = "\n".join(lines) + "\n"
    digest = hashlib.sha256((deck.key + text).encode())
    for path in includes:
        digest.update(Path(path).read_bytes())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{deck.cell}.{deck.corner}.{name}.sp"
    path.write_text(text)
    return Deck(deck.cell, deck.corner, name, path, text, digest.hexdigest(), deck.vdd, deck.inputs, deck.outputs)


def study_corner(section):
    return Corner(f"{section}_025C_1v80", section, VDD, TEMPERATURE)


def constraint_groups(cell, groups):
    """{(check, edge): group} of the data pin's setup and hold."""
    found = {}
    for group in groups:
        if group.kind in ("constraint", "latch_constraint") and group.pin == cell.data:
            found[(group.timing_type.split("_")[0], group.tables[0].split("_")[0])] = group
    missing = [f"{check} {edge}" for check in CHECKS for edge in EDGES if (check, edge) not in found]
    if missing:
        raise SkewError(f"{cell.name}: no {', '.join(missing)} of {cell.data} in the characterisation plan")
    return found


def study_points(group, points):
    fastest = (group.index_1[0], group.index_2[0])
    if points == "fastest":
        return {"fastest": fastest}
    if points == "both":
        return {"fastest": fastest, "middle": MIDDLE}
    raise SkewError(f"no point set {points}; known: fastest, both")


def selected_cases(rows):
    """{(label, case): checks} of the rows of Tables 1 and 2 with every global corner, or of the whole matrix."""
    if rows == "matrix":
        return {(label, case): CHECKS for label in KIT_LABELS.values() for case in CASES}
    if rows != "tables":
        raise SkewError(f"no row set {rows}; known: tables, matrix")
    found = {(label, "corner"): CHECKS for label in KIT_LABELS.values()}
    for check, members in TABLE_ROWS.items():
        for member in members:
            found[member] = tuple(sorted(set(found.get(member, ())) | {check}, key=CHECKS.index))
    return found


def study(cell_names, build, workers, rows="tables", points="fastest", kit_name="sky130hd"):
    """Setup and hold of each cell's data pin in every selected case, with the drives that label the corners."""
    build = Path(build).resolve()
    kit_ = kit.kit(kit_name)
    folder = build / "skew"
    drives = section_drives(folder / "drive", workers, kit_name)
    labels = checked_labels(drives)
    sections = {label: section for section, label in labels.items()}
    header_text = kit.header_text(kit_.liberty(REFERENCE.name))
    header = kit.parse_header(header_text, REFERENCE.name)
    cases = selected_cases(rows)
    plans = []
    models = set()
    for name in cell_names:
        full = kit_.cell_name(name)
        netlist = build / "extracted" / f"{full}.spice"
        groups = graph.find_groups(graph.read_subckt(netlist, full))
        cell, plan = characterise.plan(full, REFERENCE, kit_, header)
        plans.append((cell, netlist, groups, constraint_groups(cell, plan)))
        models |= {groups.devices[device].model for case in CASES for device in skewed(groups, case)}
    variants = variant_files(models, folder / "models", kit_name)
    jobs = []
    entries = []
    for cell, netlist, groups, constraints in plans:
        bases = {}
        for (label, case), checks in cases.items():
            corner = study_corner(sections[label])
            if label not in bases:
                bases[label] = bench.render(cell.name, corner, netlist, folder / "decks", kit_name,
                                            settings=json.dumps(characterise.SETTINGS, sort_keys=True))
            deck = skew_deck(bases[label], skewed(groups, case), variants, case, folder / "decks")
            for check in checks:
                for edge in EDGES:
                    group = constraints[(check, edge)]
                    for point_name, (x, y) in study_points(group, points).items():
                        point = characterise.measurement_point(group, x, y)
                        jobs.append(characterise.job(deck, header_text, corner, group.kind, [point]))
                        entries.append({"cell": cell.name, "section": sections[label], "label": label, "case": case,
                                        "check": check, "edge": edge, "point": point_name, "related": x,
                                        "constrained": y, "group": group})
    results = pool.run(jobs, workers, build / "cache", build / "runs" / "skew", "skew study", by_process=True)
    for entry, result in zip(entries, results):
        group = entry.pop("group")
        figures = result[0]
        entry["value"] = characterise.value_of(group, figures, group.tables[0])
        for name in ("pushout", "passfail", "history", "setting"):
            if name in figures:
                entry[name] = figures[name]
    return {"drives": drives, "labels": labels, "rows": rows, "points": points, "entries": entries}


def worst(entries):
    """The entry of the greatest requirement; for hold as for setup, a negative value included."""
    if not entries:
        raise SkewError("no entry to pick the worst of")
    for entry in entries:
        if not (isinstance(entry.get("value"), (int, float)) and math.isfinite(entry["value"])):
            raise SkewError(f"{row_name(entry)}: value {entry.get('value')!r} is not a number")
    return max(entries, key=lambda entry: entry["value"])


def ratio(value, worst_global, what):
    """A value divided by the magnitude of the worst global corner's value in its column."""
    if not (isinstance(worst_global, (int, float)) and math.isfinite(worst_global)):
        raise SkewError(f"{what}: worst global value {worst_global!r} is not a number")
    if abs(worst_global) < RESOLUTION:
        raise SkewError(f"{what}: the worst global corner's value, {worst_global * 1e3:.3f} ps, lies within "
                        f"{RESOLUTION * 1e3:g} ps of zero, so it divides nothing")
    return value / abs(worst_global)


def row_name(entry):
    case = CASE_NAMES[entry["case"]]
    return f"{entry['label']}({case})" if case else entry["label"]


def column(entries, cell, point, check, edge):
    return [entry for entry in entries if (entry["cell"], entry["point"], entry["check"], entry["edge"])
            == (cell, point, check, edge)]


def worst_global(members, what):
    globals_ = [entry for entry in members if entry["case"] == "corner"]
    missing = sorted(set(KIT_LABELS.values()) - {entry["label"] for entry in globals_})
    if missing:
        raise SkewError(f"{what}: no global corner {', '.join(missing)}")
    return worst(globals_)


def table_lines(entries, cell, point, check):
    rows = TABLE_ROWS[check]
    heads = {}
    marks = {}
    found = {}
    for edge in EDGES:
        what = f"{cell} {check} {edge} at the {point} point"
        members = column(entries, cell, point, check, edge)
        heads[edge] = worst_global(members, what)
        shown = []
        for label, case in rows:
            match = [entry for entry in members if (entry["label"], entry["case"]) == (label, case)]
            if len(match) != 1:
                raise SkewError(f"{what}: {len(match)} figures of {label} {case}")
            found[(label, case, edge)] = match[0]
            shown.append(match[0])
        marks[edge] = worst(shown)
    lines = [f"{check} (rows of Table {TABLE_NUMBERS[check]}), ps and ratio to the worst global corner's magnitude",
             f"{'case':<18} {'section':<8} {'rise_ps':>9} {'rise_ratio':>10} {'fall_ps':>9} {'fall_ratio':>10}"]
    for label, case in rows:
        cells_ = []
        for edge in EDGES:
            entry = found[(label, case, edge)]
            mark = "*" if entry is marks[edge] else " "
            value = entry["value"]
            cells_.append(f"{value * 1e3:9.2f} {ratio(value, heads[edge]['value'], cell):9.2f}{mark}")
        lines.append(f"{row_name(found[(label, case, 'rise')]):<18} {found[(label, case, 'rise')]['section']:<8} "
                     + " ".join(cells_))
    for edge in EDGES:
        head, mark = heads[edge], marks[edge]
        lines.append(f"{edge}: worst global corner {row_name(head)} (kit {head['section']}) {head['value'] * 1e3:.2f} ps; "
                     f"worst row {row_name(mark)} {mark['value'] * 1e3:.2f} ps, "
                     f"{ratio(mark['value'], head['value'], cell):.2f} of its magnitude")
    return lines


def matrix_lines(entries, cell, point):
    """A row for each case measured, with every column's library value, its ratio and the pass-fail figure."""
    members = [entry for entry in entries if (entry["cell"], entry["point"]) == (cell, point)]
    columns = [(check, edge) for check in CHECKS for edge in EDGES]
    heads = {}
    marks = {}
    for check, edge in columns:
        column_members = column(members, cell, point, check, edge)
        if column_members:
            heads[(check, edge)] = worst_global(column_members, f"{cell} {check} {edge} at the {point} point")
            marks[(check, edge)] = worst(column_members)
    lines = ["every case measured: library value (ps), ratio and pass-fail figure (ps) of each column; "
             "* marks the worst case of a column",
             f"{'case':<18} {'section':<8} " + " ".join(f"{check + '_' + edge:>24}" for check, edge in columns)]
    order = [(label, case) for label in KIT_LABELS.values() for case in CASES]
    found = {(entry["label"], entry["case"], entry["check"], entry["edge"]): entry for entry in members}
    for label, case in order:
        row = [found.get((label, case, check, edge)) for check, edge in columns]
        if not any(row):
            continue
        texts = []
        for (check, edge), entry in zip(columns, row):
            if entry is None:
                texts.append(f"{'-':>24}")
                continue
            mark = "*" if entry is marks[(check, edge)] else " "
            passfail = f"{entry['passfail'] * 1e3:8.2f}" if "passfail" in entry else f"{'-':>8}"
            texts.append(f"{entry['value'] * 1e3:8.2f} {ratio(entry['value'], heads[(check, edge)]['value'], cell):6.2f}{mark}"
                         f" {passfail}")
        first = next(entry for entry in row if entry)
        lines.append(f"{row_name(first):<18} {first['section']:<8} " + " ".join(texts))
    return lines


def summary_lines(entries):
    """The worst global corner and the worst case of every column of every cell and point."""
    lines = ["worst global corner and worst case of each column (ps), and the worst case's ratio",
             f"{'cell':<26} {'point':<8} {'column':<11} {'worst global':<14} {'ps':>8} {'worst case':<18} {'ps':>8} "
             f"{'ratio':>6}"]
    for cell in dict.fromkeys(entry["cell"] for entry in entries):
        for point in dict.fromkeys(entry["point"] for entry in entries if entry["cell"] == cell):
            for check in CHECKS:
                for edge in EDGES:
                    members = column(entries, cell, point, check, edge)
                    head = worst_global(members, f"{cell} {check} {edge} at the {point} point")
                    mark = worst(members)
                    lines.append(f"{cell.removeprefix('sky130_fd_sc_hd__'):<26} {point:<8} {check + ' ' + edge:<11} "
                                 f"{row_name(head) + ' (' + head['section'] + ')':<14} {head['value'] * 1e3:8.2f} "
                                 f"{row_name(mark):<18} {mark['value'] * 1e3:8.2f} "
                                 f"{ratio(mark['value'], head['value'], cell):6.2f}")
    return lines


def report(result):
    entries = result["entries"]
    drives = result["drives"]
    lines = ["generated by uglis skew from its own ngspice runs",
             f"supply {VDD:.2f} V, {TEMPERATURE:g} C; rows {result['rows']}, points {result['points']}",
             "",
             "corner labels by drive at Vgs = Vds = 1.8 V (nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.64/0.15), NMOS letter first",
             f"{'section':<8} {'nmos_uA':>8} {'pmos_uA':>8} label"]
    for section in SECTIONS:
        lines.append(f"{section:<8} {drives[section]['nmos'] * 1e6:8.1f} {drives[section]['pmos'] * 1e6:8.1f} "
                     f"{result['labels'][section]}")
    lines += [""] + summary_lines(entries)
    for cell in dict.fromkeys(entry["cell"] for entry in entries):
        for point in dict.fromkeys(entry["point"] for entry in entries if entry["cell"] == cell):
            sample = next(entry for entry in entries if (entry["cell"], entry["point"]) == (cell, point))
            lines += ["", f"{cell}, {point} point: clock {sample['related']:g} ns, data {sample['constrained']:g} ns", ""]
            for check in CHECKS:
                lines += table_lines(entries, cell, point, check) + [""]
            lines += matrix_lines(entries, cell, point)
    return "\n".join(lines) + "\n"


def plot(result, folder):
    """One bar chart per cell of every case's ratio, a row of panels per point."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    entries = result["entries"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in dict.fromkeys(entry["cell"] for entry in entries):
        points = list(dict.fromkeys(entry["point"] for entry in entries if entry["cell"] == cell))
        cases = len({(entry["label"], entry["case"]) for entry in entries if entry["cell"] == cell})
        figure, axes = pyplot.subplots(len(points), 4, figsize=(max(16, 0.55 * cases * 4 / 3), 4.5 * len(points)),
                                       squeeze=False)
        for row, point in enumerate(points):
            for place, (check, edge) in enumerate((check, edge) for check in CHECKS for edge in EDGES):
                members = column(entries, cell, point, check, edge)
                axis = axes[row][place]
                head = worst_global(members, f"{cell} {check} {edge} at the {point} point")
                names = [row_name(entry) for entry in members]
                values = [ratio(entry["value"], head["value"], cell) for entry in members]
                colours = ["0.6" if entry["case"] == "corner" else "tab:blue" for entry in members]
                axis.bar(range(len(members)), values, color=colours)
                axis.axhline(1.0 if head["value"] > 0 else -1.0, color="tab:red", linewidth=0.8)
                axis.axhline(0.0, color="black", linewidth=0.5)
                axis.set_xticks(range(len(members)))
                axis.set_xticklabels(names, rotation=90, fontsize=6)
                axis.set_title(f"{check} {edge}, {point} point", fontsize=9)
                axis.set_ylabel("ratio to the worst global corner")
        figure.suptitle(f"{cell} skew study, {VDD:.2f} V, {TEMPERATURE:g} C (grey: global corners)")
        figure.tight_layout()
        path = folder / f"{cell}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written


def write(result, output, record):
    texts = {Path(output): report(result), Path(record): json.dumps(result, indent=1)}
    return files.write_all(texts)
