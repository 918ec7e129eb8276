pump bench, pump current: up and down charge of one code over the control range, pulsed as at lock
.include header.spice
.include cells.spice
.include params.spice
* the operating point fails at ff and -40 C without it: a 1 GOhm shunt on every node, under 1 nA
.options method=trap rshunt=1e9

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* STEERING INPUTS
* each 4 ns: up and down together from 0.5 to 2 ns (the net current, as at lock), up alone
* from 2.5 ns, down alone from 3 ns, 0.5 ns each, so the balance loop sees equal up and down time
.param edge=20p
Vup up_source 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} 2n {vdd} {2n+edge} 0 2.5n 0 {2.5n+edge} {vdd} 3n {vdd} {3n+edge} 0 4n 0) r=0
Vup_b up_b_source 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0 2n 0 {2n+edge} {vdd} 2.5n {vdd} {2.5n+edge} 0 3n 0 {3n+edge} {vdd} 4n {vdd}) r=0
Vdn dn_source 0 pwl(0 0 0.5n 0 {0.5n+edge} {vdd} 2n {vdd} {2n+edge} 0 3n 0 {3n+edge} {vdd} 3.5n {vdd} {3.5n+edge} 0 4n 0) r=0
Vdn_b dn_b_source 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+edge} 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0 3.5n 0 {3.5n+edge} {vdd} 4n {vdd}) r=0
Xup up_source up vdd vss driver
Xup_b up_b_source up_b vdd vss driver
Xdn dn_source dn vdd vss driver
Xdn_b dn_b_source dn_b vdd vss driver
Vlow low_source 0 0
Xlow low_source low vdd vss driver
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

* CONTROL INPUT
* 0.2 V to vdd - 0.2 V in sixths, 12 ns each
.param low_control=0.2 step_control={(vdd-0.4)/6}
Vctrl control 0 pwl(0 {low_control} 12n {low_control}
+ 12.2n {low_control+step_control} 24n {low_control+step_control}
+ 24.2n {low_control+2*step_control} 36n {low_control+2*step_control}
+ 36.2n {low_control+3*step_control} 48n {low_control+3*step_control}
+ 48.2n {low_control+4*step_control} 60n {low_control+4*step_control}
+ 60.2n {low_control+5*step_control} 72n {low_control+5*step_control}
+ 72.2n {low_control+6*step_control})
Vsense control vctrl 0

* DEVICES UNDER TEST
Xbias vdd vss low nbias pbias vmid pll_bias
Xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl pll_cp

* WIRES BETWEEN BLOCKS
Cwire_up up vss 0.15f
Cwire_up_b up_b vss 0.15f
Cwire_dn dn vss 0.15f
Cwire_dn_b dn_b vss 0.15f
Cwire_low low vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_icp0 icp0 vss 0.15f
Cwire_icp1 icp1 vss 0.15f
Cwire_icp2 icp2 vss 0.15f
Cwire_icp3 icp3 vss 0.15f
Cwire_icp4 icp4 vss 0.15f
Cwire_icp5 icp5 vss 0.15f

* START
* the bias has a second, zero-current state
.nodeset v(nbias)=0.36 v(pbias)={vdd-0.36}

.control
tran 2p 84n 0 10p
* up current and the net current mid-pulse, positive out of the up pump and into the down pump
let index = 0
while index < 7
  let start = index * 12e-9 + 8e-9
  let begin = start + 1e-9
  let stop = start + 1.8e-9
  meas tran net_current avg i(Vsense) from=$&begin to=$&stop
  let begin = start + 2.7e-9
  let stop = start + 2.95e-9
  meas tran up_current avg i(Vsense) from=$&begin to=$&stop
  meas tran control_level avg v(control) from=$&begin to=$&stop
  let up_value = -up_current
  let down_value = up_value + net_current
  echo "result up_$&index = $&up_value"
  echo "result down_$&index = $&down_value"
  echo "result control_$&index = $&control_level"
  let index = index + 1
end
wrdata dump.txt v(xpump.dump) v(xpump.ngate) v(vctrl)
.endc
.end
