ring release: the bias filter's bypass opens with the bias settled
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
.param release=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl held at mid-rail so that only the ring's own bias moves at release
Vctrl vctrl 0 {vdd/2}
Cwire_vctrl vctrl vss 0.15f

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STATIC INPUTS
* preset falls at 10 ns with a 20 ps edge; with release=0 it stays low, the state long after release
Vpreset preset_source 0 pwl(0 {release*vdd} 10n {release*vdd} 10.02n 0)
Xpreset preset_source preset vdd vss driver
Xlow vss low vdd vss driver
Xband5 vdd band5 vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid low pll_bias
Xring vdd vss vctrl low low low low low band5 nbias pbias preset ring low pll_vco
Xbuffer vdd vss ring clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* PROBE
* a unit AC current into the filter node gives its time constant once the bypass is open
Iprobe vss xring.bias_ring dc 0 ac 1

* WIRES BETWEEN BLOCKS
Cwire_preset preset vss 0.15f
Cwire_low low vss 0.15f
Cwire_band5 band5 vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_ring ring vss 0.15f
Cwire_clk_out clk_out vss 0.15f

* BIAS START
* guide the operating point to the bias's running state, as the ring bench does: with the ring and
* its mirror chain at four times the fins, the open-filter op failed gmin and source stepping at ff
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xring.replica)={vdd-0.13} v(xring.bias_ring)={vdd-0.13} v(xring.replica_source)=0.16

* ring nodes apart so that the ring starts at once
.ic v(xring.ring1)=0 v(xring.ring2)={vdd} v(xring.ring3)=0

.control
set wr_singlescale
* FILTER TIME CONSTANT
alterparam release=0
reset
op
let bias_open = v(xring.bias_ring)
echo "result bias_ring_open = $&bias_open"
ac dec 20 10 1e9
let impedance = vm(xring.bias_ring)
let low = impedance[0]
let corner = low / sqrt(2)
meas ac corner_frequency when vm(xring.bias_ring)=$&corner fall=1
echo "result filter_corner = $&corner_frequency"
echo "result filter_resistance = $&low"

* LONG AFTER RELEASE
tran 1p 13n 0 4p
wrdata settled.txt v(ring) v(xring.bias_ring) v(xring.starve_p)
destroy all

* RELEASE
alterparam release=1
reset
tran 1p 26n 0 4p
wrdata release.txt v(ring) v(xring.bias_ring) v(xring.starve_p)
.endc
.end
