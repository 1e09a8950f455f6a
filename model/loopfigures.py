# ----------------------------------------------------------------------------
# loopfigures.py  loop bench steps on the loop waveform file
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, measure

VECTORS = ["ref", "fb", "vctrl", "vbp", "ring", "supply"]
SETTLE_BAND = 5e-12
TAIL_MAX = 1e-12
STATIC_MOVE = 0.5e-12
SPAN_SETTLED = 2
SPAN_LEAST = 1
# The fitted static errors of the two step signs came within 0.5 ps of each other at tt and
# ff, and the settled tone sits near the null of its part that follows the error, so the
# spur is read with twice that spread on the static error.
STATIC_SPREAD = 1e-12
SOURCE_EDGE = 20e-12
SPUR_CYCLES = 16


def read_loop(path):
    """Vectors of the loop bench's wrdata file, in the order of loopdeck::vectors."""
    return measure.read_wrdata(path, VECTORS)


# ---- Steps -----------------------------------------------------------------

def reference_delay(path, vdd, enable, step, settled=None):
    """Delay of the reference source that puts its first edge after the enable step ahead of
    the feedback edge it meets, with the next feedback edge and the feedback period. With
    settled, a ring_drift larger than that share fails, since the feedback period would then
    not hold after the enable."""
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

    drift = ring_drift(wave["ring"], period)
    if settled is not None and abs(drift) > settled:
        raise ValueError(f"ring period moved by {100 * drift:.3g} % over the last feedback period before "
                         f"the enable, more than {100 * settled:.3g} %; the ring has not settled")

    # the source edge is timed at its midpoint; the reference buffer's delay adds to the step
    return following - step - SOURCE_EDGE / 2, following, period


def ring_drift(ring, period):
    """Change of the ring's mean period from the feedback period before the last to the last,
    each counted in whole ring cycles back from the last ring edge, as a share of the last.
    Whole feedback periods take out the divider's pull on the ring, which repeats with them."""
    edges = measure.crossings(*ring, 0.0)
    if edges.size < 3:
        raise ValueError("fewer than three ring edges before the enable")
    cycles = int(round(period / np.median(np.diff(edges))))
    if cycles < 1 or edges.size < 2 * cycles + 1:
        raise ValueError(f"fewer than two feedback periods of ring edges before the enable ({edges.size} edges)")
    late = (edges[-1] - edges[-1 - cycles]) / cycles
    early = (edges[-1 - cycles] - edges[-1 - 2 * cycles]) / cycles
    return (late - early) / late


def loop_state(path, vdd, enable, tail, band=SETTLE_BAND, tail_max=TAIL_MAX, spur_cycles=0):
    """("open",) while the tail cannot be fitted or has not entered the band, else (state,
    settle time, static error, remaining tail, move). The state is "settled" once the fitted
    tail holds tail_max or less at the last cycle, spans SPAN_SETTLED of its slowest time
    constants, its static error has moved by STATIC_MOVE or less against the fit without the
    last tail cycles, and spur_cycles cycles have followed the settle time; "drifting"
    otherwise."""
    wave = read_loop(path)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    times, errors = measure.phase_errors(ref[ref > enable], fb)
    if errors.size < 2 * tail:
        return ("open",)
    try:
        fit = measure.tail_fit(errors)
        before = measure.tail_fit(errors[:-tail])
        settled = measure.settle_time(times, errors, band=band, tail=tail, final=fit["static"])
    except ValueError:
        return ("open",)

    move = fit["static"] - before["static"]
    enough = np.count_nonzero(times >= settled) > spur_cycles
    done = (fit["remaining"] <= tail_max and tail_span(fit, errors.size) >= SPAN_SETTLED
            and abs(move) <= STATIC_MOVE and enough)
    return ("settled" if done else "drifting", settled, fit["static"], fit["remaining"], move)


def tail_span(fit, cycles):
    """Fitted cycles over the tail's slowest time constant."""
    slowest = max(fit["constants"]) if fit["kind"] == "real" else fit["constants"][0]
    return (cycles - 1 - fit["start"]) / slowest


