"""Table measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tables", ROOT / "scripts/tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def trapezoid(time, start, delay_rise, delay_fall, edge, period):
    """A 0..1 square wave that rises DELAY_RISE after START + k PERIOD and falls DELAY_FALL after the half period."""
    phase = (time - start) % period
    rise = np.clip((phase - delay_rise) / edge, 0, 1)
    fall = np.clip((phase - period / 2 - delay_fall) / edge, 0, 1)
    return np.where(time < start, 0.0, rise - fall)


# gm/ID from a sweep

def test_gm_over_id_of_exponential():
    vgs = np.linspace(0.1, 0.4, 61)
    current = 1e-9 * np.exp(vgs / 0.04)
    assert np.allclose(tables.gm_over_id(vgs, current), 25.0, rtol=1e-6)


def test_gm_over_id_of_square_law():
    vgs = np.linspace(0.5, 1.2, 701)
    current = 1e-4 * (vgs - 0.4) ** 2
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[100] == pytest.approx(2 / (0.6 - 0.4), rel=1e-3)
    assert ratio[600] == pytest.approx(2 / (1.1 - 0.4), rel=1e-3)


def test_gm_over_id_keeps_scale_of_current():
    vgs = np.linspace(0.1, 0.4, 31)
    current = 1e-9 * np.exp(vgs / 0.08)
    assert np.allclose(tables.gm_over_id(vgs, 3 * current), 12.5, rtol=1e-6)


@pytest.mark.parametrize("vgs, current", [
    ([0.1, 0.2, 0.3], [1e-9, 2e-9]),
    ([0.1, 0.2, 0.3], [1e-9, -2e-9, 3e-9]),
    ([0.1, 0.3, 0.2], [1e-9, 2e-9, 3e-9]),
    ([0.1, 0.2, 0.3], [1e-9, np.nan, 3e-9]),
    ([0.1, 0.2], [1e-9, 2e-9]),
    (["a", "b", "c"], [1e-9, 2e-9, 3e-9]),
    ([], []),
])
def test_gm_over_id_rejects_bad_sweep(vgs, current):
    with pytest.raises(tables.TableError):
        tables.gm_over_id(vgs, current)


def test_slope_of_line():
    x = np.linspace(0.0, 1.0, 11)
    assert np.allclose(tables.slope(x, 3 * x - 1), 3.0)


# fT from the current gain

def test_unity_gain_of_single_pole():
    frequency = np.logspace(6, 12, 61)
    gain = 50e9 / frequency
    assert tables.unity_gain_frequency(frequency, gain) == pytest.approx(50e9, rel=1e-9)


def test_unity_gain_with_low_frequency_plateau():
    frequency = np.logspace(6, 12, 121)
    beta, corner = 400.0, 0.5e9
    gain = beta / np.sqrt(1 + (frequency / corner) ** 2)
    assert tables.unity_gain_frequency(frequency, gain) == pytest.approx(beta * corner, rel=1e-3)


def test_unity_gain_takes_magnitude_of_negative_gain():
    frequency = np.logspace(6, 12, 61)
    assert tables.unity_gain_frequency(frequency, -20e9 / frequency) == pytest.approx(20e9, rel=1e-9)


@pytest.mark.parametrize("frequency, gain", [
    ([1e6, 1e7, 1e8], [0.5, 0.2, 0.1]),
    ([1e6, 1e7, 1e8], [50.0, 20.0, 2.0]),
    ([1e6, 1e8, 1e7], [50.0, 2.0, 0.5]),
    ([1e6, 1e7], [50.0, 2.0, 0.5]),
    ([1e6, 1e7, 1e8], [50.0, np.inf, 0.5]),
    ([0.0, 1e7, 1e8], [50.0, 2.0, 0.5]),
])
def test_unity_gain_rejects_bad_input(frequency, gain):
    with pytest.raises(tables.TableError):
        tables.unity_gain_frequency(frequency, gain)


# Delay from crossings

def test_delays_of_inverting_stage():
    time = np.linspace(0, 4e-9, 40001)
    source = trapezoid(time, 0.1e-9, 0, 0, 40e-12, 2e-9)
    target = 1 - trapezoid(time, 0.1e-9, 30e-12, 50e-12, 40e-12, 2e-9)
    fall = tables.delays(time, source, target, 0.5, 0.5, "rise", "fall")
    rise = tables.delays(time, source, target, 0.5, 0.5, "fall", "rise")
    assert np.allclose(fall, 30e-12, atol=1e-14)
    assert np.allclose(rise, 50e-12, atol=1e-14)
    assert len(fall) == 2 and len(rise) == 2


def test_delays_of_slower_fall():
    time = np.linspace(0, 4e-9, 40001)
    source = trapezoid(time, 0.1e-9, 0, 0, 40e-12, 2e-9)
    target = 1 - trapezoid(time, 0.1e-9, 50e-12, 30e-12, 40e-12, 2e-9)
    assert tables.delays(time, source, target, 0.5, 0.5, "rise", "fall")[-1] == pytest.approx(50e-12, abs=1e-14)
    assert tables.delays(time, source, target, 0.5, 0.5, "fall", "rise")[-1] == pytest.approx(30e-12, abs=1e-14)


def test_delays_take_first_output_edge():
    time = np.linspace(0, 1e-9, 10001)
    source = np.clip((time - 100e-12) / 20e-12, 0, 1)
    target = np.ones_like(time)
    target[(time > 130e-12) & (time < 160e-12)] = 0
    target[time > 200e-12] = 0
    assert tables.delays(time, source, target, 0.5, 0.5, "rise", "fall")[0] == pytest.approx(20e-12, abs=2e-13)


def test_delays_of_differential_pair():
    time = np.linspace(0, 2e-9, 20001)
    source = 0.3 * np.sin(2 * np.pi * 1e9 * time)
    target = 0.3 * np.sin(2 * np.pi * 1e9 * (time - 7e-12))
    assert np.allclose(tables.delays(time, source, target, 0, 0, "rise", "rise"), 7e-12, atol=1e-14)
    assert np.allclose(tables.delays(time, source, target, 0, 0, "fall", "fall"), 7e-12, atol=1e-14)


def test_delays_need_an_output_edge():
    time = np.linspace(0, 4e-9, 4001)
    source = trapezoid(time, 0.1e-9, 0, 0, 40e-12, 2e-9)
    with pytest.raises(tables.TableError):
        tables.delays(time, source, np.zeros_like(time), 0.5, 0.5, "rise", "fall")
    with pytest.raises(tables.TableError):
        tables.delays(time, np.zeros_like(time), source, 0.5, 0.5, "rise", "fall")


@pytest.mark.parametrize("edge", ["up", "both", None])
def test_crossings_reject_unknown_edge(edge):
    time = np.linspace(0, 1, 11)
    with pytest.raises(tables.TableError):
        tables.crossings(time, time, 0.5, edge)


def test_crossings_reject_garbled_time():
    time = np.array([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(tables.TableError):
        tables.crossings(time, np.array([0.0, 1.0, 0.0, 1.0]), 0.5, "rise")
    with pytest.raises(tables.TableError):
        tables.crossings(np.arange(4.0), np.array([0.0, 1.0, np.nan, 1.0]), 0.5, "rise")


def test_transition_of_ramps():
    time = np.linspace(0, 4e-9, 40001)
    wave = trapezoid(time, 0.1e-9, 0, 0, 100e-12, 2e-9)
    assert tables.transition(time, wave, 0, 1, "rise")[-1] == pytest.approx(60e-12, abs=1e-14)
    assert tables.transition(time, 2 * wave, 0, 2, "fall")[-1] == pytest.approx(60e-12, abs=1e-14)
    with pytest.raises(tables.TableError):
        tables.transition(time, wave, 1, 0, "rise")


# Resampling and corners

def test_at_densities_on_log_scale():
    density = np.logspace(-2, 3, 51)
    value = 3 * np.log10(density)
    (result,) = tables.at_densities(density, [0.02, 47.0], value)
    assert np.allclose(result, 3 * np.log10([0.02, 47.0]))
    with pytest.raises(tables.TableError):
        tables.at_densities(density, [2000.0], value)
    with pytest.raises(tables.TableError):
        tables.at_densities(density[::-1], [1.0], value)


def test_series_is_e6():
    assert tables.series(0.01, 1.0) == [0.01, 0.015, 0.022, 0.033, 0.047, 0.068,
                                        0.1, 0.15, 0.22, 0.33, 0.47, 0.68, 1.0]
    with pytest.raises(tables.TableError):
        tables.series(1.0, 0.1)


def test_corners_come_from_limits():
    typical, hot = tables.corners(["tt", "ss_hot"])
    assert (typical["mos"], typical["hbt"], typical["vdd"], typical["vcc"], typical["temp"]) == \
        ("mos_tt", "hbt_typ", 1.2, 2.5, 27.0)
    assert (hot["mos"], hot["res"], hot["cap"], hot["vdd"], hot["temp"]) == ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125.0)
    with pytest.raises(tables.TableError):
        tables.corners(["nokit_tt"])


def test_read_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency h21\n 1e6 2.0\n 1e7 x\n")
    with pytest.raises(tables.TableError):
        tables.read(garbled)
