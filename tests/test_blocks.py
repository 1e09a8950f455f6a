# ----------------------------------------------------------------------------
# test_blocks.py  tests of the model bench's block figures
# ----------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import blocks

CASES = Path(__file__).parent / "cases"


# ---- Writers of known signals ------------------------------------------------

def write_ring(path, frequency, stop=1.5e-9, step=1e-12, swing=0.30):
    """Ring outputs as wrdata columns t p t n; swing is the single-ended peak-to-peak."""
    t = np.arange(0.0, stop, step)
    wave = 0.5 * swing * np.sin(2 * np.pi * frequency * t)
    np.savetxt(path, np.column_stack([t, 0.55 + wave, t, 0.55 - wave]), fmt="%.10e")
    return path


def write_table(path, names, columns):
    """ngspice single-scale wrdata file with a title row."""
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_waves(path, columns):
    """wrdata file of several vectors, each with its own time column."""
    np.savetxt(path, np.column_stack([value for pair in columns for value in pair]), fmt="%.10e")
    return path


# ---- Input -------------------------------------------------------------------

def test_read_columns_by_name_and_bad_files(tmp_path):
    path = write_table(tmp_path / "dc.txt", ["v-sweep", "i(vi_up)", "v(vbn)"],
                       [[0.3, 0.4], [-1e-6, -2e-6], [0.5, 0.45]])
    table = blocks.read_columns(path, ["v(vbn)", "v-sweep"])
    assert table["v(vbn)"] == pytest.approx([0.5, 0.45])
    assert table["v-sweep"] == pytest.approx([0.3, 0.4])
    with pytest.raises(ValueError):
        blocks.read_columns(path, ["v(vbp)"])
    with pytest.raises(ValueError):
        blocks.read_columns(CASES / "blocks_dc_garbled.txt", ["v-sweep"])
    with pytest.raises(ValueError):
        blocks.read_columns(tmp_path / "absent.txt", ["v-sweep"])


def test_read_figures_and_garbled_lines(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("# note\nc1_f = 1.1e-11\ntap_ohm = 16000\n")
    assert blocks.read_figures(path) == {"c1_f": 1.1e-11, "tap_ohm": 16000.0}
    with pytest.raises(ValueError):
        blocks.read_figures(CASES / "blocks_figures_garbled.txt")
    path.write_text("c1_f = nan\n")
    with pytest.raises(ValueError):
        blocks.read_figures(path)


# ---- Ring --------------------------------------------------------------------

def test_ring_point_known_frequency_and_swing(tmp_path):
    point = blocks.ring_point(write_ring(tmp_path / "a.txt", 4.0e9))
    assert point["frequency"] == pytest.approx(4.0e9, rel=1e-4)
    assert point["swing"] == pytest.approx(0.30, rel=1e-3)
    # rising edges at 0.5, 0.75, 1.0 and 1.25 ns after the 0.3 ns settling time
    assert point["cycles"] == 3
    assert blocks.ring_point(write_ring(tmp_path / "b.txt", 2.0e9, stop=2.5e-9))["frequency"] == \
        pytest.approx(2.0e9, rel=1e-4)


def test_ring_point_swapped_outputs_keep_the_frequency(tmp_path):
    path = write_ring(tmp_path / "a.txt", 3.0e9)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, [0, 3, 2, 1]], fmt="%.10e")
    assert blocks.ring_point(path)["frequency"] == pytest.approx(3.0e9, rel=1e-4)


def test_ring_point_too_few_cycles_or_stopped(tmp_path):
    path = write_ring(tmp_path / "a.txt", 2.0e9, stop=1.2e-9)
    assert blocks.ring_point(path)["frequency"] == pytest.approx(2.0e9, rel=1e-4)
    short = blocks.ring_point(path, least=2)
    assert short["frequency"] is None and short["cycles"] == 1
    none = blocks.ring_point(write_ring(tmp_path / "c.txt", 2.0e9, stop=0.9e-9))
    assert none["frequency"] is None and none["cycles"] == 0
    t = np.arange(0.0, 1.5e-9, 1e-12)
    np.savetxt(tmp_path / "b.txt", np.column_stack([t, np.full(t.size, 0.6), t, np.full(t.size, 0.6)]))
    stopped = blocks.ring_point(tmp_path / "b.txt")
    assert stopped["frequency"] is None and stopped["cycles"] == 0 and stopped["swing"] == 0
    with pytest.raises(ValueError):
        blocks.ring_point(CASES / "blocks_point_garbled.txt")


