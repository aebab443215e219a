#!/usr/bin/env python3
"""README results table"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def table(path):
    """The rows of a signoff spec table, checked for its header."""
    if not path.is_file():
        sys.exit(f"results: {path} is missing; run signoff first")
    lines = [line for line in path.read_text().split("\n") if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row | Limit | Worst |"):
        sys.exit(f"results: {path} is not a signoff spec table")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into README.md.")
    parser.add_argument("--table", type=Path, default=ROOT / "build/signoff/ormsel/spec/table.md")
    parser.add_argument("--run", required=True, help="words naming the run, such as 'CI of 2026-12-21'")
    parser.add_argument("--commit", help="commit that the run was made at (default: HEAD)")
    arguments = parser.parse_args()
    rows = table(arguments.table)
    commit = arguments.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                                capture_output=True, text=True).stdout.strip() or "uncommitted"

    # Replace the marked block of the README
    readme = ROOT / "README.md"
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        sys.exit("results: README.md needs exactly one results block")
    block = "\n".join([
        BEGIN,
        f"Made by scripts/results.py from `signoff run signoff/ormsel.toml`, {arguments.run}, at commit {commit}.",
        "Every figure comes from the schematic: hand-written transistor SPICE with junction areas and estimated",
        "wire loads, at the four corners of the locked limits. Rows that the table shows as unmet or missing are",
        "listed with their reasons in `signoff/pending`.",
        "",
        *rows,
        END,
    ])
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda match: block, text, flags=re.S)
    readme.write_text(text)
    print(f"results: wrote {len(rows) - 2} rows into README.md")


if __name__ == "__main__":
    main()
