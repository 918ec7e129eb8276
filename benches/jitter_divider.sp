jitter deck, divider edge: current and noise of the divider's output stage at mid-swing of a rising edge
.include header.spice
.include cells.spice
.include params.spice
* KLU breaks .noise, so the sparse solver is selected
.options sparse
* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
.options rshunt=1e9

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
Xdivider vdd vss low low high high low low low div_out pll_div
Xpfd vdd vss low div_out low up up_b dn dn_b pll_pfd

* EDGE
* the output inverter's input is held low, so its pull-up drives div_out as in a rising edge,
* and div_out is held at mid-swing; the holding source's current is the edge current
Vforce xdivider.output_b 0 0
Vsense div_out hold 0
Vhold hold 0 {vdd/2} ac 1
Hsense sense 0 Vsense 1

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
