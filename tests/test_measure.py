# ----------------------------------------------------------------------------
# test_measure.py  known-answer tests of the loop bench measurements
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

PS = 1e-12
NS = 1e-9
T_REF = 4 * NS
T_RING = 250 * PS
F_REF = 1 / T_REF


# ---- read_wrdata -----------------------------------------------------------

def test_wrdata_columns_in_order(cases):
    vectors = measure.read_wrdata(cases / "measure_wrdata.txt", ["a", "b"])
    t_a, v_a = vectors["a"]
    t_b, v_b = vectors["b"]
    assert t_a.size == t_b.size == 82
    assert np.array_equal(t_a, t_b)
    assert t_a[-1] == pytest.approx(2 * NS)

    # a is the 1 V sine at 1 GHz, b the 0.7 V pulse
    assert v_a.max() == pytest.approx(1.0, abs=0.01)
    assert v_b.max() == pytest.approx(0.7)
    assert np.allclose(v_a, np.sin(2 * np.pi * 1e9 * t_a), atol=1e-6)


def test_wrdata_title_row(cases):
    plain = measure.read_wrdata(cases / "measure_wrdata.txt", ["a", "b"])
    named = measure.read_wrdata(cases / "measure_wrdata_named.txt", ["a", "b"])
    for name in ("a", "b"):
        assert np.array_equal(plain[name][0], named[name][0])
        assert np.array_equal(plain[name][1], named[name][1])


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "columns", "nan", "backwards", "singlescale"])
def test_wrdata_bad_file(cases, case):
    with pytest.raises(ValueError):
        measure.read_wrdata(cases / f"measure_wrdata_{case}.txt", ["a", "b"])


@pytest.mark.parametrize("names", [["a"], ["a", "b", "c"], [], ["a", "a"]])
def test_wrdata_wrong_names(cases, names):
    with pytest.raises(ValueError):
        measure.read_wrdata(cases / "measure_wrdata.txt", names)


# ---- crossings -------------------------------------------------------------

def test_crossings_of_simulated_waveforms(cases):
    vectors = measure.read_wrdata(cases / "measure_wrdata.txt", ["a", "b"])
    sine, pulse = vectors["a"], vectors["b"]

    assert measure.crossings(*sine, 0.0, "rise") == pytest.approx([1.0 * NS], abs=0.1 * PS)
    assert measure.crossings(*sine, 0.0, "fall") == pytest.approx([0.5 * NS, 1.5 * NS], abs=0.1 * PS)

    # 20 ps edges from 0.1 ns and 0.62 ns, so mid-swing is 10 ps in
    assert measure.crossings(*pulse, 0.35, "rise") == pytest.approx([0.11 * NS, 1.11 * NS], abs=0.01 * PS)
    assert measure.crossings(*pulse, 0.35, "fall") == pytest.approx([0.63 * NS, 1.63 * NS], abs=0.01 * PS)


def test_crossings_of_ramps():
    t = np.linspace(0, 10 * NS, 11)
    up = np.linspace(0, 1, 11)
    assert measure.crossings(t, up, 0.25, "rise") == pytest.approx([2.5 * NS])
    assert measure.crossings(t, up, 0.25, "fall").size == 0
    assert measure.crossings(t, up[::-1], 0.25, "fall") == pytest.approx([7.5 * NS])
    assert measure.crossings(t, up[::-1], 0.25, "rise").size == 0


def test_crossing_on_a_sample_counts_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_of_a_sine_between_samples():
    t = np.linspace(0, 3 * NS, 3001)
    v = np.sin(2 * np.pi * 1e9 * (t - 0.2 * NS))
    assert measure.crossings(t, v, 0.0, "rise") == pytest.approx([0.2 * NS, 1.2 * NS, 2.2 * NS], abs=0.01 * PS)
    assert measure.crossings(t, v, 0.0, "fall") == pytest.approx([0.7 * NS, 1.7 * NS, 2.7 * NS], abs=0.01 * PS)


