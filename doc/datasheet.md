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
qualified again. STATUS bit 3 records the loss once clk_log runs again. On the transistor loop
with the extracted core, `ref_lost` rises 105.4 to 106.1 ns after the last reference edge at typ,
slow and fast (`lostref` bench, clean-clone CI run of commit 4216d7f), against the 160 ns that the
specification allows. These figures hold at one stop position of the reference, the one where the
logic bench found the flag latest. The delay depends on where the reference stops against the
40 ns activity toggle: over stop positions the flag comes 76 to 115 ns after the last edge (logic
bench, RTL on the typical plant model).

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
status is signoff's verdict on that run. signoff calls the netlists that `signoff/kahti.toml`
configures "the schematic", although the core's and the bank's are the merged extraction. The
drawn core's own rows (`signoff/kahti_vco.toml`) read the same band edges from signoff's extraction.

<!-- begin: generated by doc/datasheet.py -->
This part is generated by `doc/datasheet.py` from the `spec/values.csv` and `spec/table.md` of the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26), with the limits of `signoff/kahti.toml` and its includes and the open items of `signoff/pending`. Do not edit it by hand.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 V | 27 °C | typ | typ |
| slow | ss | 1.14 V | 125 °C | wcs | wcs |
| fast | ff | 1.26 V | −40 °C | bcs | bcs |

