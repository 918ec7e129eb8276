leakage of the ring's bias filter node with its bypass open
.include header.spice
.include cells.spice
.include params.spice
* empty for the leakage; the loop deck's shunt and its removal from the filter node for the check
.include shunt.spice
.param control_step=0 bias_step=0 hold=1
.csparam step={step}

vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vcontrol+control_step}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
* released, as after lock
vpreset preset 0 0

xbias vdd 0 preset nbias pbias vmid 0 pll_bias
xring vdd 0 vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset ring 0 pll_vco
xbuffer vdd 0 ring clk_out pll_outbuf
cbuffer clk_out 0 70f

* HOLD
* the filter node held at the replica, so the filter resistor carries nothing and the source
* carries the node's leakage alone; bias_step moves the node for the starve current's gain, and
* hold=0 lets it settle on its own
ehold held shifted xring.replica 0 1
vshift shifted 0 {bias_step}
rhold held xring.bias_ring {1/hold - 1 + 1m}

* these blocks hold no TSPC node and converge with no shunt. One ring node held at mid-rail gives the
* odd ring a well-posed operating point (at ss, -40 C a 1 mV step of vctrl found none without it),
* and the starve mirror, which sets the ring's current, does not see it. Tolerances tight enough
* for picoamperes and microvolts
vring xring.ring1 0 {vdd/2}
.options reltol=1e-5 abstol=1e-15 vntol=1e-9
.control
op
let leakage = -i(ehold)
let starve = -@n.xring.n10[ids] * 1e9
echo "result leakage = $&leakage"
echo "result starve_na = $&starve"
alterparam control_step=$&step
reset
op
let starve = -@n.xring.n10[ids] * 1e9
echo "result starve_control_na = $&starve"
alterparam control_step=0
alterparam bias_step=$&step
reset
op
let starve = -@n.xring.n10[ids] * 1e9
echo "result starve_bias_na = $&starve"
alterparam bias_step=0
alterparam hold=1e-15
reset
op
let offset = v(xring.replica) - v(xring.bias_ring)
echo "result offset = $&offset"
.endc
.end
