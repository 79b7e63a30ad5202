"""Noise source decks for the phase noise estimate."""

import importlib.util
import math
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .noise import EdgeNoise, NoiseError, OscillatorNoise, PumpNoise, Sources, Spectrum
from .waves import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
F_REF = 200e6
F_VCO = 6.4e9
STEP = 2e-12
STOP = 16e-9
SAVE_FROM = 6e-9
SETTLED = 10e-9
EDGE_DELAY = 1.5e-9
NOISE_SWEEP = "dec 5 1e3 20e9"
PUMP_SWEEP = "dec 20 1e3 20e9"
# The jitter integrates the oscillator's noise under the loop, which needs less of its ISF than
# the pn bench's rows do, so its kicks run at half the pn bench's steps a cycle.
OSCILLATOR_STEPS_PER_CYCLE = 100
START_LEVEL = 0.1
KELVIN = 273.15
WIRES = [("vco_p", "12f"), ("vco_n", "12f"), ("div1_p", "5f"), ("div1_n", "5f"), ("div2_p", "5f"), ("div2_n", "5f"),
         ("clk1g6", "4f"), ("fb", "10f"), ("ref_pfd", "10f"), ("fb_pfd", "10f"), ("up", "4f"), ("dn", "4f"),
         ("upb", "4f"), ("dnb", "4f"), ("cp_out", "6f"), ("vtune", "8f")]

DIVIDER = [
    "xdiv1 vco_p vco_n div1_p div1_n i_cml1_run vdd 0 cml_div2",
    "xdiv2 div1_p div1_n div2_p div2_n i_cml2_run vdd 0 cml_div2 scale=0.5",
    "xc2c div2_p div2_n clk1g6 i_c2c_run vdd 0 cml2cmos",
    "xfb1 clk1g6 fb_d1 fb_d1b vdd 0 tspc_div2",
    "xfb2 fb_d1 fb_d2 fb_d2b vdd 0 tspc_div2",
    "xfb3 fb_d2 fb fbb vdd 0 tspc_div2",
]
DETECTOR = [
    "xref ref_pfd ref_in vdd 0 sg13g2_inv_2",
    "xpfd ref_pfd fb_pfd up upb dn dnb vdd 0 pfd",
]

# Each path runs from its first switching node to the node whose edge reaches the pump, and
# ends on the edge named with it. A node driven through a coupling capacitor (the cml2cmos
# inverter input) is left out, because no device current moves it and its only noise is
# that of its bias resistor.
PATHS = {
    "divider": ("divider", "rise", [
        ("cml1 out", ("div1_p", "div1_n")),
        ("cml2 out", ("div2_p", "div2_n")),
        ("cml2cmos pair", ("xc2c.na",)),
        ("cml2cmos inverter", ("xc2c.nsb",)),
        ("cml2cmos buffer", ("xc2c.nd",)),
        ("cml2cmos out", ("clk1g6",)),
        ("tspc1 nc", ("xfb1.nc",)),
        ("tspc1 q", ("fb_d1",)),
        ("tspc2 nc", ("xfb2.nc",)),
        ("tspc2 q", ("fb_d2",)),
        ("tspc3 nc", ("xfb3.nc",)),
        ("tspc3 q", ("fb",)),
    ]),
    "pfd up": ("pfd", "fall", [
        ("ref buffer", ("ref_pfd",)),
        ("up flop clkneg", ("xpfd.xffup.clkneg",)),
        ("up flop clkpos", ("xpfd.xffup.clkpos",)),
        ("up flop slave", ("xpfd.xffup.net5",)),
        ("up flop net1", ("xpfd.xffup.net1",)),
        ("up flop q", ("xpfd.qup",)),
        ("up inv1", ("xpfd.ups1",)),
        ("up inv2", ("xpfd.ups",)),
        ("up gate", ("xpfd.upg",)),
        ("up inv3", ("xpfd.uph",)),
        ("up pass", ("xpfd.upt",)),
        ("upb driver", ("upb",)),
    ]),
    "pfd dn": ("pfd", "rise", [
        ("dn flop clkneg", ("xpfd.xffdn.clkneg",)),
        ("dn flop clkpos", ("xpfd.xffdn.clkpos",)),
        ("dn flop slave", ("xpfd.xffdn.net5",)),
        ("dn flop net1", ("xpfd.xffdn.net1",)),
        ("dn flop q", ("xpfd.qdn",)),
        ("dn inv1", ("xpfd.dns1",)),
        ("dn inv2", ("xpfd.dns",)),
        ("dn gate", ("xpfd.dng",)),
        ("dn inv3", ("xpfd.dnh",)),
        ("dn inv4", ("xpfd.dnn1",)),
        ("dn driver", ("dn",)),
    ]),
}


