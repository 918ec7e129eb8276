* prescaler alone in one modulus at one input frequency, its clock net driven by the bench's own inverters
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
* in place of pll_div's input buffer, so that the prescaler limits and not its driver: 4 fins
* into 12, twice the fins of pll_div's last buffer stage; the bench checks the clock's swing
Vclock clock_gate 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
N1 clock_mid clock_gate vdd vdd pmos_rvt l=20n nfin=4
N2 clock_mid clock_gate vss vss nmos_rvt l=20n nfin=4
N3 clk clock_mid vdd vdd pmos_rvt l=20n nfin=12
N4 clk clock_mid vss vss nmos_rvt l=20n nfin=12
Cclock_mid clock_mid vss 0.15f

* MODULUS
* modulus_b low selects divide-by-5
Vmodulus modulus_source 0 {modulus_b*vdd}
Rmodulus modulus_source modulus_b {1k*rscale}

* PRESCALER UNDER TEST
* the harness holds no buffer here: its clock port is the prescaler's clock net with its loads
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
