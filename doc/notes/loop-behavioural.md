# Behavioural loop

The loop is a type-II, third-order charge-pump loop with b = 1 + C1/C2 = 20. The numbers come from
`model/kahti/loopcalc.py` (run `PYTHONPATH=model python3 -m kahti.loopcalc`). The crossover sets
I_cp·R·K_vco·(b − 1)/(b·N·ω_c) = 1 with K_vco in Hz/V, because the detector's 1/2π cancels the
oscillator's 2π. At 4 MHz, 450 MHz/V and N = 32 that gives I_cp·R = 1.88 V.

| value | closed form | used in the filter |
|---|---|---|
| I_cp·R | 1.881 V | 1.88 V |
| I_cp | 200.1 µA at 9.4 kΩ | 200 µA |
| R | 9.4 kΩ | 9.4 kΩ |
| C1 = √b/(ω_c·R) | 18.93 pF | 18.9 pF |
| C2 = C1/(b − 1) | 0.996 pF | 1.0 pF, of which about 0.4 pF is varactor and pump |

The filter's peak phase lead is atan((b − 1)/(2√b)) = 64.8°, and the half-period sampling delay
of the 200 MHz detector costs ω_c·T_ref/2 = 3.6°. You can read the margin in two ways.

| case | unity-gain frequency | phase margin |
|---|---|---|
| nominal (200 µA, 9.4 kΩ, 18.9 pF, 1.0 pF) | 4.00 MHz | 61.1° |
| crossover moved to 0.7× with the filter held | 2.8 MHz | 60.9° |
| crossover moved to 1.3× with the filter held | 5.2 MHz | 59.35° |
| K_vco 0.8×, I_cp·R 0.95× (numeric) | 3.11 MHz | 61.2° |
| K_vco 1.2×, I_cp·R 1.05× (numeric) | 4.93 MHz | 59.8° |

The numeric rows come from `loop_margins`, which solves the open-loop gain with the exp(−s·T_ref/2)
delay. The phase-domain model can call `open_loop_gain` and `loop_margins` with the block figures
measured at each corner. K_vco ±20 % with I_cp·R ±5 % keeps the bandwidth within −22 % and +23 %
of 4 MHz and the margin above 59.8°.

## Testbench

`benches/loop_behavioural.sp` closes the loop on behavioural stand-ins and runs on its own
(`ngspice -b benches/loop_behavioural.sp`, no PDK needed). It is a design aid and none of its parts
is IP.

| part | stand-in |
|---|---|
| reference | 200 MHz pulse, 0 to 1.2 V, 50 ps edges |
| detector | two XSPICE d_dff flops and an AND whose 80 ps delay and the flops' 20 ps reset give a 100 ps UP/DN overlap in lock |
| pump | B-source of 200 µA × (UP − DN) with 20 ps switching |
| filter | ideal R, C1 and C2 at the values above |
| VCO and ÷32 | excess phase integrated from f = f0 + K_vco·(vtune − v_mid), fb = sign of sin(phase/32) with about 50 ps edges |

f0 is set so that 6.4 GHz lies at v_mid + 20 mV. The filter starts at v_mid = 0.6 V and fb starts
0.5 ns behind ref. Every XSPICE delay is set in the deck. The bridges see an edge only at a time
point, so the 2 ps maximum step limits every edge time at the detector to about 2 ps.

The deck pairs each rising ref edge with the nearest rising fb edge (within half a period) at the
0.6 V level, and prints the following figures.

| figure | meaning |
|---|---|
| `error_last20_max_ps` | largest \|fb − ref\| over the last 20 reference edges |
| `final_error_ps` | fb − ref at the last edge (positive while fb lags) |
| `settle_50ps_ns`, `settle_5ps_ns` | time from which every later edge stays within 50 ps or 5 ps |
| `vtune_end_v` | vtune averaged over the last reference period |
| `vtune_max_v`, `vtune_min_v`, `vtune_excursion_mv` | extremes of vtune, pump spikes included, and the largest distance from the preset |
| `vtune_c1_peak_v` | peak of the C1 voltage, which is the overshoot without the spikes |
| `first_move` | +1 when vtune is more than 1 mV above the preset half a period after the first ref edge, −1 when below |

## Results

The default run (behavioural deck, 0.5 ns lag, preset at v_mid, 0.7 µs, ngspice 45) gives these
figures. The run takes 2.3 s of CPU and 353 k time points.

| figure | value |
|---|---|
| settling within 50 ps | 71 ns |
| settling within 5 ps | 496 ns |
| error over the last 20 cycles | 0.5 ps |
| vtune at the end | 0.620 V |
| vtune peak (pump spike) | 0.786 V |
| C1 peak | 0.638 V (18 mV above the lock voltage) |
| first move | +1 |

