"""Codes, inputs, margins and power from a whole-converter transient."""

import os
import pathlib

import numpy as np

import adcmeasure as m

DOUT = [f"v(dout{bit})" for bit in range(9, -1, -1)]
VECTORS = ["v(clk)", "v(srcp)", "v(srcn)", "v(cmprdy)", "v(done)", *DOUT, "i(vvdd)", "i(vvref)"]
PERIOD = 200e-9
# DOUT is read this long after DONE rises
READ_DELAY = 1e-9


def environment_text(name):
    value = os.environ.get(name)
    if value is None:
        raise m.MeasureError(f"{name} is not set")
    return value


def environment(name):
    return float(environment_text(name))


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise m.MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def analyse(path, vdd, nc, nd, conversions):
    data = m.read_wrdata(path, VECTORS)
    time = data["time"]
    half = vdd / 2

    samples = m.crossings(time, data["v(clk)"], half, rising=False)
    rises = m.crossings(time, data["v(clk)"], half, rising=True)
    done = m.crossings(time, data["v(done)"], half, rising=True)
    ready = m.crossings(time, data["v(cmprdy)"], half, rising=True)
    if samples.size < conversions:
        raise m.MeasureError(f"{samples.size} sampling edges, expected {conversions}")
    # the clock runs on past the last conversion
    samples = samples[:conversions]

    # every sample must end in exactly one DONE before the next sample
    bounds = np.append(samples[1:], samples[-1] + PERIOD)
    reads = []
    for start, stop in zip(samples, bounds):
        inside = done[(done > start) & (done < stop)]
        if inside.size != 1:
            raise m.MeasureError(f"{inside.size} DONE pulses after the sample at {start * 1e9:.1f} ns")
        reads.append(inside[0] + READ_DELAY)
    reads = np.array(reads)
    if reads[-1] > time[-1]:
        raise m.MeasureError("the record ends before the last code can be read")

    bits = np.column_stack([m.sample_at(time, data[name], reads) > half for name in DOUT])
    codes = m.codes_from_bits(bits.astype(int))
    vin = m.sample_at(time, data["v(srcp)"] - data["v(srcn)"], samples)

    waiting = 1 <= nc <= 6 and nd > 0
    pulses = m.DECISIONS + (nd if waiting else 0)
    margins = m.decision_margins(samples, rises, ready, pulses)

    return {
        "time": time,
        "data": data,
        "samples": samples,
        "rises": rises,
        "codes": codes,
        "vin": vin,
        "margins": margins,
    }


def supply_power(result, vdd, vref, start, stop):
    data, time = result["data"], result["time"]
    core = m.average_power(time, data["i(vvdd)"], vdd, start, stop)
    reference = m.average_power(time, data["i(vvref)"], vref, start, stop)
    return core, reference
