* prescaler alone in one modulus at one input frequency, inside pll_div's input buffer and port loads
.include header.spice
.include cells.spice
.include prescaler_conventional.spice
.include prescaler_harness.spice
.include params.spice
* trap's error check is blind below chgtol, and a node here holds under 1e-15 C: at the default 1e-14
* a whole edge falls in one step and Newton stalls, so chgtol is set under the node charge
* integration method and tolerances, set by the bench for each attempt
.options chgtol=1e-16
.include integration.spice
* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge
.options rshunt=1e9
* KLU cuts a run's CPU by about a quarter against the default solver (tt, 7.2 GHz)
.options klu
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tmax={tmax}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vground vss 0 0

* CLOCK DRIVER
* one inverter gives the clock its edges and source impedance, its gate driven by the source
* directly: behind a second inverter, trap stalled on that inverter's output at ff unless trtol was
* 1, which doubles the steps, and 200 ohm at the gate stalls the time step at 1 GHz (tt)
Vclock clock_gate 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})
N1 clk clock_gate vdd vdd pmos_rvt l=20n nfin=4
N2 clk clock_gate vss vss nmos_rvt l=20n nfin=4
Cclk clk vss 0.15f

* MODULUS
* modulus_b low selects divide-by-5
Vmodulus modulus_source 0 {modulus_b*vdd}
Rmodulus modulus_source modulus_b {1k*rscale}

* PRESCALER UNDER TEST
Xharness vdd vss clk modulus_b q1 q2 q2_b q3 prescaler_harness

.control
tran $&tstep $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata prescaler_waves.txt v(clk) v(q2)
let points = length(time)
echo "result points = $&points"
.endc
.end
