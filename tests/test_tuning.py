# ----------------------------------------------------------------------------
# test_tuning.py  tests of the ring tuning measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import tuning

CASES = Path(__file__).parent / "cases"


# ---- Tuning window ---------------------------------------------------------

def test_window_takes_span_meeting_both_conditions():
    vctrl = np.arange(0.30, 0.51, 0.01)
    replica = vctrl + np.where(vctrl < 0.335, 0.02, 0.0)   # replica fails below 0.34
    up = np.full(vctrl.size, 5e-6)
    down = np.where(vctrl > 0.455, 4e-6, 5e-6)              # pump fails above 0.45
    low, high = tuning.dc_window(vctrl, replica, up, -down)
    assert low == pytest.approx(0.34)
    assert high == pytest.approx(0.45)


def test_window_keeps_widest_of_two_spans():
    vctrl = np.arange(0.30, 0.50, 0.01)
    replica = vctrl.copy()
    replica[4] += 0.05                                      # break at 0.34
    current = np.full(vctrl.size, 1e-6)
    assert tuning.dc_window(vctrl, replica, current, current) == pytest.approx((0.35, 0.49))
    replica = vctrl.copy()
    replica[15] += 0.05                                     # break at 0.45
    assert tuning.dc_window(vctrl, replica, current, current) == pytest.approx((0.30, 0.44))


def test_window_pump_tolerance_is_ten_percent():
    vctrl = np.array([0.3, 0.4, 0.5])
    up = np.array([1.0, 1.0, 1.0])
    assert tuning.dc_window(vctrl, vctrl, up, [0.91, 0.91, 0.91]) == pytest.approx((0.3, 0.5))
    with pytest.raises(ValueError):
        tuning.dc_window(vctrl, vctrl, up, [0.89, 0.89, 0.89])


