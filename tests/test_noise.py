# ----------------------------------------------------------------------------
# test_noise.py  checks of the ISF and phase noise estimate
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import noise

F0 = 4e9
Q_MAX = 2.5e-15


# ---- synthetic kicked ring --------------------------------------------------------

def true_gamma(phase):
    return 0.1 + 0.6 * np.sin(phase) - 0.2 * np.cos(2 * phase)


def kicked_pair(gamma, charge=1e-16, kicks=24, spacing=1.5, period=1 / F0, drift=0.0):
    """Reference and kicked sine pairs whose phase steps by gamma(x) * q / q_max at each kick.

    drift rad is the kicked copy's start-up offset, gone by 0.4 ns.
    """
    first = 1e-9
    times = first + (np.arange(kicks) * spacing + np.arange(kicks) / kicks) * period
    t = np.arange(0, times[-1] + 2 * period, period / 200)
    phases = 2 * math.pi * ((times / period) % 1.0)
    steps = gamma(phases) * charge / Q_MAX
    shift = drift * np.clip(1 - t / 0.4e-9, 0, None)
    for time, step in zip(times, steps):
        shift += np.where(t >= time, step, 0.0)
    reference = np.sin(2 * math.pi * t / period)
    kicked = np.sin(2 * math.pi * t / period + shift)
    charges = np.full(kicks, charge)
    return t, reference, kicked, times, charges, phases


def test_isf_recovers_gamma_and_its_sign():
    t, reference, kicked, times, charges, phases = kicked_pair(true_gamma)
    found, gammas, steps, spreads = noise.isf(t, reference, kicked, reference, times, charges, Q_MAX)
    assert found == pytest.approx(phases, abs=1e-6)
    assert gammas == pytest.approx(true_gamma(phases), abs=0.01)
    assert np.all(np.sign(gammas[np.abs(gammas) > 0.05]) == np.sign(true_gamma(phases)[np.abs(gammas) > 0.05]))


def test_isf_scales_with_charge_and_flips_with_it():
    t, reference, kicked, times, charges, phases = kicked_pair(true_gamma, charge=2e-16)
    _, gammas, _, _ = noise.isf(t, reference, kicked, reference, times, charges / 2, Q_MAX)
    assert gammas == pytest.approx(2 * true_gamma(phases), abs=0.02)
    _, gammas, _, _ = noise.isf(t, reference, kicked, reference, times, -charges, Q_MAX)
    assert gammas == pytest.approx(-true_gamma(phases), abs=0.01)


def test_isf_of_a_delayed_ring_is_negative():
    t, reference, kicked, times, charges, _ = kicked_pair(lambda x: -0.5 + 0 * x)
    _, gammas, steps, _ = noise.isf(t, reference, kicked, reference, times, charges, Q_MAX)
    assert np.all(steps < 0)
    assert gammas == pytest.approx(np.full(gammas.size, -0.5), abs=0.01)


def test_start_drift_before_the_first_kick_stays_out_of_the_reading():
    t, reference, kicked, times, charges, phases = kicked_pair(true_gamma, drift=0.3)
    _, gammas, steps, spreads = noise.isf(t, reference, kicked, reference, times, charges, Q_MAX)
    assert gammas == pytest.approx(true_gamma(phases), abs=0.01)
    assert np.max(spreads) * 2 * math.pi * F0 < 0.1 * np.sqrt(np.mean(steps ** 2))


def test_a_ring_still_settling_at_the_first_kick_fails():
    t, reference, kicked, times, charges, _ = kicked_pair(true_gamma)
    # the first cycles run 5 % fast until 1.5 ns, past the first kick at 1 ns
    fast = 1 + 0.05 * np.clip(1 - t / 1.5e-9, 0, None)
    phase = 2 * math.pi * F0 * np.cumsum(fast) * (t[1] - t[0])
    with pytest.raises(ValueError, match="not settled"):
        noise.isf(t, np.sin(phase), np.sin(phase), np.sin(phase), times, charges, Q_MAX)


