# Tank wiring of the drawn core

## What failed

The first drawing of `vco_core` and `cap_bank` (`layout/vco_core.tcl`) passed signoff's DRC and LVS,
but its extracted tank ran about 10 % below the schematic. In the `vco` bench at typ on the
extracted core, band 0 spanned 5.901 to 6.144 GHz over the tuning window, against 6.84 GHz at the
top on the schematic, and the band step fell to about 0.8 %.

## Cause

Extraction put 159.0 fF on outp and 157.2 fF on outn (outp to vdd 72.4 fF, vss 29.6 fF, outn
25.7 fF, tail 19.2 fF). The pairs were drawn as rows of 2 um fingers with the generator's
defaults: full-length metal 1 and metal 2 on every source and drain strip, a gate bar at both ends
of each row, and metal 3 drain bars 0.24 um from the source bars. About half of the drop, though,
is the device model and not the wiring (`doc/notes/vco-layout-finger-model.md`).

## Fix

The pairs are drawn again with 4 um fingers: one NMOS row of 14 fingers and two PMOS rows of 16
and 14 fingers a side, each with one gate bar at its outer edge. Contacts cover 60 % of each strip
and vias 20 %, anchored at opposite ends of the drain and source strips, so drain and source
metal overlap little. The drain bars lie at the far end from the gate bars, about 1.9 um from the
source bars, and the two PMOS rows face each other with their drains. The drain straps sit under
the tank bus. The schematic's pairs carry the drawn finger count and junction areas (ng 14 and
30).

The figures below are the sum of the capacitors on outp and outn in signoff's extraction
(`signoff extract signoff/kahti_vco.toml vco_core`). signoff's own `vco_core.wiring_fF` is the
whole cell's total and fell from 1536 to 1372 fF.

| node | first drawing | redrawn |
|---|---|---|
| outp | 159.0 fF | 66.5 fF |
| outn | 157.2 fF | 66.5 fF |
| outp to vdd | 72.4 fF | 22.8 fF |
| outp to vss | 29.6 fF | 20.6 fF |
| outp to outn | 25.7 fF | 5.7 fF |
| outp to tail | 19.2 fF | 5.3 fF |

On the extracted core with its fingers merged (`signoff run signoff/kahti_vco.toml`, vco bench,
coil and loads from the schematic) the bands then reached:

| corner | band 0 top | band 7 bottom | overlap |
|---|---|---|---|
| typ | 6.406 GHz | 5.812 GHz | 386 % |
| slow | 6.478 GHz | 5.813 GHz | 310 % |
| fast | 6.263 GHz | 5.739 GHz | 482 % |

The low edge and the overlap rows were met at every corner, and the high edge (at least
6.53 GHz) was missed at every corner. The tank was then re-centred on the extracted netlist
(`vco-recentring-drawn.md`). The wider bank and varactors of that tank add a little wiring, and
the sum on outp and on outn is now 68.5 fF.
