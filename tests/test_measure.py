"""Waveform measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(frequency, duty, cycles, points=400, delay=0.0):
    t = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 1.0, 0.0)


def sine(frequency, cycles, points=200):
    t = np.linspace(0.0, cycles / frequency, cycles * points + 1)
    return t, np.sin(2 * np.pi * frequency * t)


def test_crossings_interpolate_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])
    assert measure.crossings(t, v, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25])


def test_frequency_of_sine():
    t, v = sine(2.4e9, 20)
    assert measure.frequency(t, v, 0.0) == pytest.approx(2.4e9, rel=1e-4)
    assert measure.frequency(t, v, 0.0, skip=5) == pytest.approx(2.4e9, rel=1e-4)


def test_duty_tells_high_from_low():
    t, v = square(1e9, 0.3, 12)
    assert measure.duty(t, v, 0.5) == pytest.approx(0.3, abs=0.005)
    assert measure.duty(t, 1.0 - v, 0.5) == pytest.approx(0.7, abs=0.005)


def test_duty_of_a_shifted_sine():
    print("a sine lifted by 0.1 of its amplitude is high for 0.5 + asin(0.1) / pi of each period")
    t, v = sine(2.85e9, 12, points=400)
    share = 0.5 + np.arcsin(0.1) / np.pi
    assert measure.duty(t, v + 0.1, 0.0) == pytest.approx(share, abs=2e-4)
    assert measure.duty(t, v - 0.1, 0.0) == pytest.approx(1 - share, abs=2e-4)
    assert measure.duty(t, -v - 0.1, 0.0) == pytest.approx(1 - share, abs=2e-4)


def test_duty_rejects_a_glitch():
    t = np.linspace(0, 4, 401)
    v = np.where((t % 2 < 0.4) | ((t % 2 > 0.6) & (t % 2 < 0.8)), 1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.duty(t, v, 0.5)


def test_cycle_counts_find_a_swallowed_cycle():
    fast = np.arange(0, 100) * 1.0
    slow = np.array([0.5, 16.5, 33.5, 49.5])
    assert list(measure.cycle_counts(fast, slow)) == [16, 17, 16]
    assert measure.count_errors(measure.cycle_counts(fast, slow), 16) == 1
    assert measure.count_errors(measure.cycle_counts(fast, slow), 17) == 2


def test_cycle_counts_need_input_around_output():
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(np.arange(10, 20) * 1.0, np.array([5.0, 15.0]))


def test_count_errors_take_one_count_or_one_per_period():
    counts = [16, 17, 18, 19]
    assert measure.count_errors(counts, [16, 17, 18, 19]) == 0
    assert measure.count_errors(counts, [19, 18, 17, 16]) == 4
    assert measure.count_errors(counts, 17) == 3
    print("a list of expected counts of another length is refused")
    with pytest.raises(measure.MeasureError):
        measure.count_errors(counts, [16, 17, 18])


def test_events_per_period_count_half_open_periods():
    edges = [0.0, 10.0, 20.0, 30.0]
    print("an event on an edge belongs to the period that it opens")
    assert list(measure.events_per_period([10.0, 12.0, 25.0, 27.0, 29.0], edges)) == [0, 2, 3]
    assert list(measure.events_per_period([29.0, 25.0, 12.0], edges)) == [0, 1, 2]
    assert list(measure.events_per_period([], edges)) == [0, 0, 0]


def test_high_marks_levels_at_and_above():
    assert list(measure.high([0, 1, 2], [0.0, 0.6, 1.2], 0.6)) == [False, True, True]


def test_average_of_a_ramp():
    t = np.linspace(0, 2, 21)
    assert measure.average(t, 3 * t) == pytest.approx(3.0)


def test_vce_max_picks_the_worst_in_either_order():
    table = {"v(a)": np.array([2.0, 2.5]), "v(b)": np.array([1.0, 0.9]), "v(c)": np.array([2.4, 2.3])}
    devices = [("x1", "a", "b"), ("x2", "c", "0")]
    assert measure.vce_max(table, devices) == (pytest.approx(2.4), "x2")
    assert measure.vce_max(table, devices[::-1]) == (pytest.approx(2.4), "x2")
    table["v(c)"] = np.array([1.0, 1.1])
    assert measure.vce_max(table, devices) == (pytest.approx(1.6), "x1")


def test_vce_sign_is_collector_minus_emitter():
    table = {"v(c)": np.array([1.0]), "v(e)": np.array([0.2])}
    assert measure.vce_max(table, [("q", "c", "e")])[0] == pytest.approx(0.8)
    assert measure.vce_max(table, [("q", "e", "c")])[0] == pytest.approx(-0.8)


@pytest.mark.parametrize("call", [
    lambda: measure.crossings([0, 1], [0, 1, 2], 0.5),
    lambda: measure.crossings([0], [0], 0.5),
    lambda: measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5),
    lambda: measure.crossings([0, 2, 1], [0, 1, 0], 0.5),
    lambda: measure.crossings([0, 1], [0, 1], 0.5, "up"),
    lambda: measure.frequency([0, 1, 2], [0, 1, 0], 0.5),
    lambda: measure.periods([1.0]),
    lambda: measure.count_errors([], 16),
    lambda: measure.events_per_period([1.0], [0.0]),
    lambda: measure.events_per_period([1.0], [0.0, 2.0, 1.0]),
    lambda: measure.events_per_period([np.nan], [0.0, 2.0]),
    lambda: measure.high([0, 1], [0.0], 0.5),
    lambda: measure.vce_max({}, [("q", "c", "e")]),
    lambda: measure.vce_max({"v(c)": np.array([1.0])}, []),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(measure.MeasureError):
        call()
