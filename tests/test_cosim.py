# ----------------------------------------------------------------------------
# test_cosim.py  known-answer tests of the co-simulation lock figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import cosim

NS = 1e-9
US = 1e-6
VDD = 0.7
SCRIPT = Path(__file__).resolve().parents[1] / "model" / "cosim.py"


def step(t, at, start=0.0, end=VDD):
    return np.where(t < at, start, end)


def run(release=20 * NS, lock=4.52 * US, code=6, stop=5 * US, extra=None):
    t = np.linspace(0, stop, 50001)
    vectors = {
        "rst":       (t, step(t, release)),
        "locked":    (t, step(t, lock) if lock is not None else np.zeros_like(t)),
        "band_fail": (t, np.zeros_like(t)),
        "band2":     (t, np.full_like(t, VDD * (code >> 2 & 1))),
        "band1":     (t, np.full_like(t, VDD * (code >> 1 & 1))),
        "band0":     (t, np.full_like(t, VDD * (code & 1))),
    }
    for name, values in (extra or {}).items():
        vectors[name] = (t, values(t))
    return vectors


# ---- Known answers ---------------------------------------------------------

def test_lock_time_from_release():
    figures = cosim.lock_figures(run(release=20 * NS, lock=4.52 * US), VDD)
    assert figures["lock_us"] == pytest.approx(4.5, abs=2e-4)


def test_later_release_shortens_lock_time():
    figures = cosim.lock_figures(run(release=1.02 * US, lock=4.52 * US), VDD)
    assert figures["lock_us"] == pytest.approx(3.5, abs=2e-4)


@pytest.mark.parametrize("code", [6, 3, 1, 4])
def test_band_bits_in_order(code):
    assert cosim.lock_figures(run(code=code), VDD)["band"] == code


def test_lock_glitch_before_release_is_ignored():
    def locked(t):
        return np.where((t > 5 * NS) & (t < 8 * NS), VDD, 0) + step(t, 4.52 * US)
    figures = cosim.lock_figures(run(extra={"locked": locked}), VDD)
    assert figures["lock_us"] == pytest.approx(4.5, abs=2e-4)


def test_band_change_before_lock_is_ignored():
    figures = cosim.lock_figures(run(code=6, extra={"band0": lambda t: step(t, 4.0 * US, VDD, 0)}), VDD)
    assert figures["band"] == 6


# ---- Runs that must fail ----------------------------------------------------

def test_never_locked_fails():
    with pytest.raises(ValueError, match="never rises"):
        cosim.lock_figures(run(lock=None), VDD)


def test_lost_lock_fails():
    def locked(t):
        return np.where((t > 4.52 * US) & (t < 4.8 * US), VDD, 0)
    with pytest.raises(ValueError, match="falls"):
        cosim.lock_figures(run(extra={"locked": locked}), VDD)


def test_band_fail_fails():
    with pytest.raises(ValueError, match="band_fail"):
        cosim.lock_figures(run(extra={"band_fail": lambda t: step(t, 3 * US)}), VDD)


def test_band_change_after_lock_fails():
    with pytest.raises(ValueError, match="band1"):
        cosim.lock_figures(run(code=6, extra={"band1": lambda t: step(t, 4.7 * US, VDD, 0)}), VDD)


def test_two_releases_fail():
    def rst(t):
        return np.where((t > 20 * NS) & (t < 40 * NS), VDD, 0) + step(t, 60 * NS)
    with pytest.raises(ValueError, match="released 2 times"):
        cosim.lock_figures(run(extra={"rst": rst}), VDD)


def test_missing_vector_fails():
    vectors = run()
    del vectors["band2"]
    with pytest.raises(ValueError, match="band2"):
        cosim.lock_figures(vectors, VDD)


# ---- Command line ----------------------------------------------------------

def test_command_line_known_answer(cases):
    done = subprocess.run([sys.executable, str(SCRIPT), "figures", str(cases / "cosim_wave.txt"), "0.7"],
                          capture_output=True, text=True, check=True)
    assert done.stdout.split("\n")[:2] == ["lock_us = 4.5000", "band = 6"]


@pytest.mark.parametrize("name", ["cosim_wave_garbled.txt", "cosim_wave_absent.txt"])
def test_command_line_bad_file_fails(cases, name):
    done = subprocess.run([sys.executable, str(SCRIPT), "figures", str(cases / name), "0.7"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cosim.py" in done.stderr
