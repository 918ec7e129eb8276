pump bench, ring gain: frequency at one band and control voltage
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
* TSPC nodes of the divider have no DC path: a 1 GOhm shunt on every node lets the operating point converge
.options rshunt=1e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl is the input under test, so an ideal source sets it
Vctrl vctrl 0 {vctrl}
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=2
.ends
Vb0 b0 0 {b0*vdd}
Vb1 b1 0 {b1*vdd}
Vb2 b2 0 {b2*vdd}
Vb3 b3 0 {b3*vdd}
Vb4 b4 0 {b4*vdd}
Vb5 b5 0 {b5*vdd}
Xb0 b0 band0 vdd vss driver
Xb1 b1 band1 vdd vss driver
Xb2 b2 band2 vdd vss driver
Xb3 b3 band3 vdd vss driver
Xb4 b4 band4 vdd vss driver
Xb5 b5 band5 vdd vss driver
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xhigh high_source high vdd vss driver
Xlow low_source low vdd vss driver

* DEVICES UNDER TEST
* divider at N = 24 and the output buffer load the ring as in the loop
Xbias vdd vss low nbias pbias vmid low pll_bias
Xring vdd vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias high out low pll_vco
Xdiv vdd vss out low high high low low low div_out low pll_div
Xbuffer vdd vss out clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_band0 band0 vss 0.15f
Cwire_band1 band1 vss 0.15f
Cwire_band2 band2 vss 0.15f
Cwire_band3 band3 vss 0.15f
Cwire_band4 band4 vss 0.15f
Cwire_band5 band5 vss 0.15f
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_out out vss 0.15f
Cwire_div_out div_out vss 0.15f
Cwire_clk_out clk_out vss 0.15f

.csparam stop={stop}

* BIAS START
* guide the operating point to the bias's running state: where the divider loads out, Newton and
* gmin stepping fail at ff 125 C 0.665 V and at ss with low passives, and source stepping finds the
* point only from here; the levels hold within 30 mV over the corners and crossings
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xring.replica)={vdd-0.13} v(xring.bias_ring)={vdd-0.13} v(xring.replica_source)=0.16

* DIVIDER STATE
* hold the divider in a legal state for the operating point: its TSPC and latch nodes float near
* mid-rail at 125 C, where no stepping converges; N = 24 registered, prescaler in state 110,
* program count at 2, no load pending
.ic v(xdiv.q1)={1*vdd}
.ic v(xdiv.q2)={1*vdd}
.ic v(xdiv.q2_b)={0*vdd}
.ic v(xdiv.q3)={0*vdd}
.ic v(xdiv.program0)={0*vdd}
.ic v(xdiv.program0_b)={1*vdd}
.ic v(xdiv.xprogram0.slave)={1*vdd}
.ic v(xdiv.program1)={1*vdd}
.ic v(xdiv.program1_b)={0*vdd}
.ic v(xdiv.xprogram1.slave)={0*vdd}
.ic v(xdiv.program2)={0*vdd}
.ic v(xdiv.program2_b)={1*vdd}
.ic v(xdiv.xprogram2.slave)={1*vdd}
.ic v(xdiv.swallow0)={0*vdd}
.ic v(xdiv.swallow0_b)={1*vdd}
.ic v(xdiv.xswallow0.slave)={1*vdd}
.ic v(xdiv.swallow1)={0*vdd}
.ic v(xdiv.swallow1_b)={1*vdd}
.ic v(xdiv.xswallow1.slave)={1*vdd}
.ic v(xdiv.load_count)={0*vdd}
.ic v(xdiv.load_count_b)={1*vdd}
.ic v(xdiv.xload_count.slave)={1*vdd}
.ic v(xdiv.load_frame_b)={1*vdd}
.ic v(xdiv.load_frame)={0*vdd}
.ic v(xdiv.xload_frame_b.slave)={0*vdd}
.ic v(xdiv.terminal_held_b)={1*vdd}
.ic v(xdiv.terminal_held)={0*vdd}
.ic v(xdiv.xterminal_held_b.slave)={0*vdd}
.ic v(xdiv.load_sync1)={1*vdd}
.ic v(xdiv.load_sync2)={0*vdd}
.ic v(div_out)={0*vdd}
.ic v(xdiv.xoutput.slave)={0*vdd}
.ic v(xdiv.output_b)={1*vdd}
.ic v(xdiv.program_m0)={0*vdd}
.ic v(xdiv.program_m0_b)={1*vdd}
.ic v(xdiv.xprogram_m0.node)={0*vdd}
.ic v(xdiv.program_m1)={1*vdd}
.ic v(xdiv.program_m1_b)={0*vdd}
.ic v(xdiv.xprogram_m1.node)={1*vdd}
.ic v(xdiv.program_m2)={1*vdd}
.ic v(xdiv.program_m2_b)={0*vdd}
.ic v(xdiv.xprogram_m2.node)={1*vdd}
.ic v(xdiv.program_a0)={0*vdd}
.ic v(xdiv.program_a0_b)={1*vdd}
.ic v(xdiv.xprogram_a0.node)={0*vdd}
.ic v(xdiv.program_a1)={0*vdd}
.ic v(xdiv.program_a1_b)={1*vdd}
.ic v(xdiv.xprogram_a1.node)={0*vdd}

* KICK THE RING
.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0

.control
* the run ends after the fourth rising edge, at a stop that the bench sets for each band;
* 2 ps steps give the same gain as 1 ps to 0.1% at N = 24, tt
tran 2p $&stop
meas tran supply find v(vdd) at=0.1n
let half = supply / 2
meas tran t_first when v(out)=$&half rise=2
meas tran t_last when v(out)=$&half rise=4
let frequency = 2 / (t_last - t_first)
echo "result frequency = $&frequency"
.endc
.end
