"""The Ormsel logic inside ngspice through d_cosim"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
BUILD = ROOT / "scripts" / "build_cosim.py"


def build(folder, *settings):
    command = [sys.executable, str(BUILD), str(folder)] + [f"-P{setting}" for setting in settings]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, done.stderr, flush=True)
    return done


def smoke(folder):
    """Run the smoke deck in FOLDER and return its measured values."""
    # Check the model first, because d_cosim waits for ever on a missing vvp file
    if not (folder / "ormsel_cosim.vvp").is_file():
        raise FileNotFoundError(f"{folder}/ormsel_cosim.vvp is missing")
    print(f"running ngspice on {DECK.name} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "cosim_smoke.log").write_text(log)
    assert done.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*(Error|error:)|failed!", log, re.M), log[-3000:]
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, re.M)}
    print(values, flush=True)
    return values, log


def expected_fine(updates, error=8, high_updates=16):
    """Fine code after UPDATES updates on a constant error, with the default gains.

    The first high_updates updates run in the high gear (1.5 Kp and 2.25 Ki, renormalised to 8-bit
    mantissas).
    """
    integrator = 512.5
    fine = 512
    for update in range(updates):
        kp, ki = (149 / 2 ** 6, 210 / 2 ** 11) if update < high_updates else (199 / 2 ** 7, 187 / 2 ** 12)
        fine = int(integrator + (kp + ki) * error)
        integrator += ki * error
    return fine


def test_fine_code_rises(tmp_path):
    assert build(tmp_path, "PRESET_TRACK=1").returncode == 0
    values, log = smoke(tmp_path)
    assert values["fine_start"] == 512
    assert values["band_end"] == 8 and values["m_end"] == 1
    assert values["div_sync_start"] > 1.1 and values["div_sync_end"] < 0.1
    assert values["bias_standby_end"] < 0.1
    assert "the fine code rises for a late div edge" in log

    # First move on the fourth reference edge after div_sync falls, 17 edges after the reset release
    edge = 1.1e-9 + 23 * (1 / 150e6)
    assert edge < values["first_move"] < edge + 0.2e-9

    # Updates on the edges from there to 390 ns
    updates = int((390e-9 - 1e-9) * 150e6) - 23 + 1
    assert abs(values["fine_end"] - expected_fine(updates)) <= 2, expected_fine(updates)


def test_preset_normal_gear(tmp_path):
    print("a run preset in the normal gear takes no high-gear update")
    assert build(tmp_path, "PRESET_TRACK=1", "PRESET_NORMAL_GEAR=1").returncode == 0
    values, _ = smoke(tmp_path)
    updates = int((390e-9 - 1e-9) * 150e6) - 23 + 1
    normal = expected_fine(updates, high_updates=0)
    assert abs(normal - expected_fine(updates)) > 6
    assert abs(values["fine_end"] - normal) <= 2, normal


def test_parameters_reach_the_logic(tmp_path):
    assert build(tmp_path, "PRESET_TRACK=1", "PRESET_FINE=300", "PRESET_BAND=3").returncode == 0
    values, _ = smoke(tmp_path)
    assert values["fine_start"] == 300 and values["band_end"] == 3
    assert values["fine_end"] > 300


@pytest.mark.parametrize("setting", ["NOPARAMETER=1", "PRESET_TRACK=2", "PRESET_FINE=x"])
def test_bad_parameter_is_refused(tmp_path, setting):
    done = build(tmp_path, setting)
    assert done.returncode != 0 and not (tmp_path / "ormsel_cosim.vvp").exists()


def write_thresholds(folder, values=None):
    """Tap thresholds in fs as the step run writes them, evenly spaced 10 ps about -5 ps unless given."""
    if values is None:
        values = [round(-5000 + (tap - 31.5) * 10000) for tap in range(64)]
    (folder / "tdc_thresholds.txt").write_text("\n".join(str(value) for value in values) + "\n")


def run_step_bench(folder, *settings):
    """Build and run the step run's bench module on ideal edges in folder, returning the finished process."""
    sources = [ROOT / "tests" / "cases" / "tb_loop_step.sv", ROOT / "benches" / "loop_cosim.sv"]
    sources += sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "ormsel_cosim.sv")
    target = folder / "tb_loop_step.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_loop_step", "-o", str(target)]
    command += [f"-Ptb_loop_step.{setting}" for setting in settings] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0 and not (done.stdout + done.stderr).strip(), done.stdout + done.stderr
    print(f"running the step bench module with {' '.join(settings) or 'its defaults'}", flush=True)
    return subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True, timeout=300, cwd=folder)


def step_bench(folder, *settings):
    """Comparisons of the step run's bench module, with even thresholds unless written."""
    if not (folder / "tdc_thresholds.txt").exists():
        write_thresholds(folder)
    run = run_step_bench(folder, *settings)
    assert run.returncode == 0, run.stdout + run.stderr
    found = re.findall(r"comparison \d+ on reference edge (\d+) error (\S+) ps ones (\d+)", run.stdout)
    return {int(edge): (float(error), int(ones)) for edge, error, ones in found}


def test_step_module_reads_a_moved_reference(tmp_path):
    print("the counted divider starts at the set error, and a reference 50 ps late reads 50 ps less")
    comparisons = step_bench(tmp_path)
    assert min(comparisons) == 17
    before = [comparisons[edge] for edge in range(17, 30)]
    after = [comparisons[edge] for edge in range(30, 59)]
    assert all(abs(error - 12.0) < 0.2 and ones == 34 for error, ones in before)
    assert all(abs(error + 38.0) < 0.5 and ones == 29 for error, ones in after)


def test_step_module_saturates(tmp_path):
    print("a reference 600 ps early saturates the code, and one 15 ps late reads 3 ps early")
    comparisons = step_bench(tmp_path, "SHIFT=-0.6")
    assert comparisons[30][1] == 64 and comparisons[29][1] == 34
    comparisons = step_bench(tmp_path, "SHIFT=0.015")
    assert abs(comparisons[31][0] + 3.0) < 0.5 and comparisons[31][1] == 32


def test_step_module_fails_without_its_thresholds(tmp_path):
    print("the bench module stops when the tap thresholds are missing or short")
    run = run_step_bench(tmp_path)
    assert run.returncode != 0 and "tdc_thresholds.txt is missing" in run.stdout + run.stderr
    write_thresholds(tmp_path, [1000 * tap for tap in range(40)])
    run = run_step_bench(tmp_path)
    assert run.returncode != 0 and "fewer than 64" in run.stdout + run.stderr


def test_step_module_reads_uneven_thresholds(tmp_path):
    print("a code counts the thresholds below the error, however unevenly they are spaced")
    write_thresholds(tmp_path, [-400000 + 2000 * tap for tap in range(32)] + [20000 + 30000 * tap for tap in range(32)])
    comparisons = step_bench(tmp_path, "SHIFT=-0.1")
    assert abs(comparisons[29][0] - 12.0) < 0.2 and comparisons[29][1] == 32
    assert abs(comparisons[30][0] - 112.0) < 0.5 and comparisons[30][1] == 36
