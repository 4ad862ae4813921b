#!/usr/bin/env python3
"""Spectrum of a model record for the datasheet, drawn from the codes a model bench run left."""

import argparse
import pathlib
import sys

import numpy as np

import adcmeasure as m
import model_common as mc


def spectrum_dbfs(codes):
    """Power of each bin in dB against a full-scale sine, no window, DC left out."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2.0
    full_scale = (m.CODES / 2) ** 2 / 2 * count ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / full_scale)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="model bench run folder, with relaxed.codes and command.log")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--figure", default="doc/model_spectrum.png")
    args = parser.parse_args()

    folder = pathlib.Path(args.run)
    codes = m.read_codes(folder / "relaxed.codes")
    if codes.size != mc.RECORD_SAMPLES:
        raise m.MeasureError(f"{codes.size} codes, expected {mc.RECORD_SAMPLES}")
    sndr, sfdr = m.spectrum_figures(codes, mc.RECORD_CYCLES)
    level = spectrum_dbfs(codes)
    # 5 MS/s
    frequency = np.arange(level.size) * 5.0 / codes.size

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    axes = plot.figure(figsize=(4.5, 3.0), dpi=100).gca()
    axes.plot(frequency[1:], level[1:], linewidth=0.6)
    axes.set_ylim(-120, 5)
    axes.set_xlim(0, 2.5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Model, relaxed, 2 kOhm, {args.corner}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
                   fontsize=8)
    axes.grid(True, linewidth=0.3)
    plot.tight_layout()
    plot.savefig(args.figure)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, OSError) as error:
        sys.exit(f"model_spectrum: {error}")
