from pathlib import Path

import pytest

from uglis import cli
from uglis.graph import GraphError, build_graph, find_groups, format_groups, main, read_subckt

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CASES = Path(__file__).parent / "cases" / "graph"

# cell: clock, data side, storage, path A (nmos from, pmos from), path B (nmos from, pmos from)
EXPECTED = {
    "dfxtp_2": ("CLK", "a_381_47", "a_466_413", ("a_381_47", "a_381_47"), ("a_592_47", "a_561_413")),
    "dfrtp_1": ("CLK", "a_448_47", "a_543_47", ("a_448_47", "a_448_47"), ("a_639_47", "a_651_413")),
    "dfstp_4": ("CLK", "a_381_47", "a_476_47", ("a_381_47", "a_381_47"), ("a_586_47", "a_562_413")),
    "sdfxbp_1": ("CLK", "a_556_369", "a_930_413", ("a_556_369", "a_556_369"), ("a_1027_47", "a_1023_413")),
    "edfxtp_1": ("CLK", "a_299_47", "a_986_413", ("a_299_47", "a_299_47"), ("a_1101_47", "a_1077_413")),
    "dlxtn_1": ("GATE_N", "a_299_47", "a_560_47", ("a_465_47", "a_465_369"), ("a_650_47", "a_644_413")),
}


def shape(groups, names):
    return {(groups.devices[name].polarity, groups.devices[name].gate, frozenset(groups.devices[name].channel))
            for name in names}


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_extracted_cell_groups(cell):
    clock, data_side, storage, path_a, path_b = EXPECTED[cell]
    a, b = "a_27_47", "a_193_47"
    subckt = read_subckt(EXTRACTED / f"sky130_fd_sc_hd__{cell}.spice")
    groups = find_groups(subckt)

    assert groups.cell == f"sky130_fd_sc_hd__{cell}"
    assert (groups.nets.clock, groups.nets.cinv_a_out, groups.nets.cinv_b_out) == (clock, a, b)
    assert (groups.nets.data_side, groups.nets.storage) == (data_side, storage)

    assert shape(groups, groups.cinv_a) == {("nmos", clock, frozenset({"VGND", a})),
                                            ("pmos", clock, frozenset({"VPWR", a}))}
    assert shape(groups, groups.cinv_b) == {("nmos", a, frozenset({"VGND", b})),
                                            ("pmos", a, frozenset({"VPWR", b}))}
    assert shape(groups, groups.path_a) == {("nmos", a, frozenset({path_a[0], storage})),
                                            ("pmos", b, frozenset({path_a[1], storage}))}
    assert shape(groups, groups.path_b) == {("nmos", b, frozenset({path_b[0], storage})),
                                            ("pmos", a, frozenset({path_b[1], storage}))}

    assert [groups.devices[name].polarity for name in groups.path_a] == ["nmos", "pmos"]
    assert list(groups.skew1()) == list(groups.skew2()) == [groups.cinv_a[0], groups.cinv_b[1]]
    assert set(groups.skew1().values()) == {"fast"} and set(groups.skew2().values()) == {"slow"}


# cell: nmos and pmos of Cinv A, Cinv B, path A, path B
NAMES = {
    "dfxtp_2": (("X25", "X4"), ("X16", "X21"), ("X22", "X10"), ("X18", "X3")),
    "dfrtp_1": (("X26", "X7"), ("X10", "X19"), ("X13", "X14"), ("X23", "X3")),
    "dfstp_4": (("X39", "X10"), ("X24", "X31"), ("X14", "X20"), ("X11", "X18")),
    "sdfxbp_1": (("X34", "X8"), ("X15", "X24"), ("X13", "X18"), ("X30", "X25")),
    "edfxtp_1": (("X31", "X3"), ("X12", "X22"), ("X26", "X5"), ("X9", "X16")),
    "dlxtn_1": (("X16", "X3"), ("X5", "X9"), ("X1", "X15"), ("X7", "X13")),
}

# path A as the architecture names it
ARCHITECTURE_PATH_A = {
    "dfxtp_2": ("X22", "X10"),
    "dfrtp_1": ("X13", "X14"),
    "dfstp_4": ("X14", "X20"),
    "sdfxbp_1": ("X13", "X18"),
    "edfxtp_1": ("X26", "X5"),
    "dlxtn_1": ("X1", "X15"),
}


