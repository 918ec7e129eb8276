* pll_div at one input frequency and one program, its counters started from initial conditions
.include header.spice
.include cells.spice
.include params.spice
.include divider_state.spice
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
* the divider has its own source so that its power can be read
Vbench vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vground vss 0 0

* CLOCK DRIVER
* one inverter gives the clock its edges and source impedance, its gate driven by the source
* directly: behind a second inverter, trap stalled on that inverter's output at ff unless trtol was
* 1, which doubles the steps, and 200 ohm at the gate stalls the time step at 1 GHz (tt)
* the bench writes the source (clock_source): a trapezoid with breaks only at the ramps' ends, or
* at 1 GHz a PWL with a few cycles at 7.2 GHz first
.include clock.spice
N1 clk clock_gate vdd vdd pmos_rvt l=20n nfin=4
N2 clk clock_gate vss vss nmos_rvt l=20n nfin=4

* DIVIDER
Xdivider vdd_divider vss clk m0 m1 m2 a0 a1 div_load div_out vss pll_div
Cclk clk vss 0.15f
Cdiv_out div_out vss 0.15f

* DETECTOR INPUT STAND-IN
* 1 fF behind the stand-in, about the detector's next gate and wire: with 0.15 fF trap stalled on
* clk at a div_out edge at ff (three of nine runs at 7.2 GHz with doubled wires)
N5 detector div_out vdd vdd pmos_rvt l=20n nfin=2
N6 detector div_out vss vss nmos_rvt l=20n nfin=2
Cdetector detector vss 1f

* RELOAD PULSE
* 50 ps edges: at 20 ps trap stalled on clk just after the pulse's fall (ff, N = 20); the reload
* latency read 19.16 cycles with either
Vload load_source 0 pulse(0 {vdd} {load_at} 50p 50p {load_width} 1)
Rload load_source div_load {1k*rscale}
Cload div_load vss 0.15f

* PROGRAM
Vm0 m0_source 0 {m0*vdd}
Vm1 m1_source 0 {m1*vdd}
Vm2 m2_source 0 {m2*vdd}
Va0 a0_source 0 {a0*vdd}
Va1 a1_source 0 {a1*vdd}
Rm0 m0_source m0 {1k*rscale}
Rm1 m1_source m1 {1k*rscale}
Rm2 m2_source m2 {1k*rscale}
Ra0 a0_source a0 {1k*rscale}
Ra1 a1_source a1 {1k*rscale}
Cm0 m0 vss 0.15f
Cm1 m1 vss 0.15f
Cm2 m2 vss 0.15f
Ca0 a0 vss 0.15f
Ca1 a1 vss 0.15f

* only the written vectors are kept: the same time points, and half the memory at 1 GHz
.save v(clk) v(div_out) v(div_load) v(xdivider.count_clock) v(xdivider.xprogram0.clock_b) i(vdivider)

.control
tran $&tstep $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata divider_waves.txt v(clk) v(div_out) v(div_load) v(xdivider.count_clock) v(xdivider.xprogram0.clock_b) i(vdivider)
let points = length(time)
echo "result points = $&points"
.endc
.end
