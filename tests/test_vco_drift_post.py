"""Drift bench post script on written curves"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
LEVELS = [0.3 + index * (SUPPLY - 0.6) / 6 for index in range(7)]


def band_frequency(band, celsius, vtune):
    """A tuning curve of 500 MHz/V, 1.5 % a band, 0.4 % lower when hot."""
    return (6.64e9 * (1 - 0.015 * band) + 500e6 * (vtune - SUPPLY / 2)) * (1 - 0.004 * (celsius > 0))


def write_point(folder, celsius, band, index):
    time = np.arange(0, 6e-9, 2e-12)
    phase = 2 * np.pi * band_frequency(band, celsius, LEVELS[index]) * time
    outp, outn = 0.6 + 0.4 * np.sin(phase), 0.6 - 0.4 * np.sin(phase)
    np.savetxt(folder / f"drift_t{celsius}_b{band}_{index}.dat", np.column_stack([time, outp, time, outn]))
    return f"{celsius} {band} {index} {LEVELS[index]:.6e}"


def run(folder, swept):
    """Write the mid-window point of every band and the full curves of `swept`, then run the script."""
    rows = ["temp band index vtune"]
    for celsius in (-40, 125):
        for band in range(8):
            indices = range(7) if band in swept else [3]
            rows += [write_point(folder, celsius, band, index) for index in indices]
    (folder / "drift_points.txt").write_text("\n".join(rows) + "\n")
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY), "PYTHONPATH": str(ROOT / "model")}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "vco_drift_post.py")], env=env,
                          capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_headroom_from_the_swept_band(tmp_path):
    result = run(tmp_path, swept={1, 2, 3})
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)

    # band 2 reaches 6.4 GHz near v_mid (6.44 GHz there), and hot needs 0.004 / 500 MHz/V more
    assert found["cold_to_hot_band"] == 2
    start = SUPPLY / 2 - (6.64e9 * 0.97 - 6.4e9) / 500e6
    assert abs(found["cold_to_hot_vtune_start_v"] - start) < 5e-3
    shift = found["cold_to_hot_vtune_end_v"] - found["cold_to_hot_vtune_start_v"]
    assert 0.03 < shift < 0.07
    ends = (found["cold_to_hot_vtune_end_v"], found["hot_to_cold_vtune_end_v"])
    expected = 1e3 * min(min(end - 0.3, SUPPLY - 0.3 - end) for end in ends)
    assert abs(found["drift_headroom_mv"] - expected) < 1.0


def test_picked_band_not_swept_fails(tmp_path):
    result = run(tmp_path, swept={0, 1})
    assert result.returncode == 1
    assert "was not swept" in result.stderr


def test_missing_mid_window_point_fails(tmp_path):
    run(tmp_path, swept={1, 2, 3})
    (tmp_path / "drift_t125_b6_3.dat").unlink()
    lines = [line for line in (tmp_path / "drift_points.txt").read_text().splitlines() if not line.startswith("125 6 3 ")]
    (tmp_path / "drift_points.txt").write_text("\n".join(lines) + "\n")
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(SUPPLY), "PYTHONPATH": str(ROOT / "model")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_drift_post.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no single point" in result.stderr
