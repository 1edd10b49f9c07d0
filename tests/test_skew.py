import re
from pathlib import Path

import pytest

from uglis import corner_models, kit, skew
from uglis.bench import Deck
from uglis.corner_models import ModelError
from uglis.skew import SkewError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "skew"
CELL = "sky130_fd_sc_hd__dfxtp_2"
NETLIST = TESTS / "fixtures" / "extracted" / f"{CELL}.spice"
LIBRARY = kit.kit("sky130hd").models


def entry(label, case, value, check="setup", edge="rise", point="fastest", cell=CELL):
    section = {value: key for key, value in skew.KIT_LABELS.items()}[label]
    return {"cell": cell, "section": section, "label": label, "case": case, "check": check, "edge": edge,
            "point": point, "related": 0.01, "constrained": 0.01, "value": value, "pushout": value,
            "passfail": value - 0.01, "history": "closed"}


def drives(tt=(185e-6, 85e-6), **others):
    found = {"tt": {"nmos": tt[0], "pmos": tt[1]}}
    for section, (nmos, pmos) in others.items():
        found[section] = {"nmos": nmos, "pmos": pmos}
    return found


@pytest.mark.parametrize("values", [(0.105, 0.120), (0.120, 0.105)], ids=["greater last", "greater first"])
def test_the_worst_setup_is_the_greatest(values):
    members = [entry("SS", "corner", values[0]), entry("SS", "skew1", values[1])]
    assert skew.worst(members)["value"] == 0.120


@pytest.mark.parametrize("values", [(-0.0124, 0.0058), (0.0058, -0.0124), (-0.0431, -0.0124), (-0.0124, -0.0431)],
                         ids=["positive last", "positive first", "less negative last", "less negative first"])
def test_the_worst_hold_is_the_greatest_negative_values_included(values):
    members = [entry("FF", "corner", values[0], "hold"), entry("FF", "skew2", values[1], "hold")]
    assert skew.worst(members)["value"] == max(values)


@pytest.mark.parametrize("value", [None, float("nan"), "0.1"], ids=["missing", "not finite", "text"])
def test_a_worst_of_a_garbled_value_fails(value):
    members = [entry("SS", "corner", 0.1), entry("SS", "skew1", 0.1)]
    members[1]["value"] = value
    with pytest.raises(SkewError, match=r"SS\(Skew 1\)"):
        skew.worst(members)


def test_a_worst_of_nothing_fails():
    with pytest.raises(SkewError, match="no entry"):
        skew.worst([])


def test_a_ratio_divides_by_the_magnitude_of_a_negative_worst():
    assert skew.ratio(-0.0431, -0.0212, "hold rise") == pytest.approx(-2.033, abs=1e-3)
    assert skew.ratio(0.0058, -0.0086, "hold fall") == pytest.approx(0.674, abs=1e-3)


@pytest.mark.parametrize("worst", [0.0, 0.99e-4, -0.99e-4], ids=["zero", "just inside above", "just inside below"])
def test_a_worst_global_value_at_zero_fails_by_name(worst):
    with pytest.raises(SkewError, match="hold fall: the worst global corner's value"):
        skew.ratio(0.01, worst, "hold fall")


@pytest.mark.parametrize("worst", [1.01e-4, -1.01e-4], ids=["just past above", "just past below"])
def test_a_worst_global_value_just_past_the_resolution_divides(worst):
    assert skew.ratio(1.01e-4, worst, "hold fall") == pytest.approx(1.0)


@pytest.mark.parametrize("worst", [None, float("inf")], ids=["missing", "infinite"])
def test_a_garbled_worst_global_value_fails(worst):
    with pytest.raises(SkewError, match="not a number"):
        skew.ratio(0.01, worst, "setup rise")


@pytest.mark.parametrize("share, letter", [(0.0099, "T"), (0.0101, "F"), (-0.0099, "T"), (-0.0101, "S")],
                         ids=["inside above", "just past above", "inside below", "just past below"])
def test_a_drive_letter_against_tt(share, letter):
    assert skew.letter(185e-6 * (1 + share), 185e-6, "nmos") == letter


def test_the_labels_name_the_nmos_first():
    labels = skew.corner_labels(drives(sf=(214e-6, 68.5e-6), fs=(157e-6, 105e-6)))
    assert labels == {"tt": "TT", "sf": "FS", "fs": "SF"}


def test_a_label_that_contradicts_the_drive_fails():
    measured = drives(sf=(214e-6, 68.5e-6), fs=(157e-6, 105e-6))
    with pytest.raises(SkewError, match="section sf is taken as SF, but it drives as FS"):
        skew.checked_labels(measured, {"tt": "TT", "sf": "SF", "fs": "FS"})


