"""Tests for scripts/logic_power.py."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_stimulus import write_stimulus, write_truncated  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "logic_power.py"
NETLIST = ROOT / "build" / "rtl" / "sar_logic_synth.v"
SMOKE = ROOT / "build" / "rtl" / "smoke" / "logic_smoke.vcd"


class Cases:
    pass


@pytest.fixture(scope="module", autouse=True)
def cases(tmp_path_factory):
    # The tools and the kit must be there, because a power check that cannot run has to fail.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    result = subprocess.run(["make", "-f", "rtl/rtl.mk", "logic_smoke"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert NETLIST.exists() and SMOKE.exists()

    folder = tmp_path_factory.mktemp("logic_cases")
    CASES.smoke = SMOKE
    CASES.fast = folder / "logic_fast.vcd"
    CASES.relaxed = folder / "logic_relaxed.vcd"
    CASES.truncated = folder / "logic_truncated.vcd"
    write_stimulus(CASES.fast, nd=0)
    write_stimulus(CASES.relaxed, nd=12)
    write_truncated(CASES.relaxed, CASES.truncated)
    return CASES


CASES = Cases()


def run_power(vcd, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(vcd), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def power_of(vcd, *options):
    result = run_power(vcd, *options)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"logic_power_uw = ([0-9.]+)\n", result.stdout)
    assert match, result.stdout
    return float(match.group(1))


def time_scaled(source, target, factor):
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("#"):
            line = f"#{int(line[1:]) * factor.numerator // factor.denominator}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def assert_fails(result, pattern):
    assert result.returncode != 0
    assert "logic_power_uw" not in result.stdout
    assert re.search(pattern, result.stderr), result.stderr


def test_smoke_run_is_plausible():
    # Seven conversions in 1.4 us, two with the ND = 12 wait and two cut by CLK.
    power = power_of(CASES.smoke)
    assert 20.0 < power < 80.0


def test_double_rate_doubles_power(tmp_path):
    from fractions import Fraction

    fast = tmp_path / "logic_smoke_double_rate.vcd"
    time_scaled(CASES.smoke, fast, Fraction(1, 2))
    ratio = power_of(fast) / power_of(CASES.smoke)
    assert 1.8 < ratio < 2.05


def test_window_keeps_the_rate(tmp_path):
    # The first five conversions hold both ND = 0 and ND = 12 cases, so their rate is close to the
    # whole run's. A window that was divided by the full length would read far lower.
    whole = power_of(CASES.smoke)
    window = power_of(CASES.smoke, "--start-ns", "0", "--stop-ns", "1000")
    assert 0.8 < window / whole < 1.25


def test_wait_pulses_cost_power():
    # Ten conversions at 5 MS/s with random decisions on return-to-zero rails, once with ND = 12
    # in bit-cycle 4 and once with ND = 0. A replay that lost ND would read the same for both.
    relaxed = power_of(CASES.relaxed)
    fast = power_of(CASES.fast)
    assert relaxed > fast + 10.0


def test_missing_vcd_fails(tmp_path):
    assert_fails(run_power(tmp_path / "absent.vcd"), r"cannot read")


def test_truncated_vcd_fails():
    assert_fails(run_power(CASES.truncated), r"truncated")


def test_vcd_cut_in_header_fails(tmp_path):
    text = CASES.smoke.read_text()
    cut = tmp_path / "header_cut.vcd"
    cut.write_text(text[:text.index("$enddefinitions")])
    assert_fails(run_power(cut), r"enddefinitions")


def test_garbled_vcd_fails(tmp_path):
    text = CASES.smoke.read_text().replace("\n1#\n", "\n1#junk\n", 1)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text(text)
    assert_fails(run_power(garbled), r"undeclared id|unreadable")


def test_vcd_without_logic_nodes_fails(tmp_path):
    text = CASES.smoke.read_text().replace("xlogic.clk_d", "xlogic.clock")
    renamed = tmp_path / "no_clk.vcd"
    renamed.write_text(text)
    assert_fails(run_power(renamed), r"lacks logic inputs")


def test_window_past_the_run_fails():
    assert_fails(run_power(CASES.smoke, "--stop-ns", "5000"), r"after the VCD")


def test_missing_netlist_fails(tmp_path):
    result = run_power(CASES.smoke, "--netlist", str(tmp_path / "none.v"))
    assert_fails(result, r"netlist .* not found")


def test_replay_that_disagrees_with_ngspice_fails(tmp_path):
    # Drop the second DONE pulse from the recorded outputs, as a swapped or misnamed node would.
    lines = CASES.smoke.read_text().splitlines()
    done = next(line.split()[3] for line in lines
                if line.startswith("$var") and line.split()[4] == "xlogic.done_d")
    rises = [index for index, line in enumerate(lines) if line == f"1{done}"]
    falls = [index for index, line in enumerate(lines) if line == f"0{done}"]
    second_rise = rises[1]
    next_fall = min(index for index in falls if index > second_rise)
    del lines[next_fall]
    del lines[second_rise]
    edited = tmp_path / "done_missing.vcd"
    edited.write_text("\n".join(lines) + "\n")
    assert_fails(run_power(edited), r"ngspice does not")


def loads_file(folder, dac_pf, other_pf):
    sdc = folder / f"loads_{dac_pf}_{other_pf}.sdc"
    sdc.write_text("# output loads only\n"
                   f"set_load {dac_pf} [get_ports {{DP[*] DN[*]}}]\n"
                   f"set_load {other_pf} [get_ports {{EN DOUT[*] DONE}}]\n")
    return sdc


def test_output_loads_are_counted(tmp_path):
    # The DAC bits rise once for every decision of their side and fall at each clear, so 1 pF
    # more on each costs far more than the cells, and twice the extra costs twice as much.
    base = power_of(CASES.smoke, "--sdc", str(loads_file(tmp_path, 0.02, 0.01)))
    heavy = power_of(CASES.smoke, "--sdc", str(loads_file(tmp_path, 1.02, 0.01)))
    heavier = power_of(CASES.smoke, "--sdc", str(loads_file(tmp_path, 2.02, 0.01)))
    assert heavy > base + 50.0
    assert (heavier - base) / (heavy - base) == pytest.approx(2.0, rel=0.02)


def test_constraints_without_loads_fail(tmp_path):
    sdc = tmp_path / "no_loads.sdc"
    sdc.write_text("set_input_transition 0.1 [all_inputs]\n")
    assert_fails(run_power(CASES.smoke, "--sdc", str(sdc)), r"sets no output load")


def test_garbled_load_fails(tmp_path):
    sdc = tmp_path / "garbled_load.sdc"
    sdc.write_text("set_load 0,02 [get_ports {DP[*] DN[*]}]\n")
    assert_fails(run_power(CASES.smoke, "--sdc", str(sdc)), r"unreadable load")


def test_missing_constraints_fail(tmp_path):
    assert_fails(run_power(CASES.smoke, "--sdc", str(tmp_path / "absent.sdc")),
                 r"cannot read the constraints")
