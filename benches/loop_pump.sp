pump current at the loop's code and control voltage
.include header.spice
.include cells.spice
.include params.spice
.options method=trap reltol=1e-4

vsupply vdd 0 {vdd}
* control node held by the bench to read the pump current
vcontrol vctrl 0 {vcontrol}
vup up 0 {upon*vdd}
vup_b up_b 0 {(1-upon)*vdd}
vdn dn 0 {dnon*vdd}
vdn_b dn_b 0 {(1-dnon)*vdd}
vicp0 icp0 0 {i0*vdd}
vicp1 icp1 0 {i1*vdd}
vicp2 icp2 0 {i2*vdd}
vicp3 icp3 0 {i3*vdd}
vicp4 icp4 0 {i4*vdd}
vicp5 icp5 0 {i5*vdd}
vlow low 0 0

xbias vdd 0 low nbias pbias vmid pll_bias
xpump vdd 0 up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 low nbias pbias vctrl pll_cp

.tran 10p 20n 0 20p
.control
run
meas tran ipump avg i(vcontrol) from=15n to=20n
echo "result ipump = $&ipump"
.endc
.end