@pytest.mark.parametrize("measured, message", [
    ({"sf": {"nmos": 214e-6, "pmos": 68.5e-6}}, "no drive at tt"),
    (drives(sf=(0.0, 68.5e-6)), "sf nmos drive 0.0 is not a positive current"),
    (drives(tt=(185e-6, None)), "pmos drive"),
], ids=["no tt", "zero drive", "missing drive"])
def test_garbled_drives_fail(measured, message):
    with pytest.raises(SkewError, match=message):
        skew.corner_labels(measured)


def test_a_section_without_a_drive_fails():
    with pytest.raises(SkewError, match="no drive of section fs"):
        skew.checked_labels(drives(sf=(214e-6, 68.5e-6)), {"tt": "TT", "sf": "FS", "fs": "SF"})


def test_the_nfet_variant_renames_every_corner_term_it_reads():
    text = corner_models.variant_text(LIBRARY, ["sky130_fd_pr__nfet_01v8"], "ff")
    body = text[text.index(".subckt"):]
    read = set(re.findall(r"\bsw_\w+", corner_models.live_lines(body)))
    renamed = {name.removesuffix("__ff") for name in read if name.endswith("__ff")}
    assert renamed == {"sw_vth0_sky130_fd_pr__nfet_01v8", "sw_polycd", "sw_activecd", "sw_nsd_pw_cj",
                       "sw_func_nsd_pw_cj", "sw_func_tox_lv_ratio"}
    assert read - {name + "__ff" for name in renamed} == {"sw_mm_vth0_sky130_fd_pr__nfet_01v8",
                                                          "sw_vth0_sky130_fd_pr__nfet_01v8_mc"}
    assert ".param sw_vth0_sky130_fd_pr__nfet_01v8__ff = {0.0+corner_factor*-0.015}" in text
    assert re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8__ff\s", text, re.MULTILINE)
    assert re.search(r"^\s*\.ends sky130_fd_pr__nfet_01v8__ff$", text, re.MULTILINE)


def test_a_term_that_several_models_read_is_set_once():
    text = corner_models.variant_text(LIBRARY, ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                                "sky130_fd_pr__special_nfet_01v8"], "ss")
    names = re.findall(r"^\.param (\w+) =", text, re.MULTILINE)
    assert len(names) == len(set(names))
    assert "sw_polycd__ss" in names
    assert re.search(r"^\.subckt\s+sky130_fd_pr__special_nfet_01v8__ss\s", text, re.MULTILINE)


def test_a_device_kind_the_other_corner_does_not_hold_fails_by_name():
    with pytest.raises(ModelError, match="no device model sky130_fd_pr__nfet_nokit in the ff files"):
        corner_models.variant_text(LIBRARY, ["sky130_fd_pr__nfet_nokit"], "ff")


def test_an_unknown_process_fails_by_name():
    with pytest.raises(ModelError, match="no process corner nokit"):
        corner_models.variant_text(LIBRARY, ["sky130_fd_pr__nfet_01v8"], "nokit")


def fake_deck(tmp_path):
    text = (CASES / "deck.sp").read_text()
    return Deck(CELL, "ss_025C_1v80", "nominal", tmp_path / "deck.sp", text, "base", 1.8, ["CLK", "D"], ["Q"])


def test_a_skewed_deck_moves_only_its_devices_to_the_variants(tmp_path):
    variants = {"fast": tmp_path / "ff.spice", "slow": tmp_path / "ss.spice"}
    for path in variants.values():
        path.write_text("* variant\n")
    deck = skew.skew_deck(fake_deck(tmp_path), {"X25": "fast", "X21": "fast"}, variants, "skew1", tmp_path / "decks")
    lines = deck.text.splitlines()
    assert lines[lines.index(next(line for line in lines if line.startswith(".lib "))) + 1] == \
        f'.include "{variants["fast"].resolve()}"'
    assert not any("ss.spice" in line for line in lines)
    assert next(line for line in lines if line.startswith("X25 ")).split()[5] == "sky130_fd_pr__nfet_01v8__ff"
    assert next(line for line in lines if line.startswith("X21 ")).split()[5] == "sky130_fd_pr__pfet_01v8_hvt__ff"
    assert next(line for line in lines if line.startswith("X4 ")).split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert deck.key != "base" and deck.sample == "skew1"
    other = skew.skew_deck(fake_deck(tmp_path), {"X25": "slow", "X21": "slow"}, variants, "skew2", tmp_path / "decks")
    assert other.key != deck.key


