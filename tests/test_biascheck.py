# ----------------------------------------------------------------------------
# test_biascheck.py  known-answer tests of the bias checks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import biascheck

GAIN = 30.0
FIRST_POLE = 10e6
SECOND_POLE = 600e6


def two_pole(frequency):
    s = 2j * math.pi * np.asarray(frequency)
    return GAIN / ((1 + s / (2 * math.pi * FIRST_POLE)) * (1 + s / (2 * math.pi * SECOND_POLE)))


def two_pole_answer():
    """Unity-gain frequency and phase margin of the two-pole loop, solved in closed form."""
    # |T| = 1 gives x^2 from (1 + x^2/p1^2)(1 + x^2/p2^2) = A^2
    a = 1 / (FIRST_POLE ** 2 * SECOND_POLE ** 2)
    b = 1 / FIRST_POLE ** 2 + 1 / SECOND_POLE ** 2
    square = (-b + math.sqrt(b * b + 4 * a * (GAIN ** 2 - 1))) / (2 * a)
    unity = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(unity / FIRST_POLE) + math.atan(unity / SECOND_POLE))
    return unity, margin


# ---- Phase margin -----------------------------------------------------------

def test_two_pole_margin():
    frequency = np.logspace(3, 11, 161)
    unity, margin = biascheck.phase_margin(frequency, two_pole(frequency))
    expected_unity, expected_margin = two_pole_answer()
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(ValueError, match="positive feedback"):
        biascheck.phase_margin(frequency, -two_pole(frequency))


def test_gain_below_one_fails():
    frequency = np.logspace(3, 11, 161)
    with pytest.raises(ValueError, match="not above 1"):
        biascheck.phase_margin(frequency, two_pole(frequency) / 100)


def test_middlebrook_recovers_loop_gain():
    # Driver: output current -G v_load - Yo v_drive; load admittance YL. The
    # true loop gain is G / (Yo + YL), which neither injection gives alone.
    frequency = np.logspace(3, 11, 161)
    s = 2j * math.pi * frequency
    output = 2e-5 + s * 5e-15
    load = s * 2e-12
    drive = two_pole(frequency) * (output + load)
    total = drive + output + load
    v_load = output / total
    v_drive = -(drive + load) / total
    i_drive = (drive + output) / total
    gain = biascheck.middlebrook(v_load, v_drive, i_drive)
    assert np.allclose(gain, two_pole(frequency), rtol=1e-9)
    assert not np.allclose(-v_drive / v_load, two_pole(frequency), rtol=0.1)


# ---- Offsets on vctrl --------------------------------------------------------

def test_worst_offset_either_order():
    vctrl = [0.34, 0.36, 0.38, 0.40]
    level = [0.343, 0.356, 0.381, 0.402]
    assert biascheck.worst_offset(vctrl, level, 0.34, 0.40) == (pytest.approx(-0.004), 0.36)
    assert biascheck.worst_offset(vctrl[::-1], level[::-1], 0.34, 0.40) == (pytest.approx(-0.004), 0.36)
    assert biascheck.worst_offset(vctrl, level, 0.37, 0.40) == (pytest.approx(0.002), 0.40)
    with pytest.raises(ValueError):
        biascheck.worst_offset(vctrl, level, 0.41, 0.45)


def test_garbled_dc_table_fails(cases):
    with pytest.raises(ValueError):
        biascheck.window_offsets(cases / "bias_dc_garbled.csv", 0.34, 0.35)


def test_worst_and_least_either_order():
    pairs = [("b0", 1.5), ("b1", -2.5), ("b2", 2.0)]
    assert biascheck.worst(pairs) == ("b1", -2.5)
    assert biascheck.worst(pairs[::-1]) == ("b1", -2.5)
    assert biascheck.least(pairs) == ("b1", -2.5)
    assert biascheck.least([("low", 72.0), ("b3", 65.0)]) == ("b3", 65.0)
    assert biascheck.least([("b3", 65.0), ("low", 72.0)]) == ("b3", 65.0)
    with pytest.raises(ValueError):
        biascheck.worst([])


# ---- Loop deck records -------------------------------------------------------

