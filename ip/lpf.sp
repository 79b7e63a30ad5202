* KAHTI loop filter
.subckt lpf in out hold v_mid vdd vss

* zero and integrating capacitor
xrz in nz vss rppd w=1u l=34.3u b=0 $ 8.9 kOhm, same width as the bias reference resistor
xc1 nz vss cap_cmim w=128.7u l=128.7u $ 24.9 pF, zero near 0.9 MHz at fast, where K_vco is lowest

* ripple capacitor
* No C2 is drawn. The pump's own output (0.15 pF) and the varactors behind R3 hold the
* ripple, and every femtofarad more on this node lowers C1/C2 and the phase margin.

* third pole with the varactor capacitance on out
xr3 in out vss rppd w=1u l=7.7u b=0 $ 2 kOhm, 200 MHz pole with 0.4 pF of varactors

* hold out at v_mid
xmpinv holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xmninv holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xmnhold out hold v_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 1 kOhm on near mid-rail
xmphold out holdb v_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 1 kOhm on near mid-rail
.ends lpf
