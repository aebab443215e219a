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
    skews[0, 0] = np.inf
    with pytest.raises(tdc.TdcError):
        tdc.line_offset(errors, skews, bits)
    with pytest.raises(tdc.TdcError):
        tdc.line_offset(errors, np.full_like(skews, np.nan), bits)


def test_line_offset_leaves_out_undecided_taps():
    errors = np.array([-3.0, 7.3, 18.1, 26.9, 41.6, 55.2]) * 1e-12
    skews, bits = ideal_line(errors, 4e-12)
    # Undecided taps read the opposite of what they would, and must not move the fit
    skews[:, 5:] = np.nan
    bits[:, 5:] = 1 - bits[:, 5:]
    offset, spread, wrong = tdc.line_offset(errors, skews, bits)
    assert wrong == 0
    assert abs(offset - 4e-12) <= spread + 1e-15


# Tap thresholds

def test_tap_thresholds_follow_drifting_skew():
    errors = np.array([-100.0, 0.0, 100.0]) * 1e-12
    # Hold tap 0 fixed and let tap 1 drift by a tenth of the error
    skews = np.array([[20e-12, 50e-12 + 0.1 * error] for error in errors])
    found = tdc.tap_thresholds(errors[::-1], skews[::-1], 5e-12)
    assert found[0] == pytest.approx(25e-12, abs=1e-15)
    assert found[1] == pytest.approx(55e-12 / 0.9, abs=1e-14)


def test_tap_thresholds_of_one_cycle():
    found = tdc.tap_thresholds([50e-12], [[20e-12, -30e-12]], 5e-12)
    assert found == pytest.approx([25e-12, -25e-12])


def test_tap_thresholds_extend_a_line_from_its_decided_taps():
    errors = np.array([100e-12])
    skews = STEP * (np.arange(32) + 0.5)[None, :] - 110e-12
    skews[:, 12:] = np.nan
    found = tdc.tap_thresholds(errors, skews, 110e-12)
    assert found == pytest.approx(STEP * (np.arange(32) + 0.5), abs=1e-15)
    skews[:, 4:] = np.nan
    with pytest.raises(tdc.TdcError):
        tdc.tap_thresholds(errors, skews, 110e-12)


def test_tap_thresholds_reject_repeated_error():
    with pytest.raises(tdc.TdcError):
        tdc.tap_thresholds([0.0, 0.0], [[1e-12], [2e-12]], 0.0)


# Transfer and mean step

def test_transfer_of_uniform_thresholds():
    thresholds = STEP * (np.arange(64) - 31.5) + 3e-12
    result = tdc.transfer(thresholds[::-1])
    assert result["span"] == pytest.approx(63 * STEP)
    assert result["step"] == pytest.approx(STEP)
    assert result["step_max"] == pytest.approx(STEP)
    assert result["offset"] == pytest.approx(3e-12)


def test_transfer_largest_step_in_either_place():
    low_wide = np.array([0.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0]) * 1e-12
    high_wide = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 90.0]) * 1e-12
    assert tdc.transfer(low_wide)["step_max"] == pytest.approx(30e-12)
    assert tdc.transfer(high_wide)["step_max"] == pytest.approx(30e-12)
    assert tdc.transfer(low_wide)["offset"] == pytest.approx(55e-12)
    assert tdc.transfer(high_wide)["offset"] == pytest.approx(35e-12)


def test_transfer_rejects_bad_input():
    with pytest.raises(tdc.TdcError):
        tdc.transfer(STEP * np.arange(4))
    with pytest.raises(tdc.TdcError):
        tdc.transfer(np.append(STEP * np.arange(9), np.inf))


def test_mid_step_ignores_wide_outer_bins():
    # Bins of 10 ps in the middle half and 20 ps outside it
    widths = np.where((np.arange(63) >= 16) & (np.arange(63) < 47), 10e-12, 20e-12)
    thresholds = np.concatenate([[0.0], np.cumsum(widths)]) - 400e-12
    assert tdc.mid_step(thresholds) == pytest.approx(10e-12, rel=1e-9)
    assert tdc.mid_step(thresholds[::-1]) == pytest.approx(10e-12, rel=1e-9)
    assert tdc.mid_step(-thresholds) == pytest.approx(10e-12, rel=1e-9)


def test_mid_step_rejects_garbled_thresholds():
    with pytest.raises(tdc.TdcError):
        tdc.mid_step(STEP * np.arange(6))
    thresholds = STEP * np.arange(64)
    thresholds[20] = np.nan
    with pytest.raises(tdc.TdcError):
        tdc.mid_step(thresholds)


# Span seen in the cycles

