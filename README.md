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

Every figure below comes from the schematic (no block is drawn yet), from `signoff sim
signoff/kahti.toml BENCH --corner C` runs of each bench at typ, slow and fast on the present
circuits (22 December 2026), except the pump rows, which come from the pump bench's runs before the
core's tail filter was added (the filter is not on that bench's path), and the bias rows, from the
bias bench's runs at its last change. Phase noise, jitter, the 1/f³ corner and c0 are estimates
from the ISF and `.noise`, because ngspice devices are silent in a transient. Margin, bandwidth,
jitter and cold-start time come from the phase-domain model on the blocks' measured figures.

| Row | Limit | Worst figure (corner) | Run | Status |
|---|---|---|---|---|
| Lowest frequency reached | ≤ 6.27 GHz | 5.907 GHz (slow) | `vco` | met |
| Highest frequency reached | ≥ 6.53 GHz | 6.598 GHz (fast) | `vco` | met |
| Band overlap, share of the band step | ≥ 20 % | 181.0 % (slow) | `vco` | met |
| Buffer swing at the serializer, differential pk-pk | ≥ 400 mV | 513 mV (slow) | `vco` | met |
| VCO phase noise at 1 MHz (estimated) | ≤ −102 dBc/Hz at slow | −106.4 dBc/Hz (slow) | `pn` | met |
| VCO 1/f³ corner (estimated, stretch) | < 500 kHz at typ | 115 kHz (typ) | `pn` | met |
| ISF c0 at the tank (stretch) | ≤ 0.05 at typ | 0.336 (typ) | `pn` | missed |
| Reference spur | ≤ −42 dBc | −49.6 dBc (fast) | `pump` | met |
| Static phase error under mismatch, 10 samples (stretch) | ≤ 50 ps | 33.0 ps (typ samples) | `pump` | met |
| Phase margin, worst over the lock range and both K_vco ends | ≥ 55° | 55.9° (fast) | `model` | met |
| Loop bandwidth (open-loop crossover), farthest from 4 MHz | 2.8 to 5.2 MHz | 4.84 MHz (slow) | `model` | met |
| Integrated jitter, 10 kHz to 100 MHz (estimated) | ≤ 1.5 ps at typ | 0.35 ps (typ) | `model` | met |
| Cold-start lock, band search included | ≤ 30 µs | 20.38 µs (typ, slow) | `model` | met |
| Lock error at typ, last 20 reference cycles | ≤ 50 ps | 43.4 ps (typ) | `loop` | met |
| Lock error at every corner | ≤ 50 ps | 59.1 ps (slow) | `loop` | missed, pending |
| VCO cycles over ten reference cycles, less 320 | 0 | 0 (every corner) | `loop` | met |
| First correction in the right direction | 1 | 1 (every corner) | `loop` | met |
| Model against transistors over the settling run | ≤ 20 % | 16.2 % (slow) | `loop` | met |
| Power of the locked loop | ≤ 36 mW at typ | 13.2 mW (typ) | `loop` | met |
| Lost reference flagged | ≤ 160 ns | | `lostref` | not built |
| Logic bench failures, cases, reset unknowns | 0, ≥ 8, 0 | 0, 18, 0 | `logic` | met |
| Monitor accuracy and flag | ≤ 0.1 %, 1 window | 0.043 %, 1 window | `logic` | met |
| Stuck band flagged | ≤ 30 µs | 27.6 µs | `logic` | met |
| Flow violations, setup and hold slack | 0, ≥ 0, ≥ 0 | | `flow` | not built |
| Window left after a temperature swing (project row) | ≥ 0 mV | 141 mV (fast) | `vco_drift` | met |
| Bias amplifier offset at −40 and 125 °C (project row) | ≤ 5 mV | 1.04 mV | `bias` | met |
| Bias currents after en and a supply ramp (project row) | ≤ 2 % | 0.0004 % | `bias` | met |
| Bias start-up leg released (project row) | ≤ 0.5 µs | 0.066 µs | `bias` | met |