@dataclass(frozen=True)
class Crossing:
    """One node of an edge path at the instant it crosses its mid level."""

    group: str
    name: str
    nodes: tuple
    window: float
    state: dict


def log(message):
    print(f"noise: {message}", flush=True)


def subcircuits(text):
    """{name: (ports, element token lists)} of every .subckt in a SPICE text, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            current = tokens[1]
            found[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            current = None
        elif current and not tokens[0].startswith("."):
            found[current][1].append(tokens)
    return found


def _connections(tokens):
    kind = tokens[0][0]
    if kind == "x":
        args = [token for token in tokens[1:] if "=" not in token]
        return args[:-1], args[-1]
    if kind in "rclvi":
        return tokens[1:3], None
    if kind == "m":
        return tokens[1:5], None
    raise NoiseError(f"element {tokens[0]} is not handled")


def internal_nodes(circuits, cell):
    """Nodes inside a cell, nested cells included, as seen from its instance (xffup.net5)."""
    if cell not in circuits:
        raise NoiseError(f"the netlist holds no {cell}")
    ports, elements = circuits[cell]
    nodes = []
    for tokens in elements:
        connected, model = _connections(tokens)
        nodes += [node for node in connected if node not in ports and node not in nodes]
        if model in circuits:
            nodes += [f"{tokens[0]}.{node}" for node in internal_nodes(circuits, model)]
    return list(dict.fromkeys(nodes))


def held_nodes(circuits, instances, supplies=("vdd", "0")):
    """Every node of the given instance lines that a frozen state must hold."""
    nodes = []
    for line in instances:
        tokens = line.lower().split()
        connected, model = _connections(tokens)
        nodes += [node for node in connected if node not in supplies]
        nodes += [f"{tokens[0]}.{node}" for node in internal_nodes(circuits, model)]
    return list(dict.fromkeys(nodes))


def ngspice(folder, name, header, netlist, body, control):
    """Run deck NAME on one thread and return its log and CPU seconds."""
    log(f"running {name}")
    try:
        return spice.run(folder, name, "KAHTI noise sources", (header, netlist), body, control)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None


def read_spectrum(path):
    """Noise density (units^2/Hz) from a wrdata file of onoise_spectrum (units/sqrt(Hz))."""
    waves = read_wrdata(path, ["noise"])
    frequency, amplitude = waves["noise"]
    if np.any(amplitude <= 0):
        raise NoiseError(f"{path}: a noise amplitude is not positive")
    return Spectrum(frequency, amplitude ** 2)


STATE_MARK = re.compile(r"^noisebench state=(\S+)\s*$")
CURRENT_LINE = re.compile(r"^i\((vsense\w+)\)\s*=\s*(\S+)\s*$")


def read_currents(text, states):
    """{state: {source: current}} from the lines each frozen state prints after its marker."""
    found, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        mark = STATE_MARK.match(line)
        if mark:
            current = found.setdefault(mark[1], {})
            continue
        value = CURRENT_LINE.match(line)
        if value and current is not None:
            try:
                number = float(value[2])
            except ValueError:
                raise NoiseError(f"unreadable current in {line!r}") from None
            if not math.isfinite(number):
                raise NoiseError(f"current out of range in {line!r}")
            current[value[1]] = number
    for state, sources in states.items():
        if not all(source in found.get(state, {}) for source in sources):
            raise NoiseError(f"frozen state {state} printed no current for {', '.join(sources)}")
    return found


def trace(time, signals, path, end):
    """Crossing times along a path, back from its last node's edge.

    Each earlier node takes its latest mid-level crossing before the crossing of the node
    after it, as an edge can only be launched by one that came before.
    """
    times = [end]
    for name, _ in reversed(path[:-1]):
        signal = signals[name]
        level = 0.5 * (signal.max() + signal.min())
        found = crossings(time, signal, level, "both")
        earlier = found[found < times[0]]
        if earlier.size == 0:
            raise WaveformError(f"{name} has no crossing before {times[0]:.4g} s")
        times.insert(0, float(earlier[-1]))
    return times


def window(time, signal, moment):
    """Time the signal takes from 10 % of its swing to its mid level, ending at `moment`."""
    low, high = signal.min(), signal.max()
    if not high - low > 0:
        raise WaveformError("a path node does not switch")
    slope = np.interp(moment + 1e-13, time, signal) - np.interp(moment - 1e-13, time, signal)
    if slope > 0:
        outside = signal <= low + START_LEVEL * (high - low)
    else:
        outside = signal >= high - START_LEVEL * (high - low)
    before = np.nonzero(outside & (time < moment))[0]
    if before.size == 0:
        raise WaveformError(f"the edge at {moment:.4g} s starts before the saved run")
    return moment - float(time[before[-1]])


def pulse_width(time, value, level, start_edge, after):
    """Length of the first pulse that starts with `start_edge` after `after`."""
    stop_edge = "fall" if start_edge == "rise" else "rise"
    starts = crossings(time, value, level, start_edge)
    starts = starts[starts > after]
    if starts.size == 0:
        raise WaveformError(f"no pulse after {after:.4g} s")
    stops = crossings(time, value, level, stop_edge)
    stops = stops[stops > starts[0]]
    if stops.size == 0:
        raise WaveformError(f"the pulse at {starts[0]:.4g} s does not end")
    return float(stops[0] - starts[0])


def oscillator_noise(estimate):
    """OscillatorNoise from the pn bench's LTV estimate."""
    parts = (estimate.offset, estimate.white_dbc, estimate.flicker_dbc)
    if not all(math.isfinite(value) for value in parts) or not estimate.offset > 0:
        raise NoiseError("the oscillator estimate is incomplete")
    return OscillatorNoise(*parts)


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = header, netlist, float(vdd)
        self.circuits = subcircuits(Path(netlist).read_text())
        for cell in ("bias", "cml_div2", "cml2cmos", "tspc_div2", "pfd", "cp", "lpf", "sg13g2_inv_2"):
            if cell not in self.circuits:
                raise NoiseError(f"the netlist holds no {cell}")
        self.held = held_nodes(self.circuits, DIVIDER + DETECTOR)
        self.cpu = 0.0

    def run(self, name, body, control):
        text, cpu = ngspice(self.folder, name, self.header, self.netlist, body, control)
        log(f"{name} took {cpu:.1f} s of CPU")
        self.cpu += cpu
        return text

    def bias(self, name, used):
        """A bias block whose outputs are named PIN_NAME, with a receiving diode on each one not used."""
        pins = ["i_cp", "i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf", "v_mid"]
        return [
            f"xbias_{name} en_{name} " + " ".join(f"{pin}_{name}" for pin in pins) + " vdd 0 bias",
            f"ven_{name} en_src_{name} 0 {self.vdd}",
            f"xren_{name} en_src_{name} en_{name} 0 rppd w=10u l=1.7u b=0",
            *[f"xload_{pin}_{name} {pin}_{name} {pin}_{name} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
              for pin in pins[:-1] if pin not in used],
        ]

    def switching(self, swing, vtune):
        """Transient of the divider chain and of the PFD into its pump, near lock."""
        vdd, half = self.vdd, 0.5 / F_REF - 50e-12
        body = [
            f"vdd vdd 0 {vdd}",
            *self.bias("run", ("i_cp", "i_cml1", "i_cml2", "i_c2c")),
            "* oscillator through its source resistance",
            f"vsp sp 0 sin({vdd / 2} {swing} {F_VCO} 0 0 0)",
            f"vsn sn 0 sin({vdd / 2} {swing} {F_VCO} 0 0 180)",
            "xrsp sp vco_p 0 rppd w=10u l=1.7u b=0",
            "xrsn sn vco_n 0 rppd w=10u l=1.7u b=0",
            *DIVIDER,
            "* fb loads: a PFD flop clock and the monitor divider on fbb",
            "xfb_load fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1",
            "xmon1 fbb mon_d1 mon_d1b vdd 0 tspc_div2",
            "* reference and fb edges in phase, through 50 ohm into kit inverters",
            f"vref ref_src 0 pulse(0 {vdd} {EDGE_DELAY} 50p 50p {half} {1 / F_REF})",
            f"vfb fb_src 0 pulse(0 {vdd} {EDGE_DELAY} 50p 50p {half} {1 / F_REF})",
            "xrref ref_src ref_in 0 rppd w=10u l=1.7u b=0",
            "xrfb fb_src fb_in 0 rppd w=10u l=1.7u b=0",
            "xfb_inv fb_pfd fb_in vdd 0 sg13g2_inv_2",
            *DETECTOR,
            "xlog ref_pfd clk_log clk_logb vdd 0 tspc_div2",
            "* pump and filter as in the loop, varactors as their capacitance",
            "xcp up upb dn dnb cp_out i_cp_run vdd vdd 0 cp",
            "xlpf cp_out vtune 0 v_mid_run vdd 0 lpf",
            "xcvar vtune 0 cparasitic c=400f",
            "* estimated wire loads of the top level",
            *[f"xcw_{node} {node} 0 cparasitic c={value}" for node, value in WIRES],
            ".option method=trap",
            "* A TSPC flop has no DC state, so each one starts from a set internal node.",
            ".ic " + " ".join(f"v({flop}.nc)=0" for flop in ("xfb1", "xfb2", "xfb3", "xmon1", "xlog")),
            f".ic v(cp_out)={vtune:.4f} v(vtune)={vtune:.4f} v(xlpf.nz)={vtune:.4f} v(xcp.outf)={vtune:.4f}",
            ".ic v(xpfd.xffup.net5)=0 v(xpfd.xffdn.net5)=0",
        ]
        data = self.folder / "noise_edges.txt"
        self.run("noise_edges", body, [
            "set wr_singlescale",
            f"tran {STEP:.3e} {STOP:.3e} {SAVE_FROM:.3e} {STEP:.3e}",
            f"wrdata {data} " + " ".join(f"v({node})" for node in self.held),
        ])
        waves = read_wrdata(data, self.held)
        time = waves[self.held[0]][0]
        return time, {node: waves[node][1] for node in self.held}

    def crossings(self, time, voltages):
        """Every path node at its crossing, with the frozen state of the circuit there."""
        found = []
        for label, (group, end_edge, path) in PATHS.items():
            signals = {name: voltages[nodes[0]] - (voltages[nodes[1]] if len(nodes) == 2 else 0.0) for name, nodes in path}

            # end on the path's last edge in the settled part of the run
            end_name = path[-1][0]
            level = 0.5 * (signals[end_name].max() + signals[end_name].min())
            ends = crossings(time, signals[end_name], level, end_edge)
            ends = ends[ends > SETTLED]
            if ends.size == 0:
                raise WaveformError(f"{end_name} has no {end_edge} edge after {SETTLED * 1e9:.0f} ns")
            times = trace(time, signals, path, float(ends[-1]))
            log(f"{label} path: {len(path)} nodes over {(times[-1] - times[0]) * 1e12:.0f} ps")
            for (name, nodes), moment in zip(path, times):
                state = {node: float(np.interp(moment, time, value)) for node, value in voltages.items()}
                found.append(Crossing(group, name, nodes, window(time, signals[name], moment), state))
        return found

    def reset_pulse(self, time, voltages):
        """UP and DN pulse lengths at the pump switches in the last reference cycle."""
        level = 0.5 * self.vdd
        after = time[-1] - 1 / F_REF
        up = pulse_width(time, voltages["upb"], level, "fall", after)
        dn = pulse_width(time, voltages["dn"], level, "rise", after)
        return up, dn

    def noise(self, frozen, vtune):
        """.noise of every path node at its frozen state, and of the pump with both sources on."""
        vdd = self.vdd
        index = {node: number for number, node in enumerate(self.held)}
        body = [f"vdd vdd 0 {vdd}", *DIVIDER, *DETECTOR]
        for node, number in index.items():
            alternating = " ac 1" if number == 0 else ""
            body += [f"vhold{number} hold{number} 0 dc 0{alternating}", f"vsense{number} hold{number} {node} dc 0",
                     f"hprobe{number} probe{number} 0 vsense{number} 1"]

        # hold the static pump's output at vtune
        body += [
            *self.bias("pump", ("i_cp",)),
            *[f"v{pin}_pump {pin}_src_pump 0 {level}\nxr{pin}_pump {pin}_src_pump {pin}_pump 0 rppd w=10u l=1.7u b=0"
              for pin, level in (("up", vdd), ("upb", 0.0), ("dn", 0.0), ("dnb", vdd), ("cp_en", vdd))],
            "xcp_pump up_pump upb_pump dn_pump dnb_pump out_pump i_cp_pump cp_en_pump vdd 0 cp",
            f"vhold_out hold_out 0 dc {vtune:.4f}",
            "vsense_out hold_out out_pump dc 0",
            "hprobe_out probe_out 0 vsense_out 1",
        ]
        control = []
        for number, crossing in enumerate(frozen):
            control += [f"alter vhold{index[node]} dc={value:.6f}" for node, value in crossing.state.items()]
            probes = [index[node] for node in crossing.nodes]
            output = ",".join(f"probe{probe}" for probe in probes)
            control += ["op", f"echo noisebench state={number}", "print " + " ".join(f"i(vsense{probe})" for probe in probes),
                        f"noise v({output}) vhold0 {NOISE_SWEEP}", "setplot previous",
                        f"wrdata {self.folder / f'noise_edge{number}.txt'} onoise_spectrum", "destroy all"]

        # run UP alone first, to show that the bias has started the pump
        # The pump sweep is finer, because the equaliser loop leaves a narrow peak near 10 MHz.
        control += ["op", "echo noisebench state=up", "print i(vsense_out)",
                    f"alter vdn_pump dc={vdd}", "alter vdnb_pump dc=0",
                    "op", "echo noisebench state=both", "print i(vsense_out)",
                    f"noise v(probe_out) vhold0 {PUMP_SWEEP}", "setplot previous",
                    f"wrdata {self.folder / 'noise_pump.txt'} onoise_spectrum", "destroy all"]
        return self.run("noise_sources", body, control)

    def measure(self, swing, vtune):
        time, voltages = self.switching(swing, vtune)
        up, dn = self.reset_pulse(time, voltages)
        log(f"UP pulse {up * 1e12:.1f} ps, DN pulse {dn * 1e12:.1f} ps at the pump switches")
        frozen = self.crossings(time, voltages)
        text = self.noise(frozen, vtune)
        index = {node: number for number, node in enumerate(self.held)}
        states = {str(number): [f"vsense{index[node]}" for node in crossing.nodes] for number, crossing in enumerate(frozen)}
        states.update({"up": ["vsense_out"], "both": ["vsense_out"]})
        currents = read_currents(text, states)

        # turn each node's gathered charge into time by the current that moves it
        edges = []
        for number, crossing in enumerate(frozen):
            values = [currents[str(number)][f"vsense{index[node]}"] for node in crossing.nodes]
            drive = abs(values[0] - values[1]) if len(values) == 2 else abs(values[0])
            spectrum = read_spectrum(self.folder / f"noise_edge{number}.txt")
            edges.append(EdgeNoise(crossing.name, crossing.group, spectrum, drive, crossing.window))

        # check the UP current alone against its design value
        pump_up = abs(currents["up"]["vsense_out"])
        if pump_up < 20e-6:
            raise NoiseError(f"the pump gives {pump_up * 1e6:.1f} uA with UP on, so its bias has not started")
        log(f"pump UP alone {pump_up * 1e6:.1f} uA, both on {currents['both']['vsense_out'] * 1e6:+.2f} uA net")
        pump = PumpNoise(read_spectrum(self.folder / "noise_pump.txt"), up, dn)
        return pump, tuple(edges)


