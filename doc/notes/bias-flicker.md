# Bias block flicker at the VCO tail

## What failed

Fed from the bias block, the oscillator misses the phase noise row at slow: the pn bench
estimates −98.6 dBc/Hz at 1 MHz against −102 dBc/Hz (pn bench, slow, schematic, estimated). The
figures of every corner are in `noise-vco-bias-flicker.md`. This note splits the loss between the
bias block's lower current and its own noise.

## Cause

With the bias outputs replaced by ideal sources of the bias block's slow currents (84.7 µA into
i_tail), the estimate is −102.7 dBc/Hz, with the tail mirror's diode giving 96 % of the 1/f³
part (pn bench at slow, bias block swapped for those sources, run by hand). The first cut's
−105.1 dBc/Hz came with 100 µA, so the lower current costs 2.4 dB and the bias block's own
flicker the remaining 4.1 dB.

Of that flicker, the reference device `xmpref` gives 37 % of the 1/f³ part, the i_vco mirror
`xmpvco` 10 % and the amplifier load `xmpld2` 6 %. The amplifier holds the reference device's
current at VDD/2 over the resistor, so that device's flicker moves pg instead. i_vco then
carries it multiplied by the mirror ratio of 4, and the tail multiplies it again by 28.

## Fix

None in the bias block. The planned tail gate filter in `vco_core` sits after the i_tail pin, so
it removes the bias block's flicker at 1 MHz along with the diode's. The bias side alone cannot
meet the row, because with no bias noise at all the estimate is still −102.7 dBc/Hz. Making
every mirror device on pg twice as long, with a 100 µA reference branch, would take about 12 dB
off the bias terms for four times the gate capacitance on pg and 0.09 mW more, which by the
shares above gives about −102.3 dBc/Hz (hand estimate, not simulated).
