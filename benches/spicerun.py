"""ngspice runs for the Ormsel benches"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL_SPICE = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname",
    re.M)


ROWS = re.compile(r"^No\. of Data Rows\s*:\s*(\d+)", re.M)
ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)", re.M)


class BenchError(RuntimeError):
    pass


def log(message):
    """Print one progress line; it must never read as a figure, so '=' is replaced."""
    print(message.replace("=", ":"), flush=True)


def figure(name, value, digits=6):
    """Print one figure in the form that signoff reads."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def corner():
    """Corner name, supplies and temperature, from signoff's environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vcc": float(os.environ["SIGNOFF_VCC"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through 'signoff sim' or 'signoff run'") from None


def workdir():
    """The run folder, prepared with the corner header, the cell netlist and the start-up file."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run the bench through 'signoff sim' or 'signoff run'") from None
    for path in (header, cells):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    if header.resolve() != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    if cells.resolve() != (folder / "cells.spice").resolve():
        shutil.copyfile(cells, folder / "cells.spice")
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no OSDI models under {PDK}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def subfolder(folder, name):
    """A folder inside a run folder with its header, cells and start-up file, for a run that goes on beside
    another."""
    inner = Path(folder) / name
    inner.mkdir(exist_ok=True)
    for file in ("header.spice", "cells.spice", ".spiceinit"):
        if not (Path(folder) / file).is_file():
            raise BenchError(f"{folder} has no {file}")
        shutil.copyfile(Path(folder) / file, inner / file)
    return inner


def prelude(cells=True, stdcells=False):
    """Lines that load the corner, the listed leaf cells and, where asked, the kit's standard cells."""
    lines = ['.include "header.spice"']
    if cells:
        lines.append('.include "cells.spice"')
    if stdcells:
        lines.append(f'.include "{STDCELL_SPICE}"')
    return "\n".join(lines) + "\n"


def fill(template, values):
    """Deck template with every @KEY@ replaced; a key that is unused or left over raises."""
    template = Path(template)
    if not template.is_file():
        raise BenchError(f"{template} is missing")
    text = template.read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise BenchError(f"{template.name} has no {marker}")
        text = text.replace(marker, str(value))
    if "@" in text:
        left = sorted(set(re.findall(r"@\w+@", text)))
        raise BenchError(f"{template.name} still holds {', '.join(left) or 'an @'}")
    return text


def run(folder, name, deck):
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch mode there and return its log.

    Any error line or a non-zero exit raises BenchError, so no figure is printed from a failed run. The run
    has no time-out of its own, because its length is set by the deck's counts and signoff's minutes key
    guards the whole bench.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    log(f"ngspice {name} in {folder}")
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, env=ngspice_environment(folder),
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          errors="replace") as process:
        text = process.stdout.read()
        returncode, usage = reaped(process)
    (folder / f"{name}.log").write_text(text)
    log_cost(name, usage, text)
    found = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if found or returncode != 0:
        raise BenchError(f"ngspice {name} failed (exit {returncode}): {'; '.join(found[:3])}; see {folder}/{name}.log")
    return text


def ngspice_environment(folder):
    return os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def reaped(process):
    """Wait for a child and return its exit code and its own resource use.

    The child is reaped here with wait4, because Popen.wait keeps no resource use, and a run's CPU time
    cannot be told from the bench's total while other runs go on beside it.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage


def time_points(text):
    """Rows that ngspice reports for the analyses of one run, summed.

    A transient ended by `stop when` reports no data rows, only its accepted time points, so the
    larger of the two sums is taken.
    """
    rows = sum(int(found) for found in ROWS.findall(text))
    accepted = sum(int(found) for found in ACCEPTED.findall(text))
    return max(rows, accepted)


def log_cost(name, usage, text):
    """One line of a run's CPU seconds and time points, which scripts/bench_cost.py reads."""
    log(f"ngspice run {name} cpu seconds {usage.ru_utime:.1f} time points {time_points(text)}")


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise BenchError(f"{path} has no header of vector names")
    if len(set(name.lower() for name in names)) != len(names):
        raise BenchError(f"{path} names a vector twice (a complex vector writes two columns)")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path} has {rows.shape} values for {len(names)} names")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def measured(text, name):
    """A value printed by ngspice as 'name = value' in a run's log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
    if not found:
        raise BenchError(f"the log has no value for {name}")
    return float(found[-1])


def cpu_minutes():
    """User CPU time of this process and of every child it has waited for, in minutes."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + children.ru_utime) / 60


def cpu_seconds():
    """User and system CPU time of this process and of every child it has waited for, for progress lines."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(function):
    """Run a bench's function, turning a BenchError into a message and a non-zero exit.

    The last line of every bench's log gives its user CPU time, which the README's bench-cost table reads.
    """
    try:
        function()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    finally:
        log(f"bench cpu minutes {cpu_minutes():.2f}")


def resistor_nodes(folder, deck):
    """Nodes of a deck in folder that must take no node set, because only kit resistors join them.

    Such a node has no diagonal entry in the matrix, and KLU cannot add one, so a node set there stops
    the run.
    """
    try:
        return netlist.resistor_nodes((Path(folder) / "cells.spice").read_text() + "\n" + deck, deck)
    except (OSError, netlist.NetlistError) as error:
        raise BenchError(f"the node sets cannot be chosen: {error}") from None
