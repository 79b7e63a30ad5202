# VCO phase noise with the tail fed from the bias block

## What failed

With the oscillator's tail fed from the bias block instead of an ideal 100 uA source, the pn
measurement at slow gives L(1 MHz) = −98.6 dBc/Hz (white −110.3, flicker −98.9), against the
specification's −102 dBc/Hz or better. The same core with the ideal source gave −105.1 dBc/Hz.
At typ the estimate moves from −101.8 to −97.9 dBc/Hz and the 1/f^3 corner from 12.6 to 31 MHz.

| corner | L(1 MHz) (dBc/Hz) | white / flicker (dBc/Hz) | 1/f^3 corner (MHz) |
|---|---|---|---|
| typ | −97.9 | −113.0 / −98.0 | 31.4 |
| slow | −98.6 | −110.3 / −98.9 | 14.0 |
| fast | −101.6 | −114.9 / −101.8 | 20.4 |

Each figure comes from the pn bench's measurement (ISF and `.noise`, estimated, schematic), run by
`noisebench.measure` at that corner. The pn bench run alone at fast gives the same −101.59 dBc/Hz.

## Cause

The pn bench ranks the flicker sources by their share of the 1/f^3 part. At typ and slow the
bias block's reference mirror device (`xbias.xmpref`) gives 37 to 39 %, the tail mirror diode in
the core (`xvco.xmref`) 32 to 37 %, the bias block's VCO output device (`xbias.xmpvco`) 10 % and
the amplifier's load 4 to 6 %. Every one of them moves the tail gate, the mirror multiplies the
current into the tank, and the large c0 of the single-node ISF turns it into phase noise. The
ideal source hid the bias block's part, as design review finding 12 expected.

## Fix

Not made here. The plan already calls for an rppd and cap_cmim filter on the tail gate with its
pole below 100 kHz, which removes the noise of the diode and of the whole bias block at the
offsets that matter, and leaves only the tail device's own flicker (4 % of the part today). Rerun
the pn bench at slow after the filter is in the core.
