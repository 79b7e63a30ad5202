* complementary LC oscillator core
.subckt vco_core outp outn vtune i_tail band0 band1 band2 hold vdd vss

* tail mirror
* The pairs leave the tail about 0.2 V in oscillation, where it runs below its
* saturated current, so the ratio is 49. That current keeps the amplitude at slow in
* band 7, where the bank's switch resistance loads the tank most.
xmref i_tail i_tail vss vss sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ diode at 100 uA, long for matching and low flicker
xmtail tail tail_gate vss vss sg13_lv_nmos w=490u l=0.5u ng=196 as=98.35p ad=93.1p ps=603.68u pd=564.48u $ 49 fingers of the diode's

* filter the tail gate
* The pole is near 80 kHz, so the flicker of the diode and of the whole bias chain is
* 22 dB down at 1 MHz. The resistor stays at 150 kOhm because the tail's drain swing at
* twice the carrier draws a DC gate current of 30 to 70 nA in the kit model, which the
* resistor turns into a gate shift (12 mV at 150 kOhm, 90 mV at 1.25 MOhm). Above the
* pole the resistor's thermal noise on the gate falls as 1/(f C sqrt(R)), which sets C.
* The tail gate adds 2.5 pF to the capacitor.
xrtaila i_tail rt1 vss rppd w=0.5u l=72u b=0 $ 150 kOhm in four straight legs, carries the gate current
xrtailb rt1 rt2 vss rppd w=0.5u l=72u b=0 $ leg of xrtaila
xrtailc rt2 rt3 vss rppd w=0.5u l=72u b=0 $ leg of xrtaila
xrtaild rt3 tail_gate vss rppd w=0.5u l=72u b=0 $ leg of xrtaila
xctail1 tail_gate vss cap_cmim w=29.8u l=29.8u $ 12 pF, 8000 um2 in nine units of the largest drawn MIM
xctail2 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail3 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail4 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail5 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail6 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail7 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail8 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1
xctail9 tail_gate vss cap_cmim w=29.8u l=29.8u $ unit of xctail1

* bypass the filter while hold is asserted
* The gate then follows the diode within 0.1 us at start-up. Both switch halves sit on
* the diode side's low impedance and the capacitor takes under 1 fC of injection when
* hold falls, so the gate moves by well under 0.1 mV, and that decays through the resistor.
xmpinv holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter
xmninv holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xmnbyp i_tail hold tail_gate vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ carries the bypass near 0.5 V
xmpbyp i_tail holdb tail_gate vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ takes over at low supply and cold, and cancels part of the NMOS injection

* cross-coupled pairs
* Both pairs have about 10 mS at the balanced point. The NMOS runs at twice the
* minimum length and the PMOS at 0.15 um, which brings their gate capacitances
* within 15 % of each other (67 and 59 fF) while the g_m match within 6 %.
xmn1 outp outn tail vss sg13_lv_nmos w=56u l=0.26u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ 9.5 mS at 1.0 mA, Cgs 67 fF, drawn as 14 fingers of 4 um
xmn2 outn outp tail vss sg13_lv_nmos w=56u l=0.26u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ as xmn1
xmp1 outp outn vdd vdd sg13_lv_pmos w=122.1u l=0.15u ng=30 as=25.64p ad=23.2p ps=150.98u pd=133.5u $ 10.1 mS at 1.0 mA, Cgs 59 fF, drawn as 30 fingers of 4.07 um
xmp2 outn outp vdd vdd sg13_lv_pmos w=122.1u l=0.15u ng=30 as=25.64p ad=23.2p ps=150.98u pd=133.5u $ as xmp1

* varactor bias taps
xrd2 vdd vb2 vss rppd w=0.5u l=18u b=0 $ 9.4 kohm, vb2 at 5/6 VDD, 21 uA divider
xrd1 vb2 vb1 vss rppd w=0.5u l=18u b=0 $ 9.4 kohm, vb1 at 2/3 VDD
xrd0 vb1 vss vss rppd w=0.5u l=72u b=0 $ 37 kohm, bottom of the divider
xcd2 vb2 vss cap_cmim w=10u l=10u $ 150 fF bias filter
xcd1 vb1 vss cap_cmim w=10u l=10u $ 150 fF bias filter

* varactor sections
* Gates sit on vtune and the tied drain, source and well are AC-coupled to the tank
* and biased from the divider. A rising vtune then lowers the capacitance, so K_vco
* is positive for the pump, vtune carries only gate capacitance, and each section's
* well bias sets where its steep part falls in the window (vtune near 0.45, 0.65
* and 0.85 V with the swing spreading each one).
xcc1p outp w1p cap_cmim w=19.4u l=15.6u $ 455 fF, 2.5x the varactor maximum
xcc1n outn w1n cap_cmim w=19.4u l=15.6u $ as xcc1p
xvar1p w1p vtune w1p w1p sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ 59 to 182 fF, three sections give 4.2 to 4.4 % fine range in band 7 on the drawn core
xvar1n w1n vtune w1n w1n sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ as xvar1p
xrw1p w1p vb1 vss rppd w=0.5u l=40u b=0 $ 21 kohm, under 1 % of the tank loss
xrw1n w1n vb1 vss rppd w=0.5u l=40u b=0 $ as xrw1p
xcc2p outp w2p cap_cmim w=19.4u l=15.6u $ as xcc1p
xcc2n outn w2n cap_cmim w=19.4u l=15.6u $ as xcc1p
xvar2p w2p vtune w2p w2p sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ as xvar1p
xvar2n w2n vtune w2n w2n sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ as xvar1p
xrw2p w2p vb2 vss rppd w=0.5u l=40u b=0 $ as xrw1p
xrw2n w2n vb2 vss rppd w=0.5u l=40u b=0 $ as xrw1p
xcc3p outp w3p cap_cmim w=19.4u l=15.6u $ as xcc1p
xcc3n outn w3n cap_cmim w=19.4u l=15.6u $ as xcc1p
xvar3p w3p vtune w3p w3p sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ as xvar1p
xvar3n w3n vtune w3n w3n sg13_lv_pmos w=30.48u l=0.5u ng=12 as=6.553p ad=5.791p ps=40.72u pd=35.04u $ as xvar1p
xrw3p w3p vdd vss rppd w=0.5u l=40u b=0 $ as xrw1p
xrw3n w3n vdd vss rppd w=0.5u l=40u b=0 $ as xrw1p

* band bank
xbank outp outn band0 band1 band2 vdd vss cap_bank

.ends vco_core
