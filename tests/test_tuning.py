# ----------------------------------------------------------------------------
# test_tuning.py  tests of the ring tuning measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model import tuning

CASES = Path(__file__).parent / "cases"


# ---- Input -----------------------------------------------------------------

COLUMNS = {"band": int, "vctrl": float, "wave": str}


def test_rows_and_columns_of_a_csv(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("band,vctrl,wave,extra\n3, 0.41 ,b3.txt,x\n7,0.37,b7.txt,y\n")
    rows = tuning.read_rows(path, COLUMNS)
    assert rows == [{"band": 3, "vctrl": 0.41, "wave": "b3.txt"}, {"band": 7, "vctrl": 0.37, "wave": "b7.txt"}]
    table = tuning.read_table(path, {"vctrl": float, "wave": str})
    assert table["vctrl"] == pytest.approx([0.41, 0.37]) and table["wave"] == ["b3.txt", "b7.txt"]


@pytest.mark.parametrize("text", ["band,vctrl\n3,0.41\n",             # a column missing
                                  "band,vctrl,wave\n",                  # no rows
                                  "band,vctrl,wave\n3,,b3.txt\n",      # empty number
                                  "band,vctrl,wave\n3,0.41,\n",        # empty name
                                  "band,vctrl,wave\n3,0.4x,b3.txt\n",  # garbled
                                  "band,vctrl,wave\n3.5,0.41,b3.txt\n",
                                  "band,vctrl,wave\n3,nan,b3.txt\n"])
def test_bad_csv_fails_both_readers(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        tuning.read_rows(path, COLUMNS)
    with pytest.raises(ValueError):
        tuning.read_table(path, COLUMNS)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        tuning.read_table(tmp_path / "absent.csv", COLUMNS)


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

def ring_wave(frequency, stop=3e-9, step=1e-12, swing=0.30, decay=0.0):
    """Differential ring outputs about 0.55 V; swing is half the peak-to-peak of plus - minus,
    shrinking by the factor exp(-decay) each cycle."""
    t = np.arange(0.0, stop, step)
    amplitude = 0.5 * swing * np.exp(-decay * frequency * t)
    plus = 0.55 + amplitude * np.sin(2 * np.pi * frequency * t)
    minus = 0.55 - amplitude * np.sin(2 * np.pi * frequency * t)
    return t, plus, minus


def test_last_cycles_of_known_sine():
    t, plus, minus = ring_wave(4.0e9)
    frequency, swing = tuning.last_cycles(t, plus, minus)
    assert frequency == pytest.approx(4.0e9, rel=1e-4)
    assert swing == pytest.approx(0.30, rel=1e-3)
    assert tuning.last_cycles(*ring_wave(2.0e9))[0] == pytest.approx(2.0e9, rel=1e-4)


def test_last_cycles_swapped_outputs_do_not_halve():
    t, plus, minus = ring_wave(3.0e9)
    frequency, swing = tuning.last_cycles(t, minus, plus)
    assert frequency == pytest.approx(3.0e9, rel=1e-4)
    assert swing == pytest.approx(0.30, rel=1e-3)


def test_last_cycles_sees_a_dying_ring():
    # a third of the amplitude lost each cycle: 300 mV at the start, far below 150 mV at the end
    t, plus, minus = ring_wave(4.0e9, swing=0.30, decay=np.log(1.5))
    assert tuning.last_cycles(t, plus, minus)[1] < 0.01
    assert 0.5 * np.ptp((plus - minus)[t < 0.25e-9]) > 0.2
    # a tenth lost each cycle still runs in the last nanosecond, at under 150 mV
    t, plus, minus = ring_wave(4.0e9, swing=0.30, decay=-np.log(0.9))
    frequency, swing = tuning.last_cycles(t, plus, minus)
    assert frequency == pytest.approx(4.0e9, rel=1e-2)
    assert 0.005 < swing < 0.15


def test_last_cycles_takes_the_last_nanosecond_only():
    t, plus, minus = ring_wave(4.0e9)
    early = t < 2.0e-9
    chirp = 0.15 * np.sin(2 * np.pi * np.where(early, 6.0e9 * t, 6.0e9 * 2.0e-9 + 4.0e9 * (t - 2.0e-9)))
    frequency, _ = tuning.last_cycles(t, 0.55 + chirp, 0.55 - chirp)
    assert frequency == pytest.approx(4.0e9, rel=1e-3)


def test_last_cycles_of_a_slow_ring_uses_its_last_cycle():
    # 1.2 GHz leaves at most one rising edge in the last nanosecond
    t, plus, minus = ring_wave(1.2e9)
    frequency, swing = tuning.last_cycles(t, plus, minus)
    assert frequency == pytest.approx(1.2e9, rel=1e-3)
    assert swing == pytest.approx(0.30, rel=1e-3)


def test_last_cycles_of_a_ring_below_a_gigahertz():
    # 0.5 GHz over 12 ns: rising edges every 2 ns up to 10 ns
    t, plus, minus = ring_wave(0.5e9, stop=12e-9, step=2e-12)
    assert tuning.last_cycles(t, plus, minus)[0] == pytest.approx(0.5e9, rel=1e-3)
    # the same ring stopped at 6 ns reads 0
    plus = np.where(t < 6e-9, plus, 0.55)
    minus = np.where(t < 6e-9, minus, 0.55)
    assert tuning.last_cycles(t, plus, minus)[0] == 0


def test_last_cycles_of_a_stopped_ring():
    t = np.arange(0.0, 3e-9, 1e-12)
    noise = 1e-4 * np.sin(2 * np.pi * 20e9 * t)
    frequency, swing = tuning.last_cycles(t, 0.633 + noise, np.full(t.size, 0.633))
    assert frequency == 0
    assert swing == pytest.approx(1e-4, rel=1e-2)


def test_last_cycles_bad_input_raises():
    t, plus, minus = ring_wave(4.0e9, stop=0.8e-9)
    with pytest.raises(ValueError):
        tuning.last_cycles(t, plus, minus)
    t, plus, minus = ring_wave(4.0e9)
    with pytest.raises(ValueError):
        tuning.last_cycles(t, plus[:-1], minus)


def slowing_wave(first, last, stop=3e-9, step=1e-12, swing=0.30):
    """Differential ring outputs whose period grows linearly in time from first to last."""
    t = np.arange(0.0, stop, step)
    period = first + (last - first) * t / stop
    phase = 2 * np.pi * np.cumsum(step / period)
    plus = 0.55 + 0.25 * swing * np.sin(phase) * 2
    minus = 0.55 - 0.25 * swing * np.sin(phase) * 2
    return t, plus, minus


def test_point_drift_of_steady_rings():
    assert tuning.point_drift(*ring_wave(4.0e9)) == pytest.approx(0.0, abs=1e-3)
    # 1.25 GHz holds one rising edge or two in a nanosecond: the last cycle against the one before
    assert tuning.point_drift(*ring_wave(1.25e9)) == pytest.approx(0.0, abs=1e-3)


def test_point_drift_of_a_slowing_ring():
    # 150 to 510 ps a cycle over 3 ns: the last nanosecond runs near 450 ps, the one before near 330 ps
    drift = tuning.point_drift(*slowing_wave(150e-12, 510e-12))
    assert 0.15 < drift < 0.5
    # the same ring speeding up drifts as far
    t, plus, minus = slowing_wave(510e-12, 150e-12)
    assert tuning.point_drift(t, plus, minus) > 0.15
    # 2 % over the run is within the tolerance, 12 % is not
    assert tuning.point_drift(*slowing_wave(250e-12, 255e-12)) < tuning.STEADY_TOLERANCE
    assert tuning.point_drift(*slowing_wave(250e-12, 280e-12)) > tuning.STEADY_TOLERANCE


def test_point_drift_of_one_cycle_and_of_none():
    # rising edges at 2 and 4 ns: one cycle cannot show that it is steady
    assert tuning.point_drift(*ring_wave(0.5e9, stop=4.5e-9)) == 1.0
    t = np.arange(0.0, 3e-9, 1e-12)
    assert tuning.point_drift(t, np.full(t.size, 0.6), np.full(t.size, 0.5)) == 0.0


def test_point_drift_bad_input_raises():
    t, plus, minus = ring_wave(4.0e9, stop=0.5e-9)
    with pytest.raises(ValueError):
        tuning.point_drift(t, plus, minus)
    t, plus, minus = ring_wave(4.0e9)
    with pytest.raises(ValueError):
        tuning.point_drift(t, plus[:-1], minus)


def test_point_steady_from_file_and_bad_files(tmp_path):
    path = tmp_path / "slowing.txt"
    t, plus, minus = slowing_wave(150e-12, 510e-12)
    np.savetxt(path, np.column_stack([t, plus, t, minus]), fmt="%.10e")
    drift, steady = tuning.point_steady(path)
    assert drift > 0.15 and not steady
    t, plus, minus = ring_wave(4.0e9)
    np.savetxt(path, np.column_stack([t, plus, t, minus]), fmt="%.10e")
    assert tuning.point_steady(path)[1]
    with pytest.raises(ValueError):
        tuning.point_steady(CASES / "tuning_point_garbled.txt")
    with pytest.raises(ValueError):
        tuning.point_steady(tmp_path / "absent.txt")


def test_point_record_from_file_and_bad_files(tmp_path):
    t, plus, minus = ring_wave(4.0e9)
    path = tmp_path / "point.txt"
    np.savetxt(path, np.column_stack([t, plus, t, minus]), fmt="%.10e")
    frequency, swing = tuning.point_record(path)
    assert frequency == pytest.approx(4.0e9, rel=1e-4)
    assert swing == pytest.approx(0.30, rel=1e-3)
    with pytest.raises(ValueError):
        tuning.point_record(CASES / "tuning_point_garbled.txt")
    with pytest.raises(ValueError):
        tuning.point_record(tmp_path / "absent.txt")


def test_last_two_cycles_of_a_steady_ring():
    periods, swings = tuning.last_two_cycles(*ring_wave(4.0e9))
    assert periods == pytest.approx([250e-12, 250e-12], rel=1e-4)
    assert swings == pytest.approx([0.30, 0.30], rel=1e-3)
    change_period, change_swing, agree = tuning.cycles_agree(periods, swings)
    assert agree and abs(change_period) < 1e-3 and abs(change_swing) < 1e-3


def test_cycles_agree_sees_a_falling_or_growing_swing():
    # 3 % of swing lost a cycle is a dying ring, the same gained a growing one
    falling = tuning.last_two_cycles(*ring_wave(4.0e9, decay=0.03))
    change_period, change_swing, agree = tuning.cycles_agree(*falling)
    assert not agree and change_swing == pytest.approx(-0.03, rel=0.05)
    growing = tuning.last_two_cycles(*ring_wave(4.0e9, decay=-0.03))
    assert tuning.cycles_agree(*growing)[1] == pytest.approx(0.03, rel=0.05)
    assert not tuning.cycles_agree(*growing)[2]


def test_cycles_agree_on_period_in_either_order():
    # 2 % apart fails either way round, 0.5 % passes either way round
    for first, second in [(250e-12, 255e-12), (255e-12, 250e-12)]:
        change, _, agree = tuning.cycles_agree([first, second], [0.3, 0.3])
        assert not agree and abs(change) == pytest.approx(abs(second - first) / second)
        assert (change > 0) == (second > first)
    for first, second in [(250e-12, 251.25e-12), (251.25e-12, 250e-12)]:
        assert tuning.cycles_agree([first, second], [0.3, 0.3])[2]


def test_last_two_cycles_of_a_slowing_ring():
    # 150 to 510 ps over 3 ns: the last two cycles differ by several percent
    periods, swings = tuning.last_two_cycles(*slowing_wave(150e-12, 510e-12))
    assert periods[1] > periods[0] * 1.03
    assert not tuning.cycles_agree(periods, swings)[2]


def test_last_two_cycles_bad_input_raises():
    t = np.arange(0.0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        tuning.last_two_cycles(t, np.full(t.size, 0.6), np.full(t.size, 0.5))
    t, plus, minus = ring_wave(0.5e9, stop=4.5e-9)
    with pytest.raises(ValueError):
        tuning.last_two_cycles(t, plus, minus)
    t, plus, minus = ring_wave(4.0e9)
    with pytest.raises(ValueError):
        tuning.last_two_cycles(t, plus[:-1], minus)
    with pytest.raises(ValueError):
        tuning.cycles_agree([250e-12, 250e-12], [0.3, 0.0])


def test_cycles_record_from_file_and_bad_files(tmp_path):
    t, plus, minus = ring_wave(5.0e9)
    path = tmp_path / "point.txt"
    np.savetxt(path, np.column_stack([t, plus, t, minus]), fmt="%.10e")
    figures = tuning.cycles_record(path)
    assert figures["ring_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert figures["swing_mv"] == pytest.approx(300, rel=1e-3)
    assert figures["agree"] == 1
    with pytest.raises(ValueError):
        tuning.cycles_record(CASES / "tuning_point_garbled.txt")
    with pytest.raises(ValueError):
        tuning.cycles_record(tmp_path / "absent.txt")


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


def test_divide_counts_after_start():
    ring = np.arange(0, 400) * 100e-12
    assert tuning.divide_counts_after(ring, ring[::16] + 30e-12, 0.0) == [16] * 24
    assert tuning.divide_counts_after(ring, ring[::15] + 30e-12, 0.0)[:3] == [15, 15, 15]
    assert tuning.divide_counts_after(ring, ring[::17] + 30e-12, 0.0)[:3] == [17, 17, 17]
    assert tuning.divide_counts_after(ring[::2], ring[::16] + 30e-12, 0.0)[:3] == [8, 8, 8]
    # only cycles that begin at or after the start
    assert len(tuning.divide_counts_after(ring, ring[::16] + 30e-12, 30e-9)) == 5
    assert tuning.divide_counts_after(ring, ring[::16][:1], 0.0) == []


def test_worst_count_in_either_order():
    assert tuning.worst_count([16, 15, 16]) == 15
    assert tuning.worst_count([16, 16, 15]) == 15
    assert tuning.worst_count([17, 16]) == 17
    assert tuning.worst_count([16, 17]) == 17
    assert tuning.worst_count([15, 17]) == 15
    assert tuning.worst_count([17, 15]) == 15
    assert tuning.worst_count([16, 0, 18]) == 0
    assert tuning.worst_count([0, 16]) == 0
    with pytest.raises(ValueError):
        tuning.worst_count([])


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


def test_lock_starts_crossing_or_nearest_end(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vctrl,f_ghz,swing,in_window\n"
                    "0,0.34,5.0,0.3,1\n0,0.40,4.5,0.3,1\n0,0.46,4.2,0.3,1\n"      # fast everywhere
                    "1,0.34,4.4,0.3,1\n1,0.40,3.8,0.3,1\n1,0.46,3.4,0.3,1\n"      # crosses 4.0
                    "2,0.34,3.9,0.3,1\n2,0.40,3.5,0.3,1\n2,0.46,3.1,0.3,0\n")     # slow, top out of window
    starts = tuning.lock_starts(path)
    assert starts[0] == pytest.approx((0.46, 4.2e9))
    assert starts[1] == pytest.approx((0.34 + 0.06 * 0.4 / 0.6, 4.0e9))
    assert starts[2] == pytest.approx((0.34, 3.9e9))
    with pytest.raises(ValueError):
        tuning.lock_starts(CASES / "tuning_dc_garbled.csv")
    with pytest.raises(ValueError):
        tuning.lock_starts(tmp_path / "absent.csv")


def test_nearest_band_in_either_order():
    # counts 70.9, 66.9 and 63.0 at the preset: the last is nearest 64
    assert tuning.nearest_band({2: 4.43e9, 3: 4.18e9, 4: 3.94e9}) == 4
    assert tuning.nearest_band({4: 3.94e9, 3: 4.18e9, 2: 4.43e9}) == 4
    assert tuning.nearest_band({5: 3.5e9, 6: 4.6e9}) == 5
    assert tuning.nearest_band({6: 4.6e9, 5: 3.5e9}) == 5
    assert tuning.nearest_band({3: 4.1e9, 2: 3.9e9}) == 2
    with pytest.raises(ValueError):
        tuning.nearest_band({})


def test_summary_of_two_bands(tmp_path):
    rows = ["band,kind,vctrl,vbp,file"]
    for band, (f_low, f_high) in enumerate([(5.0e9, 4.2e9), (4.4e9, 3.6e9)]):
        for vctrl, frequency in zip([0.34, 0.40, 0.46], [f_low, 0.5 * (f_low + f_high), f_high]):
            name = f"b{band}_{vctrl:.2f}.txt"
            t, plus, minus = ring_wave(frequency)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},tune,{vctrl},0,{name}")
        for vbp, frequency in [(0.39, 4.1e9), (0.41, 3.9e9)]:
            name = f"b{band}_vbp_{vbp:.2f}.txt"
            t, plus, minus = ring_wave(frequency)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},vbp,0.40,{vbp},{name}")
    (tmp_path / "points.csv").write_text("\n".join(rows) + "\n")
    figures, curves, ranges = tuning.summary(tmp_path / "points.csv", 0.7)
    assert figures["fmin_ghz"] == pytest.approx(3.6, rel=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * 0.2 / 0.8, rel=1e-2)
    assert figures["kv_b0_ghz_per_v"] == pytest.approx(-0.8 / 0.12, rel=1e-2)
    assert figures["kp_b1_ghz_per_v"] == pytest.approx(-10.0, rel=1e-2)
    assert figures["lock_band"] == 1
    assert figures["lock_vctrl_v"] == pytest.approx(0.40, rel=1e-3)


def test_summary_leaves_out_a_dying_point(tmp_path):
    rows = ["band,kind,vctrl,vbp,file"]
    for band in (0, 1):
        for vctrl, frequency, decay in [(0.34, 5.0e9, 0.0), (0.40, 4.5e9, 0.0), (0.46, 4.0e9, np.log(1.5))]:
            name = f"b{band}_{vctrl:.2f}.txt"
            t, plus, minus = ring_wave(frequency - band * 0.4e9, decay=decay)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},tune,{vctrl},0,{name}")
        for vbp in (0.39, 0.41):
            name = f"b{band}_vbp_{vbp:.2f}.txt"
            t, plus, minus = ring_wave(4.0e9)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},vbp,0.40,{vbp},{name}")
    (tmp_path / "points.csv").write_text("\n".join(rows) + "\n")
    figures, curves, _ = tuning.summary(tmp_path / "points.csv", 0.7)
    assert list(curves[0]["keep"]) == [True, True, False]
    assert figures["fmin_ghz"] == pytest.approx(4.1, rel=1e-3)


