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
start-up, band search, lock detection and frequency monitor logic is not built yet.

## Results

Every figure below comes from the schematic (no block is drawn yet), from one
`signoff run signoff/kahti.toml` at typ, slow and fast. Phase noise, the 1/f³ corner and c0 are
estimates from the ISF and `.noise`, because ngspice devices are silent in a transient.

| Row | Limit | Worst figure (corner) | Run | Status |
|---|---|---|---|---|
| Lowest frequency reached | ≤ 6.27 GHz | 5.913 GHz (slow) | `vco` | met |
| Highest frequency reached | ≥ 6.53 GHz | 6.678 GHz (fast) | `vco` | met |
| Band overlap, share of the band step | ≥ 20 % | 175.5 % (slow) | `vco` | met |
| Buffer swing at the serializer, differential pk-pk | ≥ 400 mV | 620 mV (slow) | `vco` | met |
| VCO phase noise at 1 MHz (estimated) | ≤ −102 dBc/Hz at slow | −105.1 dBc/Hz (slow) | `pn` | met |
| VCO 1/f³ corner (estimated, stretch) | < 500 kHz at typ | 12.6 MHz (typ) | `pn` | missed |
| ISF c0 at the tank (stretch) | ≤ 0.05 at typ | 0.335 (typ) | `pn` | missed |
| Reference spur | ≤ −42 dBc | −54.2 dBc (fast) | `pump` | met |
| Static phase error under mismatch, 10 samples (stretch) | ≤ 50 ps | 39.7 ps (typ, sample 5) | `pump` | met |
| Phase margin | ≥ 55° | | `model` | not built |
| Loop bandwidth | 2.8 to 5.2 MHz | | `model` | not built |
| Integrated jitter, 10 kHz to 100 MHz (estimated) | ≤ 1.5 ps at typ | | `model` | not built |
| Cold-start lock, band search included | ≤ 30 µs | | `model` | not built |
| Lock error at typ, last 20 reference cycles | ≤ 50 ps | 25.8 ps (typ) | `loop` | met |
| Lock error at every corner | ≤ 50 ps | 36.3 ps (slow) | `loop` | met |
| VCO cycles over ten reference cycles, less 320 | 0 | 0 (every corner) | `loop` | met |
| First correction in the right direction | 1 | 1 (every corner) | `loop` | met |
| Model against transistors on a phase step | ≤ 20 % | | `loop` | not built |
| Power of the locked loop | ≤ 36 mW at typ | 13.1 mW (typ) | `loop` | met |
| Lost reference flagged | ≤ 160 ns | | `lostref` | not built |
| Logic bench failures, cases, reset unknowns | 0, ≥ 8, 0 | | `logic` | not built |
| Monitor accuracy and flag | ≤ 0.1 %, 1 window | | `logic` | not built |
| Stuck band flagged | ≤ 30 µs | | `logic` | not built |
| Flow violations, setup and hold slack | 0, ≥ 0, ≥ 0 | | `flow` | not built |
| Window left after a temperature swing (project row) | ≥ 0 mV | 138 mV (slow) | `vco_drift` | met |

The loop bench runs the whole transistor deck for 0.7 µs after the pump is enabled, at 50 steps
of the VCO period. It costs about 6 ms of CPU a time step (6.2 ms in the 20 ns preset run at
typ), so each corner takes about 25 minutes. Other figures of the same runs, for review:

| figure | typ | slow | fast |
|---|---|---|---|
| band picked by the loop bench's search | 3 | 3 | 0 |
| K_vco at the picked band (MHz/V) | 616 | 719 | 602 |
| K_vco over the reachable lock range (MHz/V, `vco`) | 550 to 631 | 557 to 722 | 520 to 608 |
| fine range of band 7 (%, `vco`) | 4.53 | 4.53 | 4.52 |
| residual the band search allows (%, `vco`) | 1.20 | 1.36 | 1.05 |
| VCO amplitude, differential peak (V, `vco`) | 1.01 | 0.78 | 1.14 |
| pump current at v_mid, UP and DN (µA, `loop`) | 150 | 122 | 186 |
| worst UP/DN mismatch over the window (%, `pump`) | 1.9 | 2.6 | 1.4 |
| divider delay, VCO to fb (ps, `loop`) | 631 | 870 | 485 |
| lock error (ps, `loop`) | 25.8 | 36.3 | 23.4 |
| power of the locked loop (mW, `loop`) | 13.1 | 9.7 | 17.3 |

The lock error is a static offset, fb about 25 ps ahead of ref at typ, from the PFD and pump
asymmetry. The stretch rows on the 1/f³ corner and c0 are missed because 96 % of the 1/f³ part
is flicker of the tail mirror's diode, multiplied by the mirror ratio, and because the varactor
well bias adds a slow term to c0 (see `doc/notes/pn-tail-flicker.md`).

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

The plots come from the same run (`doc/plots.py`, from the `loop` and `vco` folders at typ).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, and `signoff`, the project's sign-off
command. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
every failing item on the pending list `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make` | simulates the transistor loop at typical and writes `doc/lock_transient.png` |
| `make tuning` | simulates the VCO bands at typical and writes `doc/tuning_curves.png` |
| `make test` | what CI runs: the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make behavioural` | runs the behavioural loop deck that set the filter and preset values |

`.ci/run` installs the Python packages (numpy, scipy, control, matplotlib, pytest, cocotb) and
calls `make test`. Every package named by the specification is served, so none is replaced.

## Files

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, the coil model and the `pll` top level |
| `benches/` | ngspice decks and the scripts that read them: `vco`, `vco_drift`, `div`, `pn`, `pump`, `loop` |
| `model/kahti/` | measurements, the ISF extractor and the loop equations (Python) |
| `tests/` | pytest tests, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table, design notes and plots with their generator `doc/plots.py` |
