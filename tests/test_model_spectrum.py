import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import model_spectrum  # noqa: E402


def tone(amplitude, cycles=7, count=256):
    return 512 + amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def test_full_scale_tone_reads_zero_dbfs():
    level = model_spectrum.spectrum_dbfs(tone(512))
    assert level[7] == pytest.approx(0.0, abs=0.01)


def test_half_scale_tone_reads_six_db_down():
    level = model_spectrum.spectrum_dbfs(tone(256))
    assert level[7] == pytest.approx(-6.02, abs=0.01)
    assert level[7] == level.max()
