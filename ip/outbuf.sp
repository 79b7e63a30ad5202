* CML output buffer
.subckt outbuf inp inn outp outn i_tail vdd vss

* input coupling and gate bias
* The oscillator common mode sits near VDD/2, too low for an NMOS pair over a tail,
* so the input is AC-coupled and re-biased at 0.8 VDD.
xcinp inp gp cap_cmim w=10u l=10u $ 150 fF, ten times the pre-amplifier gate
xcinn inn gn cap_cmim w=10u l=10u $ as xcinp
xrgp gp vg vss rppd w=0.5u l=40u b=0 $ 21 kohm, high-pass near 50 MHz
xrgn gn vg vss rppd w=0.5u l=40u b=0 $ as xrgp
xrvt vdd vg vss rppd w=0.5u l=20u b=0 $ 10 kohm top of the 0.8 VDD divider
xrvb vg vss vss rppd w=0.5u l=80u b=0 $ 42 kohm bottom of the divider
xcvg vg vss cap_cmim w=10u l=10u $ filters the shared gate bias

* tail mirrors
xmdi i_tail i_tail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ diode at 100 uA
xmtp tp i_tail vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u $ x10, 1 mA pre-amplifier tail
xmtd td i_tail vss vss sg13_lv_nmos w=140u l=0.5u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u $ x35, 3.5 mA driver tail

* pre-amplifier
xmp1 pn gp tp vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ switches fully on the oscillator swing
xmp2 pp gn tp vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ as xmp1
xrlp1 vdd pn vss rppd w=2u l=3u b=0 $ 400 ohm, 0.4 V swing at 1 mA
xrlp2 vdd pp vss rppd w=2u l=3u b=0 $ as xrlp1

* driver
xmd1 outn pp td vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ steers 3.5 mA on the pre-amplifier swing
xmd2 outp pn td vss sg13_lv_nmos w=50u l=0.13u ng=20 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ as xmd1
xrld1 vdd outn vss rppd w=5u l=2.7u b=0 $ 150 ohm, pole near 7 GHz with the serializer load
xrld2 vdd outp vss rppd w=5u l=2.7u b=0 $ as xrld1

.ends outbuf
