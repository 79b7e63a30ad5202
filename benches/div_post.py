"""Divider chain figures from the div deck's waveform files."""

import os
import sys

import numpy as np

from kahti.divider import (DividerError, check_ratio, cycle_ratio, duty, edge_frequency, edges,
                           trace_delay)
from kahti.waves import WaveformError, read_wrdata

MAIN = ["vin", "d1", "d2", "c16", "t1", "t2", "fb", "m1", "clk_mon",
        "i_d1", "i_d2", "i_c2c", "i_fb", "i_mon", "i_bias", "ref", "clk_log", "i_log",
        "pin_cml1", "pin_cml2", "pin_c2c"]
PINS = ["pin_cml1", "pin_cml2", "pin_c2c"]
RANGE = ["vin", "d1", "d2", "c16", "t1", "t2", "fb"]
LEVELS = ["0.6", "0.25", "0.18", "0.12", "0.08", "0.05", "0.035", "0.025"]
RANGE_ENDS = ["5.9e9", "6.95e9"]

# each stage's input, division ratio and triggering edge of that input
STAGES = [
    ("d1", "vin", 2, "fall"),
    ("d2", "d1", 2, "fall"),
    ("c16", "d2", 1, "fall"),
    ("t1", "c16", 2, "rise"),
    ("t2", "t1", 2, "rise"),
    ("fb", "t2", 2, "rise"),
    ("m1", "fb", 2, "fall"),
    ("clk_mon", "m1", 2, "rise"),
]
DIFFERENTIAL = {"vin", "d1", "d2"}
SETTLE = 15e-9


def level_of(name, vdd):
    return 0.0 if name in DIFFERENTIAL else vdd / 2


def check_chain(waves, vdd, start, last):
    """Frequency of every node, after checking each stage divides its input."""
    frequency = {}
    for name in ["vin"] + [stage[0] for stage in STAGES]:
        if name not in waves:
            continue
        time, value = waves[name]
        frequency[name] = edge_frequency(edges(time, value, level_of(name, vdd), "rise", start))
        if name == last:
            break
    for name, source, ratio, _ in STAGES:
        if name in frequency and source in frequency:
            try:
                check_ratio(frequency[source], frequency[name], ratio)
            except DividerError as error:
                raise DividerError(f"{name} from {source}: {error}") from None
    return frequency


def chain_delay(waves, vdd, start):
    """VCO falling differential crossing to the fb rising edge that it launches."""
    time, value = waves["fb"]
    end = edges(time, value, vdd / 2, "rise", start)
    if end.size == 0:
        raise DividerError("no fb rising edge")
    triggers = []
    for name, source, _, edge in reversed(STAGES[:6]):
        source_time, source_value = waves[source]
        triggers.append(edges(source_time, source_value, level_of(source, vdd), edge))
    return trace_delay(end[-1], triggers)


