"""Tests of the block points for the loop model"""

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from spicerun import BenchError  # noqa: E402

# Load the plant by path, because benches/model.py stands first on the path as "model"
specification = importlib.util.spec_from_file_location("ormsel_plant", ROOT / "model" / "plant.py")
plant = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plant)


def true_band(band):
    """A band plan whose period is quadratic in the band code, 1.9 GHz at band 0 and 3.6 GHz at band 15."""
    return 1 / (1 / 1.9e9 - band * (1 / 1.9e9 - 1 / 3.6e9) / 15 + 2e-14 * band * (15 - band))


def measured(fine_gain=1.05e-4, fine_bend=0.0):
    states = blocks.dco_states()
    values = [true_band(band) * plant.fine_factor(fine, fine_gain, fine_bend) for band, fine in states]
    return states, values


def test_band_plan_recovers_every_band_and_the_gain():
    print("three bands and five codes give all sixteen mid-code frequencies, the fine gain and no bend")
    states, values = measured()
    assert len(states) == 7
    band_hz, fine_gain, fine_bend, residual = blocks.band_plan(states, values)
    assert band_hz == pytest.approx([true_band(band) for band in range(16)], rel=1e-9)
    assert fine_gain == pytest.approx(1.05e-4, rel=1e-9)
    assert fine_bend == pytest.approx(0.0, abs=1e-6) and residual < 1e-6


def test_band_plan_order_of_states_does_not_matter():
    states, values = measured(fine_bend=-0.15)
    band_hz, fine_gain, fine_bend, _ = blocks.band_plan(states[::-1], values[::-1])
    assert band_hz[7] == pytest.approx(true_band(7), rel=1e-9)
    assert fine_bend == pytest.approx(-0.15, rel=1e-6)


@pytest.mark.parametrize("fine_bend", [-0.216, -0.145, 0.12])
def test_fine_fit_recovers_the_plant_bend(fine_bend):
    print(f"a tuning curve with gain 1.1e-4 and bend {fine_bend} is fitted back to both, with no residual")
    codes = np.array(blocks.GAIN_CODES)
    values = 2.6e9 * plant.fine_factor(codes, 1.1e-4, fine_bend)
    centre, gain, bend, residual = blocks.fine_fit(codes, values)
    assert centre == pytest.approx(2.6e9, rel=1e-12)
    assert gain == pytest.approx(1.1e-4, rel=1e-9)
    assert bend == pytest.approx(fine_bend, rel=1e-6)
    assert residual < 1e-6

    # Check that the fitted curve's local gain bends as the plant's does, upper codes weaker for a negative bend
    top = blocks.local_gain([2.6e9], gain, 0, 1023, bend) / blocks.local_gain([2.6e9], gain, 0, 0, bend)
    assert top == pytest.approx((1 + fine_bend * 511 / 1024) / (1 - fine_bend * 512 / 1024), rel=1e-9)
    assert (top < 1) == (fine_bend < 0)


def test_fine_fit_reports_a_cubic_as_residual():
    print("a cubic of 2 codes at the ends leaves a residual of about a code")
    codes = np.array(blocks.GAIN_CODES, dtype=float)
    x = (codes - 512) / 512
    values = 2.6e9 * (plant.fine_factor(codes, 1e-4, -0.1) + 2e-4 * (x**3 - 0.7 * x))
    residual = blocks.fine_fit(codes, values)[3]
    assert 0.3 < residual < 3


@pytest.mark.parametrize("change", ["short", "nan", "falling", "one_side", "repeated", "negative"])
def test_garbled_fine_points_fail(change):
    print(f"fine points with {change} must fail")
    codes = list(blocks.GAIN_CODES)
    values = list(2.6e9 * plant.fine_factor(np.array(codes), 1e-4, -0.15))
    if change == "short":
        codes, values = codes[:3], values[:3]
    elif change == "nan":
        values[2] = np.nan
    elif change == "falling":
        values[3] = values[1]
    elif change == "one_side":
        codes = [600, 700, 800, 900, 1000]
    elif change == "repeated":
        codes[1] = codes[0]
    else:
        values[0] = -1.0
    with pytest.raises(BenchError):
        blocks.fine_fit(codes, values)


