#!/usr/bin/env python3
"""Loop model and closed-loop transistor benches"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from kahti import lockmeas, spice, tuning
from kahti.phasemodel import LoopModel, LoopParams, ModelError, spread
from kahti.waves import WaveformError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
F_REF = 200e6
DIVIDE = 32
F_OUT = F_REF * DIVIDE
T_REF = 1 / F_REF
STEP = 1 / F_OUT / 50
WINDOW_MARGIN = 0.3
CENTRE = 4e6
BANDS = 8

# oscillator staircases
FIRST_DWELL = 36e-9
BAND_DWELL = 16e-9
MEASURE_SPAN = 3e-9
LEVEL_DWELL = 22e-9
SETTLE_SKIP = 3e-9
START_SKIP = 12e-9
MODEL_LEVELS = 7
LOOP_SPLIT = 0.05

# detector and pump near lock
DETECTOR_LAGS = (-100e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12, 60e-12, 120e-12)
DETECTOR_SPAN = 30e-12
# four periods a placement, the first left out: with three the gain read 3 % lower at typ
DETECTOR_PERIODS = 4
DETECTOR_SKIP = 1
# The detector deck's largest step. Against 2 ps it moved the charge a period by at most 0.04 fC,
# the gain by 0.1 % and the latency by 1 ps at all three corners (decks at the loop bench's lock
# points), and took 81 s of CPU against 214 s at typ; 10 ps moved the gain by 0.3 % and 25 ps by 4 %.
DETECTOR_STEP = 5e-12

# The model bench's own placements. The far deck brackets the lock point and serves the latency,
# and the near deck places fb around that estimate, so the model's decks hold as many periods as
# the loop bench's. At typ the two took 170 s of CPU against 184 s for the loop bench's deck, run
# one after the other on the same netlist. Mismatch moves the lock point by up to about 41 ps at
# 3 sigma, so margin and crossover are judged over the slope within SLOPE_WINDOW of it. The outer
# chords may stop SLOPE_REACH short of the window's ends. The gain at lock is fitted over the two
# placements either side of it, 20 ps apart, which is the span the loop bench's grid gives.
MODEL_DETECTOR_LAGS = (-100e-12, 120e-12)
SLOPE_PLACEMENTS = (-50e-12, -30e-12, -10e-12, 10e-12, 30e-12, 50e-12)
SLOPE_WINDOW = 50e-12
SLOPE_REACH = 10e-12
LOCK_SPAN = 20e-12

# transistor loop
PRESET_ERROR = 0.5e-9
# The oscillator's start from its initial conditions kicks vtune and the varactor wells, and its
# frequency at a fixed vtune then climbs by about 17 MHz with a 40 ns time constant at slow. The
# pump is enabled only after LEAD_IN, when 1.5 MHz of that climb is left, so the loop does not
# take it for a disturbance.
LEAD_IN = 80e-9
PREVIEW = LEAD_IN + 8e-9
PREVIEW_SPAN = 16e-9
# The settling run measures fb's period from the last fb edges before FB_FIRST and LEAD_IN, stops
# while the reference is low, and restarts the reference PRESET_ERROR ahead of an fb edge with the
# pump enabled 1.5 ns after that edge (`Bench.aligned_settle`).
FB_FIRST = LEAD_IN - 10e-9
REF_LOW = 2.6e-9
MODEL_PREVIEW = 20e-9
SETTLE = 0.3e-6
LAST_CYCLES = 20

# corners at which the model bench estimates jitter (the jitter row's)
JITTER_CORNERS = ("typ",)
TSPC_FLOPS = ("xfb1", "xfb2", "xfb3", "xmon1", "xmon2", "xlog")

# what a preview of the whole deck reads: the VCO, each divider stage, the logic clocks and the PFD
PREVIEW_VECTORS = ["v(xdut.vco_p,xdut.vco_n)", "v(xdut.div1_p,xdut.div1_n)", "v(xdut.div2_p,xdut.div2_n)",
                   "v(xdut.clk1g6)", "v(xdut.fb_d1)", "v(xdut.fb_d2)", "v(xdut.fb)", "v(xdut.fbb)",
                   "v(xdut.ref_pfd)", "v(clk_log)", "v(clk_mon)", "v(xdut.up)", "v(xdut.dn)"]

# filter elements: figure name, cell and instance
ELEMENTS = {
    "r": ("lpf", "xrz"),
    "c1": ("lpf", "xc1"),
    "c2": ("lpf", "xc2"),
    "r3": ("lpf", "xr3"),
    "r_sense": ("cp", "xrof"),
    "c_sense": ("cp", "xcof"),
}
OPTIONAL = ("c2",)
WIRES = {"cp_out": "xcw_cp_out", "vtune": "xcw_vtune"}


class BenchError(RuntimeError):
    """A simulation or a reading that leaves a figure unmeasured."""


def log(message):
    print(f"pll: {message}", flush=True)


def si(text):
    """A SPICE number with its scale suffix."""
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt]?)[a-z]*", text.strip().lower())
    if not found:
        raise BenchError(f"{text!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    try:
        return float(found[1]) * scale[found[2]]
    except ValueError:
        raise BenchError(f"{text!r} is not a number") from None


def staircase(levels, bounds, edge=50e-12):
    """PWL source holding levels[k] from bounds[k] to bounds[k + 1], with short edges between."""
    points = [f"0 {levels[0]:.5f}"]
    for level, start, stop in zip(levels, bounds[:-1], bounds[1:]):
        if start > 0:
            points.append(f"{start + edge:.6e} {level:.5f}")
        points.append(f"{stop:.6e} {level:.5f}")
    return "pwl(" + " ".join(points) + ")"


def edge_train(vdd, start, shifts):
    """PWL source falling at start + k T_ref + shifts[k] with 50 ps edges, high again half a period later."""
    points = [(0.0, vdd)]
    for index, shift in enumerate(shifts):
        edge = start + index * T_REF + shift
        points += [(edge, vdd), (edge + 50e-12, 0.0), (edge + T_REF / 2, 0.0), (edge + T_REF / 2 + 50e-12, vdd)]
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def instance(text, cell, name):
    """Node and parameter words of instance `name` inside .subckt `cell` of a netlist text."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not body:
        raise BenchError(f"the netlist holds no {cell}")
    for line in body.group(0).splitlines():
        words = line.split("$", 1)[0].split()
        if words and words[0].lower() == name:
            return words
    raise BenchError(f"{cell} holds no {name}")


