* a starved three-stage ring behind a filtered bias copy, for the device classes of the noise estimate
.subckt pll_vco vdd vss vctrl band0 nbias pbias preset out pd
N1 replica pbias vdd vdd pmos_rvt l=20n nfin=4
N2 replica replica vss vss nmos_rvt l=20n nfin=4
R1 replica bias_ring 10meg
C1 bias_ring vss 4p
N3 replica preset bias_ring vss nmos_rvt l=20n nfin=2
N4 starve_p bias_ring vss vss nmos_rvt l=20n nfin=8
N5 starve_p vctrl source_n vss nmos_rvt l=20n nfin=8
R2 source_n vss 9k
N6 starve_p starve_p vdd vdd pmos_rvt l=20n nfin=8
N7 starve_n starve_p vdd vdd pmos_rvt l=20n nfin=8
N8 starve_n starve_n vss vss nmos_rvt l=20n nfin=8
N9 header1 starve_p vdd vdd pmos_rvt l=20n nfin=8
N10 ring1 ring3 header1 vdd pmos_rvt l=40n nfin=8
N11 ring1 ring3 footer1 vss nmos_rvt l=40n nfin=8
N12 footer1 starve_n vss vss nmos_rvt l=20n nfin=8
C2 ring1 bank1 1f
N13 bank1 band0 vss vss nmos_rvt l=20n nfin=1
N14 header2 starve_p vdd vdd pmos_rvt l=20n nfin=8
N15 ring2 ring1 header2 vdd pmos_rvt l=40n nfin=8
N16 ring2 ring1 footer2 vss nmos_rvt l=40n nfin=8
N17 footer2 starve_n vss vss nmos_rvt l=20n nfin=8
N18 header3 starve_p vdd vdd pmos_rvt l=20n nfin=8
N19 ring3 ring2 header3 vdd pmos_rvt l=40n nfin=8
N20 ring3 ring2 footer3 vss nmos_rvt l=40n nfin=8
N21 footer3 starve_n vss vss nmos_rvt l=20n nfin=8
N22 buffer ring1 vdd vdd pmos_rvt l=20n nfin=2
N23 buffer ring1 vss vss nmos_rvt l=20n nfin=2
N24 out buffer vdd vdd pmos_rvt l=20n nfin=2
N25 out buffer vss vss nmos_rvt l=20n nfin=2
Cwire_ring1 ring1 vss 0.15f
.ends
.subckt pll_bias vdd vss preset nbias pbias vmid pd
N1 nbias nbias vss vss nmos_rvt l=20n nfin=4
N2 pbias pbias vdd vdd pmos_rvt l=20n nfin=4
R1 vdd vmid 100k
.ends
