v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by cells/pll_pfd_schematic.py from its device list; edit the script, not this file} -400 -80 0 0 0.25 0.25 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 40 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 60 0 0 {name=p4 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p5 lab=preset}
C {opin.sym} -400 100 0 0 {name=p6 lab=up}
C {opin.sym} -400 120 0 0 {name=p7 lab=up_b}
C {opin.sym} -400 140 0 0 {name=p8 lab=dn}
C {opin.sym} -400 160 0 0 {name=p9 lab=dn_b}
C {pfet.sym} 0 200 0 0 {name=Nearly1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd_early}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=early_pre}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=reset}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
C {pfet.sym} 200 200 0 0 {name=Nearly2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 230 0 0 {name=l6 lab=vdd_early}
C {lab_pin.sym} 180 200 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
C {nfet.sym} 400 200 0 0 {name=Nearly3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=early_pre}
C {lab_pin.sym} 420 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
C {pfet.sym} 600 200 0 0 {name=Nearly4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 620 230 0 0 {name=l14 lab=early_eval}
C {lab_pin.sym} 580 200 0 0 {name=l15 lab=early_pre}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=vdd}
C {nfet.sym} 800 200 0 0 {name=Nearly5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=early_eval}
C {lab_pin.sym} 820 230 0 0 {name=l18 lab=early_source}
C {lab_pin.sym} 780 200 0 0 {name=l19 lab=ref}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=vss}
C {nfet.sym} 1000 200 0 0 {name=Nearly6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=early_source}
C {lab_pin.sym} 1020 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l23 lab=early_pre}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=vss}
C {nfet.sym} 1200 200 0 0 {name=Nearly7n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=early}
C {lab_pin.sym} 1220 230 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=early_eval}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=vss}
C {pfet.sym} 1400 200 0 0 {name=Nearly7p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l30 lab=early}
C {lab_pin.sym} 1380 200 0 0 {name=l31 lab=early_eval}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=vdd}
C {nfet.sym} 0 400 0 0 {name=Nearly13n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=early_eval}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=early}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
C {pfet.sym} 200 400 0 0 {name=Nearly13p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 220 430 0 0 {name=l38 lab=early_eval}
C {lab_pin.sym} 180 400 0 0 {name=l39 lab=early}
C {lab_pin.sym} 220 400 0 0 {name=l40 lab=vdd}
C {nfet.sym} 400 400 0 0 {name=Nearly14n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=early_pre_b}
C {lab_pin.sym} 420 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l43 lab=early_pre}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vss}
C {pfet.sym} 600 400 0 0 {name=Nearly14p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=early_pre_b}
C {lab_pin.sym} 580 400 0 0 {name=l47 lab=early_pre}
C {lab_pin.sym} 620 400 0 0 {name=l48 lab=vdd}
C {nfet.sym} 800 400 0 0 {name=Nearly15n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=early_pre}
C {lab_pin.sym} 820 430 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=early_pre_b}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {pfet.sym} 1000 400 0 0 {name=Nearly15p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l54 lab=early_pre}
C {lab_pin.sym} 980 400 0 0 {name=l55 lab=early_pre_b}
C {lab_pin.sym} 1020 400 0 0 {name=l56 lab=vdd}
C {nfet.sym} 1200 400 0 0 {name=Nearly8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=early}
C {lab_pin.sym} 1220 430 0 0 {name=l58 lab=early_pass}
C {lab_pin.sym} 1180 400 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=vss}
C {pfet.sym} 1400 400 0 0 {name=Nearly9 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1420 370 0 0 {name=l61 lab=early}
C {lab_pin.sym} 1420 430 0 0 {name=l62 lab=early_pass}
C {lab_pin.sym} 1380 400 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l64 lab=vdd}
C {nfet.sym} 0 600 0 0 {name=Nearly10n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=up_b}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=early_pass}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
C {pfet.sym} 200 600 0 0 {name=Nearly10p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 220 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l70 lab=up_b}
C {lab_pin.sym} 180 600 0 0 {name=l71 lab=early_pass}
C {lab_pin.sym} 220 600 0 0 {name=l72 lab=vdd}
C {nfet.sym} 400 600 0 0 {name=Nearly11n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=early_inverse}
C {lab_pin.sym} 420 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l75 lab=early}
C {lab_pin.sym} 420 600 0 0 {name=l76 lab=vss}
C {pfet.sym} 600 600 0 0 {name=Nearly11p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l78 lab=early_inverse}
C {lab_pin.sym} 580 600 0 0 {name=l79 lab=early}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vdd}
C {nfet.sym} 800 600 0 0 {name=Nearly12n model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 820 570 0 0 {name=l81 lab=up}
C {lab_pin.sym} 820 630 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l83 lab=early_inverse}
C {lab_pin.sym} 820 600 0 0 {name=l84 lab=vss}
C {pfet.sym} 1000 600 0 0 {name=Nearly12p model=pmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1020 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 630 0 0 {name=l86 lab=up}
C {lab_pin.sym} 980 600 0 0 {name=l87 lab=early_inverse}
C {lab_pin.sym} 1020 600 0 0 {name=l88 lab=vdd}
C {pfet.sym} 1200 600 0 0 {name=Nlate1 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=vdd_late}
C {lab_pin.sym} 1220 630 0 0 {name=l90 lab=late_pre}
C {lab_pin.sym} 1180 600 0 0 {name=l91 lab=reset}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=vdd}
C {pfet.sym} 1400 600 0 0 {name=Nlate2 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1420 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1420 630 0 0 {name=l94 lab=vdd_late}
C {lab_pin.sym} 1380 600 0 0 {name=l95 lab=fb}
C {lab_pin.sym} 1420 600 0 0 {name=l96 lab=vdd}
C {nfet.sym} 0 800 0 0 {name=Nlate3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=late_pre}
C {lab_pin.sym} 20 830 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l99 lab=reset}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
C {pfet.sym} 200 800 0 0 {name=Nlate4 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 770 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l102 lab=late_eval}
C {lab_pin.sym} 180 800 0 0 {name=l103 lab=late_pre}
C {lab_pin.sym} 220 800 0 0 {name=l104 lab=vdd}
C {nfet.sym} 400 800 0 0 {name=Nlate5 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l105 lab=late_eval}
C {lab_pin.sym} 420 830 0 0 {name=l106 lab=late_source}
C {lab_pin.sym} 380 800 0 0 {name=l107 lab=fb}
C {lab_pin.sym} 420 800 0 0 {name=l108 lab=vss}
C {nfet.sym} 600 800 0 0 {name=Nlate6 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 770 0 0 {name=l109 lab=late_source}
C {lab_pin.sym} 620 830 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l111 lab=late_pre}
C {lab_pin.sym} 620 800 0 0 {name=l112 lab=vss}
C {nfet.sym} 800 800 0 0 {name=Nlate7n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 0 {name=l113 lab=late}
C {lab_pin.sym} 820 830 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l115 lab=late_eval}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=vss}
C {pfet.sym} 1000 800 0 0 {name=Nlate7p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 770 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 830 0 0 {name=l118 lab=late}
C {lab_pin.sym} 980 800 0 0 {name=l119 lab=late_eval}
C {lab_pin.sym} 1020 800 0 0 {name=l120 lab=vdd}
C {nfet.sym} 1200 800 0 0 {name=Nlate13n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 0 {name=l121 lab=late_eval}
C {lab_pin.sym} 1220 830 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1180 800 0 0 {name=l123 lab=late}
C {lab_pin.sym} 1220 800 0 0 {name=l124 lab=vss}
C {pfet.sym} 1400 800 0 0 {name=Nlate13p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1420 770 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1420 830 0 0 {name=l126 lab=late_eval}
C {lab_pin.sym} 1380 800 0 0 {name=l127 lab=late}
C {lab_pin.sym} 1420 800 0 0 {name=l128 lab=vdd}
C {nfet.sym} 0 1000 0 0 {name=Nlate14n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l129 lab=late_pre_b}
C {lab_pin.sym} 20 1030 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l131 lab=late_pre}
C {lab_pin.sym} 20 1000 0 0 {name=l132 lab=vss}
C {pfet.sym} 200 1000 0 0 {name=Nlate14p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 220 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 220 1030 0 0 {name=l134 lab=late_pre_b}
C {lab_pin.sym} 180 1000 0 0 {name=l135 lab=late_pre}
C {lab_pin.sym} 220 1000 0 0 {name=l136 lab=vdd}
C {nfet.sym} 400 1000 0 0 {name=Nlate15n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 970 0 0 {name=l137 lab=late_pre}
C {lab_pin.sym} 420 1030 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l139 lab=late_pre_b}
C {lab_pin.sym} 420 1000 0 0 {name=l140 lab=vss}
C {pfet.sym} 600 1000 0 0 {name=Nlate15p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 620 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 620 1030 0 0 {name=l142 lab=late_pre}
C {lab_pin.sym} 580 1000 0 0 {name=l143 lab=late_pre_b}
C {lab_pin.sym} 620 1000 0 0 {name=l144 lab=vdd}
C {nfet.sym} 800 1000 0 0 {name=Nlate8 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 970 0 0 {name=l145 lab=late}
C {lab_pin.sym} 820 1030 0 0 {name=l146 lab=late_pass}
C {lab_pin.sym} 780 1000 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l148 lab=vss}
C {pfet.sym} 1000 1000 0 0 {name=Nlate9 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l149 lab=late}
C {lab_pin.sym} 1020 1030 0 0 {name=l150 lab=late_pass}
C {lab_pin.sym} 980 1000 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l152 lab=vdd}
C {nfet.sym} 1200 1000 0 0 {name=Nlate10n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 1220 970 0 0 {name=l153 lab=dn_b}
C {lab_pin.sym} 1220 1030 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l155 lab=late_pass}
C {lab_pin.sym} 1220 1000 0 0 {name=l156 lab=vss}
C {pfet.sym} 1400 1000 0 0 {name=Nlate10p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 1420 970 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1420 1030 0 0 {name=l158 lab=dn_b}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=late_pass}
C {lab_pin.sym} 1420 1000 0 0 {name=l160 lab=vdd}
C {nfet.sym} 0 1200 0 0 {name=Nlate11n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l161 lab=late_inverse}
C {lab_pin.sym} 20 1230 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l163 lab=late}
C {lab_pin.sym} 20 1200 0 0 {name=l164 lab=vss}
C {pfet.sym} 200 1200 0 0 {name=Nlate11p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=l166 lab=late_inverse}
C {lab_pin.sym} 180 1200 0 0 {name=l167 lab=late}
C {lab_pin.sym} 220 1200 0 0 {name=l168 lab=vdd}
C {nfet.sym} 400 1200 0 0 {name=Nlate12n model=nmos_rvt l=20n nfin=4}
C {lab_pin.sym} 420 1170 0 0 {name=l169 lab=dn}
C {lab_pin.sym} 420 1230 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l171 lab=late_inverse}
C {lab_pin.sym} 420 1200 0 0 {name=l172 lab=vss}
C {pfet.sym} 600 1200 0 0 {name=Nlate12p model=pmos_rvt l=20n nfin=8}
C {lab_pin.sym} 620 1170 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l174 lab=dn}
C {lab_pin.sym} 580 1200 0 0 {name=l175 lab=late_inverse}
C {lab_pin.sym} 620 1200 0 0 {name=l176 lab=vdd}
C {pfet.sym} 800 1200 0 0 {name=Nand1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1170 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l178 lab=both_b}
C {lab_pin.sym} 780 1200 0 0 {name=l179 lab=early}
C {lab_pin.sym} 820 1200 0 0 {name=l180 lab=vdd}
C {pfet.sym} 1000 1200 0 0 {name=Nand2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 1020 1230 0 0 {name=l182 lab=both_b}
C {lab_pin.sym} 980 1200 0 0 {name=l183 lab=late}
C {lab_pin.sym} 1020 1200 0 0 {name=l184 lab=vdd}
C {nfet.sym} 1200 1200 0 0 {name=Nand3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1170 0 0 {name=l185 lab=both_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l186 lab=and_stack}
C {lab_pin.sym} 1180 1200 0 0 {name=l187 lab=early}
C {lab_pin.sym} 1220 1200 0 0 {name=l188 lab=vss}
C {nfet.sym} 1400 1200 0 0 {name=Nand4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 1170 0 0 {name=l189 lab=and_stack}
C {lab_pin.sym} 1420 1230 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1380 1200 0 0 {name=l191 lab=late}
C {lab_pin.sym} 1420 1200 0 0 {name=l192 lab=vss}
C {nfet.sym} 0 1400 0 0 {name=Ndelay0n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=delay1}
C {lab_pin.sym} 20 1430 0 0 {name=l194 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l195 lab=both_b}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=vss}
C {pfet.sym} 200 1400 0 0 {name=Ndelay0p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1370 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 220 1430 0 0 {name=l198 lab=delay1}
C {lab_pin.sym} 180 1400 0 0 {name=l199 lab=both_b}
C {lab_pin.sym} 220 1400 0 0 {name=l200 lab=vdd}
C {nfet.sym} 400 1400 0 0 {name=Ndelay1n model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 1370 0 0 {name=l201 lab=delay2}
C {lab_pin.sym} 420 1430 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l203 lab=delay1}
C {lab_pin.sym} 420 1400 0 0 {name=l204 lab=vss}
C {pfet.sym} 600 1400 0 0 {name=Ndelay1p model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 620 1370 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 620 1430 0 0 {name=l206 lab=delay2}
C {lab_pin.sym} 580 1400 0 0 {name=l207 lab=delay1}
C {lab_pin.sym} 620 1400 0 0 {name=l208 lab=vdd}
C {pfet.sym} 800 1400 0 0 {name=Nreset1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 820 1370 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 820 1430 0 0 {name=l210 lab=reset}
C {lab_pin.sym} 780 1400 0 0 {name=l211 lab=delay2}
C {lab_pin.sym} 820 1400 0 0 {name=l212 lab=vdd}
C {pfet.sym} 1000 1400 0 0 {name=Nreset2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1020 1370 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1020 1430 0 0 {name=l214 lab=reset}
C {lab_pin.sym} 980 1400 0 0 {name=l215 lab=preset_b}
C {lab_pin.sym} 1020 1400 0 0 {name=l216 lab=vdd}
C {nfet.sym} 1200 1400 0 0 {name=Nreset3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1220 1370 0 0 {name=l217 lab=reset}
C {lab_pin.sym} 1220 1430 0 0 {name=l218 lab=reset_stack}
C {lab_pin.sym} 1180 1400 0 0 {name=l219 lab=delay2}
C {lab_pin.sym} 1220 1400 0 0 {name=l220 lab=vss}
C {nfet.sym} 1400 1400 0 0 {name=Nreset4 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1420 1370 0 0 {name=l221 lab=reset_stack}
C {lab_pin.sym} 1420 1430 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l223 lab=preset_b}
C {lab_pin.sym} 1420 1400 0 0 {name=l224 lab=vss}
C {nfet.sym} 0 1600 0 0 {name=Npresetn model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 0 {name=l225 lab=preset_b}
C {lab_pin.sym} 20 1630 0 0 {name=l226 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l227 lab=preset}
C {lab_pin.sym} 20 1600 0 0 {name=l228 lab=vss}
C {pfet.sym} 200 1600 0 0 {name=Npresetp model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 220 1570 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 220 1630 0 0 {name=l230 lab=preset_b}
C {lab_pin.sym} 180 1600 0 0 {name=l231 lab=preset}
C {lab_pin.sym} 220 1600 0 0 {name=l232 lab=vdd}
T {early flip-flop: TSPC, reset clears the precharge node} 40 250 0 0 0.15 0.15 {}
T {weak keepers: hold the dynamic nodes at DC and leakage} 40 450 0 0 0.15 0.15 {}
T {TG always on, 1 fin: keeps up_b and dn_b from leading} 1240 450 0 0 0.15 0.15 {}
T {drivers n-strong on up, p-strong on down: each steering pair crosses with both switches on} 40 650 0 0 0.15 0.15 {}
T {late flip-flop: TSPC, reset clears the precharge node} 1240 650 0 0 0.15 0.15 {}
T {weak keepers: hold the dynamic nodes at DC and leakage} 1240 850 0 0 0.15 0.15 {}
T {TG always on, 1 fin: keeps up_b and dn_b from leading} 840 1050 0 0 0.15 0.15 {}
T {drivers n-strong on up, p-strong on down: each steering pair crosses with both switches on} 1240 1050 0 0 0.15 0.15 {}
T {reset AND} 840 1250 0 0 0.15 0.15 {}
T {reset delay: pulse 40 to 80 ps, no dead zone} 40 1450 0 0 0.15 0.15 {}
T {last delay stage a NAND: preset holds both flip-flops in reset} 840 1450 0 0 0.15 0.15 {}
