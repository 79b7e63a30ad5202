# PFD pairing at the start of the loop run

## What failed

At fast the loop bench reported `correction_ok = 0`. The error at the PFD was 0.5 ns of fb lag, but
vtune fell to about 0.1 V within 20 ns of enabling the pump, and the loop only locked after slipping
cycles (loop bench, schematic, fast corner).

## Cause

The first fb edge of the run came before the first reference edge. The PFD then paired every fb edge
with the following reference edge, so it saw 4.5 ns of fb lead and held DN for most of each cycle.
Both pairings are stable while the pump is disabled, and which one the PFD takes depends only on the
order of the first edges after start-up. At typ and slow the first edge happened to be a reference
edge.

## Fix

The loop bench starts both PFD flops from set internal nodes, with UP set and DN clear. The first fb
edge then closes that pulse, and every later reference edge leads its fb edge as the preset error
intends. The run at fast then gave `correction_ok = 1` and 23.4 ps of lock error.
