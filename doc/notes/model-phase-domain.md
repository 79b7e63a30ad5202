# Phase-domain loop model

The loop model is `model/kahti/phasemodel.py`. `LoopModel` takes a `LoopParams` and gives the
open-loop gain, the margin and crossover, the closed-loop bandwidth, the noise transfers and a
settling run with a sampled detector. `benches/pll.py` fills the parameters from block simulations
at the corner it runs in, and runs the model as the `model` bench and against the transistor loop
as the `loop` bench.

## Equations

The pump drives the filter node `in`, which carries the drawn C2 with the pump's own output
capacitance and wire, R in series with C1, the equaliser's sense branch (R_s in series with C_s)
and R3 into the varactor capacitance C3 on vtune:

    Y_in(s) = s·C2 + 1/(R + 1/sC1) + 1/(R_s + 1/sC_s) + 1/(R3 + 1/sC3)
    Z(s)    = 1 / (Y_in(s) · (1 + s·R3·C3))                       vtune per pump current
    K(s)    = K_fast + (K_vco − K_fast) / (1 + s·τ_vco)             oscillator gain, Hz/V
    G(s)    = (I_cp/2π) · Z(s) · (2π·K(s)/s) / N                    continuous open loop

`LoopModel.continuous()` builds G(s) as a `control` transfer function. The detector samples the
lag at each reference edge, and the pump's charge reaches the filter a latency τ later, which is
the divider's delay plus the time from the ref edge to the charge that a change of lag adds. From
charge to fb lag the plant is P(s) = Z(s)·K(s)/(f_out·s), with state-space form (A, B, C). A charge
q[k] at τ = m·T + τ' after edge k gives exactly

    x[k+1] = e^{A·T}·x[k] + e^{A·(T − τ')}·B·q[k − m]
    L(z)   = I_cp · C·(zI − e^{A·T})^{−1}·e^{A·(T − τ')}·B · z^{−m}

`LoopModel.sampled()` returns L(z) as a discrete `control` system with dt = T_ref. The margin and
crossover come from `control.stability_margins`, taken in the w-plane (z = (1 + sT/2)/(1 − sT/2)),
because the polynomial roots of L(z) lose accuracy near its double pole at z = 1. The margin is
unwrapped from low frequency, and a loop gain with no unity crossing, or more than one, below
f_ref/2 fails. The sampled margin is the one the bench judges. The bench also logs the margin of
G(s)·e^{−sτ} without sampling, for review. The approximation exp(−sT/2) that the model used before
read the margin 2.9° low on the loop of the first re-centring (R 8.9 kΩ, 151 µA), and left out the latency, which costs 360°·f_c·τ
(about 2.0° at typ).

The bandwidth is the crossover of the sampled loop, as the specification defines it, and the bench
also prints the closed-loop −3 dB frequency of L/(1 + L) for review.

K(s) holds a part of the oscillator's gain that follows vtune only after τ_vco. The core's
varactor wells are AC-coupled to the tank and biased from rppd taps, and a vtune step moves their
mean voltage, which then settles back through the taps. About two thirds of a step in frequency
comes at once and the rest within 8 to 10 ns on the extracted core. Near 4 MHz this lags the loop
by about 4°, and a model without it reads the margin high by that much.

The noise transfers give the continuous output phase of the sampled loop: `input_to_output` is
N·G/(1 + L), `vco_to_output` is 1 − G/(1 + L), and `pump_to_output` and `resistors()` carry the
same factor. Without sampling they reduce to N·G/(1 + G) and 1/(1 + G). A sampled path whose
‖A‖·T_ref exceeds 10⁴ is refused, because e^{A·T} then loses accuracy.

`settle()` steps the filter, the oscillator's slow part and the fb lag from edge to edge with
exact matrix exponentials. The pump runs UP from τ after the ref edge for as long as fb lags (DN
when fb leads), then both sources for the reset pulse, with DN at its own current, so a mismatch
leaves the static offset reset·(I_dn − I_up)/I_up. The benches give it the detector's measured
offset instead, which also holds the pump's charge injection.

## Parameters from the blocks

| parameter | how the bench measures it |
|---|---|
| R, C1, C2 drawn, R3, R_s, C_s | each device line is copied from the corner's netlist and simulated alone (AC at 1 MHz, DC at v_mid) |
| pump capacitance | AC into the pump's output with both switches off, less the sense branch |
| wires | `xcw_cp_out` and `xcw_vtune` of `ip/pll.sp` |
| I_cp | DC sweep of the output with UP on, and with DN on, each pump from its own bias block; their mean at each lock point |
| detector gain, offset and latency | PFD, pump and filter near the lock point, fb placed −40 to +60 ps behind ref in 20 ps steps from 50 Ω sources with 50 ps edges. The lag with no net charge is the offset the loop settles to. The slope of charge against lag over the placements within 30 ps of it, on both sides, is the gain that scales I_cp in the model. The slope of the charge's first moment about its ref edge against the charge is the time at which a change of lag reaches the filter |
| band frequencies | the core with its bias, coil, first divider and buffer loads, vtune through the filter at v_mid, the bands stepped in Gray order and each measured over the last 3 ns of 16 ns |
| f(vtune), K_vco, C3 | the same core in each band that can hold lock, vtune stepped over seven levels of the window (22 ns each); every level's frequency, mean vtune and varactor charge is fitted with one shared time constant, which gives the settled values, the share of a step that comes at once and τ_vco |
| lock range | as the vco bench defines it: bands within S/2 plus one count of 6.4 GHz at v_mid, each over its mid frequency ± that residual |
| divider delay, reset pulse | the whole `pll` deck for 20 ns with the pump disabled; the divider delay adds to the latency |
| hold time constant | the filter with hold asserted, C1's node from the window's low end |

The charge into the varactors is integrated from cycle to cycle of the oscillator, so the
second-harmonic current on vtune (several mA peak) cancels. A steady leakage of about 0.1 µA into
the varactor gates is fitted and left out of C3.

## Figures of the model bench

| figure | meaning |
|---|---|
| `pm_deg` | worst margin of the sampled loop over every lock point of every band that can hold lock (row) |
| `pm_unsampled_deg` | the same without sampling, latency kept, for review |
| `latency_ps`, `pump_latency_ps` | the latency in the model, and its part from the ref edge to the pump's charge |
| `bw_mhz` | the crossover farthest from 4 MHz over the same points (row) |
| `pm_kvco_min_deg`, `pm_kvco_max_deg`, `bw_kvco_min_mhz`, `bw_kvco_max_mhz` | margin and crossover at the lowest and highest K_vco |
| `closed_loop_bw_mhz` | −3 dB of the closed loop at the farthest crossover, with its range beside it |
| `jitter_ps` | integrated 10 kHz to 100 MHz from the noise sources of `kahti.noisebench` through this model (estimated, row at typ) |
| `cold_lock_us` | the later lock of four cold starts of the RTL on `kahti.plant`, one for each pairing of the ÷4 and ÷2 power-up phases (row) |

## Agreement with the transistors

The `loop` bench starts the model from the phase error at the first edge after the pump is
enabled and from the oscillator's frequency error just before it, both measured in the transistor
run, and prints the largest gap between the two fb − ref sequences as a share of that first error
(`model_error_pct`, at most 20 %). The model's settling run takes each pairing's charge from the
detector's placements (`model-detector-charge.md`). `step_compare.txt` in its run folder holds both
sequences.

| loop bench | first error | model_error_pct | largest gap |
|---|---|---|---|
| typ | 510 ps | 7.24 % | 37.0 ps |
| slow | 515 ps | 11.85 % | 61.0 ps |
| fast | 195 ps | 10.62 % | 20.7 ps |

With the reference placed within the settling run and the preset that ends closest to lock, the
clean-clone CI run gave:

| loop bench | first error | model_error_pct | largest gap | lock error |
|---|---|---|---|---|
| typ | 517 ps | 6.97 % | 36.0 ps | 13.64 ps |
| slow | 514 ps | 11.40 % | 58.7 ps | 4.28 ps |
| fast | 521 ps | 4.74 % | 24.7 ps | 25.12 ps |

These are `signoff sim signoff/kahti.toml loop` runs at each corner on the extracted core. At fast
the settling run's fb fell 316 ps from where the preview run had put it, so the step there was
195 ps instead of 0.5 ns. That shift was not traced. The reference is now placed within the settling run itself
(`ci-cpu-budget.md`), and every corner starts from 513 to 515 ps.
