"""TDC bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc  # noqa: E402

STEP = 10e-12


def thermometer(count, bits=8):
    return (np.arange(bits) < count).astype(int)


def ideal_line(errors, offset, step=STEP, taps=8):
    """Skews and bits of a clean line whose tap k decides at k steps plus the offset."""
    skews = np.tile(step * np.arange(taps), (len(errors), 1))
    bits = (np.asarray(errors)[:, None] > skews + offset).astype(int)
    return skews, bits


# Reading bits

def test_read_bits_known_levels():
    table = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.2, 1.2]), "v(b)": np.array([1.2, 0.0, 0.0])}
    bits = tdc.read_bits(table, ["v(a)", "v(b)"], [0.0, 2.0], 1.2)
    assert bits.tolist() == [[0, 1], [1, 0]]


def test_read_bits_rejects_unsettled_level():
    table = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.2])}
    with pytest.raises(tdc.TdcError):
        tdc.read_bits(table, ["v(a)"], [0.5], 1.2)


def test_read_bits_rejects_missing_vector_and_time():
    table = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 0.0])}
    with pytest.raises(tdc.TdcError):
        tdc.read_bits(table, ["v(b)"], [0.5], 1.2)
    with pytest.raises(tdc.TdcError):
        tdc.read_bits(table, ["v(a)"], [2.0], 1.2)
    with pytest.raises(tdc.TdcError):
        tdc.read_bits({"v(a)": np.zeros(2)}, ["v(a)"], [0.5], 1.2)


# Counting ones and bubbles

def test_ones_and_bubbles_of_clean_codes():
    codes = np.array([thermometer(0), thermometer(3), thermometer(8)])
    assert tdc.ones(codes).tolist() == [0, 3, 8]
    assert tdc.bubbles(codes).tolist() == [0, 0, 0]


def test_bubbles_counted_in_pairs():
    codes = np.array([[1, 1, 0, 1, 0, 0, 0, 0], [1, 0, 1, 0, 0, 1, 0, 1], [0, 1, 1, 1, 1, 1, 1, 1]])
    assert tdc.ones(codes).tolist() == [3, 4, 7]
    assert tdc.bubbles(codes).tolist() == [1, 2, 1]


def test_codes_reject_garbled_input():
    with pytest.raises(tdc.TdcError):
        tdc.ones(np.array([[0, 2, 1]]))
    with pytest.raises(tdc.TdcError):
        tdc.bubbles(np.array([[0.5, 1.0]]))


# Line offset

def test_line_offset_recovers_known_offset():
    errors = np.array([-3.0, 7.3, 18.1, 26.9, 41.6, 55.2]) * 1e-12
    skews, bits = ideal_line(errors, 4e-12)
    offset, spread, wrong = tdc.line_offset(errors, skews, bits)
    assert wrong == 0
    assert abs(offset - 4e-12) <= spread + 1e-15
    assert spread < 2e-12


def test_line_offset_sign():
    errors = np.array([-3.0, 7.3, 18.1, 26.9, 41.6, 55.2]) * 1e-12
    for truth in (-4e-12, 4e-12):
        skews, bits = ideal_line(errors, truth)
        offset, _, _ = tdc.line_offset(errors, skews, bits)
        assert np.sign(offset) == np.sign(truth)


def test_line_offset_counts_a_bit_that_disagrees():
    errors = np.array([-3.0, 7.3, 18.1, 26.9, 41.6, 55.2]) * 1e-12
    skews, bits = ideal_line(errors, 4e-12)
    bits[5, 0] = 0
    _, _, wrong = tdc.line_offset(errors, skews, bits)
    assert wrong == 1


def test_line_offset_rejects_bad_input():
    errors = np.array([0.0, 1e-11])
    skews, bits = ideal_line(errors, 0.0)
    with pytest.raises(tdc.TdcError):
        tdc.line_offset(errors[:1], skews, bits)
    with pytest.raises(tdc.TdcError):
        tdc.line_offset(errors, skews, np.ones_like(bits))
    skews[0, 0] = np.nan
    with pytest.raises(tdc.TdcError):
        tdc.line_offset(errors, skews, bits)


# Tap thresholds

def test_tap_thresholds_follow_drifting_skew():
    errors = np.array([-100.0, 0.0, 100.0]) * 1e-12
    # Hold tap 0 fixed and let tap 1 drift by a tenth of the error
    skews = np.array([[20e-12, 50e-12 + 0.1 * error] for error in errors])
    found = tdc.tap_thresholds(errors[::-1], skews[::-1], 5e-12)
    assert found[0] == pytest.approx(25e-12, abs=1e-15)
    assert found[1] == pytest.approx(55e-12 / 0.9, abs=1e-14)


def test_tap_thresholds_reject_repeated_error():
    with pytest.raises(tdc.TdcError):
        tdc.tap_thresholds([0.0, 0.0], [[1e-12], [2e-12]], 0.0)


# Transfer

def test_transfer_of_uniform_thresholds():
    thresholds = STEP * (np.arange(64) - 31.5) + 3e-12
    result = tdc.transfer(thresholds[::-1])
    assert result["span"] == pytest.approx(63 * STEP)
    assert result["step"] == pytest.approx(STEP)
    assert result["step_max"] == pytest.approx(STEP)
    assert result["offset"] == pytest.approx(3e-12)


def test_transfer_largest_step_in_either_place():
    low_wide = np.array([0.0, 30.0, 40.0, 50.0]) * 1e-12
    high_wide = np.array([0.0, 10.0, 20.0, 50.0]) * 1e-12
    assert tdc.transfer(low_wide)["step_max"] == pytest.approx(30e-12)
    assert tdc.transfer(high_wide)["step_max"] == pytest.approx(30e-12)
    assert tdc.transfer(low_wide)["offset"] == pytest.approx(35e-12)
    assert tdc.transfer(high_wide)["offset"] == pytest.approx(15e-12)


def test_transfer_rejects_bad_input():
    with pytest.raises(tdc.TdcError):
        tdc.transfer([1e-12])
    with pytest.raises(tdc.TdcError):
        tdc.transfer([0.0, np.inf])


# Plain sweep

def test_sweep_thresholds_halfway():
    errors = np.array([-20.0, -10.0, 0.0, 10.0, 20.0]) * 1e-12
    counts = np.array([0, 1, 2, 4, 4])
    found = tdc.sweep_thresholds(errors[::-1], counts[::-1], bits=4)
    assert found * 1e12 == pytest.approx([-15.0, -5.0, 5.0, 5.0])


def test_sweep_thresholds_reject_unsaturated_or_falling():
    errors = np.array([-10.0, 0.0, 10.0]) * 1e-12
    with pytest.raises(tdc.TdcError):
        tdc.sweep_thresholds(errors, np.array([0, 2, 3]), bits=4)
    with pytest.raises(tdc.TdcError):
        tdc.sweep_thresholds(np.array([-10.0, 0.0, 5.0, 10.0]) * 1e-12, np.array([0, 3, 2, 4]), bits=4)


# Edges

def test_first_after_picks_rising_edge():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where((t > 1.0) & (t < 2.0), 1.0, 0.0) + np.where(t > 3.0, 1.0, 0.0)
    found = tdc.first_after(t, v, 0.5, [0.5, 1.5])
    assert found == pytest.approx([1.005, 3.005], abs=0.006)


def test_first_after_raises_without_edge():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(tdc.TdcError):
        tdc.first_after(t, np.zeros(11), 0.5, [0.2])


# Settling and hold

def pulse(t, rise, fall):
    return np.where((t > rise) & (t < fall), 1.2, 0.0)


def test_settling_takes_worst_of_each_output_in_either_order():
    t = np.linspace(0.0, 10e-9, 2001)
    table = {"time": t, "v(a)": pulse(t, 3e-9, 5.5e-9), "v(b)": pulse(t, 2e-9, 7e-9)}
    for names in (["v(a)", "v(b)"], ["v(b)", "v(a)"]):
        settle, hold = tdc.settling(table, names, [1e-9], [5e-9], 0.6)
        assert settle == pytest.approx(2e-9, abs=1e-11)
        assert hold == pytest.approx(0.5e-9, abs=1e-11)


def test_settling_rejects_missing_vector():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(tdc.TdcError):
        tdc.settling({"time": t}, ["v(a)"], [0.0], [0.5e-9], 0.6)
