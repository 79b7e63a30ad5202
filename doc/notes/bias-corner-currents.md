# Bias currents across corners

Every output of the bias block is a copy of VDD/2 over a 24.3 kOhm rppd, so the currents follow the
rppd sheet resistance and the supply. This is intended for the pump, because the loop filter's R is
the same rppd and I_cp times R then moves only with VDD. Every other block sees the same spread.

| run | i_cp | i_vco | i_cml1 | i_cml2 | i_c2c | i_buf | offset (mV) |
|---|---|---|---|---|---|---|---|
| typ (tt, 1.2 V, 27 C) | 50.25 | 100.37 | 99.90 | 49.92 | 49.91 | 99.74 | 0.71 |
| typ at -40 C | 50.74 | 101.32 | 100.70 | 50.31 | 50.34 | 100.70 | 0.68 |
| typ at 125 C | 49.26 | 98.42 | 98.10 | 49.03 | 48.99 | 97.75 | 0.58 |
| slow (ss, 1.14 V, 125 C, rppd wcs) | 42.42 | 84.74 | 84.38 | 42.16 | 42.13 | 84.07 | 1.04 |
| slow at -40 C | 43.66 | 87.14 | 86.47 | 43.18 | 43.22 | 86.50 | 0.94 |
| fast (ff, 1.26 V, -40 C, rppd bcs) | 59.35 | 118.56 | 117.97 | 58.96 | 58.96 | 117.91 | 0.49 |
| fast at 125 C | 57.58 | 115.06 | 114.77 | 57.36 | 57.31 | 114.36 | 0.28 |
| fast at 125 C and 1.14 V | 52.05 | 103.99 | 103.67 | 51.81 | 51.76 | 103.26 | 0.47 |

Currents are in uA. The figures come from the bias bench (`benches/bias.py`) on the schematic,
with the pump, the oscillator core and the output buffer as the loads of i_cp, i_vco and i_buf,
and copies of the dividers' and the converter's tail diodes on the other outputs. At slow the
VCO tail therefore runs near 2.0 mA rather than 2.5 mA, and the CML dividers and the buffer lose
the same 15 %. A block that needs a fixed current at slow must size for the slow figure, or take
its current from a separate reference.

After en, or after a supply ramp of 10 us, every output is within 2 % of its final value after
at most 0.28 us (slow), and the start-up leg carries less than 0.1 uA after at most 66 ns. With
en low every output is below 3 nA at the three corners (25 nA at ff and 125 C), and the two
dividers still draw 53 to 74 uA. The amplifier takes its reference from its own 96 kOhm divider,
so the hold gate pulling on v_mid does not move the currents. The block draws 0.67 mW at typ,
0.54 mW at slow and 0.83 mW at fast, of which 0.54 mW at typ is the currents it hands out (div
bench, which puts the bias block on its own supply).

v_mid is an unbuffered divider with a 6 kOhm source. With hold asserted and the filter starting
from 0.3 V, vtune is within 9 mV of VDD/2 after 1 us at typ, and C1 within 21 mV, because C1
charges through R, the series 2 kOhm and the hold gate (about 0.35 us). The band search then
measures at most 0.1 % away from the mid-tune frequency, a quarter of one count.
