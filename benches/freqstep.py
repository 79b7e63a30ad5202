#!/usr/bin/env python3
"""Loop frequency step bench"""

import json
import math
import os
import sys
import threading
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pll  # noqa: E402
from kahti import lockmeas, stepmodel, tuning  # noqa: E402
from kahti.phasemodel import LoopModel, ModelError  # noqa: E402
from kahti.waves import WaveformError, crossings, read_wrdata  # noqa: E402

F_OUT, T_REF, DIVIDE = pll.F_OUT, pll.T_REF, pll.DIVIDE
STEP_SHARE = 0.01
STEP_MARGIN = 5e6
START_LEAD = 0.5e-9
SETTLE_CYCLES = 200
SETTLED = 50e-12
FREQUENCY_SPAN = 8e-9
PROGRESS_MINUTES = 5

# equaliser response to a ramp on the pump output
EQUALISER_START = 50e-9
EQUALISER_RAMP = 50e-9
EQUALISER_RUN = 1.5e-6
EQUALISER_GRID = 1e-9
EQUALISER_RESIDUAL = 0.1

# charge per pairing with the pump output held
PULSE_LAGS = (0.0, -1.2e-9, -0.6e-9, -0.3e-9, -0.1e-9, 0.0, 0.1e-9, 0.3e-9, 0.6e-9, 1.0e-9, 1.5e-9, 2.0e-9)
PULSE_PERIODS = 4
PULSE_SKIP = 2
PULSE_STEP = 2e-12

# wobble search on the tail
WOBBLE_PERIODS = np.arange(60e-9, 400.1e-9, 2e-9)
WOBBLE_DECAYS = np.concatenate([np.geomspace(50e-9, 2e-6, 40), [np.inf]])
WOBBLE_LEAST = 1e6
WOBBLE_SHARE = 0.5

RECORD = "freqstep_record.json"
WAVES = "settle.txt"
EDGE_TABLE = "freqstep_edges.txt"
NODE_TABLE = "freqstep_nodes.txt"

# loop nodes written with the settling run, beside the core's own slow nodes
EDGE_VECTORS = ["v(xdut.ref_pfd)", "v(xdut.fb)", "v(xdut.vco_p,xdut.vco_n)"]
NODE_VECTORS = ["v(xdut.vtune)", "v(xdut.cp_out)", "v(xdut.xlpf.nz)", "v(xdut.xcp.vp)", "v(xdut.xcp.outf)",
                "v(xdut.xcp.rep)", "v(xdut.xcp.vz)", "v(xdut.xcp.dump)", "v(xdut.i_cp)", "v(xdut.i_vco)",
                "v(xdut.xbias.pg)", "v(xdut.v_mid)"]


class StepBench(pll.Bench):
    def stimulus(self, band, vtune, slow, cp_en_at=None, ref_delay=0.0):
        # The settling run starts with fb ahead, so the PFD starts with DN set. With UP set the
        # first ref edge would pair with the next fb edge, 4.5 ns of lag in place of 0.5 ns of lead.
        vdd = self.vdd
        lines = super().stimulus(band, vtune, slow, cp_en_at, ref_delay)
        start = ".ic v(xdut.xpfd.xffup.net5)="
        found = [index for index, line in enumerate(lines) if line.startswith(start)]
        if len(found) != 1:
            raise pll.BenchError("the loop stimulus has no single PFD start state to replace")
        lines[found[0]] = (f".ic v(xdut.xpfd.xffup.net5)=0 v(xdut.xpfd.xffup.net2)={vdd} "
                           f"v(xdut.xpfd.xffdn.net5)={vdd} v(xdut.xpfd.xffdn.net2)=0")
        return lines


def log(message):
    print(f"freqstep: {message}", flush=True)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def longest_child_cpu():
    """CPU seconds of the busiest ngspice process that this process started."""
    total, tick = 0.0, os.sysconf("SC_CLK_TCK")
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        name, rest = text[text.index("(") + 1:text.rindex(")")], text[text.rindex(")") + 2:].split()
        if name == "ngspice" and int(rest[1]) == os.getpid():
            total = max(total, (int(rest[11]) + int(rest[12])) / tick)
    return total


