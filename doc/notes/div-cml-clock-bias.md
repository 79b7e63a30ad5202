# CML divider: clock bias and latch gain

## What failed

The first cml_div2 took the VCO outputs straight onto its clock pair, as the block contract
suggests. At typ the VCO common mode is VDD/2 (0.6 V), and the clock pair needs about 0.6 to
0.7 V of gate-source voltage to carry the latch current. That left the tail node near 0.15 V, the
tail mirror deep in triode and the supply current 12 % short, and at 1.14 V there is less still.

With the clock re-biased higher the divider still did not toggle. It sat at its balanced state
with a few mV of offset at 1 GHz and at 6.4 GHz. The sense and hold pairs (6 and 5 um) carried
0.5 mA each at about 200 uA/um, so their transconductance times the 380 Ohm load was below 1.
The latch could not regenerate.

With wider pairs the first stage divided, but the second (scale 0.5, fed from the first stage
through the coupling capacitors) did not. Its clock pair sat with 0.1 V across it, in triode,
and needed a 0.7 V differential peak clock to steer the tail. The first stage gives only about
0.4 V.

## Fix

- The clock is AC-coupled through 150 fF cap_cmim and re-biased at 0.65 VDD from an rppd
  divider (20 kOhm to each gate). This is the lowest bias at which the tail keeps about 0.1 V
  while the clock pair stays close to saturation. The capacitive divider of the coupling
  capacitor and the gates passes about 80 % of the VCO swing.
- The sense pair is 12 um and the hold pair 16 um at scale 1, with 530 Ohm loads (0.5 V
  single-ended swing at typ).
- The clock pair is 12 um at scale 1. 16 um gave no better sensitivity and 6 fF more load on
  each tank side.
- The tail transistors are 13 times the diode. They sit at the edge of triode, so the
  ratio is set by simulation (2.0 mA and 1.0 mA at typ) rather than by the width ratio alone.

After the fix the first stage divides a 6.4 GHz sine of 70 mV differential peak at typ and
100 mV at slow (div bench, schematic), against the 0.7 V that the VCO gives at slow.

The bias was later raised to 0.72 VDD and the tail mirror widened twofold, because at ss, 1.14 V
and 125 °C with the passives at bcs the second stage stopped dividing (`div-passive-corner.md`).
