# ----------------------------------------------------------------------------
# test_ripple.py  known-answer tests of the supply-ripple TIE and power split
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import ripple

PS = 1e-12
NS = 1e-9
PERIOD = 250 * PS
RIPPLE_HZ = 25e6
VDD = 0.7
ROOT = Path(__file__).resolve().parents[1]


def clock_edges(count=400, start=100 * NS, amplitude=0.0, phase=0.0, frequency=RIPPLE_HZ, offset=3 * PS):
    """Edges of an ideal 4.0 GHz clock moved by a sinusoidal TIE of the given peak amplitude."""
    ideal = start + offset + PERIOD * np.arange(count)
    return ideal + amplitude * np.sin(2 * np.pi * frequency * ideal + phase)


def phase_record(path, rises, falls, ramp=20 * PS, vdd_pp=20e-3):
    """Wave file (t phase t vdd t supply) of a square wave crossing half the supply exactly at
    the given rising and falling edges, with a 25 MHz supply ripple."""
    points = []
    for when, level in [(edge, 1.0) for edge in rises] + [(edge, 0.0) for edge in falls]:
        points.append((when - ramp / 2, 1.0 - level))
        points.append((when + ramp / 2, level))
    points.sort()
    t = np.array([0.0] + [when for when, _ in points] + [points[-1][0] + PERIOD])
    v = VDD * np.array([0.0] + [level for _, level in points] + [points[-1][1]])
    supply = VDD + vdd_pp / 2 * np.sin(2 * np.pi * RIPPLE_HZ * t)
    current = np.full(t.size, -5e-3)
    with open(path, "w") as handle:
        for row in zip(t, v, t, supply, t, current):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


# ---- Time interval error ---------------------------------------------------

@pytest.mark.parametrize("amplitude", [2 * PS, 4 * PS])
def test_sinusoidal_tie_reads_its_peak_to_peak(amplitude):
    edges = clock_edges(amplitude=amplitude)
    error = ripple.time_interval_error(edges, PERIOD)
    assert np.ptp(error) == pytest.approx(2 * amplitude, rel=2e-3)
    assert ripple.tone(edges, error, RIPPLE_HZ)[0] == pytest.approx(amplitude, rel=1e-3)


def test_fit_takes_out_the_phase_alone():
    # a clock 0.1 % fast ramps against the fixed 250 ps period over 400 edges
    edges = 100 * NS + PERIOD / 1.001 * np.arange(400)
    error = ripple.time_interval_error(edges, PERIOD)
    assert np.ptp(error) == pytest.approx(399 * PERIOD * (1 - 1 / 1.001), rel=1e-6)
    assert abs(np.mean(error)) < 1e-18


