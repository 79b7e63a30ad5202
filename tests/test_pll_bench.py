"""Netlist readers of the loop benches."""

import pytest

from conftest import load_script


@pytest.fixture(scope="module")
def pll():
    return load_script("benches/pll.py", "pll_bench")


NETLIST = """* two cells
.subckt lpf in out hold v_mid vdd vss
xrz in nz vss rppd w=1u l=36.1u b=0 $ 9.4 kOhm
xc1 nz vss cap_cmim w=112.2u l=112.2u
.ends lpf
.subckt cp up out vdd vss
xrof out outf vss rhigh w=0.5u l=154u b=0
.ends cp
"""


def test_spice_numbers(pll):
    assert pll.si("6f") == pytest.approx(6e-15)
    assert pll.si("1meg") == pytest.approx(1e6)
    assert pll.si("2.5M") == pytest.approx(2.5e-3)
    assert pll.si("40fF") == pytest.approx(40e-15)
    for garbled in ("", "f6", "1..2p", "abc"):
        with pytest.raises(pll.BenchError):
            pll.si(garbled)


def test_instance_in_its_own_cell(pll):
    words = pll.instance(NETLIST, "lpf", "xrz")
    assert words[:5] == ["xrz", "in", "nz", "vss", "rppd"]
    assert "$" not in " ".join(words)
    assert pll.instance(NETLIST, "cp", "xrof")[4] == "rhigh"
    print("an instance of another cell is not found")
    with pytest.raises(pll.BenchError):
        pll.instance(NETLIST, "cp", "xrz")
    with pytest.raises(pll.BenchError):
        pll.instance(NETLIST, "pfd", "xrz")


def test_staircase_holds_each_level(pll):
    source = pll.staircase([0.3, 0.45, 0.6], [0.0, 30e-9, 52e-9, 74e-9])
    values = [float(word) for word in source[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.3, 0.3, 0.45, 0.45, 0.6, 0.6]
    assert times == pytest.approx([0.0, 30e-9, 30.05e-9, 52e-9, 52.05e-9, 74e-9])
