import os
import re
import subprocess
from pathlib import Path

import jinja2
import pytest

from uglis import kit, tables
from uglis.characterise import DELAY_LIMIT

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "direct_delays"
FIXTURES = TESTS / "fixtures" / "extracted"
LIBRARIES = {"ci": ROOT / "lib" / "uglis_tt_025C_1v80.lib", "release": ROOT / "lib" / "release" / "uglis_tt_025C_1v80.lib"}
VDD = 1.8
STEP = "2e-12"
# the kit header's slew thresholds are 20% and 80% with a derate of 1, so a full ramp is the index over 0.6
SLEW_SHARE = 0.6
SETTLED_SHARE = 0.1
SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
INVERTER = "sky130_fd_sc_hd__inv_1"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"

pytestmark = pytest.mark.simulation


def ramps(start_level, edges):
    """Full-swing ramps from `start_level` whose 50% crossings fall on the (moment, full ramp) pairs of `edges`."""
    level = start_level * VDD
    points = [(0.0, level)]
    for moment, full in edges:
        start = moment - full / 2
        assert start > points[-1][0]
        points += [(start, level), (start + full, VDD - level)]
        level = VDD - level
    return [f"{value:.9e}" for point in points for value in point]


def held(level):
    return [f"{value:.9e}" for value in (0.0, level * VDD)]


