v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one bit of the ring's capacitor bank} -160 -160 0 0 0.2 0.2 {}
T {band high grounds the plate; band low leaves C1 in series with the switch junction} -160 -135 0 0 0.15 0.15 {}
T {sizes from the instance: capacitance and switch fins follow the bit weight} -160 -115 0 0 0.15 0.15 {}
C {iopin.sym} -160 -60 0 1 {name=p1 lab=node}
C {ipin.sym} -160 90 0 0 {name=p2 lab=band}
C {iopin.sym} -160 150 0 1 {name=p3 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{capacitance*cscale\}" m=1}
C {lab_wire.sym} 0 45 0 0 {name=l1 lab=plate}
C {nfet.sym} -20 90 0 0 {name=N1 model=nmos_rvt l=20n nfin=nfin}
N -160 -60 0 -60 {lab=node}
N 0 -60 0 -30 {lab=node}
N 0 30 0 45 {lab=plate}
N 0 45 0 60 {lab=plate}
N -160 90 -40 90 {lab=band}
N 0 90 20 90 {lab=vss}
N 20 90 20 120 {lab=vss}
N 0 120 20 120 {lab=vss}
N 0 120 0 150 {lab=vss}
N -160 150 0 150 {lab=vss}
