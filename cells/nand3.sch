v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes from the instance: each p nfin_p, each n of the stack nfin_n} -200 -180 0 0 0.2 0.2 {}
C {iopin.sym} -200 -120 0 1 {name=p5 lab=vdd}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -200 100 0 0 {name=p2 lab=b}
C {ipin.sym} -200 180 0 0 {name=p3 lab=c}
C {opin.sym} 240 -10 0 0 {name=p4 lab=y}
C {iopin.sym} -200 240 0 1 {name=p6 lab=vss}
C {pfet.sym} -80 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 20 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 120 -60 0 0 {name=N3 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} 120 20 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 120 100 0 0 {name=N5 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 120 180 0 0 {name=N6 model=nmos_rvt l=20n nfin=nfin_n}
N -200 -120 160 -120 {lab=vdd}
N -60 -120 -60 -90 {lab=vdd}
N 40 -120 40 -90 {lab=vdd}
N 140 -120 140 -90 {lab=vdd}
N -60 -60 -40 -60 {lab=vdd}
N -40 -60 -40 -90 {lab=vdd}
N -60 -90 -40 -90 {lab=vdd}
N 40 -60 60 -60 {lab=vdd}
N 60 -60 60 -90 {lab=vdd}
N 40 -90 60 -90 {lab=vdd}
N 140 -60 160 -60 {lab=vdd}
N 160 -60 160 -90 {lab=vdd}
N 140 -90 160 -90 {lab=vdd}
N -200 -60 -100 -60 {lab=a}
N -120 -60 -120 20 {lab=a}
N -120 20 100 20 {lab=a}
N -200 100 100 100 {lab=b}
N 0 100 0 -60 {lab=b}
N -200 180 100 180 {lab=c}
N 80 180 80 -60 {lab=c}
N 80 -60 100 -60 {lab=c}
N -60 -30 -60 -10 {lab=y}
N 40 -30 40 -10 {lab=y}
N 140 -30 140 -10 {lab=y}
N -60 -10 240 -10 {lab=y}
N 140 50 140 70 {}
N 140 130 140 150 {}
N 140 210 140 240 {lab=vss}
N -200 240 160 240 {lab=vss}
N 140 20 160 20 {lab=vss}
N 160 20 160 240 {lab=vss}
N 140 100 160 100 {lab=vss}
N 140 180 160 180 {lab=vss}
