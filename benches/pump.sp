* KAHTI pump bench: PFD, charge pump and loop filter near lock

.param tphase=0
.param vlo=0.3 vhi={vdd-0.3} vmid={vdd/2}
.csparam supply={vdd}

* supplies, split to read the power of each block in the mid copy
vdd vdd 0 {vdd}
vddbias vdd vddbias 0
vddpfd vdd vddpfd 0
vddcp vdd vddcp 0

* bias: the 50 uA outputs feed the pumps, the others the oscillator, divider and buffer
xbias vdd icp_mid icp_vco icp_cml1 icp_lo icp_hi icp_buf v_mid vddbias 0 bias

* oscillator for K_vco, band 3, tail from the bias block, supply off during the pump run
vddvco vddvco 0 0
vtune vts 0 {vmid}
xrtune vts vtune 0 rppd w=2u l=3u b=0
xvco vco_p vco_n vtune icp_vco vddvco vddvco 0 vddvco 0 vco_core
xcoil vco_p vco_n vco_ct vddvco 0 coil
xdiv vco_p vco_n div_p div_n icp_cml1 vddvco 0 cml_div2
xcdivp div_p 0 cap_cmim w=4u l=4u
xcdivn div_n 0 cap_cmim w=4u l=4u
xbuf vco_p vco_n ser_p ser_n icp_buf vddvco 0 outbuf
xcserp ser_p 0 cap_cmim w=9u l=9u
xcsern ser_n 0 cap_cmim w=9u l=9u
* start-up kick of 4 fC
ikick 0 vco_p pulse(0 200u 20p 10p 10p 20p 1)


* copy lo: clocks from 50 ohm with 50 ps edges through kit inverters, staggered between copies
vref_lo rs_lo 0 pulse(0 {vdd} 1.2n 50p 50p 2.45n 5n)
rref_lo rs_lo rin_lo 50
xiref_lo ref_lo rin_lo vdd 0 sg13g2_inv_2
vfb_lo fs_lo 0 pulse(0 {vdd} {1.2n+tphase} 50p 50p 2.45n 5n)
rfb_lo fs_lo fin_lo 50
xifb_lo fb_lo fin_lo vdd 0 sg13g2_inv_2
xpfd_lo ref_lo fb_lo up_lo upb_lo dn_lo dnb_lo vdd 0 pfd
xcp_lo up_lo upb_lo dn_lo dnb_lo cpo_lo icp_lo vdd vdd 0 cp
vin_lo cpo_lo in_lo 0
xlpf_lo in_lo vt_lo 0 v_mid vdd 0 lpf
* estimated loads: varactors on vtune, wires
xcvar_lo vt_lo 0 cparasitic c=400f
xcw_vt_lo vt_lo 0 cparasitic c=8f
xcw_cpo_lo cpo_lo 0 cparasitic c=6f
xcw_ref_lo ref_lo 0 cparasitic c=10f
xcw_fb_lo fb_lo 0 cparasitic c=10f
xcw_up_lo up_lo 0 cparasitic c=4f
xcw_upb_lo upb_lo 0 cparasitic c=4f
xcw_dn_lo dn_lo 0 cparasitic c=4f
xcw_dnb_lo dnb_lo 0 cparasitic c=4f
.ic v(in_lo)={vlo} v(cpo_lo)={vlo} v(xlpf_lo.nz)={vlo} v(vt_lo)={vlo} v(xcp_lo.outf)={vlo}
.ic v(xpfd_lo.xffup.net5)=0 v(xpfd_lo.xffdn.net5)=0

