# Divider at the passive crossing corner

## What failed

At ss, 1.14 V and 125 °C with resistors and capacitors at bcs (`ss_passives_bcs` in
`crossings/kahti_crossings.toml`) the div bench stopped with "the chain fails at 6.4 GHz: only 0
edges". The first CML stage still divided. The second stage (scale 0.5) sat at its balanced
state with under 10 mV of output, so the TSPC stages never toggled.

## Cause

The clock was re-biased at 0.65 VDD, which left the latches' tail node at 0.07 to 0.09 V at ss and
125 °C. The tail mirror was then deep in triode, so its current followed the tail node rather than
the pin current. At bcs the bias block raises the pin currents by about 22 % while the loads fall by
about 18 %, and the tail could not deliver the extra current. The swing and the latch gain fell
with the load resistance, the second stage's hold-latch loop gain dropped to 1.49 (1.64 at slow,
1.98 at typ), and the balanced state became stable.

| div bench, schematic | slow | ss_passives_bcs |
|---|---|---|
| second stage supply current | 0.63 mA | 0.69 mA |
| second stage tail node | 0.074 to 0.106 V | 0.066 to 0.092 V |
| first stage output, differential peak | 0.33 V | 0.31 V |
| second stage output, differential peak | 0.22 V | 0.006 V |

## Fix

The tail diode and both tails are twice as wide at the same ratio, so they need less saturation
voltage, and the clock re-bias is raised to 0.72 VDD with the divider's total length unchanged.
A higher bias alone was not enough: at 0.82 V the passive corner divided, but the second stage
at ff, 1.14 V and 125 °C stopped from 0.86 V upward. With both changes the div bench passes at
typ, slow, fast, `ss_passives_bcs` and `ff_passives_wcs`. The minimum input at slow improves from
160 to 100 mV, and the chain draws 9 to 16 % more power because the tails now carry more of
their design current.

| div bench, schematic | typ | slow | fast | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| delay, VCO to fb | 627.1 ps | 843.9 ps | 486.6 ps | 821.5 ps | 510.8 ps |
| minimum input | 70 mV | 100 mV | 100 mV | 240 mV | 50 mV |
| chain power | 4.65 mW | 3.46 mW | 6.13 mW | 3.93 mW | 5.20 mW |

The clock pair's operating point moves, so the VCO sees about 0.5 fF more differential input
capacitance at 6.4 GHz (AC run at typ).
