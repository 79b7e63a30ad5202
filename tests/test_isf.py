"""ISF extractor and LTV phase noise estimate"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from kahti import isf
from kahti.waves import WaveformError

CASES = Path(__file__).parent / "cases"
SPACING = 14
KICKS = 48


def write_run(path, time, outp, outn):
    """Write two vectors in the layout of ngspice wrdata."""
    np.savetxt(path, np.column_stack([time, outp, time, outn]), fmt="%.15e")
    return path


def van_der_pol_run(kicks, charge, stop, epsilon=0.2):
    """Single-node LC tank (L = C = 1) with a cubic negative conductance.

    The conductance is odd, so the waveform has half-wave symmetry and c0 is zero. The
    amplitude settles near 2. Each kick steps the tank voltage by `charge` (C = 1).
    """
    def slope(_, state):
        volts, current = state
        return [epsilon * (volts - volts ** 3 / 3) - current, volts]

    samples = np.arange(0.0, stop, 2 * math.pi / 200)
    values = np.empty_like(samples)
    state, start = np.array([2.0, 0.0]), 0.0
    for end in [*kicks, stop]:
        run = solve_ivp(slope, (start, end), state, dense_output=True, rtol=1e-10, atol=1e-12, method="DOP853")
        inside = (samples >= start) & (samples < end)
        values[inside] = run.sol(samples[inside])[0]
        state, start = run.y[:, -1] + np.array([charge, 0.0]), end
    return samples, values


def lobe_isf(rise, fall, height=0.5):
    """Known ISF of a two-edge waveform: one half-sine lobe on each edge, as tall as the edge is long."""
    def gamma(theta):
        theta = np.mod(theta, 2 * math.pi)
        up = np.where(theta < rise, height * rise * np.sin(math.pi * theta / rise), 0.0)
        down = np.where((theta >= math.pi) & (theta < math.pi + fall),
                        -height * fall * np.sin(math.pi * (theta - math.pi) / fall), 0.0)
        return up + down
    c0 = 2 * height * (rise ** 2 - fall ** 2) / math.pi ** 2
    return gamma, c0


def edge_waveform(theta, rise, fall):
    """Two-level waveform that rises over `rise` rad from 0 and falls over `fall` rad from pi."""
    theta = np.mod(theta, 2 * math.pi)
    up = -1 + 2 * theta / rise
    down = 1 - 2 * (theta - math.pi) / fall
    return np.select([theta < rise, theta < math.pi, theta < math.pi + fall], [up, 1.0, down], -1.0)


def phase_model_run(gamma, kicks_at, charge, q_max, cycles, rise, fall, slow=0.0, tau=1.0):
    """Phase-only oscillator: each kick steps the phase by Gamma(theta) * dq / q_max.

    With `slow`, each kick also adds slow * dq / q_max of phase that builds up with
    time constant `tau`, as a disturbed bias node would.
    """
    samples = np.arange(0.0, cycles * 2 * math.pi, 2 * math.pi / 400)
    offset = np.zeros_like(samples)
    kick_times = []
    for cycle, target in kicks_at:
        # place the kick where the kicked phase reaches the target
        wanted = 2 * math.pi * cycle + target
        moment = wanted
        for _ in range(4):
            moment = wanted - np.interp(moment, samples, offset)
        since = np.clip(samples - moment, 0, None)
        step = gamma(target) + slow * (1 - np.exp(-since / tau))
        offset = offset + np.where(samples >= moment, step * charge / q_max, 0.0)
        kick_times.append(moment)
    return samples, edge_waveform(samples + offset, rise, fall), np.array(kick_times)


def phase_model_isf(tmp_path, rise, fall, slow=0.0, tau=1.0, modes=0):
    """Extract the ISF of the phase model through written run files."""
    gamma, c0 = lobe_isf(rise, fall)
    q_max, charge = 1.0, 0.01
    targets = [(20 + SPACING * k, 2 * math.pi * (k + 0.5) / KICKS) for k in range(KICKS)]
    cycles = 20 + SPACING * KICKS + 100
    time, kicked, kick_times = phase_model_run(gamma, targets, charge, q_max, cycles, rise, fall, slow, tau)
    _, reference, _ = phase_model_run(gamma, [], charge, q_max, cycles, rise, fall)
    zero = np.zeros_like(time)
    kicked_file = write_run(tmp_path / "kicked.txt", time, kicked, zero)
    reference_file = write_run(tmp_path / "reference.txt", time, reference, zero)
    edges = isf.edges_of(*isf.read_run(kicked_file))
    reference_edges = isf.edges_of(*isf.read_run(reference_file))
    result, _, _ = isf.extract_isf(edges, reference_edges, kick_times, charge, q_max, modes=modes)
    return result, c0


def test_symmetric_sine_gives_zero_c0():
    print("van der Pol tank, 24 kicks")
    count, stop = 24, 2 * math.pi * (20 + SPACING * 24 + 20)
    time, reference = van_der_pol_run([], 0.0, stop)
    zero = np.zeros_like(time)
    reference_edges = isf.edges_of(time, reference, zero)
    period = float(np.mean(np.diff(reference_edges)))
    settled = reference[time > 20 * period]
    amplitude = (settled.max() - settled.min()) / 2

    # kick once every SPACING cycles, stepping over the cycle
    kicks = [reference_edges[20 + SPACING * k] + period * (k + 0.3) / count for k in range(count)]
    q_max, charge = amplitude, 0.01 * amplitude
    _, kicked = van_der_pol_run(kicks, charge, stop)
    edges = isf.edges_of(time, kicked, zero)

    result, _, _ = isf.extract_isf(edges, reference_edges, kicks, charge, q_max)
    series = isf.fourier(result)
    print(f"c0 = {series.c0:.5f}, Gamma_rms = {series.rms:.4f}, c1 = {series.c[1]:.4f}")
    assert abs(series.c0) < 0.01
    assert series.rms == pytest.approx(1 / math.sqrt(2), rel=0.05)
    assert series.c[1] == pytest.approx(1.0, rel=0.05)

    # check that a kick at the rising crossing advances the phase most
    assert series(0.0) > 0.9 and series(math.pi) < -0.9


def test_asymmetric_isf_gives_known_c0(tmp_path):
    print("phase model, slow rise and fast fall")
    result, expected = phase_model_isf(tmp_path, rise=2.0, fall=1.0)
    series = isf.fourier(result)
    print(f"c0 = {series.c0:.4f}, expected {expected:.4f}")
    assert expected > 0.25
    assert series.c0 == pytest.approx(expected, rel=0.03)


def test_swapped_edges_flip_c0(tmp_path):
    print("phase model, fast rise and slow fall")
    result, expected = phase_model_isf(tmp_path, rise=1.0, fall=2.0)
    series = isf.fourier(result)
    print(f"c0 = {series.c0:.4f}, expected {expected:.4f}")
    assert expected < -0.25
    assert series.c0 == pytest.approx(expected, rel=0.03)


def test_slow_mode_is_fitted(tmp_path):
    print("phase model with a slow mode of 20 cycles")
    tau = 20 * 2 * math.pi
    gamma, c0 = lobe_isf(2.0, 1.0)
    result, _ = phase_model_isf(tmp_path, rise=2.0, fall=1.0, slow=0.2, tau=tau, modes=1)
    series = isf.fourier(result)
    print(f"c0 = {series.c0:.4f}, expected {c0 + 0.4:.4f}")
    assert series.c0 == pytest.approx(c0 + 0.4, rel=0.03)
    truth = gamma(result.phase + 1.0) + 0.2
    assert np.max(np.abs(result.gamma - truth)) < 0.01

    # check that a fit without the slow mode puts it on the wrong kicks
    plain, _ = phase_model_isf(tmp_path, rise=2.0, fall=1.0, slow=0.2, tau=tau, modes=0)
    assert np.max(np.abs(plain.gamma - truth)) > 0.05


def test_dc_current_gives_c0():
    # c0 = 0.3 and 1 uA into q_max = 1 pC: dphi/dt = 0.15 * 1e6 rad/s
    period = 1 / 6.4e9
    reference = period * np.arange(2000)
    edges = reference - 0.15e6 * reference * period / (2 * math.pi)
    assert isf.dc_c0(edges, reference, 0.0, reference[-1], 1e-6, 1e-12) == pytest.approx(0.3, rel=1e-6)
    assert isf.dc_c0(edges, reference, 0.0, reference[-1], -1e-6, 1e-12) == pytest.approx(-0.3, rel=1e-6)
    with pytest.raises(WaveformError):
        isf.dc_c0(edges, reference, reference[-1], 2 * reference[-1], 1e-6, 1e-12)


def test_white_phase_noise_hand_number():
    # 0.25 * 1e-22 / (2 * (1e-13)^2 * (2 pi 1e6)^2) = 3.1663e-11, so -104.99 dBc/Hz
    assert isf.white_dbc(0.5, 1e-22, 1e-13, 1e6) == pytest.approx(-104.994, abs=0.01)


def test_flicker_phase_noise_and_corner():
    # 0.01 * 1e-22 / (8 * (1e-13)^2 * (2 pi 1e6)^2) = 3.1663e-13, so -124.99 dBc/Hz
    assert isf.flicker_dbc(0.1, 1e-22, 1e-13, 1e6) == pytest.approx(-124.994, abs=0.01)

    # 1/f corner of 1 MHz, c0 = 0.1, Gamma_rms = 0.5: corner at 1e6 * (0.1 / 1.0)^2 = 10 kHz
    corner = isf.flicker_corner(0.1, 0.5, 1e6)
    assert corner == pytest.approx(1e4, rel=1e-9)
    density = 1e-22 * 1e6 / corner
    assert isf.flicker_dbc(0.1, density, 1e-13, corner) == pytest.approx(isf.white_dbc(0.5, 1e-22, 1e-13, corner), abs=1e-9)


def test_cyclostationary_matches_stationary():
    print("stationary source through the bias-point sum")
    series = isf.Fourier(np.array([0.2, 0.5, 0.1]), np.array([0.0, 0.3, 1.0]), 0.0)
    series.rms = math.sqrt(0.2 ** 2 / 4 + (0.5 ** 2 + 0.1 ** 2) / 2)
    x = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    flat = np.full(x.size, 1e-22)
    result = isf.cyclostationary(series, x, (flat, 0 * flat, 0 * flat), [(np.sqrt(flat), 0 * flat)], 1e-13, 1e6)
    assert result.white_dbc == pytest.approx(isf.white_dbc(series.rms, 1e-22, 1e-13, 1e6), abs=1e-6)
    assert result.flicker_dbc == pytest.approx(isf.flicker_dbc(0.2, 1e-22, 1e-13, 1e6), abs=1e-6)
    assert result.corner == pytest.approx(isf.flicker_corner(0.2, series.rms, 1e6), rel=1e-6)

    # a differential source sees Gamma_p - Gamma_n, whose mean is zero
    both = isf.cyclostationary(series, x, (flat, flat, -flat), [(np.sqrt(flat), -np.sqrt(flat))], 1e-13, 1e6)
    assert both.flicker_dbc == -math.inf or both.flicker_dbc < -200


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        isf.read_run(tmp_path / "absent.txt")


def test_garbled_run_fails():
    with pytest.raises(WaveformError):
        isf.read_run(CASES / "isf_garbled.txt")


def test_truncated_run_fails():
    with pytest.raises(WaveformError):
        isf.read_run(CASES / "isf_truncated.txt")


def test_run_that_ends_early_fails():
    time, outp, outn = isf.read_run(CASES / "isf_short.txt")
    edges = isf.edges_of(time, outp, outn)
    with pytest.raises(WaveformError):
        isf.extract_isf(edges, edges, [edges[-1] + 1e-12], 1e-15, 1e-13)


def test_garbled_noise_log_fails():
    text = (CASES / "isf_noise_garbled.log").read_text()
    with pytest.raises(ValueError):
        isf.read_noise_log(text, phases=2)


def test_noise_log_reads_devices():
    text = (CASES / "isf_noise_good.log").read_text()
    blocks = isf.read_noise_log(text, phases=1, outputs=("p",), bands=("flicker",))
    block = blocks[(0, "p", "flicker")]
    devices = isf.device_totals(block)
    assert devices == ["onoise_n.x1.xmn1.nsg13_lv_nmos", "onoise_n.x1.xr1.nr1", "onoise_r.x1.rp"]
    assert isf.flicker_part(block, devices[0]) == pytest.approx(math.hypot(3e-12, 4e-12))
    assert isf.flicker_part(block, devices[1]) == pytest.approx(5e-17)
    assert isf.flicker_part(block, devices[2]) == 0.0


def test_uncovered_cycle_fails():
    result = isf.Isf(np.linspace(0, 1, 12), np.ones(12), 1.0, 1.0, 0.01)
    with pytest.raises(ValueError):
        isf.fourier(result)
