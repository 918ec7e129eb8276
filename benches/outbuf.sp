post-divider at /1 and output buffer into the clock-tree stub, ring at one band with vctrl at vmid
.include header.spice
.include cells.spice
.include params.spice
.options method=trap reltol=1e-3

* SUPPLIES
* buffer on its own supply so that its power can be read
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* STATIC CONTROLS
* preset held as in the band search: the filter holds vctrl at vmid and the ring's bias filter
* follows the bias, the level that it keeps after release
vpreset preset 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
vlow low 0 0
vhigh high 0 {vdd}

* DEVICES UNDER TEST
* divider at N = 24 (M = 6, A = 0) and the post-divider on the ring's output, as in the loop
xbias vdd 0 preset nbias pbias vmid low pll_bias
xfilter vdd 0 vctrl vmid preset pll_lf
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring low pll_vco
xdivider vdd 0 ring low high high low low low div_out low pll_div
* post-divider at /1 with every mode off, as in pll_top
xpostdiv vdd 0 ring low low low low low low low post_out held pll_postdiv
xbuffer vdd_buffer 0 post_out clk_out pll_outbuf

* WIRE LOADS
* as in pll_top
cwire_nbias nbias 0 0.15f
cwire_pbias pbias 0 0.15f
cwire_vmid vmid 0 0.15f
cwire_vctrl vctrl 0 0.15f
cwire_ring ring 0 {0.15f*wire_div}
cwire_div_out div_out 0 {0.15f*wire_div}
cwire_post_out post_out 0 0.15f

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

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
.options rshunt=1e9
* ring nodes apart so that the ring starts at once
.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata stub.txt v(ring) v(stub_end) i(vbuffer)
.endc
.end
