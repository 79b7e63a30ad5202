# CI over its CPU budget

## What failed

The clean-clone CI run of the loop re-centred on the drawn C2 (`.ci/run` with an empty HOME) took
53.2 minutes of wall time and 239.1 CPU-minutes (user and system time of the whole run), against
an aim of 30 minutes and a budget of 200 CPU-minutes. Both configurations ended as they should
(kahti SIGNOFF OPEN with only pending rows open, kahti_vco SIGNOFF PASS).

## Cause

Read from the run folders of that CI run (`build/signoff/kahti/spec/*/*/command.log`, seconds of
ngspice CPU at typ):

| run | CPU | where |
|---|---|---|
| loop bench, settling run (0.38 µs of the whole deck) | 932 s | every corner |
| loop bench, preset run (88 ns of the same deck, pump off) | 248 s | every corner |
| detector deck (eight placements, four periods each, 2 ps steps) | 214 s | loop and model benches, every corner, and the margin fault |
| pn bench, reference and kicked runs with the steady-current check | 390 + 390 s | typ and slow |
| pn bench, kicks in opposition | 188 s | typ and slow |
| model bench, the jitter's oscillator measurement (reference and kicked) | 241 + 233 s | typ, and again under the margin fault |

The margin fault (`zero_resistor_short.patch`) reruns the whole model bench at every corner,
because the phase margin row reads `model.pm_deg`, and at typ that includes the jitter estimate.

## Fix

Three changes, each checked against the run before it:

1. The detector deck's largest step is 5 ps (`DETECTOR_STEP` in `benches/pll.py`). At the loop
   bench's lock points it moved the charge a period by at most 0.04 fC, the gain by 0.1 % and the
   latency by 1 ps at typ, slow and fast, and took 81 s of CPU against 214 s at typ (decks run
   alone, three at a time). 10 ps moved the gain by 0.3 % and 25 ps by 4 %; three periods a
   placement in place of four moved it by 3 %. Both were left.
2. The pn bench runs its two checks of c0 (a steady current after the kicks, and kicks into outp
   and outn in opposition) only under `make pn-checks`. They gate no row. The figures they gave on
   the present core are those of the CI run above (typ: `c0_dc` 0.0704, `c0_differential` 0.0016,
   `c0_common` 0.152). At 100 steps a cycle in place of 200 the typ run's c0 moved from 0.077 to
   0.091 and its phase noise at 1 MHz by 0.7 dB, and with 12 kicks in place of 24 its phase noise
   moved by 0.5 dB; both were left.
3. The loop bench's preset run and settling run are one run (`Bench.aligned_settle`). The run
   stops at 70 and 80 ns to read fb's last edge and period and the phase of the PFD's reference
   edge, stops again once the reference source has been low for 50 ps, moves the source's delay
   there so that the PFD's next reference edge comes 0.5 ns before an fb edge, and enables the
   pump 1.5 ns after that edge. The source is low on both sides of the move, so the reference has
   one long phase and no step. The lead-in's frequency, divider delay and reset pulse are read
   over 64 to 80 ns, with the pump off. Before this, at fast, the settling run's fb fell 316 ps
   from where the separate preset run had put it, so the step there was 195 ps in place of 0.5 ns.
   A first version placed the source's edge, not the PFD's: the reference is inverted on its way
   in, so fb led by 2.1 ns at slow and the bench stopped. A 12 ns run at slow after the repair put
   the PFD's edge 499 ps ahead of fb.

## Result

The clean-clone CI run of these changes (`.ci/run` with an empty HOME) took 46.7 minutes of wall
time and 199.9 CPU-minutes (198.7 user, 1.2 system), and ended as before (kahti SIGNOFF OPEN on
pending rows alone, kahti_vco SIGNOFF PASS). Its spec check took 1580 s against 1829 s, and its
faults 996 s against 1116 s. The loop bench's ngspice runs took 1271, 1167 and 1252 s at typ,
slow and fast (the one settling run 1065, 966 and 1044 s of them), the model bench's 312, 400 and
405 s without the jitter's 515 s at typ, and the pn bench's 503 and 502 s at typ and slow.

The budget is met by 0.1 CPU-minute, which is within the spread between runs on this machine.
The next clean-clone run, which added the logic's OpenROAD flow bench (249 s wall, 355 s of CPU)
and the repaired logic, took 45.1 minutes and 198.1 CPU-minutes (196.7 user, 1.4 system), with the
same loop and model figures.
The lost-reference bench, which is not built yet, will need room of its own.

## Not done

