# ----------------------------------------------------------------------------
# test_spacing.py  tests of the phase spacing measurement and mismatch decks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import spacing

PS = 1e-12
T = 250 * PS
STEP = 1.25 * PS


# ---- Records ---------------------------------------------------------------

def phase_times(errors_ps, period=T):
    """Crossing times of the eight phases in one cycle for the given pair errors."""
    errors = np.asarray(errors_ps, dtype=float) * PS
    assert abs(errors.sum()) < 1e-18
    spacings = period / 8 + errors
    return np.concatenate(([0.0], np.cumsum(spacings)[:-1]))


def outputs(times, period=T, cycles=8, swing=0.3, offset=20 * PS):
    """Four trapezoid waves p_k - n_k, rising through zero at phase k and falling at phase k + 4,
    each crossing in the middle of a straight 40 ps ramp."""
    ramp = 20 * PS
    t = np.arange(0, cycles * period + offset, STEP)
    waves = []
    for stage in range(4):
        knots, levels = [], []
        for cycle in range(-1, cycles + 1):
            rise = offset + times[stage] + cycle * period
            fall = offset + times[stage + 4] + cycle * period
            knots += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
            levels += [-swing, swing, swing, -swing]
        waves.append(np.interp(t, knots, levels))
    return t, waves


