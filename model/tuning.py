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
RUNNING_MIN = 1.0e9
HYSTERESIS = 0.005
LAST_WINDOW = 1.0e-9
LAST_PERIODS = 1.5
HELD_WINDOW = 2.0e-9
HELD_CYCLES = 1
QUIET_CYCLES = 3
LIMIT_CYCLES = 6
MOVING = 0.010
HELD_LONGEST = 120.0e-9
STEADY_TOLERANCE = 0.02
OFFSET_TOLERANCE = 1.0e-3
READY_MARGIN = 0.05
DIVIDE_RATIO = 16
TARGET = 4.0e9
AGREEMENT = 0.01


# ---- Input -----------------------------------------------------------------

def read_rows(path, columns):
    """Rows of a CSV file with a header row, each field stripped and converted by the type given
    for its column; an empty, non-numeric or non-finite field fails."""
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

    result = []
    for number, row in enumerate(rows, 2):
        converted = {}
        for name, kind in columns.items():
            text = (row[name] or "").strip()
            if not text:
                raise ValueError(f"{path}: line {number}, column {name}: empty field")
            try:
                value = kind(text)
            except ValueError:
                raise ValueError(f"{path}: line {number}, column {name}: bad field {text!r}") from None
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{path}: line {number}, column {name}: {text!r} is not finite")
            converted[name] = value
        result.append(converted)
    return result


def read_table(path, columns):
    """Columns of a CSV file with a header row, as arrays (text columns as lists of strings)."""
    rows = read_rows(path, columns)
    return {name: [row[name] for row in rows] if kind is str else np.array([row[name] for row in rows])
            for name, kind in columns.items()}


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


def ring_runs(frequency, swing, frequency_min=RUNNING_MIN, swing_min=SWING_MIN):
    """True for a ring point that keeps running: at least 1 GHz with the bench's swing."""
    return frequency >= frequency_min and swing >= swing_min


def window_grid(low, high, step):
    """DC points of a window from low to high at step, rounded to 0.1 mV."""
    if not step > 0 or not high > low:
        raise ValueError("a window grid needs a positive step and high above low")
    count = int(round((high - low) / step))
    if abs(low + count * step - high) > 1e-6:
        raise ValueError(f"{high} V is not a whole number of {step} V steps above {low} V")
    return [round(low + number * step, 4) for number in range(count + 1)]


