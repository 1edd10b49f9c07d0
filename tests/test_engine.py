import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from uglis import bench, cells, config, kit
from uglis.measure import flop
from uglis.measure.session import Session
from uglis.measure.waveform import Wave

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
EXTRACTED = TESTS / "fixtures" / "extracted"
CASES = TESTS / "cases" / "engine"
CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
RESULT = "child result: "
CONTEXT = {"cell": CELL, "corner": CORNER, "sample": "mc3", "point": "clock_to_q slew 0.01 load 0.0005"}
MEMORY_BOUND_KB = 5 * 1024


def in_child(function, *arguments, timeout=120):
    """Run one function of this module in a fresh interpreter, which may hold one engine."""
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), str(TESTS), os.environ.get("PYTHONPATH")]))
    code = (
        "import json, sys, test_engine\n"
        f"value = test_engine.{function}(*json.loads(sys.argv[1]))\n"
        f"print({RESULT!r} + json.dumps(value))\n"
    )
    done = subprocess.run(
        [sys.executable, "-c", code, json.dumps([str(item) if isinstance(item, Path) else item for item in arguments])],
        env=environment, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
    )
    assert done.returncode == 0, done.stderr[-4000:]
    lines = [line for line in done.stdout.splitlines() if line.startswith(RESULT)]
    assert lines, done.stdout[-4000:]
    return json.loads(lines[-1][len(RESULT):])


def status(field):
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith(field + ":"):
            return int(line.split()[1])
    raise KeyError(field)


def render(folder, sample="nominal", seed=0):
    corner = config.corner(CORNER)
    return bench.render(CELL, corner, EXTRACTED / f"{CELL}.spice", Path(folder) / "decks", "sky130hd", sample, seed)


def open_session(folder, sample="nominal", seed=None, guard=True):
    from uglis.ngspice import Engine

    deck = render(folder, sample, seed or 0)
    engine = Engine(Path(folder) / "run")
    if guard:
        engine.source(str(deck.path.resolve()), seed=seed, cell=deck.cell, corner=deck.corner, sample=deck.sample)
    else:
        # what a worker without the guard gets: ngspice's own default
        engine.command("unset num_threads")
        engine.command(f"source {deck.path.resolve()}")
    header = kit.read_header(kit.kit("sky130hd"), CORNER)
    return engine, Session(engine, deck, header, cells.cell(deck.cell))


def short_run(engine, vdd, index=0):
    """One capture of a one and then a zero in 3 ns, with fast edges and the least load, as a worker runs it."""
    stop = 3e-9
    clock = Wave(vdd).edge(0.5e-9, 20e-12).edge(1.0e-9, 20e-12).edge(1.5e-9, 20e-12).edge(2.0e-9, 20e-12).edge(2.5e-9, 20e-12)
    data = Wave(vdd).edge(0.8e-9, 20e-12).edge(1.8e-9, 20e-12)
    engine.alter_parameter("vclk", "pwl", clock.values(stop))
    engine.alter_parameter("vd", "pwl", data.values(stop))
    engine.alter("cload_q", 0.0005e-12)
    return engine.transient(10e-12, stop, ["v(q)"], maximum_step=10e-12, point=f"short run {index}")


def first_steps(engine, vdd):
    """A 50 ps transient with the inputs low; ngspice starts its threads, where it starts any, in the first steps."""
    stop = 50e-12
    for source in ("vclk", "vd"):
        engine.alter_parameter(source, "pwl", Wave(vdd).values(stop))
    return engine.transient(1e-12, stop, ["v(q)"], maximum_step=1e-12, point="first steps")


def threads_after_one_run(folder, guard):
    engine, session = open_session(folder, guard=guard)
    # unguarded, a whole short run takes some 40 s on two cores, its threads contending for them
    first_steps(engine, session.vdd)
    return status("Threads")


def resident_over_runs(folder, count, marks):
    engine, session = open_session(folder)
    # the search accuracy keeps a hundred runs inside the test budget
    engine.command("option reltol=1e-3 trtol=1")
    resident = {}
    for index in range(1, count + 1):
        short_run(engine, session.vdd, index)
        if index in marks:
            resident[index] = status("VmRSS")
    return resident


def monte_carlo_draw(folder, seed, hazard):
    engine, session = open_session(folder, "mc0", seed)
    values = {"first": flop.clock_to_q(session, 0.01, 0.0005)}
    if hazard:
        engine.reset()
        values["after reset"] = flop.clock_to_q(session, 0.01, 0.0005)
        engine.command("reset")
        values["after bare reset"] = flop.clock_to_q(session, 0.01, 0.0005)
        engine.draw(12)
        values["seed 12 by reset"] = flop.clock_to_q(session, 0.01, 0.0005)
    return values