def test_isf_needs_kicks_and_charges():
    t, reference, kicked, times, charges, _ = kicked_pair(true_gamma)
    with pytest.raises(ValueError):
        noise.isf(t, reference, kicked, reference, times[:1], charges[:1], Q_MAX)
    with pytest.raises(ValueError):
        noise.isf(t, reference, kicked, reference, times, charges[:-1], Q_MAX)
    with pytest.raises(ValueError):
        noise.isf(t, reference, kicked, reference, times[::-1], charges, Q_MAX)


def test_fit_gives_dc_and_rms():
    phases = 2 * math.pi * np.arange(24) / 24
    coefficients = noise.fit_isf(phases, 0.1 + 0.5 * np.cos(phases))
    dc, rms = noise.isf_figures(coefficients)
    assert dc == pytest.approx(0.1)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2))
    assert noise.isf_value(coefficients, [0.0, math.pi]) == pytest.approx([0.6, -0.4])


def test_node_capacitance_from_a_step():
    t = np.linspace(0, 10e-12, 1001)
    reference = np.zeros_like(t)
    kicked = np.where(t >= 5e-12, 0.01, 0.0)
    assert noise.node_capacitance(t, kicked, reference, [5e-12], [1e-16], 3e-12) == pytest.approx(10e-15)
    with pytest.raises(ValueError):
        noise.node_capacitance(t, kicked, reference, [5e-12], [-1e-16], 3e-12)


# ---- integration ----------------------------------------------------------------------

def test_flat_spectrum_over_a_decade():
    frequencies = np.logspace(6, 7, 11)
    level = np.full(frequencies.size, 1e-10)
    expected = math.sqrt(2 * 1e-10 * 9e6) / (2 * math.pi * F0)
    assert expected == pytest.approx(1.6885e-12, rel=1e-4)
    assert noise.jitter_rms(frequencies, level, F0, 1e6, 1e7) == pytest.approx(expected, rel=1e-9)


def test_falling_spectrum_is_integrated_exactly():
    frequencies = np.logspace(4, 8, 5)
    level = 1e-6 * (1e4 / frequencies) ** 2
    assert noise.integrate(frequencies, level, 1e4, 1e8) == pytest.approx(1e-6 * 1e8 * (1e-4 - 1e-8), rel=1e-9)
    assert noise.integrate(frequencies, level, 1e5, 1e6) == pytest.approx(1e-6 * 1e8 * (1e-5 - 1e-6), rel=1e-9)


def test_integration_outside_the_spectrum_fails():
    frequencies = np.logspace(5, 8, 4)
    with pytest.raises(ValueError):
        noise.integrate(frequencies, np.ones(4), 1e4, 1e8)
    with pytest.raises(ValueError):
        noise.integrate(frequencies, [1.0, 1.0, -1.0, 1.0], 1e5, 1e8)
    with pytest.raises(ValueError):
        noise.integrate(frequencies[::-1], np.ones(4), 1e5, 1e8)


# ---- ring noise over the cycle ---------------------------------------------------------

def sample_tables(white_p, white_n, white_sum, flicker_p, flicker_n, flicker_sum, count=8):
    def table(white, flicker):
        return [{"nm": (np.array([white]), np.array([flicker]))} for _ in range(count)]
    return table(white_p, flicker_p), table(white_n, flicker_n), table(white_sum, flicker_sum)


def test_white_noise_on_one_output():
    gamma = np.full(8, 0.5)
    p, n, s = sample_tables(1e-24, 0.0, 1e-24, 0.0, 0.0, 0.0)
    rate = noise.ring_noise(gamma, -gamma, p, n, s, Q_MAX)
    assert rate[0] == pytest.approx(4 * 0.25 * 1e-24 / Q_MAX ** 2)