def write_cycles(path, periods, swings=None, step=0.5e-12, start=0.1e-9):
    """Ring outputs holding one sine cycle of each period and swing in turn, from start."""
    swings = swings or [0.30] * len(periods)
    t = np.arange(0.0, start + sum(periods) + 20e-12, step)
    plus = np.zeros(t.size)
    edge = start
    for period, swing in zip(periods, swings):
        inside = (t >= edge) & (t < edge + period)
        plus[inside] = 0.5 * swing * np.sin(2 * np.pi * (t[inside] - edge) / period)
        edge += period
    plus[t >= edge] = 0.5 * swings[-1] * np.sin(2 * np.pi * (t[t >= edge] - edge) / periods[-1])
    np.savetxt(path, np.column_stack([t, 0.55 + plus, t, 0.55 - plus]), fmt="%.10e")
    return path


def test_steady_point_known_frequency_over_the_last_cycles(tmp_path):
    # the cycles before the last two run 10 and 20 % slow and are left out
    path = write_cycles(tmp_path / "a.txt", [300e-12, 275e-12, 250e-12, 250e-12])
    point = blocks.steady_point(path, release=10e-12)
    assert point["steady"] and point["cycles"] == 3
    assert point["frequency"] == pytest.approx(4.0e9, rel=1e-3)
    assert point["swing"] == pytest.approx(0.30, rel=1e-2)
    path = write_cycles(tmp_path / "b.txt", [250e-12] * 4)
    table = np.loadtxt(path)
    np.savetxt(path, table[:, [0, 3, 2, 1]], fmt="%.10e")
    assert blocks.steady_point(path, release=10e-12)["frequency"] == pytest.approx(4.0e9, rel=1e-3)


def test_steady_point_unsteady_period_or_swing_in_either_order(tmp_path):
    for periods in ([250e-12, 250e-12, 255e-12], [250e-12, 255e-12, 250e-12]):
        point = blocks.steady_point(write_cycles(tmp_path / "p.txt", periods), release=10e-12)
        assert not point["steady"]
        assert point["frequency"] == pytest.approx(2 / sum(periods[1:]), rel=1e-3)
    for swings in ([0.30, 0.30, 0.28], [0.30, 0.28, 0.30]):
        point = blocks.steady_point(write_cycles(tmp_path / "s.txt", [250e-12] * 3, swings), release=10e-12)
        assert not point["steady"]
    # within 1 % in both is steady
    point = blocks.steady_point(write_cycles(tmp_path / "q.txt", [250e-12, 250e-12, 251e-12],
                                             [0.30, 0.30, 0.299]), release=10e-12)
    assert point["steady"]


def test_steady_point_too_few_cycles_stopped_or_garbled(tmp_path):
    short = blocks.steady_point(write_cycles(tmp_path / "a.txt", [250e-12, 250e-12]), release=0.2e-9)
    assert short["frequency"] is None and not short["steady"] and short["cycles"] == 1
    t = np.arange(0.0, 1.5e-9, 1e-12)
    np.savetxt(tmp_path / "b.txt", np.column_stack([t, np.full(t.size, 0.6), t, np.full(t.size, 0.6)]))
    stopped = blocks.steady_point(tmp_path / "b.txt")
    assert stopped["frequency"] is None and stopped["cycles"] == 0 and stopped["swing"] == 0
    for path in (CASES / "blocks_point_garbled.txt", tmp_path / "absent.txt"):
        with pytest.raises(ValueError):
            blocks.steady_point(path)


def test_band_curves_keep_running_points(tmp_path):
    write_ring(tmp_path / "b0_low.txt", 5.0e9)
    write_ring(tmp_path / "b0_high.txt", 3.0e9, stop=2.5e-9)
    write_ring(tmp_path / "b0_weak.txt", 2.5e9, stop=2.5e-9, swing=0.10)
    (tmp_path / "points.csv").write_text(
        "band,vctrl,wave\n0,0.45,b0_high.txt\n0,0.35,b0_low.txt\n0,0.47,b0_weak.txt\n")
    curves = blocks.band_curves(tmp_path / "points.csv")
    vctrl = [point[0] for point in curves[0]]
    assert vctrl == [0.35, 0.45, 0.47]
    assert [point[3] for point in curves[0]] == [True, True, False]
    assert curves[0][0][1] == pytest.approx(5.0e9, rel=1e-4)
    (tmp_path / "bad.csv").write_text("band,vctrl,wave\n0,0.4x,b0_low.txt\n")
    with pytest.raises(ValueError):
        blocks.band_curves(tmp_path / "bad.csv")
    (tmp_path / "absent.csv").write_text("band,vctrl,wave\n0,0.40,none.txt\n")
    with pytest.raises(ValueError):
        blocks.band_curves(tmp_path / "absent.csv")


