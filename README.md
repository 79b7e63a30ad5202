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

RESULTS_TABLE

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
