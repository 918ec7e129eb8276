ring control input: a small sine on vctrl with the ring running, its current's quadrature part
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
* TSPC-free, yet the bias filter's 10 MOhm node and the open bank plates need a DC path at ff
.options rshunt=1e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* the source's branch current is the ring's input current; the ring's own kicks on vctrl are at
* its frequency and above, which the bench's window rejects
Vctrl vctrl 0 sin({control} {amplitude} {fmodulation} {tmodulation})
Cwire_vctrl vctrl vss 0.15f

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STATIC INPUTS
* preset low, as at lock: the bias filter open
Vb0 b0_source 0 {b0*vdd}
Vb1 b1_source 0 {b1*vdd}
Vb2 b2_source 0 {b2*vdd}
Vb3 b3_source 0 {b3*vdd}
Vb4 b4_source 0 {b4*vdd}
Vb5 b5_source 0 {b5*vdd}
Xb0 b0_source band0 vdd vss driver
Xb1 b1_source band1 vdd vss driver
Xb2 b2_source band2 vdd vss driver
Xb3 b3_source band3 vdd vss driver
Xb4 b4_source band4 vdd vss driver
Xb5 b5_source band5 vdd vss driver
Xpreset vss preset vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid vss pll_bias
Xvco vdd vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset out vss pll_vco
Xoutbuf vdd vss out clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_band0 band0 vss 0.15f
Cwire_band1 band1 vss 0.15f
Cwire_band2 band2 vss 0.15f
Cwire_band3 band3 vss 0.15f
Cwire_band4 band4 vss 0.15f
Cwire_band5 band5 vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_out out vss 0.15f
Cwire_clk_out clk_out vss 0.15f

* OPERATING POINT
* the bias's running state, as the release deck guides it; ring nodes apart so that it starts at once
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xvco.replica)={vdd-0.13} v(xvco.bias_ring)={vdd-0.13} v(xvco.replica_source)=0.16
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.tran 1p {tstop} 0 {tmax}

.control
run
set wr_singlescale
wrdata ring_input.txt i(vctrl) v(out)
.endc
.end
