#!/usr/bin/env python3
"""Bench-cost table of a whole signoff run"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CPU_LINE = re.compile(r"^bench cpu minutes ([0-9.]+)\s*$", re.M)
RUN_LINE = re.compile(r"^ngspice run (\S+) cpu seconds ([0-9.]+) time points ([0-9]+)\s*$")
BEGIN, END = "<!-- cost:begin -->", "<!-- cost:end -->"


def command_logs(spec):
    """(bench, run, command log) of every bench run under a signoff spec folder; a run without its log stops
    the table."""
    spec = Path(spec)
    if not spec.is_dir():
        raise SystemExit(f"bench_cost: {spec} is not a folder")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            log = run / "command.log"
            if not log.is_file():
                raise SystemExit(f"bench_cost: {run} has no command.log")
            yield bench.name, run.name, log


def bench_minutes(spec):
    """CPU minutes of every bench run under a signoff spec folder, as {bench: {run: minutes}}.

    A run folder without a command log, or whose log has no CPU line, stops the table, because a bench
    that printed no cost cannot be left out of the total.
    """
    found = {}
    for bench, run, log in command_logs(spec):
        lines = CPU_LINE.findall(log.read_text(errors="replace"))
        if not lines:
            raise SystemExit(f"bench_cost: {log} has no 'bench cpu minutes' line")
        found.setdefault(bench, {})[run] = float(lines[-1])
    if not found:
        raise SystemExit(f"bench_cost: no bench runs under {spec}")
    return found


def run_costs(spec):
    """CPU seconds and time points of every ngspice run of every bench run, as
    {bench: {bench run: {ngspice run: [cpu seconds, time points]}}}, runs of one name summed.

    A line that begins like a cost line but does not parse stops the table.
    """
    found = {}
    for bench, run, log in command_logs(spec):
        runs = found.setdefault(bench, {}).setdefault(run, {})
        for line in log.read_text(errors="replace").split("\n"):
            if not line.startswith("ngspice run "):
                continue
            match = RUN_LINE.match(line)
            if not match:
                raise SystemExit(f"bench_cost: {log} has a cost line that does not parse: {line!r}")
            cost = runs.setdefault(match.group(1), [0.0, 0])
            cost[0] += float(match.group(2))
            cost[1] += int(match.group(3))
    return found


def runs_table(found, name):
    """Markdown table of each ngspice run of each bench: CPU seconds and time points at each corner."""
    lines = [f"CPU seconds of user time and time points of each ngspice run, read from each bench's log in {name}. "
             "Runs of one name in one bench run are summed, and the mismatch samples are summed in the last column.",
             "", "| Bench | Run | " + " | ".join(CORNERS) + " | Other runs |",
             "|---|---|" + "---:|" * (len(CORNERS) + 1)]
    for bench, runs in sorted(found.items()):
        names = sorted({run for costs in runs.values() for run in costs})
        for run in names:
            cells = []
            for corner in CORNERS:
                cost = runs.get(corner, {}).get(run)
                cells.append(f"{cost[0]:.0f} s, {cost[1]} points" if cost else "")
            others = [costs[run] for sample, costs in runs.items() if sample not in CORNERS and run in costs]
            cells.append(f"{sum(c[0] for c in others):.0f} s, {sum(c[1] for c in others)} points ({len(others)})"
                         if others else "")
            lines.append(f"| {bench} | {run} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def merged(specs):
    """Bench runs of several configurations' spec folders; a bench name found in two stops the table."""
    found = {}
    for spec in specs:
        for bench, runs in bench_minutes(spec).items():
            if bench in found:
                raise SystemExit(f"bench_cost: the bench {bench} appears in two configurations")
            found[bench] = runs
    return found


def table(found, wall_minutes, cpu_minutes, name):
    """Markdown table: a row a bench, a column a corner, the other runs (mismatch samples) summed."""
    lines = [f"CPU minutes of user time, read from each bench's log in {name}.", "",
             "| Bench | " + " | ".join(CORNERS) + " | Other runs | Total |",
             "|---|" + "---:|" * (len(CORNERS) + 2)]
    total = 0.0
    for bench, runs in sorted(found.items(), key=lambda item: -sum(item[1].values())):
        cells = [f"{runs[corner]:.1f}" if corner in runs else "" for corner in CORNERS]
        others = [minutes for run, minutes in runs.items() if run not in CORNERS]
        cells.append(f"{sum(others):.1f} ({len(others)})" if others else "")
        subtotal = sum(runs.values())
        total += subtotal
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {subtotal:.1f} |")
    lines.append("| All benches |" + " |" * (len(CORNERS) + 1) + f" {total:.1f} |")
    lines += ["", f"The whole `.ci/run` took {wall_minutes:.0f} minutes of wall time and {cpu_minutes:.0f} "
              "CPU minutes of user time, against 240."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="the spec folders of a whole run, e.g. build/signoff/ormsel/spec")
    parser.add_argument("--wall", type=float, required=True, help="wall minutes of the whole .ci/run")
    parser.add_argument("--cpu", type=float, required=True, help="user CPU minutes of the whole .ci/run")
    parser.add_argument("--name", required=True, help="the run that made the figures")
    parser.add_argument("--readme", type=Path, help="write the table between the cost markers of this file")
    parser.add_argument("--runs", type=Path, help="write the table of each ngspice run to this file")
    arguments = parser.parse_args()

    print(f"bench_cost: reading {', '.join(arguments.spec)}", flush=True)
    text = table(merged(arguments.spec), arguments.wall, arguments.cpu, arguments.name)

    # Write the run table only once merged has refused a bench name found in two configurations
    if arguments.runs is not None:
        found = {}
        for spec in arguments.spec:
            found.update(run_costs(spec))
        arguments.runs.write_text("# Cost of each simulator run\n\n<!-- made by scripts/bench_cost.py -->\n"
                                  + runs_table(found, arguments.name) + "\n")
        print(f"bench_cost: wrote the run table to {arguments.runs}", flush=True)
    if arguments.readme is None:
        print(text)
        return 0
    readme = arguments.readme.read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise SystemExit(f"bench_cost: {arguments.readme} needs one {BEGIN} and one {END}")
    head, rest = readme.split(BEGIN)
    _, tail = rest.split(END)
    arguments.readme.write_text(f"{head}{BEGIN}\n<!-- made by scripts/bench_cost.py -->\n{text}\n{END}{tail}")
    print(f"bench_cost: wrote the table into {arguments.readme}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
