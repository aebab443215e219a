"""Tests of the tuning fit and the loop settings of the loop bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from spicerun import BenchError  # noqa: E402

CODES = np.array([0, 512, 1023])


def band(f_mid, gain, curvature=0.0):
    """Frequencies of a made-up band at CODES, in Hz."""
    x = CODES - 512
    return f_mid + gain * x + curvature * x**2


def evaluate(expression, band_code, fine_code, vdd):
    """Value of a fit expression with the code bits set at the logic's levels."""
    values = {f"band{k}": vdd * ((band_code >> k) & 1) for k in range(4)}
    values |= {f"fine{k}": vdd * ((fine_code >> k) & 1) for k in range(10)}
    text = re.sub(r"v\((\w+)\)", lambda match: repr(values[match.group(1)]), expression.strip("{}"))
    return eval(text, {"min": min, "max": max, "abs": abs})


def test_fit_recovers_a_quadratic_band():
    print("fitting a band with a known gain and curvature")
    fit = loop.fit_band(CODES, band(2.5e9, 0.2e6, 50.0))
    assert loop.band_frequency(fit, 512) == pytest.approx(2.5e9)
    assert loop.fine_gain(fit, 512) == pytest.approx(0.2e6)
    assert loop.fine_gain(fit, 612) == pytest.approx(0.2e6 + 2 * 50.0 * 100)


def test_fit_refuses_a_falling_or_short_band():
    print("refusing a band that falls with the fine code, or has two points")
    with pytest.raises(BenchError):
        loop.fit_band(CODES, band(2.5e9, -0.2e6))
    with pytest.raises(BenchError):
        loop.fit_band(CODES[:2], band(2.5e9, 0.2e6)[:2])


def test_lock_point_prefers_the_code_nearest_mid_scale():
    print("choosing between two bands that both reach the target")
    fits = {5: loop.fit_band(CODES, band(2.45e9, 0.2e6)), 6: loop.fit_band(CODES, band(2.55e9, 0.2e6))}
    assert loop.lock_point(fits, 2.40e9) == (5, 262)
    assert loop.lock_point(fits, 2.52e9) == (6, 362)
    assert loop.lock_point(fits, 2.49e9) == (5, 712)
    reversed_fits = dict(reversed(list(fits.items())))
    assert loop.lock_point(reversed_fits, 2.49e9) == (5, 712)


def test_lock_point_refuses_an_unreachable_target():
    print("refusing a target beyond every band")
    fits = {5: loop.fit_band(CODES, band(2.45e9, 0.2e6))}
    with pytest.raises(BenchError):
        loop.lock_point(fits, 2.7e9)


def test_fit_expression_follows_the_code_bits():
    print("evaluating the integrator's tuning curve at several codes")
    fits = {7: loop.fit_band(CODES, band(2.50e9, 0.20e6, 20.0)), 8: loop.fit_band(CODES, band(2.65e9, 0.22e6))}
    expression = loop.fit_expression(fits, 1.2)
    for band_code, fine_code in [(7, 512), (7, 100), (8, 900), (8, 3), (12, 512), (2, 700)]:
        expected = loop.band_frequency(fits[min(max(band_code, 7), 8)], fine_code) / 1e9
        assert evaluate(expression, band_code, fine_code, 1.2) == pytest.approx(expected, rel=1e-9)


def test_nearest_band_interpolates_the_scan():
    print("finding a band from a scan of five")
    scan = np.array([1.9e9, 2.25e9, 2.7e9, 3.3e9, 3.9e9])
    assert loop.nearest_band(scan, 2.7e9) == 8
    assert loop.nearest_band(scan, 2.4e9) == 5
    assert loop.nearest_band(scan, 2.0e9) == 1
    assert loop.nearest_band(scan, 5e9) == 15


def test_mantissa_keeps_eight_bits():
    print("splitting gains into a mantissa and a shift")
    assert loop.mantissa("KP", 4.3125) == {"KP_MANTISSA": 138, "KP_SHIFT": 5}
    assert loop.mantissa("KI", 130 / 1024) == {"KI_MANTISSA": 130, "KI_SHIFT": 10}
    with pytest.raises(BenchError):
        loop.mantissa("KP", 300.0)


def test_loop_gains_scale_inversely_with_the_drift():
    print("loop gains for two plants, one twice as steep")
    slow = loop.loop_gains(0.2e6, 2.4e9, 15e-12)
    fast = loop.loop_gains(0.4e6, 2.4e9, 15e-12)
    drift = loop.REF_PERIOD * 0.2e6 / 2.4e9 / 15e-12
    kp = slow["KP_MANTISSA"] / 2 ** slow["KP_SHIFT"]
    ki = slow["KI_MANTISSA"] / 2 ** slow["KI_SHIFT"]
    assert kp * drift == pytest.approx(0.112, rel=0.01)
    assert ki * drift == pytest.approx(0.0033, rel=0.01)
    assert fast["KP_MANTISSA"] / 2 ** fast["KP_SHIFT"] == pytest.approx(kp / 2, rel=0.01)
