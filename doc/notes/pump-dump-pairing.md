# Pump dump node and long pairings

## What failed

In a 600 ps pairing (one PFD pulse 600 ps longer than the other) the side that is not driving
the output keeps its idle current on the dump node. With 0.5 pF on dump and 25 uA buffer tails,
the node moved by 165 to 230 mV at typ, and an UP-led pairing with the output at 0.30 V
delivered 48.8 % of the DC current's charge for 600 ps (schematic, hand run of the bench's
pairing and equaliser decks on the unchanged pump at typ, `pairing_*` figures as the bench
prints them).

## Cause

The DN cascode node follows dump, and the DN pulse that ends an UP-led pairing then recharges
it from the filter. At typ the buffer's working tail carried 28 uA at either window end and the
idle one 0.6 to 6.8 uA (pump bench operating points), so the buffer returned little of the
charge within the pulse and 0.5 pF held none of it.

## Fix

The dump node carries 4.5 pF (cap_cmim, 54.7 um square) and the buffer's tails are 100 uA
mirrors, with the pairs and loads scaled to match. The dump node now moves by 30.5 mV at most
at typ. With this change and the equaliser's new zero, the pump's power at typ rose from 0.563
to 0.700 mW, the nominal static phase error from 0.79 to 1.57 ps, and the spur went from -69.86
to -70.30 dBc (pump bench at typ before and after). The pairing and equaliser decks add about
155 s of CPU time to each corner's pump run.

## Remaining shortfall

The pairing still delivers 68 % to 89 % of the DC charge over the corners, below the 90 %
target, and the dump node is no longer the cause. A copy of the pairing deck with more probes (typ, output at
0.30 V, UP-led) showed the output rising from 303 to 401 mV during the pulse, because 150 fC
lands on the filter's 1 pF C2 before it reaches C1. While the output rose, the current into the
filter was 202 to 221 uA against 247 uA of DC current, and it took about 150 ps to reach that
level after UP rose, while the up switch node stepped from 627 to 697 mV. The rest of the source's
current charges the pump's own switch and output nodes, and only part of it returns within the
next period. A diagnostic copy of the typ deck with an ideal 3 pF added on the filter's input
(4 pF of C2 in all) gave 84.0 % UP-led and 91.0 % DN-led at 0.30 V, against 77.4 % and 70.0 %,
so C2 accounts for much of the shortfall but not all of it. A larger share needs a larger C2 or
less capacitance on the pump's switch and output nodes. Both move the loop's phase margin, so
they are left to the next re-centring of the loop.

The share is taken over the pairing's period and the next one, against the charge of the
aligned period before it, so the part of the output capacitance's charge that returns within
5 ns counts as delivered.

## Attempts

Every attempt is a hand run of the bench's pairing decks at typ on the schematic, with the
8 kOhm equaliser zero. The first row is the unchanged pump, and the last row is the pump bench
run of the kept design.

| attempt | dump capacitor | buffer tails | largest excursion (mV) | smallest share (%) | window |
|---|---|---|---|---|---|
| before | 0.5 pF | 25 uA | 230.2 | 48.8 | two periods |
| 1 | 4.5 pF | 100 uA | 30.5 | 73.6 | one period |
| 2 | 3.0 pF | 100 uA | 37.5 | 70.6 | two periods, excursion of the 0.30 V UP-led case only |
| 3 | 3.0 pF | 200 uA | 45.1 | 75.3 | two periods |
| kept | 4.5 pF | 100 uA | 30.5 | 70.0 | two periods |

Doubling the tails gained 5 points of share for another 200 uA of tail current (about
0.24 mW, not measured), and a smaller capacitor let the node move further without a better
share, so attempt 1 was kept. The kept design's
figures at every corner are in the table below (pump bench, `build/pump_after_CORNER`).

| corner | excursion (mV) | share (%) |
|---|---|---|
| typ | 30.5 | 70.0 |
| slow | 25.7 | 73.2 |
| fast | 36.7 | 67.7 |

## With the seven-unit pump

The seven-unit pump (`doc/notes/loop-seven-unit-pump.md`) carries 1.4 times the current through the
same dump node and buffer. The clean-clone CI run of commit b473cf1 gave a dump excursion of
42.4 / 35.9 / 49.0 mV and a pairing share of 53.7 / 57.2 / 50.3 % at typ / slow / fast, so the
node still holds and the share is lower than with five units. No attempt was made on the share
with seven units.
