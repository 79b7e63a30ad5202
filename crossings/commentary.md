## Notes on the results

Every case above was run on the circuits with the filter of 4.0 kΩ, 50 pF and a drawn C2 of
1.0 pF, the five-unit pump, the PFD's 0.6 kΩ offset trim, the widened hold gate, the widened CML
tails and the re-centred tank, with the merged extraction of the drawn core and bank.

The divider chain stopped dividing at `ss_passives_bcs` before its tails were widened and its clock
bias raised (`doc/notes/div-passive-corner.md`). It now divides at all four corners.

The static phase error under mismatch is met at all four corners. Its worst case is `slow_cold`,
46.6 ps in one sample of ten against the stretch limit of 50 ps. With the three-unit pump and the
2.3 kΩ trim the same corner gave 54.0 ps. The pump bench extrapolates the zero-charge lag from two
placements with fb ahead of ref, and a sample whose zero lies well behind ref is read furthest from
its placements.

The tuning range is covered at all four corners. Its tightest cases are the highest frequency at
`ff_passives_wcs` (6.573 GHz, 0.7 % above 6.53 GHz), fast MOS with the MIM at its high end, and
the lowest at `ss_passives_bcs` (6.219 GHz, 0.8 % below 6.27 GHz), slow MOS with the MIM at its
low end.

The loop model misses the crossover limit of 2.8 MHz at all four corners, and `fast_hot_low` also
misses 55° of margin. Each corner's lowest crossover, and the margin at `fast_hot_low`, comes from
the detector's slope about 40 ps below the lock point, where the slope is 0.57 to 0.76 times its
value at lock, at the tuning voltage with the lowest K_vco. At the lock point's slope alone the four corners give 60.89°, 57.09°, 58.18° and
60.24° with crossovers of 3.033, 2.994, 3.521 and 3.422 MHz (`slow_cold`, `fast_hot_low`,
`ss_passives_bcs`, `ff_passives_wcs`), which meet the limits. The cause and the planned change to
the detector are in `doc/notes/loop-detector-slope-window.md`. The jitter row is judged at typ
alone, so it is listed here without a result.
