# ----------------------------------------------------------------------------
# lanes.py  phase spacing and power at the lane loads
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import read_wrdata
from model.spacing import LEAST_CYCLES, PERIOD, PHASES, hysteresis_edges, whole_cycles, window_spacing

# share of the supply either side of mid-supply that an edge must pass
HYSTERESIS = 0.1


def lane_events(t, inputs, start, vdd):
    """Rising mid-supply crossings of a lane's eight phase inputs from start on, in
    phase order, as whole cycles; input k is phase k.

    Every crossing after the first phase-0 crossing from start must come in phase
    order, or the record fails.
    """
    if len(inputs) != PHASES:
        raise ValueError(f"{len(inputs)} lane inputs, expected {PHASES}")
    if not vdd > 0:
        raise ValueError("the supply must be positive")
    labelled = []
    for phase, v in enumerate(inputs):
        rise, _ = hysteresis_edges(t, np.asarray(v, dtype=float) - vdd / 2, HYSTERESIS * vdd)
        labelled += [(edge, phase) for edge in rise]
    return whole_cycles(labelled, start, "edge")


def lane_spacing(path, start, stop, vdd, period=PERIOD):
    """Spacing figures of a lane's record (wrdata of its eight inputs) over the
    cycles from start to stop, as the ring's window figures."""
    names = [f"in{phase}" for phase in range(PHASES)]
    wave = read_wrdata(path, names)
    t = wave["in0"][0]
    for name in names[1:]:
        if wave[name][0].size != t.size or np.any(wave[name][0] != t):
            raise ValueError(f"{path}: the time of {name} differs from that of in0")
    if not (t[0] <= start < stop):
        raise ValueError(f"{path}: window {start:g} to {stop:g} s does not fit the record")
    if t[-1] < stop * (1 - 1e-6):
        raise ValueError(f"{path}: the record ends at {t[-1]:g} s, before {stop:g} s")
    inside = t <= stop
    events = lane_events(t[inside], [wave[name][1][inside] for name in names], start, vdd)
    if (events.size - 1) // PHASES < LEAST_CYCLES:
        raise ValueError(f"{path}: {(events.size - 1) // PHASES} whole cycles, need {LEAST_CYCLES}")
    return window_spacing(events, period)


def supply_power(current, vdd):
    """Power (W) drawn from a supply source whose mean current (A, ngspice's sign,
    negative when the source delivers) is given."""
    if not (math.isfinite(current) and math.isfinite(vdd)) or not vdd > 0:
        raise ValueError(f"current {current!r} A at {vdd!r} V is not a supply reading")
    if not current < 0:
        raise ValueError(f"current {current:g} A: the source takes power instead of delivering it")
    return -current * vdd


# ---- Command line ----------------------------------------------------------

USAGE = "usage: lanes.py spacing WAVE START STOP VDD | power CURRENT VDD"


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "spacing" and len(arguments) == 5:
            start, stop, vdd = (float(word) for word in arguments[2:])
            result = lane_spacing(arguments[1], start, stop, vdd)
            print(f"err_ps = {result['err_ps']:.4f}")
            print(f"signed_ps = {result['signed_ps']:.4f}")
            print(f"pair = {result['pair']}")
            print(f"cycles = {result['cycles']}")
            print(f"period_ps = {result['period_ps']:.4f}")
        elif step == "power" and len(arguments) == 3:
            current, vdd = (float(word) for word in arguments[1:])
            print(f"power_mw = {supply_power(current, vdd) * 1e3:.4f}")
        else:
            raise SystemExit(f"lanes.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"lanes.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
