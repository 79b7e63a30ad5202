#!/usr/bin/env python3
"""Closed-loop transistor bench"""

import os
import re
import subprocess
import sys
import resource
from pathlib import Path

import numpy as np

from kahti import lockmeas
from kahti.waves import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
F_REF = 200e6
N_DIV = 32
F_OUT = F_REF * N_DIV
T_REF = 1 / F_REF
STEP = 1 / F_OUT / 50
START_BAND = 3
SEARCH_OFFSET = 2 / 256
PRESET_ERROR = 0.5e-9
PREVIEW = 20e-9
SHORT = 12e-9
SETTLE = 0.7e-6
TSPC_FLOPS = ("xfb1", "xfb2", "xfb3", "xmon1", "xmon2", "xlog")
SPLIT = 50e-3
OFFSET = 20e-3


def log(message):
    print(f"loop: {message}", flush=True)


class Bench:
    def __init__(self):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.steps = {}

    def run(self, name, body, tran, vectors):
        """Write deck NAME, run it in batch and read its vectors."""
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        lines = [
            f"* KAHTI loop bench, {name}",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{STDCELLS}"',
            f'.include "{ROOT / "ip" / "pll.sp"}"',
            ".option method=trap",
            *body,
            tran,
            ".control",
            "set wr_singlescale",
            "run",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(lines) + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?m)^(Error|.*Timestep too small|.*simulation\(s\) aborted)", done.stdout + done.stderr):
            raise SystemExit(f"loop: ngspice failed on {name}; see {self.folder}/{name}.log")
        waves = read_wrdata(data, list(vectors))
        points = next(iter(waves.values()))[0].size
        self.steps[name] = (points, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime))
        return waves

    def stimulus(self, band, vtune, cp_en_at=None, ref_delay=0.0):
        """Supplies, logic levels, reference and loads around the pll top."""
        vdd = self.vdd
        bits = [(band >> bit) & 1 for bit in range(3)]
        cp_en = "0" if cp_en_at is None else f"pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"
        half = T_REF / 2 - 50e-12
        return [
            f"vdd vdd 0 {vdd}",
            f"ven en_src 0 {vdd}",
            "ren en_src en 200",
            *[f"vband{bit} band{bit}_src 0 {vdd * value}\nrband{bit} band{bit}_src band{bit} 200" for bit, value in enumerate(bits)],
            "vhold hold_src 0 0",
            "rhold hold_src hold 200",
            f"vcp_en cp_en_src 0 {cp_en}",
            "rcp_en cp_en_src cp_en 200",
            f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 50p 50p {half:.6e} {T_REF:.6e})",
            "rref ref_src ref_in 50",
            "xdut ref_in en band0 band1 band2 hold cp_en clk_log clk_mon outp outn vdd 0 pll",
            "* serializer input: gate and wire on each side",
            "xload_gate_p outp 0 cap_cmim w=7.3u l=7.3u",
            "xload_gate_n outn 0 cap_cmim w=7.3u l=7.3u",
            "xload_wire_p outp 0 cparasitic c=40f",
            "xload_wire_n outn 0 cparasitic c=40f",
            "* logic clock loads: one kit flop each",
            "xlog_load q_log qb_log clk_log vdd vdd vdd 0 sg13g2_dfrbp_1",
            "xmon_load q_mon qb_mon clk_mon vdd vdd vdd 0 sg13g2_dfrbp_1",
            f".ic v(xdut.vtune)={vtune:.5f} v(xdut.cp_out)={vtune:.5f} v(xdut.xlpf.nz)={vtune:.5f} v(xdut.xcp.outf)={vtune:.5f}",
            f".ic v(xdut.vco_p)={0.5 * vdd + 0.1:.4f} v(xdut.vco_n)={0.5 * vdd - 0.1:.4f}",
            "* A TSPC flop has no DC state, so each one starts from a set internal node.",
            ".ic " + " ".join(f"v(xdut.{flop}.nc)=0" for flop in TSPC_FLOPS),
            "* The PFD starts with UP set, so the first fb edge closes that pulse and every later",
            "* ref edge leads its fb edge. Otherwise an early fb edge can leave the PFD pairing",
            "* each fb edge with the next ref edge, 4.5 ns of lead in place of 0.5 ns of lag.",
            f".ic v(xdut.xpfd.xffup.net5)={vdd} v(xdut.xpfd.xffup.net2)=0 v(xdut.xpfd.xffdn.net5)=0 v(xdut.xpfd.xffdn.net2)={vdd}",
        ]

    def preview(self, name, band, vtune, length=PREVIEW):
        """A short run with the pump off: VCO frequency, fb and reference edges, divider delay."""
        vectors = ["v(xdut.vco_p,xdut.vco_n)", "v(xdut.div1_p,xdut.div1_n)", "v(xdut.div2_p,xdut.div2_n)",
                   "v(xdut.clk1g6)", "v(xdut.fb_d1)", "v(xdut.fb_d2)", "v(xdut.fb)", "v(xdut.ref_pfd)"]
        waves = self.run(name, self.stimulus(band, vtune), f".tran {STEP:.4e} {length:.4e} 0 {STEP:.4e}", vectors)
        start = length / 2
        t, vco = waves[vectors[0]]
        vco_edges = crossings(t, vco, 0.0, "rise")
        vco_edges = vco_edges[vco_edges > start]
        if vco_edges.size < 20:
            raise WaveformError(f"{name}: the VCO made {vco_edges.size} cycles after {start * 1e9:.0f} ns")
        frequency = (vco_edges.size - 1) / (vco_edges[-1] - vco_edges[0])
        half = 0.5 * self.vdd

        def edges(vector, level, edge="rise"):
            found = crossings(*waves[vector], level, edge)
            return found[found > start]

        # divider delay, stage by stage
        chain = [(vectors[0], 0.0, vectors[1], 0.0), (vectors[1], 0.0, vectors[2], 0.0), (vectors[2], 0.0, vectors[3], half),
                 (vectors[3], half, vectors[4], half), (vectors[4], half, vectors[5], half), (vectors[5], half, vectors[6], half)]
        delay = 0.0
        for source, source_level, target, target_level in chain:
            both = "both" if target_level == 0.0 else "rise"
            delay += lockmeas.stage_delay(edges(source, source_level, "both" if source_level == 0.0 else "rise"),
                                          edges(target, target_level, both))
        return frequency, edges(vectors[6], half), edges(vectors[7], half), delay

    def pump_current(self):
        """UP and DN currents of the pump at v_mid, from the bias, by operating point."""
        vdd, v_mid = self.vdd, 0.5 * self.vdd
        result = {}
        for name, up, dn in (("up", vdd, 0.0), ("dn", 0.0, vdd)):
            body = [
                f"vdd vdd 0 {vdd}",
                f"ven en 0 {vdd}",
                "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
                f"vup up 0 {up}", f"vupb upb 0 {vdd - up}", f"vdn dn 0 {dn}", f"vdnb dnb 0 {vdd - dn}",
                f"vcp_en cp_en 0 {vdd}",
                "xcp up upb dn dnb out i_cp cp_en vdd 0 cp",
                f"vout out 0 {v_mid}",
                *[f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
                  for pin in ("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")],
            ]
            deck = self.folder / f"icp_{name}.sp"
            lines = [f"* KAHTI pump current, {name}", f'.include "{self.header}"', f'.include "{self.netlist}"', *body,
                     ".control", "op", "print i(vout)", ".endc", ".end"]
            deck.write_text("\n".join(lines) + "\n")
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
            (self.folder / f"icp_{name}.log").write_text(done.stdout + done.stderr)
            found = re.search(r"(?m)^i\(vout\)\s*=\s*(\S+)", done.stdout)
            if done.returncode != 0 or not found:
                raise SystemExit(f"loop: the pump current run {name} failed; see {deck.with_suffix('.log')}")
            result[name] = abs(float(found[1]))
        return result["up"], result["dn"]

    def settle(self, band, vtune, ref_delay, cp_en_at):
        vectors = ["v(xdut.ref_pfd)", "v(xdut.fb)", "v(xdut.vtune)", "v(xdut.vco_p,xdut.vco_n)", "i(vdd)"]
        stop = cp_en_at + SETTLE
        return self.run("settle", self.stimulus(band, vtune, cp_en_at, ref_delay), f".tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}", vectors), stop


