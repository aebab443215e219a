"""Ormsel divider frequency sweep"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOW_HZ = 2.2e9
HIGH_HZ = 3.1e9
STEP_HZ = 20e6
SWEEP_CODES = (1, 3)
SWEEP_PERIODS = 5


def corner_of(folder):
    """Corner name, vdd and vcc from the header that signoff left in a divider run folder."""
    header = (folder / "header.spice").read_text()
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", header, re.M))
    name = header.split("\n")[0].lstrip("* ").strip()
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", header, re.M)
    if "vdd" not in values or "vcc" not in values or temp is None:
        raise BenchError(f"{folder}/header.spice names no vdd, vcc or temperature")
    return name, float(values["vdd"]), float(values["vcc"]), float(temp.group(1))


def point(folder, frequency, vdd, drives, includes):
    """One sweep frequency: count errors, move errors, periods checked and least switch distance."""
    name = f"sweep_{frequency / 1e6:.0f}"
    changes, stop = divider.schedule(frequency, SWEEP_CODES, SWEEP_PERIODS)
    spicerun.run(folder, name, divider.deck(frequency, changes, stop, divider.MAX_STEP, f"{name}.txt",
                                           divider.signal_vectors(), vdd, (), divider.drive_at(drives, frequency),
                                           includes))
    table = spicerun.read_table(folder / f"{name}.txt")
    result = divider.judge(table, vdd, divider.SYNC_END + divider.START_PERIODS * divider.BASE / frequency)
    (folder / f"{name}.txt").unlink()
    return frequency, result["errors"], result["move_errors"], result["checked"], divider.least_margin(result["margins"])


def sweep():
    parser = argparse.ArgumentParser(description="Sweep the divider from 2.2 to 3.1 GHz at one corner")
    parser.add_argument("corner", help="corner whose divider bench has run, such as ss_hot")
    parser.add_argument("--table", type=Path, help="output table, build/divider_sweep_CORNER.csv by default")
    arguments = parser.parse_args()

    source = ROOT / "build/signoff/ormsel.sim.divider/spec/divider" / arguments.corner
    if not (source / "cells.spice").is_file():
        raise BenchError(f"run 'signoff sim signoff/ormsel.toml divider --corner {arguments.corner}' first")
    name, vdd, vcc, temp = corner_of(source)
    os.environ.update({"SIGNOFF_CORNER": arguments.corner, "SIGNOFF_VDD": str(vdd), "SIGNOFF_VCC": str(vcc),
                       "SIGNOFF_TEMP": str(temp)})
    folder = ROOT / "build/divider_sweep" / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    for file in ("header.spice", "cells.spice", ".spiceinit"):
        (folder / file).write_text((source / file).read_text())
    table = arguments.table or ROOT / f"build/divider_sweep_{arguments.corner}.csv"

    # Measure the ring's drive at this corner
    includes, _ = divider.project_blocks((folder / "cells.spice").read_text(), divider.DRIVE_BLOCKS)
    drives = divider.ring_drives(folder, vdd, vcc, includes)

    # Run the points two at a time
    frequencies = LOW_HZ + STEP_HZ * np.arange(round((HIGH_HZ - LOW_HZ) / STEP_HZ) + 1)
    log(f"sweep at {name}: {frequencies.size} points, codes {SWEEP_CODES}")
    rows = []
    with ThreadPoolExecutor(max_workers=divider.RUNS_AT_ONCE) as pool:
        for frequency, errors, move_errors, checked, margin in pool.map(lambda f: point(folder, f, vdd, drives, includes),
                                                                           frequencies):
            log(f"{frequency / 1e9:.2f} GHz: {errors} of {checked} periods miscounted, {move_errors} with wrong moves, "
                f"least switch distance {margin * 1e12:.0f} ps")
            rows.append(f"{frequency / 1e9:.3f},{errors},{move_errors},{checked},{margin * 1e12:.1f}")

    # Write the table
    table.write_text("frequency_ghz,count_errors,move_errors,counts_checked,switch_margin_ps\n" + "\n".join(rows) + "\n")
    log(f"table written to {table}")


if __name__ == "__main__":
    spicerun.main(sweep)
