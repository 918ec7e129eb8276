post-divider bench: each ratio, a post change and a bypass change, into the buffer and stub
.include header.spice
.include cells.spice
.include params.spice
* integration method, set by the bench for each attempt
.include integration.spice
.options klu

* SUPPLIES
* the bench's drivers on vbench, the buffer on vdd_buffer
vsupply vdd 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vbench vbench 0 {vdd}

* RING
* a sine at or above the ring's fastest frequency at the corner, squared by a driver as strong as
* a ring stage's output; a pulse's corners cost a short step each, four a ring cycle. The
* divider's input is left off the node
* straight onto the first inverter's gate: behind a resistor that node stopped trap and gear at ff,
* 4.0 GHz, with 1 fF on it too
vring ring1 0 sin({vdd/2} {vdd/2} {fring} {tring})
xring1 ring1 ring2 vbench 0 bench_inverter
xring2 ring2 ring vbench 0 bench_driver
cwire_ring ring 0 {0.15f*wire_div}

* REFERENCE
* fref from the bench: faster than the chip's 250 MHz, so that the bypass's two-flop waits fit the
* run; its flip-flops are static and its gate the same at any rate
* starts high and falls first at tref, so that the bypass enable, which pd leaves alone, clears early
vclock clock0 0 pulse({vdd} 0 {tref} 15p 15p {0.5/fref-15p} {1/fref})
rclock clock0 clock1 200
cclock1 clock1 0 1f
xdrive1 clock1 clock2 vbench 0 bench_inverter
xdrive2 clock2 ref_in vbench 0 bench_inverter
cref ref_in 0 0.15f

* CONTROLS
* one step each, through two kit inverters as the controller's flip-flops would drive them; pd high
* from the start clears the enables
vpd pd0 0 pwl(0 {vdd} {tpd} {vdd} {tpd+15p} 0)
rpd pd0 pd1 200
xpd1 pd1 pd2 vbench 0 bench_inverter
xpd2 pd2 pd vbench 0 bench_inverter
vpost0 post00 0 pwl(0 0 {tpost0} 0 {tpost0+15p} {vdd})
rpost0 post00 post01 200
xpost01 post01 post02 vbench 0 bench_inverter
xpost02 post02 post0 vbench 0 bench_inverter
vpost1 post10 0 pwl(0 0 {tpost1} 0 {tpost1+15p} {vdd})
rpost1 post10 post11 200
xpost11 post11 post12 vbench 0 bench_inverter
xpost12 post12 post1 vbench 0 bench_inverter
vbypass bypass0 0 pwl(0 0 {tbypass} 0 {tbypass+15p} {vdd})
rbypass bypass0 bypass1 200
xbypass1 bypass1 bypass2 vbench 0 bench_inverter
xbypass2 bypass2 bypass vbench 0 bench_inverter
vhold hold 0 0

* DEVICES UNDER TEST
xpostdiv vdd 0 ring ref_in post0 post1 bypass hold pd post_out held pll_postdiv
xbuffer vdd_buffer 0 post_out clk_out pll_outbuf

* WIRE LOADS
* as in pll_top
cwire_post_out post_out 0 0.15f
cwire_held held 0 0.15f
cwire_post0 post0 0 0.15f
cwire_post1 post1 0 0.15f
cwire_bypass bypass 0 0.15f
cwire_pd pd 0 0.15f

* CLOCK-TREE STUB
* four pi sections, 80 Ohm and 70 fF in all, ending in 35 fF, as in the loop bench
rstub1 clk_out stub1 {20*rscale}
rstub2 stub1 stub2 {20*rscale}
rstub3 stub2 stub3 {20*rscale}
rstub4 stub3 stub_end {20*rscale}
cstub0 clk_out 0 {5f*cscale}
cstub1 stub1 0 {10f*cscale}
cstub2 stub2 0 {10f*cscale}
cstub3 stub3 0 {10f*cscale}
cstub4 stub_end 0 {35f*cscale}

.subckt bench_inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=4
Np y a vdd vdd pmos_rvt l=20n nfin=4
.ends bench_inverter

* a ring stage's output strength, 16 fins
.subckt bench_driver a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=16
Np y a vdd vdd pmos_rvt l=20n nfin=16
.ends bench_driver

* a node behind an off pass gate has no DC path: at ff (-40 C) the operating point was singular at
* a stopped toggle's slave node until a 1 GOhm shunt on every node gave it one
.options rshunt=1e9
.tran 1p {tstop} 0 {tmax}

.control
run
wrdata postdiv.txt v(ring) v(ref_in) v(post_out) v(stub_end) v(held)
.endc
.end
