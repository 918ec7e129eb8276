v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_div_schematic.py, not edited by hand} -400 -480 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clock}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=modulus_b}
C {opin.sym} -400 -320 0 0 {name=p5 lab=q1}
C {opin.sym} -400 -300 0 0 {name=p6 lab=q2}
C {opin.sym} -400 -280 0 0 {name=p7 lab=q2_b}
C {opin.sym} -400 -260 0 0 {name=p8 lab=q3}
T {4/5 PRESCALER} -40 90 0 0 0.3 0.3 {}
T {states q1 q2 q3: 000 100 110 010 for 4, 000 100 110 011 001 for 5; modulus_b low selects 5} -40 115 0 0 0.2 0.2 {}
T {FF1: NOT q2 AND NOT q3 merged as a NOR into the first stage, 2 fins rvt (20 GHz at ss without lvt)} -40 140 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=N1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 270 0 0 {name=l1 lab=ff1_stack0}
C {lab_pin.sym} 20 210 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l3 lab=q3}
C {lab_pin.sym} 20 240 0 0 {name=l4 lab=vdd}
C {pfet.sym} 160 240 0 0 {name=N2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 270 0 0 {name=l5 lab=ff1_stack1}
C {lab_pin.sym} 180 210 0 0 {name=l6 lab=ff1_stack0}
C {lab_pin.sym} 140 240 0 0 {name=l7 lab=q2}
C {lab_pin.sym} 180 240 0 0 {name=l8 lab=vdd}
C {pfet.sym} 320 240 0 0 {name=N3 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 270 0 0 {name=l9 lab=ff1_first}
C {lab_pin.sym} 340 210 0 0 {name=l10 lab=ff1_stack1}
C {lab_pin.sym} 300 240 0 0 {name=l11 lab=clock}
C {lab_pin.sym} 340 240 0 0 {name=l12 lab=vdd}
C {nfet.sym} 480 240 0 0 {name=N4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 210 0 0 {name=l13 lab=ff1_first}
C {lab_pin.sym} 500 270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 240 0 0 {name=l15 lab=q3}
C {lab_pin.sym} 500 240 0 0 {name=l16 lab=vss}
C {nfet.sym} 640 240 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 660 210 0 0 {name=l17 lab=ff1_first}
C {lab_pin.sym} 660 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l19 lab=q2}
C {lab_pin.sym} 660 240 0 0 {name=l20 lab=vss}
C {pfet.sym} 800 240 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=ff1_second}
C {lab_pin.sym} 820 210 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l23 lab=clock}
C {lab_pin.sym} 820 240 0 0 {name=l24 lab=vdd}
C {nfet.sym} 960 240 0 0 {name=N7 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 210 0 0 {name=l25 lab=ff1_second}
C {lab_pin.sym} 980 270 0 0 {name=l26 lab=ff1_foot2}
C {lab_pin.sym} 940 240 0 0 {name=l27 lab=ff1_first}
C {lab_pin.sym} 980 240 0 0 {name=l28 lab=vss}
C {nfet.sym} 1120 240 0 0 {name=N8 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1140 210 0 0 {name=l29 lab=ff1_foot2}
C {lab_pin.sym} 1140 270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1100 240 0 0 {name=l31 lab=clock}
C {lab_pin.sym} 1140 240 0 0 {name=l32 lab=vss}
C {pfet.sym} 1280 240 0 0 {name=N9 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 270 0 0 {name=l33 lab=q1}
C {lab_pin.sym} 1300 210 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1260 240 0 0 {name=l35 lab=ff1_second}
C {lab_pin.sym} 1300 240 0 0 {name=l36 lab=vdd}
C {nfet.sym} 1440 240 0 0 {name=N10 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1460 210 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 1460 270 0 0 {name=l38 lab=ff1_foot3}
C {lab_pin.sym} 1420 240 0 0 {name=l39 lab=clock}
C {lab_pin.sym} 1460 240 0 0 {name=l40 lab=vss}
C {nfet.sym} 1600 240 0 0 {name=N11 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 210 0 0 {name=l41 lab=ff1_foot3}
C {lab_pin.sym} 1620 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1580 240 0 0 {name=l43 lab=ff1_second}
C {lab_pin.sym} 1620 240 0 0 {name=l44 lab=vss}
T {FF2 plain, its output is NOT q1; 2 fins, drives FF3, its inverter and the counter clock} -40 330 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N12 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 510 0 0 {name=l45 lab=ff2_stack0}
C {lab_pin.sym} 20 450 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 20 480 0 0 {name=l48 lab=vdd}
C {pfet.sym} 160 480 0 0 {name=N13 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 510 0 0 {name=l49 lab=ff2_first}
C {lab_pin.sym} 180 450 0 0 {name=l50 lab=ff2_stack0}
C {lab_pin.sym} 140 480 0 0 {name=l51 lab=clock}
C {lab_pin.sym} 180 480 0 0 {name=l52 lab=vdd}
C {nfet.sym} 320 480 0 0 {name=N14 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 450 0 0 {name=l53 lab=ff2_first}
C {lab_pin.sym} 340 510 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 300 480 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 340 480 0 0 {name=l56 lab=vss}
C {pfet.sym} 480 480 0 0 {name=N15 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 510 0 0 {name=l57 lab=ff2_second}
C {lab_pin.sym} 500 450 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 460 480 0 0 {name=l59 lab=clock}
C {lab_pin.sym} 500 480 0 0 {name=l60 lab=vdd}
C {nfet.sym} 640 480 0 0 {name=N16 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 660 450 0 0 {name=l61 lab=ff2_second}
C {lab_pin.sym} 660 510 0 0 {name=l62 lab=ff2_foot2}
C {lab_pin.sym} 620 480 0 0 {name=l63 lab=ff2_first}
C {lab_pin.sym} 660 480 0 0 {name=l64 lab=vss}
C {nfet.sym} 800 480 0 0 {name=N17 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 450 0 0 {name=l65 lab=ff2_foot2}
C {lab_pin.sym} 820 510 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 780 480 0 0 {name=l67 lab=clock}
C {lab_pin.sym} 820 480 0 0 {name=l68 lab=vss}
C {pfet.sym} 960 480 0 0 {name=N18 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 510 0 0 {name=l69 lab=q2_b}
C {lab_pin.sym} 980 450 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l71 lab=ff2_second}
C {lab_pin.sym} 980 480 0 0 {name=l72 lab=vdd}
C {nfet.sym} 1120 480 0 0 {name=N19 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1140 450 0 0 {name=l73 lab=q2_b}
C {lab_pin.sym} 1140 510 0 0 {name=l74 lab=ff2_foot3}
C {lab_pin.sym} 1100 480 0 0 {name=l75 lab=clock}
C {lab_pin.sym} 1140 480 0 0 {name=l76 lab=vss}
C {nfet.sym} 1280 480 0 0 {name=N20 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 450 0 0 {name=l77 lab=ff2_foot3}
C {lab_pin.sym} 1300 510 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1260 480 0 0 {name=l79 lab=ff2_second}
C {lab_pin.sym} 1300 480 0 0 {name=l80 lab=vss}
T {FF2 output inverter: the only gate between flip-flops, restores q2 polarity} -40 570 0 0 0.2 0.2 {}
T {3 fins n against 2 p: trip point low, so q2 barely rises where q2_b dips at an edge it holds high} -40 595 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=N21 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 750 0 0 {name=l81 lab=q2}
C {lab_pin.sym} 20 690 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l83 lab=q2_b}
C {lab_pin.sym} 20 720 0 0 {name=l84 lab=vdd}
C {nfet.sym} 160 720 0 0 {name=N22 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 180 690 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 180 750 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 140 720 0 0 {name=l87 lab=q2_b}
C {lab_pin.sym} 180 720 0 0 {name=l88 lab=vss}
T {FF3: q2 AND mc merged as NOR(q2_b, modulus_b) into the first stage, 2 fins rvt} -40 810 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N23 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 990 0 0 {name=l89 lab=ff3_stack0}
C {lab_pin.sym} 20 930 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l91 lab=modulus_b}
C {lab_pin.sym} 20 960 0 0 {name=l92 lab=vdd}
C {pfet.sym} 160 960 0 0 {name=N24 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 180 990 0 0 {name=l93 lab=ff3_stack1}
C {lab_pin.sym} 180 930 0 0 {name=l94 lab=ff3_stack0}
C {lab_pin.sym} 140 960 0 0 {name=l95 lab=q2_b}
C {lab_pin.sym} 180 960 0 0 {name=l96 lab=vdd}
C {pfet.sym} 320 960 0 0 {name=N25 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 340 990 0 0 {name=l97 lab=ff3_first}
C {lab_pin.sym} 340 930 0 0 {name=l98 lab=ff3_stack1}
C {lab_pin.sym} 300 960 0 0 {name=l99 lab=clock}
C {lab_pin.sym} 340 960 0 0 {name=l100 lab=vdd}
C {nfet.sym} 480 960 0 0 {name=N26 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 500 930 0 0 {name=l101 lab=ff3_first}
C {lab_pin.sym} 500 990 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 460 960 0 0 {name=l103 lab=modulus_b}
C {lab_pin.sym} 500 960 0 0 {name=l104 lab=vss}
C {nfet.sym} 640 960 0 0 {name=N27 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 660 930 0 0 {name=l105 lab=ff3_first}
C {lab_pin.sym} 660 990 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l107 lab=q2_b}
C {lab_pin.sym} 660 960 0 0 {name=l108 lab=vss}
C {pfet.sym} 800 960 0 0 {name=N28 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 990 0 0 {name=l109 lab=ff3_second}
C {lab_pin.sym} 820 930 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 780 960 0 0 {name=l111 lab=clock}
C {lab_pin.sym} 820 960 0 0 {name=l112 lab=vdd}
C {nfet.sym} 960 960 0 0 {name=N29 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 980 930 0 0 {name=l113 lab=ff3_second}
C {lab_pin.sym} 980 990 0 0 {name=l114 lab=ff3_foot2}
C {lab_pin.sym} 940 960 0 0 {name=l115 lab=ff3_first}
C {lab_pin.sym} 980 960 0 0 {name=l116 lab=vss}
C {nfet.sym} 1120 960 0 0 {name=N30 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1140 930 0 0 {name=l117 lab=ff3_foot2}
C {lab_pin.sym} 1140 990 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1100 960 0 0 {name=l119 lab=clock}
C {lab_pin.sym} 1140 960 0 0 {name=l120 lab=vss}
C {pfet.sym} 1280 960 0 0 {name=N31 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1300 990 0 0 {name=l121 lab=q3}
C {lab_pin.sym} 1300 930 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1260 960 0 0 {name=l123 lab=ff3_second}
C {lab_pin.sym} 1300 960 0 0 {name=l124 lab=vdd}
C {nfet.sym} 1440 960 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1460 930 0 0 {name=l125 lab=q3}
C {lab_pin.sym} 1460 990 0 0 {name=l126 lab=ff3_foot3}
C {lab_pin.sym} 1420 960 0 0 {name=l127 lab=clock}
C {lab_pin.sym} 1460 960 0 0 {name=l128 lab=vss}
C {nfet.sym} 1600 960 0 0 {name=N33 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1620 930 0 0 {name=l129 lab=ff3_foot3}
C {lab_pin.sym} 1620 990 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1580 960 0 0 {name=l131 lab=ff3_second}
C {lab_pin.sym} 1620 960 0 0 {name=l132 lab=vss}
