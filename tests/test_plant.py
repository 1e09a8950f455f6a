# ----------------------------------------------------------------------------
# test_plant.py  tests of the per-cycle plant
# ----------------------------------------------------------------------------

import json
import math
import shutil

import numpy as np
import pytest

from model.loop import REQUIRED
from model.plant import Plant, make_params

PERIOD = 4e-9


def linear(cases, **changes):
    params = json.loads((cases / "plant_linear.json").read_text())
    params.update(changes)
    return params


def settled(params, cycles=600, band=3):
    """A plant with the bias up and vctrl held on the preset."""
    plant = Plant(params)
    for _ in range(cycles):
        plant.step(0, 1, 0, band)
    return plant


def window(plant, cycles, band=3, pfd_en=0, hold=1):
    return sum(len(plant.step(0, hold, pfd_en, band)) for _ in range(cycles))


# ---- Ring and divider ------------------------------------------------------

def test_edges_four_ns_apart_at_four_ghz(cases):
    plant = settled(linear(cases))
    assert plant.frequency_hz == pytest.approx(4.0e9, rel=1e-9)
    times = []
    for k in range(20):
        times += [k * PERIOD + edge for edge in plant.step(0, 1, 0, 3)]
    assert len(times) == 20
    assert np.diff(times) == pytest.approx(np.full(19, PERIOD), abs=1e-15)
    assert all(0 <= edge - k * PERIOD < PERIOD for k, edge in enumerate(times))


def test_ring_one_percent_slow_counts_63_36(cases):
    plant = settled(linear(cases, frequency_scale=0.99))
    windows = 25
    assert window(plant, 64 * windows) / windows == pytest.approx(63.36, abs=0.05)


def test_band_two_steps_lighter_runs_faster(cases):
    plant = settled(linear(cases))
    plant.step(0, 1, 0, 1)
    assert plant.frequency_hz == pytest.approx(4.7e9, rel=1e-9)


def test_slip_moves_count_by_one(cases):
    for cycles in (1, -1, 2):
        still, slipped = settled(linear(cases)), settled(linear(cases))
        slipped.inject_slip(cycles)
        assert window(still, 64) == 64
        assert window(slipped, 64) == 64 - cycles


def test_slip_must_be_whole(cases):
    with pytest.raises(ValueError):
        settled(linear(cases), cycles=10).inject_slip(0.5)


# ---- Bias, preset and loop -------------------------------------------------

def test_no_edges_with_pd_high_and_start_after_startup(cases):
    plant = Plant(linear(cases, startup_s=10e-9))
    for _ in range(50):
        assert plant.step(1, 1, 0, 3) == []
    assert plant.frequency_hz == 0
    assert plant.step(0, 1, 0, 3) == []
    assert plant.step(0, 1, 0, 3) == []
    assert plant.frequency_hz == 0
    assert plant.step(0, 1, 0, 3) == []
    assert plant.frequency_hz > 0

    # Ring from 10 ns, so the first feedback edge comes 16 ring cycles later.
    # vctrl still charges through the tap, which moves the edge by about 4 ps.
    cycles = 16 / plant.frequency_hz
    assert plant.step(0, 1, 0, 3) == pytest.approx([10e-9 + cycles - 12e-9], abs=10e-12)


def test_hold_relaxes_with_tap_time_constant(cases):
    params = linear(cases)
    plant = Plant(params)
    tau = params["tap_ohm"] * params["c1_f"]
    cycles = round(tau / PERIOD)
    for _ in range(cycles):
        plant.step(1, 1, 0, 3)
    expected = params["preset_v"] * (1 - math.exp(-cycles * PERIOD / tau))
    assert plant.vctrl == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("error", [0.05, -0.05])
def test_locks_from_five_percent_error(cases, error):
    params = linear(cases)
    plant = settled(params)
    # a shifted preset gives the frequency error when hold is released
    plant.loop.vctrl = params["preset_v"] - error * 4.0e9 / 34.4e9
    plant.step(0, 0, 0, 3)
    assert plant.frequency_hz == pytest.approx((1 + error) * 4.0e9, rel=1e-3)
    for _ in range(500):
        plant.step(0, 0, 1, 3)
    assert abs(plant.phase_error_s) < 1e-13
    assert plant.frequency_hz == pytest.approx(4.0e9, rel=1e-6)
    assert plant.vctrl == pytest.approx(params["preset_v"], abs=1e-6)


