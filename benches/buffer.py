"""Ormsel buffer bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlist  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS_GHZ = [2.40, 2.85]

# A mismatch sample runs only 2.40 GHz. Mismatch moved the duty cycle alike at both frequencies (50.50 and
# 50.49 % in one tt sample), as an offset does on near-sinusoidal edges, where it shifts each crossing by a
# share of the period that does not depend on frequency. 2.40 GHz read further from 50 % in that sample and
# in the first tt corner run (49.94 against 49.96 %).
MISMATCH_TARGETS_GHZ = [2.40]
BANDS = 16
FINE_CODES = 1024
FINE_MID = 512
FINE_PROBES = [128, 896]
SCAN_BANDS = [2, 8, 14]
BAND_MOVES = 2

# Search segments and the final run. The ring starts within 0.8 ns, a band step settles within 0.4 ns and
# a fine step drifts 0.3 % over the next 2 ns, and the duty cycle is within 0.03 % of its final value 1 ns
# after the start.
EDGE = 20e-12
WARMUP = 1.0e-9
SEGMENT = 1.6e-9
SETTLE = 0.4e-9
SEARCH_STEP = 4e-12
FINAL_SETTLE = 1.0e-9
FINAL_PERIODS = 4
FINAL_STEPS_PER_PERIOD = 100


def segment_starts(count, length, first=None):
    """Start times of count segments, the first lasting first (length if not given) and the rest length."""
    first = length if first is None else first
    return [0.0] + [first + index * length for index in range(count - 1)]


def code_sources(segments, length, vdd, first=None):
    """PWL sources and kit buffers that hold each (band, fine) pair for one segment of the given length, the
    first segment lasting first where given."""
    starts = segment_starts(len(segments), length, first)
    lines = []
    names = [(f"band{bit}", lambda band, fine, bit=bit: (band >> bit) & 1) for bit in range(4)]
    names += [(f"fine{bit}", lambda band, fine, bit=bit: (fine >> bit) & 1) for bit in range(10)]
    for name, bit_of in names:
        levels = [bit_of(band, fine) * vdd for band, fine in segments]
        points = [f"0 {levels[0]:g}"]
        for index in range(1, len(levels)):
            start = starts[index]
            points.append(f"{start:.6g} {levels[index - 1]:g} {start + EDGE:.6g} {levels[index]:g}")
        lines.append(f"V{name} {name}_source 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name}_source {name}_in 50")
        lines.append(f"Xbuf{name} {name} {name}_in vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def simulate(folder, name, segments, length, step, vdd, saves, first=None):
    """One transient through the segments; returns the table of the saved vectors."""
    stop = segment_starts(len(segments), length, first)[-1] + length
    table_path = folder / f"{name}.txt"
    deck = spicerun.fill(HERE / "buffer.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True),
        "CODES": code_sources(segments, length, vdd, first),
        "SAVE": " ".join(saves),
        "STEP": f"{step:.4g}",
        "STOP": f"{stop:.6g}",
        "MAXSTEP": f"{step:.4g}",
        "WRITE": f"wrdata {table_path.name} {' '.join(saves)}",
    })
    spicerun.run(folder, name, deck)
    return spicerun.read_table(table_path)


def differential(table):
    return table["time"], table["v(outp)"] - table["v(outn)"]


def segment_frequency(t, v, start, end):
    """Frequency of v between start and end from its rising zero crossings, or nan without a whole period."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise BenchError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if not end > start:
        raise BenchError(f"the window {start:.3g} to {end:.3g} s is empty")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"no samples between {start:.3g} and {end:.3g} s")
    edges = measure.crossings(t[inside], v[inside], 0.0, "rise")
    if edges.size < 2:
        return float("nan")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_for(bands, frequencies, target):
    """Band at which a straight line through log frequency against band reaches the target, clipped to the bank."""
    pairs = [(band, f) for band, f in zip(bands, frequencies) if np.isfinite(f) and f > 0]
    if len(pairs) < 2:
        raise BenchError("the oscillator ran in fewer than two of the scanned bands")
    x, y = np.array(pairs, dtype=float).T
    slope, offset = np.polyfit(x, np.log(y), 1)
    if slope <= 0:
        raise BenchError("the frequency does not rise with the band code")
    return int(np.clip(round((np.log(target) - offset) / slope), 0, BANDS - 1))


def fine_for(target, low, high, probes=FINE_PROBES):
    """Fine code at which the line through the two probe frequencies meets the target; it may lie off the range."""
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise BenchError(f"{low:.4g} and {high:.4g} Hz at fine {probes} give no rising slope")
    return int(round(probes[0] + (target - low) * (probes[1] - probes[0]) / (high - low)))


def swing(v):
    """Peak-to-peak swing between the 1st and 99th percentiles, which ignores single overshoots."""
    v = np.asarray(v, dtype=float)
    if v.size < 10 or not np.all(np.isfinite(v)):
        raise BenchError("the output record is too short or not finite")
    return float(np.percentile(v, 99) - np.percentile(v, 1))


def probe(folder, name, segments, vdd):
    """Frequency of each (band, fine) segment of one transient."""
    # Hold the first code for a warm-up segment so that the ring has started before the first measured one
    table = simulate(folder, name, segments[:1] + segments, SEGMENT, SEARCH_STEP, vdd, ["v(outp)", "v(outn)"],
                     WARMUP)
    t, v = differential(table)
    starts = segment_starts(len(segments) + 1, SEGMENT, WARMUP)
    return [segment_frequency(t, v, start + SETTLE, start + SEGMENT) for start in starts[1:]]


