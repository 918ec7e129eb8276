v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sizes from the instance: each p nfin_p, each n of the stack nfin_n} -160 -190 0 0 0.2 0.2 {}
C {iopin.sym} -160 -120 0 1 {name=p4 lab=vdd}
C {ipin.sym} -160 -60 0 0 {name=p1 lab=a}
C {ipin.sym} -160 100 0 0 {name=p2 lab=b}
C {opin.sym} 160 -20 0 0 {name=p3 lab=y}
C {iopin.sym} -160 160 0 1 {name=p5 lab=vss}
C {pfet.sym} -60 -60 0 0 {name=N1 model=pmos_rvt l=20n nfin=nfin_p}
C {pfet.sym} 60 -60 0 0 {name=N2 model=pmos_rvt l=20n nfin=nfin_p}
C {nfet.sym} 60 20 0 0 {name=N3 model=nmos_rvt l=20n nfin=nfin_n}
C {nfet.sym} 60 100 0 0 {name=N4 model=nmos_rvt l=20n nfin=nfin_n}
N -160 -120 80 -120 {lab=vdd}
N -40 -120 -40 -90 {lab=vdd}
N 80 -120 80 -90 {lab=vdd}
N -40 -60 -20 -60 {lab=vdd}
N -20 -60 -20 -90 {lab=vdd}
N -40 -90 -20 -90 {lab=vdd}
N 80 -60 100 -60 {lab=vdd}
N 100 -60 100 -90 {lab=vdd}
N 80 -90 100 -90 {lab=vdd}
N -160 -60 -80 -60 {lab=a}
N -120 -60 -120 20 {lab=a}
N -120 20 40 20 {lab=a}
N -160 100 40 100 {lab=b}
N 20 100 20 -60 {lab=b}
N 20 -60 40 -60 {lab=b}
N -40 -30 -40 -20 {lab=y}
N -40 -20 160 -20 {lab=y}
N 80 -30 80 -20 {lab=y}
N 80 -20 80 -10 {lab=y}
N 80 50 80 70 {lab=stack}
N 80 130 80 160 {lab=vss}
N -160 160 100 160 {lab=vss}
N 80 20 100 20 {lab=vss}
N 100 20 100 160 {lab=vss}
N 80 100 100 100 {lab=vss}