def test_summary_leaves_out_a_point_still_slowing(tmp_path):
    rows = ["band,kind,vctrl,vbp,file"]
    for band in (0, 1):
        for vctrl, frequency in [(0.34, 5.0e9), (0.40, 4.5e9), (0.46, 4.0e9)]:
            name = f"b{band}_{vctrl:.2f}.txt"
            if band == 0 and vctrl == 0.46:
                # reads near 2.2 GHz in its last nanosecond, below every steady point
                t, plus, minus = slowing_wave(150e-12, 510e-12)
            else:
                t, plus, minus = ring_wave(frequency - band * 0.4e9)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},tune,{vctrl},0,{name}")
        for vbp in (0.39, 0.41):
            name = f"b{band}_vbp_{vbp:.2f}.txt"
            t, plus, minus = ring_wave(4.0e9)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},vbp,0.40,{vbp},{name}")
    (tmp_path / "points.csv").write_text("\n".join(rows) + "\n")
    figures, curves, ranges = tuning.summary(tmp_path / "points.csv", 0.7)
    assert list(curves[0]["keep"]) == [True, True, False]
    assert figures["unsteady_points"] == 1
    assert ranges[0] == pytest.approx((4.5e9, 5.0e9), rel=1e-3)
    assert figures["fmin_ghz"] == pytest.approx(3.6, rel=1e-3)


