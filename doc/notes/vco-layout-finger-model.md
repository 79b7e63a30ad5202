# Drawn fingers against the schematic's ng

## What failed

Magic extracts one device a finger, so the first extracted core had 774 transistors against 60
in the schematic. A vco point took about eight times the schematic's CPU time, and the whole vco
bench passed signoff's 30-minute limit at one corner. Part of the extracted core's drop in
frequency also came from the device model and not from the wiring.

## Cause

The kit's PSP model divides the outer fringe capacitance of a device (`cfrw` in the kit's MOS
parameter file) by ng. A device written with ng therefore carries less fringe capacitance than the
same fingers drawn and extracted one by one, and a schematic written with ng runs fast against its
own layout.

Both forms of the same schematic core, as it was before the tank was re-centred, were run at typ, 6 ns a point on the vco bench's deck with
the coil and loads of the bench (scratch runs, schematic):

| point | ng as in `ip/vco_core.sp` | single fingers with m | difference |
|---|---|---|---|
| band 0, vtune 0.9 V | 6.8159 GHz | 6.3806 GHz | 6.8 % |
| band 3, vtune 0.6 V | 6.3350 GHz | 6.0149 GHz | 5.3 % |
| band 7, vtune 0.3 V | 5.8593 GHz | 5.6447 GHz | 3.8 % |

The drawn core, extracted, runs 0.4 % above the single-finger schematic at band 0 and 2.9 %
above it at band 7. That difference was not traced.

## Fix

`layout/merge_fingers.py` merges the fingers of signoff's extraction (`make extracted`) into one
instance a group with m, never ng, keeping every extracted capacitor and the junction areas of
each finger. signoff takes it through the cell's `extracted` key. At typ the merged netlist and
signoff's own extraction of the core before its re-centring gave the same frequency to five
digits (scratch runs of the vco bench's deck, 6 ns a point):

| point | merged | signoff's extraction | CPU a point |
|---|---|---|---|
| band 0, vtune 0.9 V | 6.40636 GHz | 6.40636 GHz | 2.9 s against 21.2 s |
| band 3, vtune 0.6 V | 6.11109 GHz | 6.11109 GHz | |
| band 7, vtune 0.3 V | 5.81168 GHz | 5.81168 GHz | |

The whole vco bench on the merged core runs in about 2.7 minutes a corner on one thread.

Every block drawn later will run slower than a schematic written with ng, by up to about 7 %
wherever fringe capacitance matters. Size such blocks from single-finger forms (ng=1 with m), or
leave that margin.
