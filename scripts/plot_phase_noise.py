#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_phase_noise.py  estimated phase noise of the PLL by source
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.tuning import read_table

SOURCES = [
    ("ring_dbc",      "ring",                   "tab:blue"),
    ("bias_dbc",      "replica bias",           "tab:orange"),
    ("pump_i_dbc",    "pump_i",                 "tab:green"),
    ("pump_p_dbc",    "pump_p",                 "tab:red"),
    ("reference_dbc", "reference (assumed)",    "tab:purple"),
]


def main():
    parser = argparse.ArgumentParser(description="Draw L(f) by source from the jitter estimate's noise.csv")
    parser.add_argument("table", help="noise.csv written by scripts/jitter.tcl, or the folder holding it")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--run", required=True, help="name of the run that made the table, for the title")
    arguments = parser.parse_args()

    path = Path(arguments.table)
    if path.is_dir():
        path = path / "noise.csv"
    names = ["frequency_hz", "ring_free_dbc", "total_dbc"] + [name for name, _, _ in SOURCES]
    table = read_table(path, {name: float for name in names})
    frequency = table["frequency_hz"]

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    axes.semilogx(frequency, table["ring_free_dbc"], color="tab:blue", linestyle=":", linewidth=1,
                  label="ring, free running")
    for name, label, colour in SOURCES:
        axes.semilogx(frequency, table[name], color=colour, linewidth=1, label=label)
    axes.semilogx(frequency, table["total_dbc"], color="black", linewidth=1.8, label="total")

    axes.set_ylim(max(min(table["total_dbc"]) - 40, -170), max(table["total_dbc"]) + 20)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source, an estimate from the ISF and .noise\n{arguments.run}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(linewidth=0.3, which="both")
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
