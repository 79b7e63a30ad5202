#!/usr/bin/env python3
"""VCO phase noise bench (ISF and .noise, estimated)"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kahti import isf, spice
from kahti.waves import WaveformError

F_NOMINAL = 6.4e9
# At 100 steps a cycle the typ run's c0 moved from 0.077 to 0.091, its differential c0 from 0.002
# to 0.025 and its phase noise at 1 MHz by 0.7 dB, so the kicks need 200.
STEPS_PER_CYCLE = 200
BAND = 3
KICKS = 24
DIFFERENTIAL_KICKS = 12
SPACING = 14
SETTLE = 8
SLOW_MODES = 1
START = 30e-9
TAIL = 40e-9
DC_CURRENT = 20e-6
DC_RUN = 80e-9
DC_FIT = 30e-9
BIAS_POINTS = 16
OFFSET = 1e6
KICK_SHARE = 0.01
TANK_INDUCTANCE = 1.0e-9
FILTER = "xlpf"


def log(message):
    print(f"pn: {message}", flush=True)


@dataclass(frozen=True)
class Measurement:
    """What one run of the bench finds. Its phase noise figures are estimates.

    c0 comes from kicks into outp alone, c0_differential from equal and opposite kicks into
    outp and outn, and c0_common from equal kicks into both, found by superposition.
    """

    frequency: float
    amplitude: float
    node_capacitance: float
    gamma_rms: float
    c0: float
    c0_fast: float
    c0_dc: float
    c0_differential: float
    c0_common: float
    slow_tau: float
    phase_noise: isf.PhaseNoise
    baseband_dbc: float


class Bench:
    def __init__(self, folder=None, header=None, netlist=None, vdd=None, corner=None, steps_per_cycle=STEPS_PER_CYCLE):
        try:
            self.folder = Path(folder if folder is not None else os.environ["SIGNOFF_DIR"])
            self.header = header if header is not None else os.environ["SIGNOFF_HEADER"]
            self.netlist = netlist if netlist is not None else os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"pn: {missing} is not set; run the bench through signoff")
        self.corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER", "?")
        self.cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", spice.netlist_text(self.netlist)))
        if "vco_core" not in self.cells:
            raise SystemExit("pn: the netlist holds no vco_core")
        if "lpf" not in self.cells:
            raise SystemExit("pn: the netlist holds no lpf, which feeds vtune")
        self.step = 1 / F_NOMINAL / steps_per_cycle
        self.cpu = 0.0

    def circuit(self):
        """Supplies, bias, the core with its coil and the loads it drives in the loop."""
        vdd = self.vdd
        bits = [(BAND >> bit) & 1 for bit in range(3)]
        if "bias" not in self.cells:
            raise SystemExit("pn: the netlist holds no bias block")
        lines = [
            f"vdd vdd 0 {vdd}",
            "* vtune through the loop filter, its input held by the source as the pump holds it at these time scales",
            f"vtune tune_in 0 {vdd / 2}",
            f"{FILTER} tune_in vtune hold v_mid vdd 0 lpf",
            *[f"vband{bit} band{bit} 0 {vdd * value}" for bit, value in enumerate(bits)],
            "* bias, en tied high through the logic's output resistance",
            "xren vdd en 0 rppd w=2u l=1.5u b=0",
            "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
            "* input devices of the blocks left out: pump (without its cascode), second divider, converter",
            "xcp_in i_cp i_cp 0 0 sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u",
            "xdiv2_in i_cml2 i_cml2 0 0 sg13_lv_nmos w=2.5u l=0.2u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u",
            "xc2c_in i_c2c i_c2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "* hold low through the logic's output resistance, so the operating point settles the tail filter",
            "xrhold hold 0 0 rppd w=2u l=1.5u b=0",
            "xvco outp outn vtune i_vco band0 band1 band2 hold vdd 0 vco_core",
            "xcoil outp outn ct vdd 0 coil",
        ]

        # add the divider and buffer inputs, each with its own estimated load
        if "cml_div2" in self.cells:
            lines += [
                "xdiv outp outn div_p div_n i_cml1 vdd 0 cml_div2",
                "* second divider input and wire",
                "xdiv_load_p div_p 0 cparasitic c=25f",
                "xdiv_load_n div_n 0 cparasitic c=25f",
            ]
        else:
            lines += [
                "xdiv_in_p outp 0 cap_cmim w=4u l=4u",
                "xdiv_in_n outn 0 cap_cmim w=4u l=4u",
                "xdiv1_in i_cml1 i_cml1 0 0 sg13_lv_nmos w=5u l=0.2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u",
            ]
        if "outbuf" in self.cells:
            lines += [
                "xbuf outp outn buf_p buf_n i_buf vdd 0 outbuf",
                "* serializer input: gate and wire on each side",
                "xload_gate_p buf_p 0 cap_cmim w=7.3u l=7.3u",
                "xload_gate_n buf_n 0 cap_cmim w=7.3u l=7.3u",
                "xload_wire_p buf_p 0 cparasitic c=40f",
                "xload_wire_n buf_n 0 cparasitic c=40f",
            ]
        else:
            lines += [
                "xbuf_in_p outp 0 cap_cmim w=4u l=4u",
                "xbuf_in_n outn 0 cap_cmim w=4u l=4u",
                "xbuf_tail_in i_buf i_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u",
            ]
        return lines

    def ngspice(self, name, body, control):
        """Run deck NAME on one thread and return its log."""
        log(f"running {name}")
        try:
            text, cpu = spice.run(self.folder, name, "KAHTI pn bench", (self.header, self.netlist), body, control)
        except spice.SpiceError as error:
            raise SystemExit(f"pn: {error}")
        self.cpu += cpu
        log(f"{name} took {cpu:.0f} s of CPU")
        return text

    def transient(self, name, stop, kick=None, opposed=False):
        """Run the oscillator, with an optional PWL kick source into outp and, if opposed, the same out of outn."""
        body = [*self.circuit(), ".option method=trap", f".ic v(outp)={0.5 * self.vdd + 0.1:.4f} v(outn)={0.5 * self.vdd - 0.1:.4f}"]
        if kick:
            wave = "pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in kick) + ")"
            body.append(f"ikick 0 outp {wave}")
            if opposed:
                body.append(f"ikick_n outn 0 {wave}")
        data = self.folder / f"{name}.txt"
        self.ngspice(name, body, [
            "save v(outp) v(outn)",
            f"tran {self.step:.6e} {stop:.6e} 0 {self.step:.6e}",
            f"wrdata {data} v(outp) v(outn)",
        ])
        return isf.read_run(data, START)

    def noise(self, bias):
        """.noise with outp and outn held at each bias point, into p, into n and across."""
        body = [
            *self.circuit(),
            "vhold_p hold_p 0 dc 0 ac 1",
            "vhold_n hold_n 0 dc 0",
            "vsense_p hold_p outp dc 0",
            "vsense_n hold_n outn dc 0",
            "* noiseless current probes, 1 V per A",
            "hprobe_p probe_p 0 vsense_p 1",
            "hprobe_n probe_n 0 vsense_n 1",
        ]
        control = []
        for index, (outp, outn) in enumerate(bias):
            control += [f"alter vhold_p dc={outp:.6f}", f"alter vhold_n dc={outn:.6f}"]
            for output, probe in (("p", "v(probe_p)"), ("n", "v(probe_n)"), ("d", "v(probe_p,probe_n)")):
                for band, frequency in (("white", self.frequency), ("flicker", OFFSET)):
                    control += [
                        f"noise {probe} vhold_p lin 1 {frequency:.6e} {frequency:.6e} 1",
                        f"echo pn_noise phase={index} output={output} band={band}",
                        "print all",
                        "destroy all",
                    ]
        return isf.read_noise_log(self.ngspice("noise", body, control), len(bias))

    def measure(self, checks=True):
        """Run the kicks and the bias-point .noise, and return the estimate without printing figures.

        Without checks the steady-current check of c0 and the differential kicks are left out,
        and c0_dc, c0_differential and c0_common are NaN. That saves about half the transient
        time where only the estimate is wanted.
        """
        log(f"corner {self.corner}, band {BAND}, vtune {self.vdd / 2:.3f} V at the loop filter's input")

        # run the unkicked reference
        kicks_end = kick_run_end(KICKS)
        stop = kicks_end + DC_RUN if checks else kicks_end
        time, outp, outn = self.transient("reference", stop)
        reference = isf.edges_of(time, outp, outn, START)
        if np.count_nonzero(reference < kicks_end) < KICKS * SPACING + 30:
            raise WaveformError(f"the oscillator made only {reference.size} cycles after {START * 1e9:.0f} ns")
        period = float(np.mean(np.diff(reference[:KICKS * SPACING])))
        self.frequency = 1 / period
        differential = outp - outn
        early = (time > reference[0]) & (time < reference[20])
        amplitude = (differential[early].max() - differential[early].min()) / 2
        log(f"{self.frequency / 1e9:.4f} GHz, {amplitude * 1e3:.0f} mV differential peak")

        # size and place the kicks, stepping over one cycle
        c_estimate = 2 / ((2 * math.pi * self.frequency) ** 2 * TANK_INDUCTANCE)
        charge = KICK_SHARE * c_estimate * amplitude / 2
        width = period / 40
        first = 20
        kick_times = kick_moments(reference, period, first, KICKS)
        peak = 2 * charge / width
        points = pulse_train(kick_times, width, peak)

        # end with a steady current, whose frequency shift checks c0
        if checks:
            points += [(kicks_end, 0.0), (kicks_end + 1e-9, DC_CURRENT), (stop, DC_CURRENT)]

        # run the kicked oscillator and extract the ISF at outp
        kicked_time, kicked_p, kicked_n = self.transient("kicked", stop, points)
        all_edges = isf.edges_of(kicked_time, kicked_p, kicked_n, START)
        edges = all_edges[all_edges < kicks_end]
        reference, dc_reference = reference[reference < kicks_end], reference
        delays = self.delays(edges, reference, kick_times, period)
        node_capacitance = self.node_capacitance(kicked_time, kicked_p - kicked_n, time, differential, kick_times + width / 2, delays, charge)
        q_max = node_capacitance * amplitude / 2
        result, fast, response = isf.extract_isf(edges, reference, kick_times, charge, q_max, SETTLE, SLOW_MODES)
        series, fast_series = isf.fourier(result), isf.fourier(fast)
        c0_dc = isf.dc_c0(all_edges, dc_reference, stop - DC_FIT, stop, DC_CURRENT, q_max) if checks else math.nan
        if checks and abs(c0_dc - series.c0) > 0.2 * abs(c0_dc) + 0.02:
            log(f"warning: c0 from the kicks ({series.c0:.3f}) and from the steady current ({c0_dc:.3f}) disagree")
        log(f"kick {charge * 1e15:.2f} fC, C_node {node_capacitance * 1e15:.0f} fF, q_max {q_max * 1e15:.1f} fC")
        log(f"kick fit misses by {response.residual * 1e15:.2f} fs rms; slow mode of {response.taus[0] * 1e9:.1f} ns")
        if response.taus[0] > 0.5 * (kicks_end - kick_times[0]):
            log("warning: the slow mode is long against the run, so its share of each kick is extrapolated")

        # kick outp and outn in opposition, without the steady current
        # Half as many kicks and a run that ends after the tail keep its cost near half the
        # kicked run's, because only c0 by kick type is wanted from it.
        c0_differential = c0_common = math.nan
        if checks:
            opposed_times = kick_moments(reference, period, first, DIFFERENTIAL_KICKS)
            opposed_time, opposed_p, opposed_n = self.transient("kicked_differential", kick_run_end(DIFFERENTIAL_KICKS),
                                                                pulse_train(opposed_times, width, peak), opposed=True)
            opposed_edges = isf.edges_of(opposed_time, opposed_p, opposed_n, START)
            opposed, _, opposed_response = isf.extract_isf(opposed_edges, reference, opposed_times, charge, q_max, SETTLE,
                                                           SLOW_MODES)
            differential_series = isf.fourier(opposed)
            c0_differential = differential_series.c0
            c0_common, misfit = kick_split(series, differential_series)
            log(f"c0 by kick type: {series.c0:.3f} into outp alone, {differential_series.c0:.3f} differential, "
                f"{c0_common:.3f} common-mode (from the other two by superposition)")
            log(f"differential kicks: fit misses by {opposed_response.residual * 1e15:.2f} fs rms; their ISF is "
                f"{100 * misfit:.1f} % rms off Gamma_p(x) - Gamma_p(x + pi), the mirror that the noise estimate assumes")

        # hold the tank at bias points over one cycle and gather the device noise
        bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
        cycle_start = reference[first - 2]
        moments = cycle_start + bias_phases / (2 * math.pi) * period
        bias = list(zip(np.interp(moments, time, outp), np.interp(moments, time, outn)))
        blocks = self.noise(bias)

        # leave out the loop filter's devices
        # The phase-domain model counts the filter resistors as its own source, so keeping them
        # here would count them twice. The estimate with them is logged for comparison.
        kept = without_filter(blocks)
        with_filter = noise_estimate(series, bias_phases, blocks, q_max)[1]
        carrier_band, estimate, flicker_shares, offset_shares = noise_estimate(series, bias_phases, kept, q_max)
        log(f"loop filter ({FILTER}) left out of the estimate: {estimate.total_dbc:.2f} dBc/Hz without its devices, "
            f"{with_filter.total_dbc:.2f} with them")

        # rank the flicker sources by their share of the 1/f^3 part
        total = sum(share for share, _ in flicker_shares)
        for share, name in sorted(flicker_shares, reverse=True)[:4]:
            log(f"flicker source {name}: {100 * share / total:.0f} % of the 1/f^3 part")

        # rank the thermal noise at the offset that reaches the phase through c0
        log(f"white part {carrier_band.white_dbc:.2f} dBc/Hz from the carrier band, {estimate.white_dbc:.2f} with the "
            f"thermal noise at the offset; 1/f^3 corner {carrier_band.corner / 1e3:.0f} kHz against the first")
        excess = sum(share for share, _ in offset_shares)
        for share, name in sorted(offset_shares, reverse=True)[:4]:
            if share > 0:
                log(f"offset source {name}: {100 * share / excess:.0f} % of the thermal part at the offset")

        return Measurement(self.frequency, amplitude, node_capacitance, series.rms, series.c0, fast_series.c0, c0_dc,
                           c0_differential, c0_common, response.taus[0], estimate, dbc(excess, q_max, OFFSET))

    def run(self, checks=False):
        found = self.measure(checks)
        estimate = found.phase_noise

        # print the figures, all estimated
        print(f"freq_ghz = {found.frequency / 1e9:.4f}")
        print(f"amp_diff_mv = {found.amplitude * 1e3:.1f}")
        print(f"c_node_ff = {found.node_capacitance * 1e15:.1f}")
        print(f"gamma_rms = {found.gamma_rms:.4f}")
        print(f"c0 = {found.c0:.4f}")
        print(f"c0_fast = {found.c0_fast:.4f}")
        if checks:
            print(f"c0_dc = {found.c0_dc:.4f}")
            print(f"c0_differential = {found.c0_differential:.4f}")
            print(f"c0_common = {found.c0_common:.4f}")
        print(f"slow_tau_ns = {found.slow_tau * 1e9:.2f}")
        print(f"abs_c0 = {abs(found.c0):.4f}")
        print(f"pn_white_1mhz_dbc = {estimate.white_dbc:.2f}")
        if math.isfinite(found.baseband_dbc):
            print(f"pn_offset_thermal_1mhz_dbc = {found.baseband_dbc:.2f}")
        print(f"pn_flicker_1mhz_dbc = {estimate.flicker_dbc:.2f}")
        print(f"pn_1mhz_dbc = {estimate.total_dbc:.2f}")
        print(f"fcorner_khz = {estimate.corner / 1e3:.2f}")
        log(f"figures are estimates for {self.netlist}: ISF from charge kicks, device noise from .noise at the bias "
            f"points without the loop filter's devices")
        log(f"{self.cpu:.0f} s of CPU in ngspice")

    @staticmethod
    def delays(edges, reference, kick_times, period):
        """Delay of the kicked run against the reference just before each kick."""
        count = min(edges.size, reference.size)
        delay, at = edges[:count] - reference[:count], reference[:count]
        found = []
        for kick in kick_times:
            before = delay[(at > kick - 2.5 * period) & (at < kick - 0.5 * period)]
            if before.size == 0:
                raise WaveformError(f"no crossings before the kick at {kick:.4g} s")
            found.append(before.mean())
        return np.array(found)

    @staticmethod
    def node_capacitance(time, differential, reference_time, reference, ends, delays, charge):
        """Charge over the differential step that a kick leaves, C_node = dq / dv_d.

        The reference is shifted by the delay that earlier kicks left, so only this kick's
        step remains. An ideal tank gives 2 C_d, the capacitance of the half circuit.
        """
        steps = np.interp(ends, time, differential) - np.interp(ends - delays, reference_time, reference)
        step = float(np.median(steps))
        if not step > 0:
            raise WaveformError(f"the kicks left a differential step of {step:.3g} V")
        return charge / step

    @staticmethod
    def sources(blocks, count):
        """White densities at each bias point and the signed flicker amplitude of each device."""
        def total(output, band):
            return np.array([blocks[(index, output, band)]["onoise_spectrum"] ** 2 for index in range(count)])

        pp, nn, dd = total("p", "white"), total("n", "white"), total("d", "white")
        white = (pp, nn, (pp + nn - dd) / 2)

        # sign each device's amplitude into n by its cross density with p
        devices = isf.device_totals(blocks[(0, "p", "flicker")])
        flicker, names = [], []
        for device in devices:
            parts = {output: np.array([isf.flicker_part(blocks[(index, output, "flicker")], device) for index in range(count)])
                     for output in "pnd"}
            if not np.any(parts["p"]) and not np.any(parts["n"]):
                continue
            sign = np.sign(parts["p"] ** 2 + parts["n"] ** 2 - parts["d"] ** 2)
            if parts["p"].sum() >= parts["n"].sum():
                flicker.append((parts["p"], sign * parts["n"]))
            else:
                flicker.append((sign * parts["p"], parts["n"]))
            names.append(device.removeprefix("onoise_"))
        if not flicker:
            raise ValueError("no device reported flicker noise")
        return white, flicker, names


def kick_run_end(count):
    """End of a run that holds `count` kicks SPACING cycles apart and the tail after them."""
    return START + (count * SPACING + 30) / F_NOMINAL * 1.2 + TAIL


def kick_moments(reference, period, first, count):
    """Kick times from reference edge `first` on, SPACING cycles apart, stepping over one cycle."""
    return np.array([reference[first + SPACING * k] + period * (k + 0.25) / count for k in range(count)])


def pulse_train(times, width, peak):
    """PWL points of triangular current pulses of the given width and peak, one centred on each time."""
    points = [(0.0, 0.0)]
    for moment in times:
        points += [(moment - width / 2, 0.0), (moment, peak), (moment + width / 2, 0.0)]
    return points


def in_filter(name):
    """Whether a noise entry belongs to a device inside the loop filter instance."""
    return FILTER in name.removeprefix("onoise_").split(".")[1:]


def without_filter(blocks):
    """The noise blocks without the loop filter's entries, each total reduced by their power."""
    kept = {}
    for key, block in blocks.items():
        if "onoise_spectrum" not in block:
            raise ValueError(f"noise block {key} has no total")
        total = block["onoise_spectrum"] ** 2
        removed = sum(block[name] ** 2 for name in isf.device_totals(block) if in_filter(name))
        if removed > total * (1 + 1e-6):
            raise ValueError(f"the loop filter's devices exceed the total of noise block {key}")
        kept[key] = {name: value for name, value in block.items() if not in_filter(name)}
        kept[key]["onoise_spectrum"] = math.sqrt(max(total - removed, 0.0))
    return kept


