# KAHTI logic

The logic starts the PLL, picks the oscillator band, reports lock and watches the output frequency.
It is synthesisable SystemVerilog under the top `kahti_logic` (`rtl/`), and it runs in two clock
domains. The sequencer, band search, lock detector, monitor control and registers run on clk_log
(100 MHz, the reference divided by 2). The frequency counters and the reference-activity detector
run on clk_mon (50 MHz, fb's falling edge divided by 4). Each counter is gated by a window from
clk_log through a two-flop synchroniser, and its count comes back by a toggle handshake with a
timeout on the clk_log side.

`en` is the reset. It starts the bias and the VCO directly, and while it is low every flop is
cleared asynchronously, with the band code at 3, hold asserted and the pump disabled. Each domain
releases its reset on its own second clock edge after `en` rises.

## Ports

| port | direction | width | domain | function |
|---|---|---|---|---|
| en | in | 1 | none | chip enable, resets the logic while low |
| clk_log | in | 1 | | 100 MHz logic clock from the reference |
| clk_mon | in | 1 | | 50 MHz monitor clock from the feedback divider |
| wr | in | 1 | clk_log | write strobe |
| addr | in | 4 | clk_log | register address |
| wdata | in | 8 | clk_log | write data |
| rdata | out | 8 | clk_log | read data, one cycle after addr |
| band | out | 3 | clk_log | bank code, 3 after reset |
| hold | out | 1 | both | holds vtune at v_mid and bypasses the tail filter |
| cp_en | out | 1 | both | enables the charge pump output |
| lock | out | 1 | both | the loop is locked, low at once while ref_lost is high |
| lol | out | 1 | both | lock was lost since the last clear (sticky), high at once while ref_lost is high in lock |
| cal_fail | out | 1 | clk_log | calibration failed |
| ref_lost | out | 1 | clk_mon | no reference edges seen |

hold, cp_en, lock and lol also depend on ref_lost, which comes from the clk_mon domain because
clk_log stops with the reference. The pins therefore carry a lost reference while it lasts, and the
bus does not (see STATUS bit 3).

## Start-up sequence

1. Wait 1.0 µs (100 cycles) with hold asserted and the pump disabled.
2. Search the band with hold asserted. For each bit from the MSB, set it, wait 32 cycles and count
   clk_mon over 512 cycles (256 at 6.4 GHz). Keep the bit if the count is at least 256 − OFFSET.
   A higher code lowers the frequency, so the search ends on the highest code whose mid-tune
   frequency is above the target less OFFSET counts. Each bit takes about 5.5 µs. Every trial is
   also checked against the bank, as described under stuck band bits.
3. Release hold and enable the pump.
4. Count clk_mon in back-to-back windows of 128 cycles (64 at target) and sample the clk_mon level
   on both clk_log edges. Lock is asserted after two windows in a row that count 64 ± 1 while at
   least one of the two sampled streams keeps its alternating pattern.

On the typical plant the loop locks 20.35 µs after `en` (logic bench, model). The specification
allows 30 µs.

## Loss of lock

Each stream that kept its pattern through qualification is latched with its pattern when lock
is asserted, and every later clk_log cycle is compared with it. Lock drops and lol is set when:

- a latched stream breaks its pattern, which happens once clk_mon has drifted 2.5 ns against
  clk_log (0.15 % of frequency error takes about 1.7 µs),
- a 128-cycle window counts outside 64 ± 2,
- a monitor window that started in lock is flagged,
- a count handshake times out, or
- the reference is lost.

The loop stays closed and lock is qualified again by the same rule. lol stays set until you write
1 to STATUS bit 1 or restart.

## Calibration failure

cal_fail is asserted and the sequencer stops when, before the first lock:

- lock has not come 10 µs after hold was released,
- a count handshake has not returned 64 cycles after its window closed (clk_mon missing),
- 28 µs have passed since `en`, the last restart or the last dropout of the reference,
- the band search finds a stuck band bit, or
- the reference drops out for the third time.

The sequencer keeps the band, hold and cp_en that it had. CAUSE tells you which rule fired. Write
CTRL bit 0 to restart. The timers count clk_log cycles, so they stand still while the reference
is missing, and they stand still in open loop.

## Frequency monitor

The monitor counts clk_mon over 4096 clk_log cycles (2048 at target) in back-to-back windows and
runs from reset. Each window updates MON_LO and MON_HI and raises the monitor flag when the
reading differs from 2048 by more than MON_TOL counts (4 after reset, 0.2 %). One count is
0.049 % of the output frequency. A window whose handshake times out reads 0 and is flagged. To
read a coherent value, read MON_HI, MON_LO and MON_HI again, and keep the value if the sequence
field did not change.

## Reference-activity detector

clk_log toggles an activity bit every 4 cycles. The detector synchronises it on both edges of
clk_mon, which gives a 10 ns tick, and asserts ref_lost after 6 ticks without an edge. ref_lost
is 1 after reset and clears after two edges, so a reference that is missing at power-up is
reported. While ref_lost is high, hold is asserted and the pump is disabled directly, lock is
low, and lol is set if the loop was locked. The pump must be disabled as well as held, because
with clk_log stopped the PFD sees only fb edges and keeps DN on.

When the reference returns after the first lock and ref_lost clears, the sequencer releases hold
and qualifies lock again. A reference that drops out before the first lock restarts calibration
from step 1 when it returns, with every timer cleared, so a short dropout never ends in cal_fail.
The third such dropout sets cal_fail instead (CAUSE bit 7), so a reference that keeps dropping out
cannot hold calibration off for ever. A write to CTRL bit 0 clears the dropout count. A dropout
too short to be flagged (the flag comes 76 to 115 ns after the last edge present, logic bench)
is not seen.

With clk_mon stopped the clk_mon domain stays in reset and ref_lost stays 1. The clk_log domain
ignores ref_lost until it has seen it clear once, so the count timeout reports that fault.

## Registers

The bus is synchronous to clk_log. A write takes wr, addr and wdata at a rising edge. rdata shows
the register at addr one cycle later, and a read has no side effect.

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | CTRL | read/write | 0x00 | bit 0 restart (write 1, reads 0), bit 1 band override, bit 2 open loop |
| 0x1 | BAND | read/write | 0x33 | bits 2:0 override band, bits 6:4 band in use (read only) |
| 0x2 | STATUS | read, bits 1 and 3 write 1 to clear | 0x80 | see below |
| 0x3 | CAUSE | read only | 0x00 | see below |
| 0x4 | MON_LO | read only | 0x00 | monitor reading bits 7:0 |
| 0x5 | MON_HI | read only | 0x00 | bits 4:0 monitor reading bits 12:8, bits 7:5 reading sequence |
| 0x6 | MON_TOL | read/write | 0x04 | monitor tolerance in counts |
| 0x7 | OFFSET | read/write | 0x02 | band search offset in counts |
| 0x8 | LOCK_COUNT | read only | 0x00 | count of the last 128-cycle window |
| 0x9 to 0xF | | read only | 0x00 | |

| STATUS bit | name | meaning |
|---|---|---|
| 0 | lock | the loop is locked |
| 1 | lol | lock was lost since the last clear |
| 2 | cal_fail | calibration failed (see CAUSE) |
| 3 | ref_dropped | the reference was lost since the last clear (sticky) |
| 4 | clk_missing | a count handshake timed out since en or restart |
| 5 | mon_flag | the last monitor window was out of tolerance |
| 6 | mon_valid | at least one monitor window has finished |
| 7 | busy | calibration is in progress |

STATUS reads 0x80 from the release of reset, because calibration is in progress from `en`. Bits 0,
1 and 3 take ref_lost through a two-flop synchroniser in clk_log. clk_log stops with the reference,
so the bus cannot show a loss while it lasts. Bit 3 is set when the reference returns after a loss
and stays set until you write 1 to it. A reference missing at power-up does not set it, because it
was never seen. Write 0x08 to STATUS to clear bit 3 alone, 0x02 to clear lol alone.

| CAUSE bit | meaning |
|---|---|
| 0 | no lock 10 µs after hold was released |
| 1 | a count handshake timed out |
| 2 | 28 µs since en, restart or the last dropout |
| 3 | stuck band bit found by the search |
| 6:4 | sequencer state: 0 wait, 1 search, 2 loop closed, 3 waiting for the reference, 4 failed |
| 7 | the reference dropped out for the third time before the first lock |

With band override set, the band pins show the override band at once, and a restart skips the
search and releases hold after the 1.0 µs wait. Set the override band before you restart. Open
loop holds vtune at v_mid and disables the pump and the lock detector while the monitor keeps
running, which lets you read the free-running frequency of a band.

## Stuck band bits

The search knows the count that each trial should give. One band step is about 1.2 % of the
frequency, 3 counts of 256. A kept bit leaves the next trial one step of the new bit slower, and a
cleared bit leaves it one step faster. A trial whose count moves the expected way by less than half
of the step of its bit (1.5 counts for bit 0, 3 for bit 1) ends the search with cal_fail and CAUSE
bit 3. The trial of bit 2 comes first and is only compared with later trials. When the search
ends, the count of the chosen band must also be within 5 counts (2 %, the fine range either side of
v_mid) of 256. A count above that ends the search the same way. A bank so slow that even band 0 is
cleared is never counted on band 0 and ends in the no-lock rule.

A stuck bit whose value equals the bit of the right band changes nothing at that temperature and
cannot be seen by the search. On the typical plant (band 3 right) the search flags four of the six
single stuck bits by 17.6 µs after `en`, and bit 1 stuck at 1 and bit 2 stuck at 0 lock on band 3
unseen (logic bench, model). A count is exact only to one, so a band step below 2 counts (0.78 %)
can be taken for a stuck bit 0. The smallest step of the bank is 0.92 % (vco bench, fast corner).

## Verification

The logic bench (`benches/logic.py`, `signoff sim signoff/kahti.toml logic --corner typ`) runs the
RTL in Icarus through cocotb on the behavioural plant of `model/kahti/plant.py` with typical
parameters, and synthesises it with Yosys. Its cases cover cold starts at mid-band and at a band
boundary with every ÷4 power-up phase, a calibration that cannot succeed, a dead clk_mon, a
reference missing at power-up, lost in lock and returning, monitor accuracy and flagging, a 0.15 %
drift and a 1.5 % band step after lock, each band bit stuck at each value on the typical plant and
bit 2 on plants scaled so that no band can lock, reference dropouts before and after the first lock,
the sticky lost-reference bit, the registers from reset, band override and a reset test.

| figure | result | limit |
|---|---|---|
| failed cases | 0 of 33 | 0 |
| monitor error, share of the reference | 0.047 % | 0.1 % |
| whole monitor windows to flag a 0.5 % error | 1 | 1 |
| stuck band bit flagged after en, worst flagged case | 17.6 µs | 30 µs |
| unknown outputs after reset | 0 | 0 |
| lost reference flagged after the last edge present, worst of 16 stops at two lock points | 114.9 ns | 160 ns (transistor bench) |
| stop position of that worst case, after the edge that raises activity | 0 ns | |
| cal_fail after a dropout every 10 µs | 31.03 µs | |
| handshake timeout after the window closes | 64 cycles | 64 cycles |
| inferred latches, Yosys | 0 | 0 |
| cells, Yosys generic synthesis | 1539 | |
