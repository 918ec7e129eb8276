jitter deck, detector pulses: up and down pulse widths at lock, detector and pump loaded by the filter and ring input
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
* a 1 GOhm shunt on every node lets the operating point converge at ff
.options rshunt=1e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* CLOCKS
* reference and feedback at 250 MHz, rising together as at lock
Vref ref_source 0 pulse(0 {vdd} 11n 25p 25p 1.975n 4n)
Vfb fb_source 0 pulse(0 {vdd} 11n 25p 25p 1.975n 4n)
Xref ref_source ref vdd vss driver
Xfb fb_source fb vdd vss driver

* STATIC INPUTS
Vpreset preset_source 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
Xpreset preset_source preset vdd vss driver
Vi0 i0 0 {i0*vdd}
Vi1 i1 0 {i1*vdd}
Vi2 i2 0 {i2*vdd}
Vi3 i3 0 {i3*vdd}
Vi4 i4 0 {i4*vdd}
Vi5 i5 0 {i5*vdd}
Xi0 i0 icp0 vdd vss driver
Xi1 i1 icp1 vdd vss driver
Xi2 i2 icp2 vdd vss driver
Xi3 i3 icp3 vdd vss driver
Xi4 i4 icp4 vdd vss driver
Xi5 i5 icp5 vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid vss pll_bias
Xpfd vdd vss ref fb preset up up_b dn dn_b lock_window lock_window_wide pll_pfd
Xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl vss pll_cp
Xfilter vdd vss vctrl vmid preset pll_lf

* LOADS
Cring vctrl vss {cring}

* WIRES BETWEEN BLOCKS
Cwire_ref ref vss 0.15f
Cwire_fb fb vss 0.15f
Cwire_up up vss 0.15f
Cwire_up_b up_b vss 0.15f
Cwire_dn dn vss 0.15f
Cwire_dn_b dn_b vss 0.15f
Cwire_lock_window lock_window vss 0.15f
Cwire_lock_window_wide lock_window_wide vss 0.15f
Cwire_vctrl vctrl vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_icp0 icp0 vss 0.15f
Cwire_icp1 icp1 vss 0.15f
Cwire_icp2 icp2 vss 0.15f
Cwire_icp3 icp3 vss 0.15f
Cwire_icp4 icp4 vss 0.15f
Cwire_icp5 icp5 vss 0.15f

* START
* the bias has a second, zero-current state; preset holds the detector in reset through the
* operating point
.nodeset v(nbias)=0.36 v(pbias)={vdd-0.36} v(xpump.ngate)=0.36

.control
* steps above 5 ps fail to converge at the detector's edges
tran 1p 20.5n 0 5p
let half = v(vdd)[0] / 2
* the third pair of edges, at 19 ns
meas tran up_rise when v(up)=$&half rise=1 td=18.5n
meas tran up_fall when v(up)=$&half fall=1 td=18.5n
meas tran down_rise when v(dn)=$&half rise=1 td=18.5n
meas tran down_fall when v(dn)=$&half fall=1 td=18.5n
meas tran control_level avg v(vctrl) from=18n to=19n
echo "result up_rise = $&up_rise"
echo "result up_fall = $&up_fall"
echo "result down_rise = $&down_rise"
echo "result down_fall = $&down_fall"
echo "result control = $&control_level"
.endc
.end
