# Varactor gate capacitor

## What was asked

vtune carries 39 to 77 mV at twice the carrier in the locked loop, because R3 isolates the varactor
gates and the tank's common mode couples through their capacitance. A capacitor from the gates to
vss inside the core would hold that ripple down, and its pole with R3 would enter the loop.

## Runs

The vco, vco_drift and pn benches now feed vtune through the loop filter, as the loop does. The
table gives the runs at typ with a cap_cmim from the gate node to vss, made in scratch copies of
the benches (schematic, pn figures estimated). The margin at fast comes from the model bench at
fast with the capacitor added to the measured 0.58 pF on the varactor side of R3.

| gate capacitor | 2f0 ripple, band 3 at v_mid | L(1 MHz) at typ | K_vco at band 3 | R3·C pole at fast | margin at fast |
|---|---|---|---|---|---|
| none | 73.6 mV | −103.63 dBc/Hz | 612.0 MHz/V | 149 MHz | 56.27° |
| 0.2 pF | 46.1 mV | −103.88 dBc/Hz | 600.7 MHz/V | 111 MHz | 54.00° |
| 0.5 pF | 29.5 mV | −103.99 dBc/Hz | 596.1 MHz/V | 80 MHz | 50.53° |
| 1.0 pF | 18.3 mV | −104.16 dBc/Hz | 593.9 MHz/V | 55 MHz | 45.55° |

## Decision

No gate capacitor is drawn. The ripple costs under 0.8 dB of phase noise at typ and almost nothing
at slow, while 0.2 pF already takes the margin at fast below the 55° limit. Most of that loss is
below the pole, where the capacitor adds to the filter's ripple capacitance and lowers C1/C2.