@pytest.mark.xfail(strict=True, reason="no hysteresis: a wiggle across the level on a slow edge counts as extra edges")
def test_crossings_ignore_a_wiggle_on_the_edge():
    t = np.arange(6.0)
    v = np.array([0.0, 0.49, 0.51, 0.49, 0.51, 1.0])
    assert measure.crossings(t, v, 0.5, "rise").size == 1


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0], [0.0], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# ---- phase_errors ----------------------------------------------------------

def test_phase_error_sign():
    ref = np.arange(20) * T_REF
    times, lag = measure.phase_errors(ref, ref + 30 * PS)
    assert np.array_equal(times, ref)
    assert lag == pytest.approx(np.full(20, 30 * PS))

    _, lead = measure.phase_errors(ref, ref - 20 * PS)
    assert lead == pytest.approx(np.full(20, -20 * PS))


@pytest.mark.parametrize("before, after, expected", [(100, 300, -100), (300, 100, 100)])
def test_phase_error_takes_the_nearer_edge(before, after, expected):
    ref = np.arange(5) * T_REF
    fb = np.sort(np.concatenate((ref - before * PS, ref + after * PS)))
    _, errors = measure.phase_errors(ref, fb)
    assert errors == pytest.approx(np.full(5, expected * PS))


def test_phase_error_skips_far_edges():
    ref = np.arange(6) * T_REF
    fb = ref + np.array([10, 10, 2100, 10, -2100, 10]) * PS
    times, errors = measure.phase_errors(ref, fb)
    assert times == pytest.approx(ref[[0, 1, 3, 5]])
    assert errors == pytest.approx(np.full(4, 10 * PS))


@pytest.mark.parametrize("ref, fb", [
    (np.arange(5) * T_REF, []),
    (np.arange(5) * T_REF, [30 * NS]),
    ([0.0], [0.0]),
    (np.arange(5) * T_REF, [0.0, np.nan]),
    ([0.0, 8 * NS, 4 * NS], [0.0]),
])
def test_phase_error_bad_input(ref, fb):
    with pytest.raises(ValueError):
        measure.phase_errors(ref, fb)


# ---- settle_time -----------------------------------------------------------

def decay(start_ps, tau=40 * NS, offset_ps=3, cycles=100):
    times = np.arange(cycles) * T_REF
    return times, (start_ps * np.exp(-times / tau) + offset_ps) * PS


@pytest.mark.parametrize("start_ps", [200, -200])
def test_settle_of_exponential_decay(start_ps):
    # 200 exp(-t / 40 ns) falls below 5 ps at 147.6 ns, so the first cycle inside is 148 ns
    times, errors = decay(start_ps)
    assert measure.settle_time(times, errors) == pytest.approx(148 * NS)


def test_settle_band_scales_time():
    times, errors = decay(200)
    assert measure.settle_time(times, errors, band=10 * PS) == pytest.approx(120 * NS)


def test_settle_against_the_mean_of_the_tail():
    # 4 ps either side of zero stays in the band around a zero mean, so the decay must
    # reach 1 ps on the high samples, which it does at 52.98 cycles
    times, errors = decay(200, offset_ps=0)
    errors += 4 * PS * (-1.0) ** np.arange(times.size)
    assert measure.settle_time(times, errors) == pytest.approx(53 * T_REF)


def test_settle_after_one_excursion():
    times, errors = decay(200)
    errors[50] -= 20 * PS
    assert measure.settle_time(times, errors) == pytest.approx(51 * T_REF)


@pytest.mark.parametrize("spikes_ps", [(20, 8), (8, 20)])
def test_settle_waits_for_the_last_excursion(spikes_ps):
    times, errors = decay(200)
    errors[50] += spikes_ps[0] * PS
    errors[70] += spikes_ps[1] * PS
    assert measure.settle_time(times, errors) == pytest.approx(71 * T_REF)


def test_settle_needs_tail_cycles_after():
    times = np.arange(30) * T_REF
    errors = np.zeros(30)
    errors[18] = 50 * PS
    assert measure.settle_time(times, errors) == pytest.approx(19 * T_REF)
    errors[19] = 50 * PS
    with pytest.raises(ValueError):
        measure.settle_time(times, errors)


