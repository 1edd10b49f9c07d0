import concurrent.futures
import multiprocessing
import os
import re
import subprocess
from pathlib import Path

import jinja2
import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "second_simulation"
CELL = "sky130_fd_sc_hd__dfxtp_2"
NETLIST = TESTS / "fixtures" / "extracted" / f"{CELL}.spice"
CORNER = "tt_025C_1v80"
VDD = 1.8
SLEW = 0.01
LOAD = 0.0005
PUSHOUT = 1.10
MARGIN = 2e-12
LARGE = 1e-9
STOP = 10e-9
CLOCK_EDGES = (0.5e-9, 1.5e-9, 3e-9, 4e-9, 5.5e-9, 6.5e-9, 8e-9)
DATA_EDGES = (2e-9, 4.5e-9)
TEST_CLOCK = 8e-9

pytestmark = pytest.mark.simulation


def engine_figures(folder):
    """Clock-to-Q and setup pushout from the project's engine, run in a child process of its own."""
    from uglis import bench, cells, config, kit
    from uglis.measure import flop
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    folder = Path(folder)
    corner = config.corner(CORNER)
    deck = bench.render(CELL, corner, NETLIST, folder / "decks")
    header = kit.read_header(kit.kit("sky130hd"), CORNER)
    engine = Engine(folder / "engine")
    engine.source(str(deck.path))
    session = Session(engine, deck, header, cells.cell(CELL))
    delay = flop.clock_to_q(session, SLEW, LOAD)
    setup = flop.Constraint(session, "setup", "rise", SLEW, SLEW, LOAD).measure(0.0)
    return delay["cell_rise"] * 1e-9, setup["pushout"] * 1e-9


def pwl(edges, full):
    """Full-swing ramps from low whose 50% crossings fall on `edges`."""
    points = [(0.0, 0.0)]
    level = 0.0
    for moment in edges:
        start = moment - full / 2
        assert start > points[-1][0]
        points += [(start, level), (start + full, VDD - level)]
        level = VDD - level
    points.append((STOP, level))
    return [f"{value:.9e}" for point in points for value in point]


def batch_deck(folder, offset):
    full = SLEW * 1e-9 / 0.6
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined)
    text = template.get_template("setup.sp.j2").render(
        cell=CELL, large=LARGE, offset=offset, pdk_root=os.environ["PDK_ROOT"], netlist=NETLIST, vdd=VDD,
        clock=pwl(CLOCK_EDGES, full), data=pwl(DATA_EDGES + (TEST_CLOCK - offset,), full),
        load=f"{LOAD * 1e-12:.6e}", step="2e-12", stop=f"{STOP:.6e}", half=VDD / 2,
        reference_after=f"{CLOCK_EDGES[2] - 0.1e-9:.6e}", test_after=f"{TEST_CLOCK - 0.1e-9:.6e}",
    )
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "setup.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "setup.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True)


def measured(process):
    output, errors = process.communicate(timeout=120)
    assert process.returncode == 0, errors[-2000:]
    figures = {}
    for name in ("reference", "delay", "q_end"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        figures[name] = float(match.group(1)) if match else None
    assert figures["reference"] is not None and figures["q_end"] is not None, output[-2000:]
    captured = figures["q_end"] > VDD / 2
    assert captured == (figures["delay"] is not None), output[-2000:]
    return figures["reference"], figures["delay"] if captured else None


def test_engine_agrees_with_a_plain_batch_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("OPENBLAS_NUM_THREADS", "1")
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        delay, pushout = pool.submit(engine_figures, str(tmp_path / "project")).result(timeout=300)
    assert 0 < pushout < LARGE / 4

    inside = batch_deck(tmp_path / "inside", pushout + MARGIN)
    outside = batch_deck(tmp_path / "outside", pushout - MARGIN)
    inside_reference, inside_delay = measured(inside)
    outside_reference, outside_delay = measured(outside)

    print(f"clock-to-Q rise: engine {delay * 1e12:.3f} ps, batch deck {inside_reference * 1e12:.3f} ps")
    print(f"setup pushout (rising D): engine {pushout * 1e12:.3f} ps; batch clock-to-Q at +2 ps "
          f"{inside_delay * 1e12:.3f} ps, at -2 ps {outside_delay * 1e12 if outside_delay else float('inf'):.3f} ps, "
          f"limit {PUSHOUT * inside_reference * 1e12:.3f} ps")
    assert abs(delay - inside_reference) <= 1e-12
    assert abs(inside_reference - outside_reference) <= 0.01e-12
    assert inside_delay is not None and inside_delay <= PUSHOUT * inside_reference
    assert outside_delay is None or outside_delay > PUSHOUT * outside_reference


PRESET_CELL = "sky130_fd_sc_hd__dfstp_4"
PRESET_NETLIST = TESTS / "fixtures" / "extracted" / f"{PRESET_CELL}.spice"
PRESET_EDGE = 3e-9
PRESET_STOP = 5e-9


def preset_figures(folder):
    """SET_B to Q of dfstp_4 from the project's engine in each CLK level, D low, in a child process of its own."""
    from uglis import bench, cells, config, kit
    from uglis.measure import asynchronous
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    folder = Path(folder)
    corner = config.corner(CORNER)
    deck = bench.render(PRESET_CELL, corner, PRESET_NETLIST, folder / "decks")
    engine = Engine(folder / "engine")
    engine.source(str(deck.path))
    session = Session(engine, deck, kit.read_header(kit.kit("sky130hd"), CORNER), cells.cell(PRESET_CELL))
    return {level: asynchronous.clear_to_q(session, SLEW, LOAD, ((level, 0),))["cell_rise"] * 1e-9 for level in (0, 1)}


def preset_deck(folder, clock_level):
    full = SLEW * 1e-9 / 0.6
    clock_edges = (0.5e-9,) if clock_level else (0.5e-9, 1.5e-9)
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined)
    preset = [f"{value:.9e}" for value in (0.0, VDD, PRESET_EDGE - full / 2, VDD, PRESET_EDGE + full / 2, 0.0,
                                           PRESET_STOP, 0.0)]
    clock = pwl(clock_edges, full)[:-2] + [f"{PRESET_STOP:.9e}", f"{VDD * clock_level:.9e}"]
    text = template.get_template("preset.sp.j2").render(
        cell=PRESET_CELL, clock_level=clock_level, pdk_root=os.environ["PDK_ROOT"], netlist=PRESET_NETLIST, vdd=VDD,
        clock=clock, preset=preset, load=f"{LOAD * 1e-12:.6e}", step="2e-12", stop=f"{PRESET_STOP:.6e}",
        half=VDD / 2, before=f"{PRESET_EDGE - 0.1e-9:.6e}", after=f"{PRESET_EDGE - 0.1e-9:.6e}",
    )
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "preset.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "preset.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = {}
    for name in ("before", "delay"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)
        assert match, done.stdout[-2000:]
        figures[name] = float(match.group(1))
    assert figures["before"] < 0.1 * VDD
    return figures["delay"]


