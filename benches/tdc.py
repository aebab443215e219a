"""TDC bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

BITS = 64
TAPS = 32
PERIOD = 1 / 150e6
EDGE = 50e-12
FIRST = 2e-9
SATURATION = 700e-12
SWEEP = np.array([17.3, 108.5, 114.5, 201.5]) * 1e-12
# Bit of each tap, by delay line
LINES = {"xlate": 32 + np.arange(TAPS), "xearly": 31 - np.arange(TAPS)}


class TdcError(ValueError):
    pass


def sweep_errors():
    """Phase errors of the measured cycles, one beyond each end of the span and eight between.

    The inner errors are chosen so that, for any step from 7 to 17 ps, they fall at well spread phases of
    the taps of each line. No gap between those phases exceeds 0.61 of a step.
    """
    return np.concatenate([[-SATURATION], -SWEEP[::-1], SWEEP, [SATURATION]])


def read_bits(table, names, times, vdd):
    """Logic levels of the named vectors at the given times, one row a time, as 0 and 1.

    A level between 30 % and 70 % of vdd is no settled bit and raises, as does a missing vector or a time
    outside the record.
    """
    t = table.get("time")
    if t is None:
        raise TdcError("the table has no time vector")
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size == 0 or np.any(times < t[0]) or np.any(times > t[-1]):
        raise TdcError("a read time lies outside the record")
    bits = np.zeros((times.size, len(names)), dtype=int)
    for column, name in enumerate(names):
        if name not in table:
            raise TdcError(f"the table has no vector {name}")
        levels = np.interp(times, t, table[name])
        if not np.all(np.isfinite(levels)):
            raise TdcError(f"{name} is not finite at a read time")
        unsettled = (levels > 0.3 * vdd) & (levels < 0.7 * vdd)
        if np.any(unsettled):
            raise TdcError(f"{name} is at {levels[unsettled][0]:.3f} V when it is read")
        bits[:, column] = levels >= 0.5 * vdd
    return bits


def _codes(bits):
    bits = np.atleast_2d(np.asarray(bits))
    if bits.ndim != 2 or bits.shape[1] < 2 or not np.all((bits == 0) | (bits == 1)):
        raise TdcError("a code must be rows of 0 and 1")
    return bits.astype(int)


def ones(bits):
    """Count of ones in each thermometer code."""
    return _codes(bits).sum(axis=1)


def bubbles(bits):
    """Bubbles in each code: bits that differ from the clean thermometer of the same count, in pairs."""
    bits = _codes(bits)
    count = bits.sum(axis=1)
    clean = (np.arange(bits.shape[1])[None, :] < count[:, None]).astype(int)
    return np.count_nonzero(bits != clean, axis=1) // 2


def line_offset(errors, skews, bits):
    """Decision offset of one delay line, from the phase errors, tap skews and bits of several cycles.

    Tap k reads 1 when the error exceeds skews[cycle, k] plus the offset. The offset is the middle of the
    interval that misclassifies the fewest bits. Returns the offset, half the width of that interval and the
    number of bits that no single offset explains.
    """
    errors = np.asarray(errors, dtype=float)
    skews = np.atleast_2d(np.asarray(skews, dtype=float))
    bits = _codes(bits)
    if skews.shape != bits.shape or errors.shape != (skews.shape[0],):
        raise TdcError(f"errors {errors.shape}, skews {skews.shape} and bits {bits.shape} do not match")
    if not np.all(np.isfinite(skews)) or not np.all(np.isfinite(errors)):
        raise TdcError("a skew or an error is not finite")
    margin = (errors[:, None] - skews).ravel()
    value = bits.ravel()
    order = np.argsort(margin)
    margin, value = margin[order], value[order]
    if np.all(value == 1) or np.all(value == 0):
        raise TdcError("every bit reads the same, so the cycles do not bracket the offset")
    # An offset between margin[i - 1] and margin[i] misreads the ones below it and the zeros above it
    wrong = np.concatenate([[0], np.cumsum(value)]) + np.concatenate([np.cumsum(value[::-1] == 0)[::-1], [0]])
    best = int(np.argmin(wrong[1:-1])) + 1
    low, high = margin[best - 1], margin[best]
    return 0.5 * (low + high), 0.5 * (high - low), int(wrong[best])


def tap_thresholds(errors, skews, offset, rounds=4):
    """Threshold of each tap: the error at which it equals the tap's skew plus the line offset.

    A tap's skew drifts a little with the error, because a flip-flop that has fired loads its data buffer
    more, so the skew is interpolated over the cycles at the error where that tap decides.
    """
    errors = np.asarray(errors, dtype=float)
    skews = np.atleast_2d(np.asarray(skews, dtype=float))
    if errors.ndim != 1 or skews.shape[0] != errors.size or errors.size < 2:
        raise TdcError(f"errors {errors.shape} and skews {skews.shape} do not match")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(skews)) and np.isfinite(offset)):
        raise TdcError("an error, a skew or the offset is not finite")
    order = np.argsort(errors)
    errors, skews = errors[order], skews[order]
    if np.any(np.diff(errors) <= 0):
        raise TdcError("two cycles have the same error")
    thresholds = np.median(skews, axis=0) + offset
    for _ in range(rounds):
        thresholds = np.array([np.interp(threshold, errors, skews[:, tap])
                               for tap, threshold in enumerate(thresholds)]) + offset
    return thresholds


def transfer(thresholds):
    """Span, mean step, largest step and the error that reads mid-scale, from the tap thresholds.

    Threshold i is the phase error above which bit i reads 1. The count of ones is mid-scale between the
    two middle thresholds.
    """
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if thresholds.ndim != 1 or thresholds.size < 2 or not np.all(np.isfinite(thresholds)):
        raise TdcError("transfer needs at least two finite thresholds")
    middle = thresholds.size // 2
    span = thresholds[-1] - thresholds[0]
    return {
        "span": span,
        "step": span / (thresholds.size - 1),
        "step_max": float(np.max(np.diff(thresholds))),
        "offset": 0.5 * (thresholds[middle - 1] + thresholds[middle]),
    }


def sweep_thresholds(errors, counts, bits=BITS):
    """Tap thresholds from a plain sweep: each code change is placed halfway between the two errors.

    The sweep must reach both ends of the code, and the count may never fall as the error rises.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.shape != counts.shape or errors.size < 2:
        raise TdcError("a sweep needs matching errors and counts")
    order = np.argsort(errors)
    errors, counts = errors[order], counts[order]
    if counts[0] != 0 or counts[-1] != bits:
        raise TdcError(f"the sweep reads {counts[0]} to {counts[-1]}, not 0 to {bits}")
    if np.any(np.diff(counts) < 0):
        raise TdcError("the count falls as the error rises")
    found = []
    for index in np.nonzero(np.diff(counts))[0]:
        middle = 0.5 * (errors[index] + errors[index + 1])
        found += [middle] * int(counts[index + 1] - counts[index])
    return np.array(found)