@pytest.mark.parametrize("case", ["ringing", "short", "nan", "length"])
def test_settle_bad_input(case):
    times, errors = decay(200)
    if case == "ringing":
        errors = 50 * PS * (-1.0) ** np.arange(times.size)
    elif case == "short":
        times, errors = times[:10], errors[:10]
    elif case == "nan":
        errors[40] = np.nan
    else:
        errors = errors[:-1]
    with pytest.raises(ValueError):
        measure.settle_time(times, errors)


# ---- cycle_ratio -----------------------------------------------------------

@pytest.mark.parametrize("ratio", [15, 16, 17])
def test_cycle_ratio_counts(ratio):
    ref = np.arange(40) * T_REF + 0.3 * NS
    ring = np.arange(0, 40 * ratio) * T_REF / ratio + 37 * PS
    assert measure.cycle_ratio(ring, ref) == ratio


def test_cycle_ratio_counts_edges_on_the_window_start_only():
    ring = np.arange(40 * 16) * T_RING
    ref = ring[::16].copy()
    assert measure.cycle_ratio(ring, ref) == 16


def test_cycle_ratio_uses_the_last_cycles():
    # 15 ring cycles a period for the first 30 periods, 16 after
    ref = np.arange(41) * T_REF
    slow = np.arange(30 * 15) * T_REF / 15
    fast = 30 * T_REF + np.arange(11 * 16) * T_REF / 16
    ring = np.concatenate((slow, fast)) + 20 * PS
    assert measure.cycle_ratio(ring, ref) == 16
    assert measure.cycle_ratio(ring, ref, cycles=20) == pytest.approx((10 * 15 + 10 * 16) / 20)


@pytest.mark.parametrize("case", ["few_ref", "late_ring", "nan"])
def test_cycle_ratio_bad_input(case):
    ref = np.arange(20) * T_REF
    ring = np.arange(20 * 16) * T_RING
    if case == "few_ref":
        ref = ref[:10]
    elif case == "late_ring":
        ring = ring[ring > 12 * T_REF]
    else:
        ring[5] = np.nan
    with pytest.raises(ValueError):
        measure.cycle_ratio(ring, ref)


# ---- static_phase_error ----------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_static_phase_error_mean_of_last(sign):
    errors = np.concatenate((np.full(20, 150.0), np.arange(10) + 2.5)) * PS * sign
    assert measure.static_phase_error(errors) == pytest.approx(sign * 7 * PS)
    assert measure.static_phase_error(errors, cycles=5) == pytest.approx(sign * 9.5 * PS)


@pytest.mark.parametrize("errors", [np.zeros(9), [0.0] * 9 + [np.nan], []])
def test_static_phase_error_bad_input(errors):
    with pytest.raises(ValueError):
        measure.static_phase_error(errors)


# ---- tail_fit --------------------------------------------------------------

def two_poles(step_ps, static_ps=-2.0, fast=5.0, slow=24.0, slow_share=-0.12, cycles=90):
    """Per-cycle errors of a phase step that decays with two real poles, fast and slow in
    cycles, the slow one starting at slow_share of the step."""
    k = np.arange(cycles)
    slow_ps = slow_share * step_ps
    return (static_ps + (step_ps - slow_ps) * np.exp(-k / fast) + slow_ps * np.exp(-k / slow)) * PS


def ringing(step_ps, static_ps=-2.8, constant=9.5, period=85.0, cycles=70):
    k = np.arange(cycles)
    return (static_ps + step_ps * np.exp(-k / constant) * np.cos(2 * np.pi * k / period)) * PS


