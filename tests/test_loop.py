# ----------------------------------------------------------------------------
# test_loop.py  tests of the phase-domain loop model
# ----------------------------------------------------------------------------

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from model import loop

ROOT = loop.Path(loop.__file__).resolve().parents[1]
PERIOD = 4e-9


def linear(cases, **changes):
    params = json.loads((cases / "plant_linear.json").read_text())
    params.update(changes)
    return params


def narrow(cases, zeta_scale=1.0):
    """A loop a hundred times narrower than the reference, with its C2 pole far above it."""
    return linear(cases, icp1_a=2.9e-8, icp2_a=4.6e-6 * zeta_scale)


def textbook_bandwidth(omega_n, zeta):
    a = 1 + 2 * zeta**2
    return omega_n * math.sqrt(a + math.sqrt(a**2 + 1)) / (2 * math.pi)


# ---- Loop equations --------------------------------------------------------

def test_equations_at_typical_figures(cases):
    f = loop.continuous_figures(loop.check_params(linear(cases)), 3)
    assert f["kv"] == pytest.approx(34.4e9, rel=1e-6)
    assert f["omega_n"] == pytest.approx(math.sqrt(2.9e-6 * 34.4e9 / (16 * 5e-12)), rel=1e-9)
    assert f["r_eff"] == pytest.approx((46 / 2.9) * (13.7 / 34.4) / 0.56e-3, rel=1e-9)
    assert f["zeta"] == pytest.approx(0.9959, abs=1e-3)
    assert f["f_p3"] == pytest.approx(0.56e-3 / (2 * math.pi * 0.5e-12), rel=1e-9)


def test_continuous_bandwidth_is_textbook_without_c2_pole(cases):
    # C2 a thousand times smaller puts its pole at 178 GHz
    params = loop.check_params(linear(cases, c2_f=0.5e-15))
    f = loop.band_figures(params, 3)
    assert f["bw_continuous"] == pytest.approx(textbook_bandwidth(f["omega_n"], f["zeta"]), rel=1e-4)


def test_second_order_peak_and_its_inverse():
    # 2.1 dB of peaking at zeta 0.707 and 1.25 dB at 1.0
    assert 20 * math.log10(loop.second_order_peak(1 / math.sqrt(2))) == pytest.approx(2.08, abs=0.01)
    assert 20 * math.log10(loop.second_order_peak(1.0)) == pytest.approx(1.25, abs=0.01)
    for zeta in (0.4, 0.7, 1.3, 3.0):
        assert loop.equivalent_damping(loop.second_order_peak(zeta)) == pytest.approx(zeta, rel=1e-6)


def test_double_proportional_pump_doubles_zeta(cases):
    single = loop.continuous_figures(loop.check_params(linear(cases)), 3)
    double = loop.continuous_figures(loop.check_params(linear(cases, icp2_a=92e-6)), 3)
    assert double["zeta"] / single["zeta"] == pytest.approx(2.0, rel=1e-9)
    assert double["omega_n"] == pytest.approx(single["omega_n"], rel=1e-9)

    # the per-cycle damping follows in a narrow loop
    single = loop.band_figures(loop.check_params(narrow(cases)), 3)
    double = loop.band_figures(loop.check_params(narrow(cases, 2.0)), 3)
    assert double["zeta_eq"] / single["zeta_eq"] == pytest.approx(2.0, rel=0.03)


# ---- Per-cycle model -------------------------------------------------------

def test_narrow_per_cycle_loop_matches_continuous(cases):
    f = loop.band_figures(loop.check_params(narrow(cases)), 3)
    assert f["bw"] == pytest.approx(f["bw_continuous"], rel=0.02)
    assert f["zeta_eq"] == pytest.approx(f["zeta"], rel=0.02)


def test_closed_loop_low_and_high_pass(cases):
    params = loop.check_params(narrow(cases))
    frequencies = [1e4, 20e6]
    for form in ("cycle", "continuous"):
        low, high = loop.closed_loop(params, 3, frequencies, form)
        assert low[0] == pytest.approx(1.0, abs=1e-3) and high[0] < 0.01
        assert low[1] < 0.1 and high[1] == pytest.approx(1.0, abs=0.05)
    with pytest.raises(ValueError):
        loop.closed_loop(params, 3, [200e6])
    with pytest.raises(ValueError):
        loop.closed_loop(params, 3, [1e6], form="laplace")


