# PFD overlap set by the flops' reset

## What failed

With the NAND of both Q outputs driving RESET_B directly, the overlap of UP and DN was 415 ps at
typ, 590 ps at slow and 305 ps at fast, against 80 to 150 ps.

## Cause

The kit flop sg13g2_dfrbp_1 takes about 0.3 ns from RESET_B to Q at typ. Reset pulls the master
node high through a 0.42 um device and then passes through the slave and two output inverters.

## First fix, and why it was not enough

A second NAND of the buffered Q outputs, followed by two inverters, cuts both outputs off through
an output NAND (cutb), so the overlap no longer waits for the flops. With a 6 fF cap_cmim on the
inverter chain the overlap was 120 ps at typ, 84 ps at fast and 180 ps at slow. Gate delay in
this kit moves by a factor of about 2.2 between the fast corner (ff, 1.26 V, -40 C) and the slow
corner (ss, 1.14 V, 125 C), more than the factor of 1.9 that the 80 to 150 ps window allows.
Pulses much shorter than 100 ps also lost their swing on the way to the 80 fF switch load.

## Fix

A 3.8 kOhm rppd between the cut NAND and the first inverter sets part of the delay, with the
inverter's gate as the capacitor, and the second inverter is an sg13g2_inv_2 so that the fixed
part of the path is short. rppd moves by about 1.25 times between the fast and slow corners, so
the overlap moves by about 1.8 times rather than 2.2. With the real pump as the load (one copy of
the pump bench, 30 ns), the overlap is 108 ps at typ, 149 ps at slow and 83 ps at fast
(schematic). The slow corner has under 1 ps of margin, so the crossings of the corners (slow and
cold, fast and hot at low supply) may leave the window.

A PFD testbench with ideal 80 fF and 40 fF loads gives overlaps about 50 ps shorter than the real
pump does, so tune the overlap with the pump attached.

## Real feedback stage

With fb driven by the TSPC stage as in the top level, the overlap reads 111.9 ps at typ,
155.2 ps at slow and 86.2 ps at fast (pump bench, schematic), so slow is 5 ps outside the 80 to
150 ps window. The overlap depends on the fb edge that reaches the PFD. In the slow near-lock
deck without the oscillator, fb from the TSPC stage gave 151.7 ps and fb from a kit inverter
137.6 ps (hand runs at 10 ps steps). No fix is made yet. Shortening the delay resistor by about
7 % brings slow inside the window but leaves fast at about 80 ps, so the spread of the delay over
the corners must shrink as well.
