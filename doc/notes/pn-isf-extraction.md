# VCO phase noise from the ISF

The `pn` bench estimates the oscillator's phase noise by the linear time-variant method. ngspice
has no periodic noise analysis and its devices are silent in a transient, so every figure of the
bench is an estimate built from two simulated quantities: the impulse sensitivity function (ISF)
of the tank node, and the device noise currents into the tank at points over the cycle. The code is
in `model/kahti/isf.py`, the bench in `benches/pn.py` and the tests in `tests/test_isf.py`.

## Running the bench

The bench is a command bench. Add it to a configuration whose cells hold `vco_core`, `cap_bank`,
`cml_div2`, `lpf` and `outbuf`, with `ip/coil.sp` in `[spice] include`, and run it through signoff:

    signoff sim build/dev/pn.toml pn --corner typ

It takes about 8 CPU-minutes a corner. The checks of c0 (`c0_dc`, `c0_differential`, `c0_common`)
gate no row and double that, so they run only with `KAHTI_PN_CHECKS=1`, which `make pn-checks` sets
at typ and slow; CI leaves them out. The
oscillator runs at band 3 with VDD/2 at the loop filter's input, so vtune reaches the varactors
through R3 and carries the ripple at twice the carrier as in the loop. It drives the first
divider and the output buffer, each with its own estimated load, as in the loop. When a cell of the
load is missing from the netlist, a cap_cmim of about 25 fF stands in for its input.

| figure | meaning |
|---|---|
| `pn_1mhz_dbc` | phase noise at 1 MHz offset, white and flicker parts together |
| `pn_white_1mhz_dbc`, `pn_flicker_1mhz_dbc` | the two parts alone |
| `fcorner_khz` | 1/f^3 corner |
| `abs_c0`, `c0` | DC term of the ISF of outp, with and without its sign |
| `c0_fast` | c0 of the fast step alone, without the slow mode |
| `c0_dc` | c0 from the frequency shift of a steady current, as a check (checks only) |
| `c0_differential` | c0 from equal and opposite kicks into outp and outn (checks only) |
| `c0_common` | c0 for equal kicks into both nodes, 2 c0 - c0_differential (checks only) |
| `slow_tau_ns` | time constant of the slow mode found in the kick fit |
| `gamma_rms`, `c_node_ff` | rms of the ISF, node capacitance used in q_max |
| `freq_ghz`, `amp_diff_mv` | frequency and differential peak amplitude |

## Method

1. An unkicked reference transient (trapezoidal, 200 steps a cycle) gives the period, the
   differential amplitude and the rising zero crossings of outp - outn.
2. A second transient adds 24 triangular current kicks into outp through a PWL source, one every
   14 cycles and stepped by 1/24 of a cycle. Each kick carries 1 % of the estimated q_max and lasts
   1/40 of a cycle.
3. The delay between the kicked and the reference crossings is fitted, over the whole run, as a sum
   of one response per kick: a step and one slow mode that builds up with a fitted time constant.
   Crossings within 8 cycles after a kick are left out while the amplitude recovers. The reason for
   the slow mode is in `pn-slow-mode.md`.
4. The phase step of each kick gives Gamma(x) = q_max dphi/dq, where x = 0 is a rising crossing of
   the differential output. Its Fourier series is Gamma = c0/2 + sum c_n cos(n x + theta_n), so c0
   is twice the mean.
5. The same transient ends with a steady 20 uA into outp. The frequency shift that it leaves gives
   c0 a second time, since dphi/dt = (c0/2) I / q_max. The bench warns when the two differ by more
   than 20 %.
6. A third transient kicks outp and outn in opposition, 12 kicks with the same charge and
   spacing, and gives `c0_differential` in the same way. A kick into outp alone is half a
   common-mode kick and half a differential one, so `c0_common` follows by superposition. The log
   also gives how far the differential ISF is from Gamma_p(x) - Gamma_p(x + pi).
7. outp and outn are held by ideal sources at 16 points of one reference cycle. At each point a
   .noise run reads the short-circuit current into outp, into outn and across them through
   noiseless current probes, at the oscillation frequency (white part) and at 1 MHz (flicker part,
   device by device).
