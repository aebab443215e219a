"""Icarus testbenches, lint and synthesis of the Ormsel logic"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
LOGIC_SOURCES = sorted(path for path in RTL.glob("*.sv") if path.name != "ormsel_cosim.sv")


def run(command, cwd=ROOT):
    print("running", " ".join(str(part) for part in command[:6]), "...", flush=True)
    done = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def simulate(bench, sources, folder):
    """Compile one testbench with Icarus, run it and return its log."""
    target = folder / bench
    code, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", bench, "-o", target,
                     BENCHES / f"{bench}.sv", *sources])
    assert code == 0 and not log.strip(), f"iverilog failed or warned on {bench}:\n{log}"
    code, log = run(["vvp", "-n", target])
    print(log)
    assert code == 0, f"{bench} exited with {code}:\n{log}"
    assert "FAIL" not in log and f"{bench}: all checks passed" in log, log
    return log


def test_tdc_encoder(tmp_path):
    simulate("tb_tdc_encoder", [RTL / "ormsel_tdc_encoder.sv"], tmp_path)


def test_loop_filter(tmp_path):
    simulate("tb_loop_filter", [RTL / "ormsel_loop_filter.sv"], tmp_path)


def test_logic(tmp_path):
    log = simulate("tb_logic", LOGIC_SOURCES, tmp_path)
    assert "fine moves on the rising edge 2 after the code changes" in log


def test_reset(tmp_path):
    log = simulate("tb_reset", LOGIC_SOURCES, tmp_path)
    found = re.search(r"reset_unknown_outputs = (\d+) over (\d+) checks", log)
    assert found and int(found.group(1)) == 0 and int(found.group(2)) > 200, log


def test_lint():
    code, log = run(["verilator", "--lint-only", "-Wall", "-Wno-PINCONNECTEMPTY", "--top-module",
                     "ormsel_cosim", RTL / "ormsel_cosim.sv", *LOGIC_SOURCES])
    assert code == 0, log


def test_synthesis(tmp_path):
    netlist = tmp_path / "ormsel_logic.json"
    script = (f"read_slang {' '.join(str(path) for path in LOGIC_SOURCES)} --top ormsel_logic; "
              f"synth -top ormsel_logic; check -assert; stat; write_json {netlist}")
    code, log = run(["yosys", "-p", script], cwd=tmp_path)
    assert code == 0, log[-3000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log, log[-3000:]
    assert not re.search(r"\$_(DLATCH|SR)_", log), "synthesis inferred a latch"
    cells = re.findall(r"^\s+(\d+)\s+cells$", log, re.M)
    assert cells and int(cells[-1]) > 500, "the synthesised logic is implausibly small"
    print(f"synthesis gives {cells[-1]} cells", flush=True)


@pytest.mark.parametrize("bench", ["tb_tdc_encoder", "tb_loop_filter"])
def test_bench_catches_a_wrong_sign(bench, tmp_path):
    """A copy of the block with its sign reversed must fail its testbench."""
    block = {"tb_tdc_encoder": "ormsel_tdc_encoder.sv", "tb_loop_filter": "ormsel_loop_filter.sv"}[bench]
    text = (RTL / block).read_text()
    if bench == "tb_tdc_encoder":
        broken = text.replace("$signed(count - MID_SCALE)", "$signed(MID_SCALE - count)")
    else:
        broken = text.replace("integrator_wide + error *", "integrator_wide - error *")
    assert broken != text
    copy = tmp_path / block
    copy.write_text(broken)
    target = tmp_path / bench
    code, log = run(["iverilog", "-g2012", "-Wno-timescale", "-s", bench, "-o", target,
                     BENCHES / f"{bench}.sv", copy])
    assert code == 0, log
    code, log = run(["vvp", "-n", target])
    assert code != 0 and "FAIL" in log, f"{bench} passed a block with a reversed sign:\n{log}"
