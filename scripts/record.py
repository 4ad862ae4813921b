#!/usr/bin/env python3
"""The 64-sample coherent record on transistors: code error and SNDR."""

import os
import pathlib
import subprocess
import sys

import numpy as np

import adcmeasure as m
import converter_run as run
import model_common as mc
import model_extract as extract

ROOT = pathlib.Path(__file__).resolve().parents[1]
SAMPLES = 64
CYCLES = 7
# The record runs as eight chunks at once, each on its own ngspice thread. A chunk converts one
# lead-in sample before its eight, so that every scored conversion follows a conversion.
CHUNKS = 8
CHUNK = SAMPLES // CHUNKS
PERIOD = run.PERIOD
FIRST_RISE = 40e-9
# -1 dBFS of the 2 Vpp range
AMPLITUDE_DBFS = -1.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
"""


def project_file(name):
    """A bench include with $ROOT resolved, as the sign-off tool does for plain decks."""
    return (ROOT / name).read_text().replace("$ROOT", str(ROOT))


def deck(vref, first):
    """Samples first to first + CHUNK - 1 of the record, after the lead-in sample first - 1. The
    chunk's time zero is the record's time (first - 1) periods, so the sine's phase moves on by
    that much."""
    frequency = CYCLES / (SAMPLES * PERIOD)
    peak = 10 ** (AMPLITUDE_DBFS / 20) * 512 * vref * m.LSB_PER_VREF
    phase = 30 + 360 * frequency * (first - 1) * PERIOD
    stop = FIRST_RISE + (CHUNK + 1) * PERIOD + 40e-9
    vectors = " ".join(run.VECTORS)
    return "\n".join([
        f"* record: samples {first} to {first + CHUNK - 1} of a coherent sine, relaxed mode, VREF behind 2 kOhm",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".param nc=4 nd=12 ro=2k tfirst={FIRST_RISE}",
        "vvdd vdd 0 {vdd}",
        "vvref vrefsrc 0 {vref}",
        f"vsrcp srcp 0 sin(0.5 {peak / 2:.6f} {frequency:.3f} 0 0 {phase:.6f})",
        f"vsrcn srcn 0 sin(0.5 {-peak / 2:.6f} {frequency:.3f} 0 0 {phase:.6f})",
        project_file("benches/converter.inc"),
        project_file("benches/sar_logic.inc"),
        project_file("circuits/meredecap_core.sp"),
        ".option reltol=1e-3",
        ".option rshunt=1e10",
        ".option convstep=1e3 convabsstep=1e3",
        # KLU, as in the conversions deck: chunk 6 at tt stopped with Sparse
        ".option klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 0.1n {stop * 1e9:.1f}n 0 0.2n",
        f"wrdata record.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def model_sndr(folder, positive, negative, slope):
    """The model on the same samples, relaxed mode, 2 kOhm, comparator and sampling noise off,
    with parameters that it extracts at this corner in its own folder."""
    work = folder / "model"
    values = extract.corner_parameters(work, log=lambda text: print(f"# {text}"))
    values.update(ro_ohm=2000.0, noise_on=0.0)
    mc.compile_model(work / "meredecap_model.vvp")
    codes, cut = mc.run_model(work, "record", values, positive, negative, nc=4, nd=12, slope=slope)
    if cut:
        raise m.MeasureError(f"the model cut {cut} conversions at the rising CLK edge")
    sndr, _ = m.spectrum_figures(codes, CYCLES)
    return sndr


def read_chunks(folder, vdd):
    """Codes, inputs, slopes and margins of the whole record from its chunks' waveforms; the
    lead-in conversion of each chunk is left out."""
    parts = {name: [] for name in ("codes", "vin", "margins", "positive", "negative", "slope")}
    for index in range(CHUNKS):
        result = run.analyse(pathlib.Path(folder) / f"chunk{index}" / "record.txt", vdd, nc=4, nd=12,
                             conversions=CHUNK + 1)
        time, data = result["time"], result["data"]
        samples = result["samples"][1:]
        parts["codes"].append(result["codes"][1:])
        parts["vin"].append(result["vin"][1:])
        parts["margins"].append(result["margins"][1:])
        parts["positive"].append(m.sample_at(time, data["v(srcp)"], samples))
        parts["negative"].append(m.sample_at(time, data["v(srcn)"], samples))
        parts["slope"].append(m.slope_at(time, data["v(srcp)"] - data["v(srcn)"], samples))
    return {name: np.concatenate(values) for name, values in parts.items()}


def main():
    folder = run.run_folder()
    vdd = run.environment("SIGNOFF_VDD")
    vref = run.environment("SIGNOFF_VREF")
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    chunks = [folder / f"chunk{index}" for index in range(CHUNKS)]
    runs = []
    for index, chunk in enumerate(chunks):
        chunk.mkdir(exist_ok=True)
        (chunk / ".spiceinit").write_text(SPICEINIT.format(kit=kit))
        (chunk / "record.sp").write_text(deck(vref, index * CHUNK))
        (chunk / "record.txt").unlink(missing_ok=True)
        log = open(chunk / "record.log", "w")
        runs.append((subprocess.Popen(["ngspice", "-b", "record.sp"], cwd=chunk,
                                      stdout=log, stderr=subprocess.STDOUT), log))
    failed = []
    for (process, log), chunk in zip(runs, chunks):
        if process.wait() != 0:
            failed.append(f"{chunk / 'record.log'} (exit {process.returncode})")
        log.close()
    if failed:
        raise m.MeasureError("ngspice failed in " + ", ".join(failed))

    record = read_chunks(folder, vdd)
    codes, vin, margins = record["codes"], record["vin"], record["margins"]
    (folder / "record_codes.txt").write_text("".join(f"{code}\n" for code in codes))

    lsb = vref * m.LSB_PER_VREF
    errors, gain = m.code_errors(codes, vin, lsb)
    sndr, sfdr = m.spectrum_figures(codes, CYCLES)
    print(f"gain = {gain:.5f}")
    print(f"code_error_lsb = {abs(m.worst(errors)):.0f}")
    print(f"decision_margin_ns = {margins.min() * 1e9:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")

    model = model_sndr(folder, record["positive"], record["negative"], record["slope"])
    print(f"model_sndr_db = {model:.2f}")
    print(f"model_gap_db = {abs(model - sndr):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (m.MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"record: {error}")