| Row | Parameter | Limit | Unit | typ | slow | fast | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| `vco_low_edge` | Lowest frequency reached (band 7, lowest tuning voltage) | ≤ 6.27 | GHz | 5.987 | 5.925 | 5.979 | extracted core | `vco`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `vco_high_edge` | Highest frequency reached (band 0, highest tuning voltage) | ≥ 6.53 | GHz | 6.82 | 6.852 | 6.722 | extracted core | `vco`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `band_overlap` | Smallest overlap of adjacent bands, as a share of the band step | ≥ 20 | % | 252.5 | 201.1 | 325.2 | extracted core | `vco`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `out_swing` | Output buffer swing at the serializer input, differential peak to peak, smallest over bands | ≥ 400 | mV | 702.1 | 525.4 | 868.8 | extracted core | `vco`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `vco_pn_1mhz` | VCO phase noise at 1 MHz offset, estimated from the ISF and .noise | ≤ −102 | dBc/Hz | — | −112 | — | extracted core | `pn`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `flicker_corner` | VCO 1/f3 corner, estimated | ≤ 500 | kHz | 189.2 | — | — | extracted core | `pn`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic (stretch) |
| `isf_c0` | Magnitude of the ISF's DC term c0 at the tank node, with Gamma = q_max * dphi / dq = c0/2 + sum of c_n cos(n x + theta_n) | ≤ 0.05 |  | 0.078 | — | — | extracted core | `pn`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | missed on the schematic (stretch) |
| `ref_spur` | Reference spur at 200 MHz offset, from the control ripple and the VCO gain | ≤ −42 | dBc | −61.75 | −58.39 | −64.16 | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `static_phase_error` | Untrimmed static phase error under mismatch, largest magnitude over samples | ≤ 50 | ps | 27.86 (worst of 10 samples) | — | — | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic (stretch) |
| `phase_margin` | Open-loop phase margin, sampling delay included (model) | ≥ 55 | ° | 58.41 | 57.51 | 57.46 | model on the extracted core's measurements | `model`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `loop_bandwidth` | Open-loop unity-gain bandwidth, 4 MHz +-30 % (model) | 2.8 to 5.2 | MHz | 3.035 | 2.997 | 2.807 | model on the extracted core's measurements | `model`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `jitter_rms` | Integrated random jitter, 10 kHz to 100 MHz (model, estimated from device noise) | ≤ 1.5 | ps | 0.3068 | — | — | model on the extracted core's measurements | `model`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `cold_lock` | Cold start to lock flag, band search included (model with the logic) | ≤ 30 | µs | 20.36 | 20.38 | 20.38 | model on the extracted core's measurements | `model`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `lock_typ` | Largest phase error at the PFD over the last 20 reference cycles, started off lock (transistors) | ≤ 50 | ps | 2.58 | — | — | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `lock_corners` | Largest phase error at the PFD over the last 20 reference cycles, started off lock (transistors) | ≤ 50 | ps | 2.58 | 5.02 | 4.032 | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `lock_count` | VCO cycles over ten reference cycles in lock, less 320, as a magnitude (transistors) | ≤ 0 |  | 0 | 0 | 0 | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `lock_correction` | 1 when a preset phase error moves vtune the right way within the first reference cycles (transistors) | ≥ 1 |  | 1 | 1 | 1 | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `model_agreement` | Largest gap between model and transistors on a phase step, as a share of the step | ≤ 20 | % | 8.365 | 10.76 | 6.069 | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `power` | Supply power of the locked transistor loop, output buffer into its load included | ≤ 36 | mW | 15.25 | — | — | extracted core | `loop`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `lost_ref` | Reference stopped to lost-reference flag, transistor loop started in lock | ≤ 160 | ns | 105.8 | 106.1 | 105.4 | extracted core | `lostref`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `logic_bench` | Failed checks in the self-checking logic bench | ≤ 0 |  | 0 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `logic_cases` | Self-checking cases run: cold start, band search, lock, loss of lock, monitor read, monitor flag, lost reference, registers, stuck band | ≥ 8 |  | 33 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `reset_unknowns` | Outputs unknown after reset, in Icarus | ≤ 0 |  | 0 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `monitor_accuracy` | Monitor reading against the output frequency, as a share of the reference | ≤ 0.1 | % | 0.0465 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `monitor_flag` | Monitor windows taken to flag a 0.5 % frequency error | ≤ 1 |  | 1 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `stuck_band` | Calibration failure flagged with a band bit stuck, from cold start | ≤ 30 | µs | 17.6 | — | — | RTL | `logic`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `flow_violations` | Routing DRC violations after detailed routing | ≤ 0 |  | 0 | — | — | routed logic | `flow`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `flow_setup` | Worst setup slack over the slow and fast corners, 5 % derate | ≥ 0 | ns | 4.49 | — | — | routed logic | `flow`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `flow_hold` | Worst hold slack over the slow and fast corners, 5 % derate | ≥ 0 | ns | 0.1005 | — | — | routed logic | `flow`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met |
| `drift_headroom` | Tuning window left after the band is searched at -40 C and kept to 125 C, or the reverse (project row) | ≥ 0 | mV | 257 | 109.3 | 230.2 | extracted core | `vco_drift`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `bias_offset` | Input offset of the bias amplifier with the start-up released (project row) | ≤ 5 | mV | 0.6817 | 1.045 | 0.4912 | extracted core | `bias`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `bias_settle` | Largest error of an output current after an en step and a slow supply ramp (project row) | ≤ 2 | % | 0.0003345 | 0.0001137 | 0.0003592 | extracted core | `bias`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `bias_leg_off` | Time for the start-up leg to let go after en rises or the supply settles (project row) | ≤ 0.5 | µs | 0.05054 | 0.06547 | 0.04142 | extracted core | `bias`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `pump_eq_margin` | Phase margin of the pump's equaliser loop, worst of the two window ends (project row) | ≥ 55 | ° | 59.1 | 61.8 | 57.7 | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `pump_dump_excursion` | Largest move of the pump's dump node during a 600 ps pairing at either window end (project row) | ≤ 70 | mV | 42.4 | 35.9 | 49 | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | met on the schematic |
| `pump_pairing_share` | Net charge of a 600 ps pairing against the DC current's, worst of both ends and signs (project row) | ≥ 90 | % | 53.7 | 57.2 | 50.3 | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | missed on the schematic, pending: 50.3 % at fast against 90 (53.7 at typ, 57.2 at slow; pump bench on the schematic with the seven-unit pump, clean-clone CI run of commit b473cf1); with the five-unit pump three attempts at typ (doc/notes/pump-dump-pairing.md) gave 73.6 % with 4.5 pF and 100 uA buffer tails, 70.6 % with 3.0 pF and 100 uA, 75.3 % with 3.0 pF and 200 uA, against 48.8 % for the pump as it was; the rest is charge on the pump's switch and output nodes while the output moves on C2 |
| `detector_swing` | Largest over smallest slope of charge against fb lag within 50 ps of the lock point, pump output at mid-window (project row) | ≤ 1.15 | x | 1.134 | 1.197 | 1.166 | extracted core | `pump`, the clean-clone CI run of commit 4216d7f (`.ci/run`, 2026-12-26) | missed on the schematic, pending: 1.197 at slow and 1.166 at fast against 1.15 (1.134 at typ; pump bench on the schematic with the seven-unit pump, clean-clone CI run of commit b473cf1); the swing that is left comes from the pump's cascode nodes settling while the other switch turns on; eight attempts on the PFD's reset and cut at typ (1.146 to 1.514 with the five-unit pump) are in doc/notes/pfd-detector-slope.md |

