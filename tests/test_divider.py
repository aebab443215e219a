"""Divider bench measurement tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402
from spicerun import BenchError  # noqa: E402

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


def launch(rises, index):
    """A code change launched by div rise index, a quarter period after it."""
    return rises[index] + 0.25 * (rises[index + 1] - rises[index])


# periods

def test_code_holds_from_the_period_after_its_load():
    print("a change launched in period 3 is loaded as it falls and counts from period 4")
    counts = [16] * 4 + [17] * 5
    inputs, rises, falls = edges_for(counts)
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (launch(rises, 3), 1)], 0.0)
    assert list(expected) == [16] * 4 + [17] * 5
    assert measure.count_errors(checked, expected) == 0


def test_wrong_counts_are_caught():
    print("a move one period early, a missed move and a doubled count are three errors")
    counts = [16] * 3 + [17, 17, 16, 17, 34, 17]
    inputs, rises, falls = edges_for(counts)
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (launch(rises, 3), 1)], 0.0)
    assert measure.count_errors(checked, expected) == 3


def test_codes_fall_as_well_as_rise():
    print("3 then 0: periods of 19 then 16")
    counts = [19] * 3 + [16] * 3
    inputs, rises, falls = edges_for(counts)
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 3), (launch(rises, 2), 0)], 0.0)
    assert list(expected) == [19] * 3 + [16] * 3
    assert measure.count_errors(checked, expected) == 0
    print("the same counts against the reversed schedule are all wrong")
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0), (launch(rises, 2), 3)], 0.0)
    assert measure.count_errors(checked, expected) == 6


def test_periods_before_start_are_left_out():
    print("periods that begin before start are skipped")
    inputs, rises, falls = edges_for([16] * 8)
    checked, expected = divider.period_checks(inputs, rises, falls, [(0.0, 0)], rises[2])
    assert checked.size == 6
    assert list(expected) == [16] * 6


def test_change_near_a_fall_raises():
    print("a ratio change 0.1 ns before a div fall leaves the loaded code in doubt")
    inputs, rises, falls = edges_for([16] * 6)
    with pytest.raises(divider.ScheduleError):
        divider.period_checks(inputs, rises, falls, [(0.0, 0), (falls[2] - 0.1e-9, 1)], 0.0)


def test_schedule_out_of_order_raises():
    print("an unordered or empty schedule raises")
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
    with pytest.raises(measure.MeasureError):
        divider.period_checks(inputs, rises, falls, [(0.0, 0)], rises[-1] + 1e-9)


# moves

def test_moves_are_counted_against_the_code():
    print("code 2 wants two moves a period")
    inputs, rises, falls = edges_for([18] * 5)
    moves = np.sort(np.concatenate([rises[:-1] + 2e-9, rises[:-1] + 4e-9]))
    made, wanted = divider.move_checks(moves, rises, falls, [(0.0, 2)], 0.0)
    assert list(made) == [2] * 5 and list(wanted) == [2] * 5
    assert measure.count_errors(made, wanted) == 0
    print("one move missing and one doubled are two errors")
    moves = np.sort(np.concatenate([moves[1:], [rises[3] + 5e-9]]))
    made, wanted = divider.move_checks(moves, rises, falls, [(0.0, 2)], 0.0)
    assert list(made) == [1, 2, 2, 3, 2]
    assert measure.count_errors(made, wanted) == 2


def test_no_moves_at_code_zero():
    print("code 0 wants no move, and one stray move is an error")
    inputs, rises, falls = edges_for([16] * 4)
    made, wanted = divider.move_checks([], rises, falls, [(0.0, 0)], 0.0)
    assert list(made) == [0] * 4 and list(wanted) == [0] * 4
    made, wanted = divider.move_checks([rises[1] + 1e-9], rises, falls, [(0.0, 0)], 0.0)
    assert measure.count_errors(made, wanted) == 1


def test_code_changes_read_from_the_bits():
    print("bits 0 -> 1 -> 2 (bit edges 50 ps apart) -> 3")
    t = np.arange(0, 40e-9, 10e-12)
    m0 = np.where(((t > 10e-9) & (t < 20e-9)) | (t > 30e-9), VDD, 0.0)
    m1 = np.where(t > 20.05e-9, VDD, 0.0)
    changes = divider.code_changes(t, [m0, m1], VDD / 2)
    assert [code for _, code in changes] == [0, 1, 2, 3]
    assert [time for time, _ in changes[1:]] == pytest.approx([10e-9, 20e-9, 30e-9], abs=11e-12)


def test_code_changes_refuse_garbled_bits():
    print("bits of another length or none at all raise")
    t = np.arange(0, 4e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        divider.code_changes(t, [np.zeros(t.size), np.zeros(t.size - 1)], VDD / 2)
    with pytest.raises(measure.MeasureError):
        divider.code_changes(t, [], VDD / 2)


# phase switches

def square(t, rise, fall):
    """A 0 to VDD wave with 10 ps edges, high from rise to fall."""
    up = np.clip((t - rise) / 10e-12 + 0.5, 0, 1)
    down = np.clip((t - fall) / 10e-12 + 0.5, 0, 1)
    return VDD * (up - down)


def one_move(on_n=100e-12, on_p=130e-12, off_n=150e-12, off_p=180e-12):
    """A move from phase 0 to phase 1, with gate edges given from the opening of its window (the rising
    edge of phase 1 at 2.4 ns). The window closes PERIOD later, as phase 0 falls."""
    t = np.arange(0, 6e-9, 1e-12)
    phases = []
    for k in range(4):
        rise = 0.4e-9 + k * PERIOD
        phases.append(sum(square(t, rise + n * 4 * PERIOD, rise + (n * 4 + 2) * PERIOD) for n in range(-1, 4)))
    opening = 0.4e-9 + PERIOD + 4 * PERIOD
    high = np.full_like(t, VDD)
    low = np.zeros_like(t)
    selects = [square(t, -1.0, opening + off_n), square(t, opening + on_n, 1.0), low, low]
    selects_b = [VDD - square(t, -1.0, opening + off_p), VDD - square(t, opening + on_p, 1.0), high, high]
    return t, phases, selects, selects_b


def distances(**edges):
    t, phases, selects, selects_b = one_move(**edges)
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert len(found) == 1
    return np.array(found[0][1:])


def test_four_distances_of_one_move():
    print("new on at 100/130 ps and old off at 150/180 ps: 100, 150, 270 and 220 ps")
    assert distances() == pytest.approx([100e-12, 150e-12, 270e-12, 220e-12], abs=1e-12)


def test_gate_halves_in_either_order():
    print("the worse half wins whichever half it is")
    swapped = distances(on_n=130e-12, on_p=100e-12, off_n=180e-12, off_p=150e-12)
    assert swapped == pytest.approx([100e-12, 150e-12, 270e-12, 220e-12], abs=1e-12)


def test_new_gate_before_the_window_is_negative():
    print("a new gate that opens 30 ps before its phase rises")
    assert distances(on_n=-30e-12, on_p=20e-12)[0] == pytest.approx(-30e-12, abs=1e-12)


def test_old_gate_off_before_the_window_is_negative():
    print("an old gate that turns off 40 ps before the window opens")
    found = distances(on_n=100e-12, on_p=130e-12, off_n=-40e-12, off_p=180e-12)
    assert found[1] == pytest.approx(-40e-12, abs=1e-12)


def test_new_gate_after_the_window_is_negative():
    print("a new gate half that turns on 20 ps after the window closes")
    found = distances(on_n=100e-12, on_p=PERIOD + 20e-12, off_n=150e-12, off_p=180e-12)
    assert found[2] == pytest.approx(-20e-12, abs=1e-12)


def test_old_gate_off_after_the_window_is_negative():
    print("an old gate still on 40 ps after its phase falls")
    found = distances(off_n=150e-12, off_p=PERIOD + 40e-12)
    assert found[3] == pytest.approx(-40e-12, abs=1e-12)


def test_stuck_old_gate_fails():
    print("an old gate that never turns off fails by far")
    t, phases, selects, selects_b = one_move()
    selects_b[0] = np.zeros_like(t)
    found = divider.switch_margins(t, phases, selects, selects_b, VDD / 2, 1e-9)
    assert divider.least_margin(found) < -1e-9


def test_switch_inputs_garbled_raise():
    print("missing phases, a short time axis and empty moves raise")
    t, phases, selects, selects_b = one_move()
    with pytest.raises(measure.MeasureError):
        divider.switch_margins(t, phases[:3], selects, selects_b, VDD / 2)
    with pytest.raises(measure.MeasureError):
        divider.switch_margins(t[:-1], phases, selects, selects_b, VDD / 2)
    with pytest.raises(measure.MeasureError):
        divider.least_margin([])
    with pytest.raises(measure.MeasureError):
        divider.least_margin([(0.0, 1e-10, 1e-10, 1e-10)])


# figures

def result(margins, errors=0, move_errors=0, checked=23):
    return {"checked": checked, "errors": errors, "move_errors": move_errors, "margins": margins}


def test_summary_takes_the_least_distance_in_either_order():
    print("runs with least distances of 80 and 120 ps give 80 ps, in either order")
    first = result([(1e-9, 150e-12, 160e-12, 200e-12, 80e-12)], errors=1, checked=20)
    second = result([(2e-9, 120e-12, 170e-12, 190e-12, 130e-12)], move_errors=2, checked=25)
    for runs in ([first, second], [second, first]):
        figures = divider.summary(runs)
        assert figures["switch_margin_ps"] == pytest.approx(80.0)
        assert figures["switch_new_open_ps"] == pytest.approx(120.0)
        assert figures["switch_old_open_ps"] == pytest.approx(160.0)
        assert figures["switch_new_close_ps"] == pytest.approx(190.0)
        assert figures["switch_old_close_ps"] == pytest.approx(80.0)
        assert figures["count_errors"] == 1
        assert figures["move_errors"] == 2
        assert figures["counts_checked"] == 45


def test_summary_refuses_garbled_results():
    print("no run, a missing key, no checked period or a distance that is not finite raise")
    good = result([(1e-9, 150e-12, 160e-12, 200e-12, 80e-12)])
    with pytest.raises(measure.MeasureError):
        divider.summary([])
    with pytest.raises(measure.MeasureError):
        divider.summary([{key: value for key, value in good.items() if key != "move_errors"}])
    with pytest.raises(measure.MeasureError):
        divider.summary([result(good["margins"], checked=0)])
    with pytest.raises(measure.MeasureError):
        divider.summary([result([(1e-9, 150e-12, np.nan, 200e-12, 80e-12)])])


def test_largest_vce_in_either_order():
    print("1.41 V on the second device of three, listed either way round")
    devices = [("xa.q1", "a", "b"), ("xa.q2", "c", "0"), ("xb.q1", "d", "e")]
    text = "vce_0 = 1.2000e+00\nvce_1 = 1.4100e+00\nvce_2 = 9.0000e-01\n"
    assert divider.largest_vce(text, devices) == (pytest.approx(1.41), "xa.q2")
    text = "vce_2 = 1.2000e+00\nvce_1 = 1.4100e+00\nvce_0 = 9.0000e-01\n"
    assert divider.largest_vce(text, devices) == (pytest.approx(1.41), "xa.q2")


def test_largest_vce_refuses_a_missing_device():
    print("a device without a line, or no device, raises")
    devices = [("xa.q1", "a", "b"), ("xa.q2", "c", "0")]
    with pytest.raises(measure.MeasureError):
        divider.largest_vce("vce_0 = 1.2\n", devices)
    with pytest.raises(measure.MeasureError):
        divider.largest_vce("vce_0 = 1.2\nvce_1 = x\n", devices)
    with pytest.raises(measure.MeasureError):
        divider.largest_vce("vce_0 = 1.2\n", [])


def test_vce_lines_follow_collector_and_emitter():
    print("Vce is collector minus emitter, with ground as 0")
    lines = divider.vce_lines([("xa.q1", "xa.c", "xa.e"), ("xa.q2", "vcc", "0")]).split("\n")
    assert lines[0] == "let vce_0 = vecmax(v(xa.c) - v(xa.e))"
    assert lines[2] == "let vce_1 = vecmax(v(vcc) - 0)"
    assert lines[3] == "print vce_1"


# schedule and deck

def test_schedule_runs_every_code_in_order():
    print("every code gets its periods, in order, after one start period")
    changes, stop = divider.schedule(2.5e9, (0, 1, 2, 3), periods=6)
    assert [code for _, code in changes] == [0, 0, 1, 2, 3]
    period = 0.4e-9
    assert changes[2][0] == pytest.approx(divider.SYNC_END + 16 * period + 6 * 16 * period)
    assert stop > changes[-1][0] + 6 * 19 * period


def test_schedule_takes_a_count_for_each_code():
    print("codes 1, 2, 3 for 5, 3 and 3 periods")
    changes, stop = divider.schedule(2.5e9, (1, 2, 3), periods=(5, 3, 3))
    period = 0.4e-9
    start = divider.SYNC_END + 16 * period
    assert [code for _, code in changes] == [0, 1, 2, 3]
    assert changes[2][0] == pytest.approx(start + 5 * 17 * period)
    assert changes[3][0] == pytest.approx(start + 5 * 17 * period + 3 * 18 * period)
    with pytest.raises(divider.ScheduleError):
        divider.schedule(2.5e9, (1, 2, 3), periods=(5, 3))
    with pytest.raises(divider.ScheduleError):
        divider.schedule(2.5e9, (1, 2), periods=(5, 0))


DRIVE = {"swing": 0.46, "level": 2.12, "edge": 0.15}


def test_deck_fills_every_marker():
    print("the deck holds the input period, the drive, both ratio bits and the Vce lines")
    changes, stop = divider.schedule(3.1e9, (0, 1, 2, 3))
    text = divider.deck(3.1e9, changes, stop, 5e-12, "run.txt", divider.signal_vectors(), VDD,
                        [("xfront.q1", "xfront.c", "xfront.e")], DRIVE, '.include "extra.spice"\n')
    assert "@" not in text
    assert ".param period=3.22581e-10" in text
    assert ".param level=2.12" in text
    assert text.index('.include "cells.spice"') < text.index('.include "extra.spice"')
    assert "let vce_0 = vecmax(v(xfront.c) - v(xfront.e))" in text
    assert "v(xfront.c)" in text.split("save ")[1].split("\n")[0]
    with pytest.raises(BenchError):
        divider.deck(3.1e9, changes, stop, 5e-12, "run@.txt", divider.signal_vectors(), VDD, (), DRIVE)


def test_deck_needs_the_drive():
    print("a deck without a measured drive raises")
    changes, stop = divider.schedule(3.1e9, (0, 1, 2, 3))
    with pytest.raises(BenchError):
        divider.deck(3.1e9, changes, stop, 5e-12, "run.txt", divider.signal_vectors(), VDD)


def test_front_end_vectors_leave_out_the_inner_nodes():
    print("the front end alone saves no supply current or tail node")
    names = divider.signal_vectors(frontend=True)
    assert "v(div)" in names and "v(sel3)" in names
    assert not [name for name in names if name.startswith("i(") or ".t" in name or ".xu" in name]
    assert "v(xfront.t1)" in divider.signal_vectors()
