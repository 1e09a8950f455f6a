# ----------------------------------------------------------------------------
# biascheck.py  bias offsets, bias loop margin and supply response
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import numeric_rows, read_wrdata
from model.tuning import HYSTERESIS, last_cycles, read_table, swing_edges


# ---- Input -----------------------------------------------------------------

def read_columns(path, count):
    """Scale and count value columns of an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if rows and rows[0][0].lower() in ("frequency", "time"):
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two data rows")
    table = numeric_rows(path, rows, count + 1)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the scale does not rise")
    return table


# ---- Offsets on vctrl ------------------------------------------------------

def worst_offset(vctrl, level, low, high):
    """Largest offset of level from vctrl over low to high, signed, and the vctrl where it lies."""
    vctrl = np.asarray(vctrl, dtype=float)
    offset = np.asarray(level, dtype=float) - vctrl
    inside = np.flatnonzero((vctrl >= low - 1e-9) & (vctrl <= high + 1e-9))
    if inside.size == 0:
        raise ValueError(f"no sweep point between {low:g} and {high:g} V")
    worst = inside[np.argmax(np.abs(offset[inside]))]
    return float(offset[worst]), float(vctrl[worst])


def window_offsets(path, low, high):
    """Worst replica and vbp offsets from vctrl over the tuning window of a window sweep table."""
    table = read_table(path, {"vctrl": float, "replica": float, "vbp": float})
    replica, replica_at = worst_offset(table["vctrl"], table["replica"], low, high)
    vbp, vbp_at = worst_offset(table["vctrl"], table["vbp"], low, high)
    return {"replica_mv": 1e3 * replica, "replica_vctrl": replica_at, "vbp_mv": 1e3 * vbp, "vbp_vctrl": vbp_at}


# ---- Bias loop -------------------------------------------------------------

def middlebrook(v_load, v_drive, i_drive):
    """Loop gain of a break by Middlebrook's double injection.

    The voltage run drives 1 V between the drive side and the load side (load
    side positive) and gives both node voltages; the current run injects 1 A
    into the load side and gives the current that flows on into the drive side.
    """
    v_load = np.asarray(v_load, dtype=complex)
    v_drive = np.asarray(v_drive, dtype=complex)
    i_drive = np.asarray(i_drive, dtype=complex)
    if np.any(v_load == 0) or np.any(i_drive == 1):
        raise ValueError("an injection left one side of the break without a signal")
    voltage_ratio = -v_drive / v_load
    current_ratio = i_drive / (1 - i_drive)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop gain.

    The phase is unwrapped from the lowest frequency, where the gain must be
    above 1 with a phase within 90 degrees of zero. Of several unity crossings
    the one with the least margin is given.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size != gain.size or frequency.size < 2:
        raise ValueError("frequency and gain differ in length or hold fewer than two points")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not magnitude[0] > 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, not above 1")
    if abs(phase[0]) > 90:
        raise ValueError(f"loop phase {phase[0]:.1f} degrees at the lowest frequency: positive feedback")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise ValueError("the loop gain does not fall through 1 in the sweep")
    found = []
    for index in falls:
        share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        unity = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + angle, float(unity)))
    margin, unity = min(found)
    return unity, margin


def loop_margin(voltage_path, current_path):
    """Unity-gain frequency and phase margin from the two injection runs of the loop deck."""
    voltage = read_columns(voltage_path, 4)
    current = read_columns(current_path, 2)
    if voltage.shape[0] != current.shape[0] or np.any(voltage[:, 0] != current[:, 0]):
        raise ValueError(f"{voltage_path} and {current_path} differ in frequency")
    gain = middlebrook(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4],
                       current[:, 1] + 1j * current[:, 2])
    return phase_margin(voltage[:, 0], gain) + (float(abs(gain[0])),)


# ---- Supply response -------------------------------------------------------

def partials(delta, frequencies):
    """Central differences of ring frequency in Hz/V from pairs (name, low, high) taken delta apart."""
    if not delta > 0:
        raise ValueError("the step must be positive")
    result = {}
    for name, low, high in frequencies:
        if not (low > 0 and high > 0):
            raise ValueError(f"the {name} pair holds a stopped ring")
        result[name] = (high - low) / (2 * delta)
    return result


def ring_partials(delta, waves):
    """Partial derivatives and mean frequency from records named NAME_low and NAME_high."""
    names = sorted({key.rsplit("_", 1)[0] for key in waves})
    pairs = []
    every = []
    for name in names:
        if f"{name}_low" not in waves or f"{name}_high" not in waves:
            raise ValueError(f"{name}: a record of the pair is missing")
        frequency = []
        for side in ("low", "high"):
            wave = read_wrdata(waves[f"{name}_{side}"], ["p", "n"])
            t, plus = wave["p"]
            frequency.append(last_cycles(t, plus, wave["n"][1])[0])
        pairs.append((name, frequency[0], frequency[1]))
        every.extend(frequency)
    return partials(delta, pairs), float(np.mean(every))


def supply_response(slopes, vbn_gain, vbp_gain):
    """Frequency deviation in Hz per volt of vdd, and the ring's own partial derivative in vdd.

    The slope named supply is taken along vdd with vbn and vbp moved by the real
    parts of their responses to vdd (complex, at the ripple frequency), so it is the
    in-phase part in one difference. The vdd, vbn and vbp terms nearly cancel in it,
    and three separate differences would add their errors. The quadrature part
    comes from the slopes in vbn and vbp.
    """
    for name in ("supply", "vbn", "vbp"):
        if name not in slopes:
            raise ValueError(f"no partial derivative in {name}")
    vbn_gain, vbp_gain = complex(vbn_gain), complex(vbp_gain)
    quadrature = slopes["vbn"] * vbn_gain.imag + slopes["vbp"] * vbp_gain.imag
    own = slopes["supply"] - slopes["vbn"] * vbn_gain.real - slopes["vbp"] * vbp_gain.real
    return abs(complex(slopes["supply"], quadrature)), own


def frequency_deviation(t, plus, minus, ripple, start, stop):
    """Amplitude in Hz of the ripple-frequency part of a ring's cycle frequency between start and stop.

    Each whole cycle gives one frequency at its middle. A least-squares fit of a
    constant, a slope and the sine and cosine at the ripple frequency removes the
    mean and a slow drift.
    """
    t = np.asarray(t, dtype=float)
    edges = swing_edges(t, np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float),
                        -HYSTERESIS, HYSTERESIS)
    edges = edges[(edges >= start) & (edges <= stop)]
    if not ripple > 0 or not stop > start:
        raise ValueError("the ripple frequency and the span must be positive")
    if edges.size < 3 or edges[-1] - edges[0] < 0.9 / ripple:
        raise ValueError("the record holds less than a ripple period of ring cycles")
    middle = 0.5 * (edges[1:] + edges[:-1])
    cycle = 1.0 / np.diff(edges)
    angle = 2 * math.pi * ripple * middle
    basis = np.column_stack([np.ones_like(middle), middle - middle.mean(), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, cycle, rcond=None)
    return float(math.hypot(solution[2], solution[3])), float(solution[0])


def ripple_deviation(path, ripple, amplitude, start, stop):
    """Hz per volt of vdd ripple from a ring record (wrdata t p0 t n0)."""
    if not amplitude > 0:
        raise ValueError("the ripple amplitude must be positive")
    wave = read_wrdata(path, ["p0", "n0"])
    t, plus = wave["p0"]
    deviation, mean = frequency_deviation(t, plus, wave["n0"][1], ripple, start, stop)
    return deviation / amplitude, mean


# ---- Figures ---------------------------------------------------------------

def worst(pairs, key=abs):
    """Name and value of the pair whose value is largest by key."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no values")
    return max(pairs, key=lambda pair: key(pair[1]))


