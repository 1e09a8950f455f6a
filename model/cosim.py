# ----------------------------------------------------------------------------
# cosim.py  lock time and band of the co-simulated loop run
# ----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

NAMES = ["release_at", "fail_max", "locked_at", "locked_min",
         "band2_min", "band2_max", "band1_min", "band1_max", "band0_min", "band0_max"]
CLEAN = 0.1
LINE = re.compile(r"^figure (\w+) = (.*)$")


# ---- Log -------------------------------------------------------------------

def read_log(path):
    """The "figure NAME = VALUE" lines of a run log; a name given twice or a value that is no number fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in values:
            raise ValueError(f"{path}: figure {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: figure {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: figure {name} is not finite")
        values[name] = value
    return values


# ---- Figures ---------------------------------------------------------------

def lock_figures(values, vdd):
    """Lock time from reset release and the band code held from lock to the end of the run."""
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if values.get("fail_max", 0.0) > vdd / 2:
        raise ValueError("band_fail rose during the run")
    missing = [name for name in NAMES if name not in values]
    if "locked_at" in missing:
        raise ValueError("locked never rose")
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")

    release, lock = values["release_at"], values["locked_at"]
    if not lock > release:
        raise ValueError(f"locked rose at {lock:g} s, before reset release at {release:g} s")
    if values["locked_min"] < vdd / 2:
        raise ValueError("locked fell after the lock")

    code = 0
    for name in ("band2", "band1", "band0"):
        low, high = values[f"{name}_min"], values[f"{name}_max"]
        if high < CLEAN * vdd:
            bit = 0
        elif low > (1 - CLEAN) * vdd:
            bit = 1
        else:
            raise ValueError(f"{name} is not one clean level from the lock to the end")
        code = 2 * code + bit

    return {"lock_us": (lock - release) * 1e6, "band": code}


# ---- Command line ----------------------------------------------------------

USAGE = "usage: cosim.py figures LOG VDD"


def main(arguments):
    if len(arguments) != 3 or arguments[0] != "figures":
        raise SystemExit(USAGE)
    try:
        vdd = float(arguments[2])
        figures = lock_figures(read_log(arguments[1]), vdd)
    except ValueError as problem:
        raise SystemExit(f"cosim.py: {problem}") from None
    print(f"lock_us = {figures['lock_us']:.4f}")
    print(f"band = {figures['band']}")


if __name__ == "__main__":
    main(sys.argv[1:])
