import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adcmeasure as m  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = 1.0 / 520.0


def quantized_sine(count, cycles, amplitude_codes):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    return np.clip(np.floor(amplitude_codes * np.sin(phase) + m.MID), 0, 1023).astype(int)


# spectrum

def test_two_tones_give_their_ratio():
    n = np.arange(64)
    record = 400 * np.sin(2 * np.pi * 7 * n / 64) + 4 * np.sin(2 * np.pi * 21 * n / 64)
    sndr, sfdr = m.spectrum_figures(record, 7)
    assert sndr == pytest.approx(40.0, abs=0.01)
    assert sfdr == pytest.approx(40.0, abs=0.01)


def test_full_scale_quantized_tone_near_ideal():
    sndr, _ = m.spectrum_figures(quantized_sine(4096, 409, 511), 409)
    assert 61.0 < sndr < 62.5


def test_reversed_bit_weight_fails():
    codes = quantized_sine(64, 7, 460)
    bits = (codes[:, None] >> np.arange(9, -1, -1)) & 1
    good, _ = m.spectrum_figures(m.codes_from_bits(bits), 7)
    bad, _ = m.spectrum_figures(m.codes_from_bits(bits, msb_first=False), 7)
    assert good > 56
    assert bad < 30


def test_incoherent_record_refused():
    with pytest.raises(m.MeasureError):
        m.spectrum_figures(np.zeros(64), 8)


# code files

def test_code_file_reads(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# codes\n0\n512\n1023\n")
    assert list(m.read_codes(path)) == [0, 512, 1023]


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_out_of_range.txt", "codes_empty.txt"])
def test_bad_code_file_fails(name):
    with pytest.raises(m.MeasureError):
        m.read_codes(CASES / name)


def test_truncated_waveform_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wave_truncated.txt")


def test_garbled_waveform_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wave_garbled.txt")


def test_missing_waveform_and_vector_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "wave_good.txt", required=["v(done)"])


def test_waveform_reads():
    data = m.read_wrdata(CASES / "wave_good.txt", required=["v(clk)"])
    assert data["v(clk)"][2] == pytest.approx(1.2)


# decode

def test_redundant_weights():
    assert m.decode_decisions([1, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0]) == 520
    assert m.decode_decisions([1] * 11) == 1023
    assert m.decode_decisions([0] * 11) == 0
    assert m.decode_decisions([1, 0, 0, 0, 0, 1, 0, 1, 1, 1, 1]) == 535


# code error

def test_exact_codes_have_no_error():
    vin = (np.arange(10, 1000, 37) + 0.5 - m.MID) * LSB
    errors, gain = m.code_errors(m.ideal_codes(vin, LSB), vin, LSB)
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert np.all(errors == 0)


def test_gain_fit_recovers_half_gain():
    vin = (np.arange(10, 1000, 37) + 0.5 - m.MID) * LSB
    codes = m.ideal_codes(0.5 * vin, LSB)
    errors, gain = m.code_errors(codes, vin, LSB)
    assert gain == pytest.approx(0.5, abs=0.01)
    assert np.max(np.abs(errors)) <= 1


def test_error_sign_and_size():
    vin = (np.array([100, 300, 700, 900]) + 0.5 - m.MID) * LSB
    codes = m.ideal_codes(vin, LSB)
    codes[2] += 3
    errors, _ = m.code_errors(codes, vin, LSB, gain=1.0)
    assert m.worst(errors) == 3
    codes[2] -= 6
    errors, _ = m.code_errors(codes, vin, LSB, gain=1.0)
    assert m.worst(errors) == -3


def test_fixed_gain_sees_a_wrong_startup_code():
    # a single conversion at +0.5 V that reads 640: a fitted gain would hide it
    vin = np.array([0.5])
    errors, _ = m.code_errors(np.array([640]), vin, LSB, gain=1.0)
    assert abs(m.worst(errors)) > 100


def test_fixed_scale_sees_a_short_full_scale():
    # a converter whose full scale is 1.87 Vpp reads +0.90 V near code 1005, not 972
    lsb = m.FULL_SCALE_V / m.CODES
    vin = np.array([-0.9, -0.3, 0.3, 0.9])
    codes = m.ideal_codes(vin * 2.0 / 1.87, lsb)
    errors, _ = m.code_errors(codes, vin, lsb, gain=1.0)
    assert errors[-1] == pytest.approx(33, abs=1)
    assert errors[0] == pytest.approx(-33, abs=1)
    fitted, _ = m.code_errors(codes, vin, lsb)
    assert abs(m.worst(fitted)) <= 1


