"""Ormsel z-domain loop"""

import numpy as np

from .plant import dac_code

MID_CODE = 512
FINE_TOP = 1023
HIGH_GEAR_KP = 1.5
HIGH_GEAR_KI = 2.25
HIGH_GEAR_CYCLES = 32
NORMALISATION_ERRORS = (0.87, 1.13)
# Codes of the fine DAC's ladder below its lowest binary group
CARRY_CODES = 128

# Code taken at edge k moves the fine code just after edge k + 2
LATENCY = 2


class ModelError(ValueError):
    pass


# plant

def dco_frequency(parameters, band, fine):
    """DCO frequency in Hz at a band and fine code.

    The fine gain is fine_gain at mid-code and changes linearly by fine_bend of itself over the 1024 codes, as
    in the logic bench's plant. fine_carry, when given, is the step in codes that the DAC adds at each
    multiple of 128, where its binary groups take over from its ladder. fine_carries, when given, holds
    (code, step) pairs, each the step in codes that the DAC adds from that code up, as the DAC's own carries
    were measured; the code is then taken as the DAC gives it, as in the plant.
    """
    base = parameters["band_hz"][band]
    gain = parameters["fine_gain"]
    bend = parameters.get("fine_bend", 0.0)
    carry = parameters.get("fine_carry", 0.0)
    fine = np.asarray(fine, dtype=float)
    groups = np.floor(fine / CARRY_CODES) - MID_CODE // CARRY_CODES
    fine = dac_code(fine, parameters.get("fine_carries", ()))
    offset = fine - MID_CODE
    return base * (1 + gain * (offset + bend * offset**2 / (2 * (FINE_TOP + 1)) + carry * groups))


def fine_gain_hz(parameters, band, fine):
    """Slope of the tuning curve in Hz a fine code."""
    base = parameters["band_hz"][band]
    offset = float(fine) - MID_CODE
    return base * parameters["fine_gain"] * (1 + parameters.get("fine_bend", 0.0) * offset / (FINE_TOP + 1))


def drift(parameters, band, fine, ratio):
    """G: TDC steps a reference cycle for one fine code, at a band, code and ratio."""
    target = (16 + ratio) * parameters["ref_hz"]
    return fine_gain_hz(parameters, band, fine) / target / parameters["ref_hz"] / parameters["tdc_step_s"]


def lock_code(parameters, band, ratio):
    """Fine code, not rounded, at which a band reaches 16 + ratio times the reference."""
    target = (16 + ratio) * parameters["ref_hz"]
    codes = np.arange(FINE_TOP + 1)
    values = dco_frequency(parameters, band, codes)
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"band {band} does not rise with every fine code")
    if not values[0] <= target <= values[-1]:
        raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return float(np.interp(target, values, codes))


