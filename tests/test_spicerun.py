"""ngspice run tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402


def test_table_by_name(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) V(B)\n 0 1.0 2.0\n 1e-9 1.5 -2.0\n")
    table = spicerun.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == -2.0
    assert table["time"][1] == 1e-9


@pytest.mark.parametrize("text", [
    "",
    "time\n0\n1\n",
    "time v(a)\n0 1\n1 x\n",
    "time v(a)\n0 1\n1 2 3\n",
    "time v(a)\n0 1\n",
    "time v(a) v(a)\n0 1 0\n1 2 0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(tmp_path / "none.txt")


def test_measured_takes_the_last_value():
    text = "period = 4.1e-10\nother = 2\nperiod = 4.2e-10\n"
    assert spicerun.measured(text, "period") == 4.2e-10
    with pytest.raises(spicerun.BenchError):
        spicerun.measured(text, "missing")


def test_figure_refuses_no_value(capsys):
    spicerun.figure("dco.f_low_ghz", 2.25)
    assert capsys.readouterr().out == "dco.f_low_ghz = 2.25\n"
    with pytest.raises(spicerun.BenchError):
        spicerun.figure("dco.f_low_ghz", float("nan"))


def test_progress_never_reads_as_a_figure(capsys):
    spicerun.log("band 3 fine=512")
    assert "=" not in capsys.readouterr().out


def test_fill_refuses_unknown_and_leftover_keys(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n@ONE@ @TWO@\n")
    assert spicerun.fill(deck, {"ONE": "a", "TWO": 2}) == "title\na 2\n"
    with pytest.raises(spicerun.BenchError, match="an @"):
        spicerun.fill(deck, {"ONE": "a@b", "TWO": "b"})
    with pytest.raises(spicerun.BenchError, match="@TWO@"):
        spicerun.fill(deck, {"ONE": "a"})
    with pytest.raises(spicerun.BenchError, match="@THREE@"):
        spicerun.fill(deck, {"ONE": "a", "TWO": "b", "THREE": "c"})
    with pytest.raises(spicerun.BenchError, match="missing"):
        spicerun.fill(tmp_path / "none.sp", {})


# Cost of one run

def test_time_points_sum_every_analysis():
    text = "No. of Data Rows : 1008\nother line\nNo. of Data Rows : 1\n"
    assert spicerun.time_points(text) == 1009
    assert spicerun.time_points("no rows here") == 0


def test_time_points_of_a_stopped_transient():
    print("a transient ended by stop when reports accepted time points and no data rows")
    stopped = "condition met: stop  when v(done) > 0.6\nTransient timepoints = 89471\nAccepted timepoints = 86369\n"
    assert spicerun.time_points(stopped) == 86369
    whole = "No. of Data Rows : 11371\nAccepted timepoints = 11370\n"
    assert spicerun.time_points(whole) == 11371


def test_run_logs_its_own_cpu_and_points(tmp_path, capsys):
    deck = "rc for the cost line\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 0.1n 100n\n.endc\n.end\n"
    spicerun.run(tmp_path, "rc", deck)
    lines = [line for line in capsys.readouterr().out.split("\n") if line.startswith("ngspice run rc ")]
    assert len(lines) == 1
    words = lines[0].split()
    assert words[3:5] == ["cpu", "seconds"] and float(words[5]) >= 0
    assert words[6:8] == ["time", "points"] and int(words[8]) > 1000


def test_run_raises_on_an_error_and_still_logs_its_cost(tmp_path, capsys):
    deck = "bad deck\nV1 a 0 1\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end\n"
    with pytest.raises(spicerun.BenchError):
        spicerun.run(tmp_path, "bad", deck)
    assert "ngspice run bad cpu seconds" in capsys.readouterr().out
