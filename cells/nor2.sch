v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes from the instance: each p of the stack nfin_p, each n nfin_n} -160 -230 0 0 0.2 0.2 {}
C {iopin.sym} -160 -160 0 1 {name=p4 lab=vdd}
C {ipin.sym} -160 -100 0 0 {name=p1 lab=a}
C {ipin.sym} -160 -20 0 0 {name=p2 lab=b}
C {opin.sym} 160 30 0 0 {name=p3 lab=y}
C {iopin.sym} -160 140 0 1 {name=p5 lab=vss}
C {pfet.sym} 60 -100 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 60 -20 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} -60 80 0 0 {name=N3 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 60 80 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin_n}
N -160 -160 100 -160 {lab=vdd}
N 80 -130 80 -160 {lab=vdd}
N 80 -100 100 -100 {lab=vdd}
N 100 -160 100 -20 {lab=vdd}
N 80 -20 100 -20 {lab=vdd}
N 80 -70 80 -50 {lab=stack}
N -160 -100 40 -100 {lab=a}
N -120 -100 -120 80 {lab=a}
N -120 80 -80 80 {lab=a}
N -160 -20 40 -20 {lab=b}
N 20 -20 20 80 {lab=b}
N 20 80 40 80 {lab=b}
N 80 10 80 30 {lab=y}
N 80 30 80 50 {lab=y}
N -40 50 -40 30 {lab=y}
N -40 30 160 30 {lab=y}
N -40 110 -40 140 {lab=vss}
N 80 110 80 140 {lab=vss}
N -160 140 100 140 {lab=vss}
N -40 80 -20 80 {lab=vss}
N -20 80 -20 140 {lab=vss}
N 80 80 100 80 {lab=vss}
N 100 80 100 140 {lab=vss}