def watched(bench, name, body, stop, vectors, estimate):
    """bench.transient in a thread, with a line every PROGRESS_MINUTES of its CPU time."""
    result, done = {}, threading.Event()

    def work():
        try:
            result["waves"] = bench.transient(name, body, stop, vectors)
        except BaseException as error:
            result["error"] = error
        done.set()

    threading.Thread(target=work, daemon=True).start()
    reported = 0
    while not done.wait(20):
        minutes = longest_child_cpu() / 60
        if minutes >= reported + PROGRESS_MINUTES:
            reported = PROGRESS_MINUTES * math.floor(minutes / PROGRESS_MINUTES)
            log(f"{name}: {minutes:.0f} CPU-minutes of about {estimate:.0f}")
    if "error" in result:
        raise result["error"]
    return result["waves"]


def equaliser(bench, low, high):
    """Up less down current while the pump output ramps from low to high, as a response to the sense node's slope.

    Returns the low-frequency gain (A per V/s), the undamped period, the damping and the zero
    of a second-order fit, with the peak and the rms misfit of the current.
    """
    vdd = bench.vdd
    ramp = (f"pwl(0 {low:.4f} {EQUALISER_START:.4e} {low:.4f} "
            f"{EQUALISER_START + EQUALISER_RAMP:.4e} {high:.4f} {EQUALISER_RUN:.4e} {high:.4f})")
    body = [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
        *bench.bias_loads(("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")),
        "* both sources on the output, so its current is UP less DN",
        f"vup up 0 {vdd}", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0", f"vcp_en cp_en 0 {vdd}",
        "xcp up upb dn dnb out i_cp cp_en vdd 0 cp",
        f"vout out 0 {ramp}",
    ]
    data = bench.folder / "equaliser.txt"
    bench.ngspice("equaliser", body, [f"tran 20p {EQUALISER_RUN:.4e} 0 1n",
                                      f"wrdata {data} i(vout) v(xcp.outf)"])
    waves = read_wrdata(data, ["current", "outf"])
    grid = np.arange(EQUALISER_START / 2, EQUALISER_RUN, EQUALISER_GRID)
    net = np.interp(grid, *waves["current"])
    outf = np.interp(grid, *waves["outf"])

    # take out the DC mismatch, which the pump curves already hold
    net -= np.interp(outf, [low, high], [net[0], net[-1]])
    slope = np.gradient(outf, grid)
    peak = float(np.max(np.abs(net)))
    if not peak > 0:
        raise pll.BenchError("the equaliser run shows no mismatch current")

    def response(values):
        omega, damping, gain, zero = values
        system = ([gain * zero, gain], [1 / omega ** 2, 2 * damping / omega, 1])
        return signal.lsim(system, slope, grid - grid[0])[1]

    guess = [2 * np.pi / 170e-9, 0.25, net[np.argmax(np.abs(net))] / np.max(np.abs(slope)), 2e-9]
    fit = least_squares(lambda values: (response(values) - net) / peak, guess,
                        x_scale=[1e7, 0.1, abs(guess[2]), 1e-9], bounds=([1e6, 0.01, -np.inf, 0], [1e9, 5, np.inf, 50e-9]))
    misfit = float(np.sqrt(np.mean(fit.fun ** 2)))
    omega, damping, gain, zero = fit.x
    log(f"equaliser: {peak * 1e6:.1f} uA of mismatch on a {1e3 * (high - low):.0f} mV ramp in {EQUALISER_RAMP * 1e9:.0f} ns; "
        f"second order with a {2 * np.pi / omega * 1e9:.0f} ns period, damping {damping:.2f}, zero {zero * 1e9:.1f} ns, "
        f"{gain * 1e12:.2f} uA per V/us, misfit {100 * misfit:.1f} % of the peak")
    if not fit.success or misfit > EQUALISER_RESIDUAL:
        raise pll.BenchError(f"the equaliser's mismatch is not a second-order response ({100 * misfit:.0f} % misfit)")
    return {"gain": float(gain), "period": float(2 * np.pi / omega), "damping": float(damping), "zero": float(zero),
            "peak": peak, "misfit": misfit}


