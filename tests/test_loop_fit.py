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


@pytest.mark.parametrize("carry", [1.5, -0.8])
def test_carry_fit_recovers_gain_and_step(carry):
    print(f"held codes across a carry of {carry:+.1f} codes give it back with the gain")
    codes = np.array([468, 532, 511, 512])
    offset = codes - 512
    groups = np.floor(codes / 128) - 4
    frequencies = 2.4e9 + 240e3 * (offset - 0.15 * offset**2 / 2048 + carry * groups)
    base, gain, step, worst = loop.carry_fit(codes, frequencies, -0.15)
    assert base == pytest.approx(2.4e9, rel=1e-12) and gain == pytest.approx(240e3, rel=1e-9)
    assert step == pytest.approx(carry, abs=1e-6) and worst < 1e-6


def test_carry_fit_refuses_codes_on_one_side_or_too_few():
    print("held codes all in one group, or three of them, fail")
    with pytest.raises(BenchError):
        loop.carry_fit([400, 420, 440, 460], [2.40e9, 2.41e9, 2.42e9, 2.43e9], 0.0)
    with pytest.raises(BenchError):
        loop.carry_fit([468, 511, 512], [2.40e9, 2.41e9, 2.42e9], 0.0)


def test_carry_code_is_the_nearest_multiple_of_128():
    print("the carry nearest a code, kept inside the range")
    assert loop.carry_code(575) == 512 and loop.carry_code(603) == 640 and loop.carry_code(30) == 128
    assert loop.carry_code(1000) == 896


def test_step_plant_follows_the_fit():
    print("the model's plant takes the step deck's band, gain, bend and carry")
    from model import loop as loopmodel
    parameters = {"band_hz": [2.2e9 + 0.1e9 * k for k in range(16)], "fine_gain": 1e-4, "fine_bend": 0.0}
    fit = {"base_hz": 2.45e9, "gain_hz": 0.23e6, "bend": -0.12, "carry": 1.4}
    plant = loop.step_plant(parameters, 3, fit)
    for code in (200, 450, 511, 512, 700):
        offset = code - 512
        expected = 2.45e9 + 0.23e6 * (offset - 0.12 * offset**2 / 2048 + 1.4 * (code // 128 - 4))
        assert loopmodel.dco_frequency(plant, 3, code) == pytest.approx(expected, rel=1e-12)
    assert plant["band_hz"][4] == parameters["band_hz"][4]
    assert parameters["band_hz"][3] == pytest.approx(2.5e9) and "fine_carry" not in parameters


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


def model_plant():
    """A plant of the model whose band 8 reaches 2.4 GHz near fine code 512."""
    return {"ref_hz": 150e6, "band_hz": [2.4e9 * (1 + 0.05 * (k - 8)) for k in range(16)], "fine_gain": 1e-4,
            "fine_bend": -0.15, "tdc_step_s": 12e-12, "tdc_offset_s": -4e-12, "tdc_taps": 64}


@pytest.mark.parametrize("scale", [1 + 3e-4, 1 - 2e-4])
def test_anchored_plant_takes_the_run_s_own_drift(scale):
    print(f"a run whose DCO is {scale:.4f} times the model's gives that scale back")
    from model import loop as loopmodel
    plant = model_plant()
    applied = np.array([512, 512, 515, 509, 511, 514, 510, 512, 513, 512])
    periods = 16 / (scale * loopmodel.dco_frequency(plant, 8, applied))
    errors = np.concatenate(([30e-12], 30e-12 + np.cumsum(periods - 1 / 150e6)))[:applied.size]
    anchored, found = loop.anchored_plant(plant, 8, errors, applied, 0, first=2)
    assert found == pytest.approx(scale, abs=1e-9)
    assert anchored["band_hz"][8] == pytest.approx(plant["band_hz"][8] * scale)
    assert anchored["band_hz"][7] == plant["band_hz"][7] and plant["band_hz"][8] == 2.4e9


def test_anchored_plant_refuses_a_short_record():
    print("four cycles before the step leave too few to match the band to")
    with pytest.raises(BenchError):
        loop.anchored_plant(model_plant(), 8, np.zeros(4), np.full(4, 512), 0, first=2)


def test_replay_error_finds_the_logic_s_codes_and_a_wrong_one():
    print("the model's filter on the codes taken replays the applied codes, and a code moved by 3 is found")
    from model import loop as loopmodel
    plant = model_plant()
    gains = {"kp_normalised": 0.113, "ki_normalised": 0.0034, "high_gear_cycles": 0}
    ones = np.array([32, 35, 40, 38, 30, 33, 29, 32, 35, 31, 32, 32])
    taken, at_step, preset = 2, 12, 509
    replayed = loop.replay(plant, gains, preset, ones[taken:at_step] - 32, 0, 8)
    applied = np.full(at_step, preset)
    applied[taken + loopmodel.LATENCY:] = replayed[:at_step - taken - loopmodel.LATENCY]
    assert loop.replay_error(plant, gains, preset, ones, applied, 0, 8, taken, at_step) == 0
    assert len(set(applied)) > 3
    moved = applied.copy()
    moved[7] += 3
    assert loop.replay_error(plant, gains, preset, ones, moved, 0, 8, taken, at_step) == 3
    # Taking the codes a cycle early no longer replays them
    assert loop.replay_error(plant, gains, preset, ones, applied, 0, 8, taken - 1, at_step) > 1
    with pytest.raises(BenchError):
        loop.replay_error(plant, gains, preset, ones, applied, 0, 8, 8, at_step)