def noise_estimate(series, bias_phases, blocks, q_max):
    """Carrier-band estimate, the estimate with the thermal noise at the offset, and the shares by source.

    Flicker shares are (share, device) of the 1/f^3 part and offset shares (share, part) of the
    thermal density that c0 adds at the offset.
    """
    count = len(bias_phases)
    white, flicker, names = Bench.sources(blocks, count)
    carrier_band = isf.cyclostationary(series, bias_phases, white, flicker, q_max, OFFSET)

    # weigh each flicker source by the mean of its effective ISF
    gamma_p, gamma_n = series(bias_phases), series(bias_phases + math.pi)
    flicker_shares = [(float(np.mean(gamma_p * into_p + gamma_n * into_n)) ** 2, name)
                      for (into_p, into_n), name in zip(flicker, names)]

    # add the thermal noise at the offset that reaches the phase through c0
    parts = baseband_parts(blocks, count)
    excess = baseband_excess(series, bias_phases, [part for _, part in parts])
    estimate = with_baseband(carrier_band, sum(excess), q_max)
    return carrier_band, estimate, flicker_shares, [(share, name) for share, (name, _) in zip(excess, parts)]


def kick_split(single, differential, points=64):
    """c0 for common-mode kicks and the differential ISF's rms misfit to the mirror of the single-node one.

    A kick into p alone is half a common-mode kick (the same charge into both nodes) and half a
    differential one, so c0_common = 2 c0 - c0_differential. A symmetric core gives a
    differential ISF of Gamma_p(x) - Gamma_p(x + pi), and the misfit is the rms difference
    from it as a share of the differential ISF's rms, over the harmonics that both series hold.
    """
    x = 2 * math.pi * np.arange(points) / points
    harmonics = min(single.c.size, differential.c.size)
    single = isf.Fourier(single.c[:harmonics], single.theta[:harmonics], single.rms)
    measured = isf.Fourier(differential.c[:harmonics], differential.theta[:harmonics], differential.rms)(x)
    mirror = single(x) - single(x + math.pi)
    if not np.all(np.isfinite(measured)) or not np.all(np.isfinite(mirror)):
        raise ValueError("an ISF series is not finite")
    scale = math.sqrt(float(np.mean(measured ** 2)))
    if not scale > 0:
        raise ValueError("the differential kicks left no phase response")
    misfit = math.sqrt(float(np.mean((measured - mirror) ** 2))) / scale
    return 2 * single.c0 - differential.c0, misfit


