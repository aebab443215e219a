"""Divider bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402

PERIOD = 400e-12
VDD = 1.2


def edges_for(counts, start=1e-9):
    """Input edges every PERIOD and div edges after the given counts of them, with falls halfway."""
    total = int(np.sum(counts)) + 40
    inputs = start + PERIOD * np.arange(total)
    marks = np.concatenate([[0], np.cumsum(counts)]) + 2
    rises = inputs[marks]
    falls = rises[:-1] + 0.5 * np.diff(rises)
    return inputs, rises, falls


# periods

def test_counts_follow_the_code_schedule():
    print("counts follow the schedule")
    counts = [16] * 4 + [17] * 5
    inputs, rises, falls = edges_for(counts)
    change = rises[3] + 0.25 * (rises[4] - rises[3])
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (change, 1)], 0.0)
    assert list(expected) == [16, 16, 16] + [17] * 5
    assert measure.count_errors(checked, expected) == 0


def test_wrong_count_is_caught():
    print("a missed move and a doubled count are both errors")
    counts = [16] * 4 + [17, 17, 16, 17, 34]
    inputs, rises, falls = edges_for(counts)
    change = rises[3] + 0.25 * (rises[4] - rises[3])
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (change, 1)], 0.0)
    assert measure.count_errors(checked, expected) == 2


def test_periods_before_start_and_at_a_load_are_left_out():
    print("periods before start and at a load are skipped")
    counts = [16] * 8
    inputs, rises, falls = edges_for(counts)
    change = rises[5] + 0.75 * (rises[6] - rises[5])
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (change, 0)], rises[2])
    assert checked.size == 4
    assert list(expected) == [16] * 4


def test_schedule_out_of_order_raises():
    print("an unordered schedule raises")
    inputs, rises, falls = edges_for([16] * 4)
    with pytest.raises(divider.ScheduleError):
        divider.period_checks(inputs, rises, falls, [(0.0, 0), (5e-9, 1), (4e-9, 2)], 0.0)
    with pytest.raises(divider.ScheduleError):
        divider.period_checks(inputs, rises, falls, [], 0.0)


def test_missing_edges_raise():
    print("missing edges raise")
    inputs, rises, falls = edges_for([16] * 4)
    with pytest.raises(measure.MeasureError):
        divider.period_checks(inputs, rises[:1], falls, [(0.0, 0)], 0.0)
    with pytest.raises(measure.MeasureError):
        divider.period_checks(inputs, rises, [], [(0.0, 0)], 0.0)


# phase switches

def square(t, rise, fall):
    """A 0 to VDD wave with 10 ps edges, high from rise to fall."""
    up = np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
    down = np.clip((t - fall) / 10e-12 + 0.5, 0, 1)
    return VDD * (up - down)


def one_move(on_n=100e-12, on_p=130e-12, off_n=150e-12, off_p=180e-12):
    """A move from phase 0 to phase 1, with gate edges given from the rising edge of phase 1 at 2 ns."""
    t = np.arange(0, 6e-9, 1e-12)
    quarter = PERIOD
    phases = []
    for k in range(4):
        rise = 0.4e-9 + k * quarter
        wave = sum(square(t, rise + n * 4 * quarter, rise + (n * 4 + 2) * quarter) for n in range(-1, 4))
        phases.append(wave)
    opening = 0.4e-9 + quarter + 4 * quarter
    high = np.full_like(t, VDD)
    low = np.zeros_like(t)
    selects = [square(t, -1.0, opening + off_n), square(t, opening + on_n, 1.0), low, low]
    selects_b = [VDD - square(t, -1.0, opening + off_p), VDD - square(t, opening + on_p, 1.0), high, high]
    return t, phases, selects, selects_b


def test_margins_of_one_move():
    print("one move has the margins it was built with")
    t, phases, selects, selects_b = one_move()
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert len(found) == 1
    _, opening, closing = found[0]
    assert opening == pytest.approx(100e-12, abs=1e-12)
    assert closing == pytest.approx(2 * PERIOD - PERIOD - 180e-12, abs=1e-12)


def test_gate_halves_in_either_order():
    print("the earlier turn-on and the later turn-off win, in either order")
    for on_n, on_p, off_n, off_p in [(100e-12, 130e-12, 150e-12, 180e-12), (130e-12, 100e-12, 180e-12, 150e-12)]:
        t, phases, selects, selects_b = one_move(on_n, on_p, off_n, off_p)
        _, opening, closing = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)[0]
        assert opening == pytest.approx(100e-12, abs=1e-12)
        assert closing == pytest.approx(PERIOD - 180e-12, abs=1e-12)


def test_old_gate_off_after_the_window_is_negative():
    print("an old gate still on as its phase falls gives a negative margin")
    t, phases, selects, selects_b = one_move(off_n=150e-12, off_p=PERIOD + 40e-12)
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert divider.least_margin(found) == pytest.approx(-40e-12, abs=1e-12)


def test_new_gate_before_the_window_is_negative():
    print("a new gate that opens before its phase rises gives a negative margin")
    t, phases, selects, selects_b = one_move(on_n=-30e-12, on_p=20e-12)
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert divider.least_margin(found) == pytest.approx(-30e-12, abs=1e-12)


def test_stuck_old_gate_fails():
    print("an old gate that never turns off fails by far")
    t, phases, selects, selects_b = one_move()
    selects_b[0] = np.zeros_like(t)
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert divider.least_margin(found) < -1e-9


def test_switch_inputs_garbled_raise():
    print("missing phases and empty moves raise")
    t, phases, selects, selects_b = one_move()
    with pytest.raises(measure.MeasureError):
        divider.switch_margins(t, phases[:3], selects, selects_b, VDD / 2)
    with pytest.raises(measure.MeasureError):
        divider.switch_margins(t[:-1], phases, selects, selects_b, VDD / 2)
    with pytest.raises(measure.MeasureError):
        divider.least_margin([])


def test_changes_move_to_the_launching_edge():
    print("code changes move to the next div edge")
    rises = np.array([1e-9, 7e-9, 13e-9])
    moved = divider.launched([(0.0, 0), (2e-9, 1), (8e-9, 3)], rises)
    assert [code for _, code in moved] == [0, 1, 3]
    assert moved[1][0] == pytest.approx(7e-9, abs=2e-12)
    assert moved[2][0] == pytest.approx(13e-9, abs=2e-12)
