"""DCO code search for the Ormsel benches"""

import numpy as np

import measure
import spicerun
from spicerun import BenchError, log

BANDS = 16
FINE_CODES = 1024
FINE_MID = 512
FINE_PROBES = [128, 896]
SCAN_BANDS = [2, 8, 14]
BAND_MOVES = 2

# Search segments. The ring starts within 0.8 ns, a band step settles within 0.4 ns and a fine step drifts
# 0.3 % over the next 2 ns.
EDGE = 20e-12
WARMUP = 1.0e-9
SEGMENT = 1.6e-9
SETTLE = 0.4e-9
SEARCH_STEP = 4e-12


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


class Search:
    """Band and fine codes for target frequencies, found on a deck template that holds the DCO with @CODES@
    for its code sources and a differential output outp, outn."""

    def __init__(self, folder, template, prelude, vdd, prefix, saves=()):
        self.folder, self.template, self.prelude = folder, template, prelude
        self.vdd, self.prefix, self.saves = vdd, prefix, list(saves)
        self.probes = []

    def simulate(self, name, segments, length, step, saves, first=None):
        """One transient through the segments; returns the table of the saved vectors."""
        stop = segment_starts(len(segments), length, first)[-1] + length
        table_path = self.folder / f"{name}.txt"
        deck = spicerun.fill(self.template, {
            "PRELUDE": self.prelude,
            "CODES": code_sources(segments, length, self.vdd, first),
            "SAVE": " ".join(saves),
            "STEP": f"{step:.4g}",
            "STOP": f"{stop:.6g}",
            "MAXSTEP": f"{step:.4g}",
            "WRITE": f"wrdata {table_path.name} {' '.join(saves)}",
        })
        spicerun.run(self.folder, name, deck)
        return spicerun.read_table(table_path)

    def probe(self, name, segments):
        """Frequency of each (band, fine) segment of one transient. Each probe's segments, their measured
        windows and its table are kept in probes, with any further vectors given as saves."""
        # Hold the first code for a warm-up segment so that the ring has started before the first measured one
        saves = ["v(outp)", "v(outn)"] + [name for name in self.saves if name not in ("v(outp)", "v(outn)")]
        table = self.simulate(name, segments[:1] + segments, SEGMENT, SEARCH_STEP, saves, WARMUP)
        t, v = table["time"], table["v(outp)"] - table["v(outn)"]
        starts = segment_starts(len(segments) + 1, SEGMENT, WARMUP)[1:]
        windows = [(start + SETTLE, start + SEGMENT) for start in starts]
        self.probes.append((list(segments), windows, table))
        return [segment_frequency(t, v, *window) for window in windows]

    def bands(self, targets_hz):
        """Band for each target from a straight line through log frequency at a few bands, mid fine code."""
        found = self.probe(f"{self.prefix}_bands", [(band, FINE_MID) for band in SCAN_BANDS])
        log("bands " + " ".join(map(str, SCAN_BANDS)) + " at mid fine: "
            + " ".join(f"{f / 1e9:.3f}" for f in found) + " GHz")
        return [band_for(SCAN_BANDS, found, target) for target in targets_hz]

    def codes(self, targets_hz):
        """Band and fine code for each target, by a straight line through two fine probes in its band, moving
        the band where the code would leave the range. A target out of reach gets the nearest end code."""
        bands = self.bands(targets_hz)
        codes = [None] * len(targets_hz)
        for attempt in range(BAND_MOVES + 1):
            open_targets = [index for index, code in enumerate(codes) if code is None]
            if not open_targets:
                break
            segments = [(bands[index], fine) for index in open_targets for fine in FINE_PROBES]
            found = self.probe(f"{self.prefix}_fine{attempt}", segments)
            for position, index in enumerate(open_targets):
                low, high = found[2 * position:2 * position + 2]
                code = fine_for(targets_hz[index], low, high)
                log(f"band {bands[index]}: {low / 1e9:.4f} and {high / 1e9:.4f} GHz at fine {FINE_PROBES}, "
                    f"fine {code} for {targets_hz[index] / 1e9:.4g} GHz")
                step = -1 if code < 0 else 1 if code >= FINE_CODES else 0
                if step and 0 <= bands[index] + step < BANDS and attempt < BAND_MOVES:
                    bands[index] += step
                else:
                    codes[index] = int(np.clip(code, 0, FINE_CODES - 1))
        return bands, codes