def main():
    bench = Bench()
    vdd, v_mid = bench.vdd, 0.5 * bench.vdd
    log(f"corner {bench.corner}, vdd {vdd} V")

    # search the band as the logic does, vtune at v_mid
    band, found = 0, {}
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        found[trial] = bench.preview(f"search_{trial}", trial, v_mid, SHORT)[0]
        log(f"band {trial}: {found[trial] / 1e9:.4f} GHz at v_mid")
        if found[trial] >= F_OUT * (1 - SEARCH_OFFSET):
            band = trial
    if band not in found:
        found[band] = bench.preview(f"search_{band}", band, v_mid, SHORT)[0]
    f_mid = found[band]

    # measure K_vco at that band
    high = bench.preview("kvco_high", band, v_mid + SPLIT, SHORT)[0]
    kvco = (high - f_mid) / SPLIT
    if kvco == 0:
        raise SystemExit("loop: the VCO does not tune")

    # start 20 mV below the lock point, which shortens the filter's slow tail
    lock_point = v_mid + (F_OUT - f_mid) / kvco
    vtune = lock_point - OFFSET * np.sign(kvco)
    log(f"band {band}: f(v_mid) {f_mid / 1e9:.4f} GHz, K_vco {kvco / 1e6:.1f} MHz/V, lock near {lock_point:.4f} V, preset {vtune:.4f} V")
    if not 0.3 <= vtune <= vdd - 0.3:
        raise SystemExit(f"loop: 6.4 GHz needs vtune {vtune:.3f} V at band {band}, outside the window")

    # measure pump current
    up, dn = bench.pump_current()
    log(f"pump UP {up * 1e6:.1f} uA, DN {dn * 1e6:.1f} uA at v_mid")

    # place the reference 0.5 ns ahead of fb
    frequency, fb, ref, delay = bench.preview("preset", band, vtune)
    log(f"preset run: VCO {frequency / 1e9:.4f} GHz, divider delay {delay * 1e12:.0f} ps")
    points, cpu = bench.steps["preset"]
    log(f"cost of the {PREVIEW * 1e9:.0f} ns deck: {cpu:.1f} s for {points} points, {1e3 * cpu / points:.2f} ms a step")
    align = fb[0]
    shift = (align - PRESET_ERROR - ref[0]) % T_REF
    cp_en_at = align + 1.5e-9

    # settle from the preset error
    log(f"settling run: {SETTLE * 1e6:.2f} us after the pump is enabled at {cp_en_at * 1e9:.2f} ns")
    waves, stop = bench.settle(band, vtune, shift, cp_en_at)
    t, ref_wave = waves["v(xdut.ref_pfd)"]
    ref_edges = crossings(t, ref_wave, 0.5 * vdd, "rise")
    fb_edges = crossings(*waves["v(xdut.fb)"], 0.5 * vdd, "rise")
    ref_edges = ref_edges[ref_edges > cp_en_at]
    vco_edges = crossings(*waves["v(xdut.vco_p,xdut.vco_n)"], 0.0, "rise")

    start_times, start_errors = lockmeas.phase_errors(ref_edges[:3], fb_edges)
    lag = float(start_errors[0])
    move = lockmeas.first_move(t, waves["v(xdut.vtune)"][1], (cp_en_at - T_REF, cp_en_at), (cp_en_at + T_REF, cp_en_at + 2 * T_REF))
    lock_error = lockmeas.lock_error(ref_edges, fb_edges, 20)
    count, count_error = lockmeas.cycle_count(vco_edges, ref_edges, 10)
    window = (ref_edges[-21], ref_edges[-1])
    current = -waves["i(vdd)"][1]
    power = lockmeas.mean_power(t, current, vdd, *window)
    settle_points, settle_cpu = bench.steps["settle"]
    log(f"settling run: {settle_cpu:.0f} s for {settle_points} points")

    # figures
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {abs(kvco) / 1e6:.2f}")
    print(f"kvco_sign = {int(np.sign(kvco))}")
    print(f"f_mid_ghz = {f_mid / 1e9:.5f}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {dn * 1e6:.2f}")
    print(f"div_delay_ps = {delay * 1e12:.1f}")
    print(f"cost_ms_per_step = {1e3 * cpu / points:.3f}")
    print(f"start_lag_ps = {abs(lag) * 1e12:.1f}")
    print(f"vtune_end_v = {float(np.interp(stop, t, waves['v(xdut.vtune)'][1])):.4f}")
    print(f"lock_error_ps = {lock_error * 1e12:.2f}")
    print(f"count_error = {count_error}")
    print(f"vco_cycles = {count}")
    print(f"correction_ok = {lockmeas.correction_ok(lag, kvco, move)}")
    print(f"power_mw = {power * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"loop: {error}")
