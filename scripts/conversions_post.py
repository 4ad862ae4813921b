#!/usr/bin/env python3
"""Figures of the conversions bench: code error, decision margin and power."""

import argparse
import os
import pathlib
import sys

import adcmeasure as m
import converter_run as run
import flow_run
import logic_power

# the power row is judged at tt, so the logic is timed with the typical Liberty everywhere
STDCELL = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / logic_power.STDCELL
LIBERTY = STDCELL / "lib" / logic_power.LIBERTY_NAME
CELLS = STDCELL / "verilog"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nc", type=int, default=4)
    parser.add_argument("--nd", type=int, default=12)
    parser.add_argument("--wave", default="conversions.txt")
    parser.add_argument("--activity", default="logic.vcd")
    parser.add_argument("--conversions", type=int, default=32)
    parser.add_argument("--no-power", action="store_true")
    args = parser.parse_args()

    folder = run.run_folder()
    vdd = run.environment("SIGNOFF_VDD")
    vref = run.environment("SIGNOFF_VREF")
    result = run.analyse(folder / args.wave, vdd, args.nc, args.nd, args.conversions)

    lsb = vref * m.LSB_PER_VREF
    errors, gain = m.code_errors(result["codes"], result["vin"], lsb)

    # against the 2 Vpp range itself, no gain fitted
    fixed, _ = m.code_errors(result["codes"], result["vin"], m.FULL_SCALE_V / m.CODES, gain=1.0)

    for index, (vin, code, error, error_fixed) in enumerate(
            zip(result["vin"], result["codes"], errors, fixed)):
        print(f"conversion {index:2d}: vin {vin * 1e3:9.3f} mV code {code:4d} "
              f"error {error:+d} against 2 Vpp {error_fixed:+d}")
    print(f"gain = {gain:.5f}")
    print(f"full_scale_vpp = {m.full_scale(lsb, gain):.4f}")
    print(f"offset_lsb = {m.fit_offset(result['codes'], result['vin'], lsb, gain):.2f}")
    print(f"code_error_lsb = {abs(m.worst(errors)):.0f}")
    print(f"code_error_fixed_lsb = {abs(m.worst(fixed)):.0f}")

    margins = result["margins"]
    print(f"decision_margin_ns = {margins.min() * 1e9:.3f}")

    if args.no_power:
        return
    start = result["rises"][0]
    stop = start + result["samples"].size * run.PERIOD
    core, reference = run.supply_power(result, vdd, vref, start, stop)
    print(f"power_core_uw = {core * 1e6:.2f}")
    print(f"power_reference_uw = {reference * 1e6:.2f}")

    # The routed logic costs an OpenROAD flow of about 3 minutes on 2 threads in every run, and
    # the power row is judged at tt alone, so the other corners print the analog parts only.
    if run.environment_text("SIGNOFF_CORNER") != "tt":
        return
    workdir = folder / "logic_power"
    workdir.mkdir(exist_ok=True)

    # The logic's power is that of the routed logic with its parasitics. The flow runs here, in
    # this run's own folder, so that no other bench's files are read.
    flow_work = folder / "flow"
    try:
        flow_run.run_flow(flow_run.flow_home(), flow_work, folder / "flow.log")
    except flow_run.FlowError as error:
        raise logic_power.PowerError(str(error))
    netlist, spef = flow_run.routed_files(flow_work)
    logic = logic_power.logic_power_uw(
        folder / args.activity, netlist, LIBERTY, CELLS, workdir, instance="xlogic",
        start_ns=start * 1e9, stop_ns=stop * 1e9, spef=spef)
    print(f"power_logic_uw = {logic:.2f}")
    print(f"power_uw = {core * 1e6 + reference * 1e6 + logic:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, logic_power.PowerError) as error:
        sys.exit(f"conversions: {error}")
