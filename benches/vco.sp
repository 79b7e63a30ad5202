* vco band and tuning curves

* blocks other than the core and its bank
* signoff drops an include whose cell the configuration lists, so a configuration of
* the drawn core alone still gets these.
.include "$ROOT/ip/bias.sp"
.include "$ROOT/ip/cml_div2.sp"
.include "$ROOT/ip/outbuf.sp"
.include "$ROOT/ip/lpf.sp"

* supplies, split to measure each block's current
vdd vdd 0 {vdd}
vddcore vddc 0 {vdd}
vddbuf vddb 0 {vdd}
.csparam supply={vdd}

* bias, en tied high through the logic's output resistance
xren vdd en 0 rppd w=2u l=1.5u b=0
xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd 0 bias

* input devices of the blocks left out: pump (without its cascode), second divider, converter
xcp_in i_cp i_cp 0 0 sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u
xdiv2_in i_cml2 i_cml2 0 0 sg13_lv_nmos w=2.5u l=0.2u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u
xc2c_in i_c2c i_c2c 0 0 sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tuning voltage through the loop filter
* The source drives the filter input as the pump holds it at these time scales, so
* vtune sees R3 and carries the tank's ripple at twice the carrier as in the loop.
* Every run starts from its operating point, which puts C1 at the tuning voltage.
vtune vts 0 dc 0.6
xlpf vts vtune hold v_mid vdd 0 lpf

* band bits through the logic's output resistance
vbit0 bs0 0 dc 0
vbit1 bs1 0 dc 0
vbit2 bs2 0 dc 0
xrbit0 bs0 band0 0 rppd w=2u l=1.5u b=0
xrbit1 bs1 band1 0 rppd w=2u l=1.5u b=0
xrbit2 bs2 band2 0 rppd w=2u l=1.5u b=0

* hold released, as in lock
* Every run starts from its operating point, where the tail gate filter sits at the
* diode voltage, as it does once hold has been asserted for the start-up wait.
vhold hs 0 dc 0
xrhold hs hold 0 rppd w=2u l=1.5u b=0

* oscillator and coil
xcore outp outn vtune i_vco band0 band1 band2 hold vddc 0 vco_core
xcoil outp outn ct vddc 0 coil

* first divider as the oscillator load, its outputs loaded like the second divider input
xdiv outp outn divp divn i_cml1 vdd 0 cml_div2
xcdivp divp 0 cap_cmim w=4u l=4u
xcdivn divn 0 cap_cmim w=4u l=4u

* output buffer into the serializer input (80 fF gate and 40 fF wire a side)
xbuf outp outn serp sern i_buf vddb 0 outbuf
xcserp serp 0 cap_cmim w=9u l=9u
xcsern sern 0 cap_cmim w=9u l=9u

* start-up kick of 6 fC
ikick 0 outp pulse(0 200u 20p 10p 10p 20p 1)

.option method=trap
.save v(outp) v(outn) v(serp) v(sern) v(vtune) i(vddcore) i(vddbuf)

.control
set num_threads=1

* sweep every band over seven points of the tuning window
* Each point runs 6 ns at 2.8 ps (50 steps a cycle at 7 GHz). The post script
* measures over the last 2 ns. The bank and varactor bias nodes still drift with a
* time constant near 10 ns, which leaves the frequency about 0.1 % low.
let vlow = 0.3
let vhigh = supply - 0.3
echo "band index vtune" > vco_points.txt
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor(($band - 4*bit2)/2)
  let bit0 = $band - 4*bit2 - 2*bit1
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  foreach index 0 1 2 3 4 5 6
    let vt = vlow + $index*(vhigh - vlow)/6
    alter vtune dc = $&vt
    tran 2.8p 6n 0 2.8p
    wrdata vco_b{$band}_{$index}.dat v(outp) v(outn) v(serp) v(sern) i(vddcore) i(vddbuf) v(vtune)
    echo "{$band} {$index} $&vt" >> vco_points.txt
    destroy all
  end
end
.endc
.end
