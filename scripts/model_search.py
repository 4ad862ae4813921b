#!/usr/bin/env python3
"""Search in the model for the Nc and Nd that give the best SNDR at each Ro.

A setting may be chosen only if every conversion at ss_cold, where the loop is slowest, ends
before the rising CLK edge. The loop's timing does not depend on Ro, so that is found once, on a
short record at ss_cold. SNDR is then scored at the corner with the lowest relaxed SNDR on a
record of 1024 samples, and the best setting at each Ro is converted again on the
specification's 4096-sample record, next to the relaxed (Nc 4, Nd 12) and fast (Nd 0) modes.
"""

import argparse
import concurrent.futures
import datetime
import pathlib
import sys

import adcmeasure as m
import model_common as mc
import model_sweep as sweep

NC_RANGE = range(0, 8)
ND_RANGE = range(0, 16)
CHECK_SAMPLES, CHECK_CYCLES = 256, 23
SCORE_SAMPLES, SCORE_CYCLES = 1024, 101


def feasible_settings(cuts):
    """Settings whose conversions all ended before the rising CLK edge: cuts maps (nc, nd) to
    the number of conversions cut there."""
    if not cuts:
        raise m.MeasureError("no timing results at ss_cold")
    for setting, count in cuts.items():
        if count is None or count < 0:
            raise m.MeasureError(f"no cut count for Nc {setting[0]}, Nd {setting[1]}")
    return sorted(setting for setting, count in cuts.items() if count == 0)


def best_setting(scores, feasible):
    """The feasible (nc, nd) with the highest SNDR; on a tie the shorter wait, then the smaller Nc."""
    if not feasible:
        raise m.MeasureError("no feasible setting was scored")
    missing = [setting for setting in feasible if setting not in scores]
    if missing:
        raise m.MeasureError(f"feasible settings without a score: {missing}")
    return max(((setting, scores[setting]) for setting in feasible),
               key=lambda item: (item[1], -item[0][1], -item[0][0]))


def _timing_job(arguments):
    folder, values, nc, nd = arguments
    positive, negative, slope = mc.sine_inputs(CHECK_SAMPLES, CHECK_CYCLES, vref=values["vref_source"])
    image = folder.parent / "meredecap_model.vvp"
    _, cut = mc.run_model(folder, f"time_{nc}_{nd}", values, positive, negative, nc, nd, slope=slope,
                          image=image)
    return (nc, nd), cut


def _score_job(arguments):
    folder, values, nc, nd, samples, cycles = arguments
    image = folder.parent / "meredecap_model.vvp"
    sndr, _, cut = mc.sndr_record(folder, f"score_{samples}_{nc}_{nd}", values, nc, nd,
                                  samples=samples, cycles=cycles, image=image)
    return (nc, nd), sndr, cut


def run_jobs(function, jobs, workers):
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner_folders", nargs="+", help="model bench run folders, one per corner")
    parser.add_argument("--work", default="build/model/search")
    parser.add_argument("--table", default="doc/nc_nd_search.csv")
    parser.add_argument("--jobs", type=int, default=4, help="model runs at once, one thread each")
    arguments = parser.parse_args()

    work = pathlib.Path(arguments.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    mc.compile_model(work / "meredecap_model.vvp")
    results = [(pathlib.Path(path).name, *sweep.corner_result(path)) for path in arguments.corner_folders]
    parameter_files = {name: path for name, path, _ in results}
    if "ss_cold" not in parameter_files:
        raise m.MeasureError("the search needs the ss_cold run for the timing")
    slow = sweep.read_parameters(parameter_files["ss_cold"])
    corner, parameters, _ = sweep.worst_corner(results)
    values = sweep.read_parameters(parameters)

    timing = work / "timing"
    timing.mkdir(exist_ok=True)
    cuts = dict(run_jobs(_timing_job, [(timing, dict(slow, ro_ohm=2000.0), nc, nd)
                                       for nc in NC_RANGE for nd in ND_RANGE], arguments.jobs))
    feasible = feasible_settings(cuts)
    longest = {nc: max((nd for n, nd in feasible if n == nc), default=None) for nc in NC_RANGE}
    print("longest wait that ends in time at ss_cold, per Nc: "
          + ", ".join(f"Nc {nc}: Nd {nd}" for nc, nd in longest.items()), flush=True)

    rows = []
    for resistance in sweep.RESISTANCES:
        folder = work / f"ro_{resistance}"
        folder.mkdir(exist_ok=True)
        scored = run_jobs(_score_job, [(folder, dict(values, ro_ohm=float(resistance)), nc, nd,
                                        SCORE_SAMPLES, SCORE_CYCLES) for nc, nd in feasible],
                          arguments.jobs)
        scores = {setting: sndr for setting, sndr, _ in scored}
        (nc, nd), short = best_setting(scores, feasible)
        relaxed = (mc.RELAXED["nc"], mc.RELAXED["nd"])
        no_wait = (mc.NO_WAIT["nc"], mc.NO_WAIT["nd"])
        full = run_jobs(_score_job, [(folder, dict(values, ro_ohm=float(resistance)), n, d,
                                      mc.RECORD_SAMPLES, mc.RECORD_CYCLES)
                                     for n, d in dict.fromkeys(((nc, nd), relaxed, no_wait))], 3)
        full = {setting: sndr for setting, sndr, _ in full}
        best_full, relaxed_full, fast_full = full[(nc, nd)], full[relaxed], full[no_wait]
        rows.append((resistance, nc, nd, short, best_full, relaxed_full, fast_full))
        print(f"{resistance} Ohm: best Nc {nc}, Nd {nd}: {short:.2f} dB on {SCORE_SAMPLES} samples, "
              f"{best_full:.2f} dB on {mc.RECORD_SAMPLES} (relaxed {relaxed_full:.2f}, "
              f"Nd 0 {fast_full:.2f})", flush=True)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# generated by scripts/model_search.py (make nc_nd_search), {stamp}",
             f"# model, SNDR with parameters extracted at {corner}, the worst corner for sndr_relaxed of "
             + ", ".join(f"{name} ({value:.2f} dB)" for name, _, value in results)
             + "; timing at ss_cold",
             "# longest Nd that ends before the rising CLK edge at ss_cold: "
             + ", ".join(f"Nc {nc} Nd {nd}" for nc, nd in longest.items()),
             "ro_ohm,best_nc,best_nd,best_sndr_1024_db,best_sndr_db,relaxed_sndr_db,nd0_sndr_db"]
    lines += [f"{r},{nc},{nd},{short:.2f},{best:.2f},{relaxed_db:.2f},{fast:.2f}"
              for r, nc, nd, short, best, relaxed_db, fast in rows]
    pathlib.Path(arguments.table).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as error:
        print(f"model_search: {error}", file=sys.stderr)
        sys.exit(1)
