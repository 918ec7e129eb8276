pump bench, filter preset: vctrl and the zero node pulled from an offset to vmid
.include header.spice
.include cells.spice
.include params.spice
.options method=trap

* SUPPLY
Vdd vdd 0 pwl(0 0 5n {vdd})
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STATIC INPUTS
* preset asserted at 40 ns, after the bias has started
Vpreset preset_source 0 pwl(0 0 40n 0 40.02n {vdd})
Xpreset preset_source preset vdd vss driver
Vlow low_source 0 0
Xlow low_source low vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid low pll_bias
Xpump vdd vss low high low high low low low low low low nbias pbias vctrl low pll_cp
Xfilter vdd vss vctrl vmid preset pll_lf
Vhigh high_source 0 {vdd}
Xhigh high_source high vdd vss driver

* LOADS
* the ring's control input, measured by the bench
Cring vctrl vss {cring}

* WIRES BETWEEN BLOCKS
Cwire_vctrl vctrl vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f

* OFFSET
* the filter starts 0.2 V above vmid
.ic v(vctrl)={vdd/2+0.2} v(xfilter.zero)={vdd/2+0.2}

.control
tran 20p 100n uic
meas tran start find v(xfilter.zero) at=40n
meas tran final find v(xfilter.zero) at=100n
meas tran middle find v(vmid) at=100n
let target = final + (start - final) / exp(1)
meas tran crossing when v(xfilter.zero)=$&target cross=1 from=40n
let tau = crossing - 40e-9
echo "result preset_start = $&start"
echo "result preset_final = $&final"
echo "result preset_vmid = $&middle"
echo "result preset_tau = $&tau"
.endc
.end
