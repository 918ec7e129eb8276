model bench, divider load latency: a reload at N = 24 at 6 GHz
.include header.spice
.include cells.spice
.include params.spice
* trap's error check is blind below chgtol, and a divider node holds under 1e-15 C; the method
* and reltol come from the bench: trap at 3e-3, then trap at 1e-3 where that stalls at a div_out
* edge (ff), then gear
.options chgtol=1e-16
.include load_integration.spice
.options rshunt=1e9
.param period={1/6e9}
* the pulse lasts one reference period, as the controller's div_load, and comes once the prescaler
* runs. The latency moves with the prescaler's state at the load, one cycle less for each cycle
* later through one prescaler cycle, so one reload reads one state, and more would read others
.param first_at={8.37*period} load_width=4n
.csparam period={period}
.csparam first_at={first_at}
.csparam tstep={period/30}
.csparam tstop={first_at+33*period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK DRIVER
* two inverters give the clock its edges and source impedance; the source drives the first gate
* directly: 200 Ohm there stalled the time step at its gate node (tt, longer steps; ff)
Vclock clock_gate 0 pulse(0 {vdd} {period/2} 10p 10p {period/2-10p} {period})
N1 clock_mid clock_gate vdd vdd pmos_rvt l=20n nfin=4
N2 clock_mid clock_gate vss vss nmos_rvt l=20n nfin=4
N3 clk clock_mid vdd vdd pmos_rvt l=20n nfin=4
N4 clk clock_mid vss vss nmos_rvt l=20n nfin=4
Cclock_gate clock_gate vss 0.15f
Cclock_mid clock_mid vss 0.15f

* PROGRAM
* N = 24 (M 6, A 0), latched at the reload; the divider runs at N = 16 before it
Vm0 m0_source 0 0
Vm1 m1_source 0 {vdd}
Vm2 m2_source 0 {vdd}
Va0 a0_source 0 0
Va1 a1_source 0 0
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

* RELOAD PULSE
Vload load_source 0 pwl(0 0 {first_at} 0 {first_at+20p} {vdd} {first_at+load_width} {vdd}
+ {first_at+load_width+20p} 0)
Rload load_source div_load {1k*rscale}
Cload div_load vss 0.15f

* DIVIDER
Xdivider vdd vss clk m0 m1 m2 a0 a1 div_load div_out vss pll_div
Cclk clk vss {0.15f*wire_div}
Cdiv_out div_out vss {0.15f*wire_div}

* COUNTER STATE
* the operating point of the divider's static latches fails at ss unless guided to a legal state:
* N = 16, the prescaler in state 110, the program count at 2, no load pending. The held terminal
* flip-flop is left to the operating point: its nodesets failed gmin and source stepping at ss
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
.nodeset v(xdivider.load_sync1)={1*vdd}
.nodeset v(xdivider.load_sync2)={0*vdd}
.nodeset v(div_out)={0*vdd}
.nodeset v(xdivider.xoutput.slave)={0*vdd}
.nodeset v(xdivider.output_b)={1*vdd}
.nodeset v(xdivider.program_m0)={0*vdd}
.nodeset v(xdivider.program_m0_b)={1*vdd}
.nodeset v(xdivider.xprogram_m0.node)={0*vdd}
.nodeset v(xdivider.program_m1)={0*vdd}
.nodeset v(xdivider.program_m1_b)={1*vdd}
.nodeset v(xdivider.xprogram_m1.node)={0*vdd}
.nodeset v(xdivider.program_m2)={1*vdd}
.nodeset v(xdivider.program_m2_b)={0*vdd}
.nodeset v(xdivider.xprogram_m2.node)={1*vdd}
.nodeset v(xdivider.program_a0)={0*vdd}
.nodeset v(xdivider.program_a0_b)={1*vdd}
.nodeset v(xdivider.xprogram_a0.node)={0*vdd}
.nodeset v(xdivider.program_a1)={0*vdd}
.nodeset v(xdivider.program_a1_b)={1*vdd}
.nodeset v(xdivider.xprogram_a1.node)={0*vdd}

* DETECTOR INPUT STAND-IN
N5 detector div_out vdd vdd pmos_rvt l=20n nfin=2
N6 detector div_out vss vss nmos_rvt l=20n nfin=2
Cdetector detector vss 0.15f

.control
tran $&tstep $&tstop 0 $&tstep
let half = v(vdd)[0] / 2
set half = "$&half"
* every measure is echoed with its time, so a stale value shows as a load edge out of its slot;
* div_out is held low from the retimed load until the counters reload, so the first rise more
* than six cycles after a pulse is the reloaded edge
meas tran load_edge when v(div_load)=$half rise=1 td=0
let from = load_edge + 6 * period
meas tran out_edge when v(div_out)=$half rise=1 td=$&from
let cycles = (out_edge - load_edge) / period
echo "result load_edge_0 = $&load_edge"
echo "result latency_0 = $&cycles"
.endc
.end
