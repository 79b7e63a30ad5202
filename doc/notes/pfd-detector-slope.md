# Detector slope near lock

## What failed

With the pump's output held at mid-window, the charge a period against fb's lag rose much faster
near lock than away from it. The slope was 405.8 µA at the lock point at typ against 312.0 µA
30 ps before it and 207.8 µA between the outermost placements (±100 to ±120 ps), and the largest
over the smallest slope within ±50 ps of the lock point was 1.355 at typ, 1.483 at slow and
1.408 at fast, against 1.15 (`pump` bench, schematic, runs `build/slope_before_typ`,
`build/slope_before_slow` and `build/slope_before_fast`). Mismatch moves the lock point by tens
of picoseconds, so the loop's gain would move with it.

## Cause

The UP pulse at lock was about 100 ps wide and the DN pulse about 180 ps. Both were cut off
during the pump's turn-on, where the current first feeds through and then overshoots, so a
change of width near lock carried more than the pump's current. The design review also found
the kit NAND that started the cut 5 to 8 ps slower when both inputs switch together. That delay
was not measured again here, and the symmetric cut gate was not tried apart from the other
changes.

The pump itself bends the curve as well, and the PFD cannot remove that part. At typ, with
pulses of 150 ps and longer, the slope with fb leading is 4 to 20 % above the slope with ref leading (for
example 296.8 µA at −30 ps against 280.2 µA at +30 ps at typ), and it falls to about 160 µA
between −100 and −120 ps. The pump's cascode nodes (cp and cn) are still moving 200 ps after a
switch turns on (hand run of attempt 4 below with those nodes saved), so the later switch turns
on while the earlier one is still settling.

## Fix

The PFD now has these changes:

| part | before | after |
|---|---|---|
| flop reset | NAND of both Q outputs | cutb, so the flops are cleared only after both outputs are cut |
| cut gate | kit sg13g2_nand2_1 | NAND of hand-written devices with two pull-down stacks in opposite order |
| cut delay | 3.8 kΩ rppd into the inverter's gate | 1.3 kΩ rppd and a 20 fF cap_cmim |
| driver comments | PMOS drivers labelled as pull-downs | each device describes itself |

Because both outputs end at the same cutb edge, their difference in width follows the lag
exactly, and the slope depends only on how the pump's charge grows with each pulse's width.
The pulse length then sets the shape of the curve. Short pulses leave a peak at lock, and long
ones a dip, because the pump's turn-on overlaps the other switch's settling. The table lists
the attempts. Every row was run at typ on the slope decks only (hand runs of `slope_jobs`), and
the widths are those of the pulses at 0 ps of lag.

| attempt | cut delay | UP, DN width | slope at lock | at −30, +30 ps | swing |
|---|---|---|---|---|---|
| before | 3.8 kΩ, reset from the Q outputs | 100, 178 ps | 405.8 µA | 312.0, 363.2 µA | 1.355 |
| 1 | 10 kΩ, 30 fF | 502, 575 ps | 211.9 µA | 320.8, 268.5 µA | 1.514 |
| 2 | 5.2 kΩ, 30 fF | 333, 406 ps | 227.9 µA | 295.5, 264.0 µA | 1.297 |
| 3 | as 2, drivers twice as wide | 341, 386 ps | 240.7 µA | 312.4, 264.8 µA | 1.298 |
| 4 | 2.6 kΩ, 30 fF | 247, 320 ps | 237.1 µA | 287.6, 263.3 µA | 1.214 |
| 5 | 1.3 kΩ, 30 fF | 211, 283 ps | 245.6 µA | 288.2, 266.3 µA | 1.181 |
| 6 | 1.3 kΩ, 9 fF | 121, 196 ps | 330.6 µA | 324.5, 324.4 µA | 1.197 |
| 7 | 1.3 kΩ, 15 fF | 151, 223 ps | 285.0 µA | 304.8, 293.5 µA | 1.154 |
| 8 | 1.3 kΩ, 20 fF (kept) | 171, 243 ps | 267.4 µA | 296.8, 280.2 µA | 1.146 |

Wider drivers (attempt 3) made the pump's edges faster but did not flatten the curve, so the
drivers were kept as they were.

## Result at the corners

The kept design (attempt 8) meets the swing at typ and fast but not at slow (`pump` bench, schematic, runs
`build/slope_after_typ`, `build/slope_after_slow` and `build/slope_after_fast`). The slow
corner's longer pulse moves the peak to 10 ps before the lock point, and the pump's ref-leading
side stays near 223 µA. The row stays pending in `signoff/pending`.

| figure | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| slope_lock_lag_ps | −1.52 | −5.31 | 0.11 | 0.25 | −7.35 | −10.07 |
| slope_lock_ua | 405.8 | 267.4 | 362.6 | 258.0 | 448.4 | 323.9 |
| slope_m30_ua | 312.0 | 296.8 | 309.4 | 243.1 | 327.6 | 301.2 |
| slope_p30_ua | 363.2 | 280.2 | 302.4 | 222.6 | 406.5 | 332.5 |
| slope_m50_ua | 318.7 | 264.2 | 253.9 | 207.7 | 338.9 | 322.1 |
| slope_p50_ua | 299.5 | 268.7 | 272.9 | 227.0 | 328.3 | 301.4 |
| slope_far_ua | 207.8 | 198.9 | 185.0 | 173.0 | 233.5 | 230.5 |
| slope_swing | 1.355 | 1.146 | 1.483 | 1.334 | 1.408 | 1.121 |
| reset_pulse_ps | 99.5 | 170.7 | 139.0 | 251.8 | 76.9 | 122.2 |
| dn_width_ps | 177.5 | 242.6 | 245.0 | 348.7 | 133.9 | 176.0 |
| spur_dbc | −69.86 | −64.95 | −67.10 | −62.45 | −65.81 | −63.69 |
| power_pfd_mw | 0.138 | 0.149 | 0.121 | 0.132 | 0.159 | 0.169 |
| abs_phase_error_ps | 0.79 | 2.01 | 4.26 | 4.02 | 5.67 | 8.59 |

The before run at typ held each lag for three periods, and every other run for two. The UP width
equals the reset pulse. The pump's noise grows with the time both currents are on, so it grows
by about the ratio of the reset pulses (1.7 at typ). The slope decks cost 245 s of CPU at typ and
241 s at slow and 196 s at fast, out of 733, 678 and 610 s for the whole bench. The lock point
at fast moved from −7.35 to −10.07 ps and the static error there from 5.67 to 8.59 ps, and
the up-side trim was not retuned for the new cut.

## Pump

The remaining swing comes from the pump. Faster settling of
cp and cn after a switch turns on (less switch and cascode capacitance on those nodes) is the
likely remedy. It was not tried.

## With the seven-unit pump

With the pump at seven units (`doc/notes/loop-seven-unit-pump.md`) the same PFD gave a swing of
1.134 / 1.197 / 1.166 at typ / slow / fast, with 414 / 337 / 492 µA at the lock point, in the
clean-clone CI run of commit b473cf1. The UP pulse at lock is 157 / 236 / 112 ps and the DN
pulse 249 / 358 / 181 ps. Typ meets 1.15, and slow and fast stay in `signoff/pending`.
