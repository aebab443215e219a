"""Ormsel DCO bench"""

import os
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
MID_CODE = 512
DIVIDE = 16

# Fine codes that span the middle 80 % of the range, on one band
GAIN_BAND = 8
GAIN_CODES = (102, 307, 512, 717, 921)

# Carries at which the DAC's differential nonlinearity is taken: every carry into bits 5 to 9
DNL_LOW_BIT = 5
DNL_CARRIES = tuple(range(2**DNL_LOW_BIT, FINE_TOP + 1, 2**DNL_LOW_BIT))

# Operating point aids, tried in turn until one converges. The counter's supply ramps from 0 V, and with
# it off the first aid solves in under 10 s at tt, ss_hot and ss_cold
VB_GUESS = ".nodeset v(vb_dco)=0.9 v(vb_div)=0.9 v(vb_drv)=0.9"
OP_AIDS = (VB_GUESS, VB_GUESS + "\n.options noopiter", ".options noopiter", "")

# Band plan of each process at 27 C: a frequency at or below band 15 at fine code 0, and one at or above
# band 15 at the top code. Both fall by 0.031 % a kelvin, as from ss_cold to ss_hot. The first sizes the
# segments, the second the time step. Each band below 15 adds about 5.9 % of band 15's node capacitance,
# and the runs at all four corners put every band within 1.3 % below and 2.4 % above this law. A corner
# outside its plan fails the crossing and step checks below instead of passing on a short record
PLANS = {"ss": (2.74e9, 3.17e9), "tt": (3.31e9, 3.85e9), "ff": (4.00e9, 4.60e9)}
PLAN_TEMPERATURE = -3.1e-4
BAND_LOAD = 0.059

# 42 steps a period at the top band. At band 0, 46 and 28 steps a period read the frequency 1.3e-4 and
# 3.1e-4 below a run with 139, and at band 15 of tt, 36 read 9e-4 below 40, all inside every figure's
# margin. At 36 the divider lost a cycle at ss_cold, and with steps as short as these it never did, so
# the count is not held to a coarser step
POINTS_PER_PERIOD = 42

# Segment timing in oscillator periods at the band plan. After a band step the first period after the
# switch is off by up to 7 %, and after a fine step the period creeps by up to 0.5 % for a few cycles.
# Codes are launched ahead of their segment by about the delay of the code buffers, so that the DCO sees
# them as the segment starts
EDGE = 30e-12
LAUNCH = 60e-12
START = 1.3e-9
START_CYCLES = 2
BAND_SETTLE_CYCLES = 1.5
FINE_SETTLE_CYCLES = 2.5
WINDOW_CYCLES = 1.5

# Bound on the delay from the oscillator edge that makes a div edge to that edge, the slowest corner included
DIVIDER_LATENCY = 3e-9
GAIN_WINDOW_CYCLES = 3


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
    if np.any(low_code <= 0):
        raise BenchError("a band end frequency is not positive")
    if np.any(high_code <= low_code):
        band = int(np.argmax(high_code <= low_code))
        raise BenchError(f"band {band} does not rise with the fine code")
    return low_code, high_code


def tuning_range(low_code, high_code):
    """Lowest and highest frequency that any band reaches."""
    low, high = band_limits(low_code, high_code)
    return float(np.min(low)), float(np.max(high))


def band_overlaps(low_code, high_code):
    """Overlap of each pair of adjacent bands in percent of a band, the wider band of the pair.

    Overlap is the top of band b less the bottom of band b + 1, so a gap between the bands reads negative.
    """
    low, high = band_limits(low_code, high_code)
    width = high - low
    return 100 * (high[:-1] - low[1:]) / np.maximum(width[:-1], width[1:])


def least_overlap(low_code, high_code):
    """Least overlap of adjacent bands in percent, and the lower band of that pair."""
    overlaps = band_overlaps(low_code, high_code)
    band = int(np.argmin(overlaps))
    return float(overlaps[band]), band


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


def count_errors(rise_edges, fall_edges, div_edges, expected=DIVIDE, delay=0.0):
    """Divider periods that hold other than the expected number of oscillator cycles.

    Each div edge is taken back by the divider's delay to the oscillator edge that made it, because that
    delay is fixed in time, not in cycles, and a frequency step inside a period would otherwise move a
    cycle from one count to the next with none lost. Each period is counted twice, once on rising and once
    on falling oscillator edges, and is wrong only if both counts are, because a boundary within a few ps
    of one kind of edge can move that edge across it without any cycle being lost or added.
    """
    div_edges = np.asarray(div_edges, dtype=float) - delay
    rising = measure.cycle_counts(rise_edges, div_edges)
    falling = measure.cycle_counts(fall_edges, div_edges)
    return int(np.count_nonzero((rising != expected) & (falling != expected)))