def next_top(grid, tried):
    """Next vctrl at which the heaviest band is run to place the window's top, or the top itself.

    grid holds the DC points of the window in rising order, tried maps each vctrl run so far
    to whether the ring kept running there. The top is tried first. Below a point where the
    ring stops, the steps down double until a point runs, and the gap is then halved down to
    one grid step. Returns ("try", vctrl) or ("top", vctrl); no running point fails.
    """
    grid = [float(value) for value in grid]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid[:-1], grid[1:])):
        raise ValueError("the window grid must rise and hold two or more points")
    index = {value: number for number, value in enumerate(grid)}
    for value in tried:
        if value not in index:
            raise ValueError(f"vctrl {value} was tried but is not a grid point")
    top = len(grid) - 1
    if grid[top] not in tried:
        return "try", grid[top]

    stopped = [index[value] for value, ran in tried.items() if not ran]
    running = [index[value] for value, ran in tried.items() if ran]
    if not stopped:
        return "top", grid[top]
    lowest_stop = min(stopped)
    below = [number for number in running if number < lowest_stop]
    if not below:
        if lowest_stop == 0:
            raise ValueError(f"the ring does not run anywhere in the window {grid[0]:.4f} to {grid[-1]:.4f} V")
        failures = len([number for number in stopped if number >= lowest_stop])
        return "try", grid[max(0, top - (2 ** failures - 1))]
    highest_run = max(below)
    if lowest_stop - highest_run <= 1:
        return "top", grid[highest_run]
    return "try", grid[(highest_run + lowest_stop) // 2]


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


def last_cycles(t, plus, minus, window=LAST_WINDOW):
    """Frequency over the whole cycles of the last window of a differential ring output,
    and its swing on the last cycle (half the peak-to-peak of plus - minus).

    A ring too slow for a whole cycle in the window is measured on its last cycle if
    that began within two windows of the end, or ended within LAST_PERIODS of its own
    period of the end. A ring with no such cycle gives frequency 0 and the swing of the
    last window.
    """
    t = np.asarray(t, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if t.size != difference.size or t.size < 2:
        raise ValueError("t and the ring outputs differ in length or hold fewer than two samples")
    if not window > 0 or t[-1] - t[0] < window:
        raise ValueError(f"the record is shorter than the {window:g} s window")
    edges = swing_edges(t, difference, -HYSTERESIS, HYSTERESIS)
    late = edges[edges >= t[-1] - window]
    if late.size < 2 and edges.size >= 2 and (edges[-2] >= t[-1] - 2 * window
                                              or t[-1] - edges[-1] <= LAST_PERIODS * (edges[-1] - edges[-2])):
        late = edges[-2:]
    if late.size < 2:
        tail = difference[t >= t[-1] - window]
        return 0.0, 0.5 * float(np.ptp(tail))
    cycle = (t >= late[-2]) & (t <= late[-1])
    return (late.size - 1) / (late[-1] - late[0]), 0.5 * float(np.ptp(difference[cycle]))


def point_drift(t, plus, minus, window=LAST_WINDOW):
    """Change of the mean ring period from the cycles before the last window to those in it, as
    a share of the latter.

    The last group holds the whole cycles of the last window, or the last cycle alone when the
    window holds none, and the group before holds as many cycles. A ring with fewer than two
    whole cycles gives 0 with no rising edge, since no frequency is read from it, and 1 with
    one cycle, since one cycle cannot show that it is steady.
    """
    t = np.asarray(t, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if t.size != difference.size or t.size < 2:
        raise ValueError("t and the ring outputs differ in length or hold fewer than two samples")
    if not window > 0 or t[-1] - t[0] < window:
        raise ValueError(f"the record is shorter than the {window:g} s window")
    edges = swing_edges(t, difference, -HYSTERESIS, HYSTERESIS)
    if edges.size < 2:
        return 0.0
    count = max(1, int(np.count_nonzero(edges >= t[-1] - window)) - 1)
    if edges.size < 2 * count + 1:
        return 1.0
    last = (edges[-1] - edges[-1 - count]) / count
    before = (edges[-1 - count] - edges[-1 - 2 * count]) / count
    return float(abs(last - before) / last)


def point_steady(path, window=LAST_WINDOW, tolerance=STEADY_TOLERANCE):
    """Drift of a ring point record (wrdata t p0 t n0) and whether it is within tolerance."""
    wave = read_wrdata(path, ["p0", "n0"])
    t, plus = wave["p0"]
    if wave["n0"][0].size != t.size or np.any(wave["n0"][0] != t):
        raise ValueError(f"{path}: the time of n0 differs from that of p0")
    drift = point_drift(t, plus, wave["n0"][1], window)
    return drift, drift <= tolerance


def last_two_cycles(t, plus, minus):
    """Periods and swings (half the peak-to-peak of plus - minus) of the last two whole cycles
    of a differential ring output, the earlier cycle first."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    if t.size != difference.size or t.size < 2:
        raise ValueError("t and the ring outputs differ in length or hold fewer than two samples")
    edges = swing_edges(t, difference, -HYSTERESIS, HYSTERESIS)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges, two whole cycles need three")
    periods, swings = [], []
    for begin, end in zip(edges[-3:-1], edges[-2:]):
        cycle = (t >= begin) & (t <= end)
        periods.append(float(end - begin))
        swings.append(0.5 * float(np.ptp(difference[cycle])))
    return periods, swings


def cycles_agree(periods, swings, tolerance=AGREEMENT):
    """Change of period and of swing from the earlier to the later cycle, each as a share of
    the later, and whether both lie within tolerance."""
    period_change = (periods[1] - periods[0]) / periods[1]
    if not swings[1] > 0:
        raise ValueError("the last cycle has no swing")
    swing_change = (swings[1] - swings[0]) / swings[1]
    return period_change, swing_change, abs(period_change) <= tolerance and abs(swing_change) <= tolerance


def cycles_record(path, names=("p0", "n0")):
    """Last-two-cycle figures of a ring record (wrdata t plus t minus). A record with fewer than
    two whole cycles gives frequency 0, the swing of its last nanosecond, and does not agree."""
    wave = read_wrdata(path, list(names))
    t, plus = wave[names[0]]
    if wave[names[1]][0].size != t.size or np.any(wave[names[1]][0] != t):
        raise ValueError(f"{path}: the time of {names[1]} differs from that of {names[0]}")
    difference = plus - wave[names[1]][1]
    if swing_edges(t, difference, -HYSTERESIS, HYSTERESIS).size < 3:
        tail = difference[t >= t[-1] - LAST_WINDOW]
        return {"ring_ghz": 0.0, "swing_mv": 500 * float(np.ptp(tail)), "period_pct": 0.0, "swing_pct": 0.0,
                "agree": 0, "end_ns": 1e9 * float(t[-1])}
    periods, swings = last_two_cycles(t, plus, wave[names[1]][1])
    period_change, swing_change, agree = cycles_agree(periods, swings)
    return {"ring_ghz": 1e-9 / periods[1], "swing_mv": 1e3 * swings[1], "period_pct": 100 * period_change,
            "swing_pct": 100 * swing_change, "agree": int(agree), "end_ns": 1e9 * float(t[-1])}


def point_record(path, window=LAST_WINDOW):
    """Frequency and last-cycle swing of a ring point record (wrdata t p0 t n0)."""
    wave = read_wrdata(path, ["p0", "n0"])
    t, plus = wave["p0"]
    if wave["n0"][0].size != t.size or np.any(wave["n0"][0] != t):
        raise ValueError(f"{path}: the time of n0 differs from that of p0")
    return last_cycles(t, plus, wave["n0"][1], window)


def divide_counts_after(clock_edges, divider_edges, start):
    """Clock edges in each whole divider cycle that begins at or after start."""
    clock = np.asarray(clock_edges, dtype=float)
    divider = np.asarray(divider_edges, dtype=float)
    divider = divider[divider >= start]
    return [int(np.count_nonzero((clock > begin) & (clock <= end)))
            for begin, end in zip(divider[:-1], divider[1:])]


def worst_count(counts, target=DIVIDE_RATIO):
    """The count furthest from target; of two equally far, the lower one."""
    counts = list(counts)
    if not counts:
        raise ValueError("no counts")
    return min(counts, key=lambda count: (-abs(count - target), count))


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


def summary(points_path, vdd, target=TARGET):
    """Figures of the band sweep from the points table the bench writes. A tuning point whose
    frequency still drifts at the end of its record is left out and counted as unsteady. With a
    steady column (1 or 0) the bench's own verdict on each tuning point stands in for the drift
    of its record, and K_p is given only for bands with vbp points."""
    columns = {"band": float, "kind": str, "vctrl": float, "vbp": float, "file": str}
    with open(points_path, newline="") as handle:
        header = next(csv.reader(handle), [])
    verdicts = "steady" in [name.strip() for name in header]
    if verdicts:
        columns["steady"] = int
    table = read_table(points_path, columns)
    if verdicts and any(value not in (0, 1) for value in table["steady"]):
        raise ValueError(f"{points_path}: a steady field other than 0 or 1")
    base = Path(points_path).parent
    figures = {}
    curves = []
    ranges = []
    unsteady = 0
    for band in sorted(set(int(value) for value in table["band"])):
        rows = [index for index, value in enumerate(table["band"]) if int(value) == band]
        tune = {"vctrl": [], "f": [], "swing": [], "steady": []}
        proportional = {"vbp": [], "f": []}
        for index in rows:
            frequency, swing = point_record(base / table["file"][index])
            if table["kind"][index] == "tune":
                tune["vctrl"].append(table["vctrl"][index])
                tune["f"].append(frequency)
                tune["swing"].append(swing)
                if verdicts:
                    tune["steady"].append(bool(table["steady"][index]))
                else:
                    tune["steady"].append(point_steady(base / table["file"][index])[1])
            elif table["kind"][index] == "vbp":
                if not frequency > 0:
                    raise ValueError(f"{table['file'][index]}: no whole ring cycle in the last nanosecond")
                proportional["vbp"].append(table["vbp"][index])
                proportional["f"].append(frequency)
            else:
                raise ValueError(f"{points_path}: unknown point kind {table['kind'][index]!r}")

        vctrl = np.array(tune["vctrl"])
        frequency = np.array(tune["f"])
        swing = np.array(tune["swing"])
        usable = (frequency > 0) & np.array(tune["steady"], dtype=bool)
        unsteady += int(np.count_nonzero(~np.array(tune["steady"], dtype=bool)))
        keep = (swing >= SWING_MIN) & usable
        low, high = band_range(vctrl[usable], frequency[usable], swing[usable])
        ranges.append((low, high))
        inside = vctrl[keep]
        middle = 0.5 * (inside.min() + inside.max())
        kv = slope_at(vctrl[keep], frequency[keep], middle)
        lock = crossing_vctrl(vctrl[keep], frequency[keep], target)
        figures[f"kv_b{band}_ghz_per_v"] = kv / 1e9
        if proportional["vbp"] or not verdicts:
            figures[f"kp_b{band}_ghz_per_v"] = slope(proportional["vbp"], proportional["f"]) / 1e9
        curves.append({"band": band, "vctrl": vctrl, "f": frequency, "swing": swing, "keep": keep,
                       "window": (float(inside.min()), float(inside.max())), "lock": lock})

    lows = [low for low, _ in ranges]
    highs = [high for _, high in ranges]
    figures = {"fmin_ghz": min(lows) / 1e9, "fmax_ghz": max(highs) / 1e9,
               "overlap_pct": overlap_percent(ranges), "unsteady_points": unsteady, **figures}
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


def lock_starts(curves_path, target=TARGET):
    """Start vctrl of each band's held runs and the ring frequency there: the target vctrl
    inside the window, else the window end whose frequency lies nearest the target."""
    table = read_table(curves_path, {"band": float, "vctrl": float, "f_ghz": float, "in_window": float})
    starts = {}
    for band in sorted(set(int(value) for value in table["band"])):
        rows = [index for index, value in enumerate(table["band"]) if int(value) == band
                and table["in_window"][index] > 0]
        if len(rows) < 2:
            raise ValueError(f"{curves_path}: band {band} has fewer than two points in its window")
        vctrl = table["vctrl"][rows]
        frequency = table["f_ghz"][rows] * 1e9
        lock = crossing_vctrl(vctrl, frequency, target)
        if lock is None:
            ends = [int(np.argmin(vctrl)), int(np.argmax(vctrl))]
            end = min(ends, key=lambda end: abs(frequency[end] - target))
            lock, at_lock = float(vctrl[end]), float(frequency[end])
        else:
            at_lock = target
        starts[band] = (lock, at_lock)
    return starts


def nearest_band(frequencies, target=TARGET):
    """Band whose frequency lies nearest target; of two equally near, the lower code."""
    if not frequencies:
        raise ValueError("no band frequencies")
    return min(frequencies, key=lambda band: (abs(frequencies[band] - target), band))


# ---- Held conditions -------------------------------------------------------

def steady_time(edges, t, vctrl, vbp, settle, tolerance=OFFSET_TOLERANCE):
    """First ring edge at or after settle from which vbp - vctrl, sampled at every later ring
    edge, stays within tolerance of its value at the last edge; None without such an edge.

    Sampling at the ring's own edges leaves out the ripple of the ring on vbp, and the
    offset of vbp from vctrl is what the one-shot's kick disturbs while vctrl follows
    only the integrating pump.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= settle]
    if edges.size == 0:
        return None
    offset = np.interp(edges, t, np.asarray(vbp, dtype=float) - np.asarray(vctrl, dtype=float))
    outside = np.flatnonzero(np.abs(offset - offset[-1]) > tolerance)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(edges[first])


def ring_period(t, difference):
    """Last whole period of a differential ring output, from its last three crossings of zero
    either way, or twice the gap of its last two; None with fewer than two crossings."""
    rises = swing_edges(t, difference, -HYSTERESIS, HYSTERESIS)
    falls = swing_edges(t, -np.asarray(difference, dtype=float), -HYSTERESIS, HYSTERESIS)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size >= 3:
        return float(edges[-1] - edges[-3])
    if edges.size == 2:
        return float(2 * (edges[-1] - edges[-2]))
    return None


def held_condition(path, vdd, settle, quiet=2.0e-9, longest=HELD_LONGEST, window=HELD_WINDOW,
                   cycles=HELD_CYCLES, tolerance=OFFSET_TOLERANCE):
    """Divider counts, ring and bias figures of one held-condition record
    (wrdata t clk t fb t p0 t n0 t vctrl t vbp).

    The count is the worst of every whole divider cycle that began at or after settle, the
    one-shot's kick included, and at or after the divider's first edge that follows the
    converter's first edge at or after settle. The steady time is the first converter edge at or after
    settle from which the bias offset vbp - vctrl holds within tolerance. The state is
    "counted" once that many whole divider cycles began at or after the steady time,
    "stopped" when over the quiet time the converter gave no edge and the ring output moved
    less than MOVING, "dropped" when the converter gave one divider cycle of edges more than
    the counted cycles need after the steady time without them, and "running" otherwise.

    The quiet time is QUIET_CYCLES of the ring's last period, at least quiet, and the run's
    limit LIMIT_CYCLES divider cycles of it after settle, at least longest. A ring with no
    period yet keeps quiet and longest.
    """
    if not vdd > 0 or not settle >= 0:
        raise ValueError("vdd must be positive and settle not negative")
    if cycles < 1 or not tolerance > 0 or not quiet > 0 or not longest > 0:
        raise ValueError("at least one divider cycle and a positive tolerance, quiet time and limit are needed")
    names = ["clk", "fb", "p0", "n0", "vctrl", "vbp"]
    wave = read_wrdata(path, names)
    t, clock = wave["clk"]
    for name in names[1:]:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of clk")
    frequency, swing = last_cycles(t, wave["p0"][1], wave["n0"][1], window)
    difference = wave["p0"][1] - wave["n0"][1]
    period = ring_period(t, difference)
    if frequency == 0 and period is not None:
        frequency = 1 / period

    # The converter output need not reach the rails at the top of the range,
    # so its edges are taken against its own extremes.
    low, high = clock.min(), clock.max()
    if high - low > 0.1 * vdd:
        converter = swing_edges(t, clock, low + 0.3 * (high - low), high - 0.3 * (high - low))
    else:
        converter = np.array([])
    divider = swing_edges(t, wave["fb"][1], 0.25 * vdd, 0.75 * vdd)
    steady = steady_time(converter, t, wave["vctrl"][1], wave["vbp"][1], settle, tolerance)

    # The divider starts from the uic state and can give an edge of its own
    # before the converter clocks it, so whole cycles begin at its first edge
    # after the converter's first edge at or after settle.
    running = converter[converter >= settle]
    clocked = divider[divider > running[0]] if running.size else np.array([])
    whole_from = float(clocked[0]) if clocked.size else math.inf
    counts = divide_counts_after(converter, divider, max(settle, whole_from))
    steady_counts = divide_counts_after(converter, divider, max(steady, whole_from)) if steady is not None else []
    after = converter[converter >= steady] if steady is not None else np.array([])

    # Earliest end of the counted cycles: from the first divider edge after the
    # steady time, or while that edge is to come from the whole divider cycles
    # after the last edge before it, or without any edge a whole cycle after it.
    ready = float(t[-1]) if steady is None else float(steady)
    if frequency > 0:
        divide_period = DIVIDE_RATIO / frequency
        starts = divider[divider >= ready]
        earlier = divider[divider < ready]
        if starts.size:
            ready = float(starts[0]) + cycles * divide_period * (1 + READY_MARGIN)
        elif earlier.size:
            coming = earlier[-1] + divide_period * math.ceil((ready - earlier[-1]) / divide_period)
            ready = float(coming) + cycles * divide_period * (1 + READY_MARGIN)
        else:
            ready += (cycles + 1) * divide_period

    quiet_time, limit = quiet, longest
    if period is not None:
        quiet_time = max(quiet, QUIET_CYCLES * period)
        limit = max(longest, settle + LIMIT_CYCLES * DIVIDE_RATIO * period)
    tail = t >= t[-1] - quiet_time
    moving = np.ptp(difference[tail]) >= MOVING or np.any(converter >= t[-1] - quiet_time)

    if len(steady_counts) >= cycles:
        state = "counted"
    elif t[-1] >= settle + quiet_time and not moving:
        state = "stopped"
    elif after.size > (cycles + 1) * DIVIDE_RATIO:
        state = "dropped"
    else:
        state = "running"
    return {"state": state, "count": worst_count(counts) if state == "counted" else 0, "cycles": len(counts),
            "steady_cycles": len(steady_counts),
            "ring_ghz": frequency / 1e9, "swing_mv": 1e3 * swing,
            "vctrl_v": float(wave["vctrl"][1][-1]), "vbp_v": float(wave["vbp"][1][-1]),
            "steady_ns": 1e9 * (float(steady) if steady is not None else float(t[-1])),
            "ready_ns": 1e9 * ready,
            "quiet_ns": 1e9 * quiet_time,
            "limit_ns": 1e9 * limit,
            "end_ns": float(t[-1]) * 1e9}


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: tuning.py window DC.csv | top LOW HIGH STEP [VCTRL=RUNS...] | runs GHZ MV | points LOW HIGH | point WAVE | summary POINTS.csv VDD CURVES.csv"
         " | starts CURVES.csv | nearest BAND=HZ... | crossing VCTRL=HZ... | held WAVE VDD SETTLE QUIET LONGEST"
         " | cycles WAVE | worst COUNT...")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "window" and len(arguments) == 2:
            low, high = window_from_dc(arguments[1])
            print(f"{low:.4f} {high:.4f}")
        elif step == "top" and len(arguments) >= 4:
            grid = window_grid(float(arguments[1]), float(arguments[2]), float(arguments[3]))
            tried = {}
            for pair in arguments[4:]:
                value, _, ran = pair.partition("=")
                if ran not in ("0", "1"):
                    raise ValueError(f"bad tried point {pair!r}")
                tried[round(float(value), 4)] = ran == "1"
            kind, value = next_top(grid, tried)
            print(f"{kind} = {value:.4f}")
        elif step == "runs" and len(arguments) == 3:
            print(f"runs = {int(ring_runs(float(arguments[1]) * 1e9, float(arguments[2]) * 1e-3))}")
        elif step == "points" and len(arguments) == 3:
            points, middle = sweep_points(float(arguments[1]), float(arguments[2]))
            print(" ".join(f"{point:.4f}" for point in points), f"{middle:.4f}")
        elif step == "point" and len(arguments) == 2:
            frequency, swing = point_record(arguments[1])
            drift, steady = point_steady(arguments[1])
            print(f"ring_ghz = {frequency / 1e9:.6g}")
            print(f"swing_mv = {swing * 1e3:.4g}")
            print(f"drift_pct = {drift * 100:.3g}")
            print(f"steady = {int(steady)}")
        elif step == "summary" and len(arguments) == 4:
            figures, curves, ranges = summary(arguments[1], float(arguments[2]))
            write_curves(arguments[3], curves)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            for curve, (low, high) in zip(curves, ranges):
                lock = "none" if curve["lock"] is None else f"{curve['lock']:.4f}"
                print(f"# band {curve['band']} window {curve['window'][0]:.4f} {curve['window'][1]:.4f} V"
                      f" range {low / 1e9:.4f} {high / 1e9:.4f} GHz lock_vctrl {lock}")
        elif step == "starts" and len(arguments) == 2:
            for band, (vctrl, at_start) in lock_starts(arguments[1]).items():
                print(f"start_b{band} = {vctrl:.4f}")
                print(f"start_ghz_b{band} = {at_start / 1e9:.5g}")
        elif step == "nearest" and len(arguments) >= 2:
            frequencies = {}
            for pair in arguments[1:]:
                band, _, value = pair.partition("=")
                frequencies[int(band)] = float(value)
            print(f"band = {nearest_band(frequencies)}")
        elif step == "crossing" and len(arguments) >= 3:
            pairs = [pair.partition("=") for pair in arguments[1:]]
            lock = crossing_vctrl([float(v) for v, _, _ in pairs], [float(f) for _, _, f in pairs], TARGET)
            if lock is None:
                raise ValueError(f"the points do not span {TARGET / 1e9:g} GHz")
            print(f"vctrl = {lock:.4f}")
        elif step == "held" and len(arguments) == 6:
            figures = held_condition(arguments[1], float(arguments[2]), float(arguments[3]),
                                     quiet=float(arguments[4]), longest=float(arguments[5]))
            print(f"state = {figures['state']}")
            print(f"count = {figures['count']}")
            print(f"cycles = {figures['cycles']}")
            print(f"steady_cycles = {figures['steady_cycles']}")
            print(f"ring_ghz = {figures['ring_ghz']:.5g}")
            print(f"swing_mv = {figures['swing_mv']:.4g}")
            print(f"vctrl_v = {figures['vctrl_v']:.4f}")
            print(f"vbp_v = {figures['vbp_v']:.4f}")
            print(f"steady_ns = {figures['steady_ns']:.4g}")
            print(f"ready_ns = {figures['ready_ns']:.4g}")
            print(f"quiet_ns = {figures['quiet_ns']:.4g}")
            print(f"limit_ns = {figures['limit_ns']:.4g}")
            print(f"end_ns = {figures['end_ns']:.4g}")
        elif step == "cycles" and len(arguments) == 2:
            for name, value in cycles_record(arguments[1]).items():
                print(f"{name} = {value:.6g}")
        elif step == "worst" and len(arguments) >= 2:
            print(f"div_ratio_fast = {worst_count(int(count) for count in arguments[1:])}")
        else:
            raise SystemExit(f"tuning.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"tuning.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
