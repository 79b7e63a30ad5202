# Tank wiring of the drawn core

## What failed

The first drawing of `vco_core` and `cap_bank` (`layout/vco_core.tcl`) passes DRC and LVS
(`make layout-check`), but its extracted tank runs about 10 % below the schematic. In the `vco`
bench at typ on the extracted core (hand run of `signoff sim signoff/kahti_vco.toml vco` with
`drawn` set to the layout), band 0 spans 5.901 to 6.144 GHz over the tuning window, against
6.84 GHz at the top on the schematic, and the band step falls to about 0.8 %. The core can't reach
6.4 GHz there, so the drawn range rows are missed by far.

The same run stopped at signoff's 30-minute limit after 49 of its 56 points. signoff's
extraction gives one device a finger (774 transistors against 60 in the schematic), and each
6 ns point took about 37 s of CPU against about 4.5 s on the schematic.

## Cause

Extraction puts about 159 fF on outp and 157 fF on outn (to vdd 72 fF, vss 30 fF, the other tank
node 26 fF, tail 19 fF), against about 25 fF a side that the top-frequency row leaves at fast. The
bank adds only 11 fF a side. Most of the rest is the pairs' finger metal and the metal 3 straps
that run beside and over the source straps. Counted differentially this is about 90 fF on a tank
of about 620 fF.

## Fix

Not in place. The pairs and the tank buses are to be drawn again with the tank on upper metal and
the source straps away from it, and the tank then re-centred (coil, bank and fixed capacitance) for
what remains. The whole runs keep the schematic until then, and the drawn rows stay listed in
`signoff/pending`. A faster extracted netlist (the fingers merged back into one device each, with
every extracted capacitor kept) is also needed before the loop can run on the drawn core.
