"""Measurements on converter waveforms: codes, code error, decision margin, SNDR, power."""

import math

import numpy as np

BITS = 10
CODES = 1 << BITS
MID = CODES // 2
# the specification's input range, differential, from a 1.0 V reference
FULL_SCALE_V = 2.0
# the attenuating units scale the input to this range, so the LSB follows VREF
LSB_PER_VREF = FULL_SCALE_V / CODES
DECISIONS = 11
WEIGHTS = (512, 256, 128, 64, 32, 16, 16, 8, 4, 2, 1)


class MeasureError(Exception):
    pass


def read_wrdata(path, required=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no wrdata header with a time column")
    try:
        flat = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    columns = len(header)
    if flat.size == 0 or flat.size % columns:
        raise MeasureError(f"{path}: {flat.size} values do not fill {columns} columns")
    table = flat.reshape(-1, columns)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    data = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in data]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}")
    return data


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, value, instants):
    return np.interp(instants, time, value)


def slope_at(time, value, instants, half=0.5e-9):
    """Central-difference slope of a waveform at the instants, in V/ns."""
    instants = np.asarray(instants, dtype=float)
    if np.any(instants - half < time[0]) or np.any(instants + half > time[-1]):
        raise MeasureError("a slope is asked for outside the waveform")
    rise = np.interp(instants + half, time, value) - np.interp(instants - half, time, value)
    return rise / (2 * half * 1e9)


def codes_from_bits(bits, msb_first=True):
    """Offset-binary codes from a (conversions, 10) array of 0/1 bits."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[1] != BITS:
        raise MeasureError(f"expected {BITS} bits per code, got shape {bits.shape}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be 0 or 1")
    weights = 1 << np.arange(BITS - 1, -1, -1) if msb_first else 1 << np.arange(BITS)
    return bits.astype(int) @ weights


def read_codes(path):
    """Read a code file: one integer code 0..1023 per line, '#' comments allowed."""
    codes = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        if not text.isdigit() or int(text) >= CODES:
            raise MeasureError(f"{path}:{number}: not a code: {line!r}")
        codes.append(int(text))
    if not codes:
        raise MeasureError(f"{path}: no codes")
    return np.array(codes)


def decode_decisions(decisions):
    """Code from 11 decisions with the redundant weights, minus 8 and clamped."""
    decisions = np.asarray(decisions)
    if decisions.shape[-1] != DECISIONS:
        raise MeasureError(f"expected {DECISIONS} decisions, got {decisions.shape[-1]}")
    total = decisions @ np.array(WEIGHTS)
    return np.clip(total - 8, 0, CODES - 1)


def ideal_codes(vin, lsb):
    """The 10-bit mid-rise quantizer for a differential input in volts."""
    return np.clip(np.floor(np.asarray(vin) / lsb + MID), 0, CODES - 1).astype(int)


def fit_gain(codes, vin, lsb):
    """Least-squares gain of the code against the input, offset kept at mid-scale.

    Inputs that the converter clips are left out of the fit."""
    codes = np.asarray(codes, dtype=float)
    x = np.asarray(vin) / lsb
    inside = (codes > 0) & (codes < CODES - 1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two unclipped codes to fit a gain")
    y = codes[inside] + 0.5 - MID
    return float(np.dot(x[inside], y) / np.dot(x[inside], x[inside]))


def code_errors(codes, vin, lsb, gain=None):
    """Code minus ideal code; the gain is fitted to this record unless given."""
    if len(codes) != len(vin):
        raise MeasureError(f"{len(codes)} codes for {len(vin)} inputs")
    if gain is None:
        gain = fit_gain(codes, vin, lsb)
    ideal = ideal_codes(np.asarray(vin) * gain, lsb)
    return np.asarray(codes) - ideal, gain


def fit_offset(codes, vin, lsb, gain):
    """Mean offset in LSB of the codes against the quantizer of the given gain.

    Clipped codes are left out. A positive offset reads high."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) != len(vin):
        raise MeasureError(f"{len(codes)} codes for {len(vin)} inputs")
    inside = (codes > 0) & (codes < CODES - 1)
    if not np.any(inside):
        raise MeasureError("no unclipped code to fit an offset")
    x = np.asarray(vin)[inside] * gain / lsb
    return float(np.mean(codes[inside] + 0.5 - MID - x))


def full_scale(lsb, gain):
    """Peak-to-peak differential input that spans all codes, from the fitted gain."""
    if gain <= 0:
        raise MeasureError(f"gain {gain} gives no full scale")
    return CODES * lsb / gain


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def decision_margins(sample_times, rise_times, ready_times, pulses):
    """Time from the last decision pulse to the next rising CLK edge, per conversion.

    A conversion whose pulses did not all arrive before that edge gets a negative
    margin: the missing pulses are extrapolated at the mean pulse period seen."""
    margins = []
    for start in sample_times:
        later = rise_times[rise_times > start]
        if later.size == 0:
            raise MeasureError(f"no rising CLK edge after the sample at {start:.3e} s")
        end = later[0]
        seen = ready_times[(ready_times > start) & (ready_times < end)]
        if seen.size >= pulses:
            margins.append(end - seen[pulses - 1])
            continue
        if seen.size >= 2:
            period = (seen[-1] - seen[0]) / (seen.size - 1)
            last = seen[-1] + (pulses - seen.size) * period
        else:
            last = end + (end - start)
        margins.append(min(end - last, -1e-12))
    return np.array(margins)


def spectrum_figures(codes, cycles):
    """SNDR and SFDR in dB of a coherent record, no window."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError(f"record of {count} samples cannot hold {cycles} cycles")
    if math.gcd(int(cycles), count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2.0
    signal = power[cycles]
    rest = power.sum() - signal
    spurs = np.delete(power, [0, cycles])
    if signal <= 0:
        raise MeasureError("no signal in the tone bin")
    sndr = 10 * math.log10(signal / rest) if rest > 0 else math.inf
    sfdr = 10 * math.log10(signal / spurs.max()) if spurs.max() > 0 else math.inf
    return sndr, sfdr


def average_power(time, current, volts, start, stop):
    """Mean power delivered by a source over [start, stop]; current out of its plus node."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    flow = np.concatenate((np.interp([start], time, current), current[inside],
                           np.interp([stop], time, current)))
    # ngspice gives a source's branch current into its plus node, so delivery is negative
    energy = -volts * np.trapezoid(flow, grid)
    return energy / (stop - start)