def ports(cell):
    text = (FIXTURES / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no subcircuit {cell} in its fixture"
    return match.group(1).split()


def simulate(folder, cell, sources, output, load, stop, settled_at, title, delay=None):
    """The plain deck in batch ngspice: {delay, settled, final} in seconds and volts; delay is None without a crossing."""
    connections = [SUPPLIES.get(port, port.lower()) for port in ports(cell)]
    driven = {net.lower() for net in sources}
    missing = [net for net in connections if net not in driven and net not in ("vgnd", "vpwr", output.lower())]
    assert not missing, f"no source for {missing}"
    settings = {"delay": False}
    if delay:
        pin, input_edge, output_edge, after = delay
        settings = {"delay": True, "input": pin.lower(), "input_edge": input_edge, "output_edge": output_edge,
                    "after": f"{after:.9e}"}
    template = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)), undefined=jinja2.StrictUndefined)
    text = template.get_template("run.sp.j2").render(
        cell=cell, title=title, pdk_root=os.environ["PDK_ROOT"], netlist=FIXTURES / f"{cell}.spice", vdd=VDD,
        sources={net.lower(): values for net, values in sources.items()}, connections=connections,
        output=output.lower(), load=f"{load * 1e-12:.6e}", step=STEP, stop=f"{stop:.9e}", half=VDD / 2,
        settled_at=f"{settled_at:.9e}", **settings,
    )
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    figures = {}
    for name in ("delay", "settled", "final"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", done.stdout, re.MULTILINE)
        figures[name] = float(match.group(1)) if match else None
    assert figures["settled"] is not None and figures["final"] is not None, done.stdout[-2000:]
    assert not delay or figures["delay"] is not None, done.stdout[-2000:]
    return figures


def at_rail(value, level):
    return abs(value - level * VDD) <= SETTLED_SHARE * VDD


def written_table(library, cell, pin, related_pin, timing_type, table):
    path = LIBRARIES[library]
    groups = [group for group in kit.parse_cell(kit.cell_text(path, cell))
              if group.pin == pin and group.related_pin == related_pin and group.timing_type == timing_type
              and table in group.tables]
    assert len(groups) == 1, f"{path.name}: {len(groups)} {table} tables of {related_pin} to {pin}"
    return groups[0].tables[table]


def within_limit(written, direct):
    return abs(written - direct) <= tables.allowed_error(direct, *DELAY_LIMIT)


@pytest.mark.parametrize("library", ["ci", "release"])
def test_inverter_fall_inside_a_slow_grid_cell_agrees_with_a_direct_run(tmp_path, library):
    transition, load = 1.35, 0.0056
    full = transition / SLEW_SHARE * 1e-9
    moment = 0.2e-9 + full
    figures = simulate(tmp_path / "run", INVERTER, {"A": ramps(0, [(moment, full)])}, "Y", load, moment + full + 2e-9,
                       moment - full, "A rising to Y falling", ("A", "rise", "fall", 0.0))
    assert at_rail(figures["settled"], 1) and at_rail(figures["final"], 0)
    direct = figures["delay"] * 1e9
    written = tables.lookup(written_table(library, INVERTER, "Y", "A", "combinational", "cell_fall"), transition, load)
    detail = f"inv_1 cell_fall at ({transition} ns, {load} pF) written {written * 1e3:.2f} ps, direct {direct * 1e3:.2f} ps"
    print(f"{library}: {detail}")
    assert within_limit(written, direct), detail


def enable_flop_fall(folder, slew, load, lead):
    """CLK to Q falling of edfxtp_1 with DE high and D falling `lead` seconds before the measured clock edge."""
    full = slew / SLEW_SHARE * 1e-9
    measured = 9e-9
    clock = ramps(0, [(1e-9, full), (3e-9, full), (measured, full)])
    data = ramps(0, [(0.3e-9, 20e-12), (measured - lead, 20e-12)])
    figures = simulate(folder, ENABLE_FLOP, {"CLK": clock, "D": data, "DE": held(1)}, "Q", load, measured + 3e-9,
                       measured - full, f"CLK to Q falling, D {lead:.3e} s ahead", ("CLK", "rise", "fall", measured - 0.1e-9))
    assert at_rail(figures["settled"], 1) and at_rail(figures["final"], 0)
    return figures["delay"] * 1e9


@pytest.mark.parametrize("load", [0.0005, 0.00132])
def test_enable_flop_clock_to_q_fall_at_the_fastest_clock_agrees_with_runs_whose_data_settled_long_before(tmp_path, load):
    slew = 0.01
    # one data edge in the open phase and one while the clock is high after the first capture
    direct = [enable_flop_fall(tmp_path / f"lead{index}", slew, load, lead) for index, lead in enumerate((1.5e-9, 7e-9))]
    assert abs(direct[0] - direct[1]) <= 0.5e-3
    table = written_table("release", ENABLE_FLOP, "Q", "CLK", "rising_edge", "cell_fall")
    written = tables.lookup(table, slew, load)
    detail = (f"edfxtp_1 cell_fall at ({slew} ns, {load} pF) written {written * 1e3:.2f} ps, "
              f"direct {direct[0] * 1e3:.2f} and {direct[1] * 1e3:.2f} ps")
    print(detail)
    assert all(within_limit(written, value) for value in direct), detail


def enable_flop_captures(folder, slew, width, value):
    """Whether a CLK high pulse of `width` seconds stores `value` with D settled 3 ns before it and DE high."""
    full = slew / SLEW_SHARE * 1e-9
    pulse = 7e-9
    clock = ramps(0, [(1e-9, full), (3e-9, full), (pulse, full), (pulse + width, full)])
    data = ramps(1 - value, [(4e-9, 20e-12)])
    figures = simulate(folder, ENABLE_FLOP, {"CLK": clock, "D": data, "DE": held(1)}, "Q", 0.0005,
                       pulse + width + 3e-9, pulse - full, f"CLK high for {width:.4e} s storing {value}")
    assert at_rail(figures["settled"], 1 - value)
    return at_rail(figures["final"], value)


def test_enable_flop_clock_high_pulse_width_at_the_fastest_clock_agrees_with_direct_runs(tmp_path):
    slew = 0.01
    table = written_table("release", ENABLE_FLOP, "CLK", "CLK", "min_pulse_width", "rise_constraint")
    written = tables.lookup(table, slew) * 1e-9
    margin = tables.allowed_error(written * 1e9, *DELAY_LIMIT) * 1e-9
    inside = [enable_flop_captures(tmp_path / f"inside{value}", slew, written + margin, value) for value in (1, 0)]
    outside = [enable_flop_captures(tmp_path / f"outside{value}", slew, written - margin, value) for value in (1, 0)]
    detail = (f"edfxtp_1 CLK high pulse written {written * 1e12:.2f} ps, captures 1 and 0 at +{margin * 1e12:.2f} ps "
              f"{inside}, at -{margin * 1e12:.2f} ps {outside}")
    print(detail)
    assert all(inside) and not all(outside), detail
