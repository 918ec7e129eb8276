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
C {ipin.sym} -400 -180 0 0 {name=p12 lab=preset}
C {opin.sym} -400 -160 0 0 {name=p13 lab=out}
T {fixed starve current: a degenerated copy of pbias, low-passed at 4 kHz; nbias unused} -400 -1080 0 0 0.2 0.2 {}
C {pfet.sym} 0 -900 0 0 {name=N1 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 -930 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -870 0 0 {name=l2 lab=replica}
C {lab_pin.sym} -20 -900 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -900 0 0 {name=l4 lab=vdd}
T {nfin 48: 120 uA, 2.5 uA a fin as in the pbias diode, charges C1 in about 30 ns} 60 -910 0 0 0.2 0.2 {}
C {nfet.sym} 300 -900 0 0 {name=N2 model=nmos_rvt l=20n nfin=24}
C {lab_pin.sym} 320 -930 0 0 {name=l5 lab=replica}
C {lab_pin.sym} 320 -870 0 0 {name=l6 lab=replica_source}
C {lab_pin.sym} 280 -900 0 0 {name=l7 lab=replica}
C {lab_pin.sym} 320 -900 0 0 {name=l8 lab=vss}
T {diode, 24 fins of the 36-fin copy} 360 -910 0 0 0.2 0.2 {}
C {res.sym} 300 -800 0 0 {name=R1 value="\{1.867k*rscale\}" m=1}
C {lab_pin.sym} 300 -830 0 0 {name=l9 lab=replica_source}
C {lab_pin.sym} 300 -770 0 0 {name=l10 lab=vss}
T {0.22 V of degeneration at 120 uA} 330 -810 0 0 0.2 0.2 {}
C {res.sym} 600 -900 0 0 {name=R2 value="\{10meg*rscale\}" m=1}
C {lab_pin.sym} 600 -930 0 0 {name=l11 lab=replica}
C {lab_pin.sym} 600 -870 0 0 {name=l12 lab=bias_ring}
T {filter corner 4 kHz; noise of R2 falls as 1/f above it} 630 -910 0 0 0.2 0.2 {}
C {capa.sym} 900 -900 0 0 {name=C1 value="\{4p*cscale\}" m=1}
C {lab_pin.sym} 900 -930 0 0 {name=l13 lab=bias_ring}
C {lab_pin.sym} 900 -870 0 0 {name=l14 lab=vss}
T {C1 and R2: the kT/C floor and the leakage across R2 meet here} 930 -910 0 0 0.2 0.2 {}
T {bypass closed while preset is high, so the filter follows the bias through start-up and band search} -400 -1040 0 0 0.2 0.2 {}
C {nfet.sym} 1200 -900 0 0 {name=N3 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 -930 0 0 {name=l15 lab=replica}
C {lab_pin.sym} 1220 -870 0 0 {name=l16 lab=bias_ring}
C {lab_pin.sym} 1180 -900 0 0 {name=l17 lab=preset}
C {lab_pin.sym} 1220 -900 0 0 {name=l18 lab=vss}
T {bypass, rvt so it leaks little across R2 when hot} 1260 -910 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -900 0 0 {name=N4 model=pmos_rvt l=20n nfin=24}
C {lab_pin.sym} 1520 -930 0 0 {name=l19 lab=bias_ring}
C {lab_pin.sym} 1520 -870 0 0 {name=l20 lab=replica}
C {lab_pin.sym} 1480 -900 0 0 {name=l21 lab=preset_b}
C {lab_pin.sym} 1520 -900 0 0 {name=l22 lab=vdd}
T {nfin 24: about 1.5 kOhm near 0.55 V, so C1 settles in 100 ns at ss; 8 fins took 140 ns} 1560 -910 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -900 0 0 {name=N5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1820 -930 0 0 {name=l23 lab=preset_b}
C {lab_pin.sym} 1820 -870 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1780 -900 0 0 {name=l25 lab=preset}
C {lab_pin.sym} 1820 -900 0 0 {name=l26 lab=vss}
T {preset complement} 1860 -910 0 0 0.2 0.2 {}
C {pfet.sym} 2100 -900 0 0 {name=N6 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2120 -930 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2120 -870 0 0 {name=l28 lab=preset_b}
C {lab_pin.sym} 2080 -900 0 0 {name=l29 lab=preset}
C {lab_pin.sym} 2120 -900 0 0 {name=l30 lab=vdd}
C {nfet.sym} 0 -600 0 0 {name=N7 model=nmos_rvt l=20n nfin=36}
C {lab_pin.sym} 20 -630 0 0 {name=l31 lab=starve_p}
C {lab_pin.sym} 20 -570 0 0 {name=l32 lab=fixed_source}
C {lab_pin.sym} -20 -600 0 0 {name=l33 lab=bias_ring}
C {lab_pin.sym} 20 -600 0 0 {name=l34 lab=vss}
T {nfin 36: 180 uA, 1.5 times the replica} 60 -610 0 0 0.2 0.2 {}
C {res.sym} 300 -600 0 0 {name=R3 value="\{1.244k*rscale\}" m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l35 lab=fixed_source}
C {lab_pin.sym} 300 -570 0 0 {name=l36 lab=vss}
T {1.867k x 24 / 36; degeneration sets the noise near 4kT/R} 330 -610 0 0 0.2 0.2 {}
T {tuning: resistor-degenerated complementary pair on vctrl, Kv/f near 0.5 /V with the light starve} -400 -480 0 0 0.2 0.2 {}
C {nfet.sym} 600 -300 0 0 {name=N8 model=nmos_rvt l=20n nfin=128}
C {lab_pin.sym} 620 -330 0 0 {name=l37 lab=starve_p}
C {lab_pin.sym} 620 -270 0 0 {name=l38 lab=source_n}
C {lab_pin.sym} 580 -300 0 0 {name=l39 lab=vctrl}
C {lab_pin.sym} 620 -300 0 0 {name=l40 lab=vss}
T {nfin 128: 1/gm small beside R4} 660 -310 0 0 0.2 0.2 {}
C {res.sym} 600 -200 0 0 {name=R4 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l41 lab=source_n}
C {lab_pin.sym} 600 -170 0 0 {name=l42 lab=vss}
T {10k with R5 sets Kv/f} 630 -210 0 0 0.2 0.2 {}
C {pfet.sym} 900 -300 0 0 {name=N9 model=pmos_rvt l=20n nfin=128}
C {lab_pin.sym} 920 -330 0 0 {name=l43 lab=source_p}
C {lab_pin.sym} 920 -270 0 0 {name=l44 lab=starve_p}
C {lab_pin.sym} 880 -300 0 0 {name=l45 lab=vctrl}
C {lab_pin.sym} 920 -300 0 0 {name=l46 lab=vdd}
T {nfin 128: takes current away as vctrl falls} 960 -310 0 0 0.2 0.2 {}
C {res.sym} 900 -400 0 0 {name=R5 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=l48 lab=source_p}
C {pfet.sym} 1200 -300 0 0 {name=N10 model=pmos_rvt l=20n nfin=30}
C {lab_pin.sym} 1220 -330 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 -270 0 0 {name=l50 lab=starve_p}
C {lab_pin.sym} 1180 -300 0 0 {name=l51 lab=starve_p}
C {lab_pin.sym} 1220 -300 0 0 {name=l52 lab=vdd}
T {diode, headers mirror 1.6:1} 1260 -310 0 0 0.2 0.2 {}
C {pfet.sym} 1500 -300 0 0 {name=N11 model=pmos_rvt l=20n nfin=30}
C {lab_pin.sym} 1520 -330 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 -270 0 0 {name=l54 lab=starve_n}
C {lab_pin.sym} 1480 -300 0 0 {name=l55 lab=starve_p}
C {lab_pin.sym} 1520 -300 0 0 {name=l56 lab=vdd}
T {copy to the footer diode} 1560 -310 0 0 0.2 0.2 {}
C {nfet.sym} 1800 -300 0 0 {name=N12 model=nmos_rvt l=20n nfin=30}
C {lab_pin.sym} 1820 -330 0 0 {name=l57 lab=starve_n}
C {lab_pin.sym} 1820 -270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1780 -300 0 0 {name=l59 lab=starve_n}
C {lab_pin.sym} 1820 -300 0 0 {name=l60 lab=vss}
T {diode, footers mirror 1.6:1} 1860 -310 0 0 0.2 0.2 {}
T {stage 1} -400 120 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=N13 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l62 lab=header1}
C {lab_pin.sym} -20 200 0 0 {name=l63 lab=starve_p}
C {lab_pin.sym} 20 200 0 0 {name=l64 lab=vdd}
T {nfin 48: starve header} 60 190 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N14 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 290 0 0 {name=l65 lab=header1}
C {lab_pin.sym} 20 350 0 0 {name=l66 lab=ring1}
C {lab_pin.sym} -20 320 0 0 {name=l67 lab=ring3}
C {lab_pin.sym} 20 320 0 0 {name=l68 lab=vdd}
T {l=40n for flicker, nfin 64 so the headers and footers set the delay} 60 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=N15 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 410 0 0 {name=l69 lab=ring1}
C {lab_pin.sym} 20 470 0 0 {name=l70 lab=footer1}
C {lab_pin.sym} -20 440 0 0 {name=l71 lab=ring3}
C {lab_pin.sym} 20 440 0 0 {name=l72 lab=vss}
C {nfet.sym} 0 560 0 0 {name=N16 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 530 0 0 {name=l73 lab=footer1}
C {lab_pin.sym} 20 590 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l75 lab=starve_n}
C {lab_pin.sym} 20 560 0 0 {name=l76 lab=vss}
T {nfin 48: starve footer} 60 550 0 0 0.2 0.2 {}
C {pfet.sym} -300 200 0 0 {name=N17 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -280 230 0 0 {name=l78 lab=header1}
C {lab_pin.sym} -320 200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l80 lab=vdd}
T {nfin 3: always on beside the header, so the starve is light; 5 fins spread ff from ss too far} -240 190 0 0 0.2 0.2 {}
C {nfet.sym} -300 560 0 0 {name=N18 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 530 0 0 {name=l81 lab=footer1}
C {lab_pin.sym} -280 590 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -320 560 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} -280 560 0 0 {name=l84 lab=vss}
C {capa.sym} 400 200 0 0 {name=C2 value="\{0.5f*cscale\}" m=1}
C {lab_pin.sym} 400 170 0 0 {name=l85 lab=ring1}
C {lab_pin.sym} 400 230 0 0 {name=l86 lab=vss}
T {fixed load, sets band 0 near 6.6 GHz at ss and 8.7 GHz at ff} 430 190 0 0 0.2 0.2 {}
C {capa.sym} 700 200 0 0 {name=C3 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 170 0 0 {name=l87 lab=ring1}
C {lab_pin.sym} 700 230 0 0 {name=l88 lab=bank1_0}
C {nfet.sym} 700 400 0 0 {name=N19 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 370 0 0 {name=l89 lab=bank1_0}
C {lab_pin.sym} 720 430 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l91 lab=band0}
C {lab_pin.sym} 720 400 0 0 {name=l92 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C4 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l93 lab=ring1}
C {lab_pin.sym} 1000 230 0 0 {name=l94 lab=bank1_1}
C {nfet.sym} 1000 400 0 0 {name=N20 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l95 lab=bank1_1}
C {lab_pin.sym} 1020 430 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l97 lab=band1}
C {lab_pin.sym} 1020 400 0 0 {name=l98 lab=vss}
C {capa.sym} 1300 200 0 0 {name=C5 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 170 0 0 {name=l99 lab=ring1}
C {lab_pin.sym} 1300 230 0 0 {name=l100 lab=bank1_2}
C {nfet.sym} 1300 400 0 0 {name=N21 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 370 0 0 {name=l101 lab=bank1_2}
C {lab_pin.sym} 1320 430 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1280 400 0 0 {name=l103 lab=band2}
C {lab_pin.sym} 1320 400 0 0 {name=l104 lab=vss}
C {capa.sym} 1600 200 0 0 {name=C6 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l105 lab=ring1}
C {lab_pin.sym} 1600 230 0 0 {name=l106 lab=bank1_3}
C {nfet.sym} 1600 400 0 0 {name=N22 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 370 0 0 {name=l107 lab=bank1_3}
C {lab_pin.sym} 1620 430 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l109 lab=band3}
C {lab_pin.sym} 1620 400 0 0 {name=l110 lab=vss}
C {capa.sym} 1900 200 0 0 {name=C7 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 170 0 0 {name=l111 lab=ring1}
C {lab_pin.sym} 1900 230 0 0 {name=l112 lab=bank1_4}
C {nfet.sym} 1900 400 0 0 {name=N23 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 370 0 0 {name=l113 lab=bank1_4}
C {lab_pin.sym} 1920 430 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1880 400 0 0 {name=l115 lab=band4}
C {lab_pin.sym} 1920 400 0 0 {name=l116 lab=vss}
C {capa.sym} 2200 200 0 0 {name=C8 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 170 0 0 {name=l117 lab=ring1}
C {lab_pin.sym} 2200 230 0 0 {name=l118 lab=bank1_5}
C {nfet.sym} 2200 400 0 0 {name=N24 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 370 0 0 {name=l119 lab=bank1_5}
C {lab_pin.sym} 2220 430 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l121 lab=band5}
C {lab_pin.sym} 2220 400 0 0 {name=l122 lab=vss}
T {bank: switch nfin = bit weight, C raised on low bits for the 0.15 fF floating-node load; 26 fF in all puts band 63 below 3.85 GHz at ff} 700 120 0 0 0.2 0.2 {}
T {stage 2} -400 820 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=N25 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 870 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l124 lab=header2}
C {lab_pin.sym} -20 900 0 0 {name=l125 lab=starve_p}
C {lab_pin.sym} 20 900 0 0 {name=l126 lab=vdd}
C {pfet.sym} 0 1020 0 0 {name=N26 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 990 0 0 {name=l127 lab=header2}
C {lab_pin.sym} 20 1050 0 0 {name=l128 lab=ring2}
C {lab_pin.sym} -20 1020 0 0 {name=l129 lab=ring1}
C {lab_pin.sym} 20 1020 0 0 {name=l130 lab=vdd}
C {nfet.sym} 0 1140 0 0 {name=N27 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1110 0 0 {name=l131 lab=ring2}
C {lab_pin.sym} 20 1170 0 0 {name=l132 lab=footer2}
C {lab_pin.sym} -20 1140 0 0 {name=l133 lab=ring1}
C {lab_pin.sym} 20 1140 0 0 {name=l134 lab=vss}
C {nfet.sym} 0 1260 0 0 {name=N28 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1230 0 0 {name=l135 lab=footer2}
C {lab_pin.sym} 20 1290 0 0 {name=l136 lab=vss}
C {lab_pin.sym} -20 1260 0 0 {name=l137 lab=starve_n}
C {lab_pin.sym} 20 1260 0 0 {name=l138 lab=vss}
C {pfet.sym} -300 900 0 0 {name=N29 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 870 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} -280 930 0 0 {name=l140 lab=header2}
C {lab_pin.sym} -320 900 0 0 {name=l141 lab=vss}
C {lab_pin.sym} -280 900 0 0 {name=l142 lab=vdd}
C {nfet.sym} -300 1260 0 0 {name=N30 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 1230 0 0 {name=l143 lab=footer2}
C {lab_pin.sym} -280 1290 0 0 {name=l144 lab=vss}
C {lab_pin.sym} -320 1260 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} -280 1260 0 0 {name=l146 lab=vss}
C {capa.sym} 400 900 0 0 {name=C9 value="\{0.5f*cscale\}" m=1}
C {lab_pin.sym} 400 870 0 0 {name=l147 lab=ring2}
C {lab_pin.sym} 400 930 0 0 {name=l148 lab=vss}
C {capa.sym} 700 900 0 0 {name=C10 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 870 0 0 {name=l149 lab=ring2}
C {lab_pin.sym} 700 930 0 0 {name=l150 lab=bank2_0}
C {nfet.sym} 700 1100 0 0 {name=N31 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1070 0 0 {name=l151 lab=bank2_0}
C {lab_pin.sym} 720 1130 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 680 1100 0 0 {name=l153 lab=band0}
C {lab_pin.sym} 720 1100 0 0 {name=l154 lab=vss}
C {capa.sym} 1000 900 0 0 {name=C11 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l155 lab=ring2}
C {lab_pin.sym} 1000 930 0 0 {name=l156 lab=bank2_1}
C {nfet.sym} 1000 1100 0 0 {name=N32 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1070 0 0 {name=l157 lab=bank2_1}
C {lab_pin.sym} 1020 1130 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 980 1100 0 0 {name=l159 lab=band1}
C {lab_pin.sym} 1020 1100 0 0 {name=l160 lab=vss}
C {capa.sym} 1300 900 0 0 {name=C12 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l161 lab=ring2}
C {lab_pin.sym} 1300 930 0 0 {name=l162 lab=bank2_2}
C {nfet.sym} 1300 1100 0 0 {name=N33 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 1070 0 0 {name=l163 lab=bank2_2}
C {lab_pin.sym} 1320 1130 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l165 lab=band2}
C {lab_pin.sym} 1320 1100 0 0 {name=l166 lab=vss}
C {capa.sym} 1600 900 0 0 {name=C13 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 870 0 0 {name=l167 lab=ring2}
C {lab_pin.sym} 1600 930 0 0 {name=l168 lab=bank2_3}
C {nfet.sym} 1600 1100 0 0 {name=N34 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1070 0 0 {name=l169 lab=bank2_3}
C {lab_pin.sym} 1620 1130 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1580 1100 0 0 {name=l171 lab=band3}
C {lab_pin.sym} 1620 1100 0 0 {name=l172 lab=vss}
C {capa.sym} 1900 900 0 0 {name=C14 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 870 0 0 {name=l173 lab=ring2}
C {lab_pin.sym} 1900 930 0 0 {name=l174 lab=bank2_4}
C {nfet.sym} 1900 1100 0 0 {name=N35 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 1070 0 0 {name=l175 lab=bank2_4}
C {lab_pin.sym} 1920 1130 0 0 {name=l176 lab=vss}
C {lab_pin.sym} 1880 1100 0 0 {name=l177 lab=band4}
C {lab_pin.sym} 1920 1100 0 0 {name=l178 lab=vss}
C {capa.sym} 2200 900 0 0 {name=C15 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 870 0 0 {name=l179 lab=ring2}
C {lab_pin.sym} 2200 930 0 0 {name=l180 lab=bank2_5}
C {nfet.sym} 2200 1100 0 0 {name=N36 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 1070 0 0 {name=l181 lab=bank2_5}
C {lab_pin.sym} 2220 1130 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 2180 1100 0 0 {name=l183 lab=band5}
C {lab_pin.sym} 2220 1100 0 0 {name=l184 lab=vss}
T {stage 3} -400 1520 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N37 model=pmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l186 lab=header3}
C {lab_pin.sym} -20 1600 0 0 {name=l187 lab=starve_p}
C {lab_pin.sym} 20 1600 0 0 {name=l188 lab=vdd}
C {pfet.sym} 0 1720 0 0 {name=N38 model=pmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1690 0 0 {name=l189 lab=header3}
C {lab_pin.sym} 20 1750 0 0 {name=l190 lab=ring3}
C {lab_pin.sym} -20 1720 0 0 {name=l191 lab=ring2}
C {lab_pin.sym} 20 1720 0 0 {name=l192 lab=vdd}
C {nfet.sym} 0 1840 0 0 {name=N39 model=nmos_rvt l=40n nfin=64}
C {lab_pin.sym} 20 1810 0 0 {name=l193 lab=ring3}
C {lab_pin.sym} 20 1870 0 0 {name=l194 lab=footer3}
C {lab_pin.sym} -20 1840 0 0 {name=l195 lab=ring2}
C {lab_pin.sym} 20 1840 0 0 {name=l196 lab=vss}
C {nfet.sym} 0 1960 0 0 {name=N40 model=nmos_rvt l=20n nfin=48}
C {lab_pin.sym} 20 1930 0 0 {name=l197 lab=footer3}
C {lab_pin.sym} 20 1990 0 0 {name=l198 lab=vss}
C {lab_pin.sym} -20 1960 0 0 {name=l199 lab=starve_n}
C {lab_pin.sym} 20 1960 0 0 {name=l200 lab=vss}
C {pfet.sym} -300 1600 0 0 {name=N41 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 1570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} -280 1630 0 0 {name=l202 lab=header3}
C {lab_pin.sym} -320 1600 0 0 {name=l203 lab=vss}
C {lab_pin.sym} -280 1600 0 0 {name=l204 lab=vdd}
C {nfet.sym} -300 1960 0 0 {name=N42 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} -280 1930 0 0 {name=l205 lab=footer3}
C {lab_pin.sym} -280 1990 0 0 {name=l206 lab=vss}
C {lab_pin.sym} -320 1960 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} -280 1960 0 0 {name=l208 lab=vss}
C {capa.sym} 400 1600 0 0 {name=C16 value="\{0.5f*cscale\}" m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l209 lab=ring3}
C {lab_pin.sym} 400 1630 0 0 {name=l210 lab=vss}
C {capa.sym} 700 1600 0 0 {name=C17 value="\{0.457f*cscale\}" m=1}
C {lab_pin.sym} 700 1570 0 0 {name=l211 lab=ring3}
C {lab_pin.sym} 700 1630 0 0 {name=l212 lab=bank3_0}
C {nfet.sym} 700 1800 0 0 {name=N43 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 720 1770 0 0 {name=l213 lab=bank3_0}
C {lab_pin.sym} 720 1830 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 680 1800 0 0 {name=l215 lab=band0}
C {lab_pin.sym} 720 1800 0 0 {name=l216 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=C18 value="\{0.816f*cscale\}" m=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l217 lab=ring3}
C {lab_pin.sym} 1000 1630 0 0 {name=l218 lab=bank3_1}
C {nfet.sym} 1000 1800 0 0 {name=N44 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1770 0 0 {name=l219 lab=bank3_1}
C {lab_pin.sym} 1020 1830 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 980 1800 0 0 {name=l221 lab=band1}
C {lab_pin.sym} 1020 1800 0 0 {name=l222 lab=vss}
C {capa.sym} 1300 1600 0 0 {name=C19 value="\{1.521f*cscale\}" m=1}
C {lab_pin.sym} 1300 1570 0 0 {name=l223 lab=ring3}
C {lab_pin.sym} 1300 1630 0 0 {name=l224 lab=bank3_2}
C {nfet.sym} 1300 1800 0 0 {name=N45 model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1320 1770 0 0 {name=l225 lab=bank3_2}
C {lab_pin.sym} 1320 1830 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l227 lab=band2}
C {lab_pin.sym} 1320 1800 0 0 {name=l228 lab=vss}
C {capa.sym} 1600 1600 0 0 {name=C20 value="\{2.921f*cscale\}" m=1}
C {lab_pin.sym} 1600 1570 0 0 {name=l229 lab=ring3}
C {lab_pin.sym} 1600 1630 0 0 {name=l230 lab=bank3_3}
C {nfet.sym} 1600 1800 0 0 {name=N46 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1620 1770 0 0 {name=l231 lab=bank3_3}
C {lab_pin.sym} 1620 1830 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l233 lab=band3}
C {lab_pin.sym} 1620 1800 0 0 {name=l234 lab=vss}
C {capa.sym} 1900 1600 0 0 {name=C21 value="\{5.711f*cscale\}" m=1}
C {lab_pin.sym} 1900 1570 0 0 {name=l235 lab=ring3}
C {lab_pin.sym} 1900 1630 0 0 {name=l236 lab=bank3_4}
C {nfet.sym} 1900 1800 0 0 {name=N47 model=nmos_rvt l=20n nfin=16}
C {lab_pin.sym} 1920 1770 0 0 {name=l237 lab=bank3_4}
C {lab_pin.sym} 1920 1830 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1880 1800 0 0 {name=l239 lab=band4}
C {lab_pin.sym} 1920 1800 0 0 {name=l240 lab=vss}
C {capa.sym} 2200 1600 0 0 {name=C22 value="\{11.289f*cscale\}" m=1}
C {lab_pin.sym} 2200 1570 0 0 {name=l241 lab=ring3}
C {lab_pin.sym} 2200 1630 0 0 {name=l242 lab=bank3_5}
C {nfet.sym} 2200 1800 0 0 {name=N48 model=nmos_rvt l=20n nfin=32}
C {lab_pin.sym} 2220 1770 0 0 {name=l243 lab=bank3_5}
C {lab_pin.sym} 2220 1830 0 0 {name=l244 lab=vss}
C {lab_pin.sym} 2180 1800 0 0 {name=l245 lab=band5}
C {lab_pin.sym} 2220 1800 0 0 {name=l246 lab=vss}
T {buffer keeps divider and output loads off the ring} -400 2320 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=N49 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l248 lab=buffer}
C {lab_pin.sym} -20 2400 0 0 {name=l249 lab=ring1}
C {lab_pin.sym} 20 2400 0 0 {name=l250 lab=vdd}
T {nfin 2: light load on ring1} 60 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2520 0 0 {name=N50 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 2490 0 0 {name=l251 lab=buffer}
C {lab_pin.sym} 20 2550 0 0 {name=l252 lab=vss}
C {lab_pin.sym} -20 2520 0 0 {name=l253 lab=ring1}
C {lab_pin.sym} 20 2520 0 0 {name=l254 lab=vss}
C {pfet.sym} 300 2400 0 0 {name=N51 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 320 2370 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 320 2430 0 0 {name=l256 lab=out}
C {lab_pin.sym} 280 2400 0 0 {name=l257 lab=buffer}
C {lab_pin.sym} 320 2400 0 0 {name=l258 lab=vdd}
T {nfin 6: drives divider clock and output buffer} 360 2390 0 0 0.2 0.2 {}
C {nfet.sym} 300 2520 0 0 {name=N52 model=nmos_rvt l=20n nfin=6}
C {lab_pin.sym} 320 2490 0 0 {name=l259 lab=out}
C {lab_pin.sym} 320 2550 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 280 2520 0 0 {name=l261 lab=buffer}
C {lab_pin.sym} 320 2520 0 0 {name=l262 lab=vss}
