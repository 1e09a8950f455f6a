# ----------------------------------------------------------------------------
# ripple.py  supply-ripple TIE and power split of the loop
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure

RIPPLE_VECTORS = ["phase", "vdd", "supply"]
POWER_GROUPS = ["ring", "bias", "pumps", "pfd", "divider", "buffers"]
POWER_VECTORS = ["ref"] + POWER_GROUPS + ["supply"]
USAGE = ("usage: ripple.py tie WAVE LEVEL START STOP PERIOD RIPPLE_HZ LEAST_EDGES"
         " | power WAVE VDD CYCLES")


# ---- Time interval error ---------------------------------------------------

def cycle_numbers(edges, period):
    """Cycle number of each edge counted from the first, failing on a missed or extra edge."""
    edges = measure._times(edges, "edges", least=2)
    if not period > 0:
        raise ValueError("period must be positive")
    cycles = (edges - edges[0]) / period
    numbers = np.rint(cycles)
    steps = np.diff(numbers)
    if np.any(steps != 1):
        where = int(np.flatnonzero(steps != 1)[0])
        raise ValueError(f"edge {where + 1} at {edges[where + 1]:.6e} s is {steps[where]:g} cycles after "
                         f"the one before, not one: an edge is missing or extra")
    return numbers


def time_interval_error(edges, period):
    """Each edge less the ideal clock of the given period whose phase is fitted to the edges by
    least squares; with the period fixed, the fit is the mean offset."""
    edges = measure._times(edges, "edges", least=2)
    numbers = cycle_numbers(edges, period)
    offsets = edges - numbers * period
    columns = np.ones((edges.size, 1))
    phase = np.linalg.lstsq(columns, offsets, rcond=None)[0][0]
    return offsets - phase


def tone(times, values, frequency):
    """Peak amplitude and phase (of a sine) of the component at frequency, fitted by least squares
    with an offset beside it."""
    times = measure._times(times, "times", least=4)
    values = measure._vector(values, "values", least=4)
    if times.size != values.size:
        raise ValueError("times and values differ in length")
    angle = 2 * np.pi * frequency * times
    columns = np.column_stack([np.sin(angle), np.cos(angle), np.ones(times.size)])
    (sine, cosine, _), *_ = np.linalg.lstsq(columns, values, rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine))


def ripple_figures(path, level, start, stop, period, ripple_hz, least_edges):
    """TIE of the phase output's rising edges at level between start and stop against an ideal
    clock of the given period, with the supply's ripple over the same time."""
    wave = measure.read_wrdata(path, RIPPLE_VECTORS)
    t_phase, phase = wave["phase"]
    if t_phase[0] > start or t_phase[-1] < stop:
        raise ValueError(f"the record spans {t_phase[0]:.6e} to {t_phase[-1]:.6e} s, not {start:.6e} to {stop:.6e} s")
    edges = measure.crossings(t_phase, phase, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_edges:
        raise ValueError(f"{edges.size} rising edges between {start:.6e} and {stop:.6e} s, {least_edges} needed")
    error = time_interval_error(edges, period)
    amplitude, _ = tone(edges, error, ripple_hz)

    t_vdd, vdd = wave["vdd"]
    inside = (t_vdd >= start) & (t_vdd <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError("fewer than four supply points in the window")
    supply_amplitude, _ = tone(t_vdd[inside], vdd[inside], ripple_hz)
    # halves of the window, to show the ripple's onset has died away
    early = edges < (start + stop) / 2
    if np.count_nonzero(early) < 2 or np.count_nonzero(~early) < 2:
        raise ValueError("fewer than two edges in a half of the window")
    return {
        "tie_pp_ps": float(np.ptp(error)) * 1e12,
        "tie_rms_ps": float(np.sqrt(np.mean(error ** 2))) * 1e12,
        "tie_tone_pp_ps": 2 * amplitude * 1e12,
        "edges": int(edges.size),
        "vdd_tone_pp_mv": 2 * supply_amplitude * 1e3,
        "vdd_pp_mv": float(np.ptp(vdd[inside])) * 1e3,
        "early_pp_ps": float(np.ptp(error[early])) * 1e12,
        "late_pp_ps": float(np.ptp(error[~early])) * 1e12,
        "late_shift_ps": float(np.mean(error[~early]) - np.mean(error[early])) * 1e12,
    }


# ---- Power split -----------------------------------------------------------

def power_split(path, vdd, cycles):
    """Power of each supply group and of the whole supply source, averaged over the last whole
    reference cycles at the nominal supply; the group meters carry current into their blocks,
    the source's current flows out of it."""
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    wave = measure.read_wrdata(path, POWER_VECTORS)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    if ref.size < cycles + 1:
        raise ValueError(f"{ref.size} reference edges, {cycles + 1} needed")
    start, stop = ref[-1 - cycles], ref[-1]
    figures = {}
    for group in POWER_GROUPS:
        figures[f"{group}_mw"] = measure.supply_power(*wave[group], vdd, start, stop) * 1e3
    figures["sum_mw"] = sum(figures[f"{group}_mw"] for group in POWER_GROUPS)
    t_supply, current = wave["supply"]
    figures["supply_mw"] = measure.supply_power(t_supply, -current, vdd, start, stop) * 1e3
    return figures


# ---- Command line ----------------------------------------------------------

FORMATS = {"tie_pp_ps": ".4g", "tie_rms_ps": ".4g", "tie_tone_pp_ps": ".4g", "edges": "d",
           "vdd_tone_pp_mv": ".4g", "vdd_pp_mv": ".4g", "early_pp_ps": ".4g", "late_pp_ps": ".4g",
           "late_shift_ps": ".4g"}


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "tie" and len(arguments) == 8:
            level, start, stop, period, ripple_hz = (float(value) for value in arguments[2:7])
            figures = ripple_figures(arguments[1], level, start, stop, period, ripple_hz, int(arguments[7]))
            for name, value in figures.items():
                print(f"{name} = {value:{FORMATS[name]}}")
        elif step == "power" and len(arguments) == 4:
            figures = power_split(arguments[1], float(arguments[2]), int(arguments[3]))
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
        else:
            raise SystemExit(f"ripple.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"ripple.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
