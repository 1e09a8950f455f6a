# ----------------------------------------------------------------------------
# blocks.py  block figures and plant parameters of the model bench
# ----------------------------------------------------------------------------

import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, last_pulse, read_wrdata
from model.tuning import crossing_vctrl, read_rows, slope_at, swing_edges

SETTLE = 0.3e-9
LEAST_CYCLES = 1
RELEASE = 10e-12
STEADY_CYCLES = 2
STEADY_SHARE = 0.01
SWING_MIN = 0.150
HYSTERESIS = 0.005
TARGET = 4.0e9
F_REF = 250e6
N_DIV = 16
SHARE = 0.05
FINAL_SHARE = 0.01


# ---- Input -----------------------------------------------------------------

def read_columns(path, names):
    """Columns of an ngspice single-scale wrdata file with a title row, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    title = [word.lower() for word in lines[0]]
    missing = [name for name in names if name.lower() not in title]
    if missing:
        raise ValueError(f"{path}: no column {missing}")

    table = np.empty((len(lines) - 1, len(title)))
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(title):
            raise ValueError(f"{path}: line {number} has {len(words)} columns, expected {len(title)}")
        try:
            table[number - 2] = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-numeric field") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return {name: table[:, title.index(name.lower())].copy() for name in names}


def read_figures(path):
    """Dict of the 'name = value' lines of a file; '#' lines are skipped and anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip().isidentifier():
            raise ValueError(f"{path}: line {number} is not 'name = value': {line!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise ValueError(f"{path}: line {number}: {parts[1].strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number}: {parts[1].strip()!r} is not finite")
        figures[parts[0].strip()] = value
    return figures


# ---- Ring --------------------------------------------------------------------

def ring_point(path, settle=SETTLE, least=LEAST_CYCLES):
    """Whole cycles after settle, their frequency (None below least) and the single-ended swing of the last."""
    wave = read_wrdata(path, ["p", "n"])
    t, plus = wave["p"]
    if wave["n"][0].size != t.size or np.any(wave["n"][0] != t):
        raise ValueError(f"{path}: the two outputs have different time points")
    edges = swing_edges(t, plus - wave["n"][1], -HYSTERESIS, HYSTERESIS)
    edges = edges[edges >= settle]
    cycles = max(edges.size - 1, 0)
    if cycles < 1:
        return {"cycles": 0, "frequency": None, "swing": float(np.ptp(plus[t >= settle]))}
    last = (t >= edges[-2]) & (t <= edges[-1])
    frequency = cycles / (edges[-1] - edges[0]) if cycles >= least else None
    return {"cycles": cycles, "frequency": frequency, "swing": float(np.ptp(plus[last]))}


def steady_point(path, release=RELEASE, least=STEADY_CYCLES, share=STEADY_SHARE):
    """Frequency and swing over the last least whole cycles after release, and whether those
    cycles agree within share in period and in swing; frequency None below least cycles."""
    wave = read_wrdata(path, ["p", "n"])
    t, plus = wave["p"]
    if wave["n"][0].size != t.size or np.any(wave["n"][0] != t):
        raise ValueError(f"{path}: the two outputs have different time points")
    edges = swing_edges(t, plus - wave["n"][1], -HYSTERESIS, HYSTERESIS)
    edges = edges[edges >= release]
    cycles = max(edges.size - 1, 0)
    if cycles < max(least, 1):
        after = plus[t >= release]
        return {"cycles": cycles, "frequency": None, "swing": float(np.ptp(after)) if after.size else 0.0,
                "steady": False}
    last = edges[-least - 1:]
    periods = np.diff(last)
    swings = np.array([np.ptp(plus[(t >= a) & (t <= b)]) for a, b in zip(last[:-1], last[1:])])
    steady = bool(periods.max() <= (1 + share) * periods.min() and swings.max() <= (1 + share) * swings.min())
    return {"cycles": cycles, "frequency": least / (last[-1] - last[0]), "swing": float(swings[-1]),
            "steady": steady}


def band_curves(points_path, release=RELEASE):
    """Tuning curve of every band from a points table (band, vctrl, wave), with the steady points that run."""
    rows = read_rows(points_path, {"band": int, "vctrl": float, "wave": str})
    base = Path(points_path).parent
    curves = {}
    for row in rows:
        point = steady_point(base / row["wave"], release)
        kept = point["frequency"] is not None and point["steady"] and point["swing"] >= SWING_MIN
        curve = curves.setdefault(row["band"], [])
        curve.append((row["vctrl"], point["frequency"] or 0.0, point["swing"], kept))
    for band, curve in curves.items():
        curve.sort()
        vctrl = [point[0] for point in curve]
        if len(set(vctrl)) != len(vctrl):
            raise ValueError(f"{points_path}: band {band} holds one vctrl twice")
    return curves


def gain_point(vctrl, frequency, target=TARGET):
    """vctrl where a band meets target, or the end of its curve nearest target; and whether it meets it."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 2 or vctrl.size != frequency.size:
        raise ValueError("a band needs two or more running points")
    crossing = crossing_vctrl(vctrl, frequency, target)
    if crossing is not None:
        return crossing, True
    order = np.argsort(vctrl)
    ends = (order[0], order[-1])
    nearest = min(ends, key=lambda index: abs(frequency[index] - target))
    return float(vctrl[nearest]), False


def local_gain(vctrl, frequency, at):
    """Slope of a tuning curve at vctrl = at, from the parabola through its three points nearest at."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 2 or vctrl.size != frequency.size:
        raise ValueError("a local gain needs two or more points")
    nearest = np.sort(np.argsort(np.abs(vctrl - at), kind="stable")[:3])
    return slope_at(vctrl[nearest], frequency[nearest], at)


def pair_gain(low_path, high_path, step, release=RELEASE):
    """Frequencies of two ring copies a control step apart and the gain between them, in Hz/V."""
    if not step > 0:
        raise ValueError("the step between the two copies must be positive")
    low = steady_point(low_path, release)
    high = steady_point(high_path, release)
    for name, point in (("low", low), ("high", high)):
        if point["frequency"] is None or point["swing"] < SWING_MIN:
            raise ValueError(f"the {name} copy does not run ({point['cycles']} cycles,"
                             f" swing {point['swing']:.3f} V)")
        if not point["steady"]:
            raise ValueError(f"the {name} copy is not steady over its last {STEADY_CYCLES} cycles")
    return (high["frequency"] - low["frequency"]) / step, low["frequency"], high["frequency"]


def search_band(curves, preset, target=TARGET):
    """Band whose frequency at the preset lies nearest target, of those whose curve spans the preset."""
    best = None
    for band in sorted(curves):
        vctrl, frequency = (np.asarray(values, dtype=float) for values in curves[band])
        if vctrl.size < 2 or not vctrl.min() <= preset <= vctrl.max():
            continue
        order = np.argsort(vctrl)
        distance = abs(float(np.interp(preset, vctrl[order], frequency[order])) - target)
        if best is None or distance < best[0]:
            best = (distance, band)
    if best is None:
        raise ValueError(f"no band's curve spans the preset {preset:.4f} V")
    return best[1]


# ---- Pumps and bias ----------------------------------------------------------

DC_NAMES = ["v-sweep", "i(vi_up)", "i(vi_dn)", "i(vp_up)", "i(vp_dn)", "v(vbp_sink)", "v(vbp_push)"]


def pump_curves(path, probe):
    """Pump currents (magnitudes) and g_mB over a DC sweep of vctrl with the probe current on vbp."""
    if not probe > 0:
        raise ValueError("the probe current must be positive")
    table = read_columns(path, DC_NAMES)
    vctrl = table["v-sweep"]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"{path}: vctrl does not rise")

    # UP sinks current from the output and DN sources it, so they read negative and positive
    for name, sign in (("i(vi_up)", -1), ("i(vi_dn)", 1), ("i(vp_up)", -1), ("i(vp_dn)", 1)):
        if np.any(sign * table[name] <= 0):
            raise ValueError(f"{path}: {name} has the wrong sign")
    spread = table["v(vbp_push)"] - table["v(vbp_sink)"]
    if np.any(spread <= 0):
        raise ValueError(f"{path}: vbp does not rise when current is pushed into it")
    return {"vctrl": vctrl,
            "icp1_up": -table["i(vi_up)"], "icp1_dn": table["i(vi_dn)"],
            "icp2_up": -table["i(vp_up)"], "icp2_dn": table["i(vp_dn)"],
            "gmb": 2 * probe / spread}


