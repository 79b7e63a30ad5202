#!/usr/bin/env python3
"""Bias block bench"""

import os
import sys

import numpy as np

from kahti import biasmeas, spice
from kahti.waves import WaveformError, read_wrdata

# output pin, mirror device in the bias block and its nominal current at typ
OUTPUTS = {
    "i_cp": ("xmpcp", 50e-6),
    "i_vco": ("xmpvco", 100e-6),
    "i_cml1": ("xmpcml1", 100e-6),
    "i_cml2": ("xmpcml2", 50e-6),
    "i_c2c": ("xmpc2c", 50e-6),
    "i_buf": ("xmpbuf", 100e-6),
}
LEG = "xmnkick"

# The leg counts as off below 0.1 uA, which the amplifier cancels with 2 to 3 mV of offset.
LEG_THRESHOLD = 0.1e-6

# en step and supply ramp
EN_AT = 0.1e-6
EN_RUN = 2.0e-6
EN_STEP = 1e-9
RAMP = 10e-6
RAMP_HOLD = 2.0e-6
RAMP_STEP = 5e-9
FINAL_WINDOW = 50e-9
SETTLED = 2


def log(message):
    print(f"bias: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def current(device):
    return f"@n.xbias.{device}.nsg13_lv_{'nmos' if device.startswith('xmn') else 'pmos'}[ids]"


class Bench:
    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = spice.environment("bias")
        self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        self.temp = os.environ.get("SIGNOFF_TEMP", "?")
        self.cpu = 0.0

    def circuit(self, supply, enable):
        """The bias block with every output feeding the block that takes it in the pll top level."""
        return [
            "* supply and enable, en through the logic's output resistance",
            f"vdd vdd 0 {supply}",
            f"ven en_src 0 {enable}",
            "xren en_src en 0 rppd w=2u l=1.5u b=0",
            "xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias",
            "* pump disabled and idle into the filter held at v_mid, as while the band is searched",
            "xcp 0 vdd 0 vdd cp_out i_cp 0 vdd 0 cp",
            "xlpf cp_out vtune vdd v_mid vdd 0 lpf",
            "* oscillator at band 3 on its coil, held still, its tail filter bypassed by hold",
            "* The resistor across the tank is below the pairs' negative resistance, so the core",
            "* keeps its DC point without a 6.4 GHz transient.",
            "xvco vco_p vco_n vtune i_vco vdd vdd 0 vdd vdd 0 vco_core",
            "xcoil vco_p vco_n coil_ct vdd 0 coil",
            "xdamp vco_p vco_n 0 rppd w=10u l=1.7u b=0",
            "* divider and converter input devices, copied",
            "* With the oscillator still, the dividers' clock inputs sit balanced and the CML",
            "* latches run free near 3.5 GHz, so their tail diodes stand in for them.",
            "xdiv1_in i_cml1 i_cml1 0 0 sg13_lv_nmos w=5u l=0.2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u",
            "xdiv2_in i_cml2 i_cml2 0 0 sg13_lv_nmos w=2.5u l=0.2u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u",
            "xc2c_in i_c2c i_c2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
            "* output buffer into the serializer input",
            "xbuf vco_p vco_n buf_p buf_n i_buf vdd 0 outbuf",
            "xload_gate_p buf_p 0 cap_cmim w=7.3u l=7.3u",
            "xload_gate_n buf_n 0 cap_cmim w=7.3u l=7.3u",
            "xload_wire_p buf_p 0 cparasitic c=40f",
            "xload_wire_n buf_n 0 cparasitic c=40f",
        ]

    def ngspice(self, name, body, control):
        """Run deck NAME on one thread and return its log."""
        log(f"running {name}")
        try:
            text, cpu = spice.run(self.folder, name, "KAHTI bias bench", (self.header, self.netlist), body, control)
        except spice.SpiceError as error:
            raise SystemExit(f"bias: {error}")
        self.cpu += cpu
        return text

    def operating_point(self):
        """Each output current, the amplifier's input offset, v_mid and the leg current."""
        echoes = [f'echo "OP {pin} $&{current(device)}"' for pin, (device, _) in OUTPUTS.items()]
        echoes += [
            "let offset = v(xbias.x) - v(xbias.vref)",
            'echo "OP offset $&offset"',
            'echo "OP v_mid $&v(v_mid)"',
            f'echo "OP leg $&{current(LEG)}"',
        ]
        text = self.ngspice("op", self.circuit(self.vdd, self.vdd), ["op", *echoes])
        values = biasmeas.read_tagged(text, "OP", [*OUTPUTS, "offset", "v_mid", "leg"])
        return {pin: abs(values[pin]) for pin in OUTPUTS}, values

    def transient(self, name, supply, enable, step, stop):
        """Run a start-up transient and read every output current and the leg current."""
        vectors = [current(device) for device, _ in OUTPUTS.values()] + [current(LEG)]
        data = self.folder / f"{name}.txt"
        self.ngspice(name, [*self.circuit(supply, enable), ".option method=trap"], [
            "set wr_singlescale",
            "save " + " ".join(vectors),
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {data} " + " ".join(vectors),
        ])
        waves = read_wrdata(data, [*OUTPUTS, "leg"])
        if waves["leg"][0][-1] < stop * (1 - 1e-6):
            raise WaveformError(f"{name} stopped at {waves['leg'][0][-1]:.4g} s of {stop:.4g} s")
        return waves

    def run(self):
        log(f"corner {self.corner}, {self.vdd} V, {self.temp} C")

        # operating point
        reference, values = self.operating_point()
        offset = values["offset"]
        for pin, (_, nominal) in OUTPUTS.items():
            log(f"{pin} {reference[pin] * 1e6:.2f} uA ({100 * (reference[pin] / nominal - 1):+.1f} % of nominal)")
        log(f"amplifier offset {offset * 1e3:+.2f} mV, leg {abs(values['leg']) * 1e9:.2f} nA, v_mid {values['v_mid']:.4f} V")

        # start from en with the supply up
        vdd = self.vdd
        enable = f"pwl(0 0 {EN_AT:.4e} 0 {EN_AT + 100e-12:.4e} {vdd})"
        step = self.transient("en_step", vdd, enable, EN_STEP, EN_AT + EN_RUN)

        # start from a slow supply ramp with en tied high
        ramp = f"pwl(0 0 {RAMP:.4e} {vdd})"
        supply = self.transient("ramp", ramp, ramp, RAMP_STEP, RAMP + RAMP_HOLD)

        # settling and release of the start-up leg
        errors, releases, settled = [], [], []
        for name, waves, start in (("en step", step, EN_AT), ("supply ramp", supply, RAMP)):
            final = {pin: abs(value) for pin, value in biasmeas.final_values(waves, OUTPUTS, FINAL_WINDOW).items()}
            error, worst = biasmeas.settle_error_pct(final, reference)
            for pin in OUTPUTS:
                time, value = waves[pin]
                settled.append(biasmeas.release_time(time, np.abs(value) / final[pin] - 1, SETTLED / 100, start))
            release = biasmeas.release_time(*waves["leg"], LEG_THRESHOLD, start)
            shown = "never" if release is None else f"{release * 1e6:.3f} us"
            log(f"{name}: worst output {worst} {error:.3f} % from the operating point, leg below "
                f"{LEG_THRESHOLD * 1e9:.0f} nA after {shown}")
            errors.append(error)
            releases.append(release)

        # figures
        for pin in OUTPUTS:
            figure(f"{pin}_ua", reference[pin] * 1e6)
        figure("v_mid_v", values["v_mid"])
        figure("ota_offset_mv", abs(offset) * 1e3)
        figure("leg_na", abs(values["leg"]) * 1e9)
        figure("settle_error_pct", max(errors))
        log(f"CPU time of the ngspice runs: {self.cpu:.1f} s")
        if None in settled:
            raise SystemExit(f"bias: an output is still more than {SETTLED} % from its final value at the end of a transient")
        figure("settle_us", max(settled) * 1e6)
        if None in releases:
            raise SystemExit("bias: the start-up leg still conducts at the end of a transient")
        figure("leg_off_us", max(releases) * 1e6)


def main():
    try:
        Bench().run()
    except (biasmeas.BiasError, WaveformError) as error:
        raise SystemExit(f"bias: {error}")


if __name__ == "__main__":
    sys.exit(main())