@pytest.mark.parametrize("step_ps", [250, -250])
def test_tail_of_two_real_poles(step_ps):
    # the fit starts where the error first lies within a tenth of the step of the last, 25 ps,
    # which 280 exp(-k / 5) - 30 exp(-k / 24) + 0.735 ps first meets at cycle 10
    fit = measure.tail_fit(two_poles(step_ps))
    assert fit["kind"] == "real"
    assert fit["start"] == 10
    assert fit["static"] == pytest.approx(-2 * PS, abs=0.01 * PS)
    assert fit["constants"] == pytest.approx([5.0, 24.0], rel=0.01)
    # 30 ps of slow tail left after 89 cycles is 30 exp(-89 / 24) = 0.735 ps
    assert fit["remaining"] == pytest.approx(0.735 * PS, abs=0.01 * PS)
    assert fit["rms"] < 1e-3 * PS


def test_tail_remaining_adds_opposite_poles():
    # both poles left at the end, of opposite signs: 200 exp(-30 / 12) - 40 exp(-30 / 20)
    k = np.arange(31)
    errors = (1.0 + 200 * np.exp(-k / 12) - 40 * np.exp(-k / 20)) * PS
    fit = measure.tail_fit(errors, share=0.99)
    assert fit["start"] == 1
    assert fit["static"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert fit["remaining"] == pytest.approx((200 * np.exp(-2.5) + 40 * np.exp(-1.5)) * PS, rel=0.01)


@pytest.mark.parametrize("step_ps", [250, -250])
def test_tail_of_a_decaying_oscillation(step_ps):
    fit = measure.tail_fit(ringing(step_ps))
    assert fit["kind"] == "ringing"
    assert fit["static"] == pytest.approx(-2.8 * PS, abs=0.01 * PS)
    assert fit["constants"] == pytest.approx([9.5, 85.0], rel=0.01)
    assert fit["remaining"] == pytest.approx(250 * np.exp(-69 / 9.5) * PS, rel=0.01)


def write_tail_case(path):
    """Writes tests/cases/loop_tail_two_signs.csv: per-cycle errors of a lagging and a leading
    step of 250 ps on the same two-pole loop around a static error of -2 ps."""
    np.savetxt(path, np.column_stack([two_poles(250), two_poles(-250)]), fmt="%.12e", delimiter=",",
               header="error_lag_s,error_lead_s", comments="")


def test_tail_case_is_its_generator(cases, tmp_path):
    write_tail_case(tmp_path / "tail.csv")
    assert (cases / "loop_tail_two_signs.csv").read_text() == (tmp_path / "tail.csv").read_text()


def test_tail_static_of_both_signs_agree_where_the_last_errors_do_not(cases):
    table = np.loadtxt(cases / "loop_tail_two_signs.csv", delimiter=",", skiprows=1)
    lag, lead = table[:, 0], table[:, 1]
    # the mean of the last ten cycles still carries the slow tail, 1.0 ps either way
    assert measure.static_phase_error(lag) - measure.static_phase_error(lead) < -1.5 * PS
    assert measure.tail_fit(lag)["static"] == pytest.approx(measure.tail_fit(lead)["static"], abs=0.02 * PS)


def test_tail_fitted_values_follow_the_errors():
    errors = two_poles(250) + 0.05 * PS * np.random.default_rng(3).standard_normal(90)
    fit = measure.tail_fit(errors)
    assert fit["fitted"].size == errors.size - fit["start"]
    assert np.max(np.abs(fit["fitted"] - two_poles(250)[fit["start"]:])) < 0.05 * PS
    assert fit["rms"] == pytest.approx(0.05 * PS, rel=0.2)


@pytest.mark.parametrize("case", ["short", "nan", "matrix", "share"])
def test_tail_bad_input(case):
    errors, share = two_poles(250), 0.1
    if case == "short":
        errors = errors[:20]
    elif case == "nan":
        errors[50] = np.nan
    elif case == "matrix":
        errors = errors.reshape(9, 10)
    else:
        share = 1.5
    with pytest.raises(ValueError):
        measure.tail_fit(errors, share=share)


# ---- spur_dbc --------------------------------------------------------------

def modulated_edges(amplitude, periods=32, harmonic=1, phase=0.3):
    k = np.arange(periods * 16 + 1)
    ideal = 1.7 * NS + k * T_RING
    return ideal + amplitude * np.sin(2 * np.pi * harmonic * F_REF * ideal + phase)


@pytest.mark.parametrize("amplitude_ps", [1.0, 2.0, 0.1])
def test_spur_of_sinusoidal_pm(amplitude_ps):
    # peak phase 2 pi a / T_RING, each sideband half of it
    expected = 20 * math.log10(math.pi * amplitude_ps * PS / T_RING)
    assert measure.spur_dbc(modulated_edges(amplitude_ps * PS), F_REF) == pytest.approx(expected, abs=0.05)


def test_spur_of_1ps_at_4ghz_is_minus_38_dbc():
    # 20 log10(pi x 1 ps x 4 GHz)
    assert measure.spur_dbc(modulated_edges(1 * PS), F_REF) == pytest.approx(-38.016, abs=0.01)


def test_spur_ignores_the_second_harmonic():
    assert measure.spur_dbc(modulated_edges(1 * PS, harmonic=2), F_REF) < -70


def test_spur_uses_whole_reference_periods():
    edges = modulated_edges(1 * PS)[:-7]
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-38.016, abs=0.01)


