"""Ormsel DCO bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

HERE = Path(__file__).resolve().parent
BANDS = 16
FINE_BITS = 10
FINE_TOP = 2**FINE_BITS - 1
FINE_ENDS = (0, FINE_TOP)
MID_CODE = 512
DIVIDE = 16

# Fine codes that span the middle 80 % of the range, on one band
GAIN_BAND = 8
GAIN_CODES = (102, 307, 512, 717, 921)

# Corner codes of the tuning range, where the swing and the edge rates have their extremes
VCE_STATES = ((0, 0), (0, FINE_TOP), (BANDS - 1, 0), (BANDS - 1, FINE_TOP))

# Operating point aids, tried in turn until one converges. The bench's operating point often ends in NaN
# with the divider blocks loaded, and which aid works changes with the corner
VB_GUESS = ".nodeset v(vb_dco)=0.9 v(vb_div)=0.9 v(vb_drv)=0.9"
OP_AIDS = (VB_GUESS, VB_GUESS + "\n.options noopiter", ".options noopiter", "")

# Segment timing. The step gives 50 points a period up to 5 GHz
STEP = 4e-12
EDGE = 30e-12
SETTLE = 0.3e-9
START = 1.5e-9
CYCLES = 10
MIN_CYCLES = 8

# Segments are sized for 0.75 of the typical band plan (1.8 GHz at band 0, doubling at band 15), and a
# segment that still holds too few cycles fails
SLOWEST_LOW_HZ = 0.75 * 1.8e9
BAND_RATIO = 2.0


# measurements

def band_limits(low_code, high_code):
    """Lowest and highest frequency of each band from its frequencies at the two ends of the fine range.

    The fine code must raise the frequency, so a band whose top end is not above its bottom end fails.
    """
    low_code = np.asarray(low_code, dtype=float)
    high_code = np.asarray(high_code, dtype=float)
    if low_code.ndim != 1 or low_code.shape != high_code.shape or low_code.size < 2:
        raise BenchError(f"band ends need two equal lists of two or more bands, not {low_code.shape} and "
                         f"{high_code.shape}")
    if not (np.all(np.isfinite(low_code)) and np.all(np.isfinite(high_code))):
        raise BenchError("a band end frequency is not finite")
    if np.any(high_code <= low_code):
        band = int(np.argmax(high_code <= low_code))
        raise BenchError(f"band {band} does not rise with the fine code")
    return low_code, high_code


def band_overlaps(low_code, high_code):
    """Overlap of each pair of adjacent bands in percent of a band, the wider band of the pair.

    Overlap is the top of band b less the bottom of band b + 1, so a gap between the bands reads negative.
    """
    low, high = band_limits(low_code, high_code)
    width = high - low
    return 100 * (high[:-1] - low[1:]) / np.maximum(width[:-1], width[1:])


def fine_ranges(low_code, high_code):
    """Fine range of each band in percent of its lowest frequency."""
    low, high = band_limits(low_code, high_code)
    return 100 * (high - low) / low


def band_steps(low_code):
    """Step from each band to the next in percent, at the bottom of the fine range."""
    low = np.asarray(low_code, dtype=float)
    if low.ndim != 1 or low.size < 2 or not np.all(np.isfinite(low)) or np.any(low <= 0):
        raise BenchError("band steps need two or more positive frequencies")
    return 100 * (low[1:] - low[:-1]) / low[:-1]


def gain_spread(codes, frequencies, middle=MID_CODE):
    """Largest departure of the fine gain between successive codes from the gain at mid-code, in percent.

    The mid-code gain is the slope between the nearest codes on either side of the middle code.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < 3:
        raise BenchError(f"a gain spread needs three or more codes and as many frequencies, not {codes.shape} "
                         f"and {frequencies.shape}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
        raise BenchError("a code or frequency is not finite")
    if np.any(np.diff(codes) <= 0):
        raise BenchError("the codes must rise")
    below, above = codes[codes < middle], codes[codes > middle]
    if below.size == 0 or above.size == 0:
        raise BenchError(f"the codes do not straddle code {middle}")
    low, high = below[-1], above[0]
    mid_gain = (frequencies[codes == high][0] - frequencies[codes == low][0]) / (high - low)
    if mid_gain <= 0:
        raise BenchError("the frequency does not rise with the fine code at mid-code")
    slopes = np.diff(frequencies) / np.diff(codes)
    return float(100 * np.max(np.abs(slopes / mid_gain - 1)))


def count_errors(rise_edges, fall_edges, div_edges, expected=DIVIDE):
    """Divider periods that hold other than the expected number of oscillator cycles.

    Each period is counted twice, once on rising and once on falling oscillator edges. A period is wrong
    only if both counts are, because a div edge that lands within a few ps of one kind of oscillator edge
    can move that edge across the period boundary without any cycle being lost or added.
    """
    rising = measure.cycle_counts(rise_edges, div_edges)
    falling = measure.cycle_counts(fall_edges, div_edges)
    return int(np.count_nonzero((rising != expected) & (falling != expected)))


# deck

def schedule(states, cycles):
    """Start and end time of each (band, fine) state, long enough for the cycles at the slowest band plan."""
    segments, start = [], 0.0
    for index, (band, fine) in enumerate(states):
        if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
            raise BenchError(f"code ({band}, {fine}) is out of range")
        slowest = SLOWEST_LOW_HZ * BAND_RATIO ** (band / (BANDS - 1))
        length = (START if index == 0 else SETTLE) + cycles / slowest
        segments.append((band, fine, start, start + length))
        start += length
    return segments


def code_sources(segments, vdd):
    """PWL sources with real edges, through 50 ohm and kit buffers, for every band and fine bit."""
    lines = []
    for name, bits, field in (("band", 4, 0), ("fine", FINE_BITS, 1)):
        for bit in range(bits):
            levels = [(segment[field] >> bit) & 1 for segment in segments]
            points = [f"0 {levels[0] * vdd:g}"]
            for previous, segment, level in zip(levels, segments[1:], levels[1:]):
                if level != previous:
                    points.append(f"{segment[2]:.6g} {previous * vdd:g} {segment[2] + EDGE:.6g} {level * vdd:g}")
            lines.append(f"V{name}{bit} {name}{bit}_source 0 pwl({' '.join(points)})")
            lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit}_in 50")
            lines.append(f"X{name}{bit} {name}{bit} {name}{bit}_in vdd 0 sg13g2_buf_2")
    return "\n".join(lines)


