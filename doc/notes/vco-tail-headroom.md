# VCO tail current short of 2.5 mA

## What failed

The first core used 40 um NMOS and 100 um PMOS pairs over a tail of 100 um at
0.5 um, mirrored 25 times from the 100 uA bias. At typ the operating point left the
tail drain at 0.11 V and the core drew 1.57 mA instead of 2.5 mA.

## Cause

The complementary core stacks an NMOS gate-source voltage, a PMOS source-gate voltage
and the tail on 1.2 V. At 1.25 mA a device, the two pairs took about 1.1 V, which
left the tail in its triode region.

## Fix

The pairs were widened (56 um NMOS at 0.26 um, 122 um PMOS at 0.15 um) and the tail
was made 280 um at 0.5 um, 28 fingers for each diode finger. In oscillation the tail
drain sits near 0.2 V and the core draws 2.3 mA at typ, 2.1 mA at slow and 2.4 mA
at fast (vco bench, schematic). The remaining shortfall is a headroom limit. Wider
pairs would recover it only with more fixed tank capacitance, which the tuning range
can't spare, and the amplitude at slow (0.78 V differential peak) already meets its
0.7 V budget.
