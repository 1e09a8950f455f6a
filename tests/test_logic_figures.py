# ----------------------------------------------------------------------------
# test_logic_figures.py  checks of the logic bench's plant figures
# ----------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench" / "logic"))
import plant_figures  # noqa: E402


def test_counts_of_the_typed_in_plant(cases):
    params = plant_figures.load_params(cases / "plant_linear.json")
    counts = plant_figures.preset_counts(params)
    assert counts[3] == pytest.approx(64.0, abs=0.01)
    assert counts[0] > counts[3] > counts[7]


def test_frequency_held_at_the_pump_range(cases):
    params = plant_figures.load_params(cases / "plant_linear.json")
    top = params["vctrl_max_v"]
    assert plant_figures.ring_frequency(params, 3, top + 0.1) == plant_figures.ring_frequency(params, 3, top)
    params["frequency_scale"] = 0.5
    half = plant_figures.ring_frequency(params, 3, params["preset_v"])
    assert half == pytest.approx(0.5 * 4.0e9, rel=1e-3)


def test_search_keeps_the_code_nearer_64():
    slow_side = [80, 76, 72, 66, 63.5, 60, 56, 52]
    fast_side = [80, 76, 72, 65, 62, 60, 56, 52]
    assert plant_figures.expected_band(slow_side)[0] == 4
    assert plant_figures.expected_band(fast_side)[0] == 3


def test_search_end_codes():
    assert plant_figures.expected_band([63.5, 60, 57, 54, 51, 48, 45, 42])[0] == 0
    assert plant_figures.expected_band([90, 86, 82, 78, 74, 70, 67, 64.5])[0] == 7
    assert plant_figures.expected_band([64.6, 60, 57, 54, 51, 48, 45, 42])[0] == 0


def test_search_margin_and_tie():
    band, margin = plant_figures.expected_band([80, 76, 72, 66, 62, 60, 56, 52])
    assert (band, margin) == (3, 0)
    band, margin = plant_figures.expected_band([80, 76, 72, 67, 63, 60, 56, 52])
    assert (band, margin) == (4, pytest.approx(2.0))


def test_search_needs_eight_counts():
    with pytest.raises(ValueError):
        plant_figures.expected_band([70, 66, 62])


def test_missing_and_garbled_plant_files_fail(cases):
    with pytest.raises(FileNotFoundError):
        plant_figures.load_params(cases / "logic_plant_missing.json")
    with pytest.raises(ValueError):
        plant_figures.load_params(cases / "logic_plant_garbled.json")