def test_lock_point_follows_the_bend():
    print("with a bend the lock code is where the plant's curve reaches the target")
    band_hz = np.array([true_band(band) for band in range(16)])
    for fine_bend in (-0.2, 0.0, 0.15):
        band, fine = blocks.lock_point(band_hz, 1.05e-4, 2.55e9, fine_bend)
        reached = band_hz[band] * plant.fine_factor(fine, 1.05e-4, fine_bend)
        assert reached == pytest.approx(2.55e9, abs=0.6 * 1.05e-4 * reached)
        exact = blocks.reach(band_hz, 1.05e-4, band, 2.55e9, fine_bend)
        assert band_hz[band] * plant.fine_factor(exact, 1.05e-4, fine_bend) == pytest.approx(2.55e9, rel=1e-12)


@pytest.mark.parametrize("change", ["nan", "short", "falling_fine", "falling_band", "zero", "no_plan_band"])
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
    elif change == "no_plan_band":
        at = states.index((4, 512))
        states = states[:at] + [(5, 512)] + states[at + 1:]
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
    band_hz, fine_gain, fine_bend, _ = blocks.band_plan(states, values)
    found = blocks.assemble(band_hz, fine_gain, fine_bend, {"step": 10e-12, "offset": -5e-12,
                                                            "span_negative": -330e-12, "span_positive": 320e-12})
    for target, band, fine in zip(blocks.TARGETS_HZ, found["lock_band"], found["lock_fine"]):
        assert blocks.frequency(band_hz, fine_gain, band, fine) == pytest.approx(target, abs=0.6 * fine_gain * target)
        others = [abs(blocks.MID_CODE + (target / band_hz[b] - 1) / fine_gain - 512) for b in range(16)]
        assert abs(fine - 512) <= min(others) + 1
    band = found["lock_band"][1]
    step = found["band_step_codes"]
    assert step * band_hz[band] * fine_gain == pytest.approx(band_hz[band + 1] - band_hz[band], rel=1e-9)
    assert found["kdco_hz_per_code"][0] == pytest.approx(band_hz[found["lock_band"][0]] * fine_gain)
    assert found["tdc_step_s"] == 10e-12 and found["tdc_offset_s"] == -5e-12
    assert "restart_delay_s" not in found


def test_assembled_parameters_carry_the_bend_and_restart_into_the_plant():
    print("the bend and the restart's fixed part go into the plant's parameters")
    states, values = measured(fine_bend=-0.145)
    band_hz, fine_gain, fine_bend, _ = blocks.band_plan(states, values)
    found = blocks.assemble(band_hz, fine_gain, fine_bend, {"step": 10e-12, "offset": -5e-12,
                                                            "span_negative": -330e-12, "span_positive": 320e-12},
                            restart_delay_s=605e-12)
    assert found["fine_bend"] == pytest.approx(-0.145, rel=1e-6) and found["restart_delay_s"] == 605e-12
    clean = plant.check_parameters(found)
    assert clean["fine_bend"] == pytest.approx(-0.145, rel=1e-6)
    band, fine = found["lock_band"][1], found["lock_fine"][1]
    slope = plant.Plant(found, seed=0).frequency(band, fine + 1) - plant.Plant(found, seed=0).frequency(band, fine - 1)
    assert found["kdco_hz_per_code"][1] == pytest.approx(slope / 2, rel=1e-6)


# divider restart

PERIOD = 1 / 2.55e9


