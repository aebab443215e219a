"""Buffer bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import buffer  # noqa: E402
from spicerun import BenchError  # noqa: E402


def sine(frequency, stop, points_per_period=100, amplitude=0.4):
    t = np.linspace(0.0, stop, int(stop * frequency * points_per_period) + 1)
    return t, amplitude * np.sin(2 * np.pi * frequency * t)


def test_segment_frequency_of_sine():
    t, v = sine(2.4e9, 6e-9)
    assert buffer.segment_frequency(t, v, 1e-9, 5e-9) == pytest.approx(2.4e9, rel=1e-3)


def test_segment_frequency_reads_only_its_window():
    t1, v1 = sine(2.0e9, 3e-9)
    t2, v2 = sine(3.0e9, 3e-9)
    t = np.concatenate([t1, 3e-9 + t2[1:]])
    v = np.concatenate([v1, v2[1:]])
    print("two segments of 2.0 and 3.0 GHz")
    assert buffer.segment_frequency(t, v, 0.2e-9, 2.9e-9) == pytest.approx(2.0e9, rel=1e-3)
    assert buffer.segment_frequency(t, v, 3.2e-9, 5.9e-9) == pytest.approx(3.0e9, rel=1e-3)


def test_segment_frequency_too_few_edges_is_nan():
    t, v = sine(1e9, 6e-9)
    assert np.isnan(buffer.segment_frequency(t, v, 0.1e-9, 1.5e-9))


def test_segment_frequency_of_one_whole_period():
    print("one period of 1.6 GHz inside a 1.2 ns window")
    t, v = sine(1.6e9, 6e-9)
    assert buffer.segment_frequency(t, v, 0.5e-9, 1.7e-9) == pytest.approx(1.6e9, rel=1e-3)


def test_segment_frequency_refuses_bad_input():
    t, v = sine(2.4e9, 6e-9)
    with pytest.raises(BenchError):
        buffer.segment_frequency(t, v[:-1], 1e-9, 5e-9)
    with pytest.raises(BenchError):
        buffer.segment_frequency(t, v, 7e-9, 8e-9)
    with pytest.raises(BenchError):
        buffer.segment_frequency(t, v, 5e-9, 1e-9)


def test_band_for_follows_a_geometric_bank():
    bands = [0, 5, 10, 15]
    frequencies = [1.9e9 * 1.045 ** band for band in bands]
    print("bank of 4.5 % a band from 1.9 GHz")
    assert buffer.band_for(bands, frequencies, 1.9e9 * 1.045 ** 7) == 7
    assert buffer.band_for(bands, frequencies, 1.9e9 * 1.045 ** 12.4) == 12
    assert buffer.band_for(bands, frequencies, 1e9) == 0
    assert buffer.band_for(bands, frequencies, 9e9) == 15


def test_band_for_skips_a_band_that_did_not_run():
    bands = [0, 5, 10, 15]
    frequencies = [float("nan"), 1.9e9 * 1.045 ** 5, 1.9e9 * 1.045 ** 10, 1.9e9 * 1.045 ** 15]
    assert buffer.band_for(bands, frequencies, 1.9e9 * 1.045 ** 9) == 9


def test_band_for_refuses_a_falling_or_missing_bank():
    with pytest.raises(BenchError):
        buffer.band_for([0, 5, 10], [3e9, 2.5e9, 2e9], 2.4e9)
    with pytest.raises(BenchError):
        buffer.band_for([0, 5, 10], [float("nan"), float("nan"), 2e9], 2.4e9)


def test_fine_for_interpolates_in_both_directions():
    assert buffer.fine_for(2.40e9, 2.30e9, 2.50e9, [128, 896]) == 512
    assert buffer.fine_for(2.35e9, 2.30e9, 2.50e9, [128, 896]) == 320
    print("a target above the upper probe lands past its code")
    assert buffer.fine_for(2.55e9, 2.30e9, 2.50e9, [128, 896]) == 1088
    assert buffer.fine_for(2.25e9, 2.30e9, 2.50e9, [128, 896]) == -64


def test_fine_for_refuses_a_flat_or_reversed_slope():
    with pytest.raises(BenchError):
        buffer.fine_for(2.4e9, 2.5e9, 2.3e9, [128, 896])
    with pytest.raises(BenchError):
        buffer.fine_for(2.4e9, 2.4e9, 2.4e9, [128, 896])
    with pytest.raises(BenchError):
        buffer.fine_for(2.4e9, float("nan"), 2.5e9, [128, 896])


def test_swing_of_square_wave():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t * 1e9) % 1.0 < 0.5, 2.5, 2.1)
    assert buffer.swing(v) == pytest.approx(0.4, abs=1e-9)
    v[5000] = 3.0
    print("one overshoot does not move the swing")
    assert buffer.swing(v) == pytest.approx(0.4, abs=1e-9)


def test_swing_refuses_short_or_broken_record():
    with pytest.raises(BenchError):
        buffer.swing([2.5, 2.1])
    with pytest.raises(BenchError):
        buffer.swing([2.5, 2.1] * 10 + [float("nan")])


def test_code_sources_hold_each_segment():
    text = buffer.code_sources([(5, 704), (9, 579)], 2e-9, 1.2)
    lines = {line.split()[0]: line for line in text.split("\n")}
    print("band 5 then 9: bit 0 stays high, bit 1 stays low, bit 2 falls, bit 3 rises, fine bit 7 falls")
    assert "pwl(0 1.2 2e-09 1.2 2.02e-09 1.2)" in lines["Vband0"]
    assert "pwl(0 0 2e-09 0 2.02e-09 0)" in lines["Vband1"]
    assert "pwl(0 1.2 2e-09 1.2 2.02e-09 0)" in lines["Vband2"]
    assert "pwl(0 0 2e-09 0 2.02e-09 1.2)" in lines["Vband3"]
    assert "pwl(0 1.2 2e-09 1.2 2.02e-09 0)" in lines["Vfine7"]
    assert "Xbufband3 band3 band3_in vdd 0 sg13g2_buf_1" in lines["Xbufband3"]


def test_block_of_groups_by_top_instance():
    assert buffer.block_of("xdriver.xs1.xq1") == "xdriver"
    assert buffer.block_of("xqlinkp") == "link load"


# figures

def result(frequency=2.85e9, duty=0.5, swing=0.4, power=0.015, vce=1.3):
    return (frequency, duty, swing, power, vce)


def test_summary_gives_duty_in_percent_for_each_target():
    print("duty shares of 0.482 and 0.517 print as 48.2 and 51.7 %")
    figures = buffer.summary([result(2.40e9, 0.482), result(2.85e9, 0.517)], [2.40, 2.85])
    assert figures["duty_pct"] == pytest.approx([48.2, 51.7])


def test_summary_takes_the_largest_vce_in_either_order():
    print("Vce of 1.21 and 1.47 V give 1.47 V, listed either way round")
    low, high = result(2.40e9, vce=1.21), result(2.85e9, vce=1.47)
    assert buffer.summary([low, high], [2.40, 2.85])["vce_max_v"] == pytest.approx(1.47)
    low, high = result(2.40e9, vce=1.47), result(2.85e9, vce=1.21)
    assert buffer.summary([low, high], [2.40, 2.85])["vce_max_v"] == pytest.approx(1.47)


def test_summary_takes_swing_and_power_at_the_highest_target():
    print("swing and power come from 2.85 GHz whichever order the targets are in")
    runs = [result(2.40e9, swing=0.35, power=0.012), result(2.85e9, swing=0.41, power=0.016)]
    for order in (slice(None), slice(None, None, -1)):
        figures = buffer.summary(runs[order], [2.40, 2.85][order])
        assert figures["swing_mv"] == pytest.approx(410.0)
        assert figures["power_mw"] == pytest.approx(16.0)


def test_summary_of_one_mismatch_target():
    target = buffer.MISMATCH_TARGETS_GHZ[0]
    figures = buffer.summary([result(target * 1e9, 0.493)], buffer.MISMATCH_TARGETS_GHZ)
    assert figures["duty_pct"] == pytest.approx([49.3])


def test_summary_refuses_garbled_results():
    print("a missed frequency, a duty outside 0 to 1, a value that is not finite or a missing target raise")
    with pytest.raises(BenchError):
        buffer.summary([result(2.60e9)], [2.85])
    with pytest.raises(BenchError):
        buffer.summary([result(duty=49.3)], [2.85])
    with pytest.raises(BenchError):
        buffer.summary([result(vce=float("nan"))], [2.85])
    with pytest.raises(BenchError):
        buffer.summary([result()], [2.40, 2.85])
    with pytest.raises(BenchError):
        buffer.summary([(2.85e9, 0.5, 0.4)], [2.85])


def test_segment_starts_after_a_shorter_first():
    print("a 1 ns warm-up, then 1.6 ns segments")
    assert buffer.segment_starts(4, 1.6e-9, 1.0e-9) == pytest.approx([0.0, 1.0e-9, 2.6e-9, 4.2e-9])
    assert buffer.segment_starts(3, 2e-9) == pytest.approx([0.0, 2e-9, 4e-9])


def test_code_sources_follow_a_warm_up():
    text = buffer.code_sources([(5, 0), (9, 0)], 2e-9, 1.2, first=1e-9)
    lines = {line.split()[0]: line for line in text.split("\n")}
    assert "pwl(0 0 1e-09 0 1.02e-09 1.2)" in lines["Vband3"]
