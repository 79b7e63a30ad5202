# ISF DC term c0 of the VCO core

The core in `ip/vco_core.sp` is the complementary cross-coupled pair on the 0.76 nH coil: an NMOS
pair of 56 um at 0.26 um (14 fingers) over a tail mirror of ratio 49 (490 um at 0.5 um), and a
PMOS pair of 122.1 um at 0.15 um (30 fingers) with its sources on VDD. The stretch row `isf_c0`
asks for |c0| <= 0.05 at typ, where c0 is the DC term of the ISF of outp that the `pn` bench
extracts from charge kicks (`pn-isf-extraction.md`). The drawn core gives 0.0768 in the CI run of
commit 4d17615, with 0.0016 for kicks in opposition (`c0_differential`) and 0.152 for equal kicks
into both nodes (`c0_common`). The core's c0 is therefore a common-mode effect, and a symmetric
waveform alone does not remove it.

This note records three changes to the schematic core, each measured with the `pn` bench at typ.
None of them has been drawn. Every figure below is an estimate of the bench (ISF from kicks,
device noise from .noise at bias points) on the schematic core at typ, unless a line says
otherwise.

## Running the attempts

The attempts are simulated on the schematic, because the layout was not redrawn for them. Make an
untracked configuration `build/c0_schematic.toml` from `signoff/kahti.toml` by deleting its two
`[[cell]]` blocks (the merged extraction of `vco_core` and `cap_bank`), so that signoff takes both
cells from `ip/`. Then run

    signoff sim build/c0_schematic.toml pn --corner typ --out build/c0_base

for the core as it stands, and the same command with its own `--out` folder for each attempt.
Prefix the command with `KAHTI_PN_CHECKS=1` to add `c0_dc`, `c0_differential` and `c0_common`.
The checks double the run time, so they were run for the baseline and for attempt 1 alone. A run
took 13 CPU-minutes of ngspice without the checks and 25 to 28 with them. The attempts were made
on commit 31eaf92, one at a time, and none of them is kept in `ip/vco_core.sp`.

| run | folder | change | checks |
|---|---|---|---|
| baseline | `build/c0_base` | none | yes |
| attempt 1 | `build/c0_a1` | weaker PMOS pair, stronger NMOS pair, wider tail | yes |
| attempt 2 | `build/c0_a2` | 2.66 pF MIM from the tail to vss | no |
| attempt 3 | `build/c0_a3` | well resistors and divider at a quarter | no |

## Where c0 comes from

The schematic core gives c0 = 0.0948 at typ, 23 % more than the drawn core. Kicks in opposition
give 0.0026 and equal kicks 0.187, so the schematic has the same split as the drawn core. The
fast step of each kick carries only 0.0153 of it. The rest comes from the slow mode of 21.9 ns
(`pn-slow-mode.md`), and the steady 20 uA into outp gives 0.084, which confirms it.

The bench's own waveforms show why a common-mode current moves the frequency. The reference run's
outp reaches 1203.5 mV, above VDD, around a common mode of 630 mV. The top of the swing is held by
the PMOS device entering its triode region, so it cannot follow the common mode. The steady 20 uA
into outp raised the common mode by 0.45 mV and lowered the differential amplitude by 0.42 mV,
because the bottom of the swing rose by 0.64 mV and the top by only 0.22 mV. The amplitude change
then moves the frequency through the amplitude dependence of the varactors and of the devices'
capacitance, which settles with the well bias of the varactors. The figures come from the last
30 ns of the reference and kicked runs in `build/c0_base`.

## Attempt 1: weaker PMOS pair, stronger NMOS pair

The PMOS pair is cut from 30 to 22 fingers of 4.07 um (89.54 um) and the NMOS pair grows from 14
to 18 fingers of 4 um (72 um). The tail grows from 196 to 252 fingers of 2.5 um (630 um, ratio
63), because the lower common mode leaves the tail less voltage. A weaker PMOS needs a larger
source-gate voltage for the same current, which lowers the tank's common mode and pulls the top
of the swing below VDD. The NMOS gate and junction capacitance added nearly replaces what the PMOS
gives up, so no MIM was added.

The common mode fell from 630 to 592 mV and the top of the swing to 1179.7 mV. The same 20 uA into
outp now moves the amplitude by only 0.10 mV against 0.41 mV of common mode, and c0_common falls
from 0.187 to 0.072. The core is no longer symmetric, though. Kicks in opposition now give
-0.017, and their ISF is 87 % rms off the mirror of the single-node ISF that the noise estimate
assumes (8.4 % on the baseline), so the bench's phase noise figures for this core are less certain
than its c0. c0 is 0.0274, and the steady current gives 0.0254.

