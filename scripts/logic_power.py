#!/usr/bin/env python3
"""Power of the SAR logic from the digital activity of an ngspice run."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import flow_run

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "build" / "rtl" / "sar_logic_synth.v"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
LIBERTY_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Digital node names in benches/sar_logic.inc, without the instance prefix, and the port bit each
# one drives. Only the inputs are replayed, DONE is used to check the replay.
INPUTS = {
    "clk_d": "CLK",
    "rst_n_d": "RST_N",
    "cmprdy_d": "CMPRDY",
    "outp_d": "OUTP",
    "outn_d": "OUTN",
    "nc2_d": "NC[2]",
    "nc1_d": "NC[1]",
    "nc0_d": "NC[0]",
    "nd3_d": "ND[3]",
    "nd2_d": "ND[2]",
    "nd1_d": "ND[1]",
    "nd0_d": "ND[0]",
}
DONE_NODE = "done_d"

TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6, "ms": 1e9, "s": 1e12}
TB_NAME = "logic_power_tb"


class PowerError(Exception):
    pass


def port_loads(sdc):
    """The set_load lines of the flow's constraints, which stand for the blocks the outputs
    drive: the DAC drivers behind DP and DN, and whatever reads EN, DOUT and DONE."""
    try:
        text = Path(sdc).read_text()
    except OSError as error:
        raise PowerError(f"cannot read the constraints {sdc}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if not line.startswith("set_load"):
            continue
        match = re.fullmatch(r"set_load\s+([0-9.]+)\s+(\[get_ports\s+\{[A-Za-z0-9_\[\]* ]+\}\])",
                             line.strip())
        if not match or not float(match.group(1)) > 0:
            raise PowerError(f"{sdc}: unreadable load {line.strip()!r}")
        lines.append(f"set_load {match.group(1)} {match.group(2)}")
    if not lines:
        raise PowerError(f"{sdc} sets no output load")
    return lines


class Vcd:
    def __init__(self):
        self.names = {}        # id code -> full name
        self.changes = {}      # full name -> [(time_ps, value)]
        self.end_ps = 0


def parse_vcd(path):
    """Read a scalar-only VCD as ngspice's eprvcd writes it, failing on anything incomplete."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PowerError(f"cannot read {path}: {error.strerror}")
    if not text:
        raise PowerError(f"{path} is empty")
    if not text.endswith("\n"):
        raise PowerError(f"{path} ends in the middle of a line (truncated?)")

    vcd = Vcd()
    tokens = text.split()
    scale = None
    position = 0

    # header
    while True:
        if position >= len(tokens):
            raise PowerError(f"{path}: header has no $enddefinitions (truncated?)")
        token = tokens[position]
        try:
            closing = tokens.index("$end", position)
        except ValueError:
            raise PowerError(f"{path}: unterminated {token} (truncated?)")
        body = tokens[position + 1:closing]
        if token == "$timescale":
            match = re.fullmatch(r"(1|10|100)(fs|ps|ns|us|ms|s)", "".join(body))
            if not match:
                raise PowerError(f"{path}: unreadable $timescale {' '.join(body)}")
            scale = int(match.group(1)) * TIME_UNITS_PS[match.group(2)]
        elif token == "$var":
            if len(body) != 4:
                raise PowerError(f"{path}: unreadable $var {' '.join(body)}")
            if body[1] != "1":
                raise PowerError(f"{path}: {body[3]} is {body[1]} bits wide, only scalars are read")
            vcd.names[body[2]] = body[3]
            vcd.changes[body[3]] = []
        elif token == "$enddefinitions":
            position = closing + 1
            break
        elif not token.startswith("$"):
            raise PowerError(f"{path}: unexpected {token!r} in the header")
        position = closing + 1

    if scale is None:
        raise PowerError(f"{path}: no $timescale")
    if not vcd.names:
        raise PowerError(f"{path}: no variables")

    # value changes
    now = 0
    seen_time = False
    in_dumpvars = False
    for token in tokens[position:]:
        if token.startswith("#"):
            try:
                time_ps = round(int(token[1:]) * scale)
            except ValueError:
                raise PowerError(f"{path}: bad time stamp {token!r}")
            if time_ps < now:
                raise PowerError(f"{path}: time goes back at {token}")
            now = time_ps
            seen_time = True
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff"):
            in_dumpvars = True
        elif token == "$end":
            if not in_dumpvars:
                raise PowerError(f"{path}: stray $end")
            in_dumpvars = False
        elif token[0] in "01xXzZ" and len(token) > 1:
            code = token[1:]
            if code not in vcd.names:
                raise PowerError(f"{path}: change on undeclared id {code!r}")
            vcd.changes[vcd.names[code]].append((now, token[0].lower()))
        else:
            raise PowerError(f"{path}: unreadable value change {token!r}")
    if in_dumpvars:
        raise PowerError(f"{path}: $dumpvars block never closed (truncated?)")
    if not seen_time:
        raise PowerError(f"{path}: no time stamps")
    vcd.end_ps = now
    return vcd


