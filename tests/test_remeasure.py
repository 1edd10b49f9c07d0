import concurrent.futures
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from uglis import cells, characterise, cli, config, remeasure
from uglis.files import InputError
from uglis.verify.constraints import CheckError

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
NETLIST = TESTS / "fixtures" / "extracted" / f"{CELL}.spice"
PATCH = TESTS / "faults" / "cinv_length.patch"
SCRIPT = Path("tests") / "cases" / "remeasure" / "fastest_setup.py"
INDEX_1 = [0.01, 0.05, 0.5, 1.0, 1.5]
# 0.2 is a grid line here, so the check's point (0.9, 0.2) reads two grid points and not four
INDEX_2 = [0.01, 0.1, 0.2, 0.5, 1.5]
SELECTED = [
    (0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5),
    (0.05, 0.01), (0.05, 0.1), (0.5, 0.01), (0.5, 0.1),
    (0.05, 0.5), (0.05, 1.5), (0.5, 1.5),
    (0.5, 0.2), (1.0, 0.2),
    (1.0, 0.5), (1.0, 1.5), (1.5, 0.5),
]


def grid(value):
    return {"index_1": INDEX_1, "index_2": INDEX_2, "values": [[value(x, y) for y in INDEX_2] for x in INDEX_1]}


def group(kind, edge):
    name = f"{edge}_constraint"
    return {
        "name": f"D:CLK:{kind}_rising:{edge}", "pin": "D", "related_pin": "CLK", "timing_type": f"{kind}_rising",
        "timing_sense": "", "kind": "constraint", "tables": {name: grid(lambda x, y: 0.1 + x / 10 + y / 100)},
        "added": [], "misses": [], "passfail": grid(lambda x, y: 0.08 + x / 10 + y / 100),
        "history": grid(lambda x, y: "open"), "histories": grid(lambda x, y: {"open": {"pushout": 0.1}}),
    }


def write_record(build, groups):
    path = Path(build) / "char" / CELL / f"{CORNER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": CORNER, "groups": groups, "leakage": [{"value": 1.0}]}, indent=1))
    return path


def test_a_table_gives_its_grid_points_and_the_four_around_each_point_between_grid_lines(tmp_path):
    path = write_record(tmp_path, [group("setup", "rise"), group("setup", "fall")])
    found = remeasure.groups_of(characterise.load(tmp_path, CELL, CORNER), path, CELL, "setup_rise")
    assert list(found) == ["setup_rise"]
    entry, table = found["setup_rise"]
    assert (entry["timing_type"], table) == ("setup_rising", "rise_constraint")
    chosen = remeasure.selected(entry["tables"][table])
    assert chosen == SELECTED
    assert (0.01, 0.01) in chosen
    assert {(0.05, 0.01), (0.05, 0.1), (0.5, 0.01), (0.5, 0.1)} <= set(chosen)
    assert (0.05, 0.2) not in chosen and (1.0, 1.0) not in chosen


def test_an_unknown_table_fails_by_name(tmp_path):
    write_record(tmp_path, [group("setup", "rise")])
    with pytest.raises(CheckError, match="no table setup_up"):
        remeasure.remeasure(tmp_path, config.corner(CORNER), CELL, "setup_rise,setup_up", 1)


def test_a_table_the_record_lacks_fails_by_name(tmp_path):
    path = write_record(tmp_path, [group("setup", "rise")])
    with pytest.raises(InputError, match=f"{path}: 0 groups hold the table setup_fall"):
        remeasure.remeasure(tmp_path, config.corner(CORNER), CELL, "setup_rise,setup_fall", 1)


def test_a_missing_record_fails_by_name(tmp_path):
    with pytest.raises(FileNotFoundError, match=f"{tmp_path / 'char' / CELL / CORNER}.json: no characterisation record"):
        remeasure.remeasure(tmp_path, config.corner(CORNER), CELL, "setup_rise", 1)


@pytest.mark.parametrize("record, tables, named", [
    (False, "setup_rise", "char/sky130_fd_sc_hd__dfxtp_2/tt_025C_1v80.json: no characterisation record"),
    (True, "setup_up", "no table setup_up"),
    (True, "setup_fall", "0 groups hold the table setup_fall"),
])
def test_the_command_fails_by_name_before_any_run(tmp_path, capsys, record, tables, named):
    (tmp_path / "extracted").mkdir()
    shutil.copy(NETLIST, tmp_path / "extracted")
    if record:
        write_record(tmp_path, [group("setup", "rise")])
    status = cli.main(["--build", str(tmp_path), "remeasure", "--corner", CORNER, "--tables", tables])
    error = capsys.readouterr().err
    assert status == 2 and named in error
    assert not (tmp_path / "runs").exists() and not (tmp_path / "lib").exists()


