# Settling run of the transistor loop

## What failed

The transistor loop was planned for 0.7 µs after the pump is enabled, at 6.2 ms a step. The whole
`pll` deck now costs 11 to 17 ms a step (20 ns preset runs of the `loop` bench at typ, slow and
fast, schematic, on a shared machine), so 0.7 µs at 50 steps a cycle would take 45 to 65
CPU-minutes a corner, against 30. The `loop` bench therefore runs 0.3 µs.

At slow that run does not settle. The lock error is 71.2 ps (limit 50 ps), of which 65.5 ps is the
mean offset, and vtune still moves 1.08 mV over the last 20 cycles (`loop` bench, slow,
schematic). The detector alone gives no net charge at −23.4 ps, so about 40 ps of the offset is an
unsettled tail. Typ and fast settle within the limit (44.1 and 35.5 ps).

## Cause

The oscillator drifts up by about 24 MHz (0.37 %) over the first 60 ns of the run, although the
core's well and bias taps start from their means in the oscillator staircase. The drift is seen as
the rise of f − K_vco·vtune in the settling run at slow. The loop follows it as a frequency step,
so fb undershoots to −99 ps at 140 ns, and the filter's zero (R·C1 = 218 ns at slow) brings it back
too slowly for a 0.3 µs run. The model, which has no such drift, undershoots to −27 ps.

## Fix

Two parts are in place. The `loop` bench picks the start that leaves no tail in the model: it runs
the model from the 0.5 ns lag for presets from 0 to 120 mV below lock, with the detector's
measured offset, keeps the one with the least movement over the last 20 cycles, and picks again
once a 20 ns run of the whole deck has given the deck's own frequency. The model then gives at most
3 ps of movement at every corner. The core's slow nodes start from their settled means.

Neither removed the start-up drift at slow, and with the core's tail gate filter preset as well
the slow corner still gave 59.1 ps, of which 54 ps was a settled offset (`loop` bench, slow,
schematic). That offset was the detector's, and `pfd-offset-trim.md` removes most of it. With the
trim the same 0.3 µs run gives 34.2 ps at slow, with 202 µV of vtune drift over the last 20 cycles.

The start-up drift itself is still there. Enabling the pump
70 ns after start-up would remove the drift from the settling run, but the preset run and the
settling run would each grow by that much, about 7 CPU-minutes at the measured cost, which takes
the bench past 30 CPU-minutes. An oscillator that starts at its settled state (every slow node of
the core, the dividers' and the buffer's coupling networks preset) would not need the longer run.
The cost of a step and of the settling run are printed (`cost_ms_per_step`, `settle_cpu_min`) at
every corner.

## The full step at fast

Once the reference was placed in the same run as the settling (`ci-cpu-budget.md`), every
corner started from a 0.5 ns lag (513 to 515 ps); before, fast had started from 195 ps. The preset
that left the least movement over the last 20 cycles then ended fast on a slow undershoot: the
lag reached −48.7 ps at 210 ns and was −34 ps at the end, a lock error of 49.31 ps against the
50 ps limit, with the model at −43 ps at the same point (`loop` bench at fast, extracted core,
model_error_pct 5.4 %). The model had said so: for the 30 mV preset it kept, its own last 20
cycles reached −47.8 ps.

The bench now keeps the preset whose last 20 cycles in the model stay closest to lock, taking
the larger of their largest error and their movement (`choose_preset`). On the same runs'
decks that picks 35, 25 and 50 mV below lock at typ, slow and fast, where the model gives 11.3,
2.8 and 26.0 ps, against 30, 25 and 30 mV and 17.1, 2.8 and 47.8 ps before.
The clean-clone CI run with this choice gave lock errors of 13.64, 4.28 and 25.12 ps on transistors
at typ, slow and fast, with model_error_pct of 6.97, 11.40 and 4.74 %.
