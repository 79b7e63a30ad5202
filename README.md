# KAHTI

KAHTI is a 6.4 GHz integer-N transmit clock PLL for a 12.8 Gb/s half-rate serializer. It is built
from the sg13_lv devices of IHP SG13G2 and runs from 1.2 V ±5 % between −40 and 125 °C. A 200 MHz
reference is multiplied by 32 in a type-II, third-order loop with a bandwidth of 4 MHz. The
oscillator is a complementary cross-coupled LC VCO with an NMOS tail mirror, PMOS varactors for
fine tuning and a 3-bit MIM bank for the band. Its two pairs are sized for equal g_m and about equal
capacitance, which keeps the waveform symmetric and the ISF's DC term c0 small, so little tail
flicker noise reaches the carrier.

```
ref_in ──► inv ──┬─────────────► PFD ──► CP ──► LPF ──vtune──► VCO core + bank ◄── coil model
                 │                ▲              ▲ hold, v_mid    │ 6.4 GHz
                 │                │ fb 200 MHz   │                ├──► CML buffer ──► serializer
                 │         TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄──┘
                 │            └──► TSPC ÷4 ──► clk_mon 50 MHz ──┐
                 └──► TSPC ÷2 ──► clk_log 100 MHz ──────────► logic ◄──► registers
bias (rppd) ──► every block's current, v_mid          band[2:0], hold, cp_en ◄┘
```

The circuits are hand-written SPICE, one subcircuit a file under `ip/`. The top level `ip/pll.sp`
only wires the blocks together and carries the estimated wire loads. The coil is a pi model
(`ip/coil.sp`) that stays outside the drawn blocks, because the kit has no inductor model. The
start-up, band search, lock and loss-of-lock detection, frequency monitor, reference-activity
detector and registers are synthesisable SystemVerilog under `rtl/` (top `kahti_logic`), described
with its register map in `doc/logic.md`. `model/kahti/phasemodel.py` is the phase-domain model
of the loop, fed by the blocks' own measurements.

## Results

The datasheet (`doc/datasheet.md`) gives every row at typ, slow and fast with the run that made
it, the pins, the registers and the start-up as you see them from outside. The table below is its
short form. Every figure comes from the extracted layout of the oscillator core and its bank,
with the schematic of every other block (the coil is a model), in the clean-clone CI run of
commit 4216d7f (`signoff run signoff/kahti.toml`, through `.ci/run`). Phase noise, jitter, the 1/f³ corner and c0
are estimates from the ISF and `.noise`, because ngspice devices are silent in a transient.
Margin, bandwidth, jitter and cold-start time come from the phase-domain model on the blocks'
measured figures.

