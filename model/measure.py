# ----------------------------------------------------------------------------
# measure.py  loop bench measurements from ngspice waveforms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


# ---- Input checks ----------------------------------------------------------

def _vector(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinity")
    return array


def _times(values, name, least=1):
    array = _vector(values, name, least)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


# ---- Waveform file ---------------------------------------------------------

def numeric_rows(path, lines, columns):
    """Array of split data rows of path, each of columns finite numbers."""
    table = np.empty((len(lines), columns))
    for number, words in enumerate(lines):
        if len(words) != columns:
            raise ValueError(f"{path}: row {number + 1} has {len(words)} columns, expected {columns}")
        try:
            table[number] = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: row {number + 1} holds a non-numeric field") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinity in the data")
    return table


def read_wrdata(path, names):
    """Vectors of an ngspice wrdata file, written as columns t1 v1 t2 v2 ..."""
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError("names must be a non-empty list of distinct labels")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # set wr_vecnames adds a title row of time and vector names
    columns = 2 * len(names)
    if lines[0][0].lower() == "time":
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")

    table = numeric_rows(path, lines, columns)

    vectors = {}
    for index, name in enumerate(names):
        time = _times(table[:, 2 * index], f"{path}: time of {name}", least=2)
        vectors[name] = (time, table[:, 2 * index + 1].copy())
    return vectors


