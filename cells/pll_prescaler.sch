v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4/5 PRESCALER} -200 -420 0 0 0.4 0.4 {}
T {merged-gate 4/5 stage carried from SiGe current-mode logic into TSPC flip-flops: the two AND gates that select the modulus sit in the first stages of FF1 and FF3, so no gate sits in the 4/5 loop} -200 -370 0 0 0.2 0.2 {}
T {states q1 q2 q3: 000 100 110 010 for 4, 000 100 110 011 001 for 5} -200 -345 0 0 0.2 0.2 {}
T {FF1: D1 = NOT q2 AND NOT q3, merged as NOR(q3, q2)} -120 -300 0 0 0.18 0.18 {}
T {2 fins rvt: 20 GHz at ss without lvt} -120 -280 0 0 0.18 0.18 {}
T {FF2: D2 = q1, plain; its output is NOT q1} 160 -300 0 0 0.18 0.18 {}
T {2 fins: drives FF3, its inverter and the counter clock} 160 -280 0 0 0.18 0.18 {}
T {q2 inverter: the only gate between flip-flops, restores q2 polarity} 340 230 0 0 0.18 0.18 {}
T {3 fins n against 2 p: trip point low, so q2 barely rises where q2_b dips at an edge it holds high} 340 250 0 0 0.18 0.18 {}
T {FF3: D3 = q2 AND modulus control, merged as NOR(modulus_b, q2_b)} 560 -300 0 0 0.18 0.18 {}
T {2 fins rvt} 560 -280 0 0 0.18 0.18 {}
T {MODULUS CONTROL} -200 -230 0 0 0.25 0.25 {}
T {modulus_b low selects 5: FF3 follows q2 and adds the state 011; high holds FF3 at 0 for 4} -200 -205 0 0 0.18 0.18 {}
C {iopin.sym} -200 -280 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 80 0 0 {name=p3 lab=clock}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=modulus_b}
C {opin.sym} 860 160 0 0 {name=p5 lab=q1}
C {opin.sym} 860 -100 0 0 {name=p6 lab=q2}
C {opin.sym} 860 100 0 0 {name=p7 lab=q2_b}
C {opin.sym} 860 0 0 0 {name=p8 lab=q3}
C {flop_merged.sym} 0 0 0 0 {name=xff1 nfin=2}
C {flop_tspc.sym} 240 0 0 0 {name=xff2 nfin=2}
C {inverter.sym} 400 0 0 0 {name=xq2 nfin_n=3 nfin_p=2}
C {flop_merged.sym} 640 0 0 0 {name=xff3 nfin=2}
C {lab_pin.sym} 0 -70 3 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 70 1 0 {name=l2 lab=vss}
C {lab_pin.sym} 240 -70 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} 240 70 1 0 {name=l4 lab=vss}
C {lab_pin.sym} 400 -50 3 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 50 1 0 {name=l6 lab=vss}
C {lab_pin.sym} 640 -70 3 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 70 1 0 {name=l8 lab=vss}
N 0 -50 0 -70 {lab=vdd}
N 0 50 0 70 {lab=vss}
N 240 -50 240 -70 {lab=vdd}
N 240 50 240 70 {lab=vss}
N 400 -30 400 -50 {lab=vdd}
N 400 30 400 50 {lab=vss}
N 640 -50 640 -70 {lab=vdd}
N 640 50 640 70 {lab=vss}
N -200 80 600 80 {lab=clock}
N -40 30 -40 80 {lab=clock}
N 200 30 200 80 {lab=clock}
N 600 30 600 80 {lab=clock}
N -200 -180 520 -180 {lab=modulus_b}
N 520 -180 520 -10 {lab=modulus_b}
N 520 -10 560 -10 {lab=modulus_b}
N 40 0 200 0 {lab=q1}
N 120 0 120 160 {lab=q1}
N 120 160 860 160 {lab=q1}
N 280 0 360 0 {lab=q2_b}
N 320 0 320 100 {lab=q2_b}
N 320 100 860 100 {lab=q2_b}
N 540 100 540 10 {lab=q2_b}
N 540 10 560 10 {lab=q2_b}
N 440 0 480 0 {lab=q2}
N 480 0 480 -100 {lab=q2}
N -100 -100 860 -100 {lab=q2}
N -100 -100 -100 10 {lab=q2}
N -100 10 -80 10 {lab=q2}
N 680 0 860 0 {lab=q3}
N 720 0 720 -140 {lab=q3}
N 720 -140 -120 -140 {lab=q3}
N -120 -140 -120 -10 {lab=q3}
N -120 -10 -80 -10 {lab=q3}
