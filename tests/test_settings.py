import numpy
import pytest

from uglis import cells
from uglis.bench import Deck
from uglis.measure import MeasurementError, asynchronous, flop, jobs
from uglis.measure.session import Session
from tests.test_asynchronous import RecordingEngine, header

SCAN = cells.cell("sdfxbp_1")
ENABLE = cells.cell("edfxtp_1")
PRESET = cells.cell("dfstp_4")
VDD = 1.8


def session_of(cell, engine=None):
    deck = Deck(cell.name, "tt_025C_1v80", "nominal", "", "", "", VDD, list(cell.inputs), list(cell.outputs))
    return Session(engine or RecordingEngine(0), deck, header(), cell)


def levels_at(corners, moment):
    """Level of a PWL source, as a share of vdd, at one moment."""
    times, values = corners[0::2], corners[1::2]
    return float(numpy.interp(moment, times, values)) / VDD


@pytest.mark.parametrize("name, check, edge, before, after", [
    ("d0_scd1", "setup", "rise", 0, 1), ("d0_scd1", "setup", "fall", 1, 0),
    ("d1_scd0", "setup", "rise", 1, 0), ("d1_scd0", "setup", "fall", 0, 1),
    ("d0_scd1", "hold", "rise", 1, 0), ("d1_scd0", "hold", "fall", 1, 0),
])
def test_scan_enable_moves_q_to_the_selected_input(name, check, edge, before, after):
    setting = next(setting for setting in cells.settings_of(SCAN, "SCE") if setting.name == name)
    assert flop.values_of(SCAN, check, edge, "SCE", setting) == (before, after, None)


@pytest.mark.parametrize("name, stored", [("stored0_d1", 0), ("stored1_d0", 1)])
@pytest.mark.parametrize("check, edge, moves", [("setup", "rise", True), ("setup", "fall", False),
                                                ("hold", "rise", False), ("hold", "fall", True)])
def test_data_enable_moves_q_only_where_it_passes_d_at_the_clock(name, stored, check, edge, moves):
    setting = next(setting for setting in cells.settings_of(ENABLE, "DE") if setting.name == name)
    before, after, preload = flop.values_of(ENABLE, check, edge, "DE", setting)
    assert before == stored and preload == 1
    assert after == (1 - stored if moves else stored)


def test_a_setting_that_leaves_the_stored_value_unknown_is_refused():
    keeping = cells.Setting("keeps", {"D": 1})
    with pytest.raises(MeasurementError, match="unknown stored value"):
        flop.values_of(ENABLE, "setup", "rise", "DE", keeping)


def test_a_stored_setting_without_a_data_level_is_refused():
    with pytest.raises(MeasurementError, match="no level of D"):
        flop.values_of(ENABLE, "setup", "rise", "DE", cells.Setting("bare", {}, stored=0))


def test_a_pin_with_no_stated_setting_is_refused():
    with pytest.raises(MeasurementError, match="no setting"):
        flop.Constraint(session_of(PRESET), "setup", "rise", 0.01, 0.01, 0.0005, pin="SET_B")
    with pytest.raises(MeasurementError, match="no setup or hold of CLK"):
        flop.Constraint(session_of(SCAN), "setup", "rise", 0.01, 0.01, 0.0005, pin="CLK")
    with pytest.raises(KeyError, match="no setting"):
        cells.settings_of(ENABLE, "CLK")


def test_next_state_with_a_missing_level_fails_by_name():
    with pytest.raises(KeyError, match="SCD"):
        cells.next_value(SCAN, {"D": 1, "SCE": 0})


