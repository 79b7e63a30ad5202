* KAHTI loop filter
.subckt lpf in out hold v_mid vdd vss

* zero and integrating capacitor
xrz in nz vss rppd w=1u l=15.3u b=0 $ 4.0 kOhm, for 4 MHz with a detector slope of about 400 uA
xc1 nz vss cap_cmim w=182.5u l=182.5u $ 50 pF, zero near 0.8 MHz, a fifth of the crossover

* ripple capacitor
xc2 in vss cap_cmim w=25.6u l=25.6u $ 1.0 pF, three times the pump's output, sense branch and wire

* third pole with the varactor capacitance on out
xr3 in out vss rppd w=1u l=7.7u b=0 $ 2 kOhm, about 100 MHz with the 0.8 pF of varactors

* hold out at v_mid
xmpinv holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xmninv holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xmnhold out hold v_mid vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u $ wide, so that the 50 pF of C1 reaches v_mid quickly
xmphold out holdb v_mid vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ twice the NMOS width for a like on-resistance near mid-rail
.ends lpf
