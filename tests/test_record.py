import math
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adcmeasure as m  # noqa: E402
import converter_run as run  # noqa: E402
import record  # noqa: E402


def source(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    offset, amplitude, frequency, _, _, phase = re.search(r"sin\(([^)]*)\)", line).group(1).split()
    return float(offset), float(amplitude), float(frequency), float(phase)


def source_at(text, name, time):
    offset, amplitude, frequency, phase = source(text, name)
    return offset + amplitude * math.sin(2 * math.pi * frequency * time + math.radians(phase))


@pytest.fixture
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def sample_time(index):
    return record.FIRST_RISE + index * run.PERIOD + 30e-9


@pytest.mark.parametrize("first", [0, 8, 56])
def test_chunk_sees_the_record_input(signoff_files, first):
    # the record as one run: phase 30 degrees from its own time zero
    whole = record.deck(1.0, 1)
    chunk = record.deck(1.0, first)
    for k in range(record.CHUNK):
        expected = source_at(whole, "vsrcp", sample_time(first + k))
        # sample first + k is the chunk's conversion k + 1, after the lead-in
        assert source_at(chunk, "vsrcp", sample_time(k + 1)) == pytest.approx(expected, abs=1e-6)
        assert source_at(chunk, "vsrcn", sample_time(k + 1)) == pytest.approx(1.0 - expected, abs=1e-6)


def test_chunk_phase_moves_by_its_start(signoff_files):
    _, _, frequency, phase_first = source(record.deck(1.0, 1), "vsrcp")
    _, _, _, phase_later = source(record.deck(1.0, 9), "vsrcp")
    assert frequency == pytest.approx(7 / (64 * 200e-9), rel=1e-3)
    # eight periods of 200 ns at 7 cycles in 64 samples
    assert phase_later - phase_first == pytest.approx(360 * 7 * 8 / 64, abs=1e-4)


def test_chunks_cover_the_record_once():
    starts = [index * record.CHUNK for index in range(record.CHUNKS)]
    covered = [start + k for start in starts for k in range(record.CHUNK)]
    assert covered == list(range(record.SAMPLES))


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(m.MeasureError):
        run.environment_text("SIGNOFF_CORNER")
