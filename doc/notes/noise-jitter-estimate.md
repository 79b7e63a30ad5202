# Phase noise by source and integrated jitter

The model bench estimates the output phase noise of the loop source by source and integrates it
into the rms jitter from 10 kHz to 100 MHz, which the specification limits to 1.5 ps at typical.
ngspice has no periodic noise analysis and its devices are silent in a transient, so every figure
here is an estimate built from simulated edges, simulated sensitivities and `.noise`. The
equations are in `model/kahti/noise.py`, the decks and their readers in
`model/kahti/noisebench.py`, and the tests in `tests/test_noise.py` and `tests/test_noisebench.py`.

## Using it

One call measures every source at the corner of the header and netlist that you pass, and a second
call shapes each one through the loop model:

```python
from kahti import noise, noisebench

sources = noisebench.measure(folder, header, netlist, vdd, celsius, corner="typ")
estimate = noise.estimate(loop, sources)
estimate.jitter()               # s rms, 10 kHz to 100 MHz
estimate.at(1e6, "pump")        # L(f) in dBc/Hz of one source, or of "total"
estimate.share("vco")           # share of the phase variance
estimate.ranked()               # sources, largest share first
estimate.write_csv(folder / "phase_noise.csv")
```

`loop` is a `phasemodel.LoopModel`. `measure` runs the pn bench's ISF measurement in
`folder/pn` unless you pass its result as `oscillator`, and holds the pump output at `vtune`
(VDD/2 unless given). The plot of the table is drawn with

    PYTHONPATH=model python3 doc/plots.py noise RUN_FOLDER doc/phase_noise.png

where RUN_FOLDER holds `phase_noise.csv` of the typical corner.

## Sources

| source | measured by | to the output |
|---|---|---|
| VCO | the pn bench's white and flicker parts at 1 MHz (ISF and `.noise`), continued as 1/f^2 and 1/f^3 | 1/(1+G) |
| charge pump | `.noise` of the output current with UP and DN on, the output held at vtune and i_ref from the bias block, gated by the on-time | `pump_to_output` |
| filter resistors | 4kTR at the corner temperature | `resistors()` |
| reference | stated as 1/f through -140 dBc/Hz at 10 kHz over a -155 dBc/Hz floor | N G/(1+G) |
| PFD | every switching node from the reference input buffer to the UP switch gate, and from the fb flop to the DN switch gate | N G/(1+G) |
| dividers | every switching node from the first CML stage to fb | N G/(1+G) |

L(f) is half the one-sided phase density, L = S_phi/2, and the jitter is the square root of the
integral of S_phi over 2 pi times 6.4 GHz. The integral is exact for a power law between the
points of the grid (40 a decade).

### Charge pump

The pump adds noise only while a source is switched to the output, which in lock is the UP or DN
pulse. The noise current is therefore gated by a pulse of length t_on once a reference period. A
gate of duty d = t_on f_ref folds image m of the spectrum onto the offset with weight
(d sinc(m d))^2. The weights add up to d, so white noise keeps d of its density and noise far
below the reference (flicker) keeps d^2. t_on is the longer of the UP and DN pulses at the switch
gates in the transient below, with ref and fb edges in phase at their sources.

### PFD and dividers

A timing edge moves by the charge that noise adds to a node while it switches, divided by the
current that moves the node. The bench finds, for each node on the path of the edge that reaches
the pump, the instant it crosses its mid level in a transient, and freezes the whole circuit
there: every node of the dividers and the PFD is held by a DC source at its voltage at that
instant. `.noise` then gives the short-circuit current noise i_n^2 into the node from the devices
connected to it, and the operating point gives the current I that moves it. The node gathers
noise for the window tau from 10 % of its swing to its crossing. Its edge moves by q/I, with q the
integral of i_n over tau, once a reference period, so the same gating applies with d = tau f_ref,
and the phase at the PFD input is (2 pi / I)^2 times the gated current density.

| path | nodes | ends on |
|---|---|---|
| divider | cml1 and cml2 outputs (differential), cml2cmos pair output, inverter output, buffer, output, and nc and q of each TSPC flop | fb rising |
| UP | reference buffer output, the up flop's clkneg, clkpos, slave node, net1 and Q, ups1, ups, upg, uph, upt, upb | upb falling |
| DN | the dn flop's clkneg, clkpos, slave node, net1 and Q, dns1, dns, dng, dnh, dnn1, dn | dn rising |

Each earlier node takes its latest crossing before the crossing of the node after it. The reset
path is left out, because it ends UP and DN together and its noise cancels. The input of the
cml2cmos inverter is left out as well, because it is moved through its coupling capacitor and no
device current drives it.

## Decks

| deck | what it runs | CPU a corner |
|---|---|---|
| `noise_edges` | A 16 ns transient at 2 ps. The divider chain is driven by a 6.4 GHz sine of the oscillator's amplitude through 51 Ohm, and fb is loaded by a kit flop clock and the monitor divider. The reference buffer drives the PFD, the pump, the filter and 400 fF of varactor, with ref and fb through 51 Ohm into kit inverters. The bias block feeds the dividers and the pump. | 80 to 120 s |
| `noise_sources` | 35 frozen states, each an operating point and a `.noise` sweep from 1 kHz to 16 GHz at 5 points a decade. The pump has its own bias block and runs with UP alone (a check that the bias has started) and then with both sources on, at 20 points a decade. | 60 to 90 s |