| Row | Limit | Worst figure (corner) | Run | Netlist | Status |
|---|---|---|---|---|---|
| Lowest frequency reached | ≤ 6.27 GHz | 5.987 GHz (typ) | `vco` | extracted core | met |
| Highest frequency reached | ≥ 6.53 GHz | 6.722 GHz (fast) | `vco` | extracted core | met |
| Band overlap, share of the band step | ≥ 20 % | 201.1 % (slow) | `vco` | extracted core | met |
| Buffer swing at the serializer, differential pk-pk | ≥ 400 mV | 525 mV (slow) | `vco` | extracted core | met |
| VCO phase noise at 1 MHz (estimated) | ≤ −102 dBc/Hz at slow | −112.0 dBc/Hz (slow) | `pn` | extracted core | met |
| VCO 1/f³ corner (estimated, stretch) | < 500 kHz at typ | 189 kHz (typ) | `pn` | extracted core | met |
| ISF c0 at the tank (stretch) | ≤ 0.05 at typ | 0.078 (typ) | `pn` | extracted core | missed |
| Reference spur | ≤ −42 dBc | −58.4 dBc (slow) | `pump` | extracted core | met |
| Static phase error under mismatch, 10 samples (stretch) | ≤ 50 ps | 27.9 ps (typ samples) | `pump` | extracted core | met |
| Phase margin, sampled loop with latency, worst over the lock range, both K_vco ends and the detector's slope within ±50 ps of lock | ≥ 55° | 57.5° (fast) | `model` | extracted core | met |
| Loop bandwidth (open-loop crossover), farthest from 4 MHz over the same cases | 2.8 to 5.2 MHz | 2.807 MHz (fast) | `model` | extracted core | met |
| Integrated jitter, 10 kHz to 100 MHz (estimated) | ≤ 1.5 ps at typ | 0.31 ps (typ) | `model` | extracted core | met |
| Cold-start lock, band search included | ≤ 30 µs | 20.38 µs (slow and fast) | `model` | extracted core | met |
| Lock error at typ, last 20 reference cycles | ≤ 50 ps | 2.6 ps (typ) | `loop` | extracted core | met |
| Lock error at every corner | ≤ 50 ps | 5.0 ps (slow) | `loop` | extracted core | met |
| VCO cycles over ten reference cycles, less 320 | 0 | 0 (every corner) | `loop` | extracted core | met |
| First correction in the right direction | 1 | 1 (every corner) | `loop` | extracted core | met |
| Model against transistors over the settling run | ≤ 20 % | 10.8 % (slow) | `loop` | extracted core | met |
| Power of the locked loop | ≤ 36 mW at typ | 15.3 mW (typ) | `loop` | extracted core | met |
| Lost reference flagged, transistor loop started in lock | ≤ 160 ns | 106.1 ns (slow) | `lostref` | extracted core | met |
| Logic bench failures, cases, reset unknowns | 0, ≥ 8, 0 | 0, 33, 0 | `logic` | RTL | met |
| Monitor accuracy and flag | ≤ 0.1 %, 1 window | 0.047 %, 1 window | `logic` | RTL | met |
| Stuck band flagged | ≤ 30 µs | 17.60 µs (typical plant) | `logic` | RTL | met |
| Flow violations, setup and hold slack, worst of slow and fast with 5 % derate | 0, ≥ 0, ≥ 0 | 0, 4.49 ns, 0.10 ns | `flow` | routed logic | met |
| Window left after a temperature swing (project row) | ≥ 0 mV | 109 mV (slow) | `vco_drift` | extracted core | met |
| Bias amplifier offset at −40 and 125 °C (project row) | ≤ 5 mV | 1.04 mV (slow) | `bias` | extracted core | met |
| Bias currents after en and a supply ramp (project row) | ≤ 2 % | 0.0004 % (fast) | `bias` | extracted core | met |
| Bias start-up leg released (project row) | ≤ 0.5 µs | 0.065 µs | `bias` | extracted core | met |
| Pump equaliser's margin at both window ends (project row) | ≥ 55° | 57.7° (fast) | `pump` | schematic | met |
| Pump dump node's move in a 600 ps pairing (project row) | ≤ 70 mV | 49.0 mV (fast) | `pump` | schematic | met |
| Charge of a 600 ps pairing against the DC current's (project row) | ≥ 90 % | 50.3 % (fast) | `pump` | schematic | missed, pending |
| Detector slope's swing within ±50 ps of lock (project row) | ≤ 1.15 | 1.197 (slow) | `pump` | schematic | missed, pending |

"Extracted core" means the merged extraction of the drawn oscillator core and band bank, with the
schematic of every other block in the bench.

The filter is second order: R of 4.0 kΩ in series with C1 of 50 pF, and a drawn C2 of 1.0 pF,
with R3 of 2 kΩ into the varactors. The pump has seven units of 50 µA. Both PFD outputs end on
one cut whose delay does not depend on which input came last, after a common pulse long enough
for the pump's current to settle, so the detector's slope stays within about 1.2 to 1 of itself
within ±50 ps of lock (`doc/notes/pfd-detector-slope.md`). The model judges margin and crossover
over that slope window as well as over the lock range and K_vco, and the filter is centred on it
(`doc/notes/loop-seven-unit-pump.md`). The model's
margin is that of the exact sampled loop with the divider's and the pump's latency, from
`control.stability_margins` (`doc/notes/model-phase-domain.md`), and its settling run takes each
pulse's charge from the detector's measured placements (`doc/notes/model-detector-charge.md`).

