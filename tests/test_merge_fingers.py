"""Finger merging of extracted netlists"""

import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from conftest import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def fingers():
    return load_script("layout/merge_fingers.py", "merge_fingers")


def run_script(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def merged(fingers, tmp_path, name):
    """The merged netlist's text and its MOS instances."""
    target = tmp_path / name
    done = run_script(CASES / name, target)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    instances = [fingers.parse_mos(line.strip()) for line in text.splitlines() if line.strip()]
    return text, [mos for mos in instances if mos]


def test_spice_numbers(fingers):
    print("suffixes p, u, m, f, n and meg read, and written back in p and u")
    assert fingers.number("0.11414m") == pytest.approx(114.14e-6)
    assert fingers.number("11.6276p") == pytest.approx(11.6276e-12)
    assert fingers.number("2.5F") == pytest.approx(2.5e-15)
    assert fingers.number("3n") == pytest.approx(3e-9)
    assert fingers.number("1meg") == pytest.approx(1e6)
    assert fingers.number("1e15") == 1e15
    assert fingers.spice_number(114.14e-6, "u") == "114.14u"
    assert fingers.spice_number(0.475e-12, "p") == "0.475p"
    with pytest.raises(fingers.NetlistError):
        fingers.number("2.1x")


def test_swapped_fingers_merge_in_the_first_orientation(fingers, tmp_path):
    print("two fingers, the second with drain and source swapped: one instance, m=2, as and ad in X0's orientation")
    _, instances = merged(fingers, tmp_path, "fingers_swapped.spice")
    assert len(instances) == 1
    name, nets, model, values, texts = instances[0]
    assert (name, nets, model) == ("X0", ["d", "g", "s", "b"], "sg13_lv_nmos")
    assert values["m"] == 2
    assert values["w"] == pytest.approx(2e-6)
    assert values["l"] == pytest.approx(0.26e-6)
    assert values["ad"] == pytest.approx((0.68e-12 + 0.4e-12) / 2)
    assert values["as"] == pytest.approx((0.38e-12 + 0.3e-12) / 2)
    assert values["pd"] == pytest.approx((4.68e-6 + 2.4e-6) / 2)
    assert values["ps"] == pytest.approx((2.38e-6 + 2.2e-6) / 2)
    assert texts["pre_layout"] == "0"
    assert "ng" not in texts


def test_source_side_without_area_is_swapped(fingers, tmp_path):
    print("a merged source side with no area swaps drain and source, so the kit keeps the drawn areas")
    _, instances = merged(fingers, tmp_path, "fingers_drain_only.spice")
    assert len(instances) == 1
    _, nets, _, values, _ = instances[0]
    assert nets == ["s", "g", "d", "b"]
    assert values["as"] == pytest.approx(0.68e-12)
    assert values["ps"] == pytest.approx(4.68e-6)
    assert values["ad"] == 0 and values["pd"] == 0


def test_fingers_of_other_sizes_stay_apart(fingers, tmp_path):
    print("fingers of 0.15 and 0.2 um length, and one of 1 um width, stay three instances")
    _, instances = merged(fingers, tmp_path, "fingers_lengths.spice")
    sizes = sorted((round(values["l"] * 1e9), round(values["w"] * 1e9), values.get("m", 1))
                   for _, _, _, values, _ in instances)
    assert sizes == [(150, 1000, 1), (150, 2040, 2), (200, 2040, 2)]


def test_core_keeps_total_width_and_every_other_line(fingers, tmp_path):
    print("22 fingers of a core slice: 9 instances, each group's w*m the sum of its fingers' w")
    text, instances = merged(fingers, tmp_path, "fingers_core.spice")
    source = (CASES / "fingers_core.spice").read_text()

    # Sum the width of each group in and out
    def widths(statements):
        total = defaultdict(float)
        for _, (drain, gate, source_net, body), model, values, _ in statements:
            total[model, gate, body, frozenset((drain, source_net)), values["l"]] += values["w"] * values.get("m", 1)
        return total

    fingers_in = [fingers.parse_mos(statement) for _, statement, _ in fingers.statements(source.splitlines())
                  if statement]
    total_in = widths([mos for mos in fingers_in if mos])
    total_out = widths(instances)
    assert len(instances) == 9
    assert total_out.keys() == total_in.keys()
    for key, width in total_in.items():
        assert total_out[key] == pytest.approx(width)

    # Check the varactor's lumped perimeter in m
    varactor = next(values for name, _, _, values, _ in instances if name == "X3")
    assert varactor["ps"] == pytest.approx(114.14e-6 / 3)
    assert varactor["as"] == pytest.approx(11.6276e-12 / 3)

    print("every capacitor, resistor, comment and .subckt line passes through unchanged and in order")
    kept = [line for line in source.splitlines() if not fingers.MOS.search(line) and not line.startswith("+")]
    assert [line for line in text.splitlines() if not fingers.MOS.search(line)] == kept
    assert sum(line.startswith("Cw") for line in kept) == 6
    assert sum("cap_cmim" in line for line in kept) == 4
    single = next(line for line in source.splitlines() if line.startswith("X24 "))
    assert single in text.splitlines()


@pytest.mark.parametrize("case, change", [
    ("fingers_empty.spice", None),
    ("fingers_garbled.spice", None),
    ("fingers_swapped.spice", (" l=0.26u pre_layout=0\n.ends", " pre_layout=0\n.ends")),
    ("fingers_swapped.spice", ("X1 s g d b", "X1 s g d")),
    ("fingers_swapped.spice", ("w=2u l=0.26u pre_layout=0\nX1", "w=2q l=0.26u pre_layout=0\nX1")),
    ("fingers_swapped.spice", (".ends pair\n", "")),
    ("fingers_swapped.spice", (".subckt pair d g s b\n", "")),
    ("fingers_swapped.spice", ("* pair", "+ pair")),
])
def test_bad_netlists_fail(case, change, tmp_path):
    source = tmp_path / case
    text = (CASES / case).read_text()
    if change:
        assert change[0] in text
        text = text.replace(*change)
    source.write_text(text)
    target = tmp_path / "merged.spice"
    done = run_script(source, target)
    print(f"{case} {change or ''}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stderr.strip()
    assert not target.exists()