def signed_amplitudes(blocks, count, band, name):
    """Amplitude of one noise part into p and into n at every bias point, n signed by its cross density with p."""
    try:
        parts = {output: np.array([blocks[(index, output, band)][name] for index in range(count)]) for output in "pnd"}
    except KeyError as missing:
        raise ValueError(f"noise part {name} is missing from a {band} block ({missing})") from None
    if not all(np.all(np.isfinite(values)) and np.all(values >= 0) for values in parts.values()):
        raise ValueError(f"noise part {name} is not a finite amplitude")
    sign = np.sign(parts["p"] ** 2 + parts["n"] ** 2 - parts["d"] ** 2)
    return parts["p"], sign * parts["n"]


def baseband_parts(blocks, count):
    """Every thermal or shot part of every device, at the offset and at the carrier.

    Each entry is (name, (into_p, into_n, into_p at the carrier, into_n at the carrier)).
    A device that ngspice prints without parts counts as one part.
    """
    found = []
    for device in isf.device_totals(blocks[(0, "p", "flicker")]):
        names = [name for name in blocks[(0, "p", "flicker")] if name.startswith(device + "_")] or [device]
        for name in names:
            if re.search(r"_(flicker|1overf)$|1/f", name):
                continue
            offset = signed_amplitudes(blocks, count, "flicker", name)
            carrier = signed_amplitudes(blocks, count, "white", name)
            if np.any(offset[0]) or np.any(offset[1]):
                found.append((name.removeprefix("onoise_"), (*offset, *carrier)))
    if not found:
        raise ValueError("no device reported thermal noise at the offset")
    return found


