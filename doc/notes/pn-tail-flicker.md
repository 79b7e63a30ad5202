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

The core has not been changed for this yet. Two changes are expected to help, in this order:

1. Filter the tail gate with an rppd in series from the diode and a cap_cmim to vss, with its pole
   well below 1 MHz. Noise of the diode and of the bias block is then removed at the offsets that
   matter, and only the tail device's own flicker (4 % today) is left.
2. Reduce c0, mainly by making the varactor well bias stiffer, and by matching the pair's edges.

Rerun the bench after either change. It prints the share of the four largest flicker sources.
