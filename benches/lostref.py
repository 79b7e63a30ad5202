#!/usr/bin/env python3
"""Lost-reference bench on the transistor loop"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kahti import lockmeas, logicsim, tuning
from kahti.phasemodel import ModelError
from kahti.waves import WaveformError, crossings
from pll import F_OUT, LOOP_SPLIT, ROOT, T_REF, Bench, BenchError, figure

# The run is short, so the lead-in only lets the dividers run before fb is measured. The
# oscillator's slow start is still under way when the pump is enabled, and the loop takes it.
FB_FIRST = 14e-9
LEAD_IN = 24e-9
# activity is low from the start, and rises within two clk_log cycles
ARM = 1e-9
FLAG_LIMIT = 400e-9
AFTER = 20e-9
# Icarus cannot step back when ngspice rejects a time step, so its shim reports the time that
# it ran ahead. An input edge in that span reaches the logic early by at most that time.
REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$")
REVERSAL_LIMIT = 100e-12
# The logic bench sweeps 16 stop positions 5 ns apart over the detector's cycle, and its
# longest flag time comes with the last edge on the one that raises activity (0 ns).
WORST_STOP_NS = 0
WRAPPER = ROOT / "benches" / "lostref_logic.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PRINTED = ["v(ref_in)", "v(xdut.ref_pfd)", "v(xdut.fb)", "v(clk_log)", "v(clk_mon)", "v(xdut.vtune)", "v(xdut.v_mid)",
           "v(cp_en)", "v(hold)", "v(lock)", "v(lol)", "v(ref_lost)", "v(activity)", "v(xdut.vco_p,xdut.vco_n)"]
PROBES = ("lock", "lol", "cal_fail", "ref_lost", "activity")


def log(message):
    print(f"lostref: {message}", flush=True)


def compile_logic(folder):
    """The RTL and the bench wrapper in one Icarus image."""
    image = folder / "lostref.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(WRAPPER), *map(str, logicsim.sources())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return image


def logic_lines(vdd, band, image):
    """The logic in d_cosim, its inputs from the pins and its outputs through kit buffers."""
    half = 0.5 * vdd
    inputs = ["en", "clk_log", "clk_mon", "start", "preset2", "preset1", "preset0"]
    outputs = ["band2", "band1", "band0", "hold", "cp_en", *PROBES]
    if "PDK_ROOT" not in os.environ or not CELLS.exists():
        raise BenchError(f"no standard cells at {CELLS}")
    return [
        f'.include "{CELLS}"',
        "* start of the loop and preset band",
        f"vstart start_src 0 pulse(0 {vdd} 1 50p 50p 1 2)",
        "rstart start_src start 200",
        *[f"vpreset{bit} preset{bit}_src 0 {vdd * ((band >> bit) & 1)}\nrpreset{bit} preset{bit}_src preset{bit} 200"
          for bit in range(3)],
        "* The bridges and the d_cosim outputs take 1 ps and the output edges 20 ps, so the",
        "* logic's own timing is that of the RTL; adc_bridge adds up to one time step.",
        f".model to_logic adc_bridge(in_low={half:.4f} in_high={half:.4f} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay=1p',
        f"ain [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] to_logic",
        f"alogic [{' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] logic",
        f"aout [{' '.join('d_' + name for name in outputs)}] [{' '.join('l_' + name for name in outputs)}] from_logic",
        "* output cells and the wires to the pins",
        *[f"xdrive_{name} {name} l_{name} vdd 0 sg13g2_buf_2\nxcw_{name} {name} 0 cparasitic c=15f" for name in outputs],
    ]


def control(bench, longest, data):
    """Place the reference at lock, stop it after activity rises, run until the flag and AFTER it."""
    vdd, half = bench.vdd, T_REF / 2 - 50e-12
    return [
        *bench.place_reference(FB_FIRST, LEAD_IN, longest, 0.0, "vstart"),
        f"let t_arm = cp_en_at + {ARM:.4e}",
        "stop when time > $&t_arm",
        "resume",
        "delete all",
        f"stop when v(activity) > {0.5 * vdd:.4f}",
        "resume",
        "let t_stop = time[length(time) - 1]",
        "echo placed stop $&t_stop",
        "* The source is low here, since the clk_log edge that raised activity follows its fall.",
        f"alter @vref[pulse] = [ 0 {vdd} 1 50p 50p {half:.6e} {T_REF:.6e} ]",
        "delete all",
        f"stop when v(ref_lost) > {0.5 * vdd:.4f}",
        f"let t_limit = t_stop + {FLAG_LIMIT:.4e}",
        "stop when time > $&t_limit",
        "resume",
        "let t_flag = time[length(time) - 1]",
        "echo placed flag $&t_flag",
        "delete all",
        f"let t_end = t_flag + {AFTER:.4e}",
        "stop when time > $&t_end",
        "resume",
        f"wrdata {data} " + " ".join(PRINTED),
    ]


def level(waves, name, time):
    t, value = waves[name]
    return float(np.interp(time, t, value))


def run(bench):
    vdd = bench.vdd

    # band and vtune at lock, as the loop bench finds them
    middles = bench.band_staircase()
    band = tuning.search_band(middles, F_OUT)
    guess = bench.v_mid + (F_OUT - middles[band]) / 600e6
    guess = min(max(guess, bench.v_low + LOOP_SPLIT), bench.v_high - LOOP_SPLIT)
    v, f, _, _, _, means = bench.level_staircase(band, [guess + LOOP_SPLIT, guess - LOOP_SPLIT, guess], "tune")
    order = np.argsort(v)
    vtune = tuning.vtune_for(v[order], f[order], F_OUT)
    if not bench.v_low <= vtune <= bench.v_high:
        raise BenchError(f"6.4 GHz needs vtune {vtune:.3f} V at band {band}, outside the window")
    log(f"band {band}, vtune {vtune:.4f} V at lock")

    # one run: lead-in, the loop started in lock, the reference stopped, the flag
    image = compile_logic(bench.folder)
    data = bench.folder / "lostref.txt"
    longest = LEAD_IN + 3 * T_REF + ARM + 4 * T_REF + FLAG_LIMIT + AFTER
    body = [*bench.stimulus(band, vtune, means[-1], aligned=True, controls=logic_lines(vdd, band, image)),
            ".option method=trap"]
    log(f"running the loop: {LEAD_IN * 1e9:.0f} ns of lead-in, the loop started in lock, the reference "
        f"stopped after activity rises, then {AFTER * 1e9:.0f} ns after the flag")
    text = bench.ngspice("lostref", body, control(bench, longest, data), accepted=REVERSAL)
    reversals = [float(ahead) - float(back) for ahead, back in REVERSAL.findall(text)]
    if any(not 0 <= reversal <= REVERSAL_LIMIT for reversal in reversals):
        raise BenchError(f"the logic ran up to {max(reversals) * 1e12:.0f} ps ahead of ngspice, beyond "
                         f"{REVERSAL_LIMIT * 1e12:.0f} ps")
    log(f"the logic ran ahead of ngspice {len(reversals)} times, by at most "
        f"{max(reversals, default=0) * 1e12:.1f} ps")
    placed = bench.values(text, "placed")
    waves = bench.read_run("lostref", data, PRINTED)
    failures = report(vdd, (bench.v_low, bench.v_high), waves, placed, reversals, band, vtune)
    log(f"CPU time of the ngspice runs: {bench.cpu:.0f} s")
    return failures


def report(vdd, window, waves, placed, reversals, band, vtune):
    """Print the figures of one run and return what it got wrong."""
    start, stop, end = placed["cp_en_at"], placed["stop"], placed["flag"] + AFTER
    log(f"pump enabled at {start * 1e9:.3f} ns, activity rose at {stop * 1e9:.3f} ns, "
        f"run ended {(waves[PRINTED[0]][0][-1] - placed['flag']) * 1e9:.1f} ns after ref_lost")

    # flag time from the last reference edge at the pin
    half = 0.5 * vdd
    ref_falls = crossings(*waves["v(ref_in)"], half, "fall")
    if np.any(ref_falls > stop + 1e-9):
        raise BenchError("the reference has an edge after it was stopped")
    flag_rises = crossings(*waves["v(ref_lost)"], half, "rise")
    last, delay = lockmeas.flag_delay(ref_falls, flag_rises)
    flag = last + delay
    if np.any((flag_rises > start) & (flag_rises < last)):
        raise BenchError("ref_lost rose while the reference was running")

    # the loop in lock before the stop
    ref_edges = crossings(*waves["v(xdut.ref_pfd)"], half, "rise")
    fb_edges = crossings(*waves["v(xdut.fb)"], half, "rise")
    locked = ref_edges[(ref_edges > start) & (ref_edges <= last + 1e-9)]
    _, errors = lockmeas.phase_errors(locked, fb_edges)
    log_edges = crossings(*waves["v(clk_log)"], half, "both")
    mon_edges = crossings(*waves["v(clk_mon)"], half, "both")
    # clk_mon's edges from the placed reference's first cycle to the last clk_log edge
    log_last = log_edges[log_edges < stop + 1e-9][-1]
    placed_mon = mon_edges[(mon_edges > placed["move"] + T_REF) & (mon_edges < log_last + T_REF)]
    gap = lockmeas.nearest_gap(placed_mon, log_edges)
    lock_before = level(waves, "v(lock)", last)

    # pins, vtune and the oscillator after the flag
    # Hold loads v_mid with C1, which was discharged while DN ran, so v_mid sags after the flag
    # and vtune is judged against v_mid at the same moments, over the run's last half.
    after = flag + 0.5 * AFTER
    lock_after = level(waves, "v(lock)", after)
    lol_after = level(waves, "v(lol)", after)
    cp_en_after = level(waves, "v(cp_en)", after)
    hold_after = level(waves, "v(hold)", after)
    v_mid_before = level(waves, "v(xdut.v_mid)", last)
    vtune_flag = level(waves, "v(xdut.vtune)", flag)
    vtune_after = lockmeas.window_mean(*waves["v(xdut.vtune)"], after, end)
    v_mid_after = lockmeas.window_mean(*waves["v(xdut.v_mid)"], after, end)
    vco = crossings(*waves["v(xdut.vco_p,xdut.vco_n)"], 0.0, "rise")
    near_flag = vco[(vco > flag - 10e-9) & (vco <= flag)]
    if near_flag.size < 10:
        raise BenchError("the oscillator made too few cycles before the flag")
    f_flag = (near_flag.size - 1) / (near_flag[-1] - near_flag[0])
    log(f"last reference edge at {last * 1e9:.3f} ns, ref_lost at {flag * 1e9:.3f} ns; after it lock "
        f"{lock_after:.2f} V, lol {lol_after:.2f} V, cp_en {cp_en_after:.2f} V, hold {hold_after:.2f} V; vtune "
        f"{vtune_flag:.3f} V at the flag and {vtune_after:.3f} V after it, v_mid {v_mid_before:.3f} V before and "
        f"{v_mid_after:.3f} V after")

    figure("flag_ns", delay * 1e9)
    print(f"worst_stop_ns = {WORST_STOP_NS}")
    print(f"band = {band}")
    figure("vtune_preset_v", vtune)
    figure("lock_error_before_ps", float(np.max(np.abs(errors))) * 1e12)
    figure("clk_gap_ns", gap * 1e9)
    figure("vco_at_flag_ghz", f_flag / 1e9, 5)
    figure("vco_drop_pct", 100 * (1 - f_flag / F_OUT))
    figure("lock_before_v", lock_before)
    figure("lock_after_v", lock_after)
    figure("lol_after_v", lol_after)
    figure("cp_en_after_v", cp_en_after)
    figure("hold_after_v", hold_after)
    figure("vtune_flag_v", vtune_flag)
    figure("vtune_after_v", vtune_after)
    figure("v_mid_after_v", v_mid_after)
    figure("vtune_from_mid_mv", 1e3 * (vtune_after - v_mid_after))
    figure("v_mid_sag_mv", 1e3 * (v_mid_before - v_mid_after))
    print(f"logic_ahead_count = {len(reversals)}")
    figure("logic_ahead_ps", max(reversals, default=0.0) * 1e12)

    # the flag must take the loop off the reference and park vtune
    failures = []
    if lock_before < half:
        failures.append("lock was low before the reference stopped")
    if lock_after > half or lol_after < half:
        failures.append("lock did not drop or lol did not rise with ref_lost")
    if cp_en_after > half or hold_after < half:
        failures.append("the pump stayed enabled or hold stayed low with ref_lost")
    if not window[0] <= vtune_after <= window[1]:
        failures.append(f"vtune is at {vtune_after:.3f} V after the flag, outside the tuning window")
    return failures


def main():
    bench = Bench("lostref")
    log(f"corner {bench.corner}, vdd {bench.vdd} V, {bench.temp:g} C")
    try:
        failures = run(bench)
    except (BenchError, ModelError, WaveformError, tuning.TuningError, ValueError) as error:
        sys.exit(f"lostref: {error}")
    if failures:
        sys.exit("lostref: " + "; ".join(failures))


if __name__ == "__main__":
    main()