The jitter estimate has no bench of its own. The locked row `jitter_rms` reads `model.jitter_ps`,
so the estimate has to be printed by the model bench, and the margin fault, which reruns the model
bench, runs it again at typ.

## The lost-reference bench

The `lostref` bench adds the whole loop deck at every corner, about 57 k steps of the deck after
the band and tune staircases (1105 s of ngspice CPU at typ on a machine running six other
simulations, against 139 s for the band staircase that took 61 s in the CI run above). Two
changes were made to leave it room, each checked against the run before it:

1. The drawn core's configuration (`signoff/kahti_vco.toml`) runs the vco deck at the window's
   ends and middle alone (`benches/vco_edges.py`), which are the points its three rows read. Each
   point is a run of its own from the operating point, so they are the same three of the seven
   that `signoff/kahti.toml` runs: at typ both gave fmin 5.9853 GHz, fmax 6.8193 GHz and overlap
   251.06 %, in 161 s of CPU against 343 s. The bank bit-order fault moved with it and is judged
   by that configuration's `drawn_band_overlap` row.
2. The model bench's jitter runs the oscillator's kicks at 100 steps a cycle in place of the pn
   bench's 200 (`OSCILLATOR_STEPS_PER_CYCLE` in `model/kahti/noisebench.py`). At typ the jitter
   estimate moved from 0.2915 to 0.2926 ps and the VCO's share from 62 to 66 fs, and the
   oscillator measurement took 406 s of CPU against 856 s (model bench, typ, extracted core,
   both runs on the same loaded machine). The margin fault reruns that part too.

The `lostref` bench also stops 20 ns after the flag, not 30 ns.

## Result with the lost-reference bench

The clean-clone CI run of commit 4d17615 (`.ci/run` with an empty HOME) ended kahti SIGNOFF PASS
and kahti_vco SIGNOFF PASS, in 90.5 minutes of wall time and 432.4 CPU-minutes (430.1 user, 2.3
system). The budget of 200 CPU-minutes was not met. Three other ngspice runs shared the machine
for most of the run, and every simulation took about twice its CPU time of the run above: the
loop bench's ngspice runs took 2523, 2447 and 2640 s at typ, slow and fast against 1271, 1167 and
1252 s, the pn bench's 939 and 964 s against 503 and 502 s, and the lostref bench's 1223 s at typ
and 1135 s at slow. Its spec check took 3754 s and its faults 1300 s. The bench figures equal those
of the runs made alone. A run on an idle machine was not made, so what the budget leaves is not
known. Scaled by the loop bench's ratio, the lostref bench alone costs about 30 CPU-minutes over
its three corners, against about 12 saved by the two changes above.

## Solver and runs at a time

Two changes were made next, both checked on this machine with cuts of the loop's decks run by
hand.

1. Every transient of the command benches uses KLU in place of Sparse (`spice.uses_klu`). An 8 ns
   cut of the loop bench's settling deck with the pump on took 42.8 s of CPU with KLU against
   55.2 s with Sparse, the two run side by side, in the same 8859 iterations. A 6 ns cut of the
   model bench's `delays` deck (pump off) took 24.3 s against 27.0 s, and a 15 ns cut of the band
   staircase 11.6 s against 12.5 s. Decks with `.noise` keep Sparse, which KLU breaks. The loop,
   model, lostref, pn and pump benches printed the same figures with KLU at typ (`signoff sim`)
   and at every corner (a `signoff run --release` of the same commit), to the digits printed,
   except for the spur at slow (-67.10 against -67.11 dBc) and the loop bench's CPU cost per step.
   The clean-clone CI run of commit afbfc25 also moved the bias bench's settling error at typ from
   0.00033 to 0.00034 %, and left every other figure of the datasheet's table as it was.
2. CI runs six simulations at a time (`signoff run -j 6`, `SIGNOFF_CORES` in the Makefile). The
   `delays` cut took 27.0 s of CPU alone, 29.6 to 31.1 s with four copies at once and 31.3 to 40.9 s (35.8 s on
   average) with eight. signoff starts the runs in the
   order of the rows that read them, the specification's rows first, so the loop and lostref
   benches start after the vco, pn, pump and model runs. Four at a time made the spec check of
   `signoff/kahti.toml` alone take 82 minutes and the whole run 104 minutes (a `signoff run
   --release` of commit ae18e0b with one other simulation beside it), which leaves too little of
   CI's 120 minutes.

