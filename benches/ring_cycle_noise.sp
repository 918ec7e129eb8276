ring noise: the ring frozen at points of its cycle, noise current into ring1 and bias noise as frequency
.include header.spice
.include cells.spice
.include params.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
Vctrl vctrl 0 {control}
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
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

* FROZEN RING
* the loop is broken: each ring node is held at its voltage at one point of the cycle, so that
* .noise sees that point's bias; the current into ring1's source is the noise into the node
Vhold1 xvco.ring1 0 dc 0 ac 1
Vhold2 xvco.ring2 0 dc 0
Vhold3 xvco.ring3 0 dc 0
Hsense sense 0 Vhold1 1

* FREQUENCY OUTPUT
* the ring's frequency deviation from its starve gates, in Hz, with gains from the step run
.include ring_frequency.spice

* each analysis's operating point needs gmin stepping, about 0.5 CPU-s, which sets this deck's time
* the direct Newton step overflows to nan at every point; a point whose gmin and source stepping
* fail as well is run again by the driver with gmin stepping first (ring_noise.frozen_noise)
* a 10 GOhm shunt gives every frozen point a DC path: without one, and at 100 GOhm on the N = 24
* lock point at ff (band 18), gmin and source stepping failed at one point of the cycle; 1 GOhm
* would pull the 10 MOhm bias filter node 1% low, and 10 GOhm against 100 moves the noise of each
* point by under 0.04 dB
.options itl1=500 rshunt=1e10

* POINTS
* alter, operating point, .ac for the node capacitance and two .noise runs at each point
.include ring_points.spice
.end