The error falls through zero at 90 ns, undershoots to −43 ps at about 150 ns and then decays with
a time constant of about 140 ns, which is the slow pole near the filter zero. That tail sets the
5 ps figure. `averaged_settling` in `loopcalc.py` gives the same shape from the filter values alone
(71 ns to 50 ps, −42.8 ps undershoot). It stays within 15 ps of the deck at every edge, which is
3 % of the step.

The spike on vtune is the pump current on C2 before the resistor passes it on to C1. Its height is
about I_cp·R·(error/T_ref), so a 0.5 ns error puts vtune 0.19 V above the C1 voltage. The transistor
pump must keep its headroom there, so you should keep the preset plus 0.19 V inside the tuning
window (0.3 V to VDD − 0.3 V) or start with a smaller error.

## Sign of the first correction

When fb lags ref, the UP flop fires first and the pump raises vtune. A higher vtune gives a higher
frequency, so fb catches up. In the deck, vtune is 80 mV above the preset half a period after the
first edge (`first_move = 1`). With fb leading by 0.5 ns instead, `first_move = -1`. The transistor
loop must show the same sign, and a wrong sign means that UP and DN, or the varactor's polarity, are
swapped.

## Start state and run length for the transistor loop

Each row below is the behavioural deck with one or two parameters changed from the default run.

| start | K_vco | run | settle 50 ps | settle 5 ps | last 20 cycles | vtune peak |
|---|---|---|---|---|---|---|
| 0.5 ns lag, 20 mV below lock | 360 MHz/V | 0.7 µs | 236 ns | 521 ns | 1.2 ps | 0.793 V |
| 0.5 ns lag, 20 mV below lock | 540 MHz/V | 0.7 µs | 61 ns | 456 ns | 0.2 ps | 0.781 V |
| 0.5 ns lag, at lock | 450 MHz/V | 0.7 µs | 236 ns | 521 ns | 1.5 ps | 0.800 V |
| 0.5 ns lag, 50 mV below lock | 450 MHz/V | 0.7 µs | 101 ns | 156 ns | 0.6 ps | 0.797 V |
| 0.5 ns lag, 100 mV below lock | 450 MHz/V | 0.7 µs | 216 ns | 476 ns | 3.9 ps | 0.821 V |
| 0.5 ns lag, 200 mV below lock | 450 MHz/V | 0.7 µs | 356 ns | 691 ns | 8.6 ps | 0.894 V |
| 0.5 ns lead, 20 mV below lock | 450 MHz/V | 0.7 µs | 276 ns | 616 ns | 5.2 ps | 0.425 V (low) |
| 0.2 ns lag, 20 mV below lock | 450 MHz/V | 0.7 µs | 71 ns | 136 ns | 1.5 ps | 0.680 V |
| 0.1 ns lag, 20 mV below lock | 450 MHz/V | 0.7 µs | 66 ns | 281 ns | 2.1 ps | 0.644 V |
| 0.5 ns lag, 20 mV below lock | 360, 450, 540 MHz/V | 0.4 µs | 236, 71, 61 ns | | 34.3, 19.6, 12.8 ps | 0.78 to 0.79 V |
| 0.2 ns lag, 20 mV below lock | 360, 450, 540 MHz/V | 0.4 µs | 81, 71, 61 ns | 376, 136, 146 ns | 7.5, 2.0, 1.5 ps | 0.68 V |

A lag and a preset below the lock voltage partly cancel, because the charge that the pump adds
while fb lags is the charge that C1 and C2 need to reach the lock voltage. A preset exactly at lock
therefore settles more slowly than one 20 mV below it. About 10 ps of lag for each millivolt below
lock removes most of the slow tail at 450 MHz/V.

You should start the transistor loop as follows.

- Preset vtune (both C1 and C2) 20 mV below the lock voltage that the vco bench measures for the
  preset band at that corner. The deck's v_mid start stands for exactly that.
- Start fb 0.5 ns behind ref with a 0.7 µs run. The lock error over the last 20 cycles is then at
  most 1.2 ps over K_vco ±20 %, far inside the 50 ps limit.
- If the run must be shorter, start fb 0.2 ns behind ref and stop at 0.4 µs. The lock error is then
  at most 7.5 ps over K_vco ±20 %, the vtune spike falls from 0.19 V to 0.08 V, and the transistor
  run needs 43 % fewer steps. A 0.5 ns lag with a 0.4 µs run still passes at 34 ps, but with
  little margin at low K_vco.

Measure the lock error where the deck does. Take the rising edges of ref and fb at the PFD inputs
at VDD/2, pair each ref edge with the nearest fb edge, and use the last 20 pairs. Read the first
correction on vtune half a reference period after the first ref edge.

## Pitfalls

A brace expression pasted into a B-source is not wrapped in parentheses, so `time - {a + b}`
became `time - a + b` and fb started 0.5 ns ahead of ref instead of behind it. The deck first
showed vtune falling to 0.43 V. Every brace in a B-source expression is now in its own
parentheses.
