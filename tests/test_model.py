"""Tests of the z-domain loop model"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402
from model.loop import ModelError  # noqa: E402

REF_HZ = 150e6
REF_PERIOD = 1 / REF_HZ


def plant(step=10e-12, lock_fraction=0.0, fine_gain=1e-4):
    """Plant whose band 8 reaches 2.4 GHz at fine code 512 plus lock_fraction."""
    band_hz = [2.4e9 * (1 + 0.05 * (band - 8)) * (1 - lock_fraction * fine_gain) for band in range(16)]
    return {"ref_hz": REF_HZ, "band_hz": band_hz, "fine_gain": fine_gain, "fine_bend": 0.0, "tdc_step_s": step,
            "tdc_offset_s": 0.0, "tdc_taps": 64}


GAINS = {"kp_normalised": 0.113, "ki_normalised": 0.0034}


# bandwidth and margin

def delayed_integrator(crossover_hz, delay_s):
    frequencies = np.geomspace(1e4, 75e6, 20000)
    return frequencies, crossover_hz / (1j * frequencies) * np.exp(-2j * np.pi * frequencies * delay_s)


def test_bandwidth_above_crossover():
    print("a delayed integrator whose -3 dB frequency lies 1.8 times above its crossover")
    # |1 + 1/L|^2 = 2 at x = f / fc = 1.8 when sin(1.8 a) = (1.8^2 - 1) / (2 * 1.8), a = 2 pi fc delay
    crossover_hz = 2.7e6
    a = math.asin((1.8**2 - 1) / (2 * 1.8)) / 1.8
    frequencies, values = delayed_integrator(crossover_hz, a / (2 * math.pi * crossover_hz))
    assert loop.bandwidth(frequencies, values) == pytest.approx(1.8 * crossover_hz, rel=2e-3)
    found, margin = loop.crossover(frequencies, values)
    assert found == pytest.approx(crossover_hz, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(a), abs=0.05)


def test_margin_of_proportional_loop_by_hand():
    print("K z^-2 / (z - 1) with K = 0.1 crosses at 2 asin(K / 2) with 90 - 2.5 theta of margin")
    frequencies = loop.frequency_grid(REF_HZ)
    values = loop.open_loop(frequencies, 0.1, 0.0, REF_HZ)
    theta = 2 * math.asin(0.05)
    found, margin = loop.crossover(frequencies, values)
    assert found == pytest.approx(theta * REF_HZ / (2 * math.pi), rel=1e-3)
    assert margin == pytest.approx(90 - 2.5 * math.degrees(theta), abs=0.05)


def test_normalisation_error_scales_the_loop():
    print("a loop gain 1.13 times too high crosses over higher and keeps less margin")
    rows = loop.loop_figures(0.113, 0.0034, REF_HZ)
    assert rows[0]["scale"] == 0.87 and rows[1]["scale"] == 1.13
    assert rows[0]["crossover"] < rows[1]["crossover"]
    assert rows[0]["bandwidth"] < rows[1]["bandwidth"]
    assert rows[1]["margin"] < rows[0]["margin"]
    assert rows[1]["gear_margin"] < rows[1]["margin"]


def test_chosen_gains_meet_every_row_with_room():
    print("the normalised gains keep bandwidth and both margins inside their limits at 0.87 and 1.13")
    for row in loop.loop_figures(0.113, 0.0034, REF_HZ):
        assert 4.1e6 < row["bandwidth"] < 5.9e6
        assert row["margin"] > 55
        assert row["gear_margin"] > 47


@pytest.mark.parametrize("frequencies, values", [
    (np.geomspace(1e4, 75e6, 100), np.full(99, 2.0 + 0j)),
    (np.geomspace(1e4, 75e6, 100)[::-1], 1e6 / (1j * np.geomspace(1e4, 75e6, 100))),
    (np.geomspace(1e4, 75e6, 100), np.where(np.arange(100) == 50, np.nan, 1e6 / (1j * np.geomspace(1e4, 75e6, 100)))),
    (np.geomspace(1e4, 75e6, 100), np.full(100, 10.0 + 0j)),
    (np.geomspace(1e4, 75e6, 100), np.full(100, 0.5 + 0j)),
    (np.array([]), np.array([])),
])
def test_garbled_responses_fail(frequencies, values):
    print("a response of wrong shape, order or values, or with no crossing, must fail")
    with pytest.raises(ModelError):
        loop.bandwidth(frequencies, values)
    with pytest.raises(ModelError):
        loop.crossover(frequencies, values)


@pytest.mark.parametrize("values, expected", [([4.1, 5.8], 4.1), ([5.8, 4.1], 4.1), ([5.95, 4.3], 5.95),
                                              ([4.3, 5.95], 5.95), ([3.5, 5.0], 3.5), ([5.0, 6.4], 6.4)])
def test_worst_in_window_both_orders(values, expected):
    print(f"worst of {values} in 4 to 6")
    assert loop.worst_in_window(values, 4, 6) == expected


@pytest.mark.parametrize("values", [[47.0, 52.0], [52.0, 47.0]])
def test_least_both_orders(values):
    print(f"least of {values}")
    assert loop.least(values) == 47.0


@pytest.mark.parametrize("values", [[], [np.nan, 50.0], [[50.0, 48.0]]])
def test_worst_of_garbled_fails(values):
    with pytest.raises(ModelError):
        loop.least(values)
    with pytest.raises(ModelError):
        loop.worst_in_window(values, 4, 6)


# time domain

def test_phase_step_first_cycles_by_hand():
    print("a 30 ps step on a 10 ps TDC, Kp G = 0.1 and Ki G = 0.01, normal gear")
    parameters = plant()
    gains = {"kp_normalised": 0.1, "ki_normalised": 0.01, "high_gear_cycles": 0}
    errors = loop.phase_step(parameters, gains, 30e-12, 0, 6)

    # G = 1e-4 T / step = 0.0667 steps a cycle a code, so Kp = 1.5 and Ki = 0.15 codes a step
    # Edge 0 and 1 read +3: integrator 512.5 + 0.45 = 512.95 and 513.40, codes floor(+ 4.5) = 517 and 517
    # The code of edge 0 is applied from edge 2, so edges 1 and 2 keep the start error
    shift = 16 / (2.4e9 * (1 + 5 * 1e-4)) - REF_PERIOD
    assert errors[:3] == pytest.approx([30e-12] * 3, abs=1e-16)
    assert errors[3] == pytest.approx(30e-12 + shift, abs=1e-16)
    assert errors[4] == pytest.approx(30e-12 + 2 * shift, abs=1e-16)
    assert shift == pytest.approx(-3.332e-12, rel=1e-3)


def test_phase_step_takes_the_right_sign():
    print("a late div edge and an early one are both pulled back to zero")
    for start in (150e-12, -150e-12):
        errors = loop.phase_step(plant(), GAINS, start, 0, 150)
        assert abs(np.mean(errors[-16:])) < 10e-12
        assert np.sign(errors[4]) == np.sign(start)


def test_phase_step_rejects_no_cycles():
    with pytest.raises(ModelError):
        loop.phase_step(plant(), GAINS, 0.0, 0, 0)


# jitter

def test_quantisation_with_small_noise_reports_about_14_ps():
    print("50 ps TDC step and 1 ps of DCO noise a cycle")
    errors, _ = loop.simulate(plant(50e-12, 0.5), GAINS, 0.0, 0, 20000, noise={"dco_jitter_s": 1e-12}, seed=2)
    found = loop.integrated_jitter(errors[2000:], REF_HZ)
    print(f"  {found * 1e12:.2f} ps")
    assert found == pytest.approx(14e-12, rel=0.15)


def test_noiseless_loop_returns_step_over_root_12():
    print("no noise, the lock code between two fine codes: the phase sweeps the zero code")
    errors, codes = loop.simulate(plant(50e-12, 0.5), GAINS, 0.0, 0, 20000, noise={}, seed=2)
    found = loop.integrated_jitter(errors[2000:], REF_HZ)
    print(f"  {found * 1e12:.2f} ps against {50 / math.sqrt(12):.2f} ps")
    assert found == pytest.approx(50e-12 / math.sqrt(12), rel=0.15)
    assert set(codes[2000:]) >= {512, 513}


def test_integrated_jitter_of_a_tone():
    print("a 1 MHz tone of 10 ps counts, a 2 kHz tone does not")
    k = np.arange(30000)
    inside = 10e-12 * np.sin(2 * np.pi * 1e6 * k / REF_HZ)
    outside = 10e-12 * np.sin(2 * np.pi * 2e3 * k / REF_HZ)
    assert loop.integrated_jitter(inside, REF_HZ) == pytest.approx(10e-12 / math.sqrt(2), rel=0.02)
    assert loop.integrated_jitter(outside, REF_HZ) < 1e-12


def test_white_phase_integrates_to_its_share():
    print("white phase of 2 ps rms: 10 kHz to 37.5 MHz holds half its power")
    errors = np.random.default_rng(5).normal(0, 2e-12, 60000)
    assert loop.integrated_jitter(errors, REF_HZ, high=37.5e6) == pytest.approx(2e-12 / math.sqrt(2), rel=0.03)


@pytest.mark.parametrize("errors", [np.zeros(1000), np.concatenate([np.zeros(20000), [np.nan]]),
                                    np.zeros((2, 20000))])
def test_garbled_phase_records_fail(errors):
    print("a record too short for 10 kHz, or not finite, or not flat, must fail")
    with pytest.raises(ModelError):
        loop.integrated_jitter(errors, REF_HZ)


def test_flicker_shapes_the_same_white_sequence():
    print("a 1 MHz flicker corner raises each bin of the increments by sqrt(1 + 1 MHz / f)")
    white = loop.dco_increments(np.random.default_rng(4), 40000, REF_HZ, 1e-13, 0.0)
    flicker = loop.dco_increments(np.random.default_rng(4), 40000, REF_HZ, 1e-13, 1e6)
    assert np.std(white) == pytest.approx(1e-13, rel=0.03)
    frequencies = np.fft.rfftfreq(40000, REF_PERIOD)[1:]
    ratio = np.abs(np.fft.rfft(flicker)[1:]) / np.abs(np.fft.rfft(white)[1:])
    assert ratio == pytest.approx(np.sqrt(1 + 1e6 / frequencies), rel=1e-6)


def test_filter_high_gear_then_normal_by_hand():
    print("Kp 1 and Ki 0.1 with one high-gear cycle: 1.5 Kp and 2.25 Ki first")
    loop_filter = loop.Filter(1.0, 0.1, 500, high_gear_cycles=1)
    # 500.5 + 2.25 * 0.1 * 2 = 500.95, floor(500.95 + 1.5 * 2) = 503
    assert loop_filter.step(2) == 503
    # 500.95 + 0.1 * 2 = 501.15, floor(501.15 + 2) = 503
    assert loop_filter.step(2) == 503
    assert loop_filter.integrator == pytest.approx(501.15)
    # -3 pulls the code below the preset: 501.15 - 0.3 = 500.85, floor(500.85 - 3) = 497
    assert loop_filter.step(-3) == 497


def test_filter_clamps_at_the_code_ends():
    loop_filter = loop.Filter(10.0, 1.0, 1020, high_gear_cycles=0)
    assert loop_filter.step(5) == 1023
    loop_filter = loop.Filter(10.0, 1.0, 3, high_gear_cycles=0)
    assert loop_filter.step(-5) == 0
    assert loop_filter.integrator >= 0


def test_normalisation_error_speeds_the_step():
    print("a loop with 1.13 times the normalised gain takes fewer cycles to halve a 100 ps error")
    def halving(scale):
        gains = dict(GAINS, normalisation_error=scale, high_gear_cycles=0)
        errors = loop.phase_step(plant(), gains, 100e-12, 0, 60)
        return int(np.argmax(np.abs(errors) < 50e-12))
    assert halving(1.13) < halving(0.87)


# TDC transfer and lead codes

def test_tdc_counts_uneven_thresholds():
    print("with thresholds the code counts those below the error, less mid-scale")
    thresholds = [-400e-12 + 2e-12 * tap for tap in range(32)] + [20e-12 + 30e-12 * tap for tap in range(32)]
    parameters = plant() | {"tdc_thresholds_s": thresholds}
    assert loop.tdc_code(parameters, 12e-12) == 0
    assert loop.tdc_code(parameters, 112e-12) == 4
    assert loop.tdc_code(parameters, -339e-12) == -1
    assert loop.tdc_code(parameters, -1e-9) == -32 and loop.tdc_code(parameters, 1e-9) == 32
    # Evenly spaced thresholds read as the mean step does
    even = plant() | {"tdc_thresholds_s": [(tap - 31.5) * 10e-12 for tap in range(64)]}
    for error in (-123e-12, -7e-12, 3e-12, 48e-12):
        assert loop.tdc_code(even, error) == loop.tdc_code(plant(), error)


@pytest.mark.parametrize("thresholds", [[0.0] * 40, [float("nan")] * 64])
def test_tdc_refuses_short_or_garbled_thresholds(thresholds):
    print("a threshold list of the wrong length or with a NaN fails")
    with pytest.raises(ModelError):
        loop.tdc_code(plant() | {"tdc_thresholds_s": thresholds}, 0.0)


def test_lead_codes_set_the_filter_and_the_codes_in_flight():
    print("lead codes move the first applied codes by Kp and Ki, and none leave the run as it was")
    parameters = plant()
    gains = GAINS | {"high_gear_cycles": 0}
    plain_errors, plain_codes = loop.simulate(parameters, gains, 0.0, 0, 4)
    errors, codes = loop.simulate(parameters, gains, 0.0, 0, 4, lead_codes=())
    assert np.array_equal(errors, plain_errors) and np.array_equal(codes, plain_codes)
    kp, ki = loop.filter_gains(parameters, gains, 8, 512.0, 0)
    errors, codes = loop.simulate(parameters, gains, 0.0, 0, 3, lead_codes=[10, 0])
    assert codes[0] == math.floor(512.5 + (kp + ki) * 10)
    assert codes[1] == math.floor(512.5 + ki * 10)
    # A higher code runs the DCO faster, so the div edge comes earlier
    assert errors[0] == 0.0 and errors[1] < 0.0
    # A negative lead code moves the codes the other way
    _, codes = loop.simulate(parameters, gains, 0.0, 0, 3, lead_codes=[-10, 0])
    assert codes[0] == math.floor(512.5 - (kp + ki) * 10)


def test_carry_adds_a_step_at_each_multiple_of_128():
    print("a carry of 1.5 codes makes code 512 sit 2.5 codes above 511, and a fold fails the lock code")
    parameters = plant() | {"fine_carry": 1.5}
    step = loop.dco_frequency(parameters, 8, 512) - loop.dco_frequency(parameters, 8, 511)
    plain = loop.dco_frequency(plant(), 8, 512) - loop.dco_frequency(plant(), 8, 511)
    assert step == pytest.approx(2.5 * plain, rel=1e-6)
    inside = loop.dco_frequency(parameters, 8, 520) - loop.dco_frequency(parameters, 8, 519)
    assert inside == pytest.approx(plain, rel=1e-6)
    with pytest.raises(ModelError):
        loop.lock_code(plant() | {"fine_carry": -3.0}, 8, 0)


def test_measured_carries_move_the_model_frequency_as_in_the_plant():
    print("a +1.5 code step at carry 384 moves every code from 384 up by 1.5 codes, less the even share")
    parameters = {"band_hz": [2.4e9] * 16, "fine_gain": 1e-4, "fine_bend": -0.1, "ref_hz": 150e6}
    carried = dict(parameters, fine_carries=[[384, 1.5]])
    scale = 1 - 1.5 / 1023
    assert loop.dco_frequency(carried, 3, 383) == pytest.approx(loop.dco_frequency(parameters, 3, 383 * scale))
    assert loop.dco_frequency(carried, 3, 400) == pytest.approx(loop.dco_frequency(parameters, 3, 400 * scale + 1.5))
    assert loop.dco_frequency(carried, 3, 1023) == pytest.approx(loop.dco_frequency(parameters, 3, 1023))
