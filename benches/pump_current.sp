pump bench, pump current: up and down current of one code at the lock voltage, pulsed as at lock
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
* one pulse pair a reference period, up and down starting together as at lock: both w1, both
* w2, then up w2 with down w1 and the reverse; the differences cancel each edge's own charge
* and leave the balance loop no net imbalance over the last two periods
.param edge=20p w1=100p w2=250p
Vup up_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} {1n+w1} {vdd}
+ {1n+w1+edge} 0 5n 0 {5n+edge} {vdd} {5n+w1} {vdd}
+ {5n+w1+edge} 0 9n 0 {9n+edge} {vdd} {9n+w2} {vdd}
+ {9n+w2+edge} 0 13n 0 {13n+edge} {vdd} {13n+w2} {vdd}
+ {13n+w2+edge} 0 17n 0 {17n+edge} {vdd} {17n+w1} {vdd}
+ {17n+w1+edge} 0) r=0
Vup_b up_b_source 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 {1n+w1} 0
+ {1n+w1+edge} {vdd} 5n {vdd} {5n+edge} 0 {5n+w1} 0
+ {5n+w1+edge} {vdd} 9n {vdd} {9n+edge} 0 {9n+w2} 0
+ {9n+w2+edge} {vdd} 13n {vdd} {13n+edge} 0 {13n+w2} 0
+ {13n+w2+edge} {vdd} 17n {vdd} {17n+edge} 0 {17n+w1} 0
+ {17n+w1+edge} {vdd}) r=0
Vdn dn_source 0 pwl(0 0 1n 0 {1n+edge} {vdd} {1n+w1} {vdd}
+ {1n+w1+edge} 0 5n 0 {5n+edge} {vdd} {5n+w1} {vdd}
+ {5n+w1+edge} 0 9n 0 {9n+edge} {vdd} {9n+w2} {vdd}
+ {9n+w2+edge} 0 13n 0 {13n+edge} {vdd} {13n+w1} {vdd}
+ {13n+w1+edge} 0 17n 0 {17n+edge} {vdd} {17n+w2} {vdd}
+ {17n+w2+edge} 0) r=0
Vdn_b dn_b_source 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 {1n+w1} 0
+ {1n+w1+edge} {vdd} 5n {vdd} {5n+edge} 0 {5n+w1} 0
+ {5n+w1+edge} {vdd} 9n {vdd} {9n+edge} 0 {9n+w2} 0
+ {9n+w2+edge} {vdd} 13n {vdd} {13n+edge} 0 {13n+w1} 0
+ {13n+w1+edge} {vdd} 17n {vdd} {17n+edge} 0 {17n+w2} 0
+ {17n+w2+edge} {vdd}) r=0
Xup up_source up vdd vss driver
Xup_b up_b_source up_b vdd vss driver
Xdn dn_source dn vdd vss driver
Xdn_b dn_b_source dn_b vdd vss driver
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
Vlow low_source 0 0
Xlow low_source low vdd vss driver

* CONTROL INPUT
* vctrl is held at the lock voltage, and the charge a period is read through Vsense
Vctrl control 0 {lock}
Vsense control vctrl 0

* DEVICES UNDER TEST
Xbias vdd vss low nbias pbias vmid low pll_bias
Xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl low pll_cp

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
tran 1p 20.5n 0 5p
* charge out of the pump in each period, from 0.5 ns before its pulses
let index = 1
while index < 5
  let begin = index * 4e-9 + 0.5e-9
  let stop = begin + 4e-9
  meas tran sense_charge integ i(Vsense) from=$&begin to=$&stop
  let charge = -1e15 * sense_charge
  echo "result charge_fc_$&index = $&charge"
  let index = index + 1
end
meas tran middle avg v(vmid) from=4.5n to=20.5n
echo "result vmid = $&middle"
.endc
.end