Each `.noise` leaves its spectrum in the plot before the integrated one, and the deck writes it
from there (`setplot previous`). Naming the plot does not work, because ngspice does not restart
the numbers of its noise plots after `destroy all` when operating points were run in between.

The figures were taken on a shared machine, where the two decks took 137 to 204 s a corner. The pn
bench's measurement comes on top, at 13 to 22 minutes a corner on the same machine.

## Results

Schematic netlists, every figure an estimate. Each corner was measured with
`noisebench.measure` through `signoff sim` of a development configuration holding every cell, with
the bias block feeding the oscillator's tail in the pn measurement. The loop is the typical one at
every corner (I_cp 150 uA, R 9.4 kOhm, C1 18.9 pF, C2 1.0 pF, R3 2 kOhm, C3 0.4 pF, sense branch
50 kOhm and 1 pF, K_vco 616 MHz/V), with its crossover at 3.55 MHz and 55.0 deg of margin, because
the model bench that takes the loop from the block benches of each corner had not run yet. The slow and fast
columns therefore show the sources of their corner through the typical loop.

| figure | typ | slow | fast |
|---|---|---|---|
| jitter, 10 kHz to 100 MHz (ps rms) | 0.38 | 0.50 | 0.28 |
| L(100 kHz) (dBc/Hz) | -105.6 | -101.9 | -108.8 |
| L(1 MHz) (dBc/Hz) | -106.9 | -104.9 | -109.8 |
| L(10 MHz) (dBc/Hz) | -117.9 | -116.2 | -120.7 |
| free-running VCO at 1 MHz, white / flicker (dBc/Hz) | -113.0 / -98.0 | -110.3 / -98.9 | -114.9 / -101.8 |
| pump pulses UP / DN at the switch gates (ps) | 151 / 181 | 209 / 251 | 117 / 136 |
| pump current noise at 10 kHz / 1 MHz / 1 GHz (pA/sqrt(Hz)) | 148 / 19.7 / 7.2 | 132 / 18.8 / 6.9 | 162 / 20.4 / 7.5 |

By source at typ:

| source | share of the variance | jitter (fs rms) | L(100 kHz) | L(1 MHz) | L(10 MHz) |
|---|---|---|---|---|---|
| VCO | 31.1 % | 209 | -118.7 | -110.7 | -124.8 |
| charge pump | 21.6 % | 174 | -113.0 | -114.4 | -122.4 |
| PFD | 20.8 % | 171 | -108.6 | -113.9 | -126.2 |
| filter resistors | 13.6 % | 138 | -136.0 | -118.1 | -125.1 |
| dividers | 9.9 % | 118 | -112.5 | -117.2 | -129.0 |
| reference | 3.0 % | 65 | -118.8 | -122.4 | -133.8 |

The loop was re-centred after these runs, with no drawn C2 (0.16 pF on the pump node) and a sense
branch of 500 kOhm and 0.1 pF. With 76 % of K_vco following vtune at once and the rest over 16 ns,
its crossover is 4.06 MHz and its margin 60.1 deg. Through that loop the same sources give 0.37, 0.50 and
0.27 ps, and no source moves by more than 2 dB at 100 kHz, 1 MHz or 10 MHz.

The estimate meets the specification's 1.5 ps at typical with a factor of 4. It misses the plan's
budgets for the total, the pump and the PFD and dividers (see `noise-budget-misses.md`). The
largest single edges are the slave nodes of the two PFD flops (3.8 % each) and the cml2cmos pair
output (2.4 %). The pump's output noise has a peak of 46 pA/sqrt(Hz) near 9 MHz from its equaliser
loop, which shows as a small step in its curve because only d^2 of it reaches the loop.
`doc/phase_noise.png` shows the typical column.

## Limits of the estimate

- A frozen state is a DC point, so charge moved by the neighbouring nodes' capacitance during the
  edge is ignored, and so is the noise of a node moved through a capacitor.
- The density at the crossing is applied over the whole window, although it is lower while the
  driver turns on, so the edge figures are on the high side.
- The noise window starts at 10 % of the swing. Noise gathered before the node starts to move is
  held off by the device that still holds the node, and is left out.
- The PFD's fb input is a kit inverter driven from a pulse source rather than the TSPC flop, and its
  output node is not counted. The fb node itself is counted in the divider path.
- The dividers are driven by a sine of the oscillator's amplitude at 6.4 GHz rather than by the
  tank. The VCO's own noise is in the VCO source.
- The pump is gated by the longer of the two pulses, so white pump noise reads slightly high. The
  fold assumes a rectangular gate.
- The VCO's parts are taken at band 3 with vtune at VDD/2 and continued as pure power laws. The
  oscillator's far-out floor and the output buffer are not included.
- The filter's resistors are counted with thermal noise only.