def settled_tail(errors, band=SETTLE_BAND):
    """Tail fit of the errors, failing while the fitted tail still holds more than band at the
    last cycle or spans less than SPAN_LEAST of its slowest time constant, since its static
    error would then rest on the fit alone; with the errors that remain against that static
    error, fitted from the fit's first cycle on."""
    fit = measure.tail_fit(errors)
    if not fit["remaining"] <= band:
        raise ValueError(f"the fitted tail still holds {fit['remaining'] * 1e12:.3g} ps at the last cycle, "
                         f"more than the {band * 1e12:.3g} ps band")
    if tail_span(fit, len(errors)) < SPAN_LEAST:
        raise ValueError(f"the fit spans {tail_span(fit, len(errors)):.2f} of its slowest time constant, "
                         f"less than {SPAN_LEAST}")
    remaining = np.asarray(errors, dtype=float) - fit["static"]
    remaining[fit["start"]:] = fit["fitted"] - fit["static"]
    return fit, remaining


def settled_spur(ring, times, remaining, settled, period, spur_cycles=SPUR_CYCLES, spread=STATIC_SPREAD):
    """Reference spur over the ring edges from the settle time on, with the part of the tone
    that follows the remaining error taken out, as (figure with spread, tone at the static
    error alone)."""
    if np.count_nonzero(times >= settled) <= spur_cycles:
        raise ValueError(f"fewer than {spur_cycles} settled reference cycles for the spur")
    edges = ring[ring >= settled]
    left = np.interp(edges, times, remaining)
    return (measure.spur_dbc(edges, 1 / period, residual=left, spread=spread),
            measure.spur_dbc(edges, 1 / period, residual=left))


def loop_figures(path, csv_path, vdd, enable, period, tail, band=SETTLE_BAND, whole=True):
    """Figures of the settled loop and notes for the log; writes the phase-error trajectory
    (time_ns, phase_error_ps, vctrl_v) to csv_path. The static error is the constant of the
    tail fit, and the settle time and the spur are taken against it. Without a tail fit the
    static error and the spur are left out, so their rows find no figure, and the settle time
    reads the run's last cycle. Without whole, the run has a behavioural ring and divider, so
    the ratio and the power are left out."""
    wave = read_loop(path)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    ring = measure.crossings(*wave["ring"], 0.0)
    times, errors = measure.phase_errors(ref[ref > enable], fb)

    write_trajectory(csv_path, times, errors, *wave["vctrl"])
    notes = [f"initial phase error {errors[0] * 1e12:.1f} ps at {times[0] * 1e9:.2f} ns"]

    try:
        fit, remaining = settled_tail(errors, band)
        constants = " and ".join(f"{value:.1f}" for value in fit["constants"])
        shape = "time constants" if fit["kind"] == "real" else "time constant and period"
        notes.append(f"tail fit from cycle {fit['start']}: static error {fit['static'] * 1e12:.2f} ps, "
                     f"{fit['remaining'] * 1e12:.2f} ps left at the last cycle, {shape} {constants} cycles, "
                     f"misfit {fit['rms'] * 1e12:.3f} ps rms")
        final = fit["static"]
    except ValueError as problem:
        notes.append(f"no static error: {problem}")
        fit, final = None, None

    # A loop not settled reads the last cycle outside the band, or without a fitted static
    # error the last cycle of the run, so the row fails on its number.
    figures = {}
    settled = None
    if final is None:
        notes.append("not settled: no fitted static error to settle against")
        figures["settle_ns"] = (times[-1] - enable) * 1e9
    else:
        try:
            settled = measure.settle_time(times, errors, band=band, tail=tail, final=final)
            figures["settle_ns"] = (settled - enable) * 1e9
        except ValueError as problem:
            outside = times[np.abs(errors - final) > band]
            notes.append(f"not settled: {problem}")
            figures["settle_ns"] = (outside[-1] - enable) * 1e9

    if whole:
        figures["ratio"] = measure.cycle_ratio(ring, ref, tail)
    if fit is not None:
        figures["spe_ps"] = fit["static"] * 1e12
    # with too few settled cycles the spur is left out, so its row finds no figure
    try:
        if fit is None or settled is None:
            raise ValueError("the loop has not settled against a fitted static error")
        figures["spur_dbc"], alone = settled_spur(ring, times, remaining, settled, period)
        notes.append(f"spur over {np.count_nonzero(times >= settled)} settled reference cycles, "
                     f"{alone:.1f} dBc at the static error alone, {figures['spur_dbc']:.1f} dBc with "
                     f"{STATIC_SPREAD * 1e12:.3g} ps on it")
    except ValueError as problem:
        notes.append(f"no spur: {problem}")
    if whole:
        t_supply, current = wave["supply"]
        figures["power_mw"] = measure.supply_power(t_supply, -current, vdd, ref[-1 - tail], ref[-1]) * 1e3
    return figures, notes


