# Guard rings of rows with one gate bar

## What failed

The redrawn pair rows, generated with a gate bar at one end only (`topc 1 botc 0` or the
reverse) and the generator's own guard ring, failed pSD.i (60 markers, pSD around the PFET gates)
and pSD.j (28 markers, pSD to the NFET gates) in the kit's maximal deck, which signoff runs
beside the main one. Every marker lay at the row's end without a gate bar.

## Cause

The generator places its ring as if both gate bars were there, but shifts the active area
towards the missing bar. At that end the ring's implant comes within 0.22 um of the gate ends,
where the rules ask for 0.30 um.

## Fix

The pair devices are generated without a ring, and `layout/vco_core.tcl` draws each row's ring
itself (proc `ring`), 0.1 um further out at the end without a gate bar. Single rows drawn this way
pass both decks, and the core passes signoff's DRC.
