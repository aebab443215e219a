"""Divider drive and move coverage tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402
from spicerun import BenchError  # noqa: E402

PERIOD = 400e-12
STEP = 0.5e-12


def trapezoid(t, rise, fall, low=1.8, high=2.25, delay=0.0):
    """A clock of PERIOD from low to high with linear edges of the given lengths, rising from delay."""
    phase = np.mod(t - delay, PERIOD)
    top = PERIOD / 2
    wave = np.where(phase < rise, phase / rise, 1.0)
    wave = np.where((phase >= top) & (phase < top + fall), 1.0 - (phase - top) / fall, wave)
    wave = np.where(phase >= top + fall, 0.0, wave)
    return low + (high - low) * wave


def pair(rise, fall, low=1.8, high=2.25, periods=6):
    """Both sides of a differential clock, the negative side the positive one half a period later."""
    t = np.arange(0, periods * PERIOD, STEP)
    return t, trapezoid(t, rise, fall, low, high, 30e-12), trapezoid(t, rise, fall, low, high, 30e-12 + PERIOD / 2)


# drive

def test_drive_of_a_known_clock():
    print("450 mV a side at 2.025 V, 100 ps and 150 ps ramps: 60 and 90 ps from 20 to 80 %")
    t, positive, negative = pair(100e-12, 150e-12)
    found = divider.drive(t, positive, negative)
    assert found["frequency"] == pytest.approx(1 / PERIOD, rel=1e-3)
    assert found["swing"] == pytest.approx(0.45, abs=1e-3)
    assert found["level"] == pytest.approx(2.025, abs=1e-3)
    assert found["rise"] == pytest.approx(60e-12, abs=1e-12)
    assert found["fall"] == pytest.approx(90e-12, abs=1e-12)


def test_drive_keeps_rise_and_fall_apart():
    print("the same clock with its ramps swapped reads 90 ps rise and 60 ps fall")
    t, positive, negative = pair(150e-12, 100e-12)
    found = divider.drive(t, positive, negative)
    assert found["rise"] == pytest.approx(90e-12, abs=1e-12)
    assert found["fall"] == pytest.approx(60e-12, abs=1e-12)


def test_drive_scales_with_swing_and_edges():
    print("twice the swing and twice the ramps read twice")
    t, positive, negative = pair(200e-12, 100e-12, low=1.575, high=2.475)
    found = divider.drive(t, positive, negative)
    assert found["swing"] == pytest.approx(0.9, abs=2e-3)
    assert found["level"] == pytest.approx(2.025, abs=1e-3)
    assert found["rise"] == pytest.approx(120e-12, abs=1e-12)
    assert found["fall"] == pytest.approx(60e-12, abs=1e-12)


def test_drive_of_one_whole_period():
    print("a window of one and a half periods still reads the clock")
    t, positive, negative = pair(100e-12, 150e-12)
    found = divider.drive(t, positive, negative, 0.0, 1.5 * PERIOD)
    assert found["swing"] == pytest.approx(0.45, abs=1e-3)
    assert found["rise"] == pytest.approx(60e-12, abs=1e-12)
    assert found["fall"] == pytest.approx(90e-12, abs=1e-12)


def test_drive_reads_only_its_window():
    print("a window that leaves out a slow start reads the clock after it")
    t, positive, negative = pair(100e-12, 150e-12, periods=10)
    slow = t < 4 * PERIOD
    positive = np.where(slow, 2.025 + 0.5 * (positive - 2.025), positive)
    negative = np.where(slow, 2.025 + 0.5 * (negative - 2.025), negative)
    found = divider.drive(t, positive, negative, 4 * PERIOD)
    assert found["swing"] == pytest.approx(0.45, abs=1e-3)


def test_drive_refuses_missing_or_garbled_input():
    print("no whole period, a flat side, a value that is not finite or unequal lengths raise")
    t, positive, negative = pair(100e-12, 150e-12, periods=1)
    with pytest.raises(measure.MeasureError):
        divider.drive(t, positive, negative)
    t, positive, negative = pair(100e-12, 150e-12)
    with pytest.raises(measure.MeasureError):
        divider.drive(t, positive, np.full_like(t, 2.0))
    broken = positive.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        divider.drive(t, broken, negative)
    with pytest.raises(measure.MeasureError):
        divider.drive(t, positive[:-1], negative)
    with pytest.raises(measure.MeasureError):
        divider.drive(t, positive, negative, 10 * PERIOD)


# source

def source_wave(terms, level=2.1, periods=5, points=1000):
    """Both sides of the deck's source over whole periods of unit length."""
    t = np.arange(periods * points) / points
    wave = divider.summed_wave(terms, t - 0.25)
    return t, level + wave, level - wave