def pump_range(vctrl, current_up, current_down, fraction=0.01):
    """Lowest vctrl that UP held still pulls and highest that DN held still pushes, each where
    its current stays above fraction of its largest."""
    vctrl = np.asarray(vctrl, dtype=float)
    up = np.asarray(current_up, dtype=float)
    down = np.asarray(current_down, dtype=float)
    if vctrl.size < 2 or not vctrl.size == up.size == down.size or np.any(np.diff(vctrl) <= 0):
        raise ValueError("the range needs rising vctrl and currents of the same length")
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    # UP sinks current from the output and DN sources it
    if not up[np.argmax(np.abs(up))] < 0 or not down[np.argmax(np.abs(down))] > 0:
        raise ValueError("the held currents have the wrong sign")
    pulled = np.flatnonzero(-up >= fraction * np.max(-up))
    pushed = np.flatnonzero(down >= fraction * np.max(down))
    return float(vctrl[pulled[0]]), float(vctrl[pushed[-1]])


def value_at(vctrl, values, at):
    """Linear interpolation at vctrl = at, inside the sweep only."""
    vctrl = np.asarray(vctrl, dtype=float)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise ValueError(f"vctrl {at:.4f} V lies outside the sweep {vctrl[0]:.4f} to {vctrl[-1]:.4f} V")
    return float(np.interp(at, vctrl, values))