def test_flicker_adds_in_amplitude_with_its_sign():
    gamma = np.full(8, 0.5)
    # one device pulling the outputs apart (sum zero) is seen twice when the ISF of the outputs differ in sign
    p, n, s = sample_tables(0.0, 0.0, 0.0, 1e-24, 1e-24, 0.0)
    apart = noise.ring_noise(gamma, -gamma, p, n, s, Q_MAX)
    assert apart[0] == pytest.approx(4 * 1e-24 / Q_MAX ** 2)
    # the same device moving both outputs together cancels
    p, n, s = sample_tables(0.0, 0.0, 0.0, 1e-24, 1e-24, 4e-24)
    together = noise.ring_noise(gamma, -gamma, p, n, s, Q_MAX)
    assert together[0] == pytest.approx(0.0, abs=1e-12 * apart[0])
    # an ISF that averages to zero does not turn flicker up
    swing = 0.5 * np.cos(2 * math.pi * np.arange(8) / 8)
    p, n, s = sample_tables(0.0, 0.0, 0.0, 1e-24, 0.0, 1e-24)
    assert noise.ring_noise(swing, swing, p, n, s, Q_MAX)[0] == pytest.approx(0.0, abs=1e-12 * apart[0])


def test_stronger_output_taken_in_either_order():
    gamma = np.full(8, 0.5)
    p, n, s = sample_tables(0.0, 0.0, 0.0, 1e-24, 4e-24, 1e-24)
    first = noise.ring_noise(gamma, -gamma, p, n, s, Q_MAX)
    p, n, s = sample_tables(0.0, 0.0, 0.0, 4e-24, 1e-24, 1e-24)
    second = noise.ring_noise(-gamma, gamma, p, n, s, Q_MAX)
    assert first[0] == pytest.approx(4 * 2.25e-24 / Q_MAX ** 2)
    assert second[0] == pytest.approx(first[0])


def test_ring_noise_needs_matching_samples():
    gamma = np.full(8, 0.5)
    p, n, s = sample_tables(1e-24, 0.0, 1e-24, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        noise.ring_noise(gamma[:3], gamma[:3], p[:3], n[:3], s[:3], Q_MAX)
    with pytest.raises(ValueError):
        noise.ring_noise(gamma, gamma, p, n[:7], s, Q_MAX)


# ---- rawfiles ---------------------------------------------------------------------------

def test_device_powers_split_white_and_flicker(cases):
    frequency, powers = noise.device_powers(cases / "noise_device.txt")
    assert frequency == pytest.approx([1e4, 1e5, 1e6])
    assert set(powers) == {("xa", "nm1"), ("xb", "ntail_up")}
    white, flicker = powers[("xa", "nm1")]
    assert white == pytest.approx(np.full(3, 1e-24))
    assert flicker == pytest.approx(4e-24 * 1e4 / frequency)
    white, flicker = powers[("xb", "ntail_up")]
    assert white == pytest.approx(np.full(3, 5e-24))
    assert flicker == pytest.approx(9e-24 * 1e4 / frequency)


def test_broken_rawfiles_fail(cases, tmp_path):
    for name in ["noise_garbled.txt", "noise_wrong_plot.txt"]:
        with pytest.raises(ValueError):
            noise.device_powers(cases / name)
    with pytest.raises(ValueError):
        noise.device_powers(tmp_path / "missing.raw")


# ---- loop ----------------------------------------------------------------------------------

def test_gains_carry_their_signs(cases):
    params = noise.loop.read_params(cases / "plant_linear.json")
    gains = noise.signed_gains(params, 3)
    assert gains["kv_signed"] == pytest.approx(-34.4e9, rel=1e-3)
    assert gains["kp_signed"] == pytest.approx(-13.7e9)


def test_pump_transfer_values(cases):
    params = noise.loop.read_params(cases / "plant_linear.json")
    gains = noise.signed_gains(params, 3)
    integral, proportional = noise.pump_transfers(params, gains, [1e6])
    omega = 2 * math.pi * 1e6
    assert abs(integral[0]) == pytest.approx(2 * math.pi * gains["kv"] / (omega ** 2 * params["c1_f"]))
    assert abs(proportional[0]) == pytest.approx(
        2 * math.pi * gains["kp"] / (omega * abs(gains["gmb"] + 1j * omega * params["c2_f"])))
    assert gains["gmb"] == pytest.approx(params["gmb_s"])


def test_command_line_fails_on_a_missing_file(tmp_path):
    assert noise.main(["carrier", str(tmp_path / "missing.json")]) == 1