The lock error is met at every corner once the PFD's up side is held back by an RC that trims the
detector's static offset (`doc/notes/pfd-offset-trim.md`). The loop bench enables the pump about
75 ns into its run, after the oscillator has settled from its start, so the settling run sees the
loop's own response and counts 320 cycles at every corner (`doc/notes/loop-count-window.md`).
The reference is placed 0.5 ns ahead of fb within the same run, and the preset vtune is the one
whose last 20 cycles stay closest to lock in the model (`doc/notes/ci-cpu-budget.md`,
`doc/notes/loop-settling-run.md`).
In the CI run above the model meets the plan's 57° of margin and its 3.0 to 4.9 MHz crossover at every corner and both K_vco ends, at the detector's slope at lock. Judged over the detector's slope within ±50 ps of the lock point as well, as the table's rows are, the same run gives a margin of 58.41 / 57.51 / 57.46° and a crossover of 3.035 / 2.997 / 2.807 MHz at typ / slow / fast: the 2.8 to 5.2 MHz limit is met, and slow and fast fall below the plan's 3.0 MHz target (`doc/notes/loop-detector-slope-window.md`). At three crossing corners the crossover misses 2.8 MHz (`signoff/pending`). The stretch row on c0 is missed. The 1/f³ corner is set by
the flicker of the tail mirror and the bias block, which the tail gate's filter holds back
(`doc/notes/pn-tail-flicker.md`). The jitter estimate by source is in `doc/phase_noise.png`. The
crossing corners outside CI are in `doc/crossings.md`.

The transistor loop flags a lost reference 105.4 to 106.1 ns after the last reference edge at typ,
slow and fast (`lostref` bench on the extracted core, clean-clone CI run of commit 4216d7f), with
the reference stopped at the position that the logic bench found worst. Where the reference stops
against the 40 ns activity toggle sets the delay: over stop positions the flag comes 76 to 115 ns
after the last edge (logic bench, RTL on the typical plant model). Until the flag the PFD sees only fb, so DN runs vtune to the low rail and the oscillator
falls about 3 %. After it the pump is off and hold parks vtune within 15 mV of v_mid
(`doc/notes/loop-lost-reference.md`).

The tuning curves, the lock transient, the phase noise by source and the core's layout are plotted
in the datasheet (`doc/plots.py`, `doc/layout_png.py`).

The oscillator core and its band bank are drawn by `layout/vco_core.tcl` from the kit's device
generators. `signoff run signoff/kahti_vco.toml` checks them with DRC and LVS and runs the vco bench
on their extracted netlist, with each group of fingers merged into one instance (`make extracted`,
`layout/merge_fingers.py`). Extraction puts 68.5 fF of wiring on each tank node. The tank is centred
on that netlist (`doc/notes/vco-recentring-drawn.md`), and every bench of `signoff/kahti.toml` that
holds the core simulates it too. signoff's DRC runs the kit's deck, whose rule M5.f is shielded
where the coupling caps' wide Metal5 plates face the bank's, so the layout keeps the rule's 0.6 um
there by placement (`doc/notes/vco-layout-coupling-cap-space.md`). Note that a schematic written
with ng runs up to about 7 % faster than the same devices drawn finger by finger
(`doc/notes/vco-layout-finger-model.md`).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item on the pending list `signoff/pending`, which CI prints.

Each make target that runs a bench prints the bench's progress lines as they are written
(`tools/follow_bench.sh`). The times are wall times on this 8-core machine, taken from runs made
with other simulations going, so an idle machine is faster.