8. The node outn has the mirror ISF, Gamma_n(x) = Gamma_p(x + pi). The white densities are weighted
   by Gamma squared and averaged over the cycle. Each device's flicker amplitude into both nodes is
   weighted by Gamma and averaged, so each device gets its own effective c0.
9. The loop filter's devices are left out of the sums, because the phase-domain model counts the
   filter resistors as its own source. The log gives the estimate with them for comparison.

## Definitions

| quantity | definition |
|---|---|
| C_node | kick charge over the differential step that it leaves, dq / dv_d. For an ideal tank it is 2 C_d, the capacitance of the half circuit |
| V_swing | single-ended amplitude, half the differential peak |
| q_max | C_node * V_swing |
| white part | L(df) = 10 log10(Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 (2 pi df)^2)) |
| flicker part | L(df) = 10 log10(c0^2 * (i_n^2/df at df) / (8 q_max^2 (2 pi df)^2)) |
| 1/f^3 corner | f_1/f * (c0 / (2 Gamma_rms))^2, where the two parts are equal |

The white expression is the one of Hajimiri and Lee (A general theory of phase noise in electrical
oscillators), and the flicker expression is equation (3) of Phase Noise Optimization of A Symmetric
CMOS LC VCO. The corner follows from setting them equal. With cyclostationary sources the bench
finds it from the two weighted sums, as df times their ratio.

A single-ended kick puts half its charge into the common mode, so with this q_max an ideal
differential tank gives Gamma = cos(x) / 2 at each node and Gamma_rms = 0.35, not 0.71. The phase
noise does not depend on the choice of q_max, but c0 and Gamma_rms scale with it.

## Limits of the estimate

- The bias points are DC operating points with the tank held, so charge stored in the devices
  during the cycle is ignored.
- The white part uses the densities at the oscillation frequency for every harmonic of the ISF.
- Noise of the bias block is not included, because i_tail is fed from an ideal source.
- outn is assumed to mirror outp. Mismatch is not simulated.

## Results

Schematic netlists (the same cells at every corner), band 3, vtune at VDD/2. Each run is
`signoff sim build/dev/pn.toml pn` at the corner shown, and every figure is an estimate.

| corner | f (GHz) | amplitude (mV) | Gamma_rms | c0 | c0 (DC check) | c0 fast | L(1 MHz) (dBc/Hz) | white / flicker (dBc/Hz) | 1/f^3 corner (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 6.359 | 1063 | 0.387 | 0.335 | 0.335 | 0.122 | -101.8 | -113.1 / -102.1 | 12600 |
| slow | 6.437 | 851 | 0.362 | 0.226 | 0.206 | 0.026 | -105.1 | -110.8 / -106.5 | 2690 |
| fast | 6.228 | 1189 | 0.396 | 0.474 | 0.439 | 0.216 | -100.9 | -115.1 / -101.0 | 25300 |

The binding row (at most -102 dBc/Hz at slow) is met. Both stretch rows miss: the 1/f^3 corner at
typ is 25 times the limit of 500 kHz, and |c0| is 7 times the limit of 0.05. The flicker part comes
almost entirely from the tail reference (`pn-tail-flicker.md`), and most of c0 from the slow mode
(`pn-slow-mode.md`).

Two check runs at typ, on the same cells, bound the error of the method:

| run at typ | c0 | Gamma_rms | L(1 MHz) (dBc/Hz) |
|---|---|---|---|
| bench as it stands, 1 % kicks into outp | 0.335 | 0.387 | -101.8 |
| 2 % kicks into outp | 0.334 | 0.386 | -101.7 |
| 2 % kicks into outn, mirrored onto outp | 0.334 | 0.406 | -100.7 |

The kicks are small enough to be linear. Kicking outn instead of outp gives the same c0 but a 5 %
larger Gamma_rms and 1 dB more phase noise, so the assumption that outn mirrors outp is worth about
1 dB here. The DC check agrees with the kicks within 1 % at typ, 10 % at slow and 7 % at fast, where
it reads low because the slow mode has not settled within the 80 ns of the steady current.
