#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """Phase error and fine code of each run, by run name."""
    if not path.is_file():
        sys.exit(f"plot_lock: {path} is missing; run the loop bench first")
    runs = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            try:
                run = runs.setdefault(row["run"], ([], [], [], []))
                run[0].append(int(row["cycle"]))
                run[1].append(float(row["error_ps"]))
                run[2].append(int(row["fine"]))
                run[3].append(int(row["tdc_ones"]) - 32)
            except (KeyError, TypeError, ValueError) as error:
                sys.exit(f"plot_lock: {path} has a bad row {row}: {error}")
    if not runs:
        sys.exit(f"plot_lock: {path} holds no cycles")
    return runs


def main():
    parser = argparse.ArgumentParser(description="Plot the loop bench's lock transient.")
    parser.add_argument("folder", type=Path, help="run folder of the loop bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    runs = read(arguments.folder / "lock_transient.csv")
    corner = arguments.folder.name

    # Draw phase error, TDC reading and fine code per reference cycle
    figure, (error_axis, tdc_axis, code_axis) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    labels = {"step": "step run (transistor DCO and logic)", "transistor": "whole loop on transistors"}
    for name, (cycles, errors, codes, readings) in runs.items():
        error_axis.plot(cycles, errors, marker=".", label=labels.get(name, name))
        tdc_axis.plot(cycles, readings, marker=".", label=labels.get(name, name))
        code_axis.plot(cycles, codes, marker=".", label=labels.get(name, name))
    error_axis.axhspan(-100, 100, color="0.9", zorder=0)
    error_axis.set_ylabel("phase error (ps)")
    tdc_axis.set_ylabel("TDC ones less 32")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("reference cycle")
    error_axis.legend(fontsize=8)
    error_axis.set_title(f"Ormsel lock transient at {corner}, schematic (made by scripts/plot_lock.py)", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=80)
    print(f"plot_lock: wrote {arguments.output}")


if __name__ == "__main__":
    main()
