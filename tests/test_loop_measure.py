"""Tests of the loop measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loopmeasure import error_ratio, phase_errors, settled_error, supply_power  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 150e6


def test_phase_errors_late_and_early():
    print("pairing reference edges with late and early div edges")
    ref = 2e-9 + PERIOD * np.arange(6)
    offsets = np.array([80e-12, 40e-12, -30e-12, -120e-12, 10e-12, 250e-12])
    errors = phase_errors(ref, ref + offsets, PERIOD)
    assert errors == pytest.approx(offsets, abs=1e-15)


def test_phase_errors_take_the_nearest_div_edge():
    print("a div edge one period away must not be taken")
    ref = PERIOD * np.arange(1, 4)
    div = np.sort(np.concatenate([ref - 50e-12, ref + PERIOD * 0.7]))
    assert phase_errors(ref, div, PERIOD) == pytest.approx([-50e-12] * 3, abs=1e-15)


def test_phase_errors_stop_at_a_missing_div_edge():
    print("the record ends where the div clock stops")
    ref = PERIOD * np.arange(1, 7)
    div = ref[:3] + 20e-12
    assert phase_errors(ref, div, PERIOD).size == 3


@pytest.mark.parametrize("ref, div, period", [
    ([], [1e-9], PERIOD),
    ([1e-9], [], PERIOD),
    ([1e-9, 8e-9], [1e-9, 8e-9], 0.0),
    ([8e-9, 1e-9], [1e-9, 8e-9], PERIOD),
    ([1e-9], [1e-9 + 0.6 * PERIOD], PERIOD),
])
def test_phase_errors_refuse_bad_input(ref, div, period):
    print(f"refusing {ref} against {div}")
    with pytest.raises(MeasureError):
        phase_errors(ref, div, period)


def test_settled_error_uses_the_last_window():
    print("mean of the last 16 cycles only")
    errors = np.concatenate([np.full(30, 400e-12), np.full(8, 10e-12), np.full(8, 30e-12)])
    assert settled_error(errors) == pytest.approx(20e-12)
    assert settled_error(errors, window=8) == pytest.approx(30e-12)


def test_settled_error_takes_magnitudes():
    print("a swing either side of zero is not settled")
    swing = np.tile([150e-12, -150e-12], 8)
    assert settled_error(swing) == pytest.approx(150e-12)
    assert settled_error(-swing) == pytest.approx(150e-12)
    assert settled_error(np.full(16, -40e-12)) == pytest.approx(40e-12)


@pytest.mark.parametrize("errors", [np.ones(15) * 1e-12, np.array([np.nan] * 16)])
def test_settled_error_refuses_short_or_garbled_records(errors):
    print(f"refusing a record of {errors.size} errors")
    with pytest.raises(MeasureError):
        settled_error(errors)


def test_error_ratio_compares_sizes():
    print("error ratio after ten cycles, corrected and wrongly corrected")
    corrected = np.linspace(80e-12, 20e-12, 11)
    assert error_ratio(corrected, 10) == pytest.approx(0.25)
    overshoot = np.concatenate([[80e-12], np.zeros(9), [-40e-12]])
    assert error_ratio(overshoot, 10) == pytest.approx(0.5)
    assert error_ratio(-overshoot, 10) == pytest.approx(0.5)
    growing = np.linspace(80e-12, 160e-12, 11)
    assert error_ratio(growing, 10) == pytest.approx(2.0)


@pytest.mark.parametrize("errors", [np.full(10, 80e-12), np.zeros(11)])
def test_error_ratio_refuses_short_or_zero_start(errors):
    print(f"refusing a ratio from {errors.size} errors")
    with pytest.raises(MeasureError):
        error_ratio(errors, 10)


def test_supply_power_of_two_rails():
    print("average power from source currents, both rails in both orders")
    t = np.linspace(0, 10e-9, 101)
    vcc = (2.5, np.full(t.size, -10e-3))
    vdd = (1.2, -5e-3 * (1 + np.sin(2 * np.pi * t / 10e-9)))
    assert supply_power(t, [vcc, vdd]) == pytest.approx(31e-3, rel=1e-3)
    assert supply_power(t, [vdd, vcc]) == pytest.approx(31e-3, rel=1e-3)
    assert supply_power(t, [(2.5, np.full(t.size, 4e-3))]) == pytest.approx(-10e-3)


@pytest.mark.parametrize("time, rails", [
    (np.linspace(0, 1e-9, 11), []),
    (np.linspace(0, 1e-9, 11), [(1.2, np.ones(10))]),
    (np.linspace(0, 1e-9, 11), [(1.2, np.full(11, np.nan))]),
])
def test_supply_power_refuses_bad_input(time, rails):
    print("refusing a missing or garbled rail")
    with pytest.raises(MeasureError):
        supply_power(time, rails)