def pulse_charges(bench, vout, name):
    """Charge into the pump output, held at vout, in each pairing of a run of lags through the PFD.

    Each lag in PULSE_LAGS is held for PULSE_PERIODS periods and its charge is averaged over the
    last ones. The first group only sets the PFD's state. Returns (lags, charges).
    """
    vdd = bench.vdd
    start = 2e-9
    shifts = [lag for lag in PULSE_LAGS for _ in range(PULSE_PERIODS)]

    body = [
        f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
        "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
        *bench.bias_loads(("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")),
        f"vref ref_src 0 {pll.edge_train(vdd, start, [0.0] * len(shifts))}", "rref ref_src ref_in 50", "xref ref_pfd ref_in vdd 0 sg13g2_inv_2",
        f"vfb fb_src 0 {pll.edge_train(vdd, start, shifts)}", "rfb fb_src fb_in 50", "xfb fb fb_in vdd 0 sg13g2_inv_2",
        "xpfd ref_pfd fb up upb dn dnb vdd 0 pfd",
        f"vcp_en cp_en 0 {vdd}",
        "xcp up upb dn dnb out i_cp cp_en vdd 0 cp",
        f"vout out 0 {vout:.4f}",
        *[f"xcw_{net} {net} 0 cparasitic c={value}" for net, value in
          (("ref_pfd", "10f"), ("fb", "10f"), ("up", "4f"), ("upb", "4f"), ("dn", "4f"), ("dnb", "4f"))],
        f".ic v(xcp.outf)={vout:.5f}",
        ".ic v(xpfd.xffup.net5)=0 v(xpfd.xffdn.net5)=0",
    ]
    data = bench.folder / f"{name}.txt"
    stop = start + len(shifts) * T_REF
    bench.ngspice(name, [*body, ".option method=trap"], [f"tran 1p {stop:.6e} 0 {PULSE_STEP:.4e}",
                                                         f"wrdata {data} v(ref_pfd) v(fb) i(vout)"])
    waves = read_wrdata(data, ["ref", "fb", "current"])
    time = waves["ref"][0]
    ref_edges = crossings(time, waves["ref"][1], 0.5 * vdd, "rise")
    fb_edges = crossings(*waves["fb"], 0.5 * vdd, "rise")
    if ref_edges.size < len(shifts):
        raise pll.BenchError(f"{name}: {ref_edges.size} reference edges, {len(shifts)} needed")

    # average each group's last periods, each window opening half a period before its ref edge
    lags, charges = [], []
    for group, lag in enumerate(PULSE_LAGS[1:], start=1):
        placed, charge = [], []
        for index in range(group * PULSE_PERIODS + PULSE_SKIP, (group + 1) * PULSE_PERIODS):
            edge = ref_edges[index]
            placed.append(float(fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge))
            window = (edge - T_REF / 2, edge + T_REF / 2)
            charge.append(lockmeas.window_mean(time, waves["current"][1], *window) * T_REF)
        if max(abs(value - lag) for value in placed) > 20e-12:
            raise pll.BenchError(f"{name}: fb placed {1e12 * placed[0]:.0f} ps from ref, not {1e12 * lag:.0f} ps")
        lags.append(float(np.mean(placed)))
        charges.append(float(np.mean(charge)))
    order = np.argsort(lags)
    lags, charges = np.array(lags)[order], np.array(charges)[order]
    log(f"{name} at {vout:.3f} V: " + ", ".join(f"{1e12 * lag:+.0f} ps {1e15 * charge:+.1f} fC"
                                                for lag, charge in zip(lags, charges)))
    return lags, charges


def pump_tables(bench, low, high):
    """Equaliser fit and charge per pairing at low, between and high, for the large-signal model."""
    equalising = equaliser(bench, low, high)
    voltages = [low, 0.5 * (low + high), high]
    grid = np.unique(PULSE_LAGS[1:])
    rows = []
    for index, voltage in enumerate(voltages):
        lags, charges = pulse_charges(bench, voltage, f"pulses_{index}")
        rows.append(np.interp(grid, lags, charges).tolist())
    return equalising, {"vout": voltages, "lags": grid.tolist(), "charges": rows}