@pytest.mark.parametrize("devices, message", [({"X99": "fast"}, "no device X99"), ({"X25": "quick"}, "no speed quick")],
                         ids=["unknown device", "unknown speed"])
def test_a_skew_of_an_unknown_device_or_speed_fails(tmp_path, devices, message):
    with pytest.raises(SkewError, match=message):
        skew.skew_deck(fake_deck(tmp_path), devices, {"fast": tmp_path / "ff.spice"}, "case", tmp_path / "decks")


def test_the_cases_of_the_step_1_groups():
    from uglis import graph

    groups = graph.find_groups(graph.read_subckt(NETLIST, CELL))
    assert skew.skewed(groups, "skew1") == {"X25": "fast", "X21": "fast"}
    assert skew.skewed(groups, "skew2") == {"X25": "slow", "X21": "slow"}
    assert skew.skewed(groups, "path_a_fast") == {"X22": "fast", "X10": "fast"}
    assert skew.skewed(groups, "path_b_slow") == {"X18": "slow", "X3": "slow"}
    assert skew.skewed(groups, "corner") == {}
    with pytest.raises(SkewError, match="no skew case path_c_fast"):
        skew.skewed(groups, "path_c_fast")


def test_the_table_rows_hold_every_global_corner_for_both_checks():
    cases = skew.selected_cases("tables")
    assert len(cases) == 15
    assert all(cases[(label, "corner")] == ("setup", "hold") for label in ("TT", "SS", "FF", "SF", "FS"))
    assert cases[("SS", "skew1")] == ("setup",) and cases[("FF", "skew2")] == ("hold",)
    assert len(skew.selected_cases("matrix")) == 35
    with pytest.raises(SkewError, match="no row set rows"):
        skew.selected_cases("rows")


def table_entries(check, rise, fall):
    members = []
    for (label, case), (rise_value, fall_value) in zip(skew.TABLE_ROWS[check], zip(rise, fall)):
        members += [entry(label, case, rise_value, check, "rise"), entry(label, case, fall_value, check, "fall")]
    return members


def globals_of(check, values):
    return [entry(label, "corner", value, check, edge) for label, value in values.items() for edge in ("rise", "fall")]


def test_the_hold_table_divides_by_the_worst_global_and_marks_the_worst_row():
    rise = (-0.0437, -0.0216, -0.0124, -0.0420, -0.0189, -0.0212, -0.0108, -0.0442)
    fall = (-0.0086, -0.0292, 0.0058, -0.0423, -0.0255, -0.0766, -0.0558, -0.0773)
    members = table_entries("hold", rise, fall) + globals_of("hold", {"TT": -0.0315, "SS": -0.0502})
    lines = skew.table_lines(members, CELL, "fastest", "hold")
    assert lines[0].startswith("hold (rows of Table 2)")
    row = next(line for line in lines if line.startswith("FF(Skew 2) "))
    assert row.split()[3:] == ["-12.40", "-0.58", "5.80", "0.67*"]
    assert "fall: worst global corner SF (kit fs) -8.60 ps; worst row FF(Skew 2) 5.80 ps, 0.67 of its magnitude" in lines
    assert next(line for line in lines if line.startswith("FS(Skew 2) ")).split()[4] == "-0.51*"


def test_a_table_without_a_global_corner_fails():
    members = table_entries("setup", [0.1] * 8, [0.1] * 8)
    with pytest.raises(SkewError, match="no global corner FF, TT"):
        skew.table_lines(members, CELL, "fastest", "setup")


def test_a_table_without_one_of_its_rows_fails():
    members = table_entries("setup", [0.1] * 8, [0.1] * 8) + globals_of("setup", {"TT": 0.07, "FF": 0.05})
    members = [member for member in members if not (member["case"] == "path_b_fast" and member["edge"] == "fall")]
    with pytest.raises(SkewError, match="0 figures of SS path_b_fast"):
        skew.table_lines(members, CELL, "fastest", "setup")


@pytest.mark.simulation
def test_the_drives_of_tt_sf_and_fs_earn_their_labels(tmp_path):
    decks = [(section, section, skew.render_drive(section, tmp_path / "decks")) for section in ("tt", "sf", "fs")]
    measured = skew.measure_drives(decks, tmp_path, 3)
    assert skew.checked_labels(measured, {"tt": "TT", "sf": "FS", "fs": "SF"}) == {"tt": "TT", "sf": "FS", "fs": "SF"}
    # the currents of the architecture's Skew analysis section
    for section, kind, current in (("tt", "nmos", 185e-6), ("sf", "nmos", 214e-6), ("tt", "pmos", 85.2e-6),
                                   ("sf", "pmos", 68.5e-6)):
        assert measured[section][kind] == pytest.approx(current, rel=0.005)


