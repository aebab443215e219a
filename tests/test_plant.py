"""Plant of the logic bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.plant import Counter, Plant, PlantError, check_parameters, design_parameters  # noqa: E402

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
    """Run a plant through its wake and a divider restart, bring the phase in, then return the last cycle."""
    for _ in range(4):
        plant.step(5, fine, m, 1, 0)
    cycle = plant.step(5, fine, m, 0, 0)
    cycle = bring_in(plant, cycle, m=m, fine=fine)
    for _ in range(cycles):
        cycle = plant.step(5, fine, m, 0, 0)
    return cycle


def bring_in(plant, cycle, m=0, fine=512, tries=20):
    """Retard the divider by whole DCO periods until its edge is the one nearest the reference edge.

    Each move is read back two cycles later, because a move made while the edge crosses half a
    reference period is not always taken.
    """
    period = 1 / plant.frequency(5, fine)
    divide = 16 + m
    for _ in range(tries):
        late = cycle.phase_error_s if np.isfinite(cycle.phase_error_s) else cycle.div_edges[-1]
        needed = (divide - int(round(late / period))) % divide
        if not needed:
            return cycle
        plant.step(5, fine, m + min(3 - m, needed), 0, 0)
        plant.step(5, fine, m, 0, 0)
        cycle = plant.step(5, fine, m, 0, 0)
    raise AssertionError(f"phase not brought in after {tries} moves")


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
    assert abs(first.phase_error_s) < 0.5 / 2.4e9 + 1e-15
    assert np.ptp(errors) < 1e-15 and errors[0] == pytest.approx(first.phase_error_s, abs=1e-15)
    assert plant.slips == 0


def test_one_extra_move_shifts_the_phase_by_one_dco_period():
    plant = Plant(quiet_parameters(), seed=4)
    before = settle(plant).phase_error_s
    plant.step(5, 512, 1, 0, 0)
    after = [plant.step(5, 512, 0, 0, 0).phase_error_s for _ in range(3)]
    shift = after[-1] - before
    print("shift after one move", shift * 1e12, "ps, first edge after it", (after[0] - before) * 1e12, "ps",
          flush=True)
    assert shift == pytest.approx(1 / 2.4e9, rel=1e-9)
    assert after[0] == pytest.approx(before, abs=1e-15)
    assert after[1] == pytest.approx(after[-1], abs=1e-15)


def test_one_move_left_out_shifts_the_phase_by_one_dco_period_early():
    parameters = quiet_parameters()
    bands = np.array(parameters["band_hz"])
    parameters["band_hz"] = list(bands * 17 / 16)
    plant = Plant(parameters, seed=5)
    before = settle(plant, m=1).phase_error_s
    plant.step(5, 512, 0, 0, 0)
    after = [plant.step(5, 512, 1, 0, 0).phase_error_s for _ in range(3)]
    assert after[-1] - before == pytest.approx(-1 / 2.55e9, rel=1e-9)


def counted(edges, frequency):
    return [int(round(count)) for count in np.diff(edges) * frequency]


def test_counter_takes_a_ratio_at_the_fall_and_counts_it_in_the_next_period():
    counter = Counter()
    counter.restart(3.0)
    frequency = 2.4e9
    edges = counter.run(0.0, 3.5 / frequency, frequency, 0)
    edges += counter.run(3.5 / frequency, 30 / frequency, frequency, 3)
    edges += counter.run(30 / frequency, 120 / frequency, frequency, 1)
    print("counts after the restart", counted(edges, frequency), flush=True)
    assert edges[0] == pytest.approx(3 / frequency)
    assert counted(edges, frequency)[:5] == [16, 19, 19, 17, 17]


def test_first_period_after_a_restart_counts_sixteen_whatever_the_ratio():
    for m in (1, 3):
        counter = Counter()
        counter.restart(6.5)
        frequency = 2.7e9
        edges = counter.run(0.0, 80 / frequency, frequency, m)
        print(f"m {m}: counts after the restart", counted(edges, frequency), flush=True)
        assert counted(edges, frequency)[:3] == [16, 16 + m, 16 + m]


def test_held_counter_forgets_its_ratio():
    counter = Counter()
    frequency = 2.4e9
    counter.run(0.0, 60 / frequency, frequency, 2)
    counter.clear()
    counter.restart(4.0)
    edges = counter.run(0.0, 60 / frequency, frequency, 0)
    assert counted(edges, frequency)[:2] == [16, 16]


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


def test_first_div_edge_after_release_lands_the_restart_delay_and_four_to_seven_cycles_late():
    """The first div edge after release is read late at the next reference edge, whatever m is."""
    period = 1 / 2.4e9
    edges = {}
    for delay in (605e-12, 805e-12):
        for m in (0, 2):
            plant = Plant(quiet_parameters(restart_delay_s=delay), seed=7)
            for _ in range(5):
                plant.step(5, 512, m, 1, 0)
            released = plant.step(5, 512, m, 0, 0)
            following = plant.step(5, 512, m, 0, 0)
            assert len(released.div_edges) == 1
            edges[delay, m] = released.div_edges[0]
            print(f"delay {delay * 1e12:.0f} ps, m {m}: first div edge {edges[delay, m] * 1e12:.1f} ps", flush=True)
            assert delay + 4 * period <= edges[delay, m] < delay + 8 * period
            assert following.tdc_code == 64 and following.tdc_sign == 1
            if m == 0:
                assert following.phase_error_s == pytest.approx(edges[delay, m], abs=1e-15)
    assert edges[605e-12, 2] == pytest.approx(edges[605e-12, 0], abs=1e-15)
    assert edges[805e-12, 0] - edges[605e-12, 0] == pytest.approx(200e-12, abs=1e-15)


def test_restart_cycles_span_four_to_seven_over_seeds():
    period = 1 / 2.4e9
    whole = set()
    for seed in range(60):
        plant = Plant(quiet_parameters(), seed=seed)
        for _ in range(5):
            plant.step(5, 512, 0, 1, 0)
        edge = plant.step(5, 512, 0, 0, 0).div_edges[0]
        whole.add(int(np.floor((edge - 605e-12) / period)))
    print("whole DCO cycles after the restart delay", sorted(whole), flush=True)
    assert whole == {4, 5, 6, 7}


def test_restart_record_gives_the_first_div_edge():
    """Known answer: the recorded whole cycles and the recorded edge are those the plant placed."""
    period = 1 / 2.4e9
    plant = Plant(quiet_parameters(restart_delay_s=500e-12), seed=3)
    for _ in range(5):
        plant.step(5, 512, 1, 1, 0)
    released = plant.step(5, 512, 1, 0, 0)
    cycle, whole, edge = plant.restarts[-1]
    print(f"restart at cycle {cycle}: {whole} whole DCO cycles, first div edge {edge * 1e12:.1f} ps", flush=True)
    assert cycle == 5 and len(plant.restarts) == 1
    assert released.div_edges[0] == pytest.approx(edge, abs=1e-15)
    assert int(np.floor((edge - 500e-12) / period)) == whole
    assert 4 <= whole <= 7


def test_planned_restarts_place_the_first_div_edge_in_turn():
    """Known answer: a planned restart puts the first div edge at the delay plus its cycles; None draws one."""
    period = 1 / 2.4e9
    plant = Plant(quiet_parameters(restart_delay_s=500e-12), seed=3)
    plant.restart_plan = [(6, 0.25), None, (4, 0.75)]
    edges = []
    for _ in range(3):
        for _ in range(5):
            plant.step(5, 512, 0, 1, 0)
        edges.append(plant.step(5, 512, 0, 0, 0).div_edges[0])
    print("first div edges after three restarts (ps)", [round(edge * 1e12, 1) for edge in edges], flush=True)
    assert edges[0] == pytest.approx(500e-12 + 6.25 * period, abs=1e-15)
    assert edges[2] == pytest.approx(500e-12 + 4.75 * period, abs=1e-15)
    assert [whole for _, whole, _ in plant.restarts] == [6, plant.restarts[1][1], 4]
    assert 4 <= plant.restarts[1][1] <= 7 and plant.restart_plan == []


@pytest.mark.parametrize("planned", [(6.0, 0.5), (-1, 0.5), (5, 1.0), (5, -0.1)])
def test_garbled_planned_restart_fails(planned):
    plant = Plant(quiet_parameters(), seed=3)
    plant.restart_plan = [planned]
    for _ in range(5):
        plant.step(5, 512, 0, 1, 0)
    with pytest.raises(PlantError):
        plant.step(5, 512, 0, 0, 0)


def test_first_div_edge_read_late_or_early_by_where_it_lands():
    """A first div edge within half a period is read late on the releasing edge; beyond it, early on the next."""
    reference = 1 / 150e6
    found = {}
    for delay in (200e-12, 3.2e-9):
        plant = Plant(quiet_parameters(restart_delay_s=delay), seed=5)
        for _ in range(5):
            plant.step(5, 512, 0, 1, 0)
        released = plant.step(5, 512, 0, 0, 0)
        following = plant.step(5, 512, 0, 0, 0)
        edge = plant.restarts[-1][2]
        found[delay] = (released, following, edge)
        print(f"delay {delay * 1e12:.0f} ps: first div edge {edge * 1e12:.0f} ps, codes {released.tdc_code} then "
              f"{following.tdc_code}, sign {following.tdc_sign}", flush=True)
    released, following, edge = found[200e-12]
    assert edge < reference / 2
    assert released.phase_error_s == pytest.approx(edge, abs=1e-15)
    assert following.tdc_code == 64 and following.tdc_sign == 1
    released, following, edge = found[3.2e-9]
    assert edge > reference / 2
    assert np.isnan(released.phase_error_s) and released.tdc_code == 64
    assert following.phase_error_s == pytest.approx(edge - reference, abs=1e-15)
    assert following.tdc_code == 0 and following.tdc_sign == 0


def test_restart_in_standby_waits_for_the_dco():
    """A release while the DCO is silent places the first edge once the DCO runs, from that reference edge."""
    plant = Plant(quiet_parameters(bias_wake_cycles=3), seed=21)
    settle(plant)
    plant.step(5, 512, 0, 1, 1)
    plant.step(5, 512, 0, 0, 1)
    waking = [plant.step(5, 512, 0, 0, 0) for _ in range(4)]
    assert [cycle.div_edges for cycle in waking[:3]] == [(), (), ()]
    assert 605e-12 + 4 / 2.4e9 <= waking[3].div_edges[0] < 605e-12 + 8 / 2.4e9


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
    {"restart_delay_s": -1e-12},
    {"restart_delay_s": 4e-9},
    {"restart_delay_s": None},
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


# fine DAC carries

def test_carry_step_moves_the_codes_above_it_only():
    print("a +2.5 code step at carry 512 makes the step from 511 to 512 worth 3.5 codes and leaves code 511 alone")
    plain = Plant(quiet_parameters(), seed=0)
    carried = Plant(quiet_parameters(fine_carries=[(512, 2.5)]), seed=0)
    one = plain.frequency(5, 512) - plain.frequency(5, 511)
    assert one / plain.frequency(5, 512) / plain.parameters["fine_gain"] == pytest.approx(1.0, rel=2e-3)
    step = carried.frequency(5, 512) - carried.frequency(5, 511)
    assert step == pytest.approx(3.5 * one, rel=5e-3)
    assert carried.frequency(5, 511) < plain.frequency(5, 511)
    assert carried.frequency(5, 900) > plain.frequency(5, 900)
    assert carried.frequency(5, 0) == plain.frequency(5, 0)
    assert carried.frequency(5, 1023) == pytest.approx(plain.frequency(5, 1023), rel=1e-12)


def test_carry_steps_add_up_and_a_negative_one_lowers():
    carried = Plant(quiet_parameters(fine_carries=[(128, -0.5), (256, 1.5)]), seed=0)
    plain = Plant(quiet_parameters(), seed=0)
    assert carried.frequency(5, 200) < plain.frequency(5, 200)
    assert carried.frequency(5, 300) == pytest.approx(plain.frequency(5, 301 - 300 / 1023), rel=1e-12)


@pytest.mark.parametrize("carries", [[(512,)], [(0, 1.0)], [(1024, 1.0)], [(512.0, 1.0)], [(512, float("nan"))],
                                     [(512, "1")], [(512, 1.0), (256, 1.0)], [(512, 1.0), (512, 0.5)], 7])
def test_garbled_carries_fail(carries):
    with pytest.raises(PlantError):
        check_parameters(quiet_parameters(fine_carries=carries))
