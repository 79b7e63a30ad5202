# Loop cycling after the pump is enabled

## What failed

The first transistor loop at typ never settled. With fb 0.5 ns behind ref, vtune first fell for
about 50 ns, so the error grew to 1.4 ns, and the loop then cycled with about ±400 ps of phase
error and a 150 ns period until the end of the 0.7 µs run (loop bench, schematic). The pump bench
had passed, because it starts its copies at their operating point with cp_en high.

## Cause

cp_en low pulled the pump's reference gate to ground and the up source's gate (vp) to VDD, and
the replica node fell to ground. When cp_en rose, the equaliser had to slew vp from VDD through
its 4 pF zero network with a 25 µA tail, so the up current stayed short for tens of
nanoseconds and the pump gave net DN charge although UP pulses were longer. The equaliser also
saw the pump pulses on out directly. It slewed on them, the replica node swung from rail to rail
and the up current moved by tens of percent with the loop's own phase error.

## Fix

cp_en now opens and closes the output path only (one series switch on each side), so the
sources, the replica and the equaliser stay biased while the pump is disabled. The equaliser
sees out through a 50 kΩ and 1 pF low-pass (50 ns). A 260 ns run from the same preset then
settled like the behavioural loop, with a 37 % overshoot and the filter's slow tail (schematic,
hand run of the loop deck at typ). The same run with the up source on a fixed mirror, without
the equaliser, behaved the same way, which showed that the equaliser's dynamics were the
fault and not the filter.

The pump current was lowered from 200 to 150 µA (three units in place of four) in the same
change, because the oscillator's gain is about 620 MHz/V at the lock point rather than the
planned 450 MHz/V.

## Pump bench operating point

With the new enable path and the equaliser's filter, the pump bench's `op` found no solution,
because the outputs of its three near-lock copies float at DC. The bench now takes the static UP and
DN currents at the end of a 2 ns transient that starts from its preset `.ic`, which also presets the
new filter node.