@pytest.mark.simulation
def test_every_device_made_ff_inside_tt_gives_the_ff_corner(tmp_path):
    import json

    from uglis import bench, characterise, graph, pool

    header_text = kit.header_text(kit.kit("sky130hd").liberty(skew.REFERENCE.name))
    settings = json.dumps(characterise.SETTINGS, sort_keys=True)
    devices = {device.name: "fast" for device in graph.read_subckt(NETLIST, CELL).devices}
    models = {device.model for device in graph.read_subckt(NETLIST, CELL).devices}
    variants = skew.variant_files(models, tmp_path / "models")
    inside = skew.skew_deck(bench.render(CELL, skew.REFERENCE, NETLIST, tmp_path / "decks", settings=settings), devices,
                            variants, "every_fast", tmp_path / "decks")
    corner = skew.study_corner("ff")
    own = bench.render(CELL, corner, NETLIST, tmp_path / "decks", settings=settings)
    points = {"clock_to_q": {"slew": 0.01, "load": 0.0005},
              "constraint": {"check": "setup", "edge": "rise", "histories": ["closed", "open"], "related": 0.01,
                             "constrained": 0.01}}
    jobs = [characterise.job(deck, header_text, place, kind, [point]) for deck, place in ((inside, skew.REFERENCE),
                                                                                          (own, corner))
            for kind, point in points.items()]
    found = pool.run(jobs, 2, tmp_path / "cache", tmp_path / "runs", "every device fast", by_process=True)
    (inside_delay,), (inside_setup,), (own_delay,), (own_setup,) = found
    for name in ("cell_rise", "cell_fall"):
        assert inside_delay[name] == pytest.approx(own_delay[name], abs=1e-4)
    assert inside_setup["pushout"] == pytest.approx(own_setup["pushout"], abs=1e-4)
    assert inside_setup["passfail"] == pytest.approx(own_setup["passfail"], abs=1e-4)
    # against tt the figures move by far more than the bound
    assert own_setup["pushout"] < 0.0724 - 0.005


@pytest.mark.parametrize("words, message", [(["--rows", "nokit"], "invalid choice"), (["--workers", "0"], "whole number"),
                                            (["--cells", "sky130_fd_sc_hd__inv_1"], "is not among")],
                         ids=["unknown rows", "no workers", "a combinational cell"])
def test_a_bad_setting_of_the_skew_study_is_one_line(capsys, words, message):
    from uglis import cli

    with pytest.raises(SystemExit) as stop:
        cli.main(["skew"] + words)
    assert stop.value.code not in (0, None)
    captured = capsys.readouterr()
    assert message in captured.err + str(stop.value.code)


def all_columns(values):
    members = []
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for label in ("TT", "SS", "FF", "SF", "FS"):
                members.append(entry(label, "corner", values.get((label, "corner"), -0.05), check, edge))
            for (label, case), value in values.items():
                if case != "corner":
                    members.append(entry(label, case, value, check, edge))
    return members


@pytest.mark.parametrize("values, global_name, worst_name", [
    ({("SS", "corner"): 0.105, ("FS", "corner"): 0.104, ("SS", "skew1"): 0.120, ("SF", "skew2"): 0.010}, "SS (ss)",
     "SS(Skew 1)"),
    ({("SS", "corner"): 0.104, ("FS", "corner"): 0.105, ("SS", "skew1"): 0.010, ("SF", "skew2"): 0.120}, "FS (sf)",
     "SF(Skew 2)"),
], ids=["first greater", "second greater"])
def test_the_summary_names_the_worst_global_and_the_worst_case(values, global_name, worst_name):
    lines = skew.summary_lines(all_columns(values))
    row = next(line for line in lines if "setup rise" in line)
    assert global_name in row and worst_name in row
    assert row.split()[-1] == "1.14"


def test_the_matrix_marks_the_worst_case_of_each_column_and_leaves_unmeasured_ones_blank():
    members = all_columns({("SS", "corner"): 0.105, ("SS", "skew1"): 0.120})
    members = [member for member in members if not (member["case"] == "skew1" and member["check"] == "hold")]
    lines = skew.matrix_lines(members, CELL, "fastest")
    row = next(line for line in lines if line.startswith("SS(Skew 1) "))
    assert row.split()[3:6] == ["120.00", "1.14*", "110.00"]
    assert row.split()[-2:] == ["-", "-"]