def test_enabled_detector_sees_the_opening_reference_edge(cases):
    plant = settled(linear(cases), cycles=2500)
    plant.step(0, 1, 1, 3)
    # the UP request of the edge at 10 us reaches the pumps 97 ps later
    assert plant.loop.since["up"] == pytest.approx(2500 * PERIOD + 97e-12, abs=1e-18)


def test_up_held_stops_at_pump_floor(cases):
    params = linear(cases, vctrl_min_v=0.40)
    plant = settled(params, cycles=50)
    plant.loop.vctrl = 0.41
    plant.step(0, 0, 0, 3)
    plant.loop.pumping["up"] = True
    plant.loop.pumps_on = True
    plant.loop.advance(plant.loop.time + 20 * PERIOD)
    assert plant.vctrl == pytest.approx(0.40, abs=1e-12)


# ---- Inputs ----------------------------------------------------------------

@pytest.mark.parametrize("key", sorted(REQUIRED))
def test_missing_key_fails(cases, key):
    params = linear(cases)
    del params[key]
    with pytest.raises(ValueError, match=key):
        Plant(params)


def test_missing_band_and_gain_fail(cases):
    params = linear(cases)
    del params["bands"]["5"]
    with pytest.raises(ValueError, match="band 5"):
        Plant(params)
    params = linear(cases)
    del params["kp_hz_per_v"]["2"]
    with pytest.raises(ValueError, match="kp_hz_per_v.2"):
        Plant(params)


def test_garbled_and_absent_files_fail(cases, tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        Plant.from_json(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text((cases / "plant_linear.json").read_text()[:200])
    with pytest.raises(ValueError, match="not valid JSON"):
        Plant.from_json(garbled)


def test_bad_levels_fail(cases):
    plant = Plant(linear(cases))
    with pytest.raises(ValueError):
        plant.step(2, 0, 0, 3)
    with pytest.raises(ValueError):
        plant.step(0, 0, 0, 8)


# ---- Parameter files -------------------------------------------------------

def test_params_from_ring_run(cases):
    run = cases / "plant_run"
    params = make_params("ss", run, run, 90e-12, 60e-9, "test run")
    assert params["icp1_a"] == pytest.approx(2.0e-6, rel=1e-9)
    assert params["icp2_a"] == pytest.approx(20e-6, rel=1e-9)
    assert params["c1_f"] == pytest.approx(9.6e-12, rel=1e-9)
    assert params["c2_f"] == pytest.approx(0.72e-12, rel=1e-9)
    assert params["preset_v"] == pytest.approx(0.665 * 2 / 3, rel=1e-9)
    assert params["tap_ohm"] == pytest.approx(24e3, rel=1e-9)
    assert params["kp_hz_per_v"]["3"] == pytest.approx(-8e9, rel=1e-9)
    assert params["gmb_s"] == pytest.approx(400e-6, rel=1e-9)
    assert (params["vctrl_min_v"], params["vctrl_max_v"]) == pytest.approx((0.0125, 0.615))
    assert params["bands"]["7"]["vctrl_v"] == [0.4, 0.5]
    assert params["bands"]["0"]["f_hz"] == pytest.approx([6.0e9, 4.5e9, 3.0e9])
    assert params["lock_band"] == 2


def test_params_from_wrong_or_incomplete_run_fail(cases, tmp_path):
    run = cases / "plant_run"
    with pytest.raises(ValueError, match="ran at ss"):
        make_params("tt", run, run, 90e-12, 60e-9, "test run")
    for name in ("ring_bench.log", "tuning.csv", "dc.csv"):
        broken = tmp_path / name.split(".")[0]
        shutil.copytree(run, broken)
        if name == "ring_bench.log":
            text = (broken / name).read_text().replace("gmb_us = 400\n", "")
            (broken / name).write_text(text)
        else:
            (broken / name).unlink()
        with pytest.raises(ValueError):
            make_params("ss", broken, run, 90e-12, 60e-9, "test run")