def thevenin(voltage, current):
    """Open-circuit voltage and resistance of a source from the current it drives into a forced voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.size != current.size or np.any(np.diff(voltage) <= 0):
        raise ValueError("a source needs two or more rising voltages with their currents")
    change = np.flatnonzero(np.sign(current[:-1]) * np.sign(current[1:]) <= 0)
    if change.size != 1:
        raise ValueError(f"the current changes sign {change.size} times, not once")
    k = change[0]
    slope = (current[k + 1] - current[k]) / (voltage[k + 1] - voltage[k])
    if not slope < 0:
        raise ValueError("the current does not fall as the voltage rises")
    return float(voltage[k] - current[k] / slope), float(-1 / slope)


def read_admittance(path):
    """Frequency and complex values of an ngspice single-scale wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or len(lines[0]) != 3 or lines[0][0].lower() != "frequency":
        raise ValueError(f"{path}: not a table of frequency and one complex vector")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a non-numeric field") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: rows must hold three finite numbers")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def node_admittance(ctrl_path, bp_path, top=100e6):
    """Capacitance at vctrl, conductance and capacitance at vbp, from their admittances up to top."""
    figures = {}
    for name, path in (("c1", ctrl_path), ("c2", bp_path)):
        frequency, admittance = read_admittance(path)
        low = frequency <= top
        if np.count_nonzero(low) < 2:
            raise ValueError(f"{path}: fewer than two points up to {top:g} Hz")
        capacitance = admittance.imag[low] / (2 * np.pi * frequency[low])
        if np.any(capacitance <= 0):
            raise ValueError(f"{path}: the node is not capacitive")
        figures[f"{name}_f"] = float(np.median(capacitance))
        figures[f"{name}_spread"] = float(np.ptp(capacitance) / np.median(capacitance))
        if name == "c2":
            if not admittance.real[0] > 0:
                raise ValueError(f"{path}: vbp has no conductance to the supply")
            figures["gmb_ac_s"] = float(admittance.real[0])
    return figures


# ---- Detector ----------------------------------------------------------------