def test_gain_point_crossing_and_nearest_end_in_either_order():
    vctrl = [0.34, 0.40, 0.46]
    frequency = [5.8e9, 4.0e9 - 0.3e9, 2.2e9]
    at, locks = blocks.gain_point(vctrl, frequency)
    assert locks and at == pytest.approx(0.34 + 0.06 * 1.8 / 2.1)
    assert blocks.gain_point(vctrl[::-1], frequency[::-1]) == pytest.approx((at, True))
    # a band wholly above 4 GHz takes its slow end, one wholly below its fast end
    assert blocks.gain_point(vctrl, [7e9, 6e9, 5e9]) == (0.46, False)
    assert blocks.gain_point(vctrl[::-1], [5e9, 6e9, 7e9]) == (0.46, False)
    assert blocks.gain_point(vctrl, [3.5e9, 3e9, 2e9]) == (0.34, False)
    with pytest.raises(ValueError):
        blocks.gain_point([0.4], [4e9])


def test_local_gain_of_a_parabola_and_a_line():
    vctrl = np.array([0.30, 0.34, 0.40, 0.44, 0.50])
    frequency = 4e9 - 30e9 * (vctrl - 0.40) + 100e9 * (vctrl - 0.40) ** 2
    # the three points nearest 0.41 are 0.40, 0.44 and 0.34, on the parabola exactly
    assert blocks.local_gain(vctrl, frequency, 0.41) == pytest.approx(-30e9 + 200e9 * 0.01, rel=1e-9)
    assert blocks.local_gain(vctrl[::-1], frequency[::-1], 0.41) == pytest.approx(-28e9, rel=1e-9)
    assert blocks.local_gain([0.39, 0.41], [4.3e9, 3.7e9], 0.40) == pytest.approx(-30e9)


