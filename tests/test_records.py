import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adcmeasure as m  # noqa: E402
import records  # noqa: E402

LOG = """# dac_parameters: 40.1 s
gain = 0.99296
code_error_lsb = 2
decision_margin_ns = 52.923
sndr_db = 57.49
sfdr_db = 62.92
model_sndr_db = 58.01
model_gap_db = 0.52
"""


def test_figures_read(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    figures = records.read_figures(tmp_path / "command.log")
    assert figures["sndr_db"] == 57.49
    assert figures["model_gap_db"] == 0.52
    assert figures["code_error_lsb"] == 2


def test_missing_figure_fails(tmp_path):
    (tmp_path / "command.log").write_text(LOG.replace("model_gap_db = 0.52\n", ""))
    with pytest.raises(m.MeasureError):
        records.read_figures(tmp_path / "command.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        records.read_figures(tmp_path / "command.log")


def test_gap_over_the_limit_is_named_in_either_order(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    good = records.read_figures(tmp_path / "command.log")
    bad = dict(good, model_gap_db=2.4)
    for runs in ([("tt", good), ("ff_hot", bad)], [("ff_hot", bad), ("tt", good)]):
        text, over = records.table(runs)
        assert over == ["ff_hot"]
        assert "| ff_hot | 57.49 | 58.01 | 2.40 |" in text
