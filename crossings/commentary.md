## Notes on the results

Every case above was run on the circuits with the detector's offset trim in the PFD, the filter
of 8.9 kΩ and 24.9 pF, the widened CML tails and the re-centred tank, with the merged extraction of
the drawn core and bank.

The divider chain stopped dividing at `ss_passives_bcs` before its tails were widened and its clock
bias raised (`doc/notes/div-passive-corner.md`). It now divides at all four corners.

The static phase error under mismatch misses its stretch limit at `slow_cold` in one sample of ten
(54.0 ps against 50 ps, 53.4 ps on the schematic core). The nominal part there is 12.8 ps in
magnitude, and the ten samples spread from 5.2 to 54.0 ps in magnitude. Before the trim the
same corner gave 12.5 to 33.1 ps in magnitude, so the spread across samples has grown with the
trim. That growth was not traced. The pump bench extrapolates the zero-charge lag from two placements
with fb ahead of ref, and a sample whose zero lies well behind ref is read furthest from its
placements. The case is listed in `signoff/pending`.

The tuning range is covered at all four corners. Its tightest cases are the highest frequency at
`ff_passives_wcs` (6.573 GHz, 0.7 % above 6.53 GHz), fast MOS with the MIM at its high end, and
the lowest at `ss_passives_bcs` (6.219 GHz, 0.8 % below 6.27 GHz), slow MOS with the MIM at its
low end.
