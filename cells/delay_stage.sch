v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inverter of long devices for delay: fins and length from the instance} -120 -150 0 0 0.2 0.2 {}
C {iopin.sym} -120 -100 0 1 {name=p3 lab=vdd}
C {ipin.sym} -120 0 0 0 {name=p1 lab=a}
C {opin.sym} 120 0 0 0 {name=p2 lab=y}
C {iopin.sym} -120 100 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 -40 0 0 {name=N1 model=pmos_rvt l=length nfin=nfin}
C {nfet.sym} 0 40 0 0 {name=N2 model=nmos_rvt l=length nfin=nfin}
N -120 -100 20 -100 {lab=vdd}
N 20 -100 20 -70 {lab=vdd}
N 20 -40 40 -40 {lab=vdd}
N 40 -40 40 -70 {lab=vdd}
N 20 -70 40 -70 {lab=vdd}
N -120 0 -20 0 {lab=a}
N -20 -40 -20 40 {lab=a}
N 20 -10 20 10 {lab=y}
N 20 0 120 0 {lab=y}
N 20 40 40 40 {lab=vss}
N 40 40 40 70 {lab=vss}
N 20 70 40 70 {lab=vss}
N 20 70 20 100 {lab=vss}
N -120 100 20 100 {lab=vss}
