# Drawn C2 and the loop around it

## What failed

The first cut on the drawn core had no C2. The ripple pole rested on the pump's own output
(0.16 pF) and on the varactors behind R3, so every 100 fF that layout adds to the pump node cost
about 1° of margin at fast, with 1.4° to spare, and each pump pulse lifted the pump node by
I_cp·R at once. The specification's filter is second order from rppd and cap_cmim.

The filter values first tried with a drawn C2 of 1.0 pF and a 250 µA pump (R 5.6 kΩ, C1 32 pF)
gave a worst margin of 48.5° and a crossover of 4.5 to 5.7 MHz. These are model figures from the
sampled loop with latency, on the element, pump and detector decks rerun with the new cells at
typ, slow and fast, and the oscillator staircases of the model bench on the extracted core.

## Cause

The detector's gain near lock is about 1.5 times the pump current, not the current itself. The
PFD's UP and DN pulses are not the same width at zero lag (91 and 193 ps at typ), and both move
with the lag. From 0 to 40 ps of lag the UP pulse grows by 34 ps and the DN pulse shrinks by 23 ps
(detector deck, typ, fb placed from −20 to +60 ps behind ref), so the net pulse moves 1.4 times as
fast as the lag. The earlier gain of 184 µA against 151 µA of pump current came from placements on
one side of lock, where the slope is steeper still on the UP side than on the DN side.

The crossover is therefore set by the detector's gain times R, about 1.6 V, and R must be lower
than the pump current alone suggests. With R lower, C1 must be larger to keep the zero near a
fifth of the crossover, and C1/C2 falls when C2 is drawn, so the peak lead of the filter falls too.

## Fix

| element | before | after |
|---|---|---|
| pump | 3 units, 151 µA at typ | 5 units, 251 µA at typ; steering and enable switches widened by a quarter only, for a small output capacitance |
| C2 | none (0.16 pF of pump output) | 1.0 pF cap_cmim, 3.4 times the 0.29 pF of pump output, sense branch and wire |
| R | 8.9 kΩ | 4.0 kΩ |
| C1 | 24.9 pF | 50 pF |
| PFD up-side trim | 2.3 kΩ | 0.6 kΩ |

The wider switches load the PFD's drivers more, and the lag with no net charge moved to +16, +24
and +6 ps at typ, slow and fast with the old trim. The trim was cut to 0.6 kΩ, which leaves +2.4,
+7.9 and −4.0 ps (detector deck).

The detector's gain is now fitted over the placements within 30 ps of the zero-charge lag, on both
sides of it (`kahti.lockmeas.lock_point_gain`). The detector deck places fb at −40 to +60 ps in
20 ps steps. A deck with placements at −15 and −30 ps stopped with a time step too small at the
second edge of each placement, at every corner.

Candidate filters on the same decks (model, sampled loop with latency, worst over the three
corners and every lock point):

| R | C1 | worst margin | crossover |
|---|---|---|---|
| 5.6 kΩ | 32 pF | 48.5° | 4.51 to 5.66 MHz |
| 4.0 kΩ | 32 pF | 50.5° | 3.49 to 4.39 MHz |
| 4.0 kΩ | 40 pF | 54.7° | 3.48 to 4.38 MHz |
| 4.0 kΩ | 50 pF | 58.3° | 3.46 to 4.39 MHz |
| 4.0 kΩ | 60 pF | 60.2° | 3.44 to 4.40 MHz |

C1 of 50 pF takes about 33,000 µm² of MIM. Halving R3 would add about 1° but lets more ripple
onto the varactors, and it was left at 2 kΩ.
