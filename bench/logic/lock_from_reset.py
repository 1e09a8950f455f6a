#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock_from_reset.py  pll_ctrl lock time from reset on one plant
# ----------------------------------------------------------------------------
# usage: python3 bench/logic/lock_from_reset.py PARAMS.json RUN_DIR
# Prints lock_us and band, and exits non-zero when the logic never locks.

import sys
from pathlib import Path

import plant_figures
import simulate


def main(arguments):
    if len(arguments) != 2:
        print("usage: lock_from_reset.py PARAMS.json RUN_DIR", file=sys.stderr)
        return 2
    params_path = Path(arguments[0]).resolve()
    try:
        plant_figures.load_params(params_path)
    except (OSError, ValueError) as problem:
        print(f"lock_from_reset: {problem}", file=sys.stderr)
        return 1
    records = simulate.run(arguments[1], "lock_case", cases=["lock_from_reset_case"],
                           extra_env={"LOGIC_PLANT": str(params_path)})
    record = records.get("lock_from_reset_case")
    if record is None:
        print("lock_from_reset: the simulation left no record", file=sys.stderr)
        return 1
    for miss in record["misses"]:
        print(f"# miss: {miss}")
    if "lock_us" not in record["figures"]:
        print("lock_from_reset: never locked", file=sys.stderr)
        return 1
    print(f"lock_us = {record['figures']['lock_us']}")
    print(f"band = {record['figures']['band']}")
    return 1 if record["failed"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
