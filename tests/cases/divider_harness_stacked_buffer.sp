* pll_div cut down to its clock buffer, the prescaler and one load on each of clock and q2
.subckt pll_prescaler vdd vss clock modulus_b q1 q2 q2_b q3
N1 q2 clock vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt pll_div vdd vss clk m0 m1 m2 a0 a1 div_load div_out
N1 clock_b clk vdd vdd pmos_rvt l=20n nfin=2
N2 clock_b clk vss vss nmos_rvt l=20n nfin=2
N3 clock clock_b clock_pu vdd pmos_rvt l=20n nfin=4
N4 clock clock_b vss vss nmos_rvt l=20n nfin=4
Xprescaler vdd vss clock modulus_b q1 q2 q2_b q3 pll_prescaler
N5 count_clock_a q2 vdd vdd pmos_rvt l=20n nfin=2
N6 count_clock_a q2 vss vss nmos_rvt l=20n nfin=2
N7 count_clock count_clock_a vdd vdd pmos_rvt l=20n nfin=3
N8 sync_master clock sync_input vss nmos_rvt l=20n nfin=1
N9 modulus_b swallow0 vss vss nmos_rvt l=20n nfin=2
Cwire_clock_b clock_b vss {0.15f*wire_div}
Cwire_clock clock vss {0.15f*wire_div}
Croute_clock clock vss {0.64f*wire_div}
Cwire_q2 q2 vss {0.15f*wire_div}
Cwire_count_clock_a count_clock_a vss {0.15f*wire_div}
Cwire_count_clock count_clock vss {0.15f*wire_div}
Cwire_sync_master sync_master vss {0.15f*wire_div}
Cwire_modulus_b modulus_b vss {0.15f*wire_div}
.ends
