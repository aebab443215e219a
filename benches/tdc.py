"""TDC bench"""

import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

BITS = 64
TAPS = 32
PERIOD = 1 / 150e6
EDGE = 50e-12
LEAD = 0.15e-9

# Against a 10 ps run at tt and ff_cold, a 40 ps maximum step moved the codes near the ends of the span by
# two, and 20 ps by at most one, toward mid-scale
TMAX = "20p"

# Cycle plan
INSIDE = 100e-12
MOST_CYCLES = 5
READ_AFTER = 0.3e-9
INSIDE_READ = 2.4e-9
READ_MARGIN = 0.15e-9
# A tap counts as decided only DECIDE after both its edges arrived, because at ss_hot an output was still
# moving 0.3 ns after them
DECIDE = 0.9e-9
STABLE = 0.3e-9
HELD = 100e-9

# Allowances for an end cycle aimed from modelled thresholds
AIM_STEPS = 0.25
SKEW_NOISE = 1e-12
LINE_MISMATCH = 3e-12

# Bit of each tap, by delay line
LINES = {"xlate": 32 + np.arange(TAPS), "xearly": 31 - np.arange(TAPS)}
PROMPT = re.compile(r"^ngspice \d+ -> ")
MISSING = re.compile(r"not available or has zero length|no such vector", re.I)


class TdcError(ValueError):
    pass


