# Bias currents across corners

Every output of the bias block is a copy of VDD/2 over a 24 kOhm rppd, so the currents follow the
rppd sheet resistance and the supply. This is intended for the pump, because the loop filter's R is
the same rppd and I_cp times R then moves only with VDD. Every other block sees the same spread.

| corner | i_cp, i_cml2, i_c2c (uA) | i_vco, i_cml1, i_buf (uA) |
|---|---|---|
| typ (tt, 1.2 V, 27 C) | 49.7 | 99.4 |
| slow (ss, 1.14 V, 125 C, rppd wcs) | 40.6 | 81.2 |
| fast (ff, 1.26 V, -40 C, rppd bcs) | 61.5 | 122.9 |

The figures come from the schematic, in a bias testbench with a diode-connected NMOS on each
output. At slow the VCO tail therefore runs near 2.0 mA rather than 2.5 mA, and the CML dividers
and the buffer lose the same 19 %. A block that needs a fixed current at slow must size for the
slow figure, or take its current from a separate reference.

The bias starts within 35 ns of `en` at every corner. With `en` low every output is below 2 nA,
and the two dividers still draw 63 uA. The amplifier takes its reference from its own 96 kOhm
divider, so the hold gate pulling on v_mid does not move the currents.

v_mid is an unbuffered divider with a 6 kOhm source. With hold asserted and the filter starting
from 0.3 V, vtune is within 9 mV of VDD/2 after 1 us at typ, and C1 within 21 mV, because C1
charges through R, the series 2 kOhm and the hold gate (about 0.35 us). The band search then
measures at most 0.1 % away from the mid-tune frequency, a quarter of one count.
