# Loop frequency step from the window's bottom end

## The bench

The `freqstep` bench (`benches/freqstep.py`, configured in `steps/kahti_steps.toml`) starts the
whole transistor loop far from lock and compares it with two models. It measures the blocks as the
loop bench does: the filter elements, the pump's DC curves, the band staircase and the tuning
curve of the band that the search keeps, at seven levels over the whole window, and the detector at
the lock point. vtune is then preset to the window's bottom end (0.3 V), which must leave the VCO at
least 1 % below 6.4 GHz. The reference is placed 0.5 ns after fb, and the loop, with the extracted
core, runs for 200 reference cycles (1.0 µs) after cp_en rises.

While the loop settles, a second core runs the pump alone. Its output is ramped from the preset to
the lock point in 50 ns with both sources on the output, which gives the equaliser's response. The
output is then held at the preset, halfway and at the lock point, and fb is placed from −1.2 to
+2.0 ns behind ref through the PFD, which gives the charge that each pairing delivers.

Both models start from the lag and the frequency error measured just before the pump is enabled.
The linear model is `LoopModel.settle`, set up as in the loop bench. The large-signal model is
`StepModel` in `model/kahti/stepmodel.py`. It is event driven. A tri-state detector opens UP at
each ref edge and DN at each fb edge and clears both a reset pulse after the later one, and the pump
follows the detector a latency later (the divider's delay and the detector's charge delay, 1.7 ns at
slow). Between events the filter and the VCO are integrated with `solve_ivp`. The pump's currents
follow its DC curves against the pump node, the varactor capacitance follows the measured charge,
and the VCO follows the measured tuning curve with the core's slow share. Two measured parts of the
pump are added. The up current moves with the equaliser's fitted response to the sense node's
slope, and each pairing ends with the charge that the held-output table gives beyond the DC curves
for its lag. The table then carries the detector's offset and its gain near lock, so the model runs
without either. `curves_*` figures are the same model on the DC curves alone, scaled to the
detector's gain as the linear model is.

## Running it

`make freqstep` runs the bench at slow and prints the figures. It takes about an hour on two
cores and writes `build/freqstep/spec/freqstep/slow/`, which holds the edge table
(`freqstep_edges.txt`), the wobble on each recorded node (`freqstep_nodes.txt`) and a record of the
measured blocks (`freqstep_record.json`). To rerun the models on a saved run without simulating,
use `PYTHONPATH=model python3 benches/freqstep.py --replay FOLDER`.

The bench fails when a simulation fails, a reference edge has no fb edge within half a period, the
start is not 1 % below 6.4 GHz, the equaliser's mismatch is not a second-order response within 10 %,
or the transistors or a model do not come within 50 ps by the end of the run.

## Results

Both runs are at slow (ss, 1.14 V, 125 °C, wcs passives) on the extracted core. They differ in the
filter, which was being re-centred, and in the PFD's up-side trim. Run 2 is one pass of the bench as
it stands. Run 1 was simulated before the pump tables were part of the bench, so its equaliser and
pulse tables come from the same decks run afterwards on its netlists (the pulse table at 15 lags
from −1.2 to +1.9 ns), and its figures are a replay with the present models.

| figure | meaning | run 1 | run 2 |
|---|---|---|---|
| | drawn R, C1, C2 (`ip/lpf.sp`) | 5.6 kΩ, 40 pF, 1.0 pF | 4.0 kΩ, 50 pF, 1.0 pF |
| | PFD up-side trim (`ip/pfd.sp`) | 2.3 kΩ | 0.6 kΩ |
| `r_kohm`, `c1_pf`, `c2_pf` | the same at slow | 6.29, 43.9, 1.09 | 4.48, 55.0, 1.09 |
| `icp_up_ua`, `icp_dn_ua` | pump DC current at the lock point (5 units) | 211.2, 212.1 | 211.2, 212.1 |
| `step_mhz` | VCO from 6.4 GHz before cp_en, at 0.30 V | −148.7 | −148.7 |
| `start_lag_ps` | first pairing | −383.5 | −383.3 |
| `peak_lag_ps` | transistors | 1342 | 1577 |
| `model_peak_lag_ps` | large-signal model | 1389 | 1620 |
| `curves_peak_lag_ps` | the same on the DC curves alone | 959 | 969 |
| `linear_peak_lag_ps` | linear model | 800 | 789 |
| `model_error_pct` | largest gap to the transistors, share of the peak | 14.2 | 13.7 |
| `curves_error_pct` | | 37.3 | 48.6 |
| `linear_error_pct` | | 52.3 | 60.7 |
| `settle_50ps_us` | transistors within 50 ps from then on | 0.854 | 0.654 |
| `model_settle_50ps_us` | | 0.854 | 0.694 |
| `linear_settle_50ps_us` | | 0.864 | 0.689 |
| `wobble_ns`, `wobble_mhz` | transistors' frequency less the linear model's, after the peak | 192, 61.6 | 162, 26.2 |
| `wobble_decay_ns` | | 250 | 142 |
| `model_wobble_ns`, `model_wobble_mhz` | the same on the large-signal model | 168, 57.2 | none found |
| `pump_node_high_v` | highest pump node, transistors | 0.775 | 0.742 |
| `settle_cpu_min`, `cpu_min` | settling run, whole bench | 39.1, 47.1 without the pump tables | 38.9, 61.5 |

