* pll_div cut down to two symbols, one inside the other, and the prescaler instance
.subckt pll_div vdd vss clk div_out
xbuffer clk clock vdd vss pll_div_inverter nfin_n=2 nfin_p=3
xflop clock div_out vdd vss pll_div_flop nfin_q=4
xprescaler vdd vss clock div_out pll_prescaler
.ends
.subckt pll_div_inverter a y vdd vss nfin_n=1 nfin_p=1
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin_p asej={8e-16*nfin_p}
N2 y a vss vss nmos_rvt l=20n nfin=nfin_n asej={8e-16*nfin_n}
.ends
.subckt pll_div_flop d q vdd vss nfin_q=1
xinner node q vdd vss pll_div_output nfin=nfin_q
N1 node d vdd vdd pmos_rvt l=20n nfin=1
Cwire_node node vss {0.15f*wire_div}
.ends
.subckt pll_div_output a y vdd vss nfin=1
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin
.ends
.subckt pll_prescaler vdd vss clock q
.ends