def mean_power(waves, name, vdd, start, stop):
    time, current = waves[name]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise DividerError(f"too few samples of {name} between {start} and {stop}")
    average = np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])
    return -average * vdd


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    failures = []

    # check the chain at 6.4 GHz
    print("div: reading the 6.4 GHz run")
    waves = read_wrdata(os.path.join(folder, "div_main.txt"), MAIN)
    try:
        frequency = check_chain(waves, vdd, SETTLE, "clk_mon")
    except DividerError as error:
        print(f"div: the chain fails at 6.4 GHz: {error}")
        return 1
    fb_time, fb_value = waves["fb"]
    fb_rising = edges(fb_time, fb_value, vdd / 2, "rise", SETTLE)
    start, stop = fb_rising[0], fb_rising[-1]
    vin_time, vin_value = waves["vin"]
    vin_rising = edges(vin_time, vin_value, 0.0, "rise")
    mon_time, mon_value = waves["clk_mon"]
    mon_rising = edges(mon_time, mon_value, vdd / 2, "rise", SETTLE)
    fb_ratio = cycle_ratio(vin_rising, fb_rising)
    mon_ratio = cycle_ratio(vin_rising, mon_rising)
    print(f"fin_ghz = {frequency['vin'] / 1e9:.4f}")
    print(f"fb_ratio = {fb_ratio:.3f}")
    print(f"fb_mhz = {frequency['vin'] / fb_ratio / 1e6:.3f}")
    print(f"clk_mon_mhz = {frequency['vin'] / mon_ratio / 1e6:.3f}")
    print(f"fb_period_mhz = {frequency['fb'] / 1e6:.3f}")
    if fb_ratio != 32 or mon_ratio != 128:
        print(f"div: the chain divides by {fb_ratio} and {mon_ratio}, not 32 and 128")
        return 1
    ref_time, ref_value = waves["ref"]
    log_time, log_value = waves["clk_log"]
    log_ratio = cycle_ratio(edges(ref_time, ref_value, vdd / 2, "rise"),
                            edges(log_time, log_value, vdd / 2, "rise", SETTLE))
    ref_frequency = edge_frequency(edges(ref_time, ref_value, vdd / 2, "rise", SETTLE))
    print(f"clk_log_mhz = {ref_frequency / log_ratio / 1e6:.3f}")
    if log_ratio != 2:
        print(f"div: the reference divides by {log_ratio}, not 2")
        return 1
    c16_time, c16_value = waves["c16"]
    print(f"c2c_duty_pct = {100 * duty(c16_time, c16_value, vdd / 2, SETTLE):.2f}")
    print(f"delay_ps = {chain_delay(waves, vdd, SETTLE) * 1e12:.1f}")

    # supply power of each block over whole fb cycles
    total = 0.0
    for name, label in [("i_d1", "div1"), ("i_d2", "div2"), ("i_c2c", "c2c"), ("i_fb", "tspc8"),
                        ("i_mon", "tspc4"), ("i_log", "tspc_ref")]:
        power = mean_power(waves, name, vdd, start, stop)
        total += power
        print(f"p_{label}_mw = {power * 1e3:.3f}")

    # the chain's pin currents from the bias block's mirrors, and the bias block whole
    pins = 0.0
    for name in PINS:
        time, current = waves[name]
        power = mean_power({name: (time, -np.abs(current))}, name, vdd, start, stop)
        pins += power
        print(f"i_{name.removeprefix('pin_')}_ua = {1e6 * power / vdd:.2f}")
    total += pins
    print(f"p_bias_pins_mw = {pins * 1e3:.3f}")
    print(f"p_chain_mw = {total * 1e3:.3f}")
    print(f"p_bias_mw = {mean_power(waves, 'i_bias', vdd, start, stop) * 1e3:.3f}")

    # check both ends of the VCO range
    for end_frequency in RANGE_ENDS:
        label = f"{float(end_frequency) / 1e9:.2f}".replace(".", "p")
        print(f"div: reading the {end_frequency} Hz run")
        try:
            waves = read_wrdata(os.path.join(folder, f"div_f{end_frequency}.txt"), RANGE)
            frequency = check_chain(waves, vdd, 8e-9, "fb")
            check_ratio(float(end_frequency), frequency["vin"], 1, tolerance=1e-3)
            time, value = waves["vin"]
            vin_rising = edges(time, value, 0.0, "rise")
            time, value = waves["fb"]
            ratio = cycle_ratio(vin_rising, edges(time, value, vdd / 2, "rise", 8e-9))
            if ratio != 32:
                raise DividerError(f"fb divides by {ratio}, not 32")
            print(f"fb_{label}_mhz = {frequency['vin'] / ratio / 1e6:.3f}")
        except DividerError as error:
            failures.append(f"{end_frequency} Hz: {error}")

    # smallest input that the first stage divides
    smallest = None
    for level in LEVELS:
        try:
            waves = read_wrdata(os.path.join(folder, f"div_a{level}.txt"), ["vin", "d1"])
            frequency = check_chain(waves, vdd, 3e-9, "d1")
            time, value = waves["d1"]
            swing = np.ptp(value[time >= 3e-9])
            if "d1" not in frequency or swing < 0.2:
                break
        except DividerError:
            break
        smallest = level
    if smallest is None:
        failures.append("the first stage does not divide at the largest search level")
    else:
        print(f"min_input_mvpk = {2000 * float(smallest):.0f}")

    for failure in failures:
        print(f"div: FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WaveformError as error:
        print(f"div: unreadable waveforms: {error}")
        sys.exit(1)