def test_spur_over_three_periods():
    edges = modulated_edges(1 * PS, periods=3, phase=0.0)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(-38.016, abs=0.05)


def spur_tail(tail_ps, periods=32, tone_ps=0.5, per_ps=0.1, tau=80 * NS):
    """Ring edges and their remaining error for a loop whose error still decays with tau. The
    tone at F_REF holds tone_ps once settled and per_ps more for each ps of remaining error."""
    k = np.arange(periods * 16 + 1)
    ideal = 250 * NS + k * T_RING
    remaining = tail_ps * PS * np.exp(-(ideal - ideal[0]) / tau)
    tone = (tone_ps * PS + per_ps * remaining) * np.sin(2 * np.pi * F_REF * ideal + 0.7)
    return ideal + remaining + tone, remaining


def write_spur_tail_case(path):
    """Writes tests/cases/loop_spur_tail.csv: edges and remaining error of a lagging and a
    leading tail of 4 ps around the same settled tone of 0.5 ps."""
    lag, lag_left = spur_tail(4.0)
    lead, lead_left = spur_tail(-4.0)
    np.savetxt(path, np.column_stack([lag, lag_left, lead, lead_left]), fmt="%.12e", delimiter=",",
               header="edge_lag_s,remaining_lag_s,edge_lead_s,remaining_lead_s", comments="")


def test_spur_tail_case_is_its_generator(cases, tmp_path):
    write_spur_tail_case(tmp_path / "tail.csv")
    assert (cases / "loop_spur_tail.csv").read_text() == (tmp_path / "tail.csv").read_text()


@pytest.mark.parametrize("column", [0, 2])
def test_spur_of_a_tone_on_a_decaying_tail(cases, column):
    # 0.5 ps at 4 GHz is 20 log10(pi x 0.5 ps x 4 GHz) = -44.04 dBc
    table = np.loadtxt(cases / "loop_spur_tail.csv", delimiter=",", skiprows=1)
    found = measure.spur_dbc(table[:, column], F_REF, residual=table[:, column + 1])
    assert found == pytest.approx(-44.04, abs=0.1)


def test_spur_tail_misread_without_the_remaining_error(cases):
    table = np.loadtxt(cases / "loop_spur_tail.csv", delimiter=",", skiprows=1)
    lag, lead = (measure.spur_dbc(table[:, column], F_REF) for column in (0, 2))
    assert abs(lag - lead) > 2


@pytest.mark.parametrize("column", [0, 2])
def test_spur_with_a_spread_on_the_settled_error(cases, column):
    # 0.5 ps settled and 0.1 ps more for each ps of remaining error: 0.6 ps with 1 ps of
    # spread is 20 log10(pi x 0.6 ps x 4 GHz) = -42.46 dBc
    table = np.loadtxt(cases / "loop_spur_tail.csv", delimiter=",", skiprows=1)
    found = measure.spur_dbc(table[:, column], F_REF, residual=table[:, column + 1], spread=1 * PS)
    assert found == pytest.approx(-42.46, abs=0.1)