def test_high_pass_falls_with_square_of_frequency(cases):
    # a type-II loop; a stray half-period delay would leave it falling with f alone
    params = loop.check_params(linear(cases))
    _, high = loop.closed_loop(params, 3, [1e4, 1e5])
    _, continuous = loop.closed_loop(params, 3, [1e4, 1e5], form="continuous")
    assert high[0] / high[1] == pytest.approx(0.01, rel=0.01)
    assert high[0] == pytest.approx(continuous[0], rel=0.05)


def test_step_response_is_textbook_in_narrow_loop(cases):
    # Zeta near 0.5 rings, so a sign or factor-of-two slip shows at once. An
    # early feedback edge is read before any pump acts, so the step is exact.
    params = loop.check_params(narrow(cases, 0.5))
    f = loop.continuous_figures(params, 3)
    step = -100e-12
    errors, _ = loop.trajectory(params, 3, step, 1200)
    t = np.arange(errors.size) * PERIOD
    omega_d = f["omega_n"] * math.sqrt(1 - f["zeta"]**2)
    decay = f["zeta"] * f["omega_n"]
    expected = step * np.exp(-decay * t) * (np.cos(omega_d * t) - decay / omega_d * np.sin(omega_d * t))
    assert errors[0] == pytest.approx(step, abs=1e-15)
    assert np.max(np.abs(errors - expected)) < 0.02 * abs(step)


def test_step_response_settles_both_ways(cases):
    params = loop.check_params(linear(cases))
    for step in (250e-12, -250e-12):
        errors, vctrl = loop.trajectory(params, 3, step, 150)
        # a late edge is read after the UP kick has pulled it in by a few ps
        assert errors[0] == pytest.approx(step, abs=1e-15 if step < 0 else 10e-12)
        assert abs(errors[-1]) < 1e-13
        # a late feedback edge (positive step) speeds the ring, so vctrl dips
        assert np.sign(vctrl[1] - vctrl[0]) == -np.sign(step)


def test_worst_band_is_found_in_either_order(cases):
    params = linear(cases)
    for band in range(8):
        params["kp_hz_per_v"][str(band)] = -(9e9 + 1e9 * band)
    forward = loop.figures(params)
    reverse = json.loads(json.dumps(params))
    for band in range(8):
        reverse["bands"][str(band)] = params["bands"][str(7 - band)]
        reverse["kp_hz_per_v"][str(band)] = params["kp_hz_per_v"][str(7 - band)]
    backward = loop.figures(reverse)
    for name in ("bw_min_mhz", "bw_max_mhz", "zeta_min"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)
    assert forward["bw_min_mhz"] < forward["bw_max_mhz"]
    assert forward["zeta_min"] == pytest.approx(forward["bands"][0]["zeta_eq"], rel=1e-9)
    assert backward["zeta_min"] == pytest.approx(backward["bands"][7]["zeta_eq"], rel=1e-9)


def test_band_outside_its_points_cannot_lock(cases):
    params = linear(cases)
    params["bands"]["0"]["f_hz"] = [9e9, 8e9, 7e9]
    result = loop.figures(params)
    assert 0 not in result["bands"] and len(result["bands"]) == 7


# ---- Comparison ------------------------------------------------------------

def test_model_against_itself_and_a_wider_loop(cases, tmp_path):
    params = loop.check_params(linear(cases))
    errors, levels = loop.trajectory(params, 3, 250e-12, 80)
    percent, _, step, offset, _, _ = loop.compare(errors, levels, params, 3)
    # vctrl has not quite reached its lock point after 80 cycles, which the
    # comparison reads as a frequency step of a few microvolts
    assert percent == pytest.approx(0.0, abs=0.05)
    assert step == pytest.approx(250e-12, abs=1e-13)
    assert offset == pytest.approx(0.0, abs=2e-6)
    other = loop.check_params(linear(cases, icp2_a=23e-6))
    assert loop.compare(errors, levels, other, 3)[0] > 10


def test_frequency_step_is_taken_from_the_transistor_vctrl(cases):
    # a ring 0.5 % slow before the enable, as the loop bench can leave it
    params = loop.check_params(linear(cases))
    offset = 0.005 * 4.0e9 / 34.4e9
    errors, levels = loop.trajectory(params, 3, -200e-12, 150, offset)
    assert errors[-1] == pytest.approx(0.0, abs=1e-13)
    percent, _, step, found, _, _ = loop.compare(errors, levels, params, 3)
    assert found == pytest.approx(offset, rel=1e-4)
    assert step == pytest.approx(-200e-12, abs=1e-15)
    assert percent == pytest.approx(0.0, abs=0.01)
    plain, _ = loop.trajectory(params, 3, -200e-12, 150)
    assert np.max(np.abs(plain - errors)) > 20e-12

    # the same step from the feedback period before the enable
    percent, _, _, found, _, _ = loop.compare(errors, levels, params, 3, feedback_period=16 / 3.98e9)
    assert found == pytest.approx(offset, rel=1e-6)
    assert percent == pytest.approx(0.0, abs=1e-6)


