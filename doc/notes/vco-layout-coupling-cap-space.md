# Space between the coupling caps and the bank

## What failed

Rule M5.f of the kit asks 0.6 um of Metal5 beside a line wider than 10 um over a parallel run of
more than 10 um. In the drawn core, the Metal5 bottom plate of each third-section coupling cap
(`xcc3p`, `xcc3n`, 20.6 um wide) lay 0.4 um from the bank's bottom plates of bits 1 and 2 (13.9 um
wide), over a run of 16.8 um, at (−23, 14.8) and (23, 14.8). signoff's DRC, which runs the kit's
deck, passed the core, because the deck writes the rule as a two-layer separation between Metal5 and
its wide part, and in this pair the coincident edges of the two layers shield each other: the same
separation with KLayout's `transparent` option, run on the drawn core, gives both markers.

## Cause

The coupling caps sat at ±33.5 um, placed against the bank column with the kit's 0.6 um Metal5
enclosure of MIM on both plates but only 0.4 um between them.

## Fix

`layout/vco_core.tcl` places the coupling caps at `coupling_x`, the bank plate's outer edge plus
0.6 um plus the cap plate's half width, 33.7 um. The top metal 1 straps and the varactor
connections reach the moved caps unchanged. The core's area is unchanged (29 994 um²).

On the redrawn core (`make layout-check`), signoff's DRC, LVS and extraction pass. The kit's deck,
run whole with `run_drc.py`, flags only its density rules (M1.j to M4.j, TM2.c, AFil.g and GFil.g),
as it did before the move. The transparent separation finds no Metal5 pair, and a space query of
Metal1 to Metal5 with the same width and run finds no pair closer than 0.6 um beside a wide line.
The extracted wiring on each tank node goes from 68.46 to 68.52 fF, and each w3 node couples
0.7 fF less to the bank's s2 node. The vco bench of `signoff/kahti_vco.toml` at typ, run on both
drawings on the same host, moves the low edge from 5.9853 to 5.9868 GHz and the high edge from
6.8193 to 6.8200 GHz (extracted core).
