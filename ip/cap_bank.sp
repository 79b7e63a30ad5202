* switched capacitor bank
.subckt cap_bank outp outn b0 b1 b2 vdd vss

* bit inverters for the switch bias
* Each switch node is pulled to its inverted bit, so an on switch sees VDD across
* gate and channel and an off one has its junctions reverse-biased by VDD.
xinvp0 b0n b0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives only the two bias resistors
xinvn0 b0n b0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the PMOS width for a mid-rail threshold
xinvp1 b1n b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0
xinvn1 b1n b1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0
xinvp2 b2n b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as bit 0
xinvn2 b2n b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as bit 0

* bit 0, one unit a side
xcu0p outp s0p cap_cmim w=10.6u l=6.7u $ 108 fF, a band step of 0.9 to 1.1 % at typ on the drawn core
xcu0n outn s0n cap_cmim w=10.6u l=6.7u $ as xcu0p
xsw0 s0p b0 s0n vss sg13_lv_nmos w=143u l=0.13u ng=50 as=28.03p ad=28.03p ps=168.32u pd=168.32u $ 4.6 ohm on, Ron*w*Cunit = 0.020 with 108 fF units (0.030 at slow), 71 fF off
xrb0p s0p b0n vss rppd w=0.5u l=40u b=0 $ 21 kohm, the three bits load the tank by about 2 %
xrb0n s0n b0n vss rppd w=0.5u l=40u b=0 $ as xrb0p

* bit 1, two units a side
xcu1pa outp s1p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu1pb outp s1p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu1na outn s1n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu1nb outn s1n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xsw1 s1p b1 s1n vss sg13_lv_nmos w=286u l=0.13u ng=100 as=56.06p ad=56.06p ps=336.64u pd=336.64u $ twice bit 0
xrb1p s1p b1n vss rppd w=0.5u l=40u b=0 $ as bit 0
xrb1n s1n b1n vss rppd w=0.5u l=40u b=0 $ as bit 0

* bit 2, four units a side
xcu2pa outp s2p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2pb outp s2p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2pc outp s2p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2pd outp s2p cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2na outn s2n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2nb outn s2n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2nc outn s2n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xcu2nd outn s2n cap_cmim w=10.6u l=6.7u $ unit of xcu0p
xsw2 s2p b2 s2n vss sg13_lv_nmos w=572u l=0.13u ng=200 as=112.11p ad=112.11p ps=673.28u pd=673.28u $ four times bit 0
xrb2p s2p b2n vss rppd w=0.5u l=40u b=0 $ as bit 0
xrb2n s2n b2n vss rppd w=0.5u l=40u b=0 $ as bit 0

.ends cap_bank