def baseband_excess(series, bias_phases, parts):
    """Weighted density that each part adds through the ISF's mean beyond what the carrier band counted.

    The white part takes each source's density at the carrier, so its share through c0 is
    already counted at that density. A source filtered above the offset, such as the bias
    chain behind the tail filter, is much stronger at the offset, and only the difference is
    added. A part weaker at the offset than at the carrier is left as the carrier band has it.
    """
    x = np.asarray(bias_phases, dtype=float)
    gamma_p, gamma_n = series(x), series(x + math.pi)
    excess = []
    for into_p, into_n, carrier_p, carrier_n in parts:
        arrays = [np.asarray(values, dtype=float) for values in (into_p, into_n, carrier_p, carrier_n)]
        if any(values.shape != x.shape or not np.all(np.isfinite(values)) for values in arrays):
            raise ValueError("a noise part must be given at every bias point")
        at_offset = float(np.mean(gamma_p * arrays[0] + gamma_n * arrays[1])) ** 2
        at_carrier = float(np.mean(gamma_p * arrays[2] + gamma_n * arrays[3])) ** 2
        excess.append(max(at_offset - at_carrier, 0.0))
    return excess


def dbc(weighted, q_max, offset):
    """Phase noise of a density already weighted by the ISF, as isf.white_dbc takes it."""
    if not q_max > 0 or not offset > 0:
        raise ValueError("q_max and the offset must be positive")
    if not math.isfinite(weighted) or weighted < 0:
        raise ValueError(f"weighted noise density {weighted} is out of range")
    return 10 * math.log10(weighted / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)) if weighted > 0 else -math.inf


