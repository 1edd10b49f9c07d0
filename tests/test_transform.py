import concurrent.futures
import multiprocessing
import os
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CELL = "sky130_fd_sc_hd__dfxtp_2"
NETLIST = TESTS / "fixtures" / "extracted" / f"{CELL}.spice"
CORNER = "tt_025C_1v80"
BOUND_NS = 0.01e-3

pytestmark = pytest.mark.simulation


def clock_to_q(folder, transformed):
    from uglis import bench, cells, config, kit
    from uglis.measure import flop
    from uglis.measure.session import Session
    from uglis.ngspice import Engine

    folder = Path(folder)
    deck = bench.render(CELL, config.corner(CORNER), NETLIST, folder / "decks", transformed=transformed)
    engine = Engine(folder / "engine")
    engine.source(str(deck.path))
    session = Session(engine, deck, kit.read_header(kit.kit("sky130hd"), CORNER), cells.cell(CELL))
    return flop.clock_to_q(session, 0.0531329, 0.0123095)


def in_child(folder, transformed):
    os.environ["OPENBLAS_NUM_THREADS"] = "1"
    os.environ["OMP_NUM_THREADS"] = "1"
    context = multiprocessing.get_context("spawn")
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=context) as pool:
        return pool.submit(clock_to_q, str(folder), transformed).result()


# a listed miss (signoff/pending plan:test:transform-noise): since the clock-to-Q runs move the data with the falling
# clock, rise_transition differs by 0.0146 ps and fall_transition by 0.0115 ps, and the other figures by under 0.01 ps
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="plan:test:transform-noise")
def test_offset_sources_and_length_parameters_change_nothing(tmp_path):
    plain = in_child(tmp_path / "plain", False)
    transformed = in_child(tmp_path / "transformed", True)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert abs(plain[name] - transformed[name]) <= BOUND_NS, (name, plain[name], transformed[name])
