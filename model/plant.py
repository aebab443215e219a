"""Ormsel plant for the logic bench"""

from collections import namedtuple

import numpy as np

BANDS = 16
FINE_CODES = 1024
FINE_MID = 512
BASE_DIVIDE = 16

# Keys of the parameter dict, and whether each is a scalar, a list or a count
SCALARS = ("ref_hz", "fine_gain", "fine_bend", "tdc_step_s", "tdc_offset_s", "dco_jitter_s", "ref_jitter_s",
           "restart_delay_s")
# The first div edge after div_sync is released comes restart_delay_s plus 4 to 7 whole DCO cycles and a fraction
# after the releasing reference edge, because the front end's divide-by-4 is never reset
RESTART_CYCLES = (4, 8)
COUNTS = ("tdc_taps", "bias_wake_cycles")
# Optional: the fine DAC's extra step at each carry, as (first code above the carry, step in codes) pairs
CARRIES = "fine_carries"

Cycle = namedtuple("Cycle", "tdc_word tdc_sign tdc_code div_half_edges div_edges phase_error_s frequency_hz")
Cycle.__doc__ = """One reference cycle of the plant.

tdc_word is the thermometer word for this cycle's reference edge, tdc_code its count of ones. div_half_edges
holds (offset, level) pairs and div_edges the offsets of the div edges, each in seconds after this reference
edge and before the next. phase_error_s is the nearest div edge minus the reference edge, or nan when no div
edge lies within half a reference period.
"""


class PlantError(ValueError):
    pass


def design_parameters():
    """The typical corner of the design, at 2.55 GHz and ratio 1 as the centre of the plan."""
    # Bank steps grow from 3.0 % at band 0 to 5.3 % at band 15, as the binary bank's do
    steps = np.linspace(0.030, 0.053, BANDS - 1)
    steps *= np.log(3.520e9 / 1.895e9) / np.sum(np.log1p(steps))
    band_hz = 1.895e9 * np.concatenate(([1.0], np.cumprod(1.0 + steps)))
    return {
        "ref_hz": 150e6,
        "band_hz": [float(value) for value in band_hz],
        "fine_gain": 1.056e-4,
        "fine_bend": 0.10,
        "tdc_step_s": 10.5e-12,
        "tdc_offset_s": 0.0,
        "tdc_taps": 64,
        "dco_jitter_s": 1.0e-12,
        "ref_jitter_s": 0.3e-12,
        "bias_wake_cycles": 9,
        "restart_delay_s": 605e-12,
    }


def check_parameters(parameters):
    """Return a clean copy of a plant dict, or raise PlantError on a missing or garbled entry.

    Keys beyond the plant's own are allowed, so a block measurement can be passed as it is.
    """
    if not isinstance(parameters, dict):
        raise PlantError(f"plant parameters must be a dict, not {type(parameters).__name__}")
    clean = {}
    for name in SCALARS:
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise PlantError(f"plant parameter {name} is missing or not a number: {value!r}")
        if not np.isfinite(value):
            raise PlantError(f"plant parameter {name} is not finite: {value!r}")
        clean[name] = float(value)
    for name in COUNTS:
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
            raise PlantError(f"plant parameter {name} must be a count, not {value!r}")
        clean[name] = int(value)

    bands = parameters.get("band_hz")
    try:
        bands = np.asarray(bands, dtype=float)
    except (TypeError, ValueError):
        raise PlantError(f"plant parameter band_hz is not a list of numbers: {bands!r}") from None
    if bands.shape != (BANDS,) or not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise PlantError(f"band_hz must hold {BANDS} positive frequencies, not {bands!r}")
    if np.any(np.diff(bands) <= 0):
        raise PlantError("band_hz must rise with the band code")
    clean["band_hz"] = bands
    clean[CARRIES] = check_carries(parameters.get(CARRIES, ()))

    # Check ranges
    if clean["ref_hz"] <= 0 or clean["tdc_step_s"] <= 0 or clean["fine_gain"] <= 0:
        raise PlantError("ref_hz, tdc_step_s and fine_gain must be positive")
    if clean["dco_jitter_s"] < 0 or clean["ref_jitter_s"] < 0:
        raise PlantError("jitter cannot be negative")
    if abs(clean["fine_bend"]) >= 1:
        raise PlantError(f"fine_bend {clean['fine_bend']} would make the fine gain fold over")
    if not 2 <= clean["tdc_taps"] <= 64 or clean["tdc_taps"] % 2:
        raise PlantError(f"tdc_taps must be even and from 2 to 64, not {clean['tdc_taps']}")
    if abs(clean["tdc_offset_s"]) >= 0.5 / clean["ref_hz"]:
        raise PlantError("tdc_offset_s must lie within half a reference period")
    if not 0 <= clean["restart_delay_s"] < 0.5 / clean["ref_hz"]:
        raise PlantError("restart_delay_s must lie from zero to half a reference period")
    return clean


