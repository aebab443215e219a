"""Ormsel logic bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import logicsim  # noqa: E402
import spicerun  # noqa: E402
from logicsim import LogicSimError, log  # noqa: E402
from model.plant import design_parameters  # noqa: E402

RESET_BENCH = ROOT / "tests" / "rtl" / "tb_reset.sv"
RESET_COUNT = re.compile(r"^reset_unknown_outputs = (\d+) over (\d+) checks$", re.M)
SEED = 1


def reset_test(folder):
    """Run the Icarus reset testbench and return its count of unknown output bits."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "tb_reset.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_reset", "-o", str(target),
                       str(RESET_BENCH)] + [str(path) for path in logicsim.sources()]
    log("logic: compiling tb_reset")
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicSimError(f"tb_reset did not compile:\n{done.stdout}{done.stderr}")
    log("logic: running tb_reset")
    done = subprocess.run(["vvp", "-n", str(target)], capture_output=True, text=True)
    (folder / "tb_reset.log").write_text(done.stdout + done.stderr)
    found = RESET_COUNT.findall(done.stdout)
    if len(found) != 1:
        raise LogicSimError(f"tb_reset printed no count of unknown outputs (exit {done.returncode}); "
                            f"see {folder / 'tb_reset.log'}")
    unknown, checks = (int(value) for value in found[0])
    log(f"logic: tb_reset found {unknown} unknown output bits over {checks} checks (exit {done.returncode})")
    return unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        unknown = reset_test(folder / "reset")
        results = logicsim.run(folder / "cases", design_parameters(), logicsim.CASES, seed=SEED)
    except LogicSimError as failure:
        log(f"logic: {failure}")
        return 1

    # Count the verdicts, leaving the listed misses out of the failures
    passed = [case for case, result in results.items() if result["passed"]]
    failed = [case for case, result in results.items() if not result["passed"] and case not in logicsim.LISTED_MISSES]
    for case, reason in logicsim.LISTED_MISSES.items():
        verdict = "passed, so it should leave the list" if results[case]["passed"] else "missed"
        log(f"logic: listed miss {case} {verdict}: {reason}")
    reset_case = results["reset_every_state"]["figures"].get("unknown_outputs")
    if reset_case is None:
        log("logic: the cocotb reset case gave no count of unknown outputs, so the reset test failed")
        return 1
    unknown += int(reset_case)
    for case, result in results.items():
        for name, value in result["figures"].items():
            log(f"logic: {case} {name} {value:.4g}")
    log(f"logic: failed cases: {', '.join(failed) or 'none'}")
    log(f"bench cpu minutes {spicerun.cpu_minutes():.2f}")
    print(f"failures = {len(failed)}", flush=True)
    print(f"cases_passed = {len(passed)}", flush=True)
    print(f"reset_unknown_outputs = {unknown}", flush=True)

    # Fail the run when a simulation stopped before its case could report
    silent = [case for case, result in results.items() if not result["reported"]]
    if silent:
        log(f"logic: no verdict from {', '.join(silent)}, so the simulation failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
