bias and ring start-up from pd: the supply up, pd falling at 10 ns
.include header.spice
.include cells.spice
.include params.spice
* trap at reltol 3e-3 and no charge floor reads the starve node 0.4 ns sooner than the supply-ramp
* run's options, in 49 CPU-s against 108 (tt, hand runs); it stalls on vdd at ff, where the
* supply-ramp run's options follow (startup.py)
.include integration.spice

* SUPPLY
* 10 Ohm of source resistance: pad, bond wire and the regulator's output
Vsupply supply 0 {vdd}
Rsupply supply vdd 10
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STATIC INPUTS
* preset high and the steering idle, as the controller holds them through power-down and the
* wake wait; band 63, as in the supply-ramp run
Xpreset vdd preset vdd vss driver
Xhigh vdd high vdd vss driver
Xlow vss low vdd vss driver
* pd high from the start and falling at 10 ns: the operating point with pd high does not converge
* (the pump's and ring's mirrors carry no current), so every node starts from zero with the supply
* up; the bias sits in power-down within 2 ns
Vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Xpd pd_source pd vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid pd pll_bias
Xpump vdd vss low high low high high high high high high high nbias pbias vctrl pll_cp
Xfilter vdd vss vctrl vmid preset pll_lf
Xring vdd vss vctrl high high high high high high nbias pbias preset ring pll_vco
Xbuffer vdd vss ring clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_preset preset vss 0.15f
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f
Cwire_pd pd vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_vctrl vctrl vss 0.15f
Cwire_ring ring vss 0.15f
Cwire_clk_out clk_out vss 0.15f

.control
* stop at the end of the controller's wake wait, 100 ns after pd falls; the last 10 ns must hold
* still or the bench fails
tran 20p 110n 0 10p uic
set wr_singlescale
wrdata wake.txt v(nbias) v(pbias) v(vmid) v(vdd) v(xring.starve_p) v(xring.bias_ring) v(ring)
.endc
.end