def test_reach_known_ends_in_any_order():
    errors = np.array([-340.0, -250.0, 100.0, 320.0, 345.0]) * 1e-12
    counts = np.array([0, 3, 41, 63, 64])
    for order in ([0, 1, 2, 3, 4], [4, 2, 0, 3, 1], [3, 1, 4, 0, 2]):
        negative, positive = tdc.reach(errors[order], counts[order])
        assert negative == pytest.approx(-250e-12)
        assert positive == pytest.approx(320e-12)
        assert positive - negative == pytest.approx(570e-12)


def test_reach_takes_outermost_unsaturated_cycles():
    errors = np.array([-330.0, -300.0, 100.0, 300.0, 310.0]) * 1e-12
    counts = np.array([1, 4, 41, 61, 62])
    assert tdc.reach(errors, counts) == pytest.approx((-330e-12, 310e-12))


def test_reach_rejects_garbled_cycles():
    errors = np.array([-300.0, 100.0, 300.0]) * 1e-12
    with pytest.raises(tdc.TdcError):
        tdc.reach(errors, np.array([60, 41, 4]))
    with pytest.raises(tdc.TdcError):
        tdc.reach(errors, np.array([2, 41, 65]))
    with pytest.raises(tdc.TdcError):
        tdc.reach(errors, np.array([0, 0, 64]))
    with pytest.raises(tdc.TdcError):
        tdc.reach(errors, np.array([2, 41]))
    with pytest.raises(tdc.TdcError):
        tdc.reach(np.array([-300.0, np.nan, 300.0]) * 1e-12, np.array([2, 41, 60]))


# Mean supply current

def test_average_of_known_waveforms():
    t = np.linspace(0.0, 4.0, 4001)
    assert tdc.average(t, 2.0 + np.sin(2 * np.pi * t), 0.0, 3.0) == pytest.approx(2.0, abs=1e-6)
    assert tdc.average(t, -3.0 * t, 1.0, 3.0) == pytest.approx(-6.0, abs=1e-9)


def test_average_rejects_window_outside_record_and_bad_values():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(tdc.TdcError):
        tdc.average(t, np.ones(11), 0.5, 1.5)
    with pytest.raises(tdc.TdcError):
        tdc.average(t, np.ones(11), 0.6, 0.4)
    values = np.ones(11)
    values[3] = np.nan
    with pytest.raises(tdc.TdcError):
        tdc.average(t, values, 0.0, 1.0)


# Aiming the end cycles

def synthetic(error, offset=110e-12, step=STEP, drift=0.0):
    """A reading of an ideal Vernier TDC whose taps decide at their skew plus the offset."""
    taps = np.arange(tdc.TAPS)
    skews = {"xlate": -offset + step * (taps + 0.5) + drift, "xearly": -offset - step * (taps + 0.5) + drift}
    bits = np.zeros(tdc.BITS, dtype=int)
    for line, bit_of_tap in tdc.LINES.items():
        bits[bit_of_tap] = error > skews[line] + offset
    return {"error": error, "bits": bits, "count": int(bits.sum()), "sign": int(error > 0), "skews": skews,
            "complete": True}


def truncated(error, taps=14, drift=0.0):
    """A synthetic reading read while only the first taps of each line had decided."""
    item = synthetic(error, drift=drift)
    for line in tdc.LINES:
        item["skews"][line][taps:] = np.nan
    item["complete"] = False
    return item


def test_aim_lands_inside_each_end():
    readings = [synthetic(100e-12)]
    top = tdc.aim(readings, 1)
    assert 315e-12 - 2.5 * STEP < top < 315e-12
    readings.append(synthetic(top))
    assert 0 < readings[-1]["count"] < tdc.BITS
    bottom = tdc.aim(readings, -1)
    assert -315e-12 < bottom < -315e-12 + 2.5 * STEP
    assert 0 < synthetic(bottom)["count"] < tdc.BITS


def test_aim_backs_off_from_saturated_cycle():
    readings = [synthetic(100e-12), synthetic(330e-12)]
    assert readings[1]["count"] == tdc.BITS
    assert tdc.aim(readings, 1) <= 330e-12 - STEP
    readings = [synthetic(-100e-12), synthetic(-330e-12)]
    assert readings[1]["count"] == 0
    assert tdc.aim(readings, -1) >= -330e-12 + STEP


def test_aim_from_a_truncated_first_cycle():
    readings = [truncated(100e-12)]
    top = tdc.aim(readings, 1)
    assert 315e-12 - 2.5 * STEP < top < 315e-12
    assert tdc.plan([truncated(100e-12), truncated(300e-12)]) == 1
    # No decided tap of either line has turned yet
    with pytest.raises(tdc.TdcError):
        tdc.aim([truncated(100e-12, taps=8)], 1)


