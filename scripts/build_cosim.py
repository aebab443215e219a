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
PARAMETERS = {"DESIGN_PERIOD_STEPS": 8, "DESIGN_DRIFT": 16, "DESIGN_BAND_RISE": 16, "DESIGN_BAND_RISE_SLOPE": 16, "KP_NORMALISED": 16,
              "KI_NORMALISED": 16, "PRESET_TRACK": 1, "PRESET_BAND": 4, "PRESET_FINE": 10,
              "PRESET_PERIOD_STEPS": 8, "PRESET_DRIFT": 16, "PRESET_NORMAL_GEAR": 1}


def sources(wrapper=None):
    """The wrapper first, so the other modules take its timescale.

    A bench's own wrapper takes the place of ormsel_cosim, whose timescale would otherwise reach the
    modules after it.
    """
    own = ROOT / "rtl" / f"{TOP}.sv"
    wrapper = Path(wrapper) if wrapper is not None else own
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != own)
    if not wrapper.is_file() or not others:
        raise SystemExit(f"build_cosim: {wrapper} or the sources under {ROOT / 'rtl'} are missing")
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


def build(folder, settings=(), top=TOP, wrapper=None):
    """Compile a wrapper, ormsel_cosim unless another is given, into FOLDER/TOP.vvp and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(target)]
    command += [f"-P{top}.{name}={value}" for name, value in settings]
    command += [str(path) for path in sources(wrapper)]
    print(f"build_cosim: compiling {top} into {target}", flush=True)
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
