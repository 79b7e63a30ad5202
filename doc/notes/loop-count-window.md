# Cycle count at slow

## What failed

With the widened CML tails the `loop` bench counted 319 VCO cycles over the last ten reference
cycles at slow, against 320 (schematic, 0.3 µs settling run). vtune moved by 9 µV over the last 20
cycles, but fb still moved against ref by about 1 ps a cycle, from −64 ps near cycle 25 towards
the detector's zero. In the last window the nearest VCO edges sat 8.0 ps before the first reference
edge and 2.6 ps after the last one, so both fell outside the half-open window.

| R, C1 | divider delay at slow | count at slow | lock error at slow |
|---|---|---|---|
| 9.4 kΩ, 18.9 pF, first CML tails | 853 ps | 320 | 34.2 ps |
| 9.4 kΩ, 18.9 pF, widened tails | 834 ps | 319 | 33.4 ps |
| 8.9 kΩ, 19.9 pF, widened tails | 834 ps | 319 | 39.7 ps |
| 8.6 kΩ, 20.5 pF, widened tails | 834 ps | 320 | 53.8 ps |

## Cause

The loop was not settled. It undershot to −64 ps where the model, started from the same lag and
frequency error, stayed above +1 ps. A run of the whole slow deck with the pump held off (300 ns,
hand run of the bench's own deck) showed why. The oscillator's start from its initial conditions
kicks vtune by up to 88 mV for a few nanoseconds and moves the varactor wells. At a fixed vtune the
frequency then climbs by about 17 MHz with a time constant near 40 ns and is flat after about
130 ns (6.378 GHz at 13 ns, 6.394 GHz at 80 ns, 6.3958 GHz at 130 ns).

The bench enabled the pump 13 ns into the run, so the loop took that climb for a disturbance. The
20 ns preview that placed the preset measured the frequency during the climb as well, so the preset
was moved 28 mV too far at slow (the whole deck was said to lock near 0.507 V, and it locked near
0.477 V).

## Fix

The pump is now enabled about 75 ns into the run (`LEAD_IN` of 80 ns in `benches/pll.py`), when
about 1.5 MHz of the climb is left. The preview runs the same deck with the same preset for 88 ns
and measures over its last 16 ns, so the settling run's fb edges fall where the preview's did and
the reference is placed 0.5 ns ahead of them exactly. The preset is no longer moved by the whole
deck's frequency error, which is logged (the whole deck locks 5 to 8 mV above the oscillator
bench's lock point). The preview and the settling run were later made one run, which
places the reference when the lead-in ends (`ci-cpu-budget.md`).

| corner | count | lock error | mean offset | residual | model error |
|---|---|---|---|---|---|
| typ | 320 | 4.9 ps | 1.7 ps | 3.2 ps | 16.9 % |
| slow | 320 | 12.8 ps | 4.9 ps | 7.9 ps | 6.3 % |
| fast | 320 | 10.8 ps | 6.9 ps | 4.7 ps | 14.2 % |

Figures of `signoff sim signoff/kahti.toml loop` at each corner (schematic, 0.3 µs settling run).
A lead-in of 100 ns gave the same counts and lock errors of 4.2, 14.0 and 7.2 ps, and cost about
1.5 CPU-minutes a corner more. The model error at typ rose from 14 % to 16.9 %, because the
transistors now follow the model closely in the tail and the largest gap is the early part of the
step, where the transistor loop moves more slowly than the model.
