# ----------------------------------------------------------------------------
# flowreport.py  slack and route figures of the pll_ctrl flow
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

CORNER = re.compile(r"^corner (\w+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (.*)$", re.M)
COUNT = re.compile(r"^(\d+)\.?\s*$")
FINISHED = re.compile(r"^Took \d+ seconds: detailed_route ", re.M)


# ---- Timing ----------------------------------------------------------------

def corner_slacks(text, source="timing report"):
    """Corner name and worst setup and hold slack in ps of one timing log."""
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise ValueError(f"{source}: {len(corners)} corner lines where one is expected")
    slacks = {}
    for check, value in WORST.findall(text):
        if check in slacks:
            raise ValueError(f"{source}: worst {check} slack is given twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{source}: worst {check} slack is no number ({value!r})") from None
        if not math.isfinite(number):
            raise ValueError(f"{source}: worst {check} slack is {value}, so no path is constrained")
        slacks[check] = number
    for check in ("max", "min"):
        if check not in slacks:
            raise ValueError(f"{source}: no worst {check} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack in ns over the corners, with each corner's pair."""
    if len(reports) < 2:
        raise ValueError("the slow and fast corners are both needed")
    by_corner = {}
    for source, text in reports:
        corner, setup, hold = corner_slacks(text, source)
        if corner in by_corner:
            raise ValueError(f"{source}: corner {corner} is timed twice")
        by_corner[corner] = (setup / 1000.0, hold / 1000.0)
    setup = min(pair[0] for pair in by_corner.values())
    hold = min(pair[1] for pair in by_corner.values())
    return setup, hold, by_corner


# ---- Routing ---------------------------------------------------------------

def route_violations(text, source="route log"):
    """Violations left by the last iteration of the detailed router."""
    if not FINISHED.search(text):
        raise ValueError(f"{source}: the detailed router did not finish")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ValueError(f"{source}: no count of violations")
    last = COUNT.match(counts[-1])
    if last is None:
        raise ValueError(f"{source}: violation count is no number ({counts[-1]!r})")
    return int(last.group(1))


# ---- Command line ----------------------------------------------------------

def main(arguments):
    """figures ROUTE_LOG TIMING_LOG...: prints the bench's figures, or fails."""
    if len(arguments) < 4 or arguments[0] != "figures":
        print("usage: flowreport.py figures ROUTE_LOG TIMING_LOG TIMING_LOG...", file=sys.stderr)
        return 2
    paths = [Path(name) for name in arguments[1:]]
    for path in paths:
        if not path.is_file():
            print(f"{path}: no such file", file=sys.stderr)
            return 1
    try:
        violations = route_violations(paths[0].read_text(errors="replace"), paths[0].name)
        reports = [(path.name, path.read_text(errors="replace")) for path in paths[1:]]
        setup, hold, by_corner = worst_slacks(reports)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"# {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