def detector(path, vdd):
    """Reset pulse widths and the delays from each input edge to its pump request, from the last pulses."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    wave = read_wrdata(path, ["ref", "fb", "up", "dn"])
    half = vdd / 2
    up_at, up_width = last_pulse(*wave["up"], half, "high")
    dn_at, dn_width = last_pulse(*wave["dn"], half, "high")
    delays = []
    for name, at in (("ref", up_at), ("fb", dn_at)):
        edges = crossings(*wave[name], half, "rise")
        edges = edges[edges <= at]
        if edges.size == 0:
            raise ValueError(f"{path}: no {name} edge before its pump request at {at:g} s")
        delays.append(at - edges[-1])
    if abs(up_at - dn_at) > max(up_width, dn_width):
        raise ValueError(f"{path}: the last up and dn pulses are not one reset pulse")
    return {"up_width_s": up_width, "dn_width_s": dn_width, "reset_pulse_s": 0.5 * (up_width + dn_width),
            "ref_to_up_s": delays[0], "fb_to_dn_s": delays[1]}


# ---- One-shot -----------------------------------------------------------------

KICK_MARGIN = 50e-12


def kick(path, vdd):
    """Pulse lengths of the proportional pump's switch drive for held UP and DN requests.

    Each request must outlast its pulse by KICK_MARGIN, so that the pulse
    shows the one-shot's limit and not the request's end."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    wave = read_wrdata(path, ["up", "dn", "up_k", "dn_k"])
    half = vdd / 2
    figures = {}
    for name in ("up", "dn"):
        request_at, request = last_pulse(*wave[name], half, "high")
        starts = crossings(*wave[f"{name}_k"], half, "rise")
        starts = starts[starts >= request_at]
        if starts.size != 1:
            raise ValueError(f"{path}: {starts.size} {name} pulses of the one-shot during its request, not one")
        pulse_at, pulse = last_pulse(*wave[f"{name}_k"], half, "high")
        if pulse_at + pulse > request_at + request - KICK_MARGIN:
            raise ValueError(f"{path}: the {name} request of {request * 1e12:.0f} ps does not outlast"
                             f" the one-shot's pulse of {pulse * 1e12:.0f} ps")
        figures[f"kick_{name}_s"] = pulse
        figures[f"kick_{name}_delay_s"] = pulse_at - request_at
        figures[f"request_{name}_s"] = request
    figures["kick_limit_s"] = 0.5 * (figures["kick_up_s"] + figures["kick_dn_s"])
    return figures


# ---- Bias start-up -----------------------------------------------------------

def settle_time(t, values, share=SHARE, final_share=FINAL_SHARE):
    """Time after which every node stays within share of its last value.

    The last tenth of the run must move less than final_share of the last
    value, so a run too short for its nodes to settle fails."""
    if not values:
        raise ValueError("no nodes to settle")
    t = np.asarray(t, dtype=float)
    if t.size < 10 or np.any(np.diff(t) <= 0):
        raise ValueError("the record needs ten or more rising time points")
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    latest = t[0]
    for name, level in values.items():
        level = np.asarray(level, dtype=float)
        if level.size != t.size:
            raise ValueError(f"{name} and time differ in length")
        final = level[-1]
        if final == 0:
            raise ValueError(f"{name} ends at zero")
        if np.ptp(level[tail]) > final_share * abs(final):
            raise ValueError(f"{name} still moves at the end of the run")
        outside = np.flatnonzero(np.abs(level - final) > share * abs(final))
        if outside.size:
            k = outside[-1]
            edge = final + math.copysign(share * abs(final), level[k] - final)
            latest = max(latest, t[k] + (edge - level[k]) * (t[k + 1] - t[k]) / (level[k + 1] - level[k]))
    return float(latest - t[0])


def state_at(t, values, when):
    """Every node's value at time when, by interpolation."""
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"time {when:g} s lies outside the record")
    return {name: float(np.interp(when, t, level)) for name, level in values.items()}


STARTUP_NODES = ["vbn", "vbp", "vctrl", "replica", "amp_d", "amp_s", "rep_s", "buf_s"]


def startup(path, start=0.0):
    """Bias start-up time after start, with the bias state then and at the end of the run."""
    wave = read_wrdata(path, STARTUP_NODES)
    t = wave["vbn"][0]
    for name in STARTUP_NODES:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: {name} has other time points than vbn")
    keep = t >= start
    levels = {name: wave[name][1][keep] for name in STARTUP_NODES}
    when = settle_time(t[keep], {name: levels[name] for name in ("vbn", "vbp")})
    return when, state_at(t[keep], levels, t[keep][0] + when), {name: float(level[-1]) for name, level in levels.items()}