def test_compare_command_line(cases, tmp_path):
    path = tmp_path / "tran.csv"
    result = run("step", cases / "plant_linear.json", "250", "80", path)
    assert result.returncode == 0, result.stderr
    result = run("compare", path, cases / "plant_linear.json", "--band", "3")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("model_err_pct = ")[1].split()[0]) < 0.01


@pytest.mark.parametrize("name", ["loop_tran_garbled.csv", "loop_tran_gap.csv", "loop_tran_short.csv",
                                  "loop_tran_columns.csv", "absent.csv"])
def test_bad_transistor_csv_fails(cases, name):
    result = run("compare", cases / name, cases / "plant_linear.json")
    assert result.returncode != 0
    assert "loop.py:" in result.stderr


def test_missing_or_garbled_params_fail(cases, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((cases / "plant_linear.json").read_text()[:300])
    missing = tmp_path / "missing.json"
    params = linear(cases)
    del params["gmb_s"]
    missing.write_text(json.dumps(params))
    for path in (garbled, missing, tmp_path / "absent.json"):
        result = run("figures", path)
        assert result.returncode != 0 and "loop.py:" in result.stderr


def one_band(cases, band=3, **changes):
    """The linear set cut down to one band, as a comparison at one lock point measures it."""
    params = linear(cases, **changes)
    params["bands"] = {str(band): params["bands"][str(band)]}
    params["kp_hz_per_v"] = {str(band): params["kp_hz_per_v"][str(band)]}
    del params["startup_s"]
    return params


def test_step_difference_known_answers(cases):
    errors, _ = loop.trajectory(loop.check_params(linear(cases)), 3, 250e-12, 80)
    assert abs(errors[-loop.TAIL:].mean()) < 0.2e-12
    assert loop.step_difference(errors, errors) == (0.0, 0)
    # a model 1.2 times the transistor misses it by a fifth of the step, at the step
    percent, worst = loop.step_difference(errors, 1.2 * errors)
    assert percent == pytest.approx(20.0, abs=0.05) and worst == 0
    # the other way round the step is the larger one
    percent, worst = loop.step_difference(1.2 * errors, errors)
    assert percent == pytest.approx(100 * 0.2 / 1.2, abs=0.05) and worst == 0
    for bad in (errors[:-1], errors[:15], np.where(np.arange(80) == 4, np.nan, errors)):
        with pytest.raises(ValueError):
            loop.step_difference(bad, bad if bad.size != 79 else errors)


@pytest.mark.parametrize("sign", [1, -1])
def test_compare_finds_a_bump_of_a_fifth_of_the_step(cases, sign):
    params = loop.check_params(linear(cases))
    errors, levels = loop.trajectory(params, 3, 250e-12, 80)
    bumped = errors.copy()
    bumped[5] += sign * 0.2 * errors[0]
    percent, worst, _, _, _, _ = loop.compare(bumped, levels, params, 3)
    assert percent == pytest.approx(20.0, abs=0.05) and worst == 5


def test_one_band_set_serves_a_comparison_only(cases):
    single = one_band(cases)
    checked = loop.check_params(single, 3)
    assert list(checked["bands"]) == ["3"] and "startup_s" not in checked
    for band in (None, 2):
        with pytest.raises(ValueError, match="band|startup_s"):
            loop.check_params(single, band)
    with pytest.raises(ValueError, match="startup_s"):
        loop.check_params(linear(cases, startup_s=None))
    with pytest.raises(ValueError):
        loop.figures(single)
    with pytest.raises(ValueError, match="band 2"):
        loop.CycleLoop(single, 3, alone=True).set_band(2)

    # the same trajectory and comparison as the full set
    full = loop.check_params(linear(cases))
    errors, levels = loop.trajectory(full, 3, 250e-12, 80)
    assert np.array_equal(loop.trajectory(single, 3, 250e-12, 80)[0], errors)
    assert loop.compare(errors, levels, single, 3)[0] == pytest.approx(0.0, abs=0.05)


def test_one_band_set_on_the_command_line(cases, tmp_path):
    single = tmp_path / "single.json"
    single.write_text(json.dumps(one_band(cases)))
    path = tmp_path / "tran.csv"
    assert run("step", cases / "plant_linear.json", "250", "80", path).returncode == 0
    result = run("compare", path, single, "--fb-period", "4e-9", "--out", tmp_path / "model.csv")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("model_err_pct = ")[1].split()[0]) < 0.05
    assert (tmp_path / "model.csv").read_text().startswith("time_ns,phase_error_ps,vctrl_v")

    # another band, a full command, a garbled set or one without lock_band fail
    assert run("compare", path, single, "--band", "2").returncode != 0
    assert run("figures", single).returncode != 0
    garbled = tmp_path / "garbled.json"
    garbled.write_text(single.read_text()[:200])
    nameless = tmp_path / "nameless.json"
    nameless.write_text(json.dumps({key: value for key, value in one_band(cases).items() if key != "lock_band"}))
    for params in (garbled, nameless, tmp_path / "absent.json"):
        result = run("compare", path, params)
        assert result.returncode != 0 and "loop.py:" in result.stderr


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), *map(str, arguments)],
                          capture_output=True, text=True)