def tdc_code(parameters, error):
    """Count of ones for a phase error in seconds, less mid-scale.

    With tdc_thresholds_s, the phase error above which each tap reads one, the count is that of the
    thresholds below the error. Without them the taps are evenly spaced by tdc_step_s about tdc_offset_s.
    """
    taps = parameters.get("tdc_taps", 64)
    thresholds = parameters.get("tdc_thresholds_s")
    if thresholds is not None:
        thresholds = np.asarray(thresholds, dtype=float)
        if thresholds.shape != (taps,) or not np.all(np.isfinite(thresholds)):
            raise ModelError(f"tdc_thresholds_s must hold {taps} finite thresholds")
        return int(np.count_nonzero(thresholds < error)) - taps // 2
    steps = np.floor((error - parameters["tdc_offset_s"]) / parameters["tdc_step_s"] + 0.5)
    return int(np.clip(taps // 2 + steps, 0, taps)) - taps // 2


# linear loop

def open_loop(frequencies, kp_normalised, ki_normalised, ref_hz, scale=1.0):
    """L = s G C(z) z^-2 / (z - 1) with C(z) = Kp + Ki z / (z - 1), on the unit circle.

    scale is the true G over the G that normalisation measured. The z - 1 of the phase integrator holds the
    fine code for a whole cycle, which adds half a cycle to the two of latency.
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / ref_hz)
    control = kp_normalised + ki_normalised * z / (z - 1)
    return scale * control * z**-LATENCY / (z - 1)


def frequency_grid(ref_hz, points=20000):
    return np.geomspace(ref_hz * 1e-5, ref_hz / 2, points)


def checked_response(frequencies, open_loop_values):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(open_loop_values, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != values.shape or frequencies.size < 10:
        raise ModelError(f"a response needs ten or more frequencies and as many values, not {frequencies.shape} "
                         f"and {values.shape}")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise ModelError("a frequency or a loop value is not finite")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ModelError("the frequencies must be positive and rise")
    return frequencies, values


def bandwidth(frequencies, open_loop_values):
    """Closed-loop -3 dB frequency of the phase transfer L / (1 + L), from its low-frequency gain."""
    frequencies, values = checked_response(frequencies, open_loop_values)
    closed = np.abs(values / (1 + values))
    if abs(closed[0] - 1) > 0.05:
        raise ModelError(f"the closed loop passes {closed[0]:.3f} at {frequencies[0]:.4g} Hz, not about 1")
    below = np.nonzero(closed < closed[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the closed loop does not fall 3 dB inside the frequencies given")
    k = below[0]
    level = 20 * np.log10(closed[k - 1:k + 1] / closed[0])
    return float(np.exp(np.interp(-10 * np.log10(2), level[::-1], np.log(frequencies[k - 1:k + 1])[::-1])))


def crossover(frequencies, open_loop_values):
    """Frequency at which |L| first falls through 1, and the phase margin there in degrees."""
    frequencies, values = checked_response(frequencies, open_loop_values)
    magnitude = np.abs(values)
    if magnitude[0] <= 1:
        raise ModelError("the open loop is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ModelError("the open loop does not cross unity inside the frequencies given")
    k = below[0]
    log_magnitude = np.log(magnitude[k - 1:k + 1])
    log_frequency = np.log(frequencies[k - 1:k + 1])
    found = float(np.exp(np.interp(0.0, log_magnitude[::-1], log_frequency[::-1])))
    phase = np.unwrap(np.angle(values[:k + 1]))
    at = float(np.interp(np.log(found), np.log(frequencies[:k + 1]), phase))
    return found, float(180 + np.degrees(at))


def worst_in_window(values, low, high):
    """The value with the least room to either side of a window; one outside it has negative room."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise ModelError(f"no finite values to judge: {values!r}")
    if not low < high:
        raise ModelError(f"window {low} to {high} is empty")
    room = np.minimum(values - low, high - values)
    return float(values[np.argmin(room)])


def least(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise ModelError(f"no finite values to judge: {values!r}")
    return float(values.min())


def loop_figures(kp_normalised, ki_normalised, ref_hz, errors=NORMALISATION_ERRORS):
    """Bandwidth, crossover and margin of the normal gear, and the margin of the high gear, at each error."""
    grid = frequency_grid(ref_hz)
    rows = []
    for scale in errors:
        normal = open_loop(grid, kp_normalised, ki_normalised, ref_hz, scale)
        high = open_loop(grid, HIGH_GEAR_KP * kp_normalised, HIGH_GEAR_KI * ki_normalised, ref_hz, scale)
        cross, margin = crossover(grid, normal)
        rows.append({"scale": scale, "bandwidth": bandwidth(grid, normal), "crossover": cross, "margin": margin,
                     "gear_margin": crossover(grid, high)[1]})
    return rows


# time domain

class Filter:
    """Proportional-integral filter on the TDC code, as the logic holds it.

    The integrator keeps the fine code with its fraction, a preset puts it half a code up, so that the
    output rounds, and both the integrator and the code clamp at the ends of the range.
    """

    def __init__(self, kp, ki, preset, high_gear_cycles=HIGH_GEAR_CYCLES):
        self.kp, self.ki = kp, ki
        self.integrator = preset + 0.5
        self.cycle = 0
        self.high_gear_cycles = high_gear_cycles

    def step(self, error_code):
        high = self.cycle < self.high_gear_cycles
        kp = self.kp * (HIGH_GEAR_KP if high else 1)
        ki = self.ki * (HIGH_GEAR_KI if high else 1)
        self.cycle += 1
        self.integrator = min(max(self.integrator + ki * error_code, 0.0), FINE_TOP + 1.0)
        return int(min(max(np.floor(self.integrator + kp * error_code), 0), FINE_TOP))


def filter_gains(parameters, gains, band, fine, ratio):
    """Kp and Ki in fine codes a TDC step, from the normalised gains and the G that normalisation found."""
    measured = drift(parameters, band, fine, ratio) / gains.get("normalisation_error", 1.0)
    return gains["kp_normalised"] / measured, gains["ki_normalised"] / measured


def loop_filter(parameters, gains, band, ratio, preset):
    """The filter with the gains that normalisation gives at the band's lock code, preset to a code."""
    centre = lock_code(parameters, band, ratio)
    kp, ki = filter_gains(parameters, gains, band, centre, ratio)
    return Filter(kp, ki, preset, gains.get("high_gear_cycles", HIGH_GEAR_CYCLES))


def simulate(parameters, gains, start_error_s, start_fine_offset, cycles, ratio=0, band=None, noise=None,
             seed=1, lead_codes=()):
    """Per-cycle loop from a phase and code error, with the DCO phase noise of noise when given.

    lead_codes are TDC codes (ones less mid-scale) that the filter takes before the loop closes, with
    no phase of the model's own, so that the filter and the codes in flight start where another loop left
    them after the same codes. The first error is then start_error_s.

    Returns the true phase error at each reference edge in seconds (div edge less the ideal reference edge)
    and the fine code applied in each cycle.
    """
    if cycles < 1:
        raise ModelError(f"a run needs one or more cycles, not {cycles}")
    ref_hz = parameters["ref_hz"]
    divide = 16 + ratio
    if band is None:
        band = lock_band(parameters, ratio)
    preset = int(round(lock_code(parameters, band, ratio) + start_fine_offset))
    filter_state = loop_filter(parameters, gains, band, ratio, preset)

    # Draw the noise of every cycle up front from the seeded generator
    increments, reference = np.zeros(cycles), np.zeros(cycles)
    if noise is not None:
        generator = np.random.default_rng(seed)
        increments = dco_increments(generator, cycles, ref_hz, noise.get("dco_jitter_s", 0.0),
                                    noise.get("dco_flicker_corner_hz", 0.0), noise.get("dco_excess"))
        reference = generator.normal(0.0, noise.get("ref_jitter_s", 0.0), cycles)

    errors = np.zeros(cycles)
    applied = np.full(cycles, preset)
    pending = [preset] * LATENCY
    for code in lead_codes:
        pending = pending[1:] + [filter_state.step(int(code))]
    error = start_error_s
    for k in range(cycles):
        errors[k] = error
        applied[k] = pending[0]
        code = tdc_code(parameters, error - reference[k])
        pending = pending[1:] + [filter_state.step(code)]
        period = divide / dco_frequency(parameters, band, applied[k])
        error += period - 1 / ref_hz + increments[k]
    return errors, applied


def lock_band(parameters, ratio):
    """Band that reaches the ratio's target with the code nearest to mid-scale."""
    best = None
    for band in range(len(parameters["band_hz"])):
        try:
            code = lock_code(parameters, band, ratio)
        except ModelError:
            continue
        if best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE):
            best = (band, code)
    if best is None:
        raise ModelError(f"no band reaches ratio {ratio}")
    return best[0]


def phase_step(parameters, gains, start_error_s, start_fine_offset, cycles, ratio=0):
    """Phase error in seconds at each reference edge after a phase and code step, with no noise.

    parameters is the plant dict of blocks.measure, gains holds kp_normalised and ki_normalised (Kp G and
    Ki G) and may hold high_gear_cycles (32 unless given) and normalisation_error (true G over the G that
    normalisation found, as open_loop's scale, 1 unless given). The loop starts in tracking at the code nearest mid-scale that reaches the ratio's
    target, offset by start_fine_offset, and the first error is start_error_s.
    """
    return simulate(parameters, gains, start_error_s, start_fine_offset, cycles, ratio)[0]


# noise

def dco_increments(generator, cycles, ref_hz, white_s, flicker_corner_hz=0.0, excess=None):
    """DCO timing increments a reference cycle: white with rms white_s, shaped at low frequencies.

    The white sequence is shaped by sqrt(1 + corner / f + excess(f)), so the increments' spectrum is white_s^2
    times that. excess is (frequencies, ratio to white), interpolated in log frequency and held at its ends.
    """
    white = generator.normal(0.0, 1.0, cycles)
    if flicker_corner_hz <= 0 and excess is None:
        return white_s * white
    frequencies = np.fft.rfftfreq(cycles, 1 / ref_hz)
    shaping = np.zeros_like(frequencies)
    above = frequencies[1:]
    power = 1 + flicker_corner_hz / above
    if excess is not None:
        points, ratio = (np.asarray(value, dtype=float) for value in excess)
        if points.ndim != 1 or points.shape != ratio.shape or np.any(np.diff(points) <= 0) or np.any(ratio < 0):
            raise ModelError("the excess noise must be rising frequencies with ratios of zero or more")
        power = power + np.interp(np.log(above), np.log(points), ratio)
    shaping[1:] = np.sqrt(power)
    return white_s * np.fft.irfft(np.fft.rfft(white) * shaping, cycles)


def integrated_jitter(errors, ref_hz, low=10e3, high=75e6):
    """Rms of a phase record sampled once a reference cycle, integrated from low to high in Hz.

    The record is detrended and Hann-windowed; its bins from low up to high, the Nyquist frequency at
    most, are summed.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelError("the phase record is not a finite list")
    if errors.size < ref_hz / low:
        raise ModelError(f"{errors.size} cycles do not resolve {low:.3g} Hz; the record needs "
                         f"{int(np.ceil(ref_hz / low))}")
    if not 0 < low < high <= ref_hz / 2:
        raise ModelError(f"band {low:.3g} to {high:.3g} Hz does not fit below {ref_hz / 2:.3g} Hz")
    detrended = errors - np.polyval(np.polyfit(np.arange(errors.size), errors, 1), np.arange(errors.size))
    window = np.hanning(errors.size)
    spectrum = np.abs(np.fft.rfft(detrended * window)) ** 2
    frequencies = np.fft.rfftfreq(errors.size, 1 / ref_hz)
    # One-sided power of each bin, so that the sum over all bins is the variance
    power = spectrum * 2 / np.sum(window**2) / errors.size
    power[0] /= 2
    if errors.size % 2 == 0:
        power[-1] /= 2
    inside = (frequencies >= low) & (frequencies <= high)
    return float(np.sqrt(np.sum(power[inside])))


def phase_noise(errors, ref_hz, segments=8):
    """One-sided phase noise spectrum of a phase record in s^2/Hz, by Welch averaging of Hann segments."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 64 * segments or not np.all(np.isfinite(errors)):
        raise ModelError(f"a phase record of {errors.size} cycles is too short or not finite")
    length = errors.size // segments
    window = np.hanning(length)
    total = np.zeros(length // 2 + 1)
    for k in range(2 * segments - 1):
        piece = errors[k * length // 2:k * length // 2 + length]
        if piece.size < length:
            break
        piece = piece - piece.mean()
        total += np.abs(np.fft.rfft(piece * window)) ** 2
        count = k + 1
    density = 2 * total / count / (ref_hz * np.sum(window**2))
    return np.fft.rfftfreq(length, 1 / ref_hz), density
