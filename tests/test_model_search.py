import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import adcmeasure as m  # noqa: E402
import model_common as mc  # noqa: E402
import model_search as search  # noqa: E402


def test_feasible_keeps_only_settings_without_cuts():
    cuts = {(4, 12): 0, (4, 15): 64, (3, 0): 0, (7, 15): 3}
    assert search.feasible_settings(cuts) == [(3, 0), (4, 12)]


def test_feasible_fails_on_a_missing_count_or_no_results():
    with pytest.raises(m.MeasureError):
        search.feasible_settings({(4, 12): 0, (4, 13): None})
    with pytest.raises(m.MeasureError):
        search.feasible_settings({})


def test_best_picks_the_highest_score_in_either_order():
    feasible = [(4, 12), (5, 10)]
    assert search.best_setting({(4, 12): 56.4, (5, 10): 55.1}, feasible) == ((4, 12), 56.4)
    assert search.best_setting({(4, 12): 55.1, (5, 10): 56.4}, feasible) == ((5, 10), 56.4)


def test_best_ignores_a_setting_that_does_not_end_in_time():
    scores = {(4, 12): 56.0, (4, 15): 58.0}
    assert search.best_setting(scores, [(4, 12)]) == ((4, 12), 56.0)


def test_best_breaks_a_tie_with_the_shorter_wait():
    scores = {(4, 12): 56.0, (4, 9): 56.0, (2, 9): 56.0}
    assert search.best_setting(scores, sorted(scores)) == ((2, 9), 56.0)


def test_best_fails_when_a_feasible_setting_has_no_score():
    with pytest.raises(m.MeasureError):
        search.best_setting({(4, 12): 56.0}, [(4, 12), (4, 13)])
    with pytest.raises(m.MeasureError):
        search.best_setting({}, [])


def test_model_counts_conversions_cut_at_the_rising_edge(tmp_path):
    """With the plan's DAC and an 8 ns loop cycle, 12 decisions and a wait of 12 cycles do not end
    before the rising CLK edge, and every conversion is cut, the last one too; without the wait
    they all end in time."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model tests")
    image = mc.compile_model(tmp_path / "meredecap_model.vvp")
    values = mc.plan_parameters(8.0, 18.5e-9 / 2000.0)
    positive, negative, slope = mc.sine_inputs(16, 3)
    _, cut_wait = mc.run_model(tmp_path, "wait", values, positive, negative, 4, 12, slope=slope, image=image)
    _, cut_none = mc.run_model(tmp_path, "none", values, positive, negative, 4, 0, slope=slope, image=image)
    assert cut_wait == 16
    assert cut_none == 0
