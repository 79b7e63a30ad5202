# Cycle count at slow

## What failed

With the widened CML tails the `loop` bench counts 319 VCO cycles over the last ten reference
cycles at slow, against 320 (schematic, 0.3 µs settling run). The loop is locked there: vtune moves
by 9 µV over the last 20 cycles, the mean offset is 33.7 ps and the residual about it 8.4 ps.

## Cause

The count takes the VCO's rising edges in the half-open window from one reference edge to the edge
ten periods later. In the last window the nearest VCO edges sit 8.0 ps before the first reference
edge and 2.6 ps after the last one, because fb still moves against ref by about 1 ps a cycle, so
both fall outside the window. The nine windows before it, each one reference period earlier, count
320 (hand analysis of the bench's own settling waveform).

| R, C1 | divider delay at slow | count at slow | lock error at slow |
|---|---|---|---|
| 9.4 kΩ, 18.9 pF, first CML tails | 853 ps | 320 | 34.2 ps |
| 9.4 kΩ, 18.9 pF, widened tails | 834 ps | 319 | 33.4 ps |
| 8.9 kΩ, 19.9 pF, widened tails | 834 ps | 319 | 39.7 ps |
| 8.6 kΩ, 20.5 pF, widened tails | 834 ps | 320 | 53.8 ps |

The widened tails shorten the divider delay at slow, which moves the VCO's edges against the
reference edges. No fix is in place. The row stays listed in `signoff/pending` until a loop that
settles closer within the run, or a longer run, counts 320.