def restart_edges(fixed_release=300e-12, cycles=5.2, launch=310e-12, reference=3e-9, phase=0.0):
    """Edges of a restart in which div_sync falls fixed_release after the reference edge, and the first div
    edge is launched cycles DCO periods after that and reaches the TDC launch later."""
    release = reference + fixed_release
    launched = release + cycles * PERIOD
    f4 = launched + 4 * PERIOD * np.arange(-3, 2) + phase
    div = launched + 0.7 * launch
    return reference, release, f4, div, launched + launch


def test_restart_split_recovers_fixed_part_and_cycles():
    print("a release 300 ps after the edge and a launch 310 ps before the TDC give 610 ps fixed and 5.2 cycles")
    found = blocks.restart_split(*restart_edges(), PERIOD)
    assert found["restart_delay_s"] == pytest.approx(610e-12, abs=1e-15)
    assert found["cycles"] == pytest.approx(5.2, abs=1e-9)
    assert found["delay_s"] == pytest.approx(610e-12 + 5.2 * PERIOD, abs=1e-15)
    assert found["release_s"] == pytest.approx(300e-12) and found["launch_s"] == pytest.approx(310e-12)


@pytest.mark.parametrize("cycles", [4.05, 7.9])
def test_restart_split_keeps_the_fixed_part_over_the_f4_phase(cycles):
    print(f"the fixed part is the same with the launch {cycles} cycles after the release")
    found = blocks.restart_split(*restart_edges(cycles=cycles), PERIOD)
    assert found["restart_delay_s"] == pytest.approx(610e-12, abs=1e-15)
    assert found["cycles"] == pytest.approx(cycles, abs=1e-9)


@pytest.mark.parametrize("change", ["swapped", "nan", "no_f4", "late", "early", "zero_period"])
def test_garbled_restart_fails(change):
    print(f"a restart with {change} edges must fail")
    reference, release, f4, div, arrival = restart_edges()
    period = PERIOD
    if change == "swapped":
        reference, release = release, reference
    elif change == "nan":
        arrival = np.nan
    elif change == "no_f4":
        f4 = f4[f4 < release]
    elif change == "late":
        reference, release, f4, div, arrival = restart_edges(cycles=9.5)
    elif change == "early":
        reference, release, f4, div, arrival = restart_edges(cycles=2.5)
    else:
        period = 0.0
    with pytest.raises(BenchError):
        blocks.restart_split(reference, release, f4, div, arrival, period)


def test_restart_deck_holds_the_kit_flip_flop_and_the_lock_code():
    print("the restart deck clocks a kit flip-flop from the buffered reference and sets band 8, fine 309")
    deck = blocks.restart_deck(8, 309, 1.2, "", "op")
    assert "sg13g2_dfrbp_1" in deck and "Xrefclk refclk refint vdd 0 sg13g2_buf_4" in deck
    assert "Xband3 band3 high" in deck and "Xband2 band2 low" in deck
    assert "Xfine0 fine0 high" in deck and "Xfine3 fine3 low" in deck and "Xfine8 fine8 high" in deck
    assert "tdc_stage" in deck and "tdc_input" in deck and "@" not in deck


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


def test_band_plan_fits_the_gain_band_on_the_dac_codes():
    print("a +3 code carry at 512 bends a fit on the bare codes, and the fit on the DAC's codes recovers the gain")
    carries = ((512, 3.0),)
    states = blocks.dco_states()
    values = [true_band(band) * plant.fine_factor(plant.dac_code(fine, carries), 1.05e-4, -0.1)
              for band, fine in states]
    _, fine_gain, fine_bend, residual = blocks.band_plan(states, values, carries)
    assert fine_gain == pytest.approx(1.05e-4, rel=1e-6) and fine_bend == pytest.approx(-0.1, rel=1e-5)
    assert residual < 1e-6
    _, _, _, bare = blocks.band_plan(states, values)
    assert bare > 0.5


# ratio change after the restart

VDD = 1.2
DCO_HZ = 2.55e9
RELEASE = 3.3e-9
LAUNCH = 0.7 / DCO_HZ
M1_DELAY = 150e-12


