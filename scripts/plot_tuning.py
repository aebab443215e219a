#!/usr/bin/env python3
"""DCO tuning curve plot"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """Frequencies by band, each a list of (fine code, GHz)."""
    if not path.is_file():
        sys.exit(f"plot_tuning: {path} is missing; run the dco bench first")
    bands = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            try:
                bands.setdefault(int(row["band"]), []).append((int(row["fine"]), float(row["f_ghz"])))
            except (KeyError, TypeError, ValueError) as error:
                sys.exit(f"plot_tuning: {path} has a bad row {row}: {error}")
    if not bands:
        sys.exit(f"plot_tuning: {path} holds no frequencies")
    return bands


def main():
    parser = argparse.ArgumentParser(description="Plot the DCO tuning curves of dco bench runs.")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("folders", type=Path, nargs="+", help="run folders of the dco bench, one a corner")
    arguments = parser.parse_args()

    # Draw each band's fine range as a bar, one column a corner
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for column, folder in enumerate(arguments.folders):
        bands = read(folder / "tuning.csv")
        for band, points in sorted(bands.items()):
            low, high = min(f for _, f in points), max(f for _, f in points)
            axis.plot([column + band / 20, column + band / 20], [low, high], lw=2, color=f"C{band % 10}")
    axis.axhspan(2.40, 2.85, color="0.9", zorder=0)
    axis.set_xticks([column + 0.375 for column in range(len(arguments.folders))])
    axis.set_xticklabels([folder.name for folder in arguments.folders])
    axis.set_ylabel("DCO frequency (GHz), band 0 to 15 left to right")
    axis.set_title("Ormsel DCO bands at both fine ends, schematic (made by scripts/plot_tuning.py)", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=80)
    print(f"plot_tuning: wrote {arguments.output}")


if __name__ == "__main__":
    main()