@pytest.mark.parametrize("spread", [-1 * PS, np.nan])
def test_spur_spread_bad_input(cases, spread):
    table = np.loadtxt(cases / "loop_spur_tail.csv", delimiter=",", skiprows=1)
    with pytest.raises(ValueError):
        measure.spur_dbc(table[:, 0], F_REF, residual=table[:, 1], spread=spread)
    with pytest.raises(ValueError):
        measure.spur_dbc(table[:, 0], F_REF, spread=1 * PS)


def test_spur_of_random_femtosecond_jitter():
    edges = modulated_edges(0.0) + np.random.default_rng(7).normal(0, 1e-15, 513)
    assert measure.spur_dbc(edges, F_REF) < -80


@pytest.mark.parametrize("case", ["unlocked", "short", "nan", "f_ref", "trend", "residual"])
def test_spur_bad_input(case):
    edges, f_ref = modulated_edges(1 * PS), F_REF
    if case == "unlocked":
        edges = 1.7 * NS + np.arange(500) * T_RING * 16.5 / 16
    elif case == "short":
        edges = edges[:20]
    elif case == "nan":
        edges[3] = np.nan
    elif case == "trend":
        with pytest.raises(ValueError):
            measure.spur_dbc(edges, f_ref, trend=0)
        return
    elif case == "residual":
        with pytest.raises(ValueError):
            measure.spur_dbc(edges, f_ref, residual=np.zeros(edges.size - 1))
        return
    else:
        f_ref = 0.0
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, f_ref)


# ---- supply_power ----------------------------------------------------------

def test_power_of_constant_current():
    t = np.linspace(0, 100 * NS, 101)
    assert measure.supply_power(t, np.full(101, 1e-3), 0.7, 10 * NS, 90 * NS) == pytest.approx(0.7e-3)


def test_power_of_pulsed_current():
    # 2 mA for 1 ns of every 4 ns, sampled finely
    t = np.arange(0, 40 * NS, 1 * PS)
    current = np.where((t % T_REF) < 1 * NS, 2e-3, 0.0)
    power = measure.supply_power(t, current, 0.7, 4 * NS, 36 * NS)
    assert power == pytest.approx(0.7 * 0.5e-3, rel=1e-3)


def test_power_window_between_samples():
    t = np.linspace(0, 10 * NS, 11)
    current = t / NS * 1e-3
    assert measure.supply_power(t, current, 1.0, 2.5 * NS, 7.5 * NS) == pytest.approx(5e-3)


def test_power_with_uneven_steps():
    # dense samples early must not weigh more than sparse ones late
    t = (np.linspace(0, 1, 201) ** 3) * 10 * NS
    current = t / NS * 1e-3
    assert measure.supply_power(t, current, 1.0, 0, 10 * NS) == pytest.approx(5e-3, rel=1e-6)


def test_power_with_supply_waveform():
    t = np.linspace(0, 10 * NS, 1001)
    volts = 0.7 + 0.01 * np.sin(2 * np.pi * t / (2 * NS))
    assert measure.supply_power(t, np.full(t.size, 2e-3), volts, 0, 10 * NS) == pytest.approx(1.4e-3, rel=1e-6)


@pytest.mark.parametrize("case", ["sign", "window", "reversed", "nan", "length"])
def test_power_bad_input(case):
    t = np.linspace(0, 10 * NS, 11)
    current, start, stop = np.full(11, 1e-3), 1 * NS, 9 * NS
    if case == "sign":
        current = -current
    elif case == "window":
        stop = 12 * NS
    elif case == "reversed":
        start, stop = stop, start
    elif case == "nan":
        current[4] = np.nan
    else:
        current = current[:-1]
    with pytest.raises(ValueError):
        measure.supply_power(t, current, 0.7, start, stop)


# ---- last_pulse ------------------------------------------------------------

