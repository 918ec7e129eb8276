pump bench: detector, pump and filter at lock, loaded by the ring
.include header.spice
.include cells.spice
.include params.spice
.options method=trap
* a 1 GOhm shunt on every node lets the operating point converge at ff; at the default reltol
* the net charge a period wanders by about 25 aC (0.5 ps) between nearby skews, at 1e-5 by 10 aC
.options rshunt=1e9 reltol=1e-5

* SUPPLIES
* drivers on their own supply so that the blocks' power can be read
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends

* CLOCKS
* reference and feedback at 250 MHz, the feedback late by skew, and by step more from the
* second period on, so that one run gives the net charge and its slope
Vref ref_source 0 pulse(0 {vdd} 1n 25p 25p 1.975n 4n)
Vfb fb_source 0 pwl(0 0
+ {1n+skew} 0 {1n+skew+25p} {vdd} {1n+skew+2n} {vdd} {1n+skew+2n+25p} 0
+ {5n+skew+step} 0 {5n+skew+step+25p} {vdd} {5n+skew+step+2n} {vdd} {5n+skew+step+2n+25p} 0
+ {9n+skew+step} 0 {9n+skew+step+25p} {vdd} {9n+skew+step+2n} {vdd} {9n+skew+step+2n+25p} 0)
Xref ref_source ref vdrive vss driver
Xfb fb_source fb vdrive vss driver

* PRESET
* full: one preset for detector, filter and bias, as in the loop; otherwise the filter and
* bias run released from their lock voltages and only the detector is held through the
* operating point, so that the release of vmid's preset drivers does not disturb the pump
Vpreset preset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Xpreset preset_source preset vdrive vss driver
Vfilter_preset filter_preset_source 0 pwl(0 {full*vdd} 0.5n {full*vdd} 0.52n 0)
Xfilter_preset filter_preset_source filter_preset vdrive vss driver

* STATIC INPUTS
* the code lines only hold levels, so sources set them: drivers there would add devices to every
* time point of every lock run
Vi0 icp0 0 {i0*vdd}
Vi1 icp1 0 {i1*vdd}
Vi2 icp2 0 {i2*vdd}
Vi3 icp3 0 {i3*vdd}
Vi4 icp4 0 {i4*vdd}
Vi5 icp5 0 {i5*vdd}

* DEVICES UNDER TEST
Xbias vdd vss filter_preset nbias pbias vmid vss pll_bias
Xpfd vdd vss ref fb preset up up_b dn dn_b lock_window lock_window_wide pll_pfd
Xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl vss pll_cp
Xfilter vdd vss vctrl vmid filter_preset pll_lf

* LOADS
* the ring's control input as a capacitance: a ring running at 6 GHz would cost minutes a run,
* and its own kick lands on harmonics 16 to 24 of the reference, not on the reference spur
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
Cwire_filter_preset filter_preset vss 0.15f
Cwire_icp0 icp0 vss 0.15f
Cwire_icp1 icp1 vss 0.15f
Cwire_icp2 icp2 vss 0.15f
Cwire_icp3 icp3 vss 0.15f
Cwire_icp4 icp4 vss 0.15f
Cwire_icp5 icp5 vss 0.15f

* START
* the bias has a second, zero-current state; released filter nodes start at the lock voltage
.nodeset v(nbias)=0.36 v(pbias)={vdd-0.36} v(xpump.ngate)=0.36
* preset holds the detector in reset; without these a mismatch seed can fail the operating point
* at the tight reltol
.nodeset v(xpfd.reset)={vdd} v(xpfd.xearly.pre)=0 v(xpfd.xlate.pre)=0 v(xpfd.xearly.eval)={vdd} v(xpfd.xlate.eval)={vdd}
.nodeset v(xpump.dump)={lock} v(xpump.source)={lock+0.1} v(xpump.sink)={lock-0.07} v(xpump.loop_tail)=0.13 v(xpump.loop_mirror)=0.45
.ic v(vctrl)={lock} v(xfilter.zero)={lock}

.csparam periods={periods}
.csparam full={full}

.control
* steps above 5 ps fail to converge at the detector's edges
let stop = 0.95e-9 + periods * 4e-9
tran 1p $&stop 0 5p
* filter charge read before each reference edge, when the pulses have ended; echo keeps six
* digits, so each level is printed in microvolts from the first, read just before the first edge
meas tran control_first find v(vctrl) at=0.9n
meas tran zero_first find v(xfilter.zero) at=0.9n
let index = 1
while index < periods + 1
  let at = 0.9e-9 + index * 4e-9
  meas tran control_level find v(vctrl) at=$&at
  meas tran zero_level find v(xfilter.zero) at=$&at
  let control_step = 1e6 * (control_level - control_first)
  let zero_step = 1e6 * (zero_level - zero_first)
  echo "result control_uv_$&index = $&control_step"
  echo "result zero_uv_$&index = $&zero_step"
  let index = index + 1
end
let start = 0.9e-9 + (periods - 2) * 4e-9
let stop = start + 8e-9
meas tran supply_current avg i(Vdd) from=$&start to=$&stop
let power = -supply_current * v(vdd)[0]
echo "result power = $&power"
meas tran middle find v(vmid) at=0.4n
echo "result vmid = $&middle"
* vctrl through the release of preset, until the first reference edge and over 10 ns
meas tran release_start find v(vctrl) at=0
meas tran release_edge find v(vctrl) at=0.95n
echo "result release_start = $&release_start"
echo "result release_edge = $&release_edge"
if full > 0
  meas tran release_high max v(vctrl) from=0 to=10.5n
  meas tran release_low min v(vctrl) from=0 to=10.5n
  echo "result release_high = $&release_high"
  echo "result release_low = $&release_low"
end
* LOCK WINDOW
* in the last period: the pulse difference at the window's inputs (late less early), the delay
* line from the OR to the flip-flop's input, and the slack there (the delayed OR after the clock);
* the outputs at the end
let window_start = 0.5e-9 + (periods - 1) * 4e-9
let window_end = stop - 0.05e-9
let half = v(vdd)[0] / 2
meas tran window_early when v(xpfd.window_early_b)=$&half fall=1 from=$&window_start
meas tran window_late when v(xpfd.window_late_b)=$&half fall=1 from=$&window_start
meas tran window_any when v(xpfd.window_any)=$&half rise=1 from=$&window_start
meas tran window_clock when v(xpfd.window_both)=$&half rise=1 from=$&window_start
meas tran window_delayed when v(xpfd.window_delayed)=$&half rise=1 from=$&window_start
meas tran window_inside find v(lock_window) at=$&window_end
meas tran window_wide find v(lock_window_wide) at=$&window_end
let window_pulse = 1e12 * (window_late - window_early)
let window_line = 1e12 * (window_delayed - window_any)
let window_slack = 1e12 * (window_delayed - window_clock)
let window_inside = window_inside / v(vdd)[0]
let window_wide = window_wide / v(vdd)[0]
echo "result window_pulse_ps = $&window_pulse"
echo "result window_line_ps = $&window_line"
echo "result window_slack_ps = $&window_slack"
echo "result window_inside = $&window_inside"
echo "result window_wide = $&window_wide"
wrdata vctrl.txt v(vctrl)
wrdata pulses.txt v(up) v(dn) v(ref) v(fb)
.endc
.end