class Measured:
    """Characterisation with its searches replaced: each point's figure lies 1 ps above the centre it was given."""

    requests = []

    def __init__(self, cell_names, corners, build, workers, kit_name="sky130hd"):
        cell = cells.cell(cell_names[0])
        planned = [characterise.Group(f"D:CLK:setup_rising:{edge}", "D", "CLK", "setup_rising", "", "constraint",
                                      [f"{edge}_constraint"], [], [], characterise.CONSTRAINT_BOUND,
                                      characterise.constraint_point(cell, "D", "setup", edge)) for edge in ("rise", "fall")]
        self.items = [(cell, corners[0], None, "header", "deck", planned)]

    def measure(self, requests, label):
        Measured.requests += requests
        return [(request[5], [{"pushout": point["centre"] + 0.001, "passfail": point["centre"] - 0.02, "history": "closed",
                               "histories": {"closed": {"pushout": point["centre"] + 0.001}}, "reference": 0.3}])
                for request in requests for point in request[4]]


def test_new_figures_replace_the_selected_entries_and_keep_every_other(tmp_path, monkeypatch):
    groups = [group("setup", "rise"), group("setup", "fall"), group("hold", "rise")]
    path = write_record(tmp_path, groups)
    monkeypatch.setattr(characterise, "Characterisation", Measured)
    Measured.requests = []
    written = json.loads(remeasure.remeasure(tmp_path, config.corner(CORNER), CELL, "setup_fall", 1)[path])
    assert [request[4][0]["passfail"] for request in Measured.requests] == [True] * len(SELECTED)
    assert all(request[4][0]["histories"] == ["closed", "open"] for request in Measured.requests)
    old = json.loads(path.read_text())
    assert {key: value for key, value in written.items() if key != "groups"} == {
        key: value for key, value in old.items() if key != "groups"}
    assert [written["groups"][0], written["groups"][2]] == [old["groups"][0], old["groups"][2]]
    new, before = written["groups"][1], old["groups"][1]
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            value = before["tables"]["fall_constraint"]["values"][i][j]
            if (x, y) in SELECTED:
                assert new["tables"]["fall_constraint"]["values"][i][j] == pytest.approx(value + 0.001)
                assert new["passfail"]["values"][i][j] == pytest.approx(value - 0.02)
                assert new["history"]["values"][i][j] == "closed"
                assert new["histories"]["values"][i][j] == {"closed": {"pushout": pytest.approx(value + 0.001)}}
            else:
                for key in ("passfail", "history", "histories"):
                    assert new[key]["values"][i][j] == before[key]["values"][i][j]
                assert new["tables"]["fall_constraint"]["values"][i][j] == value


def fastest_setup(tree, folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(NETLIST), str(folder)], cwd=tree, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.splitlines()[-1])


@pytest.mark.simulation
def test_the_doubled_cinv_length_moves_the_fastest_setup_past_the_check_bound(tmp_path):
    patched = tmp_path / "patched"
    shutil.copytree(ROOT, patched, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info",
                                                                 ".pytest_cache"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=patched, check=True,
                   capture_output=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as threads:
        clean, moved = threads.map(fastest_setup, (ROOT, patched), (tmp_path / "clean_work", tmp_path / "patched_work"))
    for edge in ("rise", "fall"):
        print(f"setup {edge} at (0.01 ns, 0.01 ns): clean {clean[edge]['pushout'] * 1e3:.2f} ps "
              f"({clean[edge]['history']}), patched {moved[edge]['pushout'] * 1e3:.2f} ps ({moved[edge]['history']})")
        assert abs(moved[edge]["pushout"] - clean[edge]["pushout"]) > 0.002


@pytest.mark.parametrize("value, expected", [(0.005, [0.01, 0.05]), (2.0, [1.0, 1.5]), (1.2, [1.0, 1.5]), (0.5, [0.5])],
                         ids=["below the index", "past the index", "last interval", "on a grid line"])
def test_the_points_around_a_value_are_those_that_interpolation_reads(value, expected):
    assert remeasure.around(value, INDEX_1) == expected