def test_pair_gain_sign_and_size(tmp_path):
    low = write_ring(tmp_path / "low.txt", 4.15e9)
    high = write_ring(tmp_path / "high.txt", 3.85e9)
    gain, f_low, f_high = blocks.pair_gain(low, high, 0.02)
    assert gain == pytest.approx(-15e9, rel=1e-3)
    assert (f_low, f_high) == pytest.approx((4.15e9, 3.85e9), rel=1e-4)
    assert blocks.pair_gain(high, low, 0.02)[0] == pytest.approx(15e9, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.pair_gain(low, high, 0.0)
    weak = write_ring(tmp_path / "weak.txt", 3.85e9, swing=0.1)
    with pytest.raises(ValueError):
        blocks.pair_gain(low, weak, 0.02)
    drifting = write_cycles(tmp_path / "drifting.txt", [250e-12, 250e-12, 260e-12])
    with pytest.raises(ValueError):
        blocks.pair_gain(low, drifting, 0.02)


def test_search_band_nearest_at_the_preset_in_either_order():
    curves = {2: ([0.34, 0.47], [5.0e9, 3.5e9]), 3: ([0.34, 0.47], [4.6e9, 3.1e9]),
              4: ([0.34, 0.47], [4.2e9, 2.9e9])}
    # at 0.40: band 2 4.31, band 3 3.91, band 4 3.60 GHz
    assert blocks.search_band(curves, 0.40) == 3
    assert blocks.search_band(dict(reversed(list(curves.items()))), 0.40) == 3
    assert blocks.search_band(curves, 0.36) == 4
    with pytest.raises(ValueError):
        blocks.search_band(curves, 0.50)


# ---- Pumps and bias ----------------------------------------------------------

def dc_columns(vctrl, icp1=3e-6, ratio=13, gmb=0.5e-3, probe=1e-6):
    vctrl = np.asarray(vctrl)
    ones = np.ones(vctrl.size)
    return [vctrl, -icp1 * ones, 0.96 * icp1 * ones, -ratio * icp1 * ones, 0.97 * ratio * icp1 * ones,
            vctrl - probe / gmb, vctrl + probe / gmb]


def test_pump_curves_known_currents_and_conductance(tmp_path):
    path = write_table(tmp_path / "dc.txt", blocks.DC_NAMES, dc_columns([0.34, 0.40, 0.46]))
    curves = blocks.pump_curves(path, 1e-6)
    assert curves["icp1_up"] == pytest.approx([3e-6] * 3)
    assert curves["icp1_dn"] == pytest.approx([2.88e-6] * 3)
    assert curves["icp2_up"] == pytest.approx([39e-6] * 3)
    assert curves["gmb"] == pytest.approx([0.5e-3] * 3)
    # a probe current read twice as large gives twice the conductance
    assert blocks.pump_curves(path, 2e-6)["gmb"] == pytest.approx([1e-3] * 3)


def test_pump_curves_wrong_sign_or_garbled_fails(tmp_path):
    columns = dc_columns([0.34, 0.40, 0.46])
    columns[1], columns[2] = columns[2], columns[1]
    with pytest.raises(ValueError):
        blocks.pump_curves(write_table(tmp_path / "swapped.txt", blocks.DC_NAMES, columns), 1e-6)
    columns = dc_columns([0.34, 0.40, 0.46])
    columns[5], columns[6] = columns[6], columns[5]
    with pytest.raises(ValueError):
        blocks.pump_curves(write_table(tmp_path / "probe.txt", blocks.DC_NAMES, columns), 1e-6)
    for name in ("blocks_dc_garbled.txt", "blocks_dc_short.txt"):
        with pytest.raises(ValueError):
            blocks.pump_curves(CASES / name, 1e-6)


def test_pump_range_ends_in_either_direction():
    vctrl = np.linspace(0.0, 0.7, 15)
    up = -15e-6 * np.minimum(1, vctrl / 0.1) * np.where(vctrl > 0.6, 0.5, 1)
    down = 14e-6 * np.clip((0.65 - vctrl) / 0.1, 0, 1)
    low, high = blocks.pump_range(vctrl, up, down)
    assert low == pytest.approx(0.05) and high == pytest.approx(0.6)
    with pytest.raises(ValueError):
        blocks.pump_range(vctrl, -up, down)
    with pytest.raises(ValueError):
        blocks.pump_range(vctrl[::-1], up[::-1], down[::-1])


def test_thevenin_of_a_known_source():
    voltage = np.arange(0.30, 0.60, 0.01)
    current = (0.44 - voltage) / 16e3
    preset, resistance = blocks.thevenin(voltage, current)
    assert preset == pytest.approx(0.44, abs=1e-9)
    assert resistance == pytest.approx(16e3, rel=1e-6)
    with pytest.raises(ValueError):
        blocks.thevenin(voltage, -current)
    with pytest.raises(ValueError):
        blocks.thevenin(voltage, np.sin(40 * voltage) * 1e-6)
    with pytest.raises(ValueError):
        blocks.thevenin(voltage, current + 1e-3)


def test_node_admittance_known_capacitors(tmp_path):
    frequency = np.logspace(6, 8, 6)
    omega = 2 * np.pi * frequency
    ctrl = write_table(tmp_path / "ctrl.txt", ["frequency", "yctrl", "yctrl"],
                       [frequency, np.full(6, 1e-9), omega * 11e-12])
    vbp = write_table(tmp_path / "vbp.txt", ["frequency", "yvbp", "yvbp"],
                      [frequency, np.full(6, 0.5e-3), omega * 0.66e-12])
    figures = blocks.node_admittance(ctrl, vbp)
    assert figures["c1_f"] == pytest.approx(11e-12)
    assert figures["c2_f"] == pytest.approx(0.66e-12)
    assert figures["gmb_ac_s"] == pytest.approx(0.5e-3)
    assert blocks.node_admittance(vbp, ctrl)["c1_f"] == pytest.approx(0.66e-12)
    with pytest.raises(ValueError):
        blocks.node_admittance(ctrl, CASES / "blocks_ac_garbled.txt")
    with pytest.raises(ValueError):
        blocks.node_admittance(ctrl, tmp_path / "absent.txt")


# ---- Detector ----------------------------------------------------------------

def pulse(t, start, width, vdd=0.7, edge=10e-12):
    rise = np.clip((t - start) / edge + 0.5, 0, 1)
    fall = np.clip((t - start - width) / edge + 0.5, 0, 1)
    return vdd * (rise - fall)


def test_detector_known_delays_and_widths(tmp_path):
    t = np.arange(0.0, 3e-9, 0.5e-12)
    ref = pulse(t, 0.5e-9, 0.75e-9) + pulse(t, 2.0e-9, 0.75e-9)
    fb = pulse(t, 0.5e-9, 0.75e-9) + pulse(t, 2.0e-9, 0.75e-9)
    up = pulse(t, 0.57e-9, 97e-12) + pulse(t, 2.069e-9, 97e-12)
    dn = pulse(t, 0.57e-9, 95e-12) + pulse(t, 2.071e-9, 95e-12)
    path = write_waves(tmp_path / "pfd.txt", [(t, ref), (t, fb), (t, up), (t, dn)])
    figures = blocks.detector(path, 0.7)
    assert figures["ref_to_up_s"] == pytest.approx(69e-12, abs=0.1e-12)
    assert figures["fb_to_dn_s"] == pytest.approx(71e-12, abs=0.1e-12)
    assert figures["up_width_s"] == pytest.approx(97e-12, abs=0.1e-12)
    assert figures["reset_pulse_s"] == pytest.approx(96e-12, abs=0.1e-12)
    # up and dn swapped swap the two delays
    swapped = blocks.detector(write_waves(tmp_path / "swapped.txt", [(t, ref), (t, fb), (t, dn), (t, up)]), 0.7)
    assert swapped["ref_to_up_s"] == pytest.approx(71e-12, abs=0.1e-12)


def test_detector_without_reset_pulse_fails(tmp_path):
    t = np.arange(0.0, 3e-9, 0.5e-12)
    ref = pulse(t, 2.0e-9, 0.75e-9)
    up = pulse(t, 2.069e-9, 97e-12)
    late = pulse(t, 2.6e-9, 97e-12)
    with pytest.raises(ValueError):
        blocks.detector(write_waves(tmp_path / "apart.txt", [(t, ref), (t, ref), (t, up), (t, late)]), 0.7)
    with pytest.raises(ValueError):
        blocks.detector(write_waves(tmp_path / "flat.txt", [(t, ref), (t, ref), (t, up), (t, 0 * t)]), 0.7)
    with pytest.raises(ValueError):
        blocks.detector(tmp_path / "absent.txt", 0.7)


# ---- One-shot -----------------------------------------------------------------

def kick_waves(path, up_pulse=400e-12, dn_pulse=300e-12, held=2e-9):
    t = np.arange(0.0, 6e-9, 0.5e-12)
    up = pulse(t, 0.5e-9, held)
    dn = pulse(t, 3.5e-9, held)
    up_k = pulse(t, 0.53e-9, up_pulse)
    dn_k = pulse(t, 3.52e-9, dn_pulse)
    return write_waves(path, [(t, up), (t, dn), (t, up_k), (t, dn_k)])


def test_kick_known_pulses_in_either_order(tmp_path):
    figures = blocks.kick(kick_waves(tmp_path / "kick.txt"), 0.7)
    assert figures["kick_up_s"] == pytest.approx(400e-12, abs=0.1e-12)
    assert figures["kick_dn_s"] == pytest.approx(300e-12, abs=0.1e-12)
    assert figures["kick_up_delay_s"] == pytest.approx(30e-12, abs=0.1e-12)
    assert figures["kick_dn_delay_s"] == pytest.approx(20e-12, abs=0.1e-12)
    assert figures["request_up_s"] == pytest.approx(2e-9, abs=0.1e-12)
    assert figures["kick_limit_s"] == pytest.approx(350e-12, abs=0.1e-12)
    swapped = blocks.kick(kick_waves(tmp_path / "swapped.txt", 300e-12, 400e-12), 0.7)
    assert swapped["kick_up_s"] == pytest.approx(300e-12, abs=0.1e-12)
    assert swapped["kick_dn_s"] == pytest.approx(400e-12, abs=0.1e-12)


def test_kick_fails_on_a_short_request_or_a_bad_record(tmp_path):
    # a request that ends with the pulse shows no limit
    with pytest.raises(ValueError, match="outlast"):
        blocks.kick(kick_waves(tmp_path / "short.txt", held=0.45e-9), 0.7)
    t = np.arange(0.0, 6e-9, 0.5e-12)
    up = pulse(t, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        blocks.kick(write_waves(tmp_path / "none.txt", [(t, up), (t, up), (t, 0 * t), (t, 0 * t)]), 0.7)
    for path in (CASES / "blocks_point_garbled.txt", tmp_path / "absent.txt"):
        with pytest.raises(ValueError):
            blocks.kick(path, 0.7)


# ---- Bias start-up -----------------------------------------------------------

def test_settle_time_of_two_exponentials_in_either_order():
    t = np.linspace(0, 2e-6, 20001)
    slow = 0.44 + 0.26 * np.exp(-t / 200e-9)
    fast = 0.34 * (1 - np.exp(-t / 5e-9))
    expected = 200e-9 * math.log(0.26 / (0.05 * 0.44))
    assert blocks.settle_time(t, {"vbp": slow, "vbn": fast}) == pytest.approx(expected, rel=1e-3)
    assert blocks.settle_time(t, {"vbn": fast, "vbp": slow}) == pytest.approx(expected, rel=1e-3)
    assert blocks.settle_time(t, {"vbn": fast}) == pytest.approx(5e-9 * math.log(20), rel=1e-3)


def test_settle_time_fails_on_a_short_run():
    t = np.linspace(0, 400e-9, 4001)
    with pytest.raises(ValueError):
        blocks.settle_time(t, {"vbp": 0.44 + 0.26 * np.exp(-t / 200e-9)})
    with pytest.raises(ValueError):
        blocks.settle_time(t, {})


def test_startup_reads_the_bias_record(tmp_path):
    t = np.linspace(0, 2e-6, 4001)
    levels = {name: np.full(t.size, 0.3) for name in blocks.STARTUP_NODES}
    levels["vbp"] = 0.44 + 0.26 * np.exp(-t / 200e-9)
    levels["vctrl"] = 0.44 + 0.26 * np.exp(-t / 200e-9)
    path = write_waves(tmp_path / "startup.txt", [(t, levels[name]) for name in blocks.STARTUP_NODES])
    when, state, final = blocks.startup(path)
    assert when == pytest.approx(200e-9 * math.log(0.26 / (0.05 * 0.44)), rel=2e-3)
    assert state["vctrl"] == pytest.approx(0.44 * 1.05, rel=1e-3)
    assert final["vbp"] == pytest.approx(0.44, rel=1e-4)
    with pytest.raises(ValueError):
        blocks.startup(CASES / "blocks_point_garbled.txt")


# ---- Plant parameters --------------------------------------------------------

FIGURES = {"c1_f": 11e-12, "c2_f": 0.66e-12, "detector_delay_s": 69e-12, "reset_pulse_s": 97e-12,
           "kick_limit_s": 360e-12, "preset_v": 0.40, "tap_ohm": 16e3, "startup_s": 0.5e-6, "vctrl_min_v": 0.005,
           "vctrl_max_v": 0.685, "window_low_v": 0.34, "window_high_v": 0.475}


def write_plant_tables(path, bands=range(8)):
    curves = ["band,vctrl,f_hz,swing,kept"]
    gains = ["band,vctrl,kv_hz_per_v,kp_hz_per_v"]
    for band in bands:
        top = 6.0e9 - 0.3e9 * band
        for vctrl in (0.34, 0.4075, 0.475):
            curves.append(f"{band},{vctrl},{top - 30e9 * (vctrl - 0.34):.6g},0.25,1")
        curves.append(f"{band},0.49,1e9,0.05,0")
        at = 0.34 + (top - 4.0e9) / 30e9 + 0.002
        gains.append(f"{band},{at:.5f},-3.1e10,{-14e9 + 0.1e9 * band:.6g}")
    (path / "curves.csv").write_text("\n".join(curves) + "\n")
    (path / "gains.csv").write_text("\n".join(gains) + "\n")
    write_table(path / "dc.txt", blocks.DC_NAMES, dc_columns(np.arange(0.34, 0.4751, 0.005)))
    pumps = blocks.pump_curves(path / "dc.txt", 1e-6)
    rows = ["vctrl,icp1_up_a,icp1_dn_a,icp2_up_a,icp2_dn_a,gmb_s"]
    for k in range(pumps["vctrl"].size):
        rows.append(",".join(f"{pumps[name][k]:.6e}" for name in
                             ("vctrl", "icp1_up", "icp1_dn", "icp2_up", "icp2_dn", "gmb")))
    (path / "pumps.csv").write_text("\n".join(rows) + "\n")
    return path / "curves.csv", path / "gains.csv", path / "pumps.csv"


def test_plant_params_known_set(tmp_path):
    tables = write_plant_tables(tmp_path)
    params = blocks.plant_params("tt", "test", FIGURES, *tables)
    # band b reaches 4 GHz at 0.34 + (2 - 0.3 b) / 30 V; at 0.40 band 0 runs at 4.2 and band 1 at 3.9 GHz
    assert params["lock_band"] == 1
    assert params["lock_vctrl_v"]["1"] == pytest.approx(0.34 + 1.7 / 30, abs=1e-5)
    assert params["kp_hz_per_v"]["5"] == pytest.approx(-13.5e9)
    assert params["kv_hz_per_v"]["0"] == pytest.approx(-31e9)
    assert params["gain_vctrl_v"]["1"] == pytest.approx(0.34 + 1.7 / 30 + 0.002, abs=1e-5)
    assert params["icp1_a"] == pytest.approx(0.5 * (3e-6 + 2.88e-6))
    assert params["icp2_a"] == pytest.approx(13 * 3e-6 * 0.5 * (1 + 0.97))
    assert params["gmb_s"] == pytest.approx(0.5e-3)
    assert params["bands"]["0"]["vctrl_v"] == [0.34, 0.4075, 0.475]
    assert params["c1_f"] == 11e-12 and params["f_ref_hz"] == 250e6 and params["n_div"] == 16
    assert params["kick_limit_s"] == 360e-12
    # at 0.37 band 3 runs at 4.2 and band 4 at 3.9 GHz
    moved = blocks.plant_params("tt", "test", dict(FIGURES, preset_v=0.37), *tables)
    assert moved["lock_band"] == 4
    json.dumps(params)


def test_plant_params_is_read_by_the_loop_model(tmp_path):
    loop = pytest.importorskip("model.loop")
    params = blocks.plant_params("tt", "test", FIGURES, *write_plant_tables(tmp_path))
    checked = loop.check_params(json.loads(json.dumps(params)))
    assert checked["icp1_a"] == params["icp1_a"]


def test_plant_params_lock_band_given(tmp_path):
    tables = write_plant_tables(tmp_path, bands=[5])
    params = blocks.plant_params("tt", "point", FIGURES, *tables, lock_band=5)
    assert params["lock_band"] == 5 and list(params["bands"]) == ["5"]
    assert params["lock_vctrl_v"]["5"] == pytest.approx(0.34 + 0.5 / 30, abs=1e-5)
    # a curve that misses 4.0 GHz locks the given band at its gain point
    curves = tables[0].read_text().replace("4.5e+09", "3.9e+09")
    tables[0].write_text(curves)
    params = blocks.plant_params("tt", "point", FIGURES, *tables, lock_band=5)
    assert params["lock_vctrl_v"]["5"] == pytest.approx(0.34 + 0.5 / 30 + 0.002, abs=1e-5)
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "point", FIGURES, *tables, lock_band=2)


def test_plant_params_for_a_comparison_lack_the_start_up(tmp_path):
    loop = pytest.importorskip("model.loop")
    tables = write_plant_tables(tmp_path, bands=[5])
    figures = {name: value for name, value in FIGURES.items() if name != "startup_s"}
    params = json.loads(json.dumps(blocks.plant_params("tt", "point", figures, *tables, lock_band=5)))
    assert "startup_s" not in params and list(params["bands"]) == ["5"]
    assert loop.check_params(params, 5)["c1_f"] == 11e-12
    with pytest.raises(ValueError):
        loop.check_params(params)
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "test", figures, *write_plant_tables(tmp_path))


def test_plant_params_missing_input_fails(tmp_path):
    tables = write_plant_tables(tmp_path)
    figures = dict(FIGURES)
    del figures["startup_s"]
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "test", figures, *tables)
    with pytest.raises(ValueError, match="kick_limit_s"):
        blocks.plant_params("tt", "test", {k: v for k, v in FIGURES.items() if k != "kick_limit_s"}, *tables)
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "test", dict(FIGURES, vctrl_min_v=0.7), *tables)
    lines = tables[1].read_text().splitlines()
    tables[1].write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "test", FIGURES, *tables)
    with pytest.raises(ValueError):
        blocks.plant_params("tt", "test", FIGURES, tables[0], tmp_path / "absent.csv", tables[2])
