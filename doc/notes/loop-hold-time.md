# Hold settling with the larger C1

## What failed

With C1 at 50 pF, the logic bench's `reference_lost` case failed on the typical plant of the new
filter. Two microseconds after the reference stopped, vtune was still 40.3 mV from v_mid, against
20 mV (`logic` bench, hold time constant 1133 ns from the model bench's hold deck at typ, extracted
core).

## Cause

While hold is asserted, C1 charges towards v_mid through R, R3, the hold gate and the v_mid
divider's own source resistance. The divider was 12 kΩ a side, a 6 kΩ source, and in the hold deck
v_mid itself sat 0.26 V low 50 ns after the start and came back only as C1 charged. Doubling C1 doubled the time constant.
Widening the hold gate fourfold alone brought it only to 1049 ns, and halving the divider as well to
807 ns (hold deck, typ).

## Fix

The hold gate is four times wider (8 and 16 µm) and the v_mid divider is 3 kΩ a side, a 1.5 kΩ
source, in `ip/bias.sp`. The divider draws 200 µA from the supply. The hold deck now gives 687,
890 and 527 ns at typ, slow and fast, and the logic bench passes every case with the typical
plant's hold time constant at 687 ns.