def hbt_devices(folder, deck):
    """Every HBT of the bench deck, as (path, collector, emitter) in ngspice's node names."""
    cells = (Path(folder) / "cells.spice").read_text()
    try:
        return netlist.hbts(cells + "\n" + deck, deck)
    except netlist.NetlistError as error:
        raise BenchError(f"the bench netlist cannot be walked: {error}") from None


def deck_text(folder, name, segments, vdd, with_vce):
    """The bench deck for the schedule, saving the outputs and, where asked, every HBT terminal.

    The transient starts from node sets written by a separate operating point run of the same deck.
    """
    waves = "v(divp) v(divn) v(div) i(vccdco) i(vdddco)"
    values = {"PRELUDE": spicerun.prelude(stdcells=True), "CODES": code_sources(segments, vdd)}
    analysis = f"tran {STEP:g} {segments[-1][3]:.6g} 0 {STEP:g}"
    saves, writes = [f"save {waves}"], [f"wrdata {name}_wave.txt {waves}"]
    draft = spicerun.fill(HERE / "dco.sp", values | {"START": "", "ANALYSIS": analysis, "SAVES": "", "WRITES": ""})
    devices = []
    if with_vce:
        devices = hbt_devices(folder, draft)
        nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
        vectors = [f"v({node})" for node in nodes]
        for start in range(0, len(vectors), 20):
            saves.append("save " + " ".join(vectors[start:start + 20]))
        writes.append(f"wrdata {name}_vce.txt " + " ".join(vectors))
    start = f'.include "{name}_nodeset.spice"'
    deck = spicerun.fill(HERE / "dco.sp", values | {"START": start, "ANALYSIS": analysis, "SAVES": "\n".join(saves),
                                     "WRITES": "\n".join(writes)})
    probe = {"PRELUDE": values["PRELUDE"], "CODES": values["CODES"], "SAVES": "", "WRITES": "",
             "ANALYSIS": f"op\nwrnodev {name}_op.txt"}
    return deck, probe, devices


