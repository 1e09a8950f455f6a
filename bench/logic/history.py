# ----------------------------------------------------------------------------
# history.py  slips, lock rises and new searches in a case's record
# ----------------------------------------------------------------------------

STATES = {"off": 0, "wake": 1, "settle": 2, "count": 3, "closed": 4, "retry": 5, "fail": 6, "rest": 7}


def slipped_cycles(history, f_ref_hz):
    """Reference cycles whose span from the falling reference edge before to the
    one after holds other than one rise of the divider output.

    Each entry of history carries edge_s, the rises of its period in seconds
    from the rising reference edge. In lock a rise sits near that edge, where
    a count per period reads 0 or 2 for a shift of a picosecond, so the spans
    are taken between falling edges."""
    period = 1.0 / f_ref_hz
    half = 0.5 * period
    counts = [0] * (len(history) + 1)
    for index, outputs in enumerate(history):
        if "edge_s" not in outputs:
            raise ValueError(f"cycle {index} has no divider edges")
        for edge in outputs["edge_s"]:
            if not 0.0 <= edge < period:
                raise ValueError(f"cycle {index}: edge at {edge!r} s lies outside its period")
            counts[index + (1 if edge >= half else 0)] += 1
    return [index for index in range(1, len(history)) if counts[index] != 1]


def rises(history, start=0, stop=None):
    """Indices at which locked rises, from start up to stop."""
    stop = len(history) if stop is None else stop
    return [index for index in range(max(start, 1), stop)
            if history[index]["locked"] == 1 and history[index - 1]["locked"] == 0]


def locks_over_slips(history, f_ref_hz, windows, window, seen_after):
    """Rises of locked whose lock windows, as the logic sees them, hold a slipped
    cycle. The logic sees a slip up to seen_after cycles late, so a slip in the
    last seen_after cycles before a rise, or in the first after the windows
    began, is not counted."""
    slips = slipped_cycles(history, f_ref_hz)
    return [rise for rise in rises(history)
            if any(rise - windows * window + seen_after <= slip <= rise - seen_after for slip in slips)]


def new_searches(history, start=0):
    """Indices at which the sequence starts again straight from the closed loop."""
    return [index for index in range(max(start, 1), len(history))
            if history[index]["state"] == STATES["wake"] and history[index - 1]["state"] == STATES["closed"]]
