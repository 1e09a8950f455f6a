# ----------------------------------------------------------------------------
# test_lanes.py  tests of the lane spacing and lane driver power
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import lanes

PS = 1e-12
T = 250 * PS
STEP = 1.25 * PS
VDD = 0.7


# ---- Records ---------------------------------------------------------------

def phase_times(errors_ps, period=T):
    """Rising edge times of the eight inputs in one cycle for the given pair errors."""
    errors = np.asarray(errors_ps, dtype=float) * PS
    assert abs(errors.sum()) < 1e-18
    return np.concatenate(([0.0], np.cumsum(period / 8 + errors)[:-1]))


def inputs(times, period=T, cycles=8, offset=30 * PS, ramp=30 * PS):
    """Eight full-swing square waves of half a period high, each crossing mid-supply
    upward at its phase time in the middle of a straight ramp."""
    t = np.arange(0, cycles * period + offset, STEP)
    waves = []
    for phase in range(8):
        knots, levels = [], []
        for cycle in range(-1, cycles + 1):
            rise = offset + times[phase] + cycle * period
            fall = rise + period / 2
            knots += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
            levels += [0.0, VDD, VDD, 0.0]
        waves.append(np.interp(t, knots, levels))
    return t, waves


def write_record(path, t, waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def measure(tmp_path, errors_ps, name="lane.txt", order=range(8)):
    t, waves = inputs(phase_times(errors_ps))
    path = write_record(tmp_path / name, t, [waves[index] for index in order])
    return lanes.lane_spacing(path, 100 * PS, t[-1], VDD)


# ---- Known answers ---------------------------------------------------------

def test_even_phases_give_no_error(tmp_path):
    result = measure(tmp_path, [0] * 8)
    assert result["err_ps"] == pytest.approx(0, abs=1e-3)
    assert result["period_ps"] == pytest.approx(250, abs=1e-3)
    assert result["cycles"] >= 6


def test_one_late_phase_reads_its_error(tmp_path):
    # phase 3 arrives 1.5 ps late and phase 4 0.5 ps late
    result = measure(tmp_path, [0, 0, 1.5, -1.0, -0.5, 0, 0, 0])
    assert result["err_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["pair"] == 2
    assert result["signed_ps"] == pytest.approx(1.5, abs=0.01)


def test_factor_of_two_is_seen(tmp_path):
    one = measure(tmp_path, [0, 0, 0, 0, 1.0, -0.5, -0.5, 0], "one.txt")
    two = measure(tmp_path, [0, 0, 0, 0, 2.0, -1.0, -1.0, 0], "two.txt")
    assert one["err_ps"] == pytest.approx(1.0, abs=0.01)
    assert two["err_ps"] == pytest.approx(2.0, abs=0.01)


def test_sign_of_the_error(tmp_path):
    result = measure(tmp_path, [0, 0, 0, 0, 0, -0.8, 0.5, 0.3])
    assert result["pair"] == 5
    assert result["signed_ps"] == pytest.approx(-0.8, abs=0.01)


def test_falling_edges_are_not_phases(tmp_path):
    # a falling edge late by 5 ps must not move the figure: only rising edges count
    t, waves = inputs(phase_times([0] * 8))
    shifted = np.interp(t, t + 5 * PS, waves[2])
    high = waves[2] > VDD / 2
    waves[2] = np.where(high & (np.gradient(waves[2]) <= 0), shifted, waves[2])
    result = lanes.lane_spacing(write_record(tmp_path / "fall.txt", t, waves), 100 * PS, t[-1], VDD)
    assert result["err_ps"] == pytest.approx(0, abs=1e-3)


# ---- Worst of unequal values -----------------------------------------------

def test_worst_pair_in_both_orders(tmp_path):
    small_first = measure(tmp_path, [0.5, -0.5, 0, 0, 0, 1.0, 2.0, -3.0], "small_first.txt")
    large_first = measure(tmp_path, [-3.0, 2.0, 1.0, 0, 0, 0, 0.5, -0.5], "large_first.txt")
    assert small_first["err_ps"] == pytest.approx(3.0, abs=0.01)
    assert small_first["pair"] == 7
    assert large_first["err_ps"] == pytest.approx(3.0, abs=0.01)
    assert large_first["pair"] == 0


# ---- Bad input -------------------------------------------------------------

def test_swapped_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="expected phase"):
        measure(tmp_path, [0] * 8, order=[0, 1, 3, 2, 4, 5, 6, 7])


def test_inverted_input_fails(tmp_path):
    t, waves = inputs(phase_times([0] * 8))
    waves[4] = VDD - waves[4]
    with pytest.raises(ValueError, match="expected phase"):
        lanes.lane_spacing(write_record(tmp_path / "inverted.txt", t, waves), 100 * PS, t[-1], VDD)


def test_stuck_input_fails(tmp_path):
    t, waves = inputs(phase_times([0] * 8))
    waves[6] = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        lanes.lane_spacing(write_record(tmp_path / "stuck.txt", t, waves), 100 * PS, t[-1], VDD)


def test_short_window_fails(tmp_path):
    t, waves = inputs(phase_times([0] * 8))
    path = write_record(tmp_path / "short.txt", t, waves)
    with pytest.raises(ValueError, match="whole cycles"):
        lanes.lane_spacing(path, 100 * PS, 100 * PS + 2.5 * T, VDD)


def test_record_ending_early_fails(tmp_path):
    t, waves = inputs(phase_times([0] * 8))
    path = write_record(tmp_path / "early.txt", t, waves)
    with pytest.raises(ValueError, match="record ends"):
        lanes.lane_spacing(path, 100 * PS, t[-1] + T, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        lanes.lane_spacing(tmp_path / "none.txt", 100 * PS, 2e-9, VDD)


def test_garbled_record_fails(cases):
    with pytest.raises(ValueError):
        lanes.lane_spacing(cases / "lanes_garbled.txt", 100 * PS, 2e-9, VDD)


def test_four_columns_fail(tmp_path):
    t, waves = inputs(phase_times([0] * 8))
    path = write_record(tmp_path / "four.txt", t, waves[:4])
    with pytest.raises(ValueError, match="columns"):
        lanes.lane_spacing(path, 100 * PS, t[-1], VDD)


# ---- Power -----------------------------------------------------------------

def test_power_known_answer():
    assert lanes.supply_power(-1.5e-3, 0.7) == pytest.approx(1.05e-3)


def test_power_sign_and_bad_readings_fail():
    with pytest.raises(ValueError, match="takes power"):
        lanes.supply_power(1.5e-3, 0.7)
    with pytest.raises(ValueError):
        lanes.supply_power(float("nan"), 0.7)
    with pytest.raises(ValueError):
        lanes.supply_power(-1e-3, 0.0)


def test_command_line_rejects_garbled_numbers():
    with pytest.raises(SystemExit):
        lanes.main(["power", "-1e-3x", "0.7"])
    with pytest.raises(SystemExit):
        lanes.main(["spacing", "wave.txt", "0"])
