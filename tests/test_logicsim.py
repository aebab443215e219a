"""Logic bench harness and its lock judgement"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
import logicsim  # noqa: E402
from logicsim import LogicSimError, divider_count, first_lock, lock_pin_fault, window_locked  # noqa: E402
from model.plant import PlantError, design_parameters  # noqa: E402

REF = 150e6


def record(errors, ratio=1, moves=None, frequency=None):
    """Cycle lists for a run held at one ratio, with the given true phase errors."""
    count = len(errors)
    moves = [ratio] * count if moves is None else moves
    frequency = (16 + ratio) * REF if frequency is None else frequency
    return list(errors), moves, [frequency] * count


def test_steady_small_error_locks_after_one_window():
    errors, moves, frequencies = record([50e-12] * 40)
    assert first_lock(errors, moves, frequencies, 0, 1, REF) == 15
    assert first_lock(errors, moves, frequencies, 10, 1, REF) == 25


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_lock_starts_where_the_error_falls_under_the_bound(order):
    large, small = [1e-9] * 20, [60e-12] * 30
    errors = large + small if order == "large first" else small + large
    errors, moves, frequencies = record(errors)
    found = first_lock(errors, moves, frequencies, 0, 1, REF)
    print(order, "locks at", found, flush=True)
    assert found == (20 + 15 if order == "large first" else 15)


def test_mean_is_of_the_magnitude_so_ringing_is_not_lock():
    errors, moves, frequencies = record([150e-12, -150e-12] * 20)
    assert first_lock(errors, moves, frequencies, 0, 1, REF) is None
    errors, moves, frequencies = record([-90e-12] * 20)
    assert first_lock(errors, moves, frequencies, 0, 1, REF) == 15


def test_bound_is_one_hundred_picoseconds():
    below = record([99e-12] * 16)
    above = record([101e-12] * 16)
    assert window_locked(*below, 1, REF)
    assert not window_locked(*above, 1, REF)
    assert window_locked(*above, 1, REF, bound_s=200e-12)


def test_missing_div_edge_breaks_the_window():
    errors = [20e-12] * 40
    errors[10] = float("nan")
    errors, moves, frequencies = record(errors)
    assert first_lock(errors, moves, frequencies, 0, 1, REF) == 26


def test_wrong_ratio_or_frequency_is_not_lock():
    errors, moves, frequencies = record([10e-12] * 16, moves=[0] * 16)
    assert not window_locked(errors, moves, frequencies, 1, REF)
    errors, moves, frequencies = record([10e-12] * 16, frequency=16 * REF)
    assert not window_locked(errors, [1] * 16, frequencies, 1, REF)


def test_garbled_window_fails():
    with pytest.raises(LogicSimError):
        window_locked([10e-12] * 15, [1] * 15, [17 * REF] * 15, 1, REF)


def test_run_refuses_garbled_parameters_and_unknown_cases(tmp_path):
    parameters = design_parameters()
    del parameters["tdc_step_s"]
    with pytest.raises(PlantError):
        logicsim.run(tmp_path, parameters, ["cold_start_ratio0"])
    with pytest.raises(LogicSimError):
        logicsim.run(tmp_path, design_parameters(), ["cold_start_ratio7"])
    with pytest.raises(LogicSimError):
        logicsim.run(tmp_path, design_parameters(), [])


def test_logic_that_does_not_build_fails(tmp_path, monkeypatch):
    broken = tmp_path / "ormsel_logic.sv"
    broken.write_text("module ormsel_logic (input logic clk;\nendmodule\n")
    monkeypatch.setattr(logicsim, "sources", lambda: [broken])
    with pytest.raises(LogicSimError):
        logicsim.run(tmp_path / "run", design_parameters(), ["cold_start_ratio0"])


def test_harness_builds_runs_and_reports_one_case(tmp_path):
    """The case may fail on the logic as it stands; the harness must still run it and report."""
    results = logicsim.run(tmp_path, design_parameters(), ["cold_start_ratio2"], seed=3)
    result = results["cold_start_ratio2"]
    print("cold_start_ratio2:", result, flush=True)
    assert set(results) == {"cold_start_ratio2"}
    assert isinstance(result["passed"], bool) and result["message"]
    reported = [json.loads(line) for line in (tmp_path / "results.json").read_text().splitlines()]
    assert [entry["case"] for entry in reported] == ["cold_start_ratio2"]
    table = (tmp_path / "cold_start_ratio2.csv").read_text().splitlines()
    assert table[0].startswith("band,fine,m") and len(table) > 100
    errors = np.array([float(line.split(",")[8]) for line in table[1:]])
    assert np.any(np.isfinite(errors)), "the plant gave no true phase error at all"
    if result["passed"]:
        assert 0 < result["figures"]["lock_us"] <= 3
        records = result["normalisation"]
        print("lock records:", records, flush=True)
        assert records and all(record["ratio"] == 2 for record in records)
        reference = 1 / (REF * design_parameters()["tdc_step_s"])
        assert all(abs(record["period_steps"] / reference - 1) < 0.1 for record in records)
        assert all(0.5 < record["drift"] / 4719 < 2 for record in records)
        assert [record["cycle"] for record in records] == sorted(record["cycle"] for record in records)


LOCK_RECORD = {"cycle": 300, "ratio": 1, "band": 9, "fine": 470, "drift": 4400, "period_steps": 635}


def write_result(folder, **entry):
    path = folder / "results.json"
    path.write_text(json.dumps({"case": "registers", "passed": True, "message": "ok", "figures": {}, **entry}) + "\n")
    return path


def test_lock_records_are_collected(tmp_path):
    second = {**LOCK_RECORD, "cycle": 900, "ratio": 3}
    result = logicsim.collect(write_result(tmp_path, normalisation=[LOCK_RECORD, second]), "registers")
    assert result["passed"] and result["normalisation"] == [LOCK_RECORD, second]
    result = logicsim.collect(write_result(tmp_path, normalisation=[]), "registers")
    assert result["passed"] and result["normalisation"] == []


@pytest.mark.parametrize("records", [None, "none", [{**LOCK_RECORD, "drift": 4400.5}],
                                     [{key: value for key, value in LOCK_RECORD.items() if key != "fine"}],
                                     [{**LOCK_RECORD, "extra": 1}], [{**LOCK_RECORD, "band": -1}],
                                     [{**LOCK_RECORD, "ratio": True}]])
def test_missing_or_garbled_lock_records_fail_the_case(tmp_path, records):
    entry = {} if records is None else {"normalisation": records}
    result = logicsim.collect(write_result(tmp_path, **entry), "registers")
    print(records, "->", result["message"], flush=True)
    assert not result["passed"] and result["normalisation"] == []


def fake_reset_bench(folder, text):
    bench = folder / "tb_reset.sv"
    bench.write_text(f"module tb_reset;\n  initial begin\n{text}    $finish;\n  end\nendmodule\n")
    return bench


def test_reset_count_is_read(tmp_path, monkeypatch):
    bench = fake_reset_bench(tmp_path, '    $display("reset_unknown_outputs = 3 over 7 checks");\n')
    monkeypatch.setattr(logic, "RESET_BENCH", bench)
    monkeypatch.setattr(logicsim, "sources", lambda: [])
    assert logic.reset_test(tmp_path / "run") == 3


@pytest.mark.parametrize("text", ['    $display("all checks passed");\n',
                                  '    $display("reset_unknown_outputs = 0 over 7 checks");\n'
                                  '    $display("reset_unknown_outputs = 0 over 9 checks");\n',
                                  "    oops\n"])
def test_reset_test_without_one_count_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(logic, "RESET_BENCH", fake_reset_bench(tmp_path, text))
    monkeypatch.setattr(logicsim, "sources", lambda: [])
    with pytest.raises(LogicSimError):
        logic.reset_test(tmp_path / "run")


def pin_run(errors, rise):
    """Lock pin low, then high from cycle rise on, with loss_of_lock low throughout."""
    count = len(errors)
    return [int(index >= rise) for index in range(count)], [0] * count, errors


def test_lock_pin_on_a_locked_phase_passes():
    locks, losses, errors = pin_run([150e-12] * 20 + [50e-12] * 30, 36)
    assert lock_pin_fault(locks, losses, errors) is None


@pytest.mark.parametrize("order", ["large first", "small first"])
def test_lock_pin_ahead_of_the_phase_is_caught(order):
    large, small = [150e-12] * 20, [50e-12] * 30
    if order == "large first":
        # The window ending at cycle 28 holds 7 large errors (94 ps) and the one ending at 26 holds 9 (106 ps)
        errors = large + small
        assert lock_pin_fault(*pin_run(errors, 28)) is None
        fault = lock_pin_fault(*pin_run(errors, 26))
        assert fault is not None and fault[0] == 26 and "106 ps" in fault[1]
    else:
        # The window ending at cycle 38 is the first with 9 large errors, and the pin may lag it by 3 cycles
        errors = small + large
        fault = lock_pin_fault(*pin_run(errors, 15))
        assert fault is not None and fault[0] == 38 + 3 and "106 ps" in fault[1]
    print(order, fault, flush=True)


def test_lock_pin_beside_loss_or_on_a_missing_edge_is_caught():
    locks, losses, errors = pin_run([20e-12] * 40, 20)
    losses[25] = 1
    assert lock_pin_fault(locks, losses, errors) == (25, "lock and loss_of_lock both high")
    assert lock_pin_fault(locks, losses, errors, start=26) is None
    errors = list(errors)
    errors[10] = float("nan")
    assert lock_pin_fault(*pin_run(errors, 20)) == (20, "lock high on a true mean error of inf ps")


def test_garbled_lock_pin_input_fails():
    with pytest.raises(LogicSimError):
        lock_pin_fault([1] * 20, [0] * 19, [10e-12] * 20)


def test_divider_count_is_the_mean_frequency_over_the_reference():
    assert divider_count([17 * REF] * 31 + [17.5 * REF], REF) == pytest.approx(17 + 0.5 / 32)
    assert divider_count([19 * REF], REF) == pytest.approx(19)
    with pytest.raises(LogicSimError):
        divider_count([], REF)
    with pytest.raises(LogicSimError):
        divider_count([float("nan")], REF)


def test_every_listed_case_has_one_test():
    source = (ROOT / "benches" / "logic_cases.py").read_text()
    for case in logicsim.CASES:
        print(f"case {case}")
        assert source.count(f"@cocotb.test()\nasync def {case}(dut):") == 1, case
        assert f'judge(dut, "{case}",' in source, case
    assert len(set(logicsim.CASES)) == len(logicsim.CASES)


def test_model_bench_cases_are_listed():
    assert "standby_every_ratio" in logicsim.CASES
    assert [case for case in logicsim.CASES if "walk" in case] == ["band_walk"]


def fake_results(failing):
    """A verdict for every case, passed unless named in failing."""
    results = {case: {"passed": case not in failing, "message": "", "figures": {}, "normalisation": [],
                      "reported": True} for case in logicsim.CASES}
    results["reset_every_state"]["figures"]["unknown_outputs"] = 0
    return results


@pytest.mark.parametrize("failing, expected", [((), 0), (("fast_tdc_corners",), 0), (("registers",), 1),
                                               (("registers", "fast_tdc_corners"), 1)])
def test_listed_misses_are_not_counted_as_failures(tmp_path, monkeypatch, capsys, failing, expected):
    print(f"failed cases {failing or 'none'} give {expected} failures")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "reset_test", lambda folder: 0)
    monkeypatch.setattr(logicsim, "run", lambda *args, **kwargs: fake_results(failing))
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert f"failures = {expected}" in out
    assert f"cases_passed = {len(logicsim.CASES) - len(failing)}" in out
    assert "listed miss fast_tdc_corners " + ("missed" if "fast_tdc_corners" in failing else "passed") in out


def test_every_listed_miss_is_a_case_with_a_reason():
    for case, reason in logicsim.LISTED_MISSES.items():
        assert case in logicsim.CASES and len(reason) > 40, case
