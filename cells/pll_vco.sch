v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_vco_schematic.py from its device list; edit the script, not this file} -400 -600 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=band0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=band1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=band3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=band4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=band5}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=nbias}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=pbias}
C {opin.sym} -400 -180 0 0 {name=p12 lab=out}
T {starve current: 60 uA from nbias plus a resistor-degenerated complementary pair on vctrl, Kv/f near 0.45 /V} -400 -480 0 0 0.2 0.2 {}
C {nfet.sym} 0 -300 0 0 {name=N1 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=starve_p}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {nfin 24: 60 uA fixed part of the starve} 60 -310 0 0 0.2 0.2 {}
C {nfet.sym} 300 -300 0 0 {name=N2 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 320 -330 0 0 {name=l5 lab=starve_p}
C {lab_pin.sym} 320 -270 0 0 {name=l6 lab=source_n}
C {lab_pin.sym} 280 -300 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 320 -300 0 0 {name=l8 lab=vss}
T {nfin 32: low Vgs leaves headroom for R1, 1/gm small beside R1} 360 -310 0 0 0.2 0.2 {}
C {res.sym} 300 -200 0 0 {name=R1 value="\{29k*rscale\}" m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l9 lab=source_n}
C {lab_pin.sym} 300 -170 0 0 {name=l10 lab=vss}
T {29k with R2 sets Kv/f; more leaves ss bands short of room} 330 -210 0 0 0.2 0.2 {}
C {pfet.sym} 600 -300 0 0 {name=N3 model=pmos_rvt l=20n nfin=32}
C {lab_pin.sym} 620 -330 0 0 {name=l11 lab=source_p}
C {lab_pin.sym} 620 -270 0 0 {name=l12 lab=starve_p}
C {lab_pin.sym} 580 -300 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 620 -300 0 0 {name=l14 lab=vdd}
T {nfin 32: takes current away as vctrl falls} 660 -310 0 0 0.2 0.2 {}
C {res.sym} 600 -400 0 0 {name=R2 value="\{29k*rscale\}" m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=l16 lab=source_p}
C {pfet.sym} 900 -300 0 0 {name=N4 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 920 -330 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 920 -270 0 0 {name=l18 lab=starve_p}
C {lab_pin.sym} 880 -300 0 0 {name=l19 lab=starve_p}
C {lab_pin.sym} 920 -300 0 0 {name=l20 lab=vdd}
T {diode, headers mirror 6:1} 960 -310 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -300 0 0 {name=N5 model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1220 -330 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l22 lab=starve_n}
C {lab_pin.sym} 1180 -300 0 0 {name=l23 lab=starve_p}
C {lab_pin.sym} 1220 -300 0 0 {name=l24 lab=vdd}
T {copy to the footer diode} 1260 -310 0 0 0.2 0.2 {}
C {nfet.sym} 1500 -300 0 0 {name=N6 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1520 -330 0 0 {name=l25 lab=starve_n}
C {lab_pin.sym} 1520 -270 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l27 lab=starve_n}
C {lab_pin.sym} 1520 -300 0 0 {name=l28 lab=vss}
T {diode, footers mirror 6:1} 1560 -310 0 0 0.2 0.2 {}
T {stage 1} -400 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N7 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l30 lab=header1}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=starve_p}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=vdd}
T {nfin 48: starve header} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N8 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=header1}
C {lab_pin.sym} 20 350 0 0 {name=l34 lab=ring1}
C {lab_pin.sym} -20 320 0 0 {name=l35 lab=ring3}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {l=40n for flicker, nfin 64 so the headers and footers set the delay} 60 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=N9 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 410 0 0 {name=l37 lab=ring1}
C {lab_pin.sym} 20 470 0 0 {name=l38 lab=footer1}
C {lab_pin.sym} -20 440 0 0 {name=l39 lab=ring3}
C {lab_pin.sym} 20 440 0 0 {name=l40 lab=vss}
C {nfet.sym} 0 560 0 0 {name=N10 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 530 0 0 {name=l41 lab=footer1}
C {lab_pin.sym} 20 590 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l43 lab=starve_n}
C {lab_pin.sym} 20 560 0 0 {name=l44 lab=vss}
T {nfin 48: starve footer} 60 550 0 0 0.2 0.2 {}
C {capa.sym} 400 200 0 0 {name=C1 value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l45 lab=ring1}
C {lab_pin.sym} 400 230 0 0 {name=l46 lab=vss}
T {fixed load, sets band 0 just above 6.24 GHz at ss} 430 190 0 0 0.2 0.2 {}
C {capa.sym} 700 200 0 0 {name=C2 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 170 0 0 {name=l47 lab=ring1}
C {lab_pin.sym} 700 230 0 0 {name=l48 lab=bank1_0}
C {nfet.sym} 700 400 0 0 {name=N11 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 370 0 0 {name=l49 lab=bank1_0}
C {lab_pin.sym} 720 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l51 lab=band0}
C {lab_pin.sym} 720 400 0 0 {name=l52 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C3 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l53 lab=ring1}
C {lab_pin.sym} 1000 230 0 0 {name=l54 lab=bank1_1}
C {nfet.sym} 1000 400 0 0 {name=N12 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l55 lab=bank1_1}
C {lab_pin.sym} 1020 430 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l57 lab=band1}
C {lab_pin.sym} 1020 400 0 0 {name=l58 lab=vss}
C {capa.sym} 1300 200 0 0 {name=C4 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l59 lab=ring1}
C {lab_pin.sym} 1300 230 0 0 {name=l60 lab=bank1_2}
C {nfet.sym} 1300 400 0 0 {name=N13 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=bank1_2}
C {lab_pin.sym} 1320 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l63 lab=band2}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C5 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l65 lab=ring1}
C {lab_pin.sym} 1600 230 0 0 {name=l66 lab=bank1_3}
C {nfet.sym} 1600 400 0 0 {name=N14 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 370 0 0 {name=l67 lab=bank1_3}
C {lab_pin.sym} 1620 430 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l69 lab=band3}
C {lab_pin.sym} 1620 400 0 0 {name=l70 lab=vss}
C {capa.sym} 1900 200 0 0 {name=C6 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l71 lab=ring1}
C {lab_pin.sym} 1900 230 0 0 {name=l72 lab=bank1_4}
C {nfet.sym} 1900 400 0 0 {name=N15 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 370 0 0 {name=l73 lab=bank1_4}
C {lab_pin.sym} 1920 430 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1880 400 0 0 {name=l75 lab=band4}
C {lab_pin.sym} 1920 400 0 0 {name=l76 lab=vss}
C {capa.sym} 2200 200 0 0 {name=C7 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l77 lab=ring1}
C {lab_pin.sym} 2200 230 0 0 {name=l78 lab=bank1_5}
C {nfet.sym} 2200 400 0 0 {name=N16 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 370 0 0 {name=l79 lab=bank1_5}
C {lab_pin.sym} 2220 430 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l81 lab=band5}
C {lab_pin.sym} 2220 400 0 0 {name=l82 lab=vss}
T {bank: switch nfin = bit weight, C raised on low bits for the 0.15 fF floating-node load; 26 fF in all puts band 63 below 3.85 GHz at ff} 700 120 0 0 0.2 0.2 {}
T {stage 2} -400 820 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=N17 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 870 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l84 lab=header2}
C {lab_pin.sym} -20 900 0 0 {name=l85 lab=starve_p}
C {lab_pin.sym} 20 900 0 0 {name=l86 lab=vdd}
C {pfet.sym} 0 1020 0 0 {name=N18 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 990 0 0 {name=l87 lab=header2}
C {lab_pin.sym} 20 1050 0 0 {name=l88 lab=ring2}
C {lab_pin.sym} -20 1020 0 0 {name=l89 lab=ring1}
C {lab_pin.sym} 20 1020 0 0 {name=l90 lab=vdd}
C {nfet.sym} 0 1140 0 0 {name=N19 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1110 0 0 {name=l91 lab=ring2}
C {lab_pin.sym} 20 1170 0 0 {name=l92 lab=footer2}
C {lab_pin.sym} -20 1140 0 0 {name=l93 lab=ring1}
C {lab_pin.sym} 20 1140 0 0 {name=l94 lab=vss}
C {nfet.sym} 0 1260 0 0 {name=N20 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1230 0 0 {name=l95 lab=footer2}
C {lab_pin.sym} 20 1290 0 0 {name=l96 lab=vss}
C {lab_pin.sym} -20 1260 0 0 {name=l97 lab=starve_n}
C {lab_pin.sym} 20 1260 0 0 {name=l98 lab=vss}
C {capa.sym} 400 900 0 0 {name=C8 value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} 400 870 0 0 {name=l99 lab=ring2}
C {lab_pin.sym} 400 930 0 0 {name=l100 lab=vss}
C {capa.sym} 700 900 0 0 {name=C9 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 870 0 0 {name=l101 lab=ring2}
C {lab_pin.sym} 700 930 0 0 {name=l102 lab=bank2_0}
C {nfet.sym} 700 1100 0 0 {name=N21 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1070 0 0 {name=l103 lab=bank2_0}
C {lab_pin.sym} 720 1130 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 680 1100 0 0 {name=l105 lab=band0}
C {lab_pin.sym} 720 1100 0 0 {name=l106 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C10 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l107 lab=ring2}
C {lab_pin.sym} 1000 930 0 0 {name=l108 lab=bank2_1}
C {nfet.sym} 1000 1100 0 0 {name=N22 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1070 0 0 {name=l109 lab=bank2_1}
C {lab_pin.sym} 1020 1130 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l111 lab=band1}
C {lab_pin.sym} 1020 1100 0 0 {name=l112 lab=vss}
C {capa.sym} 1300 900 0 0 {name=C11 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l113 lab=ring2}
C {lab_pin.sym} 1300 930 0 0 {name=l114 lab=bank2_2}
C {nfet.sym} 1300 1100 0 0 {name=N23 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 1070 0 0 {name=l115 lab=bank2_2}
C {lab_pin.sym} 1320 1130 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l117 lab=band2}
C {lab_pin.sym} 1320 1100 0 0 {name=l118 lab=vss}
C {capa.sym} 1600 900 0 0 {name=C12 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l119 lab=ring2}
C {lab_pin.sym} 1600 930 0 0 {name=l120 lab=bank2_3}
C {nfet.sym} 1600 1100 0 0 {name=N24 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1070 0 0 {name=l121 lab=bank2_3}
C {lab_pin.sym} 1620 1130 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l123 lab=band3}
C {lab_pin.sym} 1620 1100 0 0 {name=l124 lab=vss}
C {capa.sym} 1900 900 0 0 {name=C13 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 870 0 0 {name=l125 lab=ring2}
C {lab_pin.sym} 1900 930 0 0 {name=l126 lab=bank2_4}
C {nfet.sym} 1900 1100 0 0 {name=N25 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 1070 0 0 {name=l127 lab=bank2_4}
C {lab_pin.sym} 1920 1130 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1880 1100 0 0 {name=l129 lab=band4}
C {lab_pin.sym} 1920 1100 0 0 {name=l130 lab=vss}
C {capa.sym} 2200 900 0 0 {name=C14 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l131 lab=ring2}
C {lab_pin.sym} 2200 930 0 0 {name=l132 lab=bank2_5}
C {nfet.sym} 2200 1100 0 0 {name=N26 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 1070 0 0 {name=l133 lab=bank2_5}
C {lab_pin.sym} 2220 1130 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 2180 1100 0 0 {name=l135 lab=band5}
C {lab_pin.sym} 2220 1100 0 0 {name=l136 lab=vss}
T {stage 3} -400 1520 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N27 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l138 lab=header3}
C {lab_pin.sym} -20 1600 0 0 {name=l139 lab=starve_p}
C {lab_pin.sym} 20 1600 0 0 {name=l140 lab=vdd}
C {pfet.sym} 0 1720 0 0 {name=N28 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1690 0 0 {name=l141 lab=header3}
C {lab_pin.sym} 20 1750 0 0 {name=l142 lab=ring3}
C {lab_pin.sym} -20 1720 0 0 {name=l143 lab=ring2}
C {lab_pin.sym} 20 1720 0 0 {name=l144 lab=vdd}
C {nfet.sym} 0 1840 0 0 {name=N29 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1810 0 0 {name=l145 lab=ring3}
C {lab_pin.sym} 20 1870 0 0 {name=l146 lab=footer3}
C {lab_pin.sym} -20 1840 0 0 {name=l147 lab=ring2}
C {lab_pin.sym} 20 1840 0 0 {name=l148 lab=vss}
C {nfet.sym} 0 1960 0 0 {name=N30 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1930 0 0 {name=l149 lab=footer3}
C {lab_pin.sym} 20 1990 0 0 {name=l150 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l151 lab=starve_n}
C {lab_pin.sym} 20 1960 0 0 {name=l152 lab=vss}
C {capa.sym} 400 1600 0 0 {name=C15 value="\{1.5f*cscale\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l153 lab=ring3}
C {lab_pin.sym} 400 1630 0 0 {name=l154 lab=vss}
C {capa.sym} 700 1600 0 0 {name=C16 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 1570 0 0 {name=l155 lab=ring3}
C {lab_pin.sym} 700 1630 0 0 {name=l156 lab=bank3_0}
C {nfet.sym} 700 1800 0 0 {name=N31 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1770 0 0 {name=l157 lab=bank3_0}
C {lab_pin.sym} 720 1830 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 680 1800 0 0 {name=l159 lab=band0}
C {lab_pin.sym} 720 1800 0 0 {name=l160 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=C17 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l161 lab=ring3}
C {lab_pin.sym} 1000 1630 0 0 {name=l162 lab=bank3_1}
C {nfet.sym} 1000 1800 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1770 0 0 {name=l163 lab=bank3_1}
C {lab_pin.sym} 1020 1830 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l165 lab=band1}
C {lab_pin.sym} 1020 1800 0 0 {name=l166 lab=vss}
C {capa.sym} 1300 1600 0 0 {name=C18 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l167 lab=ring3}
C {lab_pin.sym} 1300 1630 0 0 {name=l168 lab=bank3_2}
C {nfet.sym} 1300 1800 0 0 {name=N33 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 1770 0 0 {name=l169 lab=bank3_2}
C {lab_pin.sym} 1320 1830 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l171 lab=band2}
C {lab_pin.sym} 1320 1800 0 0 {name=l172 lab=vss}
C {capa.sym} 1600 1600 0 0 {name=C19 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l173 lab=ring3}
C {lab_pin.sym} 1600 1630 0 0 {name=l174 lab=bank3_3}
C {nfet.sym} 1600 1800 0 0 {name=N34 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1770 0 0 {name=l175 lab=bank3_3}
C {lab_pin.sym} 1620 1830 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l177 lab=band3}
C {lab_pin.sym} 1620 1800 0 0 {name=l178 lab=vss}
C {capa.sym} 1900 1600 0 0 {name=C20 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 1570 0 0 {name=l179 lab=ring3}
C {lab_pin.sym} 1900 1630 0 0 {name=l180 lab=bank3_4}
C {nfet.sym} 1900 1800 0 0 {name=N35 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 1770 0 0 {name=l181 lab=bank3_4}
C {lab_pin.sym} 1920 1830 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1880 1800 0 0 {name=l183 lab=band4}
C {lab_pin.sym} 1920 1800 0 0 {name=l184 lab=vss}
C {capa.sym} 2200 1600 0 0 {name=C21 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l185 lab=ring3}
C {lab_pin.sym} 2200 1630 0 0 {name=l186 lab=bank3_5}
C {nfet.sym} 2200 1800 0 0 {name=N36 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 1770 0 0 {name=l187 lab=bank3_5}
C {lab_pin.sym} 2220 1830 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 2180 1800 0 0 {name=l189 lab=band5}
C {lab_pin.sym} 2220 1800 0 0 {name=l190 lab=vss}
T {buffer keeps divider and output loads off the ring} -400 2320 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=N37 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l192 lab=buffer}
C {lab_pin.sym} -20 2400 0 0 {name=l193 lab=ring1}
C {lab_pin.sym} 20 2400 0 0 {name=l194 lab=vdd}
T {nfin 2: light load on ring1} 60 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2520 0 0 {name=N38 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2490 0 0 {name=l195 lab=buffer}
C {lab_pin.sym} 20 2550 0 0 {name=l196 lab=vss}
C {lab_pin.sym} -20 2520 0 0 {name=l197 lab=ring1}
C {lab_pin.sym} 20 2520 0 0 {name=l198 lab=vss}
C {pfet.sym} 300 2400 0 0 {name=N39 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 320 2370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 320 2430 0 0 {name=l200 lab=out}
C {lab_pin.sym} 280 2400 0 0 {name=l201 lab=buffer}
C {lab_pin.sym} 320 2400 0 0 {name=l202 lab=vdd}
T {nfin 6: drives divider clock and output buffer} 360 2390 0 0 0.2 0.2 {}
C {nfet.sym} 300 2520 0 0 {name=N40 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 320 2490 0 0 {name=l203 lab=out}
C {lab_pin.sym} 320 2550 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 280 2520 0 0 {name=l205 lab=buffer}
C {lab_pin.sym} 320 2520 0 0 {name=l206 lab=vss}
T {pbias unused: the starve mirrors from nbias only} -400 -520 0 0 0.2 0.2 {}
