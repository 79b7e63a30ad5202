# Pump bench stopping on a tiny time step

## What failed

The first pump bench stopped at 33.5 ns with "Timestep too small ... trouble with node
vsthi#branch" (later vin_hi and vin_lo), always on a clock breakpoint between 31 and 34 ns.
Each copy of the PFD, pump and filter ran alone to 40 ns without trouble.

## Cause

Not found in detail. The failure moved with the breakpoints of the clock sources and went away
when the largest time step was changed from 4 ps to 3 ps or 5 ps, so it is a step-control problem
in ngspice rather than a circuit fault.

## Fix

The transient runs at `tran 1p 60n 0 3p`, and the clocks of the three copies start 0.3 ns apart
(1.2, 1.5 and 1.8 ns) so that their edges never share a breakpoint. The pulse times are written
as numbers, not expressions of the period. If the bench stops on a tiny step again, change the
largest step before anything else.

The bench now runs each tuning voltage in a deck of its own, so the copies' edges no longer meet.
The runs with the oscillator take a largest step of 6.25 ps and the static error run 10 ps.