def find_logic_nodes(vcd, instance):
    """Map each logic input to its VCD name, taking the one sar_logic_cosim instance."""
    prefixes = set()
    for name in vcd.changes:
        head, _, leaf = name.rpartition(".")
        if leaf in INPUTS and (instance is None or head == instance):
            prefixes.add(head)
    if not prefixes:
        where = f" under {instance}" if instance else ""
        raise PowerError(f"no sar_logic_cosim nodes{where} in the VCD")
    if len(prefixes) > 1:
        raise PowerError(f"several logic instances in the VCD ({', '.join(sorted(prefixes))}), "
                         "choose one with --instance")
    prefix = prefixes.pop()

    def full(leaf):
        return f"{prefix}.{leaf}" if prefix else leaf

    missing = [leaf for leaf in INPUTS if full(leaf) not in vcd.changes]
    if missing:
        raise PowerError(f"the VCD lacks logic inputs {', '.join(full(m) for m in missing)}")
    nodes = {INPUTS[leaf]: full(leaf) for leaf in INPUTS}
    done = full(DONE_NODE) if full(DONE_NODE) in vcd.changes else None
    return nodes, done


def rising_edges(changes, start_ps, stop_ps):
    count = 0
    previous = None
    for time_ps, value in changes:
        if previous is not None and previous != "1" and value == "1" and start_ps < time_ps <= stop_ps:
            count += 1
        previous = value
    return count


def verilog_bit(value):
    return {"0": "1'b0", "1": "1'b1", "x": "1'bx", "z": "1'bz"}[value]


def write_testbench(path, vcd, nodes, start_ps, stop_ps):
    events = {}
    initial = {}
    for port, name in nodes.items():
        for time_ps, value in vcd.changes[name]:
            if time_ps == 0:
                initial[port] = value
            elif time_ps <= stop_ps:
                events.setdefault(time_ps, []).append((port, value))
    for port in nodes:
        if port not in initial:
            raise PowerError(f"no value at time 0 for {nodes[port]}")

    lines = [
        "`timescale 1ps / 1ps",
        f"module {TB_NAME};",
        "  reg CLK, RST_N, CMPRDY, OUTP, OUTN;",
        "  reg [2:0] NC;",
        "  reg [3:0] ND;",
        "  wire EN, DONE;",
        "  wire [9:0] DP, DN, DOUT;",
        "",
        "  sar_logic dut (.CLK(CLK), .RST_N(RST_N), .CMPRDY(CMPRDY), .OUTP(OUTP), .OUTN(OUTN),",
        "                 .NC(NC), .ND(ND), .EN(EN), .DP(DP), .DN(DN), .DOUT(DOUT), .DONE(DONE));",
        "",
        '  always @(posedge DONE) $display("done_rise %0t", $time);',
        "",
        "  initial begin",
        '    $dumpfile("gate.vcd");',
    ]
    lines += [f"    {port} = {verilog_bit(value)};" for port, value in initial.items()]

    # The dump starts at the window start, and its times are shifted to zero afterwards because
    # OpenSTA divides the toggle count by the last time stamp, not by the span.
    timeline = sorted(set(events) | {start_ps, stop_ps})
    now = 0
    for time_ps in timeline:
        if time_ps > now:
            lines.append(f"    #{time_ps - now};")
            now = time_ps
        for port, value in events.get(time_ps, []):
            lines.append(f"    {port} = {verilog_bit(value)};")
        if time_ps == start_ps:
            lines.append(f"    $dumpvars(0, {TB_NAME}.dut);")
        if time_ps == stop_ps:
            lines += [
                "    $dumpall;",
                '    $display("replay_end %0t", $time);',
                "    $finish;",
            ]
    lines += ["  end", "endmodule", ""]
    path.write_text("\n".join(lines))


