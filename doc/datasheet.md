# KAHTI datasheet

KAHTI is a 6.4 GHz integer-N clock multiplier for the transmit side of a 12.8 Gb/s half-rate
serializer. It takes a 200 MHz reference, multiplies it by 32 in a type-II, third-order
charge-pump loop with a bandwidth of about 4 MHz, and drives a differential CML clock into the
serializer. It is built from the sg13_lv devices of IHP SG13G2 and runs from 1.2 V ±5 % between
−40 and 125 °C. A small synchronous block of logic starts the loop, picks the oscillator's band,
reports lock and watches the output frequency, so you only need to raise `en` and wait for `lock`.

## Block diagram

```
ref_in ──► inv ──┬─────────────► PFD ──► CP ──► LPF ──vtune──► VCO core + bank ◄── coil
                 │                ▲              ▲ hold, v_mid    │ 6.4 GHz
                 │                │ fb 200 MHz   │                ├──► CML buffer ──► outp, outn
                 │         TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄──┘
                 │            └──► TSPC ÷4 ──► clk_mon 50 MHz ──┐
                 └──► TSPC ÷2 ──► clk_log 100 MHz ──────────► logic ◄──► register bus
bias ──► every block's current, v_mid           band[2:0], hold, cp_en ◄┘   lock, lol, cal_fail, ref_lost
```

The oscillator is a complementary cross-coupled LC VCO with an NMOS tail mirror. Fine tuning uses
PMOS varactors on vtune, and a 3-bit MIM bank sets one of eight bands. The coil is placed outside
the drawn oscillator block. The feedback divider is two CML ÷2 stages, a CML-to-CMOS converter and
three TSPC ÷2 stages. The phase-frequency detector drives a cascode current-steering pump with an
equaliser that keeps the UP and DN currents equal over the tuning window. The filter is a series
R and C1 with C2 to ground and a further R3 into the varactors. When hold is asserted, a
transmission gate holds vtune at v_mid, which is half the supply.

## Pins

| pin | direction | function |
|---|---|---|
| ref_in | in | 200 MHz reference, CMOS levels |
| en | in | enable, low is reset: the bias, the oscillator and the logic start when it rises |
| outp, outn | out | 6.4 GHz differential CML clock to the serializer |
| lock | out | the loop is locked |
| lol | out | lock was lost since the last clear (sticky) |
| cal_fail | out | calibration failed; CAUSE says why |
| ref_lost | out | no reference edges seen, asserted while the reference is missing |
| wr, addr[3:0], wdata[7:0] | in | register write, synchronous to clk_log |
| rdata[7:0] | out | register read data, one clk_log cycle after addr |
| vdd, vss | supply | 1.2 V ±5 % |

band[2:0], hold, cp_en, clk_log and clk_mon run between the analog part (`ip/pll.sp`, subcircuit
`pll`) and the logic (`rtl/kahti_logic.sv`). They are not meant to be driven from outside.
The bus runs on clk_log, which is the reference divided by 2, so it stops with the reference.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.14 to 1.26 V |
| junction temperature | −40 to 125 °C |
| reference | 200 MHz, 50 ps edges, driven through 50 Ω |
| output load | 80 fF of gate and 40 fF of wire on each output |
| output frequency | 6.4 GHz (N = 32) |

## Start-up and calibration

When `en` rises, the bias starts and the oscillator runs on band 3 with vtune held at v_mid. The
logic then does the following:

1. It waits 1.0 µs with hold asserted and the pump disabled.
2. It searches the band from the most significant bit, with hold asserted. Each bit takes about
   5.5 µs of counting clk_mon against clk_log, and each trial is also checked for a stuck bank bit.
3. It releases hold and enables the pump, so the loop pulls in from v_mid.
4. It asserts `lock` after two 128-cycle windows in a row count 64 ± 1 clk_mon cycles while the
   sampled clk_mon pattern holds still.

STATUS bit 7 (busy) reads 1 until lock comes. On the typical plant the loop locks about 20.4 µs
after `en` (logic bench, on the phase-domain model), and the slowest corner of the model bench
locks within the 30 µs that the specification allows. If lock has not come 10 µs after hold was
released, or 28 µs after `en`, or the search finds a stuck band bit, `cal_fail` is asserted and
CAUSE says which rule fired. Write 1 to CTRL bit 0 to start again.

After lock, the loop stays closed. Lock drops and `lol` is set when the sampled clk_mon pattern
breaks (about 2.5 ns of drift against clk_log), when a lock window counts outside 64 ± 2, when the
frequency monitor flags a window that started in lock, or when the reference is lost. Lock is then
qualified again by the same rule. `lol` stays set until you write 1 to STATUS bit 1.

The frequency monitor counts clk_mon over 4096 clk_log cycles in back-to-back windows. Each window
updates MON_LO and MON_HI and raises STATUS bit 5 when the reading is more than MON_TOL counts from
2048. One count is 0.049 % of the output frequency.

## Lost reference

While the reference runs, the logic toggles an activity bit every 4 clk_log cycles, and a detector
on both edges of clk_mon asserts `ref_lost` after 6 ticks of 10 ns without a toggle. clk_mon comes
from the oscillator, so it keeps running when the reference stops. With `ref_lost` high, the pump
is disabled, hold parks vtune at v_mid, `lock` is low and `lol` is set. The oscillator therefore
stays near its last frequency instead of running to a tuning rail, and the serializer keeps a clock.
When the reference returns, `ref_lost` clears after two toggles, hold is released and lock is
qualified again. STATUS bit 3 records the loss once clk_log runs again.

## Registers

The register map, its reset values and the bit fields of STATUS and CAUSE are given in
`doc/logic.md`. In short:

| address | name | access | contents |
|---|---|---|---|
| 0x0 | CTRL | read/write | restart, band override, open loop |
| 0x1 | BAND | read/write | override band, band in use |
| 0x2 | STATUS | read, write 1 to clear bits 1 and 3 | lock, lol, cal_fail, ref_dropped, clk_missing, mon_flag, mon_valid, busy |
| 0x3 | CAUSE | read only | which rule set cal_fail, sequencer state |
| 0x4, 0x5 | MON_LO, MON_HI | read only | monitor reading and its sequence count |
| 0x6 | MON_TOL | read/write | monitor tolerance, 4 counts after reset |
| 0x7 | OFFSET | read/write | band search offset, 2 counts after reset |
| 0x8 | LOCK_COUNT | read only | count of the last lock window |

## Electrical characteristics

Each row below is a row of the specification or of the project. The figure at each corner is the
worst that the bench printed there. "Extracted core" means the merged extraction of the drawn
oscillator core and band bank, with the schematic of every other block and the coil model. Phase
noise, jitter, the 1/f³ corner and c0 are estimates from the impulse sensitivity function and
ngspice's `.noise`, because ngspice devices are silent in a transient. Phase margin, bandwidth,
jitter and cold-start time come from the phase-domain model on the blocks' measured figures. The
status is signoff's verdict on that run.

<!-- begin: generated by doc/datasheet.py -->
<!-- end: generated by doc/datasheet.py -->

## Plots

![Tuning curves](tuning_curves.png)

The eight bands' frequency against vtune at typ, from the vco bench on the extracted core.

![Lock transient](lock_transient.png)

The loop bench's settling run at typ on the extracted core: the phase error at each reference edge
and vtune, against the phase-domain model.

![Phase noise by source](phase_noise.png)

The estimated output phase noise at typ by source, from the model bench.

![VCO core layout](vco_layout.png)

The drawn oscillator core and band bank (`layout/vco_core.tcl`). The coil connects at the tank
nodes.
