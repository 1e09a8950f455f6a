# ----------------------------------------------------------------------------
# test_pullin.py  pull-in figures on synthetic loop records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import pullin

PERIOD = 4e-9
ENABLE = 10e-9
VDD = 0.7


def square(t, edges, width=2e-9, rise=20e-12):
    """Pulses of the given width starting at each edge, with linear edges."""
    level = np.zeros(t.size)
    for edge in edges:
        level = np.maximum(level, np.clip((t - edge) / rise, 0, 1) * np.clip((edge + width - t) / rise + 1, 0, 1))
    return VDD * level


def record(path, start_hz=3.5e9, stop=120e-9, step=5e-12, initial=250e-12, final=-3e-12, tau=10e-9,
           hole=None, ripple=0.0):
    """Record (t ref t fb t vctrl t vbp t ring t supply) of a ring at start_hz up to the enable,
    then at 4 GHz, with the phase error settling from initial to final."""
    t = np.arange(0.0, stop + step / 2, step)
    phase = np.where(t < ENABLE, start_hz * t, start_hz * ENABLE + 4e9 * (t - ENABLE))
    ring = 0.2 * np.sin(2 * np.pi * phase)
    if hole is not None:
        ring[(t > hole[0]) & (t < hole[1])] = -0.1
    ref_edges = np.arange(2e-9, stop - 2e-9, PERIOD)
    errors = np.where(ref_edges > ENABLE, final + initial * np.exp(-(ref_edges - ENABLE) / tau), initial)
    errors = errors + ripple * (-1.0) ** np.arange(errors.size)
    columns = [square(t, ref_edges), square(t, ref_edges + errors), np.full(t.size, 0.4),
               np.full(t.size, 0.41), ring, np.full(t.size, -1e-3)]
    np.savetxt(path, np.column_stack([value for column in columns for value in (t, column)]), fmt="%.9e")
    return path


# ---- Figures ---------------------------------------------------------------

def test_start_frequency_known():
    edges = np.arange(0, 10e-9, 1 / 3.5e9)
    assert pullin.start_frequency(edges, 5e-9, 10e-9) == pytest.approx(3.5e9, rel=1e-6)


def test_start_frequency_needs_two_cycles():
    with pytest.raises(ValueError):
        pullin.start_frequency([6e-9, 7e-9], 5e-9, 10e-9)


def test_longest_gap_inside_and_at_the_end():
    edges = np.concatenate((np.arange(10e-9, 20e-9, 0.25e-9), np.arange(40e-9, 50e-9, 0.25e-9)))
    assert pullin.longest_gap(edges, 10e-9, 52e-9) == pytest.approx(20.25e-9, rel=1e-6)
    assert pullin.longest_gap(edges, 10e-9, 70e-9) == pytest.approx(20.25e-9, rel=1e-6)
    assert pullin.longest_gap(edges, 10e-9, 80e-9) == pytest.approx(30.25e-9, rel=1e-6)


def test_figures_of_a_slow_start(tmp_path):
    figures = pullin.pullin_figures(record(tmp_path / "slow.txt"), VDD, ENABLE)
    assert figures["start_ghz"] == pytest.approx(3.5, rel=2e-3)
    assert figures["start_error_pct"] == pytest.approx(-12.5, abs=0.2)
    assert figures["longest_ring_gap_ns"] < 0.3
    # 250 ps decays within 5 ps of -3 ps after 10 ns * ln(250 / 5) = 39 ns
    expected = np.arange(2e-9, 120e-9, PERIOD)
    expected = expected[expected - ENABLE > 10e-9 * np.log(250 / 5)][0] - ENABLE
    assert figures["lock_ns"] == pytest.approx(expected * 1e9, abs=0.1)
    assert figures["final_error_ps"] == pytest.approx(-3.0, abs=0.2)


def test_figures_of_a_fast_start_and_a_stopped_ring(tmp_path):
    figures = pullin.pullin_figures(record(tmp_path / "fast.txt", start_hz=4.6e9, final=3e-12,
                                           hole=(30e-9, 45e-9)), VDD, ENABLE)
    assert figures["start_error_pct"] == pytest.approx(15.0, abs=0.2)
    assert figures["longest_ring_gap_ns"] == pytest.approx(15.0, abs=0.3)
    assert figures["final_error_ps"] == pytest.approx(3.0, abs=0.2)


def test_unsettled_error_reads_no_lock(tmp_path):
    figures = pullin.pullin_figures(record(tmp_path / "ripple.txt", ripple=20e-12), VDD, ENABLE)
    assert figures["lock_ns"] is None


# ---- Bad input -------------------------------------------------------------

def test_garbled_record_fails(cases):
    with pytest.raises(ValueError):
        pullin.pullin_figures(cases / "pullin_garbled.txt", VDD, ENABLE)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        pullin.pullin_figures(tmp_path / "none.txt", VDD, ENABLE)
    assert pullin.main([str(tmp_path / "none.txt"), str(VDD), str(ENABLE)]) == 1
    assert pullin.main([]) == 2