def write_loop(path_voltage, path_current, frequency):
    s = 2j * math.pi * frequency
    output = 2e-5 + s * 5e-15
    load = s * 2e-12
    drive = two_pole(frequency) * (output + load)
    total = drive + output + load
    columns = [(output / total), (-(drive + load) / total)]
    with open(path_voltage, "w") as handle:
        handle.write(" frequency real(v(vbn)) imag(v(vbn)) real(v(vbn_drive)) imag(v(vbn_drive))\n")
        for index, value in enumerate(frequency):
            handle.write(f" {value:.10e} {columns[0][index].real:.10e} {columns[0][index].imag:.10e}"
                         f" {columns[1][index].real:.10e} {columns[1][index].imag:.10e}\n")
    current = (drive + output) / total
    with open(path_current, "w") as handle:
        handle.write(" frequency real(i(vinject)) imag(i(vinject))\n")
        for index, value in enumerate(frequency):
            handle.write(f" {value:.10e} {current[index].real:.10e} {current[index].imag:.10e}\n")


def test_loop_records(tmp_path):
    frequency = np.logspace(3, 11, 161)
    write_loop(tmp_path / "v.txt", tmp_path / "i.txt", frequency)
    unity, margin, low_gain = biascheck.loop_margin(tmp_path / "v.txt", tmp_path / "i.txt")
    expected_unity, expected_margin = two_pole_answer()
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert low_gain == pytest.approx(GAIN, rel=1e-3)


def test_garbled_loop_record_fails(cases, tmp_path):
    with pytest.raises(ValueError):
        biascheck.read_columns(cases / "bias_loop_garbled.txt", 4)
    with pytest.raises(ValueError, match="no such file"):
        biascheck.read_columns(tmp_path / "missing.txt", 4)


# ---- Supply response ---------------------------------------------------------

def test_supply_response_combines_paths():
    # vdd 10, vbn 40, vbp -30 GHz/V with vbn/vdd 0.5 + 0.1j and vbp/vdd 0.6 - 0.2j:
    # in phase 10 + 20 - 18 = 12, quadrature 4 + 6 = 10 GHz/V
    slopes = {"supply": 12e9, "vbn": 40e9, "vbp": -30e9}
    response, own = biascheck.supply_response(slopes, 0.5 + 0.1j, 0.6 - 0.2j)
    assert response == pytest.approx(math.hypot(12e9, 10e9))
    assert own == pytest.approx(10e9)
    with pytest.raises(ValueError):
        biascheck.supply_response({"vdd": 1.0, "vbn": 1.0, "vbp": 1.0}, 0.5, 0.5)


def test_partials_sign_and_scale():
    slopes = biascheck.partials(0.005, [("vbp", 4.05e9, 3.95e9), ("vdd", 3.99e9, 4.01e9)])
    assert slopes["vbp"] == pytest.approx(-10e9)
    assert slopes["vdd"] == pytest.approx(2e9)
    with pytest.raises(ValueError):
        biascheck.partials(0.005, [("vbn", 0.0, 4e9)])


def fm_ring(deviation, centre=4.0e9, ripple=25e6, phase=0.7, stop=60e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    angle = 2 * math.pi * (centre * t + deviation / (2 * math.pi * ripple) * np.sin(2 * math.pi * ripple * t + phase))
    return t, 0.15 * np.sin(angle), -0.15 * np.sin(angle)


def test_frequency_deviation_of_known_fm():
    t, plus, minus = fm_ring(20e6)
    deviation, mean = biascheck.frequency_deviation(t, plus, minus, 25e6, 10e-9, 50e-9)
    assert deviation == pytest.approx(20e6, rel=0.01)
    assert mean == pytest.approx(4.0e9, rel=1e-4)
    t, plus, minus = fm_ring(0.0)
    assert biascheck.frequency_deviation(t, plus, minus, 25e6, 10e-9, 50e-9)[0] < 0.2e6


def test_short_fm_record_fails():
    t, plus, minus = fm_ring(20e6, stop=30e-9)
    with pytest.raises(ValueError, match="ripple period"):
        biascheck.frequency_deviation(t, plus, minus, 25e6, 10e-9, 50e-9)