def measure(bench):
    """Blocks at the corner, the preset and the transistor loop from the window's bottom end."""
    vdd = bench.vdd

    # filter, pump and the band the search keeps
    elements = bench.elements()
    log("elements: " + ", ".join(f"{name} {value:.4g}" for name, value in elements.items()))
    voltage, up_curve, dn_curve = pump = bench.pump_currents()
    middles = bench.band_staircase()
    band = tuning.search_band(middles, F_OUT)

    # tuning curve over the whole window
    levels = np.linspace(bench.v_low, bench.v_high, pll.MODEL_LEVELS)
    v, f, q, share, tau, means = bench.level_staircase(band, levels, "tune")
    loop = pll.Loop(elements, pump, (v, f, q), share, tau)
    lock = loop.lock_point()
    if not bench.v_low <= lock <= bench.v_high:
        raise pll.BenchError(f"6.4 GHz needs vtune {lock:.3f} V at band {band}, outside the window")
    offset, gain, pump_latency = bench.detector(lock)[:3]

    # start at the window's bottom end, or below it where that end is less than 1 % slow
    vtune = bench.v_low
    wanted = F_OUT * (1 - STEP_SHARE) - STEP_MARGIN
    if loop.curve(vtune) > wanted:
        vtune -= (loop.curve(vtune) - wanted) / loop.kvco(vtune)
        log(f"the window's bottom end is {(F_OUT - loop.curve(bench.v_low)) / 1e6:.0f} MHz slow, so the preset is {vtune:.3f} V")
    slow = means[0]

    # place the reference 0.5 ns after fb
    for attempt in range(2):
        preset = bench.preview("preset", band, vtune, slow, pll.PREVIEW, pll.PREVIEW_SPAN)
        log(f"preset run at {vtune:.4f} V: VCO {preset['frequency'] / 1e9:.5f} GHz, "
            f"{(preset['frequency'] / F_OUT - 1) * 100:+.2f} % from 6.4 GHz")
        if preset["frequency"] <= F_OUT * (1 - STEP_SHARE) or attempt:
            break
        vtune -= (preset["frequency"] - wanted) / loop.kvco(vtune)
    if preset["frequency"] > F_OUT * (1 - STEP_SHARE):
        raise pll.BenchError(f"the whole deck runs {(preset['frequency'] / F_OUT - 1) * 100:+.2f} % from 6.4 GHz, not 1 % below")
    points, cpu = bench.steps["preset"]
    align = preset["fb"][0]
    shift = (align + START_LEAD - preset["ref"][0]) % T_REF
    cp_en_at = align + 1.5e-9

    # settle from the step
    stop = cp_en_at + SETTLE_CYCLES * T_REF
    estimate = (stop / pll.STEP) * cpu / points / 60
    slow_nodes = [node for node in slow if not node.startswith("xbank")]
    vectors = EDGE_VECTORS + NODE_VECTORS + [f"v(xdut.xvco.{node})" for node in slow_nodes]
    log(f"settling run: {SETTLE_CYCLES * T_REF * 1e6:.2f} us after the pump is enabled at {cp_en_at * 1e9:.2f} ns, "
        f"about {estimate:.0f} CPU-minutes at {1e3 * cpu / points:.2f} ms a step")

    # run the pump's own decks for the model on a second core while the loop settles
    side = {}

    def pump_side():
        try:
            side["tables"] = pump_tables(bench, vtune, lock)
        except BaseException as error:
            side["error"] = error

    worker = threading.Thread(target=pump_side, daemon=True)
    worker.start()
    watched(bench, "settle", bench.stimulus(band, vtune, slow, cp_en_at, shift), stop, vectors, estimate)
    worker.join()
    if "error" in side:
        raise side["error"]
    equalising, pulses = side["tables"]
    settle_points, settle_cpu = bench.steps["settle"]

    record = {
        "corner": bench.corner, "vdd": vdd, "band": band, "elements": elements,
        "pump": [voltage.tolist(), up_curve.tolist(), dn_curve.tolist()],
        "middles": middles.tolist(), "tuning": [v.tolist(), f.tolist(), q.tolist()],
        "fast_share": share, "vco_tau": tau, "lock": lock, "detector": [offset, gain],
        "vtune_preset": vtune, "div_delay": preset["div_delay"], "pump_latency": pump_latency, "reset": preset["reset"],
        "equaliser": equalising, "pulses": pulses,
        "cp_en_at": cp_en_at, "stop": stop, "vectors": vectors,
        "cost": {"preset_ms_per_step": 1e3 * cpu / points, "settle_cpu_min": settle_cpu / 60,
                 "settle_points": settle_points, "total_cpu_min": bench.cpu / 60},
    }
    (bench.folder / RECORD).write_text(json.dumps(record, indent=1))
    return record


