# VCO core, band bank, coil model and output buffer

The oscillator is a complementary cross-coupled LC core (`ip/vco_core.sp`) on a
1.0 nH differential coil. The coil is a pi model (`ip/coil.sp`) loaded through
`[spice] include`, with 0.5 nH and 1.83 Ohm in each half, 20 fF from each end and
10 fF from the centre tap to vss. Its series resistance has a temperature
coefficient of 3.8e-3/K, so Q is 11 at 27 C, 8 at 125 C and 15 at -40 C. The centre
tap is left open by the core and belongs to the level above.

## Core

The NMOS pair (56 um at 0.26 um) sits on a tail mirror that copies i_tail 28 times.
The PMOS pair (122 um at 0.15 um) has its sources on vdd. Both pairs give about
10 mS at the balanced point, within 6 % of each other, and their gate capacitances
are 67 and 59 fF. The tail runs near 0.2 V in oscillation, which is why the mirror
ratio is 28 and not 25 (see `vco-tail-headroom.md`).

Fine tuning uses three sections of sg13_lv_pmos varactors. The gates of all six
devices are tied to vtune, and each device's drain, source and well is AC-coupled to
outp or outn through a 365 fF cap_cmim. The wells are biased through 21 kOhm at
2/3 VDD, 5/6 VDD and VDD, which spreads the three steep parts of the C-V curve
over the window. With the gate on vtune, a rising vtune lowers the capacitance, so
K_vco is positive, and vtune sees only gate capacitance.

The band bank (`ip/cap_bank.sp`) holds 1, 2 and 4 units of 68 fF a side. An NMOS
switch joins the two sides of each bit, and rppd resistors pull both switch nodes
to the inverted bit. An on switch therefore sees VDD on its gate with its channel at
0 V, and an off switch has its junctions reverse-biased by VDD. The unit switch has
6.3 Ohm on, so R_on·ω·C_unit is 0.017 at typ and 0.026 at slow.

## Output buffer

The buffer (`ip/outbuf.sp`) AC-couples the tank through 150 fF and re-biases the
pre-amplifier gates at 0.8 VDD, because the tank common mode (about 0.65 V) leaves
no room for an NMOS pair over a tail. The pre-amplifier has 1 mA and 400 Ohm loads,
and the driver 3.5 mA and 150 Ohm loads. Both tails mirror i_tail from one diode.

## Pins and loads

| pin | load seen by the driver of the pin |
|---|---|
| vtune | 0.68 pF at 0.3 V, 0.49 pF at 0.6 V, 0.26 pF at 0.9 V (small signal, typ, not oscillating) |
| band0 | 84 fF with the bit low, 168 fF high |
| band1 | twice band0 |
| band2 | 295 fF low, 522 fF high |
| i_tail | a diode-connected 10 um NMOS at 0.5 um with the 280 um tail gate |

The vtune capacitance is part of the loop filter's C2. It is larger than the
0.4 pF planned for the varactors and the pump together, so the filter's own C2
must shrink to match.

## Results

The figures come from the vco bench (`benches/vco.sp` with `benches/vco_post.py`)
on the schematic, at each corner. K_vco is the smallest and largest slope over the
lock range that the band search leaves (mid-window ± residual) in every band that
can hold 6.4 GHz.

| figure | typ | slow | fast |
|---|---|---|---|
| fmin_ghz | 5.898 | 5.913 | 5.831 |
| fmax_ghz | 6.876 | 7.025 | 6.678 |
| overlap_pct | 224 | 176 | 285 |
| out_swing_mvpp | 697 | 620 | 723 |
| amplitude, differential peak (V) | 1.01 | 0.78 | 1.14 |
| fine range, band 7 to band 0 (%) | 4.53 to 5.42 | 4.53 to 5.46 | 4.52 to 5.30 |
| band step (%) | 1.36 to 1.62 | 1.58 to 1.94 | 1.14 to 1.33 |
| residual of the band search (%) | 1.20 | 1.36 | 1.05 |
| K_vco over the lock range (MHz/V) | 550 to 631 | 557 to 722 | 520 to 608 |
| preset band | 3 | 3 | 1 |
| mid-window frequency of the preset band (GHz) | 6.384 | 6.461 | 6.412 |
| K_vco at the preset band and v_mid (MHz/V) | 616 | 690 | 589 |
| core current (mA) and power (mW) | 2.34, 2.80 | 2.13, 2.43 | 2.44, 3.08 |
| buffer current (mA) and power (mW) | 4.25, 5.10 | 3.97, 4.52 | 4.44, 5.60 |

The same bench was run once at the crossings, outside the configuration. Slow and
cold (ss, 1.14 V, -40 C) gives a fine range of 4.26 % in band 7, K_vco of 479 to
668 MHz/V and a core current of 1.80 mA. Fast and hot at low supply (ff, 1.14 V,
125 C) gives 4.13 % in band 7, K_vco of 474 to 678 MHz/V and 603 mV of buffer swing.

## Drift in lock

The vco_drift bench (`benches/vco_drift.sp` with `benches/vco_drift_post.py`) sweeps
every band at -40 C and at 125 C. It picks the band at one temperature as the band
search would, and finds the vtune that holds 6.4 GHz at the other.
`drift_headroom_mv` is the smaller distance from that vtune to the nearer end of the
window, over both directions. A negative figure means the loop would lose lock.

| figure | typ | slow | fast |
|---|---|---|---|
| band picked cold, then held hot | 3 | 4 | 1 |
| vtune at -40 C, then at 125 C (V) | 0.665, 0.648 | 0.618, 0.649 | 0.610, 0.506 |
| band picked hot, then held cold | 3 | 3 | 2 |
| vtune at 125 C, then at -40 C (V) | 0.648, 0.665 | 0.480, 0.438 | 0.673, 0.755 |
| largest frequency drift at fixed vtune (%) | 0.16 | 0.43 | 0.80 |
| drift_headroom_mv | 235 | 138 | 205 |

The worst case adds the drift to the search residual. At slow that is 1.36 % plus
0.43 %, which stays inside half of the fine range of the bands in use (4.9 and 5.0 %).

## Known misses

- K_vco is about 520 to 720 MHz/V over the corners instead of 450 MHz/V within 20 %
  (see `vco-kvco-fine-range.md`). The loop must be scaled to the measured gain.
- The tail carries 2.1 to 2.4 mA instead of 2.5 mA, and 1.8 mA slow and cold.
- R_on·ω·C_unit of the bank is 0.026 at slow against 0.02.
- The buffer draws 4.0 to 4.4 mA instead of 4.5 mA, because its tails run at lower
  drain voltage than the diode.
- The bench leaves the frequency about 0.1 % below its settled value (see
  `vco-bench-settling.md`).
- At fast, fmax is 6.68 GHz, only 2.3 % above 6.53 GHz. Wire capacitance on outp and
  outn in the extracted layout lowers every band, so check this margin first.