def pulse_train(starts_ps, widths_ps, high=0.7, edge_ps=20, stop_ps=10000):
    # trapezoids on a 1 ps grid, each width taken at mid-swing
    corners_t, corners_v = [0.0], [0.0]
    for start, width in zip(starts_ps, widths_ps):
        corners_t += [start - edge_ps / 2, start + edge_ps / 2, start + width - edge_ps / 2, start + width + edge_ps / 2]
        corners_v += [0.0, high, high, 0.0]
    corners_t.append(stop_ps)
    corners_v.append(0.0)
    t = np.arange(stop_ps + 1.0)
    return t * PS, np.interp(t, corners_t, corners_v)


@pytest.mark.parametrize("widths_ps", [(100, 150), (150, 100)])
def test_last_pulse_takes_the_last(widths_ps):
    t, v = pulse_train([1000, 5000], widths_ps)
    start, width = measure.last_pulse(t, v, 0.35)
    assert start == pytest.approx(5000 * PS, abs=0.01 * PS)
    assert width == pytest.approx(widths_ps[1] * PS, abs=0.01 * PS)


def test_last_pulse_low():
    t, v = pulse_train([1000, 5000], [97, 148])
    start, width = measure.last_pulse(t, 0.7 - v, 0.35, "low")
    assert start == pytest.approx(5000 * PS, abs=0.01 * PS)
    assert width == pytest.approx(148 * PS, abs=0.01 * PS)


