whole transistor loop released from preset with a phase error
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
* modes off: /1, no bypass, no hold, no power-down
vpost0 post0 0 0
vpost1 post1 0 0
vbypass bypass 0 0
vhold hold 0 0
vpd pd 0 0

* RELOAD
* one reference period of div_load while preset holds the loop, as the controller's reload, for a
* divider that takes its program at the reload
vreload load0 0 pwl(0 0 {tload} 0 {tload+15p} {vdd} {tload+tperiod} {vdd} {tload+tperiod+15p} 0)
rreload load0 load1 200
xload1 load1 load2 vbench 0 bench_inverter
xload2 load2 div_load vbench 0 bench_inverter
cload div_load 0 0.15f

* PRESET
* held through the operating point and released before the first reference edge, as the
* controller does; two kit inverters give it a real edge
vrelease hold0 0 pwl(0 {vdd} {trelease} {vdd} {trelease+15p} 0)
rrelease hold0 hold1 200
xhold1 hold1 hold2 vbench 0 bench_inverter
xhold2 hold2 preset vbench 0 bench_inverter
cpreset preset 0 0.15f

* DUT
xpll vdd 0 ref_in clk_out div_out band0 band1 band2 band3 band4 band5
+ icp0 icp1 icp2 icp3 icp4 icp5 m0 m1 m2 a0 a1 preset div_load lock_window lock_window_wide
+ post0 post1 bypass hold pd held pll_top

* CLOCK-TREE STUB
* four pi sections, 80 Ohm and 70 fF in all, ending in 35 fF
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

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
* and leaks under 1 nA, far below the devices' own leakage on a dynamic node
.options rshunt=1e9
* NO SHUNT ON THE FILTERS
* the shunt drew about 1 nA from the ring's 10 MOhm bias filter once the bypass opened, over 100
* times the node's own leakage, and a long run tracked a drifting ring; on the loop filter it drew
* 4 nA (tt), 40 nA on the 100 MOhm retry, which the pump made up with a static offset. It adds its
* conductance to every node, each transistor's internal source and drain nodes too, so a net
* carries one shunt and one for each source or drain on it: a resistor of minus the shunt over that
* count takes them off. The bench checks each count against the netlist, and the bias filter's in
* an operating point. Preset holds these nodes through the operating point
rno_shunt_vctrl xpll.vctrl 0 -1.11111e8
rno_shunt_zero xpll.xfilter.zero 0 -3.33333e8
rno_shunt_bias xpll.xring.bias_ring 0 -3.33333e8
* KLU and the bias nodes guided to their running state cut the operating point's gmin stepping
.options klu
.nodeset v(xpll.nbias)=0.35 v(xpll.pbias)={vdd-0.35}
.nodeset v(xpll.xring.replica)={vdd-0.13} v(xpll.xring.bias_ring)={vdd-0.13} v(xpll.xring.replica_source)=0.16
* ring nodes apart so that the ring starts at once; the filter starts where preset holds it
.ic v(xpll.xring.ring1)=0 v(xpll.xring.ring2)={vdd} v(xpll.xring.ring3)=0
.tran 1p {tstop} 0 {tmax}
.csparam window={tpower} stop={tstop}

.control
run
wrdata edges.txt v(ref_in) v(div_out) v(xpll.vctrl) v(xpll.xfilter.zero) v(preset) v(stub_end) v(xpll.ring)
+ v(xpll.xring.bias_ring)
meas tran idd avg i(vsupply) from=$&window to=$&stop
echo "result idd = $&idd"
.endc
.end
