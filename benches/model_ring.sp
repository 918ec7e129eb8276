model bench, ring table: a list of bands at control voltages about the preset vmid
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
.param vctrl=0.35 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
* the sweep reads bands first_code to last_code at vmid and ends once two bands in a row read
* below stop_below; ring_slots.spice reads listed bands at offsets from vmid
.csparam first_code={first_code}
.csparam last_code={last_code}
.csparam stop_below={stop_below}
.csparam settle={settle}
.csparam max_step={max_step}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl is the input under test, so an ideal source sets it
Vctrl vctrl 0 {vctrl}
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
* band bits through two kit inverters each; preset high as through the band search
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2
Nn2 out mid vss vss nmos_rvt l=20n nfin=2
.ends
Vb0 b0_source 0 {b0*vdd}
Vb1 b1_source 0 {b1*vdd}
Vb2 b2_source 0 {b2*vdd}
Vb3 b3_source 0 {b3*vdd}
Vb4 b4_source 0 {b4*vdd}
Vb5 b5_source 0 {b5*vdd}
Xb0 b0_source band0 vdd vss driver
Xb1 b1_source band1 vdd vss driver
Xb2 b2_source band2 vdd vss driver
Xb3 b3_source band3 vdd vss driver
Xb4 b4_source band4 vdd vss driver
Xb5 b5_source band5 vdd vss driver
Vpreset preset_source 0 {preset_level*vdd}
Xpreset preset_source preset vdd vss driver

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid vss pll_bias
Xvco vdd vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset out vss pll_vco
Xoutbuf vdd vss out clk_out pll_outbuf
Cstub clk_out vss {30f*cscale}

* WIRES BETWEEN BLOCKS
Cwire_band0 band0 vss 0.15f
Cwire_band1 band1 vss 0.15f
Cwire_band2 band2 vss 0.15f
Cwire_band3 band3 vss 0.15f
Cwire_band4 band4 vss 0.15f
Cwire_band5 band5 vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_nbias nbias vss 0.15f
Cwire_pbias pbias vss 0.15f
Cwire_vmid vmid vss 0.15f
Cwire_out out vss {0.15f+0.15f*wire_div}
Cwire_clk_out clk_out vss 0.15f

* OPERATING POINT
.options rshunt=1e9
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.control
* BIAS POINT
tran 1p 10p
let vmid_dc = v(vmid)[0]
let half_supply = v(vdd)[0] / 2
echo "result vmid = $&vmid_dc"
set half = "$&half_supply"
set vmid = "$&vmid_dc"
set separator = _
let first = first_code
let last = last_code
set first = "$&first"
set last = "$&last"
destroy all

* SWEEP OF CODES AT VMID
* the starve mirror settles after the kick, so two periods are read after settle, the run sized
* from the previous code's period
* skip the first rise after td: a rise within a step of td is read up to 90 ps early (ff, band 35);
* the two periods are compared, so an uneven pair fails the bench
alterparam vctrl=$vmid
set period = 0.4e-9
set below = 0
set code = $first
while $code <= $last
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  let bit4 = floor($code / 16) % 2
  let bit5 = floor($code / 32) % 2
  alterparam b0=$&bit0
  alterparam b1=$&bit1
  alterparam b2=$&bit2
  alterparam b3=$&bit3
  alterparam b4=$&bit4
  alterparam b5=$&bit5
  reset
  let stop = settle + 4.3 * $period * 1.1
  tran 1p $&stop 0 $&max_step
  meas tran t_first when v(out)=$half rise=2 td=$&settle
  meas tran t_middle when v(out)=$half rise=3 td=$&settle
  meas tran t_last when v(out)=$half rise=4 td=$&settle
  let period = (t_last - t_first) / 2
  let frequency = 1 / period
  let uneven = abs(t_last - 2 * t_middle + t_first) / period
  echo "result f_vmid$separator$code = $&frequency"
  echo "result uneven_vmid$separator$code = $&uneven"
  set period = "$&period"
  if frequency lt stop_below
    let count = $below + 1
  else
    let count = 0
  end
  set below = "$&count"
  let next = $code + 1
  set code = "$&next"
  destroy all
  if $below ge 2
    break
  end
end

* LISTED BANDS
.include ring_slots.spice
.endc
.end