def first_after(t, v, level, starts):
    """First rising crossing of level after each start time."""
    rises = measure.crossings(t, v, level, "rise")
    index = np.searchsorted(rises, starts)
    if np.any(index >= rises.size):
        raise TdcError("a rising edge is missing after a start time")
    return rises[index]


def settling(table, names, starts, reads, level):
    """Latest output change after each cycle's later input edge, and earliest change after its read edge.

    Changes are counted up to the read edge for the first figure and over a quarter period after it for the
    second.
    """
    t = table["time"]
    latest, earliest = -np.inf, np.inf
    for name in names:
        if name not in table:
            raise TdcError(f"the table has no vector {name}")
        moves = measure.crossings(t, table[name], level, "both")
        for start, read in zip(starts, reads):
            before = moves[(moves > start) & (moves < read)]
            after = moves[(moves >= read) & (moves < read + PERIOD / 4)]
            if before.size:
                latest = max(latest, before[-1] - start)
            if after.size:
                earliest = min(earliest, after[0] - read)
    return latest, earliest


def deck(errors):
    """Bench deck with one reference cycle for each error and one more edge to read the last code."""
    points = ["0 0"]
    for cycle, error in enumerate(errors):
        rise = FIRST + cycle * PERIOD + error
        fall = rise + PERIOD / 2
        points += [f"{rise - EDGE / 2:.6e} 0", f"{rise + EDGE / 2:.6e} {{vdd}}",
                   f"{fall - EDGE / 2:.6e} {{vdd}}", f"{fall + EDGE / 2:.6e} 0"]
    outputs = [f"q{bit}" for bit in range(BITS)] + ["sign"]
    loads = [f"XL{name} {name}_logic {name} vdd 0 sg13g2_buf_1\nXW{name} {name} 0 cparasitic c=5f" for name in outputs]
    chains = [f"v(xdut.{line}.{chain}{tap})" for line in LINES for chain in "rd" for tap in range(1, TAPS + 1)]
    vectors = ["v(ref)", "v(div)"] + [f"v({name})" for name in outputs] + chains
    end = FIRST + len(errors) * PERIOD
    values = {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "PERIOD": f"{PERIOD:.6e}", "EDGE": f"{EDGE:.3e}", "FIRST": f"{FIRST:.3e}",
        "DIVPWL": " ".join(points), "QNODES": " ".join(outputs[:-1]), "LOADS": "\n".join(loads),
        "STOP": f"{end + 0.3e-9:.6e}", "TMAX": "10p", "TABLE": "tdc.txt", "VECTORS": " ".join(vectors),
        "POWERFROM": f"{FIRST - EDGE:.6e}", "POWERTO": f"{end - EDGE:.6e}",
    }
    return spicerun.fill(Path(__file__).resolve().parent / "tdc.sp", values)