class Bench:
    def __init__(self, kind):
        self.folder, self.header, self.netlist, self.vdd = spice.environment("pll")
        self.kind = kind
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.v_mid = 0.5 * self.vdd
        self.v_low, self.v_high = WINDOW_MARGIN, self.vdd - WINDOW_MARGIN
        self.text = spice.netlist_text(self.netlist)
        self.cpu = 0.0
        self.steps = {}

    # simulator
    def ngspice(self, name, body, control, accepted=None):
        """Run deck NAME on one thread and return its log."""
        log(f"running {name}")
        try:
            text, cpu = spice.run(self.folder, name, f"KAHTI {self.kind} bench", (self.header, self.netlist, ROOT / "ip" / "pll.sp"),
                                  body, ["set wr_singlescale", *control], accepted)
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        self.cpu += cpu
        self.steps[name] = cpu
        return text

    def transient(self, name, body, stop, vectors):
        data = self.folder / f"{name}.txt"
        self.ngspice(name, [*body, ".option method=trap"], [
            f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
            f"wrdata {data} " + " ".join(vectors),
        ])
        return self.read_run(name, data, vectors)

    def read_run(self, name, data, vectors):
        """Waves of a transient's wrdata file, with the run's points beside its CPU time."""
        waves = read_wrdata(data, list(vectors))
        points = next(iter(waves.values()))[0].size
        self.steps[name] = (points, self.steps[name])
        log(f"{name}: {self.steps[name][1]:.0f} s for {points} points, {1e3 * self.steps[name][1] / points:.2f} ms a step")
        return waves

    @staticmethod
    def values(text, tag):
        found = dict((key, float(value)) for key, value in re.findall(rf"(?m)^{tag} (\S+) (\S+)\s*$", text))
        if not found:
            raise BenchError(f"the deck printed no {tag} values")
        return found

    # filter and pump
    def elements(self):
        """Each filter element and the sense branch alone at the corner, and the pump's own capacitance."""
        body, control = [], ["ac lin 1 1meg 1meg"]
        found = {}
        for figure, (cell, name) in ELEMENTS.items():
            try:
                words = instance(self.text, cell, name)
            except BenchError:
                if figure not in OPTIONAL:
                    raise
                log(f"{cell} holds no {name}, so {figure} is 0")
                found[figure] = 0.0
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, parameters = nodes[-1], [word for word in words[1:] if "=" in word]
            pins = [f"{figure}_a", f"{figure}_b", "0"] if len(nodes) == 4 else [f"{figure}_a", "0"]
            body.append(f"x{figure} {' '.join(pins)} {model} {' '.join(parameters)}")
            body.append(f"v{figure}_a {figure}_a 0 dc {self.v_mid} ac 1")
            if figure.startswith("r"):
                body.append(f"v{figure}_b {figure}_b 0 dc {self.v_mid}")
                control += [f"let value = 1 / real(i(v{figure}_b))", f'echo "ELEMENT {figure} $&value"']
            else:
                control += [f"let value = -imag(i(v{figure}_a)) / (2 * pi * 1e6)", f'echo "ELEMENT {figure} $&value"']

        # pump output with both switches off and the output path enabled
        vdd = self.vdd
        body += [
            f"vdd vdd 0 {vdd}",
            f"ven en 0 {vdd}",
            "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
            *self.bias_loads(("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")),
            "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", f"vcp_en cp_en 0 {vdd}",
            "xcp up upb dn dnb out i_cp cp_en vdd 0 cp",
            f"vout out 0 dc {self.v_mid} ac 1",
        ]
        control += ["let value = -imag(i(vout)) / (2 * pi * 1e6)", 'echo "ELEMENT pump_c $&value"']
        found.update(self.values(self.ngspice("elements", body, control), "ELEMENT"))
        missing = [name for name in [*ELEMENTS, "pump_c"] if name not in found]
        if missing or not all(found[name] > 0 for name in ELEMENTS if name not in OPTIONAL):
            raise BenchError(f"element values missing or not positive: {missing or found}")

        # take the sense branch out of the pump's admittance
        omega = 2 * math.pi * 1e6
        sense = 1 / (found["r_sense"] + 1 / (1j * omega * found["c_sense"]))
        found["pump_c"] -= sense.imag / omega

        # add the top level's wire loads
        top = (ROOT / "ip" / "pll.sp").read_text()
        for node, name in WIRES.items():
            words = instance(top, "pll", name)
            value = [word for word in words if word.lower().startswith("c=")]
            if not value:
                raise BenchError(f"{name} in pll has no c=")
            found[f"wire_{node}"] = si(value[0][2:])
        return found

    def bias_loads(self, pins):
        return [f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u"
                for pin in pins]

    def pump_currents(self):
        """UP and DN currents over the tuning window, each pump from its own bias block."""
        vdd = self.vdd
        body = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vcp_en cp_en 0 {vdd}", "vout out 0 dc 0.6"]
        for name, up, dn in (("up", vdd, 0.0), ("dn", 0.0, vdd)):
            body += [
                f"xbias_{name} en i_cp_{name} i_vco_{name} i_cml1_{name} i_cml2_{name} i_c2c_{name} i_buf_{name} v_mid_{name} vdd 0 bias",
                *self.bias_loads([f"{pin}_{name}" for pin in ("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")]),
                f"vup_{name} up_{name} 0 {up}", f"vupb_{name} upb_{name} 0 {vdd - up}",
                f"vdn_{name} dn_{name} 0 {dn}", f"vdnb_{name} dnb_{name} 0 {vdd - dn}",
                f"xcp_{name} up_{name} upb_{name} dn_{name} dnb_{name} out_{name} i_cp_{name} cp_en vdd 0 cp",
                f"vsense_{name} out out_{name} 0",
            ]
        data = self.folder / "pump.txt"
        self.ngspice("pump", body, [f"dc vout 0.02 {self.vdd - 0.02:.3f} 0.01",
                                    f"wrdata {data} i(vsense_up) i(vsense_dn)"])
        waves = read_wrdata(data, ["up", "dn"])
        voltage, up = waves["up"]
        up, dn = -up, waves["dn"][1]
        window = (voltage >= self.v_low) & (voltage <= self.v_high)
        if np.any(up[window] <= 0) or np.any(dn[window] <= 0):
            raise BenchError("a pump source does not deliver current over the window")
        return voltage, up, dn

    def detector(self, vtune):
        """Lag at the PFD pins that gives no net charge into the filter, and the charge per second of lag.

        Also returns when the charge that a change of lag adds reaches the filter, after the ref
        edge, and the mean lag and charge of each of DETECTOR_LAGS.
        """
        lags, charges, moments, table = self.detector_deck(vtune, DETECTOR_LAGS)

        # slope and latency at the lock point, from placements on both sides of it
        offset, gain = lockmeas.lock_point_gain(lags, charges, DETECTOR_SPAN)
        latency = lockmeas.charge_latency(charges, moments)
        log(f"detector: no net charge with fb {offset * 1e12:+.1f} ps from ref, gain {gain * 1e6:.1f} uA of charge "
            f"a second of lag, charge {latency * 1e12:.0f} ps after the ref edge")
        return offset, gain, latency, table

    def detector_window(self, vtune):
        """Lock point, gain at lock and latency as `detector` gives them, and the slope near the lock point.

        A far deck at MODEL_DETECTOR_LAGS brackets the lock point, and a near deck places fb at
        SLOPE_PLACEMENTS around that estimate. Returns the offset, the gain, the latency and the
        chords of the near deck within SLOPE_WINDOW of the lock point.
        """
        lags, charges, moments, far = self.detector_deck(vtune, MODEL_DETECTOR_LAGS)
        estimate = zero_estimate(far)
        log(f"detector: lock point near {estimate * 1e12:+.1f} ps from the far placements")

        # Place again around the fitted lock point when the estimate missed it by more than
        # SLOPE_REACH, so that the chords still reach both ends of the window.
        for attempt in (1, 2):
            placements = [estimate + step for step in SLOPE_PLACEMENTS]
            near = self.detector_deck(vtune, placements, f"detector_near{attempt}")
            try:
                offset, gain = lockmeas.lock_point_gain(lags + near[0], charges + near[1], LOCK_SPAN)
                chords = window_slopes(near[3], offset, SLOPE_WINDOW, SLOPE_REACH)
                break
            except (BenchError, WaveformError) as error:
                if attempt == 2:
                    raise
                estimate = zero_estimate(np.vstack([far, near[3]]))
                log(f"detector: {error}; placing fb again around {estimate * 1e12:+.1f} ps")

        latency = lockmeas.charge_latency(charges + near[1], moments + near[2])
        log(f"detector: no net charge with fb {offset * 1e12:+.1f} ps from ref, gain {gain * 1e6:.1f} uA of charge "
            f"a second of lag, charge {latency * 1e12:.0f} ps after the ref edge")
        for middle, slope in chords:
            log(f"detector: slope {slope * 1e6:.1f} uA with fb {(middle - offset) * 1e12:+.1f} ps from the lock point")
        cpu = sum(cpu for name, cpu in self.steps.items() if name.startswith("detector"))
        log(f"detector: {cpu:.0f} s of CPU over its decks")
        return offset, gain, latency, chords

    def detector_deck(self, vtune, placements, name="detector"):
        """Charge a period and its first moment about the ref edge, fb placed at each of `placements` behind ref.

        ref and fb come from 50 ohm sources with 50 ps edges through kit inverters, fb held at
        each placement for DETECTOR_PERIODS periods, the pump working into the filter and the
        varactors of a core whose tail is off. Returns the measured lag, charge and moment of each
        period kept, and the mean lag and charge of each placement.
        """
        vdd = self.vdd
        start = 2e-9
        shifts = [lag for lag in placements for _ in range(DETECTOR_PERIODS)]
        stop = start + len(shifts) * T_REF

        body = [
            f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
            "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
            *self.bias_loads(("i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")),
            f"vref ref_src 0 {edge_train(vdd, start, [0.0] * len(shifts))}", "rref ref_src ref_in 50", "xref ref_pfd ref_in vdd 0 sg13g2_inv_2",
            f"vfb fb_src 0 {edge_train(vdd, start, shifts)}", "rfb fb_src fb_in 50", "xfb fb fb_in vdd 0 sg13g2_inv_2",
            "xpfd ref_pfd fb up upb dn dnb vdd 0 pfd",
            f"vcp_en cp_en 0 {vdd}", "vhold hold 0 0",
            "xcp up upb dn dnb cp_out i_cp cp_en vdd 0 cp",
            "vprobe cp_out lpf_in 0",
            "xlpf lpf_in vtune hold v_mid vdd 0 lpf",
            "* varactor gates on vtune, the core's tail off",
            "xvco vco_p vco_n vtune 0 0 0 0 hold vdd 0 vco_core",
            *[f"xcw_{net} {net} 0 cparasitic c={value}" for net, value in
              (("ref_pfd", "10f"), ("fb", "10f"), ("up", "4f"), ("upb", "4f"), ("dn", "4f"), ("dnb", "4f"), ("cp_out", "6f"), ("vtune", "8f"))],
            f".ic v(vtune)={vtune:.5f} v(lpf_in)={vtune:.5f} v(cp_out)={vtune:.5f} v(xlpf.nz)={vtune:.5f} v(xcp.outf)={vtune:.5f}",
            ".ic v(xpfd.xffup.net5)=0 v(xpfd.xffdn.net5)=0",
        ]
        data = self.folder / f"{name}.txt"
        self.ngspice(name, [*body, ".option method=trap"], [
            f"tran 1p {stop:.6e} 0 {DETECTOR_STEP:.4e}",
            f"wrdata {data} v(ref_pfd) v(fb) i(vprobe)",
        ])
        waves = read_wrdata(data, ["ref", "fb", "probe"])
        time, ref = waves["ref"]
        ref_edges = crossings(time, ref, 0.5 * vdd, "rise")
        fb_edges = crossings(*waves["fb"], 0.5 * vdd, "rise")
        if ref_edges.size < len(shifts):
            raise BenchError(f"{name}: {ref_edges.size} reference edges, {len(shifts)} needed")
        lags, charges, moments = [], [], []
        current = waves["probe"][1]
        for index, edge in enumerate(ref_edges[:len(shifts)]):
            if index % DETECTOR_PERIODS < DETECTOR_SKIP or edge - 1e-9 + T_REF > time[-1]:
                continue
            lags.append(float(fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge))
            window = (edge - 1e-9, edge - 1e-9 + T_REF)
            charges.append(lockmeas.window_mean(time, current, *window) * T_REF)
            moments.append(lockmeas.window_mean(time, (time - edge) * current, *window) * T_REF)

        # average each placement
        table = []
        for lag in placements:
            near = [(placed, charge) for placed, charge in zip(lags, charges) if abs(placed - lag) < 10e-12]
            if not near:
                raise BenchError(f"{name}: no period measured with fb {lag * 1e12:+.0f} ps behind ref")
            table.append(np.mean(near, axis=0))
            log(f"{name}: fb {lag * 1e12:+.0f} ps behind ref gives {table[-1][1] * 1e15:+.2f} fC a period")
        log(f"{name}: {self.steps[name]:.0f} s of CPU for {len(placements)} placements of {DETECTOR_PERIODS} periods")
        return lags, charges, moments, np.array(table)

    # oscillator alone
    def oscillator(self, bands, vin):
        """Bias, core, coil, first divider and buffer with their loads; vtune through the filter."""
        vdd = self.vdd
        lines = [
            f"vdd vdd 0 {vdd}",
            f"ven en_src 0 {vdd}",
            "ren en_src en 200",
            "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
            *self.bias_loads(("i_cp", "i_cml2", "i_c2c")),
            *[f"vband{bit} band{bit}_src 0 {source}\nrband{bit} band{bit}_src band{bit} 200" for bit, source in enumerate(bands)],
            "vhold hold_src 0 0",
            "rhold hold_src hold 200",
            "* The filter input is driven as the pump would hold it, so vtune sees R3 as in the loop.",
            f"vin in 0 {vin}",
            "xlpf in vtune_f hold v_mid vdd 0 lpf",
            "vprobe vtune_f vtune 0",
            "xvco vco_p vco_n vtune i_vco band0 band1 band2 hold vdd 0 vco_core",
            "xcoil vco_p vco_n coil_ct vdd 0 coil",
            "xdiv1 vco_p vco_n div1_p div1_n i_cml1 vdd 0 cml_div2",
            "* second divider input and wire",
            "xdiv2_in_p div1_p 0 cap_cmim w=4u l=4u",
            "xdiv2_in_n div1_n 0 cap_cmim w=4u l=4u",
            "xcw_div1_p div1_p 0 cparasitic c=5f",
            "xcw_div1_n div1_n 0 cparasitic c=5f",
            "xbuf vco_p vco_n outp outn i_buf vdd 0 outbuf",
            "* serializer input: gate and wire on each side",
            "xload_gate_p outp 0 cap_cmim w=7.3u l=7.3u",
            "xload_gate_n outn 0 cap_cmim w=7.3u l=7.3u",
            "xload_wire_p outp 0 cparasitic c=40f",
            "xload_wire_n outn 0 cparasitic c=40f",
        ]
        return lines

    def slow_nodes(self):
        """Internal nodes of the core that settle slowly after start-up (well and bias taps, the tail gate filter)."""
        body = re.search(r"(?ims)^\.subckt\s+vco_core\b(.*?)^\.ends", self.text)
        if not body:
            raise BenchError("the netlist holds no vco_core")
        ports = body.group(1).splitlines()[0].split()
        nodes = []
        for line in body.group(1).splitlines()[1:]:
            words = line.split("$", 1)[0].split()
            if len(words) > 3 and "rppd" in (word.lower() for word in words):
                nodes += [word for word in words[1:3] if word not in ports and word not in nodes]
        return nodes

    def band_staircase(self):
        """Frequency of every band at v_mid, the bands stepped in Gray order so that one bit moves at a time.

        A bank switch that turns on takes several nanoseconds to pull its nodes down, the four-unit
        switch longest, so the run starts with bit 2 set and each band is held for BAND_DWELL and
        measured over its last MEASURE_SPAN.
        """
        order = [(code ^ (code >> 1)) ^ 4 for code in range(BANDS)]
        bounds = [0.0] + [FIRST_DWELL + BAND_DWELL * index for index in range(BANDS)]
        sources = [staircase([self.vdd * ((band >> bit) & 1) for band in order], bounds) for bit in range(3)]
        body = [*self.oscillator(sources, f"{self.v_mid}"),
                f".ic v(vtune)={self.v_mid:.4f} v(vtune_f)={self.v_mid:.4f} v(xlpf.nz)={self.v_mid:.4f}",
                f".ic v(vco_p)={self.v_mid + 0.1:.4f} v(vco_n)={self.v_mid - 0.1:.4f}"]
        waves = self.transient("bands", body, bounds[-1], ["v(vco_p,vco_n)", "v(vtune)"])
        middles, frequency, _, _ = lockmeas.cycle_points(*waves["v(vco_p,vco_n)"], waves["v(vtune)"][1])
        settled = np.zeros(BANDS)
        for band, stop in zip(order, bounds[1:]):
            early = frequency[(middles > stop - MEASURE_SPAN) & (middles <= stop - MEASURE_SPAN / 2)]
            late = frequency[(middles > stop - MEASURE_SPAN / 2) & (middles <= stop)]
            if early.size < 3 or late.size < 3:
                raise BenchError(f"band {band} has too few cycles to measure")
            settled[band] = np.mean(np.concatenate([early, late]))
            if abs(np.mean(late) / np.mean(early) - 1) > 5e-4:
                log(f"band {band} still moves {1e2 * (np.mean(late) / np.mean(early) - 1):+.3f} % over its last {MEASURE_SPAN * 1e9:.0f} ns")
        log("bands at v_mid: " + " ".join(f"{f / 1e9:.4f}" for f in settled) + " GHz")
        if np.any(np.diff(settled) >= 0):
            raise BenchError("the band frequencies do not fall with the code")
        return settled

    def level_staircase(self, band, levels, name):
        """Settled frequency, vtune and varactor charge at each vtune level of one band.

        Returns the levels' vtune, frequency and charge, the share of K_vco that follows vtune at
        once, the time constant of the rest, and the slow nodes' means at each level.
        """
        levels = list(levels)
        bounds = [0.0] + [FIRST_DWELL + LEVEL_DWELL * index for index in range(len(levels))]
        stop = bounds[-1]
        bits = [f"{self.vdd * ((band >> bit) & 1)}" for bit in range(3)]
        slow = self.slow_nodes()
        body = [*self.oscillator(bits, staircase(levels, bounds)),
                f".ic v(vtune)={levels[0]:.4f} v(vtune_f)={levels[0]:.4f} v(xlpf.nz)={levels[0]:.4f}",
                f".ic v(vco_p)={self.v_mid + 0.1:.4f} v(vco_n)={self.v_mid - 0.1:.4f}"]
        vectors = ["v(vco_p,vco_n)", "v(vtune)", "i(vprobe)", *[f"v(xvco.{node})" for node in slow]]
        waves = self.transient(name, body, stop, vectors)
        middles, frequency, vtune, charge = lockmeas.cycle_points(*waves["v(vco_p,vco_n)"], waves["v(vtune)"][1],
                                                                  waves["i(vprobe)"][1])
        steps = [START_SKIP, *bounds[1:]]
        f_settled, f_jump, tau, _ = lockmeas.settled_levels(middles, frequency, steps, skip=SETTLE_SKIP)
        v_settled, _, _, _ = lockmeas.settled_levels(middles, vtune, steps, skip=SETTLE_SKIP, tau=tau)
        q_settled, _, _, leak = lockmeas.settled_levels(middles, charge, steps, skip=SETTLE_SKIP, tau=tau, drift=True)

        # share of each step that the frequency takes at once
        dwell = np.diff(steps)
        before = f_settled[:-1] + f_jump[:-1] * np.exp(-dwell[:-1] / tau)
        fast = (f_settled[1:] + f_jump[1:] - before) / (f_settled[1:] - f_settled[:-1])
        share = float(np.median(fast))
        if not 0.2 < share <= 1.2:
            raise BenchError(f"{name}: the oscillator follows {share:.2f} of a vtune step at once")

        # slow node means over the last third of each level
        t = waves["v(vtune)"][0]
        means = []
        for start, end in zip(steps[:-1], steps[1:]):
            inside = (t > end - (end - start) / 3) & (t <= end)
            means.append({node: float(np.mean(waves[f"v(xvco.{node})"][1][inside])) for node in slow})
        log(f"{name}: band {band}, " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(v_settled, f_settled))
            + f"; {100 * share:.0f} % of a step at once, the rest in {tau * 1e9:.0f} ns, leakage {leak * 1e9:.0f} nA")
        return v_settled, f_settled, q_settled, share, tau, means

    # whole loop
    def stimulus(self, band, vtune, slow, cp_en_at=None, ref_delay=0.0, aligned=False, controls=None):
        """Supplies, logic levels, reference and loads around the pll top.

        With `aligned`, cp_en is a pulse that stays low until the control block sets its delay.
        `controls` replaces the sources of the band, hold and cp_en pins.
        """
        vdd = self.vdd
        bits = [(band >> bit) & 1 for bit in range(3)]
        cp_en = "0" if cp_en_at is None else f"pwl(0 0 {cp_en_at:.6e} 0 {cp_en_at + 50e-12:.6e} {vdd})"
        if aligned:
            cp_en = f"pulse(0 {vdd} 1 50p 50p 1 2)"
        if controls is None:
            controls = [
                *[f"vband{bit} band{bit}_src 0 {vdd * value}\nrband{bit} band{bit}_src band{bit} 200" for bit, value in enumerate(bits)],
                "vhold hold_src 0 0",
                "rhold hold_src hold 200",
                f"vcp_en cp_en_src 0 {cp_en}",
                "rcp_en cp_en_src cp_en 200",
            ]
        half = T_REF / 2 - 50e-12
        lines = [
            f"vdd vdd 0 {vdd}",
            f"ven en_src 0 {vdd}",
            "ren en_src en 200",
            *controls,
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
            f".ic v(xdut.vco_p)={self.v_mid + 0.1:.4f} v(xdut.vco_n)={self.v_mid - 0.1:.4f}",
            "* The core's well and bias taps and its tail gate filter start at their means in the",
            "* oscillator staircase, so the oscillator does not drift while the loop settles; the",
            "* filter's time constant would otherwise hold the tail low for the first microseconds.",
            ".ic " + " ".join(f"v(xdut.xvco.{node})={value:.5f}" for node, value in slow.items()),
            "* A TSPC flop has no DC state, so each one starts from a set internal node.",
            ".ic " + " ".join(f"v(xdut.{flop}.nc)=0" for flop in TSPC_FLOPS),
            "* The PFD starts with UP set, so the first fb edge closes that pulse and every later",
            "* ref edge leads its fb edge. Otherwise an early fb edge can leave the PFD pairing",
            "* each fb edge with the next ref edge, 4.5 ns of lead in place of 0.5 ns of lag.",
            f".ic v(xdut.xpfd.xffup.net5)={vdd} v(xdut.xpfd.xffup.net2)=0 v(xdut.xpfd.xffdn.net5)=0 v(xdut.xpfd.xffdn.net2)={vdd}",
        ]
        return [line for line in lines if line != ".ic "]

    def preview(self, name, band, vtune, slow, length, span=None):
        """The whole deck with the pump off: VCO frequency, edges and the divider's delays.

        Everything is measured over the last `span` of the run (the second half when None).
        """
        waves = self.transient(name, self.stimulus(band, vtune, slow), length, PREVIEW_VECTORS)
        return self.preview_figures(name, waves, length, length / 2 if span is None else span)

    def preview_figures(self, name, waves, end, span):
        """VCO frequency, edges and the divider's delays over the `span` before `end`, pump off."""
        vectors = PREVIEW_VECTORS
        start = end - span
        half = 0.5 * self.vdd
        clocks = 0.2 * end

        def edges(vector, level, edge="rise"):
            found = crossings(*waves[vector], level, edge)
            return found[(found > start) & (found <= end)]

        vco = edges(vectors[0], 0.0)
        if vco.size < 20:
            raise BenchError(f"{name}: the VCO made {vco.size} cycles after {start * 1e9:.0f} ns")
        frequency = (vco.size - 1) / (vco[-1] - vco[0])

        # divider delay, stage by stage
        chain = [(vectors[0], 0.0, vectors[1], 0.0), (vectors[1], 0.0, vectors[2], 0.0), (vectors[2], 0.0, vectors[3], half),
                 (vectors[3], half, vectors[4], half), (vectors[4], half, vectors[5], half), (vectors[5], half, vectors[6], half)]
        delay = 0.0
        for source, source_level, target, target_level in chain:
            delay += lockmeas.stage_delay(edges(source, source_level, "both" if source_level == 0.0 else "rise"),
                                          edges(target, target_level, "both" if target_level == 0.0 else "rise"))

        # logic clock delays and the PFD's reset pulse
        def clock_edges(vector):
            found = crossings(*waves[vector], half, "both")
            return found[(found > clocks) & (found <= end)]

        def before_end(vector, edge):
            found = crossings(*waves[vector], half, edge)
            return found[found <= end]

        log_delay = lockmeas.stage_delay(before_end("v(xdut.ref_pfd)", "rise"), clock_edges("v(clk_log)"))
        mon_delay = lockmeas.stage_delay(before_end("v(xdut.fb)", "fall"), clock_edges("v(clk_mon)"))
        widths = []
        for vector in ("v(xdut.up)", "v(xdut.dn)"):
            rises, falls = edges(vector, half, "rise"), edges(vector, half, "fall")
            widths += [float(falls[falls > rise][0] - rise) for rise in rises if np.any(falls > rise)]
        if not widths:
            raise BenchError(f"{name}: no PFD pulse")
        reset = float(min(widths))
        return {"frequency": frequency, "fb": edges("v(xdut.fb)", half), "ref": edges("v(xdut.ref_pfd)", half),
                "div_delay": delay, "log_delay": log_delay, "mon_delay": mon_delay, "reset": reset}

    def aligned_settle(self, band, vtune, slow, vectors):
        """The whole deck from its start: the pump off until the reference is placed, then settling.

        The run stops at FB_FIRST and at LEAD_IN to read the last fb edge before each, and so fb's
        period, and the phase of the PFD's reference edge against the source's delay (the
        reference is inverted on its way in). It stops again at the first moment after LEAD_IN at
        which the source has been low for 50 ps, and there moves the source's delay so that the
        PFD's next reference edge comes PRESET_ERROR before a later fb edge; the pump is enabled
        1.5 ns after that fb edge and the run goes on for SETTLE. The source is low on both sides
        of the move, so the reference has one long phase and no step. Returns the waves and the
        moments placed.
        """
        longest = LEAD_IN + 4 * T_REF + SETTLE
        data = self.folder / "settle.txt"
        control = [
            *self.place_reference(FB_FIRST, LEAD_IN, longest, PRESET_ERROR, "vcp_en"),
            f"let t_end = cp_en_at + {SETTLE:.6e}",
            "stop when time > $&t_end",
            "resume",
            f"wrdata {data} " + " ".join(vectors),
        ]
        body = self.stimulus(band, vtune, slow, aligned=True)
        text = self.ngspice("settle", [*body, ".option method=trap"], control)
        placed = self.values(text, "placed")
        return self.read_run("settle", data, vectors), placed

    def place_reference(self, fb_first, lead_in, longest, error, enable):
        """Control lines that start the run and place the PFD's reference edge `error` ahead of fb.

        The run stops at fb_first and lead_in to read fb's last edge before each, and so its
        period, and the phase of the PFD's reference edge against the source's delay. It then
        stops once the source has been low for 50 ps and moves the source's delay there; pulse
        source `enable` rises 1.5 ns after the fb edge, at cp_en_at. The lines leave no stop set.
        """
        vdd, half = self.vdd, T_REF / 2 - 50e-12
        return [
            f"stop when time > {fb_first:.6e}",
            f"tran {STEP:.4e} {longest:.6e} 0 {STEP:.4e}",
            f"meas tran fb_a when v(xdut.fb)={0.5 * vdd:.4f} rise=last",
            "delete all",
            f"stop when time > {lead_in:.6e}",
            "resume",
            f"meas tran fb_b when v(xdut.fb)={0.5 * vdd:.4f} rise=last",
            f"meas tran ref_b when v(xdut.ref_pfd)={0.5 * vdd:.4f} rise=last",
            "let t_now = time[length(time) - 1]",
            f"let t_fb = (fb_b - fb_a) / floor((fb_b - fb_a) / {T_REF:.6e} + 0.5)",
            f"let ref_phase = ref_b - floor(ref_b / {T_REF:.6e}) * {T_REF:.6e}",
            f"let t_move = (floor((t_now - {REF_LOW:.4e}) / {T_REF:.6e}) + 1) * {T_REF:.6e} + {REF_LOW:.4e}",
            f"let fb_next = fb_b + (floor((t_move + {error:.4e} + ref_phase + 0.1e-9 - fb_b) / t_fb) + 1) * t_fb",
            f"let ref_delay = fb_next - {error:.4e} - ref_phase",
            "let cp_en_at = fb_next + 1.5e-9",
            "echo placed fb_period $&t_fb",
            "echo placed ref_phase $&ref_phase",
            "echo placed move $&t_move",
            "echo placed fb_next $&fb_next",
            "echo placed ref_delay $&ref_delay",
            "echo placed cp_en_at $&cp_en_at",
            "delete all",
            "stop when time > $&t_move",
            "resume",
            f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay 50p 50p {half:.6e} {T_REF:.6e} ]",
            f"alter @{enable}[pulse] = [ 0 {vdd} $&cp_en_at 50p 50p 1 2 ]",
            "delete all",
        ]

    def hold_tau(self):
        """Time constant of C1's voltage towards v_mid with hold asserted, from the window's low end."""
        vdd = self.vdd
        body = [f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}",
                "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
                *self.bias_loads(("i_cp", "i_vco", "i_cml1", "i_cml2", "i_c2c", "i_buf")),
                f"vhold hold 0 {vdd}",
                "xlpf in vtune hold v_mid vdd 0 lpf",
                "* varactor gates on vtune, the core's tail off",
                "xvco vco_p vco_n vtune 0 0 0 0 hold vdd 0 vco_core",
                f".ic v(in)={self.v_low} v(xlpf.nz)={self.v_low} v(vtune)={self.v_low}"]
        data = self.folder / "hold.txt"
        self.ngspice("hold", body, ["tran 1n 3u 0 1n uic", f"wrdata {data} v(xlpf.nz) v(v_mid)"])
        waves = read_wrdata(data, ["nz", "v_mid"])
        t, vtune = waves["nz"]
        target = waves["v_mid"][1][-1]
        reached = t[np.abs(vtune - target) <= abs(self.v_low - target) / math.e]
        if reached.size == 0 or abs(vtune[-1] - target) > 0.05 * abs(self.v_low - target):
            raise BenchError("vtune does not settle towards v_mid with hold asserted")
        return float(reached[0])


