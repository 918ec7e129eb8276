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
C {ipin.sym} -400 240 0 0 {name=p13 lab=nbias}
C {ipin.sym} -400 260 0 0 {name=p14 lab=pbias}
C {iopin.sym} -400 280 0 0 {name=p15 lab=vctrl}
C {nfet.sym} 0 200 0 0 {name=Ncode0a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=enable0_b}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=icp0}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
C {pfet.sym} 200 200 0 0 {name=Ncode0b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=enable0_b}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=icp0}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=Ncode0c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=enable0}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=enable0_b}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 200 0 0 {name=Ncode0d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l14 lab=enable0}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=enable0_b}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=Nsink0 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=sink0}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=ngate}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=Nsink0s model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=sink}
C {lab_pin.sym} 1020 230 0 0 {name=l22 lab=sink0}
C {lab_pin.sym} 980 200 0 0 {name=l23 lab=enable0}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=vss}
C {pfet.sym} 1200 200 0 0 {name=Nsource0 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l26 lab=source0}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1400 200 0 0 {name=Nsource0s model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=source0}
C {lab_pin.sym} 1420 230 0 0 {name=l30 lab=source}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=enable0_b}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Ncode1a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=enable1_b}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=icp1}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {pfet.sym} 200 400 0 0 {name=Ncode1b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l38 lab=enable1_b}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=icp1}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=Ncode1c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=enable1}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=enable1_b}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 400 0 0 {name=Ncode1d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=enable1}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=enable1_b}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=Nsink1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=sink1}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=ngate}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {nfet.sym} 1000 400 0 0 {name=Nsink1s model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=sink}
C {lab_pin.sym} 1020 430 0 0 {name=l54 lab=sink1}
C {lab_pin.sym} 980 400 0 0 {name=l55 lab=enable1}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vss}
C {pfet.sym} 1200 400 0 0 {name=Nsource1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l58 lab=source1}
C {lab_pin.sym} 1180 400 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vdd}
C {pfet.sym} 1400 400 0 0 {name=Nsource1s model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=source1}
C {lab_pin.sym} 1420 430 0 0 {name=l62 lab=source}
C {lab_pin.sym} 1380 400 0 0 {name=l63 lab=enable1_b}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Ncode2a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=enable2_b}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=icp2}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {pfet.sym} 200 600 0 0 {name=Ncode2b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l70 lab=enable2_b}
C {lab_pin.sym} 180 600 0 0 {name=l71 lab=icp2}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=Ncode2c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=enable2}
C {lab_pin.sym} 420 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l75 lab=enable2_b}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 600 0 0 {name=Ncode2d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l78 lab=enable2}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=enable2_b}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=Nsink2 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=sink2}
C {lab_pin.sym} 820 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=ngate}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {nfet.sym} 1000 600 0 0 {name=Nsink2s model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 570 0 0 {name=l85 lab=sink}
C {lab_pin.sym} 1020 630 0 0 {name=l86 lab=sink2}
C {lab_pin.sym} 980 600 0 0 {name=l87 lab=enable2}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=vss}
C {pfet.sym} 1200 600 0 0 {name=Nsource2 model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 630 0 0 {name=l90 lab=source2}
C {lab_pin.sym} 1180 600 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
C {pfet.sym} 1400 600 0 0 {name=Nsource2s model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=source2}
C {lab_pin.sym} 1420 630 0 0 {name=l94 lab=source}
C {lab_pin.sym} 1380 600 0 0 {name=l95 lab=enable2_b}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=Ncode3a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=enable3_b}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=icp3}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
C {pfet.sym} 200 800 0 0 {name=Ncode3b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l102 lab=enable3_b}
C {lab_pin.sym} 180 800 0 0 {name=l103 lab=icp3}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=Ncode3c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=enable3}
C {lab_pin.sym} 420 830 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l107 lab=enable3_b}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=vss}
C {pfet.sym} 600 800 0 0 {name=Ncode3d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 620 830 0 0 {name=l110 lab=enable3}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=enable3_b}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=vdd}
C {nfet.sym} 800 800 0 0 {name=Nsink3 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=sink3}
C {lab_pin.sym} 820 830 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l115 lab=ngate}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=vss}
C {nfet.sym} 1000 800 0 0 {name=Nsink3s model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=sink}
C {lab_pin.sym} 1020 830 0 0 {name=l118 lab=sink3}
C {lab_pin.sym} 980 800 0 0 {name=l119 lab=enable3}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=vss}
C {pfet.sym} 1200 800 0 0 {name=Nsource3 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l122 lab=source3}
C {lab_pin.sym} 1180 800 0 0 {name=l123 lab=pbias}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=vdd}
C {pfet.sym} 1400 800 0 0 {name=Nsource3s model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1420 770 0 0 {name=l125 lab=source3}
C {lab_pin.sym} 1420 830 0 0 {name=l126 lab=source}
C {lab_pin.sym} 1380 800 0 0 {name=l127 lab=enable3_b}
C {lab_pin.sym} 1420 800 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Ncode4a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=enable4_b}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=icp4}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vss}
C {pfet.sym} 200 1000 0 0 {name=Ncode4b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l134 lab=enable4_b}
C {lab_pin.sym} 180 1000 0 0 {name=l135 lab=icp4}
C {lab_pin.sym} 220 1000 0 0 {name=l136 lab=vdd}
C {nfet.sym} 400 1000 0 0 {name=Ncode4c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=enable4}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=enable4_b}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=vss}
C {pfet.sym} 600 1000 0 0 {name=Ncode4d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l142 lab=enable4}
C {lab_pin.sym} 580 1000 0 0 {name=l143 lab=enable4_b}
C {lab_pin.sym} 620 1000 0 0 {name=l144 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=Nsink4 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 820 970 0 0 {name=l145 lab=sink4}
C {lab_pin.sym} 820 1030 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 780 1000 0 0 {name=l147 lab=ngate}
C {lab_pin.sym} 820 1000 0 0 {name=l148 lab=vss}
C {nfet.sym} 1000 1000 0 0 {name=Nsink4s model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1020 970 0 0 {name=l149 lab=sink}
C {lab_pin.sym} 1020 1030 0 0 {name=l150 lab=sink4}
C {lab_pin.sym} 980 1000 0 0 {name=l151 lab=enable4}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vss}
C {pfet.sym} 1200 1000 0 0 {name=Nsource4 model=pmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1220 970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l154 lab=source4}
C {lab_pin.sym} 1180 1000 0 0 {name=l155 lab=pbias}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vdd}
C {pfet.sym} 1400 1000 0 0 {name=Nsource4s model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1420 970 0 0 {name=l157 lab=source4}
C {lab_pin.sym} 1420 1030 0 0 {name=l158 lab=source}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=enable4_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=Ncode5a model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=enable5_b}
C {lab_pin.sym} 20 1230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l163 lab=icp5}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
C {pfet.sym} 200 1200 0 0 {name=Ncode5b model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=l166 lab=enable5_b}
C {lab_pin.sym} 180 1200 0 0 {name=l167 lab=icp5}
C {lab_pin.sym} 220 1200 0 0 {name=l168 lab=vdd}
C {nfet.sym} 400 1200 0 0 {name=Ncode5c model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1170 0 0 {name=l169 lab=enable5}
C {lab_pin.sym} 420 1230 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l171 lab=enable5_b}
C {lab_pin.sym} 420 1200 0 0 {name=l172 lab=vss}
C {pfet.sym} 600 1200 0 0 {name=Ncode5d model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l174 lab=enable5}
C {lab_pin.sym} 580 1200 0 0 {name=l175 lab=enable5_b}
C {lab_pin.sym} 620 1200 0 0 {name=l176 lab=vdd}
C {nfet.sym} 800 1200 0 0 {name=Nsink5 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 820 1170 0 0 {name=l177 lab=sink5}
C {lab_pin.sym} 820 1230 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l179 lab=ngate}
C {lab_pin.sym} 820 1200 0 0 {name=l180 lab=vss}
C {nfet.sym} 1000 1200 0 0 {name=Nsink5s model=nmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1020 1170 0 0 {name=l181 lab=sink}
C {lab_pin.sym} 1020 1230 0 0 {name=l182 lab=sink5}
C {lab_pin.sym} 980 1200 0 0 {name=l183 lab=enable5}
C {lab_pin.sym} 1020 1200 0 0 {name=l184 lab=vss}
C {pfet.sym} 1200 1200 0 0 {name=Nsource5 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 1220 1170 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1220 1230 0 0 {name=l186 lab=source5}
C {lab_pin.sym} 1180 1200 0 0 {name=l187 lab=pbias}
C {lab_pin.sym} 1220 1200 0 0 {name=l188 lab=vdd}
C {pfet.sym} 1400 1200 0 0 {name=Nsource5s model=pmos_rvt l=20n nfin=64}
C {lab_pin.sym} 1420 1170 0 0 {name=l189 lab=source5}
C {lab_pin.sym} 1420 1230 0 0 {name=l190 lab=source}
C {lab_pin.sym} 1380 1200 0 0 {name=l191 lab=enable5_b}
C {lab_pin.sym} 1420 1200 0 0 {name=l192 lab=vdd}
C {pfet.sym} 0 1400 0 0 {name=Nup model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=source}
C {lab_pin.sym} 20 1430 0 0 {name=l194 lab=vctrl}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=up_b}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=vdd}
C {pfet.sym} 200 1400 0 0 {name=Nupdump model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 220 1370 0 0 {name=l197 lab=source}
C {lab_pin.sym} 220 1430 0 0 {name=l198 lab=dump}
C {lab_pin.sym} 180 1400 0 0 {name=l199 lab=up}
C {lab_pin.sym} 220 1400 0 0 {name=l200 lab=vdd}
C {nfet.sym} 400 1400 0 0 {name=Ndn model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 420 1370 0 0 {name=l201 lab=vctrl}
C {lab_pin.sym} 420 1430 0 0 {name=l202 lab=sink}
C {lab_pin.sym} 380 1400 0 0 {name=l203 lab=dn}
C {lab_pin.sym} 420 1400 0 0 {name=l204 lab=vss}
C {nfet.sym} 600 1400 0 0 {name=Ndndump model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 620 1370 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 620 1430 0 0 {name=l206 lab=sink}
C {lab_pin.sym} 580 1400 0 0 {name=l207 lab=dn_b}
C {lab_pin.sym} 620 1400 0 0 {name=l208 lab=vss}
C {pfet.sym} 800 1400 0 0 {name=Nupdummy model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 820 1370 0 0 {name=l209 lab=vctrl}
C {lab_pin.sym} 820 1430 0 0 {name=l210 lab=vctrl}
C {lab_pin.sym} 780 1400 0 0 {name=l211 lab=up}
C {lab_pin.sym} 820 1400 0 0 {name=l212 lab=vdd}
C {pfet.sym} 1000 1400 0 0 {name=Nupdumpdummy model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1020 1370 0 0 {name=l213 lab=dump}
C {lab_pin.sym} 1020 1430 0 0 {name=l214 lab=dump}
C {lab_pin.sym} 980 1400 0 0 {name=l215 lab=up_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1200 1400 0 0 {name=Ndndummy model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1220 1370 0 0 {name=l217 lab=vctrl}
C {lab_pin.sym} 1220 1430 0 0 {name=l218 lab=vctrl}
C {lab_pin.sym} 1180 1400 0 0 {name=l219 lab=dn_b}
C {lab_pin.sym} 1220 1400 0 0 {name=l220 lab=vss}
C {nfet.sym} 1400 1400 0 0 {name=Ndndumpdummy model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1420 1370 0 0 {name=l221 lab=dump}
C {lab_pin.sym} 1420 1430 0 0 {name=l222 lab=dump}
C {lab_pin.sym} 1380 1400 0 0 {name=l223 lab=dn}
C {lab_pin.sym} 1420 1400 0 0 {name=l224 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=Nloop1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 1570 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l226 lab=loop_tail}
C {lab_pin.sym} -20 1600 0 0 {name=l227 lab=vctrl}
C {lab_pin.sym} 20 1600 0 0 {name=l228 lab=vss}
C {nfet.sym} 200 1600 0 0 {name=Nloop2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 220 1570 0 0 {name=l229 lab=loop_mirror}
C {lab_pin.sym} 220 1630 0 0 {name=l230 lab=loop_tail}
C {lab_pin.sym} 180 1600 0 0 {name=l231 lab=dump}
C {lab_pin.sym} 220 1600 0 0 {name=l232 lab=vss}
C {nfet.sym} 400 1600 0 0 {name=Nloop3 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 420 1570 0 0 {name=l233 lab=loop_tail}
C {lab_pin.sym} 420 1630 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l235 lab=nbias}
C {lab_pin.sym} 420 1600 0 0 {name=l236 lab=vss}
C {pfet.sym} 600 1600 0 0 {name=Nloop4 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 1570 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 620 1630 0 0 {name=l238 lab=loop_mirror}
C {lab_pin.sym} 580 1600 0 0 {name=l239 lab=loop_mirror}
C {lab_pin.sym} 620 1600 0 0 {name=l240 lab=vdd}
C {pfet.sym} 800 1600 0 0 {name=Nloop5 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 820 1570 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 820 1630 0 0 {name=l242 lab=ngate}
C {lab_pin.sym} 780 1600 0 0 {name=l243 lab=loop_mirror}
C {lab_pin.sym} 820 1600 0 0 {name=l244 lab=vdd}
C {nfet.sym} 1000 1600 0 0 {name=Nloop7 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1020 1570 0 0 {name=l245 lab=ngate}
C {lab_pin.sym} 1020 1630 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l247 lab=ngate}
C {lab_pin.sym} 1020 1600 0 0 {name=l248 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l249 lab=dump}
C {lab_pin.sym} 1200 1630 0 0 {name=l250 lab=vss}
T {bit 0: 1 fin mirror, 2.5 uA a fin} 40 250 0 0 0.15 0.15 {}
T {bit 1: 2 fin mirror, 2.5 uA a fin} 40 450 0 0 0.15 0.15 {}
T {bit 2: 4 fin mirror, 2.5 uA a fin} 40 650 0 0 0.15 0.15 {}
T {bit 3: 8 fin mirror, 2.5 uA a fin} 40 850 0 0 0.15 0.15 {}
T {bit 4: 16 fin mirror, 2.5 uA a fin} 40 1050 0 0 0.15 0.15 {}
T {bit 5: 32 fin mirror, 2.5 uA a fin} 40 1250 0 0 0.15 0.15 {}
T {steering pairs nfin 12: sized for codes near 20 (50 uA), little stored charge} 40 1450 0 0 0.15 0.15 {}
T {half-size dummies: cancel the switches' channel charge, equal load on each gate pair} 840 1450 0 0 0.15 0.15 {}
T {dump balance loop: sets the sink gate so the real source and sink currents match at dump} 40 1650 0 0 0.15 0.15 {}
T {tail 40 uA: trim range 0 to 200 percent of the sink, for bias mismatch} 440 1650 0 0 0.15 0.15 {}
T {slvt load: leaves the pair headroom at vdd - 0.2 V} 640 1650 0 0 0.15 0.15 {}
T {sink reference diode: 20 uA, 2.5 uA a fin} 1040 1650 0 0 0.15 0.15 {}
T {dominant pole of the balance loop; holds dump through the steering edges} 1240 1650 0 0 0.15 0.15 {}
