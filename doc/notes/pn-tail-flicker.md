# Flicker noise of the tail reference

## What failed

On the first runs of the `pn` bench the 1/f^3 corner of the schematic VCO came out at 3 to 25 MHz,
against the specification's stretch limit of 500 kHz at typ, and the flicker part set the phase
noise at 1 MHz at every corner. The binding row at slow was met only by about 3 dB.

## Cause

The bench ranks every device by its share of the 1/f^3 part, weighted by its own effective c0. The
diode of the tail mirror (`xmref` in `vco_core`) gives 96 % of it at every corner and the tail
device itself 4 %. The diode's flicker current moves the tail gate, and the mirror multiplies it by
its ratio (28) on its way into the tank, so the tail current carries 28 squared times the diode's
flicker power. Its noise then reaches the phase through c0, which is large (see
`pn-slow-mode.md`). In the loop the bias block's mirror adds its own flicker at the same pin, so
the bench, which feeds i_tail from an ideal current source, is on the optimistic side.

## Fix

The tail gate is filtered by 150 kΩ of rppd from the diode and 12 pF of cap_cmim to vss, a pole
near 80 kHz. A switch pair bypasses the resistor while hold is asserted, so the gate follows the
diode within 0.1 µs at start-up.

The first filter was 1.25 MΩ into 6 pF. The tail's drain swings at twice the carrier, and in the kit
model that draws a DC gate current of 30 to 70 nA, which the resistor turned into a gate shift of
about 90 mV and a tail current well off its design value. At 150 kΩ the shift is about 12 mV, and the
larger capacitor keeps the resistor's own thermal noise on the gate below the diode's flicker.

| pn bench, schematic | 1/f^3 corner | L(1 MHz) | c0 (single node) |
|---|---|---|---|
| typ | 114.4 kHz | −104.40 dBc/Hz | 0.334 |
| slow | 98.0 kHz | −106.38 dBc/Hz | 0.268 |

The pn bench was not run at fast with the filter. The c0 stretch row (0.05) stays missed, and
`pn-slow-mode.md` gives what is known of its source. The gate current also moves the tail current
with the oscillation amplitude, which the vco and vco_drift benches include.
