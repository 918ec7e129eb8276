held output on transistors: ring, bias, post-divider and buffer through a band step and a search
.include header.spice
.include cells.spice
.include params.spice
* the band sources, written by the bench from its schedule
.include bands.spice
.options method=trap reltol=1e-3
.options klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL INPUT
* the filter at vmid, where the band search and a preset hold it
vctrl vctrl 0 {vdd/2}
cwire_vctrl vctrl 0 0.15f
* bands are taken in preset, as the band search takes them: the ring's bias filter bypassed
vpreset preset 0 {vdd}

* REFERENCE
* the controller's clock: hold and the bands change just after its rising edges
vclock clock0 0 pulse(0 {vdd} {tref} 15p 15p {0.5/fref-15p} {1/fref})
rclock clock0 clock1 200
xdrive1 clock1 clock2 vbench 0 bench_inverter
xdrive2 clock2 ref_in vbench 0 bench_inverter
cref ref_in 0 0.15f

* HOLD
vhold hold0 0 pwl(0 0 {thold} 0 {thold+15p} {vdd} {tunhold} {vdd} {tunhold+15p} 0)
rhold hold0 hold1 200
xhold1 hold1 hold2 vbench 0 bench_inverter
xhold2 hold2 hold vbench 0 bench_inverter
vlow low 0 0

* DEVICES UNDER TEST
* the divider is left off the ring node
xbias vdd 0 preset nbias pbias vmid low pll_bias
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring low pll_vco
xpostdiv vdd 0 ring ref_in low low low hold low post_out held pll_postdiv
xbuffer vdd 0 post_out clk_out pll_outbuf

* WIRE LOADS
* as in pll_top
cwire_nbias nbias 0 0.15f
cwire_pbias pbias 0 0.15f
cwire_vmid vmid 0 0.15f
cwire_ring ring 0 {0.15f*wire_div}
cwire_post_out post_out 0 0.15f
cwire_held held 0 0.15f
cwire_hold hold 0 0.15f
cwire_band0 band0 0 0.15f
cwire_band1 band1 0 0.15f
cwire_band2 band2 0 0.15f
cwire_band3 band3 0 0.15f
cwire_band4 band4 0 0.15f
cwire_band5 band5 0 0.15f

* CLOCK-TREE STUB
* four pi sections, 80 Ohm and 70 fF in all, ending in 35 fF, as in the loop bench
rstub1 clk_out stub1 {20*rscale}
rstub2 stub1 stub2 {20*rscale}
rstub3 stub2 stub3 {20*rscale}
rstub4 stub3 stub_end {20*rscale}
cstub0 clk_out 0 {5f*cscale}
cstub1 stub1 0 {10f*cscale}
cstub2 stub2 0 {10f*cscale}
cstub3 stub3 0 {10f*cscale}
cstub4 stub_end 0 {35f*cscale}

.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter

* BIAS START
* as in the ring bench: the operating point guided to the bias's running state
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xring.replica)={vdd-0.13} v(xring.bias_ring)={vdd-0.13} v(xring.replica_source)=0.16
.options rshunt=1e9
* ring nodes apart, so that the ring starts at once
.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata hold.txt v(ring) v(ref_in) v(post_out) v(stub_end) v(held) v(hold) v(band0)
.endc
.end
