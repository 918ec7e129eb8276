power-down: the blocks as pll_top joins them, pd and preset high, operating point and release
.include header.spice
.include cells.spice
.include params.spice
* the pll_top instance, a source on each input and the divider's static state, written by the
* bench from pll_top's ports
.include top.spice

* SUPPLIES
* the inputs' sources are ideal and apart from vdd, so that the supply current is the blocks' alone
vsupply vdd 0 {vdd}
vground vss 0 0

* CLOCK-TREE STUB
* four pi sections, 80 Ohm and 70 fF in all, ending in 35 fF, as in the loop bench
rstub1 clk_out stub1 {20*rscale}
rstub2 stub1 stub2 {20*rscale}
rstub3 stub2 stub3 {20*rscale}
rstub4 stub3 stub_end {20*rscale}
cstub0 clk_out vss {5f*cscale}
cstub1 stub1 vss {10f*cscale}
cstub2 stub2 vss {10f*cscale}
cstub3 stub3 vss {10f*cscale}
cstub4 stub_end vss {35f*cscale}

* SHUNT
* raised from the other decks' rshunt=1e9 (the header sets none): 1 GOhm pulls a floating node
* to ground with up to 0.7 nA, over an off fin's leakage at tt, so a node with no driver would read
* low. At 1e15 Ohm the shunt draws under 1 fA, and each node sits where its devices' leakage puts
* it. gmin to match, or its 1e-12 S across every junction would do the 1 GOhm shunt's work
.options rshunt=1e15 gmin=1e-15

* OPERATING POINT AND RELEASE
* a latch's balanced point solves an operating point as well as its two states, and with the
* shunt raised gmin stepping settled one of the divider's at ff, 125 C. So the divider's static
* latches and flops are held in a state it stops in (.ic) through the operating point, and the
* run then releases them for 2 ns; the last point is read. A floating node keeps the operating
* point's level, where leakage put it
.control
tran 10p 2n 1.8n
set filetype=ascii
write final.raw
let current = i(vsupply)
let supply = -current[length(current) - 1]
echo "result supply_current = $&supply"
.endc
.end
