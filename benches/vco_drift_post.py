"""VCO drift figures: band picked at one temperature, held at the other."""

import os
import sys
from pathlib import Path

import numpy as np

from kahti import tuning, waves

TARGET = 6.4e9
SETTLED = 4e-9
BANDS = 8
TEMPERATURES = (-40, 125)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    v_mid, low, high = supply / 2, 0.3, supply - 0.3

    # read every band at mid-window and the swept curves
    rows = np.loadtxt(folder / "drift_points.txt", skiprows=1, ndmin=2)
    if rows.shape[1] != 4:
        raise tuning.TuningError("drift_points.txt: expected temp, band, index and vtune")
    curves = {}
    middles = {}
    for celsius in TEMPERATURES:
        for band in range(BANDS):
            points = rows[(rows[:, 0] == celsius) & (rows[:, 1] == band)]
            points = points[np.argsort(points[:, 3])]
            frequencies = []
            for _, _, index, _ in points:
                data = waves.read_wrdata(folder / f"drift_t{celsius}_b{band}_{int(index)}.dat", ["outp", "outn"])
                time, outp = data["outp"]
                frequencies.append(tuning.oscillation(time, outp, data["outn"][1], SETTLED)[0])
            at_mid = np.isclose(points[:, 3], v_mid)
            if np.count_nonzero(at_mid) != 1:
                raise tuning.TuningError(f"{celsius} C band {band} has no single point at {v_mid} V")
            middles[celsius, band] = float(np.asarray(frequencies)[at_mid][0])
            if len(points) == 7:
                curves[celsius, band] = (points[:, 3], np.array(frequencies))
            elif len(points) != 1:
                raise tuning.TuningError(f"{celsius} C band {band} has {len(points)} points, not 1 or 7")

    # pick the band at one end, hold 6.4 GHz at the other
    margins = []
    for pick, hold in (TEMPERATURES, TEMPERATURES[::-1]):
        band = tuning.search_band([middles[pick, code] for code in range(BANDS)], TARGET)
        for celsius in (pick, hold):
            if (celsius, band) not in curves:
                raise tuning.TuningError(f"band {band} is picked at {pick} C but was not swept at {celsius} C")
        start = tuning.vtune_for(*curves[pick, band], TARGET)
        end = tuning.vtune_for(*curves[hold, band], TARGET)
        name = "cold_to_hot" if pick < hold else "hot_to_cold"
        figure(f"{name}_band", band)
        figure(f"{name}_vtune_start_v", start)
        figure(f"{name}_vtune_end_v", end)
        drift = tuning.frequency_at(*curves[hold, band], start) / TARGET - 1
        figure(f"{name}_drift_pct", abs(100 * drift))
        margin = 1e3 * tuning.headroom(end, low, high)
        figure(f"{name}_headroom_mv", margin)
        margins.append(margin)

    # smallest headroom; negative would mean the loop loses lock
    figure("drift_headroom_mv", min(margins))


if __name__ == "__main__":
    try:
        main()
    except (tuning.TuningError, waves.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"vco_drift_post: {error}", file=sys.stderr)
        sys.exit(1)