def netlist_line(cell, name):
    text = (EXTRACTED / f"sky130_fd_sc_hd__{cell}.spice").read_text()
    words, = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    drain, gate, source, _, model = words[1:6]
    return gate, frozenset({drain, source}), "pfet" in model


@pytest.mark.parametrize("cell", sorted(NAMES))
def test_extracted_cell_groups_by_name(cell):
    cinv_a, cinv_b, path_a, path_b = NAMES[cell]
    clock, data_side, storage, path_a_from, path_b_from = EXPECTED[cell]
    a, b = "a_27_47", "a_193_47"
    groups = find_groups(read_subckt(EXTRACTED / f"sky130_fd_sc_hd__{cell}.spice"))
    assert (groups.cinv_a, groups.cinv_b, groups.path_a, groups.path_b) == (cinv_a, cinv_b, path_a, path_b)
    assert [netlist_line(cell, name) for name in cinv_a + cinv_b + path_a + path_b] == [
        (clock, frozenset({"VGND", a}), False), (clock, frozenset({"VPWR", a}), True),
        (a, frozenset({"VGND", b}), False), (a, frozenset({"VPWR", b}), True),
        (a, frozenset({path_a_from[0], storage}), False), (b, frozenset({path_a_from[1], storage}), True),
        (b, frozenset({path_b_from[0], storage}), False), (a, frozenset({path_b_from[1], storage}), True),
    ]


@pytest.mark.parametrize("cell", sorted(ARCHITECTURE_PATH_A))
def test_path_a_has_the_architecture_names(cell):
    groups = find_groups(read_subckt(EXTRACTED / f"sky130_fd_sc_hd__{cell}.spice"))
    assert set(groups.path_a) == set(ARCHITECTURE_PATH_A[cell])


@pytest.mark.parametrize("cell", ["dfstp_4", "sdfxbp_1", "edfxtp_1"])
def test_graph_command_prints_the_four_groups(cell, tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    name = f"sky130_fd_sc_hd__{cell}.spice"
    (folder / name).write_bytes((EXTRACTED / name).read_bytes())
    assert cli.main(["--build", str(tmp_path), "graph", cell]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    printed = [(f"{row[0]} {row[1]}", row[2]) for row in rows if row[:1] in (["Cinv"], ["path"])]
    cinv_a, cinv_b, path_a, path_b = NAMES[cell]
    assert printed == [("Cinv A", cinv_a[0]), ("Cinv A", cinv_a[1]), ("Cinv B", cinv_b[0]), ("Cinv B", cinv_b[1]),
                       ("path A", path_a[0]), ("path A", path_a[1]), ("path B", path_b[0]), ("path B", path_b[1])]


def test_graph_labels_terminals():
    graph = build_graph(read_subckt(EXTRACTED / "sky130_fd_sc_hd__dfxtp_2.spice"))
    labels = {net: graph.edges[device, net]["label"] for device, net in graph.edges("X22")}
    assert labels == {"a_466_413": "drain", "a_27_47": "gate", "a_381_47": "source"}


def test_main_prints_table(capsys):
    assert main([str(EXTRACTED / "sky130_fd_sc_hd__dfxtp_2.spice")]) == 0
    assert "path A" in capsys.readouterr().out


def test_unknown_device_line_fails():
    with pytest.raises(ValueError, match=r"unknown_device\.spice:5: unknown device line"):
        read_subckt(CASES / "unknown_device.spice")


def test_garbled_model_fails():
    with pytest.raises(ValueError, match=r"garbled_model\.spice:3: unknown model sky130_fd_pr__nfet_01v8x"):
        read_subckt(CASES / "garbled_model.spice")


def test_ambiguous_path_a_fails():
    subckt = read_subckt(CASES / "ambiguous_path_a.spice")
    with pytest.raises(GraphError, match="dfxtp_2_double_pass: path A") as error:
        find_groups(subckt)
    assert error.value.cell == "dfxtp_2_double_pass"


def test_no_clock_fails():
    with pytest.raises(GraphError, match="inv_no_clock: no clock pin"):
        find_groups(read_subckt(CASES / "inv_no_clock.spice"))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError, match="missing.spice"):
        read_subckt(CASES / "missing.spice")


def test_format_groups_names_every_device():
    groups = find_groups(read_subckt(EXTRACTED / "sky130_fd_sc_hd__dlxtn_1.spice"))
    table = format_groups(groups)
    for name in groups.cinv_a + groups.cinv_b + groups.path_a + groups.path_b:
        assert f" {name} " in table
