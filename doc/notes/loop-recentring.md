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
| typ | 57.4° | 57.9° / 57.5° | 4.73 MHz | 3.99 to 4.73 MHz | 6.7 to 8.0 MHz |
| slow | 58.2° | 59.4° / 58.6° | 4.84 MHz | 3.77 to 4.84 MHz | 6.2 to 8.2 MHz |
| fast | 55.6° | 55.6° / 56.2° | 3.49 MHz | 3.49 to 4.22 MHz | 5.8 to 7.1 MHz |

These are model bench runs on the final circuits (schematic). The pump's current in the model is
scaled by the detector's measured gain (168, 135 and 177 µA of charge a second of lag against 151,
127 and 179 µA of pump current). The crossover stays between 3.0 and 4.9 MHz at every corner and
both K_vco ends. The margin meets the specification's 55° everywhere but misses the plan's 57° at
fast. Within C2, the sense branch and I_cp no choice reaches 57° at fast: with no sense branch at
all the model gives 56.0°. The oscillator's slow share decides the rest. If the core's varactor
taps settled within 3 ns, or followed vtune at once, the fast corner would reach 58.4° or 59.5°
with this filter. These three figures come from the model with the fast corner's measured blocks
and the pump current in place of the detector's gain, which at fast differ by 1 %.

## Effect on the reference spur and lock

Without C2 the pump's pulses land on 0.16 pF in place of 0.71 pF, so the ripple on vtune grows.

| pump bench, slow | first-cut filter | re-centred filter |
|---|---|---|
| spur_dbc (limit −42) | −57.6 dBc | −51.2 dBc |
| static phase error, nominal | 16.0 ps | 21.8 ps |
| static phase error, worst of 10 samples | 29.7 ps | 35.7 ps |

At typ the re-centred filter gives −50.4 dBc and 23.5 ps (34.2 ps over the samples), from a run with
the sense resistor at 548 kΩ before it was trimmed to 500 kΩ. The pump bench
was not run at typ on the first-cut filter in its present form. The spur keeps more than 8 dB of
margin.

On the transistor loop (`loop` bench, 0.3 µs settling run) the lock error is 44.1 ps at typ and
35.5 ps at fast, with the count and the first correction right at every corner and 13.2 mW at
typ. At slow the 0.3 µs run does not settle (71.2 ps), which `loop-settling-run.md` explains; the
detector's zero-charge lag there is −23.4 ps, close to typ and fast.
