# VCO bench frequency drifting after start-up

## What failed

The first vco bench started the tank with `.ic` on outp and outn, fed vtune through
9.4 kOhm, ran 4 ns and measured the last 2 ns. At slow, band 3, mid-window, the
frequency fell from 6.488 to 6.477 GHz between the third and the fourth nanosecond,
and the amplitude fell with it. The curves were read before the oscillator had
settled.

## Cause

Two effects were at work. The `.ic` kick moves every node
AC-coupled to the tank (varactor wells, bank switch nodes, divider and buffer
inputs), and these relax through their bias resistors for several nanoseconds. The
varactors also rectify part of the swing onto vtune, which then relaxed through
9.4 kOhm and about 0.5 pF of gate capacitance (5 ns).

## Fix

The bench now starts the tank with a 6 fC current pulse, feeds vtune through about
400 Ohm (in the loop, C2 holds vtune at these time scales), runs 6 ns and measures
from 4 ns. The remaining drift of the bank and well nodes leaves the frequency about
0.1 % below its settled value. Note that the rectified charge on vtune is a real
disturbance in the loop at start-up, which the loop filter absorbs.