def logic_level(t, toggles, edge=20e-12):
    """A level that starts low and toggles at each of the times, crossing vdd/2 exactly there."""
    times, values, level = [t[0]], [0.0], 0.0
    for toggle in sorted(toggles):
        if toggle + edge / 2 >= t[-1]:
            break
        times += [toggle - edge / 2, toggle + edge / 2]
        values += [level, VDD - level]
        level = VDD - level
    return np.interp(t, times + [t[-1]], values + [level])


def ratio_run(counts=(16, 17, 19, 19), m1_rises=(1,), first_cycle=14, tail=1e-9):
    """Restart run table with div periods of the given DCO counts after the release and m1 rising
    M1_DELAY after each listed div rise; a rise index of None puts m1's rise before the first div rise."""
    period = 1 / DCO_HZ
    starts = first_cycle + np.concatenate(([0], np.cumsum(counts)))
    rises = starts * period + LAUNCH
    falls = [(start + 8 + min(count - 16, 2)) * period + LAUNCH for start, count in zip(starts, counts)]
    t = np.arange(0, rises[-1] + tail, period / 42)
    phase = 2 * np.pi * DCO_HZ * t
    before = (1.0e-9, 1.6e-9)
    changes = [(rises[index] if index is not None else rises[0] - 2 * M1_DELAY) + M1_DELAY for index in m1_rises]
    table = {"time": t, "v(divp)": 0.9 + 0.25 * np.sin(phase), "v(divn)": 0.9 - 0.25 * np.sin(phase),
             "v(div)": logic_level(t, [*before, *np.sort(np.concatenate([rises, falls]))]),
             "v(corem1)": logic_level(t, changes)}
    return table, rises


def test_synthetic_ratio_change_gives_its_counts_and_periods():
    print("counts 16, 17, 19, 19 with m1 rising 150 ps after div rise 1 give 16 first and the new ratio a period on")
    table, rises = ratio_run()
    found = blocks.restart_periods(table, VDD, RELEASE)
    assert found["counts"].tolist() == [16, 17, 19, 19]
    assert found["rises"] == pytest.approx(rises, abs=1e-13)
    assert found["change"] == pytest.approx(rises[1] + M1_DELAY, abs=1e-13)
    figures = blocks.ratio_figures(found, RELEASE, DCO_HZ)
    print(f"figures {figures}")
    assert figures["restart_first_count"] == 16
    assert figures["ratio_first_period"] == 1
    assert figures["divider_timing_errors"] == 0
    assert figures["counts"] == [16, 17, 19, 19]


def test_new_ratio_a_period_later_gives_two():
    print("counts 16, 17, 17, 19 put the new ratio's first count two periods after the change")
    table, _ = ratio_run(counts=(16, 17, 17, 19))
    figures = blocks.ratio_figures(blocks.restart_periods(table, VDD, RELEASE), RELEASE, DCO_HZ)
    assert figures["ratio_first_period"] == 2
    assert figures["restart_first_count"] == 16 and figures["divider_timing_errors"] == 1


def test_change_in_period_two_moves_the_first_period_with_it():
    print("m1 rising after div rise 2, with the new ratio in period 3, still gives 1")
    table, _ = ratio_run(counts=(16, 17, 17, 19), m1_rises=(2,))
    found = blocks.restart_periods(table, VDD, RELEASE)
    assert blocks.ratio_first_period(found["rises"], found["counts"], found["change"]) == 1


class MiddleCounter:
    """The earlier divider: a period counts 16 + the m it sees at its middle, the first after a restart too."""

    def restart(self, cycles):
        self.count, self.divide = 16 - float(cycles), 16

    def run(self, start, stop, frequency, m):
        edges, now = [], start
        while True:
            if self.divide is None:
                if self.count < 8:
                    reach = now + (8 - self.count) / frequency
                    if reach >= stop:
                        break
                    self.count, now = 8.0, reach
                self.divide = 16 + m
            reach = now + (self.divide - self.count) / frequency
            if reach >= stop:
                break
            edges.append(reach)
            self.count, now, self.divide = 0.0, reach, None
        self.count += (stop - now) * frequency
        return edges


