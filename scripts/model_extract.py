"""Model parameters from short ngspice runs of the blocks at the run's corner and sample."""

import math
import os
import pathlib
import re
import subprocess
import time

import numpy as np

import adcmeasure as m
import model_common as mc

ROOT = mc.ROOT
BITS = mc.BITS
# bit edges of the step deck
TRACK_END = 35e-9
SPACING = 20e-9
SIDE_OFFSET = 270e-9
# EN after the sampling edge, OpenSTA on the synthesised logic (typical Liberty)
EN_DELAY_NS = 0.75
# the logic block that every transistor bench uses, whose d_cosim delay the model takes
LOGIC_INCLUDE = ROOT / "benches" / "sar_logic.inc"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
"""

# Couplings under 1 fF are left out to keep the model fast. On the drawn DAC at tt they add up
# to about 7 fF of the 980 fF between bottom plates.
COUPLING_FLOOR = 1e-15

# bottom-plate nodes in the order of the model's coupling parameters
ORDER = [f"{side}{bit}" for side in ("p", "n") for bit in range(BITS)]

FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")


def includes():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def prepare(folder):
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(kit=kit))


def simulate(folder, name, text, wanted):
    """Run one deck and return the figures it echoes; a missing one or a failed run raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    start = time.monotonic()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if status.returncode != 0:
        raise m.MeasureError(f"ngspice exited with {status.returncode} on {deck}, see {log}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if "rror" in line and "measure" in line.lower():
            raise m.MeasureError(f"{deck}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise m.MeasureError(f"{deck}: no figures {missing}, see {log}")
    return figures, seconds


def bench_deck(bench):
    """A project bench with the corner's header and netlist in front of it."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join([lines[0], *includes(), *lines[1:], ""])


# DAC steps

def edge(side, bit):
    """Rising edge of the bit's driver in the step deck, MSB first."""
    return TRACK_END + (1 if side == "n" else 0) * SIDE_OFFSET + (10 - bit) * SPACING


def step_deck():
    lines = ["* model: DAC steps per bit and side, stiff reference, with the switches and comparator",
             *includes(),
             "vvdd vdd 0 {vdd}",
             "vvref vrefsrc 0 {vref}",
             "rref vrefsrc vref 10",
             "vinp inpsrc 0 0.5",
             "vinn innsrc 0 0.5",
             "rinp inpsrc inp 100",
             "rinn innsrc inn 100",
             # two track phases, one before each side's steps
             "vclk clksrc 0 pwl(0 0 5n 0 5.15n {vdd} 35n {vdd} 35.15n 0 "
             "275n 0 275.15n {vdd} 305n {vdd} 305.15n 0)",
             "rclk clksrc clk 200",
             "xswitchp inp topp clk vdd 0 boostp bootstrap_switch",
             "xswitchn inn topn clk vdd 0 boostn bootstrap_switch",
             "xcomparator topp topn 0 outp outn vdd 0 comparator",
             "xwvref vref 0 cparasitic c=20f",
             ".option rshunt=1e10"]
    # the other side's bit 7 puts the attenuating plates on VREF, as after decision 3
    lines.append("vholdn7 dn7s 0 pwl(0 0 40n 0 40.1n {vdd} 265n {vdd} 265.1n 0)")
    lines.append("vholdp7 dp7x 0 pwl(0 0 310n 0 310.1n {vdd})")
    for side in ("p", "n"):
        for bit in range(BITS):
            rise = edge(side, bit) + 20e-9
            pulse = (f"pwl(0 0 {rise * 1e9:.2f}n 0 {rise * 1e9 + 0.1:.2f}n {{vdd}} "
                     f"{rise * 1e9 + 10:.2f}n {{vdd}} {rise * 1e9 + 10.1:.2f}n 0)")
            if side == "p" and bit == 7:
                lines.append(f"vd{side}{bit} d{side}{bit}s 0 {pulse}")
                lines.append(f"bd{side}{bit} d{side}{bit}t 0 v=max(v(d{side}{bit}s), v(dp7x))")
            elif side == "n" and bit == 7:
                lines.append(f"vd{side}{bit} d{side}{bit}q 0 {pulse}")
                lines.append(f"bd{side}{bit} d{side}{bit}t 0 v=max(v(d{side}{bit}q), v(dn7s))")
            else:
                lines.append(f"vd{side}{bit} d{side}{bit}t 0 {pulse}")
            lines.append(f"rd{side}{bit} d{side}{bit}t d{side}{bit} 200")
    pins_p = " ".join(f"dp{bit}" for bit in range(9, -1, -1))
    pins_n = " ".join(f"dn{bit}" for bit in range(9, -1, -1))
    lines.append(f"xdac topp topn {pins_p} {pins_n} clk inp inn boostp boostn vref vdd 0 cdac")
    # 100 fC into each floating plate after the last step, for the plates' own capacitance
    lines.append("iinjectp 0 topp pulse(0 1m 537n 10p 10p 90p 1)")
    lines.append("iinjectn 0 topn pulse(0 1m 540n 10p 10p 90p 1)")
    lines += [".control", "save v(topp) v(topn) v(vref)", "tran 50p 543n", "let diff = v(topp)-v(topn)"]
    for side in ("p", "n"):
        for bit in range(BITS):
            rise = edge(side, bit) + 20e-9
            sign = "" if side == "p" else "-"
            lines += [f"meas tran before_{side}{bit} find diff at={rise - 1e-9:.4g}",
                      f"meas tran after_{side}{bit} find diff at={rise + 8e-9:.4g}",
                      f"meas tran vref_{side}{bit} find v(vref) at={rise - 1e-9:.4g}",
                      f"let step = {sign}(before_{side}{bit} - after_{side}{bit})/vref_{side}{bit}",
                      f"let level = vref_{side}{bit}",
                      f'echo "ratio_{side}{bit} = $&step"',
                      f'echo "level_{side}{bit} = $&level"']
    for side, start in (("p", 537e-9), ("n", 540e-9)):
        lines += [f"meas tran plate_before_{side} find v(top{side}) at={start - 0.5e-9:.4g}",
                  f"meas tran plate_after_{side} find v(top{side}) at={start + 1.5e-9:.4g}",
                  f"let capacitance = 100f/(plate_after_{side} - plate_before_{side})",
                  f'echo "total_{side}_f = $&capacitance"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def bottom_wiring(netlist):
    """Wiring capacitance of every bottom-plate node from the extracted DAC: to fixed nets, and
    to each other bottom-plate node."""
    text = pathlib.Path(netlist).read_text()
    start = text.find(".subckt cdac")
    stop = text.find(".ends", start)
    if start < 0 or stop < 0:
        raise m.MeasureError(f"{netlist}: no cdac subcircuit")
    floating = {"topp", "topn", "lsb_p", "lsb_n"}
    nodes = {f"bottom{bit}_{side}": f"{side}{bit}" for side in ("p", "n") for bit in range(BITS)}
    fixed = {name: 0.0 for name in nodes.values()}
    pairs = {}
    found = 0
    for line in text[start:stop].splitlines():
        fields = line.split()
        if len(fields) != 4 or not fields[0].lower().startswith("c"):
            continue
        first, second = fields[1].lower(), fields[2].lower()
        try:
            value = float(fields[3])
        except ValueError as error:
            raise m.MeasureError(f"{netlist}: unparsed capacitor {line!r}") from error
        if first in nodes and second in nodes:
            key = tuple(sorted((nodes[first], nodes[second]), key=ORDER.index))
            pairs[key] = pairs.get(key, 0.0) + value
            found += 1
            continue
        for node, other in ((first, second), (second, first)):
            if node in nodes and other not in floating:
                fixed[nodes[node]] += value
                found += 1
    if found == 0:
        raise m.MeasureError(f"{netlist}: no wiring capacitance on the bottom plates")
    values = {f"bottom_{name}_f": value for name, value in fixed.items()}
    for name in mc.coupling_names():
        first, second = name[len("coupling_"):-len("_f")].split("_")
        value = pairs.get((first, second), 0.0)
        values[name] = value if value >= COUPLING_FLOOR else 0.0
    return values


def dac_parameters(folder):
    wanted = [f"{kind}_{side}{bit}" for kind in ("ratio", "level")
              for side in ("p", "n") for bit in range(BITS)] + ["total_p_f", "total_n_f"]
    figures, seconds = simulate(folder, "model_steps", step_deck(), wanted)
    values = {}
    for side in ("p", "n"):
        ratios = [figures[f"ratio_{side}{bit}"] for bit in range(BITS)]
        for bit, ratio in enumerate(ratios):
            if not 0 < ratio < 1:
                raise m.MeasureError(f"step ratio of bit {bit}, side {side}, is {ratio}")
            values[f"ratio_{side}{bit}"] = ratio
        total = figures[f"total_{side}_f"]
        if not 0.5e-12 < total < 3e-12:
            raise m.MeasureError(f"top-plate capacitance of side {side} is {total:.3e} F")
        values[f"total_{side}_f"] = total
    values.update(bottom_wiring(os.environ["SIGNOFF_NETLIST"]))
    return values, seconds


# sampler

SAMPLER_PERIOD = 100e-9
SAMPLER_FIRST_RISE = 40e-9
SAMPLER_HOLD_READ = 15e-9
# differential levels of the lead-in and the memory pairs, then the sine
SAMPLER_STEPS = (0.0, 0.9, 0.0, -0.9, 0.0)
SAMPLER_SINE_SAMPLES = 16
SAMPLER_FREQUENCY = 5e6 * 7 / 64
SAMPLER_PEAK = 10 ** (-1 / 20) * m.FULL_SCALE_V / 2


def sampler_deck():
    """Both sampling switches with the DAC (bits low) and the comparator in reset as their load,
    clocked as in the converter but 100 ns apart. Two held zeros, one after +0.9 V and one after
    -0.9 V, show memory of the plates' previous state; a -1 dBFS sine at the record's frequency
    follows."""
    count = len(SAMPLER_STEPS) + SAMPLER_SINE_SAMPLES
    sine_start = SAMPLER_FIRST_RISE + len(SAMPLER_STEPS) * SAMPLER_PERIOD - 10e-9
    points_p, points_n = ["0 0.5"], ["0 0.5"]
    for index, level in enumerate(SAMPLER_STEPS[1:], start=1):
        start = (SAMPLER_FIRST_RISE + index * SAMPLER_PERIOD - 10e-9) * 1e9
        before = SAMPLER_STEPS[index - 1]
        points_p += [f"{start:.3f}n {0.5 + before / 2:.6f}", f"{start + 1:.3f}n {0.5 + level / 2:.6f}"]
        points_n += [f"{start:.3f}n {0.5 - before / 2:.6f}", f"{start + 1:.3f}n {0.5 - level / 2:.6f}"]
    stop = SAMPLER_FIRST_RISE + count * SAMPLER_PERIOD
    vectors = "v(clk) v(srcp) v(srcn) v(topp) v(topn)"
    return "\n".join([
        "* model: held differential of the sampler against the input's level, slope and past",
        *includes(),
        "vvdd vdd 0 {vdd}",
        "vvref vrefsrc 0 {vref}",
        "rref vrefsrc vref 10",
        f"vstepp stepp 0 pwl({' '.join(points_p)})",
        f"vstepn stepn 0 pwl({' '.join(points_n)})",
        f"vsinep srcp stepp sin(0 {SAMPLER_PEAK / 2:.6f} {SAMPLER_FREQUENCY:.3f} {sine_start * 1e9:.3f}n)",
        f"vsinen srcn stepn sin(0 {-SAMPLER_PEAK / 2:.6f} {SAMPLER_FREQUENCY:.3f} {sine_start * 1e9:.3f}n)",
        "rinp srcp inp 100",
        "rinn srcn inn 100",
        f"vclk clksrc 0 pulse(0 {{vdd}} {SAMPLER_FIRST_RISE * 1e9:.1f}n 150p 150p 29.85n {SAMPLER_PERIOD * 1e9:.1f}n)",
        "rclk clksrc clk 200",
        "xswitchp inp topp clk vdd 0 boostp bootstrap_switch",
        "xswitchn inn topn clk vdd 0 boostn bootstrap_switch",
        "xdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk inp inn boostp boostn vref vdd 0 cdac",
        "xcomparator topp topn 0 outp outn vdd 0 comparator",
        "xwvref vref 0 cparasitic c=20f",
        ".option rshunt=1e10",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 0.1n {stop * 1e9:.1f}n 0 0.5n",
        f"wrdata sampler.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def fit_sampler(level, slope, previous, held):
    """Least-squares sampler terms, referred to the input through the fitted gain, and the rms
    of what the fit leaves (V, input-referred). Level and previous in V, slope in V/ns."""
    level, slope, previous, held = (np.asarray(x, dtype=float) for x in (level, slope, previous, held))
    design = np.column_stack([np.ones(level.size), level, level ** 2, level ** 3,
                              slope, slope * level, slope * level ** 2, previous])
    if level.size < 2 * design.shape[1]:
        raise m.MeasureError(f"{level.size} held samples are too few for the sampler fit")
    solution, *_ = np.linalg.lstsq(design, held, rcond=None)
    gain = solution[1]
    if not 0.3 < gain < 1.5:
        raise m.MeasureError(f"sampler gain {gain:.3f} out of range")
    residual = float(np.std(held - design @ solution) / gain)
    terms = dict(zip(mc.SAMPLER_TERMS, (float(value / gain) for value in solution[2:])))
    return terms, gain, residual


def sampler_parameters(folder):
    _, seconds = simulate(folder, "model_sampler", sampler_deck(), [])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = m.read_wrdata(folder / "sampler.txt", ["v(clk)", "v(srcp)", "v(srcn)", "v(topp)", "v(topn)"])
    time = data["time"]
    edges = m.crossings(time, data["v(clk)"], vdd / 2, rising=False)
    count = len(SAMPLER_STEPS) + SAMPLER_SINE_SAMPLES
    if edges.size != count:
        raise m.MeasureError(f"sampler deck: {edges.size} sampling edges, expected {count}")
    difference = data["v(srcp)"] - data["v(srcn)"]
    level = m.sample_at(time, difference, edges)
    slope = m.slope_at(time, difference, edges)
    held = m.sample_at(time, data["v(topp)"] - data["v(topn)"], edges + SAMPLER_HOLD_READ)
    # the first sample only leads in
    terms, gain, residual = fit_sampler(level[1:], slope[1:], level[:-1], held[1:])
    return terms, gain, residual, seconds


# reference

def reference_deck(resistance=2000.0, charge=100e-15):
    return "\n".join([
        "* model: droop per unit charge and recovery of the internal reference",
        *includes(),
        "vvref vrefsrc 0 {vref}",
        f"rref vrefsrc vref {resistance}",
        "xdecap vref 0 decap",
        "xwvref vref 0 cparasitic c=20f",
        f"iload vref 0 pulse(0 {charge / 0.1e-9:.6g} 10n 10p 10p 90p 1)",
        ".control",
        "save v(vref)",
        "tran 10p 60n",
        "meas tran before find v(vref) at=9.9n",
        "meas tran low find v(vref) at=10.2n",
        "meas tran late find v(vref) at=30.2n",
        "let droop = before - low",
        f"let capacitance = {charge}/droop",
        "let tau = 20n/ln(droop/(before - late))",
        'echo "decoupling_f = $&capacitance"',
        'echo "recovery_ns = $&tau"',
        ".endc",
        ".end",
        "",
    ])


def reference_parameters(folder):
    figures, seconds = simulate(folder, "model_reference", reference_deck(),
                                ["decoupling_f", "recovery_ns"])
    decoupling = figures["decoupling_f"]
    if not 2e-12 < decoupling < 30e-12:
        raise m.MeasureError(f"decoupling capacitance {decoupling:.3e} F")
    return {"decoupling_f": decoupling, "recovery_2k_ns": figures["recovery_ns"] * 1e9}, seconds


# comparator and loop

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise m.MeasureError(f"bench text {old!r} found {text.count(old)} times, expected once")
    return text.replace(old, new)


def noise_deck(offset):
    """The comparator noise bench at the low common-mode end only. Its transient copy gets
    1 LSB beyond the sample's own offset, so that XP is the winning node under mismatch too,
    and the preamplifier gain is taken against that whole input, which errs high on noise."""
    text = bench_deck("comparator_noise.sp")
    text = replace_once(text, "foreach cm -0.06 0.55", "foreach cm -0.06")
    drive = 0.96e-3 + offset / 2
    text = replace_once(text, "VCP tinp 0 {vcm+0.96m}", f"VCP tinp 0 {{vcm+{drive:.6g}}}")
    text = replace_once(text, "VCN tinn 0 {vcm-0.96m}", f"VCN tinn 0 {{vcm-{drive:.6g}}}")
    text = replace_once(text, "let gain_pre = abs(dne-dpe)/1.92e-3", f"let gain_pre = abs(dne-dpe)/{2 * drive:.6g}")
    text = replace_once(text, 'echo "noise_uv = $worst"\n', "")
    text = replace_once(text, 'echo "noise_high_cm_uv = $high"\n', "")
    return text


def comparator_parameters(folder):
    offset, offset_seconds = simulate(folder, "model_comparator", bench_deck("comparator.sp"),
                                      ["offset_low_cm_mv", "decision_ns"])
    noise, noise_seconds = simulate(folder, "model_noise", noise_deck(offset["offset_low_cm_mv"] * 1e-3),
                                    ["noise_low_cm_uv"])
    values = {
        "noise_rms_v": noise["noise_low_cm_uv"] * 1e-6,
        "offset_v": offset["offset_low_cm_mv"] * 1e-3,
        "decision_ns": offset["decision_ns"],
    }
    return values, noise_seconds + offset_seconds


def loop_deck(common, difference):
    """The loop bench at another common mode and input, without its run with SLOW high."""
    text = replace_once(bench_deck("loop.sp"), ".param vcm=0.55 vd=1.92m",
                        f".param vcm={common} vd={difference}")
    # 12 cycles are enough for a mean, and the enable is cut short to match
    for old, new in ((".tran 20p 190n", ".tran 20p 110n"), ("rise=25", "rise=13"),
                     ("/24*1e9", "/12*1e9"), ("while k < 25", "while k < 13"),
                     ("from=176n to=190n", "from=101n to=110n"),
                     ("175n {vdd} 175.15n 0", "100n {vdd} 100.15n 0")):
        text = replace_once(text, old, new)
    start = text.find("* the slow cycle")
    stop = text.find(".endc", start)
    if start < 0 or stop < 0:
        raise m.MeasureError("loop bench: no run with SLOW high to leave out")
    return text[:start] + text[stop:]


def loop_parameters(folder):
    """The loop cycle at the slowest common mode on a 1-LSB input, with SLOW low and high, then
    at lower common modes and on a larger input, which the comparator model interpolates."""
    figures, seconds = simulate(folder, "model_loop", bench_deck("loop.sp"),
                                ["cycle_ns", "start_ns", "slow_cycle_ns"])
    cycles = {}
    for name, common, difference in (("mid", 0.30, 1.92e-3), ("low", 0.05, 1.92e-3), ("large", 0.30, 60e-3)):
        found, more = simulate(folder, f"model_loop_{name}", loop_deck(common, difference), ["cycle_ns"])
        cycles[name] = found["cycle_ns"]
        seconds += more
    values = {
        "cycle_ns": figures["cycle_ns"],
        "cycle_mid_ns": cycles["mid"],
        "cycle_low_ns": cycles["low"],
        "cycle_ln_ns": (cycles["large"] - cycles["mid"]) / math.log(60e-3 / 1.92e-3),
        "slow_extra_ns": figures["slow_cycle_ns"] - figures["cycle_ns"],
        "start_ns": figures["start_ns"] + EN_DELAY_NS,
    }
    return values, seconds


def cosim_logic_delay_ns(include=LOGIC_INCLUDE):
    """Delay of the logic's outputs in the benches, from the d_cosim model line, in ns."""
    try:
        text = pathlib.Path(include).read_text()
    except OSError as error:
        raise m.MeasureError(f"cannot read {include}: {error.strerror}")
    found = re.findall(r"^\.model\s+\S+\s+d_cosim\b.*?\bdelay=([0-9.]+)(p|n)\s*$", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise m.MeasureError(f"{include}: {len(found)} d_cosim lines with a delay, one expected")
    value, unit = found[0]
    delay = float(value) * (1e-3 if unit == "p" else 1.0)
    if not 0 < delay < 5:
        raise m.MeasureError(f"{include}: d_cosim delay of {delay} ns")
    return delay


def corner_parameters(folder, log=print):
    """Every model parameter at the corner and sample that the environment names."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    prepare(folder)
    vref = float(os.environ["SIGNOFF_VREF"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    values = {
        "vref_source": vref,
        "ro_ohm": 2000.0,
        "logic_delay_ns": cosim_logic_delay_ns(),
        "reset_ns": 0.2,
        "noise_on": 1.0,
        "attenuation_on": 1.0,
        "seed": float(os.environ.get("SIGNOFF_SEED", "1") or 1),
    }
    for part in (dac_parameters, reference_parameters, comparator_parameters, loop_parameters):
        found, seconds = part(folder)
        log(f"{part.__name__}: {seconds:.1f} s")
        values.update(found)
    terms, gain, residual, seconds = sampler_parameters(folder)
    log(f"sampler_parameters: {seconds:.1f} s, gain {gain:.4f}, fit leaves {residual * 1e6:.1f} uV rms")
    log("sampler terms: " + ", ".join(f"{name} {value:.4g}" for name, value in terms.items()))
    values.update(terms)
    recovery = values.pop("recovery_2k_ns")
    log(f"reference recovery at 2 kOhm: {recovery:.2f} ns, Ro times the array {2000 * values['decoupling_f'] * 1e9:.2f} ns")
    # kT/C of both plates, as one rms on each
    kelvin = temperature + 273.15
    values["sampling_rms_v"] = mc.sampling_noise(values["total_p_f"], kelvin)
    return values
