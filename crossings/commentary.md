## Notes on the results

The bias, vco, div and pump cases above were run on the circuits with the filter of 4.0 kΩ,
50 pF and a drawn C2 of 1.0 pF, the five-unit pump, the PFD's 0.6 kΩ offset trim, the widened
hold gate, the widened CML tails and the re-centred tank, with the merged extraction of the drawn
core and bank. The model cases were run later, on the seven-unit pump and the PFD with the
equal-delay cut (`doc/notes/loop-seven-unit-pump.md`). The pump bench was not run again at these
corners, so its spur and static error here are those of the earlier pump and PFD.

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

The loop model misses the crossover limit of 2.8 MHz at three corners (2.499 MHz at
`slow_cold`, 2.274 MHz at `fast_hot_low` and 2.676 MHz at `ff_passives_wcs`), and `fast_hot_low`
keeps 55.31° of margin, under the 57° target. Each lowest crossover comes from the detector's slope
about 36 to 40 ps below the lock point at the tuning voltage with the lowest K_vco. The model
bench's own detector deck swings by 1.24 to 1.60 within ±50 ps of lock at these corners, against
1.30 to 1.36 at slow and fast, so the crossover spreads further than the three corners show. With
the five-unit pump and the earlier PFD the same corners gave 1.861 to 2.758 MHz. The misses stand
in `signoff/pending` (`crossing_loop_bandwidth`). The jitter row is judged at typ alone, so it is
listed here without a result.
