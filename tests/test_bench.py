import shutil
from pathlib import Path

import pytest

from uglis import bench, config, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "bench"
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
DFXTP = "sky130_fd_sc_hd__dfxtp_2"


def test_read_netlist_of_the_extracted_flop():
    subcircuit = bench.read_netlist(EXTRACTED / f"{DFXTP}.spice", DFXTP)
    assert subcircuit.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert sum(line.startswith("X") for line in subcircuit.lines) == 26
    assert all(line[0] in "XC" for line in subcircuit.lines)


@pytest.mark.parametrize(
    "case, message",
    [
        ("unknown_device", "unknown device line: R0"),
        ("garbled_model", "unknown device line: X0"),
        ("short_device", "unknown device line: X0"),
        ("outside_line", "line outside the subcircuit"),
        ("no_subcircuit", "no .subckt"),
    ],
)
def test_read_netlist_refuses_a_bad_netlist(case, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_netlist(CASES / f"{case}.spice", case)


def test_read_netlist_of_another_cell_raises():
    with pytest.raises(bench.BenchError, match="is not"):
        bench.read_netlist(CASES / "inverter.spice", "sky130_fd_sc_hd__inv_1")


def test_read_netlist_of_a_missing_file_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="no extracted netlist"):
        bench.read_netlist(tmp_path / "missing.spice", "missing")


def test_transform_one_offset_per_device_one_length_per_gate_net():
    subcircuit = bench.read_netlist(CASES / "inverter.spice", "inverter")
    lines, parameters = bench.transform(subcircuit)
    assert parameters == [("offset_x0", "0"), ("offset_x1", "0"), ("length_a", "0.15")]
    assert lines == [
        "voffset_x0 A x0_gate dc {offset_x0}",
        "X0 Y x0_gate VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l={length_a}",
        "voffset_x1 x1_gate A dc {offset_x1}",
        "X1 Y x1_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l={length_a}",
        "Cw0 A VGND 1.946e-17",
    ]


def test_transform_two_gate_nets_keep_their_own_lengths():
    subcircuit = bench.read_netlist(CASES / "two_gates.spice", "two_gates")
    _, parameters = bench.transform(subcircuit)
    assert parameters == [("offset_x0", "0"), ("offset_x1", "0"), ("length_a", "0.15"), ("length_b", "0.18")]


def test_transform_one_gate_net_with_two_lengths_raises():
    subcircuit = bench.read_netlist(CASES / "mixed_lengths.spice", "mixed_lengths")
    with pytest.raises(bench.BenchError, match="gate net A drives devices of different lengths"):
        bench.transform(subcircuit)


def test_transform_of_the_extracted_flop():
    subcircuit = bench.read_netlist(EXTRACTED / f"{DFXTP}.spice", DFXTP)
    lines, parameters = bench.transform(subcircuit)
    devices = [line for line in subcircuit.lines if line.startswith("X")]
    gates = {line.split()[2] for line in devices}
    offsets = [name for name, _ in parameters if name.startswith("offset_")]
    lengths = [name for name, _ in parameters if name.startswith("length_")]
    assert len(offsets) == len(set(offsets)) == 26
    assert sorted(lengths) == sorted("length_" + gate.lower() for gate in gates)
    assert sum(line.startswith("voffset_") for line in lines) == 26
    assert len(lines) == len(subcircuit.lines) + 26


def test_device_line_without_a_length_raises_bench_error():
    with pytest.raises(bench.BenchError, match="X0"):
        bench.transform(bench.read_netlist(CASES / "no_length.spice", "no_length"))


@pytest.fixture
def copied_tree(tmp_path, monkeypatch):
    for entry in bench.SOURCES + ("uglis/kit.py", "uglis/cells.py"):
        source = ROOT / entry
        target = tmp_path / entry
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, target)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    bench.source_hash.cache_clear()
    yield tmp_path
    bench.source_hash.cache_clear()


def changed_hash(tree, entry):
    before = bench.source_hash()
    path = tree / entry
    path.write_text(path.read_text() + "\n# corrected\n")
    bench.source_hash.cache_clear()
    return before, bench.source_hash()


