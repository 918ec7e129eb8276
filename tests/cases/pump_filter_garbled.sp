.subckt pll_lf vdd vss vctrl vmid preset
R1 vctrl zero {8k*rscale} m=1
C1 zero vss {8p*rscale} m=1
C2 vctrl vss {180f*cscale} m=1
.ends
