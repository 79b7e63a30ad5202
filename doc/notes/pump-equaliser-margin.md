# Pump equaliser ringing

## What failed

The equaliser that sets vp, so that the replica node follows the output, had 26 / 22 / 30 degrees
of phase margin at typ / slow / fast and rang with a 75 to 174 ns period, close to the PLL's own
bandwidth. The pump bench now measures its loop gain, and the old zero gave 27.2 degrees at typ
with the output at 0.30 V (crossover 9.4 MHz) and 46.1 degrees at 0.90 V (schematic, hand run
of the bench's equaliser decks at typ).

## Cause

The loop's only zero, 2 kOhm with 4 pF on vp, sat near 20 MHz, above the crossover.

## Fix

The zero resistor is 8 kOhm (rppd, 30.7 um), so the zero sits near 5 MHz. No current was added.
The margin is now taken with Tian's two injections where vp meets the replica source's gate,
with the output held at each window end and the PFD idle.

| corner | margin at 0.30 V (deg) | crossover (MHz) | margin at VDD - 0.30 V (deg) | crossover (MHz) |
|---|---|---|---|---|
| typ | 60.6 | 15.4 | 73.3 | 6.7 |
| slow | 63.9 | 9.4 | 78.7 | 4.1 |
| fast | 58.1 | 23.9 | 69.6 | 10.7 |

The figures are from the schematic pump bench (`build/pump_after_CORNER`).

## Tail headroom

The equaliser and the dump buffer each have an N pair and a P pair, and only one pair works at
each end of the window. The tail of the working pair has its headroom at both ends except at
slow, where the equaliser's N tail at 0.84 V has 149 mV against a saturation voltage of 235 mV
and carries 18.8 uA, and the dump buffer's P tail at 0.30 V has 243 mV against 293 mV and
carries 85 uA. The tail of the idle pair is starved (1 to 20 uA), which is harmless because its
pair is off. The crossover still spreads from 4.1 MHz (slow, top end) to 23.9 MHz (fast, bottom
end), and the margin stays at 58 degrees or more over that spread. The pump bench prints every
tail's Vds, Vdsat and current at both ends.

## With the seven-unit pump

The pump's wider sources load `vp` more, and the 8 kΩ zero then gave 53.6° at fast with the output
at 0.30 V. The zero is now 6 kΩ with 5.3 pF, still near 5 MHz (`doc/notes/loop-seven-unit-pump.md`).
The clean-clone CI run of commit b473cf1 gave 59.1 / 61.8 / 57.7° at typ / slow / fast with the
output at 0.30 V and 72.6 / 78.6 / 69.0° at VDD − 0.30 V.
