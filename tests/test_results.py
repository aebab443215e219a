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