class Unbracketed(TdcError):
    pass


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

    Tap k reads 1 when the error exceeds skews[cycle, k] plus the offset, and a tap whose skew is NaN had
    not decided and is left out. The offset is the middle of the interval that misclassifies the fewest
    bits. Returns the offset, half the width of that interval and the number of bits that no single offset
    explains.
    """
    errors = np.asarray(errors, dtype=float)
    skews = np.atleast_2d(np.asarray(skews, dtype=float))
    bits = _codes(bits)
    if skews.shape != bits.shape or errors.shape != (skews.shape[0],):
        raise TdcError(f"errors {errors.shape}, skews {skews.shape} and bits {bits.shape} do not match")
    if np.any(np.isinf(skews)) or not np.all(np.isfinite(errors)):
        raise TdcError("a skew or an error is infinite")
    decided = ~np.isnan(skews)
    if not np.any(decided):
        raise TdcError("no tap has a skew")
    margin = (errors[:, None] - skews)[decided]
    value = bits[decided]
    order = np.argsort(margin)
    margin, value = margin[order], value[order]
    if np.all(value == 1) or np.all(value == 0):
        raise Unbracketed("every bit reads the same, so the cycles do not bracket the offset")
    # An offset between margin[i - 1] and margin[i] misreads the ones below it and the zeros above it
    wrong = np.concatenate([[0], np.cumsum(value)]) + np.concatenate([np.cumsum(value[::-1] == 0)[::-1], [0]])
    best = int(np.argmin(wrong[1:-1])) + 1
    low, high = margin[best - 1], margin[best]
    return 0.5 * (low + high), 0.5 * (high - low), int(wrong[best])


def tap_thresholds(errors, skews, offset, rounds=4):
    """Threshold of each tap: the error at which it equals the tap's skew plus the line offset.

    A tap's skew drifts a little with the error, because a flip-flop that has fired loads its data buffer
    more, so the skew is interpolated over the cycles at the error where that tap decides. A NaN skew is a
    tap that had not decided in that cycle. Taps that decided in no cycle are extended along the line from
    the last eight that did.
    """
    errors = np.asarray(errors, dtype=float)
    skews = np.atleast_2d(np.asarray(skews, dtype=float))
    if errors.ndim != 1 or skews.shape[0] != errors.size or errors.size < 1:
        raise TdcError(f"errors {errors.shape} and skews {skews.shape} do not match")
    if not (np.all(np.isfinite(errors)) and not np.any(np.isinf(skews)) and np.isfinite(offset)):
        raise TdcError("an error, a skew or the offset is not finite")
    order = np.argsort(errors)
    errors, skews = errors[order], skews[order]
    if np.any(np.diff(errors) <= 0):
        raise TdcError("two cycles have the same error")
    thresholds = np.full(skews.shape[1], np.nan)
    for tap in range(skews.shape[1]):
        decided = ~np.isnan(skews[:, tap])
        if not np.any(decided):
            continue
        threshold = np.median(skews[decided, tap]) + offset
        for _ in range(rounds):
            threshold = np.interp(threshold, errors[decided], skews[decided, tap]) + offset
        thresholds[tap] = threshold
    known = int(np.count_nonzero(~np.isnan(thresholds)))
    if known == thresholds.size:
        return thresholds
    if known < 8 or np.any(np.isnan(thresholds[:known])):
        raise TdcError("fewer than eight taps from the first one decided, so the line cannot be extended")
    last = np.arange(known - 8, known)
    slope, intercept = np.polyfit(last, thresholds[last], 1)
    missing = np.arange(known, thresholds.size)
    thresholds[missing] = intercept + slope * missing
    return thresholds


def mid_step(thresholds):
    """Mean step over the middle half of the codes: the least-squares slope of the sorted thresholds."""
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if thresholds.ndim != 1 or thresholds.size < 8 or not np.all(np.isfinite(thresholds)):
        raise TdcError("the mean step needs at least eight finite thresholds")
    quarter = thresholds.size // 4
    codes = np.arange(quarter, thresholds.size - quarter)
    return float(np.polyfit(codes, thresholds[codes], 1)[0])


def transfer(thresholds):
    """Mean step near mid-scale, largest step, the error that reads mid-scale and the span, from the tap
    thresholds.

    Threshold i is the phase error above which bit i reads 1. The count of ones is mid-scale between the
    two middle thresholds.
    """
    thresholds = np.sort(np.asarray(thresholds, dtype=float))
    if thresholds.ndim != 1 or thresholds.size < 8 or not np.all(np.isfinite(thresholds)):
        raise TdcError("transfer needs at least eight finite thresholds")
    middle = thresholds.size // 2
    return {
        "step": mid_step(thresholds),
        "step_max": float(np.max(np.diff(thresholds))),
        "offset": 0.5 * (thresholds[middle - 1] + thresholds[middle]),
        "span": thresholds[-1] - thresholds[0],
    }


def reach(errors, counts, bits=BITS):
    """Most negative and most positive phase errors that were seen to read neither 0 nor full scale.

    The outermost thresholds lie beyond them, so their distance is a span that the cycles prove. The count
    may never fall as the error rises.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.ndim != 1 or errors.shape != counts.shape or errors.size == 0:
        raise TdcError("reach needs matching errors and counts")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(counts)):
        raise TdcError("an error or a count is not finite")
    if np.any(counts != np.round(counts)) or np.any(counts < 0) or np.any(counts > bits):
        raise TdcError(f"a count lies outside 0 to {bits} or is no whole number")
    order = np.argsort(errors)
    if np.any(np.diff(counts[order]) < 0):
        raise TdcError("the count falls as the error rises")
    inside = (counts > 0) & (counts < bits)
    if not np.any(inside):
        raise TdcError("no cycle reads inside the span")
    return float(errors[inside].min()), float(errors[inside].max())


