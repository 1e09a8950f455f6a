# ----------------------------------------------------------------------------
# logic_cases.py  self-checking cases of pll_ctrl on the plant
# ----------------------------------------------------------------------------

import math
import re

from harness import (ADDR_BAND, ADDR_COUNT, ADDR_CTRL, ADDR_LOCKCFG, ADDR_STATUS, ADDR_TIMEOUT,
                     ROOT, STATUS_BAND_FAIL, STATUS_LOCKED, STATUS_LOST_LOCK,
                     STATUS_SEARCH_DONE, TRIAL_WAIT, Loop, Plant, case, plant_path, us)
from history import STATES, locks_over_slips, new_searches, rises
from plant_figures import WINDOW, expected_band, load_params, preset_counts, ring_frequency

# ---- Settings ------------------------------------------------------------------

CTRL_RESET      = 0x01
LOCKCFG_RESET   = 0x04
LOCKCFG_LARGEST = 0x0F
LOCK_WINDOWS    = LOCKCFG_RESET & 0x0F
TIMEOUT_RESET   = 8
TIMEOUT_LONG    = 24
CTRL_RESTART    = 0x03
SEARCH_CYCLES   = 5 * (TRIAL_WAIT + WINDOW)
HOLD_WINDOWS    = 16
LOCK_BUDGET_US  = 5.0
JITTER_PS       = 10
SLIP_EVERY      = 16
STORM_WINDOWS   = 12
# The plant alone predicts the first window a few cycles off the case's own
# timing, so the forced code is chosen with a count to spare.
SPOILT          = 3
# The feedback count reaches the reference domain through two flip-flops, so
# a slipped cycle is seen up to three reference cycles after the plant's.
SEEN_AFTER      = 3
# A step of the ring's scale to 0.7 slips a few cycles before the loop pulls
# in again in its band.
STEP            = 0.7
# The divider output is held low from a restart for 3 us, through the first
# search, and a silent search is tried this many times before band_fail.
DEAD_US         = 3.0
DEAD_TRIES      = 3


