ring frequency at one band and control voltage, loaded as in the loop
.include header.spice
.include cells.spice
.include params.spice
.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
* control voltage swept by the bench
vcontrol vctrl 0 {vcontrol}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
vlow low 0 0
vhigh high 0 {vdd}
* preset as the band search holds it, or released as at lock
vpreset preset 0 {hold*vdd}

xbias vdd 0 preset nbias pbias vmid low pll_bias
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring low pll_vco
xdivider vdd 0 ring low high high low low low div_out low pll_div
xbuffer vdd 0 ring clk_out pll_outbuf
cring ring 0 {0.15f*wire_div}
cbuffer clk_out 0 70f

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
* and leaks under 1 nA, far below the devices' own leakage on a dynamic node
.options rshunt=1e9
* KLU and the bias nodes guided to their running state: a third less CPU, the same ring to the
* last digit (tt, band 12); without them the operating point took a third of a run in gmin stepping
.options klu
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xring.replica)={vdd-0.13} v(xring.bias_ring)={vdd-0.13} v(xring.replica_source)=0.16
* ring nodes apart in the operating point so that the ring starts at once
.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
* same step as the loop run; the first cycles from the operating point run about 0.35% fast
* (tt, band 11), so the bench times twelve cycles from the eighth rise on
.tran 1p {tstop} 0 4p
.control
run
wrdata ring.txt v(ring)
.endc
.end