The host's own load moves a run's CPU time more than either change. The `delays` cut took 27.0 s
alone at first, 31.5 s alone 45 minutes later with one other simulation on the machine, and 43.4 s
alone two and a half hours later on a machine with nothing else running, when six copies at once
took 34.0 to 44.2 s each. No setting of the project controls this, so a CI run's CPU-minutes are
stated with the time the `delays` cut took alone just before it.

## Result with KLU and six at a time

The clean-clone CI run of commit afbfc25 (`.ci/run` with an empty HOME, nothing else running)
ended kahti SIGNOFF PASS and kahti_vco SIGNOFF PASS in 84.8 minutes of wall time and 401.3
CPU-minutes (398.9 user, 2.4 system). The budget of 200 CPU-minutes was not met. The `delays` cut
took 43.4 s alone just before the run and 34.6 s just after it, against 27.0 s when KLU was
measured, and the loop bench's settling runs took 1.9 to 2.2 times the CPU time of the run of
commit 5d66fc0 for the same number of points. Scaled by the cut's 27.0 s, the run comes
to about 270 CPU-minutes, so the budget would still be missed on a quiet host. The next savings
must cut work, not contention: the lostref bench repeats the loop bench's band and tune
staircases (about 20 % of its CPU time), and the margin fault reruns the whole model bench with
its jitter estimate.

## Where the budget stands

The cost of the afbfc25 run by bench, read from its run folders (`build/signoff/*/spec/*/*`: the
benches' own CPU lines where they print one, otherwise the time from a run's first file to its
last, which is its CPU time for a run of one process):

| bench | corners | CPU | share |
|---|---|---|---|
| loop (the settling run alone 1910 s at typ) | 3 | 6800 s | 28 % |
| model, with the jitter estimate at typ | 3 | 2730 s | 11 % |
| model again under the margin fault | 3 | 2700 s | 11 % |
| lostref (its band and tune staircases 231 s at typ) | 3 | 3450 s | 14 % |
| pn | 2 | 1740 s | 7 % |
| vco and vco_drift | 3 each | 2240 s | 9 % |
| pump, with its ten mismatch samples | 3 + 10 | 2040 s | 8 % |
| the rest: flow, logic, bias, div, the drawn core's configuration, the Python tests | | about 2400 s | 10 % |

The host ran the run's simulations at about half the speed of the 5d66fc0 run, so the same work
would be near 210 to 250 CPU-minutes on the host as it was then. Three attempts are recorded above:
the detector's step, the pn checks outside CI and the one settling run (239.1 to 199.9
CPU-minutes before the lostref bench); the vco edges and the jitter's oscillator at 100 steps a
cycle (432.4 with the lostref bench, on a loaded host); KLU and six simulations at a time (401.3).

What is left to cut weakens a check that a row rests on, and none of it was done:

- The loop's settling run is 80 ns of lead-in and 0.3 µs of settling at 3.125 ps steps. Its
  phase error crosses zero only after 35 to 40 reference cycles from the 0.5 ns preset (the
  run's `step_compare.txt` at each corner), so a shorter run moves the last 20 cycles, which the
  lock rows read, into the settling. At 6.25 ps steps the oscillator runs 24 MHz slow against
  3.125 ps (a 6 ns cut of the delays deck), and at 4.17 ps 6 MHz slow.
- The specification lets a behavioural settling run and ten transistor cycles in lock stand in for
  the transistor settling run where that run takes over 30 minutes a corner. The loop bench's
  settling run took 31.8 CPU-minutes at typ in the afbfc25 run, but the model agreement row
  compares the model with the transistors on a phase step, which the ten cycles in lock do not
  give.
- Two kit flops that load the logic clocks in the loop decks cost about 5 % of a step (a 2 ns cut
  of the delays deck with the flops against the flow's clock-tree root buffers).

The budget therefore stays open in `signoff/pending` with these records.

## Result with the detector and pump rework

The clean-clone CI run of commit b473cf1 (`.ci/run` with an empty HOME) ended kahti SIGNOFF OPEN,
with only the items of `signoff/pending` open, and kahti_vco SIGNOFF PASS, in 104.3 minutes of
wall time and 480.0 CPU-minutes (477.1 user, 2.9 system). Its spec check took 4303 s against
3296 s, and its faults 1419 s. The pump bench gained its slope, equaliser and pairing decks, and
the model bench its slope window. Four model runs at the crossing corners shared the machine with
it for about 25 minutes, and the delays cut took 43.3 s just before it with other simulations
running, so the run's CPU time was taken on a loaded machine. The wall time leaves 16 minutes of
CI's 120, and the lostref bench's staircases and the logic clocks' kit flops are the next cuts
that weaken nothing.
