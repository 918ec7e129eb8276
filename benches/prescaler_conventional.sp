* conventional 4/5 prescaler, the reference for the merged-gate pll_prescaler: each AND gate is a static
* gate ahead of a plain TSPC flip-flop, whose devices, sizes and thresholds are pll_prescaler's
.subckt prescaler_conventional vdd vss clock modulus_b q1 q2 q2_b q3

* FF1 INPUT
* NOT q2 AND NOT q3, inverted for the inverting flip-flop: NAND of q2_b and q3_b
N1 ff1_input q2_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N2 ff1_input q3_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N3 ff1_input q2_b ff1_input_pd vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N4 ff1_input_pd q3_b vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15

* FF1
N5 ff1_stack0 ff1_input vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N6 ff1_first clock ff1_stack0 vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N7 ff1_first ff1_input vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N8 ff1_second clock vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N9 ff1_second ff1_first ff1_foot2 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N10 ff1_foot2 clock vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N11 q1 ff1_second vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N12 q1 clock ff1_foot3 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N13 ff1_foot3 ff1_second vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15

* FF2
N14 ff2_stack0 q1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N15 ff2_first clock ff2_stack0 vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N16 ff2_first q1 vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N17 ff2_second clock vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N18 ff2_second ff2_first ff2_foot2 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N19 ff2_foot2 clock vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N20 q2_b ff2_second vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N21 q2_b clock ff2_foot3 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N22 ff2_foot3 ff2_second vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N23 q2 q2_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N24 q2 q2_b vss vss nmos_rvt l=20n nfin=3 asej=2.4e-15 adej=2.4e-15

* FF3 INPUT
* q2 AND MC, inverted: NAND of q2 and MC; MC is static within a prescaler cycle
N25 modulus modulus_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N26 modulus modulus_b vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N27 ff3_input q2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N28 ff3_input modulus vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N29 ff3_input q2 ff3_input_pd vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N30 ff3_input_pd modulus vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15

* FF3
N31 ff3_stack0 ff3_input vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N32 ff3_first clock ff3_stack0 vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N33 ff3_first ff3_input vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N34 ff3_second clock vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N35 ff3_second ff3_first ff3_foot2 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N36 ff3_foot2 clock vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N37 q3 ff3_second vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N38 q3 clock ff3_foot3 vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N39 ff3_foot3 ff3_second vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N40 q3_b q3 vdd vdd pmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15
N41 q3_b q3 vss vss nmos_rvt l=20n nfin=2 asej=1.6e-15 adej=1.6e-15

* WIRE LOADS
* 0.15 fF a net, scaled by wire_div as in every divider net
Cwire_ff1_input ff1_input vss {0.15f*wire_div}
Cwire_ff1_input_pd ff1_input_pd vss {0.15f*wire_div}
Cwire_q3_b q3_b vss {0.15f*wire_div}
Cwire_ff1_stack0 ff1_stack0 vss {0.15f*wire_div}
Cwire_ff1_first ff1_first vss {0.15f*wire_div}
Cwire_ff1_second ff1_second vss {0.15f*wire_div}
Cwire_ff1_foot2 ff1_foot2 vss {0.15f*wire_div}
Cwire_ff1_foot3 ff1_foot3 vss {0.15f*wire_div}
Cwire_ff2_stack0 ff2_stack0 vss {0.15f*wire_div}
Cwire_ff2_first ff2_first vss {0.15f*wire_div}
Cwire_ff2_second ff2_second vss {0.15f*wire_div}
Cwire_ff2_foot2 ff2_foot2 vss {0.15f*wire_div}
Cwire_ff2_foot3 ff2_foot3 vss {0.15f*wire_div}
Cwire_modulus modulus vss {0.15f*wire_div}
Cwire_ff3_input ff3_input vss {0.15f*wire_div}
Cwire_ff3_input_pd ff3_input_pd vss {0.15f*wire_div}
Cwire_ff3_stack0 ff3_stack0 vss {0.15f*wire_div}
Cwire_ff3_first ff3_first vss {0.15f*wire_div}
Cwire_ff3_second ff3_second vss {0.15f*wire_div}
Cwire_ff3_foot2 ff3_foot2 vss {0.15f*wire_div}
Cwire_ff3_foot3 ff3_foot3 vss {0.15f*wire_div}
.ends