The wobble's amplitude is that of a damped sine at the lag's peak. In run 2 it has fallen to about
2 MHz 0.5 µs after cp_en. The model's gap to the linear model in run 2 is a slow hump whose best fit
rests on the 400 ns end of the period grid, so no wobble is reported for it.

## Model against transistors

The linear model and the large-signal model on the DC curves both peak near 0.8 to 1.0 ns, while
the transistors reach 1.3 to 1.6 ns. The transistors' VCO follows its tuning curve within about
10 MHz over the whole step, so the gap is in the charge that reaches the filter. That charge was
reconstructed from the filter's nodes in the loop run (C2 times the pump node's change plus the
currents through R, R3 and the sense branch over each period). Over the first 100 ns it is 125 to
165 µA per ps of lag in run 2, against 207 to 211 µA of DC current. The held-output table shows
the same. At 0.30 V a 600 ps pairing delivers 80.5 fC, where the DC current gives 124 fC, and at
0.59 V it delivers 118 fC.

Long UP pulses lose charge because DN, steered to the dump node while UP is on the output, pulls
the dump node down faster than its buffer (25 µA tails) can hold it. In run 1 the dump node fell to
0.16 V with the pump node at 0.5 V. When DN then joins the output, its switch node shares charge
with the pump node, and after a 790 ps pulse of run 1 the pump's current fell to about −270 µA for
0.1 ns. The loss grows with the pulse width and is larger at low output voltage. The held-output
table carries it, and with the equaliser's response it takes the model's gap from 37 to 14 % in
run 1 and from 49 to 14 % in run 2.

The up source's compliance was not the cause. The pump node stayed below 0.78 V, against 0.84 V of
compliance, and a 3 ns step of the held output from 0.45 to 0.60 V moved UP less DN by 1.5 µA
(the pump-alone deck below).

## The wobble

Two short runs of the bench's decks, outside the bench, and the nodes of both loop runs traced the
wobble to the pump's equaliser.

| run | what was run | what it showed |
|---|---|---|
| pump alone | bias and pump at slow, both sources on the output, output ramped from 0.30 to 0.59 V in 20 ns, 1.5 µs | UP less DN swings +38, −13, +8 and −5 µA, with extremes about 87 ns apart (172 ns period), and rep less outf rings with it. `i_cp` moves by 0.4 mV. |
| oscillator alone | the loop bench's oscillator deck at slow, band 3, vtune stepped from 0.57 to 0.60 V and held 350 ns | The frequency rises 16 MHz within 10 ns and 3 MHz more over about 50 ns, with no ring. The bias mirror gate and `i_vco` stay flat. |
| loop nodes | every recorded node of runs 1 and 2, per-period means fitted with the frequency's damped sine | The replica node (167 and 125 mV), outf, vp and the zero network carry it. The core's wells carry 7 to 19 mV, as they follow vtune (47 and 109 mV). The tail gate filter and the bias lines carry under 0.2 mV. |
| loop charge | the reconstructed charge per ps of lag of run 1 | It swings between 105 and 257 µA in step with vp, which swings from 0.38 to 0.49 V. |

The equaliser is the loop from vp through the replica's up source onto the 2 pF replica node and
back through the equaliser pairs, with the 2 kΩ and 4 pF zero network on vp. When the sense node
moves, this loop rings with a 164 ns period and 0.17 damping (second-order fit to the pump-alone
ramp, 2.3 % rms misfit). The up source runs at low overdrive, so the 70 to 110 mV swing of vp moves
the up current by tens of percent, and the loop sees that as a charge error with the equaliser's
period. The cause is modelled as the fitted response. The model then rings at 168 ns in run 1,
against 192 ns on transistors. Run 2, with the lower R and the smaller PFD trim, has a smaller and
shorter wobble. Which of the two changes damped it was not separated.

## What is not modelled

- The equaliser is a linear fit to one ramp of the held pump. On transistors the wobble in run 1
  lasts longer (250 ns decay against 129 ns in the model).
- The pulse table is measured with the output held and each lag repeated. How far the dump node has
  recovered from earlier pulses, and the pump node's rise within a pulse, are only in that steady
  state.
- The oscillator's slow share is one time constant (8 ns from the staircase). The oscillator-alone
  run also shows a further 15 % of a step in about 50 ns.
- Only the bottom end of the window and the slow corner were run. The top end, a DN step, was not
  run.