def write_trajectory(csv_path, times, errors, t, vctrl):
    with open(csv_path, "w") as handle:
        handle.write("time_ns,phase_error_ps,vctrl_v\n")
        for when, error in zip(times, errors):
            handle.write(f"{when * 1e9:.4f},{error * 1e12:.3f},{np.interp(when, t, vctrl):.5f}\n")


def short_figures(path, csv_path, vdd, enable, cycles):
    """Figures of the short transistor run started in lock: ring cycles per reference cycle
    over its last cycles, the first and last phase error, the loop's power over the same
    cycles, and the correction that correction_fit reads from the errors; writes the
    trajectory to csv_path."""
    wave = read_loop(path)
    ref = measure.crossings(*wave["ref"], vdd / 2)
    fb = measure.crossings(*wave["fb"], vdd / 2)
    ring = measure.crossings(*wave["ring"], 0.0)
    times, errors = measure.phase_errors(ref[ref > enable], fb)
    if errors.size < cycles + 1:
        raise ValueError(f"{errors.size} reference cycles after the enable, {cycles + 1} needed")
    write_trajectory(csv_path, times, errors, *wave["vctrl"])

    share, drift, right = correction_fit(errors)
    t_supply, current = wave["supply"]
    figures = {
        "ratio": measure.cycle_ratio(ring, ref, cycles),
        "first_ps": errors[0] * 1e12,
        "last_ps": errors[-1] * 1e12,
        "share": share,
        "drift_ps": drift * 1e12,
        "correction": "right" if right else "wrong",
        "power_mw": measure.supply_power(t_supply, -current, vdd, ref[-1 - cycles], ref[-1]) * 1e3,
    }
    return figures