def test_window_without_span_raises():
    vctrl = np.array([0.3, 0.4, 0.5])
    with pytest.raises(ValueError):
        tuning.dc_window(vctrl, vctrl + 0.05, [1, 1, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        tuning.dc_window(vctrl, vctrl, [1, 1], [1, 1, 1])


def test_window_from_file_and_garbled_file(tmp_path):
    low, high = tuning.window_from_dc(CASES / "tuning_dc.csv")
    assert (low, high) == pytest.approx((0.34, 0.46))
    with pytest.raises(ValueError):
        tuning.window_from_dc(CASES / "tuning_dc_garbled.csv")
    with pytest.raises(ValueError):
        tuning.window_from_dc(tmp_path / "absent.csv")


# ---- Waveforms -------------------------------------------------------------

def ring_wave(frequency, stop=3e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    plus = 0.55 + 0.15 * np.sin(2 * np.pi * frequency * t)
    minus = 0.55 - 0.15 * np.sin(2 * np.pi * frequency * t)
    return t, plus, minus


def test_frequency_of_known_sine():
    t, plus, minus = ring_wave(4.0e9)
    frequency, start = tuning.ring_frequency(t, plus, minus)
    assert frequency == pytest.approx(4.0e9, rel=1e-4)
    assert start >= tuning.SETTLE


def test_frequency_sign_of_difference_does_not_halve():
    t, plus, minus = ring_wave(3.0e9)
    assert tuning.ring_frequency(t, minus, plus)[0] == pytest.approx(3.0e9, rel=1e-4)


def test_frequency_with_too_few_cycles_raises():
    t, plus, minus = ring_wave(1.0e9)
    with pytest.raises(ValueError):
        tuning.ring_frequency(t, plus, minus)


def test_swing_from_low_level():
    t, plus, _ = ring_wave(4.0e9)
    assert tuning.ring_swing(t, plus, 0.7, 1e-9) == pytest.approx(0.30, abs=1e-3)
    with pytest.raises(ValueError):
        tuning.ring_swing(t, plus, 0.7, 5e-9)


def test_divide_ratio_counts_whole_cycles():
    ring = np.arange(0, 400) * 250e-12
    divider = ring[::16] + 60e-12
    assert tuning.divide_ratio(ring, divider[:10]) == 16
    divider_slow = ring[::17] + 60e-12
    assert tuning.divide_ratio(ring, divider_slow[:6]) == 17
    assert tuning.divide_ratio(ring[::2], divider[:10]) == 8
    with pytest.raises(ValueError):
        tuning.divide_ratio(ring, divider[:2])


# ---- Band figures ----------------------------------------------------------

def test_band_range_skips_points_without_swing():
    low, high = tuning.band_range([0.33, 0.40, 0.47], [5.0e9, 4.0e9, 3.0e9], [0.36, 0.30, 0.14])
    assert (low, high) == (4.0e9, 5.0e9)
    with pytest.raises(ValueError):
        tuning.band_range([0.33, 0.40], [5e9, 4e9], [0.1, 0.1])


def test_overlap_picks_least_pair_in_either_order():
    wide = [(4.0, 5.0), (3.5, 4.5), (3.0, 4.2)]      # overlaps 50 % then 70 %
    assert tuning.overlap_percent(wide) == pytest.approx(50.0)
    assert tuning.overlap_percent([(3.0, 4.2), (3.5, 4.5), (4.0, 5.0)]) == pytest.approx(50.0)
    narrow = [(4.0, 5.0), (3.0, 4.5)]                 # narrower band is the first
    assert tuning.overlap_percent(narrow) == pytest.approx(50.0)
    assert tuning.overlap_percent(narrow[::-1]) == pytest.approx(50.0)


def test_overlap_of_a_gap_is_negative():
    assert tuning.overlap_percent([(4.0, 5.0), (3.0, 3.8)]) == pytest.approx(-25.0)
    with pytest.raises(ValueError):
        tuning.overlap_percent([(4.0, 5.0)])


def test_slope_sign_and_size():
    assert tuning.slope([0.39, 0.41], [4.2e9, 3.8e9]) == pytest.approx(-20e9)
    with pytest.raises(ValueError):
        tuning.slope([0.4, 0.4], [1, 2])


def test_crossing_vctrl_inside_and_outside():
    vctrl = [0.35, 0.40, 0.45]
    frequency = [4.6e9, 4.1e9, 3.7e9]
    assert tuning.crossing_vctrl(vctrl, frequency, 4.0e9) == pytest.approx(0.4125)
    assert tuning.crossing_vctrl(vctrl, frequency, 5.0e9) is None


def test_slope_at_middle_of_parabola():
    x = np.array([0.34, 0.40, 0.46])
    y = 4e9 - 20e9 * (x - 0.40) + 50e9 * (x - 0.40) ** 2
    assert tuning.slope_at(x, y, 0.40) == pytest.approx(-20e9)
    assert tuning.slope_at(x, y, 0.46) == pytest.approx(-14e9)
    assert tuning.slope_at(x[:2], y[:2], 0.37) == pytest.approx(tuning.slope(x[:2], y[:2]))
    with pytest.raises(ValueError):
        tuning.slope_at([0.3, 0.3, 0.4], [1, 2, 3], 0.3)


def test_sweep_points_ends_and_middle():
    points, middle = tuning.sweep_points(0.34, 0.46)
    assert middle == pytest.approx(0.40)
    assert points == pytest.approx([0.34, 0.40, 0.46])
    with pytest.raises(ValueError):
        tuning.sweep_points(0.40, 0.42)


def test_lock_point_prefers_centred_band_in_either_order():
    near = {"band": 3, "lock": 0.40, "window": (0.34, 0.47)}
    edge = {"band": 4, "lock": 0.35, "window": (0.34, 0.47)}
    assert tuning.lock_point([near, edge]) == (3, 0.40)
    assert tuning.lock_point([edge, near]) == (3, 0.40)
    assert tuning.lock_point([{"band": 0, "lock": None, "window": (0.3, 0.4)}]) is None
