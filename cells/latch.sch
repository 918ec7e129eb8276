v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {static latch, transparent while enable is high; every device 1 fin} -200 -280 0 0 0.25 0.25 {}
T {holds through the feedback gate while enable is low} -60 250 0 0 0.18 0.18 {}
C {iopin.sym} -200 -200 0 1 {name=p6 lab=vdd}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=enable}
C {ipin.sym} -200 80 0 0 {name=p3 lab=enable_b}
C {opin.sym} 360 0 0 0 {name=p4 lab=q}
C {opin.sym} 360 -100 0 0 {name=p5 lab=q_b}
C {iopin.sym} -200 300 0 1 {name=p7 lab=vss}
C {transmission_gate.sym} -100 0 0 0 {name=xpass nfin=1}
C {inverter.sym} 60 0 0 0 {name=xnode nfin_n=1 nfin_p=1}
C {inverter.sym} 220 0 0 0 {name=xoutput nfin_n=1 nfin_p=1}
C {transmission_gate.sym} 0 160 0 1 {name=xhold nfin=1}
C {lab_wire.sym} -20 0 0 0 {name=l1 lab=node}
C {lab_pin.sym} -80 -60 3 0 {name=l2 lab=vdd}
C {lab_pin.sym} -80 60 1 0 {name=l3 lab=vss}
C {lab_pin.sym} 60 -50 3 0 {name=l4 lab=vdd}
C {lab_pin.sym} 60 50 1 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 -50 3 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 50 1 0 {name=l7 lab=vss}
C {lab_pin.sym} -20 100 3 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 100 3 0 {name=l9 lab=enable_b}
C {lab_pin.sym} -20 220 1 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 220 1 0 {name=l11 lab=enable}
N -200 0 -140 0 {lab=d}
N -200 -80 -120 -80 {lab=enable}
N -120 -80 -120 -40 {lab=enable}
N -200 80 -120 80 {lab=enable_b}
N -120 80 -120 40 {lab=enable_b}
N -80 -40 -80 -60 {lab=vdd}
N -80 40 -80 60 {lab=vss}
N -60 0 20 0 {lab=node}
N -40 0 -40 160 {lab=node}
N 100 0 180 0 {lab=q_b}
N 140 0 140 -100 {lab=q_b}
N 140 -100 360 -100 {lab=q_b}
N 260 0 360 0 {lab=q}
N 300 0 300 160 {lab=q}
N 300 160 40 160 {lab=q}
N 60 -30 60 -50 {lab=vdd}
N 60 30 60 50 {lab=vss}
N 220 -30 220 -50 {lab=vdd}
N 220 30 220 50 {lab=vss}
N -20 120 -20 100 {lab=vdd}
N 20 120 20 100 {lab=enable_b}
N -20 200 -20 220 {lab=vss}
N 20 200 20 220 {lab=enable}
