# ----------------------------------------------------------------------------
# spacing.py  ring phase spacing and device mismatch decks
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata

PHASES = 8
STAGES = 4
PERIOD = 250e-12
SIGMA_ONE_FIN = 0.015
HYSTERESIS = 0.005
LEAST_CYCLES = 3

# retuning to the period
TOLERANCE = 1e-12
TRIGGER = 0.5e-12
ESTIMATE_CYCLES = 3
SECANT_LEAST = 0.2e-3


# ---- Mismatch netlist --------------------------------------------------------

def read_subckts(paths):
    """Subcircuits of SPICE files as name -> (ports, parameters, body lines), names lower case."""
    subckts = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        lines = []
        for raw in path.read_text(errors="replace").splitlines():
            line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:].strip()
            elif line.strip():
                lines.append(line.strip())

        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {current[0]}")
                if len(words) < 2:
                    raise ValueError(f"{path}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word]
                parameters = [word for word in words[2:] if "=" in word]
                current = (words[1].lower(), ports, parameters, [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends outside a subcircuit")
                name, ports, parameters, body = current
                if name in subckts:
                    raise ValueError(f"{path}: subcircuit {name} defined twice")
                subckts[name] = (ports, parameters, body)
                current = None
            elif current is not None:
                current[3].append(line)
        if current is not None:
            raise ValueError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts


def instance_cell(words):
    """Subcircuit named on an instance line, the last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def fin_count(words):
    for word in words:
        found = re.fullmatch(r"nfin=(\d+)", word, re.IGNORECASE)
        if found:
            return int(found.group(1))
    raise ValueError(f"device {words[0]} has no whole-number nfin")


def mismatch_netlist(subckts, top, seed, sigma=SIGMA_ONE_FIN):
    """Text of top and every subcircuit below it, copied once for each instance, with a
    delvtrand of sigma / sqrt(nfin) drawn for every device; seed 0 gives every device zero.

    Returns the text, the name of the copy of top and a list of (device path, nfin, delvtrand).
    """
    if seed < 0:
        raise ValueError("the seed must not be negative")
    top = top.lower()
    if top not in subckts:
        raise ValueError(f"no subcircuit {top}")
    generator = np.random.default_rng(seed)
    devices = []
    blocks = []

    def copy(name, path):
        ports, parameters, body = subckts[name]
        unique = name if not path else f"{name}__{path}"
        lines = []
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                cell = instance_cell(words)
                if cell not in subckts:
                    raise ValueError(f"{name}: instance {words[0]} of unknown subcircuit {cell}")
                inner = f"{path}_{words[0].lower()}" if path else words[0].lower()
                position = max(index for index, word in enumerate(words) if word.lower() == cell)
                words[position] = copy(cell, inner)
                lines.append(" ".join(words))
            elif kind == "n":
                fins = fin_count(words)
                if any(word.lower().startswith("delvtrand=") for word in words):
                    raise ValueError(f"{name}: device {words[0]} already carries a delvtrand")
                shift = 0.0 if seed == 0 else sigma / math.sqrt(fins) * generator.standard_normal()
                devices.append((f"{path}.{words[0].lower()}" if path else words[0].lower(), fins, shift))
                lines.append(f"{line} delvtrand={shift:.6e}")
            elif kind == "m":
                raise ValueError(f"{name}: device {words[0]} is not a BSIM-CMG instance")
            else:
                lines.append(line)
        header = " ".join([".subckt", unique, *ports, *parameters])
        blocks.append("\n".join([header, *lines, f".ends {unique}"]))
        return unique

    name = copy(top, "")
    if not devices:
        raise ValueError(f"{top} holds no device")
    return "\n\n".join(blocks) + "\n", name, devices


# ---- Phase spacing ---------------------------------------------------------

def hysteresis_edges(t, v, level=HYSTERESIS):
    """Rising and falling zero crossings of v that each pass from beyond -level to beyond +level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    state = np.where(v < -level, -1, np.where(v > level, 1, 0))
    marked = np.flatnonzero(state)
    edges = {"rise": [], "fall": []}
    for first, second in zip(marked[:-1], marked[1:]):
        if state[first] == state[second]:
            continue
        edge = "rise" if state[second] > 0 else "fall"
        edges[edge].append(crossings(t[first:second + 1], v[first:second + 1], 0.0, edge)[-1])
    return np.array(edges["rise"]), np.array(edges["fall"])


def phase_events(t, outputs, start):
    """Phase crossings from start on, as an array of cycles by eight phases.

    Phase k (k < 4) is the rising crossing of stage k's output p_k - n_k, phase k + 4 its
    falling crossing. Every crossing after the first phase-0 crossing from start must come
    in phase order, or the record fails.
    """
    if len(outputs) != STAGES:
        raise ValueError(f"{len(outputs)} stage outputs, expected {STAGES}")
    labelled = []
    for stage, v in enumerate(outputs):
        rise, fall = hysteresis_edges(t, v)
        labelled += [(edge, stage) for edge in rise] + [(edge, stage + STAGES) for edge in fall]
    return whole_cycles(labelled, start, "crossing")


def whole_cycles(labelled, start, noun):
    """Times of (time, phase) pairs from the first phase-0 one at or after start, cut to
    whole cycles; every pair must come in phase order, or the record fails."""
    labelled = sorted(item for item in labelled if item[0] >= start)
    first = next((index for index, (_, phase) in enumerate(labelled) if phase == 0), None)
    if first is None:
        raise ValueError(f"no phase-0 {noun} after {start:g} s")
    labelled = labelled[first:]
    whole = (len(labelled) - 1) // PHASES
    if whole < 1:
        raise ValueError(f"no whole cycle of {noun}s")
    labelled = labelled[:whole * PHASES + 1]
    for index, (edge, phase) in enumerate(labelled):
        if phase != index % PHASES:
            raise ValueError(f"{noun} at {edge:g} s is phase {phase}, expected phase {index % PHASES}")
    return np.array([edge for edge, _ in labelled])


def spacing_errors(events, period=PERIOD):
    """Spacing of each adjacent phase pair less period / 8, by cycle, with each cycle's
    spacings scaled to the period, and each cycle's measured length.

    The scaled figure stands for a ring whose period is off the target, such as the
    band search points at a fixed vctrl.
    """
    events = np.asarray(events, dtype=float)
    if events.ndim != 1 or events.size < PHASES + 1 or (events.size - 1) % PHASES:
        raise ValueError("the crossings do not make whole cycles")
    if np.any(np.diff(events) <= 0):
        raise ValueError("the crossings are not in time order")
    if not period > 0:
        raise ValueError("the period must be positive")
    cycles = (events.size - 1) // PHASES
    spacing = np.diff(events).reshape(cycles, PHASES)
    measured = spacing.sum(axis=1, keepdims=True)
    return spacing * period / measured - period / PHASES, measured[:, 0]


def record_spacing(path, start, period=PERIOD):
    """Worst spacing error, its pair, the cycles, the mean measured period and the relative
    change of the last two cycles' lengths of a record (wrdata t d0 t d1 t d2 t d3,
    d_k = p_k - n_k), from start on."""
    names = [f"d{stage}" for stage in range(STAGES)]
    wave = read_wrdata(path, names)
    t = wave["d0"][0]
    for name in names[1:]:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of d0")
    if not t[0] <= start < t[-1]:
        raise ValueError(f"{path}: start {start:g} s lies outside the record")
    events = phase_events(t, [wave[name][1] for name in names], start)
    errors, measured = spacing_errors(events, period)
    if errors.shape[0] < LEAST_CYCLES:
        raise ValueError(f"{path}: {errors.shape[0]} whole cycles after {start:g} s, need {LEAST_CYCLES}")
    cycle, pair = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    raw = np.diff(events).reshape(errors.shape) - period / PHASES
    return {"err_ps": abs(errors[cycle, pair]) * 1e12, "signed_ps": errors[cycle, pair] * 1e12,
            "pair": int(pair), "cycles": int(errors.shape[0]), "period_ps": float(measured.mean()) * 1e12,
            "raw_ps": float(np.max(np.abs(raw))) * 1e12,
            "last_change": float(abs(measured[-1] - measured[-2]) / measured[-2])}


# ---- Retuning ---------------------------------------------------------------

def events_from(t, outputs, start):
    """Phase crossings from start on, as for phase_events, or none while no whole cycle has
    passed; crossings out of phase order still fail."""
    try:
        return phase_events(t, outputs, start)
    except ValueError as problem:
        if str(problem).startswith(("no phase-0 crossing", "no whole cycle")):
            return np.array([])
        raise


def cycle_periods(events):
    """Start time and length of each whole cycle of phase crossings."""
    events = np.asarray(events, dtype=float)
    if events.size == 0:
        return np.array([]), np.array([])
    starts = events[::PHASES]
    return starts[:-1], np.diff(starts)


def settled_estimate(periods):
    """Period the ring settles to, from its last three cycles.

    After a step of vctrl the period follows the bias with one dominant time
    constant, so the differences of successive cycles shrink by a steady ratio
    and the remaining approach is summed as a geometric series. Any other
    pattern gives the last cycle unchanged.
    """
    periods = np.asarray(periods, dtype=float)
    if periods.size < ESTIMATE_CYCLES:
        raise ValueError(f"{periods.size} cycles, need {ESTIMATE_CYCLES} for an estimate")
    first, second, last = periods[-3:]
    step, after = second - first, last - second
    if abs(after) < 0.02e-12 or step == 0:
        return float(last)
    ratio = after / step
    if not 0 < ratio < 0.9:
        return float(last)
    return float(last + after * ratio / (1 - ratio))


def retune_step(vctrl, gain, period, target=PERIOD):
    """vctrl that moves a ring of the given period to the target, for a tuning curve of
    the given gain (Hz/V), taken as straight in frequency."""
    if not gain < 0:
        raise ValueError(f"gain {gain:g} Hz/V: a higher vctrl must slow the ring")
    if not period > 0:
        raise ValueError("the period must be positive")
    return vctrl + (1 / target - 1 / period) / gain


def secant_gain(previous_vctrl, previous_period, vctrl, period, gain):
    """Gain (Hz/V) of the seed's own tuning curve between two settled points, or the band's
    gain when the points lie closer than SECANT_LEAST or the secant falls outside half to
    twice the band's gain."""
    if not gain < 0:
        raise ValueError(f"gain {gain:g} Hz/V: a higher vctrl must slow the ring")
    if not (previous_period > 0 and period > 0):
        raise ValueError("the periods must be positive")
    if abs(vctrl - previous_vctrl) < SECANT_LEAST:
        return gain
    secant = (1 / period - 1 / previous_period) / (vctrl - previous_vctrl)
    if not 2 * gain <= secant <= 0.5 * gain:
        return gain
    return secant


def first_guess(vctrl, vbn, vbn_nominal, slope, low, high):
    """vctrl at which a seed's bias matches that of the ring without mismatch at vctrl.

    The replica's offset shifts vbn, and the seed's vbn at vctrl is that of the
    ring without mismatch at vctrl + (vbn - vbn_nominal) / slope, where slope is
    dvbn / dvctrl of the ring without mismatch. The guess moves the other way and
    stays inside the window low to high.
    """
    if not slope < 0:
        raise ValueError(f"slope {slope:g}: vbn must fall as vctrl rises")
    if not low < high:
        raise ValueError(f"window {low:g} to {high:g} V is empty")
    guess = vctrl - (vbn - vbn_nominal) / slope
    return min(max(guess, low), high)


def window_spacing(events, period=PERIOD):
    """Spacing figures of whole cycles of crossings, unscaled and scaled to the period,
    with the largest distance of a cycle's length from the period."""
    errors, measured = spacing_errors(events, period)
    raw = np.diff(np.asarray(events, dtype=float)).reshape(errors.shape) - period / PHASES
    cycle, pair = np.unravel_index(np.argmax(np.abs(raw)), raw.shape)
    return {"err_ps": abs(raw[cycle, pair]) * 1e12, "signed_ps": raw[cycle, pair] * 1e12,
            "pair": int(pair), "cycles": int(errors.shape[0]),
            "scaled_ps": float(np.max(np.abs(errors))) * 1e12,
            "period_ps": float(measured.mean()) * 1e12,
            "period_worst_ps": float(np.max(np.abs(measured - period))) * 1e12}


def retune_check(path, since, skip, now, window, vctrl, gain, period=PERIOD,
                 tolerance=TOLERANCE, trigger=TRIGGER, previous=None):
    """State of a retuned ring at time now, from its record.

    Cycles that start skip after since (the last move of vctrl) estimate the
    settled period. When the estimate lies more than trigger from the period,
    the state is retune with the next vctrl. When it lies within trigger and
    every whole cycle of the last window from that start, at least
    LEAST_CYCLES of them, lies within tolerance of the period, the state is
    settled with the spacing of that window. Otherwise the ring is left to
    settle. previous gives the vctrl and settled period (s) before the last
    move, from which the seed's own gain is taken.
    """
    names = [f"d{stage}" for stage in range(STAGES)]
    wave = read_wrdata(path, names)
    t = wave["d0"][0]
    for name in names[1:]:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of d0")
    if not (t[0] <= since and skip >= 0 and since + skip < now and window > 0):
        raise ValueError(f"{path}: since {since:g} s, skip {skip:g} s, now {now:g} s and window {window:g} s"
                         " do not fit the record")
    if t[-1] < now * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {t[-1]:g} s, before {now:g} s")
    outputs = [wave[name][1] for name in names]

    state = {"state": "wait", "cycles": 0}
    _, periods = cycle_periods(events_from(t, outputs, since + skip))
    state["cycles"] = int(periods.size)
    if periods.size:
        state["last_ps"] = float(periods[-1]) * 1e12
    if periods.size < ESTIMATE_CYCLES:
        return state
    estimate = settled_estimate(periods)
    state["estimate_ps"] = estimate * 1e12
    if abs(estimate - period) > trigger:
        if previous is not None:
            gain = secant_gain(previous[0], previous[1], vctrl, estimate, gain)
        state["state"] = "retune"
        state["gain"] = gain
        state["vctrl"] = retune_step(vctrl, gain, estimate, period)
        return state

    events = events_from(t, outputs, max(since + skip, now - window))
    if (events.size - 1) // PHASES >= LEAST_CYCLES:
        figures = window_spacing(events, period)
        if figures["period_worst_ps"] <= tolerance * 1e12:
            state.update(figures)
            state["state"] = "settled"
    return state


def worst_of(figures):
    """Largest of per-seed figures given as SEED=PS pairs, and its seed."""
    if not figures:
        raise ValueError("no seed figures")
    parsed = []
    for pair in figures:
        seed, sign, value = pair.partition("=")
        try:
            seed, value = int(seed), float(value)
        except ValueError:
            raise ValueError(f"bad seed figure {pair!r}") from None
        if not sign or not math.isfinite(value) or value < 0:
            raise ValueError(f"bad seed figure {pair!r}")
        parsed.append((value, seed))
    value, seed = max(parsed)
    return value, seed


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: spacing.py mismatch OUT DEVICES.csv TOP SEED SIGMA FILE... | measure WAVE START"
         " | check WAVE SINCE SKIP NOW WINDOW VCTRL GAIN [PREVIOUS_VCTRL PREVIOUS_PS]"
         " | guess VCTRL VBN VBN_NOMINAL SLOPE LOW HIGH | worst SEED=PS...")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "mismatch" and len(arguments) >= 7:
            out, table, top, seed, sigma = arguments[1:6]
            text, name, devices = mismatch_netlist(read_subckts(arguments[6:]), top, int(seed), float(sigma))
            Path(out).write_text(f"* {top} with device mismatch of seed {seed}, written by model/spacing.py\n\n"
                                 + text)
            rows = "".join(f"{path},{fins},{shift:.6e}\n" for path, fins, shift in devices)
            Path(table).write_text("device,nfin,delvtrand\n" + rows)
            print(f"top = {name}")
            print(f"devices = {len(devices)}")
        elif step == "measure" and len(arguments) == 3:
            result = record_spacing(arguments[1], float(arguments[2]))
            print(f"err_ps = {result['err_ps']:.4f}")
            print(f"signed_ps = {result['signed_ps']:.4f}")
            print(f"pair = {result['pair']}")
            print(f"cycles = {result['cycles']}")
            print(f"period_ps = {result['period_ps']:.4f}")
            print(f"raw_ps = {result['raw_ps']:.4f}")
            print(f"last_change = {result['last_change']:.6f}")
        elif step == "check" and len(arguments) in (8, 10):
            since, skip, now, window, vctrl, gain = (float(word) for word in arguments[2:8])
            previous = None
            if len(arguments) == 10:
                previous = (float(arguments[8]), float(arguments[9]) * 1e-12)
            result = retune_check(arguments[1], since, skip, now, window, vctrl, gain, previous=previous)
            for name, value in result.items():
                if isinstance(value, float):
                    value = f"{value:.6f}" if name == "vctrl" else f"{value:.6g}" if name == "gain" else f"{value:.4f}"
                print(f"{name} = {value}")
        elif step == "guess" and len(arguments) == 7:
            vctrl, vbn, vbn_nominal, slope, low, high = (float(word) for word in arguments[1:])
            print(f"vctrl = {first_guess(vctrl, vbn, vbn_nominal, slope, low, high):.6f}")
        elif step == "worst" and len(arguments) >= 2:
            value, seed = worst_of(arguments[1:])
            print(f"err_ps = {value:.4f}")
            print(f"seed = {seed}")
        else:
            raise SystemExit(f"spacing.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"spacing.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
