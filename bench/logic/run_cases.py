#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_cases.py  runs every logic case and prints the failed checks
# ----------------------------------------------------------------------------
# usage: python3 bench/logic/run_cases.py RUN_DIR [CASE ...]

import sys

import simulate


def main(arguments):
    if not arguments:
        print("usage: run_cases.py RUN_DIR [CASE ...]", file=sys.stderr)
        return 2
    run_dir, chosen = arguments[0], arguments[1:]
    names = simulate.case_names("logic_cases")
    unknown = [name for name in chosen if name not in names]
    if unknown:
        print(f"no such case: {' '.join(unknown)}", file=sys.stderr)
        return 2
    names = chosen or names
    records = simulate.run(run_dir, "logic_cases", cases=names)

    # A case that left no record crashed the simulation and counts as one miss.
    failures = 0
    for name in names:
        record = records.get(name)
        if record is None:
            failures += 1
            print(f"# {name}: no record, counted as one failed check")
            continue
        failures += record["failed"]
        print(f"# {name}: {record['failed']} of {record['checks']} checks failed")
        for miss in record["misses"]:
            print(f"#   miss: {miss}")
        for figure, value in record["figures"].items():
            print(f"#   {figure} {value}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
