bias operating point with preset held, as during the band search
.include header.spice
.include cells.spice
.include params.spice

vsupply vdd 0 {vdd}
vpreset preset 0 {vdd}
xbias vdd 0 preset nbias pbias vmid 0 pll_bias

.control
op
echo "result vmid = $&v(vmid)"
.endc
.end
