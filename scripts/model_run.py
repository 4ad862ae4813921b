#!/usr/bin/env python3
"""The model bench: block parameters at this corner and sample, then the long SNDR records."""

import os
import pathlib
import sys
import time

import adcmeasure as m
import converter_run as run
import model_common as mc
import model_extract as extract

FAST_RESISTANCE = 250.0
RELAXED_RESISTANCE = 2000.0


def figures(folder, values):
    """SNDR rows of the specification from one parameter set."""
    relaxed = dict(values, ro_ohm=RELAXED_RESISTANCE)
    fast = dict(values, ro_ohm=FAST_RESISTANCE)
    sndr_relaxed, sfdr, cut_relaxed = mc.sndr_record(folder, "relaxed", relaxed, **mc.RELAXED)
    sndr_fast, _, cut_fast = mc.sndr_record(folder, "fast", fast, **mc.NO_WAIT)
    sndr_no_wait, _, cut_no_wait = mc.sndr_record(folder, "no_wait", relaxed, **mc.NO_WAIT)
    return {
        "sndr_relaxed_db": sndr_relaxed,
        "sndr_fast_db": sndr_fast,
        "sndr_no_wait_db": sndr_no_wait,
        "relaxed_gain_db": sndr_relaxed - sndr_no_wait,
        "sfdr_db": sfdr,
        "cut_conversions": cut_relaxed + cut_fast + cut_no_wait,
    }


def main():
    start = time.monotonic()
    folder = run.run_folder()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VREF", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise m.MeasureError(f"{name} is not set")

    values = extract.corner_parameters(folder / "blocks", log=lambda text: print(f"# {text}"))
    mc.write_parameters(folder / "model.params", values)
    mc.compile_model(folder / "meredecap_model.vvp")
    results = figures(folder, values)

    print(f"model_cycle_ns = {values['cycle_ns']:.3f}")
    print(f"model_noise_uv = {values['noise_rms_v'] * 1e6:.1f}")
    print(f"model_decoupling_pf = {values['decoupling_f'] * 1e12:.3f}")
    print(f"model_plate_pf = {values['total_p_f'] * 1e12:.4f}")
    print(f"sndr_no_wait_db = {results['sndr_no_wait_db']:.2f}")
    print(f"cut_conversions = {results['cut_conversions']}")
    print(f"sndr_relaxed_db = {results['sndr_relaxed_db']:.2f}")
    print(f"sndr_fast_db = {results['sndr_fast_db']:.2f}")
    print(f"relaxed_gain_db = {results['relaxed_gain_db']:.2f}")
    print(f"sfdr_db = {results['sfdr_db']:.2f}")
    print(f"# model bench took {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
