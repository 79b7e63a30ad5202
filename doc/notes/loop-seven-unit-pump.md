# Loop gain with the flat detector

## What failed

The equal-delay cut and the longer common pulse (`doc/notes/pfd-detector-slope.md`) flattened the
detector's slope, but with the five-unit pump they also took it from 406 µA at lock to about
265 µA at typ, 1.05 times the pump's DC current. The filter had been centred on the old peak, so
the crossover over the slope window would have fallen to about 2.6 MHz at typ, under the
specification's 2.8 MHz. A larger zero resistor could not take its place, because the ripple pole
of R with C2 would come down with it. In the project's loop model, with the last CI run's
parameters at the three corners and a slope that swings by 1.15 to 1, scaling R by 1.5 and C1 by
0.64 gave 51.3° as the worst margin, against 57.7° for the same gain from the pump.

## Fix

The pump's output is seven units (350 µA at typ) in place of five. Its source, sink, cascodes,
steering and enable switches are widened by 1.4 at the same finger width, so the current density,
the headroom at the window ends and the up and down mismatch stay as they were (2.90, 4.37 and
1.85 % at typ, slow and fast). The replica, the equaliser and the dump buffer are unchanged. The
filter keeps its 4 kΩ and 50 pF.

The larger sources put more capacitance on `vp`, and the equaliser's margin at fast fell to 53.6°
with the output at 0.30 V. Its zero is now 6 kΩ with 5.3 pF, still near 5 MHz, which gave 57.7°
there. A first try with 6 kΩ and the old 4 pF gave 53.3°.

Raising the bias block's pump reference from 50 to 75 µA was tried first, on the five-unit pump
at slow. It raised the current, but the up source lost its headroom at the top of the window
(280 against 316 µA, 12 % mismatch) and the worst mismatch sample's static error rose to
44.6 ps, so it was dropped.

## Result

Pump bench on the schematic (runs `build/pa_typ` and `build/pa_slow`, and `build/pf` of a copy
with the same pump at fast) and model bench on the extracted core (runs `build/m7_CORNER`, made
with the 8 kΩ equaliser zero, before the change above):

| figure | typ | slow | fast |
|---|---|---|---|
| pump DC current (µA) | 352.2 | 296.2 | 417.1 |
| detector slope at lock, pump bench (µA) | 414.4 | 336.6 | 492.2 |
| slope swing within ±50 ps, pump bench | 1.134 | 1.197 | 1.166 |
| equaliser margin (deg) | 59.1 | 61.8 | 57.7 |
| reference spur (dBc) | −61.75 | −58.45 | −64.24 |
| slope within ±50 ps, model bench (µA) | 315.7 to 430.1 | 263.3 to 342.9 | 363.2 to 495.3 |
| worst margin over the window (deg) | 58.07 | 57.40 | 57.46 |
| crossover over the window (MHz) | 3.018 to 4.718 | 2.970 to 4.768 | 2.823 to 4.494 |

Every corner meets the specification's 55° and 2.8 to 5.2 MHz, and every margin meets the 57°
design target. The crossover misses the 3.0 MHz target at slow and fast. The spread of 1.69 to 1
is wider than the targets' 1.63 to 1, because the model bench's own detector deck, with the
varactors on vtune, swings by 1.30 to 1.36 within the window where the pump bench's slope run
swings by 1.13 to 1.20. The filter sits 4 % below the middle of the targets, and the pump's
settling (`kahti:spec:detector_swing` in `signoff/pending`) is what would narrow the spread.
