# Loop preset read from short runs

## What failed

The loop bench presets vtune 20 mV below the lock point that it derives from short runs of the
whole deck with the pump disabled. At typ the preset came out about 40 mV above the voltage at
which the loop then locked, which lengthens the filter's slow tail.

## Cause

The oscillator's frequency drifts for a few tens of nanoseconds after start-up, because the
varactor wells are AC-coupled to the tank and biased through 21 kΩ, and their mean voltage moves
as the amplitude builds. The 12 ns search runs measure over their second half and read the
frequency about 0.3 % low.

## Fix

None yet. The settling run is long enough for the tail (the last 20 reference cycles start
0.6 µs after the pump is enabled), so the lock error is still measured on a settled loop.
Longer search runs would trade a few minutes of CPU for a closer preset.
