.subckt pll_top vdd vss ref_in clk_out div_out band0 band1 band2 band3 band4 band5
+ icp0 icp1 icp2 icp3 icp4 icp5 m0 m1 m2 a0 a1 preset div_load lock_window lock_window_wide
+ post0 post1 bypass hold pd held

* BIAS AND LOOP FILTER
xbias vdd vss preset nbias pbias vmid pd pll_bias
xfilter vdd vss vctrl vmid preset pll_lf

* DETECTOR AND PUMP
xpfd vdd vss ref_in div_out preset up up_b dn dn_b lock_window lock_window_wide pll_pfd
xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl pd pll_cp

* RING, DIVIDER, POST-DIVIDER AND OUTPUT
xring vdd vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring pd pll_vco
xdivider vdd vss ring m0 m1 m2 a0 a1 div_load div_out pd pll_div
xpostdiv vdd vss ring ref_in post0 post1 bypass hold pd post_out held pll_postdiv
xbuffer vdd vss post_out clk_out pll_outbuf

* WIRE LOADS
cwire_nbias nbias vss 0.15f
cwire_pbias pbias vss 0.15f
cwire_vmid vmid vss 0.15f
cwire_vctrl vctrl vss 0.15f
cwire_up up vss 0.15f
cwire_up_b up_b vss 0.15f
cwire_dn dn vss 0.15f
cwire_dn_b dn_b vss 0.15f
cwire_lock_window lock_window vss 0.15f
cwire_lock_window_wide lock_window_wide vss 0.15f
cwire_ring ring vss {0.15f*wire_div}
cwire_div_out div_out vss {0.15f*wire_div}
cwire_pd pd vss 0.15f
cwire_post_out post_out vss 0.15f
.ends pll_top
