# Noise budgets missed by the first estimate

## What failed

The plan gives the pump −121 dBc/Hz in band, the PFD and dividers −125 dBc/Hz or less in band, and
the whole loop about 0.3 ps rms from 10 kHz to 100 MHz. The first estimate of every source at typ
misses all three, although it meets the specification's 1.5 ps with a factor of 4.

| figure at typ | budget | estimate |
|---|---|---|
| pump, L(100 kHz) / L(1 MHz) | −121 dBc/Hz | −113.0 / −114.4 dBc/Hz |
| PFD, L(100 kHz) / L(1 MHz) | ≤ −125 dBc/Hz | −108.6 / −113.9 dBc/Hz |
| dividers, L(100 kHz) / L(1 MHz) | ≤ −125 dBc/Hz | −112.5 / −117.2 dBc/Hz |
| jitter | about 0.3 ps | 0.38 ps |

The figures come from the noise sources at typ (`noisebench.measure` on the schematic) through
the typical loop, as listed in `noise-jitter-estimate.md`. Every figure is an estimate.

## Cause

In band the output carries N² (30 dB) of every timing error at the PFD input, and the pump's noise
current times (2 pi N / I_cp)².

The pump's white current noise is 7.2 pA/sqrt(Hz). Gated by the 181 ps DN pulse (3.6 % of the
period) it alone gives −117.8 dBc/Hz in band, and its flicker (148 pA/sqrt(Hz) at 10 kHz, gated by
the square of the duty) adds the rest at low offsets. The pulse is longer than the 80 to 150 ps
that the plan allows for the overlap, because the estimate takes the longer of the two pulses at
the switch gates with ref and fb in phase at their sources, and the ref side carries the reference
divider as an extra load.

The PFD and the dividers are set by flicker. The short-circuit noise current into a switching
node is 10 to 20 dB above its white part at 1 MHz, because every device on the edge paths is short
and runs at a high current density during the edge. A slow noise current moves every edge by the
same i tau / I, so it keeps the square of the window's duty rather than the duty. The largest
single nodes are the slave nodes of the two kit flops in the PFD (net5, moved through one
0.42 um pass device by 82 uA over a 46 ps window), at 3.8 % of the variance each, and the
cml2cmos pair output (2.4 %).

## Fix

None yet, because the specification's row holds at 0.38 ps. If margin is needed, in order of
effect:

1. Shorten the pump's on-time and match the two pulses, which lowers the white pump noise in
   proportion.
2. Replace the kit flops in the PFD by a flop whose slave is driven by a full transmission gate or
   a stronger stage, and widen the first stages of the UP and DN paths, which raises I over tau on
   the worst nodes.
3. Lengthen the pump's current sources for less flicker.

The estimate of the edges is on the high side, since it applies the noise density at the crossing
over the whole window.
