# Loss of lock late after a slow drift

## What failed

After lock, the VCO was drifted until vtune reached its rail and the loop was left 0.15 % slow.
lol came 4.9 µs after vtune reached the rail and 4.75 µs after the drift ended, against the
case's 4 µs (logic bench, typ plant, model, with the measured logic clock delays). The same case
had passed at 1.5 µs with 100 ps in place of the measured delays.

## Cause

The lock detector latched one sampled stream, the rising-edge one when both held. clk_mon edges
fall between two clk_log edges, 2.64 ns after one and 2.36 ns before the next at typ. Each stream
samples every 10 ns, so a single stream sees a clk_mon edge 2.4 ns away on one side and 7.4 ns
away on the other. Which side faces the drift depends on the power-up phases and the direction of
the error. Here the latched stream had 7.4 ns of margin, which a 0.15 % error takes 4.9 µs to
cross. The 2.5 ns that the plan counts on holds only for the two streams together.

## Fix

Every stream that kept its pattern through qualification is now latched with its pattern, and a
break of any of them drops lock. Because clk_mon comes from fb's falling edge, both streams are
2.4 to 2.6 ns from a clk_mon edge in lock, so neither can break on a locked loop. The case then
gave lol 1.42 µs after the drift ended, and the other cases were unchanged (logic bench, typ
plant, model).
