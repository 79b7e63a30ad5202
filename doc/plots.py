#!/usr/bin/env python3
"""Datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kahti import lockmeas  # noqa: E402
from kahti.waves import crossings, read_wrdata  # noqa: E402

def settle_vectors(run):
    """Vectors of the settling run's wrdata line, and the moment its reference was placed."""
    deck = (Path(run) / "settle.sp").read_text()
    found = re.search(r"(?m)^wrdata\s+\S+\s+(.+)$", deck)
    moved = re.search(r"(?m)^placed move (\S+)\s*$", (Path(run) / "settle.log").read_text())
    if not found or not moved:
        sys.exit(f"plots: {run} holds no settling run with a placed reference")
    return found[1].split(), float(moved[1])


def lock(run, output):
    vectors, moved = settle_vectors(run)
    waves = read_wrdata(Path(run) / "settle.txt", vectors)
    time, ref = waves["v(xdut.ref_pfd)"]
    level = 0.5 * (ref.max() + ref.min())

    # edges from the reference's placement on
    ref_edges = crossings(time, ref, level, "rise")
    ref_edges = ref_edges[ref_edges > moved]
    fb_edges = crossings(*waves["v(xdut.fb)"], level, "rise")
    edge_times, errors = lockmeas.phase_errors(ref_edges, fb_edges)

    # vtune over each reference period, and phase error
    vtune = [lockmeas.window_mean(time, waves["v(xdut.vtune)"][1], start, stop)
             for start, stop in zip(ref_edges[:-1], ref_edges[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(ref_edges[1:] * 1e9, vtune, lw=0.8)
    top.set_ylabel("vtune, cycle mean (V)")
    bottom.plot(edge_times * 1e9, errors * 1e12, ".", ms=2, label="transistors")

    # add the phase-domain model from the same start, if the bench wrote it
    compare = Path(run) / "step_compare.txt"
    if compare.exists():
        model = np.loadtxt(compare, ndmin=2)
        bottom.plot(model[:, 0] * 1e9, model[:, 2] * 1e12, lw=0.8, label="model")
        bottom.legend(fontsize=7)
    bottom.axhline(50, color="grey", lw=0.5)
    bottom.axhline(-50, color="grey", lw=0.5)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock transient at typical, transistor loop (extracted core) and model")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("lock", "tuning", "noise"):
        sys.exit("usage: plots.py lock|tuning|noise RUN_FOLDER OUTPUT.png")
    kind, run, output = sys.argv[1:]
    {"lock": lock, "tuning": tuning, "noise": phase_noise}[kind](run, output)


def phase_noise(run, output):
    from kahti import noise

    # read the model bench's table
    table = Path(run)
    frequency, columns = noise.read_csv(table / "phase_noise.csv" if table.is_dir() else table)
    figure, axis = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, values in columns.items():
        if name == "total":
            axis.semilogx(frequency, values, color="black", lw=1.6, label="total")
        else:
            axis.semilogx(frequency, values, lw=0.9, label=name)

    axis.set_xlabel("offset from 6.4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Phase noise by source at typical (model, estimated)")
    axis.grid(True, which="both", lw=0.3, alpha=0.5)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def tuning(run, output):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import vco_post
    from kahti import tuning as curves

    # read every band's points
    folder = Path(run)
    rows = vco_post.read_points(folder)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band in range(vco_post.BANDS):
        points = rows[rows[:, 0] == band]
        points = points[np.argsort(points[:, 2])]
        frequency = []
        for _, index, _ in points:
            data = read_wrdata(folder / f"vco_b{band}_{int(index)}.dat", vco_post.NAMES)
            time, outp = data["outp"]
            frequency.append(curves.oscillation(time, outp, data["outn"][1], vco_post.SETTLED)[0])
        axis.plot(points[:, 2], np.asarray(frequency) / 1e9, marker=".", label=f"band {band}")

    axis.axhspan(6.27, 6.53, color="grey", alpha=0.2)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("VCO tuning curves at typical (schematic)")
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


if __name__ == "__main__":
    main()