def settled_at(times, lags):
    """Time of the first edge after which every |lag| stays within SETTLED, or None."""
    outside = np.nonzero(np.abs(lags) > SETTLED)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == lags.size - 1:
        return None
    return float(times[outside[-1] + 1])


def damped_fit(times, values, period, decay):
    """Damped sine of `period` and `decay` with an offset and slope: amplitude and phase at times[0], share of the variance."""
    span = times - times[0]
    envelope = np.exp(-span / decay)
    phase = 2 * np.pi * span / period
    trend = np.column_stack([np.ones(times.size), span])
    columns = np.column_stack([trend, envelope * np.cos(phase), envelope * np.sin(phase)])
    rest = values - trend @ np.linalg.lstsq(trend, values, rcond=None)[0]
    coefficients = np.linalg.lstsq(columns, values, rcond=None)[0]
    fitted = columns[:, 2:] @ coefficients[2:]
    share = 1 - np.sum((rest - fitted) ** 2) / np.sum(rest ** 2) if np.any(rest) else 0.0
    return float(np.hypot(*coefficients[2:])), float(np.arctan2(-coefficients[3], coefficients[2])), float(share)


def wobble_search(times, values):
    """Best damped sine over the period and decay grids: (period, decay, amplitude, phase, share)."""
    fits = [(period, decay, *damped_fit(times, values, period, decay))
            for period in WOBBLE_PERIODS for decay in WOBBLE_DECAYS]
    return max(fits, key=lambda fit: fit[4])


def wobble_found(period, amplitude, share):
    """A fit counts where it is large, explains most of the tail and does not rest on an end of the period grid."""
    inside = WOBBLE_PERIODS[0] < period < WOBBLE_PERIODS[-1]
    return bool(inside and amplitude >= WOBBLE_LEAST and share >= WOBBLE_SHARE)


def period_means(time, value, edges):
    """Mean of value over each period between successive edges."""
    running = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    return np.diff(np.interp(edges, time, running)) / np.diff(edges)


