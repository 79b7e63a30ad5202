"""Edge levels of the vco deck"""

from pathlib import Path

import pytest

from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def edges():
    return load_script("benches/vco_edges.py", "vco_edges")


def test_deck_runs_the_ends_and_middle(edges):
    print("the vco deck with signoff's header and netlist, at levels 0, 3 and 6")
    text = edges.deck("/run/header.spice", "/run/cells.spice", 1.2)
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches" / "vco.sp").read_text().splitlines()[0]
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "foreach index 0 3 6" in text and "foreach index 0 1 2 3 4 5 6" not in text
    assert "$ROOT" not in text and "{vdd}" not in text


def test_deck_without_the_levels_line_fails(edges, tmp_path, monkeypatch):
    print("a deck whose level loop has changed must stop the bench")
    changed = tmp_path / "vco.sp"
    changed.write_text("* vco\nforeach index 0 1 2\n")
    monkeypatch.setattr(edges, "DECK", changed)
    with pytest.raises(SystemExit):
        edges.deck("h", "n", 1.2)
