#!/usr/bin/env python3
"""README results table"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
LIMITS = ROOT / "signoff/ormsel.limits.toml"
FRONTEND_LIMITS = ROOT / "signoff/frontend.limits.toml"
PROJECT = ROOT / "signoff/ormsel.toml"

# Where each bench's figures come from. Every bench that holds the divider front end simulates its extracted
# layout, and the rest of the blocks as schematics.
WITH_FRONTEND = "schematic, front end extracted"
SOURCES = {"model": "model (z-domain loop; time rows with the RTL under cocotb)", "logic": "RTL in Icarus",
           "flow": "routed logic", "loop": WITH_FRONTEND + " (loop runs)", "divider": WITH_FRONTEND,
           "dco": WITH_FRONTEND, "buffer": WITH_FRONTEND, "frontend": "extracted layout"}
SCHEMATIC = "schematic"

# The loop bench's step run holds the DCO as transistors with a counted divider and the TDC's measured transfer
STEP_RUN = "schematic DCO, counted divider, measured TDC transfer (loop step run)"
# The model bench's divider restart run holds the DCO, front end and counter as transistors
RESTART_RUN = WITH_FRONTEND + " (model bench's restart run)"
FIGURE_SOURCES = {"loop.settled_error_ps": STEP_RUN, "loop.settling_error_pct": STEP_RUN,
                  "loop.overshoot_error_pct": STEP_RUN, "model.restart_first_count": RESTART_RUN,
                  "model.ratio_first_period": RESTART_RUN,
                  "model.divider_timing_errors": RESTART_RUN + " against the model's divider"}


def table(path):
    """The rows of a signoff spec table, checked for its header."""
    if not path.is_file():
        sys.exit(f"results: {path} is missing; run signoff first")
    lines = [line for line in path.read_text().split("\n") if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        sys.exit(f"results: {path} is not a signoff spec table")
    return lines


def sources(*limits):
    """Source of each row's figure, keyed by the row's words as the table prints them."""
    found = {}
    for path in limits or (LIMITS, FRONTEND_LIMITS, PROJECT):
        try:
            rows = tomllib.loads(Path(path).read_text())["spec"]
        except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
            sys.exit(f"results: {path} cannot be read: {error}")
        found.update({row["about"]: FIGURE_SOURCES.get(row["figure"], SOURCES.get(row["figure"].split(".")[0], SCHEMATIC))
                      for row in rows})
    return found


def with_sources(rows, found):
    """The table with a column naming where each row's figure comes from; an unknown row stops it."""
    out = [rows[0].rstrip() + " Source |", rows[1].rstrip() + "---|"]
    for row in rows[2:]:
        words = row.split("|")[1].strip()
        if words not in found:
            sys.exit(f"results: the row {words!r} is not in {LIMITS.name} or {PROJECT.name}")
        # Keep signoff's status words from naming the schematic for a figure of another source
        if found[words] != SCHEMATIC:
            row = row.replace(" on the schematic", "")
        out.append(row.rstrip() + f" {found[words]} |")
    return out


def main():
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into README.md.")
    parser.add_argument("--table", type=Path, default=ROOT / "build/signoff/ormsel/spec/table.md")
    parser.add_argument("--frontend-table", type=Path, default=ROOT / "build/signoff/frontend/spec/table.md")
    parser.add_argument("--run", required=True, help="words naming the run, such as 'CI of 2026-12-21'")
    parser.add_argument("--commit", help="commit that the run was made at (default: HEAD)")
    arguments = parser.parse_args()
    rows = with_sources(table(arguments.table), sources())
    rows += with_sources(table(arguments.frontend_table), sources())[2:]
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True).stdout.strip() or "uncommitted"

    # Replace the marked block of the README
    readme = ROOT / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit("results: README.md needs exactly one results block")
    block = "\n".join([
        BEGIN,
        f"Made by scripts/results.py from `signoff run` on signoff/ormsel.toml and signoff/frontend.toml, {arguments.run},",
        f"at commit {commit}. The Source column says where each figure comes from. Schematic figures are hand-written",
        "transistor SPICE with junction areas and estimated wire loads, at the four corners of the locked limits; in",
        "every bench that holds the divider front end, that block is its extracted layout (capacitance only). Model",
        "figures come from the z-domain model with its parameters measured at the same corner in the same bench.",
        "Rows that the table shows as unmet or missing are listed with their reasons in `signoff/pending`.",
        "",
        *rows,
        END,
    ])
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda match: block, text, flags=re.S)
    readme.write_text(text)
    print(f"results: wrote {len(rows) - 2} rows into README.md")


if __name__ == "__main__":
    main()
