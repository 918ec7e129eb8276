whole transistor loop from preset codes and vctrl with a phase error
.include header.spice
.include cells.spice
.include params.spice
.options method=trap reltol=1e-3

* SUPPLIES
* the bench's own drivers sit on vbench so that power counts the IP alone
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
* ideal edge source through two kit inverters, as the reference pin would see a clock buffer
vclock clock0 0 pulse(0 {vdd} {tref} 15p 15p {0.5/fref-15p} {1/fref})
rclock clock0 clock1 200
xdrive1 clock1 clock2 vbench 0 bench_inverter
xdrive2 clock2 ref_in vbench 0 bench_inverter
cref ref_in 0 0.15f

* STATIC CONTROLS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
vicp0 icp0 0 {i0*vdd}
vicp1 icp1 0 {i1*vdd}
vicp2 icp2 0 {i2*vdd}
vicp3 icp3 0 {i3*vdd}
vicp4 icp4 0 {i4*vdd}
vicp5 icp5 0 {i5*vdd}
vm0 m0 0 {mbit0*vdd}
vm1 m1 0 {mbit1*vdd}
vm2 m2 0 {mbit2*vdd}
va0 a0 0 {abit0*vdd}
va1 a1 0 {abit1*vdd}
vpreset preset 0 0
vload div_load 0 0

* DUT
xpll vdd 0 ref_in clk_out div_out band0 band1 band2 band3 band4 band5
+ icp0 icp1 icp2 icp3 icp4 icp5 m0 m1 m2 a0 a1 preset div_load pll_top

* CLOCK-TREE STUB
* four pi sections, 80 Ohm and 40 fF in all, ending in 30 fF
rstub1 clk_out stub1 20
rstub2 stub1 stub2 20
rstub3 stub2 stub3 20
rstub4 stub3 stub_end 20
cstub0 clk_out 0 5f
cstub1 stub1 0 10f
cstub2 stub2 0 10f
cstub3 stub3 0 10f
cstub4 stub_end 0 35f

.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
* and leaks under 1 nA, far below the devices' own leakage on a dynamic node
.options rshunt=1e9
* filter preset to the lock voltage, ring nodes apart so that the ring starts at once
.ic v(xpll.vctrl)={vstart} v(xpll.xfilter.zero)={vstart}
.ic v(xpll.xring.ring1)=0 v(xpll.xring.ring2)={vdd} v(xpll.xring.ring3)=0
.tran 1p {tstop} 0 {tmax}
.csparam last={tstop-1n} window={tstop-80n} stop={tstop}

.control
run
wrdata edges.txt v(ref_in) v(div_out) v(xpll.vctrl)
meas tran idd avg i(vsupply) from=$&window to=$&stop
echo "result idd = $&idd"
* stub levels from its own swing, which falls short of the rails at ss
meas tran top max v(stub_end) from=$&last to=$&stop
meas tran bottom min v(stub_end) from=$&last to=$&stop
let middle = (top + bottom) / 2
let low_level = bottom + 0.2 * (top - bottom)
let high_level = bottom + 0.8 * (top - bottom)
meas tran rise1 when v(stub_end)=$&middle rise=1 td=$&last
meas tran rise2 when v(stub_end)=$&middle rise=2 td=$&last
meas tran fall1 when v(stub_end)=$&middle fall=1 td=$&last
meas tran fall2 when v(stub_end)=$&middle fall=2 td=$&last
meas tran low_rise when v(stub_end)=$&low_level rise=1 td=$&last
meas tran high_rise when v(stub_end)=$&high_level rise=1 td=$&last
meas tran high_fall when v(stub_end)=$&high_level fall=1 td=$&last
meas tran low_fall when v(stub_end)=$&low_level fall=1 td=$&last
echo "result stub_top = $&top"
echo "result stub_bottom = $&bottom"
echo "result rise1 = $&rise1"
echo "result rise2 = $&rise2"
echo "result fall1 = $&fall1"
echo "result fall2 = $&fall2"
echo "result low_rise = $&low_rise"
echo "result high_rise = $&high_rise"
echo "result high_fall = $&high_fall"
echo "result low_fall = $&low_fall"
.endc
.end