def test_late_edge_reads_positive():
    edges = clock_edges()
    edges[200] += 5 * PS
    error = ripple.time_interval_error(edges, PERIOD)
    assert error[200] == pytest.approx(5 * PS * (1 - 1 / 400), rel=1e-6)
    assert error[199] == pytest.approx(-5 * PS / 400, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_tone_phase_follows_the_sign(sign):
    times = 100 * NS + PERIOD * np.arange(400)
    amplitude, phase = ripple.tone(times, sign * 3 * PS * np.sin(2 * np.pi * RIPPLE_HZ * times), RIPPLE_HZ)
    assert amplitude == pytest.approx(3 * PS, rel=1e-6)
    assert phase == pytest.approx(0.0 if sign > 0 else np.pi, abs=1e-6) or phase == pytest.approx(-np.pi, abs=1e-6)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_missing_or_extra_edge_fails(change):
    edges = clock_edges()
    edges = np.delete(edges, 150) if change == "missing" else np.sort(np.append(edges, edges[150] + PERIOD / 2))
    with pytest.raises(ValueError):
        ripple.time_interval_error(edges, PERIOD)


# ---- Figures from a record -------------------------------------------------

@pytest.mark.parametrize("rise_ps, fall_ps", [(2.0, 4.0), (4.0, 2.0)])
def test_record_reads_the_rising_edges(tmp_path, rise_ps, fall_ps):
    rises = clock_edges(count=800, start=0.5 * NS, amplitude=rise_ps * PS)
    falls = clock_edges(count=800, start=0.5 * NS, amplitude=fall_ps * PS, phase=1.0) + PERIOD / 2
    path = phase_record(tmp_path / "phase.txt", rises, falls)
    figures = ripple.ripple_figures(path, VDD / 2, 100 * NS, 200 * NS, PERIOD, RIPPLE_HZ, 396)
    assert figures["edges"] == 400
    assert figures["tie_pp_ps"] == pytest.approx(2 * rise_ps, rel=5e-3)
    assert figures["tie_tone_pp_ps"] == pytest.approx(2 * rise_ps, rel=5e-3)
    assert figures["tie_rms_ps"] == pytest.approx(rise_ps / np.sqrt(2), rel=0.05)
    assert figures["vdd_tone_pp_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["early_pp_ps"] == pytest.approx(2 * rise_ps, rel=5e-3)
    assert figures["late_pp_ps"] == pytest.approx(2 * rise_ps, rel=5e-3)
    assert abs(figures["late_shift_ps"]) < 0.05 * rise_ps


def test_record_reads_a_late_shift(tmp_path):
    rises = clock_edges(count=800, start=0.5 * NS)
    rises[rises > 150 * NS] += 2 * PS
    path = phase_record(tmp_path / "phase.txt", rises, rises + PERIOD / 2)
    figures = ripple.ripple_figures(path, VDD / 2, 100 * NS, 200 * NS, PERIOD, RIPPLE_HZ, 396)
    assert figures["late_shift_ps"] == pytest.approx(2.0, rel=1e-3)
    assert figures["tie_pp_ps"] == pytest.approx(2.0, rel=1e-3)


def test_record_short_of_the_window_fails(tmp_path):
    rises = clock_edges(count=600, start=0.5 * NS)
    path = phase_record(tmp_path / "phase.txt", rises, rises + PERIOD / 2)
    with pytest.raises(ValueError):
        ripple.ripple_figures(path, VDD / 2, 100 * NS, 200 * NS, PERIOD, RIPPLE_HZ, 396)


def test_record_with_too_few_edges_fails(tmp_path):
    rises = clock_edges(count=800, start=0.5 * NS)
    path = phase_record(tmp_path / "phase.txt", rises, rises + PERIOD / 2)
    with pytest.raises(ValueError):
        ripple.ripple_figures(path, VDD / 2, 100 * NS, 200 * NS, PERIOD, RIPPLE_HZ, 401)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        ripple.ripple_figures(tmp_path / "none.txt", VDD / 2, 100 * NS, 200 * NS, PERIOD, RIPPLE_HZ, 396)


def test_garbled_record_fails_on_the_command_line(cases):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "ripple.py"), "tie", str(cases / "ripple_garbled.txt"),
                             "0.35", "100e-9", "200e-9", "250e-12", "25e6", "396"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
    assert " = " not in result.stdout


# ---- Power split -----------------------------------------------------------

def power_record(path, currents, supply, cycles=12):
    """Wave file (t ref, t each group meter, t supply) with constant currents and a 250 MHz
    reference; the currents carry a 4 GHz ripple that whole cycles average out."""
    t = np.linspace(0, cycles * 4 * NS + 1 * NS, 20001)
    ref = VDD * (np.sin(2 * np.pi * 250e6 * (t - 0.3 * NS)) > 0)
    columns = [t, ref]
    for current in currents:
        columns += [t, current * (1 + 0.5 * np.sin(2 * np.pi * 4e9 * t))]
    columns += [t, np.full(t.size, supply)]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")
    return path


def test_power_split_by_group(tmp_path):
    currents = [1e-3, 2e-3, 0.5e-3, 0.1e-3, 1.2e-3, 0.9e-3]
    path = power_record(tmp_path / "power.txt", currents, -sum(currents))
    figures = ripple.power_split(path, VDD, 10)
    for group, current in zip(ripple.POWER_GROUPS, currents):
        assert figures[f"{group}_mw"] == pytest.approx(current * VDD * 1e3, rel=2e-3)
    assert figures["sum_mw"] == pytest.approx(sum(currents) * VDD * 1e3, rel=2e-3)
    assert figures["supply_mw"] == pytest.approx(figures["sum_mw"], rel=2e-3)


def test_power_split_with_the_supply_sign_wrong_fails(tmp_path):
    currents = [1e-3] * 6
    path = power_record(tmp_path / "power.txt", currents, sum(currents))
    with pytest.raises(ValueError):
        ripple.power_split(path, VDD, 10)


def test_power_split_needs_its_cycles(tmp_path):
    path = power_record(tmp_path / "power.txt", [1e-3] * 6, -6e-3, cycles=5)
    with pytest.raises(ValueError):
        ripple.power_split(path, VDD, 10)
