# Model settling with the detector's measured charge

## What failed

After the loop was re-centred around the drawn C2, the loop bench's model comparison missed its
row at two corners. `model_error_pct` was 24.0 % at typ, 19.2 % at slow and 26.3 % at fast, against
20 % (`loop` bench, extracted core, 0.5 ns step). The transistor loop settled more slowly than the
model. At typ, twelve edges after the pump was enabled, fb still lagged by 282 ps on transistors
and by 164 ps in the model.

## Cause

The model's settling run scaled the pump current by the detector's gain at the lock point, 1.4
to 1.6 times the pump current, and used that for every pulse. That gain comes from the PFD's
pulses near lock, whose widths move faster than the lag (`loop-c2-drawn.md`). A pulse of several
hundred picoseconds carries only the pump's own current over most of its width, so the model
overstated the charge of the first pulses by about half.

## Fix

The detector deck places fb at eight lags from −100 to +120 ps behind ref, and the settling run
takes the net charge of each pairing from these placements (`Loop.charge_curve` in
`benches/pll.py`, `charge` in `LoopModel.settle`). Between placements the charge is interpolated,
and beyond them it grows at the pump's DC current at the lock point. Each pairing then gives one
pulse of that current, a latency after its first edge. The margin and crossover still use the
slope at the lock point, which is the gain that small errors see.

Recomputed on the same transistor runs, with the six placements that the detector deck had then,
the gap fell to 6.5 % at typ, 12.9 % at slow and 3.7 % at fast.
