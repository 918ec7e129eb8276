* a detector with a device before and after its lock window, whose stage holds a long inverter,
* and a pump cell after it
.subckt pll_pfd vdd vss in out window
*.PININFO vdd:B vss:B in:I out:O window:O
Nfirst out in vss vss nmos_rvt l=20n nfin=2
xwindow_delay1 in window vdd vss pll_pfd_delay_stage nfin=1 length=60n
Nlast out in vdd vdd pmos_rvt l=20n nfin=4
.ends
.subckt pll_pfd_delay_stage a y vdd vss nfin=1 length=60n
N1 y a vdd vdd pmos_rvt l=length nfin=nfin
N2 y a vss vss nmos_rvt l=length nfin=nfin
.ends
.subckt pll_cp vdd vss in out
Nfoot out in vss vss nmos_rvt l=20n nfin=8
.ends