# ---- Detector and pumps ----------------------------------------------------

def pumping_loop(cases, **changes):
    """A running loop with the detector on, the reference edge due at time 0."""
    core = loop.CycleLoop(linear(cases, **changes), 3)
    core.vctrl = 0.44
    core.ring_on = True
    core.set_bias(True)
    core.set_detector(True)
    core.time = -1e-9
    return core


def test_pulse_is_error_plus_detector_delay(cases):
    # UP 3 uA for 200 ps plus the 97 ps delay, DN 2 uA for the delay alone
    curve = {"vctrl_v": [0.3, 0.6], "up_a": [3e-6, 3e-6], "dn_a": [2e-6, 2e-6]}
    core = pumping_loop(cases, icp1_curve=curve)
    core.ring_on = False
    core.advance(0.0)
    core.advance(200e-12)
    assert core.up and not core.down
    # the ring is stopped, so the feedback edge is placed by hand
    core._feedback_edge([])
    core.advance(1e-9)
    assert not core.up and not core.down
    expected = 0.44 - (3e-6 * (200e-12 + 97e-12) - 2e-6 * 97e-12) / 5e-12
    assert core.vctrl == pytest.approx(expected, abs=1e-9)


def test_kick_limit_bounds_the_proportional_pulse(cases):
    # UP reaches the pumps 50 ps after the reference edge
    tau2 = 0.5e-12 / 0.56e-3
    held = 46e-6 / 0.56e-3
    on = 1e-9 - 50e-12
    for limit, expected in ((None, -held * (1 - math.exp(-on / tau2))),
                            (100e-12, -held * (1 - math.exp(-100e-12 / tau2)) * math.exp(-(on - 100e-12) / tau2))):
        changes = {"detector_delay_s": 50e-12}
        if limit is not None:
            changes["kick_limit_s"] = limit
        core = pumping_loop(cases, **changes)
        core.ring_on = False
        core.advance(0.0)
        core.advance(1e-9)
        assert core.pumping["up"]
        assert core.offset == pytest.approx(expected, rel=1e-9)


def test_absent_kick_limit_means_no_clip(cases):
    # a 1.5 ns step holds UP far longer than a 200 ps one-shot
    params = loop.check_params(linear(cases))
    free, _ = loop.trajectory(params, 3, 1.5e-9, 40)
    endless, _ = loop.trajectory(linear(cases, kick_limit_s=1.0), 3, 1.5e-9, 40)
    clipped, _ = loop.trajectory(linear(cases, kick_limit_s=200e-12), 3, 1.5e-9, 40)
    assert np.array_equal(free, endless)
    # the clipped proportional path corrects less in the first cycle, so the error falls slower
    assert clipped[1] > free[1] + 50e-12
    # a small step keeps every pulse inside the limit
    small, _ = loop.trajectory(params, 3, 50e-12, 40)
    assert np.array_equal(small, loop.trajectory(linear(cases, kick_limit_s=200e-12), 3, 50e-12, 40)[0])
    # the former plants carry no limit and still load; those of make plant carry the model bench's
    assert "kick_limit_s" not in loop.read_params(cases / "ring_fit_plant.json")
    for corner in ("tt", "ss", "ff"):
        assert "kick_limit_s" not in loop.read_params(cases / f"plant_{corner}.json")
        assert loop.read_params(cases / f"plant_cells_{corner}.json")["kick_limit_s"] > 100e-12
    with pytest.raises(ValueError, match="kick_limit_s"):
        loop.check_params(linear(cases, kick_limit_s=0.0))


