ring bench, noise at the starve node from the bias path and from the ring's own starve devices
.include header.spice
.include cells.spice
.include params.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl is the input that noise is referred to, so an ideal source holds it
Vctrl vctrl 0 dc {vctrl} ac 1
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
* preset low as in lock, the band of N = 24
Vlow low 0 0
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vb3 band3 0 {b3*vdd}
Vb4 band4 0 {b4*vdd}
Vb5 band5 0 {b5*vdd}

* DEVICES UNDER TEST
Xbias vdd vss low nbias pbias vmid low pll_bias
Xvco vdd vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias low out low pll_vco
Cout out vss 2f

* WIRES BETWEEN BLOCKS
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f

* BIAS START
* guide the operating point to the bias's running state: where the divider loads out, Newton and
* gmin stepping fail at ff 125 C 0.665 V and at ss with low passives, and source stepping finds the
* point only from here; the levels hold within 30 mV over the corners and crossings
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xvco.replica)={vdd-0.13} v(xvco.bias_ring)={vdd-0.13} v(xvco.replica_source)=0.16

.control
* the sparse solver: KLU breaks .noise
noise v(xvco.starve_p) vctrl dec 10 1e4 1e8 1
setplot noise1
set filetype=ascii
write ring_noise.raw
.endc
.end