def check_carries(carries):
    """The fine DAC's carry steps as a tuple of (code, step) pairs in rising code, or raise PlantError."""
    try:
        pairs = [(code, step) for code, step in carries]
    except (TypeError, ValueError):
        raise PlantError(f"{CARRIES} must hold (code, step) pairs, not {carries!r}") from None
    clean = []
    for code, step in pairs:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 < code < FINE_CODES:
            raise PlantError(f"a carry code must be a fine code from 1 to {FINE_CODES - 1}, not {code!r}")
        number = isinstance(step, (int, float, np.integer, np.floating)) and not isinstance(step, bool)
        if not number or not np.isfinite(step):
            raise PlantError(f"the step at carry {code} is not a finite number: {step!r}")
        clean.append((int(code), float(step)))
    codes = [code for code, _ in clean]
    if codes != sorted(set(codes)):
        raise PlantError(f"the carry codes must rise without repeats, not {codes}")
    return tuple(clean)


def dac_code(fine, carries):
    """The code that the fine DAC really gives, in its mean steps from code 0 to the top code.

    Each carry adds its step to every code at or above it. The steps are measured against the mean step, so
    the other steps make up their sum between them, evenly, and codes 0 and 1023 stay where they are.
    """
    fine = np.asarray(fine, dtype=float)
    total = sum(step for _, step in carries)
    return fine * (1 - total / (FINE_CODES - 1)) + sum(step * (fine >= code) for code, step in carries)


def fine_factor(fine, gain, bend):
    """Relative frequency at a fine code against code 512.

    The local gain is gain x (1 + bend x (fine - 512) / 1024), so it changes by bend x gain from code 0
    to code 1023. A negative bend makes the upper codes weaker.
    """
    offset = np.asarray(fine, dtype=float) - FINE_MID
    return 1.0 + gain * offset + gain * bend * offset**2 / 2048.0


class Counter:
    """The divider's counter, turning DCO cycles into div edges.

    A div period counts 16 plus the ratio that the register held as it began. The register takes m as div
    falls, 8 + min(M, 2) cycles into a period that makes M moves, so a ratio first counts in the period after
    the fall that took it. div_sync clears the register, and no fall comes before the first div edge after the
    release, so the first whole period after a restart counts 16 whatever m is.
    """

    def __init__(self, count=0.0):
        self.register = 0
        self.moves = 0
        self.place(count)

    def fall_count(self):
        return BASE_DIVIDE / 2 + min(self.moves, 2)

    def place(self, count):
        """Set the DCO cycles counted in the present period, with its fall taken once count has passed it."""
        self.count = float(count)
        self.fallen = self.count >= self.fall_count()

    def clear(self):
        """Hold at zero with the register cleared, as div_sync does."""
        self.count, self.register, self.moves, self.fallen = 0.0, 0, 0, True

    def restart(self, cycles):
        """Let go with the first div edge cycles DCO cycles away and no fall before it."""
        self.count, self.register, self.moves, self.fallen = BASE_DIVIDE - float(cycles), 0, 0, True

    def run(self, start, stop, frequency, m):
        """Count from start to stop at frequency with m on the ratio inputs; return the div edge times."""
        edges = []
        now = start
        while True:
            if not self.fallen:
                fall = self.fall_count()
                if self.count < fall:
                    reach = now + (fall - self.count) / frequency
                    if reach >= stop:
                        break
                    self.count, now = fall, reach
                self.register, self.fallen = m, True
            reach = now + (BASE_DIVIDE + self.moves - self.count) / frequency
            if reach >= stop:
                break
            edges.append(reach)
            self.count, now = 0.0, reach
            self.moves, self.fallen = self.register, False
        self.count += (stop - now) * frequency
        return edges