- `vco_pn_1mhz` is judged at slow alone, because the specification sets VCO phase noise at the slow corner.
- `flicker_corner` is judged at typ alone, because the specification sets the 1/f3 corner at typical.
- `isf_c0` is judged at typ alone, because the symmetric core is judged at typical, where the 1/f3 corner is set.
- `static_phase_error` is judged on 10 mismatch samples, which are drawn at typ alone.
- `jitter_rms` is judged at typ alone, because the specification sets integrated jitter at typical.
- `lock_typ` is judged at typ alone, because the first closed loop is held at typical alone; lock_corners holds every corner.
- `power` is judged at typ alone, because the specification sets power at typical.
- `logic_bench`, `logic_cases`, `monitor_accuracy`, `monitor_flag` and `stuck_band` are judged at typ alone, because the logic bench runs the RTL on the model of typical; no corner bears on the RTL.
- `reset_unknowns` is judged at typ alone, because the reset test runs the RTL in Icarus; no corner bears on it.
- `flow_violations`, `flow_setup` and `flow_hold` are judged at typ alone, because the flow script times its own slow and fast corners and prints one set of figures.
- `bias_offset`, `bias_settle` and `bias_leg_off` are run at −40 and 125 °C at each corner, and each corner shows the worst.
<!-- end: generated by doc/datasheet.py -->

## Further figures

These figures come from the benches' own lines in the clean-clone CI run of commit 4216d7f. They
are for review and gate nothing. The model's crossover and margin at the K_vco ends are taken at
the detector's slope at lock, and the slope within ±50 ps of lock is given beside it.
The loop bandwidth in the table above is met at typ, slow and fast, but not over the whole of the
operating conditions: the model's crossing runs (`make crossings` on commit b473cf1, outside CI,
model on the extracted core's measurements) fail the 2.8 MHz limit at `slow_cold` (2.499 MHz),
`fast_hot_low` (2.274 MHz) and `ff_passives_wcs` (2.676 MHz). That drawing had the coupling caps
0.2 um nearer the bank than the present one, and the crossing runs were not repeated on the
present drawing. They are listed in `signoff/pending`
(`crossing_loop_bandwidth`), and the crossing corners' report is `doc/crossings.md`.

| figure | typ | slow | fast |
|---|---|---|---|
| band picked by the loop bench's search | 3 | 3 | 2 |
| K_vco over the reachable lock range (MHz/V, `model`) | 502 to 578 | 534 to 684 | 443 to 545 |
| margin at lowest / highest K_vco (°, `model`) | 59.2 / 58.7 | 59.6 / 57.6 | 57.9 / 57.8 |
| worst margin without sampling, latency kept (°, `model`) | 58.3 | 57.4 | 57.4 |
| crossover at the K_vco ends, slope at lock (MHz, `model`) | 4.00 to 4.58 | 3.73 to 4.72 | 3.73 to 4.52 |
| closed-loop −3 dB bandwidth (MHz, `model`) | 4.8 to 7.8 | 4.8 to 8.3 | 4.4 to 7.5 |
| pump current, detector slope at lock (µA, `model`) | 352, 429 | 296, 338 | 417, 497 |
| detector slope within ±50 ps of lock (µA, `model`) | 316 to 429 | 266 to 339 | 360 to 497 |
| latency, divider and detector to charge (ps, `model`) | 1340 | 1696 | 1107 |
| UP and DN at the window's low and high ends (µA, `pump`) | 346, 346 / 343, 353 | 288, 287 / 285, 297 | 411, 412 / 410, 418 |
| static phase error, nominal (ps, `pump`) | 5.2 | 10.4 | 1.7 |
| VCO amplitude, differential peak (V, `vco`) | 1.08 | 0.72 | 1.26 |
| window left after a temperature swing (mV, `vco_drift`) | 257 | 109 | 230 |
| divider delay, VCO to fb (ps, `loop`) | 619 | 835 | 479 |
| first phase error of the settling run (ps, `loop`) | 517 | 512 | 525 |
| mean offset, residual about it (ps, `loop`) | 0.1, 2.7 | 3.4, 2.0 | 2.8, 1.3 |
| vtune drift over the last 20 cycles (µV, `loop`) | 1540 | 2272 | 262 |
| 2f0 ripple on vtune (mV, `loop`) | 64 | 38 | 72 |
| power of the locked loop (mW, `loop`) | 15.3 | 11.8 | 19.4 |

## Plots

![Tuning curves](tuning_curves.png)

The eight bands' frequency against vtune at typ, from the vco bench on the extracted core in the
clean-clone CI run of commit 4216d7f.

![Lock transient](lock_transient.png)

The loop bench's settling run at typ on the extracted core, from the clean-clone CI run of commit
4216d7f: the phase error at each reference edge and vtune, against the phase-domain model.

![Phase noise by source](phase_noise.png)

The estimated output phase noise at typ by source, from the model bench of the clean-clone CI run of
commit 4216d7f.

![VCO core layout](vco_layout.png)

The drawn oscillator core and band bank (`layout/vco_core.tcl`). The coil connects at the tank
nodes.
