# ----------------------------------------------------------------------------
# pullin.py  figures of the transistor loop pull-in runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure

VECTORS = ["ref", "fb", "vctrl", "vbp", "ring", "supply"]
TARGET = 4.0e9
LEAST_OFFSET = 0.10
SETTLE_BAND = 5e-12
TAIL = 10


# ---- Figures ---------------------------------------------------------------

def start_frequency(ring_edges, start, stop):
    """Frequency over the whole ring cycles between start and stop."""
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < 3:
        raise ValueError(f"{max(edges.size - 1, 0)} whole ring cycles between {start:g} and {stop:g} s, 2 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def longest_gap(ring_edges, start, stop):
    """Longest time without a ring edge between start and stop, both ends counted."""
    if not stop > start:
        raise ValueError("stop must lie after start")
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges > start) & (edges < stop)]
    return float(np.max(np.diff(np.concatenate(([start], edges, [stop])))))


def pullin_figures(path, vdd, enable, band=SETTLE_BAND, tail=TAIL):
    """Start frequency, longest ring gap, lock time after the enable (None when the error
    has not settled) and final error of one pull-in record."""
    wave = measure.read_wrdata(path, VECTORS)
    t_ring, ring = wave["ring"]
    ring_edges = measure.crossings(t_ring, ring, 0.0, "rise")
    figures = {
        "start_ghz": start_frequency(ring_edges, enable / 2, enable) / 1e9,
        "longest_ring_gap_ns": longest_gap(ring_edges, enable, t_ring[-1]) * 1e9,
        "end_ns": t_ring[-1] * 1e9,
        "vctrl_end_v": wave["vctrl"][1][-1],
    }
    figures["start_error_pct"] = 100 * (figures["start_ghz"] * 1e9 / TARGET - 1)

    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref[ref > enable], fb)
    try:
        settled = measure.settle_time(times, errors, band=band, tail=tail)
    except ValueError:
        figures["lock_ns"] = None
    else:
        figures["lock_ns"] = (settled - enable) * 1e9
        figures["final_error_ps"] = errors[-tail:].mean() * 1e12
    return figures


# ---- Command line ----------------------------------------------------------

USAGE = "usage: pullin.py WAVE VDD ENABLE"


def main(arguments):
    if len(arguments) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        figures = pullin_figures(arguments[0], float(arguments[1]), float(arguments[2]))
    except ValueError as error:
        print(f"pullin.py: {error}", file=sys.stderr)
        return 1
    for name in ("start_ghz", "start_error_pct", "longest_ring_gap_ns", "lock_ns", "final_error_ps",
                 "end_ns", "vctrl_end_v"):
        if name not in figures:
            continue
        value = figures[name]
        print(f"{name} = {'none' if value is None else f'{value:.4g}'}")
    if abs(figures["start_error_pct"]) < 100 * LEAST_OFFSET:
        print(f"# the start is under {100 * LEAST_OFFSET:.0f} % off {TARGET / 1e9:.1f} GHz")
    if figures["lock_ns"] is None:
        print(f"# the phase error has not stayed within {SETTLE_BAND * 1e12:.0f} ps for {TAIL} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
