"""Ormsel fine DAC carries in the oscillating DCO

The dco bench's fine_dnl takes the DAC's current at DC, where the groups and the ladder see the same
voltages. This sweep takes the frequency step at every 128-code carry while the ring oscillates with its real
loads, in the band that the loop uses at each end of the output range. Each band is one transient of held
codes: code 0, the two codes on either side of every carry, and the top code. The DNL at a carry is the step
across it in local mean steps, less one, and the local mean step is the mean slope of the two 127-code
segments beside the carry, which hold no carry of their own.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dco  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FINE_TOP = dco.FINE_TOP
MID_CODE = dco.MID_CODE

# The specification's output range; the band that the loop takes for each end is the one measured
TARGETS_HZ = (2.40e9, 2.85e9)

# Carries of the binary groups over the 128-code ladder
SEGMENT = 128
CARRIES = tuple(range(SEGMENT, FINE_TOP + 1, SEGMENT))

# Timing of the held codes. The ring starts from its operating point to within 15 ppm of its final
# frequency in 20 ns, and code 0 enters only the slope of the 127 codes above it, at 1/127 of that. A step
# of 127 codes settles to 2.7 ppm (0.03 LSB at ss_hot) 12 ns after it, and the carry itself within 3 ns, in
# a held-code run of band 13 at ss_hot. The window holds 32 periods, two of the divider's 16-period cycles,
# so the divider's load varies over whole cycles inside it
FIRST = 20e-9
SETTLE = 12e-9
WINDOW_CYCLES = 32
SPARE_CYCLES = 3


def staircase_codes(carries=CARRIES):
    """Fine codes in the order that one transient holds them: 0, c - 1 and c for every carry, the top code."""
    codes = [0]
    for carry in carries:
        codes += [carry - 1, carry]
    return codes + [FINE_TOP]


def carry_dnl(at, carries=CARRIES):
    """DNL at each carry, in local mean steps, from {fine code: frequency}.

    The local mean step is the mean of the slopes of the segment below the carry (from the previous carry, or
    code 0, to c - 1) and the segment above it (from c to the next carry less one, or the top code).
    """
    needed = set(staircase_codes(carries))
    missing = sorted(code for code in needed if code not in at)
    if missing or not carries:
        raise BenchError(f"the carry frequencies lack codes {missing[:8]}" if missing else "no carries to judge")
    if not all(np.isfinite(at[code]) and at[code] > 0 for code in needed):
        raise BenchError("a carry frequency is not finite and positive")
    edges = [0] + list(carries) + [FINE_TOP + 1]
    result = {}
    for index, carry in enumerate(carries):
        below_start, above_end = edges[index], edges[index + 2] - 1
        below = (at[carry - 1] - at[below_start]) / (carry - 1 - below_start)
        above = (at[above_end] - at[carry]) / (above_end - carry)
        local = (below + above) / 2
        if below <= 0 or above <= 0:
            raise BenchError(f"the frequency does not rise with the fine code beside carry {carry}")
        result[carry] = (at[carry] - at[carry - 1]) / local - 1
    return result


def worst_carry(dnls):
    """Largest DNL magnitude of {(band, carry): DNL} and its key."""
    if not dnls:
        raise BenchError("no carry DNL to judge")
    for key, value in dnls.items():
        if not np.isfinite(value):
            raise BenchError(f"the DNL at {key} is not finite")
    key = max(dnls, key=lambda found: abs(dnls[found]))
    return float(abs(dnls[key])), key


def read_tuning(path):
    """{band: (codes, frequencies in Hz)} from the dco bench's tuning.csv; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: run the dco bench at this corner first")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or lines[0].strip() != "band,fine,f_ghz":
        raise BenchError(f"{path} does not start with the line band,fine,f_ghz")
    curve = {}
    for line in lines[1:]:
        words = line.split(",")
        try:
            if len(words) != 3:
                raise ValueError
            band, fine, value = int(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise BenchError(f"{path} has a garbled line: {line.strip()!r}") from None
        if not (0 <= band < dco.BANDS and 0 <= fine <= FINE_TOP and np.isfinite(value) and value > 0):
            raise BenchError(f"{path} has a line out of range: {line.strip()!r}")
        curve.setdefault(band, {})[fine] = value * 1e9
    return {band: (np.array(sorted(found)), np.array([found[code] for code in sorted(found)]))
            for band, found in curve.items()}


def lock_band(curve, target):
    """Band that reaches the target with the fine code nearest mid-scale, and that code, on the measured curve.

    Each band's code for the target is interpolated between its measured codes, which must span 0 to the top.
    """
    best = None
    for band, (codes, found) in sorted(curve.items()):
        if codes.size < 2 or codes[0] != 0 or codes[-1] != FINE_TOP or np.any(np.diff(found) <= 0):
            raise BenchError(f"band {band} is not measured from code 0 to {FINE_TOP} with a rising frequency")
        if not found[0] <= target <= found[-1]:
            continue
        code = float(np.interp(target, found, codes))
        if best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz")
    return best


def window_frequency(crossings, start, cycles=WINDOW_CYCLES):
    """Frequency over the first whole number of periods of zero crossings from start.

    A straight line with an alternating term is fitted to the 2 cycles + 1 crossings, so a duty cycle off 50 %
    biases nothing and each crossing's interpolation error is averaged.
    """
    crossings = np.asarray(crossings, dtype=float)
    found = crossings[crossings >= start][:2 * cycles + 1]
    if found.size < 2 * cycles + 1:
        raise BenchError(f"{found.size} crossings after {start * 1e9:.2f} ns, fewer than the {2 * cycles + 1} "
                         f"of {cycles} periods")
    if not np.all(np.isfinite(found)) or np.any(np.diff(found) <= 0):
        raise BenchError("the crossings must be finite and rise")
    count = np.arange(found.size, dtype=float)
    basis = np.column_stack((np.ones_like(count), count, (-1.0) ** count))
    half_period = np.linalg.lstsq(basis, found, rcond=None)[0][1]
    return 1 / (2 * half_period)


def schedule(band, codes, slowest):
    """(band, fine, start, end, settle) of each held code, long enough at the slowest band plan."""
    period = (1 + dco.BAND_LOAD * (dco.BANDS - 1 - band)) / slowest
    segments, start = [], 0.0
    for index, fine in enumerate(codes):
        settle = FIRST if index == 0 else SETTLE
        end = start + settle + (WINDOW_CYCLES + SPARE_CYCLES) * period
        segments.append((band, fine, start, end, settle))
        start = end
    return segments


def band_run(folder, band, vdd, slowest, fastest):
    """{fine code: frequency} of one band's staircase."""
    name = f"carry_band{band}"
    codes = staircase_codes()
    segments = schedule(band, codes, slowest)
    step = 1 / (dco.POINTS_PER_PERIOD * fastest)
    transient, probe, _ = dco.deck_text(folder, name, segments, vdd, step, with_vce=False)
    _, aid = dco.operating_point(folder, name, lambda aid: spicerun.fill(dco.HERE / "dco.sp", probe | {"START": aid}))
    deck = spicerun.fill(dco.HERE / "dco.sp", transient | {"START": f'{aid}\n.include "{name}_nodeset.spice"'})
    log(f"band {band}: {len(segments)} held codes over {segments[-1][3] * 1e9:.1f} ns, step {step * 1e12:.2f} ps")
    spicerun.run(folder, name, deck)
    table = spicerun.read_table(Path(folder) / f"{name}_wave.txt")
    t = table["time"]
    try:
        crossings = measure.crossings(t, table["v(divp)"] - table["v(divn)"], 0.0, "both")
    except measure.MeasureError as error:
        raise BenchError(f"band {band} has no clock: {error}") from None
    at = {}
    for _, fine, start, end, settle in segments:
        inside = crossings[(crossings >= start + settle) & (crossings <= end)]
        value = window_frequency(inside, start + settle)
        points = np.count_nonzero((t >= start + settle) & (t <= end)) / ((end - start - settle) * value)
        if points < dco.POINTS_PER_PERIOD:
            raise BenchError(f"band {band}, fine {fine} has {points:.0f} time steps a period, fewer than "
                             f"{dco.POINTS_PER_PERIOD}")
        at[fine] = value
    (Path(folder) / f"{name}_wave.txt").unlink()
    return at


def corner_of(folder):
    """Corner name, process, vdd, vcc and temperature from the header that signoff left in a run folder."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    header = path.read_text()
    values = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", header, re.M))
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", header, re.M)
    process = re.search(r"cornerMOSlv\.lib\s+mos_(\w+)", header)
    if "vdd" not in values or "vcc" not in values or temp is None or process is None:
        raise BenchError(f"{path} names no vdd, vcc, temperature or MOS corner")
    name = header.split("\n")[0].lstrip("* ").strip()
    return name, process.group(1), float(values["vdd"]), float(values["vcc"]), float(temp.group(1))


def sweep():
    parser = argparse.ArgumentParser(description="Carry DNL of the fine DAC in the oscillating DCO at one corner")
    parser.add_argument("corner", help="corner whose dco bench has run, such as ss_hot")
    parser.add_argument("--source", type=Path, help="the dco bench's run folder at that corner, "
                        "build/signoff/ormsel.sim.dco/spec/dco/CORNER by default")
    parser.add_argument("--table", type=Path, help="output table, build/fine_carry_CORNER.csv by default")
    arguments = parser.parse_args()

    source = arguments.source or ROOT / "build/signoff/ormsel.sim.dco/spec/dco" / arguments.corner
    if not (source / "cells.spice").is_file():
        raise BenchError(f"run 'signoff sim signoff/ormsel.toml dco --corner {arguments.corner}' first")
    name, process, vdd, vcc, temp = corner_of(source)
    if name != arguments.corner:
        raise BenchError(f"{source} holds a run at {name}, not {arguments.corner}")
    os.environ.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": str(vdd),
                       "SIGNOFF_VCC": str(vcc), "SIGNOFF_TEMP": str(temp)})
    folder = ROOT / "build/fine_carry" / name
    folder.mkdir(parents=True, exist_ok=True)
    for file in ("header.spice", "cells.spice", ".spiceinit"):
        (folder / file).write_text((source / file).read_text())
    table = arguments.table or ROOT / f"build/fine_carry_{name}.csv"

    # The band that the loop takes at each end of the output range
    curve = read_tuning(source / "tuning.csv")
    bands = []
    for target in TARGETS_HZ:
        band, code = lock_band(curve, target)
        log(f"{target / 1e9:.2f} GHz is band {band} at fine code {code:.0f}")
        bands.append(band)
    bands = sorted(set(bands))

    # One transient a band, side by side
    slowest, fastest = dco.plan()
    with ThreadPoolExecutor(max_workers=len(bands)) as pool:
        found = dict(zip(bands, pool.map(lambda band: band_run(folder, band, vdd, slowest, fastest), bands)))

    rows, dnls = [], {}
    for band in bands:
        at = found[band]
        for carry, dnl in carry_dnl(at).items():
            dnls[(band, carry)] = dnl
            step = at[carry] - at[carry - 1]
            local = step / (1 + dnl)
            log(f"band {band}, carry {carry}: step {step / 1e3:.2f} kHz, local mean step {local / 1e3:.2f} kHz, "
                f"DNL {dnl:+.3f} LSB")
            rows.append(f"{band},{carry},{at[carry - 1] / 1e9:.9f},{at[carry] / 1e9:.9f},{step / 1e3:.3f},"
                        f"{local / 1e3:.3f},{dnl:.4f}")
    worst, (band, carry) = worst_carry(dnls)
    log(f"largest carry DNL at {name}: {worst:.3f} LSB, band {band} carry {carry}")
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(f"# made by benches/dco_carry.py at {name}\n"
                     "band,carry,f_below_ghz,f_at_ghz,step_khz,local_step_khz,dnl_lsb\n" + "\n".join(rows) + "\n")
    log(f"table written to {table}")


if __name__ == "__main__":
    spicerun.main(sweep)
