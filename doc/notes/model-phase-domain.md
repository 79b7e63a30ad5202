# Phase-domain loop model

The loop model is `model/kahti/phasemodel.py`. `LoopModel` takes a `LoopParams` and gives the
open-loop gain, the margin and crossover, the closed-loop bandwidth, the noise transfers and a
settling run with a sampled detector. `benches/pll.py` fills the parameters from block simulations
at the corner it runs in, and runs the model as the `model` bench and against the transistor loop
as the `loop` bench.

## Equations

The pump drives the filter node `in`, which carries the pump's own output capacitance and wire
(C2), R in series with C1, the equaliser's sense branch (R_s in series with C_s) and R3 into the
varactor capacitance C3 on vtune:

    Y_in(s) = s·C2 + 1/(R + 1/sC1) + 1/(R_s + 1/sC_s) + 1/(R3 + 1/sC3)
    Z(s)    = 1 / (Y_in(s) · (1 + s·R3·C3))                       vtune per pump current
    K(s)    = K_fast + (K_vco − K_fast) / (1 + s·τ_vco)             oscillator gain, Hz/V
    G(s)    = (I_cp/2π) · Z(s) · (2π·K(s)/s) / N · exp(−s·T_ref/2)

The margin is 180° plus the unwrapped phase of G at its crossover. The bandwidth is the open-loop
crossover, as the specification defines it, and the bench also prints the closed-loop −3 dB
frequency of G/(1 + G) for review.

K(s) holds a part of the oscillator's gain that follows vtune only after τ_vco. The core's
varactor wells are AC-coupled to the tank and biased from rppd taps, and a vtune step moves their
mean voltage, which then settles back through the taps. About 77 % of a step in frequency comes at
once and the rest within 12 to 20 ns. Near 4 MHz this lags the loop by about 4°, and a model
without it reads the margin high by that much.

The noise transfers follow from G: `input_to_output` is N·G/(1 + G), `vco_to_output` is
1/(1 + G), `pump_to_output` is Z·2πK/s/(1 + G), and `resistors()` gives, for R, R3 and R_s, the
transfer from a series noise voltage in that resistor to output phase.

`settle()` steps the filter, the oscillator's slow part and the fb lag from edge to edge with
exact matrix exponentials. The pump runs UP from the ref edge to the fb edge (DN when fb leads),
then both sources for the reset pulse, with DN at its own current, so a mismatch leaves the static
offset reset·(I_dn − I_up)/I_up. The benches give it the detector's measured offset instead, which
also holds the pump's charge injection.

## Parameters from the blocks

| parameter | how the bench measures it |
|---|---|
| R, C1, C2 drawn, R3, R_s, C_s | each device line is copied from the corner's netlist and simulated alone (AC at 1 MHz, DC at v_mid) |
| pump capacitance | AC into the pump's output with both switches off, less the sense branch |
| wires | `xcw_cp_out` and `xcw_vtune` of `ip/pll.sp` |
| I_cp | DC sweep of the output with UP on, and with DN on, each pump from its own bias block; their mean at each lock point |
| detector gain and offset | PFD, pump and filter near the lock point, fb placed 0 and 60 ps behind ref from 50 Ω sources with 50 ps edges; the net charge a period against the lag at the PFD pins gives the charge per second of lag (the gain that scales I_cp in the model) and the lag with no net charge (the offset the loop settles to) |
| band frequencies | the core with its bias, coil, first divider and buffer loads, vtune through the filter at v_mid, the bands stepped in Gray order and each measured over the last 3 ns of 16 ns |
| f(vtune), K_vco, C3 | the same core in each band that can hold lock, vtune stepped over seven levels of the window (22 ns each); every level's frequency, mean vtune and varactor charge is fitted with one shared time constant, which gives the settled values, the share of a step that comes at once and τ_vco |
| lock range | as the vco bench defines it: bands within S/2 plus one count of 6.4 GHz at v_mid, each over its mid frequency ± that residual |
| delays, reset pulse | the whole `pll` deck for 20 ns with the pump disabled |
| hold time constant | the filter with hold asserted, C1's node from the window's low end |

The charge into the varactors is integrated from cycle to cycle of the oscillator, so the
second-harmonic current on vtune (several mA peak) cancels. A steady leakage of about 0.1 µA into
the varactor gates is fitted and left out of C3.

## Figures of the model bench

| figure | meaning |
|---|---|
| `pm_deg` | worst margin over every lock point of every band that can hold lock (row) |
| `bw_mhz` | the crossover farthest from 4 MHz over the same points (row) |
| `pm_kvco_min_deg`, `pm_kvco_max_deg`, `bw_kvco_min_mhz`, `bw_kvco_max_mhz` | margin and crossover at the lowest and highest K_vco |
| `closed_loop_bw_mhz` | −3 dB of the closed loop at the farthest crossover, with its range beside it |
| `jitter_ps` | integrated 10 kHz to 100 MHz from the noise sources of `kahti.noisebench` through this model (estimated, row at typ) |
| `cold_lock_us` | the later lock of four cold starts of the RTL on `kahti.plant`, one for each pairing of the ÷4 and ÷2 power-up phases (row) |

## Agreement with the transistors

The `loop` bench starts the model from the phase error at the first edge after the pump is
enabled and from the oscillator's frequency error just before it, both measured in the transistor
run, and prints the largest gap between the two fb − ref sequences as a share of the 0.5 ns step
(`model_error_pct`, at most 20 %). `step_compare.txt` in its run folder holds both sequences.

| loop bench | model_error_pct | largest gap | where |
|---|---|---|---|
| typ | 10.4 % | 51.8 ps | the undershoot, after the start-up drift of the oscillator |
| slow | 18.6 % | 93.1 ps | the undershoot, after 24 MHz of start-up drift |
| fast | 8.0 % | 40.2 ps | the undershoot |

The transistor oscillator drifts up after start-up (see `loop-settling-run.md`), which the model
does not hold, so most of each gap is in the undershoot that follows the drift. Without the
detector's measured gain and offset, and with the oscillator staircase in rising order, the
first runs of the bench gave 11.5 %, 23.6 % and 5.9 %.