def least(pairs):
    """Name and value of the smallest value."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no values")
    return min(pairs, key=lambda pair: pair[1])


def read_figures(path):
    """Dict of the name = value lines of a figures file; any other line fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines()):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise ValueError(f"{path}: line {number + 1} is not 'name = value'")
        try:
            found[words[0]] = float(words[2])
        except ValueError:
            raise ValueError(f"{path}: line {number + 1} holds no number") from None
    return found


TABLE_ROWS = [
    ("window_replica_mv", "Replica output less vctrl, worst over the window (mV)", "{:+.2f}"),
    ("window_vbp_mv", "vbp less vctrl, worst over the window (mV)", "{:+.2f}"),
    ("lock_replica_mv", "Replica output less vctrl, worst at a band's lock (mV)", "{:+.2f}"),
    ("lock_vbp_mv", "vbp less vctrl, worst at a band's lock (mV)", "{:+.2f}"),
    ("margin_deg", "Bias loop phase margin, least (degrees)", "{:.1f}"),
    ("unity_mhz", "Bias loop unity-gain frequency at that point (MHz)", "{:.0f}"),
    ("supply_mhz_per_mv", "Frequency per mV of vdd at 25 MHz, worst band (MHz/mV)", "{:.3f}"),
    ("supply_ppm_per_mv", "The same in ppm/mV", "{:.0f}"),
    ("ripple_mhz_per_mv", "Transient check at tt, band 3 (MHz/mV)", "{:.3f}"),
    ("ripple_estimate_mhz_per_mv", "Estimate in the same band (MHz/mV)", "{:.3f}"),
    ("cpu_s", "CPU (s)", "{:.0f}"),
]