def operating_point(folder, name, probe):
    """Solve the operating point with each aid in turn and write it as node sets for the transient."""
    folder = Path(folder)
    for attempt, aid in enumerate(OP_AIDS):
        (folder / f"{name}_op.txt").unlink(missing_ok=True)
        try:
            deck = spicerun.fill(HERE / "dco.sp", probe | {"START": aid})
            spicerun.run(folder, f"{name}_op", deck, minutes=2)
        except BenchError as error:
            log(f"operating point attempt {attempt + 1} failed: {str(error)[:120]}")
            continue
        lines = (folder / f"{name}_op.txt").read_text().split("\n")
        skipped = spicerun.resistor_nodes(folder, deck)
        nodesets = [line.replace(".ic", ".nodeset", 1) for line in lines
                    if line.startswith(".ic v(") and line[5:].split(")")[0].lower() not in skipped]
        if not nodesets:
            raise BenchError(f"{name}_op.txt holds no node voltages")
        (folder / f"{name}_nodeset.spice").write_text("\n".join(nodesets) + "\n")
        log(f"operating point solved at attempt {attempt + 1}")
        return
    raise BenchError(f"no operating point after {len(OP_AIDS)} attempts")


def simulate(folder, name, states, cycles, with_vce=False):
    """Run the schedule and return the waveform table, the segments and the HBT list."""
    corner = spicerun.corner()
    segments = schedule(states, cycles)
    deck, probe, devices = deck_text(folder, name, segments, corner["vdd"], with_vce)
    operating_point(folder, name, probe)
    log(f"{len(segments)} code states over {segments[-1][3] * 1e9:.1f} ns")
    spicerun.run(folder, name, deck)
    return spicerun.read_table(Path(folder) / f"{name}_wave.txt"), segments, devices


def segment_frequencies(table, segments):
    """Settled frequency of each segment from the rising edges of the divider drive."""
    t = table["time"]
    difference = table["v(divp)"] - table["v(divn)"]
    found = []
    for band, fine, start, end in segments:
        settle = START if start == 0 else SETTLE
        inside = (t >= start + settle) & (t <= end)
        try:
            edges = measure.crossings(t[inside], difference[inside], 0.0, "rise")
            found.append(measure.frequency(t[inside], difference[inside], 0.0))
        except measure.MeasureError as error:
            raise BenchError(f"no frequency at band {band}, fine {fine}: {error}") from None
        if edges.size < MIN_CYCLES:
            raise BenchError(f"band {band}, fine {fine} holds {edges.size} settled cycles, fewer than {MIN_CYCLES}")
        points = np.count_nonzero(inside) / (edges.size - 1)
        if points < 50:
            raise BenchError(f"band {band}, fine {fine} has {points:.0f} time steps a period, fewer than 50")
    return np.array(found)