# loop model from the measured blocks
class Loop:
    """Model parameters against vtune, from the element, pump and oscillator measurements."""

    def __init__(self, elements, pump, levels, fast_share, tau, detector=None):
        self.elements = elements
        self.detector = detector
        self.latency = 0.0
        self.charges = None
        self.pump_voltage, self.pump_up, self.pump_dn = pump
        vtune, frequency, charge = levels
        order = np.argsort(vtune)
        self.vtune, self.frequency, self.charge = vtune[order], frequency[order], charge[order]
        if np.any(np.diff(self.frequency) <= 0):
            raise BenchError("the oscillator's frequency does not rise with vtune")
        self.curve = PchipInterpolator(self.vtune, self.frequency)
        self.capacitance = PchipInterpolator(self.vtune, self.charge).derivative()
        self.fast_share, self.tau = fast_share, tau

    def kvco(self, vtune):
        return float(self.curve.derivative()(vtune))

    def charge_curve(self):
        """Net charge of a pairing against its lag, from the detector's placements.

        Near lock the PFD's pulses grow faster than the lag, so the charge follows the measured
        placements, and beyond them it grows at the pump's own current.
        """
        if self.detector is None or self.charges is None:
            raise BenchError("the detector's placements are not measured")
        lags, charges = self.charges[:, 0], self.charges[:, 1]
        current = self.pump_current(self.detector[2])

        def charge(lag):
            if lag < lags[0]:
                return charges[0] + current * (lag - lags[0])
            if lag > lags[-1]:
                return charges[-1] + current * (lag - lags[-1])
            return float(np.interp(lag, lags, charges))
        return charge, current

    def pump_current(self, vtune):
        return 0.5 * float(np.interp(vtune, self.pump_voltage, self.pump_up) + np.interp(vtune, self.pump_voltage, self.pump_dn))

    def params(self, vtune):
        """Model parameters at one lock point; the detector's measured gain scales the pump current."""
        e = self.elements
        icp = self.pump_current(vtune)
        if self.detector is not None:
            offset, gain, where = self.detector
            icp *= gain / self.pump_current(where)
        c3 = float(self.capacitance(vtune))
        if not c3 > 0:
            raise BenchError(f"the varactor charge does not rise with vtune at {vtune:.3f} V")
        kvco = self.kvco(vtune)
        return LoopParams(icp=icp, r=e["r"], c1=e["c1"], c2=e["c2"] + e["pump_c"] + e["wire_cp_out"],
                          r3=e["r3"], c3=c3 + e["wire_vtune"], r_sense=e["r_sense"], c_sense=e["c_sense"],
                          kvco=kvco, kvco_fast=self.fast_share * kvco, vco_tau=self.tau,
                          divide=DIVIDE, f_ref=F_REF, latency=self.latency)

    def lock_point(self, target=F_OUT):
        return tuning.vtune_for(self.vtune, self.frequency, target)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def zero_estimate(table):
    """Lag at which the charge of a placement table (rows of lag and charge) first rises through zero."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError("the detector's table needs two or more finite rows of lag and charge")
    table = table[np.argsort(table[:, 0])]
    lags, charges = table[:, 0], table[:, 1]
    rising = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if rising.size != 1:
        raise BenchError(f"the charge crosses zero upwards {rising.size} times over the placements")
    low = rising[0]
    return float(lags[low] - charges[low] * (lags[low + 1] - lags[low]) / (charges[low + 1] - charges[low]))


def window_slopes(table, offset, window, reach=0.0):
    """Chords of charge against lag between neighbouring placements, with their middles within `window` of `offset`.

    Returns (middle lag, slope in A) pairs in order of lag. The placements must reach to within
    `reach` of both ends of the window, and every slope must be positive.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise BenchError("the detector's table needs two or more finite rows of lag and charge")
    table = table[np.argsort(table[:, 0])]
    lags, charges = table[:, 0], table[:, 1]
    if np.any(np.diff(lags) <= 0):
        raise BenchError("two placements share a lag")
    if lags[0] > offset - window + reach or lags[-1] < offset + window - reach:
        raise BenchError(f"the placements from {lags[0] * 1e12:+.1f} to {lags[-1] * 1e12:+.1f} ps do not cover "
                         f"{window * 1e12:.0f} ps either side of {offset * 1e12:+.1f} ps")
    middles = 0.5 * (lags[:-1] + lags[1:])
    slopes = np.diff(charges) / np.diff(lags)
    inside = np.abs(middles - offset) <= window
    if not (np.any(middles[inside] < offset) and np.any(middles[inside] >= offset)):
        raise BenchError("the window holds no chord on one side of the lock point")
    if np.any(slopes[inside] <= 0):
        raise BenchError("the charge falls as fb lags within the window")
    return [(float(middle), float(slope)) for middle, slope in zip(middles[inside], slopes[inside])]


