#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_lock.py  lock transient plot of the loop bench
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE_LIMIT = 100_000


def read_lock(path):
    """Columns time_ns and phase_error_ps, and vctrl_v where the bench wrote it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        fields = table.fieldnames or []
        if not {"time_ns", "phase_error_ps"} <= set(fields):
            raise ValueError(f"{path}: needs columns time_ns and phase_error_ps, found {fields}")
        wanted = [name for name in ("time_ns", "phase_error_ps", "vctrl_v") if name in fields]
        columns = {name: [] for name in wanted}
        for number, row in enumerate(table, start=2):
            for name in wanted:
                try:
                    value = float(row[name])
                except (TypeError, ValueError):
                    raise ValueError(f"{path}: line {number}: {name} is not a number") from None
                if not math.isfinite(value):
                    raise ValueError(f"{path}: line {number}: {name} is not finite")
                columns[name].append(value)
    if len(columns["time_ns"]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if any(later <= earlier for earlier, later in zip(columns["time_ns"], columns["time_ns"][1:])):
        raise ValueError(f"{path}: time_ns is not strictly increasing")
    return columns


def draw(columns, image, run):
    rows = 2 if "vctrl_v" in columns else 1
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(6.4, 2.0 + 1.6 * rows), dpi=90, squeeze=False)
    axes = axes[:, 0]

    # phase error, one point a reference cycle
    axes[0].plot(columns["time_ns"], columns["phase_error_ps"], ".-", color="tab:blue", markersize=3, linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("phase error (ps)")
    axes[0].grid(True, linewidth=0.3)

    # control voltage
    if rows == 2:
        axes[1].plot(columns["time_ns"], columns["vctrl_v"], color="tab:red", linewidth=0.8)
        axes[1].set_ylabel("vctrl (V)")
        axes[1].grid(True, linewidth=0.3)

    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(run, fontsize=9)
    figure.tight_layout()
    figure.savefig(image, format="png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the lock transient of a loop bench run.")
    parser.add_argument("csv", help="per-cycle table with time_ns, phase_error_ps and optionally vctrl_v")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--run", required=True, help="title naming the run")
    args = parser.parse_args(argv)

    try:
        columns = read_lock(args.csv)
    except (OSError, ValueError, csv.Error) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1

    image = Path(args.png)
    draw(columns, image, args.run)

    # oversized image deleted so no run folder keeps it
    if image.stat().st_size >= SIZE_LIMIT:
        image.unlink()
        print(f"plot_lock: {image} came out at {SIZE_LIMIT} bytes or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
