"""Tests of the model bench's figures"""

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model.loop  # noqa: E402,F401
import model.plant  # noqa: E402,F401

# Load the bench under another name, since benches/model.py would otherwise stand in for the model package
specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)
BenchError = bench.BenchError
Q16 = 1 << 16

PLANT = {"ref_hz": 150e6, "band_hz": [2.4e9 * 1.02**band for band in range(16)], "fine_gain": 1e-4, "fine_bend": 0.0,
         "tdc_step_s": 1e-11, "tdc_offset_s": 0.0, "tdc_taps": 64, "dco_jitter_s": 1e-12, "ref_jitter_s": 1e-12,
         "bias_wake_cycles": 9, "restart_delay_s": 605e-12}


def plant_drift(band=3, fine=512):
    return model.plant.Plant(PLANT, seed=0).drift_steps(band, fine)


def record(scale, band=3, fine=512, cycle=400):
    """A normalisation record whose G is the plant's own over scale, to the logic's Q0.16 step."""
    drift = round(plant_drift(band, fine) * Q16 / scale)
    return {"cycle": cycle, "ratio": 1, "band": band, "fine": fine, "drift": drift, "period_steps": 39}


def fake_logicsim(lock_us, relock_us=0.6, standby_ns=120.0, failed=(), missing=(), scales=None, unrecorded=()):
    def run(folder, parameters, cases, rtl_parameters=None, seed=1):
        results = {}
        for case in cases:
            if case.startswith("cold_start"):
                figures = {"lock_us": lock_us[int(case[-1])]}
            elif case == bench.RELOCK_CASE:
                figures = {"relock_us": relock_us}
            else:
                figures = {"standby_relock_ns": standby_ns}
            if case in missing:
                figures = {}
            results[case] = {"passed": case not in failed, "message": "fake", "figures": figures,
                             "normalisation": [record(scale) for scale in (scales or {}).get(case, [1.0])]}
            if case in unrecorded:
                del results[case]["normalisation"]
        return results
    return SimpleNamespace(run=run)


@pytest.mark.parametrize("lock_us", [[1.1, 2.7, 1.9, 2.2], [2.2, 1.9, 2.7, 1.1], [2.7, 1.1, 1.1, 1.1]])
def test_cold_start_is_the_worst_ratio_in_any_order(monkeypatch, tmp_path, lock_us):
    print(f"cold starts of {lock_us} us give 2.7 us")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim(lock_us))
    found, scales = bench.time_figures(tmp_path, PLANT)
    assert found == {"cold_start_us": 2.7, "relock_us": 0.6, "standby_relock_ns": 120.0}
    assert len(scales) == 6


def test_failed_case_fails_the_bench(monkeypatch, tmp_path, capsys):
    print("a relock case that failed another check fails the bench, and says which")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim([1, 1, 1, 1], relock_us=0.7,
                                                               failed=(bench.RELOCK_CASE,)))
    with pytest.raises(BenchError, match=bench.RELOCK_CASE):
        bench.time_figures(tmp_path, PLANT)
    assert f"logic case {bench.RELOCK_CASE} FAILED" in capsys.readouterr().out


def test_failed_case_without_its_time_fails_the_bench(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim([1, 1, 1, 1], failed=(bench.RELOCK_CASE,),
                                                               missing=(bench.RELOCK_CASE,)))
    with pytest.raises(BenchError):
        bench.time_figures(tmp_path, PLANT)


def test_case_without_its_figure_fails_the_bench(monkeypatch, tmp_path):
    print("a cold start that passed without lock_us leaves no figure")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim([1, 1, 1, 1], missing=("cold_start_ratio2",)))
    with pytest.raises(BenchError):
        bench.time_figures(tmp_path, PLANT)


def test_case_that_never_reports_fails_the_bench(monkeypatch, tmp_path):
    def run(folder, parameters, cases, rtl_parameters=None, seed=1):
        return {case: {"passed": True, "message": "", "figures": {"lock_us": 1.0}} for case in cases[:2]}
    monkeypatch.setitem(sys.modules, "logicsim", SimpleNamespace(run=run))
    with pytest.raises(BenchError):
        bench.time_figures(tmp_path, PLANT)


def test_case_without_normalisation_records_fails_the_bench(monkeypatch, tmp_path):
    print("a standby case that recorded no normalisation fails the bench rather than taking a default scale")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim([1, 1, 1, 1], unrecorded=(bench.STANDBY_CASE,)))
    with pytest.raises(BenchError, match="normalisation"):
        bench.time_figures(tmp_path, PLANT)


