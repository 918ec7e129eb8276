v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PULSE-SWALLOW DIVIDER  N = 4M + A} 0 -340 0 0 0.4 0.4 {}
T {M and A counters on the counter clock (q2 falling); div_out from one flip-flop on the ring clock} 0 -290 0 0 0.2 0.2 {}
T {INPUT BUFFER} 40 -120 0 0 0.3 0.3 {}
T {2 fins: small fixed load} 80 50 0 0 0.15 0.15 {}
T {on the ring node} 80 66 0 0 0.15 0.15 {}
T {6 fins: drives 32 clocked} 240 50 0 0 0.15 0.15 {}
T {gates and their route} 240 66 0 0 0.15 0.15 {}
T {PRESCALER} 460 -120 0 0 0.3 0.3 {}
T {merged-gate 4/5, TSPC} 470 100 0 0 0.15 0.15 {}
T {COUNTER CLOCK} 720 -120 0 0 0.3 0.3 {}
T {rises when q2 falls; each counter flip-flop inverts it locally, so read the skew} 720 -90 0 0 0.15 0.15 {}
T {as count_clock against the program0 flip-flop's clock_b} 720 -74 0 0 0.15 0.15 {}
T {2 fins n against 1 p: trip point low,} 740 90 0 0 0.15 0.15 {}
T {a dip of q2_b to 55% of the supply} 740 106 0 0 0.15 0.15 {}
T {does not pass} 740 122 0 0 0.15 0.15 {}
T {4 fins p against 3 n: drives 36 gate} 900 140 0 0 0.15 0.15 {}
T {fins of 6 flip-flops and their route} 900 156 0 0 0.15 0.15 {}
T {OUTPUT} 1200 -220 0 0 0.3 0.3 {}
T {div_out high in states 100 and 110 of the terminal cycle, held low from load_sync2} 1200 -190 0 0 0.15 0.15 {}
T {until the counters have reloaded; 1 fin gates} 1200 -174 0 0 0.15 0.15 {}
T {the terminal count comes held from the counter edge (terminal_held, beside the program counter)} 1200 -158 0 0 0.15 0.15 {}
T {static, on the ring clock: one flip-flop from clock} 1500 100 0 0 0.15 0.15 {}
T {to div_out, and no dip at an edge where div_out} 1500 116 0 0 0.15 0.15 {}
T {stays high. Slave inverter 2 fins, output} 1500 132 0 0 0.15 0.15 {}
T {inverter 3 fins: drives the detector input} 1500 148 0 0 0.15 0.15 {}
T {LOAD RETIMING} 40 280 0 0 0.3 0.3 {}
T {load_frame takes load_sync2 only at an enabled edge and holds otherwise; a div_load pulse must span one prescaler cycle (5 ring cycles) to be seen} 40 310 0 0 0.15 0.15 {}
T {1 fin: load_sync1 may go metastable,} 60 480 0 0 0.15 0.15 {}
T {load_sync2 resolves one ring cycle later} 60 496 0 0 0.15 0.15 {}
T {frame enable straight from q2_b and q2,} 400 490 0 0 0.15 0.15 {}
T {no decode gate: a decode of state 000} 400 506 0 0 0.15 0.15 {}
T {lagged the state by most of a ring cycle} 400 522 0 0 0.15 0.15 {}
T {at ss with doubled wires and missed it} 400 538 0 0 0.15 0.15 {}
T {in a divide-by-4 cycle. 1 fin: two gates} 400 554 0 0 0.15 0.15 {}
T {on q2_b, as many as the decode had} 400 570 0 0 0.15 0.15 {}
T {static: holds a level} 660 470 0 0 0.15 0.15 {}
T {while the counters read it} 660 486 0 0 0.15 0.15 {}
T {load_frame on the counter clock; the reload is} 780 510 0 0 0.15 0.15 {}
T {the counter cycle where they differ} 780 526 0 0 0.15 0.15 {}
T {3 fins: reload_first and its complement drive 10 gates; at 1 fin reload_first} 1000 480 0 0 0.15 0.15 {}
T {took two ring cycles to rise at ss with doubled wires and the first reload} 1000 496 0 0 0.15 0.15 {}
T {loaded M in place of M - 1} 1000 512 0 0 0.15 0.15 {}
T {PROGRAM REGISTER} 40 590 0 0 0.3 0.3 {}
T {latches open while load_sync2 is high, a prescaler cycle} 40 620 0 0 0.15 0.15 {}
T {or more before the first reload, so that M - 1 has settled} 40 636 0 0 0.15 0.15 {}
T {when reload_first rises. 1 fin} 40 652 0 0 0.15 0.15 {}
T {2 fins: the enable phases} 340 720 0 0 0.15 0.15 {}
T {drive 20 gate fins of 5 latches} 340 736 0 0 0.15 0.15 {}
T {PROGRAM COUNTER} 560 600 0 0 0.3 0.3 {}
T {down count to 1; the terminal reload loads M, the first reload M - 1, so that the first div_out edge lands about N ring cycles after div_load} 560 626 0 0 0.15 0.15 {}
T {M - 1 from the latched program, static: bit 0 is program_m0_b.} 520 650 0 0 0.15 0.15 {}
T {1 fin: it settles while load_sync2 waits for the frame} 520 666 0 0 0.15 0.15 {}
T {M or M - 1, inverting: reload_first switches only this gate and the} 960 650 0 0 0.15 0.15 {}
T {select. 1 fin: two ring cycles from reload_first to the counter edge} 960 666 0 0 0.15 0.15 {}
T {load or count select, inverting} 1160 1290 0 0 0.15 0.15 {}
T {static flip-flops: a counter clock phase lasts up to 3 ns at 1 GHz,} 1300 1290 0 0 0.15 0.15 {}
T {too long for dynamic nodes when hot. 1 fin: they run at a} 1300 1306 0 0 0.15 0.15 {}
T {quarter of the input rate} 1300 1322 0 0 0.15 0.15 {}
T {next count, 1 fin} 1600 650 0 0 0.15 0.15 {}
T {terminal count at 1} 1600 1240 0 0 0.15 0.15 {}
T {reload at terminal count or at the first reload;} 1580 1440 0 0 0.15 0.15 {}
T {2 fins: reload drives the 5 select gates} 1580 1456 0 0 0.15 0.15 {}
T {SWALLOW COUNTER} 560 1620 0 0 0.3 0.3 {}
T {down count from A, holds at 0; static flip-flops and gates of 1 fin} 560 1650 0 0 0.15 0.15 {}
T {first reload with M = 4 and A = 3 loads 2:} 560 1830 0 0 0.15 0.15 {}
T {the swallow must end within M - 2 cycles} 560 1846 0 0 0.15 0.15 {}
T {modulus control low once the swallow count is 0, and during} 1080 2300 0 0 0.15 0.15 {}
T {the first reload, so that the counters reload at a known edge} 1080 2316 0 0 0.15 0.15 {}
T {terminal held: count at 2 and no first reload, taken at the counter edge; 1 fin} 1560 1650 0 0 0.15 0.15 {}
T {the output gate sees it a flip-flop delay after the edge, not after the three-input decode: with the decode} 1560 1666 0 0 0.15 0.15 {}
T {it missed state 100 of divide-by-4 terminal cycles at ss with doubled wires, div_out rose a ring cycle} 1560 1682 0 0 0.15 0.15 {}
T {late after those only, and the first period after a reload read N + 1 where A = M - 2} 1560 1698 0 0 0.15 0.15 {}
C {iopin.sym} 0 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 860 0 0 {name=p4 lab=m0}
C {ipin.sym} 0 1020 0 0 {name=p5 lab=m1}
C {ipin.sym} 0 1180 0 0 {name=p6 lab=m2}
C {ipin.sym} 0 1340 0 0 {name=p7 lab=a0}
C {ipin.sym} 0 1500 0 0 {name=p8 lab=a1}
C {ipin.sym} 0 400 0 0 {name=p9 lab=div_load}
C {opin.sym} 1760 40 0 0 {name=p10 lab=div_out}
C {ipin.sym} 0 -160 0 0 {name=p11 lab=pd}
C {inverter.sym} 120 0 0 0 {name=xclock_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} 120 -50 3 0 {name=l1 lab=vdd}
C {lab_pin.sym} 120 50 1 0 {name=l2 lab=vss}
C {inverter.sym} 280 0 0 0 {name=xclock nfin_n=6 nfin_p=6}
C {lab_pin.sym} 280 -50 3 0 {name=l3 lab=vdd}
C {lab_pin.sym} 280 50 1 0 {name=l4 lab=vss}
C {lab_wire.sym} 200 0 0 0 {name=l5 lab=clock_b}
C {lab_wire.sym} 400 0 0 0 {name=l6 lab=clock}
C {pll_prescaler.sym} 540 20 0 0 {name=xprescaler}
C {lab_pin.sym} 540 -60 3 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 100 1 0 {name=l8 lab=vss}
C {lab_pin.sym} 440 40 0 0 {name=l9 lab=modulus_b}
C {lab_pin.sym} 640 -10 0 1 {name=l10 lab=q1}
C {lab_pin.sym} 640 10 0 1 {name=l11 lab=q2}
C {lab_pin.sym} 640 50 0 1 {name=l12 lab=q3}
C {inverter.sym} 800 30 0 0 {name=xcount_clock_early nfin_n=2 nfin_p=1}
C {lab_pin.sym} 800 -20 3 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 80 1 0 {name=l14 lab=vss}
C {lab_wire.sym} 680 30 0 0 {name=l15 lab=q2_b}
C {inverter.sym} 920 30 0 0 {name=xcount_clock nfin_n=3 nfin_p=4}
C {lab_pin.sym} 920 -20 3 0 {name=l16 lab=vdd}
C {lab_pin.sym} 920 80 1 0 {name=l17 lab=vss}
C {lab_wire.sym} 860 30 0 0 {name=l18 lab=count_clock_early}
C {lab_pin.sym} 1000 30 0 1 {name=l19 lab=count_clock}
C {nand2.sym} 1240 40 0 0 {name=xload_pending nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1240 -10 3 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1240 90 1 0 {name=l21 lab=vss}
C {lab_pin.sym} 1160 30 0 0 {name=l22 lab=load_sync2}
C {lab_pin.sym} 1160 50 0 0 {name=l23 lab=load_count_b}
C {nand3.sym} 1400 20 0 0 {name=xoutput_d nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1400 -40 3 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1400 80 1 0 {name=l25 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l26 lab=terminal_held}
C {lab_pin.sym} 1320 20 0 0 {name=l27 lab=q1}
C {lab_wire.sym} 1320 40 0 0 {name=l28 lab=load_pending_b}
C {flop_static.sym} 1560 20 0 0 {name=xoutput nfin_q=2 nfin_q_b=3}
C {lab_pin.sym} 1560 -50 3 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1560 90 1 0 {name=l30 lab=vss}
C {lab_wire.sym} 1480 20 0 0 {name=l31 lab=output_d_b}
C {lab_pin.sym} 1480 50 0 0 {name=l32 lab=clock}
C {lab_pin.sym} 1640 20 0 1 {name=l33 lab=output_b}
C {flop_tspc.sym} 120 400 0 0 {name=xload_sync1 nfin=1}
C {lab_pin.sym} 120 330 3 0 {name=l34 lab=vdd}
C {lab_pin.sym} 120 470 1 0 {name=l35 lab=vss}
C {lab_pin.sym} 40 430 0 0 {name=l36 lab=clock}
C {flop_tspc.sym} 280 400 0 0 {name=xload_sync2 nfin=1}
C {lab_pin.sym} 280 330 3 0 {name=l37 lab=vdd}
C {lab_pin.sym} 280 470 1 0 {name=l38 lab=vss}
C {lab_pin.sym} 200 430 0 0 {name=l39 lab=clock}
C {lab_wire.sym} 200 400 0 0 {name=l40 lab=load_sync1}
C {aoi22.sym} 480 410 0 0 {name=xload_frame_d nfin_n=1 nfin_p=1}
C {lab_pin.sym} 480 340 3 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 480 1 0 {name=l42 lab=vss}
C {lab_wire.sym} 360 400 0 0 {name=l43 lab=load_sync2}
C {lab_pin.sym} 400 380 0 0 {name=l44 lab=q2_b}
C {lab_pin.sym} 400 420 0 0 {name=l45 lab=q2}
C {lab_pin.sym} 400 440 0 0 {name=l46 lab=load_frame}
C {flop_static.sym} 640 410 0 0 {name=xload_frame_b}
C {lab_pin.sym} 640 340 3 0 {name=l47 lab=vdd}
C {lab_pin.sym} 640 480 1 0 {name=l48 lab=vss}
C {lab_wire.sym} 560 410 0 0 {name=l49 lab=load_frame_d_b}
C {lab_pin.sym} 560 440 0 0 {name=l50 lab=clock}
C {flop_static.sym} 840 430 0 0 {name=xload_count}
C {lab_pin.sym} 840 360 3 0 {name=l51 lab=vdd}
C {lab_pin.sym} 840 500 1 0 {name=l52 lab=vss}
C {lab_wire.sym} 740 430 0 0 {name=l53 lab=load_frame}
C {lab_pin.sym} 760 460 0 0 {name=l54 lab=count_clock}
C {lab_pin.sym} 920 450 0 1 {name=l55 lab=load_count_b}
C {lab_wire.sym} 840 320 0 0 {name=l56 lab=load_frame_b}
C {nor2.sym} 1040 420 0 0 {name=xreload_first nfin_n=3 nfin_p=3}
C {lab_pin.sym} 1040 370 3 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 470 1 0 {name=l58 lab=vss}
C {lab_wire.sym} 940 430 0 0 {name=l59 lab=load_count}
C {inverter.sym} 1200 420 0 0 {name=xreload_first_b nfin_n=3 nfin_p=3}
C {lab_pin.sym} 1200 370 3 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1200 470 1 0 {name=l61 lab=vss}
C {lab_wire.sym} 1120 420 0 0 {name=l62 lab=reload_first}
C {lab_pin.sym} 1280 420 0 1 {name=l63 lab=reload_first_b}
C {inverter.sym} 120 740 0 0 {name=xprogram_enable_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} 120 690 3 0 {name=l64 lab=vdd}
C {lab_pin.sym} 120 790 1 0 {name=l65 lab=vss}
C {lab_pin.sym} 40 740 0 0 {name=l66 lab=load_sync2}
C {inverter.sym} 280 740 0 0 {name=xprogram_enable nfin_n=2 nfin_p=2}
C {lab_pin.sym} 280 690 3 0 {name=l67 lab=vdd}
C {lab_pin.sym} 280 790 1 0 {name=l68 lab=vss}
C {lab_wire.sym} 170 1460 0 0 {name=l69 lab=program_enable_b}
C {lab_wire.sym} 140 1440 0 0 {name=l70 lab=program_enable}
C {latch.sym} 240 880 0 0 {name=xprogram_m0}
C {lab_pin.sym} 240 810 3 0 {name=l71 lab=vdd}
C {lab_pin.sym} 240 950 1 0 {name=l72 lab=vss}
C {lab_pin.sym} 320 860 0 1 {name=l73 lab=program_m0}
C {lab_pin.sym} 320 880 0 1 {name=l74 lab=program_m0_b}
C {latch.sym} 240 1040 0 0 {name=xprogram_m1}
C {lab_pin.sym} 240 970 3 0 {name=l75 lab=vdd}
C {lab_pin.sym} 240 1110 1 0 {name=l76 lab=vss}
C {lab_pin.sym} 320 1020 0 1 {name=l77 lab=program_m1}
C {lab_pin.sym} 320 1040 0 1 {name=l78 lab=program_m1_b}
C {latch.sym} 240 1200 0 0 {name=xprogram_m2}
C {lab_pin.sym} 240 1130 3 0 {name=l79 lab=vdd}
C {lab_pin.sym} 240 1270 1 0 {name=l80 lab=vss}
C {lab_pin.sym} 320 1180 0 1 {name=l81 lab=program_m2}
C {lab_pin.sym} 320 1200 0 1 {name=l82 lab=program_m2_b}
C {latch.sym} 240 1360 0 0 {name=xprogram_a0}
C {lab_pin.sym} 240 1290 3 0 {name=l83 lab=vdd}
C {lab_pin.sym} 240 1430 1 0 {name=l84 lab=vss}
C {lab_pin.sym} 320 1340 0 1 {name=l85 lab=program_a0}
C {lab_pin.sym} 320 1360 0 1 {name=l86 lab=program_a0_b}
C {latch.sym} 240 1520 0 0 {name=xprogram_a1}
C {lab_pin.sym} 240 1450 3 0 {name=l87 lab=vdd}
C {lab_pin.sym} 240 1590 1 0 {name=l88 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l89 lab=program_a1}
C {lab_pin.sym} 320 1520 0 1 {name=l90 lab=program_a1_b}
C {aoi22.sym} 640 780 0 0 {name=xprogram_less1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 640 710 3 0 {name=l91 lab=vdd}
C {lab_pin.sym} 640 850 1 0 {name=l92 lab=vss}
C {lab_pin.sym} 560 750 0 0 {name=l93 lab=program_m1}
C {lab_pin.sym} 560 770 0 0 {name=l94 lab=program_m0_b}
C {lab_pin.sym} 560 790 0 0 {name=l95 lab=program_m1_b}
C {lab_pin.sym} 560 810 0 0 {name=l96 lab=program_m0}
C {lab_pin.sym} 720 780 0 1 {name=l97 lab=program_less1}
C {nor2.sym} 640 920 0 0 {name=xborrow2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 640 870 3 0 {name=l98 lab=vdd}
C {lab_pin.sym} 640 970 1 0 {name=l99 lab=vss}
C {lab_pin.sym} 560 910 0 0 {name=l100 lab=program_m0}
C {lab_pin.sym} 560 930 0 0 {name=l101 lab=program_m1}
C {inverter.sym} 780 920 0 0 {name=xborrow2_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} 780 870 3 0 {name=l102 lab=vdd}
C {lab_pin.sym} 780 970 1 0 {name=l103 lab=vss}
C {lab_wire.sym} 710 920 0 0 {name=l104 lab=borrow2}
C {lab_pin.sym} 860 920 0 1 {name=l105 lab=borrow2_b}
C {aoi22.sym} 640 1080 0 0 {name=xprogram_less2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 640 1010 3 0 {name=l106 lab=vdd}
C {lab_pin.sym} 640 1150 1 0 {name=l107 lab=vss}
C {lab_pin.sym} 560 1050 0 0 {name=l108 lab=program_m2}
C {lab_pin.sym} 560 1070 0 0 {name=l109 lab=borrow2}
C {lab_pin.sym} 560 1090 0 0 {name=l110 lab=program_m2_b}
C {lab_pin.sym} 560 1110 0 0 {name=l111 lab=borrow2_b}
C {lab_pin.sym} 720 1080 0 1 {name=l112 lab=program_less2}
C {aoi22.sym} 1000 780 0 0 {name=xprogram_load0 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 710 3 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1000 850 1 0 {name=l114 lab=vss}
C {lab_pin.sym} 920 750 0 0 {name=l115 lab=reload_first}
C {lab_pin.sym} 920 770 0 0 {name=l116 lab=program_m0_b}
C {lab_pin.sym} 920 790 0 0 {name=l117 lab=reload_first_b}
C {lab_pin.sym} 920 810 0 0 {name=l118 lab=program_m0}
C {aoi22.sym} 1200 780 0 0 {name=xprogram0_select nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1200 710 3 0 {name=l119 lab=vdd}
C {lab_pin.sym} 1200 850 1 0 {name=l120 lab=vss}
C {lab_wire.sym} 1060 780 0 0 {name=l121 lab=program_load0_b}
C {lab_pin.sym} 1120 750 0 0 {name=l122 lab=reload}
C {lab_pin.sym} 1120 790 0 0 {name=l123 lab=reload_b}
C {lab_pin.sym} 1120 810 0 0 {name=l124 lab=program0}
C {flop_static.sym} 1360 780 0 0 {name=xprogram0}
C {lab_pin.sym} 1360 710 3 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1360 850 1 0 {name=l126 lab=vss}
C {lab_wire.sym} 1280 780 0 0 {name=l127 lab=program0_d}
C {lab_pin.sym} 1280 810 0 0 {name=l128 lab=count_clock}
C {lab_pin.sym} 1440 780 0 1 {name=l129 lab=program0}
C {lab_pin.sym} 1440 800 0 1 {name=l130 lab=program0_b}
C {aoi22.sym} 1000 980 0 0 {name=xprogram_load1 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 910 3 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1000 1050 1 0 {name=l132 lab=vss}
C {lab_pin.sym} 920 950 0 0 {name=l133 lab=reload_first}
C {lab_pin.sym} 920 970 0 0 {name=l134 lab=program_less1}
C {lab_pin.sym} 920 990 0 0 {name=l135 lab=reload_first_b}
C {lab_pin.sym} 920 1010 0 0 {name=l136 lab=program_m1}
C {aoi22.sym} 1200 980 0 0 {name=xprogram1_select nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1200 910 3 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1200 1050 1 0 {name=l138 lab=vss}
C {lab_wire.sym} 1060 980 0 0 {name=l139 lab=program_load1_b}
C {lab_pin.sym} 1120 950 0 0 {name=l140 lab=reload}
C {lab_pin.sym} 1120 990 0 0 {name=l141 lab=reload_b}
C {lab_pin.sym} 1120 1010 0 0 {name=l142 lab=program_odd}
C {flop_static.sym} 1360 980 0 0 {name=xprogram1}
C {lab_pin.sym} 1360 910 3 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1360 1050 1 0 {name=l144 lab=vss}
C {lab_wire.sym} 1280 980 0 0 {name=l145 lab=program1_d}
C {lab_pin.sym} 1280 1010 0 0 {name=l146 lab=count_clock}
C {lab_pin.sym} 1440 980 0 1 {name=l147 lab=program1}
C {lab_pin.sym} 1440 1000 0 1 {name=l148 lab=program1_b}
C {aoi22.sym} 1000 1180 0 0 {name=xprogram_load2 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 1110 3 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1000 1250 1 0 {name=l150 lab=vss}
C {lab_pin.sym} 920 1150 0 0 {name=l151 lab=reload_first}
C {lab_pin.sym} 920 1170 0 0 {name=l152 lab=program_less2}
C {lab_pin.sym} 920 1190 0 0 {name=l153 lab=reload_first_b}
C {lab_pin.sym} 920 1210 0 0 {name=l154 lab=program_m2}
C {aoi22.sym} 1200 1180 0 0 {name=xprogram2_select nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1200 1110 3 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1200 1250 1 0 {name=l156 lab=vss}
C {lab_wire.sym} 1060 1180 0 0 {name=l157 lab=program_load2_b}
C {lab_pin.sym} 1120 1150 0 0 {name=l158 lab=reload}
C {lab_pin.sym} 1120 1190 0 0 {name=l159 lab=reload_b}
C {lab_pin.sym} 1120 1210 0 0 {name=l160 lab=program2_next_b}
C {flop_static.sym} 1360 1180 0 0 {name=xprogram2}
C {lab_pin.sym} 1360 1110 3 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1360 1250 1 0 {name=l162 lab=vss}
C {lab_wire.sym} 1280 1180 0 0 {name=l163 lab=program2_d}
C {lab_pin.sym} 1280 1210 0 0 {name=l164 lab=count_clock}
C {lab_pin.sym} 1440 1180 0 1 {name=l165 lab=program2}
C {lab_pin.sym} 1440 1200 0 1 {name=l166 lab=program2_b}
C {aoi22.sym} 1640 780 0 0 {name=xprogram_odd nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1640 710 3 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1640 850 1 0 {name=l168 lab=vss}
C {lab_pin.sym} 1560 750 0 0 {name=l169 lab=program1}
C {lab_pin.sym} 1560 770 0 0 {name=l170 lab=program0}
C {lab_pin.sym} 1560 790 0 0 {name=l171 lab=program1_b}
C {lab_pin.sym} 1560 810 0 0 {name=l172 lab=program0_b}
C {lab_pin.sym} 1720 780 0 1 {name=l173 lab=program_odd}
C {oai21.sym} 1640 980 0 0 {name=xprogram2_next nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1640 920 3 0 {name=l174 lab=vdd}
C {lab_pin.sym} 1640 1040 1 0 {name=l175 lab=vss}
C {lab_pin.sym} 1560 960 0 0 {name=l176 lab=program1}
C {lab_pin.sym} 1560 980 0 0 {name=l177 lab=program0}
C {lab_pin.sym} 1560 1000 0 0 {name=l178 lab=program2}
C {lab_pin.sym} 1720 980 0 1 {name=l179 lab=program2_next_b}
C {nor3.sym} 1640 1180 0 0 {name=xterminal nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1640 1120 3 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1640 1240 1 0 {name=l181 lab=vss}
C {lab_pin.sym} 1560 1160 0 0 {name=l182 lab=program2}
C {lab_pin.sym} 1560 1180 0 0 {name=l183 lab=program1}
C {lab_pin.sym} 1560 1200 0 0 {name=l184 lab=program0_b}
C {lab_pin.sym} 1720 1180 0 1 {name=l185 lab=terminal}
C {nor2.sym} 1640 1380 0 0 {name=xreload_b nfin_n=2 nfin_p=2}
C {lab_pin.sym} 1640 1330 3 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1640 1430 1 0 {name=l187 lab=vss}
C {lab_pin.sym} 1560 1370 0 0 {name=l188 lab=terminal}
C {lab_pin.sym} 1560 1390 0 0 {name=l189 lab=reload_first}
C {inverter.sym} 1780 1380 0 0 {name=xreload nfin_n=2 nfin_p=2}
C {lab_pin.sym} 1780 1330 3 0 {name=l190 lab=vdd}
C {lab_pin.sym} 1780 1430 1 0 {name=l191 lab=vss}
C {lab_wire.sym} 1710 1380 0 0 {name=l192 lab=reload_b}
C {lab_pin.sym} 1860 1380 0 1 {name=l193 lab=reload}
C {nand2.sym} 640 1760 0 0 {name=xswallow_clamp nfin_n=1 nfin_p=1}
C {lab_pin.sym} 640 1710 3 0 {name=l194 lab=vdd}
C {lab_pin.sym} 640 1810 1 0 {name=l195 lab=vss}
C {lab_pin.sym} 560 1750 0 0 {name=l196 lab=borrow2}
C {lab_pin.sym} 560 1770 0 0 {name=l197 lab=program_a1}
C {nand2.sym} 840 1750 0 0 {name=xswallow_first0 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 840 1700 3 0 {name=l198 lab=vdd}
C {lab_pin.sym} 840 1800 1 0 {name=l199 lab=vss}
C {lab_pin.sym} 760 1740 0 0 {name=l200 lab=program_a0}
C {lab_wire.sym} 740 1760 0 0 {name=l201 lab=swallow_clamp_b}
C {inverter.sym} 960 1750 0 0 {name=xswallow_first0_inverter nfin_n=1 nfin_p=1}
C {lab_pin.sym} 960 1700 3 0 {name=l202 lab=vdd}
C {lab_pin.sym} 960 1800 1 0 {name=l203 lab=vss}
C {lab_wire.sym} 900 1750 0 0 {name=l204 lab=swallow_first0_b}
C {aoi22.sym} 1160 1760 0 0 {name=xswallow_load0 nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1160 1690 3 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1160 1830 1 0 {name=l206 lab=vss}
C {lab_wire.sym} 1060 1750 0 0 {name=l207 lab=swallow_first0}
C {lab_pin.sym} 1080 1730 0 0 {name=l208 lab=reload_first}
C {lab_pin.sym} 1080 1770 0 0 {name=l209 lab=reload_first_b}
C {lab_pin.sym} 1080 1790 0 0 {name=l210 lab=program_a0}
C {aoi22.sym} 1360 1770 0 0 {name=xswallow0_select nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1360 1700 3 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1360 1840 1 0 {name=l212 lab=vss}
C {lab_wire.sym} 1260 1760 0 0 {name=l213 lab=swallow_load0_b}
C {lab_pin.sym} 1280 1740 0 0 {name=l214 lab=reload}
C {lab_pin.sym} 1280 1780 0 0 {name=l215 lab=reload_b}
C {lab_pin.sym} 1280 1800 0 0 {name=l216 lab=swallow0_next_b}
C {flop_static.sym} 1520 1770 0 0 {name=xswallow0}
C {lab_pin.sym} 1520 1700 3 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1520 1840 1 0 {name=l218 lab=vss}
C {lab_wire.sym} 1440 1770 0 0 {name=l219 lab=swallow0_d}
C {lab_pin.sym} 1440 1800 0 0 {name=l220 lab=count_clock}
C {lab_pin.sym} 1600 1770 0 1 {name=l221 lab=swallow0}
C {lab_pin.sym} 1600 1790 0 1 {name=l222 lab=swallow0_b}
C {aoi22.sym} 1360 1970 0 0 {name=xswallow1_select nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1360 1900 3 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1360 2040 1 0 {name=l224 lab=vss}
C {lab_pin.sym} 1280 1940 0 0 {name=l225 lab=reload}
C {lab_pin.sym} 1280 1960 0 0 {name=l226 lab=program_a1_b}
C {lab_pin.sym} 1280 1980 0 0 {name=l227 lab=reload_b}
C {lab_pin.sym} 1280 2000 0 0 {name=l228 lab=swallow1_next_b}
C {flop_static.sym} 1520 1970 0 0 {name=xswallow1}
C {lab_pin.sym} 1520 1900 3 0 {name=l229 lab=vdd}
C {lab_pin.sym} 1520 2040 1 0 {name=l230 lab=vss}
C {lab_wire.sym} 1440 1970 0 0 {name=l231 lab=swallow1_d}
C {lab_pin.sym} 1440 2000 0 0 {name=l232 lab=count_clock}
C {lab_pin.sym} 1600 1970 0 1 {name=l233 lab=swallow1}
C {lab_pin.sym} 1600 1990 0 1 {name=l234 lab=swallow1_b}
C {nand2.sym} 1000 1960 0 0 {name=xswallow0_next nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 1910 3 0 {name=l235 lab=vdd}
C {lab_pin.sym} 1000 2010 1 0 {name=l236 lab=vss}
C {lab_pin.sym} 920 1950 0 0 {name=l237 lab=swallow1}
C {lab_pin.sym} 920 1970 0 0 {name=l238 lab=swallow0_b}
C {lab_pin.sym} 1080 1960 0 1 {name=l239 lab=swallow0_next_b}
C {nand2.sym} 1000 2100 0 0 {name=xswallow1_next nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 2050 3 0 {name=l240 lab=vdd}
C {lab_pin.sym} 1000 2150 1 0 {name=l241 lab=vss}
C {lab_pin.sym} 920 2090 0 0 {name=l242 lab=swallow1}
C {lab_pin.sym} 920 2110 0 0 {name=l243 lab=swallow0}
C {lab_pin.sym} 1080 2100 0 1 {name=l244 lab=swallow1_next_b}
C {oai21.sym} 1000 2260 0 0 {name=xmodulus nfin_n=1 nfin_p=1}
C {lab_pin.sym} 1000 2200 3 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1000 2320 1 0 {name=l246 lab=vss}
C {lab_pin.sym} 920 2240 0 0 {name=l247 lab=swallow1}
C {lab_pin.sym} 920 2260 0 0 {name=l248 lab=swallow0}
C {lab_pin.sym} 920 2280 0 0 {name=l249 lab=reload_first_b}
C {lab_pin.sym} 1080 2260 0 1 {name=l250 lab=modulus_b}
C {nor3.sym} 1640 1560 0 0 {name=xcount_two nfin_n=1 nfin_p=1}
C {nand2.sym} 1780 1550 0 0 {name=xterminal_next nfin_n=1 nfin_p=1}
C {flop_static.sym} 1960 1550 0 0 {name=xterminal_held_b}
C {lab_pin.sym} 1560 1540 0 0 {name=l301 lab=program2}
C {lab_pin.sym} 1560 1560 0 0 {name=l302 lab=program1_b}
C {lab_pin.sym} 1560 1580 0 0 {name=l303 lab=program0}
C {lab_pin.sym} 1640 1500 3 0 {name=l304 lab=vdd}
C {lab_pin.sym} 1640 1620 1 0 {name=l305 lab=vss}
C {lab_wire.sym} 1710 1560 0 0 {name=l306 lab=count_two}
C {lab_pin.sym} 1720 1500 3 0 {name=l307 lab=reload_first_b}
C {lab_pin.sym} 1780 1500 3 0 {name=l308 lab=vdd}
C {lab_pin.sym} 1780 1600 1 0 {name=l309 lab=vss}
C {lab_wire.sym} 1870 1550 0 0 {name=l310 lab=terminal_next_b}
C {lab_pin.sym} 1880 1580 0 0 {name=l311 lab=count_clock}
C {lab_pin.sym} 2040 1550 0 1 {name=l312 lab=terminal_held_b}
C {lab_pin.sym} 2040 1570 0 1 {name=l313 lab=terminal_held}
C {lab_pin.sym} 1960 1480 3 0 {name=l314 lab=vdd}
C {lab_pin.sym} 1960 1620 1 0 {name=l315 lab=vss}
N 120 -30 120 -50 {lab=vdd}
N 120 30 120 50 {lab=vss}
N 0 0 80 0 {lab=clk}
N 280 -30 280 -50 {lab=vdd}
N 280 30 280 50 {lab=vss}
N 160 0 240 0 {lab=clock_b}
N 320 0 480 0 {lab=clock}
N 540 -40 540 -60 {lab=vdd}
N 540 80 540 100 {lab=vss}
N 440 40 480 40 {lab=modulus_b}
N 600 -10 640 -10 {lab=q1}
N 600 10 640 10 {lab=q2}
N 600 50 640 50 {lab=q3}
N 800 0 800 -20 {lab=vdd}
N 800 60 800 80 {lab=vss}
N 600 30 760 30 {lab=q2_b}
N 920 0 920 -20 {lab=vdd}
N 920 60 920 80 {lab=vss}
N 840 30 880 30 {lab=count_clock_early}
N 960 30 1000 30 {lab=count_clock}
N 1240 10 1240 -10 {lab=vdd}
N 1240 70 1240 90 {lab=vss}
N 1160 30 1200 30 {lab=load_sync2}
N 1160 50 1200 50 {lab=load_count_b}
N 1400 -20 1400 -40 {lab=vdd}
N 1400 60 1400 80 {lab=vss}
N 1320 0 1360 0 {lab=terminal_held}
N 1320 20 1360 20 {lab=q1}
N 1280 40 1360 40 {lab=load_pending_b}
N 1560 -30 1560 -50 {lab=vdd}
N 1560 70 1560 90 {lab=vss}
N 1440 20 1520 20 {lab=output_d_b}
N 1480 50 1520 50 {lab=clock}
N 1600 20 1640 20 {lab=output_b}
N 1600 40 1760 40 {lab=div_out}
N 120 350 120 330 {lab=vdd}
N 120 450 120 470 {lab=vss}
N 0 400 80 400 {lab=div_load}
N 40 430 80 430 {lab=clock}
N 280 350 280 330 {lab=vdd}
N 280 450 280 470 {lab=vss}
N 200 430 240 430 {lab=clock}
N 160 400 240 400 {lab=load_sync1}
N 480 360 480 340 {lab=vdd}
N 480 460 480 480 {lab=vss}
N 320 400 440 400 {lab=load_sync2}
N 400 380 440 380 {lab=q2_b}
N 400 420 440 420 {lab=q2}
N 400 440 440 440 {lab=load_frame}
N 640 360 640 340 {lab=vdd}
N 640 460 640 480 {lab=vss}
N 520 410 600 410 {lab=load_frame_d_b}
N 560 440 600 440 {lab=clock}
N 840 380 840 360 {lab=vdd}
N 840 480 840 500 {lab=vss}
N 680 430 800 430 {lab=load_frame}
N 760 460 800 460 {lab=count_clock}
N 880 450 920 450 {lab=load_count_b}
N 680 410 720 410 {lab=load_frame_b}
N 720 410 720 320 {lab=load_frame_b}
N 720 320 960 320 {lab=load_frame_b}
N 960 320 960 410 {lab=load_frame_b}
N 960 410 1000 410 {lab=load_frame_b}
N 1040 390 1040 370 {lab=vdd}
N 1040 450 1040 470 {lab=vss}
N 880 430 1000 430 {lab=load_count}
N 1200 390 1200 370 {lab=vdd}
N 1200 450 1200 470 {lab=vss}
N 1080 420 1160 420 {lab=reload_first}
N 1240 420 1280 420 {lab=reload_first_b}
N 120 710 120 690 {lab=vdd}
N 120 770 120 790 {lab=vss}
N 40 740 80 740 {lab=load_sync2}
N 280 710 280 690 {lab=vdd}
N 280 770 280 790 {lab=vss}
N 160 740 240 740 {lab=program_enable_b}
N 200 740 200 780 {lab=program_enable_b}
N 200 780 170 780 {lab=program_enable_b}
N 170 780 170 1550 {lab=program_enable_b}
N 320 740 340 740 {lab=program_enable}
N 340 740 340 800 {lab=program_enable}
N 340 800 140 800 {lab=program_enable}
N 140 800 140 1530 {lab=program_enable}
N 240 830 240 810 {lab=vdd}
N 240 930 240 950 {lab=vss}
N 0 860 200 860 {lab=m0}
N 140 890 200 890 {lab=program_enable}
N 170 910 200 910 {lab=program_enable_b}
N 280 860 320 860 {lab=program_m0}
N 280 880 320 880 {lab=program_m0_b}
N 240 990 240 970 {lab=vdd}
N 240 1090 240 1110 {lab=vss}
N 0 1020 200 1020 {lab=m1}
N 140 1050 200 1050 {lab=program_enable}
N 170 1070 200 1070 {lab=program_enable_b}
N 280 1020 320 1020 {lab=program_m1}
N 280 1040 320 1040 {lab=program_m1_b}
N 240 1150 240 1130 {lab=vdd}
N 240 1250 240 1270 {lab=vss}
N 0 1180 200 1180 {lab=m2}
N 140 1210 200 1210 {lab=program_enable}
N 170 1230 200 1230 {lab=program_enable_b}
N 280 1180 320 1180 {lab=program_m2}
N 280 1200 320 1200 {lab=program_m2_b}
N 240 1310 240 1290 {lab=vdd}
N 240 1410 240 1430 {lab=vss}
N 0 1340 200 1340 {lab=a0}
N 140 1370 200 1370 {lab=program_enable}
N 170 1390 200 1390 {lab=program_enable_b}
N 280 1340 320 1340 {lab=program_a0}
N 280 1360 320 1360 {lab=program_a0_b}
N 240 1470 240 1450 {lab=vdd}
N 240 1570 240 1590 {lab=vss}
N 0 1500 200 1500 {lab=a1}
N 140 1530 200 1530 {lab=program_enable}
N 170 1550 200 1550 {lab=program_enable_b}
N 280 1500 320 1500 {lab=program_a1}
N 280 1520 320 1520 {lab=program_a1_b}
N 640 730 640 710 {lab=vdd}
N 640 830 640 850 {lab=vss}
N 560 750 600 750 {lab=program_m1}
N 560 770 600 770 {lab=program_m0_b}
N 560 790 600 790 {lab=program_m1_b}
N 560 810 600 810 {lab=program_m0}
N 680 780 720 780 {lab=program_less1}
N 640 890 640 870 {lab=vdd}
N 640 950 640 970 {lab=vss}
N 560 910 600 910 {lab=program_m0}
N 560 930 600 930 {lab=program_m1}
N 780 890 780 870 {lab=vdd}
N 780 950 780 970 {lab=vss}
N 680 920 740 920 {lab=borrow2}
N 820 920 860 920 {lab=borrow2_b}
N 640 1030 640 1010 {lab=vdd}
N 640 1130 640 1150 {lab=vss}
N 560 1050 600 1050 {lab=program_m2}
N 560 1070 600 1070 {lab=borrow2}
N 560 1090 600 1090 {lab=program_m2_b}
N 560 1110 600 1110 {lab=borrow2_b}
N 680 1080 720 1080 {lab=program_less2}
N 1000 730 1000 710 {lab=vdd}
N 1000 830 1000 850 {lab=vss}
N 920 750 960 750 {lab=reload_first}
N 920 770 960 770 {lab=program_m0_b}
N 920 790 960 790 {lab=reload_first_b}
N 920 810 960 810 {lab=program_m0}
N 1200 730 1200 710 {lab=vdd}
N 1200 830 1200 850 {lab=vss}
N 1040 780 1080 780 {lab=program_load0_b}
N 1080 780 1080 770 {lab=program_load0_b}
N 1080 770 1160 770 {lab=program_load0_b}
N 1120 750 1160 750 {lab=reload}
N 1120 790 1160 790 {lab=reload_b}
N 1120 810 1160 810 {lab=program0}
N 1360 730 1360 710 {lab=vdd}
N 1360 830 1360 850 {lab=vss}
N 1240 780 1320 780 {lab=program0_d}
N 1280 810 1320 810 {lab=count_clock}
N 1400 780 1440 780 {lab=program0}
N 1400 800 1440 800 {lab=program0_b}
N 1000 930 1000 910 {lab=vdd}
N 1000 1030 1000 1050 {lab=vss}
N 920 950 960 950 {lab=reload_first}
N 920 970 960 970 {lab=program_less1}
N 920 990 960 990 {lab=reload_first_b}
N 920 1010 960 1010 {lab=program_m1}
N 1200 930 1200 910 {lab=vdd}
N 1200 1030 1200 1050 {lab=vss}
N 1040 980 1080 980 {lab=program_load1_b}
N 1080 980 1080 970 {lab=program_load1_b}
N 1080 970 1160 970 {lab=program_load1_b}
N 1120 950 1160 950 {lab=reload}
N 1120 990 1160 990 {lab=reload_b}
N 1120 1010 1160 1010 {lab=program_odd}
N 1360 930 1360 910 {lab=vdd}
N 1360 1030 1360 1050 {lab=vss}
N 1240 980 1320 980 {lab=program1_d}
N 1280 1010 1320 1010 {lab=count_clock}
N 1400 980 1440 980 {lab=program1}
N 1400 1000 1440 1000 {lab=program1_b}
N 1000 1130 1000 1110 {lab=vdd}
N 1000 1230 1000 1250 {lab=vss}
N 920 1150 960 1150 {lab=reload_first}
N 920 1170 960 1170 {lab=program_less2}
N 920 1190 960 1190 {lab=reload_first_b}
N 920 1210 960 1210 {lab=program_m2}
N 1200 1130 1200 1110 {lab=vdd}
N 1200 1230 1200 1250 {lab=vss}
N 1040 1180 1080 1180 {lab=program_load2_b}
N 1080 1180 1080 1170 {lab=program_load2_b}
N 1080 1170 1160 1170 {lab=program_load2_b}
N 1120 1150 1160 1150 {lab=reload}
N 1120 1190 1160 1190 {lab=reload_b}
N 1120 1210 1160 1210 {lab=program2_next_b}
N 1360 1130 1360 1110 {lab=vdd}
N 1360 1230 1360 1250 {lab=vss}
N 1240 1180 1320 1180 {lab=program2_d}
N 1280 1210 1320 1210 {lab=count_clock}
N 1400 1180 1440 1180 {lab=program2}
N 1400 1200 1440 1200 {lab=program2_b}
N 1640 730 1640 710 {lab=vdd}
N 1640 830 1640 850 {lab=vss}
N 1560 750 1600 750 {lab=program1}
N 1560 770 1600 770 {lab=program0}
N 1560 790 1600 790 {lab=program1_b}
N 1560 810 1600 810 {lab=program0_b}
N 1680 780 1720 780 {lab=program_odd}
N 1640 940 1640 920 {lab=vdd}
N 1640 1020 1640 1040 {lab=vss}
N 1560 960 1600 960 {lab=program1}
N 1560 980 1600 980 {lab=program0}
N 1560 1000 1600 1000 {lab=program2}
N 1680 980 1720 980 {lab=program2_next_b}
N 1640 1140 1640 1120 {lab=vdd}
N 1640 1220 1640 1240 {lab=vss}
N 1560 1160 1600 1160 {lab=program2}
N 1560 1180 1600 1180 {lab=program1}
N 1560 1200 1600 1200 {lab=program0_b}
N 1680 1180 1720 1180 {lab=terminal}
N 1640 1350 1640 1330 {lab=vdd}
N 1640 1410 1640 1430 {lab=vss}
N 1560 1370 1600 1370 {lab=terminal}
N 1560 1390 1600 1390 {lab=reload_first}
N 1780 1350 1780 1330 {lab=vdd}
N 1780 1410 1780 1430 {lab=vss}
N 1680 1380 1740 1380 {lab=reload_b}
N 1820 1380 1860 1380 {lab=reload}
N 640 1730 640 1710 {lab=vdd}
N 640 1790 640 1810 {lab=vss}
N 560 1750 600 1750 {lab=borrow2}
N 560 1770 600 1770 {lab=program_a1}
N 840 1720 840 1700 {lab=vdd}
N 840 1780 840 1800 {lab=vss}
N 760 1740 800 1740 {lab=program_a0}
N 680 1760 800 1760 {lab=swallow_clamp_b}
N 960 1720 960 1700 {lab=vdd}
N 960 1780 960 1800 {lab=vss}
N 880 1750 920 1750 {lab=swallow_first0_b}
N 1160 1710 1160 1690 {lab=vdd}
N 1160 1810 1160 1830 {lab=vss}
N 1000 1750 1120 1750 {lab=swallow_first0}
N 1080 1730 1120 1730 {lab=reload_first}
N 1080 1770 1120 1770 {lab=reload_first_b}
N 1080 1790 1120 1790 {lab=program_a0}
N 1360 1720 1360 1700 {lab=vdd}
N 1360 1820 1360 1840 {lab=vss}
N 1200 1760 1320 1760 {lab=swallow_load0_b}
N 1280 1740 1320 1740 {lab=reload}
N 1280 1780 1320 1780 {lab=reload_b}
N 1280 1800 1320 1800 {lab=swallow0_next_b}
N 1520 1720 1520 1700 {lab=vdd}
N 1520 1820 1520 1840 {lab=vss}
N 1400 1770 1480 1770 {lab=swallow0_d}
N 1440 1800 1480 1800 {lab=count_clock}
N 1560 1770 1600 1770 {lab=swallow0}
N 1560 1790 1600 1790 {lab=swallow0_b}
N 1360 1920 1360 1900 {lab=vdd}
N 1360 2020 1360 2040 {lab=vss}
N 1280 1940 1320 1940 {lab=reload}
N 1280 1960 1320 1960 {lab=program_a1_b}
N 1280 1980 1320 1980 {lab=reload_b}
N 1280 2000 1320 2000 {lab=swallow1_next_b}
N 1520 1920 1520 1900 {lab=vdd}
N 1520 2020 1520 2040 {lab=vss}
N 1400 1970 1480 1970 {lab=swallow1_d}
N 1440 2000 1480 2000 {lab=count_clock}
N 1560 1970 1600 1970 {lab=swallow1}
N 1560 1990 1600 1990 {lab=swallow1_b}
N 1000 1930 1000 1910 {lab=vdd}
N 1000 1990 1000 2010 {lab=vss}
N 920 1950 960 1950 {lab=swallow1}
N 920 1970 960 1970 {lab=swallow0_b}
N 1040 1960 1080 1960 {lab=swallow0_next_b}
N 1000 2070 1000 2050 {lab=vdd}
N 1000 2130 1000 2150 {lab=vss}
N 920 2090 960 2090 {lab=swallow1}
N 920 2110 960 2110 {lab=swallow0}
N 1040 2100 1080 2100 {lab=swallow1_next_b}
N 1000 2220 1000 2200 {lab=vdd}
N 1000 2300 1000 2320 {lab=vss}
N 920 2240 960 2240 {lab=swallow1}
N 920 2260 960 2260 {lab=swallow0}
N 920 2280 960 2280 {lab=reload_first_b}
N 1040 2260 1080 2260 {lab=modulus_b}
N 1560 1540 1600 1540 {lab=program2}
N 1560 1560 1600 1560 {lab=program1_b}
N 1560 1580 1600 1580 {lab=program0}
N 1640 1520 1640 1500 {lab=vdd}
N 1640 1600 1640 1620 {lab=vss}
N 1680 1560 1740 1560 {lab=count_two}
N 1740 1540 1720 1540 {lab=reload_first_b}
N 1720 1540 1720 1500 {lab=reload_first_b}
N 1780 1520 1780 1500 {lab=vdd}
N 1780 1580 1780 1600 {lab=vss}
N 1820 1550 1920 1550 {lab=terminal_next_b}
N 1880 1580 1920 1580 {lab=count_clock}
N 2000 1550 2040 1550 {lab=terminal_held_b}
N 2000 1570 2040 1570 {lab=terminal_held}
N 1960 1500 1960 1480 {lab=vdd}
N 1960 1600 1960 1620 {lab=vss}
T {POWER-DOWN} 0 2460 0 0 0.3 0.3 {}
T {pd high: the ring's output is low, so clock stops low; every TSPC output, dynamic with the clock low, is held low} 0 2500 0 0 0.2 0.2 {}
C {nfet.sym} 100 2600 0 0 {name=Npd_q1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 140 2570 0 1 {name=l901 lab=q1}
N 120 2570 140 2570 {lab=q1}
C {lab_pin.sym} 60 2600 0 0 {name=l902 lab=pd}
N 80 2600 60 2600 {lab=pd}
C {lab_pin.sym} 140 2630 0 1 {name=l903 lab=vss}
N 120 2630 140 2630 {lab=vss}
C {lab_pin.sym} 140 2600 0 1 {name=l904 lab=vss}
N 120 2600 140 2600 {lab=vss}
C {nfet.sym} 300 2600 0 0 {name=Npd_q2_b model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 2570 0 1 {name=l905 lab=q2_b}
N 320 2570 340 2570 {lab=q2_b}
C {lab_pin.sym} 260 2600 0 0 {name=l906 lab=pd}
N 280 2600 260 2600 {lab=pd}
C {lab_pin.sym} 340 2630 0 1 {name=l907 lab=vss}
N 320 2630 340 2630 {lab=vss}
C {lab_pin.sym} 340 2600 0 1 {name=l908 lab=vss}
N 320 2600 340 2600 {lab=vss}
C {nfet.sym} 500 2600 0 0 {name=Npd_q3 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 2570 0 1 {name=l909 lab=q3}
N 520 2570 540 2570 {lab=q3}
C {lab_pin.sym} 460 2600 0 0 {name=l910 lab=pd}
N 480 2600 460 2600 {lab=pd}
C {lab_pin.sym} 540 2630 0 1 {name=l911 lab=vss}
N 520 2630 540 2630 {lab=vss}
C {lab_pin.sym} 540 2600 0 1 {name=l912 lab=vss}
N 520 2600 540 2600 {lab=vss}
C {nfet.sym} 700 2600 0 0 {name=Npd_load_sync1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 740 2570 0 1 {name=l913 lab=load_sync1}
N 720 2570 740 2570 {lab=load_sync1}
C {lab_pin.sym} 660 2600 0 0 {name=l914 lab=pd}
N 680 2600 660 2600 {lab=pd}
C {lab_pin.sym} 740 2630 0 1 {name=l915 lab=vss}
N 720 2630 740 2630 {lab=vss}
C {lab_pin.sym} 740 2600 0 1 {name=l916 lab=vss}
N 720 2600 740 2600 {lab=vss}
C {nfet.sym} 900 2600 0 0 {name=Npd_load_sync2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 2570 0 1 {name=l917 lab=load_sync2}
N 920 2570 940 2570 {lab=load_sync2}
C {lab_pin.sym} 860 2600 0 0 {name=l918 lab=pd}
N 880 2600 860 2600 {lab=pd}
C {lab_pin.sym} 940 2630 0 1 {name=l919 lab=vss}
N 920 2630 940 2630 {lab=vss}
C {lab_pin.sym} 940 2600 0 1 {name=l920 lab=vss}
N 920 2600 940 2600 {lab=vss}
T {Npd_q1 to Npd_load_sync2: nfin 1, the least load on the prescaler's outputs; the output stage they hold is off with the clock low} 0 2680 0 0 0.15 0.15 {}
