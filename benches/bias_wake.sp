bias and ring start-up from power-down: pd falls with the supply steady
.include header.spice
.include cells.spice
.include params.spice
* as the supply-ramp deck: trap with the charge floor and truncation tolerance tightened, and KLU.
* The 1 GOhm shunt gives the power-down operating point a DC path: at ff, -40 C leakage alone left
* its matrix singular
.options method=trap chgtol=1e-16 trtol=3 klu rshunt=1e9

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
* wake wait; band 63, the slowest, as in the supply-ramp deck
Xpreset vdd preset vdd vss driver
Xhigh vdd high vdd vss driver
Xlow vss low vdd vss driver

* POWER-DOWN
* high through the operating point, falling at 20 ns as the controller clears it, where the
* supply-ramp deck's ramp ends, so that both are read from the same time
Vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.015n 0)
Xpd pd_source pd vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid pd pll_bias
Xpump vdd vss low high low high high high high high high high nbias pbias vctrl pd pll_cp
Xfilter vdd vss vctrl vmid preset pll_lf
Xring vdd vss vctrl high high high high high high nbias pbias preset ring pd pll_vco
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
* from the power-down operating point; 100 ns after pd falls, as the supply-ramp run's window
tran 20p 120n 0 10p
set wr_singlescale
wrdata wake.txt v(nbias) v(pbias) v(vmid) v(vdd) v(xring.starve_p) v(xring.bias_ring) v(ring)
.endc
.end
