import concurrent.futures
import dataclasses
import json
import subprocess
import sys
from pathlib import Path

import pytest

from uglis import cells, cli, config
from uglis import kit as kits
from uglis.verify import constraints
from uglis.verify.constraints import HISTORIES, CheckError, Point, Variant

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
# a copy of the CI sample of commit 4d59576, so the hand values below stay fixed
SAMPLE = ROOT / "tests" / "cases" / "direct" / f"uglis_{CORNER}.lib"
NETLIST = TESTS / "fixtures" / "extracted" / f"{CELL}.spice"
VDD = 1.8
REFERENCE = 300e-12
# at this point uglis.measure.flop.Constraint, run by a short script through Engine and Session on the extracted
# fixture with the searches at the check's reltol=1e-4, gave -342.83 ps under the closed history and -344.89 ps under
# the open one; a worse-of table 0.23 ps above the closed figure, well inside the grid's bound, is a correct table
# whose outside run passes under the open history
HOLD_FALL_POINT = Point("hold", "fall", 1.4, 1.4)
HOLD_FALL_WORSE = -0.34260


class Header:
    def __init__(self, threshold=50):
        self.numbers = {"slew_derate_from_library": 1.0}
        for edge in ("rise", "fall"):
            self.numbers[f"input_threshold_pct_{edge}"] = threshold
            self.numbers[f"output_threshold_pct_{edge}"] = 50
            self.numbers[f"slew_lower_threshold_pct_{edge}"] = 20
            self.numbers[f"slew_upper_threshold_pct_{edge}"] = 80


def variants(q_rises):
    """The two histories of a plain data pin whose measured edge moves Q up or down."""
    return [Variant("", history, int(not q_rises), int(q_rises)) for history in HISTORIES]


def q_rises(point):
    # setup captures the new data, hold keeps the value from before the change
    return (point.edge == "rise") == (point.kind == "setup")


def measured(q_rises, inside=1.05, outside=1.2, shares=None, **changes):
    """Figures of three runs that settle under each history; inside and outside clock-to-Q as shares of the reference.

    `shares` gives a history its own (inside, outside) pair.
    """
    old, new = (0.0, VDD) if q_rises else (VDD, 0.0)
    values = {}
    for history in HISTORIES:
        inside_share, outside_share = (shares or {}).get(history, (inside, outside))
        for run, share in (("reference", 1.0), ("inside", inside_share), ("outside", outside_share)):
            values[f"{history}_{run}_delay"] = REFERENCE * share
            values[f"{history}_{run}_before"] = old
            values[f"{history}_{run}_middle"] = new
            values[f"{history}_{run}_end"] = new
    values.update(changes)
    return values


def printed(values, failed=()):
    lines = ["Note: No compatibility mode selected!", "Initial Transient Solution", "No. of Data Rows : 8232"]
    for name, value in values.items():
        if name in failed:
            lines.append(f" meas tran {name} trig v(clk) val=0.9 td=3.9e-09 rise=1 targ v(q) val=0.9 td=7e-09 rise=last failed!")
        elif name.endswith("_delay"):
            lines.append(f"{name:<20}=  {value:.6e} targ=  {7.4e-9 + value:.6e} trig=  7.400000e-09")
        elif name.endswith(("_maximum", "_minimum")):
            lines.append(f"{name}=  {value:.6e} at=  7.391653e-09")
        else:
            lines.append(f"{name:<20}=  {value:.6e}")
    lines.append(constraints.MARKER)
    return "\n".join(lines) + "\n"


def crossing(corners, level, after):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if min(v0, v1) < level < max(v0, v1):
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if moment > after:
                return moment
    raise AssertionError("no crossing")


def corners(text):
    numbers = [float(item) for item in text.split()]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(corners, moment):
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if t0 <= moment <= t1:
            return v0 + (moment - t0) * (v1 - v0) / (t1 - t0)
    raise AssertionError("no level")


