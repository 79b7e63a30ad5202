KAHTI feedback divider chain
* VCO drive, each side through its source resistance
.param fin=6.4e9 amp=0.35 vcm={vdd/2}
vsp sp 0 sin({vcm} {amp} {fin} 0 0 0)
vsn sn 0 sin({vcm} {amp} {fin} 0 0 180)
xrsp sp vp 0 rppd w=10u l=1.7u b=0    $ 51 Ohm
xrsn sn vn 0 rppd w=10u l=1.7u b=0    $ 51 Ohm

* reference through 50 Ohm into the kit inverter
vref ref_src 0 pulse(0 {vdd} 0.1n 50p 50p 2.45n 5n)
xrref ref_src ref_in 0 rppd w=10u l=1.7u b=0    $ 51 Ohm
xinv ref ref_in vdd 0 sg13g2_inv_2

* supplies, one a block
vdd vdd 0 {vdd}
vd1 vdd_d1 0 {vdd}
vd2 vdd_d2 0 {vdd}
vc2c vdd_c2c 0 {vdd}
vfb vdd_fb 0 {vdd}
vmon vdd_mon 0 {vdd}
vlog vdd_log 0 {vdd}

* bias block on its own supply, en tied high through the logic's output resistance
vib vdd_bias 0 {vdd}
xren vdd_bias en 0 rppd w=2u l=1.5u b=0
xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd_bias 0 bias

* input devices of the blocks left out: pump (without its cascode), oscillator tail, buffer
xcp_in i_cp i_cp 0 0 sg13_lv_nmos w=10u l=1u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u
xvco_in i_vco i_vco 0 0 sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xbuf_in i_buf i_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* chain
xd1 vp vn d1p d1n i_cml1 vdd_d1 0 cml_div2 scale=1
xd2 d1p d1n d2p d2n i_cml2 vdd_d2 0 cml_div2 scale=0.5
xc2c d2p d2n c16 i_c2c vdd_c2c 0 cml2cmos
xt1 c16 t1 t1b vdd_fb 0 tspc_div2
xt2 t1 t2 t2b vdd_fb 0 tspc_div2
xt3 t2 fb fbb vdd_fb 0 tspc_div2
xt4 fbb m1 m1b vdd_mon 0 tspc_div2
xt5 m1 clk_mon clk_monb vdd_mon 0 tspc_div2
xt6 ref clk_log clk_logb vdd_log 0 tspc_div2

* loads: PFD and logic flop clocks, estimated wires
xpfd pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpfdr pfdr_q pfdr_qn ref vdd vdd vdd 0 sg13g2_dfrbp_1
xlog log_q log_qn clk_mon vdd vdd vdd 0 sg13g2_dfrbp_1
xlogr logr_q logr_qn clk_log vdd vdd vdd 0 sg13g2_dfrbp_1
cw_vp vp 0 10f
cw_vn vn 0 10f
cw_d1p d1p 0 5f
cw_d1n d1n 0 5f
cw_d2p d2p 0 5f
cw_d2n d2n 0 5f
cw_c16 c16 0 3f
cw_t1 t1 0 2f
cw_t2 t2 0 2f
cw_fb fb 0 10f
cw_m1 m1 0 2f
cw_mon clk_mon 0 10f
cw_ref ref 0 10f
cw_log clk_log 0 10f

.option method=trap

* start each TSPC flop from a known state
* A TSPC toggle flop has no DC state, and without these the operating point fails at ss
* and -40 C.
.ic v(xt1.nc)=0 v(xt2.nc)=0 v(xt3.nc)=0 v(xt4.nc)=0 v(xt5.nc)=0 v(xt6.nc)=0
.control
* run the chain at 6.4 GHz
save all @n.xbias.xmpcml1.nsg13_lv_pmos[ids] @n.xbias.xmpcml2.nsg13_lv_pmos[ids] @n.xbias.xmpc2c.nsg13_lv_pmos[ids]
tran 3p 80n 0 3p
wrdata div_main.txt v(vp,vn) v(d1p,d1n) v(d2p,d2n) v(c16) v(t1) v(t2) v(fb) v(m1) v(clk_mon) i(vd1) i(vd2) i(vc2c) i(vfb) i(vmon) i(vib) v(ref) v(clk_log) i(vlog) @n.xbias.xmpcml1.nsg13_lv_pmos[ids] @n.xbias.xmpcml2.nsg13_lv_pmos[ids] @n.xbias.xmpc2c.nsg13_lv_pmos[ids]
destroy all

* check the ends of the VCO range
foreach freq 5.9e9 6.95e9
  alterparam fin=$freq
  reset
  tran 2.8p 30n 0 2.8p
  wrdata div_f{$freq}.txt v(vp,vn) v(d1p,d1n) v(d2p,d2n) v(c16) v(t1) v(t2) v(fb)
  destroy all
end

* search the smallest input that the first stage divides
alterparam fin=6.4e9
foreach level 0.6 0.25 0.18 0.12 0.08 0.05 0.035 0.025
  alterparam amp=$level
  reset
  tran 3p 6n 0 3p
  wrdata div_a{$level}.txt v(vp,vn) v(d1p,d1n)
  destroy all
end
.endc
.end