def test_counter_that_takes_the_ratio_in_the_same_period_is_two_periods_off():
    print("a counter that counts the m at its middle gives 17, 19, 19, 19 against 16, 17, 19, 19")
    table, _ = ratio_run()
    found = blocks.restart_periods(table, VDD, RELEASE)
    errors, model = blocks.divider_timing_errors(MiddleCounter(), RELEASE, found["rises"], found["change"], DCO_HZ,
                                                 found["counts"])
    print(f"model counts {model.tolist()}, {errors} errors")
    assert model.tolist() == [17, 19, 19, 19]
    assert errors == 2
    errors, model = blocks.divider_timing_errors(plant.Counter(), RELEASE, found["rises"], found["change"], DCO_HZ,
                                                 found["counts"])
    assert model.tolist() == [16, 17, 19, 19] and errors == 0


def test_model_counter_that_stops_short_fails():
    print("a model counter that gives too few div edges fails rather than counting as no error")
    table, _ = ratio_run()
    found = blocks.restart_periods(table, VDD, RELEASE)
    short = SimpleNamespace(restart=lambda cycles: None, run=lambda start, stop, frequency, m: [])
    with pytest.raises(BenchError):
        blocks.divider_timing_errors(short, RELEASE, found["rises"], found["change"], DCO_HZ, found["counts"])


@pytest.mark.parametrize("change", ["no_m1", "m1_twice", "m1_early", "short", "count_18", "first_18", "no_19",
                                    "back_to_17", "first_19"])
def test_garbled_ratio_change_fails(change):
    print(f"a restart run with {change} must fail")
    runs = {"no_m1": ({"m1_rises": ()}, "m1 crosses"), "m1_twice": ({"m1_rises": (1, 2)}, "m1 crosses"),
            "m1_early": ({"m1_rises": (None,)}, "outside the counted periods"),
            "short": ({"tail": -2e-9}, "4 div rises"),
            "count_18": ({"counts": (16, 17, 18, 19)}, "from the ratio change on"),
            "first_18": ({"counts": (18, 17, 19, 19)}, "before the ratio change"),
            "no_19": ({"counts": (16, 17, 17, 17)}, "no period"),
            "back_to_17": ({"counts": (16, 17, 19, 17)}, "goes back"),
            "first_19": ({"counts": (16, 16, 19, 19)}, "from the ratio change on")}
    options, reason = runs[change]
    table, _ = ratio_run(**options)
    with pytest.raises(BenchError, match=reason):
        blocks.ratio_figures(blocks.restart_periods(table, VDD, RELEASE), RELEASE, DCO_HZ)


def test_restart_deck_drives_m1_from_flip_flops_on_div():
    print("m1 comes from two kit flip-flops clocked from div behind the TDC stage and reset with div_sync")
    deck = blocks.restart_deck(8, 309, 1.2, "", "op")
    assert "Xm1 corem1 ratioq vdd 0 sg13g2_buf_1" in deck and "Xm1 corem1 low" not in deck
    assert "Xm0 corem0 high vdd 0 sg13g2_buf_1" in deck
    assert "Xdivclk divclk tdcdivout vdd 0 sg13g2_buf_1" in deck
    assert "Xtdcdiv tdcdiv tdcdivmid tdcdivout vdd 0 tdc_stage" in deck
    assert "Xsyncff syncq sync refclk high reset_b vdd 0 sg13g2_dfrbp_1" in deck
    assert "Xratio0 ratio0 divclk high syncq vdd 0 sg13g2_dfrbpq_1" in deck
    assert "Xratio1 ratioq divclk ratio0 syncq vdd 0 sg13g2_dfrbpq_1" in deck
