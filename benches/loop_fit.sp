ring and divider at the lock band, for the settling run's stand-in
.include header.spice
.include cells.spice
.include params.spice
.options method=trap reltol=1e-3

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
* a small sine on vctrl at the reference frequency gives the ring's input load from the
* current's quadrature part; it moves the ring by well under 0.1%
vcontrol vctrl 0 sin({vcontrol} {amplitude} {fmodulation} {tmodulation})
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
vm0 m0 0 {mbit0*vdd}
vm1 m1 0 {mbit1*vdd}
vm2 m2 0 {mbit2*vdd}
va0 a0 0 {abit0*vdd}
va1 a1 0 {abit1*vdd}
* RELOAD
* one reference period of div_load while preset holds the loop, as the controller's reload, for a
* divider that takes its program at the reload
vreload load0 0 pwl(0 0 {tload} 0 {tload+15p} {vdd} {tload+tperiod} {vdd} {tload+tperiod+15p} 0)
rreload load0 load1 200
xload1 load1 load2 vbench 0 bench_inverter
xload2 load2 div_load vbench 0 bench_inverter
cload div_load 0 0.15f
* preset held, as the ring table reads the ring
vpreset preset 0 {vdd}

xbias vdd 0 preset nbias pbias vmid 0 pll_bias
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring 0 pll_vco
xdivider vdd 0 ring m0 m1 m2 a0 a1 div_load div_out 0 pll_div
xbuffer vdd 0 ring clk_out pll_outbuf
cring ring 0 {0.15f*wire_div}
cdivider div_out 0 {0.15f*wire_div}
* the detector as div_out's load, held in reset
vreference ref_in 0 0
xpfd vdd 0 ref_in div_out preset up up_b dn dn_b lock_window lock_window_wide pll_pfd
cbuffer clk_out 0 70f

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
* and leaks under 1 nA, far below the devices' own leakage on a dynamic node
.options rshunt=1e9
* KLU and the bias nodes guided to their running state cut the operating point's gmin stepping
.options klu
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xring.replica)={vdd-0.13} v(xring.bias_ring)={vdd-0.13} v(xring.replica_source)=0.16
.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter

.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata fit.txt v(ring) v(div_out) i(vcontrol)
.endc
.end
