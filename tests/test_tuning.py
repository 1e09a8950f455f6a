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


def test_frequency_uses_every_whole_cycle_after_settling():
    t, plus, minus = ring_wave(4.0e9, stop=1.4e-9)
    chirp = 0.15 * np.sin(2 * np.pi * 4.0e9 * t * np.where(t < 0.4e-9, 1.2, 1.0))
    frequency, start = tuning.ring_frequency(t, 0.55 + chirp, 0.55 - chirp)
    assert frequency == pytest.approx(4.0e9, rel=1e-4)
    assert 0.4e-9 <= start < 0.65e-9


def test_frequency_with_too_few_cycles_raises():
    t, plus, minus = ring_wave(0.3e9)
    with pytest.raises(ValueError):
        tuning.ring_frequency(t, plus, minus)
    t, plus, minus = ring_wave(1.0e9)
    assert tuning.ring_frequency(t, plus, minus)[0] == pytest.approx(1.0e9, rel=1e-4)
    with pytest.raises(ValueError):
        tuning.ring_frequency(t, plus, minus, least=2)


def test_frequency_of_a_stopped_ring_raises():
    t = np.arange(0.0, 3e-9, 1e-12)
    noise = 1e-4 * np.sin(2 * np.pi * 20e9 * t)
    with pytest.raises(ValueError):
        tuning.ring_frequency(t, 0.633 + noise, np.full(t.size, 0.633))


def test_ring_cycles_counts_whole_cycles_after_settle():
    t, plus, minus = ring_wave(4.0e9, stop=2.0e-9)
    cycles, first, last = tuning.ring_cycles(t, plus, minus, 0.4e-9)
    assert cycles == 5
    assert first == pytest.approx(0.5e-9, abs=1e-13)
    assert last == pytest.approx(2.0e-9 - 0.25e-9, abs=1e-13)
    assert tuning.ring_cycles(t, plus, minus, 1.9e-9) == (0, None, None)


def test_swing_edges_need_the_whole_rise():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.35 + 0.35 * np.sin(2 * np.pi * 1e9 * t)
    edges = tuning.swing_edges(t, v, 0.175, 0.525)
    # the record starts mid-rise, so its first crossing is not counted
    assert edges == pytest.approx(np.arange(1, 10) * 1e-9, abs=1e-13)
    # a glitch that never reaches the upper threshold is no edge
    glitch = np.where((t > 3.1e-9) & (t < 3.2e-9), 0.4, 0.1)
    assert tuning.swing_edges(t, glitch, 0.175, 0.525).size == 0
    with pytest.raises(ValueError):
        tuning.swing_edges(t, v, 0.5, 0.2)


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


# ---- Fastest condition -----------------------------------------------------

def square(t, period, delay=0.0, low=0.0, high=0.7, rise=10e-12):
    """Trapezoid clock with a 50 % duty cycle."""
    phase = np.mod(t - delay, period) / period
    ramp = rise / period
    level = np.clip(np.minimum(phase / ramp, (0.5 + ramp - phase) / ramp), 0.0, 1.0)
    return np.where(t < delay, low, low + (high - low) * level)


def fast_record(path, ratio, ring_period=100e-12, stop=12e-9, step=2e-12, swing=0.3, fb_moves=True):
    """Record in the bench's wrdata layout (t clk t fb t p0 t n0) of a ring, converter and divider."""
    t = np.arange(0.0, stop + step / 2, step)
    clock = square(t, ring_period, delay=20e-12)
    divider = square(t, ratio * ring_period, delay=60e-12) if fb_moves else np.full(t.size, 0.0)
    plus = 0.55 + swing / 2 * np.sin(2 * np.pi * t / ring_period)
    minus = 0.55 - swing / 2 * np.sin(2 * np.pi * t / ring_period)
    columns = np.column_stack([t, clock, t, divider, t, plus, t, minus])
    np.savetxt(path, columns, fmt="%.10e")
    return path


def test_fast_divide_ratio_counts_or_gives_zero():
    ring = np.arange(0, 200) * 100e-12
    assert tuning.fast_divide_ratio(ring, ring[::16][:5] + 30e-12) == 16
    assert tuning.fast_divide_ratio(ring, ring[::15][:5] + 30e-12) == 15
    assert tuning.fast_divide_ratio(ring, ring[::17][:5] + 30e-12) == 17
    assert tuning.fast_divide_ratio(ring, ring[::16][:2] + 30e-12) == 0
    assert tuning.fast_divide_ratio(ring, []) == 0
    assert tuning.fast_divide_ratio([], []) == 0


def test_fast_condition_dividing_by_sixteen(tmp_path):
    path = fast_record(tmp_path / "fast.txt", 16)
    figures = tuning.fast_condition(path, 0.7, 12e-9)
    assert figures["div_ratio_fast"] == 16
    assert figures["fast_ring_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["fast_swing_mv"] == pytest.approx(600.0, rel=5e-3)


def test_fast_condition_dividing_by_fifteen_and_seventeen(tmp_path):
    assert tuning.fast_condition(fast_record(tmp_path / "a.txt", 15), 0.7, 12e-9)["div_ratio_fast"] == 15
    assert tuning.fast_condition(fast_record(tmp_path / "b.txt", 17), 0.7, 12e-9)["div_ratio_fast"] == 17


def test_fast_condition_with_a_stopped_ring_gives_zero(tmp_path):
    path = fast_record(tmp_path / "stopped.txt", 16, swing=0.0, fb_moves=False)
    figures = tuning.fast_condition(path, 0.7, 12e-9)
    assert figures["div_ratio_fast"] == 0
    assert figures["fast_ring_ghz"] == 0
    assert figures["fast_swing_mv"] == pytest.approx(0.0, abs=1e-6)


def test_fast_condition_with_a_live_ring_and_a_stopped_divider(tmp_path):
    path = fast_record(tmp_path / "live.txt", 16, ring_period=128e-12, swing=0.04, fb_moves=False)
    figures = tuning.fast_condition(path, 0.7, 12e-9)
    assert figures["div_ratio_fast"] == 0
    assert figures["fast_ring_ghz"] == pytest.approx(7.8125, rel=1e-3)
    assert figures["fast_swing_mv"] == pytest.approx(80.0, rel=1e-2)


def test_fast_condition_with_one_divider_cycle_gives_zero(tmp_path):
    # 100 ps ring and a 5 ns divider period: edges at 0.06, 5.06 and 10.06 ns,
    # of which the first is dropped, so one whole cycle is left
    path = fast_record(tmp_path / "slow.txt", 50)
    assert tuning.fast_condition(path, 0.7, 12e-9)["div_ratio_fast"] == 0


def test_fast_condition_bad_records_raise(tmp_path):
    with pytest.raises(ValueError):
        tuning.fast_condition(CASES / "tuning_fast_garbled.txt", 0.7, 12e-9)
    with pytest.raises(ValueError):
        tuning.fast_condition(tmp_path / "absent.txt", 0.7, 12e-9)
    short = fast_record(tmp_path / "short.txt", 16, stop=8e-9)
    with pytest.raises(ValueError):
        tuning.fast_condition(short, 0.7, 12e-9)
    two = tmp_path / "two.txt"
    np.savetxt(two, np.loadtxt(fast_record(tmp_path / "full.txt", 16))[:, :4])
    with pytest.raises(ValueError):
        tuning.fast_condition(two, 0.7, 12e-9)
