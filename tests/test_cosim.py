# ----------------------------------------------------------------------------
# test_cosim.py  known-answer tests of the co-simulation lock figures
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from model import cosim

VDD = 0.7
SCRIPT = Path(__file__).resolve().parents[1] / "model" / "cosim.py"


def run(release=20.01e-9, lock=4.52001e-6, code=6, **changes):
    values = {"release_at": release, "fail_max": 0.0, "locked_at": lock, "locked_min": VDD}
    for bit, name in ((2, "band2"), (1, "band1"), (0, "band0")):
        level = VDD if code >> bit & 1 else 0.0
        values[f"{name}_min"] = level
        values[f"{name}_max"] = level
    values.update(changes)
    return values


# ---- Known answers ---------------------------------------------------------

def test_lock_time_from_release():
    assert cosim.lock_figures(run(), VDD)["lock_us"] == pytest.approx(4.5, abs=1e-9)


def test_later_release_shortens_lock_time():
    assert cosim.lock_figures(run(release=1.02001e-6), VDD)["lock_us"] == pytest.approx(3.5, abs=1e-9)


@pytest.mark.parametrize("code", [6, 3, 1, 4])
def test_band_bits_in_order(code):
    assert cosim.lock_figures(run(code=code), VDD)["band"] == code


def test_small_ripple_keeps_a_clean_bit():
    assert cosim.lock_figures(run(code=5, band0_min=0.66, band1_max=0.05), VDD)["band"] == 5


# ---- Runs that must fail ----------------------------------------------------

def test_never_locked_fails():
    values = run()
    del values["locked_at"]
    with pytest.raises(ValueError, match="never rose"):
        cosim.lock_figures(values, VDD)


def test_lock_before_release_fails():
    with pytest.raises(ValueError, match="before reset release"):
        cosim.lock_figures(run(release=5e-6), VDD)


def test_lost_lock_fails():
    with pytest.raises(ValueError, match="fell"):
        cosim.lock_figures(run(locked_min=0.1), VDD)


def test_band_fail_fails():
    with pytest.raises(ValueError, match="band_fail"):
        cosim.lock_figures(run(fail_max=VDD), VDD)


def test_band_change_after_lock_fails():
    with pytest.raises(ValueError, match="band1"):
        cosim.lock_figures(run(code=6, band1_min=0.0), VDD)


def test_missing_figure_fails():
    values = run()
    del values["band2_max"]
    with pytest.raises(ValueError, match="band2_max"):
        cosim.lock_figures(values, VDD)


# ---- Log and command line ---------------------------------------------------

def test_log_reads_only_figure_lines(cases):
    values = cosim.read_log(cases / "cosim_log.txt")
    assert values["locked_at"] == pytest.approx(4.52001e-6)
    assert values["release_at"] == pytest.approx(2.001e-8)
    assert "stop_run" not in values


def test_command_line_known_answer(cases):
    done = subprocess.run([sys.executable, str(SCRIPT), "figures", str(cases / "cosim_log.txt"), "0.7"],
                          capture_output=True, text=True, check=True)
    assert done.stdout.split("\n")[:2] == ["lock_us = 4.5000", "band = 3"]


@pytest.mark.parametrize("name", ["cosim_log_garbled.txt", "cosim_log_twice.txt", "cosim_log_absent.txt"])
def test_command_line_bad_log_fails(cases, name):
    done = subprocess.run([sys.executable, str(SCRIPT), "figures", str(cases / name), "0.7"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cosim.py" in done.stderr


def test_whole_run_log_known_answer(cases):
    figures = cosim.lock_figures(cosim.read_log(cases / "cosim_log_run.txt"), VDD)
    assert figures["lock_us"] == pytest.approx(4.57403 - 0.02001, abs=1e-9)
    assert figures["band"] == 2