The frequency rose by 0.60 %, within the 1 % allowed for the band plan. The flicker corner rose
from 207 to 324 kHz even though c0 fell to less than a third, because the flicker of the narrower
PMOS pair (86 % of the 1/f^3 part) reaches the phase through its own effective c0, not through the
c0 of the tank node.

## Attempt 2: tail filtered at twice the carrier

Two MIM units of 29.8 by 29.8 um (2.66 pF) are placed from the tail to vss. The pairs draw the core
current from the tail in two pulses a cycle, of the order of 2 mA at 12.8 GHz, and 2.66 pF leaves
about 10 mV of ripple. The idea was that a steadier tail would fix the bottom of the swing and take
a common-mode kick's charge with a smaller tail step.

c0 rose to 0.1015. The common mode (630.4 mV) and the top of the swing (1201.5 mV) stayed where they
were, so the conversion at the top of the swing is unchanged, and the slow mode grew to 27.4 ns.
The flicker part fell by 1.4 dB and the corner to 132 kHz, while the white part rose by 0.5 dB.
The frequency rose by 0.25 %.

## Attempt 3: stiffer varactor well bias

The six well resistors go from 21 to 5.2 kOhm (l = 10 um) and the divider from 9.4, 9.4 and 37 to
2.3, 2.3 and 9.4 kOhm, keeping the taps at 5/6 and 2/3 VDD. The divider then draws 84 uA in place
of 21 uA, and each well resistor takes about 1 % of the tank loss by estimate. `pn-slow-mode.md` expected a
stiffer well bias to reduce c0, because the slow mode's time constant is that of the well
resistors, the taps and the coupling capacitors.

c0 stayed at 0.0987, 4 % above the baseline, while the slow mode shortened from 21.9 to 5.7 ns
and the fast step's share fell to 0.0049. The stiffer bias changes how quickly a kick's frequency
pull builds up, not how large it becomes. In the steady state the wells sit at their taps whatever
the resistors are, because no DC current flows in them, so the frequency shift that a steady
common-mode current leaves does not depend on them, and neither does c0. The well path carries
the conversion but does not cause it. The added well loss cost 11 mV of amplitude, and the
frequency moved by 0.21 %.

## Attempt 1 at slow

The weaker PMOS pair and the lower common mode could cost amplitude at slow in band 7, which set
the tail ratio of 49, and the binding phase noise row is judged at slow. The vco and pn benches
were run at slow on the schematic for the baseline and for attempt 1 (`signoff sim
build/c0_schematic.toml vco --corner slow` and the same for `pn`, folders `build/c0_base_vco`,
`build/c0_a1_vco`, `build/c0_base_slow` and `build/c0_a1_slow`, pn without the checks).

| vco bench, schematic, slow | baseline | attempt 1 |
|---|---|---|
| fmin, band 7 (GHz) | 5.992 | 6.037 |
| fmax, band 0 (GHz) | 7.502 | 7.563 |
| smallest amplitude, differential peak (V) | 0.739 | 0.770 |
| K_vco over the lock range (MHz/V) | 539 to 707 | 491 to 704 |
| preset band | 5 | 5 |
| core current (mA) | 2.61 | 2.71 |
| output swing (mVpp) | 491 | 490 |

Every band oscillates, and the smallest amplitude rises by 31 mV with the wider tail. The bands
move up by 0.75 to 0.82 %, so a MIM of 20 to 25 fF from each node to vss would bring them
back if the change were kept.

| pn bench, schematic, slow | baseline | attempt 1 |
|---|---|---|
| c0 | 0.0868 | 0.0295 |
| slow mode (ns) | 27.3 | 27.3 |
| Gamma_rms | 0.327 | 0.313 |
| L(1 MHz) (dBc/Hz) | -110.83 | -110.23 |
| 1/f^3 corner (kHz) | 203 | 605 |
| f (GHz) | 6.7314 | 6.7825 |
| amplitude, differential peak (mV) | 871 | 890 |

c0 falls to about a third, as at typ. The binding row (at most -102 dBc/Hz at slow) keeps about
8 dB on the schematic, but the phase noise at 1 MHz is 0.6 dB worse, and the flicker corner
triples, because the PMOS pair now gives 93 % of the 1/f^3 part (76 % on the baseline).

## Results

