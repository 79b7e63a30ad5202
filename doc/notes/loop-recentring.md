# Loop re-centring for phase margin

## What failed

With the first-cut filter (0.55 pF of drawn C2, the equaliser's sense branch of 50 kΩ into
1 pF on the pump node), the phase-domain model gave these worst margins over every lock point of
every band that can hold lock (model bench at each corner, schematic, with the pump current as the
detector's gain):

| corner | pm_deg | bw_mhz | crossover range | K_vco range |
|---|---|---|---|---|
| typ | 51.8° | 3.28 MHz | 3.28 to 3.77 MHz | 560 to 656 MHz/V |
| slow | 52.3° | 3.11 MHz | 3.11 to 3.93 MHz | 576 to 748 MHz/V |
| fast | 49.6° | 3.19 MHz | 3.19 to 3.80 MHz | 496 to 608 MHz/V |

The specification asks for 55° and the plan for 57°.

## Cause

Two effects that the plan's estimate (53.8° at fast) left out add to the known ones.

- The pump's own output adds 0.15 pF to the pump node. With the drawn 0.55 pF, the sense
  branch's 1 pF and the varactors' 0.4 to 0.67 pF behind R3, the node carries about 2 pF below
  the crossover against 18.9 pF of C1, so b = 1 + C1/C2 is near 10 rather than 20.
- The oscillator follows a vtune step with 74 to 79 % of its gain at once and the rest within
  12 to 20 ns (see `model-phase-domain.md`). Near 4 MHz this costs about 4°.

The detector's sampling delay costs a further 3.6° and the R3 pole about 1.5°.

## Fix

The drawn C2 is removed and the sense branch is 500 kΩ of rhigh into 0.1 pF, which keeps its
50 ns low-pass. The pump node then carries 0.16 pF of pump and wire. I_cp stays at 150 µA,
because the crossover then sits near the filter's peak lead at every corner, and a higher current
loses margin to the sampling delay and the oscillator's lag.

| corner | pm_deg | margin at lowest / highest K_vco | bw_mhz | crossover range | closed loop −3 dB |
|---|---|---|---|---|---|
| typ | 57.9° | 58.4° / 58.0° | 4.87 MHz | 4.11 to 4.86 MHz | 6.8 to 8.2 MHz |
| slow | 58.8° | 59.8° / 59.2° | 4.92 MHz | 3.83 to 4.92 MHz | 6.3 to 8.3 MHz |
| fast | 56.3° | 56.3° / 56.8° | 4.43 MHz | 3.78 to 4.43 MHz | 6.3 to 7.4 MHz |

These are model bench runs on the final circuits (schematic, CI run). The pump's current in the
model is scaled by the detector's gain, measured at the lock point with fb placed 0 and 60 ps
behind ref (182, 145, 196 µA of charge a second of lag against 151, 127, 179 µA of pump current). The margin
meets the specification's 55° everywhere but misses the plan's 57° at fast. Within C2, the sense
branch and I_cp no choice reaches 57° at fast: with no sense branch at all the model gave 56.0°
on the earlier PFD. The oscillator's slow share decides the rest. If the core's varactor taps
settled within 3 ns, or followed vtune at once, the fast corner would reach 58.4° or 59.5° (model,
earlier PFD, fast corner's measured blocks).

## Scaling R and C1 after the offset trim

The PFD's offset trim (`pfd-offset-trim.md`) raised the detector's gain at the lock point, and with
the first values (9.4 kΩ, 18.9 pF) the crossover rose to 5.06 MHz at typ and 5.08 MHz at slow, above
the plan's 4.9 MHz, with 56.96° at typ. R was lowered and C1 raised by the same factor, which keeps
the zero in place and lowers the crossover.

| R, C1 | crossover, typ / slow | lock error at slow (`loop` bench) | mean offset at slow |
|---|---|---|---|
| 9.4 kΩ, 18.9 pF | 5.06 / 5.08 MHz | 33.4 ps | 29.3 ps |
| 8.9 kΩ, 19.9 pF | 4.87 / 4.92 MHz | 39.7 ps | 33.7 ps |
| 8.6 kΩ, 20.5 pF | 4.75 / 4.80 MHz | 53.8 ps | 44.5 ps |

The lower R raises the transistor loop's mean offset at slow, although the detector deck's own
zero-charge lag does not move. That dependence was not traced. 8.9 kΩ and 19.9 pF are kept. They leave 10 ps on the lock row at slow, and the crossover at
slow (4.92 MHz with the widened CML tails) is 0.02 MHz above the plan's 4.9 MHz.

## Effect on the reference spur and lock

Without C2 the pump's pulses land on 0.16 pF in place of 0.71 pF, so the ripple on vtune grows.
With the present filter and the PFD's offset trim the pump bench gives a worst spur of
−56.5 dBc (slow) against −42 dBc, and a nominal static error of 0.3, 6.6 and 11.3 ps at
typ, slow and fast, with at most 26.7 ps over ten mismatch samples at typ (CI run, schematic).
With the first-cut filter the spur at slow was −57.6 dBc.

On the transistor loop (`loop` bench, 0.3 µs settling run, CI run) the lock error is
30.6, 39.7 and 10.0 ps at typ, slow and fast, the first correction is right at every
corner and the locked loop draws 13.7 mW at typ. The cycle count at slow is 319
(`loop-count-window.md`).
