filter bench: preset switch, resistance from vmid to vctrl
.include header.spice
.include cells.spice
.include params.spice

vsupply vdd 0 {vdd}
vground vss 0 0
vpreset preset 0 {vdd}
* vmid from an ideal source, so only the switches drop
vmiddle vmid 0 {vdd/2}
xfilter vdd vss vctrl vmid preset pll_lf
* the junction's switch and R in series lie beside the vctrl switch, so the reading is a little low
ipull vctrl 0 {ipull}

.control
op
let drop = v(vmid) - v(vctrl)
echo "result vctrl_drop = $&drop"
.endc
.end
