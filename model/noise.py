# ----------------------------------------------------------------------------
# noise.py  phase noise and random jitter from ISF and noise
# ----------------------------------------------------------------------------
"""Random jitter estimate of the PLL from simulated sensitivities and noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate. The ring's impulse
sensitivity function (ISF) comes from charge kicks in a transient, the
noise of each source from .noise at DC bias points, and the ring's phase
noise follows Hajimiri and Lee ("A general theory of phase noise in
electrical oscillators", IEEE JSSC, 1998): white noise is weighted by the
rms of the effective ISF and flicker noise by its mean.

Phases are in radians, positive for an advance of the waveform. L(f) is the
single-sideband phase noise, half the one-sided phase spectrum, in 1/Hz.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop
from model.measure import crossings, read_wrdata

# ---- Settings ----------------------------------------------------------------

STAGES           = 4         # delay cells in the ring
SETTLE_CYCLES    = 0.75      # ring cycles from a kick to its phase reading
GUARD_CYCLES     = 0.1       # ring cycles kept clear before the next kick
SPREAD_LIMIT     = 0.1       # largest spread of one phase reading, share of its step
PERIOD_SETTLED   = 0.01      # largest share a cycle from the first kick on may differ from the median
HARMONICS        = 6         # Fourier terms of the fitted ISF
REFERENCE_FLOOR  = -150.0    # dBc/Hz of the reference, an assumption
BAND_LOW_HZ      = 1e4       # integration limits of the random jitter
BAND_HIGH_HZ     = 1e8

ISF_WAVES  = ["pu0", "nu0", "pu2", "nu2", "pu3", "nu3", "pk0", "nk0", "pk2", "nk2", "vbn", "vbp"]
CELL_WAVES = ["inp", "inn", "outp", "outn", "vbn", "vbp"]


# ---- Input -------------------------------------------------------------------

def read_raw(path):
    """Frequency and named vectors of an ngspice ASCII rawfile holding one noise spectrum plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    values = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "0"))
            names = [row.split()[1] for row in lines[index + 1:index + 1 + count] if len(row.split()) >= 2]
            index += count
        elif line.startswith("Values:"):
            values = " ".join(lines[index + 1:]).split()
            break
        elif ":" in line:
            key, text = line.split(":", 1)
            header[key.strip()] = text.strip()
        index += 1

    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise ValueError(f"{path}: not a noise spectrum plot")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if len(names) != count or count < 2 or names[0] != "frequency":
        raise ValueError(f"{path}: garbled variable list")
    if values is None or len(values) != points * (count + 1):
        raise ValueError(f"{path}: {0 if values is None else len(values)} values, expected {points * (count + 1)}")
    try:
        table = np.array([float(value) for value in values]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequency not rising")
    return frequency, names[1:], table[:, 1:]


def device_powers(path):
    """Frequency and {(copy, device): (white, flicker)} noise powers from a rawfile, in unit^2/Hz.

    Names are onoise_<device path>_<source>, as ngspice writes them for every
    noise source of every device. The copy is the first instance of the path.
    """
    frequency, names, table = read_raw(path)
    columns = [(name[len("onoise_"):], index) for index, name in enumerate(names) if name.startswith("onoise_")]
    labels = [label for label, _ in columns]
    totals = {label for label, _ in columns
              if label != "spectrum" and any(other.startswith(label + "_") for other in labels)}
    if not totals:
        raise ValueError(f"{path}: no device noise vectors")

    powers = {}
    for label, index in columns:
        if label in totals or label == "spectrum":
            continue
        owners = [total for total in totals if label.startswith(total + "_")]
        if not owners:
            raise ValueError(f"{path}: vector onoise_{label} belongs to no device")
        owner = max(owners, key=len)
        source = label[len(owner) + 1:]
        parts = owner.split(".")
        if len(parts) < 3:
            raise ValueError(f"{path}: device {owner} sits in no copy")
        key = (parts[1], ".".join(parts[2:]))
        white, flicker = powers.get(key, (np.zeros(frequency.size), np.zeros(frequency.size)))
        power = table[:, index] ** 2
        if source == "1overf":
            flicker = flicker + power
        else:
            white = white + power
        powers[key] = (white, flicker)
    return frequency, powers


# ---- Impulse sensitivity -------------------------------------------------------

def paired_edges(t, reference, kicked, period):
    """Zero crossings of the reference waveform and the kicked waveform's crossing of the same sense
    nearest each, kept where the two lie within a quarter period."""
    pairs = []
    for edge in ("rise", "fall"):
        ours = crossings(t, reference, 0.0, edge)
        theirs = crossings(t, kicked, 0.0, edge)
        if theirs.size == 0:
            continue
        index = np.clip(np.searchsorted(theirs, ours), 1, max(theirs.size - 1, 1))
        before = theirs[index - 1]
        after = theirs[np.minimum(index, theirs.size - 1)]
        nearest = np.where(np.abs(before - ours) <= np.abs(after - ours), before, after)
        close = np.abs(nearest - ours) < period / 4
        pairs += list(zip(ours[close], nearest[close]))
    if not pairs:
        raise ValueError("no edge of the kicked ring lies near the reference ring's")
    pairs.sort()
    return np.array([a for a, _ in pairs]), np.array([b for _, b in pairs])


def period_of(t, v):
    """Median period of the rising zero crossings of v."""
    rise = crossings(t, v, 0.0, "rise")
    if rise.size < 3:
        raise ValueError("fewer than three rising crossings")
    return float(np.median(np.diff(rise)))


def isf(t, reference, kicked, phase_wave, kick_times, kick_charges, q_max,
        settle_cycles=SETTLE_CYCLES, guard_cycles=GUARD_CYCLES):
    """ISF samples from one kicked and one reference waveform.

    reference and kicked are one differential node of the two rings,
    phase_wave the kicked node's differential waveform in the reference ring.
    Each kick's phase step is the change of the mean edge offset between the
    windows after it and before it, so the shift that earlier kicks left is
    taken off. The reading before the first kick spans one kick spacing,
    like the others. Returns (phases, gammas, steps, spreads): phase of the kick
    from the last rising crossing of phase_wave, Gamma = step * q_max / q,
    the step in rad, and the spread of the edge offsets in each window.
    """
    t = np.asarray(t, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    kick_charges = np.asarray(kick_charges, dtype=float)
    if kick_times.size < 2 or kick_times.size != kick_charges.size:
        raise ValueError("need at least two kicks, each with a charge")
    if np.any(np.diff(kick_times) <= 0):
        raise ValueError("kick times must rise")
    if np.any(kick_charges == 0) or q_max <= 0:
        raise ValueError("kick charges and q_max must not be zero")

    period = period_of(t, phase_wave)
    rises = crossings(t, phase_wave, 0.0, "rise")
    cycles = np.diff(rises)[rises[:-1] >= kick_times[0] - period]
    if cycles.size and np.max(np.abs(cycles / period - 1)) > PERIOD_SETTLED:
        raise ValueError(f"ring period moves by {100 * np.max(np.abs(cycles / period - 1)):.2g} % "
                         "after the first kick; the ring has not settled")
    ref_edges, kick_edges = paired_edges(t, reference, kicked, period)
    offsets = kick_edges - ref_edges

    settle = settle_cycles * period
    guard = guard_cycles * period
    # the window before the first kick is as long as those between kicks, so
    # the two copies' start-up drift apart does not enter the first reading
    first_start = max(t[0] + settle, kick_times[0] - (kick_times[1] - kick_times[0]) + settle)
    starts = np.concatenate([[first_start], kick_times + settle])
    stops = np.concatenate([kick_times - guard, [t[-1]]])
    means = []
    spreads = []
    for start, stop in zip(starts, stops):
        inside = (ref_edges >= start) & (ref_edges <= stop) & (kick_edges >= start) & (kick_edges <= stop)
        if not np.any(inside):
            raise ValueError(f"no edge between {start:.4g} s and {stop:.4g} s to read the phase")
        means.append(offsets[inside].mean())
        spreads.append(np.ptp(offsets[inside]))
    means = np.array(means)
    spreads = np.array(spreads)

    steps = -2 * math.pi * np.diff(means) / period
    phases = []
    for time in kick_times:
        before = rises[rises <= time]
        if before.size == 0:
            raise ValueError(f"kick at {time:.4g} s comes before the first rising crossing")
        phases.append(2 * math.pi * (((time - before[-1]) / period) % 1.0))
    gammas = steps * q_max / kick_charges
    return np.array(phases), gammas, steps, np.maximum(spreads[:-1], spreads[1:])


def fit_isf(phases, gammas, harmonics=HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of Gamma = c0 + sum a_n cos(n x) + b_n sin(n x)."""
    phases = np.asarray(phases, dtype=float)
    gammas = np.asarray(gammas, dtype=float)
    if phases.size != gammas.size:
        raise ValueError("phases and gammas differ in length")
    harmonics = min(harmonics, (phases.size - 1) // 3)
    if harmonics < 1:
        raise ValueError("too few ISF samples for a fit")
    columns = [np.ones(phases.size)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), gammas, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    """Fitted Gamma at the given phases."""
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return value


def isf_figures(coefficients):
    """Gamma_dc and Gamma_rms of a fitted ISF."""
    dc = float(coefficients[0])
    rms = math.sqrt(dc ** 2 + 0.5 * float(np.sum(np.asarray(coefficients[1:]) ** 2)))
    return dc, rms


def fold(t, v, rises, phases):
    """Mean of v at each phase (rad) over the whole cycles between the rising crossings."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2:
        raise ValueError("need two rising crossings for a whole cycle")
    starts = rises[:-1]
    lengths = np.diff(rises)
    times = starts[:, None] + lengths[:, None] * (np.asarray(phases)[None, :] / (2 * math.pi))
    return np.interp(times, t, v).mean(axis=0)


def node_capacitance(t, kicked, reference, kick_times, kick_charges, duration):
    """Mean of q over the step that each kick leaves between the kicked and the reference node."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(kicked, dtype=float) - np.asarray(reference, dtype=float)
    before = np.interp(np.asarray(kick_times) - duration / 2, t, difference)
    after = np.interp(np.asarray(kick_times) + duration / 2, t, difference)
    steps = after - before
    if np.any(steps * np.asarray(kick_charges) <= 0):
        raise ValueError("a kick did not move its node the way of its charge")
    return float(np.mean(np.asarray(kick_charges) / steps))


# ---- Ring phase noise ------------------------------------------------------------

def ring_noise(gamma_p, gamma_n, powers_p, powers_n, powers_sum, q_max, stages=STAGES):
    """Rate of the ring's phase noise, S of dphi/dt in rad^2/s^2/Hz, from one cell's noise over the cycle.

    gamma_p and gamma_n are the ISF of the cell's two outputs at the sample
    phases (uniform over the cycle). powers_* map each sample to
    {device: (white, flicker)} short-circuit noise currents on the outputs
    and on their sum, in A^2/Hz per frequency. White noise adds in power over
    the cycle, flicker adds in amplitude because one slow source is modulated
    by the bias. Each device's current on its stronger output is taken as
    positive; its sign on the other output follows from the sum.
    """
    samples = len(gamma_p)
    if samples < 4 or not (len(gamma_n) == len(powers_p) == len(powers_n) == len(powers_sum) == samples):
        raise ValueError("need at least four samples, each with ISF and noise on both outputs and their sum")
    if q_max <= 0:
        raise ValueError("q_max must be positive")
    devices = set(powers_p[0])
    for table in list(powers_p) + list(powers_n) + list(powers_sum):
        if set(table) != devices:
            raise ValueError("every sample must hold the same devices")

    white_total = 0.0
    flicker_total = 0.0
    for device in sorted(devices):
        flicker_sum = 0.0
        for k in range(samples):
            g_p, g_n = gamma_p[k], gamma_n[k]
            for part in (0, 1):
                p = powers_p[k][device][part]
                n = powers_n[k][device][part]
                cross = (powers_sum[k][device][part] - p - n) / 2
                if part == 0:
                    white_total = white_total + (g_p ** 2 * p + g_n ** 2 * n + 2 * g_p * g_n * cross) / samples
                else:
                    sign = np.where(cross >= 0, 1.0, -1.0)
                    stronger_p = p >= n
                    amplitude_p = np.sqrt(p) * np.where(stronger_p, 1.0, sign)
                    amplitude_n = np.sqrt(n) * np.where(stronger_p, sign, 1.0)
                    flicker_sum = flicker_sum + (g_p * amplitude_p + g_n * amplitude_n) / samples
        flicker_total = flicker_total + flicker_sum ** 2
    return stages * (white_total + flicker_total) / q_max ** 2


# ---- Loop ------------------------------------------------------------------------

def signed_gains(params, band):
    """Loop gains at the band's lock point with K_v and K_p carrying their signs (Hz/V)."""
    gains = loop.gains(params, band)
    curve = params["bands"][str(band)]
    slope = loop.TuningCurve(curve["vctrl_v"], curve["f_hz"]).slope(gains["vctrl"])
    gains["kv_signed"] = math.copysign(gains["kv"], slope)
    gains["kp_signed"] = math.copysign(gains["kp"], params["kp_hz_per_v"][str(band)])
    return gains


def pump_transfers(params, gains, frequencies):
    """Output phase per pump noise current in open loop (rad/A), integral and proportional pump.

    The integral pump's current integrates on C1 into vctrl, the
    proportional pump's current drops across 1/g_mB and C2 on vbp, and the
    ring integrates the frequency that each voltage sets.
    """
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    integral = 2 * math.pi * gains["kv"] / (s * s * params["c1_f"])
    proportional = 2 * math.pi * gains["kp"] / (s * (gains["gmb"] + s * params["c2_f"]))
    return integral, proportional


# ---- Integration -----------------------------------------------------------------

def integrate(frequencies, values, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Integral of a positive spectrum from low to high, exact for a power law between points."""
    f = np.asarray(frequencies, dtype=float)
    y = np.asarray(values, dtype=float)
    if f.size < 2 or f.size != y.size:
        raise ValueError("need matching arrays of at least two points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise ValueError("spectrum must be positive and finite")
    if low < f[0] * (1 - 1e-9) or high > f[-1] * (1 + 1e-9) or high <= low:
        raise ValueError(f"spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")

    log_f = np.log(f)
    log_y = np.log(y)
    inner = f[(f > low) & (f < high)]
    edges = np.concatenate([[low], inner, [high]])
    levels = np.exp(np.interp(np.log(edges), log_f, log_y))
    total = 0.0
    for f0, f1, y0, y1 in zip(edges[:-1], edges[1:], levels[:-1], levels[1:]):
        slope = math.log(y1 / y0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += y0 * f0 * math.log(f1 / f0)
        else:
            total += y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_rms(frequencies, phase_noise, f0, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """rms jitter in s, sqrt(2 * integral of L(f) df) / (2 pi f0)."""
    if f0 <= 0:
        raise ValueError("carrier frequency must be positive")
    return math.sqrt(2 * integrate(frequencies, phase_noise, low, high)) / (2 * math.pi * f0)


def dbc(values):
    return 10 * np.log10(np.asarray(values, dtype=float))


# ---- Steps of the jitter script ----------------------------------------------------

def _write_csv(path, names, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in zip(*columns):
            writer.writerow([f"{value:.9g}" for value in row])


def _read_csv(path, names):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(name not in rows[0] for name in names):
        raise ValueError(f"{path}: needs the columns {names}")
    try:
        table = {name: np.array([float(row[name]) for row in rows]) for name in names}
    except (TypeError, ValueError):
        raise ValueError(f"{path}: non-numeric field") from None
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise ValueError(f"{path}: NaN or infinity")
    return table


def _figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def step_carrier(arguments):
    params = loop.read_params(arguments.params)
    _figure("f0_hz", params["f_ref_hz"] * params["n_div"], 6)


def step_isf(arguments):
    waves = read_wrdata(arguments.wave, ISF_WAVES)
    t = waves["pu0"][0]
    v = {name: vector for name, (_, vector) in waves.items()}
    kicks = _read_csv(arguments.kicks, ["time", "charge"])
    phase_wave = v["pu0"] - v["nu0"]
    period = period_of(t, phase_wave)

    settled = t >= kicks["time"][0] - period
    swing = float(np.ptp(v["pu0"][settled]))
    capacitance = node_capacitance(t, v["pk0"], v["pu0"], kicks["time"], kicks["charge"], arguments.duration)
    q_max = capacitance * swing
    phases, gammas, steps, spreads = isf(t, v["pu2"] - v["nu2"], v["pk2"] - v["nk2"], phase_wave,
                                         kicks["time"], kicks["charge"], q_max)
    step_rms = float(np.sqrt(np.mean(steps ** 2)))
    spread_share = float(np.max(spreads)) * 2 * math.pi / period / step_rms
    if spread_share > SPREAD_LIMIT:
        raise ValueError(f"edge offsets spread by {spread_share:.2f} of the rms phase step; kicks too close")
    coefficients = fit_isf(phases, gammas)
    fitted = isf_value(coefficients, phases)
    dc, rms = isf_figures(coefficients)
    _write_csv(arguments.out, ["phase_rad", "gamma", "step_rad", "charge_c"],
               [phases, gammas, steps, kicks["charge"]])

    # cell bias over the cycle, stage 0 with inputs n3 and p3
    count = arguments.samples
    points = 2 * math.pi * np.arange(count) / count
    rises = crossings(t, phase_wave, 0.0, "rise")
    rises = rises[rises >= t[settled][0]]
    sources = {"inp": "nu3", "inn": "pu3", "outp": "pu0", "outn": "nu0", "vbn": "vbn", "vbp": "vbp"}
    levels = {name: fold(t, v[wave], rises, points) for name, wave in sources.items()}
    _write_csv(arguments.samples_out, ["phase_rad"] + CELL_WAVES + ["gamma_p", "gamma_n"],
               [points] + [levels[name] for name in CELL_WAVES]
               + [isf_value(coefficients, points), isf_value(coefficients, points + math.pi)])

    _figure("period_ps", period * 1e12)
    _figure("swing_v", swing)
    _figure("c_node_ff", capacitance * 1e15)
    _figure("q_max_fc", q_max * 1e15)
    _figure("kick_share", float(np.max(np.abs(kicks["charge"]))) / q_max)
    _figure("gamma_dc", dc)
    _figure("gamma_rms", rms)
    _figure("gamma_max", float(np.max(gammas)))
    _figure("gamma_min", float(np.min(gammas)))
    _figure("isf_fit_error", float(np.sqrt(np.mean((gammas - fitted) ** 2))) / rms)
    _figure("isf_spread", spread_share)


def _read_slopes(path):
    """d vbn / d vctrl and d vbp / d vctrl from the bias deck's three-point DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if rows and not rows[0][0][0].isdigit() and rows[0][0][0] not in "+-.":
        rows = rows[1:]
    if len(rows) < 2 or any(len(row) != 4 for row in rows):
        raise ValueError(f"{path}: needs rows of sweep, vbn, sweep, vbp")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ValueError(f"{path}: non-numeric field") from None
    vctrl = table[:, 0]
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError(f"{path}: sweep not rising")
    return float(np.polyfit(vctrl, table[:, 1], 1)[0]), float(np.polyfit(vctrl, table[:, 3], 1)[0])


def _same_grid(reference, other, path):
    if reference.size != other.size or not np.allclose(reference, other, rtol=1e-9):
        raise ValueError(f"{path}: frequency points differ from the other noise runs")


def _per_copy(path, copies):
    """{copy: {device: (white, flicker)}} of a rawfile, for the named copies, and its frequencies."""
    frequency, powers = device_powers(path)
    table = {copy: {} for copy in copies}
    for (copy, device), parts in powers.items():
        if copy in table:
            table[copy][device] = parts
    empty = [copy for copy, devices in table.items() if not devices]
    if empty:
        raise ValueError(f"{path}: no noise from {empty}")
    return frequency, table


def step_estimate(arguments):
    params = loop.read_params(arguments.params)
    band = arguments.band
    gains = signed_gains(params, band)
    f0 = params["f_ref_hz"] * params["n_div"]
    samples = _read_csv(arguments.samples, ["phase_rad", "gamma_p", "gamma_n"])
    count = samples["phase_rad"].size

    # ring
    names = [f"xs{k}" for k in range(count)]
    frequency, cell_p = _per_copy(arguments.cell[0], names)
    tables = [cell_p]
    for path in arguments.cell[1:]:
        grid, table = _per_copy(path, names)
        _same_grid(frequency, grid, path)
        tables.append(table)
    rate = ring_noise(samples["gamma_p"], samples["gamma_n"], *[[table[name] for name in names] for table in tables],
                      arguments.q_max)
    omega = 2 * math.pi * frequency
    ring_free = rate / omega ** 2 / 2

    # bias generator on vbn and vbp
    slope_vbn, slope_vbp = _read_slopes(arguments.slopes)
    if slope_vbn == 0:
        raise ValueError("vbn does not follow vctrl")
    k_n = (gains["kv_signed"] - gains["kp_signed"] * slope_vbp) / slope_vbn
    k_p = gains["kp_signed"]
    bias = []
    for path in arguments.bias:
        grid, table = _per_copy(path, ["xbias", "xstart"])
        _same_grid(frequency, grid, path)
        bias.append(sum(white + flicker for devices in table.values() for white, flicker in devices.values()))
    on_vbn, on_vbp, on_sum = bias
    cross = (on_sum - on_vbn - on_vbp) / 2
    fm = k_n ** 2 * on_vbn + k_p ** 2 * on_vbp + 2 * k_n * k_p * cross
    bias_free = fm / frequency ** 2 / 2

    # pumps, idle but for the detector's reset pulse in each reference period
    # (the plant schema's detector delay where the set has no reset_pulse_s)
    pulse = params.get("reset_pulse_s", params["detector_delay_s"])
    share = pulse * params["f_ref_hz"]
    grid, pumps = _per_copy(arguments.pump, ["xi_idle", "xi_both", "xp_idle", "xp_both"])
    _same_grid(frequency, grid, arguments.pump)
    current = {}
    for pump in ("i", "p"):
        idle = sum(white + flicker for white, flicker in pumps[f"x{pump}_idle"].values())
        both = sum(white + flicker for white, flicker in pumps[f"x{pump}_both"].values())
        current[pump] = (1 - share) * idle + share * both

    low_pass, high_pass = loop.closed_loop(params, band, frequency, form=arguments.form)
    integral, proportional = pump_transfers(params, gains, frequency)
    n = params["n_div"]
    reference_floor = 10 ** (REFERENCE_FLOOR / 10)
    sources = {
        "ring":      ring_free * high_pass ** 2,
        "bias":      bias_free * high_pass ** 2,
        "pump_i":    np.abs(integral) ** 2 * high_pass ** 2 * current["i"] / 2,
        "pump_p":    np.abs(proportional) ** 2 * high_pass ** 2 * current["p"] / 2,
        "reference": reference_floor * n ** 2 * low_pass ** 2,
    }
    total = sum(sources.values())

    columns = [frequency, dbc(ring_free)] + [dbc(value) for value in sources.values()] + [dbc(total)]
    _write_csv(arguments.out, ["frequency_hz", "ring_free_dbc"] + [f"{name}_dbc" for name in sources]
               + ["total_dbc"], columns)

    at = float(np.interp(6.0, np.log10(frequency), dbc(ring_free)))
    print(f"# estimate from ISF kicks and .noise at DC bias points, not a noise simulation")
    print(f"# loop at its lock point {gains['vctrl']:.4f} V, decks at {arguments.vctrl:.4f} V")
    _figure("kv_ghz_per_v", gains["kv_signed"] / 1e9)
    _figure("kp_ghz_per_v", k_p / 1e9)
    _figure("kn_ghz_per_v", k_n / 1e9)
    _figure("ring_free_1mhz_dbc", at)
    for name, value in sources.items():
        _figure(f"rj_{name}_ps", jitter_rms(frequency, value, f0) * 1e12)
    _figure("rj_ps", jitter_rms(frequency, total, f0) * 1e12)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steps of the random jitter estimate")
    steps = parser.add_subparsers(dest="step", required=True)
    carrier = steps.add_parser("carrier", help="carrier frequency of the loop parameters")
    carrier.add_argument("params")
    carrier.set_defaults(handler=step_carrier)

    kicked = steps.add_parser("isf", help="ISF from the kick transient and the cell bias over the cycle")
    kicked.add_argument("wave", help="wrdata file of the kick transient")
    kicked.add_argument("kicks", help="CSV of kick times and charges")
    kicked.add_argument("out", help="CSV of the ISF samples to write")
    kicked.add_argument("samples_out", help="CSV of the cell bias points to write")
    kicked.add_argument("--duration", type=float, required=True, help="length of one kick in s")
    kicked.add_argument("--samples", type=int, required=True, help="bias points over the cycle")
    kicked.set_defaults(handler=step_isf)

    estimate = steps.add_parser("estimate", help="phase noise by source and the random jitter")
    estimate.add_argument("params", help="loop parameters in the plant schema")
    estimate.add_argument("--band", type=int, required=True)
    estimate.add_argument("--vctrl", type=float, required=True, help="vctrl of the decks, V")
    estimate.add_argument("--q-max", type=float, required=True, help="q_max of the kicked node, C")
    estimate.add_argument("--samples", required=True, help="CSV of the cell bias points with their ISF")
    estimate.add_argument("--cell", nargs=3, required=True, help="cell rawfiles: outp, outn, their sum")
    estimate.add_argument("--bias", nargs=3, required=True, help="bias rawfiles: vbn, vbp, their sum")
    estimate.add_argument("--slopes", required=True, help="wrdata file of vbn and vbp against vctrl")
    estimate.add_argument("--pump", required=True, help="pump rawfile")
    estimate.add_argument("--out", required=True, help="CSV of L(f) by source to write")
    estimate.add_argument("--form", default="cycle", choices=["cycle", "continuous"],
                          help="closed-loop form of model/loop.py")
    estimate.set_defaults(handler=step_estimate)
    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except ValueError as error:
        print(f"noise.py {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
