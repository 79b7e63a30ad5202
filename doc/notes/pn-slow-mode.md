# Slow mode in the kick response

## What failed

The first version of the `pn` bench took each kick's phase step as the change in delay between
a window of 4 cycles before the kick and a window 8 to 12 cycles after it. On the schematic VCO at
typ this gave c0 = 0.14. The delay did not settle after a kick, though. After the fast step it kept
drifting by about 10 % of the step over the next 14 cycles, always in the same direction, so each
window also held the slow response of the kicks before it.

## Cause

The oscillator has a slow mode of 18 to 26 ns, depending on the corner and on the revision of the
core. The reference run shows it as well: its period still moved by 0.2 % between 24 and 112 ns
after start-up. The average voltages inside the core point at the varactor well bias, whose divider
taps settle with the same time constant. Their coupling capacitors and 21 kOhm well resistors give a slow path from
the tank's amplitude and common mode to the varactor capacitance. A kick disturbs it, and the
frequency is pulled until the wells have settled again.

This path is real and it matters for phase noise. Noise at 1 MHz offset is slower than the mode,
so the whole response, slow part included, sets the upconversion of low-frequency noise.

## Fix

`isf.phase_shifts` fits the delay over the whole run as a sum of kick responses. Each kick adds a
step and a slow term b (1 - exp(-t / tau)). The amplitude b is a short Fourier series of the kick
phase (constant and two harmonics), because fitted kick by kick it is too small to resolve and the
ISF becomes noisy. tau is found by a grid search. The fit leaves about 1.5 fs rms against steps of
up to 150 fs. A fit with two slow modes was tried and rejected, because the two modes trade off
against each other and Gamma_rms became meaningless, while c0 stayed within 10 %.

The bench now also checks c0 independently. At the end of the kicked run a steady 20 uA is driven
into outp, and the frequency shift that it leaves gives c0 = 2 q_max (dphi/dt) / I (printed as
`c0_dc`). A separate 220 ns run at typ, with the DC shift measured 170 ns after the step, gave
c0 = 0.434 against 0.431 from the kicks. In the bench the shift is measured 50 to 80 ns after the
step, where it reads a few percent low because the slow mode has not quite settled. The bench warns
when the two values differ by more than 20 %.

| run (schematic, typ) | c0 from kicks | c0 from the fast step alone | c0 from a DC current |
|---|---|---|---|
| windowed steps (first version) | 0.14 | | |
| fit, one slow mode | 0.431 | 0.17 | 0.434 |

The two rows come from different revisions of the core, so only the second row compares its
columns.

Most of c0 therefore comes from the slow path, not from unequal edges. The fast ISF alone gives
c0 of 0.03 to 0.22, depending on the corner. A stiffer varactor well bias (lower divider and well
resistance, or larger tap capacitors) should reduce it, because a change in amplitude then moves
the well voltage less. This has not been simulated yet.
