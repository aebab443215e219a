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


def test_gap_reads_negative():
    assert dco.band_overlaps([2.0e9, 2.3e9], [2.2e9, 2.5e9]) == pytest.approx([-50.0])


def test_overlap_refuses_a_band_that_falls_with_fine_code():
    with pytest.raises(BenchError, match="band 1"):
        dco.band_overlaps([2.0e9, 2.3e9], [2.2e9, 2.25e9])


def test_overlap_refuses_missing_or_garbled_bands():
    with pytest.raises(BenchError):
        dco.band_overlaps([2.0e9], [2.2e9])
    with pytest.raises(BenchError):
        dco.band_overlaps([2.0e9, 2.1e9], [2.2e9])
    with pytest.raises(BenchError):
        dco.band_overlaps([2.0e9, np.nan], [2.2e9, 2.4e9])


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


# schedule and sources

def test_schedule_gives_each_state_its_cycles():
    segments = dco.schedule([(0, 0), (15, 1023)], 10)
    assert segments[0][2] == 0.0
    assert segments[0][3] == pytest.approx(dco.START + 10 / dco.SLOWEST_LOW_HZ)
    assert segments[1][3] - segments[1][2] == pytest.approx(dco.SETTLE + 10 / (2 * dco.SLOWEST_LOW_HZ))


def test_schedule_refuses_codes_out_of_range():
    with pytest.raises(BenchError):
        dco.schedule([(16, 0)], 10)
    with pytest.raises(BenchError):
        dco.schedule([(0, 1024)], 10)


def test_code_sources_step_the_right_bits():
    segments = [(5, 0, 0.0, 1e-9), (6, 512, 1e-9, 2e-9)]
    text = dco.code_sources(segments, 1.2)
    lines = {line.split()[0]: line for line in text.split("\n")}
    # Band 5 to 6 turns bit 0 off and bit 1 on, and fine 512 turns bit 9 on
    assert "pwl(0 1.2 1e-09 1.2 1.03e-09 0)" in lines["Vband0"]
    assert "pwl(0 0 1e-09 0 1.03e-09 1.2)" in lines["Vband1"]
    assert lines["Vband2"].endswith("pwl(0 1.2)")
    assert "pwl(0 0 1e-09 0 1.03e-09 1.2)" in lines["Vfine9"]
    assert lines["Vfine8"].endswith("pwl(0 0)")
    assert "Xfine9 fine9 fine9_in vdd 0 sg13g2_buf_2" in text
