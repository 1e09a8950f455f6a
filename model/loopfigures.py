# ----------------------------------------------------------------------------
# loopfigures.py  loop bench steps on the loop waveform file
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure

VECTORS = ["ref", "fb", "vctrl", "vbp", "ring", "supply"]
SETTLE_BAND = 5e-12
DRIFT_MAX = 1e-12
SOURCE_EDGE = 20e-12


def read_loop(path):
    """Vectors of the loop bench's wrdata file, in the order of loopdeck::vectors."""
    return measure.read_wrdata(path, VECTORS)


# ---- Steps -----------------------------------------------------------------

def reference_delay(path, vdd, enable, step):
    """Delay of the reference source that puts its first edge after the enable step ahead of
    the feedback edge it meets, with the next feedback edge and the feedback period."""
    wave = read_loop(path)

    # the divider settles from zero in its first cycles, so its first edges are skipped
    fb = measure.crossings(*wave["fb"], vdd / 2)
    fb = fb[fb > 1e-9]
    if fb.size < 2:
        raise ValueError("fewer than two feedback edges before the enable")
    period = fb[-1] - fb[-2]
    following = fb[-1] + period
    while following < enable + 0.5e-9:
        following += period

    # the source edge is timed at its midpoint; the reference buffer's delay adds to the step
    return following - step - SOURCE_EDGE / 2, following, period


def loop_state(path, vdd, enable, tail, band=SETTLE_BAND, drift_max=DRIFT_MAX):
    """("open",) while too few cycles have settled, else (state, settle time, drift), the
    state "settled" once the mean of the last tail errors has moved by drift_max or less
    against the tail before, "drifting" otherwise."""
    wave = read_loop(path)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref[ref > enable], fb)
    if errors.size < 2 * tail:
        return ("open",)
    try:
        settled = measure.settle_time(times, errors, band=band, tail=tail)
    except ValueError:
        return ("open",)
    drift = measure.static_phase_error(errors, tail) - measure.static_phase_error(errors[:-tail], tail)
    return ("settled" if abs(drift) <= drift_max else "drifting", settled, drift)


def loop_figures(path, csv_path, vdd, enable, period, tail, band=SETTLE_BAND):
    """Figures of the settled loop and notes for the log; writes the phase-error trajectory
    (time_ns, phase_error_ps, vctrl_v) to csv_path."""
    wave = read_loop(path)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    ring = measure.crossings(*wave["ring"], 0.0)
    times, errors = measure.phase_errors(ref[ref > enable], fb)

    t, vctrl = wave["vctrl"]
    with open(csv_path, "w") as handle:
        handle.write("time_ns,phase_error_ps,vctrl_v\n")
        for when, error in zip(times, errors):
            handle.write(f"{when * 1e9:.4f},{error * 1e12:.3f},{np.interp(when, t, vctrl):.5f}\n")
    notes = [f"initial phase error {errors[0] * 1e12:.1f} ps at {times[0] * 1e9:.2f} ns"]

    figures = {}
    try:
        settled = measure.settle_time(times, errors, band=band, tail=tail)
        figures["settle_ns"] = (settled - enable) * 1e9
    except ValueError as problem:
        # the last cycle still outside the band, so the row fails on its number
        final = measure.static_phase_error(errors, tail)
        outside = times[np.abs(errors - final) > band]
        notes.append(f"not settled: {problem}")
        figures["settle_ns"] = (outside[-1] - enable) * 1e9
        settled = times[-tail - 1]

    figures["ratio"] = measure.cycle_ratio(ring, ref, tail)
    figures["spe_ps"] = measure.static_phase_error(errors, tail) * 1e12
    figures["spur_dbc"] = measure.spur_dbc(ring[ring >= settled], 1 / period)
    t_supply, current = wave["supply"]
    figures["power_mw"] = measure.supply_power(t_supply, -current, vdd, ref[-1 - tail], ref[-1]) * 1e3
    return figures, notes


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: loopfigures.py refdelay WAVE VDD ENABLE STEP | state WAVE VDD ENABLE TAIL"
         " | figures WAVE CSV VDD ENABLE PERIOD TAIL")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "refdelay" and len(arguments) == 5:
            delay, following, period = reference_delay(arguments[1], *(float(value) for value in arguments[2:]))
            print(f"refdelay = {delay:.6e}")
            print(f"following = {following:.6e}")
            print(f"fb_period = {period:.6e}")
        elif step == "state" and len(arguments) == 5:
            state = loop_state(arguments[1], float(arguments[2]), float(arguments[3]), int(arguments[4]))
            print(f"state = {state[0]}")
            if len(state) == 3:
                print(f"settled = {state[1]:.6e}")
                print(f"drift_ps = {state[2] * 1e12:.2f}")
        elif step == "figures" and len(arguments) == 7:
            figures, notes = loop_figures(arguments[1], arguments[2], float(arguments[3]), float(arguments[4]),
                                          float(arguments[5]), int(arguments[6]))
            for note in notes:
                print(f"# {note}")
            print(f"settle_ns = {figures['settle_ns']:.4g}")
            print(f"ratio = {figures['ratio']:.6g}")
            print(f"spe_ps = {figures['spe_ps']:.4g}")
            print(f"spur_dbc = {figures['spur_dbc']:.4g}")
            print(f"power_mw = {figures['power_mw']:.4g}")
        else:
            raise SystemExit(f"loopfigures.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"loopfigures.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
