# Lost reference on the transistor loop

## The bench

The `lostref` bench (`benches/lostref.py`) runs the whole `pll` deck with the extracted core and
the logic in d_cosim (Icarus through `simulation="ivlng"`, with one input and one output vector,
`benches/lostref_logic.sv`). It takes the band and the lock vtune as the `loop` bench finds them,
runs 24 ns with the pump off, places the reference 0 ps from fb, enables the pump and loads the
state that calibration would have left: the band, the sequencer tracking, lock qualified on both
sampled streams and the reference-activity detector as a running reference leaves it. It stops the
source at the clk_log edge that raises activity, which is the worst stop position of the logic
bench's sweep, and runs 20 ns past ref_lost.

The bridges and d_cosim are set to 1 ps of delay and the output edges to 20 ps, and each output
drives its pin through a kit `sg13g2_buf_2` and 15 fF of wire. `flag_ns` runs from the last falling
edge of ref_in at the pin to ref_lost's rise at the pin, so it includes the input inverter, the
TSPC ÷2, the RTL, the bridges' 2 ps, the output cell, and up to one time step (3.125 ps) of the
adc_bridge's sampling.

## Results

`signoff sim signoff/kahti.toml lostref --corner CORNER` on the extracted core, one run a corner,
when the bench still ran 30 ns past the flag and judged vtune over the last 15 ns of them. The bench
now stops 20 ns past the flag and judges the last 10 ns. The clean-clone CI run of commit 4d17615
gave the same flag times.

| figure | typ | slow | fast |
|---|---|---|---|
| flag_ns, last reference edge to ref_lost | 105.8 | 106.0 | 105.4 |
| band, vtune preset (V) | 3, 0.594 | 3, 0.576 | 2, 0.625 |
| phase error before the stop (ps) | 3.6 | 9.1 | 0.6 |
| nearest clk_mon edge to a clk_log edge (ns) | 2.32 | 2.25 | 2.37 |
| oscillator at the flag (GHz), drop | 6.207, 3.0 % | 6.201, 3.1 % | 6.225, 2.7 % |
| vtune at the flag (V) | 0.050 | 0.059 | 0.029 |
| vtune, v_mid over the last 15 ns (V) | 0.546, 0.558 | 0.524, 0.538 | 0.567, 0.577 |
| v_mid sag after the flag (mV) | 48 | 30 | 48 |
| lock, lol, cp_en, hold 15 ns after the flag | 0, 1, 0, 1 | 0, 1, 0, 1 | 0, 1, 0, 1 |
| times the logic ran ahead of ngspice, largest (ps) | 1, 1.5 | 2, 1.7 | 0 |

The specification allows 160 ns. The RTL alone, with ideal clocks at the same phases, flags 102.7 ns
after the last clk_log edge, so the rest comes from the oscillator. Until the flag, the PFD sees
only fb, DN stays on and vtune reaches the low rail within a few nanoseconds, so the oscillator
falls about 3 % and clk_mon stretches by about 3 ns over the six ticks. After the flag the pump is
off, hold brings vtune to v_mid within about 5 ns, and vtune stays within 15 mV of v_mid. v_mid
itself sags by 30 to 48 mV, because hold connects it to C1, which DN had discharged.

## Failures on the way

- The first deck stopped with `unknown subckt sg13g2_buf_2`. The netlist that signoff hands a bench
  carries only the cells that the blocks use, so the bench includes the kit's standard-cell SPICE.
- The first loaded state set activity high between two rising edges of clk_mon and cleared the
  detector's counters. The rising-edge half never sampled the 8.7 ns pulse, counted three idle
  ticks and raised ref_lost 2.9 ns after the stop. The state is now the RTL's own in steady state,
  read from an Icarus run of `kahti_logic` with a free-running reference at the same clock phases,
  with the halves swapped for the other clk_mon phase. In Icarus alone, with the state loaded at
  four start times and both clk_mon phases, the flag came 102.682 ns after the last clk_log edge
  each time, as in a run that had never been loaded.
- A run failed on `Error: time reversal (3.3305e-08->3.33035325e-08) in Icarus Shim VPI!`. Icarus
  cannot step back when ngspice rejects a time step, so an input edge in that span reaches the
  logic up to that much early. The bench reads each such line, fails above 100 ps and prints their
  count and largest value (`logic_ahead_count`, `logic_ahead_ps`). The largest seen was 1.7 ps.
- The first judgement of vtune, a fitted slope towards v_mid at the run's end, called typ's run a
  failure, because v_mid itself moves by tens of millivolts while C1 recharges. vtune is now
  judged by its mean over the last 15 ns, which must lie inside the tuning window, and printed
  against v_mid's mean over the same span.
