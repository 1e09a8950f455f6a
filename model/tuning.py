# ----------------------------------------------------------------------------
# tuning.py  ring tuning window, band range and divider ratio
# ----------------------------------------------------------------------------

import csv
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata

REPLICA_TOLERANCE = 0.010
PUMP_TOLERANCE = 0.10
SWING_MIN = 0.150
SETTLE = 0.4e-9
LEAST_CYCLES = 1
HYSTERESIS = 0.005
FAST_WINDOW = 1.0e-9
FAST_CYCLES = 2


# ---- Input -----------------------------------------------------------------

def read_table(path, columns):
    """Columns of a CSV file with a header row, as float arrays (text columns kept as strings)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no data rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")

    table = {}
    for name, kind in columns.items():
        values = [row[name] for row in rows]
        if any(value is None or value.strip() == "" for value in values):
            raise ValueError(f"{path}: empty field in column {name}")
        if kind is str:
            table[name] = [value.strip() for value in values]
            continue
        try:
            array = np.array([float(value) for value in values])
        except ValueError:
            raise ValueError(f"{path}: non-numeric field in column {name}") from None
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{path}: NaN or infinity in column {name}")
        table[name] = array
    return table


# ---- Tuning window ---------------------------------------------------------

def dc_window(vctrl, replica, current_up, current_down,
              replica_tolerance=REPLICA_TOLERANCE, pump_tolerance=PUMP_TOLERANCE):
    """Widest contiguous vctrl span where the replica tracks vctrl and the pump currents agree."""
    vctrl = np.asarray(vctrl, dtype=float)
    replica = np.asarray(replica, dtype=float)
    up = np.abs(np.asarray(current_up, dtype=float))
    down = np.abs(np.asarray(current_down, dtype=float))
    if not (vctrl.size == replica.size == up.size == down.size) or vctrl.size < 2:
        raise ValueError("the sweep vectors differ in length or hold fewer than two points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("vctrl is not strictly increasing")
    if np.any(np.maximum(up, down) <= 0):
        raise ValueError("a pump current is zero")

    tracking = np.abs(replica - vctrl) <= replica_tolerance
    matched = np.abs(up - down) <= pump_tolerance * np.maximum(up, down)
    good = tracking & matched

    best = None
    start = None
    for index, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or vctrl[index - 1] - vctrl[start] > vctrl[best[1]] - vctrl[best[0]]:
                best = (start, index - 1)
            start = None
    if best is None or best[0] == best[1]:
        raise ValueError("no vctrl span meets the replica and pump conditions")
    return float(vctrl[best[0]]), float(vctrl[best[1]])


def sweep_points(low, high, step=0.010):
    """Transient points across a window: both ends and the middle."""
    if not high - low >= 4 * step:
        raise ValueError(f"window {low:.3f} to {high:.3f} V is too narrow for the sweep")
    middle = round(0.5 * (low + high), 4)
    return [round(low, 4), middle, round(high, 4)], middle


# ---- Waveforms -------------------------------------------------------------

def swing_edges(t, v, low, high):
    """Rising crossings of the level midway between low and high, one for each rise from below low to above high."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not high > low:
        raise ValueError("the upper threshold must lie above the lower one")
    if t.size != v.size or t.size < 2:
        raise ValueError("t and v differ in length or hold fewer than two samples")
    state = np.where(v < low, -1, np.where(v > high, 1, 0))
    marked = np.flatnonzero(state)
    rises = np.flatnonzero((state[marked[:-1]] < 0) & (state[marked[1:]] > 0))
    middle = 0.5 * (low + high)
    edges = []
    for index in rises:
        before, after = marked[index], marked[index + 1]
        edges.append(crossings(t[before:after + 1], v[before:after + 1], middle, "rise")[-1])
    return np.array(edges)


def ring_cycles(t, plus, minus, settle=SETTLE):
    """Whole cycles of a differential ring output after settle, with the first and last rising edge."""
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    edges = swing_edges(t, difference, -HYSTERESIS, HYSTERESIS)
    edges = edges[edges >= settle]
    if edges.size < 2:
        return 0, None, None
    return edges.size - 1, edges[0], edges[-1]


def ring_frequency(t, plus, minus, settle=SETTLE, least=LEAST_CYCLES):
    """Frequency over every whole cycle of a differential ring output after settle."""
    cycles, first, last = ring_cycles(t, plus, minus, settle)
    if cycles < least:
        raise ValueError(f"only {cycles} whole cycles after {settle:g} s, {least} needed")
    return cycles / (last - first), first


