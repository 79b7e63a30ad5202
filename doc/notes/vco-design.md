# VCO core, band bank, coil model and output buffer

The oscillator is a complementary cross-coupled LC core (`ip/vco_core.sp`) on a
0.76 nH differential coil. The coil is a pi model (`ip/coil.sp`) loaded through
`[spice] include`, with 0.38 nH and 1.391 Ohm in each half, 20 fF from each end and
10 fF from the centre tap to vss. Its series resistance has a temperature
coefficient of 3.8e-3/K, so Q is 11 at 27 C, 8 at 125 C and 15 at -40 C. The centre
tap is left open by the core and belongs to the level above.

## Core

The NMOS pair (56 um at 0.26 um) sits on a tail mirror that copies i_tail 49 times.
The PMOS pair (122 um at 0.15 um) has its sources on vdd. Both pairs give about
10 mS at the balanced point, within 6 % of each other, and their gate capacitances
are 67 and 59 fF. The tail runs near 0.2 V in oscillation, so the mirror runs below
its saturated current (see `vco-tail-headroom.md`). The ratio of 49 keeps the amplitude
at slow in band 7 on the drawn core (see `vco-recentring-drawn.md`).

Fine tuning uses three sections of sg13_lv_pmos varactors. The gates of all six
devices are tied to vtune, and each device's drain, source and well is AC-coupled to
outp or outn through a 455 fF cap_cmim. The wells are biased through 21 kOhm at
2/3 VDD, 5/6 VDD and VDD, which spreads the three steep parts of the C-V curve
over the window. With the gate on vtune, a rising vtune lowers the capacitance, so
K_vco is positive, and vtune sees only gate capacitance.

The band bank (`ip/cap_bank.sp`) holds 1, 2 and 4 units of 108 fF a side. An NMOS
switch joins the two sides of each bit, and rppd resistors pull both switch nodes
to the inverted bit. An on switch therefore sees VDD on its gate with its channel at
0 V, and an off switch has its junctions reverse-biased by VDD. The unit switch has
4.6 Ohm on, so R_on·ω·C_unit is 0.020 at typ and 0.030 at slow.

## Output buffer

The buffer (`ip/outbuf.sp`) AC-couples the tank through 150 fF and re-biases the
pre-amplifier gates at 0.8 VDD, because the tank common mode (about 0.65 V) leaves
no room for an NMOS pair over a tail. The pre-amplifier has 1 mA and 400 Ohm loads,
and the driver 3.5 mA and 150 Ohm loads. Both tails mirror i_tail from one diode.

## Pins and loads

| pin | load seen by the driver of the pin |
|---|---|
| vtune | 0.91 pF at 0.3 V, 0.66 pF at 0.6 V, 0.35 pF at 0.9 V |
| band0 | 114 fF with the bit low, 229 fF high |
| band1 | twice band0 |
| band2 | 402 fF low, 711 fF high |
| i_tail | a diode-connected 10 um NMOS at 0.5 um with the 490 um tail gate |

The pin loads were measured small-signal at typ, not oscillating, on the schematic before the
tank was re-centred, and are scaled here by the varactor and switch areas. They were not measured
again. The vtune capacitance is part of the loop filter's C2. It is larger than the 0.4 pF planned
for the varactors and the pump together, so the filter's own C2 must shrink to match.

## Results

The figures come from the vco bench (`benches/vco.sp` with `benches/vco_post.py`) in
`signoff/kahti.toml`, on the merged extracted core with the schematic's divider, buffer and bias,
at each corner. K_vco is the smallest and largest slope over the lock range that the band search
leaves (mid-window ± residual) in every band that can hold 6.4 GHz.

| figure | typ | slow | fast |
|---|---|---|---|
| fmin_ghz | 5.985 | 5.923 | 5.977 |
| fmax_ghz | 6.819 | 6.852 | 6.721 |
| overlap_pct | 251 | 200 | 323 |
| out_swing_mvpp | 702 | 526 | 869 |
| amplitude, differential peak (V) | 1.08 | 0.72 | 1.26 |
| fine range, band 7 to band 0 (%) | 4.18 to 4.86 | 4.41 to 4.81 | 4.24 to 4.87 |
| band step (%) | 1.08 to 1.38 | 1.25 to 1.60 | 0.92 to 1.14 |
| residual of the band search (%) | 1.08 | 1.19 | 0.96 |
| K_vco over the lock range (MHz/V) | 516 to 573 | 545 to 633 | 460 to 540 |
| preset band | 3 | 3 | 2 |
| mid-window frequency of the preset band (GHz) | 6.405 | 6.395 | 6.411 |
| K_vco at the preset band and v_mid (MHz/V) | 559 | 611 | 525 |
| core current (mA) and power (mW) | 3.20, 3.84 | 2.65, 3.02 | 3.71, 4.68 |
| buffer current (mA) and power (mW) | 4.24, 5.09 | 3.48, 3.97 | 5.14, 6.48 |

The crossing corners are in `doc/crossings.md`.

## Drift in lock

The vco_drift bench (`benches/vco_drift.sp` with `benches/vco_drift_post.py`) sweeps
every band at -40 C and at 125 C. It picks the band at one temperature as the band
search would, and finds the vtune that holds 6.4 GHz at the other.
`drift_headroom_mv` is the smaller distance from that vtune to the nearer end of the
window, over both directions. A negative figure means the loop would lose lock.

| figure | typ | slow | fast |
|---|---|---|---|
| band picked cold, then held hot | 3 | 4 | 2 |
| vtune at -40 C, then at 125 C (V) | 0.603, 0.645 | 0.666, 0.734 | 0.609, 0.575 |
| band picked hot, then held cold | 3 | 3 | 3 |
| vtune at 125 C, then at -40 C (V) | 0.645, 0.603 | 0.578, 0.498 | 0.706, 0.732 |
| largest frequency drift at fixed vtune (%) | 0.38 | 0.72 | 0.25 |
| drift_headroom_mv | 255 | 106 | 228 |

The worst case adds the drift to the search residual. At slow that is 1.19 % plus
0.72 %, which stays inside half of the fine range of the bands in use (4.49 and 4.40 %).

## Known misses

- K_vco is about 460 to 630 MHz/V over the corners instead of 450 MHz/V within 20 %
  (see `vco-kvco-fine-range.md`). The loop is scaled to the measured gain.
- R_on·ω·C_unit of the bank is 0.030 at slow against 0.02.
- The buffer draws 3.5 to 5.1 mA instead of 4.5 mA, because its tails run at lower
  drain voltage than the diode.
- The bench leaves the frequency about 0.1 % below its settled value (see
  `vco-bench-settling.md`).