def test_pumps_follow_detector_after_its_delay(cases):
    core = pumping_loop(cases, detector_delay_s=70e-12, reset_pulse_s=100e-12)
    core.ring_on = False
    core.advance(0.0)
    core.advance(69e-12)
    assert core.up and not core.pumping["up"] and core.vctrl == 0.44
    core.advance(300e-12)
    core._feedback_edge([])
    core.advance(1e-9)
    # UP reaches the pumps from 70 ps to 470 ps, DN from 370 ps to 470 ps
    expected = 0.44 - 2.9e-6 * 300e-12 / 5e-12
    assert core.vctrl == pytest.approx(expected, abs=1e-9)
    assert not any(core.pumping.values()) and not core.transitions


def test_proportional_pump_and_buffer_curves_at_the_lock_point(cases):
    base = loop.continuous_figures(loop.check_params(linear(cases)), 3)
    # doubled at the band-3 lock point (0.44 V) only
    icp2 = {"vctrl_v": [0.40, 0.44, 0.48], "up_a": [46e-6, 92e-6, 46e-6], "dn_a": [46e-6, 92e-6, 46e-6]}
    gmb = {"vctrl_v": [0.40, 0.44, 0.48], "gmb_s": [0.56e-3, 1.12e-3, 0.56e-3]}
    pumped = loop.continuous_figures(loop.check_params(linear(cases, icp2_curve=icp2)), 3)
    buffered = loop.continuous_figures(loop.check_params(linear(cases, gmb_curve=gmb)), 3)
    assert pumped["zeta"] == pytest.approx(2 * base["zeta"], rel=1e-9)
    assert buffered["zeta"] == pytest.approx(base["zeta"] / 2, rel=1e-9)
    assert buffered["f_p3"] == pytest.approx(2 * base["f_p3"], rel=1e-9)
    with pytest.raises(ValueError, match="gmb_curve"):
        loop.check_params(linear(cases, gmb_curve={"vctrl_v": [0.4, 0.5], "gmb_s": [1e-3]}))


# ---- Three short runs --------------------------------------------------------

STEP = 40e-12


def three_runs(params, cycles=11, static=0.0, drift=0.0):
    """Model runs with a step of each sign and none, each carrying a static error and a drift
    a cycle that the model lacks."""
    common = static + drift * np.arange(cycles)
    return [loop.trajectory(params, 3, step, cycles)[0] + common for step in (STEP, -STEP, 0.0)]


