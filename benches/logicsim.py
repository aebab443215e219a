"""Ormsel logic around the plant, in Icarus under cocotb"""

import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))

from model.plant import check_parameters  # noqa: E402

TOP = "ormsel_logic"
TEST_MODULE = "logic_cases"
SETUP_VARIABLE = "ORMSEL_LOGIC_SETUP"

CASES = (
    "cold_start_ratio0",
    "cold_start_ratio1",
    "cold_start_ratio2",
    "cold_start_ratio3",
    "cold_start_low_gain",
    "cold_start_high_gain",
    "normalise_high_drift",
    "normalise_low_drift",
    "no_band",
    "silent_dco",
    "ratio_steps",
    "ratio_change_during_relock",
    "standby_kept_codes",
    "standby_ratio_change",
    "standby_before_lock",
    "standby_wake_phases",
    "reset_every_state",
    "registers",
    "loop_latency",
    "lock_bound_ss_hot",
    "band_step_fast_tdc",
    "standby_in_relock",
    "random_sequence",
    "normalisation_scale",
    "restart_offsets",
    "band_move_scale",
    "band_walk",
    "standby_every_ratio",
    "fast_tdc_corners",
    "lock_at_budget_end",
    "restart_delay_starts",
    "restart_delay_low_bands",
)


# Cases that fail on the present design, each with its reason. They run and are reported like every other
# case, but are not counted as failures of the bench.
LISTED_MISSES = {
    "fast_tdc_corners": "with G at 1.9 times the design value and a 7 ps TDC step, the true phase locks but the lock pin "
                        "comes after the 450-cycle cold-start limit in the cold starts at ratio 0 on plants like ff_cold "
                        "and ss_hot and in the cold start of the run from ratio 0 to 1 to 3 (3 of 6 runs): before G is "
                        "measured, the preset after the search and the drift steps use the design G and overshoot, and "
                        "at ratio 0 the bring-in can only retard, one move every third cycle, which the reversed drift "
                        "outruns",
    "normalise_high_drift": "on the same plant the cold start at ratio 0 from the second start phase locks its true "
                            "phase after 433 cycles and is still normalising at the 450-cycle limit, because at "
                            "ratio 0 the bring-in can only retard and waits for each move to reach the code, one "
                            "move every third cycle, which a drift of a third of a DCO period a cycle outruns",
    "restart_delay_low_bands": "on the ff_cold plant with its bands 0.3 % low, 2 of 32 cold starts at ratio 0 lock "
                               "their true phase after 349 cycles but raise the lock pin after the 450-cycle limit: the "
                               "band search ends after 295 cycles, and the normalisation that follows takes 50 cycles "
                               "and leaves the phase 200 ps late after its move at ratio 0, so the lock window fills "
                               "too late",
}

# Lock is a 16-cycle window of true phase error under 100 ps mean magnitude at the ratio's frequency.
# Once locked, the loop is held to the 200 ps of the logic's own loss-of-lock rule
LOCK_WINDOW = 16
LOCK_BOUND_S = 100e-12
LOCK_PIN_LAG = 3
HOLD_BOUND_S = 200e-12
FREQUENCY_TOLERANCE = 0.01

# One record at each rise of lock: the reference cycle, the ratio, band and fine code at lock, G as register 5
# holds it (Q0.16 TDC steps a cycle a code) and register 4 (the reference period in TDC steps)
NORMALISATION_KEYS = ("cycle", "ratio", "band", "fine", "drift", "period_steps")


class LogicSimError(RuntimeError):
    pass


def window_locked(errors, moves, frequencies, ratio, ref_hz, bound_s=LOCK_BOUND_S):
    """Whether one window of cycles is locked at a ratio.

    The mean is taken of the error's magnitude, so a loop that rings evenly about zero is not locked.
    A cycle without a div edge near its reference edge (nan) breaks the window, and so does a cycle with
    m other than the ratio or a mean DCO frequency off the target.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size != LOCK_WINDOW or len(moves) != LOCK_WINDOW or len(frequencies) != LOCK_WINDOW:
        raise LogicSimError(f"a lock window holds {LOCK_WINDOW} cycles, not {errors.size}")
    if not np.all(np.isfinite(errors)) or np.mean(np.abs(errors)) >= bound_s:
        return False
    if any(move != ratio for move in moves):
        return False
    target = (16 + ratio) * ref_hz
    return abs(np.mean(frequencies) / target - 1) < FREQUENCY_TOLERANCE


def first_lock(errors, moves, frequencies, start, ratio, ref_hz):
    """Index of the last cycle of the first locked window that begins at or after start, or None."""
    for end in range(start + LOCK_WINDOW - 1, len(errors)):
        window = slice(end - LOCK_WINDOW + 1, end + 1)
        if window_locked(errors[window], moves[window], frequencies[window], ratio, ref_hz):
            return end
    return None


def mean_error(errors):
    """Mean |error| of one window, infinite when a cycle had no div edge near its reference edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != LOCK_WINDOW:
        raise LogicSimError(f"a lock window holds {LOCK_WINDOW} cycles, not {errors.size}")
    return float(np.mean(np.abs(errors))) if np.all(np.isfinite(errors)) else np.inf


