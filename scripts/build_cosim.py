#!/usr/bin/env python3
"""Build the Ormsel logic for ngspice's d_cosim with Icarus Verilog."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ormsel_cosim"
# Width in bits of each parameter of ormsel_cosim
PARAMETERS = {"DESIGN_PERIOD_STEPS": 8, "DESIGN_DRIFT": 16, "DESIGN_BAND_RISE": 16, "DESIGN_BAND_RISE_SLOPE": 16,
              "KP_NORMALISED": 16, "KI_NORMALISED": 16, "PRESET_TRACK": 1, "PRESET_BAND": 4, "PRESET_FINE": 10,
              "PRESET_PERIOD_STEPS": 8, "PRESET_DRIFT": 16}


def sources():
    """The wrapper first, so the other modules take its timescale."""
    wrapper = ROOT / "rtl" / f"{TOP}.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != wrapper)
    if not wrapper.is_file() or not others:
        raise SystemExit(f"build_cosim: the sources under {ROOT / 'rtl'} are missing")
    return [wrapper] + others


def parameter(text):
    """NAME=VALUE with a known name and an integer that fits the parameter."""
    match = re.fullmatch(r"([A-Z_]+)=(\d+)", text)
    if not match or match.group(1) not in PARAMETERS:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE with NAME one of {', '.join(PARAMETERS)}")
    name, value = match.group(1), int(match.group(2))
    if value >= 1 << PARAMETERS[name]:
        raise argparse.ArgumentTypeError(f"{name} has {PARAMETERS[name]} bits, too few for {value}")
    return name, value


def build(folder, settings=()):
    """Compile the wrapper into FOLDER/ormsel_cosim.vvp and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(target)]
    command += [f"-P{TOP}.{name}={value}" for name, value in settings]
    command += [str(path) for path in sources()]
    print(f"build_cosim: compiling {TOP} into {target}", flush=True)
    for name, value in settings:
        print(f"build_cosim: {name} set to {value}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    output = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or output:
        raise SystemExit(f"build_cosim: iverilog failed or warned (exit {done.returncode})\n{output}")
    print("build_cosim: done", flush=True)
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder for ormsel_cosim.vvp")
    parser.add_argument("-P", dest="settings", action="append", type=parameter, default=[],
                        metavar="NAME=VALUE", help="override a parameter of ormsel_cosim")
    arguments = parser.parse_args()
    build(arguments.folder, arguments.settings)


if __name__ == "__main__":
    sys.exit(main())