def rise_times(changes):
    times = []
    previous = None
    for time_ps, value in changes:
        if previous is not None and previous != "1" and value == "1":
            times.append(time_ps)
        previous = value
    return times


def check_done(output, spice_done, stop_ps):
    # ngspice sees DONE a d_cosim delay (under 1 ns) after the replay does. Every replayed DONE
    # must have its ngspice twin, and every ngspice DONE that is clear of the window end its replay.
    lag_ps = 2000
    replay = [int(t) for t in re.findall(r"^done_rise (\d+)$", output, re.MULTILINE)]
    spice = rise_times(spice_done)
    for time_ps in replay:
        if not any(time_ps <= t <= time_ps + lag_ps for t in spice):
            raise PowerError(f"the gate-level replay raises DONE at {time_ps} ps and ngspice does not")
    for time_ps in spice:
        if time_ps <= stop_ps - lag_ps and not any(time_ps - lag_ps <= t <= time_ps for t in replay):
            raise PowerError(f"ngspice raises DONE at {time_ps} ps and the gate-level replay does not")


def write_cell_models(source_dir, target):
    # Icarus rejects the models' ifnone edge paths. They only carry zero delays, so they are dropped.
    models = source_dir / "sg13g2_stdcell.v"
    try:
        text = models.read_text()
    except OSError as error:
        raise PowerError(f"cannot read {models}: {error.strerror}")
    target.write_text(re.sub(r"ifnone\s*\([^;]*;", "", text))


def shift_vcd(source, target, start_ps):
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("#"):
            line = f"#{int(line[1:]) - start_ps}"
        lines.append(line)
    target.write_text("\n".join(lines) + "\n")


def run(command, workdir, what):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} not found on PATH")
    except subprocess.TimeoutExpired:
        raise PowerError(f"{what} timed out")
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-15:]
        raise PowerError(f"{what} failed (exit {result.returncode}):\n" + "\n".join(tail))
    return result.stdout + result.stderr


def parse_power(report):
    start = report.find("{")
    end = report.rfind("}")
    if start < 0 or end < start:
        raise PowerError("no power table in the OpenSTA report")
    try:
        table = json.loads(report[start:end + 1])
        total = float(table["Total"]["total"])
    except (ValueError, KeyError, TypeError):
        raise PowerError("unreadable power table in the OpenSTA report")
    if not total > 0:
        raise PowerError(f"OpenSTA reports a total power of {total} W")
    return total


