v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_cp_schematic.py from its device list; edit the script, not this file} -400 -80 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=up}
C {ipin.sym} -400 60 0 0 {name=p4 lab=up_b}
C {ipin.sym} -400 80 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 100 0 0 {name=p6 lab=dn_b}
C {ipin.sym} -400 120 0 0 {name=p7 lab=icp0}
C {ipin.sym} -400 140 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=icp2}
C {ipin.sym} -400 180 0 0 {name=p10 lab=icp3}
C {ipin.sym} -400 200 0 0 {name=p11 lab=icp4}
C {ipin.sym} -400 220 0 0 {name=p12 lab=icp5}
C {ipin.sym} -400 240 0 0 {name=p13 lab=preset}
C {ipin.sym} -400 260 0 0 {name=p14 lab=nbias}
C {ipin.sym} -400 280 0 0 {name=p15 lab=pbias}
C {iopin.sym} -400 300 0 0 {name=p16 lab=vctrl}
C {nfet.sym} 0 200 0 0 {name=Ncode0a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=code0_b}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=icp0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 200 0 0 {name=Ncode0b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=code0_b}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=icp0}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
C {pfet.sym} 400 200 0 0 {name=Ncode0c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=enable0_stack}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=code0_b}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vdd}
C {pfet.sym} 600 200 0 0 {name=Ncode0d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=enable0_stack}
C {lab_pin.sym} 620 230 0 0 {name=l14 lab=enable0}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=preset}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=Ncode0e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=enable0}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=code0_b}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=Ncode0f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=enable0}
C {lab_pin.sym} 1020 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l23 lab=preset}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=Ncode0g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=enable0_b}
C {lab_pin.sym} 1220 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=enable0}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=Ncode0h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l30 lab=enable0_b}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=enable0}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nsink0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=sink0}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=ngate}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {nfet.sym} 200 400 0 0 {name=Nsink0s model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=sink}
C {lab_pin.sym} 220 430 0 0 {name=l38 lab=sink0}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=enable0}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vss}
C {pfet.sym} 400 400 0 0 {name=Nsource0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=source0}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}
C {pfet.sym} 600 400 0 0 {name=Nsource0s model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=source0}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=source}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=enable0_b}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=Ncode1a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=code1_b}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=icp1}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=Ncode1b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l54 lab=code1_b}
C {lab_pin.sym} 980 400 0 0 {name=l55 lab=icp1}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vdd}
C {pfet.sym} 1200 400 0 0 {name=Ncode1c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l58 lab=enable1_stack}
C {lab_pin.sym} 1180 400 0 0 {name=l59 lab=code1_b}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1400 400 0 0 {name=Ncode1d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=enable1_stack}
C {lab_pin.sym} 1420 430 0 0 {name=l62 lab=enable1}
C {lab_pin.sym} 1380 400 0 0 {name=l63 lab=preset}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Ncode1e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=enable1}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=code1_b}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {nfet.sym} 200 600 0 0 {name=Ncode1f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=enable1}
C {lab_pin.sym} 220 630 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l71 lab=preset}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=vss}
C {nfet.sym} 400 600 0 0 {name=Ncode1g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=enable1_b}
C {lab_pin.sym} 420 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l75 lab=enable1}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 600 0 0 {name=Ncode1h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l78 lab=enable1_b}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=enable1}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=Nsink1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=sink1}
C {lab_pin.sym} 820 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=ngate}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {nfet.sym} 1000 600 0 0 {name=Nsink1s model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 570 0 0 {name=l85 lab=sink}
C {lab_pin.sym} 1020 630 0 0 {name=l86 lab=sink1}
C {lab_pin.sym} 980 600 0 0 {name=l87 lab=enable1}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=Nsource1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l90 lab=source1}
C {lab_pin.sym} 1180 600 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
C {pfet.sym} 1400 600 0 0 {name=Nsource1s model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=source1}
C {lab_pin.sym} 1420 630 0 0 {name=l94 lab=source}
C {lab_pin.sym} 1380 600 0 0 {name=l95 lab=enable1_b}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=Ncode2a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=code2_b}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=icp2}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
C {pfet.sym} 200 800 0 0 {name=Ncode2b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l102 lab=code2_b}
C {lab_pin.sym} 180 800 0 0 {name=l103 lab=icp2}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=vdd}
C {pfet.sym} 400 800 0 0 {name=Ncode2c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 420 830 0 0 {name=l106 lab=enable2_stack}
C {lab_pin.sym} 380 800 0 0 {name=l107 lab=code2_b}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=vdd}
C {pfet.sym} 600 800 0 0 {name=Ncode2d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=enable2_stack}
C {lab_pin.sym} 620 830 0 0 {name=l110 lab=enable2}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=preset}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=Ncode2e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=enable2}
C {lab_pin.sym} 820 830 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l115 lab=code2_b}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=vss}
C {nfet.sym} 1000 800 0 0 {name=Ncode2f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=enable2}
C {lab_pin.sym} 1020 830 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l119 lab=preset}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=vss}
C {nfet.sym} 1200 800 0 0 {name=Ncode2g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=enable2_b}
C {lab_pin.sym} 1220 830 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l123 lab=enable2}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=vss}
C {pfet.sym} 1400 800 0 0 {name=Ncode2h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 770 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1420 830 0 0 {name=l126 lab=enable2_b}
C {lab_pin.sym} 1380 800 0 0 {name=l127 lab=enable2}
C {lab_pin.sym} 1420 800 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Nsink2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=sink2}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=ngate}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vss}
C {nfet.sym} 200 1000 0 0 {name=Nsink2s model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 220 970 0 0 {name=l133 lab=sink}
C {lab_pin.sym} 220 1030 0 0 {name=l134 lab=sink2}
C {lab_pin.sym} 180 1000 0 0 {name=l135 lab=enable2}
C {lab_pin.sym} 220 1000 0 0 {name=l136 lab=vss}
C {pfet.sym} 400 1000 0 0 {name=Nsource2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=source2}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=vdd}
C {pfet.sym} 600 1000 0 0 {name=Nsource2s model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 970 0 0 {name=l141 lab=source2}
C {lab_pin.sym} 620 1030 0 0 {name=l142 lab=source}
C {lab_pin.sym} 580 1000 0 0 {name=l143 lab=enable2_b}
C {lab_pin.sym} 620 1000 0 0 {name=l144 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=Ncode3a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 0 {name=l145 lab=code3_b}
C {lab_pin.sym} 820 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l147 lab=icp3}
C {lab_pin.sym} 820 1000 0 0 {name=l148 lab=vss}
C {pfet.sym} 1000 1000 0 0 {name=Ncode3b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 970 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 1030 0 0 {name=l150 lab=code3_b}
C {lab_pin.sym} 980 1000 0 0 {name=l151 lab=icp3}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vdd}
C {pfet.sym} 1200 1000 0 0 {name=Ncode3c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l154 lab=enable3_stack}
C {lab_pin.sym} 1180 1000 0 0 {name=l155 lab=code3_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vdd}
C {pfet.sym} 1400 1000 0 0 {name=Ncode3d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 970 0 0 {name=l157 lab=enable3_stack}
C {lab_pin.sym} 1420 1030 0 0 {name=l158 lab=enable3}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=preset}
C {lab_pin.sym} 1420 1000 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=Ncode3e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=enable3}
C {lab_pin.sym} 20 1230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l163 lab=code3_b}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
C {nfet.sym} 200 1200 0 0 {name=Ncode3f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l165 lab=enable3}
C {lab_pin.sym} 220 1230 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l167 lab=preset}
C {lab_pin.sym} 220 1200 0 0 {name=l168 lab=vss}
C {nfet.sym} 400 1200 0 0 {name=Ncode3g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1170 0 0 {name=l169 lab=enable3_b}
C {lab_pin.sym} 420 1230 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l171 lab=enable3}
C {lab_pin.sym} 420 1200 0 0 {name=l172 lab=vss}
C {pfet.sym} 600 1200 0 0 {name=Ncode3h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l174 lab=enable3_b}
C {lab_pin.sym} 580 1200 0 0 {name=l175 lab=enable3}
C {lab_pin.sym} 620 1200 0 0 {name=l176 lab=vdd}
C {nfet.sym} 800 1200 0 0 {name=Nsink3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 820 1170 0 0 {name=l177 lab=sink3}
C {lab_pin.sym} 820 1230 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l179 lab=ngate}
C {lab_pin.sym} 820 1200 0 0 {name=l180 lab=vss}
C {nfet.sym} 1000 1200 0 0 {name=Nsink3s model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1020 1170 0 0 {name=l181 lab=sink}
C {lab_pin.sym} 1020 1230 0 0 {name=l182 lab=sink3}
C {lab_pin.sym} 980 1200 0 0 {name=l183 lab=enable3}
C {lab_pin.sym} 1020 1200 0 0 {name=l184 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=Nsource3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 1170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l186 lab=source3}
C {lab_pin.sym} 1180 1200 0 0 {name=l187 lab=pbias}
C {lab_pin.sym} 1220 1200 0 0 {name=l188 lab=vdd}
C {pfet.sym} 1400 1200 0 0 {name=Nsource3s model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1420 1170 0 0 {name=l189 lab=source3}
C {lab_pin.sym} 1420 1230 0 0 {name=l190 lab=source}
C {lab_pin.sym} 1380 1200 0 0 {name=l191 lab=enable3_b}
C {lab_pin.sym} 1420 1200 0 0 {name=l192 lab=vdd}
C {nfet.sym} 0 1400 0 0 {name=Ncode4a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=code4_b}
C {lab_pin.sym} 20 1430 0 0 {name=l194 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=icp4}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=vss}
C {pfet.sym} 200 1400 0 0 {name=Ncode4b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1370 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l198 lab=code4_b}
C {lab_pin.sym} 180 1400 0 0 {name=l199 lab=icp4}
C {lab_pin.sym} 220 1400 0 0 {name=l200 lab=vdd}
C {pfet.sym} 400 1400 0 0 {name=Ncode4c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1370 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 420 1430 0 0 {name=l202 lab=enable4_stack}
C {lab_pin.sym} 380 1400 0 0 {name=l203 lab=code4_b}
C {lab_pin.sym} 420 1400 0 0 {name=l204 lab=vdd}
C {pfet.sym} 600 1400 0 0 {name=Ncode4d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1370 0 0 {name=l205 lab=enable4_stack}
C {lab_pin.sym} 620 1430 0 0 {name=l206 lab=enable4}
C {lab_pin.sym} 580 1400 0 0 {name=l207 lab=preset}
C {lab_pin.sym} 620 1400 0 0 {name=l208 lab=vdd}
C {nfet.sym} 800 1400 0 0 {name=Ncode4e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1370 0 0 {name=l209 lab=enable4}
C {lab_pin.sym} 820 1430 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l211 lab=code4_b}
C {lab_pin.sym} 820 1400 0 0 {name=l212 lab=vss}
C {nfet.sym} 1000 1400 0 0 {name=Ncode4f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1370 0 0 {name=l213 lab=enable4}
C {lab_pin.sym} 1020 1430 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l215 lab=preset}
C {lab_pin.sym} 1020 1400 0 0 {name=l216 lab=vss}
C {nfet.sym} 1200 1400 0 0 {name=Ncode4g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l217 lab=enable4_b}
C {lab_pin.sym} 1220 1430 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l219 lab=enable4}
C {lab_pin.sym} 1220 1400 0 0 {name=l220 lab=vss}
C {pfet.sym} 1400 1400 0 0 {name=Ncode4h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 1370 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1420 1430 0 0 {name=l222 lab=enable4_b}
C {lab_pin.sym} 1380 1400 0 0 {name=l223 lab=enable4}
C {lab_pin.sym} 1420 1400 0 0 {name=l224 lab=vdd}
C {nfet.sym} 0 1600 0 0 {name=Nsink4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 20 1570 0 0 {name=l225 lab=sink4}
C {lab_pin.sym} 20 1630 0 0 {name=l226 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l227 lab=ngate}
C {lab_pin.sym} 20 1600 0 0 {name=l228 lab=vss}
C {nfet.sym} 200 1600 0 0 {name=Nsink4s model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 220 1570 0 0 {name=l229 lab=sink}
C {lab_pin.sym} 220 1630 0 0 {name=l230 lab=sink4}
C {lab_pin.sym} 180 1600 0 0 {name=l231 lab=enable4}
C {lab_pin.sym} 220 1600 0 0 {name=l232 lab=vss}
C {pfet.sym} 400 1600 0 0 {name=Nsource4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 420 1570 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 420 1630 0 0 {name=l234 lab=source4}
C {lab_pin.sym} 380 1600 0 0 {name=l235 lab=pbias}
C {lab_pin.sym} 420 1600 0 0 {name=l236 lab=vdd}
C {pfet.sym} 600 1600 0 0 {name=Nsource4s model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 620 1570 0 0 {name=l237 lab=source4}
C {lab_pin.sym} 620 1630 0 0 {name=l238 lab=source}
C {lab_pin.sym} 580 1600 0 0 {name=l239 lab=enable4_b}
C {lab_pin.sym} 620 1600 0 0 {name=l240 lab=vdd}
C {nfet.sym} 800 1600 0 0 {name=Ncode5a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1570 0 0 {name=l241 lab=code5_b}
C {lab_pin.sym} 820 1630 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l243 lab=icp5}
C {lab_pin.sym} 820 1600 0 0 {name=l244 lab=vss}
C {pfet.sym} 1000 1600 0 0 {name=Ncode5b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1570 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1020 1630 0 0 {name=l246 lab=code5_b}
C {lab_pin.sym} 980 1600 0 0 {name=l247 lab=icp5}
C {lab_pin.sym} 1020 1600 0 0 {name=l248 lab=vdd}
C {pfet.sym} 1200 1600 0 0 {name=Ncode5c model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1570 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1220 1630 0 0 {name=l250 lab=enable5_stack}
C {lab_pin.sym} 1180 1600 0 0 {name=l251 lab=code5_b}
C {lab_pin.sym} 1220 1600 0 0 {name=l252 lab=vdd}
C {pfet.sym} 1400 1600 0 0 {name=Ncode5d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 1570 0 0 {name=l253 lab=enable5_stack}
C {lab_pin.sym} 1420 1630 0 0 {name=l254 lab=enable5}
C {lab_pin.sym} 1380 1600 0 0 {name=l255 lab=preset}
C {lab_pin.sym} 1420 1600 0 0 {name=l256 lab=vdd}
C {nfet.sym} 0 1800 0 0 {name=Ncode5e model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1770 0 0 {name=l257 lab=enable5}
C {lab_pin.sym} 20 1830 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l259 lab=code5_b}
C {lab_pin.sym} 20 1800 0 0 {name=l260 lab=vss}
C {nfet.sym} 200 1800 0 0 {name=Ncode5f model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1770 0 0 {name=l261 lab=enable5}
C {lab_pin.sym} 220 1830 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l263 lab=preset}
C {lab_pin.sym} 220 1800 0 0 {name=l264 lab=vss}
C {nfet.sym} 400 1800 0 0 {name=Ncode5g model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1770 0 0 {name=l265 lab=enable5_b}
C {lab_pin.sym} 420 1830 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l267 lab=enable5}
C {lab_pin.sym} 420 1800 0 0 {name=l268 lab=vss}
C {pfet.sym} 600 1800 0 0 {name=Ncode5h model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1770 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 620 1830 0 0 {name=l270 lab=enable5_b}
C {lab_pin.sym} 580 1800 0 0 {name=l271 lab=enable5}
C {lab_pin.sym} 620 1800 0 0 {name=l272 lab=vdd}
C {nfet.sym} 800 1800 0 0 {name=Nsink5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 820 1770 0 0 {name=l273 lab=sink5}
C {lab_pin.sym} 820 1830 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 780 1800 0 0 {name=l275 lab=ngate}
C {lab_pin.sym} 820 1800 0 0 {name=l276 lab=vss}
C {nfet.sym} 1000 1800 0 0 {name=Nsink5s model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1020 1770 0 0 {name=l277 lab=sink}
C {lab_pin.sym} 1020 1830 0 0 {name=l278 lab=sink5}
C {lab_pin.sym} 980 1800 0 0 {name=l279 lab=enable5}
C {lab_pin.sym} 1020 1800 0 0 {name=l280 lab=vss}
C {pfet.sym} 1200 1800 0 0 {name=Nsource5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1220 1770 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 1220 1830 0 0 {name=l282 lab=source5}
C {lab_pin.sym} 1180 1800 0 0 {name=l283 lab=pbias}
C {lab_pin.sym} 1220 1800 0 0 {name=l284 lab=vdd}
C {pfet.sym} 1400 1800 0 0 {name=Nsource5s model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1420 1770 0 0 {name=l285 lab=source5}
C {lab_pin.sym} 1420 1830 0 0 {name=l286 lab=source}
C {lab_pin.sym} 1380 1800 0 0 {name=l287 lab=enable5_b}
C {lab_pin.sym} 1420 1800 0 0 {name=l288 lab=vdd}
C {pfet.sym} 0 2000 0 0 {name=Nup model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 20 1970 0 0 {name=l289 lab=source}
C {lab_pin.sym} 20 2030 0 0 {name=l290 lab=vctrl}
C {lab_pin.sym} -20 2000 0 0 {name=l291 lab=up_b}
C {lab_pin.sym} 20 2000 0 0 {name=l292 lab=vdd}
C {pfet.sym} 200 2000 0 0 {name=Nupdump model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 220 1970 0 0 {name=l293 lab=source}
C {lab_pin.sym} 220 2030 0 0 {name=l294 lab=dump}
C {lab_pin.sym} 180 2000 0 0 {name=l295 lab=up}
C {lab_pin.sym} 220 2000 0 0 {name=l296 lab=vdd}
C {nfet.sym} 400 2000 0 0 {name=Ndn model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 420 1970 0 0 {name=l297 lab=vctrl}
C {lab_pin.sym} 420 2030 0 0 {name=l298 lab=sink}
C {lab_pin.sym} 380 2000 0 0 {name=l299 lab=dn}
C {lab_pin.sym} 420 2000 0 0 {name=l300 lab=vss}
C {nfet.sym} 600 2000 0 0 {name=Ndndump model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 620 1970 0 0 {name=l301 lab=dump}
C {lab_pin.sym} 620 2030 0 0 {name=l302 lab=sink}
C {lab_pin.sym} 580 2000 0 0 {name=l303 lab=dn_b}
C {lab_pin.sym} 620 2000 0 0 {name=l304 lab=vss}
C {nfet.sym} 800 2000 0 0 {name=Nloop1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 820 1970 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 820 2030 0 0 {name=l306 lab=loop_tail}
C {lab_pin.sym} 780 2000 0 0 {name=l307 lab=vctrl}
C {lab_pin.sym} 820 2000 0 0 {name=l308 lab=vss}
C {nfet.sym} 1000 2000 0 0 {name=Nloop2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1020 1970 0 0 {name=l309 lab=loop_mirror}
C {lab_pin.sym} 1020 2030 0 0 {name=l310 lab=loop_tail}
C {lab_pin.sym} 980 2000 0 0 {name=l311 lab=dump}
C {lab_pin.sym} 1020 2000 0 0 {name=l312 lab=vss}
C {nfet.sym} 1200 2000 0 0 {name=Nloop3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 1970 0 0 {name=l313 lab=loop_tail}
C {lab_pin.sym} 1220 2030 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l315 lab=nbias}
C {lab_pin.sym} 1220 2000 0 0 {name=l316 lab=vss}
C {pfet.sym} 1400 2000 0 0 {name=Nloop4 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1420 1970 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1420 2030 0 0 {name=l318 lab=loop_mirror}
C {lab_pin.sym} 1380 2000 0 0 {name=l319 lab=loop_mirror}
C {lab_pin.sym} 1420 2000 0 0 {name=l320 lab=vdd}
C {pfet.sym} 0 2200 0 0 {name=Nloop5 model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 2170 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 20 2230 0 0 {name=l322 lab=ngate}
C {lab_pin.sym} -20 2200 0 0 {name=l323 lab=loop_mirror}
C {lab_pin.sym} 20 2200 0 0 {name=l324 lab=vdd}
C {pfet.sym} 200 2200 0 0 {name=Nloop6 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 220 2170 0 0 {name=l325 lab=vdd}
C {lab_pin.sym} 220 2230 0 0 {name=l326 lab=ngate}
C {lab_pin.sym} 180 2200 0 0 {name=l327 lab=pbias}
C {lab_pin.sym} 220 2200 0 0 {name=l328 lab=vdd}
C {nfet.sym} 400 2200 0 0 {name=Nloop7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 2170 0 0 {name=l329 lab=ngate}
C {lab_pin.sym} 420 2230 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l331 lab=ngate}
C {lab_pin.sym} 420 2200 0 0 {name=l332 lab=vss}
C {capa.sym} 600 2200 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 600 2170 0 0 {name=l333 lab=dump}
C {lab_pin.sym} 600 2230 0 0 {name=l334 lab=vss}
C {nfet.sym} 800 2200 0 0 {name=Ndumpset model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 2170 0 0 {name=l335 lab=dump}
C {lab_pin.sym} 820 2230 0 0 {name=l336 lab=vctrl}
C {lab_pin.sym} 780 2200 0 0 {name=l337 lab=preset}
C {lab_pin.sym} 820 2200 0 0 {name=l338 lab=vss}
T {bit 0: 1 fin mirror, 2.5 uA a fin} 40 250 0 0 0.15 0.15 {}
T {bit 1: 2 fin mirror, 2.5 uA a fin} 840 450 0 0 0.15 0.15 {}
T {bit 2: 4 fin mirror, 2.5 uA a fin} 40 850 0 0 0.15 0.15 {}
T {bit 3: 8 fin mirror, 2.5 uA a fin} 840 1050 0 0 0.15 0.15 {}
T {bit 4: 16 fin mirror, 2.5 uA a fin} 40 1450 0 0 0.15 0.15 {}
T {bit 5: 32 fin mirror, 2.5 uA a fin} 840 1650 0 0 0.15 0.15 {}
T {steering pairs nfin 32: 50 mV at 160 uA} 40 2050 0 0 0.15 0.15 {}
T {dump balance loop: sets the sink gate so the real source and sink currents match at dump} 840 2050 0 0 0.15 0.15 {}
T {tail 20 uA: trim range 50 to 150 percent of the sink} 1240 2050 0 0 0.15 0.15 {}
T {slvt load: leaves the pair headroom at vdd - 0.2 V} 1440 2050 0 0 0.15 0.15 {}
T {fixed half of the sink reference, 10 uA} 240 2250 0 0 0.15 0.15 {}
T {sink reference diode: 20 uA, 2.5 uA a fin} 440 2250 0 0 0.15 0.15 {}
T {dominant pole of the balance loop; holds dump through the steering edges} 640 2250 0 0 0.15 0.15 {}
T {preset: holds dump at vctrl so the loop starts balanced} 840 2250 0 0 0.15 0.15 {}
