"""Hierarchy walking tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import netlist  # noqa: E402

CELLS = """
* two levels
.subckt pair vcc vss inp inn outp outn vb
Xq1 outn inp tail vss npn13G2 Nx=1
Xq2 outp inn tail vss npn13G2 Nx = 2
XR1 vcc outp vss rppd w=1u
+ l=2u
Xsrc tail vb vss isrc
.ends pair
.subckt isrc out vb vss
Xq out vb em vss npn13G2
XR em vss vss rppd w=1u l=3u
.ends isrc
.subckt top vcc vss a b y z vb
Xp1 vcc vss a b mid1 mid2 vb pair
Xp2 vcc vss mid1 mid2 y z vb pair
.ends top
"""


def test_every_hbt_with_ngspice_node_names():
    found = netlist.hbts(CELLS, "Xdut vcc 0 a b y z vb top\n")
    assert len(found) == 6
    assert ("xdut.xp1.xq1", "xdut.mid2", "xdut.xp1.tail") in found
    assert ("xdut.xp2.xq2", "y", "xdut.xp2.tail") in found
    assert ("xdut.xp1.xsrc.xq", "xdut.xp1.tail", "xdut.xp1.xsrc.em") in found


def test_ground_keeps_its_name():
    found = netlist.hbts(".subckt one c\nXq c c 0 0 npn13G2\n.ends\n", "x1 n one")
    assert found == [("x1.xq", "n", "0")]


def test_collector_and_emitter_not_swapped():
    found = netlist.hbts(".subckt one c e\nXq c b e 0 npn13G2\n.ends\n", "x1 p m one")
    assert found == [("x1.xq", "p", "m")]


@pytest.mark.parametrize("text, top", [
    (".subckt one c\nXq c c 0 0 npn13G2\n", "x1 n one"),
    (".ends\n", "x1 n one"),
    (".subckt one c d\nXq c c 0 0 npn13G2\n.ends\n", "x1 n one"),
    (".subckt one c\nXq c npn13G2\n.ends\n", "x1 n one"),
    ("+ w=1u\n", "x1 n one"),
])
def test_garbled_netlist_fails(text, top):
    with pytest.raises(netlist.NetlistError):
        netlist.hbts(text, top)


def test_nodes_that_only_resistors_join():
    cells = CELLS + ".subckt divider a b vss\nXR1 a mid vss rsil w=1u l=9u\nXR2 mid b vss rppd w=2u l=1u\n.ends\n"
    top = "Xdut vcc 0 a b y z vb top\nXdiv vb 0 0 divider\nVb vb 0 1\nXload y 0 sg13_lv_nmos\nRz z 0 1k\n"
    found = netlist.resistor_nodes(cells, top)
    assert found == {"xdiv.mid", "vcc"}


def test_resistor_node_next_to_a_transistor_is_kept_out():
    cells = ".subckt one a\nXR a n 0 rppd w=1u l=1u\nXq n n 0 0 npn13G2\n.ends\n"
    assert netlist.resistor_nodes(cells, "X1 a one\nVa a 0 1\n") == {"a"}
    assert netlist.resistor_nodes(cells, "X1 a one\nCa a 0 1p\n") == set()
