# Divider chain: no operating point at ss and -40 C

## What failed

The div bench ran at typ, slow and fast, but at ss, 1.14 V and -40 C (the slow and cold
crossing) ngspice found no operating point. Gmin stepping and source stepping both failed and
the transient operating point ended with "timestep too small". At every corner the log already
showed gmin stepping failing before source stepping rescued it.

## Cause

A TSPC toggle flop has no DC state. With its clock at a DC level, its three stages form a loop
of odd inversion (D = QB), and with the clock low the output node floats. The self-biased
inverter in cml2cmos puts the clock of the first flop at mid-rail, so the solver has to find the
metastable middle of every flop at once. At ss and -40 C the CML tails are also deep in triode
(tail node near 40 mV), which makes the Jacobian worse.

## Fix

Every transient of the div bench starts from zero with `uic`. The figures are taken after
20 ns of the 6.4 GHz run (12 ns of the range-end runs and 4 ns of the amplitude search),
which covers the settling of the coupling capacitors in cml_div2 and cml2cmos. A deck that
holds the divider chain, the closed loop included, needs the same start or initial conditions
on the flops.
