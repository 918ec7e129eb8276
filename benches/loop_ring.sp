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

xbias vdd 0 low nbias pbias vmid pll_bias
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias ring pll_vco
xdivider vdd 0 ring low high high low low low div_out pll_div
xbuffer vdd 0 ring clk_out pll_outbuf
cring ring 0 {0.15f*wire_div}
cbuffer clk_out 0 70f

* ring node held low in the operating point so that the ring starts at once
.ic v(ring)=0
.tran 1p 5n 0 2p
.control
run
meas tran t1 when v(ring)={0.5*vdd} rise=8
meas tran t2 when v(ring)={0.5*vdd} rise=20
meas tran vmid avg v(vmid) from=4n to=5n
echo "result t1 = $&t1"
echo "result t2 = $&t2"
echo "result vmid = $&vmid"
.endc
.end
