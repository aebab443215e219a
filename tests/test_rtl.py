"""Icarus testbenches, lint and synthesis of the Ormsel logic"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"
LOGIC_SOURCES = sorted(path for path in RTL.glob("*.sv") if path.name != "ormsel_cosim.sv")

# Sources of each unit testbench, in compile order
UNIT_SOURCES = {
    "tb_tdc_encoder": ["ormsel_tdc_encoder.sv"],
    "tb_loop_filter": ["ormsel_arithmetic.sv", "ormsel_loop_filter.sv"],
    "tb_band_search": ["ormsel_sync.sv", "ormsel_band_search.sv"],
    "tb_lock_detect": ["ormsel_lock_detect.sv"],
    "tb_normaliser": ["ormsel_arithmetic.sv", "ormsel_divider.sv", "ormsel_normaliser.sv"],
    "tb_bring_in": ["ormsel_bring_in.sv"],
}


def run(command, cwd=ROOT):
    print("running", " ".join(str(part) for part in command[:6]), "...", flush=True)
    done = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                          timeout=600)
    return done.returncode, done.stdout + done.stderr


def compile_bench(bench, sources, folder, parameters=()):
    """Compile one testbench with Icarus into FOLDER and return the compiled file."""
    target = folder / bench
    settings = [f"-P{bench}.{setting}" for setting in parameters]
    code, log = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *settings, "-s", bench, "-o",
                     target, BENCHES / f"{bench}.sv", *sources])
    assert code == 0 and not log.strip(), f"iverilog failed or warned on {bench}:\n{log}"
    return target


def simulate(bench, sources, folder, parameters=(), arguments=()):
    """Compile one testbench, run it and return its log, failing on any failed check."""
    target = compile_bench(bench, sources, folder, parameters)
    code, log = run(["vvp", "-n", target, *arguments])
    print(log)
    assert code == 0, f"{bench} exited with {code}:\n{log}"
    assert "FAIL" not in log and f"{bench}: all checks passed" in log, log
    return log


@pytest.mark.parametrize("bench", sorted(UNIT_SOURCES))
def test_unit(bench, tmp_path):
    simulate(bench, [RTL / name for name in UNIT_SOURCES[bench]], tmp_path)


def test_logic(tmp_path):
    log = simulate("tb_logic", LOGIC_SOURCES, tmp_path, arguments=["+case=main"])
    assert "fine moves on the second edge after the edge that took the code" in log
    assert log.count("pass ratio") >= 14, "some ratio changes were not checked"


@pytest.mark.parametrize("ratio", [0, 1, 2, 3])
@pytest.mark.parametrize("gain", ["0.7", "1.0", "1.4"])
def test_logic_cold_start(gain, ratio, tmp_path):
    log = simulate("tb_logic", LOGIC_SOURCES, tmp_path,
                   arguments=["+case=gain", f"+gain={gain}", f"+ratio={ratio}"])
    assert "G measured" in log and "cold start" in log


@pytest.mark.parametrize("case", ["silent", "dead_dac", "no_band", "band_walk", "early_standby", "late_restart",
                                  "early_restart", "held_reset"])
def test_logic_case(case, tmp_path):
    simulate("tb_logic", LOGIC_SOURCES, tmp_path, arguments=[f"+case={case}"])


def test_logic_preset_track(tmp_path):
    log = simulate("tb_logic", LOGIC_SOURCES, tmp_path, parameters=["PRESET_TRACK=1"],
                   arguments=["+case=preset_track"])
    assert "lock from preset codes" in log


def test_logic_unknown_case_fails(tmp_path):
    target = compile_bench("tb_logic", LOGIC_SOURCES, tmp_path)
    code, log = run(["vvp", "-n", target, "+case=nocase"])
    assert code != 0 and "FAIL known case" in log, log


@pytest.mark.parametrize("preset_track", [0, 1])
def test_reset(preset_track, tmp_path):
    log = simulate("tb_reset", LOGIC_SOURCES, tmp_path, parameters=[f"PRESET_TRACK={preset_track}"])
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


# A slip of sign or of a factor of 2 in a block, which its testbench must catch
MUTATIONS = {
    "encoder sign": ("tb_tdc_encoder", "ormsel_tdc_encoder.sv",
                     "$signed(count - MID_SCALE)", "$signed(MID_SCALE - count)"),
    "filter sign": ("tb_loop_filter", "ormsel_loop_filter.sv",
                    "words[7] = factor[6] ? ~(SUM_BITS'(gain) << 6) : '0;",
                    "words[7] = factor[6] ? (SUM_BITS'(gain) << 6) : '0;"),
    "gear of 2 Kp": ("tb_loop_filter", "ormsel_arithmetic.sv",
                     "renormalise(10'(code[7:0]) + 10'(code[7:1]), code[11:8])",
                     "renormalise({1'b0, code[7:0], 1'b0}, code[11:8])"),
    "search comparison": ("tb_band_search", "ormsel_band_search.sv",
                          "assign kept        = count <= target;", "assign kept        = count >= target;"),
    "lock bound doubled": ("tb_lock_detect", "ormsel_lock_detect.sv",
                           "assign below            = 11'(magnitude_next) < lock_limit;",
                           "assign below            = 11'(magnitude_next) < 2 * lock_limit;"),
    "loss on 2 saturations": ("tb_lock_detect", "ormsel_lock_detect.sv",
                              "parameter int LOSS_SATURATIONS = 4",
                              "parameter int LOSS_SATURATIONS = 2"),
    "period sign": ("tb_normaliser", "ormsel_normaliser.sv",
                    "(sign_positive ? period_sixteenths : -period_sixteenths)",
                    "(sign_positive ? -period_sixteenths : period_sixteenths)"),
    "drift doubled": ("tb_normaliser", "ormsel_normaliser.sv",
                      "<<< (12 - STEP_LOG2)", "<<< (13 - STEP_LOG2)"),
    "short window not doubled": ("tb_normaliser", "ormsel_normaliser.sv",
                                 "9'sd2 * (9'(code_5) - 9'(code_1))", "(9'(code_5) - 9'(code_1))"),
    "approach slope sign": ("tb_normaliser", "ormsel_normaliser.sv",
                            "(out_up == sign_positive ? slope_difference : -slope_difference)",
                            "(out_up != sign_positive ? slope_difference : -slope_difference)"),
    "approach to the wrong side": ("tb_normaliser", "ormsel_normaliser.sv",
                                   "predicted <= -TARGET_SIXTEENTHS : predicted >= TARGET_SIXTEENTHS",
                                   "predicted >= TARGET_SIXTEENTHS : predicted <= -TARGET_SIXTEENTHS"),
    "late reads without their slope": ("tb_normaliser", "ormsel_normaliser.sv",
                                       "$signed({12'd0, late_reads} + 14'd1)", "$signed(14'd1)"),
    "ratio preset sign": ("tb_logic", "ormsel_sequencer.sv",
                          "operand       <= 8'($signed({1'b0, ratio}) - $signed({1'b0, ratio_now}));\n"
                          "              multiplier    <= 16'(ratio_codes(codes_per_reference, ratio_now));\n"
                          "              product_shift <= '0;\n"
                          "              base          <= integral_code;\n"
                          "              band_pending  <= band;\n"
                          "              moved         <= '0;\n"
                          "              ratio_now     <= ratio;\n"
                          "              relock_ratio  <= 1'b1;\n"
                          "              closed ",
                          "operand       <= 8'($signed({1'b0, ratio_now}) - $signed({1'b0, ratio}));\n"
                          "              multiplier    <= 16'(ratio_codes(codes_per_reference, ratio_now));\n"
                          "              product_shift <= '0;\n"
                          "              base          <= integral_code;\n"
                          "              band_pending  <= band;\n"
                          "              moved         <= '0;\n"
                          "              ratio_now     <= ratio;\n"
                          "              relock_ratio  <= 1'b1;\n"
                          "              closed "),
    "phase move reversed": ("tb_logic", "ormsel_bring_in.sv",
                            "assign forward_m = ahead_now ? ratio - 2'd1 : ratio + 2'd1;",
                            "assign forward_m = ahead_now ? ratio + 2'd1 : ratio - 2'd1;"),
    "take-back by the far side": ("tb_bring_in", "ormsel_bring_in.sv",
                                  "assign needed     = past_half ? 3'sd1 : past_back ? -3'sd1 : 3'sd0;",
                                  "assign needed     = past_half ? -3'sd1 : past_back ? 3'sd1 : 3'sd0;"),
    "one-way code judged by the reset P": ("tb_bring_in", "ormsel_bring_in.sv",
                                           "assign judged_period = one_way && !period_measured ? PERIOD_BOUND : "
                                           "period_steps;",
                                           "assign judged_period = period_steps;"),
    "blind schedule of ratio 0 short": ("tb_bring_in", "ormsel_bring_in.sv",
                                        "2'd0:    begin blind_length = 3'd3; blind_m = 2'd3; end",
                                        "2'd0:    begin blind_length = 3'd2; blind_m = 2'd3; end"),
    "time-out budget doubled": ("tb_logic", "ormsel_sequencer.sv",
                                "parameter int         COLD_BUDGET      = 450,",
                                "parameter int         COLD_BUDGET      = 900,"),
}

MUTATION_CASES = {"ratio preset sign": "+case=main", "time-out budget doubled": "+case=dead_dac",
                  "phase move reversed": "+case=late_restart"}


@pytest.mark.parametrize("name", sorted(MUTATIONS))
def test_bench_catches_a_slip(name, tmp_path):
    """A copy of the block with the slip must fail its testbench."""
    bench, block, original, slipped = MUTATIONS[name]
    text = (RTL / block).read_text()
    assert text.count(original) == 1, f"{original!r} is not found once in {block}"
    copy = tmp_path / "slipped" / block
    copy.parent.mkdir()
    copy.write_text(text.replace(original, slipped))
    names = UNIT_SOURCES.get(bench, [path.name for path in LOGIC_SOURCES])
    sources = [copy if item == block else RTL / item for item in names]
    target = compile_bench(bench, sources, tmp_path)
    code, log = run(["vvp", "-n", target, MUTATION_CASES.get(name, "+case=main")])
    assert code != 0 and "FAIL" in log, f"{bench} passed a block with the slip {name}:\n{log[-2000:]}"