class Plant:
    """DCO, divider and TDC stepped once a reference cycle.

    Codes are applied for the whole reference period that begins at the edge after which they were read.
    The divider is a Counter, so a ratio that the logic writes just after reference edge k first moves div
    edge k + 2 in lock. div_sync holds it at zero. Its first div edge after the release lands restart_delay_s
    plus 4 to 7 whole DCO cycles and a random fraction of one after the releasing reference edge, or after the
    first reference edge at which the DCO runs, whatever m is, and the first whole period counts 16. The DCO
    is silent while bias_standby is asserted, for bias_wake_cycles after its release (and from power-up), and
    while silent is set.

    The TDC reads the div edge nearest each reference edge: half of tdc_taps ones at tdc_offset_s, one
    more for each tdc_step_s later, clamped at 0 and tdc_taps, and full scale late with no div edge.
    phase_errors keeps the true error of every cycle, and slips counts the cycles at which it jumped by
    more than half a reference period. restarts holds (cycle, whole DCO cycles, first div edge in seconds after
    the reference edge) for every restart of the divider. restart_plan may hold (whole DCO cycles, fraction) pairs
    that the next restarts take in turn in place of drawn ones, or None for a drawn one.
    """

    def __init__(self, parameters, seed):
        self.parameters = check_parameters(parameters)
        self.random = np.random.default_rng(seed)
        self.period_s = 1.0 / self.parameters["ref_hz"]
        self.silent = False

        # Divider and DCO state
        self.counter = Counter(self.random.uniform(0, BASE_DIVIDE))
        self.div_half = 0
        self.held = False
        self.restart_pending = False
        self.running = False
        self.bias_cycles = 0
        self.restart_plan = []

        # Records
        self.cycle = 0
        self.reference_time = self._reference_edge(0)
        self.recent_edges = []
        self.phase_errors = []
        self.frequencies = []
        self.tdc_codes = []
        self.slips = 0
        self.restarts = []

    @property
    def divider_count(self):
        """DCO cycles counted since the last div edge."""
        return self.counter.count

    @divider_count.setter
    def divider_count(self, count):
        self.counter.place(count)

    def frequency(self, band, fine):
        """DCO frequency in Hz at a band and fine code."""
        if not 0 <= band < BANDS or not 0 <= fine < FINE_CODES:
            raise PlantError(f"band {band} or fine code {fine} is outside the DCO's codes")
        p = self.parameters
        code = dac_code(fine, p[CARRIES])
        return float(p["band_hz"][band] * fine_factor(code, p["fine_gain"], p["fine_bend"]))

    def target_hz(self, ratio):
        return (BASE_DIVIDE + ratio) * self.parameters["ref_hz"]

    def period_steps(self, band, fine):
        """The DCO period in TDC steps, which normalisation measures as P."""
        return 1.0 / self.frequency(band, fine) / self.parameters["tdc_step_s"]

    def drift_steps(self, band, fine):
        """TDC steps of drift a reference cycle for one fine code at this code, which normalisation measures as G."""
        local = self.frequency(band, min(fine + 1, FINE_CODES - 1)) - self.frequency(band, max(fine - 1, 0))
        local /= min(fine + 1, FINE_CODES - 1) - max(fine - 1, 0)
        return self.period_s * local / self.frequency(band, fine) / self.parameters["tdc_step_s"]

    def band_step_codes(self, band, fine):
        """Fine codes that move the frequency as much as one band up from this band."""
        if band + 1 >= BANDS:
            band -= 1
        f = self.frequency(band, fine)
        return (self.frequency(band + 1, fine) - f) / (f * self.parameters["fine_gain"])

    def _reference_edge(self, cycle):
        jitter = self.parameters["ref_jitter_s"] * self.random.standard_normal()
        return cycle * self.period_s + jitter

    def step(self, band, fine, m, div_sync, bias_standby):
        """Run one reference period with the codes the logic drives and return its Cycle."""
        p = self.parameters
        if not 0 <= m <= 3:
            raise PlantError(f"m {m} is outside 0 to 3")
        start = self.reference_time
        stop = self._reference_edge(self.cycle + 1)

        # Power the bias
        if bias_standby:
            self.bias_cycles = 0
        else:
            self.bias_cycles += 1
        was_running = self.running
        self.running = not self.silent and self.bias_cycles > p["bias_wake_cycles"]
        frequency = self.frequency(band, fine) if self.running else 0.0
        if self.running and not was_running:
            self.counter.count += float(self.random.uniform(0, 1))

        # Hold or restart the divider, placing its first div edge after the releasing reference edge
        released = self.held and not div_sync
        self.held = bool(div_sync)
        if self.held:
            self.counter.clear()
            self.restart_pending = False
        elif released:
            self.restart_pending = True
        if self.restart_pending and frequency > 0:
            planned = self.restart_plan.pop(0) if self.restart_plan else None
            if planned is None:
                whole, fraction = int(self.random.integers(*RESTART_CYCLES)), self.random.uniform(0, 1)
            else:
                whole, fraction = planned
                if not (isinstance(whole, (int, np.integer)) and whole >= 0 and 0 <= fraction < 1):
                    raise PlantError(f"a planned restart needs a count of whole cycles and a fraction from 0 to 1, "
                                     f"not {whole!r} and {fraction!r}")
            cycles = whole + fraction
            self.counter.restart(p["restart_delay_s"] * frequency + cycles)
            self.restarts.append((self.cycle, whole, p["restart_delay_s"] + cycles / frequency))
            self.restart_pending = False

        # Count DCO cycles into div edges
        edges = []
        if frequency > 0 and not self.held:
            self.counter.count += frequency * p["dco_jitter_s"] * self.random.standard_normal()
            edges = self.counter.run(start, stop, frequency, m)
        half_edges = []
        for edge in edges:
            self.div_half ^= 1
            half_edges.append((edge - start, self.div_half))

        # Read the TDC at this reference edge from the nearest div edge
        self.recent_edges = [edge for edge in self.recent_edges if edge > start - self.period_s] + edges
        error = np.nan
        if self.recent_edges:
            nearest = min(self.recent_edges, key=lambda edge: abs(edge - start))
            error = nearest - start
        code, sign = self.tdc(error)
        within = abs(error) <= self.period_s / 2
        phase_error = error if within else np.nan
        if within and self.phase_errors and np.isfinite(self.phase_errors[-1]):
            if abs(phase_error - self.phase_errors[-1]) > self.period_s / 2:
                self.slips += 1

        # Record
        self.phase_errors.append(phase_error)
        self.frequencies.append(frequency)
        self.tdc_codes.append(code)
        self.cycle += 1
        self.reference_time = stop
        word = (1 << code) - 1
        return Cycle(word, sign, code, tuple(half_edges), tuple(edge - start for edge in edges), phase_error,
                     frequency)

    def tdc(self, error):
        """TDC code and sign for a div edge error seconds after the reference edge (nan: no div edge)."""
        p = self.parameters
        taps = p["tdc_taps"]
        if not np.isfinite(error):
            return taps, 1
        position = (error - p["tdc_offset_s"]) / p["tdc_step_s"] + taps / 2 + 0.5
        code = int(np.clip(np.floor(position), 0, taps))
        return code, int(error > p["tdc_offset_s"])