Other figures of the same runs, for review:

| figure | typ | slow | fast |
|---|---|---|---|
| band picked by the loop bench's search | 3 | 3 | 0 |
| K_vco over the reachable lock range (MHz/V, `model`) | 549 to 654 | 574 to 747 | 512 to 606 |
| margin at lowest / highest K_vco (°, `model`) | 58.2 / 57.8 | 59.5 / 58.9 | 55.9 / 56.4 |
| crossover range (MHz, `model`) | 3.98 to 4.70 | 3.76 to 4.84 | 3.66 to 4.28 |
| closed-loop −3 dB bandwidth (MHz, `model`) | 6.6 to 8.0 | 6.2 to 8.2 | 6.1 to 7.2 |
| pump current, detector gain (µA, `model`) | 151, 168 | 127, 136 | 179, 180 |
| VCO amplitude, differential peak (V, `vco`) | 1.00 | 0.72 | 1.18 |
| divider delay, VCO to fb (ps, `loop`) | 622 | 853 | 480 |
| mean offset, residual about it (ps, `loop`) | 33.6, 9.8 | 54.1, 8.1 | 13.6, 8.6 |
| vtune drift over the last 20 cycles (µV, `loop`) | 2827 | 231 | 7746 |
| 2f0 ripple on vtune (mV, `loop`) | 77 | 39 | 75 |
| power of the locked loop (mW, `loop`) | 13.2 | 10.1 | 17.0 |

The lock error at slow misses its row: the whole deck's oscillator settles about 40 MHz above the
one the bench's staircase measures, so the loop ends at vtune 0.43 V instead of 0.50 V, where the
mean offset is 54 ps against the detector's 23 ps (`doc/notes/loop-settling-run.md`). The stretch
row on c0 is missed; the 1/f³ corner is set by the flicker of the tail mirror and the bias block,
which the tail gate's filter now holds back (`doc/notes/vco-tail-filter.md`). The jitter estimate
by source is in `doc/phase_noise.png`. The crossing corners outside CI are in `doc/crossings.md`.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source](doc/phase_noise.png)

The plots come from the same runs (`doc/plots.py`, from the `loop`, `vco` and `model` folders at
typ; the phase noise plot is the model's estimate).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item on the pending list `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make` | simulates the transistor loop at typical and writes `doc/lock_transient.png` |
| `make tuning` | simulates the VCO bands at typical and writes `doc/tuning_curves.png` |
| `make noise` | runs the model bench at typical and writes `doc/phase_noise.png` |
| `make logic` | runs the logic bench (cocotb on Icarus around the phase-domain model) |
| `make model` | runs the model bench at typ, slow and fast |
| `make noise-corners` | runs the pn bench and the model's jitter at every corner (CI runs them where a row judges them) |
| `make crossings` | runs the bias, vco, div and pump benches at the crossing corners and writes `doc/crossings.md` |
| `make test` | what CI runs: the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make behavioural` | runs the behavioural loop deck that set the first filter and preset values |

`make` and `make test` install the Python packages they import (`requirements.txt`: numpy, scipy,
control, matplotlib, pytest, cocotb) with pip in one shared step, `make deps`, the first time.
`.ci/run` checks for ngspice, Icarus Verilog, Yosys and `signoff` and calls `make test`.

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the coil model and the `pll` top level |
| `benches/` | ngspice decks and the scripts that run them: `vco`, `vco_drift`, `div`, `pn`, `pump`, `bias`, `pll.py` (the `model` and `loop` benches), `logic` |
| `rtl/` | the SystemVerilog logic, one module a file, top `kahti_logic` |
| `crossings/` | the crossing corners' configuration and the script that runs them |
| `model/kahti/` | measurements, the ISF extractor, the phase-domain model, its noise sources and the logic's plant (Python) |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and plots with their generator `doc/plots.py` |
