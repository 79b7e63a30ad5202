# Static offset of the detector

## What failed

The transistor loop missed the lock row at slow. Its largest phase error over the last 20
reference cycles was 59.1 ps against 50 ps, of which 54 ps was a steady offset (`loop` bench,
slow, schematic, before the trim). Typ was close to the limit at 43.4 ps.

## Cause

Near lock the down switches deliver less charge than the up switches for the same pulse width,
so the pump gives no net charge only with fb well ahead of ref. The offset also grows when vtune
sits low in the window. Hand runs of the pump bench's error deck (pump, filter and PFD, fb from
the real TSPC stage, vtune preset through the filter) gave these zero-charge lags, fb against ref:

| corner | low vtune | mid-window | high vtune |
|---|---|---|---|
| slow | −43.0 ps at 0.43 V | −21.8 ps at 0.57 V | −26.4 ps at 0.75 V |
| typ | −36.0 ps at 0.45 V | −23.6 ps at 0.60 V | −28.5 ps at 0.75 V |
| fast | −36.5 ps at 0.45 V | −29.4 ps at 0.63 V | −32.0 ps at 0.80 V |

At 0.43 V and slow the up side's enable switch, a PMOS with its gate at 0 V, is nearly off between
pulses, so its drain node floats down to 0.13 V and each UP pulse first recharges it. A
transmission gate in its place moved the slow, low-vtune lag only to −38 ps and cost 11 % of
detector gain at mid-window, so it was not kept.

## Fix

The PFD holds back its up side by a fixed delay, so that zero charge falls near zero lag at the
pins. The delay is an rppd of 2.3 kΩ into the gate of the up side's second inverter, because an
RC moves less over the corners than a gate load does. A 2.2 fF gate load shifted the lag by 20,
11 and 6 ps at slow, typ and fast, and the 2.3 kΩ rppd shifts it by 24 to 29, 24 to 25 and 18 ps.

| corner | low vtune | mid-window | high vtune |
|---|---|---|---|
| slow | −16.9 ps | +7.0 ps | +1.3 ps |
| typ | −15.7 ps | 0.0 ps | −6.0 ps |
| fast | −20.4 ps | −11.2 ps | −14.7 ps |

On the transistor loop (`loop` bench, 0.3 µs settling run, schematic) the lock error became
21.5 ps at typ, 34.2 ps at slow and 8.5 ps at fast, with mean offsets of 12.5, 29.7 and 3.3 ps.
With the final filter (8.9 kΩ, 19.9 pF) and the widened CML tails the CI run gives 30.6, 39.7 and
10.0 ps (`loop-recentring.md`).

The loop's mean offset at slow is still about 28 ps larger than the detector deck's lag at the
same vtune. That gap was not traced. The detector gain read by the pump bench, which places fb
ahead of ref, falls by 9 to 17 %. Both of its placements now fall on the side where the DN pulse is the
longer one, which is the likely reason, but that was not checked further. The model bench
measures its own gain at the lock point.

## Trim for the five-unit pump

The pump grew from three to five units when C2 was drawn (`loop-c2-drawn.md`), and its steering
and enable switches were widened by a quarter. The heavier switch gates moved the lag with no net
charge to +15.7, +23.9 and +6.3 ps at typ, slow and fast with the 2.3 kΩ trim (model bench's
detector deck, mid-window, extracted core). A 1.2 kΩ trim gave +5.6, +12.0 and −1.4 ps, and a
0.6 kΩ trim +1.2, +6.5 and −5.2 ps. The trim is now 0.6 kΩ, which leaves the offsets nearest zero
over the three corners.