def source_fails(folder, deck):
    from uglis.ngspice import Engine, SimulationError

    engine = Engine(Path(folder) / "run")
    try:
        engine.source(deck, **CONTEXT)
    except SimulationError as error:
        return str(error)
    return None


def request_fails(folder, request):
    from uglis.ngspice import Engine, SimulationError

    engine = Engine(Path(folder) / "run")
    engine.source(str(CASES / "rc.sp"), **CONTEXT)
    try:
        if request == "missing vector":
            engine.transient(10e-12, 2e-9, ["v(nosuch)"], point="missing vector")
        elif request == "missing vector beside a real one":
            engine.transient(10e-12, 2e-9, ["v(out)", "v(nosuch)"], point="missing vector")
        elif request == "alter":
            engine.alter("rnosuch", 1e3)
        elif request == "alter parameter":
            engine.alter_parameter("vnosuch", "pwl", [0.0, 0.0, 1e-9, 1.0])
    except SimulationError as error:
        return str(error)
    return None


@pytest.mark.simulation
def test_worker_runs_one_thread(tmp_path):
    threads = in_child("threads_after_one_run", tmp_path, True)
    print(f"threads after one transient, guarded: {threads}")
    assert threads == 1


@pytest.mark.simulation
def test_without_guard_ngspice_starts_threads(tmp_path):
    threads = in_child("threads_after_one_run", tmp_path, False)
    print(f"threads after one transient, num_threads unset: {threads}")
    assert threads > 1


@pytest.mark.simulation
def test_resident_memory_is_flat(tmp_path):
    resident = in_child("resident_over_runs", tmp_path, 100, [1, 10, 100], timeout=180)
    print(f"resident kB after transient 1, 10, 100: {resident['1']}, {resident['10']}, {resident['100']}")
    assert resident["100"] - resident["10"] <= MEMORY_BOUND_KB, f"grew {resident['100'] - resident['10']} kB"


@pytest.fixture(scope="module")
def draw_11(tmp_path_factory):
    return in_child("monte_carlo_draw", tmp_path_factory.mktemp("seed_11"), 11, True)


@pytest.mark.simulation
def test_reset_keeps_the_monte_carlo_draw(draw_11):
    print(f"seed 11 clock-to-Q: {draw_11['first']}")
    print(f"seed 11 after reset: {draw_11['after reset']}")
    assert draw_11["after reset"] == draw_11["first"]


@pytest.fixture(scope="module")
def draw_12(tmp_path_factory):
    return in_child("monte_carlo_draw", tmp_path_factory.mktemp("seed_12"), 12, False)


@pytest.mark.simulation
def test_new_seed_gives_a_new_draw(draw_11, draw_12):
    print(f"seed 12 clock-to-Q: {draw_12['first']}")
    assert draw_12["first"]["cell_rise"] != draw_11["first"]["cell_rise"]
    assert draw_12["first"]["cell_fall"] != draw_11["first"]["cell_fall"]


@pytest.mark.simulation
def test_setseed_and_reset_give_the_draw_of_a_fresh_source(draw_11, draw_12):
    assert draw_11["seed 12 by reset"] == draw_12["first"]


@pytest.mark.simulation
def test_reset_without_setseed_draws_again(draw_11):
    # the hazard: a bare reset evaluates the kit's AGAUSS terms from wherever the generator stands
    print(f"seed 11 after bare reset: {draw_11['after bare reset']}")
    assert draw_11["after bare reset"]["cell_rise"] != draw_11["first"]["cell_rise"]


@pytest.mark.simulation
@pytest.mark.parametrize("deck", ["bad_expression.sp", "truncated_device.sp", "unknown_model.sp", "unknown_subcircuit.sp"])
def test_bad_deck_names_its_context(tmp_path, deck):
    message = in_child("source_fails", tmp_path, CASES / deck)
    assert message is not None, f"{deck} was sourced without an error"
    for name, value in CONTEXT.items():
        assert f"{name} {value}" in message


@pytest.mark.simulation
@pytest.mark.parametrize("bad_request", ["missing vector", "missing vector beside a real one", "alter", "alter parameter"])
def test_bad_request_raises(tmp_path, bad_request):
    message = in_child("request_fails", tmp_path, bad_request)
    assert message is not None, f"{bad_request} did not raise"
    assert f"cell {CELL}" in message
    if "vector" in bad_request:
        assert "point missing vector" in message


@pytest.mark.simulation
def test_deck_key_follows_the_seed(tmp_path):
    first = render(tmp_path / "first", "mc0", 11)
    again = render(tmp_path / "again", "mc0", 11)
    other = render(tmp_path / "other", "mc0", 12)
    assert first.key == again.key
    assert first.key != other.key
    assert first.text.replace("mc_seed=11", "mc_seed=12") == other.text