def ring_swing(t, level, vdd, start):
    """Supply minus the lowest level of a ring output after start."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(level, dtype=float)
    window = t >= start
    if np.count_nonzero(window) < 2:
        raise ValueError("no samples after the start of the measured cycles")
    return vdd - float(level[window].min())


def divide_ratio(ring_edges, divider_edges):
    """Ring cycles per divider cycle over the whole divider cycles the record holds."""
    ring = np.asarray(ring_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    if divider.size < 3:
        raise ValueError(f"only {divider.size} divider edges, 3 needed")
    if ring.size < 2:
        raise ValueError("too few ring edges")
    # Any fixed divider delay shifts both ends of the span alike.
    count = np.count_nonzero((ring > divider[0]) & (ring <= divider[-1]))
    return count / (divider.size - 1)


def fast_divide_ratio(ring_edges, divider_edges, least=FAST_CYCLES):
    """Divide ratio, or 0 when the divider gave fewer than least whole output cycles."""
    divider = np.asarray(divider_edges, dtype=float)
    if divider.size - 1 < least:
        return 0.0
    return divide_ratio(ring_edges, divider)


# ---- Band figures ----------------------------------------------------------

def band_range(vctrl, frequency, swing, swing_min=SWING_MIN):
    """Lowest and highest frequency of one band over its points that keep the swing."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if not (vctrl.size == frequency.size == swing.size) or vctrl.size < 2:
        raise ValueError("band points differ in length or hold fewer than two points")
    keep = swing >= swing_min
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two points of the band keep the swing")
    return float(frequency[keep].min()), float(frequency[keep].max())


