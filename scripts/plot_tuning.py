#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_tuning.py  ring tuning curves per band
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.tuning import read_table


def main():
    parser = argparse.ArgumentParser(description="Draw the ring's tuning curves from the ring bench's tuning.csv")
    parser.add_argument("table", help="tuning.csv written by bench/ring.tcl, or the run folder holding it")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--run", required=True, help="name of the run that made the table, for the title")
    arguments = parser.parse_args()

    path = Path(arguments.table)
    if path.is_dir():
        path = path / "tuning.csv"
    table = read_table(path, {"band": float, "vctrl": float, "f_ghz": float, "in_window": float})
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    for band in sorted(set(int(value) for value in table["band"])):
        rows = [index for index, value in enumerate(table["band"]) if int(value) == band
                and table["in_window"][index] > 0]
        rows.sort(key=lambda index: table["vctrl"][index])
        axes.plot([table["vctrl"][index] for index in rows], [table["f_ghz"][index] for index in rows],
                  marker="o", markersize=3, linewidth=1, label=f"band {band}")

    axes.axhline(4.0, color="black", linewidth=0.6, linestyle="--")
    axes.axhspan(3.2, 4.8, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Ring tuning within each window, {arguments.run}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