@pytest.mark.parametrize("edge, swing", [(0.10, 0.40), (0.20, 0.50)])
def test_source_meets_edge_and_swing(edge, swing):
    print(f"a source for {edge} of the period and {swing} V reads back both")
    t, positive, negative = source_wave(divider.source_terms(edge, swing))
    found = divider.drive(t, positive, negative)
    assert (found["rise"] + found["fall"]) / 2 == pytest.approx(edge, abs=1e-3)
    assert found["swing"] == pytest.approx(swing, rel=1e-3)
    assert found["level"] == pytest.approx(2.1, abs=1e-3)


def test_source_edges_differ_by_two():
    print("an edge twice as long gives a different wave")
    short = divider.source_terms(0.1, 0.4)
    long = divider.source_terms(0.2, 0.4)
    assert divider.wave_edge(long)[0] == pytest.approx(2 * divider.wave_edge(short)[0], rel=1e-3)


def test_source_refuses_an_edge_out_of_reach():
    print("an edge shorter than nine harmonics allow, longer than a triangle, or not a number raises")
    for edge, swing in ((0.02, 0.4), (0.35, 0.4), (np.nan, 0.4), (0.1, 0.0)):
        with pytest.raises(BenchError):
            divider.source_terms(edge, swing)


def test_wave_function_lists_every_harmonic():
    print("the deck function holds each term with its sign")
    text = divider.wave_function([(1, 0.25), (3, -0.02)])
    assert text == "+0.25*sin(1*x) -0.02*sin(3*x)"


def test_drive_between_measured_frequencies():
    print("halfway between 2.2 and 3.1 GHz the drive is the mean, and it is held beyond them")
    drives = {3.1e9: {"swing": 0.40, "level": 2.10, "edge": 0.20},
              2.2e9: {"swing": 0.48, "level": 2.14, "edge": 0.12}}
    middle = divider.drive_at(drives, 2.65e9)
    assert middle == pytest.approx({"swing": 0.44, "level": 2.12, "edge": 0.16})
    assert divider.drive_at(drives, 3.3e9) == pytest.approx(drives[3.1e9])
    assert divider.drive_at(drives, 2.0e9) == pytest.approx(drives[2.2e9])
    with pytest.raises(BenchError):
        divider.drive_at({}, 2.65e9)


# move coverage

def test_unseen_moves_name_each_missing_phase():
    print("code 1 reaching phases 1 and 2 only, code 2 all four: code 1 misses 0 and 3")
    rises = np.arange(12) * 10e-9
    falls = rises[:-1] + 5e-9
    changes = [(0.0, 1), (falls[5] - 2e-9, 2)]
    moves = [(rises[1] + 1e-9, 1), (rises[2] + 1e-9, 2)]
    moves += [(rises[7] + 1e-9, 3), (rises[7] + 2e-9, 0), (rises[8] + 1e-9, 1), (rises[8] + 2e-9, 2)]
    assert divider.unseen_moves(moves, rises, falls, changes, 0.0, [1, 2]) == [(1, 0), (1, 3)]
    print("the same moves with the codes the other way round: code 2 misses 0 and 3")
    changes = [(0.0, 2), (falls[5] - 2e-9, 1)]
    assert divider.unseen_moves(moves, rises, falls, changes, 0.0, [1, 2]) == [(2, 0), (2, 3)]
    print("a move before the start is not counted")
    assert divider.unseen_moves(moves, rises, falls, changes, rises[3], [1, 2]) == [(2, 0), (2, 1), (2, 2), (2, 3)]


def test_move_phases_in_time_order():
    print("selects 2 and 0 rising at 3 and 1 ns give phase 0 first")
    t = np.arange(0, 5e-9, 1e-12)
    low = np.zeros_like(t)
    selects = [np.where(t > 1e-9, 1.2, 0.0), low, np.where(t > 3e-9, 1.2, 0.0), low]
    found = divider.move_phases(t, selects, 0.6)
    assert [phase for _, phase in found] == [0, 2]
    assert found[0][0] == pytest.approx(1e-9, abs=2e-12)
    with pytest.raises(measure.MeasureError):
        divider.move_phases(t, selects[:3], 0.6)


# project blocks

def test_project_blocks_fill_in_what_the_netlist_lacks():
    print("a netlist with the divider blocks only gets the DCO and its follower from the project")
    cells = ".subckt bias a b\n.ends bias\n.subckt div_frontend a b\n.ends div_frontend\n"
    includes, library = divider.project_blocks(cells, ["bias", "dco", "dco_follower"])
    assert includes.count(".include") == 1 and "spice/dco.spice" in includes
    assert ".subckt dco_follower" in library


def test_project_blocks_leave_the_netlist_alone():
    print("a netlist that defines every block needs no include")
    cells = ".subckt dco a b\n.ends dco\n.subckt dco_follower a b\n.ends dco_follower\n"
    assert divider.project_blocks(cells, ["dco", "dco_follower"]) == ("", cells)


def test_expanded_refuses_a_missing_file(tmp_path):
    print("an include of a missing file raises")
    (tmp_path / "top.spice").write_text('.include "gone.spice"\n')
    with pytest.raises(BenchError):
        divider.expanded(tmp_path / "top.spice")


