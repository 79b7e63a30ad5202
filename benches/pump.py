#!/usr/bin/env python3
"""Pump bench"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kahti import lockmeas, spice, spur
from kahti.tuning import TuningError, oscillation
from kahti.waves import WaveformError, crossings, read_wrdata

F_REF = 200e6
T_REF = 1 / F_REF
F_VCO = 6.4e9
EDGE = 50e-12
BAND = 3
MARGIN = 0.3
SWEEP_POINTS = 13
WORKERS = 2

# oscillator runs for K_vco
KVCO_SPLIT = 25e-3
KVCO_STEP = 1 / F_VCO / 50
KVCO_RUN = 6e-9
KVCO_SETTLED = 3.5e-9

# near-lock runs
CLOCK_START = 1e-9
EDGES_CYCLES = 2
ERROR_STEP = 10e-12
ERROR_LAGS = (-5e-12, -30e-12)
ERROR_SETTLE = 4
ERROR_CYCLES = 8
RIPPLE_STEP = 1 / F_VCO / 25
RIPPLE_CYCLES = 10
RIPPLE_WINDOW = 4

# equaliser loop gain
LOOP_START = 10e3
LOOP_STOP = 2e9
LOOP_POINTS = 40
TAILS = ("xeqntail", "xeqptail", "xdbntail", "xdbptail")

# pairings at the window ends
PAIRING = 600e-12
PAIRING_PERIODS = {"up": 2, "dn": 4}
PAIRING_BASE = 1
PAIRING_SPAN = 2
PAIRING_CYCLES = 6
PAIRING_TAIL = 1e-9
PAIRING_STEP = 5e-12

# detector slope near lock
SLOPE_LAGS = tuple(lag * 1e-12 for lag in (-120, -100, *range(-80, 81, 10), 100, 120))
SLOPE_PERIODS = 2
SLOPE_SPLIT = 10
SLOPE_HALF_SPAN = 10e-12
SLOPE_OFFSETS = (30e-12, 50e-12)
SLOPE_STEP = 10e-12

TSPC_FLOPS = ("xfb2", "xfb3", "xmon1", "xmon2", "xlog")
CELLS = ("bias", "pfd", "cp", "lpf", "tspc_div2", "vco_core", "cml_div2", "outbuf", "sg13g2_inv_2", "sg13g2_dfrbp_1")
RECEIVER = "sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u"


def log(message):
    print(f"pump: {message}", flush=True)


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}", flush=True)


class Bench:
    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = spice.environment("pump")
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        text = spice.netlist_text(self.netlist)
        cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
        missing = [cell for cell in CELLS if cell not in cells]
        if missing:
            raise SystemExit(f"pump: the netlist lacks {', '.join(missing)}")

        # check the nodes that the near-lock runs preset
        for cell, node in (("lpf", "nz"), ("cp", "outf")):
            body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)[0]
            if not re.search(rf"(?m)^x\S*\s.*\b{node}\b", body):
                raise SystemExit(f"pump: {cell} has no node {node} to preset")
        self.points = {"lo": MARGIN, "mid": 0.5 * self.vdd, "hi": self.vdd - MARGIN}
        self.costs = []

    def ngspice(self, name, body, control):
        """Run deck NAME on one thread and return its CPU seconds."""
        log(f"{name}: running")
        try:
            _, cpu = spice.run(self.folder, name, "KAHTI pump bench", (self.header, self.netlist),
                               [".option method=trap", *body], ["set wr_singlescale", *control])
        except spice.SpiceError as error:
            raise SystemExit(f"pump: {error}")
        self.costs.append(cpu)
        log(f"{name}: done, {cpu:.0f} s of CPU")
        return cpu

    def parallel(self, jobs):
        """Run (name, body, control) jobs two at a time in the order of the list; stop at the first failure."""
        pool = ThreadPoolExecutor(max_workers=WORKERS)
        futures = [pool.submit(self.ngspice, *job) for job in jobs]
        try:
            for future in futures:
                future.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)

    def supplies(self):
        vdd = self.vdd
        return [
            f"vdd vdd 0 {vdd}",
            "* zero-volt probes that split off the supply of each measured block",
            "vddbias vdd vddbias 0",
            "vddpfd vdd vddpfd 0",
            "vddcp vdd vddcp 0",
            f"ven en_src 0 {vdd}",
            "ren en_src en 200",
        ]

    def bias(self, name="", used=(), supply="vdd"):
        """One bias block; outputs not in `used` feed a diode, as each block's input is."""
        pins = ["i_cp", "i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf"]
        nets = {pin: f"{pin}{name}" for pin in pins}
        lines = [f"xbias{name} en {' '.join(nets.values())} v_mid{name} {supply} 0 bias"]
        lines += [f"xrx_{pin}{name} {net} {net} 0 0 {RECEIVER}" for pin, net in nets.items() if pin not in used]
        lines.append(f"xcw_v_mid{name} v_mid{name} 0 cparasitic c=10f")
        return lines

    def oscillator(self):
        """Core in band 3 with its coil and the loads it drives in the top level, tuned by net vtune."""
        bits = [(BAND >> bit) & 1 for bit in range(3)]
        return [
            *[f"vband{bit} band{bit}_src 0 {self.vdd * value}\nrband{bit} band{bit}_src band{bit} 200" for bit, value in enumerate(bits)],
            "xvco vco_p vco_n vtune i_vco band0 band1 band2 hold vdd 0 vco_core",
            "xcoil vco_p vco_n coil_ct vdd 0 coil",
            "xdiv1 vco_p vco_n div1_p div1_n i_cml1 vdd 0 cml_div2",
            "* second divider input and wire",
            "xcdiv_p div1_p 0 cap_cmim w=4u l=4u",
            "xcdiv_n div1_n 0 cap_cmim w=4u l=4u",
            "xcw_div1_p div1_p 0 cparasitic c=5f",
            "xcw_div1_n div1_n 0 cparasitic c=5f",
            "xbuf vco_p vco_n ser_p ser_n i_buf vdd 0 outbuf",
            "* serializer input: gate and wire on each side",
            "xload_gate_p ser_p 0 cap_cmim w=7.3u l=7.3u",
            "xload_gate_n ser_n 0 cap_cmim w=7.3u l=7.3u",
            "xload_wire_p ser_p 0 cparasitic c=40f",
            "xload_wire_n ser_n 0 cparasitic c=40f",
            "* start-up kick of 6 fC",
            "ikick 0 vco_p pulse(0 200u 20p 10p 10p 20p 1)",
        ]

    def clocks(self, shifts):
        """Reference path and the last two feedback stages as in the top level, into the PFD.

        The reference edge of period k moves by shifts[k]; the feedback clock is fixed.
        """
        vdd = self.vdd
        points = [(0.0, vdd)]
        for index, shift in enumerate(shifts):
            fall = CLOCK_START + index * T_REF + shift
            points += [(fall, vdd), (fall + EDGE, 0.0), (fall + T_REF / 2, 0.0), (fall + T_REF / 2 + EDGE, vdd)]
        clock = T_REF / 4
        return [
            "* reference from 50 ohm with 50 ps edges into the top level's input inverter",
            "vref ref_src 0 pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")",
            "rref ref_src ref_in 50",
            "xref ref_pfd ref_in vdd 0 sg13g2_inv_2",
            "xlog ref_pfd clk_log clk_logb vdd 0 tspc_div2",
            "xlog_load q_log qb_log clk_log vdd vdd vdd 0 sg13g2_dfrbp_1",
            "xcw_ref_pfd ref_pfd 0 cparasitic c=10f",
            "xcw_clk_log clk_log 0 cparasitic c=15f",
            "* last two feedback stages from an 800 MHz clock, the monitor divider on fbb",
            f"vclk clk_src 0 pulse({vdd} 0 {CLOCK_START - clock / 2:.6e} {EDGE:.3e} {EDGE:.3e} {clock / 2 - EDGE:.6e} {clock:.6e})",
            "rclk clk_src clk_in 50",
            "xclk fb_d1 clk_in vdd 0 sg13g2_inv_2",
            "xfb2 fb_d1 fb_d2 fb_d2b vdd 0 tspc_div2",
            "xfb3 fb_d2 fb fbb vdd 0 tspc_div2",
            "xmon1 fbb mon_d1 mon_d1b vdd 0 tspc_div2",
            "xmon2 mon_d1 clk_mon clk_monb vdd 0 tspc_div2",
            "xmon_load q_mon qb_mon clk_mon vdd vdd vdd 0 sg13g2_dfrbp_1",
            "xcw_fb fb 0 cparasitic c=10f",
            "xcw_clk_mon clk_mon 0 cparasitic c=15f",
            "xpfd ref_pfd fb up upb dn dnb vddpfd 0 pfd",
            *[f"xcw_{net} {net} 0 cparasitic c=4f" for net in ("up", "upb", "dn", "dnb")],
            "* Both PFD flops start clear. A TSPC flop has no DC state, so each starts from a set node.",
            ".ic v(xpfd.xffup.net5)=0 v(xpfd.xffdn.net5)=0",
            ".ic " + " ".join(f"v({flop}.nc)=0" for flop in TSPC_FLOPS),
        ]

    def loop_parts(self, voltage, oscillator):
        """Bias, pump and filter around the PFD, started at `voltage` on the filter."""
        vdd = self.vdd
        used = ("i_cp", "i_vco", "i_cml1", "i_buf") if oscillator else ("i_cp",)
        return [
            *self.bias("", used, "vddbias"),
            f"vcp_en cp_en_src 0 {vdd}",
            "rcp_en cp_en_src cp_en 200",
            "vhold hold_src 0 0",
            "rhold hold_src hold 200",
            "xcp up upb dn dnb cp_out i_cp cp_en vddcp 0 cp",
            "* zero-volt probe of the pump current",
            "vprobe cp_out lpf_in 0",
            "xlpf lpf_in vtune hold v_mid vdd 0 lpf",
            "xcw_cp_out cp_out 0 cparasitic c=6f",
            "xcw_vtune vtune 0 cparasitic c=8f",
            f".ic v(vtune)={voltage:.5f} v(lpf_in)={voltage:.5f} v(cp_out)={voltage:.5f} v(xlpf.nz)={voltage:.5f} v(xcp.outf)={voltage:.5f}",
        ]

    def static(self):
        """UP and DN over the tuning window, each pump fed by its own bias block."""
        vdd = self.vdd
        body = [
            f"vdd vdd 0 {vdd}",
            f"ven en_src 0 {vdd}",
            "ren en_src en 200",
            f"vcp_en cp_en 0 {vdd}",
            *self.bias("_up", ("i_cp",)),
            *self.bias("_dn", ("i_cp",)),
            "* one pump held with UP on, one with DN on, both outputs on the swept source",
            "xcp_up vdd 0 0 vdd out_up i_cp_up cp_en vdd 0 cp",
            "xcp_dn 0 vdd vdd 0 out_dn i_cp_dn cp_en vdd 0 cp",
            "vprobe_up out_up out 0",
            "vprobe_dn out out_dn 0",
            f"vout out 0 {self.points['mid']}",
        ]
        low, high = self.points["lo"], self.points["hi"]
        step = (high - low) / (SWEEP_POINTS - 1)
        self.ngspice("static", body, [
            f"dc vout {low:.6f} {high + 0.1 * step:.6f} {step:.6f}",
            f"wrdata {self.folder / 'static.txt'} i(vprobe_up) i(vprobe_dn)",
        ])
        return spur.read_static(self.folder / "static.txt")

    def skew(self):
        """fb lag behind ref at the PFD pins with the reference unshifted."""
        body = [*self.supplies(), *self.clocks([0.0] * (EDGES_CYCLES + 1))]
        stop = CLOCK_START + EDGES_CYCLES * T_REF
        self.ngspice("edges", body, [
            "save v(ref_pfd) v(fb)",
            f"tran 1p {stop:.6e} 0 {ERROR_STEP:.4e}",
            f"wrdata {self.folder / 'edges.txt'} v(ref_pfd) v(fb)",
        ])
        waves = read_wrdata(self.folder / "edges.txt", ["ref", "fb"])
        time, ref = waves["ref"]
        lag, _ = spur.edge_charge(time, ref, waves["fb"][1], None, self.vdd, EDGES_CYCLES - 1, 1)
        return lag

    def error_job(self, skew):
        """Pump and filter at mid-window without the oscillator, fb placed at two lags in turns of two periods."""
        shifts = [skew - lag_of(index) for index in range(ERROR_CYCLES + 1)]
        stop = CLOCK_START + ERROR_CYCLES * T_REF + 1e-9
        body = [*self.supplies(), *self.clocks(shifts), *self.loop_parts(self.points["mid"], False)]
        vectors = ["v(ref_pfd)", "v(fb)", "i(vprobe)"]
        return "error", body, [
            "save " + " ".join(vectors),
            f"tran 1p {stop:.6e} 0 {ERROR_STEP:.4e}",
            f"wrdata {self.folder / 'error.txt'} " + " ".join(vectors),
        ]

    def ripple_job(self, end, skew):
        """PFD, pump and filter with edges aligned at the PFD pins, loaded by the running oscillator."""
        name = f"ripple_{end}"
        stop = CLOCK_START + RIPPLE_CYCLES * T_REF
        body = [*self.supplies(), *self.clocks([skew] * (RIPPLE_CYCLES + 1)), *self.loop_parts(self.points[end], True), *self.oscillator()]
        vectors = ["v(vtune)", "i(vprobe)", "v(up)", "v(dn)", "v(ref_pfd)", "v(fb)", "i(vddbias)", "i(vddpfd)", "i(vddcp)"]
        return name, body, [
            "save " + " ".join(vectors),
            f"tran 1p {stop:.6e} 0 {RIPPLE_STEP:.4e}",
            f"wrdata {self.folder / name}.txt " + " ".join(vectors),
        ]

    def kvco_jobs(self):
        """Short oscillator runs on each side of every tuning voltage, vtune set through the filter."""
        jobs = []
        for end, voltage in self.points.items():
            for side, sign in (("minus", -1), ("plus", 1)):
                name = f"kvco_{end}_{side}"
                body = [
                    f"vdd vdd 0 {self.vdd}",
                    f"ven en_src 0 {self.vdd}",
                    "ren en_src en 200",
                    *self.bias("", ("i_vco", "i_cml1", "i_buf")),
                    "vhold hold_src 0 0",
                    "rhold hold_src hold 200",
                    "* set the filter's input, so vtune sees the filter's own impedance",
                    f"vset set 0 {voltage + sign * KVCO_SPLIT:.6f}",
                    "xlpf set vtune hold v_mid vdd 0 lpf",
                    "xcw_vtune vtune 0 cparasitic c=8f",
                    *self.oscillator(),
                ]
                jobs.append((name, body, [
                    "save v(vco_p) v(vco_n)",
                    f"tran {KVCO_STEP:.4e} {KVCO_RUN:.4e} 0 {KVCO_STEP:.4e}",
                    f"wrdata {self.folder / name}.txt v(vco_p) v(vco_n)",
                ]))
        return jobs

    def kvco(self):
        """K_vco and the mean frequency at each tuning voltage, from its two runs."""
        result = {}
        for end, voltage in self.points.items():
            frequencies = []
            for side in ("minus", "plus"):
                waves = read_wrdata(self.folder / f"kvco_{end}_{side}.txt", ["p", "n"])
                time, plus = waves["p"]
                frequencies.append(oscillation(time, plus, waves["n"][1], KVCO_SETTLED)[0])
            result[end] = (spur.slope(*frequencies, 2 * KVCO_SPLIT), 0.5 * sum(frequencies))
            log(f"K_vco at {voltage:.3f} V: {result[end][0] / 1e6:.1f} MHz/V near {result[end][1] / 1e9:.4f} GHz")
        return result