def average(t, values, start, stop):
    """Mean of a sampled waveform from start to stop, by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.ndim != 1 or t.shape != values.shape or t.size < 2:
        raise TdcError("a mean needs matching time and value vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
        raise TdcError("the waveform holds a value that is not finite")
    if not t[0] <= start < stop <= t[-1]:
        raise TdcError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    inner = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inner], [stop]])
    samples = np.concatenate([[np.interp(start, t, values)], values[inner], [np.interp(stop, t, values)]])
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times)) / (stop - start))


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


class Session:
    """ngspice in pipe mode, given one block of commands at a time."""

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.name = name
        self.text = []
        self.count = 0
        path = self.folder / f"{name}.sp"
        path.write_text(deck if deck.endswith("\n") else deck + "\n")
        spicerun.log(f"ngspice {name} in {self.folder}, driven cycle by cycle")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=self.folder,
                                        env=spicerun.ngspice_environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        errors="replace", bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def fail(self, message):
        self.close(kill=True)
        raise spicerun.BenchError(f"ngspice {self.name} {message}; see {self.folder}/{self.name}.log")

    def send(self, *commands, check=True):
        """Run the commands and return what ngspice printed; an error line or an early end raises.

        With check false, error lines are returned instead, as a list after the text.
        """
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except OSError:
            self.fail("stopped taking commands")
        printed = []
        while True:
            line = self.lines.get()
            if line is None:
                self.fail("ended before its commands did")
            self.text.append(line)
            if line.strip() == marker:
                break
            printed.append(PROMPT.sub("", line))
        found = [line.strip() for line in printed if spicerun.ERROR.search(line) or MISSING.search(line)]
        if not check:
            return "".join(printed), found
        if found:
            self.fail(f"failed: {'; '.join(found[:3])}")
        return "".join(printed)

    def close(self, kill=False):
        """End ngspice and keep its log; a non-zero exit raises unless the session is already failing."""
        usage = None
        if self.process.returncode is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except OSError:
                    pass
            _, usage = spicerun.reaped(self.process)
        while True:
            line = self.lines.get()
            if line is None:
                break
            self.text.append(line)
        if usage is not None:
            spicerun.log_cost(self.name, usage, "".join(self.text))
        (self.folder / f"{self.name}.log").write_text("".join(self.text))
        if not kill and self.process.returncode != 0:
            raise spicerun.BenchError(f"ngspice {self.name} exited with {self.process.returncode}; "
                                      f"see {self.folder}/{self.name}.log")


def names():
    """Vectors that the bench saves: inputs, outputs, both chains of each line and the TDC's supply current."""
    outputs = [f"v(q{bit})" for bit in range(BITS)] + ["v(sign)"]
    chains = [f"v(xdut.{line}.{chain}{tap})" for line in LINES for chain in "rd" for tap in range(1, TAPS + 1)]
    return ["v(ref)", "v(div)"] + outputs + chains + ["i(vddt)"]


