"""Tests of the fine DAC carry sweep's measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco_carry  # noqa: E402
from spicerun import BenchError  # noqa: E402

STEP_HZ = 250e3


def staircase(errors=None, f0=2.5e9, step=STEP_HZ):
    """{code: frequency} of a straight tuning curve whose step at each carry in errors is off by that many LSB."""
    errors = errors or {}
    at = {}
    for code in dco_carry.staircase_codes():
        extra = sum(value for carry, value in errors.items() if code >= carry)
        at[code] = f0 + step * (code + extra)
    return at


def crossings(frequency, start, count, duty=0.5):
    """Zero crossings of a clock: rising at whole periods, falling duty of a period later."""
    period = 1 / frequency
    rises = start + period * np.arange(count)
    return np.sort(np.concatenate((rises, rises + duty * period)))


# staircase

def test_staircase_holds_both_sides_of_every_carry():
    codes = dco_carry.staircase_codes()
    assert codes[0] == 0 and codes[-1] == 1023 and len(codes) == 16
    assert codes[1:3] == [127, 128] and codes[-3:-1] == [895, 896]


# carry DNL

def test_straight_curve_has_no_dnl():
    dnl = dco_carry.carry_dnl(staircase())
    assert set(dnl) == set(dco_carry.CARRIES)
    assert max(abs(value) for value in dnl.values()) < 1e-9


def test_known_carry_errors_read_back_with_their_sign():
    dnl = dco_carry.carry_dnl(staircase({512: 0.3, 256: -0.6}))
    assert dnl[512] == pytest.approx(0.3, abs=1e-6)
    assert dnl[256] == pytest.approx(-0.6, abs=1e-6)
    assert dnl[128] == pytest.approx(0.0, abs=1e-6)


def test_dnl_is_in_local_steps():
    # A curve twice as steep above code 512, whose step across 512 is the mean of the slopes beside it,
    # reads zero at every carry, because each carry is judged against the slopes next to it
    def frequency(code):
        if code < 512:
            return 2.5e9 + STEP_HZ * code
        return 2.5e9 + STEP_HZ * (511 + 1.5) + 2 * STEP_HZ * (code - 512)
    dnl = dco_carry.carry_dnl({code: frequency(code) for code in dco_carry.staircase_codes()})
    assert max(abs(value) for value in dnl.values()) < 1e-9
    # Judged against the whole range's mean step of about 1.5 instead, carry 640's step of 2 would read 0.33
    assert dnl[640] == pytest.approx(0.0, abs=1e-9)


def test_a_missing_code_fails():
    at = staircase()
    del at[767]
    with pytest.raises(BenchError, match="lack codes"):
        dco_carry.carry_dnl(at)


def test_a_falling_segment_fails():
    at = staircase()
    at[255] = at[128] - 1e3
    with pytest.raises(BenchError, match="does not rise"):
        dco_carry.carry_dnl(at)


def test_a_garbled_frequency_fails():
    at = staircase()
    at[384] = float("nan")
    with pytest.raises(BenchError, match="not finite"):
        dco_carry.carry_dnl(at)


# worst carry

def test_worst_takes_the_largest_magnitude_in_both_orders():
    assert dco_carry.worst_carry({(11, 128): 0.2, (15, 512): -0.45}) == (0.45, (15, 512))
    assert dco_carry.worst_carry({(11, 128): -0.45, (15, 512): 0.2}) == (0.45, (11, 128))


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        dco_carry.worst_carry({})
    with pytest.raises(BenchError):
        dco_carry.worst_carry({(11, 128): float("nan")})


# window frequency

def test_window_frequency_of_a_known_clock():
    found = crossings(2.5e9, 1e-9, 60, duty=0.43)
    assert dco_carry.window_frequency(found, 1e-9) == pytest.approx(2.5e9, rel=1e-9)


def test_window_frequency_starts_at_its_start():
    # Slow before 10 ns, fast after: only the fast part is read
    slow = crossings(2.0e9, 0.0, 20)
    fast = crossings(2.6e9, 10e-9, 60)
    assert dco_carry.window_frequency(np.concatenate((slow, fast)), 10e-9) == pytest.approx(2.6e9, rel=1e-9)


def test_window_frequency_needs_its_whole_window():
    with pytest.raises(BenchError, match="fewer than"):
        dco_carry.window_frequency(crossings(2.5e9, 0.0, 20), 0.0)


# band choice

def test_lock_band_takes_the_code_nearest_mid_scale():
    curve = {band: (np.array([0, 512, 1023]), np.array([2.2e9, 2.3e9, 2.4e9]) * (1 + 0.05 * band)) for band in range(4)}
    # 2.40 GHz is band 0's top code, band 1's code about 514 and band 2's code 0 region
    band, code = dco_carry.lock_band(curve, 2.40e9)
    assert band == 1 and code == pytest.approx(512 + (2.40e9 / 1.05 - 2.3e9) / 0.1e9 * 511, abs=1)


def test_lock_band_beyond_every_band_fails():
    curve = {0: (np.array([0, 512, 1023]), np.array([2.2e9, 2.3e9, 2.4e9]))}
    with pytest.raises(BenchError, match="no band reaches"):
        dco_carry.lock_band(curve, 2.85e9)


def test_read_tuning(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,fine,f_ghz\n0,0,2.20000\n0,512,2.30000\n0,1023,2.40000\n")
    curve = dco_carry.read_tuning(path)
    assert list(curve[0][0]) == [0, 512, 1023] and curve[0][1][1] == pytest.approx(2.3e9)


def test_read_tuning_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        dco_carry.read_tuning(tmp_path / "tuning.csv")
    path = tmp_path / "tuning.csv"
    path.write_text("band,fine,f_ghz\n0,0,2.2x\n")
    with pytest.raises(BenchError, match="garbled"):
        dco_carry.read_tuning(path)
    path.write_text("0,0,2.2\n")
    with pytest.raises(BenchError, match="does not start"):
        dco_carry.read_tuning(path)
