# Bias amplifier offset from a starved input device

## What failed

With the start-up leg off, the first-cut bias amplifier still held x 13.4 mV below vref at typ
and 31.2 mV below at slow, against an offset budget of 5 mV, which alone takes 2.2 and 5.5 % off
every output (bias bench decks run by hand on the first-cut block, schematic).

## Cause

The mirror gate pg is the amplifier's output. The first-cut mirrors ran at 10 µA/µm (2.5 µm
at 1 µm for 25 µA), so pg sat 0.84 V below VDD at typ, while the load diode od, at 2.5 µA/µm,
sat only 0.58 V below. The input device on pg had about 0.15 V across it, at the edge of triode,
and its output conductance was 5 µS at typ and 18 µS at slow against 0.2 µS for the load
(operating point by hand, first-cut block with copies of the block input devices). The
two halves of the pair then carried different currents at equal gate voltages, and the loop
settled with x low to balance them.

## Fix

Every PMOS on pg (the reference device, the tail copy and the six outputs) now runs at
2.5 µA/µm with 1 µm length, the density of the amplifier's loads. pg then sits at od's voltage
at every corner and temperature, both input devices see the same drain voltage, and the
amplifier's systematic offset goes. The reference resistor was lengthened by 1.3 % (to
24.3 kΩ), because the outputs' drains sit below x and the wider mirrors copy with slightly
more gain, and the outputs now land within 0.5 % of their nominal currents at typ.

The offset is now 0.28 to 1.05 mV over typ, slow and fast, each at −40 and 125 °C (bias bench,
schematic), and at most 1.5 mV over tt, ss and ff with either resistor corner, −40 to 125 °C and
1.14 to 1.26 V (operating points with copies of the block input devices, by hand). The en step
settles without overshoot within 150 ns at typ, with the wider mirrors' gate capacitance on pg
beside the 2 pF compensation capacitor.
