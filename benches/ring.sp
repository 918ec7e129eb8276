ring bench: single bands at three control voltages, loaded by the output buffer
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
.param vctrl=0.35 b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 preset=1
.csparam first_code={first_code}
.csparam last_code={last_code}

* SUPPLIES
* ring on its own supply so that its current can be read
Vdd vdd 0 {vdd}
Vring vdd_ring 0 {vdd}
Vss vss 0 0

* CONTROL INPUT
* vctrl is the input under test, so an ideal source sweeps it
Vctrl vctrl 0 {vctrl}
Cwire_vctrl vctrl vss 0.15f

* STATIC INPUTS
* static levels through 1 kOhm, the output of a small tie cell; kit inverters here cost a quarter
* of the sweep's CPU time and change nothing on a static line
* bands are taken in preset, as the band search takes them: vmid at its preset level, filter bypassed
Vb0 b0_source 0 {b0*vdd}
Vb1 b1_source 0 {b1*vdd}
Vb2 b2_source 0 {b2*vdd}
Vb3 b3_source 0 {b3*vdd}
Vb4 b4_source 0 {b4*vdd}
Vb5 b5_source 0 {b5*vdd}
Rb0 b0_source band0 {1k*rscale}
Rb1 b1_source band1 {1k*rscale}
Rb2 b2_source band2 {1k*rscale}
Rb3 b3_source band3 {1k*rscale}
Rb4 b4_source band4 {1k*rscale}
Rb5 b5_source band5 {1k*rscale}
Vpreset preset_source 0 {preset*vdd}
Rpreset preset_source preset {1k*rscale}

* DEVICES UNDER TEST
Xbias vdd vss preset nbias pbias vmid vss pll_bias
Xvco vdd_ring vss vctrl band0 band1 band2 band3 band4 band5 nbias pbias preset out vss pll_vco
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
Cwire_out out vss 0.15f
Cwire_clk_out clk_out vss 0.15f

* BIAS START
* guide the operating point to the bias's running state: where the divider loads out, Newton and
* gmin stepping fail at ff 125 C 0.665 V and at ss with low passives, and source stepping finds the
* point only from here; the levels hold within 30 mV over the corners and crossings
.nodeset v(nbias)=0.35 v(pbias)={vdd-0.35}
.nodeset v(xvco.replica)={vdd-0.13} v(xvco.bias_ring)={vdd-0.13} v(xvco.replica_source)=0.16

* OPERATING POINT
* the same 1 GOhm shunt as the loaded sweep, which needs it for the divider's TSPC nodes
.options rshunt=1e9
* ring nodes apart, so that the ring starts at once
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.control
* BIAS POINT
* the bias is read at the start of a short transient, whose operating point holds the ring nodes
* vmid is read out of preset first, then in preset, where the sweep runs
alterparam preset=0
reset
tran 1p 10p
let vmid_released = v(vmid)[0]
echo "result vmid_released = $&vmid_released"
destroy all
alterparam preset=1
reset
tran 1p 10p
let vmid_dc = v(vmid)[0]
let supply = v(vdd)[0]
let nbias_dc = v(nbias)[0]
let pbias_dc = v(pbias)[0]
echo "result vmid = $&vmid_dc"
echo "result nbias = $&nbias_dc"
echo "result pbias = $&pbias_dc"
let low_control = 0.2
let high_control = supply - 0.2
let half_supply = supply / 2
set supply = "$&supply"
set half = "$&half_supply"
set controls = ( "$&low_control" "$&vmid_dc" "$&high_control" )
set first = "$&first_code"
set last = "$&last_code"
set separator = _
destroy all

* SWEEP
* plots are destroyed after each point, so loop values live in shell variables;
* the starve mirror settles about 0.6 ns after the kick (the second period reads 1.5% fast at
* tt, band 0), so two periods are read after 0.7 ns, the run sized from the previous code's period;
* 4 ps steps read 0.2 to 0.6% slower than 1 ps steps (tt, bands 0 to 3)
* read from the second rising edge after td: meas places an edge that falls in the first step
* after td by the point before td (0.690 ns for an edge at 0.7003 ns, ff band 0), so the first
* edge is never used, and any edge read before td stops the run
set index = 0
foreach control $controls
  alterparam vctrl=$control
  set period = 0.6e-9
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
    let stop = 0.7e-9 + 4.3 * $period * 1.1
    tran 1p $&stop 0 4p
    meas tran t_first when v(out)=$half rise=2 td=0.7n
    meas tran t_last when v(out)=$half rise=4 td=0.7n
    if t_first < 0.7e-9
      echo "error: band $code, control $index: edge read at $&t_first s, before td"
    end
    if t_last <= t_first
      echo "error: band $code, control $index: edges out of order"
    end
    meas tran current avg i(Vring) from=t_first to=t_last
    let period = (t_last - t_first) / 2
    let frequency = 1 / period
    let power = -current * $supply
    echo "result f_$index$separator$code = $&frequency"
    echo "result p_$index$separator$code = $&power"
    set period = "$&period"
    let next = $code + 1
    set code = "$&next"
    destroy all
  end
  let next = $index + 1
  set index = "$&next"
end

.endc
.end
