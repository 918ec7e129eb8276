settling run: detector, pump, filter and bias on transistors, ring and divider fitted at the corner
.include header.spice
.include cells.spice
.include params.spice
.include standin.spice
* chgtol 1e-16: the detector's nodes hold under 1 fC, so at the default 1e-14 C trap's error check
* never acts there and their edges fall in one 6 ps step; the loop then creeps on the numerical
* error of its charge and read -5.5 ps where it reads -1.8 ps (ff, high passives). trtol 1: with
* chgtol alone trap still stopped at the detector's reset, at ff with high passives and doubled wires.
* KLU: a third less CPU, every edge within 0.07 ps (tt, doubled wires, 12 ps steps)
.options method=trap reltol=1e-3 chgtol=1e-16 trtol=1
.options klu

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE
vclock clock0 0 pulse(0 {vdd} {tref} 15p 15p {0.5/fref-15p} {1/fref})
rclock clock0 clock1 200
* 1 fF behind the source resistor: without it trap and gear stopped on this node at ff with the
* ring at four times its sizes (CI run at 22fc3af)
cclock1 clock1 0 1f
xdrive1 clock1 clock2 vbench 0 bench_inverter
xdrive2 clock2 ref_in vbench 0 bench_inverter
cref ref_in 0 0.15f

* STATIC CONTROLS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vband3 band3 0 {b3*vdd}
vband4 band4 0 {b4*vdd}
vband5 band5 0 {b5*vdd}
vicp0 icp0 0 {i0*vdd}
vicp1 icp1 0 {i1*vdd}
vicp2 icp2 0 {i2*vdd}
vicp3 icp3 0 {i3*vdd}
vicp4 icp4 0 {i4*vdd}
vicp5 icp5 0 {i5*vdd}
vm0 m0 0 {mbit0*vdd}
vm1 m1 0 {mbit1*vdd}
vm2 m2 0 {mbit2*vdd}
va0 a0 0 {abit0*vdd}
va1 a1 0 {abit1*vdd}
vload div_load 0 0
* modes off
vpost0 post0 0 0
vpost1 post1 0 0
vbypass bypass 0 0
vhold hold 0 0
vpd pd 0 0

* PRESET
vrelease hold0 0 pwl(0 {vdd} {trelease} {vdd} {trelease+15p} 0)
rrelease hold0 hold1 200
xhold1 hold1 hold2 vbench 0 bench_inverter
xhold2 hold2 preset vbench 0 bench_inverter
cpreset preset 0 0.15f

* DUT
* pll_top with the ring, divider, post-divider and output buffer taken out and the stand-in put in their place
xpll vdd 0 ref_in clk_out div_out band0 band1 band2 band3 band4 band5
+ icp0 icp1 icp2 icp3 icp4 icp5 m0 m1 m2 a0 a1 preset div_load lock_window lock_window_wide
+ post0 post1 bypass hold pd held pll_top_settling
* the stand-in has no post-divider, so nothing drives held
rheld held 0 1g
* 1 fF on the stand-in's output, which its source sets alone: without it trap stopped at the
* detector's reset at ff with high passives and doubled divider wires
cdivider div_out 0 1f

* RING AND DIVIDER STAND-IN
* excess: the ring's frequency over the lock point's, less one, from the quadratic fitted to the
* ring runs. phase: the ring's phase past the lock point's in ns, 1 nF integrating excess amperes.
* div_out rises where flock/N times the ring's time, delayed by the divider, passes an integer;
* the delay is applied as a first-order shift of the phase, x(t - delay) = x - delay dx/dt
.subckt ring_divider vdd vss vctrl div_out
bexcess excess vss v={(gain*(v(vctrl)-vlock) + curve*(v(vctrl)-vlock)*(v(vctrl)-vlock))/flock}
bring vss phase i={v(excess)}
cphase phase vss 1n
cinput vctrl vss {cinput}
bdivider div_out vss v={0.5*vdd*(1 + tanh(sharpness*sin(2*pi*flock/ratio
+ *(time - tfirst + 1e-9*v(phase) - delay*v(excess)))))}
.ends ring_divider

.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter

* TSPC nodes have no DC path: a 1 GOhm shunt on every node lets the operating point converge. As in
* the whole loop's deck, resistors of minus the shunt over each net's count of nodes take it off the
* loop filter, where it drew 4 nA and moved the static offset by +0.36 ps (tt)
.options rshunt=1e9
rno_shunt_vctrl xpll.vctrl 0 -1.11111e8
rno_shunt_zero xpll.xfilter.zero 0 -3.33333e8
* the stand-in's phase starts at zero, held there through the operating point
.ic v(xpll.xstandin.phase)=0
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata settling.txt v(ref_in) v(div_out) v(xpll.vctrl) v(xpll.xfilter.zero) v(preset)
.endc
.end
