# VCO gain above 450 MHz/V

## What failed

With the fine range sized to reach 4 % over the window in every band at every
corner, K_vco over the reachable lock range is 520 to 722 MHz/V over the three
corners (vco bench, schematic), against 450 MHz/V within 20 %.

## Cause

The two targets conflict. Band 7 at slow runs near 6.0 GHz over a 0.54 V window, so
4 % there needs an average gain of 440 MHz/V. For a fixed varactor the gain scales
with the cube of frequency, so at the band that holds 6.4 GHz the average is already
about 1.2 times higher, and the middle of a MOS varactor curve is steeper than its
average.

## Fix

The three varactor sections are biased at 2/3 VDD, 5/6 VDD and VDD, which keeps
the gain within about 13 % of its centre over the lock range at each corner and
within 16 % of 620 MHz/V over all three. The varactor was then sized so that band 7
keeps 4.5 % of fine range at each corner and 4.1 % at the worst crossing (fast and
hot at 1.14 V). The loop must be scaled to the measured gain of about 620 MHz/V
(for example I_cp·R lowered by the ratio 450/620) rather than the gain lowered,
because a lower gain would break the fine-range rule that protects the band search.
