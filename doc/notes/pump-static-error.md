# Static phase error read from one placement

## What failed

The first pump bench divided the net charge of one near-lock run by the pump current and took
that as the static phase error. Once fb came from the real TSPC stage, the answer depended on
where fb had been placed. With fb 24.4 ps ahead of ref the bench read −13.9 ps, with fb 4.5 ps
ahead −22.9 ps, and with fb 10.6 ps behind −30.3 ps (typ, schematic, hand runs of the error deck
without the oscillator, with the first cut's filter of 0.55 pF C2). The true zero-charge point of
those runs is about −17.1 ps.

Started from sources with equal delays, the real fb stage also put fb 837 ps behind ref at typ,
so the first near-lock run pumped 95 to 123 fC a period and vtune rose by 250 mV in 45 ns.

## Cause

Near lock the UP and DN pulses are 110 to 170 ps wide at mid-supply and the switch drivers take
about 100 ps to swing, so the pump current never settles inside a pulse. It peaked at 135 µA on
UP and 80 µA on DN against 151 µA static. The net charge then grows with fb's lag at 187 to
224 µA rather than at the static current (fb lag from −34 to +11 ps), and dividing by I_cp
misplaces the zero-charge point by up to half of its distance from the placement.

## Fix

A short run of the clocks alone first measures the skew between fb and ref at the PFD pins. The
error run then places fb 5 ps and 30 ps ahead of ref in turns of two periods, and the static
error is where the line through the two mean charges crosses zero. Its slope is printed as
`detector_gain_ua`.

Turns of two periods keep the filter's mean current near zero, so the equaliser's sense input
stays put between placements. They also average the two kinds of reference period, because the
÷2 on ref_pfd loads alternate edges differently (0.8 ps at the pins, 0.7 fC of charge). With the
turns, the blocks of four periods after 20 ns and after 40 ns agree within 0.3 ps (typ mismatch
sample 1, hand run of the bench), so the run stops after eight periods.

Note that the loop's gain near lock follows the detector gain, not I_cp. The bench reads
164 µA against 151 µA at typ, 133 µA against 127 µA at slow and 188 µA against 179 µA at fast
(pump bench, schematic).
