* KAHTI charge pump
.subckt cp up upb dn dnb out i_ref cp_en vdd vss

* invert enable
xmpinv enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xmninv enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter

* take the reference current
* The input is a cascoded diode so that it sees the sink's drain voltage.
xmnrefc i_ref vcn rfs vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ cascode, copies the sink drain voltage
xmnref rfs i_ref vss vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ 50 uA unit

* bias lines
xmnpb vpb i_ref vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 25 uA for vpb
xmppb vpb vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ vpb diode, 25 uA
xmpcn vcn vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 25 uA for vcn
xmncn vcn vcn vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ narrow diode sets the sink drain near 0.15 V
xmncp vcp i_ref vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 25 uA for vcp
xmpcp vcp vcp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ narrow diode sets the source drain near 0.15 V

* down current, 7 units
xmndn sn i_ref vss vss sg13_lv_nmos w=70u l=1u ng=28 ad=11.9p as=12.75p pd=79.52u ps=85.2u $ 350 uA, 7x the input unit, for the loop gain with a flat detector slope
xmndnc cn vcn sn vss sg13_lv_nmos w=70u l=0.25u ng=28 ad=11.9p as=12.75p pd=79.52u ps=85.2u $ cascode
xmndnsw dno dn cn vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=4.76p as=5.44p pd=32.76u ps=37.44u $ steering switch, about 40 mV on, narrow for a small output capacitance
xmndnd dump dnb cn vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=4.76p as=5.44p pd=32.76u ps=37.44u $ steering switch to dump

* up current, 7 units
xmpup sp vp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u $ 350 uA at low overdrive for headroom
xmpupc cp vcp sp vdd sg13_lv_pmos w=56u l=0.25u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u $ cascode
xmpupsw upo upb cp vdd sg13_lv_pmos w=56u l=0.13u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u $ steering switch
xmpupd dump up cp vdd sg13_lv_pmos w=56u l=0.13u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u $ steering switch to dump

* replica, one unit each side, switches on
xmprep rsp vp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ one unit of the up source
xmprepc rcp vcp rsp vdd sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ one unit cascode
xmprepsw rep vss rcp vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ one unit switch, on
xmnrepsw rep vdd rcn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u $ one unit switch, on
xmnrepc rcn vcn rsn vss sg13_lv_nmos w=10u l=0.25u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ one unit cascode
xmnrep rsn i_ref vss vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u $ one unit of the down sink
xcrep rep vss cap_cmim w=36.5u l=36.5u $ 2 pF, sets the equaliser crossover

* equalise up and down at the output voltage
* The equaliser sees the output through a 50 ns low-pass, so the pump pulses on out
* do not reach vp. Without it the equaliser slewed and swung the up current by tens
* of percent while the loop settled. The low-pass hangs on the filter's pump node, where
* any capacitance lowers the phase margin, so it is a high resistance into a small capacitor.
xrof out outf vss rhigh w=0.5u l=154u b=0 $ 500 kOhm, rhigh keeps it short
xcof outf vss cap_cmim w=8.2u l=8.2u $ 0.1 pF, a 50 ns low-pass with the 500 kOhm
xeqnin1 eqnd rep eqns vss sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ narrow N pair, high gate voltage keeps it saturated with vp low
xeqnin2 vp outf eqns vss sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ N pair
xeqpld1 eqnd eqnd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ N pair load
xeqpld2 vp eqnd vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ N pair load
xeqntail eqns i_ref vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.85p as=1.7p pd=5.68u ps=11.36u $ 25 uA mirror, 19 to 32 uA at the window top, starved below mid-window
xeqpin1 eqpd rep eqps vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ P pair, works below 0.6 V
xeqpin2 vp outf eqps vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ P pair
xeqnld1 eqpd eqpd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ P pair load
xeqnld2 vp eqpd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ P pair load
xeqptail eqps vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 25 uA mirror, 22 to 35 uA at the window bottom, starved above mid-window

* The zero must stay below the loop's crossover (4 to 24 MHz over corners and window). At
* 2 kOhm it sat above it, and the loop rang with 22 to 30 degrees of margin.
xrzero vp vz vss rppd w=1u l=23u b=0 $ 6 kOhm, zero near 5 MHz
xczero vz vdd cap_cmim w=59.4u l=59.4u $ 5.3 pF

* hold dump at the output voltage
* While one side drives the output, the other side's idle current runs into dump. The
* cascode node follows dump, and the pulse that ends the pairing then recharges it from
* the filter, so dump carries a large capacitor and a buffer with 100 uA tails.
xdbnin1 dbnd out dbns vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ N pair, works above 0.6 V
xdbnin2 dump dump dbns vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ N pair
xdbpld1 dbnd dbnd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ N pair load
xdbpld2 dump dbnd vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u $ N pair load
xdbntail dbns i_ref vss vss sg13_lv_nmos w=20u l=1u ng=8 ad=3.4p as=4.25p pd=22.72u ps=28.4u $ 100 uA mirror, 91 to 138 uA at the window top, starved at the bottom
xdbpin1 dbpd out dbps vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ P pair, works below 0.6 V
xdbpin2 dump dump dbps vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ P pair
xdbnld1 dbpd dbpd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ P pair load
xdbnld2 dump dbpd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ P pair load
xdbptail dbps vpb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u $ 100 uA mirror, 85 to 137 uA at the window bottom, starved at the top

xcdump dump vss cap_cmim w=54.7u l=54.7u $ 4.5 pF, takes the idle source's 120 to 180 fC of a 600 ps pulse

* disable
* cp_en opens the output path only, so the sources and the equaliser stay settled
* and the first pulse after enable already has the full, matched current.
xmpen out enb upo vdd sg13_lv_pmos w=56u l=0.13u ng=14 ad=9.52p as=10.88p pd=60.76u ps=69.44u $ as the up switch, 25 mV on
xmnen out cp_en dno vss sg13_lv_nmos w=28u l=0.13u ng=14 ad=4.76p as=5.44p pd=32.76u ps=37.44u $ as the down switch
.ends cp