def lag_of(index):
    """Placed fb lag of period `index` of the error run."""
    return ERROR_LAGS[(index // 2) % 2]


def static_error(bench):
    """Static phase error and detector gain from the two placements of the error run."""
    waves = read_wrdata(bench.folder / "error.txt", ["ref", "fb", "iprobe"])
    time, ref = waves["ref"]
    placed = {lag: [] for lag in ERROR_LAGS}
    for index in range(ERROR_SETTLE, ERROR_CYCLES):
        placed[lag_of(index)].append(spur.edge_charge(time, ref, waves["fb"][1], waves["iprobe"][1], bench.vdd, index, 1))
    means = [tuple(float(np.mean(column)) for column in zip(*placed[lag])) for lag in ERROR_LAGS]
    for lag, charge in means:
        log(f"fb {lag * 1e12:+.1f} ps from ref: {charge * 1e15:+.3f} fC a period")
    error, gain = spur.zero_charge_lag(*means)
    log(f"net charge is zero with fb {error * 1e12:+.1f} ps from ref, detector gain {gain * 1e6:.0f} uA")
    return error, gain


def probe_cell(text):
    """Pump subcircuit renamed cp_probe, with the replica source's gate on a port of its own.

    The equaliser's loop is opened between vp and that gate, where the bench puts its injection.
    """
    body = re.search(r"(?ims)^\.subckt\s+cp\b.*?^\.ends\b[^\n]*", text)[0]
    lines = body.splitlines()
    lines[0] = re.sub(r"(?i)^\.subckt\s+cp\b", ".subckt cp_probe", lines[0]) + " vp vp_replica"
    opened = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == "xmprep" and fields[2].lower() == "vp":
            fields[2] = "vp_replica"
            lines[index] = " ".join(fields)
            opened += 1
    if opened != 1:
        raise SystemExit("pump: the replica source xmprep with its gate on vp is not in cp")
    return lines


def tail_devices():
    """Operating-point vectors of the equaliser's and dump buffer's tails."""
    names = []
    for device in TAILS:
        kind = "nmos" if "ntail" in device else "pmos"
        names += [f"@n.xcp.{device}.nsg13_lv_{kind}[{parameter}]" for parameter in ("vds", "vdss", "ids")]
    return names


def equaliser_job(bench, end):
    """The pump with its output held at one window end and the PFD idle, its equaliser loop opened at vp.

    Tian's method takes a voltage injection and then a current injection at the same break.
    """
    vdd = bench.vdd
    name = f"equaliser_{end}"
    text = spice.netlist_text(bench.netlist)
    body = [
        *bench.supplies(),
        *bench.bias("", ("i_cp",), "vddbias"),
        f"vcp_en cp_en_src 0 {vdd}",
        "rcp_en cp_en_src cp_en 200",
        "* both PFD inputs held low through the input inverters, the flops clear as in lock",
        f"vref ref_src 0 {vdd}",
        "rref ref_src ref_in 50",
        "xref ref_pfd ref_in vdd 0 sg13g2_inv_2",
        f"vfb fb_src 0 {vdd}",
        "rfb fb_src fb_in 50",
        "xfb fb fb_in vdd 0 sg13g2_inv_2",
        "xpfd ref_pfd fb up upb dn dnb vddpfd 0 pfd",
        *[f"xcw_{net} {net} 0 cparasitic c=4f" for net in ("up", "upb", "dn", "dnb")],
        ".nodeset v(xpfd.xffup.net5)=0 v(xpfd.xffdn.net5)=0",
        *probe_cell(text),
        "xcp up upb dn dnb cp_out i_cp cp_en vddcp 0 vp_return vp_replica cp_probe",
        f"vout cp_out 0 {bench.points[end]:.5f}",
        "vinj vp_replica vp_return dc 0 ac 1",
        "iinj 0 vp_return dc 0 ac 0",
    ]
    ac = f"ac dec {LOOP_POINTS} {LOOP_START:.3e} {LOOP_STOP:.3e}"
    return name, body, [
        "op",
        "print v(up) v(upb) v(dn) v(dnb) " + " ".join(tail_devices()),
        ac,
        f"wrdata {bench.folder / name}_voltage.txt v(vp_return) v(vp_replica)",
        "alter @vinj[acmag]=0",
        "alter @iinj[acmag]=1",
        ac,
        f"wrdata {bench.folder / name}_current.txt i(vinj)",
    ]


def read_complex(path, count):
    """Frequency and `count` complex vectors of an .ac wrdata file with one frequency column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * count or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: {data.shape[1]} columns for {count} complex vectors")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def loop_margin(path_voltage, path_current):
    """Crossover and phase margin from Tian's two injections (Middlebrook's combination of Tv and Ti)."""
    frequency, (returned, forward) = read_complex(path_voltage, 2)
    _, (probe,) = read_complex(path_current, 1)
    voltage_ratio = -returned / forward
    into_load = -probe
    current_ratio = (1 - into_load) / into_load
    gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not gain[0].real > 1:
        raise ValueError(f"equaliser loop gain at {frequency[0]:.0f} Hz is {gain[0].real:.2f}, not a negative-feedback loop")
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0:
        raise ValueError("equaliser loop gain never falls below one")
    index = below[0]
    span = np.log(np.abs(gain[index - 1])) - np.log(np.abs(gain[index]))
    share = np.log(np.abs(gain[index - 1])) / span
    crossover = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    phase = np.unwrap(np.angle(gain))
    angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return crossover, 180 + np.degrees(angle), abs(gain[0])


def operating_points(bench, end):
    """Tail operating points and the PFD's idle outputs from the op of an equaliser run."""
    text = (bench.folder / f"equaliser_{end}.log").read_text(errors="replace")
    values = {}
    for key, number in re.findall(r"(?m)^(\S+)\s+=\s+(\S+)\s*$", text):
        values[key.lower()] = float(number)
    for net, level in (("up", 0), ("upb", bench.vdd), ("dn", 0), ("dnb", bench.vdd)):
        value = values.get(f"v({net})")
        if value is None or abs(value - level) > 0.1 * bench.vdd:
            raise ValueError(f"PFD output {net} is {value} V in the equaliser's operating point, not idle")
    for device in TAILS:
        kind = "nmos" if "ntail" in device else "pmos"
        read = [values.get(f"@n.xcp.{device}.nsg13_lv_{kind}[{parameter}]") for parameter in ("vds", "vdss", "ids")]
        if None in read:
            raise ValueError(f"no operating point for {device} in equaliser_{end}.log")
        vds, vdsat, current = (abs(value) for value in read)
        state = "saturated" if vds > vdsat else "triode"
        log(f"{device} at the {end} end: Vds {vds * 1e3:.0f} mV against Vdsat {vdsat * 1e3:.0f} mV, {current * 1e6:.1f} uA, {state}")


def equaliser_figures(bench):
    """Equaliser phase margin at both window ends, the worst printed as the figure."""
    margins = {}
    for end in ("lo", "hi"):
        operating_points(bench, end)
        crossover, margins[end], dc = loop_margin(bench.folder / f"equaliser_{end}_voltage.txt",
                                                  bench.folder / f"equaliser_{end}_current.txt")
        log(f"equaliser at {bench.points[end]:.2f} V: loop gain {20 * np.log10(dc):.1f} dB at {LOOP_START / 1e3:.0f} kHz")
        figure(f"eq_crossover_{end}_mhz", crossover / 1e6)
        figure(f"eq_margin_{end}_deg", margins[end], 1)
    figure("eq_margin_deg", min(margins.values()), 1)


def pairing_job(bench, end, skew):
    """PFD, pump and filter at one window end, with an UP-led and a DN-led 600 ps pairing."""
    name = f"pairing_{end}"
    lags = [0.0] * (PAIRING_CYCLES + 1)
    lags[PAIRING_PERIODS["up"]] = PAIRING
    lags[PAIRING_PERIODS["dn"]] = -PAIRING
    shifts = [skew - lag for lag in lags]
    stop = CLOCK_START + PAIRING_CYCLES * T_REF + PAIRING_TAIL
    body = [*bench.supplies(), *bench.clocks(shifts), *bench.loop_parts(bench.points[end], False)]
    vectors = ["v(ref_pfd)", "v(fb)", "i(vprobe)", "v(xcp.dump)"]
    return name, body, [
        "save " + " ".join(vectors),
        f"tran 1p {stop:.6e} 0 {PAIRING_STEP:.4e}",
        f"wrdata {bench.folder / name}.txt " + " ".join(vectors),
    ]


def pairing_figures(bench, currents):
    """Dump node excursion and delivered charge of each pairing against the DC current."""
    excursions, shares = {}, {}
    for end in ("lo", "hi"):
        waves = read_wrdata(bench.folder / f"pairing_{end}.txt", ["ref", "fb", "iprobe", "dump"])
        time, ref = waves["ref"]
        fb, current, dump = waves["fb"][1], waves["iprobe"][1], waves["dump"][1]
        base_lag, base_charge = spur.edge_charge(time, ref, fb, current, bench.vdd, PAIRING_BASE, 1)
        for sign, period in PAIRING_PERIODS.items():
            lag, _ = spur.edge_charge(time, ref, fb, current, bench.vdd, period, 1)
            _, charge = spur.edge_charge(time, ref, fb, current, bench.vdd, period, PAIRING_SPAN)
            length = abs(lag - base_lag)
            direct = currents[f"{sign}_{end}"] * length
            delivered = abs(charge - base_charge) * PAIRING_SPAN

            # take the excursion from the first edge of the pair to the next period's lead
            edge = crossings(time, ref, 0.5 * bench.vdd, "rise")[period] + min(lag, 0.0)
            before = (time >= edge - 1e-9) & (time < edge - 0.1e-9)
            during = (time >= edge) & (time < edge + T_REF - 1e-9)
            if not before.any() or not during.any():
                raise WaveformError(f"pairing_{end}: no samples around the {sign}-led pairing")
            level = float(np.mean(dump[before]))
            excursion = float(np.max(np.abs(dump[during] - level)))
            key = f"{end}_{sign}"
            excursions[key], shares[key] = excursion, 100 * delivered / direct
            log(f"{sign}-led pairing at the {end} end: {length * 1e12:.0f} ps, {delivered * 1e15:.1f} fC against "
                f"{direct * 1e15:.1f} fC from the DC current, dump node from {level * 1e3:.0f} mV moves {excursion * 1e3:.1f} mV")
            figure(f"dump_excursion_{key}_mv", excursion * 1e3, 1)
            figure(f"pairing_share_{key}_pct", shares[key], 1)
    figure("dump_excursion_mv", max(excursions.values()) * 1e3, 1)
    figure("pairing_share_pct", min(shares.values()), 1)
def slope_jobs(bench, skew):
    """PFD, pump and filter at mid-window without the oscillator, fb stepped through SLOPE_LAGS.

    Each lag is held for SLOPE_PERIODS periods, of which the first is left out. The sweep is
    split into two decks that run side by side.
    """
    jobs = []
    halves = (SLOPE_LAGS[:SLOPE_SPLIT], SLOPE_LAGS[SLOPE_SPLIT:])
    for part, lags in enumerate(halves):
        name = f"slope_{part}"
        placed = [lag for lag in lags for _ in range(SLOPE_PERIODS)]
        shifts = [skew - lag for lag in placed] + [skew - placed[-1]]
        stop = CLOCK_START + len(placed) * T_REF + 1e-9
        body = [*bench.supplies(), *bench.clocks(shifts), *bench.loop_parts(bench.points["mid"], False)]
        vectors = ["v(ref_pfd)", "v(fb)", "i(vprobe)"]
        jobs.append((name, body, [
            "save " + " ".join(vectors),
            f"tran 1p {stop:.6e} 0 {ERROR_STEP:.4e}",
            f"wrdata {bench.folder / name}.txt " + " ".join(vectors),
        ]))
    return jobs


def slope_figures(bench):
    """Slope of charge against fb lag at and around the lock point, from the slope decks."""
    lags, charges = [], []
    halves = (SLOPE_LAGS[:SLOPE_SPLIT], SLOPE_LAGS[SLOPE_SPLIT:])
    for part, placed in enumerate(halves):
        waves = read_wrdata(bench.folder / f"slope_{part}.txt", ["ref", "fb", "iprobe"])
        time, ref = waves["ref"]

        # leave out the first period of every placement
        for index in range(len(placed)):
            first = index * SLOPE_PERIODS + 1
            lag, charge = spur.edge_charge(time, ref, waves["fb"][1], waves["iprobe"][1], bench.vdd, first, SLOPE_PERIODS - 1)
            log(f"slope: fb {lag * 1e12:+.1f} ps from ref gives {charge * 1e15:+.3f} fC a period")
            lags.append(lag)
            charges.append(charge)

    # slopes at the lock point and around it
    curve = spur.ChargeCurve(lags, charges)
    lock = curve.lock_lag()
    around = np.arange(-SLOPE_OFFSETS[-1], SLOPE_OFFSETS[-1] + 1e-13, SLOPE_STEP)
    slopes = [curve.slope(lock + offset, SLOPE_HALF_SPAN) for offset in around]
    for offset, value in zip(around, slopes):
        log(f"slope: {value * 1e6:.1f} uA at {offset * 1e12:+.0f} ps from the lock point")
    far = curve.end_slopes()
    log(f"slope: {far[0] * 1e6:.1f} uA and {far[1] * 1e6:.1f} uA between the two outermost placements at each end")

    figure("slope_lock_lag_ps", lock * 1e12)
    figure("slope_lock_ua", curve.slope(lock, SLOPE_HALF_SPAN) * 1e6, 1)
    for offset in SLOPE_OFFSETS:
        figure(f"slope_m{offset * 1e12:.0f}_ua", curve.slope(lock - offset, SLOPE_HALF_SPAN) * 1e6, 1)
        figure(f"slope_p{offset * 1e12:.0f}_ua", curve.slope(lock + offset, SLOPE_HALF_SPAN) * 1e6, 1)
    figure("slope_far_ua", 0.5 * sum(far) * 1e6, 1)
    figure("slope_swing", max(slopes) / min(slopes), 3)


def main():
    bench = Bench()
    sample = bench.seed != ""
    log(f"corner {bench.corner}, vdd {bench.vdd} V, " + (f"mismatch sample {bench.seed}, static error only" if sample else "all figures"))

    # measure the clock skew
    skew = bench.skew()
    log(f"fb {skew * 1e12:+.1f} ps from ref with the reference unshifted")

    # run the static error alone for a mismatch sample
    if sample:
        bench.ngspice(*bench.error_job(skew))
        error, _ = static_error(bench)
        figure("abs_phase_error_ps", abs(error) * 1e12)
        log(f"{sum(bench.costs):.0f} s of CPU in {len(bench.costs)} ngspice runs")
        return

    # measure static currents
    voltage, up, down = bench.static()
    currents = spur.window_currents(voltage, up, down, *bench.points.values())
    icp = 0.5 * (currents["up_mid"] + currents["dn_mid"])

    # run the near-lock copies and the oscillator
    jobs = [bench.ripple_job(end, skew) for end in ("mid", "lo", "hi")]
    bench.parallel(jobs + [bench.error_job(skew)] + bench.kvco_jobs())
    kvco = bench.kvco()

    # equaliser loop and pairings at the window ends
    bench.parallel([pairing_job(bench, end, skew) for end in ("lo", "hi")] + [equaliser_job(bench, end) for end in ("lo", "hi")])

    # ripple, drift and spur at each tuning voltage
    spurs, mid = {}, None
    for end in ("lo", "mid", "hi"):
        waves = spur.read_lock(bench.folder / f"ripple_{end}.txt")
        time, vtune = waves["vtune"]
        amplitude = spur.fourier_amplitude(time, vtune, F_REF, RIPPLE_WINDOW)
        spurs[end] = spur.spur_dbc(kvco[end][0], amplitude, F_REF)
        figure(f"ripple_{end}_uv", amplitude * 1e6, 1)
        figure(f"drift_{end}_mv", spur.drift(time, vtune, F_REF, RIPPLE_WINDOW) * 1e3, 3)
        figure(f"kvco_{end}_mhz_per_v", kvco[end][0] / 1e6, 1)
        figure(f"spur_{end}_dbc", spurs[end])
        if end == "mid":
            mid = waves
    end, worst = spur.worst(spurs)
    log(f"worst spur at the {end} tuning voltage")
    figure("spur_dbc", worst)
    figure("kvco_mhz_per_v", kvco["mid"][0] / 1e6, 1)
    figure("fvco_mid_ghz", kvco["mid"][1] / 1e9, 4)

    # up and down match over the window
    for key in ("up_lo", "dn_lo", "up_hi", "dn_hi"):
        figure(f"i{key}_ua", currents[key] * 1e6)
    figure("mismatch_pct", spur.worst_mismatch_pct(up, down))
    figure("icp_ua", icp * 1e6, 1)

    # reset pulse, power and net charge at mid-window
    time = mid["up"][0]
    widths = spur.pulses(time, mid["up"][1], mid["dn"][1], 0.5 * bench.vdd)
    figure("reset_pulse_ps", widths["overlap"] * 1e12, 1)
    figure("up_width_ps", widths["up"] * 1e12, 1)
    figure("dn_width_ps", widths["dn"] * 1e12, 1)
    start, stop = time[-1] - RIPPLE_WINDOW * T_REF, time[-1]
    for block in ("bias", "pfd", "cp"):
        figure(f"power_{block}_mw", lockmeas.mean_power(time, mid[f"i{block}"][1], bench.vdd, start, stop) * 1e3, 3)
    figure("net_charge_fc", spur.net_charge(time, mid["iprobe"][1], RIPPLE_WINDOW, F_REF) * 1e15, 3)

    # static phase error
    error, gain = static_error(bench)
    figure("detector_gain_ua", gain * 1e6, 1)
    figure("abs_phase_error_ps", abs(error) * 1e12)

    # equaliser margin and dump node
    equaliser_figures(bench)
    pairing_figures(bench, currents)

    # detector slope near lock
    spent = sum(bench.costs)
    bench.parallel(slope_jobs(bench, skew))
    log(f"slope decks: {sum(bench.costs) - spent:.0f} s of CPU")
    slope_figures(bench)
    log(f"{sum(bench.costs):.0f} s of CPU in {len(bench.costs)} ngspice runs")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, TuningError, ValueError) as error:
        sys.exit(f"pump: {error}")