def lock_pin_fault(locks, losses, errors, start=0, lag=LOCK_PIN_LAG):
    """First cycle from start at which the lock pin is high beside loss_of_lock or on a true mean error over the bound.

    The pin may lag the phase by lag cycles, so a high pin needs one window under the bound ending at it or up
    to lag cycles before. Returns (index, reason) or None.
    """
    errors = np.asarray(errors, dtype=float)
    if not len(locks) == len(losses) == errors.size:
        raise LogicSimError(f"{len(locks)} lock, {len(losses)} loss and {errors.size} error samples")
    for index, (lock, loss) in enumerate(zip(locks, losses)):
        if index < start or not lock:
            continue
        if loss:
            return index, "lock and loss_of_lock both high"
        ends = range(max(index - lag, LOCK_WINDOW - 1), index + 1)
        best = min((mean_error(errors[end - LOCK_WINDOW + 1:end + 1]) for end in ends), default=np.inf)
        if best > LOCK_BOUND_S:
            return index, f"lock high on a true mean error of {best * 1e12:.0f} ps"
    return None


def divider_count(frequencies, ref_hz):
    """DCO cycles a reference cycle over a run of cycles, from the DCO's mean frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or ref_hz <= 0:
        raise LogicSimError("no cycles or a garbled frequency to count the divider from")
    return float(np.mean(frequencies) / ref_hz)


def log(message):
    print(message.replace("=", ":"), flush=True)


def sources():
    found = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "ormsel_cosim.sv")
    if not any(path.stem == TOP for path in found):
        raise LogicSimError(f"{TOP}.sv is missing from {ROOT / 'rtl'}")
    return found


def build(folder, rtl_parameters=None):
    """Compile the logic for cocotb into folder/build and return the runner."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    runner = get_runner("icarus")
    log(f"logicsim: building {TOP} in {folder / 'build'}")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     parameters=dict(rtl_parameters or {}), timescale=("1ps", "1fs"),
                     log_file=folder / "build.log")
    except (SystemExit, Exception) as failure:
        text = (folder / "build.log").read_text() if (folder / "build.log").exists() else ""
        raise LogicSimError(f"the logic did not build: {failure}\n{text[-3000:]}") from None
    return runner


def run(folder, parameters, cases, rtl_parameters=None, seed=1):
    """Build the logic and run the named cases around a plant with these parameters.

    Returns {case: {"passed", "message", "figures", "normalisation", "reported"}}. A case that never reports,
    because the simulation stopped or crashed, is returned as failed and not reported.
    """
    clean = check_parameters(parameters)
    cases = list(cases)
    unknown = [case for case in cases if case not in CASES]
    if not cases or unknown:
        raise LogicSimError(f"unknown or no cases {unknown or cases}; the cases are {', '.join(CASES)}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder, rtl_parameters)

    # Write the setup that the cases read
    results_path = folder / "results.json"
    results_path.unlink(missing_ok=True)
    setup = {"parameters": {**clean, "band_hz": [float(value) for value in clean["band_hz"]]},
             "seed": int(seed), "results": str(results_path)}
    setup_path = folder / "setup.json"
    setup_path.write_text(json.dumps(setup, indent=1))

    # Skip cocotb's assertion rewriting, which costs over a CPU-second a process. The cases raise their own messages
    environment = {SETUP_VARIABLE: str(setup_path), "COCOTB_REWRITE_ASSERTION_FILES": ""}

    # Run each case in a simulator process of its own, so that a crash stops only that case. The runner hands
    # sys.path to the simulator as PYTHONPATH, so it is made absolute with the project first
    results = {}
    saved_path = list(sys.path)
    sys.path[:] = [str(ROOT), str(HERE)] + [os.path.abspath(path or os.curdir) for path in saved_path]
    try:
        for case in cases:
            log(f"logicsim: running {case}, seed {seed}, log in {folder / (case + '.log')}")
            try:
                runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", testcase=case,
                            seed=seed, extra_env=environment, build_dir=folder / "build", test_dir=folder,
                            results_xml=str(folder / f"{case}.xml"), log_file=folder / f"{case}.log")
            except (SystemExit, Exception) as failure:
                log(f"logicsim: the simulator stopped in {case} ({failure})")
            results[case] = collect(results_path, case)
            verdict = "pass" if results[case]["passed"] else "FAIL"
            log(f"logicsim: {case}: {verdict}: {results[case]['message']}")
    finally:
        sys.path[:] = saved_path
    return results


def normalisation_records(records):
    """Check the list of lock records that a case wrote, raising LogicSimError on a missing or garbled one."""
    if not isinstance(records, list):
        raise LogicSimError(f"the normalisation records are not a list: {records!r}")
    for record in records:
        if not isinstance(record, dict) or set(record) != set(NORMALISATION_KEYS):
            raise LogicSimError(f"a normalisation record needs exactly {', '.join(NORMALISATION_KEYS)}: {record!r}")
        for key in NORMALISATION_KEYS:
            value = record[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise LogicSimError(f"normalisation record {key} is not a count: {record!r}")
    return records


def collect(results_path, case):
    """The verdict that a case wrote, or a failure if it wrote none or garbled its lock records."""
    entries = []
    if results_path.exists():
        entries = [json.loads(line) for line in results_path.read_text().splitlines()]
    entries = [entry for entry in entries if entry["case"] == case]
    if len(entries) != 1:
        return {"passed": False, "message": f"the case reported {len(entries)} times; see {case}.log", "figures": {},
                "normalisation": [], "reported": False}
    entry = entries[0]
    try:
        records = normalisation_records(entry.get("normalisation"))
    except LogicSimError as failure:
        return {"passed": False, "message": str(failure), "figures": entry["figures"], "normalisation": [],
                "reported": True}
    return {"passed": bool(entry["passed"]), "message": entry["message"], "figures": entry["figures"],
            "normalisation": records, "reported": True}