def analyse(record, folder):
    vdd = record["vdd"]
    half = 0.5 * vdd
    cp_en_at = record["cp_en_at"]
    vectors = record["vectors"]
    waves = read_wrdata(folder / WAVES, vectors)
    t = waves["v(xdut.ref_pfd)"][0]
    if t[-1] < record["stop"] * (1 - 1e-6):
        raise pll.BenchError(f"the settling run ends at {t[-1] * 1e9:.1f} ns, before {record['stop'] * 1e9:.1f} ns")

    # edges and lags
    ref_edges = crossings(t, waves["v(xdut.ref_pfd)"][1], half, "rise")
    fb_edges = crossings(*waves["v(xdut.fb)"], half, "rise")
    ref_edges = ref_edges[ref_edges > cp_en_at]
    vco_edges = crossings(*waves["v(xdut.vco_p,xdut.vco_n)"], 0.0, "rise")
    edge_times, lags = lockmeas.phase_errors(ref_edges, fb_edges)
    if not np.array_equal(edge_times, ref_edges[:edge_times.size]) or edge_times.size < ref_edges.size - 1:
        raise pll.BenchError("a reference edge has no fb edge within half a period")
    if edge_times.size < SETTLE_CYCLES - 2:
        raise pll.BenchError(f"{edge_times.size} reference edges after the pump is enabled, {SETTLE_CYCLES - 2} needed")
    first_fb = fb_edges[fb_edges > cp_en_at][0]
    before = vco_edges[(vco_edges > cp_en_at - FREQUENCY_SPAN) & (vco_edges < min(first_fb, ref_edges[0]))]
    if before.size < 10:
        raise pll.BenchError(f"{before.size} VCO edges before the first pairing")
    frequency_error = (before.size - 1) / (before[-1] - before[0]) - F_OUT
    vtune_start = lockmeas.window_mean(t, waves["v(xdut.vtune)"][1], before[0], before[-1])
    lag = float(lags[0])

    latency = record["div_delay"] + record["pump_latency"]
    log(f"start: fb {lag * 1e12:+.0f} ps from ref, VCO {frequency_error / 1e6:+.1f} MHz, vtune {vtune_start:.4f} V; "
        f"latency {latency * 1e12:.0f} ps (divider {record['div_delay'] * 1e12:.0f} ps, detector to charge "
        f"{record['pump_latency'] * 1e12:.0f} ps)")

    # measured blocks, with the tuning curve moved to the whole deck's frequency at the start
    elements = record["elements"]
    voltage, up_curve, dn_curve = (np.array(values) for values in record["pump"])
    v, f, q = (np.array(values) for values in record["tuning"])
    loop = pll.Loop(elements, (voltage, up_curve, dn_curve), (v, f, q), record["fast_share"], record["vco_tau"])
    loop.latency = latency
    deck_shift = F_OUT + frequency_error - float(loop.curve(vtune_start))
    lock = tuning.vtune_for(v, f + deck_shift, F_OUT)
    offset, gain = record["detector"]
    loop.detector = (offset, gain, record["lock"])
    log(f"whole deck runs {deck_shift / 1e6:+.1f} MHz from the oscillator bench, so it locks near {lock:.4f} V")

    # large-signal model from the same start, with the pump's own tables
    equalising, pulses = record["equaliser"], record["pulses"]
    reset = record["reset"]
    params = stepmodel.StepParams(
        pump_voltage=voltage, pump_up=up_curve, pump_dn=dn_curve,
        r=elements["r"], c1=elements["c1"], c2=elements["c2"] + elements["pump_c"] + elements["wire_cp_out"],
        r3=elements["r3"], c3=elements["wire_vtune"], r_sense=elements["r_sense"], c_sense=elements["c_sense"],
        tuning_vtune=v, tuning_frequency=f + deck_shift, varactor_charge=q,
        fast_share=record["fast_share"], vco_tau=record["vco_tau"], latency=latency, reset=reset,
        equaliser_gain=equalising["gain"], equaliser_period=equalising["period"],
        equaliser_damping=equalising["damping"], equaliser_zero=equalising["zero"],
        pulse_vout=np.array(pulses["vout"]), pulse_lags=np.array(pulses["lags"]), pulse_charges=np.array(pulses["charges"]),
        divide=DIVIDE, f_ref=pll.F_REF)
    model = stepmodel.StepModel(params).settle(lags.size, lag, frequency_error, vtune=vtune_start)

    # the same on the DC curves alone, scaled to the detector's gain as the linear model is
    # The reset overlap with unequal currents already holds part of the detector's offset.
    scale = gain / loop.pump_current(record["lock"])
    up_lock, dn_lock = float(np.interp(lock, voltage, up_curve)), float(np.interp(lock, voltage, dn_curve))
    own = reset * (dn_lock - up_lock) / up_lock
    curves_only = replace(params, pump_up=scale * up_curve, pump_dn=scale * dn_curve, equaliser_gain=0.0,
                          pulse_vout=None, pulse_lags=None, pulse_charges=None)
    direct = stepmodel.StepModel(curves_only).settle(lags.size, lag, frequency_error, vtune=vtune_start, offset=offset - own)

    # linear model from the same start
    linear_params = loop.params(lock)
    if getattr(linear_params, "latency", None) != latency:
        log("the linear model takes no latency, so it runs without one")
    linear = LoopModel(linear_params).settle(lags.size, lag, frequency_error, offset=offset)[0]

    # edge comparison
    times = edge_times - cp_en_at
    frequency = -F_OUT * np.diff(lags) / T_REF
    model_frequency = -F_OUT * np.diff(model.lags) / T_REF
    linear_frequency = -F_OUT * np.diff(linear) / T_REF
    table = np.column_stack([times[:-1] * 1e9, lags[:-1] * 1e12, model.lags[:-1] * 1e12, direct.lags[:-1] * 1e12,
                             linear[:-1] * 1e12, frequency / 1e6, model_frequency / 1e6, linear_frequency / 1e6,
                             model.pump_high[:-1]])
    np.savetxt(folder / EDGE_TABLE, table, fmt="%10.3f",
               header=f"{record['corner']}: transistor loop (extracted core) against the models, from {lag * 1e12:+.0f} ps "
                      f"and {frequency_error / 1e6:+.1f} MHz\nns from cp_en, lag ps: transistors, large-signal model, "
                      f"the same on the DC curves alone, linear model; frequency error over the next period MHz: "
                      f"transistors, large-signal model, linear model; model pump node high V")
    log(f"edge comparison in {folder / EDGE_TABLE}")

    # peaks, gaps and settling
    peak = int(np.argmax(np.abs(lags)))
    scale_lag = abs(lags[peak])
    model_gap = lockmeas.largest_gap(lags, model.lags, scale_lag)
    linear_gap = lockmeas.largest_gap(lags, linear, scale_lag)
    settle_times = {name: settled_at(times, series) for name, series in
                    (("transistors", lags), ("model", model.lags), ("linear", linear))}
    tail = slice(peak, None)
    log(f"tails after the peak: largest gap {np.max(np.abs(lags[tail] - model.lags[tail])) * 1e12:.1f} ps to the model, "
        f"{np.max(np.abs(lags[tail] - linear[tail])) * 1e12:.1f} ps to the linear model")
    pump_wave = waves["v(xdut.cp_out)"][1][t > cp_en_at]

    # wobble on the tails, against the linear model, which has none
    middles = 0.5 * (times[1:] + times[:-1])[peak:]
    period, decay, amplitude, phase, share = wobble_search(middles, (frequency - linear_frequency)[peak:])
    wobble = wobble_found(period, amplitude, share)
    log(f"wobble on the transistors' frequency after the peak: best {period * 1e9:.0f} ns, decay {decay * 1e9:.0f} ns, "
        f"{amplitude / 1e6:.2f} MHz at the peak, {100 * share:.0f} % of the variance" + ("" if wobble else ", so none is found"))
    model_fit = wobble_search(middles, (model_frequency - linear_frequency)[peak:])
    model_wobble = wobble_found(model_fit[0], model_fit[2], model_fit[4])
    log(f"wobble on the large-signal model: best {model_fit[0] * 1e9:.0f} ns, decay {model_fit[1] * 1e9:.0f} ns, "
        f"{model_fit[2] / 1e6:.2f} MHz, {100 * model_fit[4]:.0f} % of the variance" + ("" if model_wobble else ", so none is found"))

    # the same damped sine on each recorded node and on the equaliser's error
    nodes = {vector: waves[vector][1] for vector in vectors[len(EDGE_VECTORS):]}
    nodes["v(xdut.xcp.rep) - v(xdut.xcp.outf)"] = waves["v(xdut.xcp.rep)"][1] - waves["v(xdut.xcp.outf)"][1]
    rows = []
    for vector, value in nodes.items():
        means = period_means(t, value, edge_times)[peak:]
        node_amplitude, node_phase, node_share = damped_fit(middles, means, period, decay)
        lead = ((node_phase - phase) / (2 * np.pi) * period + period / 2) % period - period / 2
        rows.append((vector, node_amplitude, node_share, lead))
    rows.sort(key=lambda row: -row[1])
    with open(folder / NODE_TABLE, "w") as output:
        output.write(f"# {record['corner']}, transistor loop (extracted core): each node's mean over each reference period "
                     f"after the lag's peak, fitted with the frequency's {period * 1e9:.0f} ns sine and {decay * 1e9:.0f} ns decay\n")
        output.write("# node, amplitude at the peak mV, share of the node's variance, lead on the frequency ns\n")
        for vector, node_amplitude, node_share, lead in rows:
            output.write(f"{vector:40s} {node_amplitude * 1e3:9.3f} {node_share:6.2f} {lead * 1e9:8.1f}\n")
    log("wobble on the nodes: " + ", ".join(f"{vector} {node_amplitude * 1e3:.2f} mV ({100 * node_share:.0f} %)"
                                            for vector, node_amplitude, node_share, _ in rows[:6]))

    # figures
    elements_used = {"r_kohm": elements["r"] / 1e3, "c1_pf": elements["c1"] * 1e12, "c2_pf": elements["c2"] * 1e12}
    print(f"band = {record['band']}")
    for name, value in elements_used.items():
        figure(name, value)
    figure("icp_up_ua", up_lock * 1e6)
    figure("icp_dn_ua", dn_lock * 1e6)
    figure("vtune_start_v", vtune_start)
    figure("vtune_lock_v", lock)
    figure("latency_ps", latency * 1e12)
    figure("step_mhz", frequency_error / 1e6)
    figure("start_lag_ps", lag * 1e12)
    figure("peak_lag_ps", lags[peak] * 1e12)
    figure("model_peak_lag_ps", model.lags[np.argmax(np.abs(model.lags))] * 1e12)
    figure("linear_peak_lag_ps", linear[np.argmax(np.abs(linear))] * 1e12)
    figure("curves_peak_lag_ps", direct.lags[np.argmax(np.abs(direct.lags))] * 1e12)
    figure("model_error_pct", model_gap)
    figure("curves_error_pct", lockmeas.largest_gap(lags, direct.lags, scale_lag))
    figure("linear_error_pct", linear_gap)
    figure("pump_node_high_v", float(np.max(pump_wave)))
    figure("model_pump_node_high_v", float(np.max(model.pump_high)))
    missing = []
    for name, label in (("transistors", "settle_50ps_us"), ("model", "model_settle_50ps_us"), ("linear", "linear_settle_50ps_us")):
        if settle_times[name] is None:
            missing.append(f"the {name} do not come within {SETTLED * 1e12:.0f} ps by the end of the run")
        else:
            figure(label, settle_times[name] * 1e6)
    if wobble:
        figure("wobble_mhz", amplitude / 1e6)
        figure("wobble_ns", period * 1e9)
        figure("wobble_decay_ns", decay * 1e9)
    if model_wobble:
        figure("model_wobble_mhz", model_fit[2] / 1e6)
        figure("model_wobble_ns", model_fit[0] * 1e9)
    figure("equaliser_period_ns", record["equaliser"]["period"] * 1e9)
    figure("equaliser_damping", record["equaliser"]["damping"])
    cost = record["cost"]
    figure("cost_ms_per_step", cost["preset_ms_per_step"])
    figure("settle_cpu_min", cost["settle_cpu_min"])
    figure("cpu_min", cost["total_cpu_min"])
    return missing


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--replay":
        folder = Path(sys.argv[2])
        try:
            record = json.loads((folder / RECORD).read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"freqstep: {error}")
        log(f"replay of the {record['corner']} run in {folder}")
    elif len(sys.argv) == 1:
        bench = StepBench("freqstep")
        log(f"corner {bench.corner}, vdd {bench.vdd} V, {bench.temp:g} C")
        folder, record = bench.folder, None
    else:
        sys.exit("usage: freqstep.py [--replay RUN_FOLDER]")
    try:
        if record is None:
            record = measure(bench)
        missing = analyse(record, folder)
    except (pll.BenchError, ModelError, stepmodel.StepModelError, WaveformError, tuning.TuningError, ValueError) as error:
        sys.exit(f"freqstep: {error}")
    if missing:
        sys.exit("freqstep: " + "; ".join(missing))


if __name__ == "__main__":
    main()
