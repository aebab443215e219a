"""README results table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import results  # noqa: E402

HEAD = ["| Row | Limit | Worst | Status |", "|---|---|---|---|"]


def test_sources_follow_the_bench_of_each_figure():
    found = results.sources()
    assert found["Phase margin after normalisation"].startswith("model")
    assert found["Signed TDC span, most negative to most positive"] == "schematic"
    assert found["Outputs unknown after reset in Icarus"] == "RTL in Icarus"


def test_step_run_rows_name_the_step_run():
    found = results.sources()
    assert found["Model against the simulated loop: settling time after a phase step"] == results.STEP_RUN
    assert found["Mean phase error over the last 16 reference cycles of the settling run"] == results.STEP_RUN
    assert found["Output periods not equal to N in ten reference cycles on transistors"].endswith("(loop runs)")


def test_model_row_loses_the_schematic_words():
    rows = HEAD + ["| Phase margin after normalisation | at least 45 | 58 | met on the schematic |",
                   "| Signed TDC span, most negative to most positive | at least 417 | 463 | met on the schematic |"]
    out = results.with_sources(rows, results.sources())
    print("\n".join(out))
    assert out[0].endswith("| Source |")
    assert out[2].endswith("| 58 | met | model (z-domain loop; time rows with the RTL under cocotb) |")
    assert out[3].endswith("| met on the schematic | schematic |")


def test_unknown_row_stops_the_table():
    with pytest.raises(SystemExit):
        results.with_sources(HEAD + ["| A row nobody wrote | at most 1 | 0 | met |"], results.sources())


def test_garbled_limits_stop_the_table(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[[spec]\nname = ")
    with pytest.raises(SystemExit):
        results.sources(broken)


def test_front_end_rows_name_the_extracted_layout():
    found = results.sources()
    assert found["Output periods not equal to N, every code, inputs 2.2 to 3.1 GHz"] == "schematic, front end extracted"
    rows = HEAD + ["| Least distance of a phase switch from either edge of its glitch-free window, inputs 2.2 to "
                   "3.1 GHz, every code | at least 60 | 70 | met |"]
    out = results.with_sources(rows, found)
    assert out[2].endswith("| extracted layout |")
    rows = HEAD + ["| Output periods not equal to N, every code, inputs 2.2 to 3.1 GHz | at most 0 | 0 | met on the schematic |"]
    assert results.with_sources(rows, found)[2].endswith("| met | schematic, front end extracted |")


def test_restart_rows_of_the_project_name_the_restart_run():
    print("the divider timing rows of signoff/ormsel.toml come from the model bench's transistor restart run")
    found = results.sources()
    words = [row["about"] for row in results.tomllib.loads(results.PROJECT.read_text())["spec"]]
    assert len(words) == 3 and all(found[row].startswith(results.RESTART_RUN) for row in words)
    assert found[words[2]].endswith("against the model's divider")
