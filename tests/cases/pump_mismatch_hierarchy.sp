* a pump cell with two instances of one child, each holding two sized inverters, and a cell
* outside the mismatch list that shares the child's name pattern
.subckt pll_cp vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
xfirst in middle vdd vss pll_cp_pair nfin_n=2 nfin_p=3
xsecond middle out vdd vss pll_cp_pair nfin_n=4 nfin_p=6
Nfoot out in vss vss nmos_rvt l=20n nfin=8 asej=6.4e-15 adej=6.4e-15
C1 out vss {1p*cscale} m=1
.ends
.subckt pll_cp_pair a y vdd vss nfin_n=1 nfin_p=1
xone a inner vdd vss pll_cp_inverter nfin_n=nfin_n nfin_p={2*nfin_p}
xtwo inner y vdd vss pll_cp_inverter nfin_n=nfin_n nfin_p=nfin_p
Cwire_inner inner vss {0.15f}
.ends
.subckt pll_cp_inverter a y vdd vss nfin_n=2 nfin_p=2
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin_p asej={8e-16*nfin_p} adej={8e-16*nfin_p}
N2 y a vss vss nmos_rvt l=20n nfin=nfin_n asej={8e-16*nfin_n} adej={8e-16*nfin_n}
.ends
.subckt pll_vco vdd vss in out
xbuffer in out vdd vss pll_vco_inverter nfin_n=2 nfin_p=2
.ends
.subckt pll_vco_inverter a y vdd vss nfin_n=2 nfin_p=2
N1 y a vdd vdd pmos_rvt l=20n nfin=nfin_p
N2 y a vss vss nmos_rvt l=20n nfin=nfin_n
.ends
