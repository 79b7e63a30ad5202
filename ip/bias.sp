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
xrtop vdd v_mid vss rppd w=1u l=11.5u b=0 $ 3 kOhm, a 1.5 kOhm source, because C1 charges through it while hold is asserted
xrbot v_mid vss vss rppd w=1u l=11.5u b=0 $ equal half

* force VDD/2 across the reference resistor
* Every PMOS on pg runs at 2.5 uA/um and 1 um, as the amplifier loads do, so pg sits at
* the load diode's voltage and both input devices see the same drain. Narrower mirrors
* put pg 0.26 V lower and the input device on pg near triode, with over 30 mV of offset.
xmpref x pg vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u $ 25 uA unit at the loads' current density
xrref x vss vss rppd w=1u l=93.5u b=0 $ 24.3 kOhm, 25 uA at VDD/2 less the outputs' lower drains, same width as the filter R

* amplifier holding x at vref
xmnin1 od x ts vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair, 5 uA each side
xmnin2 pg vref ts vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input pair
xmpld1 od od vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load, 2.5 uA/um
xmpld2 pg od vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xmntail ts nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 10 uA tail
xccomp pg vdd cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole on the mirror gate

* self-biased amplifier tail
xmptb nb pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 10 uA copy
xmntb nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tail diode

* start the loop from the zero-current state
* The sense device copies the tail diode, so once the amplifier runs it sinks about
* 10 uA against a pull-up of 0.3 to 1 uA and holds the kick gate within 10 mV of vss
* at every corner. A short sense device at the diode's gate voltage can't out-pull the
* pull-up at ss and -40 C, and the kick then fights the amplifier.
xmpsu ns vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, under 1 uA
xmnsense ns nb vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copy of the tail diode, clears ns once the tail runs
xmnkick pg ns kick vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pulls the mirror gate down, long for low leakage once off
xmnkicken kick en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ no kick while disabled

* disable
xmpoff pg en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ turns every mirror off
xmnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the tail off

* hand out the block currents
xmpcp i_cp pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ 50 uA, 2 units
xmpvco i_vco pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u $ 100 uA, 4 units
xmpcml1 i_cml1 pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u $ 100 uA, 4 units
xmpcml2 i_cml2 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ 50 uA, 2 units
xmpc2c i_c2c pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=21.36u ps=32.04u $ 50 uA, 2 units
xmpbuf i_buf pg vdd vdd sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u $ 100 uA, 4 units
.ends bias
