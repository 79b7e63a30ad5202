# Phase margin at fast on the drawn core

## What failed

When the benches moved to the re-centred extracted core, the model bench gave 53.0° of phase
margin at fast, against the 55° row, with the crossover at 3.27 to 3.96 MHz. Slow kept 55.4°, at
the high end of its K_vco, with its crossover up to 4.87 MHz.

## Cause

The wider bank makes the varactors a smaller share of the tank, so K_vco fell to 442 to 545 MHz/V
at fast (model bench, lock band 2), where the vco bench gave 520 to 608 MHz/V on the schematic. The crossover at
fast fell with it, to within a factor of three of the zero, which sits highest at fast (1.12 MHz),
where the rppd resistor is low. A larger pump current would raise the crossover at fast, but it
raises slow's as well, where the bandwidth row leaves only 0.3 MHz and the margin is already set by
the poles above the crossover.

## Fix

C1 grows from 19.9 to 24.9 pF (`ip/lpf.sp`), which lowers the zero by a fifth at every corner and
leaves the crossover where it was. The model bench then gives 56.3° at fast (crossover 3.25 to
3.95 MHz) and 56.9° at slow (3.87 to 4.89 MHz), with cold-start lock at 20.4 µs at both. C1 takes
about 3,300 um² more of MIM.