def test_three_runs_against_the_model(cases):
    params = loop.check_params(linear(cases))
    percent, signs = loop.three_run_compare(*three_runs(params), params, 3, 16 / 4e9)
    assert percent == pytest.approx(0.0, abs=0.01)
    assert signs["plus"]["step"] == pytest.approx(STEP, abs=1e-15)
    assert signs["minus"]["step"] == pytest.approx(-STEP, abs=1e-15)

    # a tenth of the response off at cycle 4 of the plus run reads as 25 % of its first difference
    plus, minus, zero = three_runs(params)
    first = plus[0] - zero[0]
    plus[4] += 0.25 * first
    percent, signs = loop.three_run_compare(plus, minus, zero, params, 3, 16 / 4e9)
    assert percent == pytest.approx(25.0, abs=0.01)
    assert signs["plus"]["worst"] == 4 and signs["minus"]["percent"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("static_ps, drift_ps", [(6.0, 0.0), (-6.0, 0.0), (3.0, -1.5)])
def test_static_error_and_drift_of_the_runs_cancel(cases, static_ps, drift_ps):
    params = loop.check_params(linear(cases))
    runs = three_runs(params, static=static_ps * 1e-12, drift=drift_ps * 1e-12)
    percent, _ = loop.three_run_compare(*runs, params, 3, 16 / 4e9)
    assert percent == pytest.approx(0.0, abs=0.01)
    # left in one signed run alone, the static error shows as over a tenth of the step
    plain = three_runs(params)
    percent, _ = loop.three_run_compare(runs[0], plain[1], plain[2], params, 3, 16 / 4e9)
    assert percent > 10


@pytest.mark.parametrize("bad", ["plus", "minus"])
def test_loop_that_answers_the_signs_differently_fails(cases, bad):
    # The same 12 ps added from cycle 3 on to one signed run's response: half the
    # difference of the signed runs would still read as a fair match, each sign does not.
    params = loop.check_params(linear(cases))
    runs = three_runs(params)
    index = loop.SIGNS.index(bad)
    runs[index] = runs[index] + np.where(np.arange(11) >= 3, 12e-12, 0.0)
    percent, signs = loop.three_run_compare(*runs, params, 3, 16 / 4e9)
    assert percent == pytest.approx(30.0, abs=0.5) and percent > 20
    assert signs[bad]["percent"] == percent and signs[bad]["worst"] >= 3
    other = "minus" if bad == "plus" else "plus"
    assert signs[other]["percent"] == pytest.approx(0.0, abs=0.01)
    half = 0.5 * (runs[0] - runs[1])
    model = 0.5 * (loop.trajectory(params, 3, STEP, 11)[0] - loop.trajectory(params, 3, -STEP, 11)[0])
    assert loop.short_difference(half, model)[0] < 20


def test_three_runs_bad_input(cases):
    params = loop.check_params(linear(cases))
    plus, minus, zero = three_runs(params)
    for runs in ((plus[:-1], minus, zero), (plus, minus, zero[:9]), (plus[:9], minus[:9], zero[:9]),
                 (np.where(np.arange(11) == 5, np.nan, plus), minus, zero),
                 (minus, plus, zero), (plus, plus, zero), (zero, minus, zero)):
        with pytest.raises(ValueError):
            loop.three_run_compare(*runs, params, 3, 16 / 4e9)
    with pytest.raises(ValueError):
        loop.three_run_compare(plus, minus, zero, params, 3, -4e-9)


def test_short_difference_bad_input():
    with pytest.raises(ValueError):
        loop.short_difference(np.ones(9), np.ones(9))
    with pytest.raises(ValueError):
        loop.short_difference(np.ones(11), np.ones(10))
    with pytest.raises(ValueError):
        loop.short_difference(np.zeros(11), np.ones(11))


def test_one_shot_margin(cases):
    params = loop.check_params(linear(cases, kick_limit_s=165e-12, reset_pulse_s=60e-12))
    assert loop.one_shot_margin(params, -40e-12) == pytest.approx(65e-12)
    assert loop.one_shot_margin(params, 120e-12) == pytest.approx(-15e-12)
    assert loop.one_shot_margin(loop.check_params(linear(cases)), 40e-12) is None


def write_runs(tmp_path, runs, names=("plus", "minus", "zero")):
    paths = []
    for name, errors in zip(names, runs):
        path = tmp_path / f"{name}.csv"
        lines = ["time_ns,phase_error_ps,vctrl_v"]
        lines += [f"{k * 4 + 14.5:.4f},{error * 1e12:.3f},0.40000" for k, error in enumerate(errors)]
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def test_three_runs_command_line(cases, tmp_path):
    params = loop.check_params(linear(cases))
    paths = write_runs(tmp_path, three_runs(params, static=2e-12))
    out = tmp_path / "model.csv"
    result = run("three", *paths, cases / "plant_linear.json", "--band", "3", "--fb-period", "4e-9", "--out", out)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("model_err_pct = ")[1].split()[0]) < 0.05
    assert "model_err_plus_pct" in result.stdout and "model_err_minus_pct" in result.stdout
    assert out.read_text().startswith("cycle,plus_ps,model_plus_ps,minus_ps,model_minus_ps")

    # a garbled, missing, short or shifted run fails
    for bad in (cases / "loop_tran_garbled.csv", cases / "loop_tran_gap.csv", tmp_path / "absent.csv"):
        assert run("three", paths[0], paths[1], bad, cases / "plant_linear.json", "--band", "3").returncode != 0
    short = write_runs(tmp_path, [errors[:9] for errors in three_runs(params)], ("a", "b", "c"))
    assert run("three", *short, cases / "plant_linear.json", "--band", "3").returncode != 0
    shifted = tmp_path / "shifted.csv"
    text = paths[2].read_text().splitlines()
    shifted.write_text("\n".join([text[0]] + [line.replace(line.split(",")[0], f"{float(line.split(',')[0]) + 4:.4f}", 1)
                                               for line in text[1:]]) + "\n")
    assert run("three", paths[0], paths[1], shifted, cases / "plant_linear.json", "--band", "3").returncode != 0
    assert run("three", *paths, cases / "plant_linear.json", "--settled-ps", "0").returncode != 0
