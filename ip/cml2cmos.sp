* CML to CMOS converter
.subckt cml2cmos inp inn out i_bias vdd vss

* tail mirror, 4x the pin current
xmdi i_bias i_bias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ diode at 50 uA
xmt tail i_bias vss vss sg13_lv_nmos w=8u l=0.26u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u    $ 200 uA, four diode units

* differential pair with mirror load
xmin1 nm inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ fully steers at 0.2 V input
xmin2 na inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u      $ fully steers at 0.2 V input
xmld1 nm nm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ mirror diode
xmld2 na nm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ mirror output

* self-biased inverter
* The pair's output sits well off the inverter threshold, so it is AC-coupled and the inverter
* is biased at its own threshold by a feedback rppd. This keeps the duty near 50 %.
xcc na ns cap_cmim w=7u l=7u                                                                   $ 75 fF, 10x the inverter gate
xrf nsb ns vss rppd w=0.5u l=100u b=0                                                          $ 52 kOhm, holds the inverter at its threshold
xmp1 nsb ns vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ threshold near VDD/2
xmn1 nsb ns vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ threshold near VDD/2

* output inverters
xmp2 nd nsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ as the first stage, restores the edges
xmn2 nd nsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ as the first stage, restores the edges
xmp3 out nd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u        $ drives a TSPC clock at 1.6 GHz
xmn3 out nd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ drives a TSPC clock at 1.6 GHz
.ends cml2cmos
