* KAHTI PLL top level
.subckt pll ref_in en band0 band1 band2 hold cp_en clk_log clk_mon outp outn vdd vss

* reference input
xref ref_pfd ref_in vdd vss sg13g2_inv_2

* bias
xbias en i_cp i_vco i_cml1 i_cml2 i_c2c i_buf v_mid vdd vss bias

* phase detector, pump and filter
xpfd ref_pfd fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_out i_cp cp_en vdd vss cp
xlpf cp_out vtune hold v_mid vdd vss lpf

* oscillator and coil
xvco vco_p vco_n vtune i_vco band0 band1 band2 hold vdd vss vco_core
xcoil vco_p vco_n coil_ct vdd vss coil

* feedback divider
xdiv1 vco_p vco_n div1_p div1_n i_cml1 vdd vss cml_div2
xdiv2 div1_p div1_n div2_p div2_n i_cml2 vdd vss cml_div2 scale=0.5
xc2c div2_p div2_n clk1g6 i_c2c vdd vss cml2cmos
xfb1 clk1g6 fb_d1 fb_d1b vdd vss tspc_div2
xfb2 fb_d1 fb_d2 fb_d2b vdd vss tspc_div2
xfb3 fb_d2 fb fbb vdd vss tspc_div2

* monitor and logic clocks
* The monitor divider counts fb's falling edges, so in lock every clk_mon edge falls
* 2.5 ns from both clk_log edges and the lock detector never samples on a clk_mon edge.
xmon1 fbb mon_d1 mon_d1b vdd vss tspc_div2
xmon2 mon_d1 clk_mon clk_monb vdd vss tspc_div2
xlog ref_pfd clk_log clk_logb vdd vss tspc_div2

* output buffer
xbuf vco_p vco_n outp outn i_buf vdd vss outbuf

* estimated wire loads
* About 0.2 fF per um of route over the substrate, from the block placement planned
* around the coil. They go when the blocks are drawn and extracted. The tank nodes
* carry none, because the drawn core's extraction holds their wiring up to the coil.
xcw_vtune vtune vss cparasitic c=8f $ 40 um from the filter to the varactors
xcw_cp_out cp_out vss cparasitic c=6f $ 30 um from the pump to the filter
xcw_div1_p div1_p vss cparasitic c=5f $ 25 um between the CML stages
xcw_div1_n div1_n vss cparasitic c=5f $ 25 um between the CML stages
xcw_div2_p div2_p vss cparasitic c=5f $ 25 um between the CML stages
xcw_div2_n div2_n vss cparasitic c=5f $ 25 um between the CML stages
xcw_clk1g6 clk1g6 vss cparasitic c=4f $ 20 um into the first TSPC flop
xcw_fb fb vss cparasitic c=10f $ 50 um from the divider to the PFD
xcw_ref_pfd ref_pfd vss cparasitic c=10f $ 50 um from the input to the PFD
xcw_up up vss cparasitic c=4f $ 20 um from the PFD to the pump
xcw_dn dn vss cparasitic c=4f $ 20 um from the PFD to the pump
xcw_upb upb vss cparasitic c=4f $ 20 um from the PFD to the pump
xcw_dnb dnb vss cparasitic c=4f $ 20 um from the PFD to the pump
xcw_clk_mon clk_mon vss cparasitic c=15f $ 75 um to the logic
xcw_clk_log clk_log vss cparasitic c=15f $ 75 um to the logic
xcw_v_mid v_mid vss cparasitic c=10f $ 50 um from the bias to the filter
.ends pll
