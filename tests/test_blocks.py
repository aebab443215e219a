"""Tests of the block points for the loop model"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blocks  # noqa: E402
from spicerun import BenchError  # noqa: E402


def true_band(band):
    """A band plan whose period is quadratic in the band code, 1.9 GHz at band 0 and 3.6 GHz at band 15."""
    return 1 / (1 / 1.9e9 - band * (1 / 1.9e9 - 1 / 3.6e9) / 15 + 2e-14 * band * (15 - band))


def measured(fine_gain=1.05e-4):
    states = blocks.dco_states()
    values = [true_band(band) * (1 + fine_gain * (fine - 512)) for band, fine in states]
    return states, values


def test_band_plan_recovers_every_band_and_the_gain():
    print("three bands and two codes give all sixteen mid-code frequencies and the fine gain")
    states, values = measured()
    assert len(states) == 4
    band_hz, fine_gain = blocks.band_plan(states, values)
    assert band_hz == pytest.approx([true_band(band) for band in range(16)], rel=1e-9)
    assert fine_gain == pytest.approx(1.05e-4, rel=1e-9)


def test_band_plan_order_of_states_does_not_matter():
    states, values = measured()
    band_hz, fine_gain = blocks.band_plan(states[::-1], values[::-1])
    assert band_hz[7] == pytest.approx(true_band(7), rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "falling_fine", "falling_band", "zero"])
def test_garbled_dco_points_fail(change):
    print(f"DCO points with {change} must fail")
    states, values = measured()
    values = list(values)
    if change == "nan":
        values[0] = np.nan
    elif change == "short":
        values = values[:-1]
    elif change == "falling_fine":
        at = states.index((blocks.GAIN_BAND, 768))
        values[at] = 0.5 * values[at]
    elif change == "falling_band":
        at = states.index((14, 512))
        values[at] = 0.5 * values[at]
    else:
        values[1] = 0.0
    with pytest.raises(BenchError):
        blocks.band_plan(states, values)


def test_lock_points_and_band_step():
    print("each target's band reaches it nearest mid-code, and the band step is in fine codes")
    states, values = measured()
    band_hz, fine_gain = blocks.band_plan(states, values)
    found = blocks.assemble(band_hz, fine_gain, {"step": 10e-12, "offset": -5e-12, "span_negative": -330e-12,
                                                 "span_positive": 320e-12})
    for target, band, fine in zip(blocks.TARGETS_HZ, found["lock_band"], found["lock_fine"]):
        assert blocks.frequency(band_hz, fine_gain, band, fine) == pytest.approx(target, abs=0.6 * fine_gain * target)
        others = [abs(blocks.MID_CODE + (target / band_hz[b] - 1) / fine_gain - 512) for b in range(16)]
        assert abs(fine - 512) <= min(others) + 1
    band = found["lock_band"][1]
    step = found["band_step_codes"]
    assert step * band_hz[band] * fine_gain == pytest.approx(band_hz[band + 1] - band_hz[band], rel=1e-9)
    assert found["kdco_hz_per_code"][0] == pytest.approx(band_hz[found["lock_band"][0]] * fine_gain)
    assert found["tdc_step_s"] == 10e-12 and found["tdc_offset_s"] == -5e-12


def test_no_band_reaches_a_target():
    with pytest.raises(BenchError):
        blocks.lock_point(np.full(16, 1e9) * np.linspace(1, 1.5, 16), 1e-4, 2.4e9)


@pytest.mark.parametrize("points", [
    {"step": 0.0, "offset": 0.0, "span_negative": -3e-10, "span_positive": 3e-10},
    {"step": 1e-11, "offset": 4e-10, "span_negative": -3e-10, "span_positive": 3e-10},
    {"step": 1e-11, "offset": np.nan, "span_negative": -3e-10, "span_positive": 3e-10},
])
def test_garbled_tdc_points_fail(points):
    with pytest.raises(BenchError):
        blocks.checked_tdc(points)


def test_tdc_points_from_the_short_sweep(monkeypatch):
    print("tdc.quick is used when it exists, and a missing key fails")
    quick = {"step": 1.1e-11, "offset": -2e-12, "span_negative": -3.4e-10, "span_positive": 3.3e-10}
    monkeypatch.setattr(blocks, "bench_module", lambda name: SimpleNamespace(quick=lambda folder, corner: quick))
    assert blocks.tdc_points("folder", {"name": "tt"}) == quick
    short = dict(quick)
    del short["offset"]
    monkeypatch.setattr(blocks, "bench_module", lambda name: SimpleNamespace(quick=lambda folder, corner: short))
    with pytest.raises(BenchError):
        blocks.tdc_points("folder", {"name": "tt"})
