"""Netlists that include other netlists"""

import pytest

from kahti import spice


def test_includes_are_followed(tmp_path):
    print("a cells file that includes the drawn core's netlist shows both subcircuits")
    (tmp_path / "core.spice").write_text(".subckt vco_core a b\nC1 a b 1f\n.ends vco_core\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path / "core.spice"}"\n.subckt bias x\n.ends bias\n')
    text = spice.netlist_text(cells)
    assert ".subckt vco_core a b" in text
    assert ".subckt bias x" in text
    assert ".include" not in text


def test_missing_include_fails(tmp_path):
    print("an include of a file that is not there fails")
    cells = tmp_path / "cells.spice"
    cells.write_text('.include "core.spice"\n')
    with pytest.raises(spice.SpiceError):
        spice.netlist_text(cells)