def test_source_hash_is_stable(copied_tree):
    first = bench.source_hash()
    bench.source_hash.cache_clear()
    assert bench.source_hash() == first


@pytest.mark.parametrize(
    "entry", ["uglis/measure/flop.py", "uglis/measure/waveform.py", "uglis/ngspice.py", "uglis/bench.py", "decks/cell.sp.j2",
               "decks/threshold.sp.j2"]
)
def test_source_hash_changes_with_a_measurement_source(copied_tree, entry):
    before, after = changed_hash(copied_tree, entry)
    assert before != after


def test_source_hash_ignores_the_direct_run_deck(copied_tree):
    shutil.copy2(ROOT / "decks" / "direct_constraint.sp.j2", copied_tree / "decks" / "direct_constraint.sp.j2")
    before, after = changed_hash(copied_tree, "decks/direct_constraint.sp.j2")
    assert before == after


def test_source_hash_changes_with_a_new_measurement_file(copied_tree):
    before = bench.source_hash()
    (copied_tree / "uglis" / "measure" / "extra.py").write_text("LIMIT = 1\n")
    bench.source_hash.cache_clear()
    assert bench.source_hash() != before


def test_source_hash_ignores_compiled_files(copied_tree):
    before = bench.source_hash()
    folder = copied_tree / "uglis" / "measure" / "__pycache__"
    folder.mkdir(exist_ok=True)
    (folder / "flop.cpython-311.pyc").write_bytes(b"\x00compiled")
    bench.source_hash.cache_clear()
    assert bench.source_hash() == before


def test_source_hash_changes_with_the_header_arithmetic(copied_tree):
    before, after = changed_hash(copied_tree, "uglis/kit.py")
    assert before != after


def test_source_hash_changes_with_the_cell_pins(copied_tree):
    before, after = changed_hash(copied_tree, "uglis/cells.py")
    assert before != after


def test_render_deck_of_the_extracted_flop(tmp_path):
    corner = config.corner("tt_025C_1v80")
    deck = bench.render(DFXTP, corner, EXTRACTED / f"{DFXTP}.spice", tmp_path, settings="a")
    assert deck.path == tmp_path / f"{DFXTP}.tt_025C_1v80.nominal.sp"
    assert deck.path.read_text() == deck.text
    assert (deck.inputs, deck.outputs, deck.vdd) == (["CLK", "D"], ["Q"], 1.8)
    lines = deck.text.splitlines()
    assert f'.lib "{kit.kit("sky130hd").models}" tt' in lines
    assert ".temp 25.0" in lines
    assert f".options {bench.OPTIONS}" in lines
    assert ".param offset_x0=0" in lines and ".param length_a_27_47=0.15" in lines
    assert f"xdut clk d vgnd vgnd vpwr vpwr q {DFXTP}" in lines
    assert "cload_q q 0 1e-15" in lines
    assert "vclk clk 0 pwl(0 0 1 0)" in lines and "vd d 0 pwl(0 0 1 0)" in lines
    again = bench.render(DFXTP, corner, EXTRACTED / f"{DFXTP}.spice", tmp_path, settings="a")
    other = bench.render(DFXTP, corner, EXTRACTED / f"{DFXTP}.spice", tmp_path, settings="b")
    assert again.key == deck.key != other.key


def test_render_plain_deck_keeps_the_netlist(tmp_path):
    corner = config.corner("tt_025C_1v80")
    deck = bench.render(DFXTP, corner, EXTRACTED / f"{DFXTP}.spice", tmp_path, transformed=False)
    assert deck.path.name.endswith(".plain.sp")
    assert "voffset_" not in deck.text and ".param offset_" not in deck.text
    assert "X22 a_466_413 a_27_47 a_381_47 VNB sky130_fd_pr__special_nfet_01v8" in deck.text


def test_render_with_an_unknown_kit_raises(tmp_path):
    corner = config.corner("tt_025C_1v80")
    with pytest.raises(kit.KitError, match="nokit"):
        bench.render(DFXTP, corner, EXTRACTED / f"{DFXTP}.spice", tmp_path, kit_name="nokit")
