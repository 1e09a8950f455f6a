# ----------------------------------------------------------------------------
# test_divfigures.py  detector, divider and buffer figures on synthetic records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import divfigures

VDD = 0.7
STEP = 1e-12


def pulses(t, starts, width, rise=10e-12, low=0.0, high=VDD):
    """Trapezoid pulses of the given width (between half-level crossings) from each start."""
    level = np.zeros(t.size)
    for start in starts:
        begin = start - rise / 2
        level = np.maximum(level, np.clip((t - begin) / rise, 0, 1) * np.clip((begin + width + rise - t) / rise, 0, 1))
    return low + (high - low) * level


def write(path, columns, t):
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]), fmt="%.10e")
    return path


# ---- Detector --------------------------------------------------------------

def detector_record(path, up_width, dn_width, up_at=1.1e-9, dn_at=1.1e-9, skew=0.0):
    t = np.arange(0.0, 5e-9, STEP)
    ref = pulses(t, [1.0e-9, 5.0e-9], 2e-9)
    fb = pulses(t, [1.0e-9], 2e-9)
    up = pulses(t, [up_at], up_width)
    upb = VDD - pulses(t, [up_at + skew], up_width)
    dn = pulses(t, [dn_at], dn_width)
    dnb = VDD - pulses(t, [dn_at], dn_width)
    return write(path, [ref, fb, up, upb, dn, dnb], t)


def test_detector_widths_delay_and_skews(tmp_path):
    figures = divfigures.detector(detector_record(tmp_path / "a.txt", 140e-12, 90e-12, skew=3e-12), VDD)
    assert figures["up"] == pytest.approx(140e-12, abs=0.2e-12)
    assert figures["dn"] == pytest.approx(90e-12, abs=0.2e-12)
    assert figures["clk_to_up"] == pytest.approx(100e-12, abs=0.2e-12)
    assert figures["up_upb"] == pytest.approx(3e-12, abs=0.2e-12)
    assert figures["dn_dnb"] == pytest.approx(0.0, abs=0.2e-12)
    # UP and DN swapped give the swapped widths
    swapped = divfigures.detector(detector_record(tmp_path / "b.txt", 90e-12, 140e-12), VDD)
    assert (swapped["up"], swapped["dn"]) == pytest.approx((90e-12, 140e-12), abs=0.2e-12)


def test_detector_skew_between_up_and_dn(tmp_path):
    figures = divfigures.detector(detector_record(tmp_path / "a.txt", 100e-12, 100e-12, dn_at=1.13e-9), VDD)
    assert figures["up_dn"] == pytest.approx(30e-12, abs=0.2e-12)


def test_detector_bad_records_fail(tmp_path, cases):
    with pytest.raises(ValueError):
        divfigures.detector(tmp_path / "absent.txt", VDD)
    with pytest.raises(ValueError):
        divfigures.detector(cases / "loopfigures_garbled.txt", VDD)


# ---- Divider ---------------------------------------------------------------

def divider_record(path, ratio, period=200e-12, periods=100):
    t = np.arange(0.0, periods * period, STEP)
    diff = 0.3 * np.sin(2 * np.pi * t / period)
    clock = pulses(t, np.arange(periods) * period, period / 2)
    fb = pulses(t, np.arange(0, periods, ratio) * period + 30e-12, ratio * period / 2)
    return write(path, [diff, clock, fb], t)


def test_divider_counts(tmp_path):
    assert set(divfigures.divider(divider_record(tmp_path / "a.txt", 16), VDD)) == {16}
    assert set(divfigures.divider(divider_record(tmp_path / "b.txt", 15), VDD)) == {15}
    assert set(divfigures.divider(divider_record(tmp_path / "c.txt", 17), VDD)) == {17}


def test_divider_with_too_few_edges_gives_none(tmp_path):
    assert divfigures.divider(divider_record(tmp_path / "a.txt", 32, periods=60), VDD) == []


def test_divider_command_line(tmp_path, capsys):
    divfigures.main(["divider", str(divider_record(tmp_path / "a.txt", 16)), "0.7"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("counts = 16,16")
    assert lines[1] == "exact = 1"
    divfigures.main(["divider", str(divider_record(tmp_path / "b.txt", 32, periods=60)), "0.7"])
    assert capsys.readouterr().out.splitlines() == ["counts = none", "exact = 0"]
    with pytest.raises(SystemExit):
        divfigures.main(["divider", str(tmp_path / "absent.txt"), "0.7"])


# ---- Buffers ---------------------------------------------------------------

def test_buffer_delays_duty_and_power(tmp_path):
    period = 250e-12
    t = np.arange(0.0, 12 * period, STEP)
    diff = 0.3 * np.sin(2 * np.pi * t / period)
    starts = np.arange(12) * period
    p = pulses(t, starts + 20e-12, 0.45 * period)
    n = pulses(t, starts + period / 2 + 26e-12, 0.55 * period)
    ib = np.full(t.size, 100e-6)
    figures = divfigures.buffers(write(tmp_path / "buf.txt", [diff, p, n, ib], t), VDD, period)
    assert figures["delay_p"] == pytest.approx(20e-12, abs=0.3e-12)
    assert figures["delay_n"] == pytest.approx(26e-12, abs=0.3e-12)
    assert figures["duty_p"] == pytest.approx(0.45, abs=0.005)
    assert figures["duty_n"] == pytest.approx(0.55, abs=0.005)
    # one buffer of each polarity, so eight take four times the record's 70 uW
    assert figures["power8"] == pytest.approx(4 * 70e-6, rel=1e-3)


def test_buffers_bad_record_fails(tmp_path):
    with pytest.raises(ValueError):
        divfigures.buffers(tmp_path / "absent.txt", VDD, 250e-12)
