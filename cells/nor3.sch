v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes from the instance: each p of the stack nfin_p, each n nfin_n} -200 -260 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 1 {name=p5 lab=vdd}
C {ipin.sym} -200 -140 0 0 {name=p1 lab=a}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=b}
C {ipin.sym} -200 20 0 0 {name=p3 lab=c}
C {opin.sym} 240 70 0 0 {name=p4 lab=y}
C {iopin.sym} -200 160 0 1 {name=p6 lab=vss}
C {pfet.sym} 120 -140 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 120 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 120 20 0 0 {name=N3 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} -80 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 20 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 120 100 0 0 {name=N6 model=nmos_rvt l=20n nfin=nfin_n}
N -200 -200 160 -200 {lab=vdd}
N 140 -200 140 -170 {lab=vdd}
N 160 -200 160 20 {lab=vdd}
N 140 -140 160 -140 {lab=vdd}
N 140 -60 160 -60 {lab=vdd}
N 140 20 160 20 {lab=vdd}
N 140 -110 140 -90 {}
N 140 -30 140 -10 {}
N -200 -140 100 -140 {lab=a}
N -120 -140 -120 100 {lab=a}
N -120 100 -100 100 {lab=a}
N -200 -60 100 -60 {lab=b}
N -20 -60 -20 100 {lab=b}
N -20 100 0 100 {lab=b}
N -200 20 100 20 {lab=c}
N 80 20 80 100 {lab=c}
N 80 100 100 100 {lab=c}
N 140 50 140 70 {lab=y}
N -60 70 240 70 {lab=y}
N -60 130 -60 160 {lab=vss}
N 40 130 40 160 {lab=vss}
N 140 130 140 160 {lab=vss}
N -200 160 160 160 {lab=vss}
N -60 100 -40 100 {lab=vss}
N -40 100 -40 130 {lab=vss}
N -60 130 -40 130 {lab=vss}
N 40 100 60 100 {lab=vss}
N 60 100 60 130 {lab=vss}
N 40 130 60 130 {lab=vss}
N 140 100 160 100 {lab=vss}
N 160 100 160 130 {lab=vss}
N 140 130 160 130 {lab=vss}
