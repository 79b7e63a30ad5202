# Feedback divider chain

The VCO output is divided by 32 to the 200 MHz feedback clock `fb` by two CML divide-by-2
stages, a CML-to-CMOS converter and three TSPC flops. Two more TSPC flops divide `fb` by 4 to
`clk_mon` (50 MHz), and one halves the reference.

```
VCO 6.4 GHz -> cml_div2 (scale=1) -> cml_div2 (scale=0.5) -> cml2cmos -> tspc_div2 x3 -> fb
                                                                          fb -> tspc_div2 x2 -> clk_mon
```

## Cells

| cell | ports | design |
|---|---|---|
| cml_div2 | inp inn outp outn i_tail vdd vss | master-slave CML toggle flop, rppd loads, NMOS tail mirror, clock AC-coupled and re-biased at 0.65 VDD |
| cml2cmos | inp inn out i_bias vdd vss | NMOS pair with PMOS mirror load, AC-coupled into a self-biased inverter, two inverters |
| tspc_div2 | clk q qb vdd vss | nine-transistor TSPC flop with D = QB, q one inverter after the flop, qb one more |

`cml_div2` has one parameter, `scale` (default 1). It multiplies every width and the pin
current, and divides the load resistance, so the swing stays the same.

| instance | input | scale | i_tail | tail current |
|---|---|---|---|---|
| first stage | VCO, 6.4 GHz | 1 | i_cml1, 100 uA | 2.0 mA |
| second stage | first stage, 3.2 GHz | 0.5 | i_cml2, 50 uA | 1.0 mA |

The clock input of `cml_div2` is AC-coupled through 150 fF cap_cmim, so the VCO common mode
does not matter to it. You can connect it straight to the tank. The small-signal load on each
tank side is 31 fF in parallel with about 7.6 kOhm at 6.4 GHz and typ (AC analysis of the
schematic at its operating point with the other input grounded; 31 fF and 6.5 kOhm at slow,
32 fF and 9.5 kOhm at fast). The second stage loads each output of the first with 18 fF.

## Testbench

`benches/div.sp` drives the chain with a differential 6.4 GHz sine of 0.7 V differential peak
at VDD/2, through an rppd of 51 Ohm on each side. Each stage is loaded by the next, `fb` by the
clock pin of a kit `sg13g2_dfrbp_1` (the PFD) and the divide-by-4, and `clk_mon` by another
kit flop. A 200 MHz reference with 50 ps edges comes through 51 Ohm into a kit `sg13g2_inv_2`,
which drives a kit flop clock (the PFD) and the reference divide-by-2, and `clk_log` drives a
kit flop. Estimated wire loads are plain capacitors (`cw_*`). The bias pins are fed from current
sources at their contract values. Each TSPC flop starts from `.ic` on its output node, because a
TSPC flop has no DC state (see the note on the operating point).

`benches/div_post.py` reads the waveforms and checks that every stage divides its input by
its ratio (a count of input edges over whole output cycles must be exactly 32, 128 and 2). It
exits non-zero when a stage does not divide, so the run fails. It prints:

| figure | meaning |
|---|---|
| fb_mhz, clk_mon_mhz, clk_log_mhz | input frequency over the counted ratio |
| fb_period_mhz | fb frequency from its own edges, a cross-check |
| c2c_duty_pct | duty of the cml2cmos output at VDD/2 |
| delay_ps | falling zero crossing of the VCO difference to the fb rising edge that it launches |
| p_*_mw | supply power of each block, and p_bias_pins_mw for the three pin currents |
| fb_5p90_mhz, fb_6p95_mhz | fb at both ends of the VCO range (short runs) |
| min_input_mvpk | smallest differential peak of the 6.4 GHz sine that the first stage still divides, from 1200 mV down to 50 mV |

## Results

Schematic, bench `div` through `signoff sim` at typ, slow and fast. p_chain_mw includes the
pin currents (p_bias_pins_mw), which the bias block supplies.

| figure | typ | slow | fast |
|---|---|---|---|
| fb_mhz | 200.000 | 200.000 | 200.000 |
| clk_mon_mhz | 50.000 | 50.000 | 50.000 |
| clk_log_mhz | 100.000 | 100.000 | 100.000 |
| c2c_duty_pct | 50.28 | 51.11 | 49.96 |
| delay_ps | 640.6 | 860.4 | 504.1 |
| p_div1_mw | 2.393 | 1.857 | 2.840 |
| p_div2_mw | 1.104 | 0.804 | 1.346 |
| p_c2c_mw | 0.314 | 0.280 | 0.355 |
| p_tspc8_mw | 0.077 | 0.068 | 0.087 |
| p_tspc4_mw | 0.008 | 0.007 | 0.009 |
| p_tspc_ref_mw | 0.006 | 0.006 | 0.007 |
| p_bias_pins_mw | 0.240 | 0.228 | 0.252 |
| p_chain_mw | 4.142 | 3.250 | 4.897 |
| fb_5p90_mhz | 184.375 | 184.375 | 184.375 |
| fb_6p95_mhz | 217.188 | 217.188 | 217.188 |
| min_input_mvpk | 70 | 160 | 100 |

The delay is the sum of the stage delays. At typ these are 43 ps and 48 ps for the CML
stages, 182 ps for cml2cmos and 107, 120 and 142 ps for the three TSPC flops.

The crossings of the corners were run once outside CI with the div bench, before the reference
path was added to it:

| crossing | result |
|---|---|
| ss, 1.14 V, -40 C | divides at 6.4, 5.9 and 6.95 GHz, duty 50.7 %, delay 845 ps, smallest input 50 mV |
| ff, 1.14 V, 125 C | divides at 6.4, 5.9 and 6.95 GHz, duty 51.0 %, delay 603 ps, smallest input 240 mV |

## Limits of this first cut

- The tail transistors of `cml_div2` run at the edge of triode (tail node 0.1 V at typ, 40 mV
  at ss and -40 C), so the tail current follows the clock bias as much as the pin current. At
  slow the first stage draws 1.6 mA rather than 2.0 mA, and at fast 2.25 mA.
- The rppd loads of `cml_div2` are 1 um wide and carry up to 1 mA at scale 1.
- The coupling capacitors are modelled without bottom-plate capacitance. The cap_cmim model
  has none, so the layout must add it.
- The bench drives the VCO amplitude of the slow corner (0.7 V differential peak) at every
  corner. The amplitude search covers 1.2 V, the voltage-limited amplitude at fast.
