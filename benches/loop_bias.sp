bias operating point
.include header.spice
.include cells.spice
.include params.spice

vsupply vdd 0 {vdd}
vlow low 0 0
xbias vdd 0 low nbias pbias vmid pll_bias

.control
op
echo "result vmid = $&v(vmid)"
.endc
.end
