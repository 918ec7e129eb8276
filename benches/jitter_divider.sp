jitter deck, divider edge: current and noise of the divider's output stage at mid-swing of a rising edge
.include header.spice
.include cells.spice
.include params.spice
* KLU breaks .noise, so the sparse solver is selected
.options sparse
* TSPC nodes have no DC path: a shunt on every node lets the operating point converge. 1 GOhm
* no longer converges at ss with the retimed divider's static latches; 10 MOhm does, and moves the
* edge jitter by 0.7% at tt
.options rshunt=1e7

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STATIC INPUTS
* N = 24 (M = 6, A = 0), clock and load low
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xhigh high_source high vdd vss driver
Xlow low_source low vdd vss driver

* DEVICES UNDER TEST
* the detector's feedback input is the load, with its reference input low
Xdivider vdd vss low low high high low low low div_out low pll_div
Xpfd vdd vss low div_out low up up_b dn dn_b lock_window lock_window_wide pll_pfd

* EDGE
* the output inverter's input is held low, so its pull-up drives div_out as in a rising edge,
* and div_out is held at mid-swing; the holding source's current is the edge current
Vforce xdivider.output_b 0 0
Vsense div_out hold 0
Vhold hold 0 {vdd/2} ac 1
Hsense sense 0 Vsense 1

* COUNTER STATE
* the operating point of the divider's static latches fails at ss unless guided to a legal state:
* N = 24, the prescaler in state 110, the program count at 2, no load pending
.nodeset v(xdivider.q1)={1*vdd}
.nodeset v(xdivider.q2)={1*vdd}
.nodeset v(xdivider.q2_b)={0*vdd}
.nodeset v(xdivider.q3)={0*vdd}
.nodeset v(xdivider.program0)={0*vdd}
.nodeset v(xdivider.program0_b)={1*vdd}
.nodeset v(xdivider.xprogram0.slave)={1*vdd}
.nodeset v(xdivider.program1)={1*vdd}
.nodeset v(xdivider.program1_b)={0*vdd}
.nodeset v(xdivider.xprogram1.slave)={0*vdd}
.nodeset v(xdivider.program2)={0*vdd}
.nodeset v(xdivider.program2_b)={1*vdd}
.nodeset v(xdivider.xprogram2.slave)={1*vdd}
.nodeset v(xdivider.swallow0)={0*vdd}
.nodeset v(xdivider.swallow0_b)={1*vdd}
.nodeset v(xdivider.xswallow0.slave)={1*vdd}
.nodeset v(xdivider.swallow1)={0*vdd}
.nodeset v(xdivider.swallow1_b)={1*vdd}
.nodeset v(xdivider.xswallow1.slave)={1*vdd}
.nodeset v(xdivider.load_count)={0*vdd}
.nodeset v(xdivider.load_count_b)={1*vdd}
.nodeset v(xdivider.xload_count.slave)={1*vdd}
.nodeset v(xdivider.load_frame_b)={1*vdd}
.nodeset v(xdivider.load_frame)={0*vdd}
.nodeset v(xdivider.xload_frame_b.slave)={0*vdd}
.nodeset v(xdivider.terminal_held_b)={1*vdd}
.nodeset v(xdivider.terminal_held)={0*vdd}
.nodeset v(xdivider.xterminal_held_b.slave)={0*vdd}
.nodeset v(xdivider.load_sync1)={1*vdd}
.nodeset v(xdivider.load_sync2)={0*vdd}
.nodeset v(xdivider.program_m0)={0*vdd}
.nodeset v(xdivider.program_m0_b)={1*vdd}
.nodeset v(xdivider.xprogram_m0.node)={0*vdd}
.nodeset v(xdivider.program_m1)={1*vdd}
.nodeset v(xdivider.program_m1_b)={0*vdd}
.nodeset v(xdivider.xprogram_m1.node)={1*vdd}
.nodeset v(xdivider.program_m2)={1*vdd}
.nodeset v(xdivider.program_m2_b)={0*vdd}
.nodeset v(xdivider.xprogram_m2.node)={1*vdd}
.nodeset v(xdivider.program_a0)={0*vdd}
.nodeset v(xdivider.program_a0_b)={1*vdd}
.nodeset v(xdivider.xprogram_a0.node)={0*vdd}
.nodeset v(xdivider.program_a1)={0*vdd}
.nodeset v(xdivider.program_a1_b)={1*vdd}
.nodeset v(xdivider.xprogram_a1.node)={0*vdd}

* WIRES BETWEEN BLOCKS
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f
Cwire_div_out div_out vss {0.15f*wire_div}

.control
op
let current = i(vsense)
echo "result edge_current = $&current"
* node capacitance from the holding source's current at 1 GHz
ac lin 1 1g 1g
let susceptance = imag(i(vsense))
echo "result susceptance = $&susceptance"
noise v(sense) vhold lin 2 1g 2g
setplot previous
let density = onoise_spectrum[0]
echo "result noise_density = $&density"
.endc
.end
