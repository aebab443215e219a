"""Tests of the loop measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from loopmeasure import (divider_counts, error_ratio, overshoot, overshoot_disagreement, phase_errors,  # noqa: E402
                         settled_errors, settling_disagreement, settling_time, supply_power)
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


def test_settled_errors_take_the_last_window():
    print("mean and largest magnitude over the last 16 cycles only")
    errors = np.concatenate([np.full(30, 400e-12), np.full(8, -10e-12), np.full(8, 30e-12)])
    assert settled_errors(errors) == (pytest.approx(20e-12), pytest.approx(30e-12))
    assert settled_errors(errors[::-1][:16]) == (pytest.approx(20e-12), pytest.approx(30e-12))
    assert settled_errors(errors, window=8) == (pytest.approx(30e-12), pytest.approx(30e-12))


def test_settled_errors_take_magnitudes():
    print("a swing either side of zero is not settled")
    swing = np.tile([150e-12, -150e-12], 8)
    assert settled_errors(swing) == (pytest.approx(150e-12), pytest.approx(150e-12))
    assert settled_errors(-swing) == (pytest.approx(150e-12), pytest.approx(150e-12))
    assert settled_errors(np.full(16, -40e-12)) == (pytest.approx(40e-12), pytest.approx(40e-12))


def test_settled_errors_see_a_late_drift():
    print("a record that settles and then drifts away reads the drift, past the 100 ps of lock_corners")
    late = np.concatenate([np.full(40, 5e-12), np.linspace(20e-12, 200e-12, 16)])
    mean, largest = settled_errors(late)
    assert mean == pytest.approx(110e-12) and largest == pytest.approx(200e-12)
    assert mean > 100e-12


@pytest.mark.parametrize("errors, window", [(np.ones(15) * 1e-12, 16), (np.array([np.nan] * 16), 16),
                                            (np.ones((4, 4)) * 1e-12, 16), (np.ones(20) * 1e-12, 0)])
def test_settled_errors_refuse_short_or_garbled_records(errors, window):
    print(f"refusing a window of {window} in a record of shape {np.shape(errors)}")
    with pytest.raises(MeasureError):
        settled_errors(errors, window)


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


def test_divider_counts_of_a_known_divider():
    print("counting 17 DCO cycles a div period, with one period short")
    rise = 1e-9 + np.arange(200) * 0.4e-9
    fall = rise + 0.2e-9
    div = rise[[3, 20, 37, 53, 70]] + 0.05e-9
    counts, wrong = divider_counts(rise, fall, div, 17)
    assert list(counts) == [17, 17, 16, 17]
    assert wrong == 1
    assert divider_counts(rise, fall, div, 16)[1] == 3


def test_divider_counts_forgive_a_div_edge_on_one_kind_of_edge():
    print("a div edge on a rising DCO edge is counted right on the falling ones")
    rise = 1e-9 + np.arange(200) * 0.4e-9
    fall = rise + 0.2e-9
    div = rise[[3, 20, 37, 54]].copy()
    div[1] += 1e-15
    counts, wrong = divider_counts(rise, fall, div, 17)
    assert list(counts) == [18, 16, 17]
    assert wrong == 0


@pytest.mark.parametrize("div", [np.array([0.5e-9, 8e-9]), np.array([2e-9, np.nan, 9e-9]), np.array([2e-9])])
def test_divider_counts_refuse_bad_edges(div):
    print(f"refusing div edges {div}")
    rise = 1e-9 + np.arange(50) * 0.4e-9
    with pytest.raises(MeasureError):
        divider_counts(rise, rise + 0.2e-9, div, 17)


STEP = 200e-12
LEVEL = 30e-12


def test_settling_time_of_a_known_decay():
    print("a step that halves each cycle leaves 10 % of itself 3.4 cycles after the step")
    decay = STEP * 0.5 ** np.arange(14)
    assert settling_time(LEVEL + decay, STEP, LEVEL) == pytest.approx(3.4)
    assert settling_time(LEVEL - decay, -STEP, LEVEL) == pytest.approx(3.4)
    assert settling_time(-LEVEL + decay, STEP, -LEVEL) == pytest.approx(3.4)
    print("twice the band crosses a cycle earlier")
    assert settling_time(LEVEL + decay, STEP, LEVEL, band=0.2) == pytest.approx(2.4)
    print("the band is taken around the rest level, not around zero")
    with pytest.raises(MeasureError):
        settling_time(LEVEL + decay, STEP, 0.0)
    assert settling_time(LEVEL / 3 + decay, STEP, 0.0) == pytest.approx(4 + 2.5 / 6.25)


def test_settling_time_takes_the_last_exit():
    print("ringing is timed at its last exit from the band, not its first")
    ringing = np.array([200, -150, 100, -60, 30, -45, 15, 10, -10, 5, 0, 0, 0, 0, 0, 0]) * 1e-12
    assert settling_time(LEVEL + ringing, STEP, LEVEL) == pytest.approx(5 + 25 / 30)
    assert settling_time(LEVEL - ringing, -STEP, LEVEL) == pytest.approx(5 + 25 / 30)


def test_settling_time_needs_the_band_held():
    print("eight cycles inside the band after the last exit are needed")
    decay = STEP * 0.5 ** np.arange(12)
    assert settling_time(decay, STEP, 0.0) == pytest.approx(3.4)
    with pytest.raises(MeasureError):
        settling_time(decay[:11], STEP, 0.0)
    with pytest.raises(MeasureError):
        settling_time(decay, STEP, 0.0, hold=9)


@pytest.mark.parametrize("errors, step, level", [
    (np.array([200e-12]), STEP, 0.0),
    (np.linspace(200e-12, 120e-12, 40), STEP, 0.0),
    (np.full(20, 5e-12), STEP, 0.0),
    (np.array([200e-12, np.nan] + [0.0] * 10), STEP, 0.0),
    (STEP * 0.5 ** np.arange(14), 0.0, 0.0),
    (STEP * 0.5 ** np.arange(14), STEP, float("nan")),
])
def test_settling_time_refuses_bad_or_unsettled_records(errors, step, level):
    print(f"refusing a settling time from {errors.size} errors, step {step}, level {level}")
    with pytest.raises(MeasureError):
        settling_time(errors, step, level)


def test_overshoot_of_known_records():
    print("overshoot past the rest level as a share of the step, either sign of step")
    response = np.array([200, 50, -30, -60, -20, 5, 0]) * 1e-12
    assert overshoot(LEVEL + response, STEP, LEVEL) == pytest.approx(0.3)
    assert overshoot(LEVEL - response, -STEP, LEVEL) == pytest.approx(0.3)
    assert overshoot(LEVEL + response, STEP, 0.0) == pytest.approx(0.15)
    assert overshoot(np.array([200, 100, 50, 20]) * 1e-12, STEP, 0.0) == 0.0
    with pytest.raises(MeasureError):
        overshoot(np.array([0.0, -30e-12]), 0.0, 0.0)
    with pytest.raises(MeasureError):
        overshoot(np.array([200e-12, np.nan]), STEP, 0.0)


def test_disagreements_in_both_orders():
    print("model against run, each larger in turn, relative to the run")
    assert settling_disagreement(12, 10) == pytest.approx(20.0)
    assert settling_disagreement(10, 12) == pytest.approx(100 * 2 / 12)
    assert overshoot_disagreement(0.20, 0.16) == pytest.approx(25.0)
    assert overshoot_disagreement(0.16, 0.20) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        settling_disagreement(5, 0)
    with pytest.raises(MeasureError):
        settling_disagreement(float("nan"), 10)
    with pytest.raises(MeasureError):
        overshoot_disagreement(-0.1, 0.2)
    with pytest.raises(MeasureError):
        overshoot_disagreement(float("nan"), 0.2)
    with pytest.raises(MeasureError):
        overshoot_disagreement(0.1, 0.0)
