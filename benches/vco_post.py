"""VCO bench figures from the band and tuning curves written by benches/vco.sp."""

import os
import sys
from pathlib import Path

import numpy as np

from kahti import lockmeas, tuning, waves

TARGET = 6.4e9
SETTLED = 4e-9
BANDS = 8
CURVE_POINTS = 7
EDGE_POINTS = 3
NAMES = ["outp", "outn", "serp", "sern", "icore", "ibuf", "vtune"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def read_points(folder):
    """Rows of (band, index, vtune) from the deck's list of points."""
    path = folder / "vco_points.txt"
    rows = np.loadtxt(path, skiprows=1, ndmin=2)
    if rows.shape[1] != 3:
        raise tuning.TuningError(f"{path}: expected band, index and vtune")
    return rows


def ripple_2f0(time, vtune, frequency):
    """Peak amplitude of vtune at twice the carrier over whole periods after SETTLED."""
    periods = np.floor(2 * frequency * (time[-1] - SETTLED))
    return lockmeas.harmonic_amplitude(time, vtune, 2 * frequency, SETTLED, SETTLED + periods / (2 * frequency))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    v_mid = supply / 2

    # measure every point
    rows = read_points(folder)
    curves, amplitudes, swings, core_current, buffer_current = [], [], [], [], []
    ripples, shifts = [], []
    for band in range(BANDS):
        points = rows[rows[:, 0] == band]
        if len(points) not in (EDGE_POINTS, CURVE_POINTS):
            raise tuning.TuningError(f"band {band} has {len(points)} points, not {EDGE_POINTS} or {CURVE_POINTS}")
        points = points[np.argsort(points[:, 2])]
        frequencies, band_ripples = [], []
        for _, index, vtune in points:
            data = waves.read_wrdata(folder / f"vco_b{band}_{int(index)}.dat", NAMES)
            time, outp = data["outp"]
            frequency, amplitude = tuning.oscillation(time, outp, data["outn"][1], SETTLED)
            frequencies.append(frequency)
            amplitudes.append(amplitude)
            swings.append(tuning.swing_pp(time, data["serp"][1], data["sern"][1], SETTLED))
            settled = time >= SETTLED
            core_current.append(-np.mean(data["icore"][1][settled]))
            buffer_current.append(-np.mean(data["ibuf"][1][settled]))
            band_ripples.append(ripple_2f0(time, data["vtune"][1], frequency))
            shifts.append(lockmeas.window_mean(time, data["vtune"][1], SETTLED, time[-1]) - vtune)
        curves.append((points[:, 2], np.array(frequencies)))
        ripples.append(band_ripples)
        print(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz", flush=True)

    # coverage and overlap
    all_frequencies = np.concatenate([f for _, f in curves])
    figure("fmin_ghz", all_frequencies.min() / 1e9)
    figure("fmax_ghz", all_frequencies.max() / 1e9)
    figure("overlap_pct", tuning.overlap_pct(curves, v_mid))

    # swing at the serializer input, every band and tuning point
    figure("out_swing_mvpp", 1e3 * min(swings))
    figure("amp_min_v", min(amplitudes))

    # ripple at twice the carrier on vtune, and the mean's shift from the source
    figure("ripple_2f0_max_mv", 1e3 * np.max(ripples))
    figure("vtune_shift_max_mv", 1e3 * max(shifts, key=abs))

    # supply of the core and the buffer
    figure("core_ma", 1e3 * np.mean(core_current))
    figure("buffer_ma", 1e3 * np.mean(buffer_current))
    figure("core_mw", 1e3 * supply * np.mean(core_current))
    figure("buffer_mw", 1e3 * supply * np.mean(buffer_current))

    # The edges run holds the window's ends and middle alone, too few for slopes.
    if any(vtune.size < CURVE_POINTS for vtune, _ in curves):
        print("vco_post: the window's ends and middle alone, so the fine range, residual, K_vco and preset "
              "figures are not computed", flush=True)
        return

    # fine range of each band and the residual of the band search
    middles = np.array([tuning.frequency_at(v, f, v_mid) for v, f in curves])
    steps_pct = 100 * tuning.band_steps(curves, v_mid) / middles[1:]
    for band, (vtune, frequency) in enumerate(curves):
        figure(f"fine_b{band}_pct", tuning.fine_range_pct(vtune, frequency, v_mid))

    # The search, its residual and the lock range assume that every higher band runs lower.
    if np.any(steps_pct <= 0):
        print("vco_post: the bands do not fall in code order, so the residual, lock range, "
              "K_vco and preset figures are not computed", flush=True)
        return
    figure("step_min_pct", steps_pct.min())
    figure("step_max_pct", steps_pct.max())
    residual = tuning.residual_pct(steps_pct.max())
    figure("residual_pct", residual)

    # K_vco over the reachable lock range of every band that can hold the target
    candidates = [band for band in range(BANDS)
                  if abs(TARGET / middles[band] - 1) * 100 <= residual]
    if not candidates:
        print("vco_post: no band holds 6.4 GHz within the search residual, so the lock range, "
              "K_vco and preset figures are not computed", flush=True)
        return
    limits = [tuning.kvco_range(*curves[band], middles[band] * (1 - residual / 100),
                                middles[band] * (1 + residual / 100)) for band in candidates]
    print("lock bands: " + " ".join(str(band) for band in candidates), flush=True)
    figure("kvco_min_mhz_per_v", min(low for low, _ in limits) / 1e6)
    figure("kvco_max_mhz_per_v", max(high for _, high in limits) / 1e6)

    # preset band from the band search, and K_vco at v_mid
    preset = tuning.search_band(middles, TARGET)
    figure("preset_band", preset)
    figure("fmid_preset_ghz", middles[preset] / 1e9)
    figure("kvco_mid_mhz_per_v", abs(tuning.slope_at(*curves[preset], v_mid)) / 1e6)
    middle = int(np.argmin(np.abs(curves[preset][0] - v_mid)))
    figure("ripple_2f0_mid_mv", 1e3 * ripples[preset][middle])


if __name__ == "__main__":
    try:
        main()
    except (tuning.TuningError, waves.WaveformError, OSError, ValueError, KeyError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