def write_record(path, t, waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


# ---- Known answers ---------------------------------------------------------

def test_even_phases_give_no_error(tmp_path):
    t, waves = outputs(phase_times([0] * 8))
    result = spacing.record_spacing(write_record(tmp_path / "even.txt", t, waves), 100 * PS)
    assert result["err_ps"] == pytest.approx(0, abs=1e-3)
    assert result["period_ps"] == pytest.approx(250, abs=1e-3)
    assert result["cycles"] >= 6


def test_known_pair_errors(tmp_path):
    errors = [1.5, -0.5, 0, 0, -3.0, 0, 0, 2.0]
    t, waves = outputs(phase_times(errors))
    result = spacing.record_spacing(write_record(tmp_path / "known.txt", t, waves), 100 * PS)
    assert result["err_ps"] == pytest.approx(3.0, abs=0.01)
    assert result["signed_ps"] == pytest.approx(-3.0, abs=0.01)
    assert result["pair"] == 4


def test_pair_errors_in_every_cycle(tmp_path):
    errors = [0.4, 0.8, -0.2, -1.0, 0.6, -0.3, -0.1, -0.2]
    t, waves = outputs(phase_times(errors))
    events = spacing.phase_events(t, waves, 100 * PS)
    found, measured = spacing.spacing_errors(events)
    assert np.allclose(found, np.array(errors) * PS, atol=0.01 * PS)
    assert np.allclose(measured, T, atol=0.01 * PS)


def test_period_is_scaled_out(tmp_path):
    # a ring 4 % fast with even phases shows no spacing error, but 1.25 ps unscaled
    period = 240 * PS
    t, waves = outputs(phase_times([0] * 8, period), period)
    result = spacing.record_spacing(write_record(tmp_path / "fast.txt", t, waves), 100 * PS)
    assert result["err_ps"] == pytest.approx(0, abs=1e-3)
    assert result["raw_ps"] == pytest.approx(1.25, abs=0.01)
    assert result["period_ps"] == pytest.approx(240, abs=1e-3)


def test_scaled_error_of_a_fast_ring(tmp_path):
    # 2 ps on a 240 ps cycle is 2.0833 ps on 250 ps
    period = 240 * PS
    errors = [2.0, -2.0, 0, 0, 0, 0, 0, 0]
    t, waves = outputs(phase_times(errors, period), period)
    result = spacing.record_spacing(write_record(tmp_path / "scaled.txt", t, waves), 100 * PS)
    assert result["err_ps"] == pytest.approx(2.0833, abs=0.01)


# ---- Wrong records ---------------------------------------------------------

def test_swapped_stages_fail(tmp_path):
    t, waves = outputs(phase_times([0] * 8))
    waves[1], waves[2] = waves[2], waves[1]
    with pytest.raises(ValueError, match="phase"):
        spacing.record_spacing(write_record(tmp_path / "swapped.txt", t, waves), 100 * PS)


def test_inverted_stage_fails(tmp_path):
    t, waves = outputs(phase_times([0] * 8))
    waves[3] = -waves[3]
    with pytest.raises(ValueError, match="phase"):
        spacing.record_spacing(write_record(tmp_path / "inverted.txt", t, waves), 100 * PS)


def test_too_few_cycles_fail(tmp_path):
    t, waves = outputs(phase_times([0] * 8), cycles=2)
    with pytest.raises(ValueError, match="cycle"):
        spacing.record_spacing(write_record(tmp_path / "short.txt", t, waves), 100 * PS)


def test_start_outside_the_record_fails(tmp_path):
    t, waves = outputs(phase_times([0] * 8))
    with pytest.raises(ValueError, match="outside"):
        spacing.record_spacing(write_record(tmp_path / "late.txt", t, waves), 10e-9)


def test_stopped_ring_fails(tmp_path):
    t = np.arange(0, 2e-9, STEP)
    waves = [np.full(t.shape, 0.2 * (-1) ** stage) for stage in range(4)]
    with pytest.raises(ValueError):
        spacing.record_spacing(write_record(tmp_path / "stopped.txt", t, waves), 100 * PS)


@pytest.mark.parametrize("case", ["spacing_garbled.txt", "spacing_missing.txt"])
def test_bad_file_fails(cases, case):
    with pytest.raises(ValueError):
        spacing.record_spacing(cases / case, 0.0)


# ---- Retuning ----------------------------------------------------------------

GAIN = -25e9


def cycle_outputs(periods, errors_ps=(0,) * 8, swing=0.3, offset=20 * PS):
    """Four trapezoid waves whose cycles take the given periods in turn, each cycle's
    phases spread evenly over it plus the given pair errors."""
    ramp = 10 * PS
    periods = np.append(periods, periods[-1])
    starts = offset + np.concatenate(([0.0], np.cumsum(periods)))
    edges = {phase: [] for phase in range(8)}
    for start, period in zip(starts[:-1], periods):
        for phase, time in enumerate(phase_times(errors_ps, period)):
            edges[phase].append(start + time)

    # the record stops just after the phase-0 crossing that closes the last cycle
    t = np.arange(0, starts[-2] + 0.1 * periods[-1], STEP)
    waves = []
    for stage in range(4):
        knots, levels = [], []
        for rise, fall in zip(edges[stage], edges[stage + 4]):
            knots += [rise - ramp, rise + ramp, fall - ramp, fall + ramp]
            levels += [-swing, swing, swing, -swing]
        knots = [knots[0] - 4 * ramp] + knots + [knots[-1] + 4 * ramp]
        levels = [-swing] + levels + [-swing]
        waves.append(np.interp(t, knots, levels))
    return t, waves


def check(tmp_path, periods, since=0.0, skip=0.0, errors_ps=(0,) * 8, vctrl=0.41, window=1e-9):
    t, waves = cycle_outputs(np.asarray(periods) * PS, errors_ps)
    path = write_record(tmp_path / "retune.txt", t, waves)
    return spacing.retune_check(path, since, skip, t[-1], window, vctrl, GAIN)


def test_geometric_approach_is_summed():
    assert spacing.settled_estimate(np.array([258, 254, 252]) * PS) == pytest.approx(250 * PS, abs=1e-16)
    assert spacing.settled_estimate(np.array([230, 240, 245]) * PS) == pytest.approx(250 * PS, abs=1e-16)


@pytest.mark.parametrize("periods, expected", [([250, 251, 249], 249), ([250, 251, 251.95], 251.95),
                                               ([252, 251, 251.01], 251.01), ([250, 250, 250], 250)])
def test_other_patterns_give_the_last_cycle(periods, expected):
    assert spacing.settled_estimate(np.array(periods) * PS) == pytest.approx(expected * PS, abs=1e-16)


def test_estimate_needs_three_cycles():
    with pytest.raises(ValueError, match="cycles"):
        spacing.settled_estimate(np.array([250, 251]) * PS)


@pytest.mark.parametrize("period, moved", [(200, 0.040), (500, -0.080), (250, 0.0)])
def test_retune_step_moves_vctrl_by_the_gain(period, moved):
    # 5 GHz needs 1 GHz less, 40 mV up at -25 GHz/V; 2 GHz needs 80 mV down
    assert spacing.retune_step(0.41, GAIN, period * PS) == pytest.approx(0.41 + moved, abs=1e-9)


@pytest.mark.parametrize("gain, period", [(25e9, 240 * PS), (0.0, 240 * PS), (GAIN, 0.0), (GAIN, -PS)])
def test_retune_step_refuses_a_wrong_gain_or_period(gain, period):
    with pytest.raises(ValueError):
        spacing.retune_step(0.41, gain, period)


def test_window_spacing_is_unscaled(tmp_path):
    # a ring 4 % fast with even phases is 1.25 ps off on every pair before scaling
    period = 240 * PS
    t, waves = outputs(phase_times([0] * 8, period), period)
    events = spacing.phase_events(t, waves, 100 * PS)
    figures = spacing.window_spacing(events)
    assert figures["err_ps"] == pytest.approx(1.25, abs=0.01)
    assert figures["signed_ps"] == pytest.approx(-1.25, abs=0.01)
    assert figures["scaled_ps"] == pytest.approx(0, abs=0.01)
    assert figures["period_worst_ps"] == pytest.approx(10, abs=0.01)


def test_settled_ring_gives_its_spacing(tmp_path):
    state = check(tmp_path, [250] * 8, errors_ps=[1.5, -0.5, 0, 0, -3.0, 0, 0, 2.0])
    assert state["state"] == "settled"
    assert state["err_ps"] == pytest.approx(3.0, abs=0.01)
    assert state["signed_ps"] == pytest.approx(-3.0, abs=0.01)
    assert state["pair"] == 4
    assert state["cycles"] >= 3


@pytest.mark.parametrize("period, moved", [(240, 0.006667), (260, -0.006154)])
def test_fast_or_slow_ring_is_retuned(tmp_path, period, moved):
    state = check(tmp_path, [period] * 8)
    assert state["state"] == "retune"
    assert state["estimate_ps"] == pytest.approx(period, abs=0.01)
    assert state["vctrl"] == pytest.approx(0.41 + moved, abs=2e-6)


def test_ring_still_settling_is_retuned_toward_its_end(tmp_path):
    # halving steps from 262 ps settle at 246 ps, not at the 248 ps of the last cycle
    state = check(tmp_path, [278, 262, 254, 250, 248])
    assert state["state"] == "retune"
    assert state["estimate_ps"] == pytest.approx(246, abs=0.01)
    assert state["vctrl"] > 0.41


def test_ring_within_the_trigger_is_left(tmp_path):
    state = check(tmp_path, [250.4] * 8)
    assert state["state"] == "settled"
    assert state["period_ps"] == pytest.approx(250.4, abs=0.01)
    assert state["err_ps"] == pytest.approx(0.05, abs=0.01)


def test_window_with_a_cycle_out_of_tolerance_waits(tmp_path):
    state = check(tmp_path, [250, 250, 250, 250, 250, 250, 251.5, 250])
    assert state["state"] == "wait"
    assert state["estimate_ps"] == pytest.approx(250, abs=0.01)


def test_cycles_before_the_skip_are_left_out(tmp_path):
    periods = [270, 250, 250, 250, 250, 250]
    assert check(tmp_path, periods, window=2e-9)["state"] == "wait"
    state = check(tmp_path, periods, since=0.0, skip=0.2e-9, window=2e-9)
    assert state["state"] == "settled"
    assert state["cycles"] == 5


def test_too_few_cycles_wait(tmp_path):
    state = check(tmp_path, [250] * 8, since=1.6e-9)
    assert state["state"] == "wait"
    assert state["cycles"] < 3


def test_stopped_ring_never_settles(tmp_path):
    t = np.arange(0, 2e-9, STEP)
    waves = [np.full(t.shape, 0.2 * (-1) ** stage) for stage in range(4)]
    path = write_record(tmp_path / "stopped.txt", t, waves)
    assert spacing.retune_check(path, 0.0, 0.0, t[-1], 1e-9, 0.41, GAIN) == {"state": "wait", "cycles": 0}


def test_swapped_stages_fail_the_check(tmp_path):
    t, waves = cycle_outputs(np.full(8, T))
    waves[0], waves[2] = waves[2], waves[0]
    path = write_record(tmp_path / "swapped.txt", t, waves)
    with pytest.raises(ValueError, match="phase"):
        spacing.retune_check(path, 0.0, 0.0, t[-1], 1e-9, 0.41, GAIN)


@pytest.mark.parametrize("since, skip, now, window", [(0.5e-9, 0.6e-9, 1e-9, 1e-9), (0.0, -1e-12, 1e-9, 1e-9),
                                                      (0.0, 0.0, 1e-9, 0.0), (0.0, 0.0, 5e-9, 1e-9)])
def test_check_times_outside_the_record_fail(tmp_path, since, skip, now, window):
    t, waves = cycle_outputs(np.full(8, T))
    path = write_record(tmp_path / "times.txt", t, waves)
    with pytest.raises(ValueError):
        spacing.retune_check(path, since, skip, now, window, 0.41, GAIN)


@pytest.mark.parametrize("case", ["spacing_garbled.txt", "spacing_missing.txt"])
def test_bad_file_fails_the_check(cases, case):
    with pytest.raises(ValueError):
        spacing.retune_check(cases / case, 0.0, 0.0, 1e-9, 1e-9, 0.41, GAIN)


@pytest.mark.parametrize("arguments", [["check", "a.txt", "0", "0", "1e-9", "1e-9", "0.41"],
                                       ["check", "a.txt", "0", "0", "x", "1e-9", "0.41", "-25e9"]])
def test_bad_check_arguments_fail(arguments):
    with pytest.raises(SystemExit):
        spacing.main(arguments)


# ---- Seed's own gain and first guess -------------------------------------------

@pytest.mark.parametrize("first, second", [((0.40, 230 * PS), (0.41, 240 * PS)),
                                           ((0.41, 240 * PS), (0.40, 230 * PS))])
def test_secant_gain_of_two_points(first, second):
    # 4.3478 GHz at 0.40 V and 4.1667 GHz at 0.41 V: -18.12 GHz/V either way round
    gain = spacing.secant_gain(*first, *second, GAIN)
    assert gain == pytest.approx(-18.116e9, rel=1e-3)


@pytest.mark.parametrize("second", [(0.4101, 240 * PS), (0.41, 220 * PS), (0.41, 236 * PS)])
def test_secant_gain_falls_back_to_the_band(second):
    # points 0.1 mV apart, a secant of the wrong sign, one of more than twice the band's
    assert spacing.secant_gain(0.41, 230 * PS, *second, GAIN) == GAIN


@pytest.mark.parametrize("gain, period", [(25e9, 240 * PS), (GAIN, 0.0)])
def test_secant_gain_refuses_a_wrong_gain_or_period(gain, period):
    with pytest.raises(ValueError):
        spacing.secant_gain(0.40, 230 * PS, 0.41, period, gain)


def test_retune_uses_the_seed_gain(tmp_path):
    t, waves = cycle_outputs(np.full(8, 240 * PS))
    path = write_record(tmp_path / "secant.txt", t, waves)
    state = spacing.retune_check(path, 0.0, 0.0, t[-1], 1e-9, 0.41, GAIN, previous=(0.40, 230 * PS))
    assert state["state"] == "retune"
    assert state["gain"] == pytest.approx(-18.116e9, rel=1e-3)
    assert state["vctrl"] == pytest.approx(0.41 + 0.1667e9 / 18.116e9, abs=2e-5)


@pytest.mark.parametrize("vbn, expected", [(0.37, 0.42), (0.35, 0.40), (0.36, 0.41)])
def test_first_guess_follows_the_bias(vbn, expected):
    # a seed 10 mV high in vbn runs fast and starts 10 mV higher in vctrl
    assert spacing.first_guess(0.41, vbn, 0.36, -1.0, 0.37, 0.455) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vbn, expected", [(0.50, 0.455), (0.20, 0.37)])
def test_first_guess_stays_in_the_window(vbn, expected):
    assert spacing.first_guess(0.41, vbn, 0.36, -1.0, 0.37, 0.455) == expected


@pytest.mark.parametrize("slope, low, high", [(1.0, 0.37, 0.455), (0.0, 0.37, 0.455), (-1.0, 0.455, 0.37)])
def test_first_guess_refuses_a_wrong_slope_or_window(slope, low, high):
    with pytest.raises(ValueError):
        spacing.first_guess(0.41, 0.37, 0.36, slope, low, high)


def test_guess_and_check_commands(tmp_path, capsys):
    spacing.main(["guess", "0.41", "0.37", "0.36", "-1.0", "0.37", "0.455"])
    assert capsys.readouterr().out.strip() == "vctrl = 0.420000"
    t, waves = cycle_outputs(np.full(8, 240 * PS))
    path = write_record(tmp_path / "secant.txt", t, waves)
    spacing.main(["check", str(path), "0", "0", str(t[-1]), "1e-9", "0.41", "-25e9", "0.40", "230"])
    assert "gain = -1.81159e+10" in capsys.readouterr().out


@pytest.mark.parametrize("arguments", [["guess", "0.41", "0.37", "0.36", "-1.0", "0.37"],
                                       ["guess", "0.41", "x", "0.36", "-1.0", "0.37", "0.455"],
                                       ["check", "a.txt", "0", "0", "1e-9", "1e-9", "0.41", "-25e9", "0.40"]])
def test_bad_guess_or_check_arguments_fail(arguments):
    with pytest.raises(SystemExit):
        spacing.main(arguments)


# ---- Band search points ------------------------------------------------------

def test_last_two_cycles_agree(tmp_path):
    t, waves = cycle_outputs(np.full(6, 250 * PS))
    result = spacing.record_spacing(write_record(tmp_path / "steady.txt", t, waves), 0.0)
    assert result["last_change"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("periods, change", [([250, 250, 250, 250, 255], 0.02), ([250, 250, 250, 255, 250], 0.0196)])
def test_last_two_cycles_differ(tmp_path, periods, change):
    t, waves = cycle_outputs(np.array(periods) * PS)
    result = spacing.record_spacing(write_record(tmp_path / "drift.txt", t, waves), 0.0)
    assert result["last_change"] == pytest.approx(change, abs=2e-4)


# ---- Worst over seeds --------------------------------------------------------

@pytest.mark.parametrize("figures", [["1=0.8", "2=2.6", "3=1.1"], ["3=1.1", "2=2.6", "1=0.8"]])
def test_worst_seed_in_either_order(figures):
    assert spacing.worst_of(figures) == (2.6, 2)


@pytest.mark.parametrize("figures", [[], ["1=abc"], ["x=1.0"], ["1.0"], ["1=-0.5"], ["1=nan"]])
def test_bad_seed_figures_fail(figures):
    with pytest.raises(ValueError):
        spacing.worst_of(figures)


# ---- Mismatch netlist --------------------------------------------------------

def test_every_instance_gets_its_own_copy(cases):
    text, top, devices = spacing.mismatch_netlist(spacing.read_subckts([cases / "spacing_cells.sp"]), "top", 5)
    assert top == "top"
    assert len(devices) == 2 * 4 * 2 + 1
    assert len({path for path, _, _ in devices}) == len(devices)
    assert text.count(".subckt pair__") == 8 and text.count(".subckt bank__") == 2
    assert text.count("delvtrand=") == len(devices)


def test_seed_zero_has_no_mismatch(cases):
    _, _, devices = spacing.mismatch_netlist(spacing.read_subckts([cases / "spacing_cells.sp"]), "top", 0)
    assert all(shift == 0 for _, _, shift in devices)


def test_same_seed_same_draw(cases):
    cells = spacing.read_subckts([cases / "spacing_cells.sp"])
    first = spacing.mismatch_netlist(cells, "top", 7)
    again = spacing.mismatch_netlist(cells, "top", 7)
    other = spacing.mismatch_netlist(cells, "top", 8)
    assert first[0] == again[0] and first[0] != other[0]


def test_sigma_follows_the_fin_count(cases):
    cells = spacing.read_subckts([cases / "spacing_cells.sp"])
    shifts = {1: [], 16: [], 4: []}
    for seed in range(1, 301):
        for _, fins, shift in spacing.mismatch_netlist(cells, "top", seed, sigma=0.015)[2]:
            shifts[fins].append(shift)
    for fins, values in shifts.items():
        expected = 0.015 / math.sqrt(fins)
        assert np.std(values) == pytest.approx(expected, rel=0.15)
        assert abs(np.mean(values)) < 0.2 * expected


@pytest.mark.parametrize("case, message", [("spacing_unknown.sp", "unknown subcircuit"),
                                           ("spacing_no_fins.sp", "nfin")])
def test_bad_netlist_fails(cases, case, message):
    with pytest.raises(ValueError, match=message):
        spacing.mismatch_netlist(spacing.read_subckts([cases / case]), "top", 1)


def test_missing_netlist_or_top_fails(cases):
    with pytest.raises(ValueError):
        spacing.read_subckts([cases / "spacing_absent.sp"])
    with pytest.raises(ValueError, match="no subcircuit"):
        spacing.mismatch_netlist(spacing.read_subckts([cases / "spacing_cells.sp"]), "nowhere", 1)


def test_device_with_a_mismatch_already_fails(tmp_path):
    path = tmp_path / "twice.sp"
    path.write_text(".subckt top a vss\nNm1 a a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.001\n.ends top\n")
    with pytest.raises(ValueError, match="delvtrand"):
        spacing.mismatch_netlist(spacing.read_subckts([path]), "top", 1)
