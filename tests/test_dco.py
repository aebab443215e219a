"""DCO bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
from spicerun import BenchError  # noqa: E402


def edges(frequency, start, stop, phase=0.0):
    """Rising edge times of an ideal clock."""
    first = np.ceil((start * frequency) - phase)
    last = np.floor((stop * frequency) - phase)
    return (np.arange(first, last + 1) + phase) / frequency


def dac(weights):
    """Currents of a binary DAC with the given bit weights, for every code."""
    codes = np.arange(dco.FINE_TOP + 1)
    bits = (codes[:, None] >> np.arange(len(weights))) & 1
    return dict(zip(codes.tolist(), (bits @ np.asarray(weights, dtype=float)).tolist()))


# tuning range

def test_range_of_known_bands():
    low = [2.0e9, 2.1e9, 2.3e9]
    high = [2.2e9, 2.4e9, 2.6e9]
    assert dco.tuning_range(low, high) == (2.0e9, 2.6e9)


def test_range_takes_the_extremes_wherever_they_lie():
    # The lowest frequency is band 1's and the highest band 0's, in both orders
    low = [2.1e9, 1.9e9, 2.3e9]
    high = [2.7e9, 2.2e9, 2.5e9]
    assert dco.tuning_range(low, high) == (1.9e9, 2.7e9)
    assert dco.tuning_range(low[::-1], high[::-1]) == (1.9e9, 2.7e9)


def test_range_refuses_garbled_bands():
    with pytest.raises(BenchError):
        dco.tuning_range([2.0e9, np.nan], [2.2e9, 2.4e9])
    with pytest.raises(BenchError, match="band 1"):
        dco.tuning_range([2.0e9, 2.4e9], [2.2e9, 2.3e9])
    with pytest.raises(BenchError):
        dco.tuning_range([0.0, 2.1e9], [2.2e9, 2.4e9])


# band overlap

def test_overlap_of_known_bands():
    low = [2.0e9, 2.1e9, 2.3e9]
    high = [2.2e9, 2.4e9, 2.5e9]
    # 2.2 - 2.1 over the wider band (0.3 GHz), then 2.4 - 2.3 over 0.3 GHz
    assert dco.band_overlaps(low, high) == pytest.approx([100 / 3, 100 / 3])


def test_overlap_divides_by_the_wider_band_in_either_order():
    narrow_first = dco.band_overlaps([2.0e9, 2.15e9], [2.2e9, 2.55e9])
    wide_first = dco.band_overlaps([2.0e9, 2.35e9], [2.4e9, 2.55e9])
    assert narrow_first == pytest.approx([100 * 0.05 / 0.4])
    assert wide_first == pytest.approx([100 * 0.05 / 0.4])


def test_least_overlap_picks_the_worst_pair_in_either_order():
    # Overlaps of 50 % and 10 %, then the same bands mirrored in frequency so that the 10 % pair comes first
    low = np.array([2.0e9, 2.1e9, 2.28e9])
    high = np.array([2.2e9, 2.3e9, 2.48e9])
    assert dco.least_overlap(low, high) == (pytest.approx(10.0), 1)
    mirrored_low, mirrored_high = 5e9 - high[::-1], 5e9 - low[::-1]
    assert dco.least_overlap(mirrored_low, mirrored_high) == (pytest.approx(10.0), 0)
    assert dco.band_overlaps(low, high) == pytest.approx([50.0, 10.0])


def test_gap_reads_negative():
    assert dco.band_overlaps([2.0e9, 2.3e9], [2.2e9, 2.5e9]) == pytest.approx([-50.0])
    assert dco.least_overlap([2.0e9, 2.3e9], [2.2e9, 2.5e9])[0] == pytest.approx(-50.0)


def test_overlap_refuses_a_band_that_falls_with_fine_code():
    with pytest.raises(BenchError, match="band 1"):
        dco.band_overlaps([2.0e9, 2.3e9], [2.2e9, 2.25e9])


def test_overlap_refuses_missing_or_garbled_bands():
    with pytest.raises(BenchError):
        dco.band_overlaps([2.0e9], [2.2e9])
    with pytest.raises(BenchError):
        dco.band_overlaps([2.0e9, 2.1e9], [2.2e9])
    with pytest.raises(BenchError):
        dco.least_overlap([2.0e9, np.nan], [2.2e9, 2.4e9])


# fine range and band step

def test_fine_range_is_a_share_of_the_band_bottom():
    assert dco.fine_ranges([2.0e9, 3.0e9], [2.2e9, 3.6e9]) == pytest.approx([10.0, 20.0])


def test_band_step_is_a_share_of_the_lower_band():
    assert dco.band_steps([2.0e9, 2.1e9, 2.31e9]) == pytest.approx([5.0, 10.0])


def test_band_step_refuses_a_single_band():
    with pytest.raises(BenchError):
        dco.band_steps([2.0e9])


# fine gain spread

def test_linear_tuning_has_no_spread():
    codes = np.array(dco.GAIN_CODES)
    assert dco.gain_spread(codes, 2.4e9 + 0.3e6 * codes) == pytest.approx(0.0, abs=1e-9)


def test_spread_of_a_known_curve():
    codes = [100, 300, 500, 700, 900]
    # Gain 1.0 below and 1.5 above the middle code; mid-code gain from 300 to 700 is 1.25
    frequencies = [0.0, 200.0, 400.0, 700.0, 1000.0]
    assert dco.gain_spread(codes, frequencies, middle=500) == pytest.approx(20.0)


def test_spread_picks_the_worst_segment_in_either_order():
    codes = [100, 300, 500, 700, 900]
    rising = [0.0, 180.0, 400.0, 600.0, 800.0]
    falling = [0.0, 200.0, 400.0, 620.0, 800.0]
    # Mid-code gains 1.05 and 1.05; worst segments 0.9 and 0.9
    assert dco.gain_spread(codes, rising, middle=500) == pytest.approx(100 * (1 - 0.9 / 1.05))
    assert dco.gain_spread(codes, falling, middle=500) == pytest.approx(100 * (1 - 0.9 / 1.05))


def test_spread_refuses_falling_gain_and_bad_codes():
    with pytest.raises(BenchError, match="does not rise"):
        dco.gain_spread([100, 500, 900], [3.0, 2.0, 1.0])
    with pytest.raises(BenchError, match="straddle"):
        dco.gain_spread([100, 200, 300], [1.0, 2.0, 3.0])
    with pytest.raises(BenchError, match="must rise"):
        dco.gain_spread([100, 700, 600], [1.0, 2.0, 3.0])
    with pytest.raises(BenchError):
        dco.gain_spread([100, 900], [1.0, 2.0])


# frequency from crossings

def test_frequency_of_a_clock_with_uneven_duty():
    # 2.5 GHz with 40 % duty: rises every 400 ps, falls 160 ps after each rise
    rises = edges(2.5e9, 0.0, 2e-9)
    crossings = np.sort(np.concatenate([rises, rises + 160e-12]))
    for count in (3, 4, 5, 6, 7):
        assert dco.crossing_frequency(crossings[:count]) == pytest.approx(2.5e9, rel=1e-12)
        assert dco.crossing_frequency(crossings[1:count + 1]) == pytest.approx(2.5e9, rel=1e-12)


def test_frequency_refuses_too_few_or_garbled_crossings():
    with pytest.raises(BenchError):
        dco.crossing_frequency([0.0, 200e-12])
    with pytest.raises(BenchError):
        dco.crossing_frequency([0.0, 400e-12, 200e-12, 600e-12])
    with pytest.raises(BenchError):
        dco.crossing_frequency([0.0, 200e-12, np.nan, 600e-12])


# divider count

def test_exact_divider_has_no_errors():
    rise = edges(2.4e9, 0.0, 50e-9)
    fall = rise + 0.5 / 2.4e9
    div = rise[5::16] + 150e-12
    assert dco.count_errors(rise, fall, div) == 0


def test_swallowed_cycle_is_an_error():
    rise = edges(2.4e9, 0.0, 50e-9)
    fall = rise + 0.5 / 2.4e9
    div = rise[5::16] + 150e-12
    # One period of 15 cycles moves every later edge, so only that period is wrong
    div = np.concatenate([div[:3], div[3:] - 1 / 2.4e9])
    assert dco.count_errors(rise, fall, div) == 1


def test_edge_on_a_boundary_is_not_an_error():
    rise = edges(2.4e9, 0.0, 50e-9)
    fall = rise + 0.5 / 2.4e9
    div = rise[5::16] + 150e-12
    # A div edge 1 ps before a rising edge shortens one rising count and lengthens the next
    div[4] = rise[5 + 4 * 16] - 1e-12
    div[5] = rise[5 + 5 * 16] + 1e-12
    assert dco.count_errors(rise, fall, div) == 0


def test_count_refuses_edges_that_do_not_span():
    rise = edges(2.4e9, 10e-9, 50e-9)
    fall = rise + 0.5 / 2.4e9
    div = edges(2.4e9 / 16, 0.0, 40e-9)
    with pytest.raises(ValueError):
        dco.count_errors(rise, fall, div)


# Vce

def test_worst_vce_in_either_order():
    assert dco.worst_vce({"xa": 1.2, "xb": 1.45, "xc": 0.9}) == (1.45, "xb")
    assert dco.worst_vce({"xc": 0.9, "xb": 1.45, "xa": 1.2}) == (1.45, "xb")
    assert dco.worst_vce({"xa": 1.45, "xb": 1.2}) == (1.45, "xa")


def test_worst_vce_refuses_nothing_or_garbage():
    with pytest.raises(BenchError):
        dco.worst_vce({})
    with pytest.raises(BenchError, match="xb"):
        dco.worst_vce({"xa": 1.2, "xb": float("nan")})


def test_vce_lines_take_collector_less_emitter():
    devices = [("xq1", "xdco.c1", "xdco.e1"), ("xq2", "xdco.c2", "0")]
    lines = dco.vce_lines(devices, "run_vce.txt")
    assert lines == ["let vce_0 = vecmax(v(xdco.c1) - v(xdco.e1))", "print vce_0 > run_vce.txt",
                     "let vce_1 = vecmax(v(xdco.c2))", "print vce_1 >> run_vce.txt"]


def test_read_vce_of_known_lines(tmp_path):
    devices = [("xq1", "c1", "e1"), ("xq2", "c2", "e2")]
    path = tmp_path / "vce.txt"
    path.write_text("vce_1 = 1.520000e+00\nvce_0 = 8.000000e-01\n")
    values = dco.read_vce(path, devices)
    assert values == {"xq1": 0.8, "xq2": 1.52}
    assert dco.worst_vce(values) == (1.52, "xq2")


@pytest.mark.parametrize("text", ["vce_0 = 8.0e-01\n", "vce_0 = 8.0e-01\nvce_1 = 1.2e+00\nvce_1 = 1.3e+00\n",
                                  "vce_0 = 8.0e-01\nvce_1 = nope\n", "vce_0 = 8.0e-01\nvce_2 = 1.2e+00\n",
                                  "vce_0 = 8.0e-01\nError: no such vector\n"])
def test_read_vce_refuses_missing_or_garbled_lines(tmp_path, text):
    path = tmp_path / "vce.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        dco.read_vce(path, [("xq1", "c1", "e1"), ("xq2", "c2", "e2")])


def test_read_vce_refuses_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        dco.read_vce(tmp_path / "vce.txt", [("xq1", "c1", "e1")])


# fine DAC

def test_ideal_dac_has_no_dnl():
    dnl, _ = dco.fine_dnl(dac([2.0**bit for bit in range(10)]))
    assert dnl == pytest.approx(0.0, abs=1e-12)


def test_carry_steps_give_each_carry_with_its_sign():
    print("bit 7 half an LSB light and bit 9 one LSB heavy read about -0.5 and +1.5 LSB at carries 128 and 512")
    weights = [2.0**bit for bit in range(10)]
    weights[7] -= 0.5
    weights[9] += 1.0
    steps = dco.carry_steps(dac(weights))
    mean = (1023 + 0.5) / 1023
    assert steps[128] == pytest.approx(0.5 / mean - 1, rel=1e-12)
    assert steps[512] == pytest.approx(2.5 / mean - 1, rel=1e-12)
    assert steps[64] == pytest.approx(1 / mean - 1, rel=1e-12)
    assert sorted(steps) == list(dco.DNL_CARRIES)


def test_dnl_of_a_heavy_top_bit():
    # Bit 9 is 1 LSB heavy: the step at 512 is 2 LSB of the ideal DAC, and the mean step 1 + 1/1023
    weights = [2.0**bit for bit in range(10)]
    weights[9] += 1.0
    dnl, carry = dco.fine_dnl(dac(weights))
    assert carry == 512
    assert dnl == pytest.approx(2.0 / (1 + 1 / 1023) - 1, rel=1e-12)


def test_dnl_picks_the_worst_carry_in_either_order():
    # Bit 9 heavy by a and bit 8 heavy by b: the carry into 512 steps 1 + a - b and the carries into 256
    # and 768 step 1 + b, each over the mean step 1 + (a + b) / 1023
    for a, b, carries, steps in ((0.9, 0.3, (512,), 1.6), (0.3, 0.9, (256, 768), 1.9)):
        weights = [2.0**bit for bit in range(10)]
        weights[9] += a
        weights[8] += b
        dnl, carry = dco.fine_dnl(dac(weights))
        assert carry in carries
        assert dnl == pytest.approx(steps / (1 + (a + b) / 1023) - 1, rel=1e-9)


def test_non_monotonic_dac_reads_above_one_lsb():
    # Bit 6 light by 1.5 LSB: the carry into 64 steps back by half an LSB and the carry into 128 steps 2.5
    weights = [2.0**bit for bit in range(10)]
    weights[6] -= 1.5
    dnl, carry = dco.fine_dnl(dac(weights))
    assert carry in (64, 128) and dnl > 1.4


def test_dnl_carries_cover_bits_six_to_nine():
    for carry in (64, 128, 256, 384, 512, 640, 768, 896, 960):
        assert carry in dco.DNL_CARRIES


def test_dnl_refuses_missing_or_garbled_currents():
    currents = dac([2.0**bit for bit in range(10)])
    missing = dict(currents)
    del missing[511]
    with pytest.raises(BenchError, match="511"):
        dco.fine_dnl(missing)
    garbled = dict(currents)
    garbled[768] = float("nan")
    with pytest.raises(BenchError):
        dco.fine_dnl(garbled)
    falling = {code: -value for code, value in currents.items()}
    with pytest.raises(BenchError, match="rise"):
        dco.fine_dnl(falling)


def test_read_dac_currents_of_known_lines(tmp_path):
    path = tmp_path / "dnl.txt"
    path.write_text(" 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n 2.5e+00  1.0e+00 -3.0e-06  5.0e-07 \n")
    assert dco.read_dac_currents(path, [0, 1]) == {0: pytest.approx(3.0e-06), 1: pytest.approx(2.5e-06)}


@pytest.mark.parametrize("text", [" 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n",
                                  " 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n",
                                  " 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n 2.5e+00  1.0e+00 -3.0e-06 \n",
                                  " 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n 2.5e+00  1.0e+00 -3.0e-06 nan \n",
                                  " 2.5e+00  0.0e+00 -1.0e-06 -2.0e-06 \n 2.5e+00  0.5e+00 -3.0e-06 1e-7 \n"])
def test_read_dac_currents_refuses_missing_or_garbled_lines(tmp_path, text):
    path = tmp_path / "dnl.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        dco.read_dac_currents(path, [0, 1])


# schedule, states and sources

def test_states_hold_every_band_at_both_ends_and_the_gain_codes():
    states = dco.bench_states()
    assert len(states) == len(set(states)) == 2 * dco.BANDS + len(dco.GAIN_CODES)
    for band in range(dco.BANDS):
        assert (band, 0) in states and (band, dco.FINE_TOP) in states
    gain = [fine for band, fine in states if band == dco.GAIN_BAND and 0 < fine < dco.FINE_TOP]
    assert sorted(gain) == list(dco.GAIN_CODES)


def test_states_move_by_one_band_or_within_one_band():
    states = dco.bench_states()
    for (band, fine), (next_band, next_fine) in zip(states, states[1:]):
        assert abs(next_band - band) <= 1
        assert next_band == band or next_fine == fine or (next_band, next_fine) == (dco.GAIN_BAND - 1, dco.FINE_TOP)


def test_schedule_settles_longer_after_a_fine_step():
    slowest = 3.0e9
    segments = dco.schedule([(0, 0), (1, 0), (1, 1023)], slowest)
    period0, period1 = (1 + 15 * dco.BAND_LOAD) / slowest, (1 + 14 * dco.BAND_LOAD) / slowest
    assert segments[0][2] == 0.0
    assert segments[0][4] == pytest.approx(dco.START + dco.START_CYCLES * period0)
    assert segments[0][3] == pytest.approx(segments[0][4] + dco.WINDOW_CYCLES * period0)
    assert dco.schedule([(0, 0)], slowest, long_windows=True)[0][3] == pytest.approx(
        segments[0][4] + dco.GAIN_WINDOW_CYCLES * period0)
    gain = dco.schedule([(dco.GAIN_BAND, 0)], slowest)[0]
    gain_period = (1 + (15 - dco.GAIN_BAND) * dco.BAND_LOAD) / slowest
    assert gain[3] - gain[4] == pytest.approx(dco.GAIN_WINDOW_CYCLES * gain_period)
    assert segments[1][4] == pytest.approx(dco.BAND_SETTLE_CYCLES * period1)
    assert segments[2][4] == pytest.approx(dco.FINE_SETTLE_CYCLES * period1)
    assert segments[2][2] == segments[1][3]
    assert segments[2][3] - segments[2][2] == pytest.approx((dco.FINE_SETTLE_CYCLES + dco.WINDOW_CYCLES) * period1)


def test_schedule_refuses_codes_out_of_range():
    with pytest.raises(BenchError):
        dco.schedule([(16, 0)], 1.5e9)
    with pytest.raises(BenchError):
        dco.schedule([(0, 1024)], 1.5e9)


def test_plan_needs_a_known_process(monkeypatch):
    for name, value in (("CORNER", "ss_hot"), ("VDD", "1.14"), ("VCC", "2.375"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert dco.plan() == pytest.approx(dco.PLANS["ss"])
    # 98 K above 27 C lowers the plan by 3.04 %
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert dco.plan() == pytest.approx(tuple(0.96962 * value for value in dco.PLANS["ss"]))
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(BenchError):
        dco.plan()


def test_code_sources_step_the_right_bits():
    segments = [(5, 0, 0.0, 1e-9, 0.5e-9), (6, 512, 1e-9, 2e-9, 0.2e-9)]
    text = dco.code_sources(segments, 1.2)
    lines = {line.split()[0]: line for line in text.split("\n")}
    # Band 5 to 6 turns bit 0 off and bit 1 on, and fine 512 turns bit 9 on, each 60 ps ahead of 1 ns
    assert dco.LAUNCH == 60e-12
    assert "pwl(0 1.2 9.4e-10 1.2 9.7e-10 0)" in lines["Vband0"]
    assert "pwl(0 0 9.4e-10 0 9.7e-10 1.2)" in lines["Vband1"]
    assert lines["Vband2"].endswith("pwl(0 1.2)")
    assert "pwl(0 0 9.4e-10 0 9.7e-10 1.2)" in lines["Vfine9"]
    assert lines["Vfine8"].endswith("pwl(0 0)")
    assert "Xfine9 fine9 fine9_in vdd 0 sg13g2_buf_2" in text


# divider count across frequency steps

def stepped_divider(delay, drop=None):
    """Rising edges of a DCO that steps from 3.0 to 2.2 GHz, and div edges made every 16 cycles a fixed
    delay after their making edge; drop removes one cycle from the count after that div edge."""
    periods = np.where(np.arange(400) < 200, 1 / 3.0e9, 1 / 2.2e9)
    rise = np.cumsum(periods)
    making = np.arange(20, 380, 16)
    if drop is not None:
        making[drop:] -= 1
    return rise, rise - periods / 2, rise[making] + delay


def test_divider_delay_found_and_count_clean():
    rise, fall, div = stepped_divider(1.1e-9)
    delay, fit = dco.divider_delay(rise, div)
    assert abs(delay - 1.1e-9) < 2e-12 and fit < 0.02
    shift = delay + 0.5 * np.median(np.diff(rise))
    assert dco.count_errors(rise, fall, div, delay=shift) == 0


def test_plain_count_miscounts_across_the_step():
    rise, fall, div = stepped_divider(1.1e-9)
    assert dco.count_errors(rise, fall, div) >= 1


def test_dropped_cycle_counted():
    rise, fall, div = stepped_divider(1.1e-9, drop=5)
    delay, _ = dco.divider_delay(rise, div)
    assert dco.count_errors(rise, fall, div, delay=delay + 0.5 * np.median(np.diff(rise))) == 1


def test_divider_delay_refuses_garbled_edges():
    rise, _, div = stepped_divider(1.1e-9)
    with pytest.raises(dco.BenchError):
        dco.divider_delay(rise[::-1], div)
    with pytest.raises(dco.BenchError):
        dco.divider_delay(rise[:2], div)
    with pytest.raises(dco.BenchError):
        dco.divider_delay(rise, div + np.linspace(0, 0.4e-9, div.size))
