#!/usr/bin/env python3
"""Breaks the transistor record's SNDR down with the model: the model with one term made
ideal at a time, on the same 64 inputs, and the output-bit weights fitted to both sets of codes."""

import argparse
import pathlib
import sys

import numpy as np

import adcmeasure as m
import model_common as mc
import model_sweep as sweep
import record as chunks

CYCLES = 7
PLAN = mc.PLAN_UNITS


def variants(values):
    """The model as extracted, then with one term at a time made ideal."""
    quiet = dict(values, noise_on=0.0, ro_ohm=2000.0)
    units = {}
    for side in ("p", "n"):
        unit = quiet[f"ratio_{side}9"] / 32
        units.update({f"ratio_{side}{bit}": unit * PLAN[9 - bit] for bit in range(mc.BITS)})
    matched = {f"ratio_n{bit}": quiet[f"ratio_p{bit}"] for bit in range(mc.BITS)}
    no_parasitic = {f"bottom_{side}{bit}_f": 0.0 for side in ("p", "n") for bit in range(mc.BITS)}
    no_coupling = {name: 0.0 for name in mc.coupling_names()}
    yield "model as extracted", quiet
    yield "reference stiff (Ro 1 Ohm)", dict(quiet, ro_ohm=1.0)
    yield "capacitor ratios ideal", dict(quiet, **units)
    yield "N side ratios equal to P side", dict(quiet, **matched)
    yield "no wiring between bottom plates", dict(quiet, **no_coupling)
    yield "no bottom-plate wiring to fixed nets", dict(quiet, **no_parasitic)
    yield "no comparator offset", dict(quiet, offset_v=0.0)
    yield "sampler ideal", dict(quiet, **{name: 0.0 for name in mc.SAMPLER_TERMS})
    yield "ratios ideal and reference stiff", dict(quiet, ro_ohm=1.0, **units)


def bit_weights(codes, vin):
    """Least-squares weights of the ten output bits against the input, as errors in LSB of the
    fitted scale, and the rms of what the fit leaves."""
    codes = np.asarray(codes)
    ideal = 2.0 ** np.arange(9, -1, -1)
    bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
    design = np.column_stack([bits, np.ones(codes.size)])
    solution, *_ = np.linalg.lstsq(design, vin, rcond=None)
    scale = np.dot(ideal, solution[:10]) / np.dot(ideal, ideal)
    residual = vin - design @ solution
    return solution[:10] / scale - ideal, float(np.std(residual) / abs(scale))


def sine_residual(codes, cycles=CYCLES):
    """What a fitted sine of the record's frequency, with offset, leaves of the codes (LSB)."""
    codes = np.asarray(codes, dtype=float)
    phase = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones(codes.size)])
    solution, *_ = np.linalg.lstsq(design, codes, rcond=None)
    return codes - design @ solution


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="folder of a record run with its chunks and record_codes.txt")
    parser.add_argument("params", help="model parameters extracted at the record's corner")
    parser.add_argument("--work", default="build/model/breakdown")
    parser.add_argument("--vdd", type=float, default=1.2)
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.record)
    record = chunks.read_chunks(folder, arguments.vdd)
    transistor = m.read_codes(folder / "record_codes.txt")
    if not np.array_equal(transistor, record["codes"]):
        raise m.MeasureError("record_codes.txt does not match the codes in the chunks' waveforms")
    positive, negative, slope = record["positive"], record["negative"], record["slope"]
    vin = positive - negative

    work = pathlib.Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    mc.compile_model(work / "meredecap_model.vvp")
    values = sweep.read_parameters(arguments.params)

    reference, _ = m.spectrum_figures(transistor, CYCLES)
    weights, residual = bit_weights(transistor, vin)
    transistor_error = sine_residual(transistor)
    print("| Case | SNDR (dB) | Sine-fit residual (rms LSB) | Residual off the transistors' (rms LSB) "
          "| Correlation with the transistors' residual | Bit-weight fit residual (rms LSB) |")
    print("|---|---|---|---|---|---|")
    print(f"| transistors, extracted DAC | {reference:.2f} | {np.std(transistor_error):.2f} | 0 | 1 "
          f"| {residual:.2f} |")
    fitted = {"transistors": weights}
    for index, (label, case) in enumerate(variants(values)):
        codes, cut = mc.run_model(work, f"case{index}", case, positive, negative, nc=4, nd=12, slope=slope)
        sndr, _ = m.spectrum_figures(codes, CYCLES)
        error = sine_residual(codes)
        difference = np.sqrt(np.mean((error - transistor_error) ** 2))
        correlation = np.corrcoef(error, transistor_error)[0, 1]
        case_weights, case_residual = bit_weights(codes, vin)
        if index == 0:
            fitted["model"] = case_weights
        note = f" ({cut} cut)" if cut else ""
        print(f"| {label}{note} | {sndr:.2f} | {np.std(error):.2f} | {difference:.2f} | {correlation:.2f} "
              f"| {case_residual:.2f} |")
    print()
    print("Output-bit weight errors after the fit (LSB), bit 9 first:")
    for name, errors in fitted.items():
        print(f"{name:12s} " + " ".join(f"{error:+6.2f}" for error in errors))


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, OSError, ValueError) as error:
        sys.exit(f"model_breakdown: {error}")