# ---- Plant parameters -----------------------------------------------------------

SCALARS = ["c1_f", "c2_f", "detector_delay_s", "reset_pulse_s", "kick_limit_s", "preset_v", "tap_ohm",
           "startup_s", "vctrl_min_v", "vctrl_max_v", "window_low_v", "window_high_v"]
# only the plant of the control logic reads these
PLANT_ONLY = ["startup_s"]


def plant_params(corner, generated_by, figures, curves_path, gains_path, pumps_path, lock_band=None,
                 target=TARGET):
    """Parameter set of the plant and loop model from the bench's tables and scalar figures.

    The lock band is the one the band search keeps at the preset, unless
    lock_band is given. A band's lock point is where its curve meets target,
    or for a given lock band whose curve misses target, its gain point. A
    set of a given lock band serves a step comparison and may lack the
    figures of PLANT_ONLY."""
    optional = PLANT_ONLY if lock_band is not None else []
    missing = [name for name in SCALARS if name not in figures and name not in optional]
    if missing:
        raise ValueError(f"figures lack {missing}")
    if not figures["vctrl_min_v"] < figures["vctrl_max_v"]:
        raise ValueError("the pump's output range is empty")

    bands = {}
    for row in read_rows(curves_path, {"band": int, "vctrl": float, "f_hz": float, "swing": float, "kept": int}):
        if row["kept"]:
            bands.setdefault(row["band"], []).append((row["vctrl"], row["f_hz"]))
    if not bands:
        raise ValueError(f"{curves_path}: no running point")
    curves = {}
    for band, points in sorted(bands.items()):
        points.sort()
        if len(points) < 2:
            raise ValueError(f"{curves_path}: band {band} runs at fewer than two points")
        curves[band] = ([v for v, _ in points], [f for _, f in points])

    gains = {}
    for row in read_rows(gains_path, {"band": int, "vctrl": float, "kv_hz_per_v": float, "kp_hz_per_v": float}):
        if row["band"] in gains:
            raise ValueError(f"{gains_path}: band {row['band']} twice")
        if row["band"] not in curves:
            raise ValueError(f"{gains_path}: band {row['band']} has no tuning curve")
        vctrl, frequency = curves[row["band"]]
        gains[row["band"]] = {"vctrl": row["vctrl"], "kv": row["kv_hz_per_v"], "kp": row["kp_hz_per_v"],
                              "lock": crossing_vctrl(vctrl, frequency, target)}
    absent = sorted(set(curves) - set(gains))
    if absent:
        raise ValueError(f"{gains_path}: no gains for bands {absent}")

    rows = read_rows(pumps_path, {name: float for name in
                                 ("vctrl", "icp1_up_a", "icp1_dn_a", "icp2_up_a", "icp2_dn_a", "gmb_s")})
    pumps = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    if np.any(np.diff(pumps["vctrl"]) <= 0):
        raise ValueError(f"{pumps_path}: vctrl does not rise")

    if lock_band is not None:
        if lock_band not in gains:
            raise ValueError(f"the lock band {lock_band} has no gains")
        if gains[lock_band]["lock"] is None:
            gains[lock_band]["lock"] = gains[lock_band]["vctrl"]
    lockable = {band: curves[band] for band in curves if gains[band]["lock"] is not None}
    if not lockable:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz inside its window")
    band = lock_band if lock_band is not None else search_band(lockable, figures["preset_v"], target)
    lock = gains[band]["lock"]

    def icp(name):
        return 0.5 * (value_at(pumps["vctrl"], pumps[f"{name}_up_a"], lock)
                      + value_at(pumps["vctrl"], pumps[f"{name}_dn_a"], lock))

    def curve(name):
        return {"vctrl_v": pumps["vctrl"].tolist(), "up_a": pumps[f"{name}_up_a"].tolist(),
                "dn_a": pumps[f"{name}_dn_a"].tolist()}

    params = {
        "corner": corner,
        "generated_by": generated_by,
        "f_ref_hz": F_REF,
        "n_div": N_DIV,
        "bands": {str(b): {"vctrl_v": v, "f_hz": f} for b, (v, f) in curves.items()},
        "kp_hz_per_v": {str(b): gains[b]["kp"] for b in curves},
        "kv_hz_per_v": {str(b): gains[b]["kv"] for b in curves},
        "gain_vctrl_v": {str(b): gains[b]["vctrl"] for b in curves},
        "lock_vctrl_v": {str(b): gains[b]["lock"] for b in lockable},
        "lock_band": band,
        "icp1_a": icp("icp1"),
        "icp2_a": icp("icp2"),
        "icp1_curve": curve("icp1"),
        "icp2_curve": curve("icp2"),
        "gmb_s": value_at(pumps["vctrl"], pumps["gmb_s"], lock),
        "gmb_curve": {"vctrl_v": pumps["vctrl"].tolist(), "gmb_s": pumps["gmb_s"].tolist()},
        "frequency_scale": 1.0,
    }
    params.update({name: figures[name] for name in SCALARS if name in figures})
    return params


