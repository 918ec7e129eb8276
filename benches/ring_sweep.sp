ring bench, band sweep: a run of bands at three control voltages in one transient
.include header.spice
.include cells.spice
.include params.spice
* band bits and vctrl as PWL sources on the bench's schedule
.include schedule.spice
.options method=trap
.csparam stop={stop}

* SUPPLIES
* ring on its own supply so that its current can be read
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl is the input under test, so an ideal source steps it
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
* band bits step every segment through 1 kOhm, the output of a small tie cell, with 20 ps edges;
* bands are taken in preset, as the band search takes them
Rb0 b0_source band0 {1k*rscale}
Rb1 b1_source band1 {1k*rscale}
Rb2 b2_source band2 {1k*rscale}
Rb3 b3_source band3 {1k*rscale}
Rb4 b4_source band4 {1k*rscale}
Rb5 b5_source band5 {1k*rscale}
Vpreset preset_source 0 {vdd}
Rpreset preset_source preset {1k*rscale}
Vlow low_source 0 0
Rlow low_source low {1k*rscale}
Vhigh high_source 0 {vdd}
Rhigh high_source high {1k*rscale}

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid low pll_bias
Xvco vdd_ring vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset out low pll_vco
Xoutbuf vdd vss out clk_out pll_outbuf
* divider programmed for N = 24 (M = 6, A = 0); it makes each point five times slower,
* so the bench sweeps without it and checks the end bands and the ceiling with it
.if (divider == 1)
Xdivider vdd vss out low high high low low low div_out low pll_div
* DIVIDER STATE
* hold the divider in a legal state for the operating point: its TSPC and latch nodes float near
* mid-rail at 125 C, where no stepping converges; N = 24 registered, prescaler in state 110,
* program count at 2, no load pending
.ic v(xdivider.q1)={1*vdd}
.ic v(xdivider.q2)={1*vdd}
.ic v(xdivider.q2_b)={0*vdd}
.ic v(xdivider.q3)={0*vdd}
.ic v(xdivider.program0)={0*vdd}
.ic v(xdivider.program0_b)={1*vdd}
.ic v(xdivider.xprogram0.slave)={1*vdd}
.ic v(xdivider.program1)={1*vdd}
.ic v(xdivider.program1_b)={0*vdd}
.ic v(xdivider.xprogram1.slave)={0*vdd}
.ic v(xdivider.program2)={0*vdd}
.ic v(xdivider.program2_b)={1*vdd}
.ic v(xdivider.xprogram2.slave)={1*vdd}
.ic v(xdivider.swallow0)={0*vdd}
.ic v(xdivider.swallow0_b)={1*vdd}
.ic v(xdivider.xswallow0.slave)={1*vdd}
.ic v(xdivider.swallow1)={0*vdd}
.ic v(xdivider.swallow1_b)={1*vdd}
.ic v(xdivider.xswallow1.slave)={1*vdd}
.ic v(xdivider.load_count)={0*vdd}
.ic v(xdivider.load_count_b)={1*vdd}
.ic v(xdivider.xload_count.slave)={1*vdd}
.ic v(xdivider.load_frame_b)={1*vdd}
.ic v(xdivider.load_frame)={0*vdd}
.ic v(xdivider.xload_frame_b.slave)={0*vdd}
.ic v(xdivider.terminal_held_b)={1*vdd}
.ic v(xdivider.terminal_held)={0*vdd}
.ic v(xdivider.xterminal_held_b.slave)={0*vdd}
.ic v(xdivider.load_sync1)={1*vdd}
.ic v(xdivider.load_sync2)={0*vdd}
.ic v(div_out)={0*vdd}
.ic v(xdivider.xoutput.slave)={0*vdd}
.ic v(xdivider.output_b)={1*vdd}
.ic v(xdivider.program_m0)={0*vdd}
.ic v(xdivider.program_m0_b)={1*vdd}
.ic v(xdivider.xprogram_m0.node)={0*vdd}
.ic v(xdivider.program_m1)={1*vdd}
.ic v(xdivider.program_m1_b)={0*vdd}
.ic v(xdivider.xprogram_m1.node)={1*vdd}
.ic v(xdivider.program_m2)={1*vdd}
.ic v(xdivider.program_m2_b)={0*vdd}
.ic v(xdivider.xprogram_m2.node)={1*vdd}
.ic v(xdivider.program_a0)={0*vdd}
.ic v(xdivider.program_a0_b)={1*vdd}
.ic v(xdivider.xprogram_a0.node)={0*vdd}
.ic v(xdivider.program_a1)={0*vdd}
.ic v(xdivider.program_a1_b)={1*vdd}
.ic v(xdivider.xprogram_a1.node)={0*vdd}
.endif
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_band0 band0 vss 0.15f
Cwire_band1 band1 vss 0.15f
Cwire_band2 band2 vss 0.15f
Cwire_band3 band3 vss 0.15f
Cwire_band4 band4 vss 0.15f
Cwire_band5 band5 vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_low low vss 0.15f
Cwire_high high vss 0.15f
Cwire_div_out div_out vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_out out vss 0.15f
Cwire_clk_out clk_out vss 0.15f

* BIAS START
* guide the operating point to the bias's running state: where the divider loads out, Newton and
* gmin stepping fail at ff 125 C 0.665 V and at ss with low passives, and source stepping finds the
* point only from here; the levels hold within 30 mV over the corners and crossings
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xvco.replica)={vdd-0.13} v(xvco.bias_ring)={vdd-0.13} v(xvco.replica_source)=0.16

* OPERATING POINT
* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
* and leaks under 1 nA, far below the devices' own leakage on a dynamic node
.options rshunt=1e9
* ring nodes apart, so that the ring starts at once; none on the divider
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.control
* one operating point for the whole run; 4 ps steps as in the single-band runs
tran 1p $&stop 0 4p
set wr_singlescale
wrdata sweep.txt v(out) i(Vring)
let points = length(time)
echo "result points = $&points"
.endc
.end
