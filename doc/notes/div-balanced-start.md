# CML divider: no start from a balanced state

## What failed

The first transient of two cml_div2 in series showed no output at all. Both latches stayed at
their balanced operating point with the clock running. The circuit and its drive are exactly
symmetric, and ngspice devices are silent in a transient, so nothing moved the latches off the
balanced state. A real divider starts from noise and mismatch.

## Fix

One master load resistor (xrm2) is drawn 2 % longer than the others. The offset is a few mV,
well under the mismatch of a real latch pair, and it starts the divider within the first
input cycles in every run. Keep this offset when the cell is laid out, or replace it with an
initial condition in every deck that holds the divider. Without it, a noiseless simulation of
the loop will never see a feedback clock.