def test_chain_delay_extends_to_the_last_tap():
    delays = 0.3e-9 + 95e-12 * np.arange(tdc.TAPS)
    short = np.where(np.arange(tdc.TAPS) < 10, delays, np.inf)
    item = {"delays": {"xlate": {"r": short, "d": short - 5e-12}, "xearly": {"r": short - 20e-12, "d": short}}}
    assert tdc.chain_delay(item) == pytest.approx(delays[-1], rel=1e-9)
    item["delays"]["xearly"]["d"] = np.where(np.arange(tdc.TAPS) < 2, delays, np.inf)
    with pytest.raises(tdc.TdcError):
        tdc.chain_delay(item)


def test_plan_asks_for_each_end_once():
    inside = synthetic(100e-12)
    assert tdc.plan([inside]) == 1
    assert tdc.plan([inside, synthetic(330e-12)]) == 1
    assert tdc.plan([inside, synthetic(300e-12)]) == -1
    assert tdc.plan([inside, synthetic(300e-12), synthetic(-300e-12)]) == 0


def test_fit_borrows_offset_for_a_line_that_read_one_value():
    thresholds, fits = tdc.fit([synthetic(100e-12)])
    assert not fits["xlate"]["borrowed"] and fits["xearly"]["borrowed"]
    assert fits["xearly"]["offset"] == fits["xlate"]["offset"]
    assert np.sort(thresholds)[-1] == pytest.approx(315e-12, abs=STEP)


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


# Driving ngspice cycle by cycle

DIVIDER = """* divider for the session test
V1 a 0 DC 1
R1 a b 1k
R2 b 0 3k
.end
"""


def test_session_returns_output_and_can_alter(tmp_path):
    session = tdc.Session(tmp_path, "divider", DIVIDER)
    try:
        assert "7.5" in session.send("op", "print v(b)")
        assert "1.5" in session.send("alter V1 dc = 2", "op", "print v(b)")
    finally:
        session.close()
    assert (tmp_path / "divider.log").is_file()


def test_session_raises_on_an_error_line_or_a_missing_vector(tmp_path):
    for command in ("nosuchcommand", "print v(nowhere)"):
        session = tdc.Session(tmp_path, "divider", DIVIDER)
        with pytest.raises(tdc.spicerun.BenchError):
            session.send("op", command)
        assert session.process.poll() is not None


# Whole probe on an ideal TDC

class Quiet:
    def __init__(self, *arguments, **options):
        pass

    def send(self, *commands, check=True):
        return ""

    def close(self, kill=False):
        pass


def ideal_cycle(session, vdd, error, kind, delay=0.0, drift=4e-12):
    item = truncated(error, drift=drift) if kind == "inside" else synthetic(error, drift=drift)
    delays = 0.3e-9 + 95e-12 * np.arange(tdc.TAPS)
    item["delays"] = {line: {"r": delays, "d": delays} for line in tdc.LINES}
    item.update(settle=3e-9, hold=0.5e-9)
    if kind == "whole":
        item["current"] = -1e-3
    return item


def test_quick_and_sweep_on_an_ideal_tdc(monkeypatch, tmp_path):
    # Every threshold 4 ps late, so mid-scale reads at +4 ps
    monkeypatch.setattr(tdc, "Session", Quiet)
    monkeypatch.setattr(tdc, "deck", lambda: "")
    monkeypatch.setattr(tdc, "cycle", ideal_cycle)
    found = tdc.quick(tmp_path, {"vdd": 1.2})
    assert found["step"] == pytest.approx(STEP, rel=1e-6)
    assert found["offset"] == pytest.approx(4e-12, abs=0.2 * STEP)
    assert -311e-12 < found["span_negative"] < -311e-12 + 2.5 * STEP
    assert 319e-12 - 2.5 * STEP < found["span_positive"] < 319e-12

    _, result, power = tdc.sweep(tmp_path, {"vdd": 1.2})
    assert result["span"] == pytest.approx(found["span_positive"] - found["span_negative"])
    assert power == pytest.approx(1.2e-3)


def test_quick_fails_when_the_ends_always_read_saturated(monkeypatch, tmp_path):
    def saturating_cycle(session, vdd, error, kind, delay=0.0):
        item = ideal_cycle(session, vdd, error, kind, delay)
        if kind != "inside":
            item["bits"][:] = int(error > 0)
            item["count"] = int(item["bits"].sum())
        return item

    monkeypatch.setattr(tdc, "Session", Quiet)
    monkeypatch.setattr(tdc, "deck", lambda: "")
    monkeypatch.setattr(tdc, "cycle", saturating_cycle)
    with pytest.raises(tdc.spicerun.BenchError):
        tdc.quick(tmp_path, {"vdd": 1.2})