def test_last_pulse_low_of_a_high_train_is_the_gap():
    # cut inside the third pulse, so the gaps before it are whole low pulses
    t, v = pulse_train([500, 3000, 4000], [2000, 300, 2000])
    t, v = t[:5001], v[:5001]
    start, width = measure.last_pulse(t, v, 0.35, "low")
    assert start == pytest.approx(3300 * PS, abs=0.01 * PS)
    assert width == pytest.approx(700 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("case", ["flat", "unfinished", "polarity", "nan", "length"])
def test_last_pulse_bad_input(case):
    t, v = pulse_train([1000, 5000], [100, 150])
    polarity = "high"
    if case == "flat":
        v = np.zeros(t.size)
    elif case == "unfinished":
        t, v = t[:5101], v[:5101]
    elif case == "polarity":
        polarity = "rise"
    elif case == "nan":
        v[5030] = np.nan
    else:
        v = v[:-1]
    with pytest.raises(ValueError):
        measure.last_pulse(t, v, 0.35, polarity)


# ---- divide_counts ---------------------------------------------------------

T_CLK = T_REF / 16


@pytest.mark.parametrize("ratio", [16, 8, 15])
def test_divide_counts_by_ratio(ratio):
    source = np.arange(200) * T_CLK
    out = np.arange(1, 12) * ratio * T_CLK + 30 * PS
    assert measure.divide_counts(source, out) == [ratio] * 9


def test_divide_counts_skip_the_first_period():
    # a partial count of 5 from the operating point, then 16 each
    source = np.arange(100) * T_CLK
    out = (np.cumsum([3, 5, 16, 16, 16]) * T_CLK) + 30 * PS
    assert measure.divide_counts(source, out) == [16, 16, 16]


@pytest.mark.parametrize("periods", [(16, 15, 17), (16, 17, 15)])
def test_divide_counts_keep_their_order(periods):
    source = np.arange(100) * T_CLK
    out = (np.cumsum((2,) + periods) * T_CLK) + 30 * PS
    assert measure.divide_counts(source, out) == list(periods[1:])


@pytest.mark.parametrize("case", ["few_out", "late_source", "nan", "backwards", "no_source"])
def test_divide_counts_bad_input(case):
    source = np.arange(200) * T_CLK
    out = np.arange(1, 8) * 16 * T_CLK
    if case == "few_out":
        out = out[:3]
    elif case == "late_source":
        source = source[source > out[2]]
    elif case == "nan":
        source[7] = np.nan
    elif case == "backwards":
        out = out[::-1]
    else:
        source = []
    with pytest.raises(ValueError):
        measure.divide_counts(source, out)


# ---- edge_delay ------------------------------------------------------------

def test_edge_delay_of_lagging_edges():
    trigger = np.arange(10) * T_RING
    assert measure.edge_delay(trigger, trigger + 27 * PS) == pytest.approx(27 * PS, abs=1e-6 * PS)


def test_edge_delay_from_the_previous_trigger():
    # an edge 20 ps ahead of a trigger is 230 ps after the one before, and the swapped call gives 20 ps
    trigger = np.arange(10) * T_RING
    edges = trigger[1:] - 20 * PS
    assert measure.edge_delay(trigger, edges) == pytest.approx(230 * PS, abs=1e-6 * PS)
    assert measure.edge_delay(edges, trigger[1:]) == pytest.approx(20 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("delays_ps", [(20, 40), (40, 20)])
def test_edge_delay_mean_of_unequal_delays(delays_ps):
    trigger = np.arange(10) * T_RING
    edges = trigger + np.resize(delays_ps, 10) * PS
    assert measure.edge_delay(trigger, edges) == pytest.approx(30 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("case", ["early_edge", "no_edges", "no_trigger", "nan", "backwards"])
def test_edge_delay_bad_input(case):
    trigger = np.arange(10) * T_RING + 10 * PS
    edges = trigger + 27 * PS
    if case == "early_edge":
        edges = edges - 50 * PS
    elif case == "no_edges":
        edges = []
    elif case == "no_trigger":
        trigger = []
    elif case == "nan":
        trigger[4] = np.nan
    else:
        edges = edges[::-1]
    with pytest.raises(ValueError):
        measure.edge_delay(trigger, edges)


# ---- duty_cycle ------------------------------------------------------------

def test_duty_cycle_of_a_clock():
    rise = np.arange(8) * T_RING + 5 * PS
    fall = rise + 75 * PS
    assert measure.duty_cycle(rise, fall, T_RING) == pytest.approx(0.3)
    assert measure.duty_cycle(fall, rise[1:], T_RING) == pytest.approx(0.7)


def test_duty_cycle_without_the_last_fall():
    rise = np.arange(8) * T_RING + 5 * PS
    fall = rise[:-1] + 125 * PS
    assert measure.duty_cycle(rise, fall, T_RING) == pytest.approx(0.5)


@pytest.mark.parametrize("highs_ps", [(75, 125), (125, 75)])
def test_duty_cycle_mean_of_unequal_pulses(highs_ps):
    rise = np.arange(9) * T_RING
    fall = rise + np.resize(highs_ps, 9) * PS
    assert measure.duty_cycle(rise, fall, T_RING) == pytest.approx(0.4)


@pytest.mark.parametrize("case", ["missing_fall", "unfinished", "one_rise", "period", "nan"])
def test_duty_cycle_bad_input(case):
    rise = np.arange(8) * T_RING
    fall = rise + 100 * PS
    period = T_RING
    if case == "missing_fall":
        fall = np.delete(fall, 3)
    elif case == "unfinished":
        fall = fall[:-2]
    elif case == "one_rise":
        rise = rise[:1]
    elif case == "period":
        period = 0.0
    else:
        fall[2] = np.nan
    with pytest.raises(ValueError):
        measure.duty_cycle(rise, fall, period)


# ---- Lock plot -------------------------------------------------------------

def plot(*arguments):
    script = Path(__file__).resolve().parents[1] / "scripts" / "plot_lock.py"
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("case", ["measure_lock.csv", "measure_lock_no_vctrl.csv"])
def test_plot_lock_writes_small_png(cases, tmp_path, case):
    image = tmp_path / "lock.png"
    done = plot(cases / case, image, "--run", "test run, loop bench, tt")
    assert done.returncode == 0, done.stderr
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert image.stat().st_size < 100_000


@pytest.mark.parametrize("case", ["measure_missing.csv", "measure_lock_garbled.csv", "measure_wrdata_empty.txt"])
def test_plot_lock_bad_csv(cases, tmp_path, case):
    image = tmp_path / "lock.png"
    done = plot(cases / case, image, "--run", "bad input")
    assert done.returncode != 0
    assert not image.exists()