# ---- Command line ----------------------------------------------------------------

def _print(figures, digits=6):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")


def main(arguments):
    usage = ("usage: blocks.py point SETTLE WAVE... | steady RELEASE WAVE... | bands RELEASE POINTS.csv CURVES.csv"
             " | gains RELEASE KV_LOW KV_HIGH KV_STEP KP_LOW KP_HIGH KP_STEP | pumps DC.txt PROBE OUT.csv | range DC.txt | preset DC.txt"
             " | node CTRL.txt VBP.txt | detector WAVE VDD | kick WAVE VDD | startup WAVE START"
             " | params OUT.json CORNER GENERATED_BY FIGURES.txt CURVES.csv GAINS.csv PUMPS.csv [LOCK_BAND]")
    if not arguments:
        raise SystemExit(usage)
    step, rest = arguments[0], arguments[1:]
    if step == "point" and len(rest) >= 2:
        for path in rest[1:]:
            point = ring_point(path, float(rest[0]))
            frequency = point["frequency"] or 0.0
            print(f"{path} {point['cycles']} {frequency:.8g} {point['swing']:.5f}")
    elif step == "steady" and len(rest) >= 2:
        for path in rest[1:]:
            point = steady_point(path, float(rest[0]))
            frequency = point["frequency"] or 0.0
            print(f"{path} {point['cycles']} {frequency:.8g} {point['swing']:.5f} {int(point['steady'])}")
    elif step == "bands" and len(rest) == 3:
        curves = band_curves(rest[1], float(rest[0]))
        with open(rest[2], "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["band", "vctrl", "f_hz", "swing", "kept"])
            for band, curve in sorted(curves.items()):
                for vctrl, frequency, swing, kept in curve:
                    writer.writerow([band, f"{vctrl:.5f}", f"{frequency:.8g}", f"{swing:.5f}", int(kept)])
        for band, curve in sorted(curves.items()):
            running = [(v, f) for v, f, _, kept in curve if kept]
            if len(running) < 2:
                raise ValueError(f"band {band} runs at fewer than two points")
            at, locks = gain_point([v for v, _ in running], [f for _, f in running])
            kv = local_gain([v for v, _ in running], [f for _, f in running], at)
            order = np.argsort([v for v, _ in running])
            at_hz = float(np.interp(at, np.array([v for v, _ in running])[order],
                                    np.array([f for _, f in running])[order]))
            print(f"point_b{band}_v = {at:.5f}")
            print(f"point_b{band}_hz = {at_hz:.6g}")
            print(f"# band {band}: {len(running)} of {len(curve)} points run,"
                  f" {min(f for _, f in running) / 1e9:.4f} to {max(f for _, f in running) / 1e9:.4f} GHz,"
                  f" {'4.0 GHz at' if locks else 'no 4.0 GHz point, nearest end'} {at:.4f} V,"
                  f" K_v {kv / 1e9:.2f} GHz/V")
    elif step == "gains" and len(rest) == 7:
        release = float(rest[0])
        kv, kv_low, kv_high = pair_gain(rest[1], rest[2], float(rest[3]), release)
        kp, kp_low, kp_high = pair_gain(rest[4], rest[5], float(rest[6]), release)
        _print({"kv_hz_per_v": kv, "kp_hz_per_v": kp, "f_kv_low_hz": kv_low, "f_kv_high_hz": kv_high,
                "f_kp_low_hz": kp_low, "f_kp_high_hz": kp_high}, 8)
    elif step == "pumps" and len(rest) == 3:
        curves = pump_curves(rest[0], float(rest[1]))
        with open(rest[2], "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["vctrl", "icp1_up_a", "icp1_dn_a", "icp2_up_a", "icp2_dn_a", "gmb_s"])
            for k in range(curves["vctrl"].size):
                writer.writerow([f"{curves['vctrl'][k]:.5f}"] + [f"{curves[name][k]:.6e}" for name in
                                ("icp1_up", "icp1_dn", "icp2_up", "icp2_dn", "gmb")])
        for name in ("icp1_up", "icp1_dn", "icp2_up", "icp2_dn"):
            print(f"# {name} {curves[name].min() * 1e6:.3f} to {curves[name].max() * 1e6:.3f} uA")
        print(f"# g_mB {curves['gmb'].min() * 1e3:.4f} to {curves['gmb'].max() * 1e3:.4f} mS")
    elif step == "range" and len(rest) == 1:
        table = read_columns(rest[0], ["v-sweep", "i(vi_up)", "i(vi_dn)"])
        low, high = pump_range(table["v-sweep"], table["i(vi_up)"], table["i(vi_dn)"])
        _print({"vctrl_min_v": low, "vctrl_max_v": high})
    elif step == "preset" and len(rest) == 1:
        table = read_columns(rest[0], ["v-sweep", "i(vctrl)"])
        preset, resistance = thevenin(table["v-sweep"], table["i(vctrl)"])
        _print({"preset_v": preset, "tap_ohm": resistance})
    elif step == "node" and len(rest) == 2:
        _print(node_admittance(rest[0], rest[1]))
    elif step == "detector" and len(rest) == 2:
        _print(detector(rest[0], float(rest[1])))
    elif step == "kick" and len(rest) == 2:
        _print(kick(rest[0], float(rest[1])))
    elif step == "startup" and len(rest) == 2:
        when, state, final = startup(rest[0], float(rest[1]))
        print(f"startup_s = {when:.6g}")
        for name, value in state.items():
            print(f"at_{name} = {value:.6f}")
        for name, value in final.items():
            print(f"final_{name} = {value:.6f}")
    elif step == "params" and len(rest) in (7, 8):
        out, corner, generated_by = rest[:3]
        lock = int(rest[7]) if len(rest) == 8 else None
        params = plant_params(corner, generated_by, read_figures(rest[3]), *rest[4:7], lock_band=lock)
        Path(out).write_text(json.dumps(params, indent=1) + "\n")
        band = params["lock_band"]
        print(f"lock_band = {band}")
        print(f"lock_vctrl_v = {params['lock_vctrl_v'][str(band)]:.5f}")
        print(f"icp1_ua = {params['icp1_a'] * 1e6:.5g}")
        print(f"icp2_ua = {params['icp2_a'] * 1e6:.5g}")
        print(f"gmb_ms = {params['gmb_s'] * 1e3:.5g}")
        for b in params["bands"]:
            print(f"kv_b{b}_ghz_per_v = {params['kv_hz_per_v'][b] / 1e9:.5g}")
            print(f"kp_b{b}_ghz_per_v = {params['kp_hz_per_v'][b] / 1e9:.5g}")
            locks = "4.0 GHz" if b in params["lock_vctrl_v"] else "nearest end, no 4.0 GHz point"
            print(f"# band {b}: gains at {params['gain_vctrl_v'][b]:.4f} V, {locks}")
    else:
        raise SystemExit(f"blocks.py: bad arguments {arguments}\n{usage}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as problem:
        raise SystemExit(f"blocks.py: {problem}")
