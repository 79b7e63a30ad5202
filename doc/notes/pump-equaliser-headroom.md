# Equaliser losing gain at the top of the window

## What failed

At the slow corner (1.14 V, 125 C) and 0.84 V on the output, the replica node lagged the output
by 48 mV and UP fell 3.5 % below DN. At 0.9 V the gap was 10 %.

## Cause

The equaliser is two five-transistor stages, an N pair and a P pair, whose output currents add on
the up-source gate (vp). At the top of the window only the N pair works, and its output, vp, sits
near 0.44 V because the up source is wide and needs about 0.7 V of gate drive. The N pair's source
sat at about 0.34 V, so its output device had about 0.1 V across it and was in triode, and the
loop gain collapsed.

## Fix

The equaliser's N pair is narrow and long (0.6 um by 1 um), so it runs at a higher gate voltage,
which moves its source down and keeps it saturated with vp low. At slow and 0.84 V the mismatch
is now 1.5 % (schematic, DC pump bench). The dump buffer keeps the wide pair because its output
follows its input.
