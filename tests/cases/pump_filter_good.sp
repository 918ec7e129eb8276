.subckt pll_lf vdd vss vctrl vmid preset
R1 vctrl zero {8k*rscale} m=1
C1 zero vss {8p*cscale} m=1
C2 vctrl vss {180f*cscale} m=1
.ends
.subckt pll_other vdd vss
C1 a vss {5p*cscale} m=1
C2 b vss {1p*cscale} m=1
.ends