def divider_delay(edges, div_edges, longest=DIVIDER_LATENCY, resolution=1e-12):
    """Delay from the oscillator edge that makes a div edge to that div edge.

    The oscillator period varies over the run, so only one delay puts every div edge a whole number of
    local periods after an oscillator edge of the given kind. The delay is the one, up to longest, whose worst
    distance from a whole number of periods is least. A delay that leaves some edge over a fifth of a
    period off fails.
    """
    edges = np.asarray(edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if edges.size < 3 or div_edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise BenchError("the divider delay needs oscillator edges in order and div edges")
    delays = np.arange(0.0, longest, resolution)
    making = div_edges[None, :] - delays[:, None]
    index = np.searchsorted(edges, making)
    if np.any(index < 1) or np.any(index >= edges.size):
        raise BenchError("the oscillator edges do not surround the div edges")
    before, after = edges[index - 1], edges[index]
    worst = np.max(np.minimum(making - before, after - making) / (after - before), axis=1)
    best = int(np.argmin(worst))
    if worst[best] > 0.2:
        raise BenchError(f"no divider delay up to {longest * 1e9:.1f} ns fits every div edge "
                         f"(best {delays[best] * 1e12:.0f} ps, {worst[best]:.2f} of a period off)")
    return float(delays[best]), float(worst[best])


def worst_vce(values):
    """Largest Vce and its device, from {device: largest Vce of that device}."""
    if not values:
        raise BenchError("no HBT Vce to judge")
    for device, value in values.items():
        if not np.isfinite(value):
            raise BenchError(f"the Vce of {device} is not finite")
    device = max(values, key=values.get)
    return float(values[device]), device


def carry_steps(currents, carries=DNL_CARRIES):
    """Differential nonlinearity of the DAC at each of the given carries, in LSB of its mean step.

    currents maps each code to the DAC's current. The mean step runs from code 0 to the top code, and the
    DNL at carry c is the step from c - 1 to c in mean steps, less one. Returns {carry: DNL}.
    """
    needed = {0, FINE_TOP} | set(carries) | {carry - 1 for carry in carries}
    missing = sorted(code for code in needed if code not in currents)
    if missing or not carries:
        raise BenchError(f"the DAC currents lack codes {missing[:8]}" if missing else "no carries to judge")
    values = np.array([currents[code] for code in sorted(needed)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a DAC current is not finite")
    step = (currents[FINE_TOP] - currents[0]) / FINE_TOP
    if step <= 0:
        raise BenchError("the DAC current does not rise from code 0 to the top code")
    return {carry: float((currents[carry] - currents[carry - 1]) / step - 1) for carry in carries}


def fine_dnl(currents, carries=DNL_CARRIES):
    """Largest DNL magnitude of the DAC over the given carries, in LSB, and the carry that has it."""
    errors = carry_steps(currents, carries)
    carry = max(errors, key=lambda code: abs(errors[code]))
    return abs(errors[carry]), carry


# deck

def plan():
    """The band plan of the corner, as (slowest band 15 frequency, fastest top frequency)."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in PLANS:
        raise BenchError(f"no band plan for process {process!r}: run the bench through 'signoff sim' or 'signoff run'")
    scale = 1 + PLAN_TEMPERATURE * (spicerun.corner()["temp"] - 27)
    return tuple(frequency * scale for frequency in PLANS[process])


def schedule(states, slowest, long_windows=False):
    """Start, end and settling time of each (band, fine) state, long enough at the slowest band plan.

    A state settles for longer where the fine code moved, because the period creeps after a fine step. The
    gain band, or every state where asked, is measured over a longer window.
    """
    segments, start, previous = [], 0.0, None
    for band, fine in states:
        if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
            raise BenchError(f"code ({band}, {fine}) is out of range")
        period = (1 + BAND_LOAD * (BANDS - 1 - band)) / slowest
        if previous is None:
            settle = START + START_CYCLES * period
        elif previous[1] != fine:
            settle = FINE_SETTLE_CYCLES * period
        else:
            settle = BAND_SETTLE_CYCLES * period
        window = GAIN_WINDOW_CYCLES if long_windows or band == GAIN_BAND else WINDOW_CYCLES
        end = start + settle + window * period
        segments.append((band, fine, start, end, settle))
        start, previous = end, (band, fine)
    return segments


def code_sources(segments, vdd):
    """PWL sources with real edges, through 50 ohm and kit buffers, for every band and fine bit, each edge
    launched ahead of its segment."""
    lines = []
    for name, bits, field in (("band", 4, 0), ("fine", FINE_BITS, 1)):
        for bit in range(bits):
            levels = [(segment[field] >> bit) & 1 for segment in segments]
            points = [f"0 {levels[0] * vdd:g}"]
            for previous, segment, level in zip(levels, segments[1:], levels[1:]):
                if level != previous:
                    edge = segment[2] - LAUNCH
                    points.append(f"{edge:.6g} {previous * vdd:g} {edge + EDGE:.6g} {level * vdd:g}")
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


def vce_lines(devices, path):
    """Control lines that write the largest Vce of each HBT over the run to path, one 'vce_N = V' a line."""
    lines = []
    for index, (_, collector, emitter) in enumerate(devices):
        if collector == "0":
            difference = f"-v({emitter})"
        elif emitter == "0":
            difference = f"v({collector})"
        else:
            difference = f"v({collector}) - v({emitter})"
        lines.append(f"let vce_{index} = vecmax({difference})")
        lines.append(f"print vce_{index} {'>' if index == 0 else '>>'} {path}")
    return lines


def read_vce(path, devices):
    """{device: largest Vce} from the lines that vce_lines wrote; a missing or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("vce_"):
            raise BenchError(f"{path} has a line that is no Vce: {line.strip()!r}")
        try:
            index, value = int(words[0][4:]), float(words[2])
        except ValueError:
            raise BenchError(f"{path} has a line that is no Vce: {line.strip()!r}") from None
        if not 0 <= index < len(devices) or devices[index][0] in found:
            raise BenchError(f"{path} names Vce {index} out of range or twice")
        found[devices[index][0]] = value
    if len(found) != len(devices):
        raise BenchError(f"{path} holds {len(found)} of {len(devices)} HBTs")
    return found


def deck_text(folder, name, segments, vdd, step, with_vce):
    """Values of the bench deck for the transient and for its operating point, and the HBTs whose Vce the
    transient writes where asked. The transient's own start lines follow from the operating point run.
    """
    waves = "v(divp) v(divn) v(div) i(vccdco) i(vdddco)"
    values = {"PRELUDE": spicerun.prelude(stdcells=True), "CODES": code_sources(segments, vdd)}
    analysis = f"tran {step:.4g} {segments[-1][3]:.6g} 0 {step:.4g}"
    saves, writes = [f"save {waves}"], [f"wrdata {name}_wave.txt {waves}"]
    draft = spicerun.fill(HERE / "dco.sp", values | {"START": "", "ANALYSIS": analysis, "SAVES": "", "WRITES": ""})
    devices = []
    if with_vce:
        devices = hbt_devices(folder, draft)
        nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
        vectors = [f"v({node})" for node in nodes]
        for start in range(0, len(vectors), 20):
            saves.append("save " + " ".join(vectors[start:start + 20]))
        (Path(folder) / f"{name}_vce.txt").unlink(missing_ok=True)
        writes += vce_lines(devices, f"{name}_vce.txt")
    transient = values | {"ANALYSIS": analysis, "SAVES": "\n".join(saves), "WRITES": "\n".join(writes)}
    probe = values | {"SAVES": "", "WRITES": "", "ANALYSIS": f"op\nwrnodev {name}_op.txt"}
    return transient, probe, devices


def operating_point(folder, name, probe_deck):
    """Solve the operating point with each aid in turn, write it as node sets for the transient and return
    the node voltages and the aid that solved it.

    probe_deck gives the deck for one aid, which must write its node voltages to NAME_op.txt.
    """
    folder = Path(folder)
    for attempt, aid in enumerate(OP_AIDS):
        (folder / f"{name}_op.txt").unlink(missing_ok=True)
        try:
            deck = probe_deck(aid)
            spicerun.run(folder, f"{name}_op", deck)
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
        voltages = {}
        for line in lines:
            if line.startswith(".ic v("):
                node, _, value = line[6:].partition(")")
                voltages[node.lower()] = float(value.split("=")[1])
        return voltages, aid
    raise BenchError(f"no operating point after {len(OP_AIDS)} attempts")


def simulate(folder, name, states, with_vce=False, long_windows=False):
    """Run the schedule and return the waveform table, the segments, the HBT list and the operating point."""
    corner = spicerun.corner()
    slowest, fastest = plan()
    step = 1 / (POINTS_PER_PERIOD * fastest)
    segments = schedule(states, slowest, long_windows)
    transient, probe, devices = deck_text(folder, name, segments, corner["vdd"], step, with_vce)
    voltages, aid = operating_point(folder, name, lambda aid: spicerun.fill(HERE / "dco.sp", probe | {"START": aid}))

    # Start the transient from the node sets, with the aid that solved them
    start = f'{aid}\n.include "{name}_nodeset.spice"'
    deck = spicerun.fill(HERE / "dco.sp", transient | {"START": start})
    log(f"{len(segments)} code states over {segments[-1][3] * 1e9:.1f} ns, step {step * 1e12:.2f} ps")
    spicerun.run(folder, name, deck)
    return spicerun.read_table(Path(folder) / f"{name}_wave.txt"), segments, devices, voltages


def crossing_frequency(crossings):
    """Frequency from successive zero crossings of a differential clock, over a whole number of periods.

    The first crossing is dropped where that leaves an even number of half periods, so a duty cycle off 50 %
    cannot bias the result.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 3:
        raise BenchError(f"a frequency needs three or more crossings, not {crossings.size}")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise BenchError("the crossings must be finite and rise")
    if crossings.size % 2 == 0:
        crossings = crossings[1:]
    return (crossings.size - 1) / (2 * (crossings[-1] - crossings[0]))


def segment_frequencies(table, segments):
    """Settled frequency of each segment from the zero crossings of the divider drive."""
    t = table["time"]
    difference = table["v(divp)"] - table["v(divn)"]
    found = []
    for band, fine, start, end, settle in segments:
        inside = (t >= start + settle) & (t <= end)
        try:
            crossings = measure.crossings(t[inside], difference[inside], 0.0, "both")
        except measure.MeasureError as error:
            raise BenchError(f"no frequency at band {band}, fine {fine}: {error}") from None
        try:
            found.append(crossing_frequency(crossings))
        except BenchError as error:
            raise BenchError(f"no frequency at band {band}, fine {fine}: {error}") from None
        points = np.count_nonzero(inside) / ((t[inside][-1] - t[inside][0]) * found[-1])
        if points < POINTS_PER_PERIOD:
            raise BenchError(f"band {band}, fine {fine} has {points:.0f} time steps a period, fewer than "
                             f"{POINTS_PER_PERIOD}")
    return np.array(found)


def frequencies(folder, codes, name="dco_tuning", with_point=False):
    """Frequency in GHz at each (band, fine) code, measured at the corner whose run folder is given.

    Every code is measured over the gain band's longer window, because callers fit gains to a few codes.
    With with_point, the run's operating point comes back as well, as {node: voltage}.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    if not codes:
        raise BenchError("no codes to measure")
    table, segments, _, voltages = simulate(folder, name, codes, long_windows=True)
    found = list(segment_frequencies(table, segments) / 1e9)
    return (found, voltages) if with_point else found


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


def bench_states():
    """Every band at both fine ends, and the gain codes inside the gain band.

    The bands are swept up at fine code 0 and down at the top code, so that most changes are band steps at a
    fixed fine code, after which the period settles at once. No change moves the frequency by much more
    than a band step or the fine range, because a jump of a third in frequency has cost the divider a
    cycle. The gain codes are taken in equal steps down from the top code, so that each carries the same
    creep.
    """
    states = [(band, 0) for band in range(BANDS)]
    states += [(band, FINE_TOP) for band in range(BANDS - 1, GAIN_BAND - 1, -1)]
    states += [(GAIN_BAND, code) for code in GAIN_CODES[::-1]]
    states += [(band, FINE_TOP) for band in range(GAIN_BAND - 1, -1, -1)]
    return states


# fine DAC

def read_dac_currents(path, codes):
    """{code: DAC current} from the lines that the DC runs appended, one code a line; every code must be
    there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    currents = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            code, sink, tail = (float(word) for word in words[1:])
        except ValueError:
            raise BenchError(f"{path} has a garbled line: {line.strip()!r}") from None
        if not (np.isfinite(sink) and np.isfinite(tail)) or abs(code - round(code)) > 1e-6:
            raise BenchError(f"{path} has a garbled line: {line.strip()!r}")
        if round(code) in currents:
            raise BenchError(f"{path} holds code {round(code)} twice")
        currents[int(round(code))] = -(sink + tail)
    if sorted(currents) != sorted(codes):
        raise BenchError(f"{path} holds {len(currents)} codes, not the {len(codes)} that were run")
    return currents


def dac_currents(folder, voltages, corner):
    """DAC current at every code that the DNL needs, from DC runs of one DAC alone.

    The DAC's two outputs are held at the sink and tail voltages of the first cell at the operating point,
    and its base line at vb_dco, so the currents are those that it gives the running ring.
    """
    held = {}
    for key, node in (("VB", "vb_dco"), ("SINK", "xdco.sink1"), ("TAIL", "xdco.tail1")):
        if node not in voltages:
            raise BenchError(f"the operating point has no v({node})")
        held[key] = f"{voltages[node]:.6g}"
    codes = sorted({0, FINE_TOP} | set(DNL_CARRIES) | {carry - 1 for carry in DNL_CARRIES})
    control = []
    for code in codes:
        control += [f"alter vcode dc={code}", "op", "wrdata dco_dnl.txt v(code) i(vsink) i(vtail)"]
    (Path(folder) / "dco_dnl.txt").unlink(missing_ok=True)
    bits = []
    for bit in range(FINE_BITS):
        bits.append(f"Bfine{bit} fine{bit} 0 V = {{vdd}} * (floor(v(code) / {2**bit} + 0.5 / {2**bit}) - 2 * "
                    f"floor(v(code) / {2**(bit + 1)} + 0.5 / {2**(bit + 1)}))")
    deck = spicerun.fill(HERE / "dco_dnl.sp", held | {"PRELUDE": spicerun.prelude(), "BITS": "\n".join(bits),
                                                       "CODES": "\n".join(control)})
    spicerun.run(folder, "dco_dnl", deck)
    currents = read_dac_currents(Path(folder) / "dco_dnl.txt", codes)
    log(f"DAC at sink {held['SINK']} V and tail {held['TAIL']} V: {currents[0] * 1e6:.3f} to "
        f"{currents[FINE_TOP] * 1e6:.3f} uA at {corner['name']}")
    return currents


# bench

def bench():
    folder = spicerun.workdir()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    log(f"dco bench at {corner['name']}")

    # Run every state once, taking every HBT's Vce over the whole run
    states = bench_states()
    table, segments, devices, voltages = simulate(folder, "dco", states, with_vce=True)
    found = segment_frequencies(table, segments)
    at = {(band, fine): value for (band, fine, _, _, _), value in zip(segments, found)}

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
    # Place each boundary half a period before the oscillator edge that makes the div edge
    fits = [divider_delay(edges, div_edges) for edges in (rise, fall)]
    delay, fit = min(fits, key=lambda found: found[1])
    shift = delay + 0.5 * np.median(np.diff(rise))
    errors = count_errors(rise, fall, div_edges, delay=shift)
    log(f"{div_edges.size - 1} divider periods counted, {errors} wrong; divider delay {delay * 1e12:.0f} ps, "
        f"every div edge within {fit:.2f} of a period of it")

    # Gain and power at the gain band
    gain_found = [at[(GAIN_BAND, code)] for code in GAIN_CODES]
    spread = gain_spread(GAIN_CODES, gain_found)
    slopes = np.diff(gain_found) / np.diff(GAIN_CODES) / 1e6
    log(f"band {GAIN_BAND} fine gain " + ", ".join(f"{slope:.3f}" for slope in slopes) + " MHz a code between codes "
        + ", ".join(str(code) for code in GAIN_CODES))
    _, _, start, end, settle = next(s for s in segments if s[:2] == (GAIN_BAND, MID_CODE))
    window = (t >= start + settle) & (t <= end)
    power = measure.average(t[window], -corner["vcc"] * table["i(vccdco)"][window]
                            - vdd * table["i(vdddco)"][window])

    # Take the largest Vce
    vce, device = worst_vce(read_vce(folder / "dco_vce.txt", devices))
    log(f"largest Vce {vce:.3f} V in {device} of {len(devices)} HBTs")

    # Take the DAC's DNL at its carries
    dnl, carry = fine_dnl(dac_currents(folder, voltages, corner))
    log(f"largest DNL {dnl:.3f} LSB at the carry into code {carry}")

    lowest, highest = tuning_range(low, high)
    overlap, pair = least_overlap(low, high)
    log(f"least overlap between bands {pair} and {pair + 1}")
    figure("f_low_ghz", lowest / 1e9)
    figure("f_high_ghz", highest / 1e9)
    figure("overlap_min_pct", overlap)
    figure("m0_count_errors", errors)
    figure("vce_max_v", vce)
    figure("fine_dnl_lsb", dnl)
    figure("fine_range_min_pct", float(np.min(ranges)))
    figure("band_step_max_pct", float(np.max(band_steps(low))))
    figure("fine_gain_spread_pct", spread)
    figure("power_mw", power * 1e3)


if __name__ == "__main__":
    spicerun.main(bench)