def test_offset_size_and_sign():
    vin = np.linspace(-0.8, 0.8, 41)
    for shift in (3, -3):
        codes = m.ideal_codes(vin, LSB) + shift
        assert m.fit_offset(codes, vin, LSB, 1.0) == pytest.approx(shift, abs=0.3)


def test_offset_follows_the_gain():
    vin = np.linspace(-0.4, 0.4, 41)
    codes = m.ideal_codes(vin * 1.1, LSB)
    assert abs(m.fit_offset(codes, vin, LSB, 1.1)) < 0.3
    assert abs(m.fit_offset(codes, vin, LSB, 1.0)) < 0.3


def test_offset_of_clipped_or_unequal_records_fails():
    with pytest.raises(m.MeasureError):
        m.fit_offset([0, 1023], [-2.0, 2.0], LSB, 1.0)
    with pytest.raises(m.MeasureError):
        m.fit_offset([500, 501], [0.0], LSB, 1.0)


def test_full_scale_from_gain():
    # a converter with 5.5% too much gain spans 1.866 Vpp of a 1.969 Vpp drawn scale
    assert m.full_scale(LSB, 1.055) == pytest.approx(1.8663, abs=1e-3)
    assert m.full_scale(LSB, 0.5) == pytest.approx(3.9385, abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.full_scale(LSB, -1.0)


def test_clipped_inputs_read_the_ends():
    vin = np.array([-1.02, -0.5, 0.5, 1.02])
    errors, _ = m.code_errors(np.array([0, 252, 772, 1023]), vin, LSB)
    assert errors[0] == 0 and errors[-1] == 0


def test_worst_in_both_orders():
    assert m.worst([1.0, -3.0]) == -3.0
    assert m.worst([-3.0, 1.0]) == -3.0
    assert m.worst([2.0, -0.5]) == 2.0
    assert m.worst([-0.5, 2.0]) == 2.0
    with pytest.raises(m.MeasureError):
        m.worst([])


# decision margin

def test_margin_of_a_complete_conversion():
    samples = np.array([0.0])
    rises = np.array([170e-9])
    ready = np.arange(1, 24) * 6e-9
    margin = m.decision_margins(samples, rises, ready, 23)
    assert margin[0] == pytest.approx(170e-9 - 138e-9)


def test_missing_eleventh_decision_is_negative():
    samples = np.array([0.0])
    rises = np.array([170e-9])
    ready = np.arange(1, 23) * 7.5e-9
    margin = m.decision_margins(samples, rises, ready, 23)
    assert margin[0] < 0
    assert margin[0] == pytest.approx(170e-9 - 23 * 7.5e-9)


def test_margin_picks_the_next_rising_edge():
    samples = np.array([0.0, 200e-9])
    rises = np.array([170e-9, 370e-9])
    ready = np.concatenate([np.arange(1, 24) * 6e-9, 200e-9 + np.arange(1, 24) * 7e-9])
    margins = m.decision_margins(samples, rises, ready, 23)
    assert margins[0] == pytest.approx(32e-9)
    assert margins[1] == pytest.approx(9e-9)
    assert m.decision_margins(samples[::-1], rises, ready, 23).min() == pytest.approx(9e-9)


# power

def test_power_of_a_constant_draw():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, -1e-3)
    assert m.average_power(time, current, 1.2, 0.2e-6, 0.8e-6) == pytest.approx(1.2e-3)


def test_power_of_a_pulse_train():
    time = np.array([0, 1, 1, 2, 2, 4]) * 1e-9
    current = np.array([-2e-3, -2e-3, 0, 0, 0, 0])
    assert m.average_power(time, current, 1.0, 0, 4e-9) == pytest.approx(0.5e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(m.MeasureError):
        m.average_power(time, np.zeros(11), 1.2, 0.5e-6, 2e-6)


# edges

def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.2, 1.2, 0.0])
    assert m.crossings(time, value, 0.6)[0] == pytest.approx(0.5)
    assert m.crossings(time, value, 0.6, rising=False)[0] == pytest.approx(2.5)


# slope at the sampling instants

def test_slope_of_a_sine_and_its_sign():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.9 * np.sin(2 * np.pi * 5e5 * time)
    slope = m.slope_at(time, value, [1.0e-6, 1.5e-6, 1.2e-6])
    peak = 0.9 * 2 * np.pi * 5e5 * 1e-9
    assert slope == pytest.approx([-peak, 0, peak * np.cos(1.2 * np.pi)], rel=1e-3, abs=1e-6)


def test_slope_outside_the_waveform_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(m.MeasureError):
        m.slope_at(time, time * 2, [0.9999e-6])
