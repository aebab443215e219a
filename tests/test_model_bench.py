"""Tests of the model bench's figures"""

import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import model.loop  # noqa: E402,F401

# Load the bench under another name, since benches/model.py would otherwise stand in for the model package
specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)
BenchError = bench.BenchError

PLANT = {"ref_hz": 150e6, "band_hz": [2.4e9] * 16, "fine_gain": 1e-4, "fine_bend": 0.0, "tdc_step_s": 1e-11,
         "tdc_offset_s": 0.0, "tdc_taps": 64, "dco_jitter_s": 1e-12, "ref_jitter_s": 1e-12, "bias_wake_cycles": 9}


def fake_logicsim(lock_us, relock_us=0.6, standby_ns=120.0, failed=(), missing=()):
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
            results[case] = {"passed": case not in failed, "message": "fake", "figures": figures}
        return results
    return SimpleNamespace(run=run)


@pytest.mark.parametrize("lock_us", [[1.1, 2.7, 1.9, 2.2], [2.2, 1.9, 2.7, 1.1], [2.7, 1.1, 1.1, 1.1]])
def test_cold_start_is_the_worst_ratio_in_any_order(monkeypatch, tmp_path, lock_us):
    print(f"cold starts of {lock_us} us give 2.7 us")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim(lock_us))
    found = bench.time_figures(tmp_path, PLANT)
    assert found == {"cold_start_us": 2.7, "relock_us": 0.6, "standby_relock_ns": 120.0}


def test_failed_case_keeps_its_time(monkeypatch, tmp_path, capsys):
    print("a relock case that failed another check still gives its relock time, and says so")
    monkeypatch.setitem(sys.modules, "logicsim", fake_logicsim([1, 1, 1, 1], relock_us=0.7,
                                                               failed=(bench.RELOCK_CASE,)))
    figures = bench.time_figures(tmp_path, PLANT)
    assert figures["relock_us"] == 0.7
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


def test_linear_figures_take_the_worst_error():
    print("the bench's bandwidth and margins are the worst of 0.87 and 1.13")
    figures = bench.linear_figures()
    rows = model.loop.loop_figures(bench.KP_NORMALISED, bench.KI_NORMALISED, 150e6)
    bandwidths = [row["bandwidth"] / 1e6 for row in rows]
    assert figures["bandwidth_mhz"] in bandwidths
    assert figures["phase_margin_deg"] == min(row["margin"] for row in rows)
    assert figures["gear_phase_margin_deg"] == min(row["gear_margin"] for row in rows)
    assert 4 < figures["bandwidth_mhz"] < 6 and figures["phase_margin_deg"] > 45
    assert figures["gear_phase_margin_deg"] > 45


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