def test_summary_takes_the_bench_verdict_and_needs_no_kp(tmp_path):
    # ends of two bands only, as the bench runs them in CI; band 1's top point is refused
    rows = ["band,kind,vctrl,vbp,file,steady"]
    for band in (0, 1):
        for vctrl, frequency in [(0.34, 5.0e9), (0.40, 4.5e9), (0.46, 4.0e9)]:
            name = f"b{band}_{vctrl:.2f}.txt"
            t, plus, minus = ring_wave(frequency - band * 0.4e9)
            np.savetxt(tmp_path / name, np.column_stack([t, plus, t, minus]), fmt="%.10e")
            rows.append(f"{band},tune,{vctrl},0,{name},{0 if (band, vctrl) == (1, 0.46) else 1}")
    (tmp_path / "points.csv").write_text("\n".join(rows) + "\n")
    figures, curves, ranges = tuning.summary(tmp_path / "points.csv", 0.7)
    assert figures["unsteady_points"] == 1
    assert figures["fmin_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(5.0, rel=1e-3)
    assert not any(name.startswith("kp_") for name in figures)
    assert list(curves[1]["keep"]) == [True, True, False]
    (tmp_path / "points.csv").write_text("\n".join(rows).replace(",1\n", ",yes\n", 1) + "\n")
    with pytest.raises(ValueError):
        tuning.summary(tmp_path / "points.csv", 0.7)
    (tmp_path / "points.csv").write_text("\n".join(rows).replace(",1\n", ",2\n", 1) + "\n")
    with pytest.raises(ValueError):
        tuning.summary(tmp_path / "points.csv", 0.7)


# ---- Held conditions -------------------------------------------------------

def square(t, period, delay=0.0, low=0.0, high=0.7, rise=10e-12):
    """Trapezoid clock with a 50 % duty cycle."""
    phase = np.mod(t - delay, period) / period
    ramp = rise / period
    level = np.clip(np.minimum(phase / ramp, (0.5 + ramp - phase) / ramp), 0.0, 1.0)
    return np.where(t < delay, low, low + (high - low) * level)


def held_record(path, ratio, ring_period=100e-12, stop=12e-9, step=2e-12, swing=0.3, fb_moves=True,
                clock_moves=True, kick=0.0, decay=1e-9):
    """Record in the bench's wrdata layout (t clk t fb t p0 t n0 t vctrl t vbp), vbp kicked
    off its offset from vctrl at the start and decaying back."""
    t = np.arange(0.0, stop + step / 2, step)
    clock = square(t, ring_period, delay=20e-12) if clock_moves else np.full(t.size, 0.7)
    divider = square(t, ratio * ring_period, delay=60e-12) if fb_moves else np.full(t.size, 0.0)
    plus = 0.55 + swing / 2 * np.sin(2 * np.pi * t / ring_period)
    minus = 0.55 - swing / 2 * np.sin(2 * np.pi * t / ring_period)
    vctrl = 0.12 - 1e5 * t
    vbp = vctrl + 0.08 + kick * np.exp(-t / decay)
    np.savetxt(path, np.column_stack([t, clock, t, divider, t, plus, t, minus, t, vctrl, t, vbp]), fmt="%.10e")
    return path


def test_held_condition_dividing_by_sixteen(tmp_path):
    figures = tuning.held_condition(held_record(tmp_path / "held.txt", 16), 0.7, 6e-9)
    assert figures["state"] == "counted"
    assert figures["count"] == 16
    assert figures["cycles"] == 3
    assert figures["ring_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(300.0, rel=5e-3)
    assert figures["vctrl_v"] == pytest.approx(0.12 - 1.2e-3)
    assert figures["vbp_v"] == pytest.approx(0.2 - 1.2e-3)
    assert figures["steady_ns"] == pytest.approx(6.02, abs=0.01)
    # divider edges at 6.46, 8.06 and 9.66 ns; one whole cycle is counted by default
    assert figures["ready_ns"] == pytest.approx(6.46 + 1.6 * 1.05, abs=0.01)
    two = tuning.held_condition(held_record(tmp_path / "held.txt", 16), 0.7, 6e-9, cycles=2)
    assert two["ready_ns"] == pytest.approx(6.46 + 2 * 1.6 * 1.05, abs=0.01)


def test_held_condition_dividing_by_fifteen_and_seventeen(tmp_path):
    assert tuning.held_condition(held_record(tmp_path / "a.txt", 15), 0.7, 6e-9)["count"] == 15
    assert tuning.held_condition(held_record(tmp_path / "b.txt", 17), 0.7, 6e-9)["count"] == 17


def test_held_condition_counts_only_after_settling(tmp_path):
    # divider edges at 0.06, 3.26, 6.46, 9.66 and 12.86 ns: two whole cycles after 6 ns
    path = held_record(tmp_path / "slow.txt", 32, stop=16e-9)
    figures = tuning.held_condition(path, 0.7, 6e-9, cycles=2)
    assert (figures["state"], figures["count"], figures["steady_cycles"]) == ("counted", 32, 2)
    # one whole cycle after 7 ns, and more converter edges than three divider cycles take
    figures = tuning.held_condition(path, 0.7, 7e-9, cycles=2)
    assert (figures["state"], figures["count"], figures["steady_cycles"]) == ("dropped", 0, 1)
    # one cycle is enough when one is asked for
    assert tuning.held_condition(path, 0.7, 7e-9, cycles=1)["state"] == "counted"
    # a 2.5 GHz ring gives edges at 0.06, 6.46 and 12.86 ns, too few yet after 7 ns
    figures = tuning.held_condition(held_record(tmp_path / "wait.txt", 16, ring_period=400e-12), 0.7, 7e-9)
    assert (figures["state"], figures["count"]) == ("running", 0)


def test_held_condition_counts_from_the_end_of_the_kick(tmp_path):
    # 20 mV decaying over 1 ns is within 1 mV of its end from ln(20) ns = 3.0 ns on
    for kick in (0.02, -0.02):
        path = held_record(tmp_path / "kick.txt", 16, kick=kick, stop=12e-9)
        figures = tuning.held_condition(path, 0.7, 1e-9)
        assert figures["steady_ns"] == pytest.approx(3.02, abs=0.01)
        # divider edges at 1.66 ns and every 1.6 ns on: six whole cycles, five after 3.02 ns
        assert (figures["state"], figures["count"]) == ("counted", 16)
        assert (figures["cycles"], figures["steady_cycles"]) == (6, 5)
    # a kick that takes 4 ns to decay leaves 12 ns, not two cycles of 6.4 ns
    path = held_record(tmp_path / "long.txt", 16, ring_period=400e-12, kick=0.02, decay=4e-9, stop=24e-9)
    figures = tuning.held_condition(path, 0.7, 1e-9, cycles=2)
    assert figures["steady_ns"] == pytest.approx(12.02, abs=0.41)
    assert (figures["state"], figures["count"], figures["cycles"], figures["steady_cycles"]) == ("running", 0, 2, 1)
    # the first divider edge after 12 ns is at 12.86 ns
    assert figures["ready_ns"] == pytest.approx(12.86 + 2 * 6.4 * 1.05, abs=0.01)
    # a record that ends before that edge expects it a whole divider cycle after the edge at 6.46 ns
    path = held_record(tmp_path / "short.txt", 16, ring_period=400e-12, kick=0.02, decay=4e-9, stop=12.5e-9)
    figures = tuning.held_condition(path, 0.7, 1e-9, cycles=2)
    assert figures["ready_ns"] == pytest.approx(6.46 + 6.4 + 2 * 6.4 * 1.05, abs=0.01)
    # and one with no divider edge at all waits a whole divider cycle after the steady time
    path = held_record(tmp_path / "none.txt", 16, ring_period=400e-12, kick=0.02, decay=4e-9, stop=12.5e-9,
                       fb_moves=False)
    figures = tuning.held_condition(path, 0.7, 1e-9, cycles=2)
    assert figures["ready_ns"] == pytest.approx(figures["steady_ns"] + 3 * 6.4, abs=0.01)


def test_held_condition_counts_a_clock_pulse_lost_in_the_kick(tmp_path):
    path = held_record(tmp_path / "lost.txt", 16, kick=0.02, stop=12e-9)
    record = np.loadtxt(path)
    lost = (record[:, 0] > 2.0e-9) & (record[:, 0] < 2.1e-9)
    record[lost, 1] = 0.0
    np.savetxt(path, record, fmt="%.10e")
    figures = tuning.held_condition(path, 0.7, 1e-9)
    assert (figures["state"], figures["count"], figures["steady_cycles"]) == ("counted", 15, 5)
    # counted from the steady time alone, the lost pulse would go unseen
    assert figures["steady_ns"] > 2.1


def started_record(path, gaps, ring_period=100e-12, start=2e-9, first=2.06e-9, stop=12e-9, step=2e-12):
    """Record whose converter starts at start and whose divider rises at first and then
    after each number of ring periods in gaps, as a divider left in its uic state does."""
    t = np.arange(0.0, stop + step / 2, step)
    clock = square(t, ring_period, delay=start)
    rises = first + ring_period * np.concatenate([[0], np.cumsum(gaps)])
    divider = np.zeros(t.size)
    for rise in rises:
        divider[(t >= rise) & (t < rise + 8 * ring_period)] = 0.7
    plus = 0.55 + 0.15 * np.sin(2 * np.pi * t / ring_period) * (t >= start)
    minus = 0.55 - 0.15 * np.sin(2 * np.pi * t / ring_period) * (t >= start)
    vctrl = np.full(t.size, 0.12)
    np.savetxt(path, np.column_stack([t, clock, t, divider, t, plus, t, minus, t, vctrl, t, vctrl + 0.08]),
               fmt="%.10e")
    return path


def test_held_condition_counts_whole_cycles_once_the_converter_clocks_the_divider(tmp_path):
    # an edge 50 ps before the converter starts is the uic state's, and the count of 14 it opens is not whole
    path = started_record(tmp_path / "start.txt", [14, 16, 16, 16, 16], first=1.95e-9)
    figures = tuning.held_condition(path, 0.7, 1e-9)
    assert (figures["state"], figures["count"], figures["cycles"]) == ("counted", 16, 4)
    # a short or long cycle once the converter runs is the divider's own and is read
    path = started_record(tmp_path / "short.txt", [14, 16, 16, 16, 16], first=2.06e-9)
    assert tuning.held_condition(path, 0.7, 1e-9)["count"] == 14
    path = started_record(tmp_path / "late.txt", [16, 14, 16, 16, 16], first=1.95e-9)
    assert tuning.held_condition(path, 0.7, 1e-9)["count"] == 14
    path = started_record(tmp_path / "long.txt", [16, 16, 17, 16, 16], first=1.95e-9)
    assert tuning.held_condition(path, 0.7, 1e-9)["count"] == 17


def test_steady_time_takes_the_last_edge_outside_the_tolerance():
    t = np.arange(6) * 1e-9
    vctrl = np.zeros(6)
    for offsets, first in (([5, 0, 3, 0.2, 0, 0], 3), ([3, 0.2, 5, 0, 0.5, 0], 3), ([0, 0, 0, 0, 0, 0], 1)):
        vbp = np.array(offsets) * 1e-3
        assert tuning.steady_time(t, t, vctrl, vbp, 1e-9) == pytest.approx(first * 1e-9)
    assert tuning.steady_time(t, t, vctrl, vctrl, 6e-9) is None


def test_held_condition_of_a_slow_ring(tmp_path):
    # 0.8 GHz leaves no whole cycle in the last nanosecond, but one in the last two
    path = held_record(tmp_path / "slow.txt", 16, ring_period=1.25e-9, stop=65e-9, step=5e-12)
    figures = tuning.held_condition(path, 0.7, 2e-9)
    assert figures["ring_ghz"] == pytest.approx(0.8, rel=1e-3)
    assert (figures["state"], figures["count"]) == ("counted", 16)


def test_held_condition_with_a_stopped_ring(tmp_path):
    path = held_record(tmp_path / "stopped.txt", 16, swing=0.0, fb_moves=False, clock_moves=False)
    figures = tuning.held_condition(path, 0.7, 6e-9)
    assert (figures["state"], figures["count"], figures["ring_ghz"]) == ("stopped", 0, 0)
    assert figures["swing_mv"] == pytest.approx(0.0, abs=1e-6)
    # not yet quiet for long enough after settling
    assert tuning.held_condition(path, 0.7, 11e-9)["state"] == "running"


def test_held_condition_with_a_live_ring_and_a_stopped_divider(tmp_path):
    path = held_record(tmp_path / "live.txt", 16, ring_period=128e-12, swing=0.04, fb_moves=False, stop=14e-9)
    figures = tuning.held_condition(path, 0.7, 6e-9)
    assert (figures["state"], figures["count"]) == ("dropped", 0)
    assert figures["ring_ghz"] == pytest.approx(7.8125, rel=1e-3)
    assert figures["swing_mv"] == pytest.approx(40.0, rel=1e-2)
    assert tuning.held_condition(path, 0.7, 10e-9)["state"] == "running"


def test_held_condition_of_a_ring_slower_than_the_quiet_time(tmp_path):
    # 0.25 GHz: converter edges 4 ns apart, divider edges at 0.06, 64.06 and 128.06 ns
    path = held_record(tmp_path / "early.txt", 16, ring_period=4e-9, stop=11.5e-9, step=20e-12)
    figures = tuning.held_condition(path, 0.7, 2e-9)
    assert (figures["state"], figures["count"]) == ("running", 0)
    assert figures["ring_ghz"] == pytest.approx(0.25, rel=1e-2)
    assert figures["quiet_ns"] == pytest.approx(12.0, rel=1e-2)
    assert figures["limit_ns"] == pytest.approx(2 + 6 * 16 * 4, rel=1e-2)
    # a 2 ns quiet time alone would read it as stopped
    assert tuning.held_condition(path, 0.7, 2e-9, quiet=2e-9)["state"] == "running"
    path = held_record(tmp_path / "whole.txt", 16, ring_period=4e-9, stop=140e-9, step=20e-12)
    assert tuning.held_condition(path, 0.7, 2e-9)["count"] == 16
    path = held_record(tmp_path / "fifteen.txt", 15, ring_period=4e-9, stop=140e-9, step=20e-12)
    assert tuning.held_condition(path, 0.7, 2e-9)["count"] == 15
    # the limit is never below the one given
    path = held_record(tmp_path / "fast.txt", 16)
    assert tuning.held_condition(path, 0.7, 2e-9, longest=120e-9)["limit_ns"] == pytest.approx(120.0)


def stop_record(path, when):
    """Record whose ring, converter and divider stop at when and stay flat."""
    record = np.loadtxt(path)
    late = record[:, 0] >= when
    for column in (1, 3, 5, 7):
        record[late, column] = record[np.flatnonzero(~late)[-1], column]
    record[late, 5] = record[late, 7] = 0.55
    np.savetxt(path, record, fmt="%.10e")
    return path


def test_held_condition_with_a_ring_that_stops(tmp_path):
    path = stop_record(held_record(tmp_path / "fast.txt", 16, stop=12e-9), 2.5e-9)
    figures = tuning.held_condition(path, 0.7, 1e-9)
    assert (figures["state"], figures["count"]) == ("stopped", 0)
    # a 0.25 GHz ring that stops at 20 ns is quiet for three of its cycles by 32 ns
    path = stop_record(held_record(tmp_path / "slow.txt", 16, ring_period=4e-9, stop=40e-9, step=20e-12), 20e-9)
    assert tuning.held_condition(path, 0.7, 2e-9)["state"] == "stopped"
    record = np.loadtxt(path)
    np.savetxt(path, record[record[:, 0] <= 28e-9], fmt="%.10e")
    assert tuning.held_condition(path, 0.7, 2e-9)["state"] == "running"


def test_held_condition_bad_records_raise(tmp_path):
    with pytest.raises(ValueError):
        tuning.held_condition(CASES / "tuning_held_garbled.txt", 0.7, 6e-9)
    with pytest.raises(ValueError):
        tuning.held_condition(tmp_path / "absent.txt", 0.7, 6e-9)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.loadtxt(held_record(tmp_path / "full.txt", 16))[:, :8])
    with pytest.raises(ValueError):
        tuning.held_condition(short, 0.7, 6e-9)


def test_command_line_fails_on_bad_input(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        tuning.main(["held", str(tmp_path / "absent.txt"), "0.7", "6e-9", "2e-9", "120e-9"])
    assert "tuning.py held" in str(stop.value)
    with pytest.raises(SystemExit):
        tuning.main(["worst"])
    tuning.main(["worst", "16", "15", "16"])
    assert capsys.readouterr().out == "div_ratio_fast = 15\n"


# ---- Window top --------------------------------------------------------------

# Band 7 at ss, -40 C, 0.665 V on the cells of 7efbc94, from the window search
# of the preset bench: the DC window ran from 0.295 to 0.460 V, and 3 ns runs
# read these frequencies (GHz) and last-cycle swings (mV) at the points tried.
SS_COLD_BAND7 = {0.460: (0.0, 22.5), 0.455: (0.0, 67.0), 0.445: (0.0, 208.6), 0.425: (0.0, 237.5),
                 0.385: (1.207, 272.5), 0.405: (0.846, 255.3), 0.395: (1.019, 264.0), 0.400: (0.0, 259.7)}


def search(grid, runs):
    tried = {}
    while True:
        kind, value = tuning.next_top(grid, tried)
        if kind == "top":
            return value, list(tried)
        assert value not in tried
        tried[value] = runs(value)


def test_ring_runs_needs_both_frequency_and_swing():
    assert tuning.ring_runs(1.0e9, 0.150)
    assert not tuning.ring_runs(0.99e9, 0.300)
    assert not tuning.ring_runs(4.0e9, 0.149)
    assert not tuning.ring_runs(0.0, 0.260)


def test_window_grid_of_the_dc_sweep():
    assert tuning.window_grid(0.295, 0.46, 0.005)[:3] == [0.295, 0.3, 0.305]
    assert tuning.window_grid(0.295, 0.46, 0.005)[-1] == 0.46
    assert len(tuning.window_grid(0.295, 0.46, 0.005)) == 34
    for bad in [(0.3, 0.46, 0.007), (0.46, 0.3, 0.005), (0.3, 0.46, 0.0)]:
        with pytest.raises(ValueError):
            tuning.window_grid(*bad)


def test_window_top_kept_where_the_ring_runs():
    grid = tuning.window_grid(0.34, 0.475, 0.005)
    assert search(grid, lambda vctrl: True) == (0.475, [0.475])


def test_window_top_of_the_cold_slow_crossing():
    grid = tuning.window_grid(0.295, 0.46, 0.005)
    top, tried = search(grid, lambda vctrl: tuning.ring_runs(SS_COLD_BAND7[vctrl][0] * 1e9,
                                                              SS_COLD_BAND7[vctrl][1] * 1e-3))
    assert top == 0.395
    assert tried == [0.46, 0.455, 0.445, 0.425, 0.385, 0.405, 0.395, 0.4]


@pytest.mark.parametrize("threshold", [0.295, 0.3, 0.355, 0.455, 0.46])
def test_window_top_is_the_highest_running_point(threshold):
    grid = tuning.window_grid(0.295, 0.46, 0.005)
    top, tried = search(grid, lambda vctrl: vctrl <= threshold + 1e-9)
    assert top == pytest.approx(threshold)
    assert len(tried) <= 12


def test_window_top_without_a_running_point_fails():
    grid = tuning.window_grid(0.295, 0.46, 0.005)
    with pytest.raises(ValueError, match="does not run anywhere"):
        search(grid, lambda vctrl: False)
    with pytest.raises(ValueError, match="not a grid point"):
        tuning.next_top(grid, {0.4612: False})


def test_command_line_window_top(capsys):
    tuning.main(["top", "0.295", "0.46", "0.005", "0.46=0", "0.455=0"])
    assert capsys.readouterr().out == "try = 0.4450\n"
    tuning.main(["top", "0.295", "0.46", "0.005", "0.46=0", "0.455=0", "0.445=0", "0.425=0", "0.385=1",
                 "0.405=0", "0.395=1", "0.40=0"])
    assert capsys.readouterr().out == "top = 0.3950\n"
    tuning.main(["runs", "1.019", "264"])
    assert capsys.readouterr().out == "runs = 1\n"
    with pytest.raises(SystemExit):
        tuning.main(["top", "0.295", "0.46", "0.005", "0.46=maybe"])
