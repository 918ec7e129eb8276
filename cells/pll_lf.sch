v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zero resistor} -220 45 0 0 0.2 0.2 {}
T {C1/C2 = 43 with pump, switches and ring input} -220 165 0 0 0.2 0.2 {}
T {preset complement, 4 fins} -420 -130 0 0 0.2 0.2 {}
T {preset switches: lvt nfin 32, 0.36 kOhm at mid-rail and 0.665 V} 20 240 0 0 0.2 0.2 {}
N -560 -240 -380 -240 {lab=vdd}
N -380 -240 -380 -190 {lab=vdd}
N -560 -160 -420 -160 {lab=preset}
N -340 -160 -240 -160 {lab=preset_b}
N -560 0 180 0 {lab=vctrl}
N -400 0 -400 30 {lab=vctrl}
N -240 0 -240 30 {lab=vctrl}
N 80 0 80 30 {lab=vctrl}
N 180 0 180 30 {lab=vctrl}
N -240 90 -240 150 {lab=zero}
N -240 120 180 120 {lab=zero}
N 80 120 80 150 {lab=zero}
N 180 120 180 150 {lab=zero}
N 80 90 260 90 {lab=vmid}
N 80 210 260 210 {lab=vmid}
N 260 90 260 210 {lab=vmid}
N 260 150 360 150 {lab=vmid}
N -560 300 -240 300 {lab=vss}
N -400 90 -400 300 {lab=vss}
N -240 210 -240 300 {lab=vss}
C {iopin.sym} -560 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -560 0 0 1 {name=p3 lab=vctrl}
C {ipin.sym} 360 150 0 1 {name=p4 lab=vmid}
C {ipin.sym} -560 -160 0 0 {name=p5 lab=preset}
C {inverter.sym} -380 -160 0 0 {name=xpreset nfin_n=4 nfin_p=4}
C {lab_pin.sym} -380 -130 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -240 -160 0 1 {name=l2 lab=preset_b}
C {capa.sym} -400 60 0 0 {name=C2 value="\{180f*cscale\}" m=1}
C {res.sym} -240 60 0 0 {name=R1 value="\{8k*rscale\}" m=1}
C {capa.sym} -240 180 0 0 {name=C1 value="\{8p*cscale\}" m=1}
C {lab_wire.sym} -100 120 0 0 {name=l3 lab=zero}
C {nfet.sym} 60 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
C {pfet.sym} 160 60 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {nfet.sym} 60 180 0 0 {name=N5 model=nmos_lvt l=20n nfin=32}
C {pfet.sym} 160 180 0 0 {name=N6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 40 60 0 0 {name=l4 lab=preset}
C {lab_pin.sym} 140 60 0 0 {name=l5 lab=preset_b}
C {lab_pin.sym} 40 180 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 140 180 0 0 {name=l7 lab=preset_b}
C {lab_pin.sym} 80 60 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 180 60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 80 180 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 180 180 0 1 {name=l11 lab=vdd}
