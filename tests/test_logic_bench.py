"""Tests for scripts/logic_bench.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "scripts" / "logic_bench.py"
NETLIST = ROOT / "build" / "rtl" / "sar_logic_synth.v"


def parse_rtl(name):
    return bench.parse_output((CASES / name).read_text(), bench.RTL_GROUPS, False)


def parse_reset(name):
    return bench.parse_output((CASES / name).read_text(), bench.NETLIST_GROUPS, True)


def run_script(workdir, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(workdir), *options], cwd=ROOT,
                          capture_output=True, text=True)


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, output
    return int(match.group(1))


# parser

def test_clean_log_has_no_failures():
    result = parse_rtl("logic_bench_clean.log")
    assert result.failures == 0
    assert result.groups["transitions"] == (0, 61380)


def test_failing_log_sums_its_groups():
    result = parse_rtl("logic_bench_failing.log")
    assert result.failures == 7
    assert result.groups["random"] == (3, 71272)
    assert result.groups["hung"] == (4, 10301)
    assert len(result.messages) == 4


def test_reset_log_counts_unknown_bits():
    assert parse_reset("reset_test_clean.log").unknown_bits == 0
    result = parse_reset("reset_test_unknown.log")
    assert result.unknown_bits == 5
    assert result.failures == 2


def test_figures_add_both_runs_in_either_order():
    clean, failing = parse_rtl("logic_bench_clean.log"), parse_rtl("logic_bench_failing.log")
    reset_clean, reset_unknown = parse_reset("reset_test_clean.log"), parse_reset("reset_test_unknown.log")
    assert bench.figures(failing, reset_clean) == (7, 0)
    assert bench.figures(clean, reset_unknown) == (2, 5)
    assert bench.figures(failing, reset_unknown) == (9, 5)


@pytest.mark.parametrize("name, pattern", [
    ("logic_bench_no_total.log", "unreadable line.*watchdog"),
    ("logic_bench_garbled.log", "unreadable line.*group wait"),
    ("logic_bench_total_mismatch.log", "does not match"),
    ("logic_bench_missing_group.log", "missing.*held"),
])
def test_broken_rtl_logs_fail(name, pattern):
    with pytest.raises(bench.BenchError, match=pattern):
        parse_rtl(name)


def test_truncated_log_fails():
    lines = (CASES / "logic_bench_clean.log").read_text().splitlines()
    with pytest.raises(bench.BenchError, match="no total line"):
        bench.parse_output("\n".join(lines[:5]) + "\n", bench.RTL_GROUPS, False)
    with pytest.raises(bench.BenchError, match=r"\$finish"):
        bench.parse_output("\n".join(lines[:-1]) + "\n", bench.RTL_GROUPS, False)
    with pytest.raises(bench.BenchError):
        bench.parse_output("", bench.RTL_GROUPS, False)


def test_reset_log_without_unknown_line_fails():
    with pytest.raises(bench.BenchError, match="unknown outputs"):
        parse_reset("reset_test_no_unknown.log")


def test_rtl_log_is_not_a_reset_log():
    with pytest.raises(bench.BenchError):
        bench.parse_output((CASES / "logic_bench_clean.log").read_text(),
                           bench.NETLIST_GROUPS, True)


# whole script

def test_missing_netlist_fails(tmp_path):
    result = run_script(tmp_path / "run", "--netlist", str(tmp_path / "absent.v"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "make synth" in result.stderr


def test_rtl_with_the_reset_replay_is_refused_as_netlist(tmp_path):
    result = run_script(tmp_path / "run", "--netlist", str(ROOT / "rtl" / "sar_logic.sv"))
    assert result.returncode != 0
    assert "reset replay" in result.stderr


def test_broken_rtl_fails_to_compile(tmp_path):
    broken = tmp_path / "sar_logic.sv"
    broken.write_text((ROOT / "rtl" / "sar_logic.sv").read_text().replace("endmodule", "", 1))
    result = run_script(tmp_path / "run", "--rtl", str(broken))
    assert result.returncode != 0
    assert "Icarus compile" in result.stderr
    assert "failures =" not in result.stdout


def test_redundant_weight_of_8_is_caught(tmp_path):
    # Half of the 2046 inputs beside the code transitions have the redundant decision at 1.
    source = (ROOT / "rtl" / "sar_logic.sv").read_text()
    faulty = tmp_path / "sar_logic.sv"
    faulty.write_text(source.replace("{6'd0, bits[7], 4'd0}", "{7'd0, bits[7], 3'd0}"))
    assert faulty.read_text() != source
    result = run_script(tmp_path / "run", "--rtl", str(faulty))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^transitions: 1023 failures in \d+ checks$", result.stdout, re.MULTILINE)
    assert figure(result.stdout, "failures") > 1023


def test_unreset_flop_in_the_netlist_is_counted(tmp_path):
    # DOUT[3] without its reset stays unknown in the three samples up to the first conversion.
    assert NETLIST.exists(), "make synth builds the netlist"
    text = NETLIST.read_text()
    faulty = re.sub(r"(\.Q\(DOUT\[3\]\),\s*\.RESET_B\()[^)]*\)", r"\g<1>1'b1)", text)
    assert faulty != text
    (tmp_path / "sar_logic_synth.v").write_text(faulty)
    result = run_script(tmp_path / "run", "--netlist", str(tmp_path / "sar_logic_synth.v"))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 3