def corner_table(runs):
    """Markdown table of the worst figures of each corner run (corner, figures path)."""
    header = "| Figure | " + " | ".join(corner for corner, _ in runs) + " |"
    lines = [header, "|---|" + "---|" * len(runs)]
    tables = [read_figures(path) for _, path in runs]
    for name, label, form in TABLE_ROWS:
        cells = [form.format(table[name]) if name in table else "-" for table in tables]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: biascheck.py window DC.csv LOW HIGH | margin VOLTAGE.txt CURRENT.txt"
         " | partials DELTA NAME=WAVE... | supply DSUPPLY DVBN DVBP VBN_RE VBN_IM VBP_RE VBP_IM RING_GHZ"
         " | ripple WAVE HZ AMPLITUDE START STOP | worst NAME=VALUE... | least NAME=VALUE..."
         " | table CORNER=FIGURES...")


def named_values(arguments):
    pairs = []
    for pair in arguments:
        name, sign, value = pair.partition("=")
        if not sign or not name:
            raise ValueError(f"bad pair {pair!r}")
        pairs.append((name, float(value)))
    return pairs


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "window" and len(arguments) == 4:
            figures = window_offsets(arguments[1], float(arguments[2]), float(arguments[3]))
            for name, value in figures.items():
                print(f"{name} = {value:.5g}")
        elif step == "margin" and len(arguments) == 3:
            unity, margin, low_gain = loop_margin(arguments[1], arguments[2])
            print(f"unity_mhz = {unity / 1e6:.5g}")
            print(f"margin_deg = {margin:.4g}")
            print(f"low_gain = {low_gain:.4g}")
        elif step == "partials" and len(arguments) >= 3:
            waves = dict(pair.split("=", 1) for pair in arguments[2:])
            slopes, mean = ring_partials(float(arguments[1]), waves)
            for name, value in slopes.items():
                print(f"d{name}_ghz_per_v = {value / 1e9:.6g}")
            print(f"ring_ghz = {mean / 1e9:.6g}")
        elif step == "supply" and len(arguments) == 9:
            values = [float(word) for word in arguments[1:]]
            slopes = {"supply": values[0] * 1e9, "vbn": values[1] * 1e9, "vbp": values[2] * 1e9}
            response, own = supply_response(slopes, complex(values[3], values[4]), complex(values[5], values[6]))
            print(f"dvdd_ghz_per_v = {own / 1e9:.6g}")
            print(f"supply_mhz_per_mv = {response * 1e-9:.5g}")
            print(f"supply_ppm_per_mv = {response * 1e-3 / (values[7] * 1e9) * 1e6:.5g}")
        elif step == "ripple" and len(arguments) == 6:
            response, mean = ripple_deviation(arguments[1], *(float(word) for word in arguments[2:]))
            print(f"ripple_mhz_per_mv = {response * 1e-9:.5g}")
            print(f"ripple_ring_ghz = {mean / 1e9:.6g}")
        elif step == "worst" and len(arguments) >= 2:
            name, value = worst(named_values(arguments[1:]))
            print(f"worst = {value:.6g}")
            print(f"at = {name}")
        elif step == "least" and len(arguments) >= 2:
            name, value = least(named_values(arguments[1:]))
            print(f"least = {value:.6g}")
            print(f"at = {name}")
        elif step == "table" and len(arguments) >= 2:
            runs = [pair.split("=", 1) for pair in arguments[1:]]
            print(corner_table(runs), end="")
        else:
            raise SystemExit(f"biascheck.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"biascheck.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
