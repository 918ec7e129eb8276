jitter deck, pump noise: output current noise of the pump at lock, with the steering held in each state
.include header.spice
.include cells.spice
.include params.spice
* KLU breaks .noise, so the sparse solver is selected
.options sparse
* a 1 GOhm shunt on every node lets the operating point converge at ff; its noise is 1e-29 A^2/Hz
.options rshunt=1e9

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DRIVERS
.subckt driver in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid vss vss nmos_rvt l=20n nfin=4
.ends
* steering inverters of the detector's output sizes, n-strong on up and p-strong on down,
* so that their noise reaches the switch gates
.subckt steering_up in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=4
Nn out in vss vss nmos_rvt l=20n nfin=8
.ends
.subckt steering_down in out vdd vss
Np out in vdd vdd pmos_rvt l=20n nfin=8
Nn out in vss vss nmos_rvt l=20n nfin=4
.ends

* STEERING
* each inverter input is a level; the states are set by alter between the noise runs
Vup up_in 0 {vdd}
Vup_b up_b_in 0 0
Vdn dn_in 0 {vdd}
Vdn_b dn_b_in 0 0
Xup up_in up vdd vss steering_up
Xup_b up_b_in up_b vdd vss steering_up
Xdn dn_in dn vdd vss steering_down
Xdn_b dn_b_in dn_b vdd vss steering_down

* STATIC INPUTS
Vlow low_source 0 0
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

* DEVICES UNDER TEST
Xbias vdd vss low nbias pbias vmid low pll_bias
Xpump vdd vss up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 icp5 nbias pbias vctrl low pll_cp

* OUTPUT
* vctrl is held at the lock voltage; the current into the holding source is the pump's output,
* and a 1 Ohm transresistance turns it into the voltage that .noise reads
Vsense vctrl hold 0
Vhold hold 0 {control} ac 1
Hsense sense 0 Vsense 1

* DUMP NODE
* the trimming loop is slow against a reset pulse, so at lock it holds the state it reaches with
* both switches off; the dump node is found free (1 TOhm) and then held there for the noise runs
Vdump dump_hold 0 {control}
Rdump dump_hold xpump.dump 1e12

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
* lock state of the trimming loop, both switches off
op
let dump_level = v(xpump.dump)
let ngate_level = v(xpump.ngate)
let supply = v(vdd)
set supply_level = "$&supply"
echo "result dump = $&dump_level"
echo "result ngate = $&ngate_level"
alter vdump dc = $&dump_level
alter rdump 1m

* STATES
* an inverter input of 0 V turns its steering output on
alter vup dc = $supply_level
alter vup_b dc = 0
alter vdn dc = $supply_level
alter vdn_b dc = 0
op
let current = i(vsense)
echo "result current_off = $&current"
noise v(sense) vhold dec 10 1k 10g
setplot previous
wrdata noise_off.txt onoise_spectrum
alter vup dc = 0
alter vup_b dc = $supply_level
alter vdn dc = $supply_level
alter vdn_b dc = 0
op
let current = i(vsense)
echo "result current_up = $&current"
noise v(sense) vhold dec 10 1k 10g
setplot previous
wrdata noise_up.txt onoise_spectrum
alter vup dc = $supply_level
alter vup_b dc = 0
alter vdn dc = 0
alter vdn_b dc = $supply_level
op
let current = i(vsense)
echo "result current_down = $&current"
noise v(sense) vhold dec 10 1k 10g
setplot previous
wrdata noise_down.txt onoise_spectrum
alter vup dc = 0
alter vup_b dc = $supply_level
alter vdn dc = 0
alter vdn_b dc = $supply_level
op
let current = i(vsense)
echo "result current_both = $&current"
noise v(sense) vhold dec 10 1k 10g
setplot previous
wrdata noise_both.txt onoise_spectrum
.endc
.end