* copy mid: clocks from 50 ohm with 50 ps edges through kit inverters, staggered between copies
vref_mid rs_mid 0 pulse(0 {vdd} 1.5n 50p 50p 2.45n 5n)
rref_mid rs_mid rin_mid 50
xiref_mid ref_mid rin_mid vdd 0 sg13g2_inv_2
vfb_mid fs_mid 0 pulse(0 {vdd} {1.5n+tphase} 50p 50p 2.45n 5n)
rfb_mid fs_mid fin_mid 50
xifb_mid fb_mid fin_mid vdd 0 sg13g2_inv_2
xpfd_mid ref_mid fb_mid up_mid upb_mid dn_mid dnb_mid vddpfd 0 pfd
xcp_mid up_mid upb_mid dn_mid dnb_mid cpo_mid icp_mid vdd vddcp 0 cp
vin_mid cpo_mid in_mid 0
xlpf_mid in_mid vt_mid 0 v_mid vdd 0 lpf
* estimated loads: varactors on vtune, wires
xcvar_mid vt_mid 0 cparasitic c=400f
xcw_vt_mid vt_mid 0 cparasitic c=8f
xcw_cpo_mid cpo_mid 0 cparasitic c=6f
xcw_ref_mid ref_mid 0 cparasitic c=10f
xcw_fb_mid fb_mid 0 cparasitic c=10f
xcw_up_mid up_mid 0 cparasitic c=4f
xcw_upb_mid upb_mid 0 cparasitic c=4f
xcw_dn_mid dn_mid 0 cparasitic c=4f
xcw_dnb_mid dnb_mid 0 cparasitic c=4f
.ic v(in_mid)={vmid} v(cpo_mid)={vmid} v(xlpf_mid.nz)={vmid} v(vt_mid)={vmid} v(xcp_mid.outf)={vmid}
.ic v(xpfd_mid.xffup.net5)=0 v(xpfd_mid.xffdn.net5)=0

* copy hi: clocks from 50 ohm with 50 ps edges through kit inverters, staggered between copies
vref_hi rs_hi 0 pulse(0 {vdd} 1.8n 50p 50p 2.45n 5n)
rref_hi rs_hi rin_hi 50
xiref_hi ref_hi rin_hi vdd 0 sg13g2_inv_2
vfb_hi fs_hi 0 pulse(0 {vdd} {1.8n+tphase} 50p 50p 2.45n 5n)
rfb_hi fs_hi fin_hi 50
xifb_hi fb_hi fin_hi vdd 0 sg13g2_inv_2
xpfd_hi ref_hi fb_hi up_hi upb_hi dn_hi dnb_hi vdd 0 pfd
xcp_hi up_hi upb_hi dn_hi dnb_hi cpo_hi icp_hi vdd vdd 0 cp
vin_hi cpo_hi in_hi 0
xlpf_hi in_hi vt_hi 0 v_mid vdd 0 lpf
* estimated loads: varactors on vtune, wires
xcvar_hi vt_hi 0 cparasitic c=400f
xcw_vt_hi vt_hi 0 cparasitic c=8f
xcw_cpo_hi cpo_hi 0 cparasitic c=6f
xcw_ref_hi ref_hi 0 cparasitic c=10f
xcw_fb_hi fb_hi 0 cparasitic c=10f
xcw_up_hi up_hi 0 cparasitic c=4f
xcw_upb_hi upb_hi 0 cparasitic c=4f
xcw_dn_hi dn_hi 0 cparasitic c=4f
xcw_dnb_hi dnb_hi 0 cparasitic c=4f
.ic v(in_hi)={vhi} v(cpo_hi)={vhi} v(xlpf_hi.nz)={vhi} v(vt_hi)={vhi} v(xcp_hi.outf)={vhi}
.ic v(xpfd_hi.xffup.net5)=0 v(xpfd_hi.xffdn.net5)=0

* The operating point can leave one flop set, which would pump for the first
* nanoseconds, so the .ic lines above start both flops clear (net5 drives Q).

* static pumps for the up and down currents at both window ends, fed by two more bias
* blocks with receiving diodes on their other outputs
xbiasst vdd icp_uplo icp_vco2 icp_cml12 icp_dnlo icp_uphi icp_buf2 v_mid2 vdd 0 bias
xbiasst2 vdd icp_dnhi icp_vco3 icp_cml13 icp_spare2 icp_spare3 icp_buf3 v_mid3 vdd 0 bias
xd_icp_vco2 icp_vco2 icp_vco2 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_cml12 icp_cml12 icp_cml12 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_buf2 icp_buf2 icp_buf2 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_vco3 icp_vco3 icp_vco3 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_cml13 icp_cml13 icp_cml13 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_buf3 icp_buf3 icp_buf3 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xd_icp_spare2 icp_spare2 icp_spare2 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xd_icp_spare3 icp_spare3 icp_spare3 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vstlo stlo 0 {vlo}
vsuplo stlo ouplo 0
vsdnlo stlo odnlo 0
xcpuplo vdd 0 0 vdd ouplo icp_uplo vdd vdd 0 cp
xcpdnlo 0 vdd vdd 0 odnlo icp_dnlo vdd vdd 0 cp
vsthi sthi 0 {vhi}
vsuphi sthi ouphi 0
vsdnhi sthi odnhi 0
xcpuphi vdd 0 0 vdd ouphi icp_uphi vdd vdd 0 cp
xcpdnhi 0 vdd vdd 0 odnhi icp_dnhi vdd vdd 0 cp