# ---- Edges -----------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level on the given edge, linearly interpolated."""
    t = _times(t, "t", least=2)
    v = _vector(v, "v", least=2)
    if t.size != v.size:
        raise ValueError("t and v differ in length")
    if not math.isfinite(level):
        raise ValueError("level must be finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        found = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    slope = (v[found + 1] - v[found]) / (t[found + 1] - t[found])
    return t[found] + (level - v[found]) / slope


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for each reference edge with a feedback edge within half a period."""
    ref = _times(ref_edges, "ref_edges", least=2)
    fb = _times(fb_edges, "fb_edges", least=1)
    period = np.median(np.diff(ref))

    # nearest feedback edge on either side
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), fb[left], fb[right])

    error = nearest - ref
    paired = np.abs(error) < period / 2
    if not np.any(paired):
        raise ValueError("no feedback edge lies within half a reference period of any reference edge")
    return ref[paired], error[paired]


# ---- Loop figures ----------------------------------------------------------

def settle_time(times, errors, band=5e-12, tail=10, final=None):
    """Time of the first cycle from which every error stays within band of the final error, the
    mean of the last tail errors unless given, with at least tail cycles after it."""
    times = _times(times, "times", least=tail + 1)
    errors = _vector(errors, "errors", least=tail + 1)
    if times.size != errors.size:
        raise ValueError("times and errors differ in length")
    if not band > 0 or tail < 1:
        raise ValueError("band must be positive and tail at least 1")
    if final is None:
        final = errors[-tail:].mean()
    elif not math.isfinite(final):
        raise ValueError("the final error must be finite")
    outside = np.flatnonzero(np.abs(errors - final) > band)
    first = outside[-1] + 1 if outside.size else 0
    if errors.size - 1 - first < tail:
        raise ValueError(f"the error does not stay within {band:g} s of its final mean for {tail} cycles")
    return times[first]


def cycle_ratio(ring_edges, ref_edges, cycles=10):
    """Ring rising edges over the last cycles reference periods, divided by cycles."""
    ring = _times(ring_edges, "ring_edges", least=1)
    ref = _times(ref_edges, "ref_edges", least=cycles + 1)
    start, stop = ref[-1 - cycles], ref[-1]
    if ring[0] > start:
        raise ValueError("the ring edges begin after the counting window")
    count = np.count_nonzero((ring >= start) & (ring < stop))
    return count / cycles


def static_phase_error(errors, cycles=10):
    """Mean phase error over the last cycles."""
    errors = _vector(errors, "errors", least=cycles)
    return errors[-cycles:].mean()


def spur_dbc(ring_edges, f_ref, trend=3, residual=None, spread=0.0):
    """Reference spur in dBc from the phase of the ring's rising zero crossings.

    The tone is fitted together with a polynomial of the given degree in the
    edge count. A loop still settling kicks each reference cycle in proportion
    to its remaining error, so with residual, that remaining error at each
    edge, the tone also gets a part in proportion to it, and the figure is the
    part that stays once the error has settled. Near the settled error that
    part can cancel most of the tone, so with spread the figure adds the tone
    that a settled error off by spread seconds would give.
    """
    edges = _times(ring_edges, "ring_edges", least=3)
    if residual is not None:
        residual = _vector(residual, "residual", least=3)
        if residual.size != edges.size:
            raise ValueError("residual and ring_edges differ in length")
    if not f_ref > 0:
        raise ValueError("f_ref must be positive")
    if trend < 1:
        raise ValueError("trend must be at least 1, the straight line of the ring period")
    if not (math.isfinite(spread) and spread >= 0) or (spread > 0 and residual is None):
        raise ValueError("spread must be finite and at least 0, and needs a residual")

    # whole reference periods, taken from the end of the run
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    per_ref = 1 / (f_ref * period)
    ratio = round(per_ref)
    if ratio < 1 or abs(per_ref - ratio) > 0.01 * ratio:
        raise ValueError(f"the ring runs {per_ref:.4f} cycles a reference period, not a whole number")
    whole = edges.size // ratio
    if whole < 2:
        raise ValueError("fewer than two reference periods of ring edges")
    edges = edges[-whole * ratio:]
    if residual is not None:
        residual = residual[-whole * ratio:]
    if edges.size <= trend + 5:
        raise ValueError(f"{edges.size} edges cannot carry a degree {trend} trend and a tone")

    # t_k = trend(k) + a cos + b sin at f_ref, by least squares
    k = np.arange(edges.size)
    span = np.linspace(-1.0, 1.0, edges.size)
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    columns = [span ** power for power in range(trend + 1)]
    if residual is not None:
        columns += [residual * np.cos(angle), residual * np.sin(angle)]
    basis = np.column_stack(columns + [np.cos(angle), np.sin(angle)])
    solution = np.linalg.lstsq(basis, edges - edges[0], rcond=None)[0]
    slope = np.polyfit(k, edges, 1)[0]

    # narrow-band PM gives each sideband A/2 of the carrier
    amplitude = 2 * np.pi * math.hypot(solution[-2], solution[-1]) / slope
    if spread > 0:
        amplitude += 2 * np.pi * math.hypot(solution[-4], solution[-3]) / slope * spread
    if amplitude == 0:
        raise ValueError("the ring phase holds no component at f_ref")
    return 20 * np.log10(amplitude / 2)


def supply_power(t, current, volts, start, stop):
    """Mean of current times volts over [start, stop], current positive out of the supply."""
    t = _times(t, "t", least=2)
    current = _vector(current, "current", least=2)
    if current.size != t.size:
        raise ValueError("t and current differ in length")
    volts = _vector(np.atleast_1d(volts), "volts")
    if volts.size == 1:
        volts = np.full(t.shape, volts[0])
    elif volts.size != t.size:
        raise ValueError("t and volts differ in length")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window [{start:g}, {stop:g}] is empty or outside [{t[0]:g}, {t[-1]:g}]")

    # integrate the sampled power, with both window ends interpolated
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    power = np.interp(grid, t, current * volts)
    mean = np.trapezoid(power, grid) / (stop - start)
    if mean < 0:
        raise ValueError(f"mean power is negative ({mean:g} W): the supply current has the wrong sign")
    return mean


# ---- Settling tail ---------------------------------------------------------

TAIL_START = 0.1
TAIL_LEAST = 12
GRID = 36
STARTS = 6
ITERATIONS = 60


def _tail_columns(kind, shape, k):
    if kind == "real":
        return np.column_stack([np.ones(k.size)] + [np.exp(-k / constant) for constant in shape])
    constant, turn = shape
    envelope = np.exp(-k / constant)
    return np.column_stack([np.ones(k.size), envelope * np.cos(turn * k), envelope * np.sin(turn * k)])


def _tail_solve(kind, shape, k, errors):
    columns = _tail_columns(kind, shape, k)
    weights = np.linalg.lstsq(columns, errors, rcond=None)[0]
    return columns @ weights - errors, weights


def _tail_search(kind, k, errors):
    """Shape of one tail model: the best points of a log grid of time constants, each refined by
    damped Gauss-Newton steps on the shape with the weights solved at every point."""
    span = max(k[-1], 1.0)
    constants = np.log(np.geomspace(0.3, 50 * span, GRID))
    if kind == "real":
        axes = [constants, constants]
    else:
        axes = [constants, np.linspace(0.02, 3.1, GRID)]

    def shape_of(point):
        return (np.exp(point[0]), np.exp(point[1])) if kind == "real" else (np.exp(point[0]), point[1])

    def misfit(point):
        return _tail_solve(kind, shape_of(point), k, errors)[0]

    def allowed(point):
        if not constants[0] - 1 <= point[0] <= constants[-1] + 1:
            return False
        if kind == "real":
            return point[0] < point[1] <= constants[-1] + 1
        return 0 < point[1] < math.pi

    def refine(point):
        point = np.array(point, dtype=float)
        misfits = misfit(point)
        damping = 1e-3
        for _ in range(ITERATIONS):
            jacobian = np.column_stack([(misfit(point + delta) - misfits) / 1e-6 for delta in np.eye(2) * 1e-6])
            normal = jacobian.T @ jacobian
            move = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), jacobian.T @ misfits)
            trial = point + move
            if allowed(trial) and np.sum(misfit(trial) ** 2) < np.sum(misfits ** 2):
                point, misfits = trial, misfit(trial)
                damping /= 3
                if np.max(np.abs(move)) < 1e-7:
                    break
            else:
                damping *= 4
                if damping > 1e8:
                    break
        return float(misfits @ misfits), tuple(point)

    # a long tail trades its constant against the slow time constant, so several starts are kept
    points = [(a, b) for a in axes[0] for b in axes[1] if allowed((a, b))]
    grid = sorted((float(np.sum(misfit(point) ** 2)), point) for point in points)
    return shape_of(min(refine(point) for _, point in grid[:STARTS])[1])


def tail_fit(errors, share=TAIL_START):
    """Settling tail of the per-cycle phase errors, fitted as a constant and either two decaying
    exponentials or one decaying oscillation, whichever leaves the smaller misfit, from the
    first cycle within share of the step (both measured from the last error) to the end.

    Returns a dict: static, the constant; remaining, the fitted tail's envelope at the last
    cycle; start, the first fitted cycle; fitted, the fitted errors from start on; kind
    ("real" or "ringing"); constants, the two time constants in cycles, or the envelope's time
    constant and the period for a ringing tail; rms, the misfit.
    """
    errors = _vector(errors, "errors", least=TAIL_LEAST)
    if not 0 < share < 1:
        raise ValueError("share must lie between 0 and 1")
    step = abs(errors[0] - errors[-1])
    inside = np.flatnonzero(np.abs(errors - errors[-1]) <= share * step)
    start = int(inside[0]) if step > 0 else 0
    if errors.size - start < TAIL_LEAST:
        raise ValueError(f"{errors.size - start} cycles after the error came within {share:g} of the step, "
                         f"{TAIL_LEAST} needed for the tail fit")

    # scaled to the tail's span for the solver
    scale = max(np.ptp(errors[start:]), 1e-15)
    tail = (errors[start:] - errors[-1]) / scale
    k = np.arange(tail.size, dtype=float)

    fits = []
    for kind in ("real", "ringing"):
        shape = _tail_search(kind, k, tail)
        misfits, weights = _tail_solve(kind, shape, k, tail)
        fits.append((float(misfits @ misfits), kind, shape, weights, tail + misfits))
    misfit, kind, shape, weights, fitted = min(fits, key=lambda fit: fit[0])

    last = k[-1]
    if kind == "real":
        remaining = sum(abs(weight) * math.exp(-last / constant) for weight, constant in zip(weights[1:], shape))
        constants = sorted(shape)
    else:
        remaining = math.hypot(weights[1], weights[2]) * math.exp(-last / shape[0])
        constants = [shape[0], 2 * math.pi / shape[1]]
    return {
        "static": errors[-1] + weights[0] * scale,
        "remaining": remaining * scale,
        "start": start,
        "fitted": errors[-1] + fitted * scale,
        "kind": kind,
        "constants": constants,
        "rms": math.sqrt(misfit / tail.size) * scale,
    }


# ---- Block bench figures ---------------------------------------------------

def last_pulse(t, v, level, polarity="high"):
    """Start and width of the last whole pulse, high (above level) or low (below it)."""
    if polarity == "high":
        starts, ends = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    elif polarity == "low":
        starts, ends = crossings(t, v, level, "fall"), crossings(t, v, level, "rise")
    else:
        raise ValueError(f"polarity must be 'high' or 'low', not {polarity!r}")
    if starts.size == 0:
        raise ValueError(f"no {polarity} pulse crosses {level:g}")

    start = starts[-1]
    later = ends[ends > start]
    if later.size == 0:
        raise ValueError(f"the last {polarity} pulse, from {start:g} s, does not end")
    return start, later[0] - start


def divide_counts(source_edges, out_edges):
    """Source edges in each output period after the first, as whole numbers."""
    source = _times(source_edges, "source_edges", least=1)
    out = _times(out_edges, "out_edges", least=1)
    if out.size < 4:
        raise ValueError(f"{out.size} divider edges, need 4")

    # the first output period can follow a partial count from the operating point
    return [round(cycle_ratio(source, out[:stop + 1], cycles=1)) for stop in range(2, out.size)]


def edge_delay(trigger_edges, edges):
    """Mean time from the last trigger edge before each edge to that edge."""
    trigger = _times(trigger_edges, "trigger_edges", least=1)
    edges = _times(edges, "edges", least=1)
    if edges[0] <= trigger[0]:
        raise ValueError(f"the edge at {edges[0]:g} s has no trigger edge before it")

    before = trigger[np.searchsorted(trigger, edges, side="left") - 1]
    return np.mean(edges - before)


def duty_cycle(rise_edges, fall_edges, period):
    """Mean high time over period, from every rising edge but the last to the next falling edge."""
    rise = _times(rise_edges, "rise_edges", least=2)
    fall = _times(fall_edges, "fall_edges", least=1)
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be positive")

    after = np.searchsorted(fall, rise[:-1], side="right")
    if after[-1] >= fall.size:
        raise ValueError(f"the pulse from {rise[-2]:g} s does not end")
    ends = fall[after]
    if np.any(ends >= rise[1:]):
        raise ValueError("a falling edge is missing between two rising edges")
    return np.mean(ends - rise[:-1]) / period
