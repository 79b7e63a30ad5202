# Running oscillator on the pump's tuning node

## What failed

With the running VCO core in place of the fixed 400 fF on vtune, a 100 ns near-lock run at typ
never settled. The static error over pairs of periods drifted from −16.6 and −21.4 ps to −11.3
and −15.6 ps, and the 200 MHz ripple on vtune read anywhere from 420 to 610 µV depending on the
window (schematic, hand run with the first cut's filter).

## Cause

Two effects were at work. As the oscillation builds, the varactors rectify part of the swing
onto vtune, and the filter input rose 27 mV in the first period. The equaliser's replica node
followed through the sense branch, swung by about 8 mV peak to peak and was still ringing after
100 ns, and the net charge a period moved by up to 0.8 fC with it. Separately, vtune carries
the oscillator's second harmonic (about 150 mV peak to peak), which leaks into a fit of the
200 MHz component over four periods.

## Fix

The static error comes from a run without the oscillator. The varactors sit behind R3 and do not
change the pump's charge. With fb 24.4 ps ahead of ref, the run with the core read −13.4 ps at the
end of its 100 ns and the run without it −13.6 ps. Leaving the core out also lets that run take
10 ps steps, so a mismatch sample costs about a minute.

The ripple runs keep the core, because the capacitance it shows at 200 MHz is the varactors'
average over the real swing at the real bias. Each runs in band 3 with its tail, divider and
buffer fed from the bias block and loaded as in the top level. Before the fit, two running means
of 250 and 330 ps remove the harmonic (under 1 % of any tone above 11 GHz is left, and their gain
at 200 MHz is divided out). Over 200 ns runs at typ the smoothed ripple of the last four periods
stayed within 910 to 1010 µV from 40 ns on with the first cut's filter, and within 1760 to
1960 µV with the filter that has no C2. The 50 ns reading was the highest in both, so the bench
runs 50 ns and reads at most about 10 % high.
These runs do not measure the oscillator's frequency, so they take 25 steps a VCO period.

The ripple runs align ref and fb at the PFD pins, as the first bench did. Each period then
carries the net charge of the static offset (4.4 fC at typ), which the locked loop cancels, so
the printed spur is an upper bound.
