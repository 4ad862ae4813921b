#!/usr/bin/env python3
"""Self-checking bench of the SAR logic on the RTL, and reset test on the synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from logic_power import PowerError, write_cell_models

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_logic.sv"
NETLIST = ROOT / "build" / "rtl" / "sar_logic_synth.v"
BENCH_SOURCES = [ROOT / "rtl" / name
                 for name in ("sar_logic_tb.sv", "sar_dac_model.sv", "sar_loop_model.sv")]
CELL_DIR = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"

RTL_GROUPS = ("random", "transitions", "redundant", "wait", "held", "hung", "reset", "race")
NETLIST_GROUPS = ("netlist",)

GROUP_LINE = re.compile(r"group (\w+): (\d+) failures in (\d+) checks")
TOTAL_LINE = re.compile(r"total: (\d+) failures in (\d+) checks")
UNKNOWN_LINE = re.compile(r"unknown outputs: (\d+) bits in (\d+) samples")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


class BenchResult:
    def __init__(self):
        self.groups = {}          # name -> (failures, checks)
        self.failures = None
        self.unknown_bits = None
        self.messages = []


def parse_output(text, groups, reset_test):
    """Read one testbench log. Every line must be understood, every group must be there once,
    and the total line must agree with the groups."""
    result = BenchResult()
    total = None
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("FAIL "):
            result.messages.append(line)
            continue
        match = GROUP_LINE.fullmatch(line)
        if match:
            name, failures, checks = match.group(1), int(match.group(2)), int(match.group(3))
            if name in result.groups:
                raise BenchError(f"group {name} is reported twice")
            if failures > checks:
                raise BenchError(f"group {name} has more failures than checks")
            result.groups[name] = (failures, checks)
            continue
        match = TOTAL_LINE.fullmatch(line)
        if match:
            if total is not None:
                raise BenchError("the total line appears twice")
            total = (int(match.group(1)), int(match.group(2)))
            continue
        match = UNKNOWN_LINE.fullmatch(line)
        if match and reset_test:
            if result.unknown_bits is not None:
                raise BenchError("the unknown outputs line appears twice")
            if int(match.group(2)) == 0:
                raise BenchError("the reset test sampled no outputs")
            result.unknown_bits = int(match.group(1))
            continue
        if FINISH_LINE.fullmatch(line):
            finished = True
            continue
        raise BenchError(f"unreadable line in the bench output: {line!r}")

    if total is None:
        raise BenchError("the bench printed no total line, so it did not finish")
    if not finished:
        raise BenchError("the bench did not reach $finish")
    missing = [name for name in groups if name not in result.groups]
    if missing:
        raise BenchError(f"groups missing from the bench output: {', '.join(missing)}")
    extra = [name for name in result.groups if name not in groups]
    if extra:
        raise BenchError(f"unexpected groups in the bench output: {', '.join(extra)}")
    empty = [name for name, (_, checks) in result.groups.items() if checks == 0]
    if empty:
        raise BenchError(f"groups without a check: {', '.join(empty)}")
    failures = sum(f for f, _ in result.groups.values())
    checks = sum(c for _, c in result.groups.values())
    if total != (failures, checks):
        raise BenchError(f"the total line ({total[0]} failures in {total[1]} checks) does not "
                         f"match the groups ({failures} in {checks})")
    if reset_test and result.unknown_bits is None:
        raise BenchError("the reset test printed no unknown outputs line")
    result.failures = failures
    return result


def run(command, workdir, what):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found on PATH")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = output.strip().splitlines()[-15:]
        raise BenchError(f"{what} failed (exit {result.returncode}):\n" + "\n".join(tail))
    return output


def run_bench(name, sources, defines, workdir, groups, reset_test):
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", *[f"-D{d}" for d in defines], "-s", "sar_logic_tb",
         "-o", image, *[str(s) for s in sources]], workdir, f"{name}: Icarus compile")
    output = run(["vvp", "-n", image], workdir, f"{name}: simulation")
    (workdir / f"{name}.log").write_text(output)
    try:
        return parse_output(output, groups, reset_test)
    except BenchError as error:
        raise BenchError(f"{name}: {error}")


def logic_bench(workdir, rtl, netlist, cell_dir):
    for path, what in ((rtl, "RTL"), (cell_dir, "cell models"), *((s, "bench source")
                                                                   for s in BENCH_SOURCES)):
        if not Path(path).exists():
            raise BenchError(f"{what} {path} not found")
    if not Path(netlist).exists():
        raise BenchError(f"netlist {netlist} not found (make synth builds it)")

    # The RTL replays reset outside synthesis, which would hide an unreset flop.
    if "reset_replay" in Path(netlist).read_text():
        raise BenchError(f"{netlist} carries the simulation-only reset replay")

    bench = run_bench("rtl_bench", [*BENCH_SOURCES, rtl], [], workdir, RTL_GROUPS, False)

    try:
        write_cell_models(Path(cell_dir), workdir / "cells.v")
    except PowerError as error:
        raise BenchError(str(error))
    reset = run_bench("reset_test", [*BENCH_SOURCES, netlist, workdir / "cells.v",
                                     Path(cell_dir) / "sg13g2_udp.v"],
                      ["NETLIST"], workdir, NETLIST_GROUPS, True)
    return bench, reset


def figures(bench, reset):
    """failures over both runs, and the unknown output bits of the reset test"""
    return bench.failures + reset.failures, reset.unknown_bits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("workdir", nargs="?", help="work folder, default $SIGNOFF_DIR")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--cells", help="folder of the kit's cell Verilog models")
    args = parser.parse_args()

    try:
        folder = args.workdir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise BenchError("no work folder: give one or set SIGNOFF_DIR")
        workdir = Path(folder).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise BenchError("PDK_ROOT is not set")
            cells = str(Path(os.environ["PDK_ROOT"]) / CELL_DIR)
        bench, reset = logic_bench(workdir, Path(args.rtl).resolve(),
                                   Path(args.netlist).resolve(), Path(cells))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for result in (bench, reset):
        for name, (failures, checks) in result.groups.items():
            print(f"{name}: {failures} failures in {checks} checks")
        for message in result.messages:
            print(message)
    failures, unknown_bits = figures(bench, reset)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