def run_result(unseen=(), codes=(1, 2, 3)):
    return {"half": 10, "rises": 20, "codes": list(codes), "unseen": list(unseen)}


def test_front_end_fails_on_a_move_never_made():
    print("a front end run that never moved to phase 2 at code 3 fails; the whole divider allows it at code 0")
    divider.check_runs([run_result()] * 3, (1, 2, 3), True)
    with pytest.raises(BenchError):
        divider.check_runs([run_result(), run_result([(3, 2)]), run_result()], (1, 2, 3), True)
    divider.check_runs([run_result([(0, 0)], (0, 1, 2, 3))] * 3, (0, 1, 2, 3), False)
    print("a code left out or div_half stuck fails either way")
    with pytest.raises(BenchError):
        divider.check_runs([run_result(codes=(1, 2))] * 3, (1, 2, 3), True)
    with pytest.raises(BenchError):
        divider.check_runs([dict(run_result(), half=2)] * 3, (1, 2, 3), False)


# inverted selects

def test_select_b_inside_the_multiplexer():
    print("a netlist that keeps the multiplexer instance names its inner nodes")
    cells = (".subckt div_mux vdd vss f4\n.ends div_mux\n"
             ".subckt div_frontend vcc vdd vss f4\nXmux vdd vss f4 div_mux\n.ends div_frontend\n")
    assert divider.select_b_nodes(cells) == [f"xfront.xmux.selb{k}" for k in range(4)]


def test_select_b_of_a_flat_labelled_layout():
    print("a flat netlist with labelled nets names them, in order")
    devices = "\n".join(f"M{k} a xmux/selb{3 - k} b b sg13_lv_pmos w=2u l=0.13u" for k in range(4))
    cells = f".subckt div_frontend vcc vdd vss\n{devices}\n.ends div_frontend\n"
    assert divider.select_b_nodes(cells) == [f"xfront.xmux/selb{k}" for k in range(4)]


def test_select_b_of_the_extracted_netlist():
    print("signoff's flat extraction names the multiplexer's nets xmux_selbK, in any order of the devices")
    devices = "\n".join(f"X{k} xmux_mux xmux_selb{(k + 2) % 4} ph{k} vdd sg13_lv_pmos w=2u l=0.13u" for k in range(4))
    cells = f".subckt div_frontend vcc vdd vss\n{devices}\n.ends div_frontend\n"
    assert divider.select_b_nodes(cells) == [f"xfront.xmux_selb{k}" for k in range(4)]
    print("two nets that both end in selb1 leave the node in doubt and fail")
    doubled = cells.replace(".ends", "X9 a other_selb1 b b sg13_lv_pmos w=1u l=0.13u\n.ends")
    with pytest.raises(BenchError):
        divider.select_b_nodes(doubled)


def test_select_b_missing_fails():
    print("a flat netlist without the labels, or no front end at all, fails")
    cells = ".subckt div_frontend vcc vdd vss\nM1 a n123 b b sg13_lv_pmos w=2u l=0.13u\n.ends div_frontend\n"
    with pytest.raises(BenchError):
        divider.select_b_nodes(cells)
    with pytest.raises(BenchError):
        divider.select_b_nodes(".subckt other a\n.ends other\n")


# first-stage tail sources

def test_tail_emitters_of_the_schematic():
    print("a netlist that keeps the unit sources names their emitter inside the first unit of each tail")
    cells = (".subckt div_frontend vcc vdd vss vb\nXu2 t1 vb vss isrc\nXu1 t1 vb vss isrc\nXu7 t2 vb vss isrc\n"
             "Xu13 c2ps vb vss isrc\n.ends div_frontend\n")
    assert divider.tail_emitter_nodes(cells) == ("xfront.xu2.e", "xfront.xu7.e")


def test_tail_emitters_of_the_extracted_netlist():
    print("a flat extraction names the emitter of an npn from each tail to vb, tails in order t1 then t2")
    cells = (".subckt div_frontend vcc vdd vss vb\nX12 t2 vb emitter_b vss npn13g2 nx=1\n"
             "X3 c2ps vb emitter_c vss npn13g2 nx=1\nX9 t1 vb emitter_a vss npn13g2 nx=1\n"
             "Xm1_Xq5 xm1_ed inp t1 vss npn13g2 nx=1\n.ends div_frontend\n")
    assert divider.tail_emitter_nodes(cells) == ("xfront.emitter_a", "xfront.emitter_b")


def test_tail_emitters_missing_fail():
    print("a front end without sources on t2, or no front end, fails")
    with pytest.raises(BenchError):
        divider.tail_emitter_nodes(".subckt div_frontend vb\nXu1 t1 vb vss isrc\n.ends div_frontend\n")
    with pytest.raises(BenchError):
        divider.tail_emitter_nodes(".subckt other a\n.ends other\n")