def test_a_stored_setting_writes_its_value_first_and_moves_d_while_the_clock_is_high():
    setting = cells.settings_of(ENABLE, "DE")[1]
    session = session_of(ENABLE, RecordingEngine(1))
    measure = flop.Constraint(session, "setup", "rise", 0.01, 0.01, 0.0005, history="closed", pin="DE", setting=setting)
    run, second, stop = measure.simulate(50e-12)
    sources = session.engine.sources
    clock, enable, data = sources["vclk"], sources["vde"], sources["vd"]
    clock_times = clock[0::2]
    # the preload edge: the clock rises with D at the stored 1 and DE passing it
    writes = clock_times[1]
    assert levels_at(clock, writes - 1e-12) == 0 and levels_at(clock, writes + 0.1e-9) == 1
    assert levels_at(data, writes) == 1 and levels_at(enable, writes) == 1
    # D moves to 0 once, while the clock is high after the first edge of the measured sequence
    data_start = data[0::2][1]
    assert levels_at(data, data_start + 0.1e-9) == 0 and len(data) == 8
    assert levels_at(clock, data_start) == 1 and levels_at(clock, data_start + 0.05e-9) == 1
    assert levels_at(enable, data_start) == 0
    assert levels_at(clock, second - 0.1e-9) == 0 and levels_at(enable, second) == 1


def test_a_plain_pin_gets_no_preload():
    session = session_of(SCAN, RecordingEngine(1))
    setting = cells.settings_of(SCAN, "SCE")[1]
    flop.Constraint(session, "setup", "rise", 0.01, 0.01, 0.0005, history="closed", pin="SCE", setting=setting).simulate(50e-12)
    sources = session.engine.sources
    assert len(sources["vd"]) == 4 and levels_at(sources["vd"], 0.0) == 1
    assert levels_at(sources["vscd"], 0.0) == 0
    assert levels_at(sources["vclk"], 0.0) == 1


def made_up_settings(monkeypatch, limits, reference=300e-12):
    """Every Constraint answers by the limit of its setting and history; a pass-fail one by the limit alone."""

    def outcome(self, offset):
        limit = limits[(self.setting.name, self.history)]
        if not self.transition:
            return offset >= limit, None
        if offset < limit - 40e-12:
            return False, None
        if offset >= limit:
            return True, reference
        return True, reference * (1 + 0.25 * (limit - offset) / 40e-12)

    monkeypatch.setattr(flop.Constraint, "outcome", outcome)


def limits_of(first, second, pin="SCE", cell=SCAN):
    names = [setting.name for setting in cells.settings_of(cell, pin)]
    return {(names[0], "closed"): first, (names[0], "open"): first - 3e-12,
            (names[1], "closed"): second, (names[1], "open"): second - 3e-12}


@pytest.mark.parametrize("first, second, worse", [(50e-12, 80e-12, "d1_scd0"), (80e-12, 50e-12, "d0_scd1")],
                         ids=["second worse", "first worse"])
def test_a_scan_enable_table_holds_the_worse_of_two_settings(monkeypatch, first, second, worse):
    made_up_settings(monkeypatch, limits_of(first, second))
    result = flop.worse_of_histories(session_of(SCAN), "setup", "rise", 0.01, 0.01, 0.0005, 10.0, 0.0, None, True,
                                     flop.HISTORIES, "SCE")
    assert result["setting"] == worse and result["history"] == "closed"
    assert result["pushout"] == pytest.approx(max(first, second) * 1e9 - 16e-3, abs=0.1e-3)
    assert set(result["histories"]) == {"d0_scd1 closed", "d0_scd1 open", "d1_scd0 closed", "d1_scd0 open"}


@pytest.mark.parametrize("first, second, worse", [(-120e-12, -90e-12, "stored1_d0"), (-90e-12, -120e-12, "stored0_d1")],
                         ids=["second worse", "first worse"])
def test_a_data_enable_hold_holds_the_worse_setting_even_when_negative(monkeypatch, first, second, worse):
    made_up_settings(monkeypatch, limits_of(first, second, "DE", ENABLE))
    result = flop.worse_of_histories(session_of(ENABLE), "hold", "rise", 0.01, 0.01, 0.0005, 10.0, -0.1e-9, None, True,
                                     flop.HISTORIES, "DE")
    # DE rising after the clock keeps the stored value, so the figure is pass-fail alone
    assert "pushout" not in result and result["setting"] == worse
    assert result["passfail"] == pytest.approx(max(first, second) * 1e9, abs=0.1e-3)