def settle_cycles():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    found = re.search(r"parameter\s+int\s+SETTLE_CYCLES\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("no SETTLE_CYCLES parameter in rtl/pll_ctrl.sv")
    return int(found.group(1))


SETTLE = settle_cycles()

# A close after a search restarts its timeout at each window nearer 64 than
# any before, at most once for each count of the distance that the search
# read, which for a code that reads slow is at most 64.
PULL_IN_WINDOWS = WINDOW

# Longest path from reset to band_fail: start, search, two timeouts, each
# stretched by its pull-in, and the preset wait between them, with two
# windows to spare.
ATTEMPT    = (TIMEOUT_RESET + PULL_IN_WINDOWS) * WINDOW
FAIL_LIMIT = 1 + SETTLE + SEARCH_CYCLES + 2 * ATTEMPT + SETTLE + 2 * WINDOW
LOCK_LIMIT = FAIL_LIMIT


# ---- Helpers ---------------------------------------------------------------------

def corner_params(corner):
    return load_params(plant_path(corner))


def is_locked(outputs):
    return outputs["locked"] == 1


def is_settled(outputs):
    return outputs["locked"] == 1 or outputs["band_fail"] == 1


def first_cycle(history, condition, start=0):
    for index in range(start, len(history)):
        if condition(history[index]):
            return index
    return None


def fastest_frequency(params, band):
    return max(ring_frequency(params, band, params["vctrl_min_v"]),
               ring_frequency(params, band, params["vctrl_max_v"]))


def slowest_frequency(params, band):
    return min(ring_frequency(params, band, params["vctrl_min_v"]),
               ring_frequency(params, band, params["vctrl_max_v"]))


def target_frequency(params):
    return params["n_div"] * params["f_ref_hz"]


async def lock_from_reset(dut, record, params, label, jitter_ps=None):
    """Runs from reset until locked or band_fail and checks the sequence."""
    loop = Loop(dut, params)
    if jitter_ps is not None:
        loop.jitter_feedback(jitter_ps)
    await loop.reset()
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    record.check(taken is not None and loop.outputs["locked"] == 1,
                 f"{label}: locked from reset within {LOCK_LIMIT} cycles")
    if taken is None:
        return loop, None
    record.figures[f"{label}_lock_us"] = round(us(taken, params), 3)
    history = loop.history
    released = first_cycle(history, lambda o: o["pd"] == 0)
    closed = first_cycle(history, lambda o: o["pfd_en"] == 1)
    record.check(released is not None and closed is not None
                 and closed - released == SETTLE + SEARCH_CYCLES,
                 f"{label}: detector enabled {SETTLE} + {SEARCH_CYCLES} cycles after pd falls "
                 f"(pd at {released}, pfd_en at {closed})")
    record.check(all(o["hold"] == 1 for o in history[:closed]) and history[closed]["hold"] == 0,
                 f"{label}: hold falls on the edge that raises pfd_en")
    record.check(all(o["pd"] == 1 for o in history[:released]) and released <= 3,
                 f"{label}: pd high from reset and released at once")
    return loop, taken


async def check_band(record, loop, label):
    counts = preset_counts(loop.params)
    band, margin = expected_band(counts)
    record.figures[f"{label}_preset_counts"] = [round(c, 2) for c in counts]
    if margin >= 1.0:
        record.check(loop.outputs["band"] == band,
                     f"{label}: band {loop.outputs['band']} is the nearer code {band}")
    else:
        pair = {band, band + 1 if band < 7 else 6, band - 1 if band > 0 else 1}
        record.check(loop.outputs["band"] in pair,
                     f"{label}: band {loop.outputs['band']} is one of {sorted(pair)}, "
                     f"nearer by only {margin:.2f} counts")
    return band


async def stays_locked(record, loop, label, windows=HOLD_WINDOWS):
    await loop.run(windows * WINDOW)
    tail = loop.history[-windows * WINDOW:]
    record.check(all(o["locked"] == 1 for o in tail), f"{label}: stays locked for {windows} windows")
    status = await loop.read(ADDR_STATUS)
    record.check(status == STATUS_SEARCH_DONE | STATUS_LOCKED,
                 f"{label}: STATUS reads search_done and locked only (0x{status:02x})")


# ---- Lock at each corner --------------------------------------------------------------

async def lock_case(dut, record, corner):
    params = corner_params(corner)
    loop, taken = await lock_from_reset(dut, record, params, corner)
    if taken is None:
        return
    await check_band(record, loop, corner)
    record.check(loop.outputs["band_fail"] == 0 and loop.outputs["pfd_en"] == 1
                 and loop.outputs["hold"] == 0, f"{corner}: loop closed, no band_fail")
    await stays_locked(record, loop, corner)


@case
async def lock_tt(dut, record):
    await lock_case(dut, record, "tt")


@case
async def lock_ss(dut, record):
    await lock_case(dut, record, "ss")


@case
async def lock_ff(dut, record):
    await lock_case(dut, record, "ff")


# ---- Band search end codes --------------------------------------------------------------

async def boundary_case(dut, record, share, label):
    """Target placed at `share` of the way from the tt code kept at scale 1 to its
    slower neighbour."""
    params = corner_params("tt")
    counts = preset_counts(params)
    band, _ = expected_band(counts)
    lower = band if counts[band] >= WINDOW or band == 0 else band - 1
    lower = min(lower, 6)
    fast, slow = counts[lower], counts[lower + 1]
    params["frequency_scale"] = WINDOW / (fast + share * (slow - fast))
    want = lower if share < 0.5 else lower + 1
    loop, taken = await lock_from_reset(dut, record, params, label)
    record.check(expected_band(preset_counts(params))[0] == want,
                 f"{label}: scaled plant puts the target nearer code {want}")
    if taken is None:
        return
    await check_band(record, loop, label)
    await stays_locked(record, loop, label, windows=4)


@case
async def boundary_fast_side(dut, record):
    await boundary_case(dut, record, 0.2, "fast_side")


@case
async def boundary_slow_side(dut, record):
    await boundary_case(dut, record, 0.8, "slow_side")


@case
async def keep_code_000(dut, record):
    """Every code reads slow, so 000 is kept without a trial of its own."""
    params = corner_params("tt")
    counts = preset_counts(params)
    params["frequency_scale"] = 0.985 * WINDOW / counts[0]
    loop, taken = await lock_from_reset(dut, record, params, "code_000")
    if taken is None:
        return
    record.check(loop.outputs["band"] == 0, f"code_000: band {loop.outputs['band']} is 000")
    await stays_locked(record, loop, "code_000", windows=4)


@case
async def keep_code_111(dut, record):
    """Every code reads fast, so 111 is kept and 110 is its counted neighbour."""
    params = corner_params("tt")
    counts = preset_counts(params)
    params["frequency_scale"] = 1.015 * WINDOW / counts[7]
    loop, taken = await lock_from_reset(dut, record, params, "code_111")
    if taken is None:
        return
    record.check(loop.outputs["band"] == 7, f"code_111: band {loop.outputs['band']} is 111")
    await stays_locked(record, loop, "code_111", windows=4)


# ---- A plant that no band can lock -------------------------------------------------------

@case
async def no_band_locks(dut, record):
    params = corner_params("tt")
    fastest = max(fastest_frequency(params, band) for band in range(8))
    params["frequency_scale"] *= 0.8 * target_frequency(params) / fastest
    loop = Loop(dut, params)
    await loop.reset()
    taken = await loop.run_until(is_settled, FAIL_LIMIT)
    record.check(taken is not None and loop.outputs["band_fail"] == 1,
                 f"band_fail raised within {FAIL_LIMIT} cycles")
    if taken is None:
        return
    record.figures["fail_us"] = round(us(taken, params), 3)
    history = loop.history
    closes = [i for i in range(1, len(history))
              if history[i]["pfd_en"] == 1 and history[i - 1]["pfd_en"] == 0]
    record.check(len(closes) == 2, f"loop closed twice, once a band ({len(closes)})")
    if len(closes) == 2:
        first, second = history[closes[0]]["band"], history[closes[1]]["band"]
        record.check(abs(first - second) == 1, f"retry on the neighbour code ({first} then {second})")

        # The timeout restarts at each window nearer 64 than the search's count.
        windows, rest = divmod(closes[1] - closes[0] - SETTLE, WINDOW)
        distance = abs(preset_counts(params)[first] - WINDOW)
        record.figures["fail_first_windows"] = windows
        record.check(rest == 0 and TIMEOUT_RESET <= windows <= TIMEOUT_RESET + math.ceil(distance),
                     f"retry after the preset wait and {TIMEOUT_RESET} windows, restarted at most "
                     f"{math.ceil(distance)} times ({windows} windows and {rest} cycles)")
    record.check(history[-1]["locked"] == 0, "never locked")
    await loop.run(8 * WINDOW)
    tail = loop.history[-8 * WINDOW:]
    record.check(all(o["pfd_en"] == 0 and o["hold"] == 1 and o["pd"] == 0 and o["band_fail"] == 1
                     and o["locked"] == 0 for o in tail),
                 "detector off, vctrl held at the preset, band_fail kept")
    status = await loop.read(ADDR_STATUS)
    record.check(status == STATUS_SEARCH_DONE | STATUS_BAND_FAIL, f"STATUS reads 0x{status:02x}")


# ---- Loss of lock ------------------------------------------------------------------------

def closed_ratio(params, band, cycles=2048):
    """Feedback edges per reference cycle of the plant alone, closed from the
    preset in one band, over the second half of the run."""
    plant = Plant(params)
    for _ in range(SETTLE):
        plant.step(0, 1, 0, band)
    edges = 0
    for cycle in range(cycles):
        count = len(plant.step(0, 0, 1, band))
        if cycle >= cycles // 2:
            edges += count
    return edges / (cycles - cycles // 2)


def slipping_scale(params, band, ratio, steps=12):
    """Frequency scale at which the closed loop in this band runs at `ratio` of
    the reference, found by bisection on the plant alone."""
    fast = dict(params)
    slow = dict(params)
    slow["frequency_scale"] *= 0.6 * target_frequency(params) / fastest_frequency(params, band)
    if closed_ratio(fast, band) < ratio or closed_ratio(slow, band) > ratio:
        raise ValueError(f"no scale from {slow['frequency_scale']:.4f} to {fast['frequency_scale']:.4f}"
                         f" gives a ratio of {ratio} in band {band}")
    for _ in range(steps):
        middle = dict(params)
        middle["frequency_scale"] = 0.5 * (fast["frequency_scale"] + slow["frequency_scale"])
        if closed_ratio(middle, band) >= ratio:
            fast = middle
        else:
            slow = middle
    return slow["frequency_scale"]


DRIFT = 16 * WINDOW


async def drift_until_search(loop, first, last):
    """Drifts the ring's scale from first to last over DRIFT cycles, as a slow
    change of temperature would, then runs until a new search starts or the
    timeout has passed; returns the cycles from the start of the drift."""
    start = len(loop.history)
    for step in range(1, DRIFT + 1):
        loop.set_scale(first + (last - first) * step / DRIFT)
        await loop.step()
    await loop.run_until(lambda o: o["state"] == STATES["wake"], (TIMEOUT_RESET + 2) * WINDOW)
    return loop.history[start:]


@case
async def slow_ring_at_limit(dut, record):
    """After lock the ring drifts until the loop, at the limit of what both
    pumps can do, runs 1 % slow, or as little slower as the plant can slip.
    The loss lasts, so the band is searched again and a faster code locks,
    all at the reset register values. That code pulls in from the preset to
    near the floor of vctrl, which takes longer than TIMEOUT windows."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "slow_limit")
    if taken is None:
        return
    await loop.run(4 * WINDOW)
    band = loop.outputs["band"]

    # The scale drifts down over 16 windows, as a slow change of temperature
    # would move the ring, and then stays.
    first = params["frequency_scale"]
    last = slipping_scale(params, band, 0.99)
    record.figures["slow_limit_scale"] = round(last, 5)
    tail = await drift_until_search(loop, first, last)
    searched = len(tail) - 1 if tail[-1]["state"] == STATES["wake"] else None
    windows = [sum(o["edges"] for o in tail[i:i + WINDOW]) for i in range(DRIFT, len(tail) - WINDOW + 1, WINDOW)]
    record.figures["slow_limit_windows"] = windows

    # Below the threshold the plant either holds lock on its proportional path
    # or slips by a few percent at once, so the slowest steady slip is taken.
    settled = windows[2:]
    record.check(len(settled) >= 2 and sum(settled) < WINDOW * len(settled) and min(settled) >= WINDOW - 2,
                 f"ring slips slowly once the drift ends, no window under 62 ({windows})")
    if settled:
        record.figures["slow_limit_slip_pct"] = round(100 * (1 - sum(settled) / (WINDOW * len(settled))), 2)
    lost = first_cycle(tail, lambda o: o["locked"] == 0)
    record.check(lost is not None, "locked cleared")
    if lost is None:
        return
    record.figures["slow_limit_lost_us"] = round(us(lost, params), 3)
    record.check(searched is not None and searched - lost <= TIMEOUT_RESET * WINDOW,
                 f"band searched again within the timeout of the loss ({searched and searched - lost} cycles)")
    record.check(all(o["locked"] == 0 for o in tail[lost:]), "lock not declared again while the ring slips")
    if searched is None:
        return

    # the new search
    faster = [code for code in range(band) if fastest_frequency(params, code) > target_frequency(params)]
    again = len(loop.history)
    taken = await loop.run_until(is_settled, FAIL_LIMIT)
    record.figures["slow_limit_new_band"] = loop.outputs["band"]
    if taken is not None:
        record.figures["slow_limit_relock_us"] = round(us(taken, params), 3)
    closes = [index for index in range(again + 1, len(loop.history))
              if loop.history[index]["pfd_en"] == 1 and loop.history[index - 1]["pfd_en"] == 0]
    record.figures["slow_limit_closes"] = len(closes)
    record.check(taken is not None and loop.outputs["locked"] == 1 and loop.outputs["band"] in faster,
                 f"locked again in a faster code that reaches the target, {faster} "
                 f"(band {loop.outputs['band']}, locked {loop.outputs['locked']})")
    status = await loop.read(ADDR_STATUS)
    record.check(status == STATUS_SEARCH_DONE | STATUS_LOCKED | STATUS_LOST_LOCK,
                 f"STATUS reads search_done, locked and lost_lock (0x{status:02x})")


def floor_scale(params, band, share=0.1):
    """Frequency scale at which a band reaches the target `share` of the way
    from the floor of vctrl to the preset."""
    vctrl = params["vctrl_min_v"] + share * (params["preset_v"] - params["vctrl_min_v"])
    return params["frequency_scale"] * target_frequency(params) / ring_frequency(params, band, vctrl)


def pull_in_windows(params, band, limit=64):
    """Windows after the loop closes in a band from the preset, on the plant
    alone, up to the first that counts 64; None within limit windows."""
    plant = Plant(params)
    for _ in range(SETTLE):
        plant.step(0, 1, 0, band)
    for window in range(1, limit + 1):
        if sum(len(plant.step(0, 0, 1, band)) for _ in range(WINDOW)) == WINDOW:
            return window
    return None


@case
async def relock_near_floor(dut, record):
    """After lock the ring drifts until only code 000 reaches the target, a
    tenth of the way from the floor of vctrl to the preset. The loss lasts,
    and the new search keeps 000, whose pull-in from the preset takes more
    windows than TIMEOUT leaves for lock. It must lock there at the reset
    register values, without the retry."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "floor")
    if taken is None:
        return
    await loop.run(2 * WINDOW)
    first = params["frequency_scale"]
    last = floor_scale(params, 0)
    drifted = dict(params, frequency_scale=last)
    record.figures["floor_scale"] = round(last, 5)
    reach = [code for code in range(8) if fastest_frequency(drifted, code) > target_frequency(drifted)]
    record.check(reach == [0], f"only code 000 reaches the target at the drifted scale ({reach})")
    windows = pull_in_windows(drifted, 0)
    record.figures["floor_pull_in_windows"] = windows
    record.check(windows is None or windows > TIMEOUT_RESET - LOCK_WINDOWS,
                 f"pull-in of 000 outlasts the {TIMEOUT_RESET - LOCK_WINDOWS} windows that TIMEOUT leaves "
                 f"({windows} windows on the plant alone)")

    tail = await drift_until_search(loop, first, last)
    again = new_searches(tail)
    record.check(len(again) == 1, f"one new search after the loss ({len(again)})")
    if not again:
        return
    searched = len(loop.history)
    taken = await loop.run_until(is_settled, FAIL_LIMIT)
    record.figures["floor_new_band"] = loop.outputs["band"]
    if taken is not None:
        record.figures["floor_relock_us"] = round(us(taken, params), 3)
    closes = [index for index in range(searched, len(loop.history))
              if loop.history[index]["pfd_en"] == 1 and loop.history[index - 1]["pfd_en"] == 0]
    record.check(taken is not None and loop.outputs["locked"] == 1 and loop.outputs["band"] == 0,
                 f"locked again in code 000 (band {loop.outputs['band']}, locked {loop.outputs['locked']}, "
                 f"band_fail {loop.outputs['band_fail']})")
    record.check(len(closes) == 1, f"the loop closed once after the search, no retry ({len(closes)})")
    status = await loop.read(ADDR_STATUS)
    record.check(status == STATUS_SEARCH_DONE | STATUS_LOCKED | STATUS_LOST_LOCK,
                 f"STATUS reads search_done, locked and lost_lock (0x{status:02x})")


@case
async def single_slip(dut, record):
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "slip")
    if taken is None:
        return
    await loop.run(4 * WINDOW)
    loop.plant.inject_slip(1)
    start = len(loop.history)
    await loop.run(24 * WINDOW)
    tail = loop.history[start:]
    lost = first_cycle(tail, lambda o: o["locked"] == 0)
    record.check(lost is not None, "locked cleared by one slipped cycle")
    status = await loop.read(ADDR_STATUS)
    record.check(status & STATUS_LOST_LOCK != 0, f"lost_lock set (STATUS 0x{status:02x})")
    record.check(loop.outputs["locked"] == 1, "lock declared again after the slip")


# ---- Recovery and slips -------------------------------------------------------------------

def every_band_slow(params, share=0.8):
    """Frequency scale at which the fastest code at its fastest runs `share` of the target."""
    fastest = max(fastest_frequency(params, band) for band in range(8))
    return params["frequency_scale"] * share * target_frequency(params) / fastest


@case
async def lasting_loss(dut, record):
    """A 30 % step that the band wins back starts no search. A drift out of every
    band starts a new search within the timeout, and band_fail when it fails."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "lasting")
    if taken is None:
        return
    await loop.run(2 * WINDOW)
    band = loop.outputs["band"]
    first = params["frequency_scale"]
    last = every_band_slow(params)

    # loss won back in the band
    start = len(loop.history)
    loop.set_scale(STEP * first)
    await loop.run((TIMEOUT_RESET + 4) * WINDOW)
    tail = loop.history[start:]
    lost = first_cycle(tail, lambda o: o["locked"] == 0)
    record.check(lost is not None, "step: locked cleared")
    if lost is not None:
        back = first_cycle(tail, is_locked, lost)
        record.check(back is not None and back - lost < TIMEOUT_RESET * WINDOW,
                     f"step: lock declared again within the timeout ({back and back - lost} cycles)")
    record.check(all(o["state"] == STATES["closed"] and o["pfd_en"] == 1 and o["band"] == band for o in tail),
                 f"step: no new search, band {band} kept")

    # The scale drifts over eight windows to where no code reaches the target.
    start = len(loop.history)
    drift = 8 * WINDOW
    for step in range(1, drift + 1):
        loop.set_scale(STEP * first + (last - STEP * first) * step / drift)
        await loop.step()
    record.figures["lasting_scale"] = round(last, 5)
    limit = TIMEOUT_RESET * WINDOW + SETTLE + SEARCH_CYCLES + 2 * ATTEMPT + SETTLE + 2 * WINDOW
    await loop.run_until(lambda o: o["band_fail"] == 1, limit)
    tail = loop.history[start:]
    lost = first_cycle(tail, lambda o: o["locked"] == 0)
    record.check(lost is not None, "drift: locked cleared")
    if lost is None:
        return
    again = new_searches(tail, lost)
    record.check(len(again) == 1, f"drift: one new search ({len(again)})")
    if again:
        waited = again[0] - lost
        record.figures["lasting_search_after_us"] = round(us(waited, params), 3)
        record.check((LOCK_WINDOWS + 1) * WINDOW <= waited <= TIMEOUT_RESET * WINDOW,
                     f"drift: new search {waited} cycles after the loss, within the timeout of "
                     f"{TIMEOUT_RESET * WINDOW} and after {LOCK_WINDOWS + 1} windows")
        outputs = tail[again[0]]
        record.check(outputs["hold"] == 1 and outputs["pfd_en"] == 0 and outputs["pd"] == 0
                     and outputs["band"] == 4,
                     "drift: hold raised, detector off, bias on and the first trial code at the new search")
        record.check(any(o["state"] == STATES["count"] for o in tail[again[0]:]), "drift: the band counted again")
    failed = first_cycle(tail, lambda o: o["band_fail"] == 1, lost)
    record.check(failed is not None, f"drift: band_fail raised within {limit} cycles of the drift's end")
    if failed is None or not again:
        return
    record.figures["lasting_fail_us"] = round(us(failed - again[0], params), 3)
    record.check(all(o["locked"] == 0 for o in tail[lost:]), "drift: lock not declared again")
    await loop.run(4 * WINDOW)
    record.check(all(o["pfd_en"] == 0 and o["hold"] == 1 and o["band_fail"] == 1
                     for o in loop.history[-4 * WINDOW:]), "drift: detector off, vctrl held, band_fail kept")
    status = await loop.read(ADDR_STATUS)
    record.check(status == STATUS_SEARCH_DONE | STATUS_LOST_LOCK | STATUS_BAND_FAIL,
                 f"drift: STATUS reads search_done, lost_lock and band_fail (0x{status:02x})")


@case
async def slip_every_16(dut, record):
    """Slips every 16 cycles for longer than the timeout, each won back by the
    loop, so that every window still reads 64."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "slips")
    if taken is None:
        return
    await loop.run(2 * WINDOW)
    band = loop.outputs["band"]

    start = len(loop.history)
    for cycle in range(STORM_WINDOWS * WINDOW):
        if cycle % SLIP_EVERY == 0:
            loop.plant.inject_slip(1)
        await loop.step()
    stop = len(loop.history)
    await loop.run((LOCK_WINDOWS + 4) * WINDOW)

    history = loop.history
    windows = [sum(o["edges"] for o in history[i:i + WINDOW]) for i in range(start, stop, WINDOW)]
    chatter = rises(history, start, stop)
    high = sum(o["locked"] for o in history[start:stop]) / (stop - start)
    record.figures["slips_windows"] = windows
    record.figures["slips_locked_rises"] = len(chatter)
    record.figures["slips_locked_high_pct"] = round(100 * high, 1)
    record.check(all(abs(count - WINDOW) <= 1 for count in windows),
                 f"slips won back, every window within one count of 64 ({windows})")
    record.check(history[start + 2 * SLIP_EVERY]["locked"] == 0, "locked cleared by the first slips")
    record.check(not chatter, f"locked does not rise while the ring slips ({len(chatter)} rises)")
    spoilt = locks_over_slips(history, params["f_ref_hz"], LOCK_WINDOWS, WINDOW, SEEN_AFTER)
    record.check(not spoilt, f"no lock declared over a window with a slip (at cycles {spoilt})")
    back = first_cycle(history, is_locked, stop)
    record.check(back is not None and back - stop <= (LOCK_WINDOWS + 2) * WINDOW,
                 f"lock declared again within {LOCK_WINDOWS + 2} windows of the last slip "
                 f"({back and back - stop} cycles)")
    record.check(all(o["state"] == STATES["closed"] and o["pfd_en"] == 1 and o["band"] == band
                     for o in history[start:]), f"no new search, band {band} kept")
    status = await loop.read(ADDR_STATUS)
    record.check(status & STATUS_LOST_LOCK != 0, f"lost_lock set (STATUS 0x{status:02x})")


@case
async def jittered_lock(dut, record):
    """Divider edges 10 ps either side of the reference edge at random."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "jitter", jitter_ps=JITTER_PS)
    if taken is None:
        return
    record.check(us(taken, params) <= LOCK_BUDGET_US,
                 f"jitter: locked {us(taken, params):.3f} us after reset release, within {LOCK_BUDGET_US} us")
    start = len(loop.history)
    await stays_locked(record, loop, "jitter")
    offsets = loop.rise_offsets(start)
    early = sum(1 for offset in offsets if offset < 0)
    record.figures["jitter_rise_ps"] = [min(offsets), max(offsets)] if offsets else []
    record.figures["jitter_early_share"] = round(early / len(offsets), 3) if offsets else None
    record.check(offsets and 0.2 < early / len(offsets) < 0.8
                 and max(abs(offset) for offset in offsets) <= JITTER_PS + 5,
                 "jitter: divider rises on both sides of the reference edge, within 15 ps of it")
    record.check(len(new_searches(loop.history)) == 0 and loop.outputs["band_fail"] == 0
                 and all(o["pfd_en"] == 1 for o in loop.history[start:]),
                 "jitter: no new search, no retry")


# ---- Largest LOCKCFG ----------------------------------------------------------------------

def first_window(params, band):
    """Feedback count of the first window after the loop closes in a band from
    the preset, on the plant alone."""
    plant = Plant(params)
    for _ in range(SETTLE):
        plant.step(0, 1, 0, band)
    return sum(len(plant.step(0, 0, 1, band)) for _ in range(WINDOW))


@case
async def largest_lockcfg(dut, record):
    """Lock windows at their largest, TIMEOUT raised to cover them, and the band
    forced to the nearest code whose first closed window is spoilt by pull-in."""
    params = corner_params("tt")
    band, _ = expected_band(preset_counts(params))
    target = target_frequency(params)
    forced = None
    for distance in range(1, 8):
        for code in (band + distance, band - distance):
            if (forced is None and 0 <= code <= 7
                    and slowest_frequency(params, code) < target < fastest_frequency(params, code)
                    and abs(first_window(params, code) - WINDOW) >= SPOILT):
                forced = code
    record.check(forced is not None, "a code that reaches the target has its first window spoilt")
    if forced is None:
        return
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(ADDR_LOCKCFG, LOCKCFG_LARGEST)
    await loop.write(ADDR_TIMEOUT, TIMEOUT_LONG)
    await loop.write(ADDR_CTRL, 0x01 | 0x04 | forced << 3 | 0x02)
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    record.check(taken is not None and loop.outputs["locked"] == 1,
                 f"locked at LOCKCFG 0x{LOCKCFG_LARGEST:02x} before the timeout")
    if taken is None:
        return
    history = loop.history
    closed = first_cycle(history, lambda o: o["pfd_en"] == 1)
    locked = first_cycle(history, is_locked)
    windows = [sum(o["edges"] for o in history[i:i + WINDOW]) for i in range(closed, locked - WINDOW + 1, WINDOW)]
    record.figures["largest_lockcfg_band"] = forced
    record.figures["largest_lockcfg_windows"] = windows
    record.check(abs(windows[0] - WINDOW) >= 2, f"first closed window spoilt ({windows[0]})")
    record.check(len(windows) >= 16, f"lock declared after {len(windows)} windows, at least 16")
    record.check(loop.outputs["band"] == forced, f"forced band {forced} kept, no retry")
    record.check(loop.outputs["band_fail"] == 0, "no band_fail")


# ---- Registers ---------------------------------------------------------------------------

@case
async def registers(dut, record):
    params = corner_params("tt")
    loop = Loop(dut, params)
    await loop.reset()

    # reset values
    expected = {ADDR_CTRL: CTRL_RESET, ADDR_STATUS: 0x00, ADDR_BAND: 0x04, ADDR_COUNT: 0x00,
                ADDR_LOCKCFG: LOCKCFG_RESET, ADDR_TIMEOUT: TIMEOUT_RESET, 6: 0x00, 7: 0x00}
    for address, value in expected.items():
        read = await loop.read(address)
        record.check(read == value, f"address {address} reads 0x{read:02x} after reset, 0x{value:02x} due")

    # write and read back
    for address, written, value in ((ADDR_LOCKCFG, 0x35, 0x05), (ADDR_LOCKCFG, 0xff, 0x0f),
                                    (ADDR_TIMEOUT, 0xa5, 0xa5), (ADDR_TIMEOUT, TIMEOUT_RESET, TIMEOUT_RESET),
                                    (ADDR_LOCKCFG, LOCKCFG_RESET, LOCKCFG_RESET),
                                    (ADDR_CTRL, 0x29, 0x29), (ADDR_CTRL, 0x01, 0x01)):
        await loop.write(address, written)
        read = await loop.read(address)
        record.check(read == value, f"address {address} written 0x{written:02x} reads 0x{read:02x}, "
                                    f"0x{value:02x} due")

    # read-only registers
    for address in (ADDR_BAND, ADDR_COUNT, ADDR_STATUS, 6, 7):
        before = await loop.read(address)
        await loop.write(address, 0xfb if address == ADDR_STATUS else 0xff)
        after = await loop.read(address)
        record.check(after == before, f"write to address {address} ignored (0x{before:02x}, 0x{after:02x})")

    # lost_lock is sticky and cleared by writing one
    taken = await loop.run_until(is_locked, LOCK_LIMIT)
    record.check(taken is not None, "locked")
    if taken is None:
        return
    await loop.run(2 * WINDOW)
    band = await loop.read(ADDR_BAND)
    record.check(band == loop.outputs["band"], f"BAND reads the band in use ({band})")
    count = await loop.read(ADDR_COUNT)
    record.check(abs(count - WINDOW) <= 1, f"COUNT reads the last window, {count}")
    loop.plant.inject_slip(1)
    await loop.run(4 * WINDOW)
    loop.plant.inject_slip(1)
    await loop.run(4 * WINDOW)
    status = await loop.read(ADDR_STATUS)
    record.check(status & STATUS_LOST_LOCK != 0, f"two slips set lost_lock (0x{status:02x})")
    taken = await loop.run_until(is_locked, 16 * WINDOW)
    status = await loop.read(ADDR_STATUS)
    record.check(taken is not None and status == STATUS_SEARCH_DONE | STATUS_LOCKED | STATUS_LOST_LOCK,
                 f"lost_lock stays set after lock returns (0x{status:02x})")
    await loop.write(ADDR_STATUS, 0xfb)
    status = await loop.read(ADDR_STATUS)
    record.check(status & STATUS_LOST_LOCK != 0, f"writing zero leaves lost_lock set (0x{status:02x})")
    before = status
    await loop.write(ADDR_STATUS, STATUS_LOST_LOCK)
    status = await loop.read(ADDR_STATUS)
    record.check(status == before & ~STATUS_LOST_LOCK,
                 f"writing one clears lost_lock alone (0x{before:02x} to 0x{status:02x})")


@case
async def band_override(dut, record):
    params = corner_params("tt")
    band, _ = expected_band(preset_counts(params))
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(ADDR_CTRL, 0x01 | 0x04 | band << 3 | 0x02)
    start = len(loop.history)
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    record.check(taken is not None and loop.outputs["locked"] == 1, "locked with the band forced")

    # The write reaches CTRL on the first edge and the sequence restarts on the next.
    tail = loop.history[start + 1:]
    record.check(tail[0]["state"] == STATES["wake"], "sequence restarted by the write")
    record.check(all(o["band"] == band for o in tail), f"band held at {band}, no search")
    closed = first_cycle(tail, lambda o: o["pfd_en"] == 1)
    record.check(closed == SETTLE, f"detector enabled after the preset wait alone ({closed})")


@case
async def override_written_in_wait(dut, record):
    """CTRL written during the start-up wait without a restart changes neither
    the search nor the forced code, since both fields are read at the start."""
    params = corner_params("tt")
    band, _ = expected_band(preset_counts(params))
    stale = 7 if band != 7 else 6

    # override set in the wait after reset
    loop = Loop(dut, params)
    await loop.reset()
    await loop.run(SETTLE // 2)
    await loop.write(ADDR_CTRL, 0x01 | 0x04 | stale << 3)
    start = len(loop.history)
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    tail = loop.history[start:]
    record.check(any(o["state"] == STATES["count"] for o in tail), "set in the wait: the band is still searched")
    record.check(taken is not None and loop.outputs["locked"] == 1 and loop.outputs["band"] == band,
                 f"set in the wait: locked in the searched band {band} "
                 f"(band {loop.outputs['band']}, locked {loop.outputs['locked']})")

    # override cleared in the wait after a forced start
    loop = Loop(dut, params)
    await loop.reset()
    await loop.write(ADDR_CTRL, 0x01 | 0x04 | band << 3 | 0x02)
    await loop.run(SETTLE // 2)
    await loop.write(ADDR_CTRL, 0x01 | stale << 3)
    start = len(loop.history)
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    tail = loop.history[start:]
    record.check(all(o["state"] != STATES["count"] for o in tail), "cleared in the wait: no search")
    record.check(taken is not None and loop.outputs["locked"] == 1 and loop.outputs["band"] == band,
                 f"cleared in the wait: locked in the forced band {band} "
                 f"(band {loop.outputs['band']}, locked {loop.outputs['locked']})")
    closed = first_cycle(loop.history, lambda o: o["pfd_en"] == 1)
    record.check(closed is not None and all(o["band"] == band for o in loop.history[closed:]),
                 f"cleared in the wait: band {band} kept once closed, no retry")


# ---- Divider output absent --------------------------------------------------------------

def bias_restarts(history, start=0):
    """Indices at which pd rises again while the sequence is enabled."""
    return [index for index in range(max(start, 1), len(history))
            if history[index]["pd"] == 1 and history[index - 1]["pd"] == 0]


@case
async def dead_ring_search(dut, record):
    """The divider output stays low through a new search and comes back
    3 us later. No window without an edge may steer the search, and the
    bias starts again before the band is searched."""
    params = corner_params("tt")
    band, _ = expected_band(preset_counts(params))
    loop, taken = await lock_from_reset(dut, record, params, "dead")
    if taken is None:
        return
    await loop.run(2 * WINDOW)
    start = len(loop.history)
    loop.fb_dead = True
    await loop.write(ADDR_CTRL, CTRL_RESTART)
    await loop.run(round(DEAD_US * 1e-6 * params["f_ref_hz"]))
    loop.fb_dead = False
    taken = await loop.run_until(is_settled, LOCK_LIMIT + DEAD_TRIES * (SETTLE + WINDOW))
    tail = loop.history[start:]
    restarts = bias_restarts(tail)
    record.figures["dead_bias_restarts"] = len(restarts)
    record.check(len(restarts) >= 1, "bias started again after a window without an edge")
    record.check(taken is not None and loop.outputs["locked"] == 1 and loop.outputs["band"] == band,
                 f"locked in band {band} once the divider is back "
                 f"(band {loop.outputs['band']}, locked {loop.outputs['locked']})")
    if taken is not None:
        record.figures["dead_lock_us"] = round(us(len(tail), params), 3)
    closes = [index for index in range(1, len(tail)) if tail[index]["pfd_en"] == 1 and tail[index - 1]["pfd_en"] == 0]
    record.check(len(closes) == 1 and all(o["band"] == band for o in tail[closes[0]:]),
                 f"loop closed once after the restart, in band {band} ({len(closes)} closes)")


@case
async def dead_ring_fail(dut, record):
    """The divider output never returns after a restart: the bias starts
    again a bounded number of times, the loop never closes and band_fail
    follows."""
    params = corner_params("tt")
    loop, taken = await lock_from_reset(dut, record, params, "dead_fail")
    if taken is None:
        return
    start = len(loop.history)
    loop.fb_dead = True
    await loop.write(ADDR_CTRL, CTRL_RESTART)
    limit = DEAD_TRIES * (SETTLE + TRIAL_WAIT + WINDOW + TRIAL_WAIT) + WINDOW
    taken = await loop.run_until(lambda o: o["band_fail"] == 1, limit)
    tail = loop.history[start:]
    record.check(taken is not None, f"band_fail raised within {limit} cycles of the restart")
    if taken is not None:
        record.figures["dead_fail_us"] = round(us(taken, params), 3)
    record.check(all(o["pfd_en"] == 0 for o in tail[2:]), "loop never closed on a silent divider")
    restarts = bias_restarts(tail)
    record.figures["dead_fail_restarts"] = len(restarts)
    record.check(len(restarts) == DEAD_TRIES - 1,
                 f"bias started again {DEAD_TRIES - 1} times ({len(restarts)})")
    await loop.run(4 * WINDOW)
    record.check(all(o["pfd_en"] == 0 and o["hold"] == 1 and o["pd"] == 0 and o["band_fail"] == 1
                     for o in loop.history[-4 * WINDOW:]), "band_fail kept with the bias on and vctrl held")
    status = await loop.read(ADDR_STATUS)
    record.check(status & (STATUS_BAND_FAIL | STATUS_LOCKED) == STATUS_BAND_FAIL,
                 f"STATUS reads band_fail and not locked (0x{status:02x})")


# ---- Restart from every state ---------------------------------------------------------

async def restart_from(dut, record, state, locked=False):
    label = f"restart in {state}{' locked' if locked else ''}"
    failing = state in ("retry", "fail")
    params = corner_params("tt")
    if failing:
        fastest = max(fastest_frequency(params, band) for band in range(8))
        params["frequency_scale"] *= 0.8 * target_frequency(params) / fastest
    loop = Loop(dut, params)
    loop.fb_dead = state == "rest"
    await loop.reset()

    if state == "off":
        await loop.run(SETTLE // 2)
        await loop.write(ADDR_CTRL, 0x00)
        await loop.run(2)
        record.check(loop.outputs["pd"] == 1 and loop.outputs["hold"] == 1 and loop.outputs["pfd_en"] == 0
                     and loop.outputs["state"] == STATES["off"], f"{label}: enable low powers down")
        await loop.run(2 * WINDOW)
    else:
        wanted = STATES[state]
        reached = await loop.run_until(
            lambda o: o["state"] == wanted and (o["locked"] == 1 or not locked), FAIL_LIMIT)
        record.check(reached is not None, f"{label}: state reached")
        if reached is None:
            return
        await loop.run(3)
        loop.fb_dead = False

    await loop.write(ADDR_CTRL, CTRL_RESTART)
    await loop.run(2)
    outputs = loop.outputs
    record.check(outputs["state"] == STATES["wake"] and outputs["pd"] == 0 and outputs["hold"] == 1
                 and outputs["pfd_en"] == 0 and outputs["locked"] == 0 and outputs["band_fail"] == 0,
                 f"{label}: sequence starts again")
    status = await loop.read(ADDR_STATUS)
    record.check(status & ~STATUS_LOST_LOCK == 0, f"{label}: STATUS cleared (0x{status:02x})")
    taken = await loop.run_until(is_settled, LOCK_LIMIT)
    if failing:
        record.check(taken is not None and loop.outputs["band_fail"] == 1, f"{label}: band_fail again")
    else:
        record.check(taken is not None and loop.outputs["locked"] == 1, f"{label}: locked again")


@case
async def restart_every_state(dut, record):
    for state in ("off", "wake", "settle", "count", "closed", "retry", "fail", "rest"):
        await restart_from(dut, record, state)
    await restart_from(dut, record, "closed", locked=True)
