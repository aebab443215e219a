"""DCO noise from impulse sensitivity and device noise"""

import numpy as np

RING_CELLS = 3


class NoiseError(ValueError):
    pass


def debounced(edges, share=0.75):
    """Edges less any that follows the last kept edge within share of the median period.

    A kick that lands on a falling crossing can lift the node back over zero for a moment, which reads as a
    rising edge half a period after the true one.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise NoiseError("edges must be a rising list of three or more finite times")
    spacing = share * np.median(np.diff(edges))
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] >= spacing:
            kept.append(edge)
    return np.array(kept)


def impulse_sensitivity(kicked, undisturbed, kicks, charge):
    """Timing shift per coulomb of each kick, and the phase of the cycle at which it landed.

    kicked and undisturbed are the rising edges of the two copies, kicks the kick instants. A kick's shift is
    the copies' edge difference just before the next kick less that just before this one, so each kick is
    judged after its own settling and apart from the others.
    """
    kicked = np.asarray(kicked, dtype=float)
    undisturbed = np.asarray(undisturbed, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicked.ndim != 1 or kicked.shape != undisturbed.shape or kicked.size < 4:
        raise NoiseError(f"the copies have {kicked.shape} and {undisturbed.shape} edges, not equal lists of four "
                         "or more")
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(undisturbed)) and np.all(np.isfinite(kicks))):
        raise NoiseError("an edge or kick time is not finite")
    if np.any(np.diff(undisturbed) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edge and kick times must rise")
    if not charge > 0:
        raise NoiseError(f"a kick of {charge} C is no charge")
    period = float(np.median(np.diff(undisturbed)))
    difference = kicked - undisturbed
    if np.any(np.abs(difference) > period / 4):
        raise NoiseError("the copies' edges are more than a quarter period apart, so they cannot be paired")

    # Take each kick between the last edge before it and the last edge before the next kick
    bounds = np.append(kicks, undisturbed[-1] + period / 2)
    phases, shifts = [], []
    for kick, following in zip(kicks, bounds[1:]):
        before = np.searchsorted(undisturbed, kick) - 1
        after = np.searchsorted(undisturbed, following) - 1
        if before < 0 or after <= before:
            raise NoiseError(f"the kick at {kick * 1e9:.4f} ns has no edge before it or none before the next")
        phases.append(((kick - undisturbed[before]) / period) % 1.0)
        shifts.append(difference[after] - difference[before])
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order] / charge, period


def current_noise(output_noise, impedance):
    """Short-circuit output current noise in A^2/Hz, from open-circuit voltage noise and output impedance."""
    output_noise = np.asarray(output_noise, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if output_noise.shape != impedance.shape or output_noise.ndim != 1 or output_noise.size < 2:
        raise NoiseError("noise and impedance must be equal lists")
    if not (np.all(np.isfinite(output_noise)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise NoiseError("a noise or impedance value is not finite or is zero")
    return output_noise**2 / np.abs(impedance) ** 2


def cycle_weights(phases):
    """Trapezoid weights of sorted phases round one cycle, summing to 1, so that clustered kicks do not bias a
    cycle average."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or np.any(np.diff(phases) < 0) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseError("phases must be a rising list of two or more in [0, 1)")
    previous = np.roll(phases, 1)
    previous[0] -= 1
    following = np.roll(phases, -1)
    following[-1] += 1
    return (following - previous) / 2


def rate_spectrum(phases, sensitivity, phase_levels, levels, frequencies, spectra, cells=RING_CELLS):
    """White level and excess spectrum of the DCO's timing rate, one-sided, in 1/Hz.

    spectra[k] is the cell's current noise at bias point levels[k] over frequencies; phase_levels gives the
    bias point at each kick phase. The white level is each spectrum's top frequency, weighted by the squared
    sensitivity and added over the ring's cells. What lies above it at lower frequencies is upconverted by the
    mean sensitivity, and is added in amplitude over the cells, as if the cells shared it.
    """
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    levels = np.asarray(levels, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    phase_levels = np.asarray(phase_levels, dtype=float)
    if phases.shape != sensitivity.shape or phases.shape != phase_levels.shape or phases.size < 8:
        raise NoiseError("sensitivity needs eight or more phases, each with a bias point")
    if spectra.shape != (levels.size, frequencies.size) or levels.size < 2:
        raise NoiseError(f"spectra of shape {spectra.shape} do not match {levels.size} levels and "
                         f"{frequencies.size} frequencies")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("levels and frequencies must rise")
    if not (np.all(np.isfinite(spectra)) and np.all(spectra > 0) and np.all(np.isfinite(sensitivity))):
        raise NoiseError("a spectrum value is not finite and positive, or a sensitivity is not finite")

    # Interpolate each frequency's noise to the bias point of each kick phase
    at_phase = np.array([[np.interp(level, levels, spectra[:, k]) for k in range(frequencies.size)]
                         for level in phase_levels])
    white = at_phase[:, -1]
    excess = np.clip(at_phase - white[:, None], 0.0, None)
    weights = cycle_weights(phases)
    white_rate = cells * np.sum(weights * white * sensitivity**2)
    excess_rate = (cells * np.sum((weights * sensitivity)[:, None] * np.sqrt(excess), axis=0)) ** 2
    return white_rate, excess_rate


def per_cycle(white_rate, excess_rate, frequencies, ref_hz):
    """The loop model's DCO noise: rms white increment a reference cycle, and the excess over white."""
    if not white_rate > 0 or not np.all(np.isfinite(excess_rate)):
        raise NoiseError("the white timing rate must be positive and the excess finite")
    return {"dco_jitter_s": float(np.sqrt(white_rate / (2 * ref_hz))),
            "dco_excess": (np.asarray(frequencies, dtype=float), np.asarray(excess_rate) / white_rate)}
