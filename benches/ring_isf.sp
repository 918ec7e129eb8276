ring impulse sensitivity: the free-running ring at one band and control voltage, with charge kicks or starve steps
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
.csparam stop_time={stop_time}
.csparam max_step={max_step}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* the free-running ring is measured, so an ideal source holds vctrl at the lock voltage
Vctrl vctrl 0 {control}
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
* band bits and ties from two kit inverters each, one pair for each level
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=2
.ends
Vlow low_source 0 0
Xlow low_source low vdd vss driver
Vhigh high_source 0 {vdd}
Xhigh high_source high vdd vss driver

* DEVICES UNDER TEST
* bias and ring instances are written from the cells' port lists, with the band on low and high
.include ring_devices.spice
Xoutbuf vdd vss out clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_low low vss 0.15f
Cwire_high high vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_out out vss 0.15f
Cwire_clk_out clk_out vss 0.15f

* STIMULUS
* charge kicks into the ring nodes, or the starve gates held and stepped; both are bench stimulus
.include ring_stimulus.spice

* no rshunt: a 1 GOhm shunt would pull the ring's 10 MOhm bias filter node about 1% low
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.control
tran 0.5p $&stop_time 0 $&max_step
wrdata ring_isf.txt v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(gate_probe1) v(gate_probe2)
.endc
.end
