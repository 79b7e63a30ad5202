# Loop crossover over the detector's slope window

## What failed

The model bench now judges the phase margin and the crossover over the detector's slope within
±50 ps of the lock point, as well as over the lock range and both ends of K_vco. With that window
the crossover falls below the specification's 2.8 MHz at typ, at fast and at all four crossing
corners, and reaches 2.813 MHz at slow (model on the extracted core's measurements). The margin
stays above 55° everywhere except `fast_hot_low` (53.21°), and fast (55.83°) misses the design
target of 57°.

| corner | run folder | pm_deg | bw_mhz | slope in the window (µA) | at lock: margin, crossover |
|---|---|---|---|---|---|
| typ | `build/model_typ` | 58.82 | 2.584 | 264.9 to 418.0 | 58.82°, 4.613 MHz |
| slow | `build/model_slow` | 58.3 | 2.813 | 247.5 to 332.0 | 58.30°, 4.649 MHz |
| fast | `build/model_fast` | 55.83 | 2.233 | 275.6 to 458.8 | 58.31°, 3.475 MHz |
| slow_cold | `build/crossings/model.slow_cold` | 60.89 | 2.27 | 252.6 to 346.3 | 60.89°, 3.033 MHz |
| fast_hot_low | `build/crossings/model.fast_hot_low` | 53.21 | 1.861 | 232.0 to 452.8 | 57.09°, 2.994 MHz |
| ss_passives_bcs | `build/crossings/model.ss_passives_bcs` | 57.81 | 2.758 | 300.8 to 396.7 | 58.18°, 3.521 MHz |
| ff_passives_wcs | `build/crossings/model.ff_passives_wcs` | 59.03 | 2.206 | 217.1 to 393.6 | 60.24°, 3.422 MHz |

At every corner the lowest crossover comes from the chord 36 to 42 ps below the lock point, at
the band and tuning voltage with the lowest K_vco. The last CI run, which judged the slope at lock
alone, gave 58.9°, 58.19° and 58.3° and 4.572, 4.68 and 3.389 MHz at typ, slow and fast.

## Cause

The detector's slope peaks at the lock point, because a short pulse cuts off the pump's turn-on
transient and the cut gate is slower when both inputs switch together. The filter is centred on
the peak, so any static error moves the loop onto a slope that is 0.57 to 0.76 times the one it
was designed for. Mismatch moves the lock point by up to about 41 ps at 3 σ, and the
specification allows 50 ps.

## Fix

The detector's slope must swing by at most 1.15 to 1 within ±50 ps of lock, with the filter
centred on the middle of that swing. The PFD now ends both outputs on one equal-delay cut after a
longer common pulse (`doc/notes/pfd-detector-slope.md`), and the pump has seven units so that the
flatter slope keeps the loop's gain (`doc/notes/loop-seven-unit-pump.md`). With both, typ, slow
and fast meet the specification's margin and crossover over the window: 58.08 / 57.55 / 57.43° and
3.018 / 2.992 / 2.804 MHz in the clean-clone CI run of commit b473cf1. The crossing corners do not:
`make crossings` on the same commit gives a crossover of 2.499 MHz at `slow_cold`, 2.274 MHz at
`fast_hot_low` and 2.676 MHz at `ff_passives_wcs` against 2.8 MHz (`doc/crossings.md`), listed in
`signoff/pending` as `crossing_loop_bandwidth`.

## How the window is measured

The model bench places fb in two decks of its own. The far deck (fb at −100 and +120 ps behind ref)
brackets the lock point and serves the latency. The near deck places fb at −50, −30, −10, +10,
+30 and +50 ps around that estimate, four periods each with the first left out. If the fitted lock
point misses the estimate by more than 10 ps, the near deck is placed again. The gain at lock is
the slope across the two placements either side of it, and each chord between neighbouring near
placements whose middle lies within 50 ps of the lock point is a slope case. Every slope case
runs the model over the lock range of every band that can hold lock, and `pm_deg` and `bw_mhz`
are the worst over all of them. The K_vco figures (`pm_kvco_min_deg` and the others) stay at the
slope at lock. The loop bench keeps its own eight placements, because its settling run reads the
charge curve from them.

A chord reads the mean slope over its 20 ps, so a narrow peak shows a little lower than a fitted
tangent would give.

The two decks hold 32 periods, as many as the loop bench's eight placements, which the model bench
ran before. On the typ corner's files (`build/model_typ`), run one after the other from a script
outside the project, the loop bench's deck took 184 s of CPU and the model's two decks 170 s
(44 s far, 126 s near). Inside the typ model run, with three other simulations on the machine,
they took 217 s. The loop bench's deck took 81 s when it was last timed (`doc/notes/ci-cpu-budget.md`),
so the machine was slower during these runs, and only the side-by-side figures compare.