def midpoint(cell=SCAN, pin="SCE", centre=34e-12, first=(), check="setup", edge="rise"):
    return flop.within_variants(session_of(cell), check, edge, 0.01, 0.01, 0.0005, 10.0, centre, 1.5e-12,
                                flop.HISTORIES, pin, first)


@pytest.mark.parametrize("first, second", [(50e-12, 50.5e-12), (50.5e-12, 50e-12), (50e-12, 90e-12), (90e-12, 50e-12)])
def test_a_midpoint_check_bounds_the_worse_setting(monkeypatch, first, second):
    made_up_settings(monkeypatch, limits_of(first, second))
    found = midpoint()
    worst = max(first, second) * 1e9 - 16e-3
    if "within" in found:
        low, high = found["within"]
        assert low < worst <= high
    else:
        assert found["pushout"] == pytest.approx(worst, abs=0.1e-3)


def history_limits(closed, open_):
    return {("", "closed"): closed, ("", "open"): open_}


@pytest.mark.parametrize("closed, open_, worse", [(20e-12, 33e-12, "open"), (33e-12, 20e-12, "closed")],
                         ids=["open worse", "closed worse"])
def test_a_midpoint_check_finds_the_worse_history(monkeypatch, closed, open_, worse):
    # run AC: the open history lay 13 ps above the closed one, which the old check ran alone and read 13 ps low
    made_up_settings(monkeypatch, {(None, history): limit for (_, history), limit in history_limits(closed, open_).items()})
    monkeypatch.setattr(cells, "settings_of", lambda cell, pin: (cells.Setting(None, {}),))
    found = midpoint(cells.cell("dfxtp_2"), "D", centre=20e-12)
    assert "within" not in found and found["history"] == worse
    assert found["pushout"] == pytest.approx(33e-3 - 16e-3, abs=0.1e-3)


def test_a_midpoint_within_the_worse_history_passes_though_the_other_passes_below(monkeypatch):
    # design review 34: a benign variant passing outside the bracket does not make the midpoint a miss
    made_up_settings(monkeypatch, {(None, "closed"): 20e-12 + 16e-12, (None, "open"): 34e-12 + 16e-12})
    monkeypatch.setattr(cells, "settings_of", lambda cell, pin: (cells.Setting(None, {}),))
    found = midpoint(cells.cell("dfxtp_2"), "D", centre=34e-12)
    assert found["within"] == [pytest.approx(32.5e-3), pytest.approx(35.5e-3)]


@pytest.mark.parametrize("held", ["closed", "open"])
def test_the_lower_end_runs_the_held_variant_first_and_stops_at_its_failure(monkeypatch, held):
    limits = {(None, "closed"): 34e-12 + 16e-12, (None, "open"): 34e-12 + 16e-12}
    made_up_settings(monkeypatch, limits)
    monkeypatch.setattr(cells, "settings_of", lambda cell, pin: (cells.Setting(None, {}),))
    calls = []
    outcome = flop.Constraint.outcome
    monkeypatch.setattr(flop.Constraint, "outcome",
                        lambda self, offset: calls.append((self.history, offset)) or outcome(self, offset))
    found = midpoint(cells.cell("dfxtp_2"), "D", centre=34e-12, first=(held,))
    assert "within" in found and found["pushout_steps"] == 5
    # a reference and the upper end for each history, then the lower end under the held history alone
    assert [history for history, _ in calls] == [held, held, *([h for h in flop.HISTORIES if h != held] * 2), held]
    assert calls[-1][1] == pytest.approx(32.5e-12)


def test_a_midpoint_with_every_variant_below_is_searched_in_full(monkeypatch):
    made_up_settings(monkeypatch, limits_of(20e-12, 10e-12))
    found = midpoint()
    assert found["setting"] == "d0_scd1" and found["pushout"] == pytest.approx(4e-3, abs=0.1e-3)
    assert set(found["histories"]) == {"d0_scd1 closed", "d0_scd1 open", "d1_scd0 closed", "d1_scd0 open"}


