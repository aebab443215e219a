"""Tests of the DCO noise estimate"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

PERIOD = 400e-12
CHARGE = 1e-15


def kicked_edges(sensitivity, kicks=20, spacing=2.05):
    """Edges of an undisturbed ring and of a copy whose edges after each kick move by h(phase) q."""
    undisturbed = 1e-9 + PERIOD * np.arange(60)
    times = 2e-9 + spacing * PERIOD * np.arange(kicks)
    kicked = undisturbed.copy()
    for time in times:
        phase = ((time - 1e-9) / PERIOD) % 1.0
        kicked[undisturbed > time] += sensitivity(phase) * CHARGE
    return kicked, undisturbed, times


def test_sensitivity_recovered_at_every_phase():
    print("a sensitivity of 500 + 300 sin(2 pi phase) s/C is read back kick by kick")
    shape = lambda phase: 500 + 300 * np.sin(2 * np.pi * phase)  # noqa: E731
    kicked, undisturbed, times = kicked_edges(shape)
    phases, sensitivity, period = noise.impulse_sensitivity(kicked, undisturbed, times, CHARGE)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert phases.size == 20 and np.all(np.diff(phases) > 0)
    assert phases.max() - phases.min() > 0.9
    assert sensitivity == pytest.approx(shape(phases), rel=1e-6)


def test_negative_sensitivity_keeps_its_sign():
    kicked, undisturbed, times = kicked_edges(lambda phase: -400.0)
    _, sensitivity, _ = noise.impulse_sensitivity(kicked, undisturbed, times, CHARGE)
    assert sensitivity == pytest.approx(np.full(20, -400.0), rel=1e-6)


def garbled_sensitivity_inputs():
    kicked, undisturbed, times = kicked_edges(lambda phase: 500.0)
    nan = kicked.copy()
    nan[10] = np.nan
    far = kicked.copy()
    far[30:] += PERIOD / 2
    return [
        (kicked[:-1], undisturbed, times, CHARGE),
        (nan, undisturbed, times, CHARGE),
        (kicked, undisturbed, times[::-1], CHARGE),
        (kicked, undisturbed, times, -CHARGE),
        (far, undisturbed, times, CHARGE),
        (kicked, undisturbed, np.array([2e-9, 2.1e-9]), CHARGE),
        (kicked, undisturbed, np.array([0.5e-9]), CHARGE),
    ]


@pytest.mark.parametrize("arguments", garbled_sensitivity_inputs())
def test_garbled_sensitivity_inputs_fail(arguments):
    print("unpaired, unordered or missing edges and kicks must fail")
    with pytest.raises(NoiseError):
        noise.impulse_sensitivity(*arguments)


def test_current_noise_from_voltage_and_impedance():
    print("10 nV/rtHz across 1 kohm is 1e-22 A^2/Hz")
    found = noise.current_noise([1e-8, 2e-8], [1000 + 0j, 600 + 800j])
    assert found == pytest.approx([1e-22, 4e-22], rel=1e-9)


@pytest.mark.parametrize("voltage, impedance", [([1e-8], [1000]), ([1e-8, 1e-8], [1000, 0]),
                                                ([1e-8, np.nan], [1000, 1000]), ([1e-8, 1e-8], [1000])])
def test_garbled_current_noise_fails(voltage, impedance):
    with pytest.raises(NoiseError):
        noise.current_noise(voltage, impedance)


FREQUENCIES = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])


def test_white_noise_through_constant_sensitivity():
    print("white noise W through h: the rate is 3 W h^2 and no excess")
    phases = np.linspace(0, 0.95, 20)
    spectra = np.full((2, FREQUENCIES.size), 4e-22)
    white, excess = noise.rate_spectrum(phases, np.full(20, 500.0), np.zeros(20), [-0.3, 0.3], FREQUENCIES, spectra)
    assert white == pytest.approx(3 * 4e-22 * 500.0**2, rel=1e-9)
    assert np.all(excess == 0)


def test_noise_follows_the_bias_point_of_each_phase():
    print("half the cycle at a level with four times the noise gives the mean of the two")
    phases = np.linspace(0, 0.95, 20)
    spectra = np.array([np.full(FREQUENCIES.size, 1e-22), np.full(FREQUENCIES.size, 4e-22)])
    levels = np.where(phases < 0.5, -0.3, 0.3)
    white, _ = noise.rate_spectrum(phases, np.full(20, 500.0), levels, [-0.3, 0.3], FREQUENCIES, spectra)
    assert white == pytest.approx(3 * 2.5e-22 * 500.0**2, rel=1e-9)


def test_flicker_is_upconverted_by_the_mean_sensitivity():
    print("flicker under a sensitivity of zero mean is not upconverted, under a mean of 200 it is, by 9 h^2")
    phases = np.linspace(0, 0.95, 20)
    flicker = 1e-22 * (1 + 1e6 / FREQUENCIES)
    spectra = np.array([flicker, flicker])
    balanced = 500 * np.sin(2 * np.pi * phases)
    _, excess = noise.rate_spectrum(phases, balanced, np.zeros(20), [-0.3, 0.3], FREQUENCIES, spectra)
    assert excess == pytest.approx(np.zeros(FREQUENCIES.size), abs=1e-30)
    _, excess = noise.rate_spectrum(phases, balanced + 200, np.zeros(20), [-0.3, 0.3], FREQUENCIES, spectra)
    expected = 9 * 200.0**2 * (flicker - flicker[-1])
    assert excess == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("change", ["short", "levels", "spectrum", "nan"])
def test_garbled_rate_inputs_fail(change):
    phases, sensitivity, levels = np.linspace(0, 0.95, 20), np.full(20, 500.0), np.zeros(20)
    bias, spectra = [-0.3, 0.3], np.full((2, FREQUENCIES.size), 1e-22)
    if change == "short":
        phases, sensitivity, levels = phases[:5], sensitivity[:5], levels[:5]
    elif change == "levels":
        bias = [0.3, -0.3]
    elif change == "spectrum":
        spectra = spectra[:, :-1]
    else:
        spectra[1, 2] = np.nan
    with pytest.raises(NoiseError):
        noise.rate_spectrum(phases, sensitivity, levels, bias, FREQUENCIES, spectra)


def test_per_cycle_white_increment():
    print("a white rate of 3e-24 /Hz gives sqrt(3e-24 / 300 MHz) a 150 MHz cycle")
    found = noise.per_cycle(3e-24, np.zeros(FREQUENCIES.size), FREQUENCIES, 150e6)
    assert found["dco_jitter_s"] == pytest.approx(math.sqrt(3e-24 / 3e8), rel=1e-9)
    generator = np.random.default_rng(3)
    increments = loop.dco_increments(generator, 50000, 150e6, found["dco_jitter_s"], 0.0, found["dco_excess"])
    assert np.std(increments) == pytest.approx(found["dco_jitter_s"], rel=0.03)


def test_excess_shapes_the_increments():
    print("an excess of 99 times white at 1 kHz to 10 kHz raises those bins tenfold")
    excess = (np.array([1e3, 1e4, 2e4, 1e9]), np.array([99.0, 99.0, 0.0, 0.0]))
    white = loop.dco_increments(np.random.default_rng(4), 30000, 150e6, 1e-13)
    shaped = loop.dco_increments(np.random.default_rng(4), 30000, 150e6, 1e-13, 0.0, excess)
    frequencies = np.fft.rfftfreq(30000, 1 / 150e6)
    ratio = np.abs(np.fft.rfft(shaped)) / np.abs(np.fft.rfft(white))
    assert ratio[(frequencies > 0) & (frequencies <= 1e4)] == pytest.approx(10.0, rel=1e-6)
    assert ratio[frequencies > 2e4] == pytest.approx(1.0, rel=1e-6)


def test_per_cycle_rejects_no_white_noise():
    with pytest.raises(NoiseError):
        noise.per_cycle(0.0, np.zeros(3), FREQUENCIES[:3], 150e6)


def test_clustered_phases_do_not_bias_the_mean():
    print("a sine sampled densely on its rising half still averages to zero")
    phases = np.sort(np.concatenate([np.linspace(0.0, 0.45, 15), np.linspace(0.5, 0.95, 5)]))
    weights = noise.cycle_weights(phases)
    assert weights.sum() == pytest.approx(1.0)
    assert np.sum(weights * np.sin(2 * np.pi * phases)) == pytest.approx(0.0, abs=0.02)
    assert abs(np.mean(np.sin(2 * np.pi * phases))) > 0.1


@pytest.mark.parametrize("phases", [[0.5], [0.4, 0.2], [-0.1, 0.5], [0.2, 1.0]])
def test_garbled_phases_fail(phases):
    with pytest.raises(NoiseError):
        noise.cycle_weights(phases)


def test_debounce_drops_a_glitch_half_a_period_late():
    print("a rising crossing half a period after an edge is dropped, the edges on either side are kept")
    edges = 1e-9 + PERIOD * np.arange(10)
    glitched = np.sort(np.append(edges, edges[4] + PERIOD / 2))
    assert noise.debounced(glitched) == pytest.approx(edges, abs=0)
    assert noise.debounced(edges) == pytest.approx(edges, abs=0)


@pytest.mark.parametrize("edges", [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, np.nan, 3e-9, 4e-9]])
def test_debounce_of_garbled_edges_fails(edges):
    with pytest.raises(NoiseError):
        noise.debounced(edges)
