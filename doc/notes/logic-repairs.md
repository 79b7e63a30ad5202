# Logic repairs: stuck bits, dropouts, status crossing, flag time, reset value

Every figure below comes from the logic bench (`signoff sim signoff/kahti.toml logic`, run folder
`build/logic_w`) on the typical plant `TYP` of `benches/logic.py`. The RTL ran in Icarus and the
loop is the phase-domain model, so all of them are model figures. Figures given for the RTL
before the repairs were measured on it earlier and were not rerun for this note.

## Stuck band bits on the typical plant

Before the repair, bit 1 stuck at 0 locked on bank band 1 (vtune 0.335 V), bit 0 stuck at 0 on
band 2 (0.533 V) and bit 2 stuck at 1 on band 4 (0.844 V), all with no flag. The other three
faults landed on band 3. The search took one count per trial and compared it only with the
threshold, and the pump reaches about 5 % either side of v_mid, so a wrong band still locked. The
stuck-band figure came only from plants scaled so that no band could lock.

The search now checks every trial after the first against the one before. The count must move the
expected way by at least half of the step of the bit under trial, taking 3 counts for one band.
When the search ends, the count of the chosen band must be at most 5 counts above 256, which is
the 2 % that the fine range reaches from v_mid. A failed check raises cal_fail with CAUSE bit 3
(`kahti_band_search.sv`, `kahti_sequencer.sv`).

| case | result | time after en (µs) | bank band |
|---|---|---|---|
| bit 0 stuck at 0 | flagged, trial of bit 0 did not move | 17.60 | 2 |
| bit 0 stuck at 1 | flagged, trial of bit 0 did not move | 17.60 | 3 |
| bit 1 stuck at 0 | flagged, chosen band counts 262.5, out of reach | 17.60 | 1 |
| bit 1 stuck at 1 | unseen, locks on band 3 | 20.35 | 3 |
| bit 2 stuck at 0 | unseen, locks on band 3 | 20.36 | 3 |
| bit 2 stuck at 1 | flagged, trial of bit 1 moved the wrong way | 12.09 | 4 |

The two unseen faults hold the bit at the value that band 3 needs, so the search cannot see them at
this temperature. Bit 0 stuck at 1 also leaves band 3, but the trial of bit 0 shows it. The bench
lists the unseen cases by name. `stuck_band_flag_us` is 17.60 µs, the worst flagged case, against
30 µs. The two scaled-plant cases are kept as they were. They are now flagged by the search too,
at 12.09 µs (bit 2 stuck at 1, bands scaled by 0.9261) and 17.59 µs (bit 2 stuck at 0, 1.0847).

## Reference dropout during calibration

Before the repair, a 1 µs dropout at 7, 9 or 13 µs after en ended in cal_fail at 29.01 µs (CAUSE
0x44) although the loop locked. The sequencer resumed the search after the dropout, but the 28 µs
timer was cleared only by a restart write, so the second search ran out of time.

A dropout before the first lock now sends the sequencer to step 1 with every timer cleared, and the
third dropout sets cal_fail with CAUSE bit 7 instead. After the first lock a dropout still only
requalifies lock.

| dropout | where | lock after en (µs) | lock after the return (µs) |
|---|---|---|---|
| 1 µs at 4 µs | search, bit 2 | 26.56 | 21.56 |
| 1 µs at 7 µs | search, bit 1 | 32.08 | 24.08 |
| 1 µs at 9 µs | search, bit 1 | 32.08 | 22.08 |
| 1 µs at 13 µs | search, bit 0 | 37.61 | 23.61 |
| 200 ns at 19 µs | loop closed, before lock | 39.69 | 20.49 |
| 200 ns at 21 µs | in lock | 24.67 | 3.47 |

On this plant the first lock comes at 20.34 µs, so the dropout at 21 µs falls in lock and lock is
qualified again without a restart. The case at 19 µs covers a dropout after the search and before
the first lock. With a 1 µs dropout every 10 µs, cal_fail comes at 31.03 µs, CAUSE 0xC0 (state 4
and bit 7), just after the third dropout.

## Status bits from the clk_mon domain

STATUS bits 0 and 1 took the lock and lol pins, which mix in ref_lost straight from clk_mon. They
now take ref_lost through the same two-flop synchroniser in clk_log as the sequencer does. STATUS
bit 3 is now a sticky lost-reference bit (`ref_dropped`), set when the reference returns after a
loss and cleared only by writing 1 to it. The pins keep the live flags. The case
`reference_sticky` reads 0x0B (lock, lol, bit 3) with the reference back and 0x03 after writing
0x08.

## Lost-reference flag time

The `reference_lost` case measured 103.5 ns from the first missing edge at one clk_mon phase. It
now measures from the last reference edge present, at 16 stop positions 5 ns apart that cover the
80 ns activity cycle, in lock on band 3 and with band 5 forced. A stop position is the time of the
last edge present after the reference edge whose clk_log edge raises activity.

| lock point | vtune (V) | worst delay (ns) | worst stop (ns) | delays at stops 0 to 35 ns (ns) |
|---|---|---|---|---|
| band 3 | 0.600 | 112.8 | 0 | 112.8 107.5 97.0 97.0 86.5 86.5 76.0 76.0 |
| band 5 forced | 0.864 | 114.9 | 0 | 114.9 109.5 98.8 98.8 88.0 88.0 77.3 77.3 |

The second half of the cycle (40 to 75 ns) repeats the first to within 5.4 ns, because the
detector takes edges of either sign of activity. The bench prints `ref_lost_flag_ns` = 114.93 and
`ref_lost_worst_stop_ns` = 0. A transistor bench must rerun the 0 ns stop against its 160 ns limit.

## STATUS after reset and the handshake timeout

`doc/logic.md` gave STATUS as 0x00 after reset, but it read 0x88 until about 160 ns after en.
Bit 7 (busy) is correct from en, because calibration starts there, so the document now gives
0x80. Bit 3 read the synchronised ref_lost, which is 1 until the detector first clears. It is now
the sticky bit, which stays 0 at reset. The `registers` case reads STATUS 20 times over the
first 400 ns after reset and gets 0x80 each time.

The count handshake timed out 65 clk_log cycles after its window closed, because the wait counter
was compared with 64 one cycle after it started at 0. It now compares with 63, and the
`clk_mon_dead` case counts 64 cycles from the fall of the window to the timeout.
