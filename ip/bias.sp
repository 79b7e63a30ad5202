* KAHTI bias generator
.subckt bias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd vss

* invert enable
xmpinv enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xmninv enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter

* split the supply for the reference and for v_mid
* v_mid has its own divider because the hold gate pulls on it while it charges the
* filter, and the reference must not move with it.
xrreft vdd vref vss rppd w=1u l=184.6u b=0 $ 48 kOhm, 12.5 uA reference divider
xrrefb vref vss vss rppd w=1u l=184.6u b=0 $ equal half
xrtop vdd v_mid vss rppd w=1u l=46.1u b=0 $ 12 kOhm, 6 kOhm source for the hold gate
xrbot v_mid vss vss rppd w=1u l=46.1u b=0 $ equal half

* force VDD/2 across the reference resistor
xmpref x pg vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 25 uA unit, long for matching
xrref x vss vss rppd w=1u l=92.3u b=0 $ 24 kOhm at VDD/2 gives 25 uA, same width as the filter R

* amplifier holding x at vref
xmnin1 od x ts vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair, 5 uA each side
xmnin2 pg vref ts vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair
xmpld1 od od vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xmpld2 pg od vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xmntail ts nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 uA tail
xccomp pg vdd cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole on the mirror gate

* self-biased amplifier tail
xmptb nb pg vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 10 uA copy
xmntb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail diode

* start the loop from the zero-current state
xmpsu ns vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, under 1 uA
xmnsense ns nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears ns once the tail runs
xmnkick pg ns kick vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pulls the mirror gate down
xmnkicken kick en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ no kick while disabled

* disable
xmpoff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ turns every mirror off
xmnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the tail off

* hand out the block currents
xmpcp i_cp pg vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 50 uA, 2 units
xmpvco i_vco pg vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 100 uA, 4 units
xmpcml1 i_cml1 pg vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 100 uA, 4 units
xmpcml2 i_cml2 pg vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 50 uA, 2 units
xmpc2c i_c2c pg vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 50 uA, 2 units
xmpbuf i_buf pg vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 100 uA, 4 units
.ends bias
