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


def test_step_plant_follows_the_fit():
    print("the model's plant takes the step deck's band, gain and bend")
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import loop as loopmodel
    parameters = {"band_hz": [2.2e9 + 0.1e9 * k for k in range(16)], "fine_gain": 1e-4, "fine_bend": 0.0}
    fit = loop.fit_band(CODES, band(2.45e9, 0.23e6, -15.0))
    plant = loop.step_plant(parameters, 3, fit)
    for code in (200, 450, 512, 700):
        assert loopmodel.dco_frequency(plant, 3, code) == pytest.approx(loop.band_frequency(fit, code), rel=1e-12)
    assert plant["band_hz"][4] == parameters["band_hz"][4]
    assert parameters["band_hz"][3] == pytest.approx(2.5e9)


def test_fitted_lock_code_is_not_rounded():
    print("the lock code of a fitted band, to a hundredth of a code")
    fit = loop.fit_band(CODES, band(2.45e9, 0.2e6))
    assert loop.fitted_lock_code(fit, 2.40e9) == pytest.approx(262.0, abs=0.01)
    assert loop.fitted_lock_code(fit, 2.40e9 + 0.05e6) == pytest.approx(262.25, abs=0.01)
    with pytest.raises(BenchError):
        loop.fitted_lock_code(fit, 2.7e9)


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


LOG = """ngspice run
loop_step: delay -312.5000 ps
loop_step: div 1 at 26.900000 ns
loop_step: comparison 0 on reference edge 18 error -6.3000 ps ones 32
loop_step: div 2 at 33.560000 ns
loop_step: comparison 1 on reference edge 19 error 3.9000 ps ones 33
"""


def test_module_log_reads_the_delay_edges_and_comparisons():
    print("reading the bench module's lines from a run's log")
    delay, raw, comparisons = loop.module_log(LOG)
    assert delay == pytest.approx(-312.5e-12)
    assert raw == pytest.approx([26.9e-9, 33.56e-9])
    assert comparisons == {18: (pytest.approx(-6.3e-12), 32), 19: (pytest.approx(3.9e-12), 33)}


@pytest.mark.parametrize("text", [
    LOG.replace("loop_step: delay -312.5000 ps\n", ""),
    LOG + "loop_step: delay 10.0 ps\n",
    LOG.replace("div 2 at", "div 3 at"),
    "\n".join(line for line in LOG.splitlines() if "comparison" not in line),
    "",
])
def test_module_log_refuses_a_missing_or_garbled_log(text):
    print("refusing a log without one delay, edges in order and comparisons")
    with pytest.raises(BenchError):
        loop.module_log(text)


def test_snap_edges_takes_the_nearest_edge():
    print("event times late by up to a time step go to the analog edge before them")
    edges = 1e-9 + 0.4e-9 * np.arange(20)
    events = edges[[3, 7, 12]] + np.array([5e-12, 8e-12, -3e-12])
    assert loop.snap_edges(events, edges, 0.4e-9) == pytest.approx(edges[[3, 7, 12]])
    with pytest.raises(BenchError):
        loop.snap_edges(edges[[3]] + 0.15e-9, edges, 0.4e-9)
    with pytest.raises(BenchError):
        loop.snap_edges(events, [], 0.4e-9)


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
