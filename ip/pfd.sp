* KAHTI phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* edge flops
xffup qup qupb ref vdd rstb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnb fb vdd rstb vdd vss sg13g2_dfrbp_1

* reset both once both are set
xrst rstb qup qdn vdd vss sg13g2_nand2_1

* sharpen the flop outputs
* The up side is held back by an rppd into its second inverter. Near lock the down
* switches deliver less charge than the up switches for the same pulse, so without it
* the net charge is zero with fb well ahead of ref. An RC moves less over the corners
* than a gate load. With the five-unit pump, 0.6 kOhm leaves -5 to +7 ps of lag at the
* lock point over the three corners.
xups1 ups1 qup vdd vss sg13g2_inv_1
xrdlyup ups1 ups1r vss rppd w=1u l=2.2u b=0 $ 0.6 kOhm into the gate, trims the static offset
xups2 ups ups1r vdd vss sg13g2_inv_2
xdns1 dns1 qdn vdd vss sg13g2_inv_1
xdns2 dns dns1 vdd vss sg13g2_inv_2

* end both outputs a fixed delay after the later edge
* The flops take about 0.3 ns from reset to Q, too long for the overlap, so a
* second reset gate cuts both outputs off and sets the overlap on its own. An rppd
* into the first inverter sets most of that delay, because an RC moves less over
* the corners than gate delay does.
xcut cut0 ups dns vdd vss sg13g2_nand2_1
xrdly cut0 cutrc vss rppd w=1u l=14.6u b=0 $ 3.8 kOhm into the inverter gate
xdly1 cut1 cutrc vdd vss sg13g2_inv_1
xdly2 cutb cut1 vdd vss sg13g2_inv_2

* gate up and drive both polarities with matched delay
xgateup upg ups cutb vdd vss sg13g2_nand2_2
xupi0 uph upg vdd vss sg13g2_inv_2
xupi1 upn1 uph vdd vss sg13g2_inv_2
* An always-on pass gate stands in for the missing inversion on upb.
xnuppass upt vdd uph vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match
xpuppass upt vss uph vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match
xnupdrv up upn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ strong pull-down, PMOS switches cross low
xpupdrv up upn1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ strong pull-down, PMOS switches cross low
xnupbdrv upb upt vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ strong pull-down, PMOS switches cross low
xpupbdrv upb upt vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ strong pull-down, PMOS switches cross low

* gate dn and drive both polarities with matched delay
xgatedn dng dns cutb vdd vss sg13g2_nand2_2
xdni0 dnh dng vdd vss sg13g2_inv_2
xdni1 dnn1 dnh vdd vss sg13g2_inv_2
* An always-on pass gate stands in for the missing inversion on dnb.
xndnpass dnt vdd dnh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match
xpdnpass dnt vss dnh vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match
xndndrv dn dnn1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ strong pull-up, NMOS switches cross high
xpdndrv dn dnn1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ strong pull-up, NMOS switches cross high
xndnbdrv dnb dnt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ strong pull-up, NMOS switches cross high
xpdnbdrv dnb dnt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ strong pull-up, NMOS switches cross high

.ends pfd
