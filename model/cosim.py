# ----------------------------------------------------------------------------
# cosim.py  lock time and band of the co-simulated loop run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.measure import crossings, read_wrdata

VECTORS = ["rst", "locked", "band_fail", "band2", "band1", "band0"]
CLEAN = 0.1


# ---- Figures ---------------------------------------------------------------

def lock_figures(vectors, vdd):
    """Lock time from reset release and the band code held from lock to the end of the run."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise ValueError(f"no vector {', '.join(missing)}")
    half = vdd / 2

    t, rst = vectors["rst"]
    releases = crossings(t, rst, half, "rise")
    if releases.size != 1:
        raise ValueError(f"reset is released {releases.size} times, not once")
    release = releases[0]

    t, locked = vectors["locked"]
    rises = crossings(t, locked, half, "rise")
    rises = rises[rises > release]
    if rises.size == 0:
        raise ValueError("locked never rises after reset release")
    lock = rises[0]
    falls = crossings(t, locked, half, "fall")
    if np.any(falls > lock):
        raise ValueError(f"locked falls at {falls[falls > lock][0] * 1e6:.4f} us, after lock")
    if t[-1] <= lock:
        raise ValueError("the run ends at the lock")

    t, fail = vectors["band_fail"]
    if np.any(fail > half):
        raise ValueError("band_fail rises during the run")

    code = 0
    for name in ("band2", "band1", "band0"):
        t, level = vectors[name]
        after = level[t >= lock]
        if np.all(after < CLEAN * vdd):
            bit = 0
        elif np.all(after > (1 - CLEAN) * vdd):
            bit = 1
        else:
            raise ValueError(f"{name} is not one clean level from lock to the end")
        code = 2 * code + bit

    return {"lock_us": (lock - release) * 1e6, "band": code}


# ---- Command line ----------------------------------------------------------

USAGE = "usage: cosim.py figures WAVE VDD"


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "figures":
        raise SystemExit(USAGE)
    try:
        vdd = float(arguments[2])
        figures = lock_figures(read_wrdata(arguments[1], VECTORS), vdd)
    except ValueError as problem:
        raise SystemExit(f"cosim.py: {problem}") from None
    print(f"lock_us = {figures['lock_us']:.4f}")
    print(f"band = {figures['band']}")


if __name__ == "__main__":
    main(sys.argv[1:])
