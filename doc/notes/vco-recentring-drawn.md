# Tank re-centred on the drawn core

## What failed

With its pairs redrawn, the extracted core still topped out at 6.263 GHz at fast and 6.406 GHz at
typ, below the 6.53 GHz the range asks for, while its bottom edge sat near 5.8 GHz, far below
6.27 GHz. The schematic, written with ng and with 12 fF of estimated wire on each tank node, ran
about 10 % faster than the extracted core, so the schematic and the drawn core could not both meet
the range rows.

## Cause

The per-finger device model and 68 fF of extracted wiring a side add fixed capacitance, which
lowers every band and also shrinks the span that the same bank and varactors give. The crossing
corners spread each edge by about 4 % more. The pairing that sets the span is fast's top edge,
where the MIM and the varactors are cold, against the bottom edge at ss, 125 °C and 1.14 V with
the MIM at its low extreme (`ss_passives_bcs`).

## Fix

The tank was re-centred on the merged extracted netlist, with the span widened first and the coil
then chosen for the centre:

| part | before | after |
|---|---|---|
| coil, each half | 0.5 nH, 1.83 Ohm | 0.38 nH, 1.391 Ohm (Q 11 at 6.4 GHz) |
| bank unit | 6.7 x 6.7 um (68 fF) | 10.6 x 6.7 um (108 fF) |
| varactor, each of six | 22.8 um | 30.48 um |
| varactor coupling MIM | 15.6 x 15.6 um (365 fF) | 19.4 x 15.6 um (455 fF) |
| tail mirror ratio | 28 | 49 |
| wire on each tank node outside the core | 12 fF | none (the extraction holds it) |

The smaller coil and the larger bank load the tank more, most at slow in band 7, where the
coil's Q is lowest and every switch is on. With 92 fF units, a 0.4 nH coil and the tail at 35
times the diode, the differential amplitude there was 0.67 V (vco bench of
`signoff/kahti_vco.toml`), under the 0.7 V budget. At 42 times it was 0.74 V, and the final tank
with 108 fF units gives 0.72 V at 49 times, for about 0.9 mA more than before at typ. The bank
switches keep their size, because larger switches gave about 0.3 % less span for the same
amplitude in scratch runs, their off-capacitance growing with them.

The vco bench of `signoff/kahti.toml` on the merged extracted core gives:

| corner | bottom edge | top edge | margin below 6.27 GHz | margin above 6.53 GHz |
|---|---|---|---|---|
| typ | 5.985 GHz | 6.819 GHz | 4.5 % | 4.4 % |
| slow | 5.923 GHz | 6.852 GHz | 5.5 % | 4.9 % |
| fast | 5.977 GHz | 6.721 GHz | 4.7 % | 2.9 % |

The crossing corners are in `doc/crossings.md` (`make crossings`).

The extracted K_vco over the lock range is 516 to 573 MHz/V at typ, 545 to 633 at slow and 460
to 540 at fast. At fast this left the phase margin at 53.0° on the old filter, which is the
subject of `doc/notes/loop-c1-drawn-core.md`.
