import subprocess
import sys
from pathlib import Path

import pytest

from uglis import cli, config
from uglis import kit as kits
from uglis.verify import constraints
from uglis.verify.constraints import HISTORIES, CheckError, Point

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
    assert Point("setup", "rise", 0.01, 0.01).q_rises
    assert not Point("setup", "fall", 0.01, 0.01).q_rises
    assert not Point("hold", "rise", 0.01, 0.01).q_rises
    assert Point("hold", "fall", 0.01, 0.01).q_rises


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
    with pytest.raises(CheckError, match="ports"):
        constraints.subcircuit_ports(TESTS / "fixtures" / "extracted" / "sky130_fd_sc_hd__dlxtn_1.spice",
                                     "sky130_fd_sc_hd__dlxtn_1")
    with pytest.raises(CheckError, match="no subcircuit"):
        constraints.subcircuit_ports(NETLIST, "sky130_fd_sc_hd__dfxtp_1")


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
        constraints.judge(values, True, VDD)
    verdict = constraints.judge(measured(True), True, VDD)
    del verdict.histories[history]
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
    verdict = constraints.judge(measured(q_rises, inside, outside), q_rises, VDD)
    assert set(verdict.histories) == set(HISTORIES)
    for run in verdict.histories.values():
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
    verdict = constraints.judge(measured(True, shares=shares), True, VDD)
    for history, (inside_share, outside_share) in shares.items():
        assert verdict.histories[history].inside.passes == (inside_share < 1.1)
        assert verdict.histories[history].outside.passes == (outside_share < 1.1)
    assert verdict.outside_failures == [history for history in HISTORIES if shares[history][1] > 1.1]
    assert verdict.passes == passes


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_gives_each_history_its_own_reference_and_limit(history):
    changes = {f"{history}_reference_delay": 1.2 * REFERENCE}
    # 1.25 of the common reference is within 1.1 of 1.2 of it
    verdict = constraints.judge(measured(False, 1.25, 1.35, **changes), False, VDD)
    assert verdict.histories[history].limit == pytest.approx(1.1 * 1.2 * REFERENCE)
    assert verdict.histories[history].inside.passes and not verdict.histories[history].outside.passes
    other = next(name for name in HISTORIES if name != history)
    assert verdict.histories[other].limit == pytest.approx(1.1 * REFERENCE)
    assert not verdict.histories[other].inside.passes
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
    verdict = constraints.judge(values, q_rises, VDD)
    run = verdict.histories[history]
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
    verdict = constraints.judge(values, q_rises, VDD)
    run = verdict.histories[history]
    assert run.inside.passes and not run.outside.captured and not run.outside.passes
    assert verdict.outside_failures == [history]
    assert verdict.passes


