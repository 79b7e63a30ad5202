# Loop gain from the measured pump, filter and oscillator

The loop's crossover scales with I_cp times R times K_vco, which the plan sets to 1.88 V at
450 MHz/V. The pump bench measures all three at each corner (schematic, pump bench with band 3 and
v_mid -+ 50 mV for K_vco).

| corner | I_cp (uA) | R (kOhm) | I_cp R (V) | K_vco (MHz/V) | product against plan |
|---|---|---|---|---|---|
| typ | 198.2 | 9.39 | 1.86 | 629 | 1.38 |
| slow | 160.9 | 10.52 | 1.69 | 719 | 1.44 |
| fast | 245.8 | 8.40 | 2.06 | 541 | 1.32 |

R is the filter's 36.1 um rppd scaled by the kit's corner sections, read from a 20-square rppd in
the same corners. I_cp times R moves by about 10 % each way, twice the supply's 5 %, because the
bias mirror's output drain sits lower than its reference drain and the error changes with
temperature.

The oscillator's gain is 20 % to 60 % above the plan's 450 MHz/V, so the loop gain is 32 % to 44 %
high and the bandwidth lands near 5.5 MHz, outside 4 MHz +- 30 %. Restoring the product needs
I_cp near 145 uA at typ (a x3 pump mirror gives 150 uA) or a lower K_vco. The reference spur
keeps more than 10 dB of margin either way.

The pump now has three units in place of four, 150 µA at typ, so I_cp·R is about 1.4 V and the
product with the measured K_vco is close to the plan's 1.88 V at 450 MHz/V.

The bench now takes K_vco at each end of the window and at mid-window, from oscillator runs
25 mV either side of the point, and prints the detector's gain near lock. That gain, not I_cp,
sets the loop gain in lock (`pump-static-error.md`).
