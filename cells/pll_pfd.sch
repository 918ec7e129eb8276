v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {early flip-flop, clocked by ref} -280 -320 0 0 0.2 0.2 {}
T {late flip-flop, clocked by fb} -280 280 0 0 0.2 0.2 {}
T {pass gates always on, 1 fin: keep up_b and dn_b from leading} -20 -470 0 0 0.2 0.2 {}
T {drivers n-strong on up (8 n, 4 p), p-strong on down (4 n, 8 p): each steering pair crosses with both switches on} 180 -480 0 0 0.2 0.2 {}
T {2 fins: inverts early for the up driver} 0 -170 0 0 0.15 0.15 {}
T {2 fins: inverts late for the dn driver} 0 230 0 0 0.15 0.15 {}
T {reset AND, 2 fins} -880 -60 0 0 0.2 0.2 {}
T {reset delay, two inverters and a NAND, 2 fins: pulse about 65 ps at tt, 47 to 91 ps over the corners; no dead zone} -780 40 0 0 0.2 0.2 {}
T {last delay stage a NAND: preset holds both flip-flops in reset} -520 -60 0 0 0.2 0.2 {}
T {preset complement, 2 fins} -680 160 0 0 0.2 0.2 {}
T {lock window: the two pulses compared with each other, so that the reset pulse cancels} -960 320 0 0 0.2 0.2 {}
T {taps, 1 fin: isolate early and late; 2 gate fins on each of the detector's nodes} -960 350 0 0 0.15 0.15 {}
T {OR, 1 fin: rises with the earlier pulse} -780 380 0 0 0.15 0.15 {}
T {AND, p 2 fins for its stack: rises with the later pulse and clocks both flip-flops} -780 680 0 0 0.15 0.15 {}
T {clock complement, 1 fin: eight gates} -600 720 0 0 0.15 0.15 {}
T {delay W on the OR, four stages at l = 60 nm: W holds the offset that mismatch leaves at lock at ff and at ss, -40 C, and stays near 100 ps at ss (design notes)} -660 380 0 0 0.15 0.15 {}
T {two stages at l = 135 nm: the wide tap near 2 W} -220 350 0 0 0.15 0.15 {}
T {each flip-flop reads inside (q = 1) while its delayed OR is still low at the later rise; only cycles in which both pulses fired clock them, and preset clears both to 0 (outside)} 0 460 0 0 0.15 0.15 {}
N -960 -220 -260 -220 {lab=ref}
N -960 180 -260 180 {lab=fb}
N -140 -220 0 -220 {lab=early}
N -40 -400 -40 -220 {lab=early}
N -40 -400 140 -400 {lab=early}
N 60 -400 60 -380 {lab=early}
N 140 -400 140 -380 {lab=early}
N -100 -220 -100 -100 {lab=early}
N -920 -100 -100 -100 {lab=early}
N -920 -100 -920 -10 {lab=early}
N -920 -10 -880 -10 {lab=early}
N 80 -220 160 -220 {lab=early_inverse}
N 240 -220 400 -220 {lab=up}
N 60 -320 160 -320 {lab=early_pass}
N 240 -320 400 -320 {lab=up_b}
N -140 180 0 180 {lab=late}
N -40 0 -40 180 {lab=late}
N -40 0 140 0 {lab=late}
N 60 0 60 20 {lab=late}
N 140 0 140 20 {lab=late}
N -100 100 -100 180 {lab=late}
N -900 100 -100 100 {lab=late}
N -900 10 -900 100 {lab=late}
N -900 10 -880 10 {lab=late}
N 80 180 160 180 {lab=late_inverse}
N 240 180 400 180 {lab=dn}
N 60 80 160 80 {lab=late_pass}
N 240 80 400 80 {lab=dn_b}
N -800 0 -760 0 {lab=both_b}
N -680 0 -640 0 {lab=delay1}
N -560 0 -540 0 {lab=delay2}
N -540 -10 -540 0 {lab=delay2}
N -540 -10 -500 -10 {lab=delay2}
N -960 120 -640 120 {lab=preset}
N -560 120 -520 120 {lab=preset_b}
N -520 10 -520 120 {lab=preset_b}
N -520 10 -500 10 {lab=preset_b}
N -420 0 -300 0 {lab=reset}
N -300 -180 -300 220 {lab=reset}
N -300 -180 -260 -180 {lab=reset}
N -300 220 -260 220 {lab=reset}
N -960 420 -920 420 {lab=early}
N -960 540 -920 540 {lab=late}
N -840 420 -760 420 {lab=window_early_b}
N -840 540 -800 540 {lab=window_late_b}
N -800 540 -800 440 {lab=window_late_b}
N -800 440 -760 440 {lab=window_late_b}
N -760 610 -780 610 {lab=window_early_b}
N -760 630 -780 630 {lab=window_late_b}
N -680 620 -640 620 {lab=window_both}
N -640 620 -480 620 {lab=window_both}
N -640 620 -640 680 {lab=window_both}
N -640 680 -600 680 {lab=window_both}
N -520 680 -480 680 {lab=window_both_b}
N -680 430 -660 430 {lab=window_any}
N -580 430 -540 430 {lab=window_delay1}
N -460 430 -420 430 {lab=window_delay2}
N -340 430 -300 430 {lab=window_delay3}
N -220 430 -200 430 {lab=window_delayed}
N -200 430 -180 430 {lab=window_delayed}
N -200 430 -200 470 {lab=window_delayed}
N -100 430 -60 430 {lab=window_delay5}
N 20 430 60 430 {lab=window_delayed_wide}
N 40 530 20 530 {lab=window_delayed}
N 40 550 20 550 {lab=window_both}
N 40 570 20 570 {lab=window_both_b}
N 40 590 20 590 {lab=preset}
N 120 530 400 530 {lab=lock_window}
N 40 690 20 690 {lab=window_delayed_wide}
N 40 710 20 710 {lab=window_both}
N 40 730 20 730 {lab=window_both_b}
N 40 750 20 750 {lab=preset}
N 120 690 400 690 {lab=lock_window_wide}
C {iopin.sym} -960 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -960 -380 0 1 {name=p2 lab=vss}
C {ipin.sym} -960 -220 0 0 {name=p3 lab=ref}
C {ipin.sym} -960 180 0 0 {name=p4 lab=fb}
C {ipin.sym} -960 120 0 0 {name=p5 lab=preset}
C {opin.sym} 400 -220 0 0 {name=p6 lab=up}
C {opin.sym} 400 -320 0 0 {name=p7 lab=up_b}
C {opin.sym} 400 180 0 0 {name=p8 lab=dn}
C {opin.sym} 400 80 0 0 {name=p9 lab=dn_b}
C {flop_reset.sym} -200 -200 0 0 {name=xearly}
C {lab_pin.sym} -200 -260 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -140 0 1 {name=l2 lab=vss}
C {inverter.sym} 40 -220 0 0 {name=xinverse_early nfin_n=2 nfin_p=2}
C {lab_pin.sym} 40 -250 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -190 0 1 {name=l4 lab=vss}
C {inverter.sym} 200 -220 0 0 {name=xdrive_up nfin_n=8 nfin_p=4}
C {lab_pin.sym} 200 -250 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 200 -190 0 1 {name=l6 lab=vss}
C {nfet.sym} 40 -350 0 0 {name=Npass_early_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -350 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 60 -350 0 1 {name=l8 lab=vss}
C {pfet.sym} 120 -350 0 0 {name=Npass_early_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 -350 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 140 -350 0 1 {name=l10 lab=vdd}
C {inverter.sym} 200 -320 0 0 {name=xdrive_up_b nfin_n=8 nfin_p=4}
C {lab_pin.sym} 200 -350 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 200 -290 0 1 {name=l12 lab=vss}
C {lab_wire.sym} -60 -220 0 0 {name=l13 lab=early}
C {lab_wire.sym} 120 -220 0 0 {name=l14 lab=early_inverse}
C {lab_wire.sym} 100 -320 0 0 {name=l15 lab=early_pass}
C {flop_reset.sym} -200 200 0 0 {name=xlate}
C {lab_pin.sym} -200 140 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -200 260 0 1 {name=l17 lab=vss}
C {inverter.sym} 40 180 0 0 {name=xinverse_late nfin_n=2 nfin_p=2}
C {lab_pin.sym} 40 150 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 40 210 0 1 {name=l19 lab=vss}
C {inverter.sym} 200 180 0 0 {name=xdrive_dn nfin_n=4 nfin_p=8}
C {lab_pin.sym} 200 150 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 200 210 0 1 {name=l21 lab=vss}
C {nfet.sym} 40 50 0 0 {name=Npass_late_n model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 50 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 60 50 0 1 {name=l23 lab=vss}
C {pfet.sym} 120 50 0 0 {name=Npass_late_p model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 100 50 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 140 50 0 1 {name=l25 lab=vdd}
C {inverter.sym} 200 80 0 0 {name=xdrive_dn_b nfin_n=4 nfin_p=8}
C {lab_pin.sym} 200 50 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 200 110 0 1 {name=l27 lab=vss}
C {lab_wire.sym} -60 180 0 0 {name=l28 lab=late}
C {lab_wire.sym} 120 180 0 0 {name=l29 lab=late_inverse}
C {lab_wire.sym} 100 80 0 0 {name=l30 lab=late_pass}
C {nand2.sym} -840 0 0 0 {name=xboth nfin_n=2 nfin_p=2}
C {lab_pin.sym} -840 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -840 30 0 1 {name=l32 lab=vss}
C {inverter.sym} -720 0 0 0 {name=xdelay1 nfin_n=2 nfin_p=2}
C {lab_pin.sym} -720 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -720 30 0 1 {name=l34 lab=vss}
C {inverter.sym} -600 0 0 0 {name=xdelay2 nfin_n=2 nfin_p=2}
C {lab_pin.sym} -600 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -600 30 0 1 {name=l36 lab=vss}
C {nand2.sym} -460 0 0 0 {name=xreset nfin_n=2 nfin_p=2}
C {lab_pin.sym} -460 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -460 30 0 1 {name=l38 lab=vss}
C {inverter.sym} -600 120 0 0 {name=xpreset nfin_n=2 nfin_p=2}
C {lab_pin.sym} -600 90 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -600 150 0 1 {name=l40 lab=vss}
C {lab_wire.sym} -780 0 0 0 {name=l41 lab=both_b}
C {lab_wire.sym} -660 0 0 0 {name=l42 lab=delay1}
C {lab_wire.sym} -520 120 0 0 {name=l43 lab=preset_b}
C {lab_wire.sym} -380 0 0 0 {name=l44 lab=reset}
C {lab_wire.sym} -540 -5 0 0 {name=l45 lab=delay2}
C {opin.sym} 400 530 0 0 {name=p10 lab=lock_window}
C {opin.sym} 400 690 0 0 {name=p11 lab=lock_window_wide}
C {lab_pin.sym} -960 420 0 0 {name=l46 lab=early}
C {lab_pin.sym} -960 540 0 0 {name=l47 lab=late}
C {inverter.sym} -880 420 0 0 {name=xwindow_early nfin_n=1 nfin_p=1}
C {lab_pin.sym} -880 390 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -880 450 0 1 {name=l49 lab=vss}
C {inverter.sym} -880 540 0 0 {name=xwindow_late nfin_n=1 nfin_p=1}
C {lab_pin.sym} -880 510 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -880 570 0 1 {name=l51 lab=vss}
C {lab_wire.sym} -800 420 0 0 {name=l52 lab=window_early_b}
C {lab_wire.sym} -820 540 0 0 {name=l53 lab=window_late_b}
C {nand2.sym} -720 430 0 0 {name=xwindow_any nfin_n=1 nfin_p=1}
C {lab_pin.sym} -720 400 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -720 460 0 1 {name=l55 lab=vss}
C {nor2.sym} -720 620 0 0 {name=xwindow_both nfin_n=1 nfin_p=2}
C {lab_pin.sym} -720 590 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -720 650 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -780 610 0 0 {name=l58 lab=window_early_b}
C {lab_pin.sym} -780 630 0 0 {name=l59 lab=window_late_b}
C {inverter.sym} -560 680 0 0 {name=xwindow_both_b nfin_n=1 nfin_p=1}
C {lab_pin.sym} -560 650 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -560 710 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -480 620 0 1 {name=l62 lab=window_both}
C {lab_pin.sym} -480 680 0 1 {name=l63 lab=window_both_b}
C {lab_wire.sym} -670 430 0 0 {name=l64 lab=window_any}
C {delay_stage.sym} -620 430 0 0 {name=xwindow_delay1 nfin=1 length=60n}
C {lab_pin.sym} -620 400 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -620 460 0 1 {name=l66 lab=vss}
C {delay_stage.sym} -500 430 0 0 {name=xwindow_delay2 nfin=1 length=60n}
C {lab_pin.sym} -500 400 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -500 460 0 1 {name=l68 lab=vss}
C {delay_stage.sym} -380 430 0 0 {name=xwindow_delay3 nfin=1 length=60n}
C {lab_pin.sym} -380 400 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -380 460 0 1 {name=l70 lab=vss}
C {delay_stage.sym} -260 430 0 0 {name=xwindow_delay4 nfin=1 length=60n}
C {lab_pin.sym} -260 400 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -260 460 0 1 {name=l72 lab=vss}
C {delay_stage.sym} -140 430 0 0 {name=xwindow_delay5 nfin=1 length=135n}
C {lab_pin.sym} -140 400 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -140 460 0 1 {name=l74 lab=vss}
C {delay_stage.sym} -20 430 0 0 {name=xwindow_delay6 nfin=1 length=135n}
C {lab_pin.sym} -20 400 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 460 0 1 {name=l76 lab=vss}
C {lab_wire.sym} -560 430 0 0 {name=l77 lab=window_delay1}
C {lab_wire.sym} -440 430 0 0 {name=l78 lab=window_delay2}
C {lab_wire.sym} -320 430 0 0 {name=l79 lab=window_delay3}
C {lab_pin.sym} -200 470 0 0 {name=l80 lab=window_delayed}
C {lab_wire.sym} -80 430 0 0 {name=l81 lab=window_delay5}
C {lab_pin.sym} 60 430 0 1 {name=l82 lab=window_delayed_wide}
C {flop_clear.sym} 80 560 0 0 {name=xwindow_inside}
C {lab_pin.sym} 80 510 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 80 610 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=l85 lab=window_delayed}
C {lab_pin.sym} 20 550 0 0 {name=l86 lab=window_both}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=window_both_b}
C {lab_pin.sym} 20 590 0 0 {name=l88 lab=preset}
C {flop_clear.sym} 80 720 0 0 {name=xwindow_wide}
C {lab_pin.sym} 80 670 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 80 770 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 20 690 0 0 {name=l91 lab=window_delayed_wide}
C {lab_pin.sym} 20 710 0 0 {name=l92 lab=window_both}
C {lab_pin.sym} 20 730 0 0 {name=l93 lab=window_both_b}
C {lab_pin.sym} 20 750 0 0 {name=l94 lab=preset}