def worst_over_slopes(groups, centre=CENTRE):
    """Spread of each slope case and over all of them.

    `groups` holds (slope label, [(case label, margin, crossover), ...]) pairs. Returns each
    group's Spread and the Spread over every case, whose labels name the slope case first.
    """
    groups = list(groups)
    if not groups:
        raise BenchError("no slope cases to judge")
    each = [(label, spread(cases, centre)) for label, cases in groups]
    every = [(f"{label}, {name}", margin, crossover) for label, cases in groups for name, margin, crossover in cases]
    return each, spread(every, centre)


def lock_range_cases(loop, middle, residual, name):
    """Model cases over the reachable lock range of one band: (label, margin, crossover, closed bw, K, vtune, margins)."""
    low, high = middle * (1 - residual / 100), middle * (1 + residual / 100)
    grid = np.linspace(loop.vtune[0], loop.vtune[-1], 241)
    inside = grid[(loop.curve(grid) >= low) & (loop.curve(grid) <= high)]
    if inside.size < 2 or loop.frequency[0] > low or loop.frequency[-1] < high:
        raise BenchError(f"{name}: the measured curve does not span the lock range {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    cases = []
    for vtune in inside[::4].tolist() + [inside[-1]]:
        model = LoopModel(loop.params(vtune))
        cases.append((f"{name} at {vtune:.3f} V", model.phase_margin(), model.crossover(), model.closed_loop_bw(),
                      model.params.kvco, vtune, model.margins()))
    return cases


def run_model(bench):
    failures = []

    # filter, pump and the search's band frequencies
    elements = bench.elements()
    log("elements: " + ", ".join(f"{name} {value:.4g}" for name, value in elements.items()))
    pump = bench.pump_currents()
    middles = bench.band_staircase()
    steps_pct = 100 * -np.diff(middles) / middles[1:]
    residual = tuning.residual_pct(steps_pct.max())
    candidates = [band for band in range(BANDS) if abs(F_OUT / middles[band] - 1) * 100 <= residual]
    band = tuning.search_band(middles, F_OUT)
    log(f"search keeps band {band}; bands within the {residual:.2f} % residual: {candidates}")
    if not candidates:
        raise BenchError("no band holds 6.4 GHz within the search residual")

    # oscillator over the window in every band that can hold lock
    levels = np.linspace(bench.v_low, bench.v_high, MODEL_LEVELS)
    loops, slow = {}, {}
    for candidate in sorted(set(candidates) | {band}):
        v, f, q, share, tau, means = bench.level_staircase(candidate, levels, f"tune_b{candidate}")
        loops[candidate] = Loop(elements, pump, (v, f, q), share, tau)
        slow[candidate] = means[len(means) // 2]

    # detector and divider latency at the search band's lock point
    lock_vtune = loops[band].lock_point()
    offset, gain, pump_latency, chords = bench.detector_window(lock_vtune)
    preview = bench.preview("delays", band, bench.v_mid, slow[band], MODEL_PREVIEW)
    latency = preview["div_delay"] + pump_latency
    log(f"latency: divider {preview['div_delay'] * 1e12:.0f} ps and detector to charge {pump_latency * 1e12:.0f} ps")

    # judge the lock range at the lock point's slope and at each chord within the window
    slope_cases = [("slope at lock", gain)]
    slope_cases += [(f"slope {(middle - offset) * 1e12:+.0f} ps from lock", slope) for middle, slope in chords]
    groups, cases_by_slope = [], {}
    for label, slope in slope_cases:
        cases = []
        for candidate in candidates:
            loops[candidate].detector = (offset, slope, lock_vtune)
            loops[candidate].latency = latency
            cases += lock_range_cases(loops[candidate], middles[candidate], residual, f"band {candidate}")
        cases_by_slope[label] = cases
        groups.append((label, [(name, margin, crossover) for name, margin, crossover, *_ in cases]))
    each, worst = worst_over_slopes(groups, CENTRE)
    for (label, slope), (_, found) in zip(slope_cases, each):
        log(f"{label}: {slope * 1e6:.1f} uA, worst margin {found.margin:.2f} deg at {found.margin_case}, "
            f"farthest crossover {found.crossover / 1e6:.3f} MHz at {found.crossover_case}")
    every = [(f"{label}, {case[0]}", *case[1:]) for label, cases in cases_by_slope.items() for case in cases]
    by_label = {case[0]: case for case in every}

    # report both K_vco ends at the lock point's slope
    cases = cases_by_slope["slope at lock"]
    low_k = min(cases, key=lambda case: case[4])
    high_k = max(cases, key=lambda case: case[4])
    for title, case in (("lowest K_vco", low_k), ("highest K_vco", high_k)):
        log(f"{title}: {case[4] / 1e6:.0f} MHz/V at {case[5]:.3f} V ({case[0]}), margin {case[1]:.1f} deg, "
            f"crossover {case[2] / 1e6:.2f} MHz, closed loop {case[3] / 1e6:.2f} MHz")
        log(f"{title}: {case[6].summary()}")
    log(f"worst margin at {worst.margin_case}, farthest crossover at {worst.crossover_case}")
    log(f"worst margin: {by_label[worst.margin_case][6].summary()}")
    log(f"farthest crossover: {by_label[worst.crossover_case][6].summary()}")
    loops[band].detector = (offset, gain, lock_vtune)
    loops[band].latency = latency
    nominal = loops[band].params(lock_vtune)
    slopes = [slope for _, slope in slope_cases]
    print(f"band = {band}")
    figure("kvco_min_mhz_per_v", low_k[4] / 1e6)
    figure("kvco_max_mhz_per_v", high_k[4] / 1e6)
    figure("pm_kvco_min_deg", low_k[1])
    figure("pm_kvco_max_deg", high_k[1])
    figure("bw_kvco_min_mhz", low_k[2] / 1e6)
    figure("bw_kvco_max_mhz", high_k[2] / 1e6)
    figure("pm_deg", worst.margin)
    figure("bw_mhz", worst.crossover / 1e6)
    figure("pm_unsampled_deg", min(case[6].unsampled_margin for case in every))
    figure("latency_ps", latency * 1e12)
    figure("closed_loop_bw_mhz", by_label[worst.crossover_case][3] / 1e6)
    figure("closed_loop_bw_min_mhz", min(case[3] for case in every) / 1e6)
    figure("closed_loop_bw_max_mhz", max(case[3] for case in every) / 1e6)
    figure("icp_ua", loops[band].pump_current(lock_vtune) * 1e6)
    figure("detector_gain_ua", gain * 1e6)
    figure("detector_offset_ps", offset * 1e12)
    figure("detector_slope_min_ua", min(slopes) * 1e6)
    figure("detector_slope_max_ua", max(slopes) * 1e6)
    figure("r_kohm", nominal.r / 1e3)
    figure("c1_pf", nominal.c1 * 1e12)
    figure("c2_pf", nominal.c2 * 1e12)
    figure("c3_pf", nominal.c3 * 1e12)
    figure("r_c1_ns", nominal.r * nominal.c1 * 1e9)
    figure("vtune_lock_v", lock_vtune)

    # logic clocks and hold from the whole deck with the pump off
    hold_tau = bench.hold_tau()
    reach = lockmeas.pump_reach(*pump)
    figure("div_delay_ps", preview["div_delay"] * 1e12)
    figure("pump_latency_ps", pump_latency * 1e12)
    figure("reset_ps", preview["reset"] * 1e12)
    figure("hold_tau_ns", hold_tau * 1e9)

    # jitter from the noise sources at this corner (estimated)
    # The jitter row is judged at typ alone, and the noise part costs about 10 CPU-minutes, so the
    # other corners run it only when KAHTI_NOISE_CORNERS=all (make noise-corners). The locked row
    # reads model.jitter_ps, so the estimate is this bench's and not a bench of its own.
    model = LoopModel(nominal)
    if bench.corner not in JITTER_CORNERS and os.environ.get("KAHTI_NOISE_CORNERS") != "all":
        log(f"jitter: not estimated at {bench.corner}; the jitter row is judged at "
            f"{', '.join(JITTER_CORNERS)} (make noise-corners runs it at every corner)")
    else:
        try:
            from kahti import noise, noisebench
            sources = noisebench.measure(bench.folder / "noise", bench.header, bench.netlist, bench.vdd, bench.temp,
                                         vtune=lock_vtune, corner=bench.corner)
            estimate = noise.estimate(model, sources)
            log("jitter by source (estimated): " + ", ".join(f"{name} {estimate.jitter(name) * 1e15:.0f} fs"
                                                            for name in estimate.ranked()))
            estimate.write_csv(bench.folder / "phase_noise.csv")
            figure("jitter_ps", estimate.jitter() * 1e12)
        except Exception as error:
            failures.append(f"jitter: {type(error).__name__}: {error}")
            log(failures[-1])

    # cold start with the logic
    try:
        from kahti import logicsim
        from kahti.plant import PlantParams
        # The sweep stops 20 mV short of each rail, where a source with no headroom is taken to give nothing.
        voltage, up, dn = (values.tolist() for values in pump)
        plant = PlantParams(band_hz=tuple(float(f) for f in middles), kvco_hz_per_v=nominal.kvco,
                            v_mid=bench.v_mid, v_low=reach[0], v_high=reach[1], icp=nominal.icp,
                            pump_voltage=[0.0, *voltage, bench.vdd], pump_up=[up[0], *up, 0.0], pump_dn=[0.0, *dn, dn[-1]],
                            r=nominal.r, c1=nominal.c1, c2=nominal.c2, r3=nominal.r3, c3=nominal.c3,
                            r_sense=nominal.r_sense, c_sense=nominal.c_sense, hold_tau=hold_tau,
                            div_delay=preview["div_delay"], log_delay=preview["log_delay"],
                            mon_delay=preview["mon_delay"], static_offset=-offset, f_ref=F_REF, divide=DIVIDE)
        times = []
        for mon_phase, log_phase in ((0, 0), (1, 1), (2, 0), (3, 1)):
            start = logicsim.cold_start(plant, bench.folder / f"cold_{mon_phase}{log_phase}", mon_phase, log_phase)
            log(f"cold start, clk_mon phase {mon_phase}, clk_log phase {log_phase}: lock {start.lock_us} us, "
                f"band {start.band}, cal_fail {start.cal_fail}")
            if start.lock_us is None or start.cal_fail:
                raise BenchError(f"no lock from a cold start with phases {mon_phase} and {log_phase}")
            times.append(start.lock_us)
        figure("cold_lock_us", max(times))
    except Exception as error:
        failures.append(f"cold start: {type(error).__name__}: {error}")
        log(failures[-1])

    log(f"CPU time of the ngspice runs: {bench.cpu:.0f} s")
    return failures


def choose_preset(loop, lock_vtune, cycles):
    """vtune start below lock whose last cycles in the model stay closest to lock.

    For each start the model gives the largest error over the last LAST_CYCLES and the movement
    over them, and the start with the smaller of the two larger ones is kept. The movement alone
    kept starts whose run ended on a slow undershoot (-48 ps at fast in the model and -49 ps on
    transistors after a 0.5 ns step), so both count. Returns (vtune, largest error, movement).
    """
    model = LoopModel(loop.params(lock_vtune))
    charge, current = loop.charge_curve()
    best = None
    for below in np.arange(0.0, 0.1201, 0.005):
        lags, _ = model.settle(cycles, PRESET_ERROR, -model.params.kvco * below, charge=charge, current=current)
        last = lags[-LAST_CYCLES:]
        error, tail = float(np.max(np.abs(last))), float(np.max(np.abs(last - lags[-1])))
        if best is None or max(error, tail) < max(best[1], best[2]):
            best = (below, error, tail)
    return lock_vtune - best[0], best[1], best[2]


def run_loop(bench):
    vdd = bench.vdd

    # filter, pump and the band the search keeps
    elements = bench.elements()
    voltage, up_curve, dn_curve = pump = bench.pump_currents()
    middles = bench.band_staircase()
    band = tuning.search_band(middles, F_OUT)

    # K_vco and the varactor around the lock point
    guess = bench.v_mid + (F_OUT - middles[band]) / 600e6
    guess = min(max(guess, bench.v_low + LOOP_SPLIT), bench.v_high - LOOP_SPLIT)
    v, f, q, share, tau, means = bench.level_staircase(band, [guess + LOOP_SPLIT, guess - LOOP_SPLIT, guess], "tune")
    loop = Loop(elements, pump, (v, f, q), share, tau)
    lock = loop.lock_point()
    kvco = loop.kvco(lock)
    if not bench.v_low <= lock <= bench.v_high:
        raise BenchError(f"6.4 GHz needs vtune {lock:.3f} V at band {band}, outside the window")
    up, dn = float(np.interp(lock, voltage, up_curve)), float(np.interp(lock, voltage, dn_curve))
    log(f"band {band}: lock near {lock:.4f} V, K_vco {kvco / 1e6:.1f} MHz/V, UP {up * 1e6:.1f} uA, DN {dn * 1e6:.1f} uA")
    offset, gain, pump_latency, loop.charges = bench.detector(lock)
    loop.detector = (offset, gain, lock)

    # The divider's delay is measured by the settling run, which needs the preset, so the preset
    # is chosen with the detector's latency alone.
    loop.latency = pump_latency

    # start below lock by what the model says cancels the lag's charge
    cycles = int(SETTLE / T_REF) - 1
    vtune, model_error, tail = choose_preset(loop, lock, cycles)
    slow = means[-1]
    log(f"preset {vtune:.4f} V, {1e3 * (lock - vtune):.0f} mV below lock (model: largest error "
        f"{model_error * 1e12:.2f} ps and movement {tail * 1e12:.2f} ps over the last {LAST_CYCLES} cycles)")

    # one run: the pump off for the lead-in, the reference placed 0.5 ns ahead of fb, then settling
    log(f"settling run: {LEAD_IN * 1e9:.0f} ns of lead-in with the pump off, then {SETTLE * 1e6:.2f} us "
        f"after the pump is enabled")
    vectors = list(dict.fromkeys([*PREVIEW_VECTORS, "v(xdut.vtune)", "i(vdd)"]))
    waves, placed = bench.aligned_settle(band, vtune, slow, vectors)
    points, cpu = bench.steps["settle"]
    cp_en_at = placed["cp_en_at"]
    stop = cp_en_at + SETTLE
    log(f"reference moved at {placed['move'] * 1e9:.3f} ns to a delay of {placed['ref_delay'] * 1e9:.3f} ns, "
        f"so that the PFD's edge ({placed['ref_phase'] * 1e12:.0f} ps after the source's delay) comes "
        f"{PRESET_ERROR * 1e9:.1f} ns ahead of fb at {placed['fb_next'] * 1e9:.3f} ns (fb period "
        f"{placed['fb_period'] * 1e12:.1f} ps); pump enabled at {cp_en_at * 1e9:.3f} ns")

    # the lead-in with the pump off, as a preview: frequency, divider delay and reset pulse
    preset = bench.preview_figures("settle", waves, LEAD_IN, PREVIEW_SPAN)
    log(f"lead-in: VCO {preset['frequency'] / 1e9:.5f} GHz, divider delay {preset['div_delay'] * 1e12:.0f} ps, "
        f"reset pulse {preset['reset'] * 1e12:.0f} ps")

    # The lead-in locks where its own frequency says, which the model takes, and the model takes
    # the frequency error that the run has when the pump is enabled.
    deck_lock = vtune + (F_OUT - preset["frequency"]) / kvco
    log(f"whole deck after {LEAD_IN * 1e9:.0f} ns locks near {deck_lock:.4f} V, "
        f"{1e3 * (deck_lock - lock):+.1f} mV from the oscillator bench's {lock:.4f} V")
    lock = deck_lock

    t, ref_wave = waves["v(xdut.ref_pfd)"]
    ref_edges = crossings(t, ref_wave, 0.5 * vdd, "rise")
    fb_edges = crossings(*waves["v(xdut.fb)"], 0.5 * vdd, "rise")
    ref_edges = ref_edges[ref_edges > cp_en_at]
    vco_edges = crossings(*waves["v(xdut.vco_p,xdut.vco_n)"], 0.0, "rise")
    vtune_wave = waves["v(xdut.vtune)"][1]

    # lock figures
    edge_times, errors = lockmeas.phase_errors(ref_edges, fb_edges)
    lag = float(errors[0])
    move = lockmeas.first_move(t, vtune_wave, (cp_en_at - T_REF, cp_en_at), (cp_en_at + T_REF, cp_en_at + 2 * T_REF))
    lock_error = lockmeas.lock_error(ref_edges, fb_edges, LAST_CYCLES)
    mean, residual = lockmeas.offset_and_residual(ref_edges, fb_edges, LAST_CYCLES)
    drift = lockmeas.window_drift(t, vtune_wave, ref_edges, LAST_CYCLES)
    count, count_error = lockmeas.cycle_count(vco_edges, ref_edges, 10)
    window = (ref_edges[-LAST_CYCLES - 1], ref_edges[-1])
    power = lockmeas.mean_power(t, -waves["i(vdd)"][1], vdd, *window)

    # second harmonic of the oscillator on vtune over whole VCO cycles
    last = vco_edges[(vco_edges >= window[0]) & (vco_edges <= window[1])]
    f_vco = (last.size - 1) / (last[-1] - last[0])
    ripple = lockmeas.harmonic_amplitude(t, vtune_wave, 2 * f_vco, last[0], last[-1])

    # the model from the same start
    before = vco_edges[(vco_edges > cp_en_at - 8e-9) & (vco_edges < ref_edges[0])]
    frequency_error = (before.size - 1) / (before[-1] - before[0]) - F_OUT
    if not np.array_equal(edge_times, ref_edges[:edge_times.size]) or edge_times.size < ref_edges.size - 1:
        raise BenchError("a reference edge has no fb edge within half a period")
    loop.latency = preset["div_delay"] + pump_latency
    model = LoopModel(loop.params(lock))
    charge, current = loop.charge_curve()
    lags, _ = model.settle(errors.size, lag, frequency_error, charge=charge, current=current)
    # The gap is a share of the step at the first edge, which the placement sets to within the
    # prediction of fb's edge from its period before LEAD_IN.
    gap = lockmeas.largest_gap(errors, lags, abs(lag))
    log(f"model from {lag * 1e12:.0f} ps and {frequency_error / 1e6:+.2f} MHz: largest gap {gap * abs(lag) / 100 * 1e12:.1f} ps; "
        f"last edge {lags[-1] * 1e12:+.1f} ps against {errors[-1] * 1e12:+.1f} ps")
    np.savetxt(bench.folder / "step_compare.txt", np.column_stack([edge_times, errors, lags]),
               header="ref edge (s), transistor fb - ref (s), model fb - ref (s)")
    settle_points, settle_cpu = bench.steps["settle"]

    # figures
    print(f"band = {band}")
    figure("kvco_mhz_per_v", kvco / 1e6)
    print(f"kvco_sign = {int(np.sign(kvco))}")
    figure("f_mid_ghz", middles[band] / 1e9, 6)
    figure("vtune_lock_v", lock)
    figure("vtune_preset_v", vtune)
    figure("icp_up_ua", up * 1e6)
    figure("icp_dn_ua", dn * 1e6)
    figure("detector_gain_ua", gain * 1e6)
    figure("detector_offset_ps", offset * 1e12)
    figure("div_delay_ps", preset["div_delay"] * 1e12)
    figure("pump_latency_ps", pump_latency * 1e12)
    figure("reset_ps", preset["reset"] * 1e12)
    figure("cost_ms_per_step", 1e3 * cpu / points)
    figure("settle_cpu_min", settle_cpu / 60)
    figure("start_lag_ps", abs(lag) * 1e12)
    figure("start_offset_mhz", abs(frequency_error) / 1e6)
    figure("vtune_end_v", float(np.interp(stop, t, vtune_wave)))
    figure("lock_error_ps", lock_error * 1e12)
    figure("mean_offset_ps", abs(mean) * 1e12)
    print(f"offset_sign = {int(np.sign(mean))}")
    figure("residual_ps", residual * 1e12)
    figure("vtune_drift_uv", abs(drift) * 1e6)
    figure("ripple_2f0_mv", ripple * 1e3)
    print(f"count_error = {count_error}")
    print(f"vco_cycles = {count}")
    print(f"correction_ok = {lockmeas.correction_ok(lag, kvco, move)}")
    figure("power_mw", power * 1e3)
    figure("model_error_pct", gap)
    log(f"CPU time of the ngspice runs: {bench.cpu:.0f} s")
    return []


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit("usage: pll.py model|loop")
    bench = Bench(sys.argv[1])
    log(f"{bench.kind} bench, corner {bench.corner}, vdd {bench.vdd} V, {bench.temp:g} C")
    try:
        failures = run_model(bench) if bench.kind == "model" else run_loop(bench)
    except (BenchError, ModelError, WaveformError, tuning.TuningError, ValueError) as error:
        sys.exit(f"pll: {error}")
    if failures:
        sys.exit("pll: " + "; ".join(failures))


if __name__ == "__main__":
    main()