# normalisation scale

def test_scale_of_a_known_gain():
    print("G of 1e-4 a code at a 10 ps step is 0.06667 steps; read as 3932/65536 it is scaled by 1.111")
    assert plant_drift() == pytest.approx(1e-4 / 150e6 / 1e-11, rel=1e-9)
    found = bench.normalisation_scales({"case": {"normalisation": [{"cycle": 9, "ratio": 0, "band": 3, "fine": 512,
                                                                    "drift": 3932, "period_steps": 40}]}},
                                       PLANT, ["case"])
    assert found == [("case cycle 9", pytest.approx((1e-4 / 1.5e-3) / (3932 / Q16), rel=1e-9))]
    assert found[0][1] == pytest.approx(1.1111, abs=2e-4)


def test_scale_of_a_low_reading_used_on_a_steeper_code():
    print("G read 10 % low and used where the local gain is 8.5 % higher scales the loop by 1.206")
    bent = dict(PLANT, fine_bend=-0.2)
    corner_plant = model.plant.Plant(bent, seed=0)
    measured = corner_plant.drift_steps(3, 512) * 0.9
    fine = min(range(1024), key=lambda code: abs(corner_plant.drift_steps(3, code) / corner_plant.drift_steps(3, 512)
                                                 - 1.085))
    local = corner_plant.drift_steps(3, fine) / corner_plant.drift_steps(3, 512)
    assert local == pytest.approx(1.085, abs=2e-4)
    entry = {"cycle": 300, "ratio": 1, "band": 3, "fine": fine, "drift": round(measured * Q16), "period_steps": 39}
    found = bench.normalisation_scales({"ratio_steps": {"normalisation": [entry]}}, bent, ["ratio_steps"])
    assert found[0][1] == pytest.approx(1.085 / 0.9, abs=2e-3)


def test_bandwidth_at_the_scale_of_a_low_reading_leaves_the_window():
    print("at a scale of 1.206 the bandwidth is about 6.4 MHz, outside 4 to 6 MHz, and the bench reports it")
    row = model.loop.loop_figures(bench.KP_NORMALISED, bench.KI_NORMALISED, 150e6, errors=[1.085 / 0.9])[0]
    assert row["bandwidth"] / 1e6 == pytest.approx(6.4, abs=0.15)
    figures = bench.linear_figures([("ratio_steps cycle 300", 1.085 / 0.9)])
    assert figures["bandwidth_mhz"] == pytest.approx(row["bandwidth"] / 1e6)
    assert figures["bandwidth_mhz"] > 6


@pytest.mark.parametrize("scales", [[("a", 0.85), ("b", 1.20)], [("b", 1.20), ("a", 0.85)]])
def test_worst_scale_in_either_order(scales):
    print(f"scales {scales} are judged at their worst whichever comes first")
    figures = bench.linear_figures(scales)
    rows = model.loop.loop_figures(bench.KP_NORMALISED, bench.KI_NORMALISED, 150e6, errors=[0.85, 1.20])
    low, high = (row["bandwidth"] / 1e6 for row in rows)
    assert low < 4.2 and high > 6.2
    assert figures["bandwidth_mhz"] == pytest.approx(high if high - 6 > 4 - low else low)
    assert figures["phase_margin_deg"] == pytest.approx(min(row["margin"] for row in rows))
    assert figures["gear_phase_margin_deg"] == pytest.approx(min(row["gear_margin"] for row in rows))


def test_linear_figures_take_the_worst_design_error_when_no_scale_is_worse():
    print("scales of 1.0 and 1.05 leave the bench at the worst of 0.87 and 1.13")
    figures = bench.linear_figures([("a", 1.0), ("b", 1.05)])
    rows = model.loop.loop_figures(bench.KP_NORMALISED, bench.KI_NORMALISED, 150e6)
    bandwidths = [row["bandwidth"] / 1e6 for row in rows]
    assert figures["bandwidth_mhz"] in bandwidths
    assert figures["phase_margin_deg"] == min(row["margin"] for row in rows)
    assert figures["gear_phase_margin_deg"] == min(row["gear_margin"] for row in rows)
    assert 4 < figures["bandwidth_mhz"] < 6 and figures["phase_margin_deg"] > 45
    assert figures["gear_phase_margin_deg"] > 45


