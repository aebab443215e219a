"""Bench-cost table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import bench_cost  # noqa: E402


def write_run(spec, bench, run, text):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_corners_and_samples(tmp_path):
    write_run(tmp_path, "dco", "tt", "band 0\nbench cpu minutes 2.50\n")
    write_run(tmp_path, "dco", "ss_hot", "bench cpu minutes 1.25\n")
    write_run(tmp_path, "buffer", "tt", "bench cpu minutes 1.00\n")
    write_run(tmp_path, "buffer", "sample3", "bench cpu minutes 0.75\n")
    found = bench_cost.bench_minutes(tmp_path)
    assert found == {"dco": {"tt": 2.5, "ss_hot": 1.25}, "buffer": {"tt": 1.0, "sample3": 0.75}}
    text = bench_cost.table(found, 30, 200, "a test run")
    print(text)
    assert "| dco | 2.5 | 1.2 |  |  |  | 3.8 |" in text
    assert "| buffer | 1.0 |  |  |  | 0.8 (1) | 1.8 |" in text
    assert "| All benches | | | | | | 5.5 |" in text


def test_missing_cpu_line_fails(tmp_path):
    write_run(tmp_path, "tdc", "tt", "span_ps = 500\n")
    with pytest.raises(SystemExit, match="no 'bench cpu minutes' line"):
        bench_cost.bench_minutes(tmp_path)


def test_missing_log_fails(tmp_path):
    (tmp_path / "tdc" / "tt").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no command.log"):
        bench_cost.bench_minutes(tmp_path)


def test_garbled_cpu_line_fails(tmp_path):
    write_run(tmp_path, "tdc", "tt", "bench cpu minutes lots\n")
    with pytest.raises(SystemExit):
        bench_cost.bench_minutes(tmp_path)


def test_two_configurations_add_up(tmp_path):
    print("the benches of two configurations' spec folders are listed together")
    write_run(tmp_path / "a", "frontend", "tt", "bench cpu minutes 4.00\n")
    write_run(tmp_path / "b", "divider", "tt", "bench cpu minutes 9.00\n")
    found = bench_cost.merged([tmp_path / "a", tmp_path / "b"])
    assert found == {"frontend": {"tt": 4.0}, "divider": {"tt": 9.0}}
    print("a bench name in both stops the table")
    write_run(tmp_path / "b", "frontend", "ss_hot", "bench cpu minutes 1.00\n")
    with pytest.raises(SystemExit, match="two configurations"):
        bench_cost.merged([tmp_path / "a", tmp_path / "b"])


def test_run_table_lists_each_simulator_run(tmp_path):
    print("two runs of one name in one bench run are summed, and each corner keeps its own cell")
    write_run(tmp_path, "loop", "tt", "ngspice run tran cpu seconds 100.0 time points 2000\n"
              "ngspice run settle cpu seconds 40.5 time points 900\n"
              "ngspice run tran cpu seconds 20.0 time points 500\nbench cpu minutes 3\n")
    write_run(tmp_path, "loop", "ss_hot", "ngspice run settle cpu seconds 60.0 time points 1200\n")
    found = bench_cost.run_costs(tmp_path)
    assert found["loop"]["tt"] == {"tran": [120.0, 2500], "settle": [40.5, 900]}
    text = bench_cost.runs_table(found, "a test run")
    print(text)
    assert "| loop | settle | 40 s, 900 points | 60 s, 1200 points |  |  |  |" in text
    assert "| loop | tran | 120 s, 2500 points |  |  |  |  |" in text


def test_garbled_run_line_fails(tmp_path):
    write_run(tmp_path, "dco", "tt", "ngspice run blocks cpu seconds many time points 10\n")
    with pytest.raises(SystemExit, match="does not parse"):
        bench_cost.run_costs(tmp_path)