@pytest.mark.parametrize("history", HISTORIES)
@pytest.mark.parametrize("run", constraints.RUNS)
def test_judge_refuses_q_away_from_its_old_value_before_the_clock(run, history):
    with pytest.raises(CheckError, match=f"{history} {run} run: .*old value"):
        constraints.judge(measured(True, **{f"{history}_{run}_before": 0.2}), True, VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_reference_that_does_not_capture(history):
    with pytest.raises(CheckError, match=f"{history} reference"):
        changes = {f"{history}_reference_end": VDD, f"{history}_reference_delay": None}
        constraints.judge(measured(False, **changes), False, VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_reference_without_clock_to_q(history):
    with pytest.raises(CheckError, match=f"{history} reference"):
        constraints.judge(measured(True, **{f"{history}_reference_delay": None}), True, VDD)


@pytest.mark.parametrize("history", HISTORIES)
def test_judge_refuses_a_settled_run_without_clock_to_q(history):
    with pytest.raises(CheckError, match=f"{history} inside"):
        constraints.judge(measured(True, **{f"{history}_inside_delay": None}), True, VDD)


def test_the_line_names_the_history_whose_outside_run_failed():
    point = Point("hold", "fall", 1.4, 1.4)
    shares = {"closed": (1.05, 1.2), "open": (1.05, 1.05)}
    text = constraints.line(point, "off-grid", -0.344, constraints.judge(measured(True, shares=shares), True, VDD))
    assert "closed inside pass (315.00 ps) outside fail (360.00 ps) clock-to-Q reference 300.00 ps limit 330.00 ps" in " ".join(text.split())
    assert "open inside pass (315.00 ps) outside pass (315.00 ps) clock-to-Q reference 300.00 ps" in " ".join(text.split())
    assert text.endswith("outside fails under closed  ok")
    shares["closed"] = (1.05, 1.05)
    text = constraints.line(point, "off-grid", -0.344, constraints.judge(measured(True, shares=shares), True, VDD))
    assert text.endswith("outside fails under none  FAIL")


def test_check_counts_failed_and_broken_points(monkeypatch, tmp_path):
    corner = config.corner(CORNER)

    def run_point(point, written, *arguments):
        if point.name == "hold_fall_clk0.5_d0.5":
            raise CheckError("no measurement open_inside_end")
        shares = {"closed": (1.05, 1.2), "open": (1.05, 1.05)}
        if point.name == "setup_rise_clk0.07_d0.07":
            shares["closed"] = (1.05, 1.05)
        return constraints.judge(measured(point.q_rises, shares=shares), point.q_rises, VDD)

    monkeypatch.setattr(constraints, "run_point", run_point)
    lines = []
    failures = constraints.check(corner, "sky130hd", SAMPLE, NETLIST, tmp_path, report=lines.append)
    assert failures == 2
    assert len(lines) == 37
    assert "ERROR no measurement open_inside_end" in next(line for line in lines if line.startswith("hold_fall  CLK 0.5  D 0.5"))
    assert lines[-1] == "34 of 36 points pass, bound 2 ps"
    with pytest.raises(CheckError, match="at most 3"):
        constraints.check(corner, "sky130hd", SAMPLE, NETLIST, tmp_path, processes=4)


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
    for run in verdict.histories.values():
        assert 0.2e-9 < run.reference < 0.4e-9
        assert run.inside.passes
    assert verdict.outside_failures
    assert verdict.passes


@pytest.fixture(scope="module")
def hold_fall_runs(tmp_path_factory):
    """hold_rising fall_constraint at CLK 1.4 and D 1.4 ns at the worse-of value and 3 ps below it."""
    folder = tmp_path_factory.mktemp("hold_fall")
    return {
        name: real_run(HOLD_FALL_POINT, written, folder / name)
        for name, written in (("worse", HOLD_FALL_WORSE), ("lowered", HOLD_FALL_WORSE - 0.003))
    }


@pytest.mark.simulation
def test_a_value_three_picoseconds_low_fails_inside_under_closed(hold_fall_runs):
    verdict = hold_fall_runs["lowered"]
    assert not verdict.histories["closed"].inside.passes
    assert not verdict.passes


@pytest.mark.simulation
def test_a_value_three_picoseconds_low_passes_inside_under_open(hold_fall_runs):
    assert hold_fall_runs["lowered"].histories["open"].inside.passes


@pytest.mark.simulation
def test_the_worse_of_value_passes_and_fails_outside_under_closed(hold_fall_runs):
    verdict = hold_fall_runs["worse"]
    assert verdict.histories["closed"].inside.passes and verdict.histories["open"].inside.passes
    assert not verdict.histories["closed"].outside.passes
    assert verdict.passes


@pytest.mark.simulation
def test_the_worse_of_value_passes_outside_under_open(hold_fall_runs):
    run = hold_fall_runs["worse"].histories["open"]
    assert run.outside.captured and run.outside.passes


def test_the_command_fails_without_a_liberty(tmp_path):
    with pytest.raises(SystemExit, match="no Liberty"):
        cli.main(["--build", str(tmp_path), "check-constraints", "--corner", CORNER])


def test_the_check_runs_only_the_named_tables(monkeypatch, tmp_path):
    seen = []

    def refused(point, *arguments):
        seen.append(point.table)
        raise CheckError("no run in this test")

    monkeypatch.setattr(constraints, "run_point", refused)
    lines = []
    failures = constraints.check(config.corner(CORNER), "sky130hd", SAMPLE, NETLIST, tmp_path, report=lines.append,
                                 tables=constraints.table_names("setup_rise,setup_fall"))
    assert sorted(set(seen)) == ["setup_fall", "setup_rise"] and len(seen) == 18
    assert failures == 18 and lines[-1] == "0 of 18 points pass, bound 2 ps"


@pytest.mark.parametrize("text", ["setup_up", "", "setup_rise,nothing"])
def test_an_unknown_table_name_is_refused(text):
    with pytest.raises(CheckError, match="no table"):
        constraints.table_names(text)
