bias and ring start-up: supply ramped from zero in 20 ns through a source resistance
.include header.spice
.include cells.spice
.include params.spice
* trap stalls on vdd near the end of the ramp at ff unless both its charge floor and its
* truncation tolerance are tightened; a 1 GOhm shunt, 20 pF of decoupling or gear did not
* hold at every corner. trtol=3 runs in half the time of trtol=1 and moves the start-up by
* under 1 ns at tt and ss. KLU as well: with the power-down devices the run stalled on vdd at
* 90 ns at ff without it
.options method=trap chgtol=1e-16 trtol=3 klu

* SUPPLY
* 10 Ohm of source resistance: pad, bond wire and the regulator's output
Vsupply supply 0 pwl(0 0 20n {vdd})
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
* preset high and the steering idle, as the controller holds them through power-up;
* band 63, the slowest, so that 10 ps steps resolve the ring; at 20 ps trap stalls on vdd near 17 ns at tt
Xpreset vdd preset vdd vss driver
Xhigh vdd high vdd vss driver
Xlow vss low vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid low pll_bias
Xpump vdd vss low high low high high high high high high high nbias pbias vctrl low pll_cp
Xfilter vdd vss vctrl vmid preset pll_lf
Xring vdd vss vctrl high high high high high high nbias pbias preset ring low pll_vco
Xbuffer vdd vss ring clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_preset preset vss 0.15f
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_vctrl vctrl vss 0.15f
Cwire_ring ring vss 0.15f
Cwire_clk_out clk_out vss 0.15f

.control
* every node from zero, as at power-up
* stop at the end of the controller's bias wait, 100 ns after the ramp: the starve node settles
* 42 to 79 ns after it, and the last 10 ns must hold still or the bench fails
tran 20p 120n 0 10p uic
set wr_singlescale
wrdata start.txt v(nbias) v(pbias) v(vmid) v(vdd) v(xring.starve_p) v(xring.bias_ring) v(ring)
.endc
.end
