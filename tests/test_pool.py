from pathlib import Path

import pytest

from uglis import pool


def constraint_jobs(count, deck="a"):
    return [{"deck": deck, "kind": "constraint", "points": [{"related": 0.01, "constrained": 0.01}]} for _ in range(count)]


def order(jobs):
    return [[jobs[index]["deck"] + str(index) for index in members] for members in pool.by_deck(jobs, range(len(jobs)))]


def test_the_heavier_deck_runs_first_in_both_orders():
    light = constraint_jobs(2, "a")
    heavy = constraint_jobs(3, "b")
    assert [members[0][0] for members in order(light + heavy)] == ["b", "a"]
    assert [members[0][0] for members in order(heavy + light)] == ["b", "a"]


def test_a_deck_runs_its_heaviest_job_first_in_both_orders():
    slow = {"deck": "a", "kind": "constraint", "points": [{"related": 1.5, "constrained": 1.5}]}
    fast = {"deck": "a", "kind": "constraint", "points": [{"related": 0.01, "constrained": 0.01}]}
    assert order([fast, slow]) == [["a1", "a0"]]
    assert order([slow, fast]) == [["a0", "a1"]]


def test_groups_never_mix_decks_and_hold_every_job_once():
    jobs = constraint_jobs(30, "a") + constraint_jobs(5, "b")
    groups = pool.by_deck(jobs, range(len(jobs)))
    assert all(len({jobs[index]["deck"] for index in members}) == 1 for members in groups)
    assert sorted(index for members in groups for index in members) == list(range(len(jobs)))


def test_a_worker_refuses_a_second_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "_worker", {"run_folder": tmp_path, "deck": str(tmp_path / "a.sp"), "engine": None})
    job = {"deck": str(tmp_path / "b.sp"), "cell": "c", "corner": "tt", "sample": "nominal"}
    with pytest.raises(RuntimeError, match="b.sp"):
        pool.engine_for(job)


def test_two_jobs_that_differ_only_in_their_history_have_two_cache_entries(tmp_path):
    from uglis.cache import Cache

    cache = Cache(tmp_path)
    point = {"check": "hold", "edge": "fall", "related": 1.4, "constrained": 1.4, "pushout": -0.344}
    keys = [cache.key("deck", "constraint", [{**point, "history": history}], {"pushout_pct": 10.0})
            for history in ("closed", "open")]
    assert keys[0] != keys[1]
    for key, value in zip(keys, ([{"passfail": -0.35}], [{"passfail": -0.352}])):
        cache.put(key, value)
    assert [cache.get(key) for key in keys] == [[{"passfail": -0.35}], [{"passfail": -0.352}]]


@pytest.mark.simulation
def test_two_decks_on_two_workers_measure_as_one_kept_worker_does(tmp_path):
    from uglis import bench, characterise, config, kit

    root = Path(__file__).resolve().parent.parent
    corner = config.corner("tt_025C_1v80")
    header = kit.header_text(kit.kit("sky130hd").liberty(corner.name))
    netlists = {
        "sky130_fd_sc_hd__dfxtp_2": root / "tests" / "fixtures" / "extracted" / "sky130_fd_sc_hd__dfxtp_2.spice",
        "sky130_fd_sc_hd__inv_1": root / "tests" / "cases" / "verilog" / "sky130_fd_sc_hd__inv_1.spice",
    }
    decks = {cell: bench.render(cell, corner, netlist, tmp_path / "decks") for cell, netlist in netlists.items()}
    inverter = [characterise.job(decks["sky130_fd_sc_hd__inv_1"], header, corner, "leakage", [{"levels": {"A": level}}])
                for level in (0, 1)]
    flop = characterise.job(decks["sky130_fd_sc_hd__dfxtp_2"], header, corner, "leakage",
                            [{"levels": {"CLK": 0, "D": 1, "Q": 1}}])
    together = pool.run([dict(inverter[0]), dict(flop), dict(inverter[1])], 2, tmp_path / "together", tmp_path / "runs")
    alone = pool.run([dict(inverter[1]), dict(inverter[0])], 1, tmp_path / "alone", tmp_path / "alone_runs")
    again = pool.run([dict(inverter[0])], 1, tmp_path / "again", tmp_path / "alone_runs")
    pool.close()
    assert again[0] == alone[1]
    assert len(list((tmp_path / "alone_runs").iterdir())) == 1
    assert [result[0]["leakage"] for result in (together[0], together[2])] == \
        [result[0]["leakage"] for result in (alone[1], alone[0])]
    assert together[0][0]["leakage"] != together[2][0]["leakage"]
    assert together[1][0]["leakage"] > 0
