"""Plant of the logic bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.plant import Plant, PlantError, check_parameters, design_parameters  # noqa: E402

REF = 150e6
STEP = 10e-12


def quiet_parameters(**changes):
    """Design parameters without jitter, with band 5 at exactly 2.4 GHz at code 512."""
    parameters = design_parameters()
    bands = np.array(parameters["band_hz"])
    parameters["band_hz"] = list(bands * 16 * REF / bands[5])
    parameters.update(ref_hz=REF, tdc_step_s=STEP, dco_jitter_s=0.0, ref_jitter_s=0.0, bias_wake_cycles=2)
    parameters.update(changes)
    return parameters


def settle(plant, cycles=8, m=0, fine=512):
    """Run a plant through its wake and a divider restart, then return the last cycle."""
    for _ in range(4):
        plant.step(5, fine, m, 1, 0)
    for _ in range(cycles):
        cycle = plant.step(5, fine, m, 0, 0)
    return cycle


def test_design_parameters_pass_their_own_check():
    parameters = design_parameters()
    clean = check_parameters(parameters)
    print("design bands", clean["band_hz"][0] / 1e9, "to", clean["band_hz"][-1] / 1e9, "GHz", flush=True)
    assert len(parameters["band_hz"]) == 16
    assert 1.85e9 < clean["band_hz"][0] < 1.95e9 and 3.45e9 < clean["band_hz"][-1] < 3.6e9


def test_dco_at_sixteen_times_the_reference_holds_its_phase():
    plant = Plant(quiet_parameters(), seed=3)
    assert plant.frequency(5, 512) == pytest.approx(2.4e9, rel=1e-12)
    first = settle(plant, cycles=4)
    errors = [plant.step(5, 512, 0, 0, 0).phase_error_s for _ in range(40)]
    print("held phase error", first.phase_error_s, "spread", np.ptp(errors), flush=True)
    assert abs(first.phase_error_s) < 0.5 / 2.4e9
    assert np.ptp(errors) < 1e-15 and errors[0] == pytest.approx(first.phase_error_s, abs=1e-15)
    assert plant.slips == 0


def test_one_extra_move_shifts_the_phase_by_one_dco_period():
    plant = Plant(quiet_parameters(), seed=4)
    before = settle(plant).phase_error_s
    plant.step(5, 512, 1, 0, 0)
    after = [plant.step(5, 512, 0, 0, 0).phase_error_s for _ in range(3)]
    shift = after[-1] - before
    print("shift after one move", shift * 1e12, "ps", flush=True)
    assert shift == pytest.approx(1 / 2.4e9, rel=1e-9)
    assert after[0] == pytest.approx(after[-1], abs=1e-15)


def test_one_move_left_out_shifts_the_phase_by_one_dco_period_early():
    parameters = quiet_parameters()
    bands = np.array(parameters["band_hz"])
    parameters["band_hz"] = list(bands * 17 / 16)
    plant = Plant(parameters, seed=5)
    before = settle(plant, m=1).phase_error_s
    plant.step(5, 512, 0, 0, 0)
    after = [plant.step(5, 512, 1, 0, 0).phase_error_s for _ in range(3)]
    assert after[-1] - before == pytest.approx(-1 / 2.55e9, rel=1e-9)


def test_fine_code_moves_the_frequency_with_its_gain_and_bend():
    plant = Plant(quiet_parameters(fine_bend=0.2), seed=1)
    gain = plant.parameters["fine_gain"]
    low = plant.frequency(5, 1) - plant.frequency(5, 0)
    middle = plant.frequency(5, 513) - plant.frequency(5, 512)
    high = plant.frequency(5, 1023) - plant.frequency(5, 1022)
    assert middle == pytest.approx(2.4e9 * gain, rel=1e-3)
    assert (high - low) / middle == pytest.approx(0.2, rel=0.01)
    assert plant.drift_steps(5, 512) == pytest.approx(gain / REF / STEP, rel=1e-3)
    assert plant.period_steps(5, 512) == pytest.approx(1 / 2.4e9 / STEP, rel=1e-9)


@pytest.mark.parametrize("steps", [-40, -31, -3, 0, 1, 7, 31, 40])
def test_tdc_reads_thirty_two_plus_steps_late(steps):
    plant = Plant(quiet_parameters(tdc_offset_s=15e-12), seed=2)
    code, sign = plant.tdc(15e-12 + steps * STEP)
    expected = int(np.clip(32 + steps, 0, 64))
    print(f"{steps} steps late reads {code}, sign {sign}", flush=True)
    assert code == expected
    assert sign == (1 if steps > 0 else 0)


def test_tdc_saturates_with_the_right_sign_and_a_silent_dco_reads_late():
    plant = Plant(quiet_parameters(), seed=2)
    assert plant.tdc(2e-9) == (64, 1)
    assert plant.tdc(-2e-9) == (0, 0)
    assert plant.tdc(float("nan")) == (64, 1)


def test_late_div_edge_moves_the_tdc_word_up():
    """A DCO slower than the target makes each div edge later, so the word gains ones."""
    plant = Plant(quiet_parameters(), seed=6)
    settle(plant)
    codes = [plant.step(5, 505, 0, 0, 0) for _ in range(6)]
    words = [cycle.tdc_word for cycle in codes]
    assert all(word == (1 << cycle.tdc_code) - 1 for word, cycle in zip(words, codes))
    assert codes[-1].tdc_code > codes[0].tdc_code and codes[-1].phase_error_s > codes[0].phase_error_s


def test_divider_restart_lands_near_the_next_reference_edge():
    plant = Plant(quiet_parameters(), seed=7)
    for _ in range(5):
        plant.step(5, 512, 0, 1, 0)
    released = plant.step(5, 512, 0, 0, 0)
    following = plant.step(5, 512, 0, 0, 0)
    assert released.div_edges == ()
    assert abs(following.phase_error_s) <= 0.5 / 2.4e9 + 1e-15


def test_faster_dco_drifts_early_by_its_frequency_error_each_cycle():
    plant = Plant(quiet_parameters(fine_bend=0.0), seed=12)
    settle(plant, fine=520)
    errors = [plant.step(5, 520, 0, 0, 0).phase_error_s for _ in range(6)]
    ratio = plant.frequency(5, 520) / 2.4e9
    slope = np.mean(np.diff(errors))
    print("drift", slope * 1e12, "ps a cycle", flush=True)
    assert slope == pytest.approx(-(1 - 1 / ratio) / REF, rel=1e-6)
    assert plant.drift_steps(5, 520) * STEP == pytest.approx(plant.parameters["fine_gain"] / REF / ratio, rel=1e-6)


def test_held_divider_gives_no_edge_and_reads_full_scale_late():
    plant = Plant(quiet_parameters(), seed=13)
    settle(plant)
    held = [plant.step(5, 512, 0, 1, 0) for _ in range(3)]
    assert all(cycle.div_edges == () for cycle in held)
    assert [(cycle.tdc_code, cycle.tdc_sign) for cycle in held[1:]] == [(64, 1), (64, 1)]
    assert all(np.isnan(cycle.phase_error_s) for cycle in held[1:])


def test_div_half_toggles_on_every_div_edge():
    parameters = quiet_parameters()
    plant = Plant(parameters, seed=8)
    settle(plant, fine=512)
    cycles = [plant.step(15, 512, 0, 0, 0) for _ in range(20)]
    edges = [edge for cycle in cycles for edge in cycle.div_half_edges]
    levels = [level for _, level in edges]
    expected = plant.frequency(15, 512) / 16 * 20 / REF
    assert abs(len(edges) - expected) <= 1
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert all(0 <= offset < 1 / REF for cycle in cycles for offset, _ in cycle.div_half_edges)


def test_dco_is_silent_in_standby_and_wakes_after_the_bias_wait():
    plant = Plant(quiet_parameters(bias_wake_cycles=3), seed=9)
    settle(plant)
    silent = [plant.step(5, 512, 0, 0, 1) for _ in range(5)]
    assert all(cycle.frequency_hz == 0 and cycle.div_edges == () for cycle in silent)
    waking = [plant.step(5, 512, 0, 0, 0).frequency_hz for _ in range(5)]
    assert waking[:3] == [0, 0, 0] and waking[3] == pytest.approx(2.4e9)
    plant.silent = True
    assert plant.step(5, 512, 0, 0, 0).frequency_hz == 0


def test_seeded_jitter_repeats_and_moves_the_phase():
    runs = []
    for _ in range(2):
        plant = Plant(quiet_parameters(dco_jitter_s=1e-12), seed=11)
        settle(plant)
        runs.append([plant.step(5, 512, 0, 0, 0).phase_error_s for _ in range(200)])
    steps = np.diff(runs[0])
    assert runs[0] == runs[1]
    assert 0.7e-12 < np.std(steps) < 1.4e-12


@pytest.mark.parametrize("change", [
    {"band_hz": [2.4e9] * 15},
    {"band_hz": list(np.linspace(3e9, 2e9, 16))},
    {"fine_gain": "1e-4"},
    {"tdc_step_s": float("nan")},
    {"tdc_taps": 63},
    {"bias_wake_cycles": 2.5},
    {"fine_bend": 1.5},
    {"ref_hz": None},
])
def test_garbled_parameters_fail(change):
    parameters = design_parameters()
    parameters.update(change)
    with pytest.raises(PlantError):
        Plant(parameters, seed=1)


def test_missing_parameter_fails():
    parameters = design_parameters()
    del parameters["tdc_offset_s"]
    with pytest.raises(PlantError):
        Plant(parameters, seed=1)
