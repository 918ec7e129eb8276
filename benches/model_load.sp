model bench, divider load latency: one reload at 6 GHz and N = 24
.include header.spice
.include cells.spice
.include params.spice
* trap's error check is blind below chgtol, and a divider node holds under 1e-15 C
.options method=trap chgtol=1e-16
.options rshunt=1e9
.param period={1/6e9}
* the counters leave their power-up state in the first 30 cycles, then div_load rises
.param segment={50*period} load_at={30.37*period} load_width=2n
.csparam period={period}
.csparam segment={segment}
.csparam load_at={load_at}
.csparam tstep={period/30*step_scale}
.csparam lead={25*period}
.csparam tstop={load_at+45*period}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CLOCK DRIVER
* 200 ohm source and two inverters give the clock real edges
Vclock clock_source 0 pulse(0 {vdd} {period/2} 10p 10p {period/2-10p} {period})
Rclock clock_source clock_gate {200*rscale}
N1 clock_mid clock_gate vdd vdd pmos_rvt l=20n nfin=4
N2 clock_mid clock_gate vss vss nmos_rvt l=20n nfin=4
N3 clk clock_mid vdd vdd pmos_rvt l=20n nfin=4
N4 clk clock_mid vss vss nmos_rvt l=20n nfin=4
Cclock_gate clock_gate vss 0.15f
Cclock_mid clock_mid vss 0.15f

* PROGRAM
* N = 24 (M 6, A 0)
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

* RELOAD PULSES
Vload load_source 0 pulse(0 {vdd} {load_at} 20p 20p {load_width} {segment})
Rload load_source div_load {1k*rscale}
Cload div_load vss 0.15f

* DIVIDER
Xdivider vdd vss clk m0 m1 m2 a0 a1 div_load div_out pll_div
Cclk clk vss {0.15f*wire_div}
Cdiv_out div_out vss {0.15f*wire_div}

* DETECTOR INPUT STAND-IN
N5 detector div_out vdd vdd pmos_rvt l=20n nfin=2
N6 detector div_out vss vss nmos_rvt l=20n nfin=2

.control
tran $&tstep $&tstop 0 $&tstep
let half = v(vdd)[0] / 2
set separator = _
set half = "$&half"
* every measure is echoed with its time, so a stale value shows as a load edge out of its slot;
* div_out keeps its old count until the reload, three counter edges after the pulse, so the
* reloaded edge is the first one more than 20 cycles after the pulse
let index = 0
while index < 1
  let from = lead + index * segment
  meas tran load_edge when v(div_load)=$half rise=1 td=$&from
  let from = load_edge + 20 * period
  meas tran out_edge when v(div_out)=$half rise=1 td=$&from
  let cycles = (out_edge - load_edge) / period
  echo "result load_edge$separator$&index = $&load_edge"
  echo "result latency$separator$&index = $&cycles"
  let index = index + 1
end
.endc
.end