def test_preset_delay_agrees_with_a_plain_batch_deck_in_both_clock_levels(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        engine = pool.submit(preset_figures, str(tmp_path / "project")).result(timeout=300)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as threads:
        batch = dict(zip((0, 1), threads.map(lambda level: preset_deck(tmp_path / f"clock{level}", level), (0, 1))))
    print(f"SET_B to Q: engine {engine[0] * 1e12:.3f} and {engine[1] * 1e12:.3f} ps, "
          f"batch {batch[0] * 1e12:.3f} and {batch[1] * 1e12:.3f} ps (CLK low, high)")
    for level in (0, 1):
        assert abs(engine[level] - batch[level]) <= 1e-12
    # the written table holds the slower side state, CLK high, by some 56 ps at this point
    assert batch[1] > batch[0] + 20e-12


# the fastest point of two tables that release run AE wrote over 2 ps from the direct runs; the written value there is
# the inside run's offset less the check's 2 ps
SETTLING_POINTS = (
    ("sky130_fd_sc_hd__edfxtp_1", "D", "hold", "rise", "enabled", "open", -78.85e-12),
    ("sky130_fd_sc_hd__sdfxbp_1", "SCD", "setup", "fall", "scan_on", "closed", 265.56e-12),
)


def search_figures(folder, cell, pin, kind, edge, setting_name, history, offset):
    """Clock-to-Q at a large offset and at `offset` from the search's own runs, in a child process of its own."""
    from uglis import bench, cells, config, kit
    from uglis.measure import flop
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    folder = Path(folder)
    corner = config.corner(CORNER)
    deck = bench.render(cell, corner, TESTS / "fixtures" / "extracted" / f"{cell}.spice", folder / "decks")
    engine = Engine(folder / "engine")
    engine.source(str(deck.path))
    session = Session(engine, deck, kit.read_header(kit.kit("sky130hd"), CORNER), cells.cell(cell))
    setting = next(item for item in cells.settings_of(session.cell, pin) if item.name == setting_name)
    measure = flop.Constraint(session, kind, edge, SLEW, SLEW, LOAD, history=history, pin=pin, setting=setting)
    captured, reference = measure.outcome(measure.large_offset(offset))
    assert captured
    captured, delay = measure.outcome(offset)
    assert captured
    return reference, delay


@pytest.mark.parametrize("cell, pin, kind, edge, setting, history, offset", SETTLING_POINTS)
def test_the_search_runs_agree_with_the_direct_run_deck_at_the_fastest_point(
        tmp_path, monkeypatch, cell, pin, kind, edge, setting, history, offset):
    from uglis import cells, config, kit
    from uglis.verify import constraints

    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(max_workers=1, mp_context=context) as pool:
        reference, delay = pool.submit(search_figures, str(tmp_path / "search"), cell, pin, kind, edge, setting,
                                       history, offset).result(timeout=300)

    point = constraints.Point(kind, edge, SLEW, SLEW, pin)
    written = (offset - constraints.MARGIN if kind == "setup" else offset + constraints.MARGIN) * 1e9
    chosen = next(item for item in cells.settings_of(cells.cell(cell), pin) if item.name == setting)
    corner = config.corner(CORNER)
    kit_ = kit.kit("sky130hd")
    text = constraints.render(point, written, corner, kit.read_header(kit_, CORNER), kit_,
                              TESTS / "fixtures" / "extracted" / f"{cell}.spice", cell, chosen)
    plan = constraints.plan_of(cell, point, chosen)
    variants = constraints.variants_of(plan)
    measured = constraints.run_deck(text, tmp_path / "direct", constraints.measurement_names(variants))
    prefix = next(variant.prefix for variant in variants if variant.history == history)
    direct_reference = measured[f"{prefix}_reference_delay"]
    direct_delay = measured[f"{prefix}_inside_delay"]

    print(f"{cell} {pin} {kind} {edge} {setting} {history} at {offset * 1e12:.2f} ps: search reference "
          f"{reference * 1e12:.2f} ps, clock-to-Q {delay * 1e12:.2f} ps; direct runs {direct_reference * 1e12:.2f} ps "
          f"and {direct_delay * 1e12:.2f} ps")
    assert abs(reference - direct_reference) <= 1e-12
    assert abs(delay - direct_delay) <= 1e-12