def run_pn(folder, header, netlist, vdd, corner, steps_per_cycle):
    """The pn bench's ISF and .noise measurement, run quietly into its own folder."""
    spec = importlib.util.spec_from_file_location("pn_bench", ROOT / "benches" / "pn.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    Path(folder).mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # The bench stops on a failed run by SystemExit, which a caller that goes on must see as an error.
    # The checks of c0 by a steady current and by differential kicks are the pn bench's own.
    try:
        found = module.Bench(folder, header, netlist, vdd, corner, steps_per_cycle).measure(checks=False)
    except SystemExit as stop:
        raise NoiseError(f"the pn measurement failed: {stop}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"pn measurement took {(after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime):.0f} s of CPU")
    return found


def measure(folder, header, netlist, vdd, celsius, oscillator=None, vtune=None, corner="?"):
    """Every noise source at one corner, each an estimate from simulated edges and .noise.

    `oscillator` is the pn bench's measurement if the caller has one, and otherwise it is run here
    in a subfolder. The pump is held at `vtune`, VDD/2 by default.
    """
    folder = Path(folder)
    vtune = 0.5 * float(vdd) if vtune is None else float(vtune)
    if oscillator is None:
        oscillator = run_pn(folder / "pn", header, netlist, vdd, corner, OSCILLATOR_STEPS_PER_CYCLE)
    if not oscillator.amplitude > 0:
        raise NoiseError("the oscillator estimate carries no amplitude")

    # drive the dividers with the oscillator's own swing
    bench = Bench(folder, header, netlist, vdd)
    pump, edges = bench.measure(0.5 * oscillator.amplitude, vtune)
    log(f"edge and pump decks took {bench.cpu:.0f} s of CPU")
    return Sources(oscillator_noise(oscillator.phase_noise), pump, edges, float(celsius) + KELVIN)