def ramp_spans(corners):
    """(start, end) of each ramp of a PWL wave."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v0 != v1]


def test_points_are_the_fixed_list():
    listed = constraints.points()
    assert len(listed) == 36 == len(set(listed))
    for kind, edge in constraints.TABLES:
        mine = {(p.clock_slew, p.data_slew) for p in listed if (p.kind, p.edge) == (kind, edge)}
        assert mine == {(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5), (0.5, 0.5),
                        (0.07, 0.07), (0.3, 1.2), (0.9, 0.2), (1.4, 1.4)}


def test_setup_captures_the_new_value_and_hold_keeps_the_old():
    for kind, edge, before, after in (("setup", "rise", 0, 1), ("setup", "fall", 1, 0), ("hold", "rise", 1, 0),
                                      ("hold", "fall", 0, 1)):
        plan = constraints.plan_of(CELL, Point(kind, edge, 0.01, 0.01))
        assert (plan.before, plan.after, plan.preload, plan.static, plan.moving) == (before, after, None, {}, {})


def test_written_values_come_from_the_sample_liberty():
    written = constraints.written_tables(SAMPLE)
    setup_rise = written[("setup", "rise")]
    assert constraints.written_value(setup_rise, Point("setup", "rise", 0.01, 0.01)) == pytest.approx(0.07190447, abs=1e-12)
    assert constraints.written_value(written[("hold", "fall")], Point("hold", "fall", 1.5, 0.01)) == pytest.approx(0.1272148, abs=1e-12)

    # (0.07, 0.07) by hand between CLK 0.01 and 0.07125 and D 0.01 and 0.07125
    share = (0.07 - 0.01) / (0.07125 - 0.01)
    hand = ((1 - share) ** 2 * 0.07190447 + share * (1 - share) * (0.04856651 + 0.09340987) + share**2 * 0.07005341)
    off_grid = Point("setup", "rise", 0.07, 0.07)
    assert constraints.written_value(setup_rise, off_grid) == pytest.approx(hand, abs=1e-12)
    assert not constraints.on_grid(setup_rise, off_grid)
    assert constraints.on_grid(setup_rise, Point("setup", "rise", 0.5, 0.5))


def test_a_liberty_without_a_hold_table_is_refused(tmp_path):
    text = SAMPLE.read_text().replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";')
    path = tmp_path / "nohold.lib"
    path.write_text(text)
    with pytest.raises(CheckError, match="hold_rising"):
        constraints.written_tables(path)


def test_a_netlist_with_other_ports_is_refused():
    with pytest.raises(CheckError, match="not a flip-flop"):
        constraints.subcircuit_ports(TESTS / "fixtures" / "extracted" / "sky130_fd_sc_hd__dlxtn_1.spice",
                                     "sky130_fd_sc_hd__dlxtn_1")
    with pytest.raises(CheckError, match="no subcircuit"):
        constraints.subcircuit_ports(NETLIST, "sky130_fd_sc_hd__dfxtp_1")


@pytest.mark.parametrize("ports, fault", [
    ("CLK D SCE VGND VNB VPB VPWR Q Q_N", "lack SCD"),
    ("CLK D SCD SCE VGND VNB VPB VPWR Q", "lack Q_N"),
    ("CLK D SCD SCE VGND VNB VPB VPWR Q Q_N SET_B", "add SET_B"),
    ("CLK D SCD SCE SCE VGND VNB VPB VPWR Q Q_N", "repeat SCE"),
])
def test_a_port_list_unlike_the_cell_fails_by_name(tmp_path, ports, fault):
    cell = "sky130_fd_sc_hd__sdfxbp_1"
    source = TESTS / "fixtures" / "extracted" / f"{cell}.spice"
    assert constraints.subcircuit_ports(source, cell) == "CLK D SCD SCE VGND VNB VPB VPWR Q Q_N".split()
    text = source.read_text().replace(f".subckt {cell} CLK D SCD SCE VGND VNB VPB VPWR Q Q_N", f".subckt {cell} {ports}")
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    with pytest.raises(CheckError, match=f"ports of {cell} {fault}"):
        constraints.subcircuit_ports(path, cell)


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("threshold", [50, 30])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_places_inside_data_two_picoseconds_earlier(edge, threshold, history):
    header = Header(threshold)
    point = Point("setup", edge, 0.3, 1.2)
    timing = constraints.stimulus(point, header, VDD, 0.1627, history)
    clock = corners(timing["clock"])
    measured_at = crossing(clock, threshold / 100 * VDD, timing["trigger_after"])
    assert measured_at == pytest.approx(timing["measured"], abs=1e-15)
    moments = {}
    for run in timing["runs"]:
        data = corners(run["data"])
        assert data[0][1] == (VDD if edge == "rise" else 0.0)
        previous = crossing(data, threshold / 100 * VDD, 0.0)
        assert previous == pytest.approx(timing["previous"], abs=1e-15)
        moments[run["name"]] = crossing(data, threshold / 100 * VDD, previous + 1e-12)
    assert measured_at - moments[f"{history}_inside"] == pytest.approx(0.1627e-9 + 2e-12, abs=1e-15)
    assert measured_at - moments[f"{history}_outside"] == pytest.approx(0.1627e-9 - 2e-12, abs=1e-15)
    assert measured_at - moments[f"{history}_reference"] > 2e-9
    assert timing["q_edge"] == edge


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("threshold", [50, 30])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_places_inside_data_change_two_picoseconds_later(edge, threshold, history):
    header = Header(threshold)
    point = Point("hold", edge, 0.9, 0.2)
    timing = constraints.stimulus(point, header, VDD, -0.018, history)
    level = threshold / 100 * VDD
    measured_at = crossing(corners(timing["clock"]), level, timing["trigger_after"])
    moments = {}
    for run in timing["runs"]:
        data = corners(run["data"])
        assert data[0][1] == (VDD if edge == "rise" else 0.0)
        capture = crossing(data, level, 0.0)
        assert capture < measured_at - 1e-9
        moments[run["name"]] = crossing(data, level, capture + 1e-12)
    assert moments[f"{history}_inside"] - measured_at == pytest.approx(-0.018e-9 + 2e-12, abs=1e-15)
    assert moments[f"{history}_outside"] - measured_at == pytest.approx(-0.018e-9 - 2e-12, abs=1e-15)
    assert moments[f"{history}_reference"] - measured_at > 2e-9
    assert timing["q_edge"] == ("fall" if edge == "rise" else "rise")
    assert timing["middle"] > moments[f"{history}_reference"] + 1e-9


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("threshold", [50, 30])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("kind, written", [("setup", 0.1627), ("hold", -0.018)])
def test_the_previous_data_edge_lies_in_the_phase_of_its_history(kind, written, edge, threshold, history):
    point = Point(kind, edge, 0.9, 0.2)
    timing = constraints.stimulus(point, Header(threshold), VDD, written, history)
    clock = corners(timing["clock"])
    level = VDD if history == "closed" else 0.0
    spans = {tuple(ramp_spans(corners(run["data"]))[0]) for run in timing["runs"]}
    assert len(spans) == 1
    begin, end = spans.pop()
    assert begin < timing["previous"] < end
    assert level_at(clock, begin) == level and level_at(clock, end) == level
    assert all(value == level for time, value in clock if begin <= time <= end)
    assert clock[0][1] == (VDD if (kind, history) == ("setup", "closed") else 0.0)

    # the clock edge that captures the previous edge's value: the first for setup, the measured one for hold
    rising = [start for start, stop in ramp_spans(clock) if level_at(clock, stop) == VDD]
    assert len([start for start in rising if start > end]) == (2 if kind == "setup" else 1)
    capture = timing["first"] if kind == "setup" else timing["measured"]
    capture_start = max(start for start in rising if start < capture)
    falls = [stop for start, stop in ramp_spans(clock) if level_at(clock, stop) == 0.0 and stop < capture_start]
    opening = max(falls, default=0.0)
    assert capture_start - max(end, opening) >= 1e-9


@pytest.mark.parametrize("history, written", [("open", -3.0), ("closed", -6.5)])
def test_a_hold_change_back_over_the_capturing_edge_is_refused(history, written):
    with pytest.raises(CheckError, match="starts before"):
        constraints.stimulus(Point("hold", "rise", 0.01, 1.5), Header(), VDD, written, history)


def test_a_history_without_a_stimulus_is_refused():
    with pytest.raises(CheckError, match="no data history"):
        constraints.stimulus(Point("hold", "rise", 0.01, 1.5), Header(), VDD, 0.1, "stretched")


@pytest.mark.parametrize("history", HISTORIES)
def test_pwl_corners_lie_on_the_binary_time_grid(history):
    timing = constraints.stimulus(Point("hold", "fall", 1.5, 0.01), Header(), VDD, 0.1272148, history)
    for text in [timing["clock"]] + [run["data"] for run in timing["runs"]]:
        for time, _ in corners(text):
            assert (time / constraints.TIME_GRID).is_integer()


def test_the_deck_holds_three_runs_of_each_history_with_their_measurements():
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    point = Point("setup", "fall", 0.5, 0.5)
    text = constraints.render(point, 0.2243, corner, Header(), kit, NETLIST)
    assert f'.lib "{kit.models}" tt' in text
    assert text.count("alter @vclk[pwl]") == 2
    assert text.count("alter @vd[pwl]") == 6 and text.count("\ntran ") == 6
    assert text.count("meas tran") == 24
    control = text.split(".control")[1]
    for history in HISTORIES:
        timing = constraints.stimulus(point, Header(), VDD, 0.2243, history)
        block = control.split(f"alter @vclk[pwl] = [ {timing['clock']} ]")[1].split("alter @vclk")[0]
        for run in timing["runs"]:
            assert f"alter @vd[pwl] = [ {run['data']} ]" in block
            assert f"meas tran {run['name']}_delay trig v(clk) val=0.9 td={timing['trigger_after']:.9e} " in block
            assert f"meas tran {run['name']}_end find v(q) at={timing['end']:.9e}" in block
    assert "xdut clk d vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_2" in text
    assert "targ v(q) val=0.9 td=" in text and "fall=last" in text
    assert constraints.MARKER in text


def test_the_deck_of_a_flop_with_a_clear_holds_the_clear_high():
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    cell = "sky130_fd_sc_hd__dfrtp_1"
    netlist = TESTS / "fixtures" / "extracted" / f"{cell}.spice"
    assert constraints.held_inputs(cell) == {"RESET_B": 1}
    text = constraints.render(Point("hold", "rise", 0.01, 0.01), -0.04, corner, Header(), kit, netlist, cell)
    assert "\nvreset_b reset_b 0 1.8\n" in text
    ports = constraints.subcircuit_ports(netlist, cell)
    assert f"xdut {' '.join(constraints.SUPPLY_NETS.get(port, port.lower()) for port in ports)} {cell}" in text
    assert "reset_b" in text.split("xdut")[1].split("\n")[0]
    plain = constraints.render(Point("hold", "rise", 0.01, 0.01), -0.04, corner, Header(), kit, NETLIST)
    assert "reset_b" not in plain


def test_a_cell_without_an_entry_is_refused():
    with pytest.raises(CheckError, match="no cell entry"):
        constraints.held_inputs("nokit__dfxtp_2")


def test_the_check_does_not_import_the_measurement_code():
    code = "import sys, uglis.verify.constraints, uglis.cli; print(sorted(m for m in sys.modules if m.startswith('uglis.measure')))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "[]"


def test_parse_reads_every_figure():
    values = measured(True)
    found = constraints.parse(0, printed(values), "Note: No compatibility mode selected!\n")
    assert found == pytest.approx(values, rel=1e-6)


def test_parse_gives_none_for_a_failed_delay():
    values = measured(True)
    found = constraints.parse(0, printed(values, failed=("open_outside_delay",)),
                              "Error: measure  open_outside_delay  trig(TARG) : out of interval\n")
    assert found["open_outside_delay"] is None
    assert found["open_inside_delay"] == pytest.approx(values["open_inside_delay"])


@pytest.mark.parametrize("name", ["closed_reference_delay", "open_inside_before", "closed_outside_middle",
                                  "open_inside_end"])
def test_parse_refuses_a_missing_measurement(name):
    values = measured(False)
    del values[name]
    with pytest.raises(CheckError, match=f"no measurement {name}"):
        constraints.parse(0, printed(values), "")


@pytest.mark.parametrize("history", HISTORIES)
def test_a_missing_history_fails(history):
    values = {name: value for name, value in measured(True).items() if not name.startswith(history)}
    with pytest.raises(CheckError, match=f"no measurement {history}_reference_delay"):
        constraints.parse(0, printed(values), "")
    with pytest.raises(CheckError, match=f"no measurement {history}_reference_delay"):
        constraints.judge(values, variants(True), VDD)
    verdict = constraints.judge(measured(True), variants(True), VDD)
    del verdict.variants[history]
    assert not verdict.passes


def test_parse_refuses_a_failed_level():
    with pytest.raises(CheckError, match="closed_inside_end failed"):
        constraints.parse(0, printed(measured(False), failed=("closed_inside_end",)), "")


@pytest.mark.parametrize("line", ["open_inside_end     =  1.7x", "open_inside_end     =",
                                  "open_inside_end 1.700000e+00", "open_inside_delay   =  3.1e-10 targ= 7.7e-09",
                                  "open_inside_end     =  nan"])
def test_parse_refuses_an_unparsed_line(line):
    name = line.split()[0]
    lines = [line if text.split(" ")[0] == name else text for text in printed(measured(True)).splitlines()]
    assert line in lines
    with pytest.raises(CheckError):
        constraints.parse(0, "\n".join(lines) + "\n", "")


def test_parse_refuses_a_figure_printed_twice():
    text = printed(measured(True))
    with pytest.raises(CheckError, match="twice"):
        constraints.parse(0, text + "closed_inside_end   =  1.800000e+00\n", "")


@pytest.mark.parametrize("returncode", [0, 1, -11])
def test_parse_refuses_a_crash_with_no_output(returncode):
    with pytest.raises(CheckError):
        constraints.parse(returncode, "", "")


def test_parse_refuses_output_cut_short():
    text = printed(measured(True)).replace(constraints.MARKER + "\n", "")
    with pytest.raises(CheckError, match="did not finish"):
        constraints.parse(0, text, "")


def test_parse_refuses_a_transient_that_stopped():
    errors = 'doAnalyses: TRAN:  Timestep too small; time = 1.94583e-08, timestep = 2.5e-24: trouble with node "vd#branch"\n'
    with pytest.raises(CheckError, match="too small"):
        constraints.parse(0, printed(measured(True)), errors)


@pytest.mark.parametrize("q_rises", [True, False], ids=["q rises", "q falls"])
@pytest.mark.parametrize("inside, outside, passes", [(1.0999, 1.1001, True), (1.1001, 1.0999, False),
                                                     (1.0999, 1.0999, False), (1.1001, 1.1001, False)])
def test_judge_at_the_pushout_limit(q_rises, inside, outside, passes):
    verdict = constraints.judge(measured(q_rises, inside, outside), variants(q_rises), VDD)
    assert set(verdict.variants) == set(HISTORIES)
    for run in verdict.variants.values():
        assert run.reference == pytest.approx(REFERENCE)
        assert run.limit == pytest.approx(1.1 * REFERENCE)
        assert run.inside.passes == (inside < 1.1)
        assert run.outside.passes == (outside < 1.1)
    assert verdict.passes == passes


@pytest.mark.parametrize("worse, benign", [("closed", "open"), ("open", "closed")])
@pytest.mark.parametrize("inside, outside, passes", [
    # the written value holds the worse history: its outside run fails and the benign one's passes
    ((1.05, 1.05), (1.1001, 1.0999), True),
    # just past the limit inside under one history
    ((1.1001, 1.0999), (1.2, 1.2), False),
    ((1.0999, 1.1001), (1.2, 1.2), False),
    # just within the limit outside under both
    ((1.05, 1.05), (1.0999, 1.0999), False),
    # outside fails under the benign history alone: the table holds a value beyond the benign one's
    ((1.05, 1.05), (1.0999, 1.1001), True),
])
def test_judge_on_unequal_histories(worse, benign, inside, outside, passes):
    shares = {worse: (inside[0], outside[0]), benign: (inside[1], outside[1])}
    verdict = constraints.judge(measured(True, shares=shares), variants(True), VDD)
    for history, (inside_share, outside_share) in shares.items():
        assert verdict.variants[history].inside.passes == (inside_share < 1.1)
        assert verdict.variants[history].outside.passes == (outside_share < 1.1)
    assert verdict.outside_failures == [history for history in HISTORIES if shares[history][1] > 1.1]
    assert verdict.passes == passes


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_gives_each_history_its_own_reference_and_limit(history):
    changes = {f"{history}_reference_delay": 1.2 * REFERENCE}
    # 1.25 of the common reference is within 1.1 of 1.2 of it
    verdict = constraints.judge(measured(False, 1.25, 1.35, **changes), variants(False), VDD)
    assert verdict.variants[history].limit == pytest.approx(1.1 * 1.2 * REFERENCE)
    assert verdict.variants[history].inside.passes and not verdict.variants[history].outside.passes
    other = next(name for name in HISTORIES if name != history)
    assert verdict.variants[other].limit == pytest.approx(1.1 * REFERENCE)
    assert not verdict.variants[other].inside.passes
    assert not verdict.passes


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("q_rises", [True, False], ids=["q rises", "q falls"])
@pytest.mark.parametrize("moment", ["middle", "end"])
@pytest.mark.parametrize("share, captured", [(0.099, True), (0.101, False)])
def test_judge_settles_within_a_tenth_of_vdd(q_rises, moment, share, captured, history):
    level = VDD * (1 - share) if q_rises else VDD * share
    changes = {f"{history}_outside_{moment}": level, f"{history}_inside_{moment}": level}
    values = measured(q_rises, 1.0, 1.0, **changes)
    if not captured:
        values[f"{history}_outside_delay"] = None
    verdict = constraints.judge(values, variants(q_rises), VDD)
    run = verdict.variants[history]
    assert run.inside.captured == captured and run.outside.captured == captured
    assert run.inside.passes == captured
    assert run.outside.passes == captured
    assert not verdict.passes


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("q_rises", [True, False], ids=["q rises", "q falls"])
def test_judge_fails_an_outside_run_whose_q_keeps_the_wrong_value(q_rises, history):
    wrong = 0.0 if q_rises else VDD
    changes = {f"{history}_outside_delay": None, f"{history}_outside_middle": wrong, f"{history}_outside_end": wrong}
    values = measured(q_rises, 1.05, 1.05, **changes)
    verdict = constraints.judge(values, variants(q_rises), VDD)
    run = verdict.variants[history]
    assert run.inside.passes and not run.outside.captured and not run.outside.passes
    assert verdict.outside_failures == [history]
    assert verdict.passes


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("run", constraints.RUNS)
def test_judge_refuses_q_away_from_its_old_value_before_the_clock(run, history):
    with pytest.raises(CheckError, match=f"{history} {run} run: .*old value"):
        constraints.judge(measured(True, **{f"{history}_{run}_before": 0.2}), variants(True), VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_reference_that_does_not_capture(history):
    with pytest.raises(CheckError, match=f"{history} reference"):
        changes = {f"{history}_reference_end": VDD, f"{history}_reference_delay": None}
        constraints.judge(measured(False, **changes), variants(False), VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_reference_without_clock_to_q(history):
    with pytest.raises(CheckError, match=f"{history} reference"):
        constraints.judge(measured(True, **{f"{history}_reference_delay": None}), variants(True), VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_settled_run_without_clock_to_q(history):
    with pytest.raises(CheckError, match=f"{history} inside"):
        constraints.judge(measured(True, **{f"{history}_inside_delay": None}), variants(True), VDD)


def test_the_line_names_the_history_whose_outside_run_failed():
    point = Point("hold", "fall", 1.4, 1.4)
    shares = {"closed": (1.05, 1.2), "open": (1.05, 1.05)}
    text = constraints.line(point, "off-grid", -0.344, constraints.judge(measured(True, shares=shares), variants(True), VDD))
    assert "closed inside pass (315.00 ps) outside fail (360.00 ps) clock-to-Q reference 300.00 ps limit 330.00 ps" in " ".join(text.split())
    assert "open inside pass (315.00 ps) outside pass (315.00 ps) clock-to-Q reference 300.00 ps" in " ".join(text.split())
    assert text.endswith("outside fails under closed  ok")
    shares["closed"] = (1.05, 1.05)
    text = constraints.line(point, "off-grid", -0.344, constraints.judge(measured(True, shares=shares), variants(True), VDD))
    assert text.endswith("outside fails under none  FAIL")


def test_check_counts_failed_and_broken_points(monkeypatch, tmp_path):
    corner = config.corner(CORNER)
    decks = []

    def run_points(entries, *arguments):
        decks.append([point.name for point, _, _ in entries])
        verdicts = []
        for point, _, _ in entries:
            if point.name == "hold_fall_clk0.5_d0.5":
                verdicts.append(CheckError("open reference run: Q moves 0.5 V at the large offset"))
                continue
            shares = {"closed": (1.05, 1.2), "open": (1.05, 1.05)}
            if point.name == "setup_rise_clk0.07_d0.07":
                shares["closed"] = (1.05, 1.05)
            verdicts.append(constraints.judge(measured(q_rises(point), shares=shares), variants(q_rises(point)), VDD))
        return verdicts

    monkeypatch.setattr(constraints, "run_points", run_points)
    lines = []
    failures = constraints.check(corner, "sky130hd", SAMPLE, NETLIST, tmp_path, report=lines.append)
    assert failures == 2
    assert len(lines) == 37
    assert "ERROR open reference run" in next(line for line in lines if line.startswith("hold_fall  CLK 0.5  D 0.5"))
    assert lines[-1] == "34 of 36 points pass, bound 2 ps"
    # the grid points of each table in one deck and the points between grid lines in another
    assert sorted(len(deck) for deck in decks) == [4] * 4 + [5] * 4
    assert all(len({name.split("_clk")[0] for name in deck}) == 1 for deck in decks)
    with pytest.raises(CheckError, match="at most 8"):
        constraints.check(corner, "sky130hd", SAMPLE, NETLIST, tmp_path, processes=9)


def test_a_deck_that_fails_fails_each_of_its_points(monkeypatch, tmp_path):
    def run_points(entries, *arguments):
        if any(point.name == "hold_fall_clk0.5_d0.5" for point, _, _ in entries):
            raise CheckError("ngspice ended with status 1")
        return [constraints.judge(measured(q_rises(point), shares={"closed": (1.05, 1.2), "open": (1.05, 1.05)}),
                                  variants(q_rises(point)), VDD) for point, _, _ in entries]

    monkeypatch.setattr(constraints, "run_points", run_points)
    lines = []
    failures = constraints.check(config.corner(CORNER), "sky130hd", SAMPLE, NETLIST, tmp_path, report=lines.append)
    broken = [line for line in lines if "ERROR ngspice ended with status 1" in line]
    assert failures == len(broken) == len(constraints.GRID_POINTS)
    assert all(line.startswith("hold_fall") and " grid " in line for line in broken)


def record_of(liberty, cell=CELL, pins=("D",), label=lambda pin, x, y: ("", "closed")):
    """A characterisation record holding a Liberty's setup and hold tables, with a setting and a history at each
    grid point."""
    groups = []
    for pin in pins:
        for (kind, edge), table in constraints.written_tables(liberty, cell, pin).items():
            group = {"pin": pin, "related_pin": "CLK", "timing_type": f"{kind}_rising",
                     "tables": {f"{edge}_constraint": table}}
            for key, part in (("setting", 0), ("history", 1)):
                values = [[label(pin, x, y)[part] for y in table["index_2"]] for x in table["index_1"]]
                group[key] = {"index_1": table["index_1"], "index_2": table["index_2"], "values": values}
            groups.append(group)
    return {"cell": cell, "groups": groups}


def test_the_command_exits_non_zero_on_a_failing_point(monkeypatch, tmp_path):
    for source, target in ((SAMPLE, f"lib/{CORNER}/uglis_{CORNER}.lib"), (NETLIST, f"extracted/{CELL}.spice")):
        (tmp_path / target).parent.mkdir(parents=True)
        (tmp_path / target).write_text(source.read_text())
    monkeypatch.setattr(constraints, "check", lambda *arguments, **keywords: 1)
    assert cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER]) == 1
    monkeypatch.setattr(constraints, "check", lambda *arguments, **keywords: 0)
    assert cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER]) == 0


def real_run(point, written, folder, grid="off-grid"):
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    header = kits.read_header(kit, CORNER)
    verdict = constraints.run_point(point, written, corner, header, kit, NETLIST, folder)
    print(constraints.line(point, grid, written, verdict))
    assert (Path(folder) / ".spiceinit").read_text() == "set num_threads=1\n"
    return verdict


@pytest.mark.simulation
def test_one_grid_point_by_a_real_batch_run(tmp_path):
    point = Point("setup", "rise", 0.01, 0.01)
    written = constraints.written_value(constraints.written_tables(SAMPLE)[("setup", "rise")], point)
    verdict = real_run(point, written, tmp_path / point.name, "grid")
    for run in verdict.variants.values():
        assert 0.2e-9 < run.reference < 0.4e-9
        assert run.inside.passes
    assert verdict.outside_failures
    assert verdict.passes


# both values run in one deck of two points, as the check groups the points of a table
@pytest.fixture(scope="module")
def hold_fall_runs(tmp_path_factory):
    """hold_rising fall_constraint at CLK 1.4 and D 1.4 ns at the worse-of value and 3 ps below it."""
    folder = tmp_path_factory.mktemp("hold_fall")
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    values = {"worse": HOLD_FALL_WORSE, "lowered": HOLD_FALL_WORSE - 0.003}
    found = constraints.run_points([(HOLD_FALL_POINT, written, None) for written in values.values()], corner,
                                   kits.read_header(kit, CORNER), kit, NETLIST, folder)
    assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"
    assert "p1_closed_inside_delay" in (folder / "deck.sp").read_text()
    verdicts = dict(zip(values, found))
    for name, verdict in verdicts.items():
        print(constraints.line(HOLD_FALL_POINT, "off-grid", values[name], verdict))
    return verdicts


@pytest.mark.simulation
def test_a_value_three_picoseconds_low_fails_inside_under_closed(hold_fall_runs):
    verdict = hold_fall_runs["lowered"]
    assert not verdict.variants["closed"].inside.passes
    assert not verdict.passes


@pytest.mark.simulation
def test_a_value_three_picoseconds_low_passes_inside_under_open(hold_fall_runs):
    assert hold_fall_runs["lowered"].variants["open"].inside.passes


@pytest.mark.simulation
def test_the_worse_of_value_passes_and_fails_outside_under_closed(hold_fall_runs):
    verdict = hold_fall_runs["worse"]
    assert verdict.variants["closed"].inside.passes and verdict.variants["open"].inside.passes
    assert not verdict.variants["closed"].outside.passes
    assert verdict.passes


@pytest.mark.simulation
def test_the_worse_of_value_passes_outside_under_open(hold_fall_runs):
    run = hold_fall_runs["worse"].variants["open"]
    assert run.outside.captured and run.outside.passes


def test_the_command_fails_without_a_liberty(tmp_path):
    with pytest.raises(SystemExit, match="no Liberty"):
        cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER])


def test_the_check_runs_only_the_named_tables(monkeypatch, tmp_path):
    seen = []

    def refused(entries, *arguments):
        seen.extend(point.table for point, _, _ in entries)
        raise CheckError("no run in this test")

    monkeypatch.setattr(constraints, "run_points", refused)
    lines = []
    failures = constraints.check(config.corner(CORNER), "sky130hd", SAMPLE, NETLIST, tmp_path, report=lines.append,
                                 tables=constraints.table_names("setup_rise,setup_fall"))
    assert sorted(set(seen)) == ["setup_fall", "setup_rise"] and len(seen) == 18
    assert failures == 18 and lines[-1] == "0 of 18 points pass, bound 2 ps"


@pytest.mark.parametrize("text", ["setup_up", "", "setup_rise,nothing"])
def test_an_unknown_table_name_is_refused(text):
    with pytest.raises(CheckError, match="no table"):
        constraints.table_names(text)


SCAN = "sky130_fd_sc_hd__sdfxbp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
PRESET = "sky130_fd_sc_hd__dfstp_4"
SCAN_ENABLE = [Variant("d0_scd1", history, 0, 1) for history in HISTORIES] + [
    Variant("d1_scd0", history, 1, 0) for history in HISTORIES]
STORED = [Variant(f"stored{level}_d{1 - level}", history, level, level) for level in (0, 1) for history in HISTORIES]


def kit_liberty():
    # the kit's library stands in for a written one where only its pins and tables are read
    return kits.kit("sky130hd").liberty(CORNER)


def figures_of(variants, shares=None, moved=None):
    """Figures of every variant: inside and outside clock-to-Q as shares of the reference where Q moves, and the
    largest move away from its level where it stays."""
    values = {}
    for variant in variants:
        old, new = variant.before * VDD, variant.after * VDD
        inside, outside = (shares or {}).get(variant.label, (1.05, 1.05))
        for run, share in (("reference", 1.0), ("inside", inside), ("outside", outside)):
            name = f"{variant.prefix}_{run}"
            values[f"{name}_before"] = old
            if variant.transition:
                values.update({f"{name}_delay": REFERENCE * share, f"{name}_middle": new, f"{name}_end": new})
            else:
                up, down = (moved or {}).get((variant.label, run), (0.01, 0.01))
                values.update({f"{name}_maximum": old + up, f"{name}_minimum": old - down})
    return values


def test_the_constrained_pins_and_tables_of_the_new_cells():
    assert constraints.constrained_pins(SCAN) == ["D", "SCD", "SCE"]
    assert constraints.constrained_pins(ENABLE) == ["D", "DE"]
    assert constraints.constrained_pins(PRESET) == ["D"]
    assert len(constraints.selection(SCAN)) == 12 and len(constraints.points(["D", "SCD", "SCE"])) == 108
    assert constraints.selection(SCAN, constraints.table_names("setup_rise,setup_fall", SCAN)) == [
        ("D", "setup", "rise"), ("D", "setup", "fall")]
    assert constraints.selection(ENABLE, pins=constraints.pin_names("DE", ENABLE)) == [
        ("DE", kind, edge) for kind, edge in constraints.TABLES]
    assert constraints.table_names("SCE_hold_fall,hold_fall", SCAN) == ["SCE_hold_fall", "hold_fall"]
    point = Point("setup", "rise", 0.01, 1.5, "SCE")
    assert (point.table, point.name) == ("SCE_setup_rise", "SCE_setup_rise_clk0.01_sce1.5")
    with pytest.raises(CheckError, match="no table SCE_setup_rise"):
        constraints.table_names("SCE_setup_rise", ENABLE)
    with pytest.raises(CheckError, match="no constrained pin SET_B"):
        constraints.pin_names("SET_B", PRESET)
    with pytest.raises(CheckError, match="SCE_setup_rise belong to none of the pins D"):
        constraints.selection(SCAN, ["SCE_setup_rise"], ["D"])


def test_written_tables_of_each_pin():
    for cell in (SCAN, ENABLE, PRESET):
        for pin in constraints.constrained_pins(cell):
            written = constraints.written_tables(kit_liberty(), cell, pin)
            assert set(written) == set(constraints.TABLES)
    with pytest.raises(CheckError, match="0 rise_constraint tables for setup_rising of SCE"):
        constraints.written_tables(kit_liberty(), ENABLE, "SCE")


@pytest.mark.parametrize("cell, pin, kind, edge, plans", [
    (SCAN, "D", "setup", "rise", [("scan_off", 0, 1, {"SCE": 0, "SCD": 0}, {}, None)]),
    (SCAN, "SCD", "setup", "fall", [("scan_on", 1, 0, {"SCE": 1, "D": 0}, {}, None)]),
    (SCAN, "SCE", "setup", "rise", [("d0_scd1", 0, 1, {"D": 0, "SCD": 1}, {}, None),
                                    ("d1_scd0", 1, 0, {"D": 1, "SCD": 0}, {}, None)]),
    (SCAN, "SCE", "hold", "rise", [("d0_scd1", 1, 0, {"D": 0, "SCD": 1}, {}, None),
                                   ("d1_scd0", 0, 1, {"D": 1, "SCD": 0}, {}, None)]),
    (SCAN, "SCE", "setup", "fall", [("d0_scd1", 1, 0, {"D": 0, "SCD": 1}, {}, None),
                                    ("d1_scd0", 0, 1, {"D": 1, "SCD": 0}, {}, None)]),
    (ENABLE, "D", "hold", "fall", [("enabled", 0, 1, {"DE": 1}, {}, None)]),
    (PRESET, "D", "setup", "fall", [("", 1, 0, {"SET_B": 1}, {}, None)]),
    (ENABLE, "DE", "setup", "rise", [("stored0_d1", 0, 1, {}, {"D": (0, 1)}, 1),
                                     ("stored1_d0", 1, 0, {}, {"D": (1, 0)}, 1)]),
    (ENABLE, "DE", "setup", "fall", [("stored0_d1", 0, 0, {}, {"D": (0, 1)}, 1),
                                     ("stored1_d0", 1, 1, {}, {"D": (1, 0)}, 1)]),
    (ENABLE, "DE", "hold", "rise", [("stored0_d1", 0, 0, {}, {"D": (0, 1)}, 1),
                                    ("stored1_d0", 1, 1, {}, {"D": (1, 0)}, 1)]),
    (ENABLE, "DE", "hold", "fall", [("stored0_d1", 0, 1, {}, {"D": (0, 1)}, 1),
                                    ("stored1_d0", 1, 0, {}, {"D": (1, 0)}, 1)]),
])
def test_the_plan_of_each_setting_follows_next_state(cell, pin, kind, edge, plans):
    found = constraints.plans_of(cell, Point(kind, edge, 0.01, 0.01, pin))
    assert [(plan.setting, plan.before, plan.after, plan.static, plan.moving, plan.preload) for plan in found] == plans


def test_a_setting_without_a_level_of_an_input_is_refused(monkeypatch):
    settings = {**cells.SETTINGS, SCAN: {**cells.SETTINGS[SCAN], "SCE": (cells.Setting("d0", {"D": 0}),)}}
    monkeypatch.setattr(cells, "SETTINGS", settings)
    monkeypatch.setitem(cells.CELLS, SCAN, dataclasses.replace(cells.CELLS[SCAN], held={"SCE": 0}))
    with pytest.raises(CheckError, match="needs SCD"):
        constraints.plan_of(SCAN, Point("setup", "rise", 0.01, 0.01, "SCE"))
    monkeypatch.setitem(cells.CELLS, SCAN, dataclasses.replace(cells.CELLS[SCAN], next_state="D&!SCE"))
    with pytest.raises(CheckError, match="gives no level of SCD"):
        constraints.plan_of(SCAN, Point("setup", "rise", 0.01, 0.01, "SCE"))


def rising_crossings(corners, level):
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if v0 < level < v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("kind, edge, written", [("setup", "rise", 0.346), ("setup", "fall", 0.22),
                                                 ("hold", "rise", -0.11), ("hold", "fall", -0.14)])
@pytest.mark.parametrize("setting", ["stored0_d1", "stored1_d0"])
@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_a_stored_setting_preloads_and_moves_d_while_the_clock_is_high(slew, setting, kind, edge, written, history):
    point = Point(kind, edge, slew, slew, "DE")
    plan = next(plan for plan in constraints.plans_of(ENABLE, point) if plan.setting == setting)
    timing = constraints.stimulus(point, Header(), VDD, written, history, plan)
    clock = corners(timing["clock"])
    data = corners(timing["side"]["D"])
    stored, level = plan.moving["D"]

    # one preload edge before the first edge of the usual sequence, DE passing D and D at the stored value
    rising = rising_crossings(clock, VDD / 2)
    assert [moment for moment in rising if moment < timing["first"] - 1e-15] == [pytest.approx(timing["preload"], abs=1e-15)]
    assert level_at(data, timing["preload"]) == stored * VDD
    for run in timing["runs"]:
        assert level_at(corners(run["data"]), timing["preload"]) == plan.preload * VDD

    # D holds the stored value through the first edge and moves once, while the clock is at vdd
    assert data[0][1] == stored * VDD and data[-1][1] == level * VDD
    spans = ramp_spans(data)
    assert len(spans) == 1
    begin, end = spans[0]
    first = next(span for span in ramp_spans(clock) if span[0] < timing["first"] < span[1])
    assert first[1] < begin < end < timing["fall"]
    assert level_at(clock, begin) == VDD and level_at(clock, end) == VDD
    assert all(value == VDD for time, value in clock if begin <= time <= end)
    assert level_at(data, first[1]) == stored * VDD


def test_a_plain_setting_has_no_preload_and_no_moving_input():
    timing = constraints.stimulus(Point("setup", "rise", 0.01, 0.01, "SCE"), Header(), VDD, 0.2667, "open",
                                  constraints.plans_of(SCAN, Point("setup", "rise", 0.01, 0.01, "SCE"))[1])
    assert timing["preload"] is None and timing["side"] == {}
    assert timing["q_edge"] == "fall" and timing["prefix"] == "d1_scd0_open"
    assert [run["name"] for run in timing["runs"]] == ["d1_scd0_open_reference", "d1_scd0_open_inside",
                                                       "d1_scd0_open_outside"]


def test_the_deck_of_a_stored_setting_moves_d_and_measures_the_extremes_of_q():
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    netlist = TESTS / "fixtures" / "extracted" / f"{ENABLE}.spice"
    point = Point("setup", "fall", 0.01, 0.01, "DE")
    setting = cells.settings_of(cells.CELLS[ENABLE], "DE")[0]
    text = constraints.render(point, 0.22, corner, Header(), kit, netlist, ENABLE, setting)
    assert "xdut clk d de vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1" in text
    assert text.count("alter @vd[pwl]") == 2 and text.count("alter @vde[pwl]") == 6 and text.count("\ntran ") == 6
    assert "\nvd d 0 pwl(" in text and "\nvde de 0 pwl(" in text
    assert text.count(" max v(q) from=") == 6 and text.count(" min v(q) from=") == 6 and "trig v(clk)" not in text
    for name in constraints.measurement_names(constraints.variants_of(constraints.plan_of(ENABLE, point, setting))):
        assert f"meas tran {name} " in text


def test_the_deck_of_a_scan_flop_holds_its_setting_and_loads_both_outputs():
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    netlist = TESTS / "fixtures" / "extracted" / f"{SCAN}.spice"
    point = Point("hold", "rise", 0.5, 0.5, "SCE")
    setting = cells.settings_of(cells.CELLS[SCAN], "SCE")[0]
    text = constraints.render(point, 0.05, corner, Header(), kit, netlist, SCAN, setting)
    assert "\nvd d 0 0\n" in text and "\nvscd scd 0 1.8\n" in text
    assert "xdut clk d scd sce vgnd vgnd vpwr vpwr q q_n sky130_fd_sc_hd__sdfxbp_1" in text
    assert "\ncload_q q 0 5.000000e-16" in text and "\ncload_q_n q_n 0 5.000000e-16" in text
    assert text.count("alter @vsce[pwl]") == 6 and "fall=last" in text


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("figure", ["maximum", "minimum"])
@pytest.mark.parametrize("share, stays", [(0.099, True), (0.101, False)])
def test_a_pass_fail_variant_stays_within_a_tenth_of_vdd(stored, figure, share, stays):
    variant = next(variant for variant in STORED if variant.before == stored and variant.history == "open")
    away = (share * VDD, 0.01) if figure == "maximum" else (0.01, share * VDD)
    moved = {(variant.label, "inside"): away, (variant.label, "outside"): away}
    verdict = constraints.judge(figures_of(STORED, moved=moved), STORED, VDD)
    run = verdict.variants[variant.label]
    assert run.reference is None and run.limit == pytest.approx(0.18)
    assert run.inside.passes == stays and run.outside.passes == stays
    assert run.inside.moved == pytest.approx(share * VDD)
    assert verdict.outside_failures == ([] if stays else [variant.label])
    assert verdict.passes is False


def test_a_pass_fail_verdict_needs_the_held_variant_to_move_outside():
    moved = {("stored0_d1 closed", "outside"): (VDD, 0.0), ("stored1_d0 open", "outside"): (0.0, VDD)}
    values = figures_of(STORED, moved=moved)
    assert constraints.judge(values, STORED, VDD, "stored0_d1 closed").passes
    assert not constraints.judge(values, STORED, VDD, "stored0_d1 open").passes
    text = constraints.line(Point("setup", "fall", 0.01, 0.01, "DE"), "grid", 0.22,
                            constraints.judge(values, STORED, VDD, "stored0_d1 closed"))
    assert text.startswith("DE_setup_fall CLK 0.01 DE 0.01 grid")
    assert "stored0_d1 closed inside pass (moved 0.010 V) outside fail (moved 1.800 V) reference moved 0.010 V limit 0.180 V" in " ".join(text.split())
    assert text.endswith("outside fails under stored0_d1 closed, stored1_d0 open, table holds stored0_d1 closed  ok")


@pytest.mark.parametrize("run", constraints.RUNS)
def test_a_pass_fail_variant_refuses_q_away_from_its_level_before_the_clock(run):
    values = figures_of(STORED)
    values[f"stored1_d0_closed_{run}_before"] = 1.2
    with pytest.raises(CheckError, match=f"stored1_d0 closed {run} run: .*old value"):
        constraints.judge(values, STORED, VDD)


def test_a_pass_fail_reference_that_moves_is_refused():
    values = figures_of(STORED, moved={("stored0_d1 open", "reference"): (0.19, 0.0)})
    with pytest.raises(CheckError, match="stored0_d1 open reference run: Q moves"):
        constraints.judge(values, STORED, VDD)


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
@pytest.mark.parametrize("label", [variant.label for variant in SCAN_ENABLE])
def test_an_inside_run_past_the_limit_under_one_variant_fails_the_point(label, order):
    variants = SCAN_ENABLE[::order]
    shares = {variant.label: (1.05, 1.2) for variant in variants}
    shares[label] = (1.1001, 1.2)
    verdict = constraints.judge(figures_of(variants, shares), variants, VDD, label)
    assert [name for name, run in verdict.variants.items() if not run.inside.passes] == [label]
    assert not verdict.passes
    shares[label] = (1.0999, 1.2)
    assert constraints.judge(figures_of(variants, shares), variants, VDD, label).passes


@pytest.mark.parametrize("order", [1, -1], ids=["listed", "reversed"])
@pytest.mark.parametrize("held, other", [("d1_scd0 open", "d0_scd1 closed"), ("d0_scd1 closed", "d1_scd0 open"),
                                         ("d1_scd0 open", "d1_scd0 closed")])
def test_the_outside_run_must_fail_under_the_held_variant(held, other, order):
    variants = SCAN_ENABLE[::order]
    shares = {variant.label: (1.05, 1.0999) for variant in variants}
    shares[other] = (1.05, 1.1001)
    values = figures_of(variants, shares)
    assert constraints.judge(values, variants, VDD, held).outside_failures == [other]
    assert not constraints.judge(values, variants, VDD, held).passes
    # with no held variant, off the grid, one failing variant is enough
    assert constraints.judge(values, variants, VDD).passes
    assert constraints.judge(values, variants, VDD, other).passes
    shares[held] = (1.05, 1.1001)
    verdict = constraints.judge(figures_of(variants, shares), variants, VDD, held)
    assert sorted(verdict.outside_failures) == sorted([held, other]) and verdict.passes


def test_a_held_variant_that_is_not_run_is_refused():
    with pytest.raises(CheckError, match="holds d1_scd0 closed, which is none of the variants"):
        constraints.judge(figures_of(variants(True)), variants(True), VDD, "d1_scd0 closed")


def test_a_missing_variant_fails_the_point():
    verdict = constraints.judge(figures_of(SCAN_ENABLE), SCAN_ENABLE, VDD)
    shares = {"d0_scd1 open": (1.05, 1.2)}
    verdict = constraints.judge(figures_of(SCAN_ENABLE, shares), SCAN_ENABLE, VDD)
    assert verdict.passes
    del verdict.variants["d1_scd0 closed"]
    assert not verdict.passes


def test_parse_reads_the_extremes_of_a_pass_fail_variant():
    names = constraints.measurement_names(STORED)
    assert len(names) == 4 * 3 * 3 and "stored1_d0_open_outside_minimum" in names
    values = figures_of(STORED)
    assert constraints.parse(0, printed(values), "", names) == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("text", ["stored0_d1_open_inside_maximum=  1.8x at=  7.0e-09",
                                  "stored0_d1_open_inside_maximum=  at=  7.0e-09",
                                  "stored0_d1_open_inside_maximum=  1.800000e+00 at=",
                                  "stored0_d1_open_inside_maximum=  1.800000e+00 targ=  7.0e-09",
                                  "stored0_d1_open_inside_maximum 1.800000e+00"])
def test_parse_refuses_a_garbled_extreme_by_name(text):
    names = constraints.measurement_names(STORED)
    lines = [text if item.startswith("stored0_d1_open_inside_maximum") else item
             for item in printed(figures_of(STORED)).splitlines()]
    with pytest.raises(CheckError, match="unparsed measurement line: stored0_d1_open_inside_maximum"):
        constraints.parse(0, "\n".join(lines) + "\n", "", names)


@pytest.mark.parametrize("name", ["stored1_d0_closed_outside_minimum", "stored0_d1_open_reference_maximum",
                                  "stored1_d0_open_inside_before"])
def test_parse_refuses_a_missing_extreme_by_name(name):
    values = figures_of(STORED)
    del values[name]
    with pytest.raises(CheckError, match=f"no measurement {name}"):
        constraints.parse(0, printed(values), "", constraints.measurement_names(STORED))


def test_parse_refuses_a_failed_extreme_by_name():
    text = printed(figures_of(STORED), failed=("stored0_d1_closed_inside_maximum",))
    with pytest.raises(CheckError, match="stored0_d1_closed_inside_maximum failed"):
        constraints.parse(0, text, "", constraints.measurement_names(STORED))


def scan_labels(pin, clock_slew, data_slew):
    setting = {"D": "scan_off", "SCD": "scan_on", "SCE": "d1_scd0" if clock_slew < 1 else "d0_scd1"}[pin]
    return setting, "open" if data_slew < 1 else "closed"


def test_held_variants_come_from_the_record_grids():
    record = record_of(kit_liberty(), SCAN, ("D", "SCD", "SCE"), scan_labels)
    held = constraints.held_variants(record, SCAN)
    assert len(held) == 12
    written = constraints.written_tables(kit_liberty(), SCAN, "SCE")[("setup", "rise")]
    point = Point("setup", "rise", 0.01, 1.5, "SCE")
    value = constraints.written_value(written, point)
    assert held[("SCE", "setup", "rise")][(0.01, 1.5)] == (pytest.approx(value), "d1_scd0 closed")
    assert constraints.held_at(held, point, value) == ("d1_scd0 closed", "")
    label, note = constraints.held_at(held, point, value + 1e-6)
    assert label is None and "not the written value" in note
    assert constraints.held_at(held, Point("setup", "rise", 0.07, 0.07, "SCE"), value) == (None, "")
    assert constraints.held_at(None, point, value) == (None, "")
    plain = constraints.held_variants(record_of(SAMPLE), CELL)
    assert set(label for _, label in plain[("D", "hold", "fall")].values()) == {"closed"}


def test_a_record_without_the_setting_grid_of_a_pin_with_settings_is_refused():
    record = record_of(kit_liberty(), SCAN, ("D", "SCD", "SCE"), scan_labels)
    for group in record["groups"]:
        if group["pin"] == "SCE" and group["timing_type"] == "hold_rising" and "fall_constraint" in group["tables"]:
            del group["setting"]
    with pytest.raises(CheckError, match="no setting grid beside the fall_constraint of SCE hold_rising"):
        constraints.held_variants(record, SCAN)
    assert len(constraints.held_variants(record, SCAN, [("SCE", "setup", "rise")])) == 1


@pytest.mark.parametrize("label, fault", [(("d1_scd1", "open"), "setting 'd1_scd1'"),
                                          (("d1_scd0", "stretched"), "history 'stretched'")])
def test_a_record_with_an_unknown_variant_is_refused(label, fault):
    record = record_of(kit_liberty(), SCAN, ("SCE",), lambda pin, x, y: label)
    with pytest.raises(CheckError, match=fault):
        constraints.held_variants(record, SCAN, [("SCE", "setup", "rise")])


def test_a_record_of_another_cell_or_without_a_group_is_refused():
    with pytest.raises(CheckError, match="not one of"):
        constraints.held_variants(record_of(SAMPLE), SCAN)
    record = record_of(SAMPLE)
    record["groups"] = record["groups"][1:]
    with pytest.raises(CheckError, match="0 groups hold"):
        constraints.held_variants(record, CELL)


def test_the_check_of_a_scan_flop_runs_every_pin_and_gives_the_held_variant(monkeypatch, tmp_path):
    seen = {}

    def run_points(entries, corner, header, kit, netlist, folder, cell):
        verdicts = []
        for point, written, held in entries:
            seen[point.name] = (cell, held)
            plans = constraints.plans_of(cell, point)
            variants = [variant for plan in plans for variant in constraints.variants_of(plan)]
            shares = {variant.label: (1.05, 1.2) for variant in variants}
            verdicts.append(constraints.judge(figures_of(variants, shares), variants, VDD, held))
        return verdicts

    monkeypatch.setattr(constraints, "run_points", run_points)
    record = tmp_path / "record.json"
    record.write_text(json.dumps(record_of(kit_liberty(), SCAN, ("D", "SCD", "SCE"), scan_labels)))
    lines = []
    failures = constraints.check(config.corner(CORNER), "sky130hd", kit_liberty(), NETLIST, tmp_path, SCAN, 8,
                                 lines.append, record=record)
    assert failures == 0 and len(seen) == 108 and lines[-1] == "108 of 108 points pass, bound 2 ps"
    assert seen["SCE_hold_fall_clk1.5_sce0.01"] == (SCAN, "d0_scd1 open")
    assert seen["SCE_hold_fall_clk1.4_sce1.4"] == (SCAN, None)
    assert seen["setup_rise_clk0.5_d0.5"] == (SCAN, "scan_off open")
    assert seen["SCD_setup_fall_clk0.01_scd1.5"] == (SCAN, "scan_on closed")
    text = next(line for line in lines if line.startswith("SCE_hold_fall CLK 1.5  SCE 0.01"))
    assert "d0_scd1 open inside pass" in text and "d1_scd0 closed inside pass" in text
    assert text.endswith("table holds d0_scd1 open  ok")


def test_the_command_selects_pins_and_processes(monkeypatch, tmp_path):
    for source, target in ((kit_liberty(), f"lib/{CORNER}/uglis_{CORNER}.lib"), (
            TESTS / "fixtures" / "extracted" / f"{SCAN}.spice", f"extracted/{SCAN}.spice")):
        (tmp_path / target).parent.mkdir(parents=True)
        (tmp_path / target).write_text(Path(source).read_text())
    calls = []
    monkeypatch.setattr(constraints, "check", lambda *arguments, **keywords: calls.append((arguments, keywords)) or 0)
    command = ["--build", str(tmp_path), "check-constraints", "--corner", CORNER, "--cell", SCAN]
    assert cli.main(command + ["--pins", "SCE", "--processes", "8"]) == 0
    arguments, keywords = calls[-1]
    assert arguments[5:7] == (SCAN, 8) and keywords["pins"] == ["SCE"] and keywords["tables"] is None
    assert keywords["record"] == tmp_path / "char" / SCAN / f"{CORNER}.json"
    assert cli.main(command + ["--tables", "setup_rise,setup_fall", "--record", "other.json"]) == 0
    assert calls[-1][1]["tables"] == ["setup_rise", "setup_fall"] and calls[-1][1]["record"] == Path("other.json")
    with pytest.raises(SystemExit, match="no constrained pin SET_B"):
        cli.main(command + ["--pins", "SET_B"])


def test_a_missing_or_damaged_record_fails_by_name(capsys, monkeypatch, tmp_path):
    for source, target in ((SAMPLE, f"lib/{CORNER}/uglis_{CORNER}.lib"), (NETLIST, f"extracted/{CELL}.spice")):
        (tmp_path / target).parent.mkdir(parents=True)
        (tmp_path / target).write_text(source.read_text())
    monkeypatch.setattr(constraints, "run_points", lambda *arguments: pytest.fail("a point ran"))
    path = tmp_path / "char" / CELL / f"{CORNER}.json"
    assert cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER]) == 2
    assert f"{path}: no characterisation record" in capsys.readouterr().err
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(record_of(SAMPLE))[:-40])
    assert cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER]) == 2
    assert f"{path}: damaged characterisation record" in capsys.readouterr().err
    record = record_of(SAMPLE)
    del record["groups"][0]["history"]
    path.write_text(json.dumps(record))
    with pytest.raises(SystemExit, match="no history grid beside the"):
        cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER])


# flop.worse_of_histories gave these at (0.01 ns, 0.01 ns), tt_025C_1v80, 0.5 fF on the fixtures, SCE at commit
# b3e4e2f and DE at commit faf909c, whose stored settings leave the master open 2 ns before the measured edge
SCE_SETUP_RISE = 0.26675758  # worst d1_scd0 open; d1_scd0 closed 0.26671, d0_scd1 closed 0.14336
DE_HOLD_FALL = -0.17583902  # worst stored1_d0 open; stored1_d0 closed -0.17589, stored0_d1 closed -0.21859
DE_SETUP_FALL = 0.22852539  # pass-fail alone, worst stored0_d1 closed, every other variant passes there


# these single points are also the second simulation of the new figures: at 2 ps either side of the measured value,
# a value off by a factor of 2 or taken from the other edge fails the inside or the outside run
def cell_run(cell, point, written, held, folder):
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    header = kits.read_header(kit, CORNER)
    netlist = TESTS / "fixtures" / "extracted" / f"{cell}.spice"
    verdict = constraints.run_point(point, written, corner, header, kit, netlist, folder, cell, held)
    print(constraints.line(point, "grid", written, verdict))
    for setting in cells.settings_of(cells.CELLS[cell], point.pin):
        assert (Path(folder) / setting.name / ".spiceinit").read_text() == "set num_threads=1\n"
    return verdict


# the three points run two at a time, one ngspice process each, as CI has two cores
@pytest.fixture(scope="module")
def new_cell_runs(tmp_path_factory):
    work = {
        "scan setup rise": (SCAN, Point("setup", "rise", 0.01, 0.01, "SCE"), SCE_SETUP_RISE, "d1_scd0 open"),
        "enable hold fall": (ENABLE, Point("hold", "fall", 0.01, 0.01, "DE"), DE_HOLD_FALL, "stored1_d0 open"),
        "enable setup fall": (ENABLE, Point("setup", "fall", 0.01, 0.01, "DE"), DE_SETUP_FALL, "stored0_d1 closed"),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(cell_run, cell, point, written, held,
                                     tmp_path_factory.mktemp(name.replace(" ", "_")) / point.name)
                   for name, (cell, point, written, held) in work.items()}
        return {name: future.result() for name, future in futures.items()}


@pytest.fixture(scope="module")
def scan_enable_setup_rise(new_cell_runs):
    return new_cell_runs["scan setup rise"]


@pytest.mark.simulation
def test_scan_enable_setup_rise_passes_inside_under_both_settings(scan_enable_setup_rise):
    verdict = scan_enable_setup_rise
    assert set(verdict.variants) == {variant.label for variant in SCAN_ENABLE}
    assert all(run.inside.passes for run in verdict.variants.values())
    for label, run in verdict.variants.items():
        assert 0.25e-9 < run.reference < 0.35e-9, label


@pytest.mark.simulation
def test_scan_enable_setup_rise_fails_outside_under_the_measured_worst(scan_enable_setup_rise):
    verdict = scan_enable_setup_rise
    assert not verdict.variants["d1_scd0 open"].outside.passes
    assert verdict.variants["d0_scd1 closed"].outside.passes and verdict.variants["d0_scd1 open"].outside.passes
    assert verdict.held == "d1_scd0 open" and verdict.passes


@pytest.fixture(scope="module")
def enable_hold_fall(new_cell_runs):
    return new_cell_runs["enable hold fall"]


@pytest.mark.simulation
def test_enable_hold_fall_passes_inside_under_both_settings(enable_hold_fall):
    assert set(enable_hold_fall.variants) == {variant.label for variant in STORED}
    assert all(run.inside.passes for run in enable_hold_fall.variants.values())


@pytest.mark.simulation
def test_enable_hold_fall_fails_outside_under_the_measured_worst(enable_hold_fall):
    assert not enable_hold_fall.variants["stored1_d0 open"].outside.passes
    assert enable_hold_fall.passes


@pytest.fixture(scope="module")
def enable_setup_fall(new_cell_runs):
    return new_cell_runs["enable setup fall"]


@pytest.mark.simulation
def test_enable_setup_fall_is_judged_pass_fail_alone(enable_setup_fall):
    for label, run in enable_setup_fall.variants.items():
        assert run.reference is None and run.reference_moved < 0.02, label
    assert not enable_setup_fall.variants["stored0_d1 closed"].outside.passes
    assert enable_setup_fall.variants["stored1_d0 closed"].inside.passes
    assert enable_setup_fall.variants["stored1_d0 open"].outside.passes


@pytest.mark.simulation
def test_enable_setup_fall_passes_inside_under_both_settings(enable_setup_fall):
    assert all(run.inside.passes for run in enable_setup_fall.variants.values())
    assert enable_setup_fall.passes


def test_a_deck_of_several_points_holds_each_point_s_runs_under_its_own_names():
    corner = config.corner(CORNER)
    kit = kits.kit("sky130hd")
    entries = [(Point("setup", "fall", 0.5, 0.5), 0.2243), (Point("setup", "fall", 0.01, 1.5), 0.6673)]
    text = constraints.render_points(entries, corner, Header(), kit, NETLIST)
    assert text.count("\ntran ") == 12 and text.count("meas tran") == 48 and text.count(".lib ") == 1
    assert text.startswith("* uglis check-constraints: ") and text.count("* uglis check-constraints: ") == 2
    control = text.split(".control")[1]
    for (point, written), tag in zip(entries, ("p0_", "p1_")):
        for history in HISTORIES:
            timing = constraints.stimulus(point, Header(), VDD, written, history, tag=tag)
            assert f"alter @vclk[pwl] = [ {timing['clock']} ]" in control
            for run in timing["runs"]:
                assert run["name"].startswith(tag)
                assert f"meas tran {run['name']}_delay trig v(clk) val=0.9 td={timing['trigger_after']:.9e} " in control
    names = [name for tag in ("p0_", "p1_") for name in constraints.measurement_names(variants(True), tag)]
    assert all(f"meas tran {name} " in control for name in names)


def test_a_deck_of_two_tables_is_refused():
    entries = [(Point("setup", "fall", 0.5, 0.5), 0.2243), (Point("setup", "rise", 0.5, 0.5), 0.1)]
    with pytest.raises(CheckError, match="one deck holds one table"):
        constraints.render_points(entries, config.corner(CORNER), Header(), kits.kit("sky130hd"), NETLIST)
    with pytest.raises(CheckError, match="at least one point"):
        constraints.render_points([], config.corner(CORNER), Header(), kits.kit("sky130hd"), NETLIST)


def test_a_deck_of_eleven_points_gives_each_point_its_own_measurements(tmp_path, monkeypatch):
    from uglis.config import Corner
    from uglis.verify import constraints

    printed = {}

    def fake_run(text, folder, names):
        for place, name in enumerate(names):
            printed[name] = float(place)
        return dict(printed)

    monkeypatch.setattr(constraints, "run_deck", fake_run)
    monkeypatch.setattr(constraints, "judge", lambda values, variants, vdd, held=None: dict(values))
    monkeypatch.setattr(constraints, "render_points", lambda *arguments, **settings: "")
    points = [constraints.Point("setup", "rise", 0.01 + index / 100, 0.01, "D") for index in range(11)]
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    verdicts = constraints.run_points([(point, 0.1, None) for point in points], corner, None, None, None, tmp_path)
    names = constraints.measurement_names(constraints.PLAIN)
    # the tags p1_ and p10_ begin alike
    assert all(len(verdict) == len(names) for verdict in verdicts)
    assert verdicts[1][names[0]] == printed["p1_" + names[0]]
    assert verdicts[10][names[0]] == printed["p10_" + names[0]]