.control
set wr_singlescale

* measure the static currents at both window ends
* A short transient from the preset .ic stands in for op, which finds no solution
* with the pump outputs of the three copies floating.
tran 5p 2n 0 5p
let last = length(time) - 1
let iup_lo_ua = -i(vsuplo)[last] * 1e6
let idn_lo_ua = i(vsdnlo)[last] * 1e6
let iup_hi_ua = -i(vsuphi)[last] * 1e6
let idn_hi_ua = i(vsdnhi)[last] * 1e6
print iup_lo_ua idn_lo_ua iup_hi_ua idn_hi_ua
wrdata static.txt iup_lo_ua idn_lo_ua iup_hi_ua idn_hi_ua

* K_vco from two short oscillator runs at v_mid -+ 50 mV
alter vddvco dc = $&supply
let vtune_lo = supply / 2 - 0.05
alter vtune dc = $&vtune_lo
tran 2.8p 6n 0 2.8p
let vco_diff = v(vco_p) - v(vco_n)
meas tran tstart_lo when vco_diff=0 rise=22
meas tran tstop_lo when vco_diff=0 rise=36
* Keep the low-side result in a variable, as the next run opens a new plot.
let fvco_lo = 14 / (tstop_lo - tstart_lo)
set fvco_lo = "$&fvco_lo"
let vtune_hi = supply / 2 + 0.05
alter vtune dc = $&vtune_hi
tran 2.8p 6n 0 2.8p
let vco_diff = v(vco_p) - v(vco_n)
meas tran tstart_hi when vco_diff=0 rise=22
meas tran tstop_hi when vco_diff=0 rise=36
let fvco_lo = $fvco_lo
let fvco_hi = 14 / (tstop_hi - tstart_hi)
let kvco_mhz_per_v = abs(fvco_hi - fvco_lo) / 0.1 / 1e6
let fvco_mid_ghz = (fvco_hi + fvco_lo) / 2e9
print fvco_mid_ghz kvco_mhz_per_v
wrdata kvco.txt kvco_mhz_per_v
alter vddvco dc = 0

* run near lock
tran 1p 60n 0 3p
let half = supply / 2

* reset pulse (overlap of up and down at half supply) and power
meas tran up_rise when v(up_mid)=$&half rise=10
meas tran up_fall when v(up_mid)=$&half fall=10
meas tran dn_rise when v(dn_mid)=$&half rise=10
meas tran dn_fall when v(dn_mid)=$&half fall=10
meas tran ibias avg i(vddbias) from=40n to=60n
meas tran ipfd avg i(vddpfd) from=40n to=60n
meas tran icp avg i(vddcp) from=40n to=60n
let reset_pulse_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
let up_width_ps = (up_fall - up_rise) * 1e12
let dn_width_ps = (dn_fall - dn_rise) * 1e12
let power_bias_mw = ibias * 2 * half * 1e3
let power_pfd_mw = ipfd * 2 * half * 1e3
let power_cp_mw = icp * 2 * half * 1e3
print reset_pulse_ps up_width_ps dn_width_ps power_bias_mw power_pfd_mw power_cp_mw

* ripple on vtune and pump charge for the post script
linearize v(vt_lo) v(vt_mid) v(vt_hi) i(vin_lo) i(vin_mid) i(vin_hi)
wrdata ripple.txt v(vt_lo) v(vt_mid) v(vt_hi) i(vin_lo) i(vin_mid) i(vin_hi)
.endc
.end