def frequencies(folder, codes, name="dco_tuning"):
    """Frequency in GHz at each (band, fine) code, measured at the corner whose run folder is given."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        raise BenchError("no codes to measure")
    table, segments, _ = simulate(folder, name, codes, CYCLES)
    return list(segment_frequencies(table, segments) / 1e9)


def tuning_curve(folder, bands=range(BANDS), fine=(0, MID_CODE, FINE_TOP)):
    """Tuning curve as {band: (fine codes, frequencies in Hz)}."""
    codes = [(band, code) for band in bands for code in fine]
    found = frequencies(folder, codes, name="dco_curve")
    curve = {}
    for (band, code), value in zip(codes, found):
        curve.setdefault(band, ([], []))
        curve[band][0].append(code)
        curve[band][1].append(value * 1e9)
    return {band: (np.array(c), np.array(f)) for band, (c, f) in curve.items()}


# bench

def bench():
    folder = spicerun.workdir()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    log(f"dco bench at {corner['name']}")

    # Run every band at both fine ends, with the gain codes inside their band. Codes move by about one band
    # step at a time, because a jump of a third in frequency has cost the divider a cycle
    states = []
    for band in range(BANDS):
        codes = (0,) + (GAIN_CODES if band == GAIN_BAND else ()) + (FINE_TOP,)
        states += [(band, fine) for fine in codes]
    table, segments, _ = simulate(folder, "dco", states, CYCLES)
    found = segment_frequencies(table, segments)
    at = {(band, fine): value for (band, fine, _, _), value in zip(segments, found)}

    # Report the bands
    low = np.array([at[(band, 0)] for band in range(BANDS)])
    high = np.array([at[(band, FINE_TOP)] for band in range(BANDS)])
    overlaps = band_overlaps(low, high)
    ranges = fine_ranges(low, high)
    for band in range(BANDS):
        text = f"band {band:2d}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz, fine range {ranges[band]:.2f} %"
        if band < BANDS - 1:
            text += f", overlap with band {band + 1} {overlaps[band]:.1f} %"
        log(text)

    # Keep the tuning curve for the datasheet plot
    rows = ["band,fine,f_ghz"] + [f"{band},{code},{at[(band, code)] / 1e9:.5f}" for band, code in sorted(at)]
    (Path(folder) / "tuning.csv").write_text("\n".join(rows) + "\n")

    # Count the divider at M = 0 from the end of start-up
    t = table["time"]
    difference = table["v(divp)"] - table["v(divn)"]
    rise = measure.crossings(t, difference, 0.0, "rise")
    fall = measure.crossings(t, difference, 0.0, "fall")
    div_edges = measure.crossings(t, table["v(div)"], vdd / 2, "rise")
    div_edges = div_edges[(div_edges > START) & (div_edges < rise[-1])]
    period = DIVIDE / np.min(found)
    if div_edges.size < 2 or div_edges[0] > START + 2 * period or div_edges[-1] < segments[-1][3] - 2 * period:
        raise BenchError(f"the {div_edges.size} div edges do not span the run")
    errors = count_errors(rise, fall, div_edges)
    log(f"{div_edges.size - 1} divider periods counted, {errors} wrong")

    # Gain and power at the gain band
    gain_found = [at[(GAIN_BAND, code)] for code in GAIN_CODES]
    spread = gain_spread(GAIN_CODES, gain_found)
    slopes = np.diff(gain_found) / np.diff(GAIN_CODES) / 1e6
    log(f"band {GAIN_BAND} fine gain " + ", ".join(f"{slope:.3f}" for slope in slopes) + " MHz a code between codes "
        + ", ".join(str(code) for code in GAIN_CODES))
    _, _, start, end = next(s for s in segments if s[:2] == (GAIN_BAND, MID_CODE))
    window = (t >= start + SETTLE) & (t <= end)
    power = measure.average(t[window], -corner["vcc"] * table["i(vccdco)"][window]
                            - vdd * table["i(vdddco)"][window])

    # Take the largest Vce at the corner codes of the tuning range
    log("Vce run")
    _, _, devices = simulate(folder, "dco_stress", VCE_STATES, CYCLES, with_vce=True)
    vce_table = spicerun.read_table(folder / "dco_stress_vce.txt")
    try:
        vce, device = measure.vce_max(vce_table, devices)
    except measure.MeasureError as error:
        raise BenchError(f"no Vce: {error}") from None
    log(f"largest Vce {vce:.3f} V in {device} of {len(devices)} HBTs")

    figure("f_low_ghz", min(low[0], high[0]) / 1e9)
    figure("f_high_ghz", max(low[-1], high[-1]) / 1e9)
    figure("overlap_min_pct", float(np.min(overlaps)))
    figure("m0_count_errors", errors)
    figure("vce_max_v", vce)
    figure("fine_range_min_pct", float(np.min(ranges)))
    figure("band_step_max_pct", float(np.max(band_steps(low))))
    figure("fine_gain_spread_pct", spread)
    figure("power_mw", power * 1e3)


if __name__ == "__main__":
    spicerun.main(bench)
