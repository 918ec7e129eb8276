jitter deck, detector edges: current and noise of each flip-flop and reset stage at mid-swing of its edge
.include header.spice
.include cells.spice
.include params.spice
* KLU breaks .noise, so the sparse solver is selected
.options sparse
* the copies' undriven nodes and the pump's trimming node need a DC path; 1 GOhm adds 1e-29 A^2/Hz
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
Cwire_low low vss 0.15f
Cwire_icp0 icp0 vss 0.15f
Cwire_icp1 icp1 vss 0.15f
Cwire_icp2 icp2 vss 0.15f
Cwire_icp3 icp3 vss 0.15f
Cwire_icp4 icp4 vss 0.15f
Cwire_icp5 icp5 vss 0.15f

* STAGES
* one detector a stage: its inputs and the nodes before the stage held at the levels of the edge,
* the stage's output held at mid-swing; the holding source's current is the edge current. A stage
* that drives the pump's switches brings its pump, vctrl held at the lock voltage
.include detector_stages.spice
.end
