* the ring of ring_classify.sp drawn with a stage subcircuit, a bank bit inside it, an inverter for the preset complement
* and the power-down devices: the stage's supply switches and a ring node pull-down
.subckt pll_vco vdd vss vctrl band0 nbias pbias preset out pd
N1 replica pbias vdd vdd pmos_rvt l=20n nfin=4
N2 replica replica vss vss nmos_rvt l=20n nfin=4
R1 replica bias_ring 10meg
C1 bias_ring vss 4p
N3 replica preset bias_ring vss nmos_rvt l=20n nfin=2
N4 replica preset_b bias_ring vdd pmos_rvt l=20n nfin=2
xcomplement preset preset_b vdd vss pll_vco_inverter nfin_n=2 nfin_p=2
N5 starve_p bias_ring vss vss nmos_rvt l=20n nfin=8
N6 starve_p vctrl source_n vss nmos_rvt l=20n nfin=8
R2 source_n vss 9k
N7 starve_p starve_p vdd vdd pmos_rvt l=20n nfin=8
N8 starve_n starve_p vdd vdd pmos_rvt l=20n nfin=8
N9 starve_n starve_n vss vss nmos_rvt l=20n nfin=8
xstage1 ring3 ring1 starve_p starve_n band0 vdd vss pd pd_b pll_vco_ring_stage
xstage2 ring1 ring2 starve_p starve_n band0 vdd vss pd pd_b pll_vco_ring_stage
xstage3 ring2 ring3 starve_p starve_n band0 vdd vss pd pd_b pll_vco_ring_stage
xbuffer ring1 buffer vdd vss pll_vco_inverter nfin_n=2 nfin_p=2
xdriver buffer out vdd vss pll_vco_inverter nfin_n=2 nfin_p=2
xpd_complement pd pd_b vdd vss pll_vco_inverter nfin_n=1 nfin_p=1
N10 ring1 pd vss vss nmos_rvt l=20n nfin=1
Cwire_ring1 ring1 vss 0.15f
.ends
.subckt pll_vco_inverter a y vdd vss nfin_n=2 nfin_p=2
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin_p
N2 y a vss vss nmos_rvt l=20n nfin=nfin_n
.ends
.subckt pll_vco_ring_stage in out starve_p starve_n band0 vdd vss pd pd_b
N1 header starve_p vdd vdd pmos_rvt l=20n nfin=8
N5 header pd vdd vdd pmos_rvt l=20n nfin=1
N2 out in header vdd pmos_rvt l=40n nfin=8
N3 out in footer vss nmos_rvt l=40n nfin=8
N4 footer starve_n vss vss nmos_rvt l=20n nfin=8
N6 footer pd_b vss vss nmos_rvt l=20n nfin=1
xbit0 out band0 vss pll_vco_bank_bit capacitance=1f nfin=1
Cwire_header header vss 0.15f
.ends
.subckt pll_vco_bank_bit node band vss capacitance=1f nfin=1
C1 node plate {capacitance}
N1 plate band vss vss nmos_rvt l=20n nfin=nfin
.ends
.subckt pll_bias vdd vss preset nbias pbias vmid pd
N1 nbias nbias vss vss nmos_rvt l=20n nfin=4
N2 pbias pbias vdd vdd pmos_rvt l=20n nfin=4
xcomplement preset preset_b vdd vss pll_bias_inverter nfin_n=2 nfin_p=2
R1 vdd vmid 100k
.ends
.subckt pll_bias_inverter a y vdd vss nfin_n=2 nfin_p=2
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin_p
N2 y a vss vss nmos_rvt l=20n nfin=nfin_n
.ends
