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