def deck():
    """Bench deck; the script sets both sources by alter before each run."""
    outputs = [f"q{bit}" for bit in range(BITS)] + ["sign"]
    loads = [f"XL{name} {name}_logic {name} vdd 0 sg13g2_buf_1\nXW{name} {name} 0 cparasitic c=5f" for name in outputs]
    saves = names()
    values = {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "PERIOD": f"{PERIOD:.6e}", "EDGE": f"{EDGE:.3e}", "LEAD": f"{LEAD:.3e}",
        "QNODES": " ".join(outputs[:-1]), "LOADS": "\n".join(loads),
        "SAVES": "\n+ ".join(" ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)),
    }
    return spicerun.fill(Path(__file__).resolve().parent / "tdc.sp", values)


def pulse(vdd, start, whole):
    """Pulse vector for alter: one rising edge at start, then the reference waveform or a level held high."""
    if whole:
        high, period = PERIOD / 2 - EDGE, PERIOD
    else:
        high, period = HELD, 2 * HELD
    return f"[ 0 {vdd} {start - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e} ]"


def arrival(t, v, level, start):
    """First rising crossing of level after start, or infinity if there is none."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[rises > start]
    return rises[0] if rises.size else np.inf


def reading(table, read, vdd, before):
    """Phase error, bits, sign and tap skews of a run's first cycle, read at the given time.

    Only taps whose clock and data edges both arrived at least DECIDE before the read count as decided,
    and the others get a NaN skew. Every decided bit and the sign must read the same a time before.
    """
    t = table["time"]
    level = vdd / 2
    ref_edge = first_after(t, table["v(ref)"], level, [0.0])[0]
    div_edge = first_after(t, table["v(div)"], level, [0.0])[0]
    error = div_edge - ref_edge

    # Skew of each tap: clock arrival after the reference edge less data arrival after the divider edge
    skews, decided, delays = {}, np.zeros(BITS, dtype=bool), {}
    for line, bit_of_tap in LINES.items():
        clock = np.array([arrival(t, table[f"v(xdut.{line}.r{tap})"], level, ref_edge) for tap in range(1, TAPS + 1)])
        data = np.array([arrival(t, table[f"v(xdut.{line}.d{tap})"], level, div_edge) for tap in range(1, TAPS + 1)])
        inside = np.maximum(clock, data) + DECIDE <= read
        skews[line] = np.full(TAPS, np.nan)
        skews[line][inside] = (clock[inside] - ref_edge) - (data[inside] - div_edge)
        decided[bit_of_tap] = inside
        delays[line] = {"r": clock - ref_edge, "d": data - div_edge}

    # Read the decided bits and the sign, and check that they had settled
    names_q = [f"v(q{bit})" for bit in np.nonzero(decided)[0]] + ["v(sign)"]
    values = read_bits(table, names_q, [read], vdd)[0]
    if not np.array_equal(read_bits(table, names_q, [read - before], vdd)[0], values):
        raise TdcError(f"the code of the cycle at {error * 1e12:.1f} ps was still changing "
                       f"{before * 1e12:.0f} ps before it was read")
    bits = np.zeros(BITS, dtype=int)
    bits[decided] = values[:-1]
    sign = int(values[-1])
    later = max(ref_edge, div_edge)
    settle, hold = settling(table, names_q, [later], [read], level)
    return {"error": error, "ref": ref_edge, "read": read, "bits": bits, "sign": sign, "decided": decided,
            "complete": bool(decided.all()), "count": int(bits.sum()), "skews": skews, "delays": delays,
            "settle": settle, "hold": hold}


def chain_delay(item):
    """Delay from an input edge to the last tap of the slowest chain, extended along the chain from the
    taps that the edge had reached."""
    slowest = 0.0
    for line in item["delays"].values():
        for delays in line.values():
            reached = np.nonzero(np.isfinite(delays))[0]
            if reached.size == TAPS:
                slowest = max(slowest, delays[-1])
                continue
            if reached.size < 4 or reached[-1] != reached.size - 1:
                raise TdcError("too few taps had been reached to extend the chain delay")
            slope, intercept = np.polyfit(reached[-4:], delays[reached[-4:]], 1)
            slowest = max(slowest, intercept + slope * (TAPS - 1))
    return slowest


def fit(readings):
    """Modelled tap thresholds from the cycles so far, with the fit of each line.

    A line whose bits have all read the same takes the other line's offset, widened by the mismatch that
    the two lines may have.
    """
    errors = np.array([item["error"] for item in readings])
    bits = np.array([item["bits"] for item in readings])
    fits = {}
    for line, bit_of_tap in LINES.items():
        skews = np.array([item["skews"][line] for item in readings])
        try:
            offset, spread, wrong = line_offset(errors, skews, bits[:, bit_of_tap])
            fits[line] = {"offset": offset, "spread": spread, "wrong": wrong, "borrowed": False}
        except Unbracketed:
            pass
    if not fits:
        raise TdcError("no line has read both values yet")
    for line in LINES:
        if line not in fits:
            other = next(iter(fits.values()))
            fits[line] = {"offset": other["offset"], "spread": other["spread"] + LINE_MISMATCH, "wrong": 0,
                          "borrowed": True}
    thresholds = np.zeros(BITS)
    for line, bit_of_tap in LINES.items():
        skews = np.array([item["skews"][line] for item in readings])
        thresholds[bit_of_tap] = tap_thresholds(errors, skews, fits[line]["offset"])
    return thresholds, fits


def aim(readings, side):
    """Phase error for the next cycle at one end of the span (side +1 or -1), just inside the modelled
    outermost threshold.

    The cycle backs off by the offset's uncertainty, AIM_STEPS of a step and the skew noise, and by a further
    step from any earlier cycle that read saturated on that side.
    """
    thresholds, fits = fit(readings)
    step = mid_step(thresholds)
    line = "xlate" if side > 0 else "xearly"
    margin = fits[line]["spread"] + AIM_STEPS * step + SKEW_NOISE
    if side > 0:
        target = thresholds.max() - margin
        saturated = [item["error"] for item in readings if item["complete"] and item["count"] == BITS]
        if saturated:
            target = min(target, min(saturated) - step)
    else:
        target = thresholds.min() + margin
        saturated = [item["error"] for item in readings if item["complete"] and item["count"] == 0]
        if saturated:
            target = max(target, max(saturated) + step)
    return float(target)


def plan(readings):
    """Side of the span that still lacks a cycle reading inside it (+1, -1), or 0 when both have one.

    The first cycle, inside the span, counts for neither end.
    """
    ends = [item for item in readings[1:] if item["complete"]]
    if not any(item["error"] > 0 and 0 < item["count"] < BITS for item in ends):
        return 1
    if not any(item["error"] < 0 and 0 < item["count"] < BITS for item in ends):
        return -1
    return 0


def snapshot(session, vectors, stop):
    """Table of the saved vectors of the run just made, which must have reached its stop time."""
    path = session.folder / "tdc.txt"
    if path.exists():
        path.unlink()
    session.send("wrdata tdc.txt " + " ".join(vectors))
    table = spicerun.read_table(path)
    if abs(table["time"][-1] - stop) > 1e-13:
        raise TdcError(f"the run ended at {table['time'][-1]:.6e} s, not at {stop:.6e} s")
    return table


def cycle(session, vdd, error, kind, delay=0.0):
    """Run one cycle from the operating point and read it.

    A whole cycle runs the reference waveform through its next rising edge, reads the code there and gives
    the TDC's mean supply current over the period. In the others both inputs stay high. An inside cycle is
    read INSIDE_READ after the later edge, when only the first taps have decided, and an end cycle once the
    given chain delay and DECIDE have passed, with READ_MARGIN to spare; every tap must have decided then.
    """
    start = LEAD + max(-error, 0.0)
    later = start + max(error, 0.0)
    stop = {"whole": start + PERIOD + READ_AFTER, "inside": later + INSIDE_READ,
            "end": later + delay + DECIDE + READ_MARGIN}[kind]
    whole = kind == "whole"
    session.send(f"alter @vref[pulse] = {pulse(vdd, start, whole)}",
                 f"alter @vdiv[pulse] = {pulse(vdd, start + error, whole)}")
    text, found = session.send(f"tran 2p {stop:.6e} 0 {TMAX}", check=False)
    if "source stepping failed" in text:
        spicerun.log("source stepping found no operating point, so gmin stepping is used from here on")
        session.send("option gminsteps=1")
        text, found = session.send(f"tran 2p {stop:.6e} 0 {TMAX}", check=False)
    if found:
        session.fail(f"failed: {'; '.join(found[:3])}")
    table = snapshot(session, names(), stop)
    t = table["time"]
    if whole:
        edges = first_after(t, table["v(ref)"], vdd / 2, [0.0, start + PERIOD / 2])
        item = reading(table, edges[1], vdd, PERIOD / 4)
        item["current"] = average(t, table["i(vddt)"], edges[0] - EDGE, edges[1] - EDGE)
    else:
        item = reading(table, t[-1], vdd, STABLE)
    if kind != "inside" and not item["complete"]:
        raise TdcError(f"{BITS - np.count_nonzero(item['decided'])} taps of the cycle at {error * 1e12:.1f} ps "
                       f"had not decided when it was read")
    spicerun.log(f"cycle at {item['error'] * 1e12:7.1f} ps reads {item['count']:2d} ones, sign {item['sign']}, "
                 f"{np.count_nonzero(item['decided'])} taps decided {(t[-1] - later) * 1e12:.0f} ps "
                 f"after the later edge")
    return item


def probe(folder, corner, whole=False):
    """Cycles from the operating point: one inside the span, then one aimed at each end of it.

    The divider edge of each cycle is set from all the cycles before it. A cycle that reads saturated is
    followed by another further in, up to MOST_CYCLES in all. With whole, the first cycle at the positive
    end is a whole reference cycle, for the power and the hold time.
    """
    vdd = corner["vdd"]
    session = Session(folder, "tdc", deck())
    try:
        # Choose the operating-point method
        # Source stepping takes about 100 iterations where gmin stepping takes 500, but it fails on the
        # slow models, so those start with gmin stepping and the others fall back on it.
        process = corner.get("process") or os.environ.get("SIGNOFF_PROCESS", "")
        session.send("set wr_singlescale", "set wr_vecnames", f"option gminsteps={1 if process == 'ss' else 0}")

        readings = [cycle(session, vdd, INSIDE, "inside")]
        delay = chain_delay(readings[0])
        while True:
            side = plan(readings)
            if side == 0:
                break
            if len(readings) == MOST_CYCLES:
                end = "positive" if side > 0 else "negative"
                raise TdcError(f"no cycle read inside the span at its {end} end in {MOST_CYCLES} cycles")
            kind = "whole" if whole and side > 0 and not any("current" in item for item in readings) else "end"
            readings.append(cycle(session, vdd, aim(readings, side), kind, delay))
        session.send("rusage totiter traniter tranpoints")
    except BaseException:
        session.close(kill=True)
        raise
    session.close()

    # Judge only cycles in which every tap decided
    complete = [item for item in readings if item["complete"]]
    found = {"readings": readings}
    found["errors"] = np.array([item["error"] for item in complete])
    found["bits"] = np.array([item["bits"] for item in complete])
    found["signs"] = np.array([item["sign"] for item in complete])
    found["counts"] = ones(found["bits"])
    found["settle"] = max(item["settle"] for item in complete)
    found["thresholds"], found["lines"] = fit(readings)
    found["negative"], found["positive"] = reach(found["errors"], found["counts"])
    if whole:
        measured = [item for item in readings if "current" in item]
        if not measured:
            raise TdcError("no whole reference cycle was run, so the power is not measured")
        found["current"] = measured[0]["current"]
        found["hold"] = measured[0]["hold"]
    return found


def report(found):
    """Log the cycles, the line fits and the modelled bins."""
    for error, count, sign, bubble in zip(found["errors"], found["counts"], found["signs"], bubbles(found["bits"])):
        spicerun.log(f"error {error * 1e12:8.1f} ps reads {count:2d} ones, sign {sign}, {bubble} bubbles")
    spicerun.log(f"outputs settle {found['settle'] * 1e12:.0f} ps after the later edge")
    if "hold" in found:
        held = f"{found['hold'] * 1e12:.0f}" if found["hold"] < READ_AFTER else f"at least {READ_AFTER * 1e12:.0f}"
        spicerun.log(f"outputs hold {held} ps past the next reference edge")
    for line, line_fit in found["lines"].items():
        source = "taken from the other line" if line_fit["borrowed"] else f"{line_fit['wrong']} bits unexplained"
        spicerun.log(f"line {line[1:]}: offset {line_fit['offset'] * 1e12:.1f} ps within "
                     f"{line_fit['spread'] * 1e12:.1f} ps, {source}")
    thresholds = np.sort(found["thresholds"])
    spicerun.log(f"modelled thresholds from {thresholds[0] * 1e12:.1f} to {thresholds[-1] * 1e12:.1f} ps")
    spicerun.log("modelled bin widths ps " + " ".join(f"{width * 1e12:.1f}" for width in np.diff(thresholds)))
    spicerun.log(f"read inside the span from {found['negative'] * 1e12:.1f} to {found['positive'] * 1e12:.1f} ps")


def quick(folder, corner):
    """Step near mid-scale, the error that reads mid-scale, the proven ends of the span, every tap's
    threshold and the time the outputs take to settle after the later edge, in seconds.

    A failed measurement raises BenchError, as a bench's own run would.
    """
    try:
        found = probe(folder, corner)
        report(found)
        result = transfer(found["thresholds"])
    except (TdcError, measure.MeasureError) as error:
        raise spicerun.BenchError(f"the TDC measurement failed: {error}") from None
    return {"step": result["step"], "offset": result["offset"],
            "span_negative": found["negative"], "span_positive": found["positive"],
            "thresholds": np.sort(found["thresholds"]), "settle": float(found["settle"])}


def sweep(folder, corner):
    """The bench's cycles, their transfer with the proven span, and the TDC's power over a whole cycle."""
    found = probe(folder, corner, whole=True)
    report(found)
    result = transfer(found["thresholds"])
    result["span"] = found["positive"] - found["negative"]
    return found, result, -found["current"] * corner["vdd"]


def bench():
    corner = spicerun.corner()
    found, result, power = sweep(spicerun.workdir(), corner)
    signs = found["signs"]
    if signs[np.argmax(found["errors"])] != 1 or signs[np.argmin(found["errors"])] != 0:
        raise TdcError("the sign does not read 1 at the positive end and 0 at the negative end")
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
