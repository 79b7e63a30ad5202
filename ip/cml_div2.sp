* CML divide-by-2
* scale sets every width and current against the 6.4 GHz instance (scale=1, 100 uA into
* i_tail, 2 mA of tail). The 3.2 GHz instance uses scale=0.5 (50 uA, 1 mA) and gets twice
* the load resistance, so both give the same swing.
.subckt cml_div2 inp inn outp outn i_tail vdd vss scale=1

* device sizes
.param wck={12u*scale} wsn={12u*scale} whd={16u*scale} wdi={10u*scale} wtl={128u*scale}
.param wfd={wck/4} wfs={wsn/2} wfh={whd/2} wfi={wdi/2} wft={wtl/16}
.param rl={1.8u/scale}

* input coupling and clock bias
* The VCO common mode (VDD/2) leaves no headroom under the clock pair, so the clock is
* AC-coupled and re-biased at 0.72 VDD from an rppd divider. At 0.65 VDD the tail node fell
* below 0.1 V at ss, 1.14 V and 125 C, and with the passives at bcs the second stage stopped
* dividing.
xcp inp ckp cap_cmim w=10u l=10u                $ 150 fF, 4x the clock gate load
xcn inn ckn cap_cmim w=10u l=10u                $ 150 fF, 4x the clock gate load
xrbp ckp vb vss rppd w=0.5u l=40u b=0           $ 20 kOhm, high-pass near 50 MHz
xrbn ckn vb vss rppd w=0.5u l=40u b=0           $ 20 kOhm, high-pass near 50 MHz
xrtop vdd vb vss rppd w=0.5u l=28u b=0          $ 14 kOhm top of the 0.72 VDD divider
xrbot vb vss vss rppd w=0.5u l=72u b=0          $ 36 kOhm bottom of the 0.72 VDD divider
xcb vb vss cap_cmim w=10u l=10u                 $ filters the shared bias node

* tail mirror
xmdi i_tail i_tail vss vss sg13_lv_nmos w={wdi} l=0.2u ng=2 as={wfi*0.68u} ad={wfi*0.38u} ps={2*(2*wfi+0.68u)} pd={2*(wfi+0.38u)}   $ diode, 10 uA/um at the pin current
xmtm tm i_tail vss vss sg13_lv_nmos w={wtl} l=0.2u ng=16 as={wft*(0.68u+7*0.38u)} ad={wft*8*0.38u} ps={2*(9*wft+0.68u+7*0.38u)} pd={16*(wft+0.38u)}   $ master tail, 13x the diode, wide for a low saturation voltage
xmts ts i_tail vss vss sg13_lv_nmos w={wtl} l=0.2u ng=16 as={wft*(0.68u+7*0.38u)} ad={wft*8*0.38u} ps={2*(9*wft+0.68u+7*0.38u)} pd={16*(wft+0.38u)}   $ slave tail, 13x the diode, wide for a low saturation voltage

* master latch, tracks while ckp is high
xmc1 sm ckp tm vss sg13_lv_nmos w={wck} l=0.13u ng=4 as={wfd*(0.68u+0.38u)} ad={wfd*2*0.38u} ps={2*(3*wfd+0.68u+0.38u)} pd={4*(wfd+0.38u)}   $ clock switch, wide for a small clock swing
xmc2 hm ckn tm vss sg13_lv_nmos w={wck} l=0.13u ng=4 as={wfd*(0.68u+0.38u)} ad={wfd*2*0.38u} ps={2*(3*wfd+0.68u+0.38u)} pd={4*(wfd+0.38u)}   $ clock switch, wide for a small clock swing
xms1 mn outn sm vss sg13_lv_nmos w={wsn} l=0.13u ng=2 as={wfs*0.68u} ad={wfs*0.38u} ps={2*(2*wfs+0.68u)} pd={2*(wfs+0.38u)}   $ sense pair, from the inverted slave
xms2 mp outp sm vss sg13_lv_nmos w={wsn} l=0.13u ng=2 as={wfs*0.68u} ad={wfs*0.38u} ps={2*(2*wfs+0.68u)} pd={2*(wfs+0.38u)}   $ sense pair, from the inverted slave
xmh1 mn mp hm vss sg13_lv_nmos w={whd} l=0.13u ng=2 as={wfh*0.68u} ad={wfh*0.38u} ps={2*(2*wfh+0.68u)} pd={2*(wfh+0.38u)}   $ hold pair, wide so the latch holds at 3 GHz
xmh2 mp mn hm vss sg13_lv_nmos w={whd} l=0.13u ng=2 as={wfh*0.68u} ad={wfh*0.38u} ps={2*(2*wfh+0.68u)} pd={2*(wfh+0.38u)}   $ hold pair, wide so the latch holds at 3 GHz
xrm1 vdd mp vss rppd w=1u l={rl} b=0            $ 530 Ohm at scale 1, 0.5 V swing
* Lengthen one master load by 2 % so that a noiseless simulation leaves the balanced
* state. The offset is a few mV, below the mismatch of a real latch.
xrm2 vdd mn vss rppd w=1u l={rl*1.02} b=0       $ 2 % long for start-up

* slave latch, tracks while ckn is high
xmc3 ss ckn ts vss sg13_lv_nmos w={wck} l=0.13u ng=4 as={wfd*(0.68u+0.38u)} ad={wfd*2*0.38u} ps={2*(3*wfd+0.68u+0.38u)} pd={4*(wfd+0.38u)}   $ clock switch, as the master
xmc4 hs ckp ts vss sg13_lv_nmos w={wck} l=0.13u ng=4 as={wfd*(0.68u+0.38u)} ad={wfd*2*0.38u} ps={2*(3*wfd+0.68u+0.38u)} pd={4*(wfd+0.38u)}   $ clock switch, as the master
xms3 outn mp ss vss sg13_lv_nmos w={wsn} l=0.13u ng=2 as={wfs*0.68u} ad={wfs*0.38u} ps={2*(2*wfs+0.68u)} pd={2*(wfs+0.38u)}   $ sense pair, as the master
xms4 outp mn ss vss sg13_lv_nmos w={wsn} l=0.13u ng=2 as={wfs*0.68u} ad={wfs*0.38u} ps={2*(2*wfs+0.68u)} pd={2*(wfs+0.38u)}   $ sense pair, as the master
xmh3 outn outp hs vss sg13_lv_nmos w={whd} l=0.13u ng=2 as={wfh*0.68u} ad={wfh*0.38u} ps={2*(2*wfh+0.68u)} pd={2*(wfh+0.38u)}   $ hold pair, as the master
xmh4 outp outn hs vss sg13_lv_nmos w={whd} l=0.13u ng=2 as={wfh*0.68u} ad={wfh*0.38u} ps={2*(2*wfh+0.68u)} pd={2*(wfh+0.38u)}   $ hold pair, as the master
xrs1 vdd outp vss rppd w=1u l={rl} b=0            $ as the master load
xrs2 vdd outn vss rppd w=1u l={rl} b=0            $ as the master load

.ends cml_div2