def with_baseband(estimate, weighted, q_max):
    """The estimate with a weighted density at the offset added to its white part."""
    white = 10 ** (estimate.white_dbc / 10) + 10 ** (dbc(weighted, q_max, estimate.offset) / 10)
    flicker = 10 ** (estimate.flicker_dbc / 10)
    return isf.PhaseNoise(estimate.offset, 10 * math.log10(white), estimate.flicker_dbc, 10 * math.log10(white + flicker),
                          estimate.offset * flicker / white)


# corners at which a pn row is judged: vco_pn_1mhz at slow, the 1/f^3 corner and c0 at typ
PN_CORNERS = ("typ", "slow")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if corner not in PN_CORNERS and os.environ.get("KAHTI_NOISE_CORNERS") != "all":
        # No row of this bench is judged here and a run costs about 8 CPU-minutes, so CI leaves it
        # out; make noise-corners runs it at every corner.
        log(f"not run at {corner}: no pn row is judged at this corner (rows at {', '.join(PN_CORNERS)}); "
            "make noise-corners runs it")
        return 0
    # The checks of c0 (a steady current after the kicks, and kicks in opposition) gate no row and
    # cost about 8 CPU-minutes a corner, so CI leaves them out; make pn-checks runs them.
    checks = os.environ.get("KAHTI_PN_CHECKS") == "1"
    if not checks:
        log("the checks of c0 by a steady current and by differential kicks are not run (make pn-checks runs them)")
    try:
        Bench().run(checks)
    except (WaveformError, ValueError) as error:
        raise SystemExit(f"pn: {error}")


if __name__ == "__main__":
    sys.exit(main())
