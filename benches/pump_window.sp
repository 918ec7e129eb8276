pump bench, lock window: the detector alone, one phase error a reference cycle
.include header.spice
.include cells.spice
.include params.spice
* feedback.spice: the reference, the feedback with one error a cycle, and the cycle count, from
* the bench
.include feedback.spice
* chgtol lets trap's error check act on the window's nodes, under 1 fC: each edge within 0.2 ps
* of a 1 ps run. Steps up to 10 ps stopped at ss and -40 C on the reference driver's edge
.options method=trap rshunt=1e9 chgtol=1e-16

* SUPPLIES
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
Xref ref_source ref vdrive vss driver
Xfb fb_source fb vdrive vss driver
* preset holds the detector through the operating point, as in the lock runs
Vpreset preset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Xpreset preset_source preset vdrive vss driver

* DEVICE UNDER TEST
Xpfd vdd vss ref fb preset up up_b dn dn_b lock_window lock_window_wide pll_pfd

* LOADS
* the pump's steering switches and their dummies on each detector output, channels held at vdd/2
Vchannel channel 0 {vdd/2}
Vchannel_far channel_far 0 {vdd/2}
Nup_switch channel up channel_far vdd pmos_rvt l=20n nfin=12
Nup_dummy channel up channel_far vdd pmos_rvt l=20n nfin=6
Nup_b_switch channel up_b channel_far vdd pmos_rvt l=20n nfin=12
Nup_b_dummy channel up_b channel_far vdd pmos_rvt l=20n nfin=6
Ndn_switch channel dn channel_far vss nmos_rvt l=20n nfin=12
Ndn_dummy channel dn channel_far vss nmos_rvt l=20n nfin=6
Ndn_b_switch channel dn_b channel_far vss nmos_rvt l=20n nfin=12
Ndn_b_dummy channel dn_b channel_far vss nmos_rvt l=20n nfin=6

* WIRES BETWEEN BLOCKS
Cwire_ref ref vss 0.15f
Cwire_fb fb vss 0.15f
Cwire_up up vss 0.15f
Cwire_up_b up_b vss 0.15f
Cwire_dn dn vss 0.15f
Cwire_dn_b dn_b vss 0.15f
Cwire_preset preset vss 0.15f
Cwire_lock_window lock_window vss 0.15f
Cwire_lock_window_wide lock_window_wide vss 0.15f

* START
.nodeset v(xpfd.reset)={vdd} v(xpfd.xearly.pre)=0 v(xpfd.xlate.pre)=0 v(xpfd.xearly.eval)={vdd} v(xpfd.xlate.eval)={vdd}

.control
* reference edges at 1 ns and every period after; each cycle read just before the next edge, its
* edges searched from 0.5 ns before its reference edge, since the feedback leads by up to 0.4 ns
let stop = 1e-9 + cycles * period
tran 1p $&stop 0 5p
let half = v(vdd)[0] / 2
let index = 1
while index < cycles + 1
  let edge = 1e-9 + (index - 1) * period
  let read = edge + period - 0.1e-9
  let start = edge - 0.5e-9
  meas tran inside_level find v(lock_window) at=$&read
  meas tran wide_level find v(lock_window_wide) at=$&read
  let inside = inside_level / v(vdd)[0]
  let wide = wide_level / v(vdd)[0]
  echo "result inside_$&index = $&inside"
  echo "result wide_$&index = $&wide"
  * pulse difference at the window's inputs, late less early, and the slack at the inside
  * flip-flop: the delayed OR's arrival after its clock
  meas tran early_fall when v(xpfd.window_early_b)=$&half fall=1 from=$&start
  meas tran late_fall when v(xpfd.window_late_b)=$&half fall=1 from=$&start
  meas tran clock_rise when v(xpfd.window_both)=$&half rise=1 from=$&start
  meas tran delayed_rise when v(xpfd.window_delayed)=$&half rise=1 from=$&start
  let pulse = 1e12 * (late_fall - early_fall)
  let slack = 1e12 * (delayed_rise - clock_rise)
  echo "result pulse_ps_$&index = $&pulse"
  echo "result slack_ps_$&index = $&slack"
  let index = index + 1
end
.endc
.end