def logic_power_uw(vcd_path, netlist, liberty, cell_dir, workdir, instance=None,
                   start_ns=None, stop_ns=None, spef=None, sdc=CONSTRAINTS):
    vcd = parse_vcd(vcd_path)
    nodes, done_node = find_logic_nodes(vcd, instance)

    start_ps = 0 if start_ns is None else round(start_ns * 1e3)
    stop_ps = vcd.end_ps if stop_ns is None else round(stop_ns * 1e3)
    if not 0 <= start_ps < stop_ps:
        raise PowerError(f"empty window {start_ps} ps to {stop_ps} ps")
    if stop_ps > vcd.end_ps:
        raise PowerError(f"window ends at {stop_ps} ps, after the VCD ({vcd.end_ps} ps)")
    clock_edges = rising_edges(vcd.changes[nodes["CLK"]], start_ps, stop_ps)
    if clock_edges < 1:
        raise PowerError("CLK never rises in the window, so the logic did not run")
    clock_period_ns = (stop_ps - start_ps) / clock_edges / 1e3

    inputs = [(netlist, "netlist"), (liberty, "Liberty"), (cell_dir, "cell models")]
    if spef is not None:
        inputs.append((spef, "SPEF"))
    for path, what in inputs:
        if not Path(path).exists():
            raise PowerError(f"{what} {path} not found")

    loads = port_loads(sdc)
    workdir = Path(workdir)
    write_testbench(workdir / "replay_tb.v", vcd, nodes, start_ps, stop_ps)
    write_cell_models(Path(cell_dir), workdir / "cells.v")
    run(["iverilog", "-g2012", "-o", "replay.vvp", "replay_tb.v", str(Path(netlist).resolve()),
         "cells.v", str(Path(cell_dir, "sg13g2_udp.v").resolve())], workdir, "Icarus compile")
    output = run(["vvp", "-n", "replay.vvp"], workdir, "gate-level replay")

    if not re.search(r"^replay_end \d+$", output, re.MULTILINE):
        raise PowerError("the gate-level replay did not finish")
    if done_node is not None:
        check_done(output, vcd.changes[done_node], stop_ps)

    gate_vcd = workdir / "gate.vcd"
    if not gate_vcd.exists():
        raise PowerError("the gate-level replay wrote no VCD")
    shift_vcd(gate_vcd, workdir / "gate_window.vcd", start_ps)

    parasitics = [] if spef is None else [f"read_spef {Path(spef).resolve()}"]
    (workdir / "power.tcl").write_text("\n".join([
        f"read_liberty {Path(liberty).resolve()}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design sar_logic",
        *parasitics,
        # The output loads are those of the flow's constraints, so that the charge the outputs
        # put on the next blocks' inputs is counted here, where the bench's ideal bridges drop it.
        *loads,
        # read_vcd wants a clock to exist. A virtual one at the CLK rate claims no pin, so every
        # pin, CMPRDY included, takes its toggle rate from the VCD.
        f"create_clock -name sample -period {clock_period_ns:.6g}",
        f"read_vcd -scope {TB_NAME}/dut gate_window.vcd",
        "report_power -format json -digits 6",
        "",
    ]))
    report = run(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], workdir, "OpenSTA")
    (workdir / "power.rpt").write_text(report)

    if spef is not None and re.search(r"^(Error|Warning).*spef", report, re.MULTILINE | re.IGNORECASE):
        raise PowerError("OpenSTA could not read the SPEF cleanly, see power.rpt")
    annotated = re.search(r"Annotated (\d+) pin activities", report)
    if not annotated or int(annotated.group(1)) == 0:
        raise PowerError("OpenSTA annotated no activity from the replay VCD")
    return parse_power(report) * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("vcd", help="VCD written by eprvcd with the logic's digital nodes")
    parser.add_argument("--instance", help="hierarchical name of the sar_logic_cosim instance "
                        "(xlogic, xcore.xlogic), needed only when the VCD holds several")
    parser.add_argument("--start-ns", type=float, help="start of the averaging window")
    parser.add_argument("--stop-ns", type=float, help="end of the averaging window")
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST))
    parser.add_argument("--routed", action="store_true",
                        help="take the routed netlist and its parasitics from the flow bench's "
                        "last run in build/flow")
    parser.add_argument("--spef", help="parasitics of the netlist")
    parser.add_argument("--sdc", default=str(CONSTRAINTS),
                        help="constraints whose set_load lines give the output loads")
    parser.add_argument("--liberty", help="default: the kit's typical 1.20 V, 25 C Liberty")
    parser.add_argument("--cells", help="folder of the kit's cell Verilog models")
    parser.add_argument("--workdir", help="keep the replay, its VCD and the OpenSTA report here")
    args = parser.parse_args()

    netlist, spef = args.netlist, args.spef
    if args.routed:
        netlist, spef = (str(path) for path in flow_run.routed_files(flow_run.WORK_HOME))

    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if (args.liberty is None or args.cells is None) and not pdk_root:
            raise PowerError("PDK_ROOT is not set")
        liberty = args.liberty or str(Path(pdk_root) / STDCELL / "lib" / LIBERTY_NAME)
        cells = args.cells or str(Path(pdk_root) / STDCELL / "verilog")

        if args.workdir:
            workdir = Path(args.workdir)
            workdir.mkdir(parents=True, exist_ok=True)
            power = logic_power_uw(args.vcd, netlist, liberty, cells, workdir,
                                   args.instance, args.start_ns, args.stop_ns, spef, args.sdc)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_power_") as scratch:
                power = logic_power_uw(args.vcd, netlist, liberty, cells, Path(scratch),
                                       args.instance, args.start_ns, args.stop_ns, spef, args.sdc)
    except PowerError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    print(f"logic_power_uw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
