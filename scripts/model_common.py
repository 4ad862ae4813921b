"""Parameter files, input records and runs of the real-number converter model."""

import math
import pathlib
import subprocess

import numpy as np

import adcmeasure as m

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_IMAGE = ROOT / "build" / "model" / "meredecap_model.vvp"
MODEL_SOURCES = [
    "model/model_parameters.sv",
    "model/dac_model.sv",
    "model/comparator_model.sv",
    "model/loop_model.sv",
    "model/meredecap_model.sv",
    "rtl/sar_logic.sv",
]
PERIOD = 200e-9
BITS = 10
# units per bit, bit 9 first; bits 2 to 0 sit behind the bridge and weigh an eighth of a unit each
PLAN_UNITS = (32, 16, 8, 4, 2, 1, 1, 0.5, 0.25, 0.125)
UNIT_F = 18e-15
BOLTZMANN = 1.380649e-23

# the specification's SNDR record
RECORD_SAMPLES = 4096
RECORD_CYCLES = 409
AMPLITUDE_DBFS = -1.0
RELAXED = {"nc": 4, "nd": 12}
NO_WAIT = {"nc": 4, "nd": 0}


# Sampler terms: the held differential, referred to the input, is the input plus
# a2 v^2 + a3 v^3 + s (t0 + t1 v + t2 v^2) + memory v_prev, with v the differential input (V), s its
# slope (V/ns) at the sampling edge and v_prev the previous sample's input.
SAMPLER_TERMS = ("sampler_a2", "sampler_a3", "sampler_t0_ns", "sampler_t1_ns", "sampler_t2_ns",
                 "sampler_memory")


def bit_names():
    return [(side, bit) for side in ("p", "n") for bit in range(BITS)]


def coupling_names():
    """Parameter names of the wiring capacitance between every pair of bottom plates."""
    nodes = [f"{side}{bit}" for side, bit in bit_names()]
    return [f"coupling_{first}_{second}_f" for index, first in enumerate(nodes)
            for second in nodes[index + 1:]]


def plan_parameters(cycle_ns, decoupling_f, noise_v=300e-6, unit_f=UNIT_F):
    """The plan's DAC with ideal parts: 65 units a side and no attenuating units."""
    values = {
        "vref_source": 1.0,
        "ro_ohm": 2000.0,
        "decoupling_f": decoupling_f,
        "logic_delay_ns": 0.28,
        "sampling_rms_v": 0.0,
        "noise_on": 1.0,
        "attenuation_on": 0.0,
        "seed": 1.0,
        "offset_v": 0.0,
        "noise_rms_v": noise_v,
        "decision_ns": 0.8,
        "reset_ns": 0.2,
        "start_ns": 1.0,
        "cycle_ns": cycle_ns,
        "cycle_mid_ns": cycle_ns,
        "cycle_low_ns": cycle_ns,
        "cycle_ln_ns": 0.0,
        "slow_extra_ns": 0.0,
        "total_p_f": 65 * unit_f,
        "total_n_f": 65 * unit_f,
    }
    values.update({name: 0.0 for name in SAMPLER_TERMS})
    for side, bit in bit_names():
        values[f"ratio_{side}{bit}"] = PLAN_UNITS[9 - bit] / 65
        values[f"bottom_{side}{bit}_f"] = 0.0
    values.update({name: 0.0 for name in coupling_names()})
    return values


def write_parameters(path, values):
    lines = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise m.MeasureError(f"model parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}\n")
    pathlib.Path(path).write_text("".join(lines))


def sine_inputs(samples, cycles, amplitude_dbfs=AMPLITUDE_DBFS, vref=1.0, common=0.5):
    """Differential coherent sine on the 2 Vpp scale, one pair a sample, and the differential
    slope at each sample in V/ns."""
    peak = 10 ** (amplitude_dbfs / 20) * m.FULL_SCALE_V / 2 * vref
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    difference = peak * np.sin(phase)
    omega = 2 * np.pi * cycles / (samples * PERIOD)
    slope = peak * omega * np.cos(phase) * 1e-9
    return common + difference / 2, common - difference / 2, slope


def write_inputs(path, positive, negative, slope):
    if not len(positive) == len(negative) == len(slope):
        raise m.MeasureError("inputs and slopes differ in length")
    pathlib.Path(path).write_text(
        "".join(f"{p:.9f} {n:.9f} {s:.9g}\n" for p, n, s in zip(positive, negative, slope)))


def compile_model(image=MODEL_IMAGE):
    image = pathlib.Path(image)
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-Wall", "-s", "meredecap_model", "-o", str(image),
               *[str(ROOT / name) for name in MODEL_SOURCES]]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        raise m.MeasureError(f"iverilog failed:\n{status.stdout}{status.stderr}")
    return image


def run_model(folder, name, values, positive, negative, nc, nd, *, slope, image=None):
    """Convert the given inputs, whose differential slope at each sample is given in V/ns, and
    return the codes; any failure raises."""
    folder = pathlib.Path(folder).resolve()
    image = pathlib.Path(image).resolve() if image else folder / "meredecap_model.vvp"
    if not image.is_file():
        raise m.MeasureError(f"no compiled model at {image}")
    parameters = folder / f"{name}.params"
    inputs = folder / f"{name}.inputs"
    codes = folder / f"{name}.codes"
    write_parameters(parameters, values)
    write_inputs(inputs, positive, negative, slope)
    codes.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={parameters}", f"+inputs={inputs}",
               f"+codes={codes}", f"+nc={nc}", f"+nd={nd}"]
    status = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(status.stdout + status.stderr)
    if status.returncode != 0 or "FATAL" in status.stdout or "model: codes" not in status.stdout:
        raise m.MeasureError(f"model run {name} failed, see {folder / (name + '.log')}")
    summary = status.stdout.split("model: codes")[-1].split()
    cut = int(summary[2])
    result = m.read_codes(codes)
    if result.size != len(positive):
        raise m.MeasureError(f"model run {name}: {result.size} codes for {len(positive)} inputs")
    return result, cut


def sndr_record(folder, name, values, nc, nd, samples=RECORD_SAMPLES, cycles=RECORD_CYCLES, image=None):
    """SNDR and SFDR of the coherent sine record, as the specification defines it."""
    positive, negative, slope = sine_inputs(samples, cycles, vref=values["vref_source"])
    codes, cut = run_model(folder, name, values, positive, negative, nc, nd, slope=slope, image=image)
    sndr, sfdr = m.spectrum_figures(codes, cycles)
    return sndr, sfdr, cut


def sampling_noise(total_f, kelvin):
    """kT/C on one top plate."""
    return math.sqrt(BOLTZMANN * kelvin / total_f)