def analyse(table, errors, vdd):
    """Codes, signs and tap thresholds of one sweep, from its table."""
    t = table["time"]
    level = vdd / 2
    found = {}

    # Find the input edges at the TDC pins
    ref_edges = first_after(t, table["v(ref)"], level, FIRST + PERIOD * np.arange(len(errors) + 1) - PERIOD / 4)
    div_edges = first_after(t, table["v(div)"], level, ref_edges[:-1] - PERIOD / 4)
    found["errors"] = measured = div_edges - ref_edges[:-1]

    # Read every code on the next reference edge, and a quarter period before it
    names = [f"v(q{bit})" for bit in range(BITS)]
    found["bits"] = bits = read_bits(table, names, ref_edges[1:], vdd)
    found["signs"] = read_bits(table, ["v(sign)"], ref_edges[1:], vdd)[:, 0]
    found["counts"] = ones(bits)
    found["unstable"] = int(np.count_nonzero(bits != read_bits(table, names, ref_edges[1:] - PERIOD / 4, vdd)))
    found["settle"], found["hold"] = settling(table, names + ["v(sign)"], np.maximum(ref_edges[:-1], div_edges),
                                              ref_edges[1:], level)

    # Fit each line from its tap skews and decisions
    found["thresholds"] = np.zeros(BITS)
    found["lines"] = {}
    for line, bit_of_tap in LINES.items():
        clock = np.array([first_after(t, table[f"v(xdut.{line}.r{tap})"], level, ref_edges[:-1])
                          for tap in range(1, TAPS + 1)]).T
        data = np.array([first_after(t, table[f"v(xdut.{line}.d{tap})"], level, div_edges)
                         for tap in range(1, TAPS + 1)]).T
        skews = (clock - ref_edges[:-1, None]) - (data - div_edges[:, None])
        offset, spread, wrong = line_offset(measured, skews, bits[:, bit_of_tap])
        found["thresholds"][bit_of_tap] = tap_thresholds(measured, skews, offset)
        found["lines"][line] = {"offset": offset, "spread": spread, "wrong": wrong,
                                "drift": float(np.ptp(skews, axis=0).max())}
    return found


def sweep(folder, corner):
    """Run and judge the sweep at this corner, returning its analysis, its transfer and the TDC's power."""
    vdd = corner["vdd"]
    errors = sweep_errors()
    spicerun.log(f"tdc at {corner['name']}: {errors.size} cycles from {errors[0] * 1e12:.0f} to {errors[-1] * 1e12:.0f} ps")

    # Run the sweep
    text = spicerun.run(folder, "tdc", deck(errors), minutes=20)
    found = analyse(spicerun.read_table(Path(folder) / "tdc.txt"), errors, vdd)

    # Report the codes and their timing
    counts, signs = found["counts"], found["signs"]
    for error, count, sign, bubble in zip(found["errors"], counts, signs, bubbles(found["bits"])):
        spicerun.log(f"error {error * 1e12:8.1f} ps reads {count:2d} ones, sign {sign}, {bubble} bubbles")
    spicerun.log(f"{found['unstable']} bits changed in the last quarter period before the read")
    spicerun.log(f"outputs settle {found['settle'] * 1e12:.0f} ps after the later edge "
                 f"and hold {found['hold'] * 1e12:.0f} ps past the next reference edge")
    zero, one = found["errors"][signs == 0], found["errors"][signs == 1]
    if zero.size and one.size:
        spicerun.log(f"sign turns to 1 between {zero.max() * 1e12:.1f} and {one.min() * 1e12:.1f} ps")
    for line, fit in found["lines"].items():
        spicerun.log(f"line {line[1:]}: offset {fit['offset'] * 1e12:.1f} ps within {fit['spread'] * 1e12:.1f} ps, "
                     f"{fit['wrong']} bits unexplained, skew drift {fit['drift'] * 1e12:.1f} ps")
    thresholds = found["thresholds"]
    misplaced = np.nonzero(np.argsort(thresholds) != np.arange(BITS))[0]
    if misplaced.size:
        spicerun.log(f"thresholds out of order at bits {misplaced.tolist()}")
    spicerun.log("bin widths ps " + " ".join(f"{width * 1e12:.1f}" for width in np.diff(np.sort(thresholds))))

    # Check saturation at both ends
    if counts[0] != 0 or counts[-1] != BITS or signs[0] != 0 or signs[-1] != 1:
        raise TdcError(f"the ends of the sweep read {counts[0]} and {counts[-1]} with signs {signs[0]} and {signs[-1]}")

    power = -spicerun.measured(text, "tdc_current") * vdd
    return found, transfer(thresholds), power


def bench():
    found, result, power = sweep(spicerun.workdir(), spicerun.corner())
    spicerun.figure("span_ps", result["span"] * 1e12)
    spicerun.figure("step_ps", result["step"] * 1e12)
    spicerun.figure("step_max_ps", result["step_max"] * 1e12)
    spicerun.figure("offset_ps", result["offset"] * 1e12)
    spicerun.figure("bubbles", float(bubbles(found["bits"]).sum()))
    spicerun.figure("power_mw", power * 1e3)


def main():
    try:
        bench()
    except (TdcError, measure.MeasureError) as error:
        raise spicerun.BenchError(str(error)) from None


if __name__ == "__main__":
    spicerun.main(main)