def band_estimate(folder, corner, targets):
    """Band for each target from a straight line through log frequency at a few bands, mid fine code."""
    found = probe(folder, "buffer_bands", [(band, FINE_MID) for band in SCAN_BANDS], corner["vdd"])
    log("bands " + " ".join(map(str, SCAN_BANDS)) + " at mid fine: " + " ".join(f"{f / 1e9:.3f}" for f in found) + " GHz")
    return [band_for(SCAN_BANDS, found, target * 1e9) for target in targets]


def fine_codes(folder, corner, bands, targets):
    """Fine code for each target by a straight line through two probes in its band, moving the band where the
    code would leave the range."""
    bands = list(bands)
    codes = [None] * len(targets)
    for attempt in range(BAND_MOVES + 1):
        open_targets = [index for index, code in enumerate(codes) if code is None]
        if not open_targets:
            break
        segments = [(bands[index], fine) for index in open_targets for fine in FINE_PROBES]
        found = probe(folder, f"buffer_fine{attempt}", segments, corner["vdd"])
        for position, index in enumerate(open_targets):
            low, high = found[2 * position:2 * position + 2]
            code = fine_for(targets[index] * 1e9, low, high)
            log(f"band {bands[index]}: {low / 1e9:.4f} and {high / 1e9:.4f} GHz at fine {FINE_PROBES}, "
                f"fine {code} for {targets[index]} GHz")
            step = -1 if code < 0 else 1 if code >= FINE_CODES else 0
            if step and 0 <= bands[index] + step < BANDS and attempt < BAND_MOVES:
                bands[index] += step
            else:
                codes[index] = int(np.clip(code, 0, FINE_CODES - 1))
    return bands, codes


def hbt_nodes(folder):
    """Every HBT of the bench, with the node vectors that its Vce needs."""
    cells = (folder / "cells.spice").read_text()
    top = (HERE / "buffer.sp").read_text()
    devices = netlist.hbts(cells, top)
    if not devices:
        raise BenchError("the bench holds no HBT")
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    return devices, [f"v({node})" for node in nodes]


def block_of(path):
    """Top-level instance that holds an HBT, with the bench's own devices under one name."""
    return path.split(".")[0] if "." in path else "link load"


def final(folder, corner, band, fine, target, devices, node_vectors):
    """Duty, swing, driver power and largest Vce at one code."""
    period = 1 / (target * 1e9)
    length = FINAL_SETTLE + (FINAL_PERIODS + 1) * period
    saves = ["v(outp)", "v(outn)", "i(vccd)"] + [name for name in node_vectors if name not in ("v(outp)", "v(outn)")]
    name = f"buffer_{int(round(target * 100))}"
    table = simulate(folder, name, [(band, fine)], length, period / FINAL_STEPS_PER_PERIOD, corner["vdd"], saves)
    t, v = differential(table)
    window = t >= FINAL_SETTLE
    tw, vw = t[window], v[window]
    frequency = measure.frequency(tw, vw, 0.0)
    duty = measure.duty(tw, vw, 0.0)
    amplitude = swing(table["v(outp)"][window])
    power = -measure.average(tw, table["i(vccd)"][window]) * corner["vcc"]
    vce, where = measure.vce_max(table, devices)
    log(f"band {band} fine {fine}: {frequency / 1e9:.4f} GHz, duty {duty * 100:.2f} %, swing {amplitude * 1e3:.0f} mV, "
        f"driver {power * 1e3:.2f} mW, largest Vce {vce:.3f} V at {where}")
    for block in sorted({block_of(path) for path, _, _ in devices}):
        block_vce, block_where = measure.vce_max(table, [device for device in devices if block_of(device[0]) == block])
        log(f"  largest Vce in {block}: {block_vce:.3f} V at {block_where}")
    return frequency, duty, amplitude, power, vce


def summary(results, targets):
    """The bench's figures from (frequency, duty, swing, driver power, largest Vce) at each target: a duty
    cycle in percent for each target, the largest Vce, and the swing and power at the highest target."""
    if not results or len(results) != len(targets):
        raise BenchError(f"{len(results)} results for {len(targets)} targets")
    values = np.array(results, dtype=float)
    if values.ndim != 2 or values.shape[1] != 5 or not np.all(np.isfinite(values)):
        raise BenchError("a result needs five finite values")
    for (frequency, duty, _, _, _), target in zip(values, targets):
        if abs(frequency / (target * 1e9) - 1) > 0.03:
            raise BenchError(f"the code search reached {frequency / 1e9:.4f} GHz for {target} GHz")
        if not 0 < duty < 1:
            raise BenchError(f"a duty cycle of {duty} is not a share of the period")
    top = int(np.argmax(targets))
    return {"duty_pct": [float(duty) * 100 for duty in values[:, 1]], "vce_max_v": float(values[:, 4].max()),
            "swing_mv": float(values[top, 2]) * 1e3, "power_mw": float(values[top, 3]) * 1e3}


def bench():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    targets = MISMATCH_TARGETS_GHZ if corner["seed"] else TARGETS_GHZ
    log(f"buffer bench at {corner['name']}" + (f" sample {corner['seed']}" if corner["seed"] else "")
        + f", {' and '.join(f'{target} GHz' for target in targets)}")
    devices, node_vectors = hbt_nodes(folder)
    log(f"{len(devices)} HBTs in the bench")

    bands, fines = fine_codes(folder, corner, band_estimate(folder, corner, targets), targets)

    results = [final(folder, corner, band, fine, target, devices, node_vectors)
               for band, fine, target in zip(bands, fines, targets)]
    figures = summary(results, targets)
    for duty in figures["duty_pct"]:
        figure("duty_pct", duty)
    figure("vce_max_v", figures["vce_max_v"])
    figure("swing_mv", figures["swing_mv"])
    figure("power_mw", figures["power_mw"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    spicerun.main(bench)