def correction_fit(errors):
    """Share of the phase error that the loop takes off each cycle and the drift a cycle left
    beside it, fitted as change = drift - share * error over the per-cycle errors; with whether
    the correction has the right sign. It has when the share is positive and the last change
    is under half the first, so a decaying phase step and the pull-in of a start frequency
    error both count, and an error that grows or stands still does not. A start off frequency
    and the static error that the loop settles to, drift / share, both enter the drift."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4:
        raise ValueError("at least four phase errors are needed for the correction")
    if not np.all(np.isfinite(errors)):
        raise ValueError("a phase error is NaN or infinite")
    changes = np.diff(errors)
    phase = errors[:-1]
    if np.ptp(phase) == 0:
        return 0.0, float(changes.mean()), False
    slope, drift = np.polyfit(phase, changes, 1)
    share = -float(slope)
    right = share > 0 and abs(changes[-1]) < 0.5 * abs(changes[0])
    return share, float(drift), bool(right)


def ring_fit(params_path, band, vctrl):
    """Figures of the behavioural ring at the lock point of a band, where the loop bench's
    own ring points put N times the reference, from a parameter set measured there: that
    frequency, K_v and K_p as magnitudes, g_mB of the bias buffer and I_cp1; with the frequency
    that the set's own curve gives at vctrl. Taking the curve's frequency instead would
    start the settling run with a frequency step of a few tenths of a percent."""
    params = loop.read_params(params_path, band)
    curve = loop.TuningCurve(params["bands"][str(band)]["vctrl_v"], params["bands"][str(band)]["f_hz"])
    gmb = params["gmb_curve"]
    fit = {
        "f0": params["n_div"] * params["f_ref_hz"],
        "f_curve": curve.at(vctrl) * params["frequency_scale"],
        "v0": vctrl,
        "kv": -params["kv_hz_per_v"][str(band)],
        "kp": -params["kp_hz_per_v"][str(band)],
        "gmb": float(np.interp(vctrl, gmb["vctrl_v"], gmb["gmb_s"])),
        "icp1": params["icp1_a"],
    }
    if not (fit["f0"] > 0 and fit["kv"] > 0 and fit["kp"] > 0 and fit["gmb"] > 0 and fit["icp1"] > 0):
        raise ValueError(f"{params_path}: ring figures of band {band} at {vctrl} V are not all positive: {fit}")
    return fit


# ---- Command line ----------------------------------------------------------

USAGE = ("usage: loopfigures.py refdelay WAVE VDD ENABLE STEP [SETTLED] | state WAVE VDD ENABLE TAIL [SPUR_CYCLES]"
         " | figures WAVE CSV VDD ENABLE PERIOD TAIL | settling WAVE CSV VDD ENABLE PERIOD TAIL"
         " | short WAVE CSV VDD ENABLE CYCLES | ring PARAMS BAND VCTRL")

FORMATS = {"settle_ns": ".4g", "ratio": ".6g", "spe_ps": ".4g", "spur_dbc": ".4g", "power_mw": ".4g",
           "first_ps": ".4g", "last_ps": ".4g", "share": ".4g", "drift_ps": ".4g", "correction": "s", "f0": ".6e", "v0": ".5f", "kv": ".6e",
           "kp": ".6e", "gmb": ".6e", "f_curve": ".6e", "icp1": ".6e"}


def _print(figures, notes=()):
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")


def main(arguments):
    if not arguments:
        raise SystemExit(USAGE)
    step = arguments[0]
    try:
        if step == "refdelay" and len(arguments) in (5, 6):
            delay, following, period = reference_delay(arguments[1], *(float(value) for value in arguments[2:]))
            drift = ring_drift(read_loop(arguments[1])["ring"], period)
            print(f"refdelay = {delay:.6e}")
            print(f"following = {following:.6e}")
            print(f"fb_period = {period:.6e}")
            print(f"ring_drift = {drift:.3e}")
        elif step == "state" and len(arguments) in (5, 6):
            spur_cycles = int(arguments[5]) if len(arguments) == 6 else 0
            state = loop_state(arguments[1], float(arguments[2]), float(arguments[3]), int(arguments[4]),
                               spur_cycles=spur_cycles)
            print(f"state = {state[0]}")
            if len(state) == 5:
                print(f"settled = {state[1]:.6e}")
                print(f"static_ps = {state[2] * 1e12:.2f}")
                print(f"remaining_ps = {state[3] * 1e12:.2f}")
                print(f"move_ps = {state[4] * 1e12:.2f}")
        elif step in ("figures", "settling") and len(arguments) == 7:
            figures, notes = loop_figures(arguments[1], arguments[2], float(arguments[3]), float(arguments[4]),
                                          float(arguments[5]), int(arguments[6]), whole=step == "figures")
            _print(figures, notes)
        elif step == "short" and len(arguments) == 6:
            _print(short_figures(arguments[1], arguments[2], float(arguments[3]), float(arguments[4]),
                                 int(arguments[5])))
        elif step == "ring" and len(arguments) == 4:
            _print(ring_fit(arguments[1], int(arguments[2]), float(arguments[3])))
        else:
            raise SystemExit(f"loopfigures.py: bad arguments {arguments}\n{USAGE}")
    except ValueError as problem:
        raise SystemExit(f"loopfigures.py {step}: {problem}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
