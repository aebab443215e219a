"""Tests of the tuning fit, the logic settings and the cycle records of the loop bench"""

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


def evaluate(expression, values):
    """Value of a B-source expression with the named nodes at the given voltages."""
    text = re.sub(r"v\((\w+)\)", lambda match: repr(values[match.group(1)]), expression.strip("{}"))
    return eval(text, {"min": min, "max": max, "abs": abs})


def code_levels(band_code, fine_code, vdd):
    values = {f"band{k}": vdd * ((band_code >> k) & 1) for k in range(4)}
    values |= {f"fine{k}": vdd * ((fine_code >> k) & 1) for k in range(10)}
    return values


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


def test_lock_code_and_a_target_beyond_the_band():
    print("finding the lock code of a band, and refusing a target it cannot reach")
    fit = loop.fit_band(CODES, band(2.45e9, 0.2e6))
    assert loop.lock_code(fit, 2.40e9) == 262
    assert loop.lock_code(fit, 2.49e9) == 712
    assert loop.lock_code(fit, 2.7e9) is None


def test_plant_fit_follows_the_model():
    print("the integrator's fit from the model's band frequency, gain and bend")
    parameters = {"band_hz": [2.4e9 + 0.15e9 * k for k in range(16)], "fine_gain": 1e-4, "fine_bend": -0.1}
    fit = loop.plant_fit(parameters, 3)
    base = parameters["band_hz"][3]
    for code in (0, 300, 512, 900, 1023):
        offset = code - 512
        expected = base * (1 + 1e-4 * (offset - 0.1 * offset**2 / 2046))
        assert loop.band_frequency(fit, code) == pytest.approx(expected, rel=1e-12)
    assert loop.fine_gain(fit, 512) == pytest.approx(base * 1e-4)


def test_fit_expression_follows_the_code_bits():
    print("evaluating the integrator's tuning curve at several codes")
    fits = {7: loop.fit_band(CODES, band(2.50e9, 0.20e6, 20.0)), 8: loop.fit_band(CODES, band(2.65e9, 0.22e6))}
    expression = loop.fit_expression(fits, 1.2)
    for band_code, fine_code in [(7, 512), (7, 100), (8, 900), (8, 3), (12, 512), (2, 700)]:
        expected = loop.band_frequency(fits[min(max(band_code, 7), 8)], fine_code) / 1e9
        assert evaluate(expression, code_levels(band_code, fine_code, 1.2)) == pytest.approx(expected, rel=1e-9)


def test_sum_expression_counts_ones():
    print("reading 64 TDC outputs as a count of ones")
    nodes = [f"q{k}" for k in range(64)]
    expression = loop.sum_expression(nodes, [1] * 64, 1.14)
    levels = {name: (1.14 if k < 41 else 0.0) for k, name in enumerate(nodes)}
    assert evaluate(expression, levels) == pytest.approx(41)
    levels = {name: (1.14 if k >= 60 else 0.0) for k, name in enumerate(nodes)}
    assert evaluate(expression, levels) == pytest.approx(4)


def test_logic_parameters_of_a_plant():
    print("P and G in the logic's formats")
    found = loop.logic_parameters(6, 530, 37.4, 0.072)
    assert found == {"PRESET_TRACK": 1, "PRESET_BAND": 6, "PRESET_FINE": 530, "PRESET_PERIOD_STEPS": 37,
                     "PRESET_DRIFT": 4719}
    with pytest.raises(BenchError):
        loop.logic_parameters(6, 530, 300.0, 0.072)
    with pytest.raises(BenchError):
        loop.logic_parameters(6, 530, 37.4, 1.5)


def test_normalised_gains_come_from_the_rtl():
    print("Kp G and Ki G from the RTL's defaults")
    kp, ki = loop.normalised_gains()
    assert 0.05 < kp < 0.3
    assert 0.001 < ki < 0.01
    assert kp > 10 * ki


def test_gear_shift_after_the_first_clean_window():
    print("the high gear ends with the first 16-cycle window free of saturated codes")
    clean = np.full(48, 35)
    assert loop.gear_shift(clean) == 16
    early = clean.copy()
    early[3] = 64
    assert loop.gear_shift(early) == 32
    late = clean.copy()
    late[20] = 0
    assert loop.gear_shift(late) == 16
    with pytest.raises(BenchError):
        loop.gear_shift(np.tile([64, 30], 24))


def test_cycle_record_reads_the_tdc_before_the_next_edge():
    print("a made-up run with the TDC reading changing 0.5 ns after each reference edge")
    period = loop.REF_PERIOD
    ref = 1e-9 + period * np.arange(5)
    t = np.linspace(0, 1e-9 + 5 * period, 20001)
    readings = np.array([40, 36, 33, 31, 30])
    ones = np.full(t.size, 32.0)
    for edge, reading in zip(ref, readings):
        ones[t >= edge + 0.5e-9] = reading
    fine = np.full(t.size, 600)
    fine[t >= ref[2] + 0.2e-9] = 605
    table = {"v(tdcones)": ones, "v(sign)": np.where(ones > 32, 1.2, 0.0)}
    table |= {f"v(fine{k})": 1.2 * ((fine >> k) & 1) for k in range(10)}
    errors = np.array([80e-12, 60e-12, 30e-12, 10e-12, -5e-12])
    record = loop.cycle_record(t, table, ref, ref + errors, errors, 1.2)
    assert list(record["ones"]) == [40, 36, 33, 31]
    assert list(record["signs"]) == [1, 1, 1, 0]
    assert list(record["fine"]) == [600, 600, 600, 605]
    assert record["div"] == pytest.approx(ref[:4] + errors[:4])
    with pytest.raises(BenchError):
        loop.cycle_record(t, table, ref[:1], ref[:1] + errors[:1], errors[:1], 1.2)


def pulses(edges, high, t):
    """A 0-to-1 V pulse train with 10 ps ramps, rising at each edge and falling high seconds later."""
    level = np.zeros_like(t)
    for edge in edges:
        level += np.clip((t - edge) / 10e-12 + 0.5, 0, 1) - np.clip((t - edge - high) / 10e-12 + 0.5, 0, 1)
    return level


@pytest.mark.parametrize("start", [150e-12, -90e-12])
def test_comparisons_start_at_the_first_comparison(start):
    print(f"a div train {start * 1e12:.0f} ps from the reference reads that error at the logic's first comparison")
    period = loop.REF_PERIOD
    first = 5e-9
    t = np.arange(0, first + 4 * period, 2e-12)
    ref = first + period * np.arange(4)
    div = first + period * np.arange(1, 4) + start + np.array([0, 40e-12, 80e-12])
    table = {"time": t, "v(tdcref)": pulses(ref, period / 2, t), "v(tdcdiv)": pulses(div, period / 2, t)}
    ref_edges, div_edges, errors = loop.comparisons(table, first, 1.0)
    assert ref_edges[0] == pytest.approx(first + 2 * period, abs=1e-12)
    assert errors[0] == pytest.approx(start + 40e-12, abs=1e-12)
    assert errors[1] == pytest.approx(start + 80e-12, abs=1e-12)


def test_comparisons_refuse_a_run_without_div_edges():
    print("a restart run whose divider never restarted gives no step")
    t = np.arange(0, 30e-9, 5e-12)
    table = {"time": t, "v(tdcref)": pulses(5e-9 + loop.REF_PERIOD * np.arange(4), 3e-9, t),
             "v(tdcdiv)": np.zeros_like(t)}
    with pytest.raises(BenchError):
        loop.comparisons(table, 5e-9, 1.0)