| run | c0 | abs_c0 | c0 fast | slow mode (ns) | Gamma_rms | L(1 MHz) (dBc/Hz) | 1/f^3 corner (kHz) | f (GHz) | amplitude (mV) |
|---|---|---|---|---|---|---|---|---|---|
| baseline | 0.0948 | 0.0948 | 0.0153 | 21.9 | 0.372 | -110.67 | 207 | 6.6845 | 1131 |
| 1, weaker PMOS | 0.0274 | 0.0274 | -0.0276 | 21.8 | 0.353 | -111.23 | 324 | 6.7243 | 1145 |
| 2, tail MIM | 0.1015 | 0.1015 | 0.0217 | 27.4 | 0.369 | -110.43 | 132 | 6.7012 | 1132 |
| 3, stiff wells | 0.0987 | 0.0987 | 0.0049 | 5.7 | 0.372 | -110.72 | 196 | 6.6982 | 1121 |

| run | c0_dc | c0_differential | c0_common | common mode (mV) | top of outp (mV) |
|---|---|---|---|---|---|
| baseline | 0.0840 | 0.0026 | 0.187 | 630.2 | 1203.5 |
| 1, weaker PMOS | 0.0254 | -0.0174 | 0.072 | 592.1 | 1179.7 |
| 2, tail MIM | not run | not run | not run | 630.4 | 1201.5 |
| 3, stiff wells | not run | not run | not run | 631.1 | 1199.0 |

The amplitude is the differential peak. The common mode and the top of outp are read from the
reference run between 100 and 130 ns.

## Is the limit in reach

On this core c0 is half the sum of c0_differential and c0_common, and c0_differential is near
zero, so |c0| <= 0.05 needs c0_common below about 0.1. That is half of the schematic's 0.187 and
two thirds of the drawn core's 0.152.

Only attempt 1 got there, because only attempt 1 changed where the common-mode current is
converted. Attempts 2 and 3 left the common mode and the top of the swing where they were, and c0
moved by 7 % and 4 %. Attempt 3 also shows that the slow mode of `pn-slow-mode.md` is the path
along which the conversion settles, not its cause, so a stiffer well bias will not reduce c0.

A rough split of c0_common follows from the two runs with checks. Fitting each as one part
proportional to the amplitude change of the 20 uA test and one proportional to its common-mode
change puts about three quarters of the baseline's c0_common (0.14) in the amplitude and a quarter
(0.04) in the common mode itself, which moves the devices' junction and gate capacitance. After
attempt 1 the two parts are about equal (0.03 and 0.04). The fit assumes that both cores turn
amplitude and common mode into frequency alike, which holds only roughly, so the split is an
estimate.

On the schematic at typ the limit is therefore in reach, with attempt 1 at 0.027. Four things
stand between that and a met row:

- The row is judged on the drawn core, and attempt 1 has not been drawn. The NMOS rows grow by 4
  fingers, the PMOS rows lose 8 and the tail gains 56 fingers, so every device row of the layout
  changes.
- Attempt 1 gives up the matched pairs that `vco-design.md` built the core on. c0_differential
  became -0.017 and the differential ISF no longer mirrors the single-node one, so the bench's
  noise estimate is less certain for this core.
- The flicker corner rose to 324 kHz of the 500 kHz allowed, because the narrower PMOS pair's own
  flicker reaches the phase through its own effective c0.
- c0_common depends on how far the top of the swing stays below VDD, which moves with the corner,
  the band and vtune. c0 was measured in band 3 at vtune = VDD/2 alone, at typ and slow.

A redesign that meets the row with margin would set the common mode by a bias rather than by the
balance of the two pairs, so that the pairs can stay matched while the swing clears both rails. A
low-impedance bias at the coil's centre tap does this without loading the differential mode,
because the centre tap carries no differential signal, but it belongs to the level above the core
and its own noise enters through c0_common. A smaller amplitude in the current-limited regime
would also clear VDD, at the cost of the white part. The part that the common mode converts
directly needs junction and gate capacitance that changes less with the common mode, for example
drain areas of the two pairs sized so that their voltage dependences cancel.

## What was not run

- No attempt was drawn or extracted. The drawn core has given a lower c0 than the schematic so
  far (0.0768 against 0.0948), but that has not been checked for the attempts.
- Attempts 2 and 3 ran at typ alone, and no attempt ran at fast.
- The checks of c0 were run for the baseline and attempt 1 at typ only.
- Start-up from rest was not simulated for any attempt. The vco bench, which starts each point
  from an initial condition, was run at slow for the baseline and attempt 1 alone, and at no
  other corner.
- The loop, model and lost-reference benches were not run on any attempt, and the band search at
  the drawn core's frequencies was not repeated.