@pytest.mark.parametrize("first, second", [(-120e-12, -90e-12), (-90e-12, -120e-12)], ids=["second worse", "first worse"])
def test_a_pass_fail_midpoint_bounds_the_worse_setting(monkeypatch, first, second):
    made_up_settings(monkeypatch, limits_of(first, second, "DE", ENABLE))
    found = midpoint(ENABLE, "DE", centre=max(first, second) - 0.5e-12, check="hold")
    low, high = found["within"]
    assert low < max(first, second) * 1e9 <= high and "pushout_steps" not in found


def test_a_midpoint_naming_an_unknown_variant_fails_by_name(monkeypatch):
    made_up_settings(monkeypatch, limits_of(50e-12, 50e-12))
    with pytest.raises(MeasurementError, match="no variant nosetting closed"):
        midpoint(first=("nosetting closed",))


def test_a_job_names_an_unknown_setting():
    with pytest.raises(MeasurementError, match="no setting nosetting"):
        jobs.setting_of(SCAN, "SCE", "nosetting")


@pytest.mark.parametrize("slow", [(1, 0), (0, 1)])
def test_a_control_delay_is_its_slowest_side_state(monkeypatch, slow):
    def control_to_q(session, slew, load, clock_level, data_level):
        delay = 0.40 if (clock_level, data_level) == slow else 0.34
        return {"cell_rise": delay, "rise_transition": 0.03 + delay / 10}

    monkeypatch.setattr(asynchronous, "control_to_q", control_to_q)
    result = asynchronous.clear_to_q(session_of(PRESET), 0.01, 0.0005)
    assert result["cell_rise"] == 0.40 and result["rise_transition"] == pytest.approx(0.07)
    assert result["side_state"] == {"CLK": slow[0], "D": slow[1]}


def test_a_preset_stores_one_and_a_clear_zero():
    assert asynchronous.control(PRESET) == ("SET_B", 1)
    assert asynchronous.control(cells.cell("dfrtp_1")) == ("RESET_B", 0)
    with pytest.raises(MeasurementError, match="no active-low clear or preset"):
        asynchronous.control(SCAN)


def test_a_second_output_is_measured_with_the_others_at_the_least_load():
    session = session_of(SCAN)
    assert flop.output_loads(session, "Q_N", 0.1) == {"Q": flop.OTHER_LOAD, "Q_N": 0.1}
    assert flop.output_loads(session_of(cells.cell("dfxtp_2")), "Q", 0.1) is None
    with pytest.raises(MeasurementError, match="no output"):
        flop.output_loads(session, "QB", 0.1)


@pytest.mark.parametrize("name", ["sdfxbp_1", "edfxtp_1", "dfstp_4"])
def test_every_constraint_stimulus_builds_at_the_ends_of_the_index(name):
    cell = cells.cell(name)
    for pin in [cell.data] + [pin for pin in cells.SETTINGS.get(cell.name, {}) if pin != cell.data]:
        for setting in cells.settings_of(cell, pin):
            for check in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    for history in flop.HISTORIES:
                        for related, constrained in ((0.01, 1.5), (1.5, 0.01), (1.5, 1.5)):
                            for offset in (-1e-9, 1e-9):
                                measure = flop.Constraint(session_of(cell, RecordingEngine(0)), check,
                                                          edge, related, constrained, 0.0005, history=history, pin=pin,
                                                          setting=setting)
                                measure.session.engine.high = measure.q_before
                                measure.simulate(offset)


@pytest.mark.parametrize("first, second", [(-300e-12, 400e-12), (400e-12, -300e-12)], ids=["second far above", "first far above"])
def test_settings_far_apart_are_confirmed_without_running_out_of_doublings(monkeypatch, first, second):
    made_up_settings(monkeypatch, limits_of(first, second))
    result = flop.worse_of_histories(session_of(SCAN), "setup", "rise", 0.01, 0.01, 0.0005, 10.0, 0.0, None, False,
                                     flop.HISTORIES, "SCE")
    assert result["pushout"] == pytest.approx(max(first, second) * 1e9 - 16e-3, abs=0.1e-3)
    assert result["setting"] == ("d0_scd1" if first > second else "d1_scd0")