@pytest.mark.parametrize("change", ["missing_key", "float_drift", "zero_drift", "band", "not_a_list", "empty"])
def test_garbled_normalisation_records_fail(change):
    print(f"a normalisation record with {change} must fail")
    entry = record(1.0)
    records = [entry]
    if change == "missing_key":
        del entry["drift"]
    elif change == "float_drift":
        entry["drift"] = 4000.0
    elif change == "zero_drift":
        entry["drift"] = 0
    elif change == "band":
        entry["band"] = 16
    elif change == "not_a_list":
        records = entry
    else:
        records = []
    with pytest.raises(BenchError):
        bench.normalisation_scales({"case": {"normalisation": records}}, PLANT, ["case"])


def test_gains_match_the_logic_in_q16():
    assert round(bench.KP_NORMALISED * bench.Q16) == 7406 and round(bench.KI_NORMALISED * bench.Q16) == 223


CELLS = """* cells
.subckt dco vcc vss vb band0 fine0
+ divp divn
Xcell1 vcc vss vb ringp3 ringn3 ringp1 ringn1 sink1 dco_cell
Xcell3 vcc vss vb ringp2 ringn2 ringn3 ringp3 sink3 dco_cell
Xbank5 ringp3 vss on0 dco_bank
.ends dco
"""


def test_open_dco_breaks_only_the_first_input():
    print("the first cell takes openp and openn, the third cell still drives ringp3 and ringn3")
    text = bench.open_dco(CELLS).split("\n")
    assert text[0] == ".subckt dco_open vcc vss vb band0 fine0 divp divn openp openn"
    assert text[1] == "Xcell1 vcc vss vb openp openn ringp1 ringn1 sink1 dco_cell"
    assert text[2] == "Xcell3 vcc vss vb ringp2 ringn2 ringn3 ringp3 sink3 dco_cell"
    assert text[3] == "Xbank5 ringp3 vss on0 dco_bank"
    assert text[-1] == ".ends dco_open"


@pytest.mark.parametrize("cells", [CELLS.replace("Xcell1", "Xcellx"), CELLS.replace(".subckt dco ", ".subckt osc "),
                                   CELLS.replace("ringn3 ringp1", "ringx ringp1")])
def test_open_dco_of_an_unknown_ring_fails(cells):
    with pytest.raises(BenchError):
        bench.open_dco(cells)


@pytest.mark.parametrize("scales", [[("a", 0.9), ("b", 1.2)], [("b", 1.2), ("a", 0.9)]])
def test_jitter_is_the_worst_distinct_scale_in_either_order(monkeypatch, scales):
    print("the jitter is taken at every distinct scale and the largest is kept")
    taken = []

    def fake(parameters, noise, scale=1.0):
        taken.append(scale)
        return {0.87: 3e-12, 0.9: 5e-12, 1.0: 1e-12, 1.13: 4e-12, 1.2: 2e-12}[round(scale, 4)]

    monkeypatch.setattr(bench, "jitter", fake)
    assert bench.worst_jitter(PLANT, {}, scales + [("c", 0.90001)]) == 5e-12
    assert sorted(taken) == [0.87, 0.9, 1.0, 1.13, 1.2]


def test_scales_from_the_logic_cases_reach_the_linear_figures(monkeypatch, tmp_path, capsys):
    print("a relock that met a scale of 1.206 puts the bench's bandwidth above 6 MHz and names that case")
    fake = fake_logicsim([1, 1, 1, 1], scales={bench.RELOCK_CASE: [1.0, 1.085 / 0.9], "band_walk": [0.95]})
    fake.CASES = ("cold_start_ratio0", "band_walk")
    seen = []
    run = fake.run

    def recorded(folder, parameters, cases, **options):
        seen.extend(cases)
        return run(folder, parameters, cases, **options)

    fake.run = recorded
    monkeypatch.setitem(sys.modules, "logicsim", fake)
    _, scales = bench.time_figures(tmp_path, PLANT)
    assert "band_walk" in seen and len(scales) == 8
    assert max(scale for _, scale in scales) == pytest.approx(1.085 / 0.9, abs=1e-3)
    figures = bench.linear_figures(scales)
    assert 6.2 < figures["bandwidth_mhz"] < 6.6
    assert f"bandwidth_mhz is worst at scale 1.2056 ({bench.RELOCK_CASE} cycle 400)" in capsys.readouterr().out