def overlap_percent(ranges):
    """Least overlap of adjacent bands, in percent of the narrower band (negative for a gap)."""
    if len(ranges) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(ranges[:-1], ranges[1:]):
        narrow = min(high_a - low_a, high_b - low_b)
        if not narrow > 0:
            raise ValueError("a band has no width")
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrow
        worst = share if worst is None else min(worst, share)
    return worst


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise ValueError("a slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def slope_at(x, y, x0):
    """Slope at x0 of the parabola through three points (of the line through two)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size not in (2, 3) or np.unique(x).size != x.size:
        raise ValueError("a local slope needs two or three distinct points")
    if x.size == 2:
        return slope(x, y)
    a, b, _ = np.polyfit(x, y, 2)
    return float(2 * a * x0 + b)


def crossing_vctrl(vctrl, frequency, target):
    """vctrl where a monotonic tuning curve meets target, or None outside its span."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    for index in range(vctrl.size - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return float(vctrl[index] + (target - f0) * (vctrl[index + 1] - vctrl[index]) / (f1 - f0))
    return None


# ---- Bench steps -----------------------------------------------------------

def window_from_dc(path):
    table = read_table(path, {"vctrl": float, "replica": float, "i_up": float, "i_down": float})
    return dc_window(table["vctrl"], table["replica"], table["i_up"], table["i_down"])


def summary(points_path, vdd, target=4.0e9):
    """Figures of the band sweep from the points table the bench writes."""
    columns = {"band": float, "kind": str, "vctrl": float, "vbp": float, "file": str}
    table = read_table(points_path, columns)
    base = Path(points_path).parent
    figures = {}
    curves = []
    ranges = []
    for band in sorted(set(int(value) for value in table["band"])):
        rows = [index for index, value in enumerate(table["band"]) if int(value) == band]
        tune = {"vctrl": [], "f": [], "swing": []}
        proportional = {"vbp": [], "f": []}
        for index in rows:
            wave = read_wrdata(base / table["file"][index], ["p0", "n0"])
            t, plus = wave["p0"]
            minus = wave["n0"][1]
            frequency, start = ring_frequency(t, plus, minus)
            if table["kind"][index] == "tune":
                tune["vctrl"].append(table["vctrl"][index])
                tune["f"].append(frequency)
                tune["swing"].append(ring_swing(t, plus, vdd, start))
            elif table["kind"][index] == "vbp":
                proportional["vbp"].append(table["vbp"][index])
                proportional["f"].append(frequency)
            else:
                raise ValueError(f"{points_path}: unknown point kind {table['kind'][index]!r}")

        vctrl = np.array(tune["vctrl"])
        frequency = np.array(tune["f"])
        swing = np.array(tune["swing"])
        keep = swing >= SWING_MIN
        low, high = band_range(vctrl, frequency, swing)
        ranges.append((low, high))
        inside = vctrl[keep]
        middle = 0.5 * (inside.min() + inside.max())
        kv = slope_at(vctrl[keep], frequency[keep], middle)
        kp = slope(proportional["vbp"], proportional["f"])
        lock = crossing_vctrl(vctrl[keep], frequency[keep], target)
        figures[f"kv_b{band}_ghz_per_v"] = kv / 1e9
        figures[f"kp_b{band}_ghz_per_v"] = kp / 1e9
        curves.append({"band": band, "vctrl": vctrl, "f": frequency, "swing": swing, "keep": keep,
                       "window": (float(inside.min()), float(inside.max())), "lock": lock})

    lows = [low for low, _ in ranges]
    highs = [high for _, high in ranges]
    figures = {"fmin_ghz": min(lows) / 1e9, "fmax_ghz": max(highs) / 1e9,
               "overlap_pct": overlap_percent(ranges), **figures}
    lock = lock_point(curves)
    if lock is not None:
        figures["lock_band"], figures["lock_vctrl_v"] = lock
    return figures, curves, ranges


def lock_point(curves):
    """Band whose target vctrl lies nearest the middle of its window, as a share of the window."""
    best = None
    for curve in curves:
        if curve["lock"] is None:
            continue
        low, high = curve["window"]
        offset = abs(curve["lock"] - 0.5 * (low + high)) / (high - low)
        if best is None or offset < best[0]:
            best = (offset, curve["band"], curve["lock"])
    return None if best is None else (best[1], best[2])


def write_curves(path, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz", "swing", "in_window"])
        for curve in curves:
            for v, f, s, k in zip(curve["vctrl"], curve["f"], curve["swing"], curve["keep"]):
                writer.writerow([curve["band"], f"{v:.4f}", f"{f / 1e9:.5f}", f"{s:.4f}", int(k)])


def fast_condition(path, vdd, stop, window=FAST_WINDOW):
    """Divide ratio, ring swing and ring frequency of the fastest condition's record."""
    if not vdd > 0 or not stop > window:
        raise ValueError("vdd must be positive and the stop time longer than the window")
    wave = read_wrdata(path, ["clk", "fb", "p0", "n0"])
    t, clock = wave["clk"]
    for name in ("fb", "p0", "n0"):
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of clk")
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {t[-1]:g} s, before the stop time {stop:g} s")
    divider = wave["fb"][1]
    difference = wave["p0"][1] - wave["n0"][1]

    # The converter output need not reach the rails at the top of the range,
    # so its edges are taken against its own extremes.
    low, high = clock.min(), clock.max()
    ring = swing_edges(t, clock, low + 0.3 * (high - low), high - 0.3 * (high - low)) \
        if high - low > 0.1 * vdd else np.array([])
    # the first divider edge comes before its stages have settled
    feedback = swing_edges(t, divider, 0.25 * vdd, 0.75 * vdd)[1:]
    ratio = fast_divide_ratio(ring, feedback)

    last = t >= t[-1] - window
    swing = float(np.ptp(difference[last]))
    edges = swing_edges(t[last], difference[last], -HYSTERESIS, HYSTERESIS)
    frequency = (edges.size - 1) / (edges[-1] - edges[0]) if edges.size - 1 >= FAST_CYCLES else 0.0
    return {"div_ratio_fast": ratio, "fast_swing_mv": 1e3 * swing, "fast_ring_ghz": frequency / 1e9,
            "clock_edges": int(ring.size), "divider_edges": int(feedback.size)}


# ---- Command line ----------------------------------------------------------

def main(arguments):
    if not arguments:
        raise SystemExit("usage: tuning.py window DC.csv | points LOW HIGH | summary POINTS.csv VDD CURVES.csv"
                         " | cycles SETTLE WAVE... | fast WAVE VDD STOP")
    step = arguments[0]
    if step == "window" and len(arguments) == 2:
        low, high = window_from_dc(arguments[1])
        print(f"{low:.4f} {high:.4f}")
    elif step == "points" and len(arguments) == 3:
        points, middle = sweep_points(float(arguments[1]), float(arguments[2]))
        print(" ".join(f"{point:.4f}" for point in points), f"{middle:.4f}")
    elif step == "summary" and len(arguments) == 4:
        figures, curves, ranges = summary(arguments[1], float(arguments[2]))
        write_curves(arguments[3], curves)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        for curve, (low, high) in zip(curves, ranges):
            lock = "none" if curve["lock"] is None else f"{curve['lock']:.4f}"
            print(f"# band {curve['band']} window {curve['window'][0]:.4f} {curve['window'][1]:.4f} V"
                  f" range {low / 1e9:.4f} {high / 1e9:.4f} GHz lock_vctrl {lock}")
    elif step == "cycles" and len(arguments) >= 3:
        settle = float(arguments[1])
        for path in arguments[2:]:
            wave = read_wrdata(path, ["p0", "n0"])
            t, plus = wave["p0"]
            cycles, first, last = ring_cycles(t, plus, wave["n0"][1], settle)
            period = (last - first) / cycles if cycles else 0.0
            print(f"{path} {cycles} {period:.6g}")
    elif step == "fast" and len(arguments) == 4:
        figures = fast_condition(arguments[1], float(arguments[2]), float(arguments[3]))
        print(f"div_ratio_fast = {figures['div_ratio_fast']:.6g}")
        print(f"fast_swing_mv = {figures['fast_swing_mv']:.4g}")
        print(f"fast_ring_ghz = {figures['fast_ring_ghz']:.5g}")
        print(f"# fastest condition: {figures['clock_edges']} converter edges,"
              f" {figures['divider_edges']} settled divider edges")
    else:
        raise SystemExit(f"tuning.py: bad arguments {arguments}")


if __name__ == "__main__":
    main(sys.argv[1:])
