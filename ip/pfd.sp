* KAHTI phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* edge flops
* cutb clears both flops once the cut has ended both outputs, so the flops' own reset (about
* 0.3 ns to Q) never ends a pulse. The flops are then held clear until about 1.0 ns after the
* later edge at typ, and an edge that arrives in that time is lost.
xffup qup qupb ref vdd cutb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnb fb vdd cutb vdd vss sg13g2_dfrbp_1

* sharpen the flop outputs
* The up side is held back by an rppd into its second inverter. Near lock the down
* switches deliver less charge than the up switches for the same pulse, so without it
* the net charge is zero with fb well ahead of ref. An RC moves less over the corners
* than a gate load.
xups1 ups1 qup vdd vss sg13g2_inv_1
xrdlyup ups1 ups1r vss rppd w=1u l=2.2u b=0 $ 0.6 kOhm into the gate, trims the static offset
xups2 ups ups1r vdd vss sg13g2_inv_2
xdns1 dns1 qdn vdd vss sg13g2_inv_1
xdns2 dns dns1 vdd vss sg13g2_inv_2

* end both outputs a fixed delay after the later edge
* The cut gate is a NAND with two pull-down stacks in opposite order, so its delay is the
* same whichever of ups and dns comes last. The RC after it sets the pulse that both
* outputs share. Pulses much shorter than this leave the pump's turn-on overshoot in the
* detector's slope, and longer ones bring a dip at lock.
xcutpa cut0 ups vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u $ pull-up as the kit nand2_1
xcutpb cut0 dns vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.38p as=0.38p pd=2.92u ps=2.92u $ as xcutpa
xcutna1 cut0 ups cutsa vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ stack with ups on top, as the kit nand2_1
xcutna2 cutsa dns vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ as xcutna1
xcutnb1 cut0 dns cutsb vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ mirror stack with dns on top
xcutnb2 cutsb ups vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.25p as=0.25p pd=2.16u ps=2.16u $ as xcutnb1
xrdly cut0 cutrc vss rppd w=1u l=5u b=0 $ 1.3 kOhm, with xcdly sets the pulse length
xcdly cutrc vss cap_cmim w=3.65u l=3.65u $ 20 fF
xdly1 cut1 cutrc vdd vss sg13g2_inv_1
xdly2 cutb cut1 vdd vss sg13g2_inv_2

* gate up and drive both polarities with matched delay
xgateup upg ups cutb vdd vss sg13g2_nand2_2
xupi0 uph upg vdd vss sg13g2_inv_2
xupi1 upn1 uph vdd vss sg13g2_inv_2
* An always-on pass gate stands in for the missing inversion on upb.
xnuppass upt vdd uph vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match with xupi1
xpuppass upt vss uph vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match with xupi1
xnupdrv up upn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ strong pull-down, PMOS switches cross low
xpupdrv up upn1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ weaker pull-up than xnupdrv, PMOS switches cross low
xnupbdrv upb upt vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ as xnupdrv
xpupbdrv upb upt vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u $ as xpupdrv

* gate dn and drive both polarities with matched delay
xgatedn dng dns cutb vdd vss sg13g2_nand2_2
xdni0 dnh dng vdd vss sg13g2_inv_2
xdni1 dnn1 dnh vdd vss sg13g2_inv_2
* An always-on pass gate stands in for the missing inversion on dnb.
xndnpass dnt vdd dnh vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match with xdni1
xpdnpass dnt vss dnh vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay match with xdni1
xndndrv dn dnn1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ weaker pull-down than xpdndrv, NMOS switches cross high
xpdndrv dn dnn1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ strong pull-up, NMOS switches cross high
xndnbdrv dnb dnt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u $ as xndndrv
xpdnbdrv dnb dnt vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ as xpdndrv

.ends pfd