| command | what it does | time |
|---|---|---|
| `make` | simulates the transistor loop at typical and writes `doc/lock_transient.png` | about 20 to 40 min |
| `make tuning` | simulates the VCO bands at typical and writes `doc/tuning_curves.png` | about 6 min |
| `make noise` | runs the model bench at typical and writes `doc/phase_noise.png` | about 20 min |
| `make logic` | runs the logic bench (cocotb on Icarus around the phase-domain model) | about 1.5 min |
| `make model` | runs the model bench at typ, slow and fast | about 45 min |
| `make lostref` | runs the transistor loop started in lock with the reference stopped, at typical | about 20 min |
| `make noise-corners` | runs the pn bench and the model's jitter at every corner (CI runs them where a row judges them) | about 2 h |
| `make flow` | runs the logic through the kit's OpenROAD flow and prints its violations and slack (`doc/notes/logic-flow.md`) | about 4 min on two cores |
| `make pn-checks` | runs the pn bench at typ and slow with its checks of c0 (a steady current, and kicks in opposition), which CI leaves out | about 40 min |
| `make crossings` | runs the bias, vco, div, pump and model benches at the crossing corners and writes `doc/crossings.md` | about 2.5 h (not timed in this release) |
| `make freqstep` | runs the transistor loop on a frequency step from the window's bottom end at slow against the models, outside CI (`doc/notes/loop-frequency-step.md`) | about an hour on two cores |
| `make layout` | draws `vco_core` and `cap_bank` in Magic into `build/layout/` | seconds |
| `make extracted` | extracts the drawn core with `signoff extract` and merges its fingers into `build/merged/vco_core.spice` | about 15 s |
| `make layout-check` | runs signoff's DRC, LVS and extraction on the drawn cells alone | a few minutes (not timed in this release) |
| `make layout-plot` | writes `doc/vco_layout.png` from the drawn core | seconds |
| `make test` | what CI runs: the Python tests, `make extracted`, then `signoff run` on each configuration in `signoff/` | 36 to 105 min (see below) |
| `make datasheet` | writes the datasheet's tables from the last `signoff run signoff/kahti.toml` | seconds |
| `make behavioural` | runs the behavioural loop deck that set the first filter and preset values | seconds |

The clean-clone CI run of commit b473cf1 (`.ci/run` with an empty HOME, six simulations at a time)
took 104.3 minutes of wall time and 480.0 CPU-minutes (477.1 user, 2.9 system), and ended
kahti SIGNOFF OPEN, with only the items of `signoff/pending` open, and kahti_vco SIGNOFF PASS.
Four model runs at the crossing corners shared the machine with it for about 25 minutes. A run's
CPU time follows the host's load: a 6 ns cut of the loop deck took 43.3 s of CPU just before that
run, with other simulations running, against 27.0 s alone at the host's fastest
(`doc/notes/ci-cpu-budget.md`). The clean-clone CI runs of commits 4216d7f and 9476f29, with
nothing else on the host, took 35.8 and 40.9 minutes of wall time and 174.4 and 203.9
CPU-minutes, with the same verdicts.

`make` and `make test` install the Python packages they import (`requirements.txt`: numpy, scipy,
control, matplotlib, pytest, cocotb) with pip in one shared step, `make deps`, the first time.
`.ci/run` checks for ngspice, Icarus Verilog, Yosys, Magic, OpenROAD with its flow scripts and `signoff`, and calls `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the coil model and the `pll` top level |
| `benches/` | ngspice decks and the scripts that run them: `vco` (`vco_edges.py` for the drawn core's configuration), `vco_drift`, `div`, `pn`, `pump`, `bias`, `pll.py` (the `model` and `loop` benches), `lostref` (with its d_cosim wrapper `lostref_logic.sv`), `logic` |
| `rtl/` | the SystemVerilog logic, one module a file, top `kahti_logic` |
| `crossings/` | the crossing corners' configuration and the script that runs them |
| `model/kahti/` | measurements, the ISF extractor, the phase-domain model, its noise sources and the logic's plant (Python) |
| `layout/` | the Magic script that draws the oscillator core and its band bank, and the script that merges the extracted fingers |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its table generator `doc/datasheet.py`, the design review table, design notes and plots with their generator `doc/plots.py` |
| `tools/` | `follow_bench.sh`, which prints a bench's log while signoff runs it |
