# Stuck band bits that still lock

## What failed

A band bit stuck at either value was meant to be flagged by 27.5 µs. On the typical plant no
single stuck bit is flagged. Each of the six faults (bits 0 to 2, stuck at 0 and at 1) locked at
20.34 to 20.37 µs, on bank bands 1 to 4 with vtune between 0.29 and 0.77 V (one run of the six
faults in turn on the typ plant of the logic bench, outside the configuration, model).

## Cause

The search cannot see the bank, only the frequency. A bit stuck at 1 that the search clears
leaves the following trials slow, so they clear too and the bank ends on the stuck code. A bit
stuck at 0 that the search sets leaves the following trials fast, so they are kept. Either way
the bank ends one to four steps from the right band. The plant's pump follows its DC curve and
gives current up to the rails, which is about ±5 % of frequency at 570 MHz/V, so the loop still
locks from up to three steps away.
The VCO's gain falls outside the 0.3 to 0.9 V window, so the real reach is smaller than the
model's, but it still spans one band step and more.

## Fix

None in the logic. No count the search takes tells a stuck bit apart from a healthy bank, so the
fault is flagged through cal_fail only when the band it leaves cannot reach 6.4 GHz. The logic
bench shows that case for bit 2 at both values, with the bands scaled so that the nearest band the
bank can reach counts 62 or 66 of 64 where the pump's current runs out (0.926 and 1.085 on the
typical plant, band 0 or band 7 needed). cal_fail came
27.6 µs after en in both. A fault that still locks leaves vtune far from mid-tune. With bit 1
stuck at 0, vtune sits at 0.29 V, outside the 0.3 V window edge, so the temperature drift that
the vco_drift bench allows for is no longer covered.

## Later fix in the logic

The search now checks each trial's count against the step that its bit should give and the
chosen band's count against the fine range's reach from v_mid, and flags a failure with cal_fail
and a stuck-band cause (`logic-repairs.md`). On the typical plant four of the six stuck cases are
flagged, the worst at 17.60 µs, and the two whose stuck value equals band 3's bit are listed as
unseen.
