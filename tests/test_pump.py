# ----------------------------------------------------------------------------
# test_pump.py  checks of the charge pump figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from model import pump


def test_mismatch_sign_and_size():
    assert pump.mismatch([-1.1e-6], [1.0e-6])[0] == pytest.approx(0.1 / 1.05)
    assert pump.mismatch([-1.0e-6], [1.1e-6])[0] == pytest.approx(-0.1 / 1.05)


def test_mismatch_zero_current_fails():
    with pytest.raises(ValueError):
        pump.mismatch([0.0], [0.0])


def test_match_window_picks_widest_span():
    volts = np.arange(0.1, 0.56, 0.05)
    ratio = np.array([0.3, 0.05, 0.2, 0.01, 0.02, 0.05, 0.09, 0.3, 0.0, 0.5])
    assert pump.match_window(volts, ratio) == pytest.approx((0.25, 0.40))
    assert pump.match_window(volts, -ratio) == pytest.approx((0.25, 0.40))


def test_match_window_without_match_fails():
    with pytest.raises(ValueError):
        pump.match_window([0.1, 0.2], [0.5, -0.5])


def test_charge_of_a_pulse():
    t = np.linspace(0, 4e-9, 4001)
    current = np.where((t >= 1e-9) & (t < 1.04e-9), 5e-6, 0.0)
    assert pump.charge(t, current, 0, 4e-9) == pytest.approx(0.2e-15, rel=0.03)
    assert pump.charge(t, -current, 0, 4e-9) == pytest.approx(-0.2e-15, rel=0.03)


def test_charge_outside_waveform_fails():
    with pytest.raises(ValueError):
        pump.charge([0, 1e-9], [0, 0], 0, 2e-9)


def test_floor_voltage():
    volts = np.linspace(0, 0.5, 11)
    up = -np.clip(volts - 0.1, 0, None) * 1e-5
    assert pump.floor_voltage(volts, up, fraction=0.1) == pytest.approx(0.15)


def test_read_table_rejects_bad_input(tmp_path):
    with pytest.raises(ValueError):
        pump.read_table(tmp_path / "missing.txt", 4)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        pump.read_table(empty, 4)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n")
    with pytest.raises(ValueError):
        pump.read_table(short, 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 x\n")
    with pytest.raises(ValueError):
        pump.read_table(garbled, 4)
