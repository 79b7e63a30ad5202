## Notes on the results

Every case above was run on the circuits with the detector's offset trim in the PFD, the scaled
filter (8.6 kΩ, 20.5 pF) and the widened CML tails.

The divider chain stopped dividing at `ss_passives_bcs` before its tails were widened and its clock
bias raised (`doc/notes/div-passive-corner.md`). It now divides at all four corners.

The static phase error under mismatch misses its stretch limit at `slow_cold` in one sample of ten
(53.4 ps against 50 ps). The nominal part there is +12.6 ps, and the ten samples spread from
−10.9 to +53.4 ps. Before the trim the same corner gave 12.5 to 33.1 ps in magnitude, all on the
other side of zero, so the trim has centred the offset but the spread across samples has grown.
That growth was not traced. The pump bench extrapolates the zero-charge lag from two placements
with fb ahead of ref, and a sample whose zero lies well behind ref is read furthest from its
placements. The case is listed in `signoff/pending`.

The highest frequency at `ff_passives_wcs` (6.565 GHz) has 0.5 % of margin on 6.53 GHz. That
corner is fast MOS with the MIM at its high end, and it is the tightest case of the tuning range.
