pump bench, pump current: up and down currents of one code over the control range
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
* one pump held in up, its twin in down
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Xhigh high_source high vdd vss driver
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
* vctrl is the input under test: steps of 0.2 V to vdd - 0.2 V in sixths, 10 ns each from 100 ns,
* after the bias and the pump's matching loop have settled
.param low_control=0.2 step_control={(vdd-0.4)/6}
Vctrl control 0 pwl(0 {low_control} 100n {low_control}
+ 100.5n {low_control+step_control} 110n {low_control+step_control}
+ 110.5n {low_control+2*step_control} 120n {low_control+2*step_control}
+ 120.5n {low_control+3*step_control} 130n {low_control+3*step_control}
+ 130.5n {low_control+4*step_control} 140n {low_control+4*step_control}
+ 140.5n {low_control+5*step_control} 150n {low_control+5*step_control}
+ 150.5n {low_control+6*step_control})
Vup control vctrl_up 0
Vdown control vctrl_down 0

* DEVICES UNDER TEST
Xbias vdd vss low nbias pbias vmid pll_bias
Xup vdd vss high low low high icp0 icp1 icp2 icp3 icp4 icp5 low nbias pbias vctrl_up pll_cp
Xdown vdd vss low high high low icp0 icp1 icp2 icp3 icp4 icp5 low nbias pbias vctrl_down pll_cp

* WIRES BETWEEN BLOCKS
Cwire_high high vss 0.15f
Cwire_low low vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_icp0 icp0 vss 0.15f
Cwire_icp1 icp1 vss 0.15f
Cwire_icp2 icp2 vss 0.15f
Cwire_icp3 icp3 vss 0.15f
Cwire_icp4 icp4 vss 0.15f
Cwire_icp5 icp5 vss 0.15f

.control
tran 100p 160n uic
* averages over the last 4 ns of each step, positive out of the up pump and into the down pump
let index = 0
while index < 7
  let stop = 100e-9 + index * 10e-9
  let begin = stop - 4e-9
  meas tran up_current avg i(Vup) from=$&begin to=$&stop
  meas tran down_current avg i(Vdown) from=$&begin to=$&stop
  meas tran control_level avg v(control) from=$&begin to=$&stop
  let up_value = -up_current
  let down_value = down_current
  echo "result up_$&index = $&up_value"
  echo "result down_$&index = $&down_value"
  echo "result control_$&index = $&control_level"
  let index = index + 1
end
.endc
.end
